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
error into the pump node for one prescaler period after each divider edge.

The oscillator is a capacitively coupled NMOS cross-coupled pair on a 9:2
transformer. Its distributed-bias varactor and 5-bit MIM bank sit on the
secondary, which swings at 2/9 of the primary, so tail and supply changes barely
move the varactor's mean capacitance (transformer-VCO reference, section 2; the
distributed bias follows the linear-tuning reference, section II).

The control logic pll_ctrl holds the registers, the start-up sequencer, the band
search, the modulator, the lock detector and the standby controller. A
real-number model of the analog blocks, fitted at each corner from transistor
benches, closes the loop around the real logic under Verilator.

Every figure in this edition names the run that made it. The prescaler is
drawn, and every bench simulates its extraction; the other blocks are schematic
netlists, and the model is fitted to both.

2. Blocks
=========

Each analog block is one SPICE subcircuit in ``analog/``, built only of SKY130
devices (the transformer alone is a coupled pi model). The blocks, their ports
and their device counts are listed in the following table.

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
     - C-coupled NMOS pair, 2.9 mA tail at 2x Lmin, 1 pF MIM across the primary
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
     - CML divide-by-2/3, AC-coupled from the primary, mc latched inside
     - 42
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
     - Passive third order: R1 4 kohm, C1 300 pF, pump node 5 pF, R3 200 ohm,
       C3 0.2 pF, park switches and a park divider
     - 10

The modulator steps on the falling edge of divout. The ratio it presents is
loaded at the next terminal count, and the code qerr it presents is round(64 e)
for the error e of that next divider edge, in VCO periods. The DAC latches the
code as the window opens at that edge, so each window sinks e·Icp·T_vco.

3. Control logic
================

pll_ctrl (``rtl/``) runs on the 100 MHz reference and on divout. Its ports are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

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
     - Read data, combinational from reg_addr
   * - band[4:0]
     - out
     - Bank code; band 0 is the highest frequency
   * - ndiv[4:0], qerr[8:0]
     - out
     - Ratio for the counter and accumulated error for the DAC
   * - vco_en, div_en, cp_en, park
     - out
     - Oscillator, divider and pump enables, filter parked at vmid
   * - lock
     - out
     - Lock detected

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
     - Any write applies nint and frac and sets the search-needed flag
   * - 6
     - band_ovr
     - rw
     - [4:0] band used while the override is enabled
   * - 7
     - search
     - rw
     - [3:0] decision window in units of 50 cycles, [7:4] final window in units of
       200 cycles; reset value 0x64 (200 and 1200 cycles)
   * - 8
     - status
     - r
     - [0] lock, [1] lost, [2] search_fail, [3] busy, [4] searching, [5] standby,
       [6] search needed
   * - 9
     - band
     - r
     - [4:0] band in use

Channel k is nint 24 and frac = round((k+1)/50 · 2^24). Setting run starts the
sequence: bias wait, park, oscillator and divider on, band search, park
released, divider and pump released on one reference edge, and lock awaited.
The band search is a successive approximation against the reference with the
filter parked and the modulator running. The divider is released on a reference
edge before every decision, and a final comparison over 1200 cycles chooses
between the two bands around the channel, stepping on when both lie on one
side. A channel that no band reaches ends with search_fail set, the pump off and
the filter parked. Lock is declared after four 256-cycle windows within one
count of 256, and lost (sticky) on a difference of two or on repeated ones of
one sign. Standby turns the pump, divider and oscillator off with the filter
held and the band and modulator kept. Wake starts the oscillator and releases the
divider and pump 32 cycles later. A commit made during a search or in standby
leaves the search-needed flag set, so the next start searches again.

4. Operating corners
====================

The corners of the specification are listed in the following table.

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

5. Block figures
================

5.1 Block benches
-----------------

