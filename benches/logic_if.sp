* STANDARD CELLS
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt logic_if vccd vssd pd_d rd_d mlo_d mhi_d
+ wl_n_d0 wl_n_d1 wl_n_d2 wl_n_d3 wl_n_d4 wl_n_d5 wl_n_d6 wl_n_d7 wl_n_d8
+ wl_n_d9 wl_n_d10 wl_n_d11 wl_n_d12 wl_n_d13 wl_n_d14 wl_n_d15 wl_n_d16
+ pd rd mlo mhi
+ wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8
+ wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 wl_n16

* POWER-DOWN AND READ STROBE
* 16 column loads and the bus wire, about 0.2 pF each
xpd pd_d vssd vssd vccd vccd pd sky130_fd_sc_hd__buf_4
xrd rd_d vssd vssd vccd vccd rd sky130_fd_sc_hd__buf_4

* MARGIN MODE
* 16 reference switches of W 28 and the bus wire, about 0.8 pF on mlo
xmlo mlo_d vssd vssd vccd vccd mlo sky130_fd_sc_hd__buf_4
xmhi mhi_d vssd vssd vccd vccd mhi sky130_fd_sc_hd__buf_2

* WORD LINES
* one driver input and its wire, about 55 fF each
xwl0 wl_n_d0 vssd vssd vccd vccd wl_n0 sky130_fd_sc_hd__buf_2
xwl1 wl_n_d1 vssd vssd vccd vccd wl_n1 sky130_fd_sc_hd__buf_2
xwl2 wl_n_d2 vssd vssd vccd vccd wl_n2 sky130_fd_sc_hd__buf_2
xwl3 wl_n_d3 vssd vssd vccd vccd wl_n3 sky130_fd_sc_hd__buf_2
xwl4 wl_n_d4 vssd vssd vccd vccd wl_n4 sky130_fd_sc_hd__buf_2
xwl5 wl_n_d5 vssd vssd vccd vccd wl_n5 sky130_fd_sc_hd__buf_2
xwl6 wl_n_d6 vssd vssd vccd vccd wl_n6 sky130_fd_sc_hd__buf_2
xwl7 wl_n_d7 vssd vssd vccd vccd wl_n7 sky130_fd_sc_hd__buf_2
xwl8 wl_n_d8 vssd vssd vccd vccd wl_n8 sky130_fd_sc_hd__buf_2
xwl9 wl_n_d9 vssd vssd vccd vccd wl_n9 sky130_fd_sc_hd__buf_2
xwl10 wl_n_d10 vssd vssd vccd vccd wl_n10 sky130_fd_sc_hd__buf_2
xwl11 wl_n_d11 vssd vssd vccd vccd wl_n11 sky130_fd_sc_hd__buf_2
xwl12 wl_n_d12 vssd vssd vccd vccd wl_n12 sky130_fd_sc_hd__buf_2
xwl13 wl_n_d13 vssd vssd vccd vccd wl_n13 sky130_fd_sc_hd__buf_2
xwl14 wl_n_d14 vssd vssd vccd vccd wl_n14 sky130_fd_sc_hd__buf_2
xwl15 wl_n_d15 vssd vssd vccd vccd wl_n15 sky130_fd_sc_hd__buf_2
* reference word line, on every read
xwl16 wl_n_d16 vssd vssd vccd vccd wl_n16 sky130_fd_sc_hd__buf_2

.ends
