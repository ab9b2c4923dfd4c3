qdac_gain
*------------------------------------------------------------------------------
* qdac_gain.sp   DAC charge per LSB against the pump's Icp*Tvco/64
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* kit inverter pair, sized as the kit's buf_2
*------------------------------------------------------------------------------
.subckt drive a y vdd vss
xa_p  ya  a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xa_n  ya  a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_p  y   ya  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_n  y   ya  vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends drive

*------------------------------------------------------------------------------
* supplies; the DAC has its own for its power figure
*------------------------------------------------------------------------------
vsup    vdd   0     {vdd}
vdac    vdda  0     {vdd}
.csparam tvco = {1/2.44e9}
.csparam vsupply = {vdd}

*------------------------------------------------------------------------------
* bias block; ib_cp is shared by the pump's diode and the DAC
*------------------------------------------------------------------------------
xbias   vdd 0 vdd ib_vco ib_div ib_buf ib_cp vmid  bias
xdvco   ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcp    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vaib    ib_cp  ibq    0

*------------------------------------------------------------------------------
* pump output held at vdd/2
*------------------------------------------------------------------------------
vhold   hold  0     {vdd/2}
rhold   hold  out   100
cout    out   0     0.2p

*------------------------------------------------------------------------------
* code and window through kit drivers
*------------------------------------------------------------------------------
* codes +100, -100, +1, -1, 0, +255 and -256 hold for three windows each and
* change in the middle of the third, which must keep the code it opened with
vq0   sq0   0     pwl(0.000n 0 71.580n 0 71.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq1   sq1   0     pwl(0.000n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq2   sq2   0     pwl(0.000n {vdd} 71.580n {vdd} 71.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq3   sq3   0     pwl(0.000n 0 41.580n 0 41.620n {vdd} 71.580n {vdd} 71.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq4   sq4   0     pwl(0.000n 0 41.580n 0 41.620n {vdd} 71.580n {vdd} 71.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq5   sq5   0     pwl(0.000n {vdd} 41.580n {vdd} 41.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq6   sq6   0     pwl(0.000n {vdd} 41.580n {vdd} 41.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq7   sq7   0     pwl(0.000n 0 41.580n 0 41.620n {vdd} 71.580n {vdd} 71.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 161.580n 0 161.620n {vdd} 191.580n {vdd} 191.620n 0)
vq8   sq8   0     pwl(0.000n 0 41.580n 0 41.620n {vdd} 71.580n {vdd} 71.620n 0 101.580n 0 101.620n {vdd} 131.580n {vdd} 131.620n 0 191.580n 0 191.620n {vdd})
vwin    swin  0     pwl(0 0 19.98n 0 20.02n {vdd} 23.26n {vdd} 23.30n 0 29.98n 0 30.02n {vdd} 33.26n {vdd} 33.30n 0 39.98n 0 40.02n {vdd} 43.26n {vdd} 43.30n 0 49.98n 0 50.02n {vdd} 53.26n {vdd} 53.30n 0 59.98n 0 60.02n {vdd} 63.26n {vdd} 63.30n 0 69.98n 0 70.02n {vdd} 73.26n {vdd} 73.30n 0 79.98n 0 80.02n {vdd} 83.26n {vdd} 83.30n 0 89.98n 0 90.02n {vdd} 93.26n {vdd} 93.30n 0 99.98n 0 100.02n {vdd} 103.26n {vdd} 103.30n 0 109.98n 0 110.02n {vdd} 113.26n {vdd} 113.30n 0 119.98n 0 120.02n {vdd} 123.26n {vdd} 123.30n 0 129.98n 0 130.02n {vdd} 133.26n {vdd} 133.30n 0 139.98n 0 140.02n {vdd} 143.26n {vdd} 143.30n 0 149.98n 0 150.02n {vdd} 153.26n {vdd} 153.30n 0 159.98n 0 160.02n {vdd} 163.26n {vdd} 163.30n 0 169.98n 0 170.02n {vdd} 173.26n {vdd} 173.30n 0 179.98n 0 180.02n {vdd} 183.26n {vdd} 183.30n 0 189.98n 0 190.02n {vdd} 193.26n {vdd} 193.30n 0 199.98n 0 200.02n {vdd} 203.26n {vdd} 203.30n 0 209.98n 0 210.02n {vdd} 213.26n {vdd} 213.30n 0 219.98n 0 220.02n {vdd} 223.26n {vdd} 223.30n 0)
xdq0    sq0   q0    vdd 0  drive
xdq1    sq1   q1    vdd 0  drive
xdq2    sq2   q2    vdd 0  drive
xdq3    sq3   q3    vdd 0  drive
xdq4    sq4   q4    vdd 0  drive
xdq5    sq5   q5    vdd 0  drive
xdq6    sq6   q6    vdd 0  drive
xdq7    sq7   q7    vdd 0  drive
xdq8    sq8   q8    vdd 0  drive
xdwin   swin  win   vdd 0  drive

venq    enq   0     {vdd}
xdac    vdda 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ibq enq  qdac

.control
set num_threads=1
tran 5p 230n 0 10p

* charge of one settled window for each code
meas tran q_p100_held integ i(vhold) from=28n to=36n
meas tran q_p100 integ i(vhold) from=38n  to=46n
meas tran q_m100 integ i(vhold) from=68n  to=76n
meas tran q_p1   integ i(vhold) from=98n  to=106n
meas tran q_m1   integ i(vhold) from=128n to=136n
meas tran q_0    integ i(vhold) from=158n to=166n
meas tran q_p255 integ i(vhold) from=188n to=196n
meas tran q_m256 integ i(vhold) from=218n to=226n
meas tran i_ib   avg i(vaib)    from=20n  to=230n
meas tran i_dac  avg i(vdac)    from=20n  to=230n
meas tran t_win  trig v(win) val=0.9 rise=3 targ v(win) val=0.9 fall=3

let q_lsb = (q_m100 - q_p100) / 200
* the pump takes the twin share of ib_cp and mirrors it 50 times
let icp = 50 * i_ib
let q_ideal = icp * tvco / 64
let dac_gain_ratio = q_lsb / q_ideal
let code_hold_lsb = abs(q_p100 - q_p100_held) / abs(q_lsb)
let q_lsb_fc = q_lsb * 1e15
let q_ideal_fc = q_ideal * 1e15
let q_code_p100_fc = q_p100 * 1e15
let q_code_m100_fc = q_m100 * 1e15
let q_code_p1_fc = q_p1 * 1e15
let q_code_m1_fc = q_m1 * 1e15
let q_offset_fc = q_0 * 1e15
let q_code_p255_fc = q_p255 * 1e15
let q_code_m256_fc = q_m256 * 1e15
let icp_ua = icp * 1e6
let win_ns = t_win * 1e9
let dac_power_mw = -i_dac * vsupply * 1e3
print dac_gain_ratio q_lsb_fc q_ideal_fc icp_ua win_ns
print q_code_p100_fc q_code_m100_fc q_code_p1_fc q_code_m1_fc q_offset_fc
print q_code_p255_fc q_code_m256_fc code_hold_lsb dac_power_mw
if (q_p100 < 0)
  echo "sink_code_sign = 1"
else
  echo "sink_code_sign = -1"
end

* disabled
alter venq dc = 0
op
let ioff = -i(vdac) * 1e9
echo "dac_off_current_na = $&ioff"
.endc

.end