The block benches (``signoff sim signoff/pll.toml BENCH --corner CORNER``) gave
the figures in the following table on schematic netlists, before the prescaler
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt
     - ss_hot
     - ff_cold
   * - Bank lowest and highest frequency (vco_bank)
     - 2.244, 2.654 GHz
     - 2.137, 2.524 GHz
     - 2.364, 2.794 GHz
   * - Adjacent band overlap (vco_bank)
     - 205 %
     - 122 %
     - 289 %
   * - Kvco over every band and the window (vco_bank)
     - 31.9 to 49.0 MHz/V
     - 24.9 to 40.5 MHz/V
     - 36.0 to 55.6 MHz/V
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
     - 116 mV
     - 112 mV
     - 118 mV
   * - Icp·R1 from the real reference (bias_currents)
     - 3.97 V
     - 3.76 V
     - 4.19 V

Band 31 at ss_hot starts at 2.136 GHz, below the 2.2 GHz floor of the start-up
check, because the bank's bottom sits there at that corner; the channels use
bands 5 to 26.

5.2 Drawn prescaler
-------------------

The prescaler is drawn by ``layout/div23.tcl`` from the kit's Magic device
generators (``make layout``). Each latch is a column with its tail in two rows,
every data pair is split into mirrored halves about a common centroid, and the
clock pairs are placed ABBA with clock tracks of equal length. Its figures on the
extracted layout are given in the following table, from the clean-clone run of
``.ci/run`` (``signoff run signoff/div23.toml``) and from ``div23_window`` runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - Size and area (signoff lvs)
     - 93.95 x 43.00 um, 4040 um²
     -
     -
   * - Wiring capacitance (signoff pex)
     - 345 fF
     -
     -
   * - Highest input frequency, both ratios (div23_speed, sweep to 4.5 GHz)
     - at least 4.5 GHz
     - at least 4.5 GHz
     - at least 4.5 GHz
   * - Latest mc accepted at 2.75 GHz, less 0.6 ns (div23_window)
     - +69.1 ps
     - +4.4 ps
     - +115.6 ps
   * - Counter's mc after the clock edge (counter_ratio)
     -
     - 0.431 ns
     -
   * - Power (div23_ratio)
     -
     -
     - 3.75 mW

DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS
matches 56 devices and 9 ports. Extraction put 15 to 22 fF on each signal net
against the 2 to 6 fF first estimated, which cut the latest mc from 594 to
509 ps at ss_hot. Stronger mc inverters and a faster second latch restored it
to 604 ps (failure notes 2.10 and 2.12). The layout is shown in
``doc/plots/div23_layout.png`` (``make layout-plot``).

5.3 Oscillator against the plain tank
-------------------------------------

vco_tune_plain places the varactor and the bank on the primary of the same
transformer, scaled by about (2/9)² in capacitance and trimmed by measurement,
with the same distributed-bias ladder. The amfm bench (``signoff sim
signoff/pll.toml amfm --corner CORNER``) runs both oscillators on band 15 at
vctrl 0.9 V, steps the tail current by +25 % and -25 % and reads each frequency
45 ns after the step. It gave the figures in the following table (schematic).
The tt and ff_cold columns come from the clean-clone run of ``.ci/run`` on this
edition. At ss_hot that run's bench stops with an error once the plain tank dies,
and prints no figure, so that column comes from the bench's development runs at
ss_hot on the same netlists, not from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (amfm)
     - tt
     - ss_hot
     - ff_cold
   * - Ratio of the larger shifts (limit 0.25)
     - 0.682
     - none
     - 0.677
   * - Transformer tank, +25 % and -25 %
     - +1.15, -2.29 MHz
     - +1.26, -2.57 MHz
     - -0.04, -1.21 MHz
   * - Plain tank, +25 % and -25 %
     - +1.62, -3.35 MHz
     - +1.85 MHz, stops
     - +0.06, -1.79 MHz
   * - Band 0 and band 31, transformer tank
     - 2.632, 2.262 GHz
     - 2.511, 2.153 GHz
     - 2.764, 2.384 GHz
   * - Band 0 and band 31, plain tank
     - 2.632, 2.264 GHz
     - 2.500 GHz, no start
     - 2.776, 2.410 GHz
   * - Kvco, transformer and plain tank
     - 39.2, 38.8 MHz/V
     - 33.3, 34.3 MHz/V
     - 45.0, 44.7 MHz/V
   * - Supply pushing, transformer and plain tank
     - -22.6, -18.1 MHz/V
     - -21.7, -16.5 MHz/V
     - -22.8, -18.3 MHz/V

