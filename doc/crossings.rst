.. ----------------------------------------------------------------------------
.. crossings.rst   Block benches at the corner crossings
.. ----------------------------------------------------------------------------

==========================================================
aubade-tank: block benches at the corner crossings
==========================================================

1. Crossings
============

The sign-off corners pair slow devices with heat and high passives (ss_hot) and
fast devices with cold and low passives (ff_cold). The specification's ranges
(1.8 V ±5 %, -40 to 85 °C, every device and passive corner) also allow the four
crossings in the following table. Each block's shortest bench was run once at
each of them, outside CI, on schematic netlists. Every run here was made before
the prescaler's coupling capacitors and clock pairs were widened (failure note
2.14), and none was repeated after it.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 12 14 44

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Configuration and corner
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
     - ``signoff/pll.toml --corner ss_hot --at temp=-40``
   * - ff_hot
     - ff
     - 1.71 V
     - 85 °C
     - low
     - ``signoff/pll.toml --corner ff_cold --at temp=85 --at vdd=1.71``
   * - ss_rclow
     - ss
     - 1.71 V
     - 85 °C
     - low
     - ``crossings/crossings.toml --corner ss_rclow``
   * - ff_rchigh
     - ff
     - 1.89 V
     - -40 °C
     - high
     - ``crossings/crossings.toml --corner ff_rchigh``

``--at`` sets only the temperature, the supply and parameters, and commas within
one ``--at`` make a sweep, so ff_hot takes two ``--at`` options. The passive
corner cannot be changed that way. ``crossings/crossings.toml`` includes
``signoff/pll.toml`` and adds the corners ss_rclow and ff_rchigh. It lies outside
``signoff/`` so that no sign-off run reads it.

The deck header that signoff writes (the head of ``run.sp`` for a deck bench,
``header.spice`` for a command bench) was read for every crossing. It includes
the kit's ``parameters_fet_``, ``parameters_res_`` and ``parameters_cap_`` files
of the crossing, ``corners/ss.spice`` or ``corners/ff.spice`` with its
``specialized_cells.spice``, and ``rescap/res_X__cap_X.spice`` with its
``__lin`` twin, then ``.temp`` and the supply. At ss_rclow these are
``parameters_fet_ss``, ``parameters_res_low``, ``parameters_cap_low`` and
``res_low__cap_low``, and at ff_rchigh ``parameters_fet_ff``,
``parameters_res_high``, ``parameters_cap_high`` and ``res_high__cap_high``. The
``--at`` crossings keep the passive files of their corner (high for ss_cold, low
for ff_hot).

2. Benches
==========

The bench run for each block is listed in the following table, with the
reason it was chosen.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Block
     - Bench
     - What it shows
   * - bias
     - bias_currents
     - Start-up from a 2 us supply ramp, the four outputs into their consumers,
       vmid, Icp·R1 and the disabled state (2 s)
   * - vco_core, xfmr, vco_tune
     - vco_start
     - Start on bands 0 and 31 at 16 uA, 20 % under the nominal bias, and the
       pair's Vds and Vgd at the nominal bias (1 min)
   * -
     - vco_bank
     - The bank rows bank_low, bank_high and bank_overlap over every band (3 min)
   * - div23, cml2cmos
     - div23_ratio
     - Division by 2 and by 3 at 2.44 GHz, the buffer's edges, duty and power
       (9 s)
   * -
     - div23_window
     - The window in which mc must reach the prescaler, at 2.44 and 2.75 GHz
       (75 s)
   * - counter
     - counter_ratio
     - Ratios 21 to 28 behind the prescaler at 2.44 and 3.0 GHz, the DAC window
       and the mc delay (2.5 min)
   * - pfd
     - pfd_reset
     - Reset pulse, polarity, output skew and the clear in standby (15 s)
   * - cp
     - cp_current
     - Up and down currents, mismatch, offset sink and leakage over the output
       range (2 s)
   * - qdac
     - qdac_gain
     - Charge per LSB against Icp·T_vco/64, codes on both sides of the sign
       change and the held code (1 min)
   * - lpf
     - lpf_ac
     - Impedance, zero and poles, open-loop unity gain and margin for Kvco 28
       to 45 MHz/V, and the park switch (4 s)

