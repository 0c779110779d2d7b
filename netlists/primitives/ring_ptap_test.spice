* ring_ptap_test: nfet_01v8 of 2 fingers in a tap ring on vss
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt ring_ptap_test s d g vss
xm_0 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
xm_1 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
.ends
