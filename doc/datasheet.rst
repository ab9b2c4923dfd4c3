.. ----------------------------------------------------------------------------
.. datasheet.rst   aubade-tank PLL datasheet
.. ----------------------------------------------------------------------------

==========================================================
aubade-tank: 2.4 GHz ISM fractional-N PLL on SKY130
==========================================================

1. Description
==============

aubade-tank is the local oscillator of a duty-cycled 2.45 GHz transceiver. It
synthesises 2.402 to 2.480 GHz in 2 MHz channels from a 100 MHz reference with a
ratio of 24.02 to 24.80, at 1.8 V ±5 % from -40 to 85 °C. A tri-state PFD with a
reset delay drives a current-steering charge pump of 1.0 mA into a passive
third-order filter. The divider is a CML divide-by-2/3 prescaler followed by a
TSPC pulse-swallow counter, and a third-order MASH 1-1-1 modulator moves the
ratio by -3 to +4. A DAC injects the negative of the modulator's accumulated
error into the pump node for two VCO periods after each divider edge.

The oscillator is a capacitively coupled NMOS cross-coupled pair on a 9:2
transformer. Its distributed-bias varactor and 5-bit MIM bank sit on the
secondary, which swings at 2/9 of the primary, so tail and supply changes barely
move the varactor's mean capacitance (transformer-VCO reference, section 2; the
distributed bias follows the linear-tuning reference, section II).

The control logic pll_ctrl holds the registers, the start-up sequencer, the band
search, the modulator, the lock detector and the standby controller. A
real-number model of the analog blocks, fitted at each corner from transistor
benches, closes the loop around the real logic under Verilator.

Every figure in this edition names the run that made it and says whether it
comes from the model, the schematic or an extracted layout. The prescaler is
drawn and every bench that holds it simulates its extraction. The other blocks
are schematic netlists, and the model is fitted to both. Unless a table says
otherwise, the figures come from the clean-clone run of ``.ci/run`` on commit
8f0b623, in which every bench is ``signoff sim signoff/pll.toml BENCH --corner
CORNER`` or the same on signoff/div23.toml.

2. Block diagram
================

The blocks and their signals are shown below. Every analog block is one SPICE
subcircuit in ``analog/``, joined by ``analog/pll_top.spice``, and the logic is
``rtl/pll_ctrl.sv``.

.. code-block:: text

    ref --> pfd --up/dn--> cp --> lpf --vctrl--> vco_core + xfmr 9:2 + vco_tune --> lo_p, lo_n
             ^                    ^                                  ^ band[4:0]        |
             | divout             | qdac (cancelling charge)          |                  v
             +---- counter (TSPC P/S) <-- cml2cmos <-- div23 (CML /2/3) <---------------+
                     ^ ndiv[4:0]    mc ------------------------------>+
             pll_ctrl (SystemVerilog): registers, sequencer, band search, MASH 1-1-1,
                       lock detector, standby --band, ndiv, qerr, enables, park--> blocks
             bias: beta multiplier, V/R pump reference and vmid for every block

The analog blocks, their ports and their device counts are listed in the
following table. Each is built only of SKY130 devices, except the transformer,
which is a coupled pi model.

.. list-table::
   :header-rows: 1
   :widths: 12 40 36 12

   * - Block
     - Ports
     - Function
     - MOS
   * - bias
     - vdd vss en ib_vco ib_div ib_buf ib_cp vmid
     - Beta multiplier with start-up, three 20 uA outputs, 40 uA V/R output, vmid
     - 24
   * - vco_core
     - vdd vss p1 p2 ib en
     - C-coupled NMOS pair, 3.7 mA tail at 2x Lmin with a 9.3 pF tail capacitor, 1 pF MIM
       across the primary
     - 9
   * - xfmr
     - p1 p2 pct s1 s2 sct
     - Coupled pi model, Lp 2 nH, Ls = Lp(2/9)², k 0.8, Q 10 at 27 °C
     - 0
   * - vco_tune
     - s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd vss
     - Eight-slice distributed-bias cap_var_lvt, gates on 1.5 kohm from a 1.1 mA
       ladder, and a 5-bit MIM bank on the secondary
     - 5
   * - div23
     - vdd vss inp inn mc outp outn ib en
     - CML divide-by-2/3 behind its own input buffer, which takes the primary
       through a capacitive divider, mc latched inside (drawn)
     - 46
   * - cml2cmos
     - vdd vss inp inn out ib en
     - CML to rail-to-rail CMOS
     - 12
   * - counter
     - vdd vss clk n0 n1 n2 n3 n4 mc divout win en
     - TSPC pulse-swallow counter, ratio loaded at terminal count, window of one
       prescaler period, swallowed cycle in the last prescaler period
     - 162
   * - pfd
     - vdd vss ref div up upb dn dnb en
     - Tri-state PFD with dynamic flip-flops and a sized reset delay
     - 42
   * - cp
     - vdd vss up upb dn dnb out ib en
     - Current-steering pump of 1.0 mA with a held dump node and a 12 % sink offset
     - 27
   * - qdac
     - vdd vss q0 ... q8 win out ib en
     - Offset-binary cancellation DAC, LSB Icp/128 for 2 VCO periods, unit current
       from the pump's bias, code latched while win is high
     - 136
   * - lpf
     - vdd vss in vctrl park vmid
     - Passive third order: R1 4.4 kohm, C1 375 pF, pump node 10 pF, R3 200 ohm,
       C3 0.2 pF, park switches and a park divider
     - 10

The modulator steps on the falling edge of divout. The ratio it presents is
loaded at the next terminal count, and the code qerr it presents is round(64 e)
for the error e of that next divider edge, in VCO periods. The DAC latches the
code as the window opens at that edge, so each window sinks e·Icp·T_vco.
The accumulators and the error run in bytes with registered carries, so the
modulator's sequence starts 8 steps after its enable, behind 8 steps of ratio 24
and code 0. The internal error saturates at about ±8 VCO periods, and qerr at
±255.

3. Ports and register map
=========================

3.1 Analog ports
----------------

The ports of pll_top are listed in the following table. The logic's outputs
reach them through its own output buffers, which the transistor loop places as
sky130_fd_sc_hd__buf_2 cells.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Analog supply, 1.8 V ±5 %, and ground
   * - ref
     - in
     - 100 MHz reference, CMOS levels
   * - bias_en, vco_en, div_en, cp_en, park
     - in
     - Bias, oscillator and prescaler, counter, pump and DAC enables, and the
       filter parked at vmid
   * - b0 to b4
     - in
     - Bank code, lowest bit first; band 0 is the highest frequency
   * - n0 to n4
     - in
     - Ratio loaded at the counter's terminal count
   * - q0 to q8
     - in
     - DAC code in offset binary (code + 256)
   * - divout
     - out
     - Divider output to the PFD and to the logic as clk_div
   * - lo_p, lo_n
     - out
     - LO output, the primary of the tank
   * - vctrl
     - out
     - Control voltage, for observation only

3.2 Control logic ports
-----------------------

pll_ctrl (``rtl/``) runs on the 100 MHz reference and on divout. Its ports are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - Reference clock, 100 MHz
   * - rst_n
     - in
     - Reset, active low, released in each clock domain by its own synchroniser
   * - clk_div
     - in
     - Divider output; the modulator steps on its falling edge
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - Register bus, written on the rising clk_ref edge
   * - reg_rdata[7:0]
     - out
     - Read data, registered on clk_ref: the byte of the address held across a
       rising clk_ref edge appears after that edge, so a read takes one cycle
   * - band[4:0]
     - out
     - Bank code
   * - ndiv[4:0], qerr[8:0]
     - out
     - Ratio for the counter and accumulated error for the DAC
   * - vco_en, div_en, cp_en, park
     - out
     - Oscillator, divider and pump enables, filter parked at vmid
   * - lock
     - out
     - Lock detected

3.3 Registers
-------------

The registers are listed in the following table. nint and frac are written into
shadow registers and applied together by a write to commit, which enters the
divider's clock domain through a request and acknowledge handshake.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 70

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - ctrl
     - rw
     - [0] run, [1] standby request, [2] band override enable
   * - 1
     - nint
     - rw
     - [4:0] integer ratio, reset value 24
   * - 2 to 4
     - frac0 to frac2
     - rw
     - frac[23:0], low byte first
   * - 5
     - commit
     - w
     - Any write with nint 24 applies nint and frac, restarts the modulator and sets the
       search-needed flag. A write with any other nint is refused and sets refused
   * - 6
     - band_ovr
     - rw
     - [4:0] band used while the override is enabled. Clearing the override sets
       the search-needed flag, so the band is searched again (at once in lock, at
       wake in standby), and the override's band stays in use until that search
       starts
   * - 7
     - search
     - rw
     - [3:0] decision window in units of 50 cycles, [7:4] final window in units of
       200 cycles; reset value 0x64 (200 and 1200 cycles)
   * - 8
     - status
     - r
     - [0] lock, [1] lost, [2] search_fail, [3] busy, [4] searching, [5] standby,
       [6] search needed, [7] refused
   * - 9
     - band
     - r
     - [4:0] band in use

Channel k is nint 24 and frac = round((k+1)/50 · 2^24). A write of a channel
takes the five bytes nint, frac0, frac1, frac2 and commit. The status bit busy
is high until the divider's clock domain has taken the values.

The modulator's output spans -3 to +4 and the counter takes ratios of 21 to 28,
so only nint 24 can be sent unclamped for every frac. A commit with any other
nint is refused: the last applied channel stays in force, no search starts, the
search-needed flag is left as it was, and the status bit refused is set. refused
is cleared by the next commit with nint 24, and by reset. The shadow register
nint still reads back the refused value. A clamped ratio would leave its lost
part in the DAC's accumulated error, which then saturates and is never cleared
(finding V1). Every applied commit also restarts the modulator's accumulators,
pipeline and error from their reset values on the first falling clk_div edge
after the divider's domain takes the new channel, and the modulator takes the
channel on the next one, so no earlier state can carry over.

