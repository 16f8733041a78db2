* LOAD AND SLEEP STIMULUS
* run is 1 for a load from power-down and 0 for power-down from the awake state; the
* control block alters it between the two transients. The load follows the sequencer:
* pd low for 20 clock cycles, reads in the high phases of cycles 4 to 19.
.param t_wake = 50n
.param t_read = {t_wake + 200n}
.param t_sleep = {t_wake + 1000n}
.param t_off = 10n
vrun run 0 1

* POWER-DOWN AND BIAS
* The radio sources the 10 uA bias from its own supply while the macro is awake, so the
* supply current holds none of it.
vpd_load pd_load 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 0.3n} 0 {t_sleep} 0 {t_sleep + 0.3n} {vdd})
vpd_sleep pd_sleep 0 pwl(0 0 {t_off} 0 {t_off + 0.3n} {vdd})
bpd pd_s 0 v = v(run)*v(pd_load) + (1 - v(run))*v(pd_sleep)
rpd pd_s pd 100
vbias_load bias_load 0 pwl(0 0 {t_wake} 0 {t_wake + 10n} 1 {t_sleep} 1 {t_sleep + 10n} 0)
vbias_sleep bias_sleep 0 pwl(0 1 {t_off} 1 {t_off + 10n} 0)
bib 0 ibias i = 10u*(v(run)*v(bias_load) + (1 - v(run))*v(bias_sleep))

* READ STROBE AND WORD LINES
* Each word select changes while rd is low, as the sequencer's word register does.
* Sixteen pulses only: a clock left running would hold the power-down run to its edges.
vstrobe strobe 0 pulse(0 {vdd} {t_read} 0.3n 0.3n 24.7n 50n 16)
brd rd_s 0 v = v(run)*v(strobe)
rrd rd_s rd 100
bwl16 wln16_s 0 v = {vdd} - v(rd_s)
rwl16 wln16_s wl_n16 100
vs0 s0 0 pulse(0 1 {t_read - 10n} 0.1n 0.1n 49.8n 1)
bwl0 wln0_s 0 v = {vdd} - v(rd_s)*v(s0)
rwl0 wln0_s wl_n0 100
vs1 s1 0 pulse(0 1 {t_read + 40n} 0.1n 0.1n 49.8n 1)
bwl1 wln1_s 0 v = {vdd} - v(rd_s)*v(s1)
rwl1 wln1_s wl_n1 100
vs2 s2 0 pulse(0 1 {t_read + 90n} 0.1n 0.1n 49.8n 1)
bwl2 wln2_s 0 v = {vdd} - v(rd_s)*v(s2)
rwl2 wln2_s wl_n2 100
vs3 s3 0 pulse(0 1 {t_read + 140n} 0.1n 0.1n 49.8n 1)
bwl3 wln3_s 0 v = {vdd} - v(rd_s)*v(s3)
rwl3 wln3_s wl_n3 100
vs4 s4 0 pulse(0 1 {t_read + 190n} 0.1n 0.1n 49.8n 1)
bwl4 wln4_s 0 v = {vdd} - v(rd_s)*v(s4)
rwl4 wln4_s wl_n4 100
vs5 s5 0 pulse(0 1 {t_read + 240n} 0.1n 0.1n 49.8n 1)
bwl5 wln5_s 0 v = {vdd} - v(rd_s)*v(s5)
rwl5 wln5_s wl_n5 100
vs6 s6 0 pulse(0 1 {t_read + 290n} 0.1n 0.1n 49.8n 1)
bwl6 wln6_s 0 v = {vdd} - v(rd_s)*v(s6)
rwl6 wln6_s wl_n6 100
vs7 s7 0 pulse(0 1 {t_read + 340n} 0.1n 0.1n 49.8n 1)
bwl7 wln7_s 0 v = {vdd} - v(rd_s)*v(s7)
rwl7 wln7_s wl_n7 100
vs8 s8 0 pulse(0 1 {t_read + 390n} 0.1n 0.1n 49.8n 1)
bwl8 wln8_s 0 v = {vdd} - v(rd_s)*v(s8)
rwl8 wln8_s wl_n8 100
vs9 s9 0 pulse(0 1 {t_read + 440n} 0.1n 0.1n 49.8n 1)
bwl9 wln9_s 0 v = {vdd} - v(rd_s)*v(s9)
rwl9 wln9_s wl_n9 100
vs10 s10 0 pulse(0 1 {t_read + 490n} 0.1n 0.1n 49.8n 1)
bwl10 wln10_s 0 v = {vdd} - v(rd_s)*v(s10)
rwl10 wln10_s wl_n10 100
vs11 s11 0 pulse(0 1 {t_read + 540n} 0.1n 0.1n 49.8n 1)
bwl11 wln11_s 0 v = {vdd} - v(rd_s)*v(s11)
rwl11 wln11_s wl_n11 100
vs12 s12 0 pulse(0 1 {t_read + 590n} 0.1n 0.1n 49.8n 1)
bwl12 wln12_s 0 v = {vdd} - v(rd_s)*v(s12)
rwl12 wln12_s wl_n12 100
vs13 s13 0 pulse(0 1 {t_read + 640n} 0.1n 0.1n 49.8n 1)
bwl13 wln13_s 0 v = {vdd} - v(rd_s)*v(s13)
rwl13 wln13_s wl_n13 100
vs14 s14 0 pulse(0 1 {t_read + 690n} 0.1n 0.1n 49.8n 1)
bwl14 wln14_s 0 v = {vdd} - v(rd_s)*v(s14)
rwl14 wln14_s wl_n14 100
vs15 s15 0 pulse(0 1 {t_read + 740n} 0.1n 0.1n 49.8n 1)
bwl15 wln15_s 0 v = {vdd} - v(rd_s)*v(s15)
rwl15 wln15_s wl_n15 100
vmlo mlo 0 0
vmhi mhi 0 0

* OPERATING POINT SENTINEL
* Only a true DC solution charges this 1 ms node, so a transient fallback shows at t = 0.
rsentinel vdda sentinel 1meg
csentinel sentinel 0 1n
