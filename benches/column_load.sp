.subckt column_load vdda vssa pd rd mlo mhi eq eq_n sae sae_n wlr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
* Gate loads of the 15 columns that a one-column bench leaves out, each as one device of the
* summed width.

* PD
XPD1 vdda pd vdda vdda sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 gates
XPD2 vssa pd vssa vssa sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38 $ 45 gates
XPD3 vdda pd vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 gates

* RD
XRD1 vdda rd vdda vdda sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 gates
XRD2 vssa rd vssa vssa sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 gates
XRD3 vdda rd vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 gates

* MLO AND MHI
XML vssa mlo vssa vssa sky130_fd_pr__nfet_01v8 w=420 l=0.15 ad=121.8 as=121.8 pd=840.6 ps=840.6 $ 15 gates
XMH1 vdda mhi vdda vdda sky130_fd_pr__pfet_01v8 w=6.3 l=0.25 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 gates
XMH2 vssa mhi vssa vssa sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 gates

* EQ AND EQ_N
XEQ1 vssa eq vssa vssa sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 45 gates
XEQ2 vdda eq vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 gates
XEN1 vdda eq_n vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 45 gates
XEN2 vssa eq_n vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 gates

* SAE AND SAE_N
XSA1 vssa sae vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 15 gates
XSA2 vdda sae vdda vdda sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ 30 gates
XSA3 vssa sae vssa vssa sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ 30 gates
XSN1 vdda sae_n vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 15 gates

* WORD LINES
XWR vssa wlr vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW0 vssa wl0 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW1 vssa wl1 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW2 vssa wl2 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW3 vssa wl3 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW4 vssa wl4 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW5 vssa wl5 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW6 vssa wl6 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW7 vssa wl7 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW8 vssa wl8 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW9 vssa wl9 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW10 vssa wl10 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW11 vssa wl11 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW12 vssa wl12 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW13 vssa wl13 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW14 vssa wl14 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
XW15 vssa wl15 vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 15 gates
.ends