The AM-FM row is not met. Most of both shifts comes from the pair's gate
capacitance, whose mean falls as the swing grows, and both tanks share it
(failure note 7.2). At ss_hot the plain tank does not sustain after the -25 %
step, so the bench gives no ratio there.

5.4 Corner crossings
--------------------

Each block's shortest bench was run once at the four crossings that the
specification's ranges allow (``make crossings``). doc/crossings.rst gives
every result and the run that made it.

6. Loop figures
===============

6.1 Model
---------

The model bench (``signoff sim signoff/pll.toml model --corner CORNER``)
measures the blocks at the corner, fits the model and runs it. It gave the
figures in the following table in the clean-clone run of ``.ci/run`` on this
edition (model, fitted to benches of the schematic blocks and the extracted
prescaler).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Bandwidth over the ends and centre of every band's window
     - 0.803 to 1.042 MHz
     - 0.634 to 0.876 MHz
     - 0.917 to 1.199 MHz
   * - Phase margin over the same points
     - 57.5 to 64.6°
     - 59.5 to 68.0°
     - 55.9 to 62.2°
   * - Relock after 1 ms of standby, channels 0, 19, 39
     - 4.76, 3.69, 2.82 us
     - 4.85, 4.03, 3.02 us
     - 2.07, 3.21, 2.10 us
   * - Cold lock with band search, channels 0, 19, 39
     - 46.1, 44.9, 43.7 us
     - 45.9, 45.6, 44.8 us
     - 44.8, 46.1, 44.4 us
   * - Locked ten-cycle floor with and without the DAC, channel 19
     - 1.10, 12.2 ppm
     - 1.18, 10.9 ppm
     - 1.46, 16.1 ppm
   * - Pump up and down (measured for the model)
     - 993, 989 uA
     - 811, 804 uA
     - 1238, 1244 uA
   * - Divider delay and PFD reset pulse (measured for the model)
     - 0.455 ns, 181 ps
     - 0.595 ns, 274 ps
     - 0.362 ns, 108 ps
   * - Wall time of the run
     - 151 s
     - 146 s
     - 164 s

On channel 0, relock at tt rose from 1.38 to 4.76 us and at ss_hot from 4.14
to 4.85 us against the previous edition's run, which simulated the prescaler's
schematic with estimated wire loads. This edition simulates its extraction with
the mended mc timing (section 5.2), and the model's divider delay and tuning
come from those benches. The row's limit is 5 us, so little margin is left; the
cause of the rise is not traced.

6.2 Control logic
-----------------

The logic bench (``signoff sim signoff/pll.toml logic``) closes pll_ctrl's loops
around the model with the tt parameters of tests/cases/model_tt.params. Its 15
cases passed (failures 0), and the Icarus reset test found no unknown output
(reset_unknowns 0) in 93 s.

6.3 Transistor loop
-------------------

