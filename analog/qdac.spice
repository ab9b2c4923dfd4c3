*------------------------------------------------------------------------------
* qdac.spice   Offset-binary error DAC into the pump output
*------------------------------------------------------------------------------

.subckt qdac vdd vss q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ib en

*------------------------------------------------------------------------------
* control
*------------------------------------------------------------------------------
xienb_p  enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xienb_n  enb    en     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
* strong, so the dump takes the sinks over as the window closes
xiwinb_p winb   win    vdd    vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
xiwinb_n winb   win    vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* sign bit inverted, so q8..q0 reads as u = qerr + 256
xiu8_p   u8     q8     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xiu8_n   u8     q8     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

*------------------------------------------------------------------------------
* code latches, transparent while win is low
*------------------------------------------------------------------------------
* The modulator moves the code just after a window closes, so each window
* holds the code latched before it opened.
xlt0n    q0     winb   lm0    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt0p    q0     win    lm0    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli0n    lb0    lm0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli0p    lb0    lm0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf0n    lm0    win    lfn0   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg0n    lfn0   lb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf0p    lm0    winb   lfp0   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg0p    lfp0   lb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo0n    sw0    lb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo0p    sw0    lb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

xlt1n    q1     winb   lm1    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt1p    q1     win    lm1    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli1n    lb1    lm1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli1p    lb1    lm1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf1n    lm1    win    lfn1   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg1n    lfn1   lb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf1p    lm1    winb   lfp1   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg1p    lfp1   lb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo1n    sw1    lb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo1p    sw1    lb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

xlt2n    q2     winb   lm2    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt2p    q2     win    lm2    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli2n    lb2    lm2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli2p    lb2    lm2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf2n    lm2    win    lfn2   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg2n    lfn2   lb2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf2p    lm2    winb   lfp2   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg2p    lfp2   lb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo2n    sw2    lb2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo2p    sw2    lb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

xlt3n    q3     winb   lm3    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt3p    q3     win    lm3    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli3n    lb3    lm3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli3p    lb3    lm3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf3n    lm3    win    lfn3   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg3n    lfn3   lb3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf3p    lm3    winb   lfp3   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg3p    lfp3   lb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo3n    sw3    lb3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo3p    sw3    lb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

xlt4n    q4     winb   lm4    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt4p    q4     win    lm4    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli4n    lb4    lm4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli4p    lb4    lm4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf4n    lm4    win    lfn4   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg4n    lfn4   lb4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf4p    lm4    winb   lfp4   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg4p    lfp4   lb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo4n    sw4    lb4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo4p    sw4    lb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

xlt5n    q5     winb   lm5    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt5p    q5     win    lm5    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli5n    lb5    lm5    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli5p    lb5    lm5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf5n    lm5    win    lfn5   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg5n    lfn5   lb5    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf5p    lm5    winb   lfp5   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg5p    lfp5   lb5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo5n    sw5    lb5    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo5p    sw5    lb5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26

xlt6n    q6     winb   lm6    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt6p    q6     win    lm6    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli6n    lb6    lm6    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli6p    lb6    lm6    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf6n    lm6    win    lfn6   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg6n    lfn6   lb6    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf6p    lm6    winb   lfp6   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg6p    lfp6   lb6    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo6n    sw6    lb6    vss    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88
xlo6p    sw6    lb6    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18

xlt7n    q7     winb   lm7    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt7p    q7     win    lm7    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli7n    lb7    lm7    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli7p    lb7    lm7    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf7n    lm7    win    lfn7   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg7n    lfn7   lb7    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf7p    lm7    winb   lfp7   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg7p    lfp7   lb7    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo7n    sw7    lb7    vss    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xlo7p    sw7    lb7    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

