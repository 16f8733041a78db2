.subckt sense_timer vdda vssa pd rd ibt eq eq_n sae sae_n

* POWER-DOWN AND START
* Every PMOS outside the mirror takes L 0.25, because the 0.15 um bin leaks
* about 50 nA/um at ff and 85 C.
xpdinvn pd_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdinvp pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25
xpdbufn pd_buf pd_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdbufp pd_buf pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25

xrunna run_n rd run_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
xrunnb run_mid pd_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
xrunpa run_n rd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25
xrunpb run_n pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25
xruninvn run run_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xruninvp run run_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25

* CHARGING CURRENT
* The mirror gate is pulled to vdda in power-down, and a series switch stops
* the leakage of the low-Vt copies into the reset ramps.
xibtoff ibt pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25
xdiode ibt ibt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, headroom at 1.62 V ss -40 C
xsourcee source_early ibt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy
xsourcel source_late ibt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy
xenablee ramp_early pd_buf source_early vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA at 50 mV
xenablel ramp_late pd_buf source_late vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA at 50 mV

* RAMPS
* Both ramps share one current, so sae follows eq by the capacitor ratio at
* every corner. That ratio, not logic, keeps sae low until eq has fallen.
xreste ramp_early run_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in 0.3 ns
xrestl ramp_late run_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in 0.3 ns
xcape ramp_early vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 56 fF, eq delay
xcapl ramp_late vssa sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 125 fF, sae delay; 1.4 ns more integration at fs_cold, access 16.4 ns at ss_cold

* THRESHOLDS
xearly1n early_n ramp_early vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trip near vdda/2
xearly1p early_n ramp_early vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near vdda/2
xearly2n early early_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xearly2p early early_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25
xlate1n late_n ramp_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trip near vdda/2
xlate1p late_n ramp_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near vdda/2
xlate2n late late_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlate2p late late_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25

* SENSE ENABLE
xstrobena strobe_n run strobe_mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, drives both paths
xstrobenb strobe_mid late vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, drives both paths
xstrobepa strobe_n run vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both paths
xstrobepb strobe_n late vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both paths

xsae1n sae_a strobe_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ extra stage for polarity
xsae1p sae_a strobe_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ extra stage for polarity
xsae2n sae_b sae_a vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 4
xsae2p sae_b sae_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 4
xsae3n sae sae_b vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 pF in 0.5 ns
xsae3p sae sae_b vdda vdda sky130_fd_pr__pfet_01v8 w=22 l=0.25 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 0.4 pF in 0.5 ns

xsaen1n saen_a strobe_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 4
xsaen1p saen_a strobe_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 4
xsaen2n sae_n saen_a vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 pF in 0.5 ns
xsaen2p sae_n saen_a vdda vdda sky130_fd_pr__pfet_01v8 w=22 l=0.25 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 0.4 pF in 0.5 ns

* EQUALISE
* eq rises only once the sae pin itself has fallen. eq_n starts from early_n,
* one stage ahead of early, so it never trails eq when the ramp trips.
xsaeinvn sae_low sae vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsaeinvp sae_low sae vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum at L 0.25

xholdna hold early vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
xholdnb hold sae vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
xholdpa hold_mid early vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xholdpb hold sae hold_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xeq1n eq_a hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4
xeq1p eq_a hold vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 4
xeq2n eq eq_a vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 pF in 0.5 ns
xeq2p eq eq_a vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.25 pF in 0.5 ns

xholdnna hold_n early_n holdn_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
xholdnnb holdn_mid sae_low vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
xholdnpa hold_n early_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xholdnpb hold_n sae_low vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xeqn1n eqn_a hold_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4
xeqn1p eqn_a hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout 4
xeqn2n eq_n eqn_a vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 pF in 0.5 ns
xeqn2p eq_n eqn_a vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.25 pF in 0.5 ns

* WIRE ESTIMATES
* Each output runs across the 16 columns, about 250 um of metal 2.
cwire_eq eq vssa 60f
cwire_eq_n eq_n vssa 60f
cwire_sae sae vssa 60f
cwire_sae_n sae_n vssa 60f

.ends
