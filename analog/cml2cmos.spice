*------------------------------------------------------------------------------
* cml2cmos.spice   CML to CMOS clock buffer
*------------------------------------------------------------------------------

.subckt cml2cmos vdd vss inp inn out ib en

*------------------------------------------------------------------------------
* Bias and enable
*------------------------------------------------------------------------------
xdiode  ib    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* 15 copies of the reference diode for 300 uA
xtail   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=15
xen     cs    en    tail  vss  sky130_fd_pr__nfet_01v8      w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* holds the amplifier output high while disabled, so out rests high
xpark   amp   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Input pair with mirror load
*------------------------------------------------------------------------------
xinp    mir   inp   cs    vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinn    amp   inn   cs    vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* wide mirror for a fast rising edge, limited by the duty cycle (54 %)
xmird   mir   mir   vdd   vdd  sky130_fd_pr__pfet_01v8      w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xmiro   amp   mir   vdd   vdd  sky130_fd_pr__pfet_01v8      w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

*------------------------------------------------------------------------------
* Inverter chain
*------------------------------------------------------------------------------
xi1n    mid   amp   vss   vss  sky130_fd_pr__nfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xi1p    mid   amp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* drives the counter's clock net, about 25 fF
xi2n    out   mid   vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xi2p    out   mid   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
cw_cs     cs    vss  1f
cw_mir    mir   vss  1f
cw_amp    amp   vss  1f
cw_mid    mid   vss  1f
cw_out    out   vss  3f
cw_tail   tail  vss  1f

.ends cml2cmos
