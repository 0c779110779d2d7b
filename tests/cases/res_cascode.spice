* res_cascode: the cascode bias resistor R_c from ibias to vb
.subckt res_cascode ibias vb vss
xrc ibias vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.4 m=1
.ends
