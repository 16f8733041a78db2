* Skifuse core supply: the whole core through a load of the all-intact array and into power-down
.include netlist/column.sp
.include netlist/fuse_array.sp
.include netlist/skifuse_core.sp
.include benches/fuse.sp
.param pattern = 2
.include benches/fuse_patterns.sp
.include benches/model_supply_stimulus.sp

* The bench sets load to 1 for the load run ahead of the power-down run.
.param load = 0
.csparam load = {load}

vsup vdda 0 {vdd}
xcore vdda 0 ibias pd rd mlo mhi wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9
+ wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 wl_n16 dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 skifuse_core

* LOGIC INPUTS
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f

* Every dout starts high, so each intact read makes an edge.
.ic v(dout0)={vdd} v(dout1)={vdd} v(dout2)={vdd} v(dout3)={vdd}
.ic v(dout4)={vdd} v(dout5)={vdd} v(dout6)={vdd} v(dout7)={vdd}
.ic v(dout8)={vdd} v(dout9)={vdd} v(dout10)={vdd} v(dout11)={vdd}
.ic v(dout12)={vdd} v(dout13)={vdd} v(dout14)={vdd} v(dout15)={vdd}

.save v(vdda) v(sentinel) v(pd) v(rd) v(xcore.sae) i(vsup) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* LOAD
* The load counts only if the latches fired 16 times and every column read its intact fuse.
if load = 1
  option reltol=1e-2
  tran 1n 1.1u
  if v(sentinel)[0] lt 0.99*v(vdda)[0]
    echo "model_supply_core: the operating point came from the transient fallback, no figure"
    quit 1
  end
  let vh = v(vdda)[0]/2
  meas tran t_fall when v(pd)=vh fall=1
  meas tran t_rise when v(pd)=vh rise=1
  meas tran t_strobe when v(xcore.sae)=vh rise=16
  if t_strobe gt t_rise
    echo "model_supply_core: fewer than 16 strobes in the load, no figure"
    quit 1
  end
  let dout_high = 0
  meas tran d0 find v(dout0) at=t_rise
  if d0 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d1 find v(dout1) at=t_rise
  if d1 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d2 find v(dout2) at=t_rise
  if d2 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d3 find v(dout3) at=t_rise
  if d3 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d4 find v(dout4) at=t_rise
  if d4 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d5 find v(dout5) at=t_rise
  if d5 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d6 find v(dout6) at=t_rise
  if d6 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d7 find v(dout7) at=t_rise
  if d7 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d8 find v(dout8) at=t_rise
  if d8 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d9 find v(dout9) at=t_rise
  if d9 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d10 find v(dout10) at=t_rise
  if d10 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d11 find v(dout11) at=t_rise
  if d11 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d12 find v(dout12) at=t_rise
  if d12 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d13 find v(dout13) at=t_rise
  if d13 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d14 find v(dout14) at=t_rise
  if d14 gt vh
    let dout_high = dout_high + 1
  end
  meas tran d15 find v(dout15) at=t_rise
  if d15 gt vh
    let dout_high = dout_high + 1
  end
  if dout_high gt 0
    echo "model_supply_core: a column read an intact fuse as blown, no figure"
    quit 1
  end
  let i_core = -i(vsup)
  wrdata supply_core_load.txt v(pd) v(rd) i_core
  alter vrun dc = 0
end

* POWER-DOWN
* Straight from the awake state, until the current is flat. The load run leaves it to the
* run at the same corner without the load. A relative tolerance of 1 % gives the flat
* current of 0.1 % within 0.03 % at tt and fs_cold, in half the time points.
if load = 0
  alter vrun dc = 0
  option reltol=1e-2
  tran 10u 2m
  if v(sentinel)[0] lt 0.99*v(vdda)[0]
    echo "model_supply_core: the operating point came from the transient fallback, no figure"
    quit 1
  end
  let i_core = -i(vsup)
  wrdata supply_core_sleep.txt v(pd) i_core
end
.endc
.end
