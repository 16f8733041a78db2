* Skifuse model parameters: operating points of the column, bias and array off the flip point
.include netlist/column.sp
.include netlist/bias_generator.sp
.include netlist/sense_timer.sp
.include netlist/wordline_driver.sp
.include netlist/bitcell_column.sp
.include benches/fuse.sp

* SUPPLY AND BIAS
vsup vdda 0 {vdd}
iib 0 ibias 10u
rib1 vdda ib1 6k $ stands in for 15 column bias inputs near vdda - 0.9 V

* The output latch holds with sae low, and a DC solution finds its balanced state first.
.nodeset v(dout)=0

* OPERATING POINT SENTINEL
rsentinel vdda sentinel 1meg
csentinel sentinel 0 1n

* CONTROL INPUTS
* Static levels of the read state, altered by the control block for the later states.
vpd pd_s 0 0
rpd pd_s pd 100
vrd rd_s 0 {vdd}
rrd rd_s rd 100
veq eq_s 0 {vdd}
req eq_s eq 100
veqn eqn_s 0 0
reqn eqn_s eq_n 100
vsae sae_s 0 0
rsae sae_s sae 100
vsaen saen_s 0 {vdd}
rsaen saen_s sae_n 100
vwlr wln16_s 0 0
rwlr wln16_s wln16 100
vwlh wlnh_s 0 {vdd}
rwlh wlnh_s wlnh 100
vwla wlna_s 0 0
rwla wlna_s wlna 100
vmlo mlo 0 0
vmhi mhi 0 0

* MACRO BLOCKS
xbg 0 ibias pd ib0 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ib1 ibt bias_generator
xtimer vdda 0 pd rd ibt timer_eq timer_eq_n timer_sae timer_sae_n sense_timer
xdr vdda 0 wln16 wlr wordline_driver
xdh vdda 0 wlnh wl_idle wordline_driver

* COLUMN
* The cell side carries no cell: a sink on the bit line sets its current, equal to the
* reference branch's for the clamp and mirror figures.
xcol vdda 0 pd ib0 rd eq eq_n sae sae_n wlr mlo mhi bl rl ref_source dout column
vref_source ref_source 0 0
xcells 0 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle bl rl bitcell_column
ibl bl 0 0

* A and B are held at the equalise level once eq is released. The switches stay open
* until then.
rhold_a xcol.a hold_a 1e12
vhold_a hold_a 0 0
rhold_b xcol.b hold_b 1e12
vhold_b hold_b 0 0

* ACCESS DEVICE
* One word of a second array at the read current, its fuse the 2 kOhm bench model.
xda vdda 0 wlna wla wordline_driver
xaccess 0 wla wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle access_bl access_rl bitcell_column r0=2k
iaccess 0 access_bl 0
raccess_rl access_rl 0 1meg

* Vectors belong to the plot of their op, so the figures that later states need are kept
* as variables.
.csparam vdd = {vdd}
.control
set noaskquit
set num_threads=1

* READ, EQUALISED
* rd and the reference word line high, eq on: the clamp voltage, the reference current and
* the equalise level.
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let v_clamp = v(rl)
let i_ref = i(vref_source)
let v_equalise = (v(xcol.a) + v(xcol.b))/2
set i_ref = $&i_ref
set v_equalise = $&v_equalise
echo "op reference $&v_clamp $&i_ref $&v_equalise" > model_blocks.txt

* MARGIN READS
* The same state with the reference branch at its margin-low and margin-high lengths
alter vmlo dc = $&vdd
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let v_clamp_low = v(rl)
let i_ref_low = i(vref_source)
set i_ref_low = $&i_ref_low
echo "op reference_low $&v_clamp_low $&i_ref_low" >> model_blocks.txt

alter vmlo dc = 0
alter vmhi dc = $&vdd
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let v_clamp_high = v(rl)
let i_ref_high = i(vref_source)
set i_ref_high = $&i_ref_high
echo "op reference_high $&v_clamp_high $&i_ref_high" >> model_blocks.txt
alter vmhi dc = 0

* EQUAL INPUTS
* The bit-line sink carries the reference branch's current, eq is released and A and B
* are held at the equalise level.
alter ibl dc = $i_ref
alter vhold_a dc = $v_equalise
alter vhold_b dc = $v_equalise
alter rhold_a = 1
alter rhold_b = 1
alter veq dc = 0
alter veqn dc = $&vdd
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let dv_clamp = v(bl) - v(rl)
let i_error_a = i(vhold_a)
let i_error_b = i(vhold_b)
echo "op equal $&dv_clamp $&i_error_a $&i_error_b" >> model_blocks.txt

* The same with the cell side 10 % stronger, for the sign of the error currents
let i_stronger = $i_ref*1.1
alter ibl dc = $&i_stronger
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let i_step_a = i(vhold_a)
let i_step_b = i(vhold_b)
echo "op stronger $&i_step_a $&i_step_b" >> model_blocks.txt

* ACCESS DEVICE AT THE READ CURRENTS
* At the reference current of each read mode, normal first
alter iaccess dc = $i_ref
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let r_access = v(access_bl)/$i_ref - 2e3
set r_access = $&r_access

alter iaccess dc = $i_ref_low
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let r_access_low = v(access_bl)/$i_ref_low - 2e3
set r_access_low = $&r_access_low

alter iaccess dc = $i_ref_high
op
if v(sentinel) lt 0.99*v(vdda)
  echo "model_blocks: an operating point came from the transient fallback"
  quit 1
end
let r_access_high = v(access_bl)/$i_ref_high - 2e3
echo "op access $r_access $r_access_low $&r_access_high" >> model_blocks.txt
.endc
.end
