* switch_array_test: 5 x 5 switch array, sense unit at the centre
.subckt switch_array_test vin sw q b
xmp1 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=48
xms b q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
.ends
