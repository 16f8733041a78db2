.subckt bias_mirror vdda vssa pd pd_n ib bl rl vclamp vcasp vcm

* POWER-DOWN POLARITY
XPI pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives four switch gates
XNI pd_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* COLUMN BIAS INPUT
* The bias generator sinks 10 uA from ib. The diode and the keep-alive copy have no cascode,
* so vcasp can start from them when pd falls: a cascoded input would wait for vcasp itself.
XPB ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the difference mirror devices

* CASCODE BIAS
* A diode of a quarter of the mirror W/L puts vcasp about 2 Vov below the mirror gate.
XPCS vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of the mirror W/L
XNCS vcasp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy of XNK

* CLAMP-GATE REPLICA
XPR1  nr0 ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy
XPR1C vclamp vcasp nr0 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cascode as the difference mirror
XNR vclamp vclamp nrs vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the clamp pair
XRR nrs vssa vssa sky130_fd_pr__res_high_po_0p69 l=41.4 $ 20 kOhm, source at 0.2 V for 10 uA

* KEEP-ALIVE SINKS
XPK1 vbn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy, uncascoded for start-up
XNK vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
XNKB bl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, matched to XNKR
XNKR rl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA

* LATCH COMMON MODE
* Self-biased copy of the latch inverter, so vcm tracks the latch trip point.
XPCM  vcm vcm ncp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, a few uA
XNCM  vcm vcm ncn vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, a few uA
XPCME ncp pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 0.1 V at a few uA
XNCME ncn pd_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 0.1 V at a few uA

* POWER-DOWN SWITCHES
XPDB ib pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vdda
XPDC vcasp pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vdda
XNDC vclamp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vssa
XNDK vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vssa

* WIRE ESTIMATES
C_vclamp vclamp vssa 10f $ wire estimate, both clamp gates
C_vcasp vcasp vssa 10f $ wire estimate, eight cascode gates
C_vcm vcm vssa 5f $ wire estimate
.ends
