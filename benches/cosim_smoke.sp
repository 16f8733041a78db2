Skifuse logic smoke test in d_cosim, boot load through the interface buffers

.include benches/logic_if.sp

* SUPPLY
vvccd vccd 0 {vdd}

* OPERATING POINT SENTINEL
* Only a true DC solution charges this 1 ms node, so a transient fallback shows.
rsentinel vccd sentinel 1meg
csentinel sentinel 0 1n

* CLOCK AND CONTROLS
* Rising edges cross at 49.25 ns + 50 ns n, so the release at 100 ns lands
* just after the edge E0 = 99.25 ns, the slowest phase.
vclk clk_s 0 pulse(0 {vdd} 49n 0.5n 0.5n 24.5n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 100n 0 100.5n {vdd})
rrst rst_s rst_n 50
* a request in the middle of the load, which must be ignored
vload load_s 0 pwl(0 0 600n 0 600.5n {vdd} 700n {vdd} 700.5n 0)
rload load_s load 50

* READ DATA
* Word k is presented 12 ns after its read strobe and held to the next one.
vdout0 dout_s0 0 pwl(0 0 461n 0 461.5n {vdd} 511n {vdd} 511.5n 0 561n 0 561.5n {vdd}
+ 611n {vdd} 611.5n 0 661n 0 661.5n {vdd} 711n {vdd} 711.5n 0 761n 0 761.5n {vdd} 811n
+ {vdd} 811.5n 0 861n 0 861.5n {vdd} 911n {vdd} 911.5n 0 961n 0 961.5n {vdd} 1011n {vdd}
+ 1011.5n 0 1061n 0 1061.5n {vdd} 1111n {vdd} 1111.5n 0 1161n 0 1161.5n {vdd} 1211n
+ {vdd} 1211.5n 0)
vdout1 dout_s1 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 511n 0 511.5n {vdd} 611n {vdd} 611.5n
+ 0 711n 0 711.5n {vdd} 811n {vdd} 811.5n 0 911n 0 911.5n {vdd} 1011n {vdd} 1011.5n 0
+ 1111n 0 1111.5n {vdd} 1211n {vdd} 1211.5n 0)
vdout2 dout_s2 0 pwl(0 0 461n 0 461.5n {vdd} 511n {vdd} 511.5n 0 711n 0 711.5n {vdd}
+ 911n {vdd} 911.5n 0 1111n 0 1111.5n {vdd})
vdout3 dout_s3 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 561n 0 561.5n {vdd} 611n {vdd} 611.5n
+ 0 661n 0 661.5n {vdd} 711n {vdd} 711.5n 0 761n 0 761.5n {vdd} 811n {vdd} 811.5n 0 861n
+ 0 861.5n {vdd} 961n {vdd} 961.5n 0 1011n 0 1011.5n {vdd} 1061n {vdd} 1061.5n 0 1111n 0
+ 1111.5n {vdd} 1161n {vdd} 1161.5n 0 1211n 0 1211.5n {vdd})
vdout4 dout_s4 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 511n 0 511.5n {vdd} 561n {vdd} 561.5n
+ 0 661n 0 661.5n {vdd} 761n {vdd} 761.5n 0 861n 0 861.5n {vdd} 911n {vdd} 911.5n 0
+ 1011n 0 1011.5n {vdd} 1111n {vdd} 1111.5n 0 1211n 0 1211.5n {vdd})
vdout5 dout_s5 0 pwl(0 0 461n 0 461.5n {vdd} 561n {vdd} 561.5n 0 611n 0 611.5n {vdd}
+ 711n {vdd} 711.5n 0 761n 0 761.5n {vdd} 811n {vdd} 811.5n 0 911n 0 911.5n {vdd} 961n
+ {vdd} 961.5n 0 1061n 0 1061.5n {vdd} 1111n {vdd} 1111.5n 0 1161n 0 1161.5n {vdd})
vdout6 dout_s6 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 511n 0 511.5n {vdd} 561n {vdd} 561.5n
+ 0 661n 0 661.5n {vdd} 711n {vdd} 711.5n 0 811n 0 811.5n {vdd} 861n {vdd} 861.5n 0 961n
+ 0 961.5n {vdd} 1011n {vdd} 1011.5n 0 1111n 0 1111.5n {vdd} 1211n {vdd} 1211.5n 0)
vdout7 dout_s7 0 pwl(0 0 461n 0 461.5n {vdd} 561n {vdd} 561.5n 0 611n 0 611.5n {vdd}
+ 711n {vdd} 711.5n 0 761n 0 761.5n {vdd} 861n {vdd} 861.5n 0 911n 0 911.5n {vdd} 1011n
+ {vdd} 1011.5n 0 1061n 0 1061.5n {vdd} 1161n {vdd} 1161.5n 0 1211n 0 1211.5n {vdd})
vdout8 dout_s8 0 pwl(0 0 461n 0 461.5n {vdd} 511n {vdd} 511.5n 0 561n 0 561.5n {vdd}
+ 661n {vdd} 661.5n 0 711n 0 711.5n {vdd} 811n {vdd} 811.5n 0 861n 0 861.5n {vdd} 961n
+ {vdd} 961.5n 0 1011n 0 1011.5n {vdd} 1111n {vdd} 1111.5n 0 1161n 0 1161.5n {vdd})
vdout9 dout_s9 0 pwl(0 0 461n 0 461.5n {vdd} 511n {vdd} 511.5n 0 661n 0 661.5n {vdd}
+ 811n {vdd} 811.5n 0 961n 0 961.5n {vdd} 1111n {vdd} 1111.5n 0)
vdout10 dout_s10 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 561n 0 561.5n {vdd} 611n {vdd}
+ 611.5n 0 661n 0 661.5n {vdd} 711n {vdd} 711.5n 0 761n 0 761.5n {vdd} 861n {vdd} 861.5n
+ 0 911n 0 911.5n {vdd} 961n {vdd} 961.5n 0 1011n 0 1011.5n {vdd} 1061n {vdd} 1061.5n 0
+ 1161n 0 1161.5n {vdd} 1211n {vdd} 1211.5n 0)
vdout11 dout_s11 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 611n 0 611.5n {vdd} 711n {vdd}
+ 711.5n 0 861n 0 861.5n {vdd} 961n {vdd} 961.5n 0 1061n 0 1061.5n {vdd} 1211n {vdd}
+ 1211.5n 0)
vdout12 dout_s12 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 711n 0 711.5n {vdd} 961n {vdd}
+ 961.5n 0 1211n 0 1211.5n {vdd})
vdout13 dout_s13 0 pwl(0 {vdd} 461n {vdd} 461.5n 0 711n 0 711.5n {vdd} 761n {vdd}
+ 761.5n 0 811n 0 811.5n {vdd} 861n {vdd} 861.5n 0 911n 0 911.5n {vdd} 1211n {vdd}
+ 1211.5n 0)
vdout14 dout_s14 0 pwl(0 0 461n 0 461.5n {vdd} 811n {vdd} 811.5n 0 861n 0 861.5n {vdd}
+ 961n {vdd} 961.5n 0 1061n 0 1061.5n {vdd} 1161n {vdd} 1161.5n 0)
vdout15 dout_s15 0 pwl(0 0 461n 0 461.5n {vdd} 811n {vdd} 811.5n 0 861n 0 861.5n {vdd}
+ 1161n {vdd} 1161.5n 0)

