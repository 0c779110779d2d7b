* res_sense: the sense resistor R_s from ntop to vss
.subckt res_sense ntop vss
xrs ntop vss vss sky130_fd_pr__res_xhigh_po_5p73 l=8.36 m=1
.ends
