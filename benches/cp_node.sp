cp_node: pump node on the shortest and longest up pulse in lock
*------------------------------------------------------------------------------
* cp_node.sp   Pump node excursion against the pump's compliance
*------------------------------------------------------------------------------
* The up pulse in lock lasts 0.37 to 2.03 ns, the 1.2 ns lock point less and
* plus two VCO periods of modulator error. Each pulse starts with the pump
* node and vctrl held at the top or the bottom of the corner's lock window,
* vmid +-0.3 V with vmid from the bias block, and the hold opens just before
* the up switch turns on. The pulse is the net up time at the pump's
* switches (up on less the reset's down pulse), set by a first run from vmid
* that finds the detector's own offset against the input edges. The
* compliance is the pump's stated range, 0.4 V to vdd - 0.4 V. margin_mv is
* the distance of the node's highest and lowest point over the next 7 ns from
* the nearer end of that range, and excursion_mv its rise from the start.


*------------------------------------------------------------------------------
* Pulse and start
*------------------------------------------------------------------------------
.param tref   = 1n
.param thold  = 1n
.param lead   = 0.37n
.param vstart = {vdd / 2}
.param window = 0.3
.param margin_low = 0.4
.csparam window = {window}
.csparam margin_low = {margin_low}


*------------------------------------------------------------------------------
* Supplies, enables and stimuli
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vss     vss   0     0
ven     ens   0     {vdd}
ren     ens   en    1k
* the detector leaves reset after the operating point, so no edge is stale
vpfden  pfdens 0    pwl(0 0 0.2n 0 0.25n {vdd})
rpfden  pfdens pfden 1k

* reference from a 50 ohm source with 150 ps edges, divider through 1 kohm
vref    refs  0     pulse(0 {vdd} {tref - 75p} 150p 150p 4.85n 20n)
rref    refs  ref   50
vdiv    divs  0     pulse(0 {vdd} {tref + lead - 25p} 50p 50p 3.3n 20n)
rdiv    divs  div   1k

* DAC code 0, window closed
vcode   codes 0     0
rcode0  codes q0    200
rcode1  codes q1    200
rcode2  codes q2    200
rcode3  codes q3    200
rcode4  codes q4    200
rcode5  codes q5    200
rcode6  codes q6    200
rcode7  codes q7    200
rcode8  codes q8    200
vwin    wins  0     0
rwin    wins  win   200

* band 15
vb0     b0    0     {vdd}
vb1     b1    0     {vdd}
vb2     b2    0     {vdd}
vb3     b3    0     {vdd}
vb4     b4    0     0
vpark   parks 0     0
rpark   parks park  1k


*------------------------------------------------------------------------------
* Bias, detector, pump and DAC
*------------------------------------------------------------------------------
xbias   vdd vss vdd ib_vco ib_div ib_buf ib_cp vmid         bias
xddiv   ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbuf   ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd    vdd vss ref div up upb dn dnb pfden                   pfd
xcp     vdd vss up upb dn dnb out ib_cp en                    cp
* The DAC's window opens at the divider edge, after the up pulse's peak,
* so it stays closed here and adds only its load on the node.
xqdac   vdd vss q0 q1 q2 q3 q4 q5 q6 q7 q8 win out ib_cp en   qdac
vam     out   node  0


*------------------------------------------------------------------------------
* Filter and tuning network, oscillator off
*------------------------------------------------------------------------------
xlpf    vdd vss node vctrl park vmid                          lpf
xcore   vdd vss lo_p lo_n ib_vco vss                          vco_core
xxfmr   lo_p lo_n vdd s1 s2 sct                               xfmr
xtune   s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd vss                vco_tune
clo_p   lo_p  vss   100f
clo_n   lo_n  vss   100f


*------------------------------------------------------------------------------
* Preset
*------------------------------------------------------------------------------
* C1 settles to the held pump node in the operating point, since no DC
* current flows in R1.
vpreset preset 0    {vstart}
vhold   hold  0     pwl(0 0 {thold} 0 {thold + 10p} -1)
shold0  node  preset hold 0 hold_switch
shold1  vctrl preset hold 0 hold_switch
* The switches close at a hold level of 0 V and open below it, so they stay
* closed while source stepping scales every source down. A switch that opened
* there let vctrl float, and the varactors' charge overflowed cosh.
.model hold_switch sw (vt=-0.5 vh=0.1 ron=10 roff=1e13)
* Without the nodeset the top varactor slice's charge overflows cosh in the
* first iterations of the operating point.
.nodeset v(vctrl)={vstart} v(node)={vstart} v(xlpf.c1)={vstart}


.control
set num_threads=1

*------------------------------------------------------------------------------
* Window at the corner
*------------------------------------------------------------------------------
op
let vsup = v(vdd)
let vmidop = v(vmid)
if vmidop lt 0.3 * vsup or vmidop gt 0.7 * vsup
  echo "error: vmid far from mid-rail"
  quit 1
end
let half = vsup / 2
let wtop = vmidop + window
let wbottom = vmidop - window
let ctop = vsup - margin_low
let cbottom = margin_low
set half = "$&half"
set wtop = "$&wtop"
set wbottom = "$&wbottom"
set ctop = "$&ctop"
set cbottom = "$&cbottom"
echo "vmid_v = $&vmidop"
echo "window_top_v = $&wtop"
echo "window_bottom_v = $&wbottom"
echo "compliance_top_v = $&ctop"
destroy all

*------------------------------------------------------------------------------
* Detector offset
*------------------------------------------------------------------------------
alterparam lead = 2.03e-9
reset
save v(upb) v(dn)
tran 0.5p 5n 0 5p
let tup0 = -1
let tup1 = -1
let tdn0 = -1
let tdn1 = -1
meas tran tup0 when v(upb) = $half fall=1 from=0.5n > /dev/null
meas tran tup1 when v(upb) = $half rise=1 from=0.5n > /dev/null
meas tran tdn0 when v(dn) = $half rise=1 from=0.5n > /dev/null
meas tran tdn1 when v(dn) = $half fall=1 from=0.5n > /dev/null
if tup0 lt 0 or tup1 lt tup0 or tdn0 lt 0 or tdn1 lt tdn0
  echo "error: no up or down pulse"
  quit 1
end
let skew = (tup1 - tup0) - (tdn1 - tdn0) - 2.03e-9
let topen = tup0 - 20e-12
set skew = "$&skew"
set topen = "$&topen"
let skewps = skew * 1e12
echo "detector_skew_ps = $&skewps"
destroy all

*------------------------------------------------------------------------------
* Pulses
*------------------------------------------------------------------------------
* Plots are destroyed after each pulse, so the running figures are kept in
* variables.
set worst = 1000
set failed = 0
set sep = "_"
foreach leadps 370 2030
  foreach side 1 0
    if $side eq 1
      set vset = $wtop
      set start = top
    else
      set vset = $wbottom
      set start = bottom
    end
    if $leadps lt 1000
      set pulse = shortest
    else
      set pulse = longest
    end
    let leadk = $leadps * 1e-12 - ($skew)
    alterparam vstart = $vset
    alterparam lead = $&leadk
    alterparam thold = $topen
    reset
    save v(node) v(upb) v(dn) i(vam)
    tran 0.5p 8n 0 5p

    * net up time at the pump's switches
    let tup0 = -1
    let tup1 = -1
    let tdn0 = -1
    let tdn1 = -1
    meas tran tup0 when v(upb) = $half fall=1 from=0.5n > /dev/null
    meas tran tup1 when v(upb) = $half rise=1 from=0.5n > /dev/null
    meas tran tdn0 when v(dn) = $half rise=1 from=0.5n > /dev/null
    meas tran tdn1 when v(dn) = $half fall=1 from=0.5n > /dev/null
    if tup0 lt 0 or tup1 lt tup0 or tdn0 lt 0 or tdn1 lt tdn0
      echo "error: no up or down pulse"
      quit 1
    end

    * node at the pulse, its extremes and the charge
    let vbegin = -1
    let vpeak = -1
    let vlow = -1
    let qpulse = 1
    let qfrom = tup0 - 50e-12
    let qto = tdn1 + 50e-12
    meas tran vbegin find v(node) at=$&tup0 > /dev/null
    meas tran vpeak max v(node) from=$&tup0 to=8n > /dev/null
    meas tran vlow min v(node) from=1n to=8n > /dev/null
    meas tran qpulse integ i(vam) from=$&qfrom to=$&qto > /dev/null
    if vbegin lt 0 or vpeak lt 0 or vlow lt 0 or qpulse eq 1
      set failed = 1
    end

    let net = (tup1 - tup0) - (tdn1 - tdn0)
    if abs(net - $leadps * 1e-12) gt 20e-12
      echo "error: net up time far from the pulse asked for"
      set failed = 1
    end
    let above = $ctop - vpeak
    let below = vlow - $cbottom
    let margin = above
    if below lt above
      let margin = below
    end
    if margin lt ($worst)
      set worst = "$&margin"
    end

    let netns = net * 1e9
    let exmv = (vpeak - vbegin) * 1e3
    let mgmv = margin * 1e3
    let qpc = qpulse * 1e12
    echo "start_v_$pulse$sep$start = $&vbegin"
    echo "peak_v_$pulse$sep$start = $&vpeak"
    echo "pulse_ns_$pulse$sep$start = $&netns"
    echo "charge_pc_$pulse$sep$start = $&qpc"
    echo "excursion_mv_$pulse$sep$start = $&exmv"
    echo "margin_mv_$pulse$sep$start = $&mgmv"
    destroy all
  end
end

if $failed eq 1
  echo "error: a measure failed"
  quit 1
end
let worstmv = ($worst) * 1e3
echo "margin_mv = $&worstmv"
.endc
.end
