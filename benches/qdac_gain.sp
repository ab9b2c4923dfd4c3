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
* The window passes through a copy of the counter's output stage (window_b
* and the divout and win inverters), so win has the counter's own edges. The
* source pulse is 20 ps short of 2 VCO periods, so win is 2 VCO periods wide
* at vdd/2 at tt.
vq0   sq0   0     pwl(0.000n 0 70.390n 0 70.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq1   sq1   0     pwl(0.000n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq2   sq2   0     pwl(0.000n {vdd} 70.390n {vdd} 70.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq3   sq3   0     pwl(0.000n 0 40.390n 0 40.430n {vdd} 70.390n {vdd} 70.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq4   sq4   0     pwl(0.000n 0 40.390n 0 40.430n {vdd} 70.390n {vdd} 70.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq5   sq5   0     pwl(0.000n {vdd} 40.390n {vdd} 40.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq6   sq6   0     pwl(0.000n {vdd} 40.390n {vdd} 40.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq7   sq7   0     pwl(0.000n 0 40.390n 0 40.430n {vdd} 70.390n {vdd} 70.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 160.390n 0 160.430n {vdd} 190.390n {vdd} 190.430n 0)
vq8   sq8   0     pwl(0.000n 0 40.390n 0 40.430n {vdd} 70.390n {vdd} 70.430n 0 100.390n 0 100.430n {vdd} 130.390n {vdd} 130.430n 0 190.390n 0 190.430n {vdd})
vwin    swin  0     pwl(0 0 19.98n 0 20.02n {vdd} 20.78n {vdd} 20.82n 0 29.98n 0 30.02n {vdd} 30.78n {vdd} 30.82n 0 39.98n 0 40.02n {vdd} 40.78n {vdd} 40.82n 0 49.98n 0 50.02n {vdd} 50.78n {vdd} 50.82n 0 59.98n 0 60.02n {vdd} 60.78n {vdd} 60.82n 0 69.98n 0 70.02n {vdd} 70.78n {vdd} 70.82n 0 79.98n 0 80.02n {vdd} 80.78n {vdd} 80.82n 0 89.98n 0 90.02n {vdd} 90.78n {vdd} 90.82n 0 99.98n 0 100.02n {vdd} 100.78n {vdd} 100.82n 0 109.98n 0 110.02n {vdd} 110.78n {vdd} 110.82n 0 119.98n 0 120.02n {vdd} 120.78n {vdd} 120.82n 0 129.98n 0 130.02n {vdd} 130.78n {vdd} 130.82n 0 139.98n 0 140.02n {vdd} 140.78n {vdd} 140.82n 0 149.98n 0 150.02n {vdd} 150.78n {vdd} 150.82n 0 159.98n 0 160.02n {vdd} 160.78n {vdd} 160.82n 0 169.98n 0 170.02n {vdd} 170.78n {vdd} 170.82n 0 179.98n 0 180.02n {vdd} 180.78n {vdd} 180.82n 0 189.98n 0 190.02n {vdd} 190.78n {vdd} 190.82n 0 199.98n 0 200.02n {vdd} 200.78n {vdd} 200.82n 0 209.98n 0 210.02n {vdd} 210.78n {vdd} 210.82n 0 219.98n 0 220.02n {vdd} 220.78n {vdd} 220.82n 0)
xdq0    sq0   q0    vdd 0  drive
xdq1    sq1   q1    vdd 0  drive
xdq2    sq2   q2    vdd 0  drive
xdq3    sq3   q3    vdd 0  drive
xdq4    sq4   q4    vdd 0  drive
xdq5    sq5   q5    vdd 0  drive
xdq6    sq6   q6    vdd 0  drive
xdq7    sq7   q7    vdd 0  drive
xdq8    sq8   q8    vdd 0  drive
xdwin   swin  wq    vdd 0  drive
xwb_p   wb    wq    vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xwb_n   wb    wq    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xwd_p   dout  wb    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwd_n   dout  wb    0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xww_p   win   wb    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xww_n   win   wb    0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwb     wb    0     3f
cdout   dout  0     20f

venq    enq   0     {vdd}
xdac    vdda 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ibq enq  qdac

.control
set num_threads=1
tran 5p 230n 0 10p

* charge of one settled window for each code
* A failed meas keeps the value set here, which no window can reach.
foreach name q_p100_held q_p100 q_m100 q_p1 q_m1 q_0 q_p255 q_m256 i_ib i_dac t_win
  let $name = 1
end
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
let vh = vsupply / 2
meas tran t_win  trig v(win) val=$&vh rise=3 targ v(win) val=$&vh fall=3
foreach name q_p100_held q_p100 q_m100 q_p1 q_m1 q_0 q_p255 q_m256 i_ib i_dac t_win
  if $name = 1
    echo "error: measure $name found nothing"
    quit 1
  end
end

let q_lsb = (q_m100 - q_p100) / 200
* the pump takes the twin share of ib_cp and mirrors it 50 times
let icp = 50 * i_ib
let q_ideal = icp * tvco / 64
let dac_gain_ratio = q_lsb / q_ideal
* effective window over the width of win at vdd/2
let dac_window_ratio = q_lsb * 128 / (icp * t_win)
let code_hold_lsb = abs(q_p100 - q_p100_held) / abs(q_lsb)
* charge between codes -1 and +1 beyond its two LSB, where the sign bit turns
let sign_step_lsb = (q_m1 - q_p1) / q_lsb - 2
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
print dac_gain_ratio dac_window_ratio q_lsb_fc q_ideal_fc icp_ua win_ns
print q_code_p100_fc q_code_m100_fc q_code_p1_fc q_code_m1_fc q_offset_fc
print q_code_p255_fc q_code_m256_fc code_hold_lsb sign_step_lsb dac_power_mw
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
