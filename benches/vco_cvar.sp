vco_cvar: capacitance that the varactor puts on vctrl
*------------------------------------------------------------------------------
* vco_cvar.sp   Varactor load on the loop filter node
*------------------------------------------------------------------------------
* The pair is disabled so the operating point holds still. The secondary
* swings at a tenth of a volt, so the small-signal value is the one the
* filter sees.

.csparam vsup = {vdd}

* supplies and bias
vdd    vdd   0     {vdd}
ven    en    0     0
iib    vdd   ib    20u

* oscillator, primary centre tap on vdd
xcore  vdd   0     p1    p2    ib    en    vco_core
xxfmr  p1    p2    vdd   s1    s2    sct   xfmr
xtune  s1    s2    sct   vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune

* control voltage with its ac test signal
vctl   vctrl 0     dc 0.9 ac 1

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

.control
set num_threads=1
let vset = vector(3)
let vset[0] = 0.4
let vset[1] = 0.9
let vset[2] = vsup - 0.4
let cmin = 1e3
set sep = "_v"
let cmax = 0
foreach band 0 15 31
  let bits = $band
  let lv0 = vsup*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let lv1 = vsup*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let lv2 = vsup*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let lv3 = vsup*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let lv4 = vsup*(bits - 2*floor(bits/2))
  alter vb0 dc = lv0
  alter vb1 dc = lv1
  alter vb2 dc = lv2
  alter vb3 dc = lv3
  alter vb4 dc = lv4
  let j = 0
  while j < 3
    let vc = vset[j]
    alter vctl dc = vc
    ac lin 1 1meg 1meg
    let cv = -imag(i(vctl))/(2*pi*1e6)*1e12
    let mv = 1000*vc
    echo "cvar_b$band$sep$&mv = $&cv"
    if cv < cmin
      let cmin = cv
    end
    if cv > cmax
      let cmax = cv
    end
    destroy all
    let j = j + 1
  end
end
echo "cvar_min_pf = $&cmin"
echo "cvar_max_pf = $&cmax"
.endc
.end
