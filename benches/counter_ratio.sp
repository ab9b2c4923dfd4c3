counter_ratio: pulse-swallow counter over ratios 21 to 28
*------------------------------------------------------------------------------
* counter_ratio.sp   Counter ratio, swallow and window timing
*------------------------------------------------------------------------------
* Kit cells are supplied by signoff by name, so the deck includes none.

.option method=trap

*------------------------------
* supplies
*------------------------------
vdd      vdd      0  {vdd}
vcount   vcount   0  {vdd}
vss      vss      0  0

*------------------------------
* clock, 1.22 GHz with 50 ps edges
*------------------------------
vclk     clk_src  0  pulse(0 {vdd} 1n 50p 50p 359.84p 819.672p)
rclk     clk_src  clk  200

*------------------------------
* enable, released at 3 ns
*------------------------------
ven      en_src   0  pwl(0 0 3n 0 3.05n {vdd})
xben     en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

*------------------------------
* ratio bits through kit buffers
*------------------------------
* Each ratio is set 3 ns after the terminal count before its period. The
* second 28 is followed by 23 and then 26, and only 26 may take effect.
vn0      n0_src   0  pwl(0 {vdd} 22.8775n {vdd} 22.9275n 0 40.0906n 0 40.1406n {vdd} 58.1234n {vdd} 58.1734n 0 76.9758n 0 77.0258n {vdd} 96.6480n {vdd} 96.6980n 0 117.1398n 0 117.1898n {vdd} 138.4512n {vdd} 138.5012n 0 160.5824n 0 160.6324n {vdd} 164.5824n {vdd} 164.6324n 0 172.0578n 0 172.1078n {vdd})
vn1      n1_src   0  pwl(0 0 22.8775n 0 22.9275n {vdd} 58.1234n {vdd} 58.1734n 0 96.6480n 0 96.6980n {vdd} 138.4512n {vdd} 138.5012n 0 160.5824n 0 160.6324n {vdd} 172.0578n {vdd} 172.1078n 0)
vn2      n2_src   0  pwl(0 {vdd} 58.1234n {vdd} 58.1734n 0 138.4512n 0 138.5012n {vdd} 164.5824n {vdd} 164.6324n 0 172.0578n 0 172.1078n {vdd})
vn3      n3_src   0  pwl(0 0 58.1234n 0 58.1734n {vdd} 160.5824n {vdd} 160.6324n 0 164.5824n 0 164.6324n {vdd} 172.0578n {vdd} 172.1078n 0)
vn4      n4_src   0  pwl(0 {vdd})
xbn0     n0_src vss vss vdd vdd n0 sky130_fd_sc_hd__buf_2
xbn1     n1_src vss vss vdd vdd n1 sky130_fd_sc_hd__buf_2
xbn2     n2_src vss vss vdd vdd n2 sky130_fd_sc_hd__buf_2
xbn3     n3_src vss vss vdd vdd n3 sky130_fd_sc_hd__buf_2
xbn4     n4_src vss vss vdd vdd n4 sky130_fd_sc_hd__buf_2

*------------------------------
* counter and its loads
*------------------------------
xdut     vcount vss clk n0 n1 n2 n3 n4 mc divout win en counter

* PFD input and the modulator's clock buffer
cpfd     divout   0  10f
xbmod    divout vss vss vdd vdd modclk sky130_fd_sc_hd__buf_2
* DAC switches and prescaler modulus latch
cwin     win      0  20f
cmc      mc       0  15f

.control
tran 2p 195n 0 5p

*------------------------------
* timing references
*------------------------------
let tclk   = 1/1.22e9
let t0     = 1.025e-9
let vh     = v(vdd)[0]/2
let first  = 3
let nrise  = 19
let errors = 0
* ratio of the wake period, then the one loaded at each terminal count
let ratio  = vector(19)
compose ratio values 21 21 21 22 22 23 23 24 24 25 25 26 26 27 27 28 28 26 21

*------------------------------
* divout and win edges
*------------------------------
let rise_t  = vector(nrise)
let rise_e  = vector(nrise)
let width_d = vector(nrise)
let width_w = vector(nrise)
let delay_d = vector(nrise)
let k = 0
while k < nrise
  let kk = k + 1
  let tr = -1
  let tf = -1
  let wr = -1
  let wf = -1
  meas tran tr when v(divout)=$&vh rise=$&kk
  meas tran tf when v(divout)=$&vh fall=$&kk
  meas tran wr when v(win)=$&vh rise=$&kk
  meas tran wf when v(win)=$&vh fall=$&kk
  if tr < 0 or tf < 0 or wr < 0 or wf < 0
    echo "error: divout or win edge $&kk missing"
    quit 1
  end
  let rise_t[k]  = tr
  let rise_e[k]  = floor((tr - t0)/tclk)
  let delay_d[k] = tr - t0 - rise_e[k]*tclk
  let width_d[k] = (tf - tr)/tclk
  let width_w[k] = (wf - wr)/tclk
  if floor(width_d[k] + 0.5) <> 4 or floor(width_w[k] + 0.5) <> 4
    let errors = errors + 1
  end
  let k = k + 1
