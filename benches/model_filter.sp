model_filter: admittances of the loop filter for the fit of its values
*------------------------------------------------------------------------------
* model_filter.sp   Loop filter two-port
*------------------------------------------------------------------------------
* The pump node and vctrl are driven in turn with the other one held, both
* at vmid and with the park switches open.

.include model_setup.spice

vdd     vdd   0     {vdd}
vmid    vmid  0     {vg3}
vpark   park  0     0
xlpf    vdd   0     in    vctrl park  vmid  lpf
vin     in    0     dc {vg3} ac 1
vvc     vctrl 0     dc {vg3} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
ac dec 20 10k 100meg
let yr = real(-i(vin))
let yi = imag(-i(vin))
let tr = real(i(vvc))
let ti = imag(i(vvc))
wrdata filter.txt yr yi tr ti
destroy all
alter vin acmag = 0
alter vvc acmag = 1
ac dec 20 10k 100meg
let yr = real(-i(vvc))
let yi = imag(-i(vvc))
let tr = real(i(vin))
let ti = imag(i(vin))
wrdata filter.txt yr yi tr ti
destroy all
.endc
.end
