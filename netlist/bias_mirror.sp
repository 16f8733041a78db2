.subckt bias_mirror vdda vssa pd pd_n ib rd bl rl dc dr vclamp vcasp vcm

* POWER-DOWN POLARITY
XPI pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives four switch gates
XNI pd_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* COLUMN BIAS INPUT
* The bias generator sinks 10 uA from ib. The diode and the keep-alive copy have no cascode,
* so vcasp can start from them when pd falls: a cascoded input would wait for vcasp itself.
XPB ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the difference mirror devices

* CASCODE BIAS
* The input cascodes have least room at ff and 85 C, where the mirror gate sits only 0.55 V
* below vdda. A diode of 3/8 of the mirror W/L splits that room between each mirror device
* and its cascode there, and leaves both in saturation at the other corners.
XPCS vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/8 of the mirror W/L
XNCS vcasp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy of XNK

* CLAMP-GATE REPLICA
XPR1  nr0 ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy
XPR1C vclamp vcasp nr0 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as the difference mirror
XNR vclamp vclamp nrs vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the clamp pair, so vclamp tracks its Vgs
XRR nrs vssa vssa sky130_fd_pr__res_high_po_0p69 l=41.4 $ 20 kOhm, source at 0.2 V for 10 uA

* KEEP-ALIVE SINKS
XPK1 vbn ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy, uncascoded for start-up
XNK vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
XNKB bl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, matched to XNKR
XNKR rl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA

* LATCH COMMON MODE
* A and B drift up by as much as 0.27 V while they integrate, so they are equalised near one
* NMOS threshold, low in the window between the sinks and the output cascodes.
XPCM vcm ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA copy
XNCM vcm vcm vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low current density

* INPUT PRECHARGE
* While rd is low each mirror input carries a read's current, so the 0.4 pF of mirror gates
* starts every read near its settled level and the input cascodes keep their Vds at the strobe.
XPPC dc rd npc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XNPC npc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA copy of XNK
XPPR dr rd npr vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XPPC
XNPR npr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XNPC

* POWER-DOWN SWITCHES
XPDB ib pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vdda
XPDC vcasp pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vdda
XNDC vclamp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vssa
XNDK vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the gate at vssa

.ends
