* ladder_test: 9 res_xhigh_po units in series
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt ladder_test vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ntop
xrl0 tap1 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl1 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl2 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl3 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl4 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl5 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl6 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl7 tap8 tap7 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl8 ntop tap8 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
.ends
