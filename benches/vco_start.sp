vco_start: oscillator start-up at the lowest tail current
*------------------------------------------------------------------------------
* vco_start.sp   Start-up on the end bands, 16 uA bias
*------------------------------------------------------------------------------
* The bias input is 20 % below nominal and vctrl sits at the bottom of the
* window, where the varactor's Q is lowest. The pair's stress is taken over
* these runs and one more at the nominal bias.

.csparam vsup = {vdd}

* supplies and bias
vdd    vdd   0     {vdd}
iib    vdd   ib    16u

* enable edge through the logic's output resistance
ven    nen   0     pulse(0 {vdd} 1n 50p 50p 1 2)
ren    nen   en    1k

* oscillator, primary centre tap on vdd
xcore  vdd   0     p1    p2    ib    en    vco_core
xxfmr  p1    p2    vdd   s1    s2    sct   xfmr
xtune  s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

* control and band bits through 1 k
vctl   vctl0 0     0.4
rctl   vctl0 vctrl 1k
vb0    nb0   0     0
vb1    nb1   0     0
vb2    nb2   0     0
vb3    nb3   0     0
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

* A 10 uA, 1 ns imbalance after the bias has settled stands in for the
* noise that starts a real oscillator, which a noiseless transient lacks
ikick  p1    p2    pulse(0 10u 40n 50p 50p 1n 1)

.control
set num_threads=1
option method=trap
let vdsm = 0
let vgdm = 0
let bad = 0
* end bands at the low bias
foreach band 0 31
  let lv = 0
  if $band = 31
    let lv = vsup
  end
  alter vb0 dc = lv
  alter vb1 dc = lv
  alter vb2 dc = lv
  alter vb3 dc = lv
  alter vb4 dc = lv
  tran 8p 200n
  let vd = v(p1) - v(p2)
  let t1 = 0
  let t2 = 0
  meas tran t1 when vd=0 rise=1 td=185n
  meas tran t2 when vd=0 rise=31 td=185n
  let ds1 = v(p1) - v(xcore.tail)
  let ds2 = v(p2) - v(xcore.tail)
  let gd1 = abs(v(xcore.g1) - v(p1))
  let gd2 = abs(v(xcore.g2) - v(p2))
  meas tran vds1 max ds1 from=150n to=200n
  meas tran vds2 max ds2 from=150n to=200n
  meas tran vgd1 max gd1 from=150n to=200n
  meas tran vgd2 max gd2 from=150n to=200n
  meas tran swing max vd from=190n to=200n
  meas tran itail avg i(vdd) from=190n to=200n
  * a swing under 0.1 V counts as no start, whatever the zero crossings say
  if t2 > t1 and t1 > 0 and swing > 0.1
    let fg = 30/(t2 - t1)/1e9
    let pw = -itail*vsup*1e3
    if $band = 0
      echo "freq_b00_ghz = $&fg"
      echo "swing_b00_v = $&swing"
      echo "power_b00_mw = $&pw"
    else
      echo "freq_b31_ghz = $&fg"
      echo "swing_b31_v = $&swing"
      echo "power_b31_mw = $&pw"
    end
  else
    let bad = bad + 1
    echo "vco_start error: no oscillation on band $band"
  end
  if vds1 > vdsm
    let vdsm = vds1
  end
  if vds2 > vdsm
    let vdsm = vds2
  end
  if vgd1 > vgdm
    let vgdm = vgd1
  end
  if vgd2 > vgdm
    let vgdm = vgd2
  end
  destroy all
end

* Stress at the nominal bias on band 0 at the top of the window, where the
* tank impedance and so the swing are largest
alter iib dc = 20u
alter vctl dc = vsup - 0.4
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
tran 8p 120n
let ds1 = v(p1) - v(xcore.tail)
let ds2 = v(p2) - v(xcore.tail)
let gd1 = abs(v(xcore.g1) - v(p1))
let gd2 = abs(v(xcore.g2) - v(p2))
let vd = v(p1) - v(p2)
meas tran vds1 max ds1 from=80n to=120n
meas tran vds2 max ds2 from=80n to=120n
meas tran vgd1 max gd1 from=80n to=120n
meas tran vgd2 max gd2 from=80n to=120n
meas tran swing max vd from=100n to=120n
meas tran inom avg i(vdd) from=100n to=120n
if swing < 0.1
  let bad = bad + 1
  echo "vco_start error: no oscillation at the nominal bias"
else
  let pw = -inom*vsup*1e3
  echo "swing_nominal_v = $&swing"
  echo "power_nominal_mw = $&pw"
end
if vds1 > vdsm
  let vdsm = vds1
end
if vds2 > vdsm
  let vdsm = vds2
end
if vgd1 > vgdm
  let vgdm = vgd1
end
if vgd2 > vgdm
  let vgdm = vgd2
end

if bad = 0
  echo "vds_max = $&vdsm"
  echo "vgd_max = $&vgdm"
end
.endc
.end
