* pair_test: 2 x 4 finger common-centroid pair
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt pair_test da db g s
xma da g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=4
xmb db g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=4
.ends
