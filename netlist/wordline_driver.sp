.subckt wordline_driver vdda vssa wl_n wl

* The 0.15 um PMOS bin leaks about 50 nA/um at ff and 85 C, so the pull-up
* takes L 0.25, which leaks about 5 pA/um there.
xpullup wl wl_n vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ rise under 1 ns at ss, 1.62 V
xpulldown wl wl_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ deselects within 0.3 ns, ahead of the next row
.ends
