.include netlist/column.sp
.include netlist/bias_generator.sp
.include netlist/sense_timer.sp
.include netlist/read_driver.sp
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

* MACRO BLOCKS
xbg 0 ibias pd ib0 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ibt bias_generator
rib1 vdda ib1 6k $ stands in for 15 column bias inputs near vdda - 0.9 V
xtimer vdda 0 pd rd_bus ibt equalise equalise_n sae sae_n sense_timer
xd0 vdda 0 wln0 wl0 wordline_driver
xd1 vdda 0 wln1 wl1 wordline_driver
xd2 vdda 0 wln2 wl2 wordline_driver
xdr vdda 0 wln16 wlr wordline_driver
* One driver holds the 13 idle word lines low.
xd3 vdda 0 wlnh wl3 wordline_driver

* COLUMN UNDER TEST
xcol vdda 0 pd ib0 rd_bus equalise equalise_n sae sae_n wlr mlo mhi bl rl ref_source dout column
* The reference current is read here, outside the column, so a drawn column needs no probe.
vref_source ref_source 0 0
xcells 0 wl0 wl1 wl2 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 wl3 bl rl bitcell_column
+ r0={rf0} r1={rf1} r2={rf2} r3=200k r4=2k r5=200k r6=2k r7=200k r8=2k r9=200k r10=2k r11=200k r12=2k r13=200k r14=2k r15=200k
xload vdda 0 pd rd_bus mlo mhi equalise equalise_n sae sae_n wlr column_load
* The 13 idle word lines stay low, so their loads and wire are left out.
xwload0 0 wl0 word_line_load
xwload1 0 wl1 word_line_load
xwload2 0 wl2 word_line_load
cdout dout 0 20f $ logic input and wire

* STROBE DRIVER
* ngspice draws the mismatch of each device in instance order, so a block placed ahead of
* the column would give every sample new values. Blocks added later go after it.
xrd vdda 0 rd rd_bus read_driver

* CORE WIRE ESTIMATES
cwire_pd pd 0 60f
cwire_rd rd_bus 0 60f
cwire_mlo mlo 0 60f
cwire_mhi mhi 0 60f
