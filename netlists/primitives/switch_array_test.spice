* switch_array_test: 5 x 5 switch array, 24 + 1 units
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt switch_array_test vin sw q b
xmp1 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=48
xms b q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
.ends
