.include netlist/column.sp
.include netlist/bias_generator.sp
.include netlist/sense_timer.sp
.include netlist/wordline_driver.sp
.include netlist/bitcell_column.sp
.include benches/fuse.sp
.include benches/column_load.sp

* SUPPLY AND BIAS
vsup vsrc 0 {vdd}
rsup vsrc vdda 0.5
iib vdda ibias 10u
rib vdda ibias 100meg

* OPERATING POINT SENTINEL
* Only a true DC solution charges this 1 ms node, so a transient fallback shows at t = 0.
rsentinel vdda sentinel 1meg
csentinel sentinel 0 1n

* CONTROL INPUTS
* rd and the word-line inputs stand in for the logic's standard-cell drivers.
vpd pd_s 0 0
rpd pd_s pd 100
vrd rd_s 0 pulse(0 {vdd} 5n 0.3n 0.3n 24.7n 50n)
rrd rd_s rd 100
vwlr wln16_s 0 pulse({vdd} 0 5n 0.3n 0.3n 24.7n 50n)
rwlr wln16_s wln16 100
vwl0 wln0_s 0 pulse({vdd} 0 5n 0.3n 0.3n 24.7n 1u)
rwl0 wln0_s wln0 100
vwl1 wln1_s 0 pulse({vdd} 0 55n 0.3n 0.3n 24.7n 1u)
rwl1 wln1_s wln1 100
vwl2 wln2_s 0 pulse({vdd} 0 105n 0.3n 0.3n 24.7n 1u)
rwl2 wln2_s wln2 100
vwlh wlnh_s 0 {vdd}
rwlh wlnh_s wlnh 100

* READ MODE
* The deck's mode: 0 normal, 1 margin low, 2 margin high.
vmlo mlo_s 0 {mode == 1 ? vdd : 0}
rmlo mlo_s mlo 100
vmhi mhi_s 0 {mode == 2 ? vdd : 0}
rmhi mhi_s mhi 100

* MACRO BLOCKS
xbg 0 ibias pd ib0 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ibt bias_generator
rib1 vdda ib1 6k $ stands in for 15 column bias inputs near vdda - 0.9 V
xtimer vdda 0 pd rd ibt equalise equalise_n sae sae_n sense_timer
xd0 vdda 0 wln0 wl0 wordline_driver
xd1 vdda 0 wln1 wl1 wordline_driver
xd2 vdda 0 wln2 wl2 wordline_driver
xdr vdda 0 wln16 wlr wordline_driver
* One driver holds the 13 idle word lines low.
xd3 vdda 0 wlnh wl3 wordline_driver

* COLUMN UNDER TEST
xcol vdda 0 pd ib0 rd equalise equalise_n sae sae_n wlr mlo mhi bl rl ref_source dout column
* The reference current is read here, outside the column, so a drawn column needs no probe.
vref_source ref_source 0 0
xcells 0 wl0 wl1 wl2 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 bl rl bitcell_column
+ r0={rf0} r1={rf1} r2={rf2} r3=200k r4=2k r5=200k r6=2k r7=200k r8=2k r9=200k r10=2k r11=200k r12=2k r13=200k r14=2k r15=200k
xload vdda 0 pd rd mlo mhi equalise equalise_n sae sae_n wlr wl0 wl1 wl2 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 column_load
cdout dout 0 20f $ logic input and wire
