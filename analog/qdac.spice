*------------------------------------------------------------------------------
* qdac.spice   Offset-binary error DAC into the pump output
*------------------------------------------------------------------------------

.subckt qdac vdd vss q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ib en

*------------------------------------------------------------------------------
* control
*------------------------------------------------------------------------------
xienb_p  enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xienb_n  enb    en     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
* window buffer
* wt and winb carry win with the same delay on both edges, so the current
* flows to out for the width of win at vdd/2, only shifted by the buffer.
xiw1_p   wi     win    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3      l=0.15   ad=0.87   as=0.87   pd=6.58   ps=6.58
xiw1_n   wi     win    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5    l=0.15   ad=0.435  as=0.435  pd=3.58   ps=3.58
xiw2_p   wt     wi     vdd    vdd  sky130_fd_pr__pfet_01v8  w=12     l=0.15   ad=3.48   as=3.48   pd=24.58  ps=24.58  m=2
xiw2_n   wt     wi     vss    vss  sky130_fd_pr__nfet_01v8  w=6      l=0.15   ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xiwinb_p winb   wt     vdd    vdd  sky130_fd_pr__pfet_01v8  w=12     l=0.15   ad=3.48   as=3.48   pd=24.58  ps=24.58  m=3
xiwinb_n winb   wt     vss    vss  sky130_fd_pr__nfet_01v8  w=6      l=0.15   ad=1.74   as=1.74   pd=12.58  ps=12.58  m=3
* sign bit inverted, so q8..q0 reads as u = qerr + 256
xiu8_p   u8     q8     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xiu8_n   u8     q8     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42

*------------------------------------------------------------------------------
* code latches, transparent while wt is low
*------------------------------------------------------------------------------
* The modulator moves the code just after a window closes, so each window
* holds the code latched before it opened. The latches take the buffered
* pair, so they open only once the sinks are back on the dump.
xlt0n    q0     winb   lm0    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt0p    q0     wt     lm0    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli0n    lb0    lm0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli0p    lb0    lm0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf0n    lm0    wt     lfn0   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg0n    lfn0   lb0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf0p    lm0    winb   lfp0   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg0p    lfp0   lb0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo0n    sw0    lb0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xlo0p    sw0    lb0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26   m=4

xlt1n    q1     winb   lm1    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt1p    q1     wt     lm1    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli1n    lb1    lm1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli1p    lb1    lm1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf1n    lm1    wt     lfn1   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg1n    lfn1   lb1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf1p    lm1    winb   lfp1   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg1p    lfp1   lb1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo1n    sw1    lb1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xlo1p    sw1    lb1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26   m=4

xlt2n    q2     winb   lm2    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt2p    q2     wt     lm2    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli2n    lb2    lm2    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli2p    lb2    lm2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf2n    lm2    wt     lfn2   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg2n    lfn2   lb2    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf2p    lm2    winb   lfp2   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg2p    lfp2   lb2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo2n    sw2    lb2    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xlo2p    sw2    lb2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26   m=4

xlt3n    q3     winb   lm3    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt3p    q3     wt     lm3    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli3n    lb3    lm3    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli3p    lb3    lm3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf3n    lm3    wt     lfn3   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg3n    lfn3   lb3    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf3p    lm3    winb   lfp3   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg3p    lfp3   lb3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo3n    sw3    lb3    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xlo3p    sw3    lb3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26   m=4

xlt4n    q4     winb   lm4    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt4p    q4     wt     lm4    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli4n    lb4    lm4    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli4p    lb4    lm4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf4n    lm4    wt     lfn4   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg4n    lfn4   lb4    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf4p    lm4    winb   lfp4   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg4p    lfp4   lb4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo4n    sw4    lb4    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xlo4p    sw4    lb4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26   m=4

xlt5n    q5     winb   lm5    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt5p    q5     wt     lm5    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli5n    lb5    lm5    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli5p    lb5    lm5    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf5n    lm5    wt     lfn5   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg5n    lfn5   lb5    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf5p    lm5    winb   lfp5   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg5p    lfp5   lb5    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo5n    sw5    lb5    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xlo5p    sw5    lb5    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26   m=4

