.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met while building, cause and fix
.. ----------------------------------------------------------------------------

=====================================
aubade-tank design failure notes
=====================================

1. Oscillator
=============

1.1 Tail current too low
   A tail of W=180 um, L=0.3 um gave 1.67 mA from a 20 uA diode of L=1 um, because the
   short-channel mirror ratio falls well short of W/L. The tail was resized to W=320 um
   (2.94 mA at rest).

1.2 Uneven Kvco within a band
   At 2.4 GHz a cap_var_lvt slice turns about 0.4 V below its gate bias, not the 0.28 V that
   its 1 MHz curve shows, so the top of the window lacked slices (50 against 34 MHz/V). The
   bias ladder was moved up so that the top slice's gate sits on vdd with 0.18 V spacing,
   and the top two slices were enlarged.

1.3 No start on band 31 at the lowest tail current
   The 1.9 pF tail-gate capacitor was recharged only by the 16 uA input after the enable
   switch shared its charge, so the tail stayed low for about 90 ns. The capacitor was
   reduced to 0.3 pF and the start-up bench's kick moved after the bias settles.

1.4 Transformer Q of 12.7
   The first series resistance was too small. It was set to 1.50 ohm per primary half,
   giving Q = 10.0 at 2.44 GHz.

1.5 Bank short of 2.38 GHz at ff_cold
   The MIM corner shift had not been allowed for. The bank unit was raised by 6 % and the
   fixed secondary capacitance retrimmed, so tt runs 2.25 to 2.66 GHz.

2. Divider chain
================

2.1 Regular-Vt latches starved
   With nfet_01v8 and a clock common mode of 1.0 V the tails sat in triode. The latches
   moved to low-Vt devices and the clock common mode to about vdd - 0.6 V.

2.2 Prescaler never toggled
   Latch gain was only about 1.5. Wider devices and 1 kohm loads fixed it.

2.3 Late rising mc
   A slow mc edge on a 12 um switch gate turned it on only near the top of the edge. A
   skewed internal buffer and a faster CML-to-CMOS buffer moved the latest arrival from
   684 to 750 ps at 2.44 GHz.

2.4 Slow start after enable
   Tails at L=1 um put 3.4 pF on the bias line. L=0.5 um and no bias decoupling brought the
   first output edge to about 32 ns after enable.

2.5 Counter lost a period from the first edge
   The clocked PMOS sat at the supply end of a TSPC input stage, so inputs switching while
   the clock was high shared charge onto the stage node. The clocked PMOS was moved next to
   that node.

2.6 Ratio 21 after 26 counted as 17 at 1.5 GHz, ss_hot
   The load path left an input stage at 0.46 V at the edge. Select transistors were placed
   next to the node and the PMOS widened.

3. Detector, pump and DAC
=========================

3.1 Pump mismatch of 9.5 % at 1.4 V
   L=1 um mirrors lost output resistance near their saturation edge. Low-voltage cascodes
   were added.

3.2 Pump current 6 % low
   Mirror outputs sat at a Vds of 0.25 to 0.3 V against 0.78 V on the reference diode. The
   ratio was raised to 21 units.

3.3 Reset pulse of 760 ps, then 1.35 ns in the smaller detector
   A long reset chain of minimum gates drove every flip-flop input. A single OAI21 whose
   series PMOS sets the delay gives about 258 ps.

3.4 Polarity lost at 100 ps offsets
   Only ref had an input buffer, so the ref path was 90 ps slower than div. div got a
   matching gated buffer.

3.5 DAC offset from a source in triode
   Between windows the PMOS source of the offset-binary DAC went into triode, and its
   channel charge moved its bias line by 60 mV (145 fC of offset). A low-Vt dump keeps the
   source saturated.

3.6 DAC bit weights off by -40 to +22 %
   Narrow- and short-channel effects. Each bit was trimmed against an operating-point
   check to within 1 %.

4. Bias and filter
==================

4.1 Bias current 59 % high
   The beta multiplier's current fell only as R^-1.4 because of body effect. Rs was
   lengthened to 28 um.

4.2 Park switch of 14 kohm
   Regular devices barely turn on at vdd/2. Low-Vt transmission gates give 1.2 kohm.

5. Loop and tools
=================

5.1 One co-simulation of each kind per ngspice process
   A second d_cosim instance of Icarus stops with "This VVP simulation has already run",
   and two Verilator libraries in one process crash ngspice. The modulator and every
   digital stand-in therefore share one Icarus module (behav/digital_b.sv,
   behav/settle_b.sv).

5.2 d_cosim and bridge delays
   d_cosim and the XSPICE bridges default to 1 ns. Every model sets its delay. d_cosim
   lists a vector's top bit first.

5.3 .ic crashed ngspice 45 in the loop deck
   The filter is preset by bench switches that open at 1 ns instead.

5.4 Timestep too small at a bridge output
   An unloaded dac_bridge node stopped the transient. Each bridge output carries 2 fF.

5.5 Modulator output undefined
   The modulator's reset was tied high, so it never saw a reset edge and its outputs stayed
   unknown (read as ratio 31). Its reset now follows the release of the divider.

5.6 The whole transistor loop is too slow to settle in CI
   60 ns of the whole transistor deck took 98 s at tt (about 0.8 ms a Newton iteration for
   about 550 device equivalents, the 14 varactor slices costing five transistors each), so
   settling and a microsecond of measurement (2.5 us) would take about 68 minutes a corner.
   The loop bench therefore uses the two runs that the specification allows past 30
   minutes: a settling run with the oscillator and dividers fitted at the corner, and ten
   reference cycles of the whole transistor deck started near lock. The single run of the
   whole deck (make loop-full) was made once at tt and took 6494 s of simulation.

5.7 Short oscillator runs read low
   After the start-up kick the oscillator's amplitude, and with it its frequency, settles
   for about 40 ns, so frequencies read between 20 and 40 ns were about 1700 ppm low and
   the preset missed lock by that much. The band search now reads 45 to 60 ns.

5.8 Timestep too small at a reference edge
   A pulse source's breakpoint meeting the modulator's bridge events stopped the transient
   in a cap_var_lvt charge node. The reference is now a 100 MHz sine squared by a kit
   buffer, which has no breakpoints.
