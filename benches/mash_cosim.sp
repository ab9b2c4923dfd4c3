mash_cosim: MASH 1-1-1 modulator under d_cosim with Icarus Verilog
*------------------------------------------------------------------------------
* mash_cosim.sp   mash111 co-simulation check on one channel
*------------------------------------------------------------------------------

* Channel 19 (F = 0.4). frac_code must equal +frac in sim_args below.
.csparam frac_code = 6710886

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
vref  ref   0 {vdd}
vclk  clk_a 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
vrst  rst_a 0 pwl(0 0 25n 0 25.04n {vdd})
ven   en_a  0 {vdd}

aadc [clk_a rst_a en_a] [clk_d rst_d en_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

*------------------------------------------------------------------------------
* Modulator
*------------------------------------------------------------------------------
* The .vvp is compiled into the run folder by the control section, and
* d_cosim opens it relative to the working folder.
amash [clk_d rst_d en_d]
+     [n4 n3 n2 n1 n0 q8 q7 q6 q5 q4 q3 q2 q1 q0] mash
.model mash d_cosim simulation="ivlng" delay=100p
+ sim_args=["mash111_cosim.vvp" "+frac=6710886"]

adac [n4 n3 n2 n1 n0 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+    [vn4 vn3 vn2 vn1 vn0 vq8 vq7 vq6 vq5 vq4 vq3 vq2 vq1 vq0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1p t_fall=1p input_load=1f

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
.options method=trap

.control
set num_threads=1
shell rm -f mash111_cosim.vvp
shell iverilog -g2012 -s mash111_cosim -o mash111_cosim.vvp "$ROOT/rtl/mash111_cosim.sv" "$ROOT/rtl/mash111.sv"
tran 10n 10.1u 0 0.1n

* Ratio and error codes, sampled every 10 ns
* The samples fall 2.96 ns after each falling clock edge, where both codes
* hold the value of the step just taken.
linearize v(ref) v(vn4) v(vn3) v(vn2) v(vn1) v(vn0)
+         v(vq8) v(vq7) v(vq6) v(vq5) v(vq4) v(vq3) v(vq2) v(vq1) v(vq0)
let ndiv_v = (16*v(vn4) + 8*v(vn3) + 4*v(vn2) + 2*v(vn1) + v(vn0)) / v(ref)
let qerr_v = (-256*v(vq8) + 128*v(vq7) + 64*v(vq6) + 32*v(vq5) + 16*v(vq4)
+            + 8*v(vq3) + 4*v(vq2) + 2*v(vq1) + v(vq0)) / v(ref)

* Window of 980 steps, starting 10 steps after reset
let steps = 980
let first = 13
let last = first + steps - 1
let ndiv_mean = mean(ndiv_v[first,last])
let qerr_start = qerr_v[first]
let qerr_stop = qerr_v[last + 1]
let qerr_high = vecmax(qerr_v[first,last])
let qerr_low = vecmin(qerr_v[first,last])

* The mean must equal 24 + F plus the change of qerr over the window
let fraction = frac_code / 16777216
let ndiv_ideal = 24 + fraction
let ndiv_predicted = ndiv_ideal + (qerr_stop - qerr_start) / (64 * steps)
let ndiv_residual = ndiv_mean - ndiv_predicted
let residual_limit = 1 / (64 * steps)
if abs(ndiv_residual) < residual_limit
  echo ndiv_mean = $&ndiv_mean
  echo ndiv_ideal = $&ndiv_ideal
  echo ndiv_residual = $&ndiv_residual
  echo qerr_high = $&qerr_high
  echo qerr_low = $&qerr_low
else
  echo "ERROR: mean ratio $&ndiv_mean disagrees with qerr (residual $&ndiv_residual)"
end
.endc

.end
