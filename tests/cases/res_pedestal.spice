* res_pedestal: one strip of the pedestal resistor R_p, from sw to sp
.subckt res_pedestal sw sp vss
xrp sw sp vss sky130_fd_pr__res_xhigh_po_5p73 l=13.8 m=1
.ends
