.subckt column vdda vssa pd ib rd eq eq_n sae sae_n wlr bl rl dout
xbias vdda vssa pd pd_n ib bl rl vclamp vcasp vcm bias_mirror
xclamp vssa vclamp wlr bl rl dc dr bitline_clamp
xmirror vdda vssa pd_n rd vcasp dc dr a b difference_mirror
xlatch vdda vssa eq eq_n sae sae_n vcm a b sense_latch
xout vdda vssa sae a b dout output_latch
.ends
