* MIRROR COMPLIANCE OPERATING POINT
* Schematic blocks at the flip point, A and B held where the transient left them at the strobe.
.include netlist/bias_mirror.sp
.include netlist/bitline_clamp.sp
.include netlist/difference_mirror.sp

vsup vdda 0 {vdd}

* OPERATING POINT SENTINEL
* Only a true DC solution charges this 1 ms node, so a transient fallback shows.
rsentinel vdda sentinel 1meg
csentinel sentinel 0 1n

iib ib 0 10u
vpd pd 0 0
vrd rd 0 {vdd}
vwl wl 0 {vdd}
va a 0 {v_a}
vb b 0 {v_b}
vmlo mlo 0 {mode == 1 ? vdd : 0}
vmhi mhi 0 {mode == 2 ? vdd : 0}

xbias vdda 0 pd pd_n ib rd bl rl dc dr vclamp vcasp vcm bias_mirror
xclamp vdda 0 vclamp wl mlo mhi bl rl dc dr 0 bitline_clamp
xmirror vdda 0 pd_n rd vcasp dc dr a b sc1 sc2 sr1 sr2 sc3 sr3 nc nr difference_mirror

* CELL UNDER TEST
rfuse bl cell {r_flip}
xaccess cell wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
if v(sentinel) lt 0.99*v(vdda)
  echo "headroom: the operating point came from the transient fallback, no figure"
  quit 1
end
echo "vdsat xclamp.xnc $&@m.xclamp.xnc.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat xclamp.xnr $&@m.xclamp.xnr.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat xmirror.xp1 $&@m.xmirror.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp1c $&@m.xmirror.xp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp2 $&@m.xmirror.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp2c $&@m.xmirror.xp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp3 $&@m.xmirror.xp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp3c $&@m.xmirror.xp3c.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp4 $&@m.xmirror.xp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp4c $&@m.xmirror.xp4c.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp5 $&@m.xmirror.xp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp5c $&@m.xmirror.xp5c.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp6 $&@m.xmirror.xp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xp6c $&@m.xmirror.xp6c.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
echo "vdsat xmirror.xn3 $&@m.xmirror.xn3.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat xmirror.xn4 $&@m.xmirror.xn4.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat xmirror.xn6 $&@m.xmirror.xn6.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat xmirror.xn7 $&@m.xmirror.xn7.msky130_fd_pr__nfet_01v8[vdsat]"
.endc
.end
