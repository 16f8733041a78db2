.subckt difference_mirror vdda vssa pd_n rd vcasp dc dr a b sc1 sc2 sr1 sr2 sc3 sr3 nc nr

* READ POLARITY
XPI rd_n rd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNI rd_n rd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* INPUT SHORT
* Both mirror inputs are tied while rd is low, so each read starts both sides from the same state.
XNS dc rd_n dr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties two diode nodes, 1 kOhm is ample
XPS dc rd dr vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair of XNS

* POWER-DOWN PULL-UPS
* Both mirror inputs go to vdda in power-down. Left floating, each input diode charges its
* own 0.4 pF of gate through its subthreshold current, which drew about 0.4 uA a column
* for microseconds after every sleep at ff and 85 C. One on each input keeps them matched.
XPUC dc pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the input at vdda
XPUR dr pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XPUC, keeps the inputs matched

* CELL MIRROR
XP1  sc1 dc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL 16 um2, 1.6 % per pair
XP1C dc vcasp sc1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low-voltage cascode; W/L 24 keeps its Vdsat under 0.2 V at ff and 85 C
XP2  sc2 dc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XP1 to A
XP2C a vcasp sc2 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as XP1C
XP3  sc3 dc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XP1 to the NMOS diode
XP3C nc vcasp sc3 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as XP1C
XN3 nc nc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WL 8 um2
XN4 b nc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks I_cell from B

* REFERENCE MIRROR
XP4  sr1 dr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XP1
XP4C dr vcasp sr1 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as XP1C
XP5  sr2 dr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XP4 to B
XP5C b vcasp sr2 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as XP1C
XP6  sr3 dr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XP4 to the NMOS diode
XP6C nr vcasp sr3 vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same cascode as XP1C
XN6 nr nr vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XN3
XN7 a nr vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks I_ref from A
.ends
