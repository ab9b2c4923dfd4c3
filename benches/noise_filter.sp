noise_filter: resistor noise of the loop filter at vctrl
*------------------------------------------------------------------------------
* noise_filter.sp   Loop filter noise voltage at vctrl
*------------------------------------------------------------------------------
* The pump is a current source, so the filter's input is left open apart
* from a noiseless 1 Gohm that sets its DC level. The varactor's measured
* load sits on vctrl. Park is low, as in lock.

.include noise_setup.spice

vdd     vdd   0     {vdd}
vmids   mids  0     {vmid}
rmid    mids  vmid  22k noisy=0
vpark   parks 0     0
rpark   parks park  1k noisy=0
vin     ins   0     {vlock} ac 1
rin     ins   in    1g noisy=0
xlpf    vdd   0     in    vctrl park  vmid  lpf
cvar    vctrl 0     {cvar}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(vctrl) vin dec 10 10k 60meg
setplot noise1
wrdata noise_filter.txt onoise_spectrum
.endc
.end
