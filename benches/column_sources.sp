* CONTROL INPUTS
* Sources with 0.3 ns edges through 100 ohm drive the core inputs here. The access bench
* drives them through the routed logic's port cells.
vpd pd_s 0 0
rpd pd_s pd 100
vrd rd_s 0 pulse(0 {vdd} 5n 0.3n 0.3n 24.7n 50n)
rrd rd_s rd 100
vwlr wln16_s 0 pulse({vdd} 0 5n 0.3n 0.3n 24.7n 50n)
rwlr wln16_s wln16 100
vwl0 wln0_s 0 pulse({vdd} 0 5n 0.3n 0.3n 24.7n 1u)
rwl0 wln0_s wln0 100
vwl1 wln1_s 0 pulse({vdd} 0 55n 0.3n 0.3n 24.7n 1u)
rwl1 wln1_s wln1 100
vwl2 wln2_s 0 pulse({vdd} 0 105n 0.3n 0.3n 24.7n 1u)
rwl2 wln2_s wln2 100
vwlh wlnh_s 0 {vdd}
rwlh wlnh_s wlnh 100

* READ MODE
* The deck's mode: 0 normal, 1 margin low, 2 margin high.
vmlo mlo_s 0 {mode == 1 ? vdd : 0}
rmlo mlo_s mlo 100
vmhi mhi_s 0 {mode == 2 ? vdd : 0}
rmhi mhi_s mhi 100

