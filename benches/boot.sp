* Skifuse boot load: the whole macro with the logic in d_cosim
.param t_release = 100n
.include benches/macro_fixture.sp

.save v(vdda) v(sentinel) v(pd) i(vsup) v(xcore.sae) @m.xcore.xbias.xout0.msky130_fd_pr__nfet_01v8[id]
* A 1 ns step limit and a relative tolerance of 1 % give the same figures as 0.2 ns and the
* default tolerance within 0.1 % at tt, in under half the time. KLU then gives the figures
* of the default sparse solver to 0.001 % at tt (boot pattern 2, wake) in 60 % of its CPU time.
.option reltol=1e-2 klu
.tran 1n 1300n

.control
set wr_singlescale
set wr_vecnames
run
let vh = v(vdda)[0]/2

* OPERATING POINT
if v(sentinel)[0] lt 0.99*v(vdda)[0]
  echo "boot: the operating point came from the transient fallback, no figure"
  quit 1
end

* SHADOW REGISTER
eprvcd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 valid > boot_1.vcd
eprvcd trim92 trim93 trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127 trim128 trim129 trim130 trim131 trim132 trim133 trim134 trim135 trim136 trim137 trim138 trim139 trim140 trim141 trim142 trim143 trim144 trim145 trim146 trim147 trim148 trim149 trim150 trim151 trim152 trim153 trim154 trim155 trim156 trim157 trim158 trim159 trim160 trim161 trim162 trim163 trim164 trim165 trim166 trim167 trim168 trim169 trim170 trim171 trim172 trim173 trim174 trim175 trim176 trim177 trim178 trim179 trim180 trim181 trim182 trim183 > boot_2.vcd
eprvcd trim184 trim185 trim186 trim187 trim188 trim189 trim190 trim191 trim192 trim193 trim194 trim195 trim196 trim197 trim198 trim199 trim200 trim201 trim202 trim203 trim204 trim205 trim206 trim207 trim208 trim209 trim210 trim211 trim212 trim213 trim214 trim215 trim216 trim217 trim218 trim219 trim220 trim221 trim222 trim223 trim224 trim225 trim226 trim227 trim228 trim229 trim230 trim231 trim232 trim233 trim234 trim235 trim236 trim237 trim238 trim239 trim240 trim241 trim242 trim243 trim244 trim245 trim246 trim247 trim248 trim249 trim250 trim251 trim252 trim253 trim254 trim255 > boot_3.vcd

* SUPPLY CURRENT DURING THE LOAD
* From pd falling to pd rising again, drawn from vdda. A dead bias draws little and would
* pass, so the current counts only if the latch fired 16 times and column 0 still had at
* least half its bias current at the last strobe.
meas tran t_pd_fall when v(pd)=$&vh fall=1 td=110n
meas tran t_pd_rise when v(pd)=$&vh rise=1 td=$&t_pd_fall
meas tran t_last_strobe when v(xcore.sae)=$&vh rise=16 td=$&t_pd_fall
meas tran i_bias_last find @m.xcore.xbias.xout0.msky130_fd_pr__nfet_01v8[id] at=$&t_last_strobe
if (t_last_strobe gt t_pd_rise) or (abs(i_bias_last) lt 5e-6)
  echo "boot: the load did not read with its bias on, no figure"
  quit 1
end
meas tran i_load avg i(vsup) from=$&t_pd_fall to=$&t_pd_rise
let i_avg_ma = abs(i_load)*1e3
echo "i_avg_ma = $&i_avg_ma"
wrdata boot_wave.txt v(pd) i(vsup)
.endc
.end
