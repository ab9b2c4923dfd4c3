noise_pump: pump and DAC output current noise in each state of the cycle
*------------------------------------------------------------------------------
* noise_pump.sp   Pump and DAC current noise by state
*------------------------------------------------------------------------------
* The pump node is held at the lock vctrl through 1 ohm, so the voltage
* across it is the short-circuit noise current. The reference current comes
* through a noiseless feed, because the bias block's noise is its own term.
* The logic's 1 kohm drive resistors are noiseless for the same reason.

.include noise_setup.spice

*------------------------------------------------------------------------------
* supplies and reference current
*------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
vfeed   feed  0     {vdd}
rfeed   feed  ib_cp {rfeed} noisy=0

*------------------------------------------------------------------------------
* controls through the logic's buffer impedance
*------------------------------------------------------------------------------
ven     ens   0     {vdd}
vup     ups   0     0
vupb    upbs  0     {vdd}
vdn     dns   0     0
vdnb    dnbs  0     {vdd}
vwin    wins  0     0
ren     ens   en    1k noisy=0
rup     ups   up    1k noisy=0
rupb    upbs  upb   1k noisy=0
rdn     dns   dn    1k noisy=0
rdnb    dnbs  dnb   1k noisy=0
rwin    wins  win   1k noisy=0

*------------------------------------------------------------------------------
* pump and DAC at code 0 on the held node
*------------------------------------------------------------------------------
xcp     vdd   0     up    upb   dn    dnb   out   ib_cp en  cp
xqdac   vdd   0     0 0 0 0 0 0 0 0 0 win out ib_cp en  qdac
vhold   hold  0     {vlock} ac 1
rsense  hold  out   1 noisy=0

* The latches hold code 0 while the window is open; the DC solution needs
* their state, and bit 8 is stored inverted.
.nodeset v(xqdac.lm0)=0 v(xqdac.lm1)=0 v(xqdac.lm2)=0 v(xqdac.lm3)=0 v(xqdac.lm4)=0
.nodeset v(xqdac.lm5)=0 v(xqdac.lm6)=0 v(xqdac.lm7)=0 v(xqdac.lm8)={vdd}

.csparam vsup = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* idle, up, down, then the DAC's window open
noise v(out,hold) vhold dec 10 10k 20g
setplot noise1
wrdata noise_pump.txt onoise_spectrum
destroy all
alter vup dc = vsup
alter vupb dc = 0
noise v(out,hold) vhold dec 10 10k 20g
setplot noise1
wrdata noise_pump.txt onoise_spectrum
destroy all
alter vup dc = 0
alter vupb dc = vsup
alter vdn dc = vsup
alter vdnb dc = 0
noise v(out,hold) vhold dec 10 10k 20g
setplot noise1
wrdata noise_pump.txt onoise_spectrum
destroy all
alter vdn dc = 0
alter vdnb dc = vsup
alter vwin dc = vsup
noise v(out,hold) vhold dec 10 10k 20g
setplot noise1
wrdata noise_pump.txt onoise_spectrum
destroy all
.endc
.end
