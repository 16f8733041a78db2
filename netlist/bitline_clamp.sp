.subckt bitline_clamp vssa vclamp wlr bl rl dc dr ref_source

* CLAMP PAIR
* First matching pair of the threshold: 3 mV of Vgs mismatch is 1.5 % of I_ref at 0.2 V.
XNC dc vclamp bl vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WL 4 um2 for matching
XNR dr vclamp rl vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XNC

* REFERENCE BRANCH
XRF rl rx vssa sky130_fd_pr__res_high_po_1p41 l=86.0 $ 20 kOhm, the read threshold; wide for matching
XNA rx wlr ref_source vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the cell access device
.ends
