vco_step: oscillator frequency after a 50 mV step on vctrl
*------------------------------------------------------------------------------
* vco_step.sp   Varactor bias settling after a vctrl step
*------------------------------------------------------------------------------
* vctrl steps 50 mV up in one run and down in the other. Their difference
* cancels the amplitude settling after the kick.

.csparam vsup = {vdd}

* supplies and bias
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
iib    vdd   ib    20u

* oscillator, primary centre tap on vdd
xcore  vdd   0     p1    p2    ib    en    vco_core
xxfmr  p1    p2    vdd   s1    s2    sct   xfmr
xtune  s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

* The step drives vctrl through 100 ohm with a 1 ns edge. That puts a pole
* near 1 ns on the varactor's 4 to 11 pF, well clear of the bias tail.
vctl   vctl0 0     pulse({vdd/2} {vdd/2} 60n 1n 1n 1 2)
rctl   vctl0 vctrl 100

* band 15, mid bank, bits through 1 k
vb0    nb0   0     {vdd}
vb1    nb1   0     {vdd}
vb2    nb2   0     {vdd}
vb3    nb3   0     {vdd}
vb4    nb4   0     0
rb0    nb0   b0    1k
rb1    nb1   b1    1k
rb2    nb2   b2    1k
rb3    nb3   b3    1k
rb4    nb4   b4    1k

* LO input and divider input loads
clo1   p1    0     100f
clo2   p2    0     100f
cdv1   p1    0     30f
cdv2   p2    0     30f

* start-up kick, a 0.1 pC differential charge
ikick  p1    p2    pulse(0 1m 0 20p 20p 100p 1)

.control
set num_threads=1
option method=trap

*------------------------------------------------------------------------------
* Runs and windows
*------------------------------------------------------------------------------
* Windows are 24 periods (about 10 ns) from the given start, times after
* the step at 60 ns. The last window is the settled value.
let vmid  = vsup/2
let tstep = 60n
let dvset = vector(2)
let dvset[0] = 0.05
let dvset[1] = -0.05
let wstart = vector(5)
let wstart[0] = -15n
let wstart[1] = 5n
let wstart[2] = 15n
let wstart[3] = 25n
let wstart[4] = 200n
let freq = 0*vector(10)
let bad = 0

* The step is held at 4 ps because trapezoidal integration reads the
* frequency low by about (w*h)^2/12, and a step that varied between the two
* runs would differ by tens of ppm, near the change being measured.
* Each run starts from a reset, because a second operating point begins
* from the first run's solution and lands a few ps of phase away.
let r = 0
while r < 2
  let vhi = vmid + dvset[r]
  reset
  alter @vctl[pulse] = [ $&vmid $&vhi 60n 1n 1n 1 2 ]
  tran 4p 300n 0 4p
  let vd = v(p1) - v(p2)
  let w = 0
  while w < 5
    let ta = tstep + wstart[w]
    let t1 = 0
    let t2 = 0
    meas tran t1 when vd=0 rise=1 td=$&ta
    meas tran t2 when vd=0 rise=25 td=$&ta
    if t2 > t1 and t1 > ta
      let freq[5*r+w] = 24/(t2 - t1)
    else
      let bad = bad + 1
      echo "vco_step error: no frequency in run $&r window $&w"
    end
    let w = w + 1
  end
  destroy all
  let r = r + 1
end

*------------------------------------------------------------------------------
* Share reached and slow time constant
*------------------------------------------------------------------------------
* Figures come from the difference of the two runs, which have the same
* history up to the step. Windows 1 to 3 are centred 10, 20 and 30 ns after
* the step, and the slow constant comes from the remainders at 10 and 20 ns.
if bad > 0
  echo "vco_step error: $&bad window(s) failed, no figures printed"
  quit 1
end
let dpre = freq[0] - freq[5]
let d10  = freq[1] - freq[6]
let d20  = freq[2] - freq[7]
let d30  = freq[3] - freq[8]
let dfin = freq[4] - freq[9]
let kv = dfin/0.1/1e6
if kv < 10 or kv > 200 or abs(dpre) > 0.01*abs(dfin)
  echo "vco_step error: change of $&dfin Hz (before the step $&dpre Hz) is out of range"
  quit 1
end
let rem10 = 1 - d10/dfin
let rem20 = 1 - d20/dfin
if rem10 <= 0 or rem20 <= 0 or rem20 >= rem10
  echo "vco_step error: remainders $&rem10 and $&rem20 give no time constant"
  quit 1
end
let fmid  = (freq[4] + freq[9])/2e9
let s10   = 100*d10/dfin
let s20   = 100*d20/dfin
let s30   = 100*d30/dfin
let tau   = 10/ln(rem10/rem20)
echo "f_mid_ghz = $&fmid"
echo "kvco_mhz_v = $&kv"
echo "share10_pct = $&s10"
echo "share20_pct = $&s20"
echo "share30_pct = $&s30"
echo "tau_slow_ns = $&tau"
.endc
.end
