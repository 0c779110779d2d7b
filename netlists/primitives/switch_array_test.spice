* switch_array_test: 5 x 5 switch array, 24 + 1 units
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt switch_array_test vin sw q b
xmp1_0 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_1 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_2 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_3 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_4 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_5 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_6 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_7 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_8 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_9 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_10 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_11 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_12 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_13 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_14 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_15 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_16 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_17 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_18 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_19 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_20 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_21 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_22 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_23 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_24 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_25 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_26 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_27 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_28 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_29 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_30 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_31 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_32 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_33 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_34 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_35 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_36 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_37 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_38 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_39 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_40 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_41 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_42 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_43 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_44 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_45 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_46 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xmp1_47 sw q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xms_0 b q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
xms_1 b q vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
.ends
