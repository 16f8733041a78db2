.subckt read_driver vdda vssa rd rd_bus

* The strobe reaches 16 columns, the timer and their wire, about 0.5 pF. It is buffered
* here so that its edge does not depend on the cell that the logic's flow puts on rd.
* Both PMOS take L 0.25, because the 0.15 um bin leaks about 50 nA/um at ff and 85 C.
xinn rd_n rd vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 4
xinp rd_n rd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 4
xoutn rd_bus rd_n vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.5 pF falls in 0.4 ns at ss, 1.62 V, -40 C
xoutp rd_bus rd_n vdda vdda sky130_fd_pr__pfet_01v8 w=22 l=0.25 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 0.5 pF rises in 0.7 ns at ss, 1.62 V, -40 C
.ends
