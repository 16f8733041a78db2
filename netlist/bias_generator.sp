.subckt bias_generator vssa ibias pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ibt

* REFERENCE
xdiode ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xoff ibias pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line at vssa

* OUTPUTS
xout0 ib0 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout1 ib1 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout2 ib2 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout3 ib3 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout4 ib4 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout5 ib5 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout6 ib6 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout7 ib7 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout8 ib8 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout9 ib9 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout10 ib10 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout11 ib11 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout12 ib12 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout13 ib13 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout14 ib14 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xout15 ib15 ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xouttimer ibt ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode

* BIAS LINES
* Wire estimates, 50 fF for each line across the macro.
cwire0 ib0 vssa 50f
cwire1 ib1 vssa 50f
cwire2 ib2 vssa 50f
cwire3 ib3 vssa 50f
cwire4 ib4 vssa 50f
cwire5 ib5 vssa 50f
cwire6 ib6 vssa 50f
cwire7 ib7 vssa 50f
cwire8 ib8 vssa 50f
cwire9 ib9 vssa 50f
cwire10 ib10 vssa 50f
cwire11 ib11 vssa 50f
cwire12 ib12 vssa 50f
cwire13 ib13 vssa 50f
cwire14 ib14 vssa 50f
cwire15 ib15 vssa 50f
cwiretimer ibt vssa 50f

.ends