4. Operating conditions
=======================

The corners of the specification are listed in the following table. Every row
holds at the three corners unless its table names one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - typical
   * - ss_hot
     - ss
     - 1.71 V
     - 85 °C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 °C
     - low

The crossings that the ranges allow (ss at -40 °C, ff at 85 °C and 1.71 V, and
the passives against the devices) were run once outside CI with each block's
shortest bench (``make crossings``). doc/crossings.rst gives their results.

5. Results
==========

The rows of the specification and the project's own rows are listed in the
following table with the figure at each corner and the run that gave it. Every
figure comes from the clean-clone run on commit eebb814, on the schematic
netlists with the extracted prescaler, or on the model fitted to them, unless
the row names another run. Sections 7, 9, 10 and 12 to 14 still give figures of
earlier runs where they name those runs.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 14 26

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - bank_low
     - ≤ 2.38 GHz
     - 2.239 GHz
     - 2.135 GHz
     - 2.353 GHz
     - vco_bank, schematic
   * - bank_high
     - ≥ 2.50 GHz
     - 2.631 GHz
     - 2.510 GHz
     - 2.774 GHz
     - vco_bank, schematic
   * - bank_overlap
     - ≥ 30 %
     - 193 %
     - 105 %
     - 285 %
     - vco_bank, schematic
   * - am_fm
     - ≤ 0.25
     - 0.181
     - 0.146
     - 0.104
     - amfm, both tanks loaded as in the loop, extracted prescaler (section 13.3)
   * - jitter
     - ≤ 2.5 ps
     - 1.939 to 1.967 ps
     - 1.984 to 2.024 ps
     - 1.361 to 1.375 ps
     - model bench noise budget, estimate (section 6)
   * - jitter_stretch (missed at ss_hot)
     - ≤ 2.0 ps (stretch)
     - 1.967 ps
     - 2.024 ps
     - 1.375 ps
     - as jitter
   * - spur
     - ≤ -40 dBc
     - -53.0 dBc
     - -56.0 dBc
     - -52.3 dBc
     - model bench, three mismatch samples (section 7.2)
   * - bandwidth
     - 0.6 to 1.4 MHz
     - 0.798 to 1.033 MHz
     - 0.619 to 0.852 MHz
     - 0.932 to 1.213 MHz
     - model bench, model
   * - phase_margin
     - ≥ 50°
     - 52.3 to 59.9°
     - 53.6 to 63.8°
     - 51.4 to 58.4°
     - model bench, model
   * - relock, 40 channels (missed at ff_cold)
     - ≤ 5 us
     - 4.75 us
     - 2.38 us
     - 5.25 us on channel 23; 19.6 to 24.2 us on channels 6, 17 and 31
     - model, 40-channel sweep, local runs of commit 16f9db1 on the model bench's parameter files of the clean-clone run on commit 775934e (signoff/pending, relock-channels)
   * - relock, channels 0, 19 and 39 (not met: the model leaves out the DAC's charge at code 0)
     - ≤ 5 us
     - 2.11 us
     - 1.36 us
     - 2.14 us
     - model bench, model without the DAC's charge at code 0 (section 11.2); with that charge the model read 19.79 us on channel 39 at tt (local run on the 5 pF pump node, failure note 5.26; signoff/pending, model-dac-zero-charge)
   * - cold_lock, 40 channels (stretch, missed)
     - ≤ 50 us (stretch)
     - 48.3 us
     - 50.4 us on channel 17
     - 68.4 and 69.5 us on channels 6 and 17
     - model, the same 40-channel sweep (failure note 6.18)
   * - cold_lock, channels 0, 19 and 39 (stretch, not met: the model leaves out the DAC's charge at code 0)
     - ≤ 50 us (stretch)
     - 47.5 us
     - 47.8 us
     - 46.9 us
     - model bench, model without the DAC's charge at code 0; with that charge the model read 64.1 us on channel 0 at tt (the same local run, failure note 5.26)
   * - lock_tt
     - ≤ 10 ppm, tt
     - 2.56 ppm
     -
     -
     - loop bench, settling run
   * - lock
     - ≤ 10 ppm
     - 2.56 ppm
     - 4.73 ppm
     - 1.53 ppm
     - loop bench, settling run
   * - agreement
     - ≤ 20 %
     - 12.8 %
     - 9.0 %
     - 14.4 %
     - loop bench, settling run and model
   * - power
     - ≤ 32 mW, tt
     - 27.9 mW
     - (23.7 mW)
     - (34.5 mW)
     - loop bench, transistor run
   * - logic_bench
     - 0 failures
     - 0 of 21 cases
     -
     -
     - logic bench, model at tt
   * - logic_reset
     - 0 unknowns
     - 0
     -
     -
     - logic bench, Icarus
   * - logic_setup (missed with clk_div's real waveform)
     - ≥ 0 ns
     - -2.14 ns at the slow corner with divout high for 0.72 ns; 0.000 ns with the 50 % clk_div of flow/constraint.sdc
     -
     -
     - OpenSTA with the real waveform on the routed netlist of the clean-clone run on commit 9f7fbb9 (design review X1); logic flow with the SDC's (section 10)
   * - logic_hold
     - ≥ 0 ns
     - +0.099 ns
     -
     -
     - logic flow, routed, slow and fast corners
   * - logic_route
     - 0 violations
     - 0
     -
     -
     - logic flow, routed
   * - logic_power
     - ≤ 4 mW
     - 3.72 mW
     -
     -
     - logic flow, routed, typical corner, in lock
   * - total_power_mw (goal)
     - ≤ 32 mW
     - 31.6 mW
     -
     -
     - power plus logic_power
   * - div23_fmax
     - ≥ 3.0 GHz
     - ≥ 4.5 GHz
     - ≥ 4.5 GHz
     - ≥ 4.5 GHz
     - div23_speed (signoff/div23.toml), extracted
   * - mc_margin (project row)
     - ≥ 0 ps
     - +72.0 ps
     - +5.4 ps
     - +121.4 ps
     - div23_window, extracted
   * - pump_node_margin (project row)
     - ≥ 50 mV
     - 81.6 mV
     - 61.9 mV
     - 91.2 mV
     - cp_node, schematic (section 13.4)

The model rows in this table are on the 10 pF pump node and the 375 pF C1 of
section 13.4. Each model figure is the worst of its points: the ends and centre
of every band's lock window for the bandwidth and phase margin, and channels 0,
19 and 39 for relock and cold lock where the row does not name 40 channels
(section 12.1 gives channels 0, 19 and 39).
The power row holds at tt only, and the other corners are printed in
parentheses. div23_fmax reads at least 4.5 GHz because that is the top of the
bench's sweep. The drawn prescaler is DRC clean and matches its schematic in LVS
(signoff/div23.toml). The logic rows come from one run each of the logic and
flow benches, which simulate no process corner. total_power_mw adds logic_power
to the power row (31.626 mW).

6. Jitter and phase noise
=========================

The random jitter is an estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in a
transient. The model bench builds it at the end of its full run at each corner
(noise/budget.py). Every source is turned into output phase noise through the
loop transfers of its channel, from the fitted filter, the varactor's load, Icp
and Kvco at the channel's band and lock voltage, and N = 24 + (k+1)/50. The sum
is integrated from 10 kHz to 40 MHz on each of the 40 channels, and every
channel's figure is judged.

The sources are taken as follows.

- Oscillator. One transient on the band and control voltage of channel 19
  applies 26 charge kicks of 3 fC across the tank (20 over the cycle, and three
  of twice and three of minus the charge as a linearity check), and each phase
  shift is read from the zero crossings against an unkicked twin in the same
  deck, which gives the impulse sensitivity function. .noise gives each pair
  transistor's drain noise at 24 bias points of the cycle, the tank's loss noise
  and the tail current's noise from the real bias block. Thermal noise is
  weighted by the ISF at each harmonic and flicker by the DC part of the pair's
  effective ISF. The oscillator terms pass through 1/(1+G) and scale with the
  carrier squared.
- AM-to-FM. The same bench measures the frequency's sensitivity to the tail
  current (±5 %) and to the supply (±20 mV) on the transformer tank and on the
  plain tank. Times the tail current's .noise and a stated supply noise of
  20 nV/√Hz with a 10 kHz 1/f corner, it gives the tail and supply flicker that
  reaches the phase through the varactor. The tail's low-frequency noise is
  counted only through this path.
- Pump and DAC. .noise at four bias points with the pump node at the lock
  voltage (idle, up, down, and the DAC's window at code 0), each weighted by the
  share of the reference cycle that the state lasts in lock, with the noise
  folded from the reference's harmonics, referred to phase by 2πN/Icp.
- Bias. The pump reference's noise scales the pump and DAC currents alike, so
  it reaches the phase only through the leakage, and is negligible.
- Loop filter. The resistors' noise voltage at vctrl with the varactor load,
  through 2πKvco/s/(1+G).
- Dividers, PFD and buffers. The PFD's input buffers and the prescaler are held
  at their switching points for .noise, and the output noise over the slew there
  gives their timing noise. Each stage of cml2cmos and the counter is a copy of
  its own transistors held at the bias point of its crossing on a real edge
  (noise_slews.sp gives the slews and the input voltages there), and its noise
  current is integrated on its load C = I/slew over the time the edge takes to
  reach vdd/2, with the leak of its own output conductance, so a stage passes
  only the noise that its edge builds. The stages add in quadrature, and the
  timing noise is added once per reference cycle.
- Reference. A stated 100 MHz crystal of -140 dBc/Hz at 10 kHz falling to a
  -155 dBc/Hz floor, multiplied by N² in band.
- Quantization. The Welch spectrum of the model's locked oscillator phase at
  every reference edge on the channel, which carries the modulator's residue
  after the DAC's cancellation with its timing and the spurs. Below the
  record's lowest bin that bin's level is held.

The estimate at each corner is given in the following table (model bench in
the clean-clone run on commit eebb814, model fitted to the schematic netlists
with the extracted prescaler).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (noise budget, estimate)
     - tt
     - ss_hot
     - ff_cold
   * - Integrated jitter, 40 channels
     - 1.939 to 1.967 ps
     - 1.984 to 2.024 ps
     - 1.361 to 1.375 ps
   * - Free-running oscillator at 1 MHz
     - -123.7 dBc/Hz
     - -122.5 dBc/Hz
     - -119.8 dBc/Hz
   * - Closed loop at 100 kHz and 1 MHz, channel 19
     - -91.5, -98.6 dBc/Hz
     - -91.3, -98.0 dBc/Hz
     - -94.7, -101.8 dBc/Hz

The shares of the sources on channel 19 at tt are given in the following table
(same run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source, channel 19 (jitter, ps)
     - tt
     - ss_hot
     - ff_cold
   * - Oscillator thermal
     - 0.072
     - 0.097
     - 0.055
   * - Oscillator flicker, through the ISF
     - 0.000
     - 0.000
     - 0.000
   * - Tail flicker through AM-to-FM
     - 0.020
     - 0.001
     - 0.134
   * - Supply through AM-to-FM
     - 0.061
     - 0.065
     - 0.049
   * - Pump
     - 1.023
     - 1.094
     - 0.986
   * - DAC device noise
     - 1.612
     - 1.585
     - 0.889
   * - Bias
     - 0.000
     - 0.000
     - 0.000
   * - Loop filter
     - 0.027
     - 0.031
     - 0.021
   * - PFD input buffers
     - 0.346
     - 0.561
     - 0.234
   * - Prescaler, cml2cmos and counter
     - 0.066
     - 0.080
     - 0.067
   * - Reference
     - 0.076
     - 0.073
     - 0.079
   * - Quantization
     - 0.111
     - 0.087
     - 0.122
   * - Total
     - 1.949
     - 2.014
     - 1.366

In the same run the divider chain's edge noise is 327, 421 and 315 fs rms at tt,
ss_hot and ff_cold: the prescaler with its input buffer 240, 327 and 208 fs,
cml2cmos 193, 218 and 203 fs and the counter 112, 150 and 121 fs. Held at its DC
threshold, cml2cmos reads 1581, 4779 and 537 fs, because its three stages there
sit at full gain and multiply the first stage's low-frequency noise, which a
30 ps edge never builds. The bench prints that former read beside the new one
(jitter_dividers_held_ps: 0.540, 1.595 and 0.198 ps). The prescaler is still read
held at its clock crossing.

The phase noise by source at tt on channel 19 is plotted in
doc/plots/phase_noise_tt.png (``python3 -m noise.plot`` on the noise_budget.json
of the model bench's tt run in the clean-clone run on commit eebb814; ``make
noise-plot`` does the same for a run of its own). The DAC's and the pump's device
noise set the total.
The architecture's budget line gave the DAC only its quantization, and its
flicker-like output noise during the window, about 1 nA/√Hz at 1 MHz at tt, is
the largest single source. With the pair's AM-FM share at its null (section
13.3) the oscillator's sensitivity to the tail current for a ±5 % step is 111,
7 and 280 Hz/uA at tt, ss_hot and ff_cold, so the tail's flicker through
AM-to-FM gives 0.020, 0.001 and 0.134 ps. The pushing deck runs the transformer
tank alone, with a fixed 30 fF for the prescaler on each side and an ideal tail
current (signoff/pending, noise-push-loads), and the amfm bench compares the two
tanks as the loop loads them. Supply pushing (-29.3, -29.1 and -24.6 MHz/V) is
not reduced, because the core's own pushing sets it.
In this run channel 19 locks on band 14 at 0.935 V at tt, and the DAC's share
there is 1.612 ps, against 0.883 ps on band 13 at 0.905 V in the clean-clone run
on commit b4150d7. The DAC's change was not traced further in this edition.

7. Spurs
========

7.1 Reference spur
------------------

The loop bench measures the reference spur in its settling run. Over the settled
last microsecond the vctrl trace is resampled, less its drift, folded onto one
reference period and averaged, and its 100 MHz component A (peak) gives
β = Kvco·A/fref and a spur of 20·log10(β/2), with the Kvco of the chosen band
at the lock voltage. Its figures are given in the following table (settling
run of the clean-clone run on commit 8f0b623, with
the oscillator and dividers fitted at the corner and the pump side on schematic
transistors).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (loop bench, settling run)
     - tt
     - ss_hot
     - ff_cold
   * - vctrl ripple, one mean period, peak to peak
     - 32.4 mV
     - 24.2 mV
     - 40.2 mV
   * - Its 100 MHz component, peak
     - 14.0 mV
     - 10.5 mV
     - 17.2 mV
   * - Kvco at the lock voltage
     - 40.2 MHz/V
     - 38.5 MHz/V
     - 40.8 MHz/V
   * - Reference spur
     - -51.0 dBc
     - -53.9 dBc
     - -49.1 dBc

The pump node is moved once a reference period by the up pulse that balances
the pump's 12 % sink offset and by the DAC's window. The fitted oscillator is
driven by vctrl itself, so the filtering of the varactor's own gate network is
not in this figure. No row of the specification bounds the reference spur.

7.2 Fractional spurs
--------------------

The spur row bounds the worst fractional spur over the 40 channels at -40 dBc.
The model bench computes it in its full run and in each mismatch sample (three
samples at every corner, which the row reads), with the pump currents and
offset, DAC gain, divider delays, filter, PFD reset and tuning that the sample
itself measures. Each channel is locked on its own band with the filter preset
at its lock voltage and the divider aligned to the lock delay. After 20 us the
oscillator's phase is recorded at 16,384 reference edges (164 us, 6.1 kHz
bins). The phase, less its mean and trend, is windowed by a four-term
Blackman-Harris window, and the largest tone from 73 kHz to 50 MHz is read from
the power in its main lobe. A phase tone of peak β gives 20·log10(β/2) dBc in
each sideband. A channel without a tone reports its floor, which bounds it from
above. The figures are given in the following table (model bench in the
clean-clone run on commit 8f0b623, model fitted to the schematic netlists with
the extracted prescaler).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench, model)
     - tt
     - ss_hot
     - ff_cold
   * - Worst fractional spur over the channels and samples
     - -53.7 dBc
     - -55.8 dBc
     - -52.3 dBc
   * - Channel and offset of the worst spur
     - 31, 4.000 MHz
     - 31, 4.000 MHz
     - 31, 4.000 MHz

The worst spur lies at 4.000 MHz on channel 6, 17 or 31 in every run. It comes
from the DAC's code, qerr = round(64·e), whose rounding error is not shaped and
holds a tone at 4 MHz on those channels. With the DAC off the same channel shows
only the shaped floor, and the pump's mismatch (0.8 to 11.5 % over the samples)
moves the tone by less than 1 dB. These checks were made with the model on the
parameter file of a tt run, outside the bench.

8. Power
========

The loop bench's transistor run measures the current at the supply pin of every
block of pll_top through ngspice probes (``.probe``), which the simulator adds as
zero-volt sources at those pins. Because ngspice probes only top-level instances,
the bench places pll_top's blocks at the top of its deck under their
hierarchical names. Each figure is the mean over the last eight of the run's
twelve reference cycles, which start near lock. A current that passes from one block to
another through a signal pin, such as a bias reference, is counted in the block
whose supply pin it enters by. The oscillator's figure holds the core's pin and
the primary's centre tap, through which the pair's current flows. The
figures are given in the following table (transistor run of the loop bench in
the clean-clone run on commit eebb814, schematic blocks and the extracted
prescaler).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt
     - ss_hot
     - ff_cold
   * - bias
     - 0.31 mW
     - 0.26 mW
     - 0.39 mW
   * - vco_core and the centre tap
     - 6.98 mW
     - 6.72 mW
     - 7.96 mW
   * - vco_tune (varactor bias ladder)
     - 1.97 mW
     - 1.52 mW
     - 2.56 mW
   * - div23 with its input buffer
     - 5.27 mW
     - 4.59 mW
     - 6.42 mW
   * - cml2cmos
     - 0.67 mW
     - 0.60 mW
     - 0.81 mW
   * - counter
     - 0.41 mW
     - 0.37 mW
     - 0.44 mW
   * - pfd
     - 0.08 mW
     - 0.07 mW
     - 0.09 mW
   * - cp
     - 2.64 mW
     - 2.07 mW
     - 3.48 mW
   * - qdac
     - 9.59 mW
     - 7.46 mW
     - 12.37 mW
   * - lpf
     - 0.00 mW
     - 0.00 mW
     - 0.00 mW
   * - Sum, against the supply's power_mw
     - 27.91 mW, 27.91 mW
     - 23.65 mW, 23.65 mW
     - 34.53 mW, 34.53 mW
   * - Logic (logic flow, typical, in lock, local run on commit 16f9db1)
     - 3.72 mW
     -
     -
   * - Total (goal total_power_mw)
     - 31.63 mW
     -
     -

The bench fails when the blocks' sum differs from the supply's power by more
than 1 %. The DAC's always-on current is the largest share. The prescaler's
input buffer and its 32-finger tail (about 0.8 mA) raise div23's share to
5.27 mW at tt, and 0.37 mW of margin is left under the 32 mW goal. In standby
the bias block stays on and the oscillator, prescaler, counter, pump and DAC
are off. Standby power was not simulated in this edition.

9. Area
=======

Only the prescaler is drawn, with its input buffer. Its figures are given in
the following table (``signoff run signoff/div23.toml`` on commit 3652455, a
local run, extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Size
     - 113.95 x 43.00 um
   * - Area
     - 4900 um²
   * - Extracted wiring capacitance
     - 460 fF
   * - Devices and ports matched in LVS
     - 71 and 9

The other blocks are schematic netlists in this edition, so no area is given for
them or for the whole IP. The transformer is a model and is never drawn.

10. Logic's physical design
===========================

pll_ctrl is built by the kit's stock OpenROAD flow scripts on sky130_fd_sc_hd
(``make flow``, or ``flow/run.sh WORK``), from RTL through routing and fill. The
slang front end reads the RTL, and ABC maps the adders. The flow repairs timing
at the slow (ss_100C_1v60) and the fast (ff_n40C_1v95) corner with a 0.1 ns hold
margin and a 0.05 ns setup margin, and repairs again after the clock tree
(flow/post_cts.tcl). The clock trees are built of clkbuf_8 and clkbuf_4, and a jumper
pass after global routing clears antenna faults with a 30 % margin
(flow/post_grt.tcl). Core utilization is 55 %. After routing, OpenSTA reads the
routed netlist with its extracted parasitics for the slack at both corners and
the power at tt_025C_1v80. The constraints are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Constraint
   * - clk_ref, clk_div
     - 10.0 and 7.0 ns (the divider reaches 2.75 GHz / 21 in band search),
       uncertainty 0.20 ns for setup and 0.05 ns for hold
   * - Derate
     - 0.95 early, 1.05 late
   * - Register bus inputs
     - 0.5 to 4.0 ns after clk_ref, reg_rdata 4.0 ns output delay
   * - band, vco_en, div_en, cp_en, park, lock
     - 3.0 ns output delay to clk_ref
   * - ndiv, qerr
     - launched on the falling clk_div edge, 1.0 ns before the rising edge
   * - Drive and load
     - buf_4 on the inputs, 10 fF on the outputs

The exceptions are given in the following table, each with its reason, as the
SDC states them. rst_n is a false path, because it is asserted asynchronously
and released through each domain's two-flop synchronizer. Every crossing has a
set_max_delay with -ignore_clock_latency and no hold check, because the clocks
are asynchronous during the band search.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Crossing
     - Bound
     - Reason
   * - Request and acknowledge into their synchronizers
     - 3.0 ns
     - two-flop synchronizers
   * - nint and frac hold registers into the clk_div copies
     - 7.0 ns
     - settled two clk_div cycles before use
   * - Gray divider count
     - 5.0 ns
     - under one clk_div period, so a sample is within one count
   * - Lock gate (falling clk_ref) into its synchronizer
     - 2.0 ns
     - keeps it clear of divider edges 0 to 3 ns after the rising edge
   * - Lock window count
     - 7.0 ns
     - holds still while the gate is low and is read 12 cycles later
   * - Kept ratio and error into the wake change (falling clk_ref)
     - 10.0 ns
     - taken on every falling edge while div_en is low, at least 32 cycles
       after the divider stopped (section 11.2)
   * - Wake change to ndiv
     - 3.0 ns
     - clears half a reference period after div_en rises, at least 3.2 ns
       before the counter's load at the first divider edge

The results are given in the following table (flow bench in a local run on
commit 16f9db1, routed layout with extracted parasitics).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (logic flow)
     - Slow
     - Fast
   * - Worst setup slack (logic_setup), clk_div as a 50 % clock
     - 0.000 ns
     - +0.938 ns
   * - Worst hold slack (logic_hold)
     - +0.151 ns
     - +0.099 ns
   * - Routing violations (logic_route)
     - 0
     -
   * - Power at tt_025C_1v80 in lock (logic_power)
     - 3.72 mW
     -
   * - Sequential, combinational and clock power
     - 1.74, 1.06 and 0.92 mW
     -
   * - Cells and core area
     - 3,284 and 59,019 um²
     -
   * - Flow bench wall time
     - 693 s (1185 s of CPU)
     -

These slacks hold only for the 50 % clk_div that flow/constraint.sdc declares.
divout is high for two VCO periods (0.72 to 0.82 ns), and with that waveform
OpenSTA on the routed netlist gives -2.14 ns of setup slack at the slow corner
(the reset's recovery into the modulator's falling-edge flops), so logic_setup
is missed (design review X1, signoff/pending). The worst setup figure at the
slow corner with the SDC's clock is a time borrow. The modulator's
skew and fill registers run on a falling-edge clock gate, and the compare that
enables it reaches the gate's latch 0.57 ns after the latch opens, so OpenSTA
reports 0.000 ns there, with +1.38 ns on the gating check after it. The worst
paths without borrowing are qerr[5] at +0.23 ns, the modulator's second
accumulator (acc2[23]) at +0.25 ns and ndiv[2] at +0.27 ns. The wake change
reaches ndiv with +0.59 ns on its 3.0 ns bound, and the worst clk_ref path has
+0.66 ns. The worst hold slack is the modulator's skew register frac_middle,
+0.099 ns at the fast corner, and the register write's clock gate, +0.151 ns at
the slow corner. The read port is registered, so reg_rdata follows reg_addr one
clk_ref cycle later. After CTS, the 14 ndiv and qerr flops are moved onto one
clkbuf_4 fed from the clk_div port, which reaches them about 0.5 ns after the
port clock at the slow corner, sooner than the tree does. They launch on the same falling edge as before. The power is read with the switching of 2000 reference
cycles of a gate-level Icarus run of the routed netlist in lock on channel 19
(both clocks at 100 MHz, the modulator running, the band held by the override,
the lock detector counting), with the fast corner's SDF, and every pin is
annotated. Latch-based clock gates hold the register file's groups, the band
search and the modulator's skew and fill registers still in lock, and flops whose
data is constant in lock are clocked only when they are read. The modulator's
accumulators set most of the rest, and the clock tree draws 0.92 mW. The
modulator's restart on every applied commit (section 3.3) clears about 230 of
its registers synchronously.

R8's gate-level test (``make gate-level``) runs the routed netlist in Icarus with
the kit's cell models and SDF from OpenSTA at the slow and the fast corner. The
divider's edges are swept from 0 to 3 ns after the reference edge in 0.05 ns
steps, one step a window, with ±0.1 ns of jitter. The logic locks with the band
override, and then counts 10,000 lock windows at each corner. Icarus does not
check setup and hold, so the run shows the delays only. It was run on the routed
netlist of the RTL before refused commits and the modulator's restart, whose
flow figures equalled an earlier clean-clone run's flow bench: 10,000 windows at each
corner with no loss of lock and no unknown lock cycle, the lock output 2.948 ns
(slow) and 1.072 ns (fast) after its clock edge. It has not been run on the
routed netlist of this edition's RTL.

11. Timing
==========

11.1 Start-up and band search
-----------------------------

Setting run starts the sequence: bias wait, park, oscillator and divider on,
band search, park released, divider and pump released on one reference edge,
and lock awaited. The band search is a successive approximation against the
reference with the filter parked and the modulator running. The divider is
released on a reference edge before every decision. A final comparison over
1200 cycles chooses between the two bands around the channel, stepping on when
both lie on one side. A channel that no band reaches ends with search_fail set,
the pump off and the filter parked. Lock is declared after four 256-cycle
windows within one count of 256, and lost (sticky) on a difference of two or on
repeated ones of one sign.

Each lock window counts divider edges over 256 reference cycles of a
272-cycle frame (2.72 us). A window reads within one count at every phase while
the divider's frequency lies within 1/256 (0.39 %) of the reference, and two or
more counts off at every phase beyond 2/256 (0.78 %). The lock bit is therefore
a frequency check of about 0.4 % a window. It cannot see a loop whose ten-cycle
error wanders by tens of ppm without slipping a cycle, so the ten-cycle error,
not the lock bit, shows a settled loop (finding V2). An error beyond 0.78 %
clears lock at the end of the first whole window after it begins, within two
frames (5.44 us). A smaller steady error ε clears it once the count has slipped
by two edges of one sign, which takes about 2/(272 ε) frames (about 20 us at
0.1 %).

The times of a cold start on channel 19 at tt are given in the following table,
from the relock run of the model bench at tt in the clean-clone run on commit
eebb814 (model,
read as ``make coldlock-plot`` reads them). The band changes are read from the
steps of the VCO's frequency while the filter is parked.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Step
     - Time after the run bit
   * - Bias wait (500 cycles), park (100 cycles)
     - 0 to 6.0 us
   * - Oscillator running
     - 6.0 us
   * - Band changes during the five decisions
     - 6.7, 9.0, 11.3, 13.5, 15.7 us
   * - Final comparison, first window ends and the band changes
     - 30.1 us
   * - Final comparison ends, the band changes, park released and loop closed
     - 42.4 us
   * - Frequency within 10 ppm over ten-cycle windows (coldlock_us)
     - 47.5 us
   * - Lock bit set
     - 53.3 us

The cold start is shown in ``doc/plots/cold_lock_tt.png``, with the VCO's
frequency over each reference cycle, vctrl, the band changes, the loop's closing
and lock marked.

11.2 Standby and wake
---------------------

Standby turns the pump, divider and oscillator off with the filter held, and
keeps the band and the modulator's state. Wake starts the oscillator and
releases the divider and pump 32 reference cycles later. The divider restarts
on a reference edge, so the first divider edge would miss the place that the
kept error and the DAC give it by up to 4.5 VCO periods. The first period after
a standby therefore takes nint + F + e rounded to whole periods, e being the
kept error, and the kept ratio follows in the second period. The first edge then
lands within half a VCO period of its place (the logic bench's case
standby_wake checks it). The change from the kept ratio leaves its own flops on
the falling reference edge and clears half a reference period after div_en
rises, between the counter's load at the release and its load at the first
divider edge (section 10). A commit made during a
search or in standby leaves the search-needed flag set, so the next start
searches again. A commit during a search restarts it from its first decision,
and a search clears the flag only when it ends in a cycle with no commit and no
standby request, so a commit in the last cycles of a search is never lost
(finding W3). A refused commit neither restarts a search nor sets the flag. The
relock times after 1 ms of standby are given in the following table (model
bench in the clean-clone run on commit 59d6f26, model, timed from the wake
request to the first ten-cycle window after which every window stays within
10 ppm). These are channels 0, 19 and 39 only. Over 40 standby requests made
20.00 to 20.39 us after lock on the same channels, the slowest relock was
2.61 us at tt, 1.42 us at ss_hot and 3.51 us at ff_cold, where before the first
period's ratio it was 4.88, 5.28 and 4.63 us (local runs of the model built
from commit 16f9db1 and from the commit before it on the parameter files that
the model bench wrote in the clean-clone run on commit 775934e). Other channels
still miss the row at ff_cold (section 5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Channel
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 2.11 us
     - 1.34 us
     - 1.97 us
   * - 19
     - 1.19 us
     - 1.36 us
     - 2.14 us
   * - 39
     - 1.87 us
     - 1.20 us
     - 1.11 us

These figures leave out the DAC's charge at code 0, so the row is not met on
these channels either: with that charge taken into the model, relock read
19.79 us on channel 39 at tt and cold lock 64.1 us on channel 0 (local run on
the 5 pF pump node, before the first period's ratio at wake; failure note 5.26,
signoff/pending model-dac-zero-charge).

12. Loop figures
================

12.1 Model
----------

The model bench (``signoff sim signoff/pll.toml model --corner CORNER``)
measures the blocks at the corner, fits the model and runs it. It gave the
figures in the following table in the clean-clone run on commit 59d6f26 (model,
fitted to benches of the schematic blocks and the extracted prescaler), the same
as in the run on commit eebb814 except the wall time.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Cold lock with band search, channels 0, 19, 39
     - 45.3, 47.5, 46.9 us
     - 47.8, 47.4, 46.1 us
     - 43.6, 46.9, 45.0 us
   * - Locked ten-cycle floor with and without the DAC, channel 19
     - 1.22, 10.1 ppm
     - 1.14, 7.25 ppm
     - 1.82, 13.0 ppm
   * - Pump up and down (measured for the model)
     - 993, 989 uA
     - 811, 804 uA
     - 1238, 1244 uA
   * - Divider delay and PFD reset pulse (measured for the model)
     - 0.507 ns, 181 ps
     - 0.631 ns, 274 ps
     - 0.403 ns, 108 ps
   * - Wall time of the run
     - 389 s
     - 383 s
     - 696 s

The full run also holds the noise budget and the 40 channels' spur records, with
its independent steps side by side; its wall time in that run is that of a
machine running every bench at once. The relock, cold-lock and floor figures are
those of channels 0, 19 and 39 only, other channels miss the relock row
(section 5), and the model's relock, cold-lock and floor figures leave out the
DAC's charge at code 0, with which neither relock nor cold lock is met on these
channels (section 11.2). The first period's ratio at wake (section 11.2) puts
the first divider edge within half a VCO period of its place, so the relock
figure no longer moves by microseconds with the bands and the oscillator's
start (failure notes 6.17 and 6.21). The divider delay includes the prescaler's
input buffer.

12.2 Control logic
------------------

The logic bench (``signoff sim signoff/pll.toml logic``) closes pll_ctrl's loops
around the model with the tt parameters of tests/cases/model_tt.params. Its 21
cases passed (failures 0), and the Icarus reset test found no unknown output
(reset_unknowns 0), in a local run on commit 16f9db1 (model at tt). The figures
of this section come from that run.

standby_wake locks channel 19, holds 1 ms of standby with every enable low and
the band kept, and wakes. The oscillator must come on at least 32 cycles before
the divider, the pump no sooner than the divider, with no search and the same
band, and the loop must pass the lock checks again. The ratio at the divider's
release must put the first divider edge within half a VCO period (and 1/64 for
the code's rounding) of the place that the kept qerr gives it; against the logic
without the first period's ratio the case failed, 2.006 periods off.

override_clear first searches channel 39 for its own band, then holds that band
with the override through a commit of channel 39 and clears the override in
lock. The band must stay the override's until a search starts, which must
happen within 200 cycles of the clear, and the search-needed flag must stay set
until that search ends. The loop must then lock within 6000 cycles of the clear
on channel 39's own band and pass the same lock checks as a cold start. The
search ran from 65 to 3620 cycles after the clear, and lock was set at 4709
cycles, on band 11, so the bound leaves 1291 cycles, more than four lock frames.

The four cases of refused commits (nint 25 with frac 0, and nint 23, 20 and 31
with channel 19's frac) commit the ratio before the start, in lock on the reset
channel and during the search of channel 19 that follows. Each reads the status
bit refused back, checks that the reset channel stays in force and that no
search starts, and records the ten-cycle error, the lock bit and the DAC code
from channel 19's commit for 70 us. The results are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - Within 10 ppm from the commit
     - Lock bit at the end
     - Largest \|qerr\| once within 10 ppm
   * - refused_nint25, 23, 20 and 31
     - 39.30 us each
     - 1
     - 115 each

The limits are the specification's cold_lock (50 us) and the modulator bench's
bound on a running channel (\|qerr\| ≤ 160), with no clamp or saturation of the
modulator. Each case prints every tenth ten-cycle window with the lock bit at its
end. The same cases against the logic before the refusal and the restart failed
at their first check, and their records showed the fault of finding V1: for
nint 25 and 23 the lock bit was high over 161 windows more than 10 ppm off with
\|qerr\| at 255, and for nint 20 and 31 the loop had not locked by 70 us.

commit_in_final_compare commits channel 39 at 13 offsets from 2 cycles after to
1000 cycles before the end of channel 0's search. Each offset is timed by a
search of channel 0 alone from lock, and the band search's state at the commit
is checked against it. The final comparison counted from 2418 cycles after
channel 0's commit and ended at 3632. Every offset ended locked on band 11,
which channel 39's own search chooses. The failed searches (no_band_high and
no_band_low) run on the tt bank moved 200 MHz down and up
(tests/cases/logic_bank_low.params and logic_bank_high.params, written by
``python3 -m pllsim.logic --shift``), because every ratio that can now be
committed lies inside the tt bank.
The parameter file was regenerated from a model bench run at tt after the pump
node's resize (section 13.4).

12.3 Transistor loop
--------------------

Settling the whole transistor deck takes far longer than 30 minutes a corner,
so the loop bench (``signoff sim signoff/pll.toml loop --corner CORNER``) uses
the two runs that the specification allows. The settling run replaces the
oscillator and the dividers by a model fitted at the corner, keeps the bias,
PFD, pump, DAC and filter on transistors, starts with a phase error of about
1 ns and runs 7 us. The transistor run is the whole deck of pll_top, with the
modulator under d_cosim, run beside the settling run over twelve reference
cycles from the band search's vctrl. Its modulator starts 471 steps past reset,
beyond the eight steps that fill its pipeline. README.md (section 2.1) describes
both runs and the agreement. The figures are given in the following table
(loop bench in the clean-clone run on commit eebb814, schematic blocks and the
extracted prescaler, every bench of the run side by side).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - Band placed nearest vmid (model table, oscillator runs)
     - 14
     - 4
     - 25
   * - vctrl at lock and its distance from vmid (settling run)
     - 1.016 V, +0.118 V
     - 0.803 V, -0.050 V
     - 1.053 V, +0.110 V
   * - Kvco at lock (oscillator runs)
     - 38.9 MHz/V
     - 36.8 MHz/V
     - 40.2 MHz/V
   * - Fitted against whole-deck frequency at the preset (transistor run)
     - -11.4 ppm
     - -7.4 ppm
     - -60.0 ppm
   * - Unity gain and margin of the open loop (AC run)
     - 0.931 MHz, 56.7°
     - 0.824 MHz, 55.9°
     - 1.016 MHz, 56.7°
   * - Mean frequency error, last microsecond (settling run)
     - 2.56 ppm
     - 4.73 ppm
     - 1.53 ppm
   * - Agreement with the model on the phase step (settling run, model)
     - 12.8 % of 2.62 ns
     - 9.0 % of 2.60 ns
     - 14.4 % of 2.52 ns
   * - Divider periods off the loaded ratio (transistor run)
     - 0 of 11
     - 0 of 11
     - 0 of 11
   * - Ratios loaded and codes latched (transistor run)
     - 22 to 26, -77 to +77
     - 22 to 26, -77 to +77
     - 22 to 26, -77 to +77
   * - DAC windows off their edge's error, largest residual (transistor run)
     - 0 of 12, 0.0063 periods
     - 0 of 12, 0.0063 periods
     - 0 of 12, 0.0063 periods
   * - Phase error and vctrl correction (transistor run)
     - 1.13 ns, +228 mV
     - 1.69 ns, +335 mV
     - 1.12 ns, +245 mV
   * - Pump node, lowest and highest (both runs)
     - 0.982, 1.345 V
     - 0.777, 1.217 V
     - 1.011, 1.433 V
   * - Reference spur (settling run, section 7.1)
     - -51.0 dBc
     - -54.0 dBc
     - -48.8 dBc
   * - Power of the analog blocks (transistor run)
     - 27.9 mW
     - 23.7 mW
     - 34.5 mW
   * - Wall time of the bench
     - 2048 s
     - 1923 s
     - 2010 s
   * - Transistor run against the settling run beside it, wall time
     - 749 s, 1551 s
     - 677 s, 1468 s
     - 733 s, 1491 s

The frequency error over the last microsecond moves by a few ppm with the point
at which the run ends, because the fitted divider's edges still fall on the
run's time steps (failure note 5.15). The residual of a window is its code/64
less its edge's error, and two roundings of the code bound it at 1/64 period.
The phase error and the lock delays are read less the DAC's code at each edge,
since a code of up to 1.2 periods (0.49 ns) would otherwise enter them. The pump
node stayed within its compliance at every corner, by 55 mV at tt and 57 mV at
ff_cold. These runs were made with the 10 pF pump node and the 375 pF C1 of
section 13.4.

13. Block figures
=================

13.1 Block benches
------------------

The block benches (``signoff sim signoff/pll.toml BENCH --corner CORNER``) gave
the figures in the following table on schematic netlists, before the prescaler
was drawn. The bank's figures (vco_bank) come from the clean-clone run on commit
b4150d7, with the tail capacitor. The other oscillator benches (vco_step, vco_cvar,
vco_z11) were not rerun with it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt
     - ss_hot
     - ff_cold
   * - Bank lowest and highest frequency (vco_bank)
     - 2.239, 2.631 GHz
     - 2.135, 2.510 GHz
     - 2.353, 2.774 GHz
   * - Adjacent band overlap (vco_bank)
     - 193 %
     - 105 %
     - 285 %
   * - Kvco over every band and the window (vco_bank)
     - 30.8 to 46.3 MHz/V
     - 22.8 to 38.3 MHz/V
     - 34.9 to 68.1 MHz/V
   * - Share of a vctrl step reached at 30 ns (vco_step)
     - 98.2 %
     - 97.8 %
     - 97.7 %
   * - Varactor load on vctrl (vco_cvar)
     - 6.6 to 15.6 pF
     -
     -
   * - Upper over wanted Z11 peak, bands 0 and 31 (vco_z11)
     - 0.109, 0.223
     -
     -
   * - Start-up at the lowest tail, bands 0 and 31, at 200 ns (vco_start)
     -
     - 2.486, 2.136 GHz
     -
   * - Window at the DAC for ratios 21 to 28 (counter_ratio)
     - 2 VCO periods
     - 2 VCO periods
     - 2 VCO periods
   * - Latest mc against 0.6 ns (counter_ratio)
     - 0.289 ns
     - 0.377 ns
     - 0.229 ns
   * - DAC charge per LSB over Icp·T_vco/64 (qdac_gain)
     - 1.010
     - 0.990
     - 0.978
   * - DAC power (qdac_gain)
     - 9.33 mW
     - 7.26 mW
     - 12.05 mW
   * - Pump up and down at 0.9 V (cp_current, ideal 40 uA reference)
     - 995, 991 uA
     - 994, 998 uA
     - 991, 985 uA
   * - Pump mismatch over 0.4 V to vdd - 0.4 V (cp_current)
     - 1.98 %
     - 2.90 %
     - 2.62 %
   * - Pump off-state leakage (cp_current)
     - 0.011 nA
     - 0.084 nA
     - 0.009 nA
   * - Pump node rise in the offset pulse (pfd_cp_gain)
     - 68 mV
     - 64 mV
     - 72 mV
   * - Icp·R1 from the real reference (bias_currents)
     - 3.97 V
     - 3.76 V
     - 4.19 V

The pump node's rise was rerun after the pump node was raised to 10 pF (section
13.4), and read 116, 112 and 118 mV with 5 pF. Band 31 at ss_hot starts at
2.136 GHz, below the 2.2 GHz floor of the start-up check, because the bank's bottom sits there at that corner. The channels use
bands 5 to 26. The tuning of every band at the three corners is shown in
``doc/plots/tuning.png``.

13.2 Drawn prescaler
--------------------

The prescaler is drawn by ``layout/div23.tcl`` from the kit's Magic device
generators (``make layout``). Each latch is a column with its tail in two rows,
every data pair is split into mirrored halves about a common centroid, and the
clock pairs are placed ABBA with clock tracks of equal length. The input buffer
takes lo_p and lo_n through a 50 fF MIM onto each gate of one lvt pair (4 um),
with 25 fF from each gate to ground, so about 60 % of the primary's swing reaches
the pair and the primary sees about 20 fF a side. The gates sit at 0.65·vdd
through 20 kohm from a resistor divider that en cuts in standby, and the pair's
1.5 kohm loads drive the clock pairs through the 200 fF MIMs. The buffer
has a column of its own between the bias devices and the clock MIMs. Its pair is
split ABBA, and its tail of 32 fingers stands in the latches' tail rows, sixteen
to a row, with its gates on the same bias bar. Its gate divider MIMs carry the
input pins, and bufp and bufn reach facing corners of the clock MIMs over tracks
of the same span and riser length, with no buffer track in the clock channel.
The switch that cuts the vbi divider in standby (xmbi) is placed beside the
divider's lower contact, and its gate is taken from the en track.

Its figures on the extracted layout are given in the following table. The
div23_speed row comes from ``signoff run signoff/div23.toml`` on commit 3652455,
and the other rows from ``signoff sim signoff/pll.toml BENCH --corner CORNER`` on
the same commit (local runs, cml2cmos as a schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - Highest input frequency, both ratios (div23_speed, sweep to 4.5 GHz)
     - at least 4.5 GHz
     - at least 4.5 GHz
     - at least 4.5 GHz
   * - Latest mc accepted at 2.75 GHz, less 0.6 ns (div23_window)
     - +72.0 ps
     - +5.4 ps
     - +121.4 ps
   * - Ratios (div23_ratio)
     - 2 and 3
     - 2 and 3
     - 2 and 3
   * - Counter clock rise and fall, 10 to 90 % (div23_ratio)
     - 52 and 48 ps
     - 63 and 54 ps
     - 45 and 46 ps
   * - Power with the input buffer (div23_ratio)
     - 5.27 mW
     - 4.76 mW
     - 5.33 mW

The row mc_margin is met at every corner, with 5.4 ps left at ss_hot. The
schematic gives +117.1, +63.5 and +167.5 ps at tt, ss_hot and ff_cold
(div23_window with ``--schematic`` on commit 3652455, local runs). The buffer's
1.5 kohm loads drive the clock pairs through the 200 fF MIMs, where the clock
tracks add 19 to 22 fF of wiring a side to the 58 fF of clock gates. The clock
edges at the latches are therefore slower than when the primary drove the MIMs,
and the latches' own wiring costs more. With 19 fingers in the buffer's tail the
extracted layout missed the row at ss_hot by 7.3 ps (commit cecbf85). The 32
fingers meet it and raise the power at tt by 0.61 mW, from the 4.66 mW that
div23_ratio gave with 19 fingers on that commit (a local run). The counter_ratio
bench was not rerun on this extraction.

Extraction puts 3.1 fF on each input pin, most of it to its gate node across the
input MIM's edge, and 14.8 and 15.3 fF on bufp and bufn, of which 9.6 fF is the
clock MIM's own coupling from its top plate's edge to its bottom plate. DRC is
clean in Magic's full rules and in the kit's KLayout deck, both of which the drc
check of signoff/div23.toml runs. Extraction put 15 to 22 fF on each signal net
against the 2 to 6 fF first estimated, which cut the latest mc from 594 to 509 ps
at ss_hot. Stronger mc inverters and a faster second latch restored it to 604 ps
(failure notes 2.10 and 2.12). The oscillator gives the prescaler only 0.35 to
0.75 V of swing, and at ss_hot 50 fF coupling capacitors left the clock pairs half
steered, so the latches locked one to one to their input (failure note 2.14). The
coupling capacitors were raised to 200 fF and the clock pairs widened to 9 um,
which moved the latest mc at ss_hot to 629 ps before the buffer was added. The
prescaler benches drive 1.2 V differential peak, more than the oscillator gives,
and are listed in signoff/pending for it. The layout is shown in
``doc/plots/div23_layout.png`` (``make layout-plot``).

13.3 Oscillator against the plain tank
--------------------------------------

vco_tune_plain places the varactor and the bank on the primary of the same
transformer, scaled by about (2/9)² in capacitance and trimmed by measurement
at tt, with the same distributed-bias ladder. The amfm bench (``signoff sim
signoff/pll.toml amfm --corner CORNER``) loads each tank as pll_top loads it:
the extracted div23 on lo_p and lo_n through its own input buffer, with
cml2cmos and the counter at ratio 24 behind it, and 100 fF on each LO side. The
bias block feeds the tail, and a source beside it adds +25 % and then -25 % of
the block's own ib_vco current.

The bench first places the transformer tank on channel 19 (2.440 GHz) as the
band search does. Bands 0, 15 and 31 at vdd/2 give the band whose lock voltage
lies nearest vmid, and that band at vmid and 0.15 V either side gives the lock
voltage and Kvco; a band whose lock voltage lies more than half a band step
from vmid hands over to its neighbour. Each of these cases runs from its own
start, the three of a search step in one deck. Both tanks then run 160 ns on that
band and vctrl: the tail steps by +25 % at 60 ns and to -25 % at 110 ns, and
each frequency is read over 45 to 60, 100 to 110 and 150 to 160 ns. The halves
of each window must agree within a tenth of the shift (and 20 kHz), and the
swing of its first and last thirds within 5 %. Each reading is
corrected for the trapezoidal rule's error, f·(1 + (2πf)²·<h²>/12) over the
window's time steps. The ratio is the larger shift of the transformer tank
over the larger shift of the plain tank. Each tank runs at the first time step
of its own list that runs to the end (6 then 3 ps for the transformer tank, 4
then 2 ps for the plain tank, failure note 8.9).

The bench gave the figures in the following table (clean-clone run on commit
eebb814, schematic blocks with the extracted prescaler).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (amfm)
     - tt
     - ss_hot
     - ff_cold
   * - Ratio of the larger shifts (limit 0.25)
     - 0.181
     - 0.146
     - 0.104
   * - Band and vctrl of channel 19
     - 14, 0.935 V
     - 4, 0.719 V
     - 25, 0.973 V
   * - Transformer tank, +25 % and -25 %
     - +0.148, -0.133 MHz
     - -0.011, +0.154 MHz
     - -0.257, -0.251 MHz
   * - Plain tank, +25 % and -25 %
     - -0.657, +0.822 MHz
     - -0.857, +1.054 MHz
     - -2.467, +0.390 MHz
   * - Plain tank at the same band and vctrl, against 2.440 GHz
     - -1.8 MHz
     - -12.0 MHz
     - +19.2 MHz
   * - Swing, transformer and plain tank
     - 1.05, 0.75 V
     - 0.88, 0.58 V
     - 1.60, 1.18 V
   * - Band 0 and band 31 at vdd/2, transformer tank
     - 2.619, 2.257 GHz
     - 2.498, 2.149 GHz
     - 2.751, 2.378 GHz
   * - Kvco at the lock voltage, transformer tank
     - 38.9 MHz/V
     - 37.0 MHz/V
     - 40.2 MHz/V
   * - Largest time step, transformer and plain tank
     - 6, 4 ps
     - 6, 4 ps
     - 6, 2 ps

Both tanks take the transformer tank's band and vctrl, so the plain tank runs
off channel 19 by its own mismatch. It was trimmed at tt, where it lies 1.8 MHz
low; at ss_hot and ff_cold it lies 12.0 MHz low and 19.2 MHz high.

The bench reads every group of tank devices through zero-volt sources and splits
each shift by mechanism (failure note 7.5). The prescaler's group is the current
into its two input MIMs. Each group's share in MHz for +25 % and -25 % is given
in the following tables (same run). The harmonic row is Groszkowski's estimate
from the pair's odd drain current harmonics, and it is part of the pair's rows.
The coupling capacitors, the tail device and the fixed capacitors read at most
0.02 MHz and are left out. The tail node carries no fundamental, and its DC
level (0.613 V, and 0.640 and 0.582 V after the steps, in the transformer tank
at tt) acts through the pair, so its effect is inside the pair's rows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Transformer tank (MHz)
     - tt
     - ss_hot
     - ff_cold
   * - Pair, drains
     - -0.125, +0.309
     - -0.276, +0.470
     - +0.182, -0.227
   * - Pair, gates
     - +0.270, -0.429
     - +0.268, -0.305
     - -0.432, -0.052
   * - Varactor slices
     - -0.010, -0.006
     - -0.015, +0.022
     - -0.027, +0.041
   * - Bank
     - +0.001, -0.005
     - +0.017, -0.035
     - -0.004, +0.002
   * - Prescaler
     - +0.012, -0.006
     - +0.005, -0.003
     - +0.016, -0.020
   * - Sum of the groups
     - +0.150, -0.137
     - +0.009, +0.160
     - -0.264, -0.256
   * - Measured
     - +0.148, -0.133
     - -0.011, +0.154
     - -0.257, -0.251
   * - Harmonics (estimate)
     - -0.034, +0.168
     - -0.025, +0.060
     - +0.491, -0.228

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Plain tank (MHz)
     - tt
     - ss_hot
     - ff_cold
   * - Pair, drains
     - -0.564, +0.861
     - -0.622, +0.889
     - -0.532, +0.345
   * - Pair, gates
     - +0.287, -0.315
     - +0.132, -0.116
     - -0.043, -0.245
   * - Varactor slices
     - -0.213, +0.171
     - -0.147, +0.066
     - -0.139, +0.210
   * - Bank
     - -0.183, +0.113
     - -0.224, +0.171
     - -1.817, +0.097
   * - Prescaler
     - +0.005, -0.001
     - +0.002, +0.002
     - +0.014, -0.011
   * - Sum of the groups
     - -0.670, +0.835
     - -0.879, +1.026
     - -2.517, +0.396
   * - Measured
     - -0.657, +0.822
     - -0.857, +1.054
     - -2.467, +0.390
   * - Harmonics (estimate)
     - -0.049, +0.063
     - -0.005, +0.003
     - +0.108, -0.006

The shared pair sets nearly all of the transformer tank's shift. Its drain and
gate rows move in opposite directions with the swing, and the 9.3 pF tail
capacitor sets them near cancelling in the transformer tank, whose larger swing
sits closer to that null than the plain tank's. The transformer tank's varactor
and bank give at most 0.041 MHz, against up to 1.82 MHz on the plain tank's
primary, which is the suppression the transformer is built for. The prescaler's
input buffer takes the primary through its capacitive divider (section 13.2),
and its share is at most 0.020 MHz in either tank. The null is narrow: one
micron of the capacitor's side moves a corner's ratio by up to 0.04 (failure
note 7.6), and the ratios hold with 0.07 to 0.15 of margin. The planted fault on
the bank's switches lowers the transformer tank's swing along the null and is
not caught by the row (signoff/pending).

13.4 Pump node
--------------

In lock the pump gets one up pulse a reference period, of 0.37 to 2.03 ns: the
lock point near 1.2 ns that the 12 % sink offset sets, less or plus two VCO
periods of modulator error. The DAC's window opens at the divider edge, after
the up pulse has ended, so the longest pulse sets the pump node's highest point.
The pump's compliance is 0.4 V to vdd - 0.4 V, the range over which its
mismatch is held (section 13.1), and the lock window is vmid ± 0.3 V with vmid
from the bias block, as in the model bench (section 12.1). With a pump node of
5 pF the longest pulse from the top of the window came within 8 mV of the
compliance at ss_hot, so the pump node is 10 pF and C1 was scaled from 300 to
375 pF, which keeps C1 near 15 times the largest shunt capacitance on the
filter (the pump node and the varactor).

The bench cp_node (``signoff sim signoff/pll.toml cp_node --corner CORNER``)
drives the detector from a reference through 50 ohm and a divider edge through
1 kohm. The bias block, the pump, the DAC with its window closed at code 0, the
filter and the tuning network with the oscillator off are all on transistors,
as in the loop. Bench switches hold the pump node and vctrl at the start
voltage, which C1 takes in the operating point, until 20 ps before the up
switch turns on. A first run from vmid measures the detector's own share of
the net up time (up on less the reset's down pulse, 41 to 93 ps), so the pump
sees each pulse within 20 ps. The
excursion is the node's rise from its start, and the margin is the distance of
its highest and lowest point within 7 ns from the nearer end of the compliance.
A run takes 24 s at tt, 28 s at ss_hot and 53 s at ff_cold, where every
operating point needs source stepping. The project's row pump_node_margin holds the worst
margin of the four cases to at least 50 mV at every corner.

The figures after the resize are given in the following table (cp_node in the
clean-clone run on commit 8f0b623, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock window
     - 0.598 to 1.198 V
     - 0.553 to 1.153 V
     - 0.643 to 1.243 V
   * - Top of the compliance
     - 1.400 V
     - 1.310 V
     - 1.490 V
   * - Excursion, 0.37 ns from the top and the bottom
     - 30, 31 mV
     - 23, 26 mV
     - 39, 40 mV
   * - Margin, 0.37 ns from the top and the bottom
     - 174, 172 mV
     - 135, 134 mV
     - 210, 208 mV
   * - Excursion, 2.03 ns from the top and the bottom
     - 122, 127 mV
     - 96, 101 mV
     - 158, 162 mV
   * - Margin, 2.03 ns from the top and the bottom
     - 82, 196 mV
     - 62, 151 mV
     - 92, 240 mV
   * - Highest point, 2.03 ns from the top
     - 1.318 V
     - 1.248 V
     - 1.398 V

The up current falls as the node rises. The longest pulse from the top carries
4 to 6 % less charge than from the bottom (1.66 against 1.75 pC at tt). With the pump node at 5 pF and C1 at 300 pF the same bench gave
the figures in the first rows of the following table. The rest of the table
gives the filter's own loop figures (lpf_ac), the model bench's rows and the
loop bench's figures before and after the resize. The figures before come from
the clean-clone CI run made before the resize. The figures after come from the
clean-clone run on commit 8f0b623, except the rows of pfd_cp_gain and lpf_ac,
the loop bench's pump node range and its phase error and vctrl correction,
which come from runs of this edition's netlists outside CI, one corner at a
time. The agreement after the resize also carries the model's own modulator in
the phase step (failure note 5.26), and relock and cold lock after it carry
that commit's RTL, before the first period's ratio at wake (section 11.2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench), before and after
     - tt
     - ss_hot
     - ff_cold
   * - Excursion, 2.03 ns from the top (cp_node)
     - 183, 122 mV
     - 150, 96 mV
     - 227, 158 mV
   * - Margin, 2.03 ns from the top (cp_node)
     - 21, 82 mV
     - 8, 62 mV
     - 23, 92 mV
   * - Pump node rise in the offset pulse (pfd_cp_gain)
     - 116, 68 mV
     - 112, 64 mV
     - 118, 72 mV
   * - Margin at Kvco 45 MHz/V with 16 pF on vctrl (lpf_ac)
     - 55.3, 52.5°
     - 54.0, 50.6°
     - 56.5, 54.5°
   * - Parking settled (lpf_ac)
     - 3.84, 4.77 us
     - 5.03, 6.24 us
     - 2.82, 3.52 us
   * - bandwidth (model bench, model)
     - 0.802 to 1.038, 0.777 to 0.995 MHz
     - 0.634 to 0.872, 0.614 to 0.833 MHz
     - 0.916 to 1.193, 0.891 to 1.151 MHz
   * - phase_margin (model bench, model)
     - 57.6 to 64.6, 54.6 to 61.5°
     - 59.6 to 68.0, 55.8 to 64.8°
     - 55.9 to 62.2, 53.8 to 60.2°
   * - relock, worst of channels 0, 19, 39 (model bench, model)
     - 4.80, 4.28 us
     - 3.74, 2.35 us
     - 3.66, 3.36 us
   * - cold_lock, worst of channels 0, 19, 39 (model bench, model)
     - 47.1, 47.7 us
     - 47.8, 48.6 us
     - 61.4, 46.0 us
   * - spur, worst of three mismatch samples (model bench, model)
     - -51.8, -53.7 dBc
     - -53.4, -55.8 dBc
     - -50.9, -52.3 dBc
   * - jitter, worst of 40 channels (model bench, estimate)
     - 1.967, 1.963 ps
     - 2.032, 2.033 ps
     - 1.382, 1.376 ps
   * - Locked floor with the DAC, channel 19 (model bench, model)
     - 1.78, 1.16 ppm
     - 1.12, 1.16 ppm
     - 2.00, 1.55 ppm
   * - lock, mean frequency error of the last microsecond (loop bench, settling run)
     - 1.85, 3.85 ppm
     - 2.66, 2.65 ppm
     - 2.58, 1.89 ppm
   * - agreement (loop bench, settling run and model)
     - 15.9, 11.8 %
     - 9.8, 7.5 %
     - 17.8, 13.1 %
   * - Unity gain and margin of the open loop (loop bench, AC run)
     - 0.929 MHz, 61.4°; 0.895 MHz, 58.3°
     - 0.839 MHz, 61.5°; 0.803 MHz, 57.5°
     - 0.987 MHz, 59.8°; 0.958 MHz, 57.8°
   * - Pump node, lowest and highest (loop bench, both runs)
     - 0.902 to 1.202, 0.913 to 1.137 V
     - 0.705 to 1.046, 0.716 to 0.976 V
     - 0.890 to 1.330, 0.902 to 1.252 V
   * - Phase error and vctrl correction (loop bench, transistor run)
     - 1.13 ns, +104 mV; 1.14 ns, +106 mV
     - 1.68 ns, +203 mV; 1.69 ns, +183 mV
     - 1.54 ns, +199 mV; 1.55 ns, +196 mV
   * - Reference spur (loop bench, settling run)
     - -48.0, -51.0 dBc
     - -50.4, -53.9 dBc
     - -46.6, -49.1 dBc
   * - power, analog blocks (loop bench, transistor run)
     - 24.6, 24.9 mW
     - 20.8, 20.9 mW
     - 30.8, 31.0 mW

Every row the benches read still passed after the resize, but the larger pump node lowers the
open loop's second pole. The phase margin fell by 2 to 4° and the bandwidth by
3 to 4 %, which leaves the bandwidth at ss_hot 2.4 % above the row's 0.6 MHz.
A larger C1 would win back less
than 1.5° and would slow the zero's settling tail and parking. The open loop of
the model's filter over Kvco 28 to 45 MHz/V, the varactor's 6.6 to 15.6 pF,
Icp·R1 ±8 % and C1 10 % low has a worst margin of 53.0° with the 5 pF node,
and of 50.0° at 375 pF and 51.4° at 600 pF with 10 pF. jitter_stretch is still
missed at ss_hot, and the model's cold_lock on channels 0, 19 and 39 came
under its stretch limit at every corner, without the DAC's charge at code 0
(section 11.2). In
the loop bench every divider period counted the loaded ratio at every corner
after the resize, and the lock figure at tt moved from 1.85 to 3.85 ppm, which
lies within the few ppm by which it moves with the run's end (failure note
5.15). The loop bench took 767 to 851 s a corner.

14. Integration notes
=====================

14.1 LO load
------------

lo_p and lo_n are the primary of the tank, centred on vdd, and their swing
reaches above the supply. Every bench loads each side with 100 fF for the
transceiver's LO input, beside the prescaler's input buffer, which takes about
20 fF a side through its capacitive divider. The load should therefore be capacitive and AC-coupled. A larger load
lowers every band, and only the 100 fF load was simulated.

14.2 Reference input
--------------------

ref is a CMOS input of the PFD at 100 MHz. The benches drive it with a sine
squared by a sky130_fd_sc_hd__buf_2 cell through 100 ohm. The noise budget
assumes a crystal reference of -140 dBc/Hz at 10 kHz and a floor of
-155 dBc/Hz. The logic's clk_ref must be the same clock as ref, because the
divider and the pump are released on its edges.

14.3 Supplies
-------------

The analog blocks share one supply, vdd, at 1.8 V ±5 %, and the logic and its
output buffers run on the digital supply of the same level. The oscillator pushes
by about -22 MHz/V of supply (amfm bench, schematic), which the loop corrects
inside its 1 MHz bandwidth. bias_en is not an output of pll_ctrl. It must be
high when run is set, because the sequencer's bias wait of 500 reference cycles
is the time the bias is given to start, and every block takes its reference
from it. The bias stays on in standby.

15. Limits of this edition
==========================

``signoff/pending``, which CI prints, lists every row, cell and fault of the
specification that this edition does not meet or build, with its reason.

- The AM-FM row is met with both tanks loaded as in the loop, at a null of the
  pair's share, with 0.07 to 0.15 of margin (0.181, 0.146 and 0.104, section
  13.3). The oscillator fault planted for it (the bank switches' length) moves
  the transformer tank along the null and is not caught.
- The relock row is not met on channels 0, 19 and 39, the ones the model bench
  reads. The model gives 2.14 us at worst there, but it leaves out the DAC's
  charge at code 0, and with that charge it read 19.79 us on channel 39 at tt
  (section 11.2). A model sweep of the 40 channels without that charge read up
  to 4.75 us at tt and 2.38 us at ss_hot, but at ff_cold 5.25 us on channel 23,
  and on channels 6, 17 and 31 the unshaped cut of the DAC's code leaves a
  ten-cycle floor above 10 ppm for 19.6 to 24.2 us (failure note 6.18).
- The stretch row cold_lock is not met. The model without the DAC's charge at
  code 0 gives 47.8 us at worst on channels 0, 19 and 39, and with that charge it
  read 64.1 us on channel 0 at tt (section 11.2). The 40-channel sweep read 68.4
  and 69.5 us on channels 6 and 17 at ff_cold, for the same floor (failure note
  6.18), and 50.4 us on channel 17 at ss_hot.
- The row logic_setup is missed with clk_div's real waveform. divout is high
  for 0.72 to 0.82 ns, and with that waveform OpenSTA on the routed netlist
  gives -2.14 ns at the slow corner. The 0.000 ns of section 10 holds only for
  the 50 % clk_div of flow/constraint.sdc.
- The stretch row jitter_stretch is missed at ss_hot, 2.024 ps against 2.0 ps
  (section 6). The prescaler is still read held at its clock crossing.
- The noise budget's pushing deck still loads the primary with a fixed 30 fF a
  side and feeds the tail from an ideal current, so its AM-to-FM terms leave out
  the prescaler's input buffer and the bias block (section 6).
- The oscillator's ISF check reads 0.74 of the expected response for the
  sign-reversed kicks at ff_cold, because the swing there recovers over about
  3 ns against 1.8 ns between kicks. The bench accepts a departure of up to
  35 %. The doubled kicks read within 1 %.
- The prescaler benches drive 1.2 V differential peak, where the oscillator
  gives 0.35 to 0.75 V. The model bench's start-up decks drive the prescaler
  from the oscillator itself, and each of its periods in the last 10 ns of
  every start-up must last 2 oscillator periods within 0.05.
- Open at the corner crossings, outside the sign-off corners
  (doc/crossings.rst): the DAC's step between codes -1 and +1 (+20.5 LSB at
  ss_cold, -18.7 LSB at ff_hot), the bias block's start-up leg still on below
  0 °C, the stretch row cold_lock at 60.9 us at ss_rclow, and the drawn
  prescaler's latest mc at 2.75 GHz 18.1 and 14.2 ps short of the counter's
  0.6 ns budget at ss_cold and ss_rclow, where the counter's own mc still
  arrives about 150 ps before it. These were run before the prescaler's clock
  pairs were widened and before its input buffer.
- The model has not been compared with the whole transistor deck settled in one
  run (``make loop-full``).
- The reference spur is taken on vctrl with a fitted oscillator, and the
  standby power is not simulated.
- The whole of CI took 46 min 25 s on 8 cores and 266.4 minutes of CPU in the
  clean-clone run on commit 2e817ad, against the 30 minutes and 180 core-minutes
  aimed at. The loop bench took 1027 to 1047 s a corner and the amfm bench up to
  1304 s, with every bench and corner started at once (README section 3.1).
- No row uses lpf_ac or pfd_cp_gain, so their figures after the pump node's
  resize to 10 pF and C1's to 375 pF come from runs outside CI (section 13.4).

Only the prescaler is drawn. Every other block is a schematic netlist, and the
figures of this datasheet say which they come from.
