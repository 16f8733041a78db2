.subckt bitline_clamp vssa vclamp wlr bl rl dc dr ref_source
XNC dc vclamp bl vssa sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR dr vclamp rl vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRF rl rx vssa sky130_fd_pr__res_high_po_1p41 l=86.0
.ends
.subckt difference_mirror vdda vssa dc dr a b
XP1 sc1 dc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XN6 nr nr vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
.subckt column vdda vssa vclamp wlr bl rl ref_source a b
xclamp vssa vclamp wlr bl rl dc dr ref_source bitline_clamp
xmirror vdda vssa dc dr a b difference_mirror
.ends
