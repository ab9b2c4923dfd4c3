*------------------------------------------------------------------------------
* vco_tune_plain.spice   Varactor ladder and bank for the primary
*------------------------------------------------------------------------------
* Reference tank for the AM-FM comparison only. s1 and s2 are wired to the
* primary, and sct to the idle secondary's centre tap. Every element of
* vco_tune is kept, scaled near (2/9)^2 in capacitance and (9/2)^2 in
* impedance, then trimmed for the same band ends and Kvco. The bank's Q,
* the slices' settling and the ladder's taps stay those of vco_tune. At tt
* the band ends lie within 1.7 MHz and Kvco within 1 % of the transformer
* tank's (amfm bench, schematic).

.subckt vco_tune_plain s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd vss

* idle secondary's dc level
xrct   sct   vss   vss   sky130_fd_pr__res_high_po w=2.85 l=1

* bias ladder, the same taps as vco_tune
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

* tap decoupling
xcd0   vb0   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd1   vb1   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd2   vb2   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd3   vb3   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd4   vb4   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd5   vb5   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcd6   vb6   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Varactor slices, one finger each at 0.87 of the secondary slice's scaled
* width, which sets Kvco. Coupling caps are 0.16 pF and gate resistors
* 34 kohm, so the gate time constant stays the secondary's 5.6 ns.
xca0   s1    ga0   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb0   s2    gb0   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva0   ga0   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xvb0   gb0   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xra0   ga0   vb0   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb0   gb0   vb0   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca1   s1    ga1   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb1   s2    gb1   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva1   ga1   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xvb1   gb1   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xra1   ga1   vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb1   gb1   vb1   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca2   s1    ga2   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb2   s2    gb2   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva2   ga2   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xvb2   gb2   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xra2   ga2   vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb2   gb2   vb2   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca3   s1    ga3   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb3   s2    gb3   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva3   ga3   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xvb3   gb3   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xra3   ga3   vb3   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb3   gb3   vb3   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca4   s1    ga4   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb4   s2    gb4   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva4   ga4   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xvb4   gb4   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xra4   ga4   vb4   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb4   gb4   vb4   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca5   s1    ga5   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb5   s2    gb5   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva5   ga5   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xvb5   gb5   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.41 l=1 vm=1
xra5   ga5   vb5   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb5   gb5   vb5   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca6   s1    ga6   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb6   s2    gb6   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva6   ga6   vctrl vss   sky130_fd_pr__cap_var_lvt w=5.22 l=1 vm=1
xvb6   gb6   vctrl vss   sky130_fd_pr__cap_var_lvt w=5.22 l=1 vm=1
xra6   ga6   vb6   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb6   gb6   vb6   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xca7   s1    ga7   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xcb7   s2    gb7   sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xva7   ga7   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.55 l=1 vm=3
xvb7   gb7   vctrl vss   sky130_fd_pr__cap_var_lvt w=4.55 l=1 vm=3
xra7   ga7   vdd   vss   sky130_fd_pr__res_high_po w=0.35 l=31
xrb7   gb7   vdd   vss   sky130_fd_pr__res_high_po w=0.35 l=31

* fixed capacitance, sets band 0
xcfix  s1    s2    sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47

* Binary bank, unit 46 fF a side. Switch widths keep the secondary bank's
* Q. The node bias resistors are ten times the secondary's rather than
* twenty, so their own poly capacitance stays small next to the junctions.
xcba0  s1    na0   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=1
xcbb0  s2    nb0   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=1
xmsw0  na0   b0    nb0   vss   sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.91 as=1.91 pd=13.78 ps=13.78
xrba0  na0   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xrbb0  nb0   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xcba1  s1    na1   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=2
xcbb1  s2    nb1   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=2
xmsw1  na1   b1    nb1   vss   sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 nf=2 ad=3.83 as=3.83 pd=14.36 ps=14.36
xrba1  na1   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xrbb1  nb1   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xcba2  s1    na2   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=4
xcbb2  s2    nb2   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=4
xmsw2  na2   b2    nb2   vss   sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 nf=4 ad=7.66 as=7.66 pd=28.72 ps=28.72
xrba2  na2   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xrbb2  nb2   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xcba3  s1    na3   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=8
xcbb3  s2    nb3   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=8
xmsw3  na3   b3    nb3   vss   sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 nf=8 ad=15.31 as=15.31 pd=57.44 ps=57.44
xrba3  na3   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xrbb3  nb3   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xcba4  s1    na4   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=16
xcbb4  s2    nb4   sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 m=16
xmsw4  na4   b4    nb4   vss   sky130_fd_pr__nfet_01v8 w=105.6 l=0.15 nf=16 ad=30.62 as=30.62 pd=114.88 ps=114.88
xrba4  na4   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170
xrbb4  nb4   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=170

* wire loads
cw_s1    s1    vss   5f
cw_s2    s2    vss   5f
cw_vctrl vctrl vss   10f
cw_ga0   ga0   vss   1f
cw_gb0   gb0   vss   1f
cw_ga1   ga1   vss   1f
cw_gb1   gb1   vss   1f
cw_ga2   ga2   vss   1f
cw_gb2   gb2   vss   1f
cw_ga3   ga3   vss   1f
cw_gb3   gb3   vss   1f
cw_ga4   ga4   vss   1f
cw_gb4   gb4   vss   1f
cw_ga5   ga5   vss   1f
cw_gb5   gb5   vss   1f
cw_ga6   ga6   vss   1f
cw_gb6   gb6   vss   1f
cw_ga7   ga7   vss   1f
cw_gb7   gb7   vss   1f
cw_na0   na0   vss   1f
cw_nb0   nb0   vss   1f
cw_na1   na1   vss   1f
cw_nb1   nb1   vss   1f
cw_na2   na2   vss   1f
cw_nb2   nb2   vss   1f
cw_na3   na3   vss   2f
cw_nb3   nb3   vss   2f
cw_na4   na4   vss   3f
cw_nb4   nb4   vss   3f

.ends vco_tune_plain
