*------------------------------------------------------------------------------
* div23.spice   CML divide-by-2/3 prescaler
*------------------------------------------------------------------------------

.subckt div23 vdd vss inp inn mc outp outn ib en

*------------------------------------------------------------------------------
* Bias and enable
*------------------------------------------------------------------------------
xdiode  ib    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpass   ib    en    bias  vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xoff    bias  enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xenn    enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xenp    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Input buffer
*------------------------------------------------------------------------------
* The clock pairs' gate capacitance falls as they switch harder, so on the
* primary it would move the oscillator with its swing, which the transformer
* does not suppress there. A capacitive divider passes about 60 % of the
* primary's swing to one small lvt pair instead, and the primary sees about
* 20 fF a side that hardly moves with the swing.
xcsp    inp   gbp              sky130_fd_pr__cap_mim_m3_1   w=5   l=5
xcsn    inn   gbn              sky130_fd_pr__cap_mim_m3_1   w=5   l=5
xchp    gbp   vss              sky130_fd_pr__cap_mim_m3_1   w=3.5 l=3.5
xchn    gbn   vss              sky130_fd_pr__cap_mim_m3_1   w=3.5 l=3.5
* 20 kohm puts the divider's corner near 100 MHz
xrbp    vbi   gbp   vss        sky130_fd_pr__res_high_po    w=0.35 l=20
xrbn    vbi   gbn   vss        sky130_fd_pr__res_high_po    w=0.35 l=20
xbp     bufn  gbp   sb    vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xbn     bufp  gbn   sb    vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* The buffer's 1.5 kohm source, unlike the primary, slows the clock tracks,
* so its tail has 32 fingers (about 0.8 mA) to keep the latest mc at
* 2.75 GHz inside the counter's 0.6 ns at ss_hot.
xrlp    vdd   bufp  vss        sky130_fd_pr__res_high_po    w=1.41 l=5.3
xrln    vdd   bufn  vss        sky130_fd_pr__res_high_po    w=1.41 l=5.3
xtb     sb    bias  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=32

*------------------------------------------------------------------------------
* Clock coupling
*------------------------------------------------------------------------------
* clock common mode near vdd - 0.6 V, so the tails keep 0.3 V
xsink   vbc   bias  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xrbc    vdd   vbc   vss        sky130_fd_pr__res_high_po    w=0.35 l=30
xcbc    vbc   vss              sky130_fd_pr__cap_mim_m3_1   w=10  l=10

* Buffer gates at 0.65 vdd from a ratio of like resistors, which keeps the
* buffer's tail out of deep triode at ss_hot. The divider is cut with en.
xrbt    vdd   vbi   vss        sky130_fd_pr__res_high_po    w=0.35 l=30
xrbb    vbi   nbi   vss        sky130_fd_pr__res_high_po    w=0.35 l=56
xmbi    nbi   en    vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcbi    vbi   vss              sky130_fd_pr__cap_mim_m3_1   w=10  l=10

* 200 fF against about 58 fF of clock gates passes 78 % of the buffer's
* swing
xccp    bufp  clkp             sky130_fd_pr__cap_mim_m3_1   w=10  l=10
xccn    bufn  clkn             sky130_fd_pr__cap_mim_m3_1   w=10  l=10
* 20 kohm puts the coupling corner near 30 MHz
xrcp    vbc   clkp  vss        sky130_fd_pr__res_high_po    w=0.35 l=20
xrcn    vbc   clkn  vss        sky130_fd_pr__res_high_po    w=0.35 l=20

*------------------------------------------------------------------------------
* Modulus control
*------------------------------------------------------------------------------
* Rising mc is passed fast and falling mc slowly. mc rises only after a /2
* period and falls only after a /3 period, so the skew adds hold margin after
* the clk edge without taking setup time from the short period.
* Sized for the drawn wiring on mcb and mcd and for the latest mc at
* ss_hot; the first stage is lvt, so rising mc passes one threshold earlier.
xmcn    mcb   mc    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58
xmcp    mcb   mc    vdd   vdd  sky130_fd_pr__pfet_01v8      w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmdn    mcd   mcb   vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmdp    mcd   mcb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 m=3

*------------------------------------------------------------------------------
* Latch 1, master of the first flip-flop, D = NOR(q1, q2)
*------------------------------------------------------------------------------
* 1 kohm and 500 uA give 0.5 V swing
xr1p    vdd   m1p   vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xr1n    vdd   m1n   vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xa1     m1p   outn  s1t   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xb1     m1p   q2p   s1t   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
* series branch wider to balance the parallel one
xc1     m1n   outp  x1    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xd1     x1    q2n   s1t   vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xh1p    m1p   m1n   s1h   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xh1n    m1n   m1p   s1h   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
* Clock pairs 9 um wide, for a lower overdrive. At 6 um a clock of 0.25 V
* peak left the tails half steered at ss_hot, and the latches ran as a ring
* locked to the input instead of dividing it.
xk1t    s1t   clkn  t1    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xk1h    s1h   clkp  t1    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
* half length, so the bias line charges within 50 ns of en
xt1     t1    bias  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=19

*------------------------------------------------------------------------------
* Latch 2, slave of the first flip-flop, q1 on outn
*------------------------------------------------------------------------------
xr2p    vdd   outn  vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xr2n    vdd   outp  vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xa2     outp  m1p   s2t   vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xb2     outn  m1n   s2t   vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
* The hold pair is the smallest and the tail the strongest of the four
* latches: this latch's output edge starts the counter's clock, and an
* earlier edge leaves mc a later deadline.
xh2p    outn  outp  s2h   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xh2n    outp  outn  s2h   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xk2t    s2t   clkp  t2    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xk2h    s2h   clkn  t2    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xt2     t2    bias  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=19

*------------------------------------------------------------------------------
* Latch 3, master of the second flip-flop, D = q1
*------------------------------------------------------------------------------
xr3p    vdd   m2p   vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xr3n    vdd   m2n   vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xa3     m2n   outn  s3t   vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xb3     m2p   outp  s3t   vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xh3p    m2p   m2n   s3h   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xh3n    m2n   m2p   s3h   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xk3t    s3t   clkn  t3    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xk3h    s3h   clkp  t3    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xt3     t3    bias  vss   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=19

*------------------------------------------------------------------------------
* Latch 4, slave of the second flip-flop, D = m2 AND mc
*------------------------------------------------------------------------------
* This latch takes mc as it closes, half an input period after outp rises.
xr4p    vdd   q2p   vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xr4n    vdd   q2n   vss        sky130_fd_pr__res_high_po    w=1.41 l=3.13
xa4     q2n   m2p   x4    vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
* switches sized to drop under 0.1 V at full tail current
xm4     x4    mcd   s4t   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xb4     q2p   m2n   s4t   vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xn4     q2p   mcb   s4t   vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xh4p    q2p   q2n   s4h   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xh4n    q2n   q2p   s4h   vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xk4t    s4t   clkp  t4    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
xk4h    s4h   clkn  t4    vss  sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58
* narrower, which gives back most of latch 2's extra current under the 4 mW
* budget; the mc deadline hardly depends on this latch's speed
xt4     t4    bias  vss   vss  sky130_fd_pr__nfet_01v8      w=3.4 l=0.5  ad=0.99  as=0.99  pd=7.38  ps=7.38  m=19

.ends div23
