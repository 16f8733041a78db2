.subckt column_load vdda vssa pd rd mlo mhi eq eq_n sae sae_n wlr
* The 15 columns that a one-column bench leaves out: on each shared line their gates, as one
* device of the summed width, and their wire, 15 times the drawn column's extracted capacitance
* on that line (2.2 fF on mlo to 21.3 fF on rd a column).

* PD
XPD1 vdda pd vdda vdda sky130_fd_pr__pfet_01v8 w=6.3 l=0.25 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 x 0.42
XPD2 vssa pd vssa vssa sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38 $ 15 x 1.26
CPD pd vssa 174f

* RD
XRD1 vdda rd vdda vdda sky130_fd_pr__pfet_01v8 w=51.3 l=0.25 ad=14.877 as=14.877 pd=103.18 ps=103.18 $ 15 x 3.42
XRD2 vssa rd vssa vssa sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 x 0.42
CRD rd vssa 319f

* MLO AND MHI
XML vssa mlo vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 x 4
CML mlo vssa 33f
XMH1 vdda mhi vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 x 4
XMH2 vssa mhi vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 x 4
CMH mhi vssa 53f

* EQ AND EQ_N
XEQ1 vssa eq vssa vssa sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 15 x 6
XEQ2 vdda eq vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.25 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 15 x 5
CEQ eq vssa 186f
XEN1 vdda eq_n vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.25 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 15 x 6
XEN2 vssa eq_n vssa vssa sky130_fd_pr__nfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 15 x 5
CEN eq_n vssa 185f

* SAE AND SAE_N
XSA1 vssa sae vssa vssa sky130_fd_pr__nfet_01v8 w=85.2 l=0.15 ad=24.708 as=24.708 pd=170.98 ps=170.98 $ 15 x 5.68
XSA2 vdda sae vdda vdda sky130_fd_pr__pfet_01v8 w=12.6 l=0.25 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ 15 x 0.84
CSA sae vssa 248f
XSN1 vdda sae_n vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 x 4
CSN sae_n vssa 105f

* REFERENCE WORD LINE
XWR vssa wlr vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 x 2
CWR wlr vssa 79f
.ends

.subckt word_line_load vssa wl
* One array word line beyond the column under test: the access devices of the other 15
* columns, and the line's wire across all 16, as the core estimates it.
XW vssa wl vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 x 2
CW wl vssa 84f
.ends
