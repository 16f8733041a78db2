Sense timer, word-line driver and bias generator through wake, read and sleep

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/sense_timer.sp
.include ../netlist/wordline_driver.sp
.include ../netlist/bias_generator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* SUPPLY
* The three blocks return through vground, so the power-down figure includes
* leakage that enters by the bias pins.
vsupply vdda 0 {vdd}
vground vssa 0 0

* CONTROLS
* Power-down is released at 100 ns, set again at 650 ns and released again at
* 900 ns, so the second wake settles with nothing else moving.
vpd pd_drive 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 650n 0 650.5n {vdd} 900n {vdd} 900.5n 0)
rpd pd_drive pd 50
vrd rd_drive 0 pulse(0 {vdd} 400n 0.5n 0.5n 24.5n 50n 4)
rrd rd_drive rd 50
vwl wl_drive 0 pulse({vdd} 0 400n 0.5n 0.5n 24.5n 50n 4)
rwl wl_drive wl_a 50

* RADIO BIAS SOURCE
* A 1 uA pulse into 1 MOhm parallel 3 fF gives 1 V with a 3 ns edge, which the
* transconductance turns into 10 uA into ibias from the supply.
iradio 0 radio_on pwl(0 0 100n 0 100.5n 1u 650n 1u 650.5n 0 900n 0 900.5n 1u)
rradio radio_on 0 1meg
cradio radio_on 0 3f
gradio vdda ibias radio_on 0 10u

* BLOCKS
xbias vdda vssa ibias pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ibt bias_generator
xtimer vdda vssa pd rd ibt eq eq_n sae sae_n sense_timer
xwlbuf wl_a 0 0 vdda vdda wl_n sky130_fd_sc_hd__buf_4
xdriver vdda vssa wl_n wl wordline_driver

* COLUMN BIAS LOADS
* Each column takes its bias through a low-Vt PMOS diode, which puts the pin
* near vdd - 0.9 V. ib15 is held at exactly that level instead.
vib0 column0 ib0 0
xcolumn0 column0 column0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn6 ib6 ib6 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn7 ib7 ib7 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn8 ib8 ib8 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn9 ib9 ib9 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn10 ib10 ib10 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn11 ib11 ib11 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn12 ib12 ib12 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn13 ib13 ib13 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcolumn14 ib14 ib14 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vfixed column15 0 {vdd-0.9}
vib15 column15 ib15 0

* TIMER LOADS
* Sixteen columns plus the wire across the macro.
csae sae 0 0.40p
csae_n sae_n 0 0.40p
ceq eq 0 0.25p
ceq_n eq_n 0 0.25p

* WORD LINE LOAD
* Sixteen access gates with their bit-line ends grounded, and the wire.
xaccess0 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess1 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess2 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess3 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess4 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess5 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess6 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess7 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess8 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess9 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess10 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess11 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess12 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess13 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess14 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaccess15 0 wl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwl wl 0 50f $ word-line wire estimate

.control
set num_threads=1

* A failed operating point must stop the run, not fall back to a transient.
optran 1 1 1 0 0 0
tran 50p 1300n

* EDGES OF THE THIRD READ
* rd rises at 500 ns and falls at 525 ns.
let mid = 0.5*v(vdda)[0]
let low = 0.1*v(vdda)[0]
let high = 0.9*v(vdda)[0]
meas tran eq_fall trig v(rd) val=$&mid rise=1 td=495n targ v(eq) val=$&mid fall=1 td=495n
meas tran sae_rise trig v(rd) val=$&mid rise=1 td=495n targ v(sae) val=$&mid rise=1 td=495n
meas tran eqn_lead trig v(eq_n) val=$&mid rise=1 td=495n targ v(eq) val=$&mid fall=1 td=495n
meas tran bbm trig v(sae) val=$&mid fall=1 td=495n targ v(eq) val=$&mid rise=1 td=495n
meas tran wl_rise trig v(wl) val=$&low rise=1 td=495n targ v(wl) val=$&high rise=1 td=495n
meas tran sae_edge_rise trig v(sae) val=$&low rise=1 td=495n targ v(sae) val=$&high rise=1 td=495n
meas tran sae_edge_fall trig v(sae) val=$&high fall=1 td=495n targ v(sae) val=$&low fall=1 td=495n
meas tran saen_edge_fall trig v(sae_n) val=$&high fall=1 td=495n targ v(sae_n) val=$&low fall=1 td=495n
meas tran saen_edge_rise trig v(sae_n) val=$&low rise=1 td=495n targ v(sae_n) val=$&high rise=1 td=495n
meas tran eq_edge_fall trig v(eq) val=$&high fall=1 td=495n targ v(eq) val=$&low fall=1 td=495n
meas tran eq_edge_rise trig v(eq) val=$&low rise=1 td=495n targ v(eq) val=$&high rise=1 td=495n
meas tran eqn_edge_rise trig v(eq_n) val=$&low rise=1 td=495n targ v(eq_n) val=$&high rise=1 td=495n
meas tran eqn_edge_fall trig v(eq_n) val=$&high fall=1 td=495n targ v(eq_n) val=$&low fall=1 td=495n

