.subckt sense_latch vdda vssa eq eq_n sae sae_n vcm a b

* CROSS-COUPLED PAIR
XNA a b nt vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 for offset
XNB b a nt vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNA
XPA a b ph vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 for offset, low Vt for headroom at 1.62 V
XPB b a ph vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XPA

* TAIL AND HEADER
* Both open while equalised, so the pair draws nothing from vcm and integrates no PMOS mismatch.
XNT nt sae vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ must outrun 90 uA of mirror current
XPH ph sae_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drive as the tail; L 0.25 for leakage

* EQUALISE
* At fs, 1.62 V and -40 C both switches see barely a threshold of drive with A and B near
* 0.8 V. At W 1 they left up to 70 mV of the previous decision on A - B at the release of eq,
* which set the lowest threshold samples, so the A-B pair is four times wider.
XNEQ a eq b vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalises within the 6 ns at fs_cold
XPEQ a eq_n b vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of XNEQ
XNCA a eq vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common mode only, same as XNEQ
XPCA a eq_n vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of XNCA
XNCB b eq vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XNCA
XPCB b eq_n vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPCA

* CHARGE-INJECTION DUMMIES
* Half the switch width that touches each node, driven by the opposite phase.
XDNA a eq_n a vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of XNEQ and XNCA
XDPA a eq a vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of XPEQ and XPCA
XDNB b eq_n b vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of XNEQ and XNCB
XDPB b eq b vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of XPEQ and XPCB
.ends
