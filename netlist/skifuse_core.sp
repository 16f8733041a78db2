.subckt skifuse_core vdda vssa ibias pd rd mlo mhi wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 wl_n16
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* BIAS AND TIMING
xbias vssa ibias pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ibt bias_generator
xrd vdda vssa rd rd_bus read_driver
xtimer vdda vssa pd rd_bus ibt eq eq_n sae sae_n sense_timer

* WORD LINES
xwl0 vdda vssa wl_n0 wl0 wordline_driver
xwl1 vdda vssa wl_n1 wl1 wordline_driver
xwl2 vdda vssa wl_n2 wl2 wordline_driver
xwl3 vdda vssa wl_n3 wl3 wordline_driver
xwl4 vdda vssa wl_n4 wl4 wordline_driver
xwl5 vdda vssa wl_n5 wl5 wordline_driver
xwl6 vdda vssa wl_n6 wl6 wordline_driver
xwl7 vdda vssa wl_n7 wl7 wordline_driver
xwl8 vdda vssa wl_n8 wl8 wordline_driver
xwl9 vdda vssa wl_n9 wl9 wordline_driver
xwl10 vdda vssa wl_n10 wl10 wordline_driver
xwl11 vdda vssa wl_n11 wl11 wordline_driver
xwl12 vdda vssa wl_n12 wl12 wordline_driver
xwl13 vdda vssa wl_n13 wl13 wordline_driver
xwl14 vdda vssa wl_n14 wl14 wordline_driver
xwl15 vdda vssa wl_n15 wl15 wordline_driver
xwlr vdda vssa wl_n16 wlr wordline_driver

* READ PATHS
xcol0 vdda vssa pd ib0 rd_bus eq eq_n sae sae_n wlr mlo mhi bl0 rl0 vssa dout0 column
xcol1 vdda vssa pd ib1 rd_bus eq eq_n sae sae_n wlr mlo mhi bl1 rl1 vssa dout1 column
xcol2 vdda vssa pd ib2 rd_bus eq eq_n sae sae_n wlr mlo mhi bl2 rl2 vssa dout2 column
xcol3 vdda vssa pd ib3 rd_bus eq eq_n sae sae_n wlr mlo mhi bl3 rl3 vssa dout3 column
xcol4 vdda vssa pd ib4 rd_bus eq eq_n sae sae_n wlr mlo mhi bl4 rl4 vssa dout4 column
xcol5 vdda vssa pd ib5 rd_bus eq eq_n sae sae_n wlr mlo mhi bl5 rl5 vssa dout5 column
xcol6 vdda vssa pd ib6 rd_bus eq eq_n sae sae_n wlr mlo mhi bl6 rl6 vssa dout6 column
xcol7 vdda vssa pd ib7 rd_bus eq eq_n sae sae_n wlr mlo mhi bl7 rl7 vssa dout7 column
xcol8 vdda vssa pd ib8 rd_bus eq eq_n sae sae_n wlr mlo mhi bl8 rl8 vssa dout8 column
xcol9 vdda vssa pd ib9 rd_bus eq eq_n sae sae_n wlr mlo mhi bl9 rl9 vssa dout9 column
xcol10 vdda vssa pd ib10 rd_bus eq eq_n sae sae_n wlr mlo mhi bl10 rl10 vssa dout10 column
xcol11 vdda vssa pd ib11 rd_bus eq eq_n sae sae_n wlr mlo mhi bl11 rl11 vssa dout11 column
xcol12 vdda vssa pd ib12 rd_bus eq eq_n sae sae_n wlr mlo mhi bl12 rl12 vssa dout12 column
xcol13 vdda vssa pd ib13 rd_bus eq eq_n sae sae_n wlr mlo mhi bl13 rl13 vssa dout13 column
xcol14 vdda vssa pd ib14 rd_bus eq eq_n sae sae_n wlr mlo mhi bl14 rl14 vssa dout14 column
xcol15 vdda vssa pd ib15 rd_bus eq eq_n sae sae_n wlr mlo mhi bl15 rl15 vssa dout15 column

* WIRE ESTIMATES
* pd, the strobe, mlo and mhi run across the 16 columns, about 250 um of metal 2.
cwire_pd pd vssa 60f
cwire_rd rd_bus vssa 60f
cwire_mlo mlo vssa 60f
cwire_mhi mhi vssa 60f

* Each word line crosses the 16 columns of the array, 640 um, at the 5.25 fF a column that
* the drawn column extracts on its reference word line. That line's own wire is in the
* drawn columns, so it has no estimate here.
cwire_wl0 wl0 vssa 84f
cwire_wl1 wl1 vssa 84f
cwire_wl2 wl2 vssa 84f
cwire_wl3 wl3 vssa 84f
cwire_wl4 wl4 vssa 84f
cwire_wl5 wl5 vssa 84f
cwire_wl6 wl6 vssa 84f
cwire_wl7 wl7 vssa 84f
cwire_wl8 wl8 vssa 84f
cwire_wl9 wl9 vssa 84f
cwire_wl10 wl10 vssa 84f
cwire_wl11 wl11 vssa 84f
cwire_wl12 wl12 vssa 84f
cwire_wl13 wl13 vssa 84f
cwire_wl14 wl14 vssa 84f
cwire_wl15 wl15 vssa 84f

* ARRAY
xarray vssa wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15 fuse_array
.ends
