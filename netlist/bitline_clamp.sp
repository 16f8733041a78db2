.subckt bitline_clamp vssa vclamp wlr bl rl dc dr ref_source

* CLAMP PAIR
* First matching pair of the threshold: 3 mV of Vgs mismatch is 1.5 % of I_ref at 0.2 V.
* The pair's 1/gm adds to the fuse in the threshold's sensitivity to offset currents, so the
* pair is short and wide. W 16 L 0.5 has twice the area of W 4 L 1 and 1.6 times its gm
* (213 against 130 uS at tt), which cut the threshold's spread by about a tenth.
XNC dc vclamp bl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ WL 8 um2, 1/gm 4.7 kOhm at tt
XNR dr vclamp rl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XNC

* REFERENCE BRANCH
XRF rl rx vssa sky130_fd_pr__res_high_po_1p41 l=86.0 $ 20 kOhm, the read threshold; wide for matching
XNA rx wlr ref_source vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the cell access device
.ends