* POWER-DOWN CURRENT
* Averaged before the first wake. After the later power-down the column
* diodes take microseconds to recharge their pins by subthreshold current,
* which would swamp the leakage.
meas tran pd_current avg i(vground) from=20n to=90n

* BIAS AFTER THE SECOND WAKE
* pd crosses mid-rail at 900.25 ns.
meas tran bias_final avg i(vib0) from=1250n to=1300n
meas tran bias_fixed avg i(vib15) from=1250n to=1300n
let bias_error = abs(i(vib0)/bias_final - 1)
meas tran bias_settled when bias_error=0.02 cross=last td=900.25n

* RESULTS
let found = 0
foreach measure eq_fall sae_rise eqn_lead bbm wl_rise sae_edge_rise sae_edge_fall saen_edge_fall saen_edge_rise
  if length($measure) > 0
    let found = found + 1
  end
end
foreach measure eq_edge_fall eq_edge_rise eqn_edge_rise eqn_edge_fall pd_current bias_final bias_fixed bias_settled
  if length($measure) > 0
    let found = found + 1
  end
end
if found < 17
  echo error: only $&found of 17 measures succeeded
  quit 1
end

let t_eq_fall_ns = eq_fall*1e9
let t_sae_rise_ns = sae_rise*1e9
let t_bbm_ns = bbm*1e9
let t_eq_n_lead_ns = eqn_lead*1e9
let t_wl_rise_ns = wl_rise*1e9
let t_bias_settle_ns = (bias_settled - 900.25e-9)*1e9
let i_bias_out_ua = bias_final*1e6
let i_bias_fixed_ua = bias_fixed*1e6
let i_pd_na = pd_current*1e9
let t_edge_sae_rise_ns = sae_edge_rise*1e9
let t_edge_sae_fall_ns = sae_edge_fall*1e9
let t_edge_sae_n_fall_ns = saen_edge_fall*1e9
let t_edge_sae_n_rise_ns = saen_edge_rise*1e9
let t_edge_eq_fall_ns = eq_edge_fall*1e9
let t_edge_eq_rise_ns = eq_edge_rise*1e9
let t_edge_eq_n_rise_ns = eqn_edge_rise*1e9
let t_edge_eq_n_fall_ns = eqn_edge_fall*1e9
echo t_eq_fall_ns = $&t_eq_fall_ns
echo t_sae_rise_ns = $&t_sae_rise_ns
echo t_bbm_ns = $&t_bbm_ns
echo t_eq_n_lead_ns = $&t_eq_n_lead_ns
echo t_wl_rise_ns = $&t_wl_rise_ns
echo i_bias_out_ua = $&i_bias_out_ua
echo i_bias_fixed_ua = $&i_bias_fixed_ua
echo t_bias_settle_ns = $&t_bias_settle_ns
echo i_pd_na = $&i_pd_na
echo t_edge_sae_rise_ns = $&t_edge_sae_rise_ns
echo t_edge_sae_fall_ns = $&t_edge_sae_fall_ns
echo t_edge_sae_n_fall_ns = $&t_edge_sae_n_fall_ns
echo t_edge_sae_n_rise_ns = $&t_edge_sae_n_rise_ns
echo t_edge_eq_fall_ns = $&t_edge_eq_fall_ns
echo t_edge_eq_rise_ns = $&t_edge_eq_rise_ns
echo t_edge_eq_n_rise_ns = $&t_edge_eq_n_rise_ns
echo t_edge_eq_n_fall_ns = $&t_edge_eq_n_fall_ns
.endc

.end
