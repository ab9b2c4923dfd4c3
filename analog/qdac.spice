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
xiwinb_p winb   win    vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xiwinb_n winb   win    vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* sign bit inverted, so q8..q0 reads as u = qerr + 256
xiu8_p   u8     q8     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26
xiu8_n   u8     q8     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

*------------------------------------------------------------------------------
* bias, one unit is Icp/512 = ib/25.6
*------------------------------------------------------------------------------
xib      ib     ib     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
* reference line passed by en, grounded in standby
xpass    ib     en     nr     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xgnd     nr     enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xpref    pb     nr     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpdio    pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xpoff    pb     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* The sinks hang on their own diode at twice the current, away from ib,
* because a sign change throws tens of mV onto their gates and the line must
* settle within one reference period. The diode is 4 % narrow to make up for
* the charge lost at the window edges.
xpnb     nb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xnbd     nb     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=3.844 l=1     ad=1.115  as=1.115  pd=8.27   ps=8.27   m=2
xnoff    nb     enb    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* source, 264 units through the window (256 and the bleed)
*------------------------------------------------------------------------------
* own reference, so the source's switching stays off the sink line
xsref    ps     nr     vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
* L = 0.5 keeps the 264-unit source compact
xsdio    ps     ps     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xsoff    ps     en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* 16 % over 10x, for its lower Vds than the diode's and for the bleed
xsrc     sp     ps     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6.973 l=0.5   ad=2.022  as=2.022  pd=14.53  ps=14.53  m=10
* wide against the 200 uA drop
xpsw     out    winb   sp     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
* low-Vt dump keeps the source saturated with sp near 0.95 V between windows
xpdump   vss    win    sp     vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58

*------------------------------------------------------------------------------
* binary sinks on u, steered to out in the window and to vdd outside it
*------------------------------------------------------------------------------
* lengths and widths trimmed per bit against the static weights
xn0      dn0    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=3.527 ad=0.145  as=0.145  pd=1.58   ps=1.58
xs0      sn     q0     dn0    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn1      dn1    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=1.683 ad=0.145  as=0.145  pd=1.58   ps=1.58
xs1      sn     q1     dn1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn2      dn2    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=1.673 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=2
xs2      sn     q2     dn2    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn3      dn3    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=2.156 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=5
xs3      sn     q3     dn3    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn4      dn4    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.614 l=1     ad=0.178  as=0.178  pd=1.81   ps=1.81   m=5
xs4      sn     q4     dn4    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
* short upper bits keep the gate line fast
xn5      dn5    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.905 l=0.5   ad=0.262  as=0.262  pd=2.39   ps=2.39   m=5
xs5      sn     q5     dn5    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xn6      dn6    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.701 l=0.5   ad=0.493  as=0.493  pd=3.98   ps=3.98   m=5
xs6      sn     q6     dn6    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn7      dn7    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=3.204 l=0.5   ad=0.929  as=0.929  pd=6.99   ps=6.99   m=5
xs7      sn     q7     dn7    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* 1 % under its static weight, which centres the sign-change step
xn8      dn8    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=5.717 l=0.5   ad=1.658  as=1.658  pd=12.01  ps=12.01  m=5
xs8      sn     u8     dn8    vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* 8 units always on, so sn has a defined level even at u = 0
xbleed   sn     nb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=2.156 ad=0.145  as=0.145  pd=1.58   ps=1.58   m=5
* window pair, both driven hard so the sinks never starve
xnout    out    win    sn     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xndump   vdd    winb   sn     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

*------------------------------------------------------------------------------
* wire loads
*------------------------------------------------------------------------------
cw_sn    sn     vss    10f
cw_sp    sp     vss    5f
cw_nb    nb     vss    10f
cw_nr    nr     vss    5f
cw_pb    pb     vss    5f
cw_ps    ps     vss    5f
cw_winb  winb   vss    3f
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

.ends qdac
