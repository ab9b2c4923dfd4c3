counter_ratio: prescaler and pulse-swallow counter over ratios 21 to 28
*------------------------------------------------------------------------------
* counter_ratio.sp   Counter ratios and DAC window behind the prescaler
*------------------------------------------------------------------------------
* One deck serves the nominal and the fastest clock. The ratio bits are timed
* in VCO periods from the counter's release, so alterparam fvco moves every
* edge with the clock.

.param fvco  = 2.44e9
.param tv    = {1/fvco}
.param ten   = 3n
.param swing = 0.6
.param rsrc  = 150

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
vdiv     vdd_div  0  {vdd}
vbuf     vdd_buf  0  {vdd}
vcount   vdd_cnt  0  {vdd}
vlog     vdd_log  0  {vdd}
vss      vss      0  0
iibd     vdd_log  ib_div  20u
iibb     vdd_log  ib_buf  20u

*------------------------------------------------------------------------------
* Oscillator primary, centred on vdd, through the tank's impedance
*------------------------------------------------------------------------------
vlop     src_p  0  sin({vdd} {swing} {fvco} 0 0 0)
vlon     src_n  0  sin({vdd} {swing} {fvco} 0 0 180)
rlop     src_p  lo_p  {rsrc}
rlon     src_n  lo_n  {rsrc}

*------------------------------------------------------------------------------
* Counter enable and ratio bits through kit buffers
*------------------------------------------------------------------------------
* Ratios 21, then 21 to 28 twice each, then 26 and 21. Each ratio is set ten
* VCO periods after the divider edge before its period. The 26 is preceded
* by 23 for eight VCO periods, which must not take effect.
ven      en_src   0  pwl(0 0 {ten} 0 {ten+50p} {vdd})
vn0      n0_src   0  pwl(0 {vdd} {ten+53*tv} {vdd} {ten+53*tv+50p} 0 {ten+96*tv} 0 {ten+96*tv+50p} {vdd} {ten+141*tv} {vdd} {ten+141*tv+50p} 0 {ten+188*tv} 0 {ten+188*tv+50p} {vdd} {ten+237*tv} {vdd} {ten+237*tv+50p} 0 {ten+288*tv} 0 {ten+288*tv+50p} {vdd} {ten+341*tv} {vdd} {ten+341*tv+50p} 0 {ten+394*tv} 0 {ten+394*tv+50p} {vdd} {ten+402*tv} {vdd} {ten+402*tv+50p} 0 {ten+424*tv} 0 {ten+424*tv+50p} {vdd})
vn1      n1_src   0  pwl(0 0 {ten+53*tv} 0 {ten+53*tv+50p} {vdd} {ten+141*tv} {vdd} {ten+141*tv+50p} 0 {ten+237*tv} 0 {ten+237*tv+50p} {vdd} {ten+341*tv} {vdd} {ten+341*tv+50p} 0 {ten+394*tv} 0 {ten+394*tv+50p} {vdd} {ten+424*tv} {vdd} {ten+424*tv+50p} 0)
vn2      n2_src   0  pwl(0 {vdd} {ten+141*tv} {vdd} {ten+141*tv+50p} 0 {ten+341*tv} 0 {ten+341*tv+50p} {vdd} {ten+402*tv} {vdd} {ten+402*tv+50p} 0 {ten+424*tv} 0 {ten+424*tv+50p} {vdd})
vn3      n3_src   0  pwl(0 0 {ten+141*tv} 0 {ten+141*tv+50p} {vdd} {ten+394*tv} {vdd} {ten+394*tv+50p} 0 {ten+402*tv} 0 {ten+402*tv+50p} {vdd} {ten+424*tv} {vdd} {ten+424*tv+50p} 0)
vn4      n4_src   0  {vdd}
xben     en_src  vss  vss  vdd_log  vdd_log  en_cnt  sky130_fd_sc_hd__buf_2
xbn0     n0_src  vss  vss  vdd_log  vdd_log  n0      sky130_fd_sc_hd__buf_2
xbn1     n1_src  vss  vss  vdd_log  vdd_log  n1      sky130_fd_sc_hd__buf_2
xbn2     n2_src  vss  vss  vdd_log  vdd_log  n2      sky130_fd_sc_hd__buf_2
xbn3     n3_src  vss  vss  vdd_log  vdd_log  n3      sky130_fd_sc_hd__buf_2
xbn4     n4_src  vss  vss  vdd_log  vdd_log  n4      sky130_fd_sc_hd__buf_2
vendiv   en       0  {vdd}

