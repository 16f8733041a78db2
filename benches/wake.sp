* Skifuse wake-up: power-down under reset, a request at the worst clock phase, a full load
.param t_release = 400n
.param pattern = 4
.include benches/macro_fixture.sp

* Word 0 holds 13k and 30k fuses (0xAAAA), and the output latches start at its inverse.
.ic v(dout_a0)={vdd} v(dout_a1)={0} v(dout_a2)={vdd} v(dout_a3)={0} v(dout_a4)={vdd}
+ v(dout_a5)={0} v(dout_a6)={vdd} v(dout_a7)={0} v(dout_a8)={vdd} v(dout_a9)={0}
+ v(dout_a10)={vdd} v(dout_a11)={0} v(dout_a12)={vdd} v(dout_a13)={0} v(dout_a14)={vdd}
+ v(dout_a15)={0}

.save v(vdda) v(sentinel) v(rst_n) v(rd) i(vsup) i(vradio) @m.xcore.xbias.xout0.msky130_fd_pr__nfet_01v8[id]
* A 1 ns step limit and a relative tolerance of 1 % give the same figures as 0.2 ns and the
* default tolerance within 0.1 % at tt, in under half the time. KLU then gives the figures
* of the default sparse solver to 0.001 % at tt (boot pattern 2, wake) in 60 % of its CPU time.
.option reltol=1e-2 klu
.tran 1n 1600n

.control
set wr_singlescale
set wr_vecnames
run
let vh = v(vdda)[0]/2

* OPERATING POINT
if v(sentinel)[0] lt 0.99*v(vdda)[0]
  echo "wake: the operating point came from the transient fallback, no figure"
  quit 1
end

* POWER-DOWN CURRENT
* Held in reset, the macro sleeps; the window ends before the request. The pin current
* of ibias counts with the supply.
meas tran i_sleep avg i(vsup) from=250n to=395n
meas tran i_pin avg i(vradio) from=250n to=395n
let i_pd_ua = (abs(i_sleep) + abs(i_pin))*1e6
echo "i_pd_ua = $&i_pd_ua"

* WAKE-UP
* The bias is the current that the bias generator sinks from column 0.
meas tran t_request when v(rst_n)=$&vh rise=1
meas tran t_last when v(rd)=$&vh rise=16 td=$&t_request
echo "$&t_request" > wake_request.txt
echo "$&t_last" > wake_reference.txt
eprvcd trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 valid > wake.vcd
wrdata wake_bias.txt @m.xcore.xbias.xout0.msky130_fd_pr__nfet_01v8[id]
wrdata wake_wave.txt v(rst_n) v(rd) @m.xcore.xbias.xout0.msky130_fd_pr__nfet_01v8[id]
.endc
.end
