.subckt column vdda vssa pd ib rd eq eq_n sae sae_n wlr mlo mhi bl rl ref_source dout
xbias vdda vssa pd pd_n ib rd bl rl dc dr vclamp vcasp vcm bias_mirror
xclamp vdda vssa vclamp wlr mlo mhi bl rl dc dr ref_source bitline_clamp
xmirror vdda vssa pd_n rd vcasp dc dr a b sc1 sc2 sr1 sr2 sc3 sr3 nc nr difference_mirror
xlatch vdda vssa eq eq_n sae sae_n vcm a b sense_latch
xout vdda vssa sae a b dout output_latch
.ends
