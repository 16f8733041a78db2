.subckt bitline_clamp vdda vssa vclamp wlr mlo mhi bl rl dc dr ref_source

* CLAMP PAIR
* First matching pair of the threshold: 3 mV of Vgs mismatch is 1.5 % of I_ref at 0.2 V.
* The pair's 1/gm adds to the fuse in the threshold's sensitivity to offset currents, so the
* pair is short and wide. W 16 L 0.5 has twice the area of W 4 L 1 and 1.6 times its gm
* (213 against 130 uS at tt), which cut the threshold's spread by about a tenth.
XNC dc vclamp bl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ WL 8 um2, 1/gm 4.7 kOhm at tt
XNR dr vclamp rl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XNC

* REFERENCE BRANCH
* Three segments of one width, so the margin references hold to the resistor's matching.
* Normal reads through XRF1 and XRF2, margin low through XRF1 alone, margin high through all
* three. Each 10 kOhm segment is shortened for the two extra heads, so the normal reference
* stays at the 20.08 kOhm of one 86 um device.
XRF1 rl rm1 vssa sky130_fd_pr__res_high_po_1p41 l=42.4 $ 10 kOhm
XRF2 rm1 rm2 vssa sky130_fd_pr__res_high_po_1p41 l=42.4 $ 10 kOhm
XRF3 rm2 rx vssa sky130_fd_pr__res_high_po_1p41 l=86.0 $ 20 kOhm
XNA rx wlr ref_source vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the cell access device

* MARGIN SWITCHES
* Every node of the branch sits under 0.2 V, so the switches get the whole supply as
* gate drive. They sit at the access-device end. rm1 and rm2 float up to the clamp level
* between reads, and at margin high their charge drains through the branch during the
* read and raises the threshold by about 0.3 % per fF, so their junctions are kept small.
XSL rm1 mlo rx vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 kOhm, only in series with the margin-low 10 kOhm
XSN rm2 mhi_n rx vssa sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=4.06 as=8.12 pd=14.58 ps=29.16 $ 33 ohm at sf_hot, 0.17 % of 20 kOhm; drawn as seven fingers of W 4

* NORMAL-MODE GATE
* rx and rm2 fall by 0.3 V as each read starts and kick the gate of XSN through its 28 um
* of overlap, so the gate is held by a W 4 inverter. With a minimum one the extracted column
* read one bisection step lower at ss_cold without mismatch (21.23 against 21.46 kOhm).
XPH mhi_n mhi vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers
XNH mhi_n mhi vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers
.ends