div23_speed (the prescaler's frequency sweep, 1.5 min) was run as well. The
prescaler had no layout when these runs were made, so its benches ran on the
schematic. The model bench was run at each crossing for the rows of the model
(section 4).

``make crossings`` runs the benches at the crossings, one simulation at a time.
Its variables are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Variable
     - Meaning
   * - CROSSINGS
     - Crossings to run, by default ``ss_cold ff_hot ss_rclow ff_rchigh``
   * - CROSS_BENCHES
     - Benches to run, by default the ten of the table above
   * - CROSS_FLAGS
     - Further options of ``signoff sim``, such as ``--schematic``

A run fails when ``signoff sim`` exits non-zero, when its run log holds an
error line of the bench, or when a figure named for errors (count_errors) is
not zero. Failed measures that a bench lists in may_fail are left to signoff. Each run appends its verdict, wall time and command to
``build/crossings.txt`` and keeps its deck and log in
``build/cross-BENCH-CROSSING/``. Once the prescaler has a layout,
``make crossings CROSS_BENCHES="div23_ratio div23_window counter_ratio"`` reruns
its benches on the extracted netlist, and ``CROSS_FLAGS=--schematic`` keeps them
on the schematic.

3. Block results
================

Every figure in this section comes from schematic netlists. Every crossing run
passed its bench's own checks (exit 0 and no error line). The tt, ss_hot and
ff_cold columns are reference runs of the same benches made for comparison
(``signoff sim signoff/pll.toml BENCH --corner C -j 1 --out build/base-BENCH-C``)
unless a cell names the datasheet. Section 6 lists the commands and wall times.

3.1 Bias
--------

The bias block gave the figures in the following table (bias_currents).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - ib_vco, ib_div, ib_buf (uA)
     - 20.10
     - 19.41
     - 23.61
     - 18.05
     - 28.13
     - 28.94
     - 23.28
   * - ib_cp (uA)
     - 39.93
     - 32.54
     - 50.13
     - 34.50
     - 42.73
     - 43.34
     - 37.64
   * - vmid (V)
     - 0.898
     - 0.853
     - 0.943
     - 0.853
     - 0.853
     - 0.852
     - 0.943
   * - Icp·R1 (V)
     - 3.97
     - 3.76
     - 4.19
     - 3.78
     - 3.77
     - 3.77
     - 4.18
   * - ib_vco reaching 18 uA on the ramp (us)
     - 1.53
     - 1.57
     - 1.51
     - 1.98
     - 1.45
     - 1.47
     - 1.86
   * - Power (mW)
     - 0.308
     - 0.260
     - 0.393
     - 0.257
     - 0.362
     - 0.367
     - 0.343
   * - Disabled, all outputs (nA)
     - 0.028
     - 0.079
     - 0.021
     - 0.020
     - 0.082
     - 0.079
     - 0.021

Icp·R1 stays within 5 % of tt at every crossing, inside the ±8 % the filter
was designed for. The 20 uA outputs span 18.0 to 28.9 uA, and the start-up leg
stays on below 0 °C (section 5.2).

3.2 Oscillator
--------------

The oscillator gave the figures in the following table (vco_start with its own
ideal 16 uA and 20 uA bias, and vco_bank with 20 uA). The tt, ss_hot and
ff_cold columns of vco_bank are those of the datasheet (section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Band 0 and 31 at 16 uA, vctrl 0.4 V (GHz)
     - 2.603, 2.243
     -
     -
     - 2.491, 2.136
     - 2.730, 2.364
     - 2.741, 2.376
     - 2.481, 2.125
   * - Swing, bands 0 and 31 at 16 uA (V)
     - 0.515, 0.346
     -
     -
     - 0.538, 0.368
     - 0.486, 0.300
     - 0.501, 0.317
     - 0.525, 0.376
   * - Largest Vds and Vgd of the pair (V)
     - 1.538, 1.219
     -
     -
     - 1.546, 1.243
     - 1.470, 1.140
     - 1.571, 1.181
     - 1.461, 1.253
   * - Power at 20 uA (mW)
     - 7.51
     -
     -
     - 6.06
     - 7.59
     - 7.55
     - 7.09
   * - Bank, lowest and highest (GHz)
     - 2.244, 2.654
     - 2.137, 2.524
     - 2.364, 2.794
     - 2.137, 2.532
     - 2.365, 2.785
     - 2.377, 2.794
     - 2.127, 2.528
   * - Adjacent band overlap (%)
     - 205
     - 122
     - 289
     - 152
     - 238
     - 170
     - 211
   * - Kvco over every band and the window (MHz/V)
     - 31.9 to 49.0
     - 24.9 to 40.5
     - 36.0 to 55.6
     - 28.7 to 44.4
     - 39.1 to 59.0
     - 37.3 to 55.7
     - 26.9 to 42.5

The oscillator starts on both end bands at every crossing. The bank's bottom at
ss_rclow (2.377 GHz) lies 2.6 MHz under the 2.38 GHz of the row bank_low
(section 5.3).

3.3 Prescaler and buffer
------------------------

The prescaler and its buffer gave the figures in the following table
(div23_ratio, div23_window and div23_speed, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Ratios with mc low and high
     - 2.000, 3.000
     -
     -
     - 2.000, 3.000
     - 2.000, 3.000
     - 2.000, 3.000
     - 2.000, 3.000
   * - Buffer rise and fall, 10 to 90 % (ps)
     - 52.8, 52.3
     -
     -
     - 65.2, 56.0
     - 53.1, 52.8
     - 64.7, 62.3
     - 44.5, 44.6
   * - Buffer duty, divide by 2 and by 3 (%)
     - 53.9, 69.3
     -
     -
     - 50.2, 66.7
     - 54.4, 69.7
     - 52.3, 68.4
     - 53.8, 69.2
   * - Power of prescaler and buffer (mW)
     - 3.71, 0.69
     -
     -
     - 3.26, 0.63
     - 3.71, 0.66
     - 3.55, 0.64
     - 3.69, 0.74
   * - mc window at 2.44 GHz, from the buffer edge (ps)
     - -64 to 750
     -
     -
     - -120 to 691
     - -59 to 753
     - -142 to 672
     - -18 to 795
   * - mc window at 2.75 GHz (ps)
     - -88 to 633
     -
     -
     - -148 to 574
     - -78 to 644
     - -161 to 555
     - -41 to 685
   * - Highest input frequency of the sweep passed (GHz)
     -
     -
     -
     - 4.0
     - 4.0
     - 4.0
     - 4.0

The prescaler divides correctly at every crossing and passes the whole sweep to
4.0 GHz. The latest mc at 2.75 GHz (555 ps at ss_rclow) lies 178 ps after the
counter's slowest mc (section 3.4).

3.4 Counter
-----------

The counter gave the figures in the following table (counter_ratio, behind the
prescaler and buffer).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Periods off the set ratio, 2.44 and 3.0 GHz
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Window at the DAC (VCO periods)
     - 2.00 to 2.02
     - 2.02 to 2.07
     - 1.99 to 2.01
     - 1.97 to 2.03
     - 2.00 to 2.03
     - 2.02 to 2.06
     - 1.99 to 2.01
   * - Latest mc after the clock edge (ns)
     - 0.289
     - 0.377
     - 0.229
     - 0.377
     - 0.276
     - 0.377
     - 0.228
   * - Power (mW)
     - 0.405
     - 0.368
     - 0.440
     - 0.351
     - 0.375
     - 0.368
     - 0.441

Every ratio from 21 to 28 is counted, the swallowed cycle stays in the last
prescaler period, and mc arrives 0.22 ns or more inside the 0.6 ns allowed.

3.5 Detector
------------

The detector gave the figures in the following table (pfd_reset, loaded by the
pump).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Reset pulse, edges together (ps)
     - 147
     - 227
     - 83
     - 200
     - 112
     - 227
     - 83
   * - Polarity on ±100 ps and ±1 ns
     - right
     - right
     - right
     - right
     - right
     - right
     - right
   * - Skew of up and dn to their complements (ps)
     - 65, 51
     - 71, 52
     - 67, 55
     - 105, 85
     - 70, 46
     - 71, 52
     - 67, 55
   * - up 1 ns after en falls (V)
     - 0.000
     - 0.436
     - 0.000
     - 0.393
     - 0.002
     - 0.436
     - 0.000

At both slow corners up is still falling 1 ns after en drops and is low by
1.5 ns (section 5.6).

3.6 Pump
--------

The pump gave the figures in the following table (cp_current, fed by an ideal
40 uA reference, so Icp here does not follow the bias block).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Up and down at 0.9 V (uA)
     - 995, 991
     - 994, 998
     - 991, 985
     - 955, 963
     - 1006, 1004
     - 994, 998
     - 991, 985
   * - Mismatch over 0.4 V to vdd - 0.4 V (%)
     - 1.98
     - 2.90
     - 2.62
     - 2.14
     - 2.87
     - 2.90
     - 2.62
   * - Offset sink (uA)
     - 119.6
     - 121.1
     - 117.3
     - 117.9
     - 120.6
     - 121.1
     - 117.3
   * - Off-state leakage (nA)
     - 0.011
     - 0.084
     - 0.009
     - 0.009
     - 0.109
     - 0.084
     - 0.009

The pump holds at every crossing. Its leakage stays under the 0.5 nA of the plan
at 85 °C. The pump and its bench hold no kit resistor or capacitor, so the
passive crossings repeat ss_hot and ff_cold exactly.

3.7 DAC
-------

The DAC gave the figures in the following table (qdac_gain, the DAC as
designed). The sign step is the charge between codes -1 and +1 beyond its
two LSB.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Charge per LSB over Icp·T_vco/64
     - 1.010
     - 0.990
     - 0.978
     - 0.927
     - 1.003
     - 1.002
     - 0.940
   * - Sign step (LSB)
     - -0.24
     - +4.13
     - -3.63
     - +20.50
     - -18.65
     - +3.75
     - -4.33
   * - Charge at code 0 (fC)
     - -0.1
     - +68.5
     - -29.9
     - +163.9
     - -61.8
     - +67.3
     - -12.1
   * - Power (mW)
     - 9.33
     - 7.26
     - 12.05
     - 6.85
     - 9.86
     - 9.57
     - 9.06
   * - Current when disabled (nA)
     - 10
     - 28
     - 3
     - 1
     - 1256
     - 28
     - 3

The step between codes -1 and 0 moved by about 20 LSB at ss_cold and ff_hot.
Section 5.1 gives the cause and the mend that was tried.

3.8 Filter
----------

The filter gave the figures in the following table (lpf_ac, Icp from the
corner's own bias through the pump's 24.9:1, margin over Kvco 28 to 45 MHz/V and
a varactor of 4 to 16 pF).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Icp (mA)
     - 0.994
     - 0.810
     - 1.248
     - 0.859
     - 1.066
     - 1.079
     - 0.937
   * - Open-loop unity gain (MHz)
     - 0.66 to 1.10
     - 0.61 to 1.03
     - 0.70 to 1.18
     - 0.62 to 1.04
     - 0.64 to 1.07
     - 0.64 to 1.06
     - 0.67 to 1.14
   * - Phase margin (deg)
     - 55.3 to 70.2
     - 54.0 to 70.6
     - 56.5 to 69.7
     - 54.8 to 70.6
     - 56.9 to 69.6
     - 57.1 to 69.6
     - 53.0 to 70.4
   * - Zero (kHz)
     - 131
     - 100
     - 176
     - 106
     - 167
     - 169
     - 105
   * - Park switch (ohm) and parking to 10 mV (us)
     - 474, 3.84
     - 703, 5.03
     - 300, 2.82
     - 811, 4.70
     - 484, 3.03
     - 702, 3.07
     - 301, 4.69

The filter's passive values follow the passive corner alone, so ss_cold and
ff_rchigh share ss_hot's capacitors and ff_hot and ss_rclow share ff_cold's. The
least margin of this bench (53.0° at ff_rchigh, Kvco 45 MHz/V and 16 pF) lies
under the 55° the filter was designed for, while the model's margin with the
measured Kvco stays at 54.8° or more (section 4).

4. Rows at the crossings
========================

The rows that the crossings' runs measure are listed in the following table
(vco_bank on the schematic, and the model bench fitted at the crossing to
schematic benches, with the DAC as designed). Every row holds except the
stretch row cold_lock at ss_rclow, but the model's relock and cold-lock figures
leave out the DAC's charge at code 0, with which the relock row is not met
(datasheet section 11.2). Section 5.9 repeats the model's rows with
the DAC mend that was tried. The jitter and spur rows are not measured yet
(``signoff/pending``), and the AM-FM bench was not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Row
     - Limit
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - bank_low
     - at most 2.38 GHz
     - 2.137
     - 2.365
     - 2.377
     - 2.127
   * - bank_high
     - at least 2.50 GHz
     - 2.532
     - 2.785
     - 2.794
     - 2.528
   * - bank_overlap
     - at least 30 %
     - 152
     - 238
     - 170
     - 211
   * - bandwidth (model)
     - 0.6 to 1.4 MHz
     - 0.714 to 0.905
     - 0.875 to 1.139
     - 0.871 to 1.087
     - 0.749 to 0.992
   * - phase_margin (model)
     - at least 50°
     - 60.0
     - 55.7
     - 60.1
     - 54.8
   * - relock (model)
     - at most 5 us
     - 4.88
     - 2.90
     - 3.76
     - 4.88
   * - cold_lock (model, stretch)
     - at most 50 us
     - 47.3
     - 45.4
     - 60.9
     - 47.2

The model also measured the pump at 825 and 823 uA (ss_cold), 1075 and 1075 uA
(ff_hot), 1075 and 1084 uA (ss_rclow) and 933 and 926 uA (ff_rchigh), and
Kvco from 28.0 MHz/V (ff_rchigh) to 58.7 MHz/V (ff_hot).

5. Findings
===========

5.1 DAC step at the sign change (open, mend withdrawn)
------------------------------------------------------

At ss_cold the charge between codes -1 and +1 was 20.5 LSB above its two LSB,
and at ff_hot 18.7 LSB below. The DAC's sinks were each of their own width and
length, trimmed to their weights at tt. Devices of different sizes fall in
different bins of the kit's model, and their corner and temperature shifts
differ. At a fixed gate voltage and 0.5 V drain, bit 8 over the sum of bits 0
to 7 was 0.994 at tt, 1.082 at ss_cold and 0.924 at ff_hot, and bit 8 over
bit 7, both 0.5 um long, went from 1.997 to 2.108 and 1.911. The sinks' diode
(2.97/1 um) drifted against the sinks in the same way, by -7.8 % at ss_cold and
+4.5 % at ff_hot.

The mend made every sink, the bleed and the diode of one finger (0.905/0.5 um,
bit 5's device), with finger counts that keep the static weights of tt (4, 7,
15, 30, 58, 100, 203, 413 and 832 for bits 0 to 8, and 30 for the bleed). Bit
8's count centres the sign step at tt. The short fingers threw about 25 mV onto
the sinks' gate line at a sign change, three times the old kick, and the line
was still 7 mV low at the next window 5 ns later. The diode was therefore
doubled to 98 fingers on twice the current (xpnb m=16), which brings the line
back within 1.5 mV. With the code changing in every window, as in the model's
DAC deck, the first window after a swing from +100 to -100 then differs from a
held window by 2 LSB (4 LSB as designed, 12 LSB with the single diode).

The DAC gave the figures in the following table with the mend (commit bcd9a29,
qdac_gain run as ``signoff sim signoff/pll.toml qdac_gain --corner C -j 1 --out
build/mend-qdac_gain-C`` and with the crossings' own configurations, 50 to 60 s
a point).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Charge per LSB over Icp·T_vco/64
     - 0.989
     - 0.972
     - 0.976
     - 1.007
     - 0.949
     - 0.950
     - 0.980
   * - Sign step (LSB)
     - -0.16
     - -0.84
     - -0.28
     - -0.57
     - +0.09
     - -0.37
     - -0.78
   * - Charge at code 0 (fC)
     - -2.4
     - +85.5
     - -134.4
     - +7.4
     - +33.4
     - +152.6
     - -157.7
   * - Held code against its settled charge (LSB)
     - 0.04
     - 0.13
     - 0.03
     - 0.19
     - 0.10
     - 0.11
     - 0.04
   * - Power (mW)
     - 9.58
     - 7.44
     - 12.61
     - 7.45
     - 9.79
     - 9.68
     - 9.63
   * - Current when disabled (nA)
     - 11
     - 29
     - 4
     - 2
     - 1259
     - 29
     - 4

With the mend the step stays within 0.9 LSB and the charge per LSB within
5.1 % of Icp at every corner and crossing, against 20.5 LSB and 7.3 % as
designed. The charge at code 0 spans -158 to +153 fC (-62 to +164 fC as
designed), which moves the static phase offset by at most 0.17 ns against its
1.2 ns, and the DAC's power at tt rose by 0.25 mW. Every row of the model held
with the mend (section 5.9), but the transistor loop at tt then gave 10.29 ppm
against the 10 ppm of the rows lock_tt and lock. The mend and its three rows
on the step (±2 LSB at every corner, at ss_cold and at ff_hot) were therefore
withdrawn, and the DAC stays as designed. qdac_gain keeps printing the step
(sign_step_lsb), which no row reads. The mend can return once the loop's lock
figure has margin at tt.

5.2 Bias start-up leg on below 0 °C (open)
------------------------------------------

The start-up pull-down (xsu_n, 1/0.5 um) holds its node low only when ng is well
above its threshold. Below 0 °C it is not, so the start-up transistor keeps
sinking 0.2 to 4.4 uA from pg and the outputs follow the supply. At ss_cold the
output current runs from 14.7 uA at 1.62 V through 18.1 uA at 1.71 V to
25.7 uA at 1.89 V, and at ff_rchigh from 16.4 uA at 1.71 V to 23.3 uA at
1.89 V. At tt the leg adds 1.6 uA at 1.89 V. These are operating points of a
copy of the bias_currents deck swept from 1.62 to 1.98 V. A pull-down of the
core diode's own size (8/2 um) turns the leg off at every point swept, and the
outputs then hold within 6 % over that range, but the beta multiplier alone
gives 13.9 uA at ss_cold and 14.0 uA at ff_rchigh. That is under the 16 uA at
which vco_start shows start-up, and the oscillator, prescaler and buffer
benches are fed from ideal sources, so the mend was not made. The oscillator's
start at 14 uA and -40 °C must be shown first.

5.3 Bank bottom at ss_rclow
---------------------------

At ss_rclow band 31 reaches 2.3774 GHz at vctrl 0.4 V, 2.6 MHz under the row's
2.38 GHz. vco_bank reads the frequency 7 to 17 ns after its kick. A 75 ns run of
that point read 2.3779 GHz from 50 ns on (105 ppm higher), so the row holds by
2.1 MHz. The bank's bottom is set in vco_tune by the MIM bank and the fixed
capacitance. No change is proposed while the row holds.

5.4 Cold lock at ss_rclow (stretch row)
---------------------------------------

The model's cold lock with band search took 60.9 us on channel 0 at ss_rclow,
against the stretch goal of 50 us, before and after the DAC mend (channel 19
took 51.7 us before it and 45.3 us after). ss_rclow puts the
bank highest (band 31 at vmid is 2.398 GHz), so channel 0 sits near the end of
the bank. The cause was not traced further here. The row gates nothing.

5.5 Relock margin at the cold crossings
---------------------------------------

Relock on channel 0 took 4.88 us at both ss_cold and ff_rchigh, against 5 us.
Both crossings pair -40 °C with high passives, where the model's bandwidth on
the lowest bands is least (0.714 and 0.749 MHz).

5.6 Detector clear in standby
-----------------------------

At ss_hot, ss_cold and ss_rclow up is at 0.39 to 0.44 V 1 ns after en falls. At
ss_cold it was below 12 mV 0.5 ns later (a copy of the deck sampled every
0.5 ns). The minimum pull-up that holds the reset in standby (xmr3p,
0.42 um) sets this time. The bench reads the clear from 1 ns on and checks only
that up stays low afterwards, which it does. Standby lasts far longer, so
nothing was changed.

5.7 Disabled currents at ff_hot
-------------------------------

The disabled DAC draws 1.26 uA at ff_hot (28 nA at ss_hot, 10 nA at tt), and the
disabled bias block 0.96 uW. No row bounds the standby current.

5.8 Oscillator at the bias it gets
----------------------------------

The oscillator's benches feed 16 or 20 uA, while the bias block gives 28.1 uA
at ff_hot and 28.9 uA at ss_rclow. The nominal-bias run of vco_start was
repeated with those currents in a copy of the deck (band 0, vctrl at vdd -
0.4 V). The swing rose to 1.20 and 1.32 V, the power to 10.5 and 10.7 mW, and
the pair's largest Vds and Vgd to 1.643 and 1.532 V (ff_hot) and 1.752 and
1.641 V (ss_rclow), against 1.470 and 1.571 V of Vds at 20 uA.

5.9 Model and loop with the DAC mend
------------------------------------

The model bench was rerun with the DAC mend at the three corners and the four
crossings (``signoff sim CONFIG model --corner C --samples 0 -j 1 --out
build/cross-model-mend-C``, fitted to schematic benches). It gave the figures in
the following table. Every row of the model holds, except the stretch row
cold_lock at ss_rclow on channel 0, which is unchanged by the mend (section
5.4).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - DAC charge per LSB, code changing every window, over Icp/128
     - 0.998
     - 0.994
     - 0.963
     - 1.031
     - 0.937
     - 0.955
     - 0.977
   * - Bandwidth (MHz)
     - 0.804 to 1.043
     - 0.634 to 0.877
     - 0.918 to 1.201
     - 0.714 to 0.905
     - 0.875 to 1.139
     - 0.871 to 1.087
     - 0.749 to 0.992
   * - Least phase margin (deg)
     - 57.5
     - 59.5
     - 55.8
     - 60.0
     - 55.7
     - 60.1
     - 54.8
   * - Relock, channels 0, 19, 39 (us)
     - 1.39, 3.30, 1.29
     - 4.14, 2.69, 2.11
     - 2.08, 2.54, 1.97
     - 4.88, 0.89, 2.81
     - 1.65, 2.93, 1.15
     - 3.73, 3.92, 3.23
     - 4.88, 4.54, 3.47
   * - Cold lock, channels 0, 19, 39 (us)
     - 45.9, 46.9, 45.6
     - 44.9, 43.1, 45.3
     - 45.3, 45.0, 43.5
     - 46.3, 47.3, 47.1
     - 45.5, 45.3, 44.9
     - 60.9, 45.3, 44.4
     - 47.2, 46.3, 46.4
   * - Locked ten-cycle floor with and without the DAC (ppm)
     - 1.25, 13.9
     - 1.52, 11.1
     - 1.78, 15.6
     - 1.52, 11.5
     - 2.43, 15.2
     - 2.17, 16.5
     - 1.17, 10.6
   * - Wall time
     - 193 s
     - 171 s
     - 193 s
     - 225 s
     - 170 s
     - 169 s
     - 197 s

Before the mend the model's DAC deck read 1.031 at tt (the model parameters of
``tests/cases/model_tt.params``), and 0.962, 0.998, 1.010 and 0.961 at the four
crossings. The least charge per LSB is now 0.937 at ff_hot, within the 10 % the
plan allows, and the ten-cycle floor there rose from 2.06 to 2.43 ppm. A first
diode of 47 fingers on the old current read 1.082 at tt and lengthened the cold
lock at tt to 54.3 us (section 5.1), which led to the doubled diode.

The transistor loop at tt (``signoff sim signoff/pll.toml loop --corner tt -j 1
--out build/mend-loop-tt``, 1208 s) gave a mean frequency error of 10.285 ppm
over the last microsecond with the mend, against 9.25 ppm for the DAC as
designed (the loop bench of that edition, and again in a copy of this tree with the
old DAC, ``--out build/old-loop-tt``, whose settling run took 1088 s), and so
missed the rows lock_tt and lock. It
met agreement (12.5 %) and power (24.98 mW), counted no divider period wrong,
and gave a phase error of 1.45 ns with a correction of 238 mV. That figure
moves by a few ppm with small changes to the run (datasheet, section 12.3), and
the mend moved it over the limit.

5.10 Drawn prescaler at the crossings
-------------------------------------

Once the prescaler was drawn (``layout/div23.tcl``), div23_ratio, div23_window
and counter_ratio were run again at the four crossings on its extracted netlist
(``make crossings`` with ``CROSS_BENCHES="div23_ratio div23_window
counter_ratio"``; ``signoff`` extracts the layout for every run). They gave the
figures in the following table (extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - Ratios with mc low and high (div23_ratio)
     - 2, 3
     - 2, 3
     - 2, 3
     - 2, 3
   * - Power of the prescaler (div23_ratio, mW)
     - 3.163
     - 3.753
     - 3.548
     - 3.677
   * - mc window at 2.75 GHz, earliest to latest (div23_window, ps)
     - -75 to 582
     - -40 to 686
     - -97 to 586
     - +0.1 to 725
   * - Latest mc less the counter's 0.6 ns budget (row mc_margin, ps)
     - -18.1
     - +85.9
     - -14.2
     - +125.3
   * - Counter's latest mc after its clock edge (counter_ratio, ns)
     - 0.434
     - 0.330
     - 0.433
     - 0.280
   * - Counter's miscounts (counter_ratio)
     - 0
     - 0
     - 0
     - 0

The prescaler divides by 2 and by 3 at every crossing. The project's row
mc_margin (signoff/pll.toml) is missed at ss_cold and ss_rclow, by 18.1 and
14.2 ps, so div23_window reads FAIL there for that row alone. Its 0.6 ns is a
budget for the counter. The counter's own mc arrives by 0.434 ns at those
crossings, about 150 ps before the latest mc the prescaler accepts, and
counter_ratio counts every ratio from 21 to 28 without error. The window is
not mended in this edition; ``signoff/pending`` lists it
(crossings-mc-margin). The ff_rchigh counter run took 140 s and the others 28
to 376 s each.

6. Runs
=======

The crossing runs are listed in the following table with their wall times. Two
simulations ran at a time. ``C`` stands for the configuration and corner of the
crossing (section 1), and every command ends in ``-j 1 --out
build/cross-BENCH-CROSSING BENCH``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - ss_cold
     - ff_hot
     - ss_rclow
     - ff_rchigh
   * - bias_currents
     - 2 s
     - 2 s
     - 3 s
     - 3 s
   * - vco_start
     - 54 s
     - 57 s
     - 59 s
     - 55 s
   * - vco_bank
     - 192 s
     - 188 s
     - 198 s
     - 197 s
   * - div23_ratio
     - 8 s
     - 8 s
     - 9 s
     - 8 s
   * - div23_window
     - 75 s
     - 74 s
     - 68 s
     - 73 s
   * - div23_speed
     - 76 s
     - 83 s
     - 94 s
     - 78 s
   * - counter_ratio
     - 140 s
     - 129 s
     - 130 s
     - 150 s
   * - pfd_reset
     - 12 s
     - 13 s
     - 16 s
     - 18 s
   * - cp_current
     - 2 s
     - 2 s
     - 2 s
     - 3 s
   * - qdac_gain
     - 57 s
     - 53 s
     - 52 s
     - 56 s
   * - lpf_ac
     - 4 s
     - 3 s
     - 4 s
     - 5 s
   * - model (``--samples 0``, ``--out build/cross-model-CROSSING``)
     - 214 s
     - 197 s
     - 169 s
     - 184 s

The model bench exits 1 at every corner because the jitter row has no figure
yet. counter_ratio ran twice. The first pass was marked failed because the
error filter of ``crossings/run.sh`` then read the figure count_errors = 0 as
an error line, and the rerun with the corrected filter passed with the same
figures. The wall times of that rerun are given.

The reference runs at tt, ss_hot and ff_cold (``--out build/base-BENCH-C``) took
from 1 s (bias_currents, cp_current) to 167 s (counter_ratio) by their folders'
file times. The DAC runs with the mend (``--out build/mend-qdac_gain-C``) took
47 to 56 s each. The cause of each finding was traced in copies of the
benches' decks, run with ngspice alone under ``build/`` in under 15 s each (bias
operating points over the supply, sink ratios at a fixed gate voltage, the
detector's clear, the bank's bottom over 75 ns and the oscillator at its
crossing bias).