xlt6n    q6     winb   lm6    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt6p    q6     wt     lm6    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli6n    lb6    lm6    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli6p    lb6    lm6    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf6n    lm6    wt     lfn6   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg6n    lfn6   lb6    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf6p    lm6    winb   lfp6   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg6p    lfp6   lb6    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo6n    sw6    lb6    vss    vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15   ad=0.189  as=0.189  pd=1.88   ps=1.88   m=4
xlo6p    sw6    lb6    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.3    l=0.15   ad=0.377  as=0.377  pd=3.18   ps=3.18   m=4

xlt7n    q7     winb   lm7    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt7p    q7     wt     lm7    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli7n    lb7    lm7    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli7p    lb7    lm7    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf7n    lm7    wt     lfn7   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg7n    lfn7   lb7    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf7p    lm7    winb   lfp7   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg7p    lfp7   lb7    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo7n    sw7    lb7    vss    vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4
xlo7p    sw7    lb7    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2      l=0.15   ad=0.58   as=0.58   pd=4.58   ps=4.58   m=4

xlt8n    u8     winb   lm8    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt8p    u8     wt     lm8    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli8n    lb8    lm8    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xli8p    lb8    lm8    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf8n    lm8    wt     lfn8   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg8n    lfn8   lb8    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf8p    lm8    winb   lfp8   vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg8p    lfp8   lb8    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo8n    sw8    lb8    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5    l=0.15   ad=0.435  as=0.435  pd=3.58   ps=3.58   m=4
xlo8p    sw8    lb8    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3      l=0.15   ad=0.87   as=0.87   pd=6.58   ps=6.58   m=4
*------------------------------------------------------------------------------
* bias, one unit is Icp/128 = ib/2.56
*------------------------------------------------------------------------------
xib      ib     ib     vss    vss  sky130_fd_pr__nfet_01v8  w=4      l=1      ad=1.16   as=1.16   pd=8.58   ps=8.58
* reference line passed by en, grounded in standby
xpass    ib     en     nr     vss  sky130_fd_pr__nfet_01v8  w=2      l=0.15   ad=0.58   as=0.58   pd=4.58   ps=4.58
xgnd     nr     enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58
xpref    pb     nr     vss    vss  sky130_fd_pr__nfet_01v8  w=4      l=1      ad=1.16   as=1.16   pd=8.58   ps=8.58
xpdio    pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6      l=0.5    ad=1.74   as=1.74   pd=12.58  ps=12.58
xpoff    pb     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58
* The sinks hang on their own diode, away from ib, because a sign change
* throws tens of mV onto their gates and the line must settle within one
* reference period. Each sink repeats its trimmed device twenty times over a
* diode of sixteen, whose width sets the charge per LSB including the charge
* lost at the window edges. The width centres that charge between ss_hot and
* ff_cold.
xpnb     nb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6      l=0.5    ad=1.74   as=1.74   pd=12.58  ps=12.58  m=8
xnbd     nb     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=2.97   l=1      ad=0.861  as=0.861  pd=6.52   ps=6.52   m=16
xnoff    nb     enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* source, 264 units through the window (256 and the bleed)
*------------------------------------------------------------------------------
* own reference, so the source's switching stays off the sink line
xsref    ps     nr     vss    vss  sky130_fd_pr__nfet_01v8  w=4      l=1      ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4
* L = 0.5 keeps the 264-unit source compact
xsdio    ps     ps     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6      l=0.5    ad=1.74   as=1.74   pd=12.58  ps=12.58  m=4
xsoff    ps     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58
* 32 % over 25 times the diode, for its lower Vds than the diode's, the bleed
* and the charge lost at the window edges
xsrc     sp     ps     vdd    vdd  sky130_fd_pr__pfet_01v8  w=7.9    l=0.5    ad=2.291  as=2.291  pd=16.38  ps=16.38  m=100
* wide against the 2 mA drop
xpsw     out    winb   sp     vdd  sky130_fd_pr__pfet_01v8  w=30     l=0.15   ad=8.7    as=8.7    pd=60.58  ps=60.58  m=4
* low-Vt dump keeps the source saturated with sp near 0.95 V between windows
xpdump   vss    wt     sp     vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35   ad=5.8    as=5.8    pd=40.58  ps=40.58  m=4

