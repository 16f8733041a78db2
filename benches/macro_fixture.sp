* MACRO
.include netlist/column.sp
.include netlist/fuse_array.sp
.include netlist/skifuse_core.sp
.include benches/fuse.sp
.include benches/fuse_patterns.sp
.include benches/port_drivers.sp

* SUPPLIES
vsup vsrc 0 {vdd}
rsup vsrc vdda 0.5
vsupd vsrcd 0 {vdd}
rsupd vsrcd vccd 0.5

* OPERATING POINT SENTINEL
* Only a true DC solution charges this 1 ms node, so a transient fallback shows at t = 0.
rsentinel vdda sentinel 1meg
csentinel sentinel 0 1n

* CLOCK AND REQUEST
* Rising clock edges cross mid-supply at 49.25 ns + 50 ns n. The reset release comes
* just after an edge, the slowest phase for the request synchroniser.
vclk clk_s 0 pulse(0 {vdd} 49n 0.5n 0.5n 24.5n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {t_release} 0 {t_release + 0.5n} {vdd})
rrst rst_s rst_n 50
vload load_s 0 0
rload load_s load 50
vmargin0 margin0_s 0 0
rmargin0 margin0_s margin0 50
vmargin1 margin1_s 0 0
rmargin1 margin1_s margin1 50

* RADIO BIAS SOURCE
* The radio sources 10 uA into ibias while busy is high and stops it in sleep.
* Its own turn-on is a 10 ns RC, and it has its own supply so the pin current can be told apart.
vradio vrad 0 {vdd}
rbusy busy_a busy_rc 10k
cbusy busy_rc 0 1p
bibias vrad ibias i = {10u} * min(max(v(busy_rc) / {vdd}, 0), 1)
ribias vrad ibias 100meg

* BRIDGES
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
abridge_in [clk rst_n load margin0 margin1 dout_a0 dout_a1 dout_a2 dout_a3 dout_a4 dout_a5 dout_a6 dout_a7
+ dout_a8 dout_a9 dout_a10 dout_a11 dout_a12 dout_a13 dout_a14 dout_a15] [clk_q rst_n_q
+ load_q margin0_q margin1_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15] to_digital
abridge_out [busy pd_q rd_q mlo_q mhi_q wl_n_q0 wl_n_q1 wl_n_q2 wl_n_q3 wl_n_q4 wl_n_q5 wl_n_q6 wl_n_q7
+ wl_n_q8 wl_n_q9 wl_n_q10 wl_n_q11 wl_n_q12 wl_n_q13 wl_n_q14 wl_n_q15 wl_n_q16] [busy_a
+ pd_d rd_d mlo_d mhi_d wl_n_d0 wl_n_d1 wl_n_d2 wl_n_d3 wl_n_d4 wl_n_d5 wl_n_d6 wl_n_d7 wl_n_d8 wl_n_d9
+ wl_n_d10 wl_n_d11 wl_n_d12 wl_n_d13 wl_n_d14 wl_n_d15 wl_n_d16] to_analog

* LOGIC
* Port order follows skifuse_cosim, most significant bit first.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skifuse_cosim.vvp"] delay=10p
alogic [margin1_q margin0_q dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6
+ dout5 dout4 dout3 dout2 dout1 dout0 load_q rst_n_q clk_q] [margin_q1 margin_q0 margin_fail
+ mhi_q mlo_q valid busy pd_q rd_q wl_n_q16 wl_n_q15 wl_n_q14
+ wl_n_q13 wl_n_q12 wl_n_q11 wl_n_q10 wl_n_q9 wl_n_q8 wl_n_q7 wl_n_q6 wl_n_q5 wl_n_q4
+ wl_n_q3 wl_n_q2 wl_n_q1 wl_n_q0 trim255 trim254 trim253 trim252 trim251 trim250 trim249
+ trim248 trim247 trim246 trim245 trim244 trim243 trim242 trim241 trim240 trim239 trim238
+ trim237 trim236 trim235 trim234 trim233 trim232 trim231 trim230 trim229 trim228 trim227
+ trim226 trim225 trim224 trim223 trim222 trim221 trim220 trim219 trim218 trim217 trim216
+ trim215 trim214 trim213 trim212 trim211 trim210 trim209 trim208 trim207 trim206 trim205
+ trim204 trim203 trim202 trim201 trim200 trim199 trim198 trim197 trim196 trim195 trim194
+ trim193 trim192 trim191 trim190 trim189 trim188 trim187 trim186 trim185 trim184 trim183
+ trim182 trim181 trim180 trim179 trim178 trim177 trim176 trim175 trim174 trim173 trim172
+ trim171 trim170 trim169 trim168 trim167 trim166 trim165 trim164 trim163 trim162 trim161
+ trim160 trim159 trim158 trim157 trim156 trim155 trim154 trim153 trim152 trim151 trim150
+ trim149 trim148 trim147 trim146 trim145 trim144 trim143 trim142 trim141 trim140 trim139
+ trim138 trim137 trim136 trim135 trim134 trim133 trim132 trim131 trim130 trim129 trim128
+ trim127 trim126 trim125 trim124 trim123 trim122 trim121 trim120 trim119 trim118 trim117
+ trim116 trim115 trim114 trim113 trim112 trim111 trim110 trim109 trim108 trim107 trim106
+ trim105 trim104 trim103 trim102 trim101 trim100 trim99 trim98 trim97 trim96 trim95 trim94
+ trim93 trim92 trim91 trim90 trim89 trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81
+ trim80 trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68
+ trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55
+ trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42
+ trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29
+ trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2
+ trim1 trim0] logic

* PORT CELLS AND CORE
* The routed logic's own cells on its core outputs
xports vccd 0 pd_d rd_d mlo_d mhi_d wl_n_d0 wl_n_d1 wl_n_d2 wl_n_d3 wl_n_d4 wl_n_d5 wl_n_d6 wl_n_d7 wl_n_d8
+ wl_n_d9 wl_n_d10 wl_n_d11 wl_n_d12 wl_n_d13 wl_n_d14 wl_n_d15 wl_n_d16 pd rd mlo mhi wl_n0 wl_n1
+ wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15
+ wl_n16 port_drivers
xcore vdda 0 ibias pd rd mlo mhi wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10
+ wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 wl_n16 dout_a0 dout_a1 dout_a2 dout_a3 dout_a4 dout_a5
+ dout_a6 dout_a7 dout_a8 dout_a9 dout_a10 dout_a11 dout_a12 dout_a13 dout_a14 dout_a15
+ skifuse_core

* LOGIC INPUTS
cdout0 dout_a0 0 20f $ logic input and wire
cdout1 dout_a1 0 20f $ logic input and wire
cdout2 dout_a2 0 20f $ logic input and wire
cdout3 dout_a3 0 20f $ logic input and wire
cdout4 dout_a4 0 20f $ logic input and wire
cdout5 dout_a5 0 20f $ logic input and wire
cdout6 dout_a6 0 20f $ logic input and wire
cdout7 dout_a7 0 20f $ logic input and wire
cdout8 dout_a8 0 20f $ logic input and wire
cdout9 dout_a9 0 20f $ logic input and wire
cdout10 dout_a10 0 20f $ logic input and wire
cdout11 dout_a11 0 20f $ logic input and wire
cdout12 dout_a12 0 20f $ logic input and wire
cdout13 dout_a13 0 20f $ logic input and wire
cdout14 dout_a14 0 20f $ logic input and wire
cdout15 dout_a15 0 20f $ logic input and wire
