* Skifuse model supply: one column and the shared blocks through a load and into power-down
.include netlist/column.sp
.include netlist/bias_generator.sp
.include netlist/sense_timer.sp
.include netlist/read_driver.sp
.include netlist/wordline_driver.sp
.include netlist/bitcell_column.sp
.include benches/fuse.sp
.include benches/column_load.sp
.include benches/model_supply_stimulus.sp

* SUPPLY
* The column has a supply source of its own, so its current is read apart from the rest.
vsup vdda 0 {vdd}
vcolumn vdda column_vdda 0
rib1 vdda ib1 6k $ stands in for 15 column bias inputs near vdda - 0.9 V

* MACRO BLOCKS
* The strobe driver, the timer, the 17 word-line drivers and the 15 other columns' loads, as in
* the core
xbg 0 ibias pd ib0 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ibt bias_generator
xrd vdda 0 rd rd_bus read_driver
cwire_rd rd_bus 0 60f
xtimer vdda 0 pd rd_bus ibt eq eq_n sae sae_n sense_timer
xdr vdda 0 wl_n16 wlr wordline_driver
xd0 vdda 0 wl_n0 wl0 wordline_driver
xd1 vdda 0 wl_n1 wl1 wordline_driver
xd2 vdda 0 wl_n2 wl2 wordline_driver
xd3 vdda 0 wl_n3 wl3 wordline_driver
xd4 vdda 0 wl_n4 wl4 wordline_driver
xd5 vdda 0 wl_n5 wl5 wordline_driver
xd6 vdda 0 wl_n6 wl6 wordline_driver
xd7 vdda 0 wl_n7 wl7 wordline_driver
xd8 vdda 0 wl_n8 wl8 wordline_driver
xd9 vdda 0 wl_n9 wl9 wordline_driver
xd10 vdda 0 wl_n10 wl10 wordline_driver
xd11 vdda 0 wl_n11 wl11 wordline_driver
xd12 vdda 0 wl_n12 wl12 wordline_driver
xd13 vdda 0 wl_n13 wl13 wordline_driver
xd14 vdda 0 wl_n14 wl14 wordline_driver
xd15 vdda 0 wl_n15 wl15 wordline_driver

* LOADS OF THE OTHER COLUMNS
xload vdda 0 pd rd_bus mlo mhi eq eq_n sae sae_n wlr column_load
xwload0 0 wl0 word_line_load
xwload1 0 wl1 word_line_load
xwload2 0 wl2 word_line_load
xwload3 0 wl3 word_line_load
xwload4 0 wl4 word_line_load
xwload5 0 wl5 word_line_load
xwload6 0 wl6 word_line_load
xwload7 0 wl7 word_line_load
xwload8 0 wl8 word_line_load
xwload9 0 wl9 word_line_load
xwload10 0 wl10 word_line_load
xwload11 0 wl11 word_line_load
xwload12 0 wl12 word_line_load
xwload13 0 wl13 word_line_load
xwload14 0 wl14 word_line_load
xwload15 0 wl15 word_line_load

* COLUMN
* Even words intact and odd words blown, so the load reads both in turn.
xcol column_vdda 0 pd ib0 rd_bus eq eq_n sae sae_n wlr mlo mhi bl rl 0 dout column
xcells 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl rl bitcell_column
+ r0=2k r1=200k r2=2k r3=200k r4=2k r5=200k r6=2k r7=200k r8=2k r9=200k r10=2k r11=200k r12=2k r13=200k r14=2k r15=200k
cdout dout 0 20f $ logic input and wire

* dout starts high, so the first intact read makes an edge.
.ic v(dout)={vdd}

.save v(vdda) v(sentinel) v(pd) v(rd) v(dout) v(ib1) i(vsup) i(vcolumn)

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* LOAD
* Each read's window of the column's and the rest's current
option reltol=1e-2
tran 1n 1.1u
if v(sentinel)[0] lt 0.99*v(vdda)[0]
  echo "model_supply_blocks: the operating point came from the transient fallback, no figure"
  quit 1
end
let i_column = i(vcolumn)
let i_rest = -i(vsup) - i(vcolumn) - (v(vdda) - v(ib1))/6k
wrdata supply_blocks_load.txt v(pd) v(rd) v(dout) i_column i_rest

* POWER-DOWN
* From the awake state, until the current is flat
alter vrun dc = 0
option reltol=1e-3
tran 10u 2m
if v(sentinel)[0] lt 0.99*v(vdda)[0]
  echo "model_supply_blocks: the operating point came from the transient fallback, no figure"
  quit 1
end
let i_column = i(vcolumn)
let i_rest = -i(vsup) - i(vcolumn) - (v(vdda) - v(ib1))/6k
wrdata supply_blocks_sleep.txt v(pd) i_column i_rest
.endc
.end