*------------------------------------------------------------------------------
* Divider chain and its loads
*------------------------------------------------------------------------------
xdiv     vdd_div  vss  lo_p  lo_n  mc  pre_p  pre_n  ib_div  en  div23
xbuf     vdd_buf  vss  pre_p pre_n clk ib_buf en  cml2cmos
xcount   vdd_cnt  vss  clk  n0 n1 n2 n3 n4  mc  divout  win  en_cnt  counter

* PFD input, the modulator's clock buffer, and the DAC's window switches
* and code latches (about 120 fF)
cpfd     divout  0  10f
xbmod    divout  vss  vss  vdd_log  vdd_log  modclk  sky130_fd_sc_hd__buf_2
cwin     win     0  120f

.options method=trap

.control
set num_threads=1

*------------------------------------------------------------------------------
* Ratios and kept results
*------------------------------------------------------------------------------
* ratio[0] is the wake period, ratio[k] the period after divider edge k-1.
* Vectors that outlive a run are made before the first tran, because each
* run's own plot hides what the previous one made.
let ratio = vector(19)
compose ratio values 21 21 21 22 22 23 23 24 24 25 25 26 26 27 27 28 28 26 21
let nedge          = 19
let errors         = 0
let errors_fast    = 0
let errors_nominal = 0
let swallow_first  = 99
let swallow_last   = -99
let mc_delay_max   = 0
let win_vco_min    = 99
let win_vco_max    = 0
let tv             = 0
let vh             = 0
let tmax           = 0
let tstop          = 0

foreach fghz 2.44 3.0
  let tv    = 1/($fghz*1e9)
  let tmax  = tv/40
  let tstop = 3n + 475*tv
  alterparam fvco = $fghz*1e9
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vh = v(vdd_cnt)[0]/2

*------------------------------------------------------------------------------
* Divider edges and windows
*------------------------------------------------------------------------------
  let dr = vector(nedge)
  let wr = vector(nedge)
  let wf = vector(nedge)
  let k = 0
  while k < nedge
    let kk = k + 1
    let tr = -1
    let ta = -1
    let tb = -1
    meas tran tr when v(divout)=$&vh rise=$&kk
    meas tran ta when v(win)=$&vh rise=$&kk
    meas tran tb when v(win)=$&vh fall=$&kk
    if tr < 0 or ta < 0 or tb < 0
      echo "error: divout or win edge $&kk missing at $fghz GHz"
      quit 1
    end
    let dr[k] = tr
    let wr[k] = ta
    let wf[k] = tb
    let k = k + 1
  end

*------------------------------------------------------------------------------
* Prescaler periods and the swallowed ones
*------------------------------------------------------------------------------
* slot 1 is the first prescaler period after a divider edge's clock edge,
* slot 0 the last one before it
* The wake period counts from the counter's first gated clock edge, which en
* itself makes when it rises while clk is high.
  let tenable = -1
  let tload = -1
  meas tran tenable when v(en_cnt)=$&vh rise=1
  meas tran tload when v(xcount.gclk)=$&vh rise=1
  if tenable < 0 or tload < 0
    echo "error: the counter is never enabled"
    quit 1
  end
  let prev = -1
  let launch = -1
  let edge = 0
  let woken = 0
  let wake = -1
  let more = 1
  let j = 1
  while more > 0
    let cr = -1
    meas tran cr when v(clk)=$&vh rise=$&j
    let tc = cr
    if tc < 0 or tc > dr[nedge-1]
      let more = 0
    else
      if tc > tload and woken = 0
        let woken = j
      end
      if edge < nedge
        if tc > dr[edge] - 1.9*tv and tc < dr[edge]
          let launch = j
          if edge = 0
            let wake = j - woken + 1
          end
          let edge = edge + 1
        end
      end
      if prev > 0 and launch > 0
        let span = floor((tc - prev)/tv + 0.5)
        if span = 3
          let slot = j - launch
          if slot < swallow_first
            let swallow_first = slot
          end
          if slot > swallow_last
            let swallow_last = slot
          end
        end
      end
      let prev = tc
      let j = j + 1
    end
  end
  if edge < nedge or wake < 0
    echo "error: clock edges before the divider edges not found at $fghz GHz"
    quit 1
  end

