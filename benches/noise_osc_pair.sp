noise_osc_pair: drain noise of the pair transistor at the cycle's bias points
*------------------------------------------------------------------------------
* noise_osc_pair.sp   Pair transistor noise over the cycle
*------------------------------------------------------------------------------
* noise.oscillator writes noise_osc_setup.spice with the kit, the cells and
* one copy of the pair transistor (cell osc_pair, taken from the netlist's
* vco_core) for every bias point that the transient gives. Copy k has its
* drain on source vdp<k>, read by hp<k> into node pout<k>, so the noise at
* pout<k> is the drain current's noise in A/rtHz. The input of its .noise
* is the source's bias vsp<k>, so the gain is the conductance seen from the
* tail node. The copies run apart from the tail and tank circuits, because
* together they needed source stepping at every operating point at ff_cold.
* .noise runs without KLU, because KLU breaks it.

.include noise_osc_setup.spice

.csparam npoints = {npoints}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

let index = 0
while index < npoints
  let k = index
  noise v(pout$&k) vsp$&k dec 4 1k 10g
  setplot noise1
  wrdata noise_osc_pair.txt onoise_spectrum inoise_spectrum
  destroy all
  let index = index + 1
end
.endc
.end