The loop bench (``signoff sim signoff/pll.toml loop --corner CORNER``) gave the
figures in the following table in the clean-clone run of ``.ci/run`` on this
edition. Its blocks are schematic netlists except the prescaler, which is
extracted. Its settling run uses the oscillator and dividers fitted at the
corner, and its transistor run is the whole transistor deck over eight
reference cycles. The README (section 2.1) describes both runs and the
agreement.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - Band placed nearest vmid (model table, oscillator runs)
     - 14
     - 5
     - 26
   * - vctrl at lock and its distance from vmid (settling run)
     - 0.767 V, -0.131 V
     - 0.883 V, +0.030 V
     - 1.045 V, +0.103 V
   * - Kvco at lock (oscillator runs)
     - 40.2 MHz/V
     - 38.4 MHz/V
     - 40.7 MHz/V
   * - Fitted against whole-deck frequency at the preset (transistor run)
     - -7.4 ppm
     - -7.0 ppm
     - -23.8 ppm
   * - Unity gain and margin of the open loop (AC run)
     - 0.915 MHz, 60.0°
     - 0.847 MHz, 62.8°
     - 0.991 MHz, 60.6°
   * - Mean frequency error, last microsecond (settling run)
     - 7.93 ppm
     - 6.77 ppm
     - 4.18 ppm
   * - Agreement with the model on the phase step (settling run, model)
     - 15.6 % of 1.19 ns
     - 9.7 % of 1.34 ns
     - 11.4 % of 1.21 ns
   * - Divider periods off the loaded ratio (transistor run)
     - 0
     - 0
     - 0
   * - Phase error and vctrl correction (transistor run)
     - 1.04 ns, +186 mV
     - 0.99 ns, +160 mV
     - 1.49 ns, +271 mV
   * - DAC code against its edge's error (transistor run)
     - 0.004 period
     - 0.004 period
     - 0.004 period
   * - Pump node, lowest and highest (both runs)
     - 0.724, 1.075 V
     - 0.843, 1.132 V
     - 0.993, 1.491 V
   * - Power of the analog blocks (transistor run)
     - 24.7 mW
     - 20.6 mW
     - 30.8 mW
   * - Wall time of the bench
     - 664 s
     - 637 s
     - 740 s

The frequency error over the last microsecond moves by a few ppm with the point
at which the run ends, because the fitted divider's edges still fall on the
run's time steps (failure note 5.15). At ff_cold the pump node reached 1.491 V
in the transistor run's phase correction, 0.7 mV above the pump's compliance
(vdd - 0.4 V at that corner's 1.89 V), and the bench printed so; no row
bounds it, and it is not mended in this edition. The power rose from 11.7 mW
at the first loop, mostly through the DAC's always-on current (9.3 mW at tt)
and the varactor's bias ladder (2.0 mW).

7. Limits of this edition
=========================

``signoff/pending``, which CI prints, lists every row, cell and fault of the
specification that this edition does not meet or build, with its reason. In
short:

- Not built: the noise budget (jitter row), the fractional spur analysis over
  the 40 channels (spur row), the logic's OpenROAD flow (logic_setup,
  logic_hold, logic_route and logic_power, hence total_power_mw), the
  gate-level run of the routed logic (design review R8), and the comparison of
  the model with the whole transistor deck settled in one run.
- Unmet: the AM-FM row (ratio 0.682 at tt and 0.677 at ff_cold against 0.25,
  none at ss_hot; section 5.3 and failure note 7.2, after three recorded
  attempts). The oscillator fault that should fail it (the bank switches'
  length) cannot be shown caught while the row already fails.
- Open at the corner crossings, outside the sign-off corners
  (doc/crossings.rst): the DAC's step between codes -1 and +1 (+20.5 LSB at
  ss_cold, -18.7 LSB at ff_hot), the bias block's start-up leg still on below
  0 °C, the stretch row cold_lock at 60.9 us at ss_rclow, and the drawn
  prescaler's latest mc at 2.75 GHz 18.1 and 14.2 ps short of the counter's
  0.6 ns budget at ss_cold and ss_rclow, where the counter's own mc still
  arrives about 150 ps before it.

Only the prescaler is drawn. Every other block is a schematic netlist, and the
figures of this datasheet say which they come from.
