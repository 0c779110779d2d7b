* ring_ntap_test: pfet_01v8 of 2 fingers in a tap ring on b
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt ring_ntap_test s d g b
xm_0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
xm_1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
.ends