end

*------------------------------
* mc pulses, assigned to divider periods
*------------------------------
let swallow = vector(nrise)
let swallow = swallow*0
let mc_rise_delay = 0
let mc_fall_delay = 0
let npulse = 0
let j = 1
let more = 1
while more > 0
  let mr = -1
  let mf = -1
  meas tran mr when v(mc)=$&vh rise=$&j
  if mr < 0 or mr > rise_t[nrise-1]
    let more = 0
  else
    meas tran mf when v(mc)=$&vh fall=$&j
    if mf < 0
      echo "error: mc pulse $&j does not end"
      quit 1
    end
    let er = floor((mr - t0)/tclk)
    let ef = floor((mf - t0)/tclk)
    let mc_rise_delay = mc_rise_delay + mr - t0 - er*tclk
    let mc_fall_delay = mc_fall_delay + mf - t0 - ef*tclk
    let npulse = npulse + 1
    * period index: the terminal count that follows the pulse
    let k = 0
    let found = -1
    while k < nrise
      if found < 0 and rise_e[k] > er
        let found = k
      end
      let k = k + 1
    end
    if found < 0
      echo "error: mc pulse $&j after the last terminal count"
      quit 1
    end
    let swallow[found] = swallow[found] + ef - er
    if rise_e[found] - er <> 2 or rise_e[found] - ef <> 1
      echo "mc pulse $&j misplaced: edges $&er to $&ef before terminal count $&found"
      let errors = errors + 1
    end
    let j = j + 1
  end
end
if npulse < 1
  echo "error: no mc pulse"
  quit 1
end

*------------------------------
* period of each ratio
*------------------------------
let measured = vector(nrise)
let wake = rise_e[0] - first
echo "first_tc_periods = $&wake"
if wake <> floor(ratio[0]/2)
  let errors = errors + 1
end
let k = 1
while k < nrise
  let p = rise_e[k] - rise_e[k-1]
  let measured[k] = 2*p + swallow[k]
  if measured[k] <> ratio[k]
    let bad = ratio[k]
    let got = measured[k]
    echo "period $&k: ratio $&bad counted as $&got"
    let errors = errors + 1
  end
  let k = k + 1
end
* the wake period ends at the first terminal count, so its swallow is in slot 0
if swallow[0] <> ratio[0] - 2*floor(ratio[0]/2)
  let errors = errors + 1
end

let n = 21
while n <= 28
  let k = 1
  let shown = -1
  while k < 17
    if ratio[k] = n and (shown < 0 or measured[k] <> n)
      let shown = measured[k]
    end
    let k = k + 1
  end
  echo "count_$&n = $&shown"
  let n = n + 1
end
let changed = measured[17]
echo "count_change = $&changed"
echo "count_errors = $&errors"

*------------------------------
* delays, widths and power
*------------------------------
let mc_delay_ns      = 1e9*mc_rise_delay/npulse
let mc_fall_delay_ns = 1e9*mc_fall_delay/npulse
let divout_delay_ns  = 1e9*mean(delay_d)
let divout_width_min = vecmin(width_d)
let divout_width_max = vecmax(width_d)
let win_width_min    = vecmin(width_w)
let win_width_max    = vecmax(width_w)
echo "mc_delay_ns = $&mc_delay_ns"
echo "mc_fall_delay_ns = $&mc_fall_delay_ns"
echo "divout_delay_ns = $&divout_delay_ns"
echo "divout_width_min = $&divout_width_min"
echo "divout_width_max = $&divout_width_max"
echo "win_width_min = $&win_width_min"
echo "win_width_max = $&win_width_max"
let ta = rise_t[1] + 0.5*tclk
let tb = rise_t[1] + 3.5*tclk
meas tran divout_low min v(divout) from=$&ta to=$&tb
meas tran win_low min v(win) from=$&ta to=$&tb
let ta = rise_t[1] + 4.5*tclk
let tb = rise_t[2] - 2.5*tclk
meas tran mc_high max v(mc) from=$&ta to=$&tb
meas tran divout_high max v(divout) from=$&ta to=$&tb
let divout_dip_v   = v(vdd)[0] - divout_low
let win_dip_v      = v(vdd)[0] - win_low
let mc_spike_v     = mc_high
let divout_spike_v = divout_high
echo "divout_dip_v = $&divout_dip_v"
echo "win_dip_v = $&win_dip_v"
echo "mc_spike_v = $&mc_spike_v"
echo "divout_spike_v = $&divout_spike_v"
let ta = rise_t[1]
let tb = rise_t[17]
meas tran icount avg i(vcount) from=$&ta to=$&tb
let power_mw = -1e3*icount*v(vdd)[0]
echo "power_mw = $&power_mw"
meas tran istandby avg i(vcount) from=0.2n to=0.9n
let standby_na = -1e9*istandby
echo "standby_na = $&standby_na"
.endc

.end
