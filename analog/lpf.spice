*------------------------------------------------------------------------------
* lpf.spice   Passive third-order loop filter with park switches
*------------------------------------------------------------------------------
* MIM area is about 193,000 um2: C1 is 209 units of 30 x 30 um, C2 two of
* 50 x 50 um and C3 one of 10 x 10 um (2.0 fF/um2 at typical).

.subckt lpf vdd vss in vctrl park vmid

*------------------------------------------------------------------------------
* R1 and C1, zero near 96 kHz
*------------------------------------------------------------------------------
* 4.4 kohm in two 2.2 kohm segments of the V/R reference's 1.41 um width, so
* Icp*R1 follows neither the sheet nor the head resistance. It was 4 kohm
* until the tail capacitor's larger swing lowered Kvco and the lowest
* bandwidth at ss_hot fell to 0.577 MHz (model bench).
xr1a    in    r1m   vss  sky130_fd_pr__res_high_po w=1.41 l=8.31
xr1b    r1m   c1    vss  sky130_fd_pr__res_high_po w=1.41 l=8.31
* 375 pF, scaled with C2 so it stays near 15 times the largest shunt
* capacitance (C2 and the varactor)
xc1     c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=209

*------------------------------------------------------------------------------
* C2, R3 and C3
*------------------------------------------------------------------------------
* 10 pF holds the longest up pulse, 2.03 ns from the top of the ss_hot lock
* window, 60 mV inside the pump's compliance, where 5 pF overran it (cp_node,
* schematic)
xc2     in    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
* 200 ohm on the widest res_high_po, because the head of a 1.41 um segment
* alone is 220 ohm
xr3     in    vctrl vss  sky130_fd_pr__res_high_po w=5.73 l=2.23
* the varactor's 4.5 to 15.4 pF completes C3
xc3     vctrl vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

*------------------------------------------------------------------------------
* park switches to vmid
*------------------------------------------------------------------------------
xpk_p   parkb park  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpk_n   parkb park  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Low-Vt transmission gates, since regular devices barely turn on at vdd/2.
* The 0.5 um length keeps their leakage at 85 C in the pA range. The C1
* gate grows with C1, so parking settles as fast as before.
xsin_n  in    park  vmid  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xsin_p  in    parkb vmid  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
xsc1_n  c1    park  vmid  vss  sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsc1_p  c1    parkb vmid  vdd  sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xsvc_n  vctrl park  vmid  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsvc_p  vctrl parkb vmid  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.6  ps=16.6

*------------------------------------------------------------------------------
* park-time divider on vmid
*------------------------------------------------------------------------------
* The bias block's vmid is 22 kohm, which alone would take 30 us to charge
* C1 from 0 V. This divider of the same resistor segments pulls vmid to
* vdd/2 through 2.8 kohm while park is high, at 160 uA, and is off otherwise.
xpre_p  ptop  parkb vdd   vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58
xrpre_t ptop  vmid  vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xrpre_b vmid  pbot  vss  sky130_fd_pr__res_high_po w=1.41 l=23.22
xpre_n  pbot  park  vss   vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_in    in    vss   30f
cw_c1    c1    vss   60f
cw_vctrl vctrl vss   10f
cw_parkb parkb vss   8f
cw_ptop  ptop  vss   3f
cw_pbot  pbot  vss   3f

.ends lpf
