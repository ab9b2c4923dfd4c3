noise_osc_devices: tail current noise and tank loss noise
*------------------------------------------------------------------------------
* noise_osc_devices.sp   Tail and tank noise sources of the oscillator
*------------------------------------------------------------------------------
* noise.oscillator writes noise_osc_setup.spice with the kit, the cells, the
* band, vctrl and f0. The pair's own noise is found by noise_osc_pair.sp.
* .noise runs without KLU, because KLU breaks it.

.include noise_osc_setup.spice

*------------------------------------------------------------------------------
* tail current from the real bias block, drains held at the supply. The bias
* block alone is on vddt, so the supply gain found here is the bias path's
*------------------------------------------------------------------------------
vddt   vddt  0     dc {vdd} ac 0
vddc   vddc  0     {vdd}
xbias  vddt  0     vddt  ibv   ibd   ibb   ibc   vmid  bias
rcp    ibc   0     25k
rdv    ibd   0     1k
rbf    ibb   0     1k
vdrt   drt   0     {vdd}
xcoret vddc  0     drt   drt   ibv   vddc  vco_core
htail  tout  0     vdrt  1

*------------------------------------------------------------------------------
* tail current against an ideal 20 uA input, as in the transient benches
*------------------------------------------------------------------------------
vddr   vddr  0     {vdd}
iinr   vddr  ibr   20u
vdrr   drr   0     {vdd}
xcorer vddr  0     drr   drr   ibr   vddr  vco_core

*------------------------------------------------------------------------------
* passive tank across the primary: transformer, secondary and bench loads
*------------------------------------------------------------------------------
vddk   vddk  0     {vdd}
vctk   ctk   0     {v_ctl}
xxfmrk tp    tn    vddk  ks1   ks2   ksct  xfmr
xtunek ks1   ks2   ksct  ctk   kb0 kb1 kb2 kb3 kb4 vddk 0 vco_tune
vkb0   kb0   0     {vdd*bit0}
vkb1   kb1   0     {vdd*bit1}
vkb2   kb2   0     {vdd*bit2}
vkb3   kb3   0     {vdd*bit3}
vkb4   kb4   0     {vdd*bit4}
cktp   tp    0     130f
cktn   tn    0     130f
itank  tn    tp    dc 0 ac 1

.csparam f0 = {f0}
.csparam f3 = {3*f0}
.csparam tail_step = {tail_step}
.csparam dv_sup = {dv_sup}
.csparam vsup = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* tail current, and the mirror's input against its output
op
let itail = -i(vdrt)
echo "tail_current = $&itail"
let iref = -i(vdrr)
echo "ideal_tail = $&iref"
alter iinr dc = 20u*(1+tail_step)
op
let iref = -i(vdrr)
echo "ideal_tail_up = $&iref"
alter iinr dc = 20u*(1-tail_step)
op
let iref = -i(vdrr)
echo "ideal_tail_down = $&iref"
alter vddt dc = vsup + dv_sup
op
let itail = -i(vdrt)
echo "supply_tail_up = $&itail"
alter vddt dc = vsup - dv_sup
op
let itail = -i(vdrt)
echo "supply_tail_down = $&itail"
alter vddt dc = vsup
destroy all

noise v(tout) vddt dec 10 100 40g
setplot noise1
wrdata noise_osc_tail.txt onoise_spectrum inoise_spectrum
destroy all

noise v(tp,tn) itank lin 3 $&f0 $&f3
setplot noise1
wrdata noise_osc_tank.txt onoise_spectrum inoise_spectrum
destroy all

.endc
.end
