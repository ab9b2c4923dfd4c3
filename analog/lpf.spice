*------------------------------------------------------------------------------
* lpf.spice   Passive third-order loop filter with park switches
*------------------------------------------------------------------------------
* Capacitor area is about 31,000 um2 of MIM: C1 is 33 units of 30 x 30 um,
* C2 one unit of 33 x 33 um and C3 one of 9.85 x 9.85 um.

.subckt lpf vdd vss in vctrl park vmid

*------------------------------------------------------------------------------
* R1 and C1, zero near 240 kHz
*------------------------------------------------------------------------------
* R1 is two segments of the width used by the pump's V/R reference
xr1a    in    r1m   vss  sky130_fd_pr__res_high_po w=1.41 l=22.67
xr1b    r1m   c1    vss  sky130_fd_pr__res_high_po w=1.41 l=22.67
xc1_1   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9   c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_25  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_26  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_27  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_28  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_29  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_30  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_31  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_32  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_33  c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

*------------------------------------------------------------------------------
* C2, R3 and C3
*------------------------------------------------------------------------------
xc2     in    vss   sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xr3     in    vctrl vss  sky130_fd_pr__res_high_po w=1.41 l=3.13
* the varactor's 1.5 to 4 pF completes C3
xc3     vctrl vss   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

*------------------------------------------------------------------------------
* park switches to vmid
*------------------------------------------------------------------------------
xpk_p   parkb park  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpk_n   parkb park  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* low-Vt transmission gates, since regular devices barely turn on at vdd/2;
* the 0.5 um length keeps their leakage at 85 C in the pA range
xsin_n  in    park  vmid  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin_p  in    parkb vmid  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsc1_n  c1    park  vmid  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsc1_p  c1    parkb vmid  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsvc_n  vctrl park  vmid  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvc_p  vctrl parkb vmid  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_in    in    vss   20f
cw_c1    c1    vss   20f
cw_vctrl vctrl vss   10f
cw_parkb parkb vss   3f

.ends lpf