*------------------------------------------------------------------------------
* Ratios counted and windows in VCO periods
*------------------------------------------------------------------------------
  let measured = vector(nedge)
  let window   = vector(nedge)
  let k = 1
  while k < nedge
    let measured[k] = floor((dr[k] - dr[k-1])/tv + 0.5)
    let width       = (wf[k-1] - wr[k-1])/tv
    let window[k]   = floor(width + 0.5)
    if width < win_vco_min
      let win_vco_min = width
    end
    if width > win_vco_max
      let win_vco_max = width
    end
    if measured[k] <> ratio[k]
      let bad = ratio[k]
      let got = measured[k]
      echo "period $&k at $fghz GHz: ratio $&bad counted as $&got"
      let errors = errors + 1
    end
    if window[k] <> 8
      let errors = errors + 1
    end
    let k = k + 1
  end
  if wake <> floor(ratio[0]/2)
    let errors = errors + 1
  end

  if $fghz = 2.44
    echo "first_tc_periods = $&wake"
    let n = 21
    while n <= 28
      let k = 1
      let shown = -1
      let wshown = -1
      while k < 17
        if ratio[k] = n and (shown < 0 or measured[k] <> n)
          let shown = measured[k]
        end
        if ratio[k] = n and (wshown < 0 or window[k] <> 8)
          let wshown = window[k]
        end
        let k = k + 1
      end
      echo "count_$&n = $&shown"
      echo "window_vco_$&n = $&wshown"
      let n = n + 1
    end
    let changed = measured[17]
    echo "count_change = $&changed"
    echo "count_errors = $&errors"
    let errors_nominal = errors
  else
    let errors_fast = errors - errors_nominal
    echo "count_errors_fast = $&errors_fast"
  end

*------------------------------------------------------------------------------
* mc delay from the counter's clock edge
*------------------------------------------------------------------------------
  let npulse = 0
  let mc_rise = 0
  let mc_fall = 0
  let j = 1
  let more = 1
  while more > 0
    let mr = -1
    let mf = -1
    meas tran mr when v(mc)=$&vh rise=$&j
    let ta = mr
    if ta < 0 or ta > dr[nedge-1]
      let more = 0
    else
      meas tran mf when v(mc)=$&vh fall=$&j
      let tb = mf
      if tb < 0
        echo "error: mc pulse $&j does not end"
        quit 1
      end
      let ca = -1
      let cb = -1
      let tfrom = ta - 2*tv
      let tfrom_b = tb - 2*tv
      meas tran ca when v(clk)=$&vh rise=last from=$&tfrom to=$&ta
      meas tran cb when v(clk)=$&vh rise=last from=$&tfrom_b to=$&tb
      if ca < 0 or cb < 0
        echo "error: no clock edge before mc edge $&j"
        quit 1
      end
      let mc_rise = mc_rise + ta - ca
      let mc_fall = mc_fall + tb - cb
      if ta - ca > mc_delay_max
        let mc_delay_max = ta - ca
      end
      if tb - cb > mc_delay_max
        let mc_delay_max = tb - cb
      end
      let npulse = npulse + 1
      let j = j + 1
    end
  end
  if npulse < 1
    echo "error: no mc pulse at $fghz GHz"
    quit 1
  end

  if $fghz = 2.44
    let mc_delay_ns      = 1e9*mc_rise/npulse
    let mc_fall_delay_ns = 1e9*mc_fall/npulse
    echo "mc_delay_ns = $&mc_delay_ns"
    echo "mc_fall_delay_ns = $&mc_fall_delay_ns"
    let ta = dr[1]
    let tb = dr[17]
    meas tran icount avg i(vcount) from=$&ta to=$&tb
    let power_mw = -1e3*icount*v(vdd_cnt)[0]
    echo "power_mw = $&power_mw"
    let tb = tenable - 0.2n
    meas tran ioff avg i(vcount) from=1n to=$&tb
    let disabled_ua = -1e6*ioff
    echo "disabled_ua = $&disabled_ua"
  end
end

*------------------------------------------------------------------------------
* Both clocks
*------------------------------------------------------------------------------
let mc_delay_max_ns = 1e9*mc_delay_max
let mc_margin_ns = 0.6 - mc_delay_max_ns
echo "mc_delay_max_ns = $&mc_delay_max_ns"
echo "mc_margin_ns = $&mc_margin_ns"
echo "win_vco_min = $&win_vco_min"
echo "win_vco_max = $&win_vco_max"
echo "swallow_slot_first = $&swallow_first"
echo "swallow_slot_last = $&swallow_last"
.endc

.end
