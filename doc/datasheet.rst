.. ----------------------------------------------------------------------------
.. datasheet.rst   aubade-tank PLL datasheet, first transistor loop
.. ----------------------------------------------------------------------------

==========================================================
aubade-tank: 2.4 GHz ISM fractional-N PLL on SKY130
==========================================================

1. Description
==============

aubade-tank is the local oscillator of a duty-cycled 2.45 GHz transceiver. It
synthesises 2.402 to 2.480 GHz in 2 MHz channels from a 100 MHz reference with a
ratio of 24.02 to 24.80, at 1.8 V ±5 % from -40 to 85 °C. A tri-state PFD with a
reset delay drives a current-steering charge pump of 400 uA into a passive
third-order filter. The divider is a CML divide-by-2/3 prescaler followed by a
TSPC pulse-swallow counter, and a third-order MASH 1-1-1 modulator moves the
ratio by -3 to +4. A DAC injects the negative of the modulator's accumulated
error into the pump output for a window of four prescaler periods.

The oscillator is a capacitively coupled NMOS cross-coupled pair on a 9:2
transformer. Its distributed-bias varactor and 5-bit MIM bank sit on the
secondary, which swings at 2/9 of the primary, so tail and supply changes barely
move the varactor's mean capacitance (transformer-VCO reference, section 2; the
distributed bias follows the linear-tuning reference, section II).

This edition of the datasheet covers the first transistor loop at the typical
corner. Every figure names the run that made it, and every figure comes from
schematic netlists (no block is drawn yet).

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
     - Seven-slice distributed-bias cap_var_lvt and 5-bit MIM bank on the secondary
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
     - TSPC pulse-swallow counter, ratio loaded at terminal count, 4-period window
     - 180
   * - pfd
     - vdd vss ref div up upb dn dnb en
     - Tri-state PFD with dynamic flip-flops and a sized reset delay
     - 42
   * - cp
     - vdd vss up upb dn dnb out ib en
     - Current-steering pump of 400 uA with a held dump node and a 12 % sink offset
     - 27
   * - qdac
     - vdd vss q0 ... q8 win out ib en
     - Offset-binary cancellation DAC, LSB Icp/512, unit current from the pump's bias
     - 42
   * - lpf
     - vdd vss in vctrl park vmid
     - Passive third order: R1 11 kohm, C1 60 pF, C2 2.2 pF, R3 1 kohm, C3 0.2 pF
     - 8

The modulator ``rtl/mash111.sv`` holds three 24-bit accumulators clocked on the
falling edge of divout. Each step presents the next ratio ndiv (loaded by the
counter at the following terminal count) and qerr, which is round(64 E) for the
error E accumulated before that step, in VCO periods. The DAC uses qerr during the
window after the next terminal count, which is exactly the error of that edge.

3. Operating corners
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

4. Loop at the three corners
============================

The loop bench (``signoff sim signoff/pll.toml loop --corner CORNER``) measured the
figures in the following table on schematic netlists. Its settling run uses the
oscillator and dividers fitted at the corner, and its transistor run is the whole
transistor deck over eleven reference cycles. The README (section 2.1) describes
both runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (run)
     - tt
     - ss_hot
     - ff_cold
   * - Band found for 2.440 GHz (oscillator runs)
     - 15
     - 6
     - 27
   * - vctrl at lock (settling run)
     - 0.962 V
     - 1.146 V
     - 1.171 V
   * - Kvco at lock (oscillator runs)
     - 37.4 MHz/V
     - 35.9 MHz/V
     - 38.9 MHz/V
   * - Varactor load on vctrl (AC run)
     - 7.52 pF
     - 4.38 pF
     - 7.82 pF
   * - Pump current up and down (operating points)
     - 400.8, 399.4 uA
     - 326.6, 324.7 uA
     - 499.4, 502.9 uA
   * - Unity-gain frequency and phase margin (AC run)
     - 0.835 MHz, 46.7°
     - 0.819 MHz, 53.2°
     - 0.923 MHz, 45.6°
   * - Divider lag at lock (settling run)
     - 1.20 ns
     - 1.33 ns
     - 1.28 ns
   * - Mean frequency error, last microsecond (settling run)
     - 2.10 ppm
     - 0.56 ppm
     - 0.57 ppm
   * - Divider periods matching the loaded ratio (transistor run)
     - 10 of 10
     - 10 of 10
     - 10 of 10
   * - Phase error and vctrl correction (transistor run)
     - 1.07 ns, +23.0 mV
     - 1.06 ns, +7.7 mV
     - 1.54 ns, +75.2 mV
   * - Power of the analog blocks (transistor run)
     - 11.69 mW
     - 10.52 mW
     - 14.12 mW

The pump current follows the V/R reference, so Icp·R1 holds where Icp alone moves
by -18 and +25 %. The phase margin at tt and ff_cold is below the 50° of the
specification's row, which the model will judge, because the varactor loads vctrl
with more than the planned 1.5 to 4 pF (design review, finding R2).

5. Limits of this edition
=========================

The model, the control logic, the noise budget, the plain-tank reference and the
drawn prescaler are not built yet. Every row, cell and fault of the specification
that they serve is listed with its reason in ``signoff/pending``, which CI prints.
