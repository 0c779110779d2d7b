* ladder: 77 res_xhigh_po units from ntop to vss, out at tap 62
.subckt ladder vss out ntop
xrl0 tap1 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl1 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl2 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl3 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl4 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl5 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl6 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl7 tap8 tap7 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl8 tap9 tap8 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl9 tap10 tap9 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl10 tap11 tap10 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl11 tap12 tap11 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl12 tap13 tap12 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl13 tap14 tap13 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl14 tap15 tap14 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl15 tap16 tap15 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl16 tap17 tap16 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl17 tap18 tap17 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl18 tap19 tap18 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl19 tap20 tap19 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl20 tap21 tap20 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl21 tap22 tap21 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl22 tap23 tap22 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl23 tap24 tap23 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl24 tap25 tap24 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl25 tap26 tap25 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl26 tap27 tap26 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl27 tap28 tap27 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl28 tap29 tap28 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl29 tap30 tap29 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl30 tap31 tap30 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl31 tap32 tap31 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl32 tap33 tap32 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl33 tap34 tap33 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl34 tap35 tap34 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl35 tap36 tap35 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl36 tap37 tap36 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl37 tap38 tap37 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl38 tap39 tap38 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl39 tap40 tap39 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl40 tap41 tap40 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl41 tap42 tap41 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl42 tap43 tap42 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl43 tap44 tap43 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl44 tap45 tap44 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl45 tap46 tap45 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl46 tap47 tap46 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl47 tap48 tap47 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl48 tap49 tap48 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl49 tap50 tap49 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl50 tap51 tap50 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl51 tap52 tap51 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl52 tap53 tap52 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl53 tap54 tap53 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl54 tap55 tap54 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl55 tap56 tap55 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl56 tap57 tap56 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl57 tap58 tap57 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl58 tap59 tap58 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl59 tap60 tap59 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl60 tap61 tap60 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl61 out tap61 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl62 tap63 out vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl63 tap64 tap63 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl64 tap65 tap64 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl65 tap66 tap65 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl66 tap67 tap66 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl67 tap68 tap67 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl68 tap69 tap68 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl69 tap70 tap69 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl70 tap71 tap70 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl71 tap72 tap71 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl72 tap73 tap72 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl73 tap74 tap73 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl74 tap75 tap74 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl75 tap76 tap75 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
xrl76 ntop tap76 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51 m=1
.ends