xlt8n    u8     winb   lm8    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlt8p    u8     win    lm8    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli8n    lb8    lm8    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xli8p    lb8    lm8    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xlf8n    lm8    win    lfn8   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg8n    lfn8   lb8    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlf8p    lm8    winb   lfp8   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlg8p    lfp8   lb8    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xlo8n    sw8    lb8    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
xlo8p    sw8    lb8    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
*------------------------------------------------------------------------------
* bias, one unit is Icp/512 = ib/10.24
*------------------------------------------------------------------------------
xib      ib     ib     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
* reference line passed by en, grounded in standby
xpass    ib     en     nr     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xgnd     nr     enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpref    pb     nr     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpdio    pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xpoff    pb     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* The sinks hang on their own diode, away from ib, because a sign change
* throws tens of mV onto their gates and the line must settle within one
* reference period. Each sink repeats its trimmed device five times over a
* diode of four, whose width sets the charge per LSB including the charge
* lost at the window edges.
xpnb     nb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xnbd     nb     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=3.35  l=1     ad=0.972  as=0.972  pd=7.28   ps=7.28   m=4
xnoff    nb     enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* source, 264 units through the window (256 and the bleed)
*------------------------------------------------------------------------------
* own reference, so the source's switching stays off the sink line
xsref    ps     nr     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
* L = 0.5 keeps the 264-unit source compact
xsdio    ps     ps     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xsoff    ps     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* 22 % over 25x, for its lower Vds than the diode's and for the bleed
xsrc     sp     ps     vdd    vdd  sky130_fd_pr__pfet_01v8  w=7.32  l=0.5   ad=2.123  as=2.123  pd=15.22  ps=15.22  m=25
* wide against the 0.5 mA drop
xpsw     out    winb   sp     vdd  sky130_fd_pr__pfet_01v8  w=30    l=0.15  ad=8.7    as=8.7    pd=60.58  ps=60.58
* low-Vt dump keeps the source saturated with sp near 0.95 V between windows
xpdump   vss    win    sp     vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35  ad=5.8    as=5.8    pd=40.58  ps=40.58

*------------------------------------------------------------------------------
* binary sinks on u, steered to out in the window and to vdd outside it
*------------------------------------------------------------------------------
* lengths and widths trimmed per bit against the static weights
xn0      dn0    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=3.527 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=5
xs0      sn     sw0    dn0    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn1      dn1    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=1.683 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=5
xs1      sn     sw1    dn1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn2      dn2    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=1.673 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=10
xs2      sn     sw2    dn2    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn3      dn3    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=2.156 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=25
xs3      sn     sw3    dn3    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn4      dn4    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.614 l=1     ad=0.178  as=0.178  pd=1.81   ps=1.81   m=25
xs4      sn     sw4    dn4    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
* short upper bits keep the gate line fast
xn5      dn5    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.905 l=0.5   ad=0.262  as=0.262  pd=2.39   ps=2.39   m=25
xs5      sn     sw5    dn5    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn6      dn6    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.701 l=0.5   ad=0.493  as=0.493  pd=3.98   ps=3.98   m=25
xs6      sn     sw6    dn6    vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
xn7      dn7    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=3.204 l=0.5   ad=0.929  as=0.929  pd=6.99   ps=6.99   m=25
xs7      sn     sw7    dn7    vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
* 1 % under its static weight, which centres the sign-change step
xn8      dn8    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=5.717 l=0.5   ad=1.658  as=1.658  pd=12.01  ps=12.01  m=25
xs8      sn     sw8    dn8    vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58
* 8 units always on, so sn has a defined level even at u = 0
xbleed   sn     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=2.156 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=25
* window pair, both driven hard so the sinks never starve
xnout    out    win    sn     vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58
xndump   vdd    winb   sn     vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_sn    sn     vss    20f
cw_sp    sp     vss    10f
cw_nb    nb     vss    20f
cw_nr    nr     vss    5f
cw_pb    pb     vss    5f
cw_ps    ps     vss    5f
cw_win   win    vss    10f
cw_winb  winb   vss    10f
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
