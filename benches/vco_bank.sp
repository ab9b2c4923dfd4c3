vco_bank: oscillator frequency per band at the ends and centre of the lock window
*------------------------------------------------------------------------------
* vco_bank.sp   Oscillator tuning over every band
*------------------------------------------------------------------------------

.csparam vsup = {vdd}

* supplies and bias
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
iib    vdd   ib    20u

* oscillator, primary centre tap on vdd
xcore  vdd   0     p1    p2    ib    en    vco_core
xxfmr  p1    p2    vdd   s1    s2    sct   xfmr
xtune  s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

* Control and band bits through 1 k, as from the filter and the logic's buffers
vctl   vctl0 0     0.9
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

* start-up kick, a 0.1 pC differential charge
ikick  p1    p2    pulse(0 1m 0 20p 20p 100p 1)

.control
set num_threads=1
option method=trap
let vset = vector(3)
let vset[0] = 0.4
let vset[1] = 0.9
let vset[2] = vsup - 0.4
let freq = 0*vector(96)
let bad = 0

* band loop, bits set from the band number
let band = 0
while band < 32
  let bits = band
  let k = 0
  while k < 5
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let level = bit*vsup
    if k = 0
      alter vb0 dc = level
    end
    if k = 1
      alter vb1 dc = level
    end
    if k = 2
      alter vb2 dc = level
    end
    if k = 3
      alter vb3 dc = level
    end
    if k = 4
      alter vb4 dc = level
    end
    let k = k + 1
  end

  * three points on vctrl, frequency from 20 periods after start-up
  let j = 0
  while j < 3
    let vc = vset[j]
    alter vctl dc = vc
    tran 8p 17n
    let vd = v(p1) - v(p2)
    let t1 = 0
    let t2 = 0
    meas tran t1 when vd=0 rise=1 td=7n
    meas tran t2 when vd=0 rise=21 td=7n
    if t2 > t1 and t1 > 0
      let freq[3*band+j] = 20/(t2 - t1)
    else
      let freq[3*band+j] = 0
      let bad = bad + 1
    end
    destroy all
    let j = j + 1
  end
  let band = band + 1
end

* per-band figures, none for a band that failed
let band = 0
while band < 32
  let flo = freq[3*band]/1e9
  let fmd = freq[3*band+1]/1e9
  let fhi = freq[3*band+2]/1e9
  if flo > 0 and fmd > 0 and fhi > 0
    let klo = (fmd - flo)*1000/0.5
    let khi = (fhi - fmd)*1000/(vsup - 1.3)
    if band < 10
      echo "f_lo_b0$&band = $&flo"
      echo "f_mid_b0$&band = $&fmd"
      echo "f_hi_b0$&band = $&fhi"
      echo "kvco_lo_b0$&band = $&klo"
      echo "kvco_hi_b0$&band = $&khi"
    else
      echo "f_lo_b$&band = $&flo"
      echo "f_mid_b$&band = $&fmd"
      echo "f_hi_b$&band = $&fhi"
      echo "kvco_lo_b$&band = $&klo"
      echo "kvco_hi_b$&band = $&khi"
    end
  else
    echo "vco_bank error: band $&band did not oscillate at every point"
  end
  let band = band + 1
end

* Band order, the frequency must fall as the band code rises
let band = 0
while band < 31
  if freq[3*band+4] >= freq[3*band+1]
    echo "vco_bank error: band $&band is not above the next band"
    let bad = bad + 1
  end
  let band = band + 1
end

* summary, voided by any failed point
if bad > 0
  echo "vco_bank error: $&bad check(s) failed, no summary printed"
else
  let fmin = 1e12
  let fmax = 0
  let stepmax = 0
  let ovmin = 1e3
  let kmin = 1e12
  let kmax = 0
  let reach = 1e3
  let band = 0
  while band < 32
    let flo = freq[3*band]
    let fmd = freq[3*band+1]
    let fhi = freq[3*band+2]
    if flo < fmin
      let fmin = flo
    end
    if fhi > fmax
      let fmax = fhi
    end
    let klo = (fmd - flo)/(vset[1] - vset[0])
    let khi = (fhi - fmd)/(vset[2] - vset[1])
    if klo < kmin
      let kmin = klo
    end
    if khi < kmin
      let kmin = khi
    end
    if klo > kmax
      let kmax = klo
    end
    if khi > kmax
      let kmax = khi
    end
    if band < 31
      let step = fmd - freq[3*band+4]
      let ov = 100*(freq[3*band+5] - flo)/step
      if step > stepmax
        let stepmax = step
      end
      if ov < ovmin
        let ovmin = ov
      end
      let span = (fhi - flo)/step
      if span < reach
        let reach = span
      end
    end
    let band = band + 1
  end
  let fmin = fmin/1e9
  let fmax = fmax/1e9
  let stepmax = stepmax/1e6
  let kmin = kmin/1e6
  let kmax = kmax/1e6
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&ovmin"
  echo "step_max_mhz = $&stepmax"
  echo "kvco_min_mhz_v = $&kmin"
  echo "kvco_max_mhz_v = $&kmax"
  echo "reach_min_steps = $&reach"
end
.endc
.end
