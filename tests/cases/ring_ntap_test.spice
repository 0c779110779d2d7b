* ring_ntap_test: two pfet_01v8 fingers in an N-well ring tied to b
.subckt ring_ntap_test s d g b
xm0 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
xm1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
.ends
