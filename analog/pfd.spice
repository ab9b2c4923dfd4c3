*------------------------------------------------------------------------------
* pfd.spice   Tri-state phase-frequency detector, dynamic flip-flops
*------------------------------------------------------------------------------

.subckt pfd vdd vss ref div up upb dn dnb en

*------------------------------------------------------------------------------
* Input buffers, gated by en
*------------------------------------------------------------------------------
* div gets the same pair as ref, so both clock edges see equal delay
xmbrp1  refn  ref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbrp2  refn  en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbrn1  refn  ref   rbm   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbrn2  rbm   en    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbrip  cref  refn  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmbrin  cref  refn  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

xmbdp1  divn  div   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbdp2  divn  en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbdn1  divn  div   dbm   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbdn2  dbm   en    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbdip  cdiv  divn  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmbdin  cdiv  divn  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Up flip-flop, D tied high
*------------------------------------------------------------------------------
* un and qub are dynamic. un is charged while cref is low and rst is off,
* then floats through the cref high phase. qub is pulled low by the cref
* rising edge, and after a reset it floats high while cref is low. Leakage
* pulls both floating nodes toward vdd, and they hold their state for over
* 20 us at 85 C.
xmu1p   ua    rst   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmu2p   un    cref  ua    vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmu3n   un    rst   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 2 um: qub drives both output paths and the reset gate
xmu4p   qub   un    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* clock device next to qub, so the stack node is already low at the edge
xmu5n   qub   cref  ub    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmu6n   ub    un    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Down flip-flop
*------------------------------------------------------------------------------
xmd1p   da    rst   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd2p   dnn   cdiv  da    vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd3n   dnn   rst   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd4p   qdb   dnn   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd5n   qdb   cdiv  db    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd6n   db    dnn   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Reset, both set or en low
*------------------------------------------------------------------------------
* the series pull-up alone sets the reset pulse, near 250 ps at the outputs
xmr1p   rm    qub   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xmr2p   rst   qdb   rm    vdd   sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
* minimum, only holds the reset in standby
xmr3p   rst   en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xmr4n   rst   qub   rn    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr5n   rst   qdb   rn    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr6n   rn    en    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Up outputs
*------------------------------------------------------------------------------
* up takes one weak stage and upb two strong ones, so the pair crosses
* near 0.9 V with about 10 ps of skew
xmuop   up    qub   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38
xmuon   up    qub   vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xmuxp   ux    qub   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xmuxn   ux    qub   vss   vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88
* drives the 16 um switch of the pump output
xmubp   upb   ux    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmubn   upb   ux    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Down outputs
*------------------------------------------------------------------------------
* scaled to the pump's 8 um NMOS switches, half the load of the up pair
xmdop   dn    qdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98
xmdon   dn    qdb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48  ps=1.48
xmdxp   dx    qdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
xmdxn   dx    qdb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88
xmdbp   dnb   dx    vdd   vdd   sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmdbn   dnb   dx    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
cw_cref  cref  vss  3f
cw_cdiv  cdiv  vss  3f
cw_un    un    vss  2f
cw_dnn   dnn   vss  2f
cw_qub   qub   vss  3f
cw_qdb   qdb   vss  3f
cw_rst   rst   vss  5f
cw_up    up    vss  8f
cw_upb   upb   vss  8f
cw_dn    dn    vss  8f
cw_dnb   dnb   vss  8f

.ends pfd
