* pair_test: 2 x 4 finger pfet_01v8_lvt pair in common centroid, ring on the source net
.subckt pair_test da db g s
xma da g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 nf=1 m=4
xmb db g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 nf=1 m=4
.ends