* BRIDGES
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
abridge_in [clk rst_n load dout_s0 dout_s1 dout_s2 dout_s3 dout_s4 dout_s5 dout_s6
+ dout_s7 dout_s8 dout_s9 dout_s10 dout_s11 dout_s12 dout_s13 dout_s14 dout_s15] [
+ clk_q rst_n_q load_q dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15] to_digital
abridge_out [pd_q rd_q wl_n_q0 wl_n_q1 wl_n_q2 wl_n_q3 wl_n_q4 wl_n_q5 wl_n_q6 wl_n_q7
+ wl_n_q8 wl_n_q9 wl_n_q10 wl_n_q11 wl_n_q12 wl_n_q13 wl_n_q14 wl_n_q15 wl_n_q16] [
+ pd_d rd_d wl_n_d0 wl_n_d1 wl_n_d2 wl_n_d3 wl_n_d4 wl_n_d5 wl_n_d6 wl_n_d7 wl_n_d8
+ wl_n_d9 wl_n_d10 wl_n_d11 wl_n_d12 wl_n_d13 wl_n_d14 wl_n_d15 wl_n_d16] to_analog

* LOGIC
* Port order follows skifuse_cosim, most significant bit first.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skifuse_cosim.vvp"] delay=10p
alogic [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 load_q rst_n_q clk_q] [valid busy pd_q rd_q wl_n_q16
+ wl_n_q15 wl_n_q14 wl_n_q13 wl_n_q12 wl_n_q11 wl_n_q10 wl_n_q9 wl_n_q8 wl_n_q7 wl_n_q6
+ wl_n_q5 wl_n_q4 wl_n_q3 wl_n_q2 wl_n_q1 wl_n_q0 trim255 trim254 trim253 trim252
+ trim251 trim250 trim249 trim248 trim247 trim246 trim245 trim244 trim243 trim242
+ trim241 trim240 trim239 trim238 trim237 trim236 trim235 trim234 trim233 trim232
+ trim231 trim230 trim229 trim228 trim227 trim226 trim225 trim224 trim223 trim222
+ trim221 trim220 trim219 trim218 trim217 trim216 trim215 trim214 trim213 trim212
+ trim211 trim210 trim209 trim208 trim207 trim206 trim205 trim204 trim203 trim202
+ trim201 trim200 trim199 trim198 trim197 trim196 trim195 trim194 trim193 trim192
+ trim191 trim190 trim189 trim188 trim187 trim186 trim185 trim184 trim183 trim182
+ trim181 trim180 trim179 trim178 trim177 trim176 trim175 trim174 trim173 trim172
+ trim171 trim170 trim169 trim168 trim167 trim166 trim165 trim164 trim163 trim162
+ trim161 trim160 trim159 trim158 trim157 trim156 trim155 trim154 trim153 trim152
+ trim151 trim150 trim149 trim148 trim147 trim146 trim145 trim144 trim143 trim142
+ trim141 trim140 trim139 trim138 trim137 trim136 trim135 trim134 trim133 trim132
+ trim131 trim130 trim129 trim128 trim127 trim126 trim125 trim124 trim123 trim122
+ trim121 trim120 trim119 trim118 trim117 trim116 trim115 trim114 trim113 trim112
+ trim111 trim110 trim109 trim108 trim107 trim106 trim105 trim104 trim103 trim102
+ trim101 trim100 trim99 trim98 trim97 trim96 trim95 trim94 trim93 trim92 trim91 trim90
+ trim89 trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80 trim79 trim78
+ trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66
+ trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54
+ trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42
+ trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30
+ trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18
+ trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5
+ trim4 trim3 trim2 trim1 trim0] logic

