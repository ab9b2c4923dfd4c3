*------------------------------------------------------------------------------
* vco_core.spice   C-coupled NMOS pair with tail source
*------------------------------------------------------------------------------

.subckt vco_core vdd vss p1 p2 ib en

* Bias input, 1.2 times narrower than the first cut, for a tail 1.26 times
* larger. The plain tank needs it to hold its swing after the -25 % step at
* ss_hot (amfm bench, schematic).
xmdio  ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=3.33 l=1 ad=0.97 as=0.97 pd=7.24 ps=7.24

* enable
xminp  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminn  enb   en    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpass ib    en    tg    vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff  tg    enb   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail gate filter, 0.3 pF only. The 20 uA input must recharge it after
* the pass switch shares its charge at wake, and 1.9 pF held the tail low
* for about 90 ns.
xctg   tg    vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* tail, about 3.7 mA (near 185x the input), 2x Lmin against flicker
xmtail tail  tg    vss   vss   sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=32 ad=92.8 as=92.8 pd=338.6 ps=338.6

* Tail capacitor, about 9.3 pF. It holds the pair's common source through
* the cycle, so each device conducts near its own peak, and near this size
* the pair's drain and gate capacitances move oppositely with the swing and
* cancel. 0.8 pF doubled the AM-FM shift and 3.2 pF cut it by a third. One
* um of side moves the AM-FM ratio by up to 0.04 at a corner (amfm bench,
* schematic).
xctl   tail  vss   sky130_fd_pr__cap_mim_m3_1 w=69 l=69

* pair, wide for gm/Id near 12 at the low end of the tail current
xm1    p1    g1    tail  vss   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=67 ps=67
xm2    p2    g2    tail  vss   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=67 ps=67

* gate coupling, 0.53 pF, about 5x the gate capacitance
xcc1   p2    g1    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc2   p1    g2    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Gate bias 1.35 V, so the drains can swing 0.5 V below vdd before the
* pair enters triode. The divider is cut with en.
xrtop  vdd   vb    vss   sky130_fd_pr__res_high_po w=0.35 l=26
xrbot  vb    nb    vss   sky130_fd_pr__res_high_po w=0.35 l=77
xmben  nb    en    vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvb   vb    vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 10 k each, light next to the tank's 0.3 to 0.4 k
xrg1   g1    vb    vss   sky130_fd_pr__res_high_po w=0.35 l=9
xrg2   g2    vb    vss   sky130_fd_pr__res_high_po w=0.35 l=9

* fixed primary capacitance, 1 pF against the leakage mode
xcfix  p1    p2    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads
cw_p1   p1    vss   15f
cw_p2   p2    vss   15f
cw_g1   g1    vss   3f
cw_g2   g2    vss   3f
cw_tail tail  vss   10f
cw_tg   tg    vss   5f
cw_vb   vb    vss   3f
cw_enb  enb   vss   2f

.ends vco_core
