*------------------------------------------------------------------------------
* vco_tune.spice   Secondary varactor ladder and switched MIM bank
*------------------------------------------------------------------------------
* A high bit switches its bank cell in, so band 0 (all bits low) is the
* highest frequency and the frequency falls as the band code rises.

.subckt vco_tune s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd vss

* secondary dc level, wide against the 2f common-mode current
xrct   sct   vss   vss   sky130_fd_pr__res_high_po w=2.85 l=1

* Bias ladder, 1.1 mA at tt (2.0 mW), taps 0.18 V apart from 0.54 V up to
* vdd. Every segment is the same 163 ohm unit, so the taps hold their ratio
* over process and track vdd, as the lock window does. A vctrl step moves
* the gates of every slice, and the ladder must take their charge back
* well inside the loop's time scale. That sets the current, and the worst
* tap (vb2) sees 0.41 kohm.
xrl6   vdd   vb6   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl5   vb6   vb5   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl4   vb5   vb4   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl3   vb4   vb3   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl2   vb3   vb2   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl1   vb2   vb1   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl1b  vb1   vb0   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl0a  vb0   vl1   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl0b  vl1   vl2   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6
xrl0c  vl2   vss   vss   sky130_fd_pr__res_high_po w=5.73 l=1.6

* tap decoupling against ladder noise on the varactors, kept small because
* a larger cap would hold part of the step and release it slowly
xcd0   vb0   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd1   vb1   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd2   vb2   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd3   vb3   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd4   vb4   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd5   vb5   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd6   vb6   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Varactor slices. Wells sit on vctrl and gates are ac-coupled to the
* secondary, each gate biased from its own tap, so the slices' transitions
* lie 0.18 V apart on vctrl. At 2.4 GHz a slice turns about 0.4 V below its
* tap, 0.1 V lower than at low frequency, because of the well resistance.
* Coupling caps are 3.8 pF, 3 to 4x an 11-unit slice at its largest.
* The staircase sits about 0.15 V lower at ss_hot and 0.2 V higher at
* ff_cold than at tt (AC sweep of the secondary at 2.4 GHz, schematic), so
* it starts from a tap at 0.3 vdd, and the top slice is three times the
* others because no tap can sit above vdd.
* Gate resistors are 1.5 kohm (w=2.85 l=12). After a vctrl step the
* frequency settles with a time constant near 10 ns, and 98.2 % of the
* change is reached at 30 ns, where 10 kohm on an 11 uA ladder reached
* 94.8 % and was still moving at 200 ns (vco_step at tt, schematic). They
* load the secondary through the coupling caps, and 0.5 kohm stopped the
* start-up on band 31 at ss_hot (vco_start, schematic).
xca0   s1    ga0   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb0   s2    gb0   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva0   ga0   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xvb0   gb0   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xra0   ga0   vb0   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb0   gb0   vb0   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xca1   s1    ga1   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb1   s2    gb1   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva1   ga1   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xvb1   gb1   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xra1   ga1   vb1   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb1   gb1   vb1   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xca2   s1    ga2   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb2   s2    gb2   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva2   ga2   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xvb2   gb2   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xra2   ga2   vb2   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb2   gb2   vb2   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xca3   s1    ga3   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb3   s2    gb3   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva3   ga3   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xvb3   gb3   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xra3   ga3   vb3   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb3   gb3   vb3   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xca4   s1    ga4   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb4   s2    gb4   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva4   ga4   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xvb4   gb4   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xra4   ga4   vb4   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb4   gb4   vb4   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xca5   s1    ga5   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb5   s2    gb5   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva5   ga5   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xvb5   gb5   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=11
xra5   ga5   vb5   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb5   gb5   vb5   vss   sky130_fd_pr__res_high_po w=2.85 l=12
* upper slices larger to hold the slope at the top of the window
xca6   s1    ga6   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb6   s2    gb6   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva6   ga6   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=13
xvb6   gb6   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=13
xra6   ga6   vb6   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb6   gb6   vb6   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xca7   s1    ga7   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcb7   s2    gb7   sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xva7   ga7   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=34
xvb7   gb7   vctrl vss   sky130_fd_pr__cap_var_lvt w=9.3 l=1 vm=34
xra7   ga7   vdd   vss   sky130_fd_pr__res_high_po w=2.85 l=12
xrb7   gb7   vdd   vss   sky130_fd_pr__res_high_po w=2.85 l=12

* fixed secondary capacitance, sets band 0, trimmed 0.2 pF for slice 0
xcfix  s1    s2    sky130_fd_pr__cap_mim_m3_1 w=84.0 l=84.0

* Binary bank, one switch a bit between the two cap halves. The switches
* give the bank a Q near 80 at 2.44 GHz, margin over 30 for ss_hot. The
* MSB cap is trimmed 1 % to even out the step at the MSB carry.
xcba0  s1    na0   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=1
xcbb0  s2    nb0   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=1
xmsw0  na0   b0    nb0   vss   sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=43.5 as=43.5 pd=158.7 ps=158.7
xrba0  na0   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xrbb0  nb0   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xcba1  s1    na1   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=2
xcbb1  s2    nb1   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=2
xmsw1  na1   b1    nb1   vss   sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=87.0 as=87.0 pd=317.4 ps=317.4
xrba1  na1   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xrbb1  nb1   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xcba2  s1    na2   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=4
xcbb2  s2    nb2   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=4
xmsw2  na2   b2    nb2   vss   sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=174.0 as=174.0 pd=634.8 ps=634.8
xrba2  na2   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xrbb2  nb2   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xcba3  s1    na3   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=8
xcbb3  s2    nb3   sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65 m=8
xmsw3  na3   b3    nb3   vss   sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=120 ad=348.0 as=348.0 pd=1269.6 ps=1269.6
xrba3  na3   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xrbb3  nb3   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xcba4  s1    na4   sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.65 m=16
xcbb4  s2    nb4   sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.65 m=16
xmsw4  na4   b4    nb4   vss   sky130_fd_pr__nfet_01v8 w=2400 l=0.15 nf=240 ad=696.0 as=696.0 pd=2539.2 ps=2539.2
xrba4  na4   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17
xrbb4  nb4   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=17

* wire loads
cw_s1    s1    vss   20f
cw_s2    s2    vss   20f
cw_vctrl vctrl vss   10f
cw_ga0   ga0   vss   2f
cw_gb0   gb0   vss   2f
cw_ga1   ga1   vss   2f
cw_gb1   gb1   vss   2f
cw_ga2   ga2   vss   2f
cw_gb2   gb2   vss   2f
cw_ga3   ga3   vss   2f
cw_gb3   gb3   vss   2f
cw_ga4   ga4   vss   2f
cw_gb4   gb4   vss   2f
cw_ga5   ga5   vss   2f
cw_gb5   gb5   vss   2f
cw_ga6   ga6   vss   2f
cw_gb6   gb6   vss   2f
cw_ga7   ga7   vss   2f
cw_gb7   gb7   vss   2f
cw_na0   na0   vss   5f
cw_nb0   nb0   vss   5f
cw_na1   na1   vss   5f
cw_nb1   nb1   vss   5f
cw_na2   na2   vss   5f
cw_nb2   nb2   vss   5f
cw_na3   na3   vss   5f
cw_nb3   nb3   vss   5f
cw_na4   na4   vss   5f
cw_nb4   nb4   vss   5f

.ends vco_tune
