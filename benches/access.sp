* Skifuse read access: one column reads blown, intact, blown

* FUSES OF THE FIRST THREE WORDS
.param rf0=200k rf1=2k rf2=200k
.param mode = 0
.include benches/column_fixture.sp
.include benches/port_drivers.sp

* LOGIC SUPPLY
vsupd vsrcd 0 {vdd}
rsupd vsrcd vccd 0.5

* LOGIC OUTPUTS
* The routed logic's own port cells drive the core, their inputs switched by 0.2 ns edges.
* rd and a word line rise together, as the logic decodes the word lines from rd.
vpd pd_d 0 0
vrd rd_d 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
vwlr wl_n_d16 0 pulse({vdd} 0 5n 0.2n 0.2n 24.8n 50n)
vwl0 wl_n_d0 0 pulse({vdd} 0 5n 0.2n 0.2n 24.8n 1u)
vwl1 wl_n_d1 0 pulse({vdd} 0 55n 0.2n 0.2n 24.8n 1u)
vwl2 wl_n_d2 0 pulse({vdd} 0 105n 0.2n 0.2n 24.8n 1u)
vwlh wl_n_d3 0 {vdd}
vmlo mlo_d 0 {mode == 1 ? vdd : 0}
vmhi mhi_d 0 {mode == 2 ? vdd : 0}
xports vccd 0 pd_d rd_d mlo_d mhi_d wl_n_d0 wl_n_d1 wl_n_d2 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3
+ wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d3 wl_n_d16 pd rd mlo mhi wln0 wln1 wln2
+ wlnh idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 idle15 wln16 port_drivers

* dout starts opposite to the first read, so every read makes an edge.
.ic v(dout)=0

.save v(vdda) v(sentinel) v(dout) v(wl0) v(wl1) v(wl2) v(sae) v(xcol.a) v(xcol.b)
.tran 0.2n 150n

.control
set wr_singlescale
set wr_vecnames
run
let vh = v(vdda)[0]/2

* OPERATING POINT
if v(sentinel)[0] lt 0.99*v(vdda)[0]
  echo "access: the operating point came from the transient fallback, no figure"
  quit 1
end

* ACCESS
* TD sits just ahead of each word-line edge, so no earlier crossing counts.
meas tran t_blown1 trig v(wl0) val=$&vh rise=1 td=4n targ v(dout) val=$&vh rise=1 td=4n
meas tran t_intact trig v(wl1) val=$&vh rise=1 td=54n targ v(dout) val=$&vh fall=1 td=54n
meas tran t_blown2 trig v(wl2) val=$&vh rise=1 td=104n targ v(dout) val=$&vh rise=1 td=104n

* HOLD THROUGH EQUALISE
* From the end of each read to the next word-line edge, dout must stay within 10 % of its rail.
meas tran hold1 min v(dout) from=31n to=55n
meas tran hold2 max v(dout) from=81n to=105n

if (t_blown1 le 0) or (t_intact le 0) or (t_blown2 le 0)
  echo "access: a delay of zero or less, no figure"
else
  let tb1 = t_blown1*1e9
  let ti = t_intact*1e9
  let tb2 = t_blown2*1e9
  echo "t_blown_ns = $&tb1"
  echo "t_intact_ns = $&ti"
  echo "t_blown_ns = $&tb2"
  echo "t_read_ns = $&tb1"
  echo "t_read_ns = $&ti"
  echo "t_read_ns = $&tb2"
  let held = (hold1 gt 1.8*vh) and (hold2 lt 0.2*vh)
  echo "dout_hold_ok = $&held"
end
wrdata access_wave.txt v(wl1) v(xcol.a) v(xcol.b) v(sae) v(dout)
.endc
.end