* INTERFACE AND CORE LOADS
xif vccd 0 pd_d rd_d wl_n_d0 wl_n_d1 wl_n_d2 wl_n_d3 wl_n_d4 wl_n_d5 wl_n_d6 wl_n_d7
+ wl_n_d8 wl_n_d9 wl_n_d10 wl_n_d11 wl_n_d12 wl_n_d13 wl_n_d14 wl_n_d15 wl_n_d16 pd rd
+ wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12
+ wl_n13 wl_n14 wl_n15 wl_n16 logic_if
* 16 columns of 10 fF and 50 fF of wire
cpd pd 0 210f
crd rd 0 210f
* one driver of 5 fF and 50 fF of wire
cwl0 wl_n0 0 55f
cwl1 wl_n1 0 55f
cwl2 wl_n2 0 55f
cwl3 wl_n3 0 55f
cwl4 wl_n4 0 55f
cwl5 wl_n5 0 55f
cwl6 wl_n6 0 55f
cwl7 wl_n7 0 55f
cwl8 wl_n8 0 55f
cwl9 wl_n9 0 55f
cwl10 wl_n10 0 55f
cwl11 wl_n11 0 55f
cwl12 wl_n12 0 55f
cwl13 wl_n13 0 55f
cwl14 wl_n14 0 55f
cwl15 wl_n15 0 55f
cwl16 wl_n16 0 55f

.control
set num_threads=1
tran 0.05n 1.3u 0 0.5n

let vdd_run = v(vccd)[0]
let half = vdd_run / 2
let last = length(time) - 1
if time[last] lt 1.2999e-6
  echo "cosim_smoke: the transient stopped at $&time[$&last] s"
  quit 1
