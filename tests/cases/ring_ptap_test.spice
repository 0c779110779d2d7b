* ring_ptap_test: two nfet_01v8 fingers in a P-substrate ring tied to vss
.subckt ring_ptap_test s d g vss
xm0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
xm1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
.ends
