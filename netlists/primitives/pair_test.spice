* pair_test: 2 x 4 finger common-centroid pair
* written by aracs/schematic/primitives.py from aracs/design.py, do not edit
.subckt pair_test da db g s
xma_0 da g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xma_1 da g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xma_2 da g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xma_3 da g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xmb_0 db g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xmb_1 db g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xmb_2 db g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
xmb_3 db g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 m=1
.ends