end
if v(sentinel)[0] lt 0.99 * vdd_run
  echo "cosim_smoke: no DC operating point, ngspice fell back to a transient one"
  quit 1
end

* RESET STATE
* d_cosim starts its outputs at zero, so the first nanoseconds are not judged.
let reset_ok = 1
meas tran pd_reset find v(pd) at=90n
meas tran rd_reset find v(rd) at=90n
if pd_reset lt 0.9 * vdd_run
  let reset_ok = 0
end
if rd_reset gt 0.1 * vdd_run
  let reset_ok = 0
end
let k = 0
while k lt 17
  meas tran wl_reset find v(wl_n$&k) at=90n
  if wl_reset lt 0.9 * vdd_run
    let reset_ok = 0
  end
  let k = k + 1
end

* EDGE COUNTS AFTER 50 NS
let from = 0
while time[from] lt 50n
  let from = from + 1
end
let span = last - from
let before = span - 1
let high = v(rd)[$&from,$&last] gt half
let rd_pulses = floor(mean((high[1,$&span] - high[0,$&before]) gt 0.5) * span + 0.5)
let low = v(pd)[$&from,$&last] lt half
let pd_falls = floor(mean((low[1,$&span] - low[0,$&before]) gt 0.5) * span + 0.5)
let pd_rises = floor(mean((low[0,$&before] - low[1,$&span]) gt 0.5) * span + 0.5)
let low = v(wl_n16)[$&from,$&last] lt half
let ref_falls = floor(mean((low[1,$&span] - low[0,$&before]) gt 0.5) * span + 0.5)

* POWER-DOWN RELEASE
* E0 is the second clock edge and pd must fall just after E3.
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_edge3 when v(clk)=$&half rise=5
let pd_edge_ok = 0
if pd_falls ge 1
  meas tran t_pd_fall when v(pd)=$&half fall=1 td=50n
  let t_pd_fall_ns = (t_pd_fall - t_release) * 1e9
  let pd_delay_ns = (t_pd_fall - t_edge3) * 1e9
  let pd_edge_ok = pd_falls eq 1 and pd_delay_ns gt 0 and pd_delay_ns lt 2
end

* READ STROBES
* Word j is read in the cycle of E(7+j), the clock edge 9+j.
let rd_ok = rd_pulses eq 16
let wordlines_ok = rd_ok
if rd_ok
  let j = 0
  while j lt 16
    let edge = j + 9
    let pulse = j + 1
    meas tran t_clk_rise when v(clk)=$&half rise=$&edge
    meas tran t_clk_fall when v(clk)=$&half fall=$&edge
    meas tran t_rd_rise when v(rd)=$&half rise=$&pulse td=50n
    meas tran t_rd_fall when v(rd)=$&half fall=$&pulse td=50n
    let lag_rise = t_rd_rise - t_clk_rise
    let lag_fall = t_rd_fall - t_clk_fall
    if lag_rise lt 0 or lag_rise gt 2n or lag_fall lt 0 or lag_fall gt 2n
      let rd_ok = 0
    end

* WORD LINES
* Each word line falls once, with its own strobe. The reference line
* follows every strobe.
    let low = v(wl_n$&j)[$&from,$&last] lt half
    let falls = floor(mean((low[1,$&span] - low[0,$&before]) gt 0.5) * span + 0.5)
    if falls ne 1
      let wordlines_ok = 0
    else
      meas tran t_wl_fall when v(wl_n$&j)=$&half fall=1 td=50n
      meas tran t_wl_rise when v(wl_n$&j)=$&half rise=1 td=50n
      if abs(t_wl_fall - t_rd_rise) gt 1n or abs(t_wl_rise - t_rd_fall) gt 1n
        let wordlines_ok = 0
      end
    end
    if ref_falls eq 16
      meas tran t_ref_fall when v(wl_n16)=$&half fall=$&pulse td=50n
      meas tran t_ref_rise when v(wl_n16)=$&half rise=$&pulse td=50n
      if abs(t_ref_fall - t_rd_rise) gt 1n or abs(t_ref_rise - t_rd_fall) gt 1n
        let wordlines_ok = 0
      end
    else
      let wordlines_ok = 0
    end
    let j = j + 1
  end
end

