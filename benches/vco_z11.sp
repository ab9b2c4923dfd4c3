vco_z11: differential impedance of the tank at the pair's drains
*------------------------------------------------------------------------------
* vco_z11.sp   Wanted and leakage-mode peaks of the tank
*------------------------------------------------------------------------------
* The tail is off, so the pair loads the tank with its off-state
* capacitance and no negative conductance hides the passive peaks.

.csparam vsup = {vdd}

* supplies and bias
vdd    vdd   0     {vdd}
ven    en    0     0
iib    vdd   ib    20u

* oscillator, primary centre tap on vdd
xcore  vdd   0     p1    p2    ib    en    vco_core
xxfmr  p1    p2    vdd   s1    s2    sct   xfmr
xtune  s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

* control at the centre of the window
vctl   vctrl 0     0.9

* band bits
vb0    b0    0     0
vb1    b1    0     0
vb2    b2    0     0
vb3    b3    0     0
vb4    b4    0     0

* LO input and divider input loads
clo1   p1    0     100f
clo2   p2    0     100f
cdv1   p1    0     30f
cdv2   p2    0     30f

* differential test current
iz     p2    p1    dc 0 ac 1

.control
set num_threads=1
let rmax = 0
let bad = 0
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
  ac dec 400 1g 20g
  let zm = mag(v(p1) - v(p2))
  let zmain = 0
  let fmain = 0
  let zup = 0
  let fup = 0
  meas ac zmain max zm from=1.5g to=4g
  meas ac fmain max_at zm from=1.5g to=4g
  let fstart = 1.8*fmain
  meas ac zup max zm from=$&fstart to=20g
  meas ac fup max_at zm from=$&fstart to=20g
  if zmain > 0 and zup > 0 and fup > fstart
    let ratio = zup/zmain
    let fmg = fmain/1e9
    let fug = fup/1e9
    echo "z_main_b$band = $&zmain"
    echo "f_main_b$band = $&fmg"
    echo "z_up_b$band = $&zup"
    echo "f_up_b$band = $&fug"
    echo "z_ratio_b$band = $&ratio"
    if ratio > rmax
      let rmax = ratio
    end
  else
    let bad = bad + 1
    echo "vco_z11 error: peaks not found on band $band"
  end
  destroy all
end
if bad = 0
  echo "z_ratio_max = $&rmax"
end
.endc
.end