*------------------------------------------------------------------------------
* binary sinks on u, steered to out in the window and to vdd outside it
*------------------------------------------------------------------------------
* lengths and widths trimmed per bit against the static weights
xn0      dn0    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5    l=3.527  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=20
xs0      sn     sw0    dn0    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xn1      dn1    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5    l=1.683  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=20
xs1      sn     sw1    dn1    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xn2      dn2    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5    l=1.673  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=40
xs2      sn     sw2    dn2    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xn3      dn3    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5    l=2.156  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=100
xs3      sn     sw3    dn3    vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42   ps=1.42   m=4
xn4      dn4    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.614  l=1      ad=0.178  as=0.178  pd=1.81   ps=1.81   m=100
xs4      sn     sw4    dn4    vss  sky130_fd_pr__nfet_01v8  w=0.5    l=0.15   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=4
* short upper bits keep the gate line fast
xn5      dn5    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.905  l=0.5    ad=0.262  as=0.262  pd=2.39   ps=2.39   m=100
xs5      sn     sw5    dn5    vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15   ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4
xn6      dn6    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.701  l=0.5    ad=0.493  as=0.493  pd=3.98   ps=3.98   m=100
xs6      sn     sw6    dn6    vss  sky130_fd_pr__nfet_01v8  w=2.5    l=0.15   ad=0.725  as=0.725  pd=5.58   ps=5.58   m=4
xn7      dn7    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=3.204  l=0.5    ad=0.929  as=0.929  pd=6.99   ps=6.99   m=100
xs7      sn     sw7    dn7    vss  sky130_fd_pr__nfet_01v8  w=5      l=0.15   ad=1.45   as=1.45   pd=10.58  ps=10.58  m=4
* 1.5 % under its static weight, which centres the sign-change step at tt
xn8      dn8    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=5.686  l=0.5    ad=1.649  as=1.649  pd=11.95  ps=11.95  m=100
xs8      sn     sw8    dn8    vss  sky130_fd_pr__nfet_01v8  w=10     l=0.15   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=4
* 8 units always on, so sn has a defined level even at u = 0
xbleed   sn     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5    l=2.156  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=100
* window pair, both driven hard so the sinks never starve
xnout    out    wt     sn     vss  sky130_fd_pr__nfet_01v8  w=10     l=0.15   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=4
xndump   vdd    winb   sn     vss  sky130_fd_pr__nfet_01v8  w=10     l=0.15   ad=2.9    as=2.9    pd=20.58  ps=20.58  m=4

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_sn    sn     vss    40f
cw_sp    sp     vss    30f
cw_nb    nb     vss    40f
cw_nr    nr     vss    5f
cw_pb    pb     vss    5f
cw_ps    ps     vss    5f
cw_win   win    vss    10f
cw_wi    wi     vss    3f
cw_wt    wt     vss    20f
cw_winb  winb   vss    20f
cw_u8    u8     vss    2f
cw_enb   enb    vss    2f
cw_dn0   dn0    vss    1f
cw_dn1   dn1    vss    1f
cw_dn2   dn2    vss    1f
cw_dn3   dn3    vss    1f
cw_dn4   dn4    vss    1f
cw_dn5   dn5    vss    1f
cw_dn6   dn6    vss    1f
cw_dn7   dn7    vss    1f
cw_dn8   dn8    vss    1f
cw_lm0   lm0    vss    1f
cw_lm1   lm1    vss    1f
cw_lm2   lm2    vss    1f
cw_lm3   lm3    vss    1f
cw_lm4   lm4    vss    1f
cw_lm5   lm5    vss    1f
cw_lm6   lm6    vss    1f
cw_lm7   lm7    vss    1f
cw_lm8   lm8    vss    1f
cw_sw0   sw0    vss    1f
cw_sw1   sw1    vss    1f
cw_sw2   sw2    vss    1f
cw_sw3   sw3    vss    1f
cw_sw4   sw4    vss    1f
cw_sw5   sw5    vss    1f
cw_sw6   sw6    vss    1f
cw_sw7   sw7    vss    1f
cw_sw8   sw8    vss    1f

.ends qdac