* SHADOW REGISTER
* The words are those of the read data sources. The last event of a trim
* node is its final value.
compose words values 50085 49394 50443 51616 52985 62230 55215 13508 55581 64938 41667 42776 60337 59598 11623 4540
let trim_errors = 0
let i = 0
while i lt 256
  let word = floor(i / 16)
  let b = i - 16 * word
  let data = words[$&word]
  let expected = floor(data / 2^b) - 2 * floor(data / 2^(b + 1))
  let events = trim$&i
  let final = events[length(events) - 1]
  if final ne expected
    let trim_errors = trim_errors + 1
  end
  let i = i + 1
end
let trim_ok = trim_errors eq 0

* SLEEP
* pd rises, valid rises and busy falls at E23, the clock edge 25.
let events = valid
let valid_end = events[length(events) - 1]
let events = busy
let busy_end = events[length(events) - 1]
let valid_ok = 0
if pd_rises eq 1
  meas tran t_edge23 when v(clk)=$&half rise=25
  meas tran t_pd_rise when v(pd)=$&half rise=1 td=50n
  let t_sleep_ns = (t_pd_rise - t_release) * 1e9
  let sleep_delay_ns = (t_pd_rise - t_edge23) * 1e9
  let valid_ok = valid_end eq 1 and busy_end eq 0 and sleep_delay_ns gt 0 and sleep_delay_ns lt 2
end

* EVENT DUMP
* eprvcd takes at most 93 nodes, so the shadow register goes to four files.
eprvcd clk_q rst_n_q load_q pd_q rd_q busy valid wl_n_q0 wl_n_q1 wl_n_q2 wl_n_q3 wl_n_q4
+ wl_n_q5 wl_n_q6 wl_n_q7 wl_n_q8 wl_n_q9 wl_n_q10 wl_n_q11 wl_n_q12 wl_n_q13 wl_n_q14
+ wl_n_q15 wl_n_q16 > cosim_smoke.vcd
eprvcd valid trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 > cosim_smoke_trim0.vcd
eprvcd valid trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73
+ trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85
+ trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97
+ trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108
+ trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118
+ trim119 trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127 > cosim_smoke_trim1.vcd
eprvcd valid trim128 trim129 trim130 trim131 trim132 trim133 trim134 trim135 trim136
+ trim137 trim138 trim139 trim140 trim141 trim142 trim143 trim144 trim145 trim146
+ trim147 trim148 trim149 trim150 trim151 trim152 trim153 trim154 trim155 trim156
+ trim157 trim158 trim159 trim160 trim161 trim162 trim163 trim164 trim165 trim166
+ trim167 trim168 trim169 trim170 trim171 trim172 trim173 trim174 trim175 trim176
+ trim177 trim178 trim179 trim180 trim181 trim182 trim183 trim184 trim185 trim186
+ trim187 trim188 trim189 trim190 trim191 > cosim_smoke_trim2.vcd
eprvcd valid trim192 trim193 trim194 trim195 trim196 trim197 trim198 trim199 trim200
+ trim201 trim202 trim203 trim204 trim205 trim206 trim207 trim208 trim209 trim210
+ trim211 trim212 trim213 trim214 trim215 trim216 trim217 trim218 trim219 trim220
+ trim221 trim222 trim223 trim224 trim225 trim226 trim227 trim228 trim229 trim230
+ trim231 trim232 trim233 trim234 trim235 trim236 trim237 trim238 trim239 trim240
+ trim241 trim242 trim243 trim244 trim245 trim246 trim247 trim248 trim249 trim250
+ trim251 trim252 trim253 trim254 trim255 > cosim_smoke_trim3.vcd

let failures = 6 - reset_ok - pd_edge_ok - rd_ok - wordlines_ok - trim_ok - valid_ok
if pd_falls ge 1
  echo "t_pd_fall_ns = $&t_pd_fall_ns"
end
if pd_rises eq 1
  echo "t_sleep_ns = $&t_sleep_ns"
end
echo "rd_pulses = $&rd_pulses"
echo "reset_ok = $&reset_ok"
echo "pd_edge_ok = $&pd_edge_ok"
echo "rd_ok = $&rd_ok"
echo "wordlines_ok = $&wordlines_ok"
echo "trim_errors = $&trim_errors"
echo "trim_ok = $&trim_ok"
echo "valid_ok = $&valid_ok"
echo "failures = $&failures"
.endc

.end
