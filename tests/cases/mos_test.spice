* mos_test: two-finger nfet and pfet of the MOS row generator
.subckt mos_test dn gn vss dp gp vdd
xmn dn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xmp dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
.ends
