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

1.6 Kvco down to 19.7 MHz/V at ss_hot
   The varactor slices turn about 0.15 V lower at ss_hot and 0.2 V higher at ff_cold than at
   tt, so the lock window ran off the top or the bottom of the bias staircase, and Kvco also
   scales with f cubed across the bank. A slice on a tap at 0.3 vdd was added, the top slice
   was enlarged from 18 to 34 units and the fixed capacitor trimmed. vco_bank then gives 24.7
   to 40.1 MHz/V at ss_hot and 31.6 to 48.4 MHz/V at tt over every band (schematic); the f
   cubed spread across the bank remains.

1.7 Slow varactor gate bias
   The slices' gates sat on about 10 kohm from a ladder of 16 kohm segments at 11 uA, so
   part of a vctrl step reached the varactors only after 200 ns, inside the loop bandwidth.
   The gate resistors are now 1.5 kohm on a ladder of 163 ohm units at 1.1 mA (2.0 mW).
   At 0.5 kohm the gate resistors had cut the tank's peak impedance by 9 % and band 31 no
   longer started at ss_hot; 1.5 kohm costs 3 %.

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

2.7 Prescaler's ground reached only through the substrate
   The upper tail row's ground rail met the lower rail only through the taps, and LVS
   found vss joined through the substrate alone. Metal-2 straps now join the rails at
   every column edge.

2.8 Enable device over the resistor column
   The enable PMOS was placed over the clock-coupling resistors, which broke resistor to
   poly and poly spacing rules. The bias column was moved.

2.9 Coupling MIMs too near a metal-3 track
   The clock-coupling MIMs sat 1.0 um from the vbc track (capm.11). They were raised.

2.10 Extraction cut the rising-mc window
   The mc buffers had been sized for about 2 fF of wiring but see 6 to 9 fF, with about
   7 to 9 fF of coupling between neighbouring true and complement tracks. The latest mc
   that the extracted prescaler accepted at 2.75 GHz and ss_hot fell from 594 to 509 ps.
   An lvt first stage, a pull-up three times as wide, the modulus switches placed beside
   the buffers, true and complement tracks grouped apart and the vbc track between the
   clock tracks brought it to 570 ps.

2.11 Gate contacts alternating in the kit's generator
   With several fingers and l below 0.26 um, the nfet generator alternates the gate
   contacts between top and bottom. Every half device is drawn as one finger.

2.12 Rising-mc window 30 ps short of its budget
   After 2.10 the extracted prescaler accepted mc until 570 ps after the clock edge at
   2.75 GHz and ss_hot, against the counter's 0.6 ns. The window's end is set by when the
   second latch and the buffer make the clock edge, not by the mc path (about 75 ps). The
   mc inverters were widened (12 um lvt first stage, 3 x 8 um pull-up), the second latch's
   tail shortened to 0.35 um and its hold pair narrowed, and the fourth latch's tail
   narrowed to keep the 4 mW budget. The window now ends at 604 ps (div23_window,
   extracted).

2.13 Modulus switch driven from mc itself
   Driving the switch straight from the mc pin, to save a gate, moved the window's end to
   510 ps. The switch's source sits near 0.75 V, so its gate needs about 1.2 V, which the
   slow pin edge reaches later than the strong inverter does. The inverter was kept.

2.14 Prescaler locked to its input at ss_hot
   At ss_hot the oscillator swings only 0.35 V peak on band 31 and 0.47 V on band 15, and
   the 50 fF coupling capacitors passed 54 % of that to clock pairs with about 0.27 V of
   overdrive. The tails were never fully steered, so the latches ran as a ring (about
   3.6 GHz free-running) that locked one to one to the input instead of dividing it. In
   one mismatch sample of the model bench's start-up deck the prescaler stopped after
   17 ns on band 15, and band 31 of the nominal ss_hot run never divided cleanly. The
   prescaler benches drive 1.2 V peak and did not show it. The coupling capacitors were
   raised to 200 fF (78 % of the swing) and the clock pairs widened from 6 to 9 um, in the
   schematic and the drawn layout. Band 31 at ss_hot now divides by 2 from 16 to 29 ns in
   every sample run (extracted), and the latest mc at 2.75 GHz moved from 604 to 629 ps.

2.15 Mismatch samples read the prescaler before it ran
   The model bench's mismatch samples stopped the start-up deck at 36 ns, and at ss_hot a
   band-31 oscillator of 0.37 V had not yet toggled the prescaler's buffer by then. The
   samples now run the deck to 50 ns, as the full run does.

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

3.7 Pump-and-filter margin of 46.7 degrees
   With C1 60 pF, R1 11 kohm, C2 2.2 pF and a 0.4 mA pump, the varactor's 4 to 11 pF on vctrl
   acted as C2 and gave 46.7 degrees at tt and 45.6 at ff_cold. The pump was raised to 1.0 mA
   and the filter rebuilt around the varactor (R1 4 kohm, C1 300 pF, pump node 5 pF, R3 200 ohm),
   which lpf_ac puts at 54 degrees or more with 16 pF and Kvco 45 MHz/V.

3.8 DAC gain 0.849 after scaling
   Repeating each sink five times over a four-unit diode at the old width halved the current
   density, so the narrow-width threshold shift of the 0.5 um sinks weighed more. The diode
   and source were retrimmed (gain 0.995 at tt).

3.9 DAC gain 1.067 with its own window inverters
   Rebuilding the window polarity inside the DAC let the inverter skew under about 40 um of
   switch gates hold the sinks on longer than the source. The switches hang on win directly
   again.

3.10 pfd_cp_gain passed on a failed measure
   The bench printed "error" and exited 0. It now exits 1.

3.11 Cancellation held to 10 dB by the DAC window's lag
   The model of the reworked loop at tt (channel 19) gave a locked ten-cycle floor of
   4.77 ppm rms with the DAC against 15.4 ppm without, and peaks of 10.7 ppm, so relock to
   10 ppm never held. The detector's error charge ends at the divider edge, while the DAC's
   was spread over the 8 VCO periods after it, so its centroid lagged by 1.6 ns. With R3 now
   200 ohm the pump node reaches vctrl within about 1 ns, and the lag acts as a dipole on
   the high-frequency quantization noise. The window was cut to one prescaler period
   (2 VCO periods) and the DAC's LSB current raised to Icp/128, which keeps its charge per
   LSB. The same model gave 2.65 ppm with 4 periods and 1.77 ppm with 2. The DAC's always-on
   current now costs 9.3 mW at tt.

3.12 Short window 0.08 VCO periods narrow
   The TSPC window flop's output rose through two stages and fell through one (92 against
   59 ps at tt). Its pull-up devices were widened to 1.5 um (72 and 62 ps).

3.13 Window collapsed at 3 GHz
   The bench's 120 fF load, left from the old DAC, slowed win's rising edge until the
   counter missed 18 counts at 3 GHz. The DAC now takes win into one small inverter, and the
   counter bench loads win with that inverter.

3.14 DAC gain 0.911 and offsets of 100 fC with the short window
   The charge lost at the window edges is about 11 % of a 0.82 ns window, and the source and
   sinks lose different amounts. The sink diode, the source and the sign bit were trimmed by
   design (gain 0.978 to 1.010 over the corners).

4. Bias and filter
==================

4.1 Bias current 59 % high
   The beta multiplier's current fell only as R^-1.4 because of body effect. Rs was
   lengthened to 28 um.

4.2 Park switch of 14 kohm
   Regular devices barely turn on at vdd/2. Low-Vt transmission gates give 1.2 kohm.

4.3 Parking took 30 us
   C1 of 300 pF charged from the bias block's 22 kohm vmid divider. A divider of the filter's
   own resistor segments, switched on by park, now holds vmid through 2.8 kohm and draws
   160 uA only while parked; the filter settles in 2.8 to 5.0 us.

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

5.9 The reworked pump starts slowly
   The 1.0 mA pump reaches half its current about 170 ns after en, so the settling run's
   loop stayed open for 250 ns and vctrl fell from 0.96 to 0.24 V. The settling run enables
   the pump from the start and holds the filter until the first comparison.

5.10 A phase step of several ns rails the pump node
   Icp R1 fref is 0.4 V a nanosecond, and a 3 ns step took the pump node to 0.15 V. The
   loop bench's step is about 1 ns.

5.11 The reworked filter settles slowly
   Its zero near 130 kHz leaves a tail with a time constant near 1.2 us, so a 3 us
   settling run read 34 to 45 ppm. The settling run is now 4.5 us.

5.12 A quadratic fit of the band misses the lock point
   The slices turn on 0.18 V apart, so a quadratic over 0.3 V was 570 ppm off at the lock
   voltage. The loop bench adds an oscillator run at the fitted lock voltage.

5.13 Stepped tuning reads settle slowly
   Reads taken 10 to 15 ns after a vctrl step in one oscillator run gave Kvco about 8 %
   low, because of the varactor's gate bias (1.7). The model bench reads each grid point
   from its own operating point and an AC resonance, scaled to the large-signal frequency
   by start-ups on bands 0, 15 and 31.

5.14 Agreement of 21 % with the model
   The two modulators started in different states, their dither survives an 8-cycle
   average, and the model was given a step that included the settling run's dither. Each
   run's own modulator error is now taken out of its time-error trace, and the model's step
   is aimed on a second run to the settling run's (9.9 to 11.9 % over the corners).

5.15 Lock figure wandered by 10 to 20 ppm
   The settling run placed each divider edge on its 100 ps time step, about 26 ps rms of
   edge jitter, so one-microsecond means moved by 10 to 20 ppm from one end point to the
   next (13.8 ppm at tt). The divider's bridge now reads a sharpened copy of the saw through
   5 ps of RC, so the time step closes in on every crossing (9.25 ppm at tt in the CI run).

5.16 Pump node past compliance on the longest up pulse
   In an earlier clean-clone CI run the transistor run at ff_cold lifted the pump node to
   1.491 V, 0.7 mV above vdd - 0.4 V, while vctrl corrected a 1.49 ns phase error by +271 mV
   from a lock point 0.10 V above vmid (band 26), against 1.04 ns at tt. Why the phase error
   is larger there is not traced. The 5 pF pump node was sized for the offset pulse alone,
   and cp_node, with the longest up pulse in lock (2.03 ns) from the top of the lock window,
   left 21, 8 and 23 mV to the compliance at tt, ss_hot and ff_cold. The pump node is now
   10 pF and C1 375 pF, which leave 82, 62 and 92 mV (cp_node, schematic). After the
   change the loop bench's transistor run at ff_cold kept the pump node at most 1.252 V
   (runs outside CI).

5.17 Supply probes reach only top-level instances
   ngspice ignored .probe on xpll.xbias and the other blocks inside pll_top, with "Could
   not find the instance line". The loop bench's transistor deck now places pll_top's
   blocks at its top level under their hierarchical names, so every saved node keeps its
   name, and each block's supply pin is probed.

5.18 Reference-spur read refused repeated time points
   At ff_cold ngspice repeats time points at breakpoints, three in the settling run, and
   the ripple read refused them as out of order. Only time that runs backwards is refused
   now, with a test for the repeated case.

5.19 DAC latches settled at all ones in the noise run
   With the window open the DAC's latches have no DC state of their own, and the
   operating point of the pump's noise deck latched all ones, so the DAC sank 2.9 mA at
   code 0. The deck sets .nodeset on the latch nodes (bit 8 held inverted), which gives
   0.27 mA at code 0.

5.20 ISF fit at ss_hot followed the transformer's upper mode
   Ringing of the upper mode after each kick set the fit's residual, so the fit chose an
   8 ns settling time and gave a rough ISF, and no linearity kick fell where the ISF is
   large. The settling time is now the one that gives the smoothest ISF over the 20 sweep
   kicks.

5.21 Pair noise copies slowed the operating point at ff_cold
   The 48 copies of the pair transistor, one for each bias point of the cycle, needed
   source stepping at every operating point beside the tail and tank circuits (47 s). They
   now have their own deck (0.4 s).

5.22 Settling run 11 ppm from lock at ss_hot
   With the prescaler's wider clock pairs the loop bench placed ss_hot on band 4 at
   0.742 V, and the settling run's last microsecond read 11.03 ppm against 10 ppm. vctrl
   was still drifting by about 1 mV a microsecond: the phase step decays with the
   filter's zero (R1·C1 near 1.2 us), and at the slowest corner's bandwidth 5 us leave
   about 20 ppm of that tail in the worst case. The settling run now lasts 7 us, which
   read 1.65 ppm at ss_hot.

5.23 Divider chain's edge noise read at DC thresholds
   The budget held the prescaler, cml2cmos and the counter at their DC thresholds and
   divided the output noise by the slew. There all three cml2cmos stages sit at full
   gain, so the input pair's noise reached the output through both inverters and over a
   bandwidth that a 30 ps edge never sees: 1558 fs at tt and 4707 fs at ss_hot, which
   put the jitter at 2.555 ps at ss_hot. At the real crossings the inverters' inputs
   already sit near their far rail (gclk_b at 0.035 V when gclk crosses, at tt). Each
   buffer and counter stage is now a copy of its own transistors held at its crossing,
   its noise current integrated on C = I/slew over (vdd/2)/slew: 173, 189 and 179 fs
   for the buffer and 112, 150 and 121 fs for the counter at tt, ss_hot and ff_cold.

5.24 Transistor run saw only the modulator's fill
   The retimed modulator sends ratio 24 and code 0 for its first 8 steps after reset,
   and the eight-cycle transistor run started it from reset, so its window and counter
   checks never met a changing ratio or a code other than 0. The co-simulated wrapper
   now steps the modulator past its fill under reset (+steps=N), the bench picks N from
   the modulator's own sequence, and the run lasts 12 reference cycles. The first edge
   is aimed, and the phase error read, less the DAC's code at that edge, because a code
   of up to 1.2 periods (0.49 ns) would otherwise move the error the loop sees.

5.25 Bench hold switches opened in source stepping
   At ff_cold every operating point of cp_node needs source stepping, which scaled the
   hold switches' control down with every source, so they opened, vctrl floated and the
   varactors' charge overflowed cosh, which voids the run. The switches now close at a
   control of 0 V and open below it. A .nodeset on the filter nodes removes the same
   overflow in the first iterations at tt.

5.26 Agreement of 15.9 to 17.8 % with the model
   Traced at ff_cold on the settling run's own table, cycle by cycle against the model.
   The settling run's modulator leaves reset at the loop's closing and counts the reset
   ratio 24 with code 0 for ten periods, so its divider edges came 0.4 cycles earlier
   every period, 1.6 ns in all, while the model's modulator had run for 7 us. The model's
   step was aimed at the same step less the modulator's error, but its detector saw all
   of it at once, so vctrl fell 0.14 V in the first cycle against 0.055 V. The model's
   phase step now releases a modulator of its own from reset at the step (+restart), and
   the loop bench checks that both dividers count the same ratios. The loop bench then
   gave 11.82, 7.54 and 13.07 % at tt, ss_hot and ff_cold (local runs on the 10 pF pump
   node), against 15.90, 9.83 and 17.75 %.

   A second term was found and not taken into the model. Through the step's trough (pump
   node near 0.42 V) the settling run's filter took 0.5 to 0.8 pC a cycle less than the
   pump's currents give, because the DAC moves charge into the pump node at code 0,
   +0.48 pC a window at 0.49 V and -0.35 pC at 1.39 V at ff_cold. The DAC deck holds the
   node at vmid and takes the difference of two codes, so it never sees that charge.
   With the charge read at every grid point and added in every window, agreement fell to
   1.69, 4.86 and 1.24 %, but the model bench at tt read relock 19.79 us on channel 39
   and cold lock 64.1 us on channel 0, because the locked ten-cycle errors grew (2.53
   against 1.94 ppm rms on channel 39). The window opens while the offset pulse holds the
   pump node about 0.2 V above vctrl, where the charge at code 0 falls by about 1 pC per
   volt, so it varies with each edge's error (likely cause, not traced further). That
   charge belongs to the DAC's design, which the DAC of one polarity replaces (design
   review V4 and W1), and its deck took 70 s against 9 s, so the model leaves it out in
   this edition and signoff/pending lists it (model-dac-zero-charge). Those runs were
   made on the 5 pF pump node.

5.27 DAC of one polarity bowed by 8.4 LSB (open)
   The first DAC of one polarity steers code + 128 of its 257 sink units (seven unary
   segments of 32, five binary bits and two keepers) onto one node, sn, which the window
   pair joins to the pump node for the window and to vdd outside it. Outside the window
   sn sits a follower's drop below vdd, vdd - Vth - Vov(u), and inside it the switch's
   drop below the pump node, Vp - u·Ron, so sn steps down at every window's opening by
   an amount that grows with the code, and its charge, an estimated 0.2 pF times that
   step, is taken from the window's. In the every-code run at tt (qdac_gain on 3 ns
   windows, schematic, local run) the first unit gave 9.5 fC and the last ones about
   5.8 fC against a mean of 6.68 fC, an integral error of 7.1 LSB. The same step makes
   the code-0 charge fall by 20 % from 0.90 to 0.60 V on the node. Fed to the model, the
   table left the locked floor at 9.38 ppm on channel 19 at tt against 2.26 ppm with a
   straight table through its end codes (model floor runs on the parameter file of a
   local model bench run at tt, schematic blocks), so the DAC was not kept.

   A second attempt steered each segment and bit onto the pump node by its own switch,
   gated by a nor of its code and the window, so that no shared node steps with the
   code. At the 21 codes of the model's level run at tt (schematic, local run) the
   integral error fell to 6.5 LSB and the code-0 charge fell by 15 % from 1.20 to 0.60 V, and the model's floor
   read 7.19 ppm. Each cascode drain still steps between the dump switch's follower level
   near vdd - Vth and the output switch's triode level just below the pump node, and the
   node dips with the DAC's own current (0.1 V a mA through the bench's 100 ohm, about
   100 mV a pC on the 10 pF pump node), so the step grows with the code. The fix left is
   both switches of each segment in saturation at one gate level from a replica, so the
   drain holds one voltage in and out of the window whatever the pump node does. Its
   compliance, near 0.6 V on the pump node, must then be checked against the bottom of
   the lock window, where the node sits during the window.

   Two bench facts came with it. The every-code run on four DAC copies took 6 min 51 s
   on 10 ns windows and 3 min 45 s on 3 ns windows at tt (local runs), with the step
   across code 0 within 0.02 LSB and the gain within 0.2 %, but a 100 ps step limit moved the mean LSB by 2.5 % and a 50 ps one by
   0.5 %, so the 25 ps limit stays. Built from its segment ends and bits alone, the
   table fell between codes -113 and -112, because each bit alone sinks more than its
   share of the bowed whole.

6. Logic and model
==================

6.1 Pump enabled a cycle after the divider
   The detector met the first divider edge alone and pumped down for about 8 ns, so vctrl fell
   from 0.96 to 0.13 V at wake and relock took 19.6 us in the model. The divider and the pump
   are now released on one reference edge.

6.2 Band search measured a band it did not need
   After finding the low candidate above the channel, the search still measured the band
   above it, which cost 12 us of cold lock. It now steps down directly.

6.3 Band override started the pump too early
   With the override set, the pump came on before a pending commit reached the modulator.
   The override path now waits until the commit is applied.

6.4 Verilator starts every flop at zero
   The reset synchronisers then never fall and the flops behind them miss their reset, so
   the modulator loaded ratio 0. Every Verilator run of the model starts with
   +verilator+rand+reset+1. Silicon and Icarus are not affected.

6.5 Model edges offset by 2.7 ps
   Taking the varactor's capacitance at the start of each filter step left a 2.7 ps offset
   on divider edges. It is taken at the step midpoint, which conserves its charge
   (0.16 ps against steps 100 times shorter).

6.6 Model vctrl below 0 V at pump start
   The pump's current now rolls off linearly within 0.4 V of either rail, as the transistor
   pump's does beyond its compliance.

6.7 Logic missed setup by 12.5 ns at the slow corner
   The stock flow maps adders as ripple chains, about 0.8 ns a bit at ss_100C_1v60.
   The modulator's three chained 24-bit accumulators and its error update took about
   16 ns against the 7.0 ns clk_div, and the band search chained 12 to 14-bit
   operations within 10 ns. The accumulators and the error's fraction now run in bytes
   with registered carries, delayed to keep the noise shaping, so the modulator's output
   is the former sequence 8 steps later, and the band search registers each arithmetic
   step and drains 5 cycles longer. Mapping the adders to the kit's full-adder cells had
   given -26 ns, and leaving them to ABC halved that. The last misses are port paths
   (reg_addr to reg_rdata, -0.49 ns, and ndiv[3], -0.06 ns), whose budgets the SDC
   sets.

6.8 Gray count's top bit merged into the binary counter
   Synthesis merged the top bit of the divider's Gray count with the binary count's
   flop, which took it out of the SDC's crossing bound (-0.47 ns). The bit is now held
   only in the Gray flop, and the crossing meets with +3.80 ns.

6.9 Logic power of 8.9 mW in lock
   A flat 0.1 transitions a cycle gave 4.86 mW. A gate-level run of the routed netlist
   in lock on channel 19 gives 8.86 mW, because the modulator's accumulators toggle
   about half their bits every cycle with carry glitches on top. Clock gates on the
   register file and the band search brought it to 6.88 mW. The modulator alone is
   about 4.6 mW.

6.10 Routing stuck at 60 % utilization
   At 60 % core utilization seven routing violations remained, and at 65 % global
   routing stopped with GRT-0229. The flow places at 55 %.

6.11 Icarus dropped interconnect delays on escaped names
   Icarus ignores SDF interconnect delays on instance names that hold dots, so the
   gate-level runs write run-time copies of the netlist and the SDF with plain names.

6.12 Port paths still short of setup
   A registered read port gives reg_rdata about 3 ns to spare, but the logic bench
   reads the status byte on the reference edge right after it puts the address back,
   so a registered read returned the previous address's byte and the case bytes_apart
   failed. A one-hot read decode met in synthesis (-0.31 ns) and lost it again to
   fanout buffers after placement (-0.60 ns). ndiv and qerr miss by 0.32 ns because the
   clk_div tree reaches its registers 1.46 ns after the port clock at the slow corner,
   in four levels that seven CTS settings left in place. Both stay open, at -0.573 ns.

6.13 Clock tree of 2.0 mW
   The tree was built of clkbuf_16 and drew 2.0 mW of the 5.28 mW in lock. Built of
   clkbuf_8 and clkbuf_4 it draws 1.18 mW, and the logic 4.45 mW, with hold still met
   (+0.098 ns). clkbuf_4 and clkbuf_2 gave 4.22 mW but left 0.025 ns of hold. Clock
   gates on the modulator's 32 skew registers, enabled one step ahead, gave 4.25 mW
   with timing met and the sequence unchanged, and an enable compared against nint and
   frac gave 4.13 mW but missed the gating check by 1.15 ns. The skew gates were not
   kept, because mash111 is also built alone (its own bench, the transistor loop),
   without the clock gate cell.

6.14 Clock gate built as an inverter and a nand2
   A falling-edge gate written as the clock ORed with the inverse of its latched
   enable came out of synthesis as an inverter and a nand2 on the clock path. CTS
   built no tree under it, and its 32 sinks cost 0.5 ns of setup (-0.435 ns in all).
   Latching the enable's inverse gives a plain or2, which CTS buffers.

6.15 Port paths closed
   The read port is registered, and the testbenches wait one clk_ref cycle for a
   read, so bytes_apart passes and the read has +2.36 ns. After CTS the 13 ndiv and
   qerr flops move onto one clkbuf_4 fed from the clk_div port, 0.58 ns from it at
   the slow corner, which gives +0.30 ns on the same falling edge. Removing the
   modulator's duplicate error accumulator (its fraction is a function of the first
   accumulator) and gating or stopping flops whose data is constant in lock took
   the logic from 4.45 to 3.56 mW. The skew gate's enable compare reaches its latch
   0.55 ns after the latch opens, so the slow corner reports a 0.000 ns borrow.

6.16 Modulator error wound up on a ratio it could not send
   Any nint could be committed, but mash111's output spans -3 to +4 and its ratio is
   clamped to 21 to 28, so only nint 24 is sent unclamped for every frac. After nint 25
   with frac 0, or nint 23, 20 or 31, each clamp's lost ratio stayed in the accumulated
   error, which saturated at 4 VCO periods and was never cleared. A later valid channel
   (19) kept the DAC code at ±255, and the lock bit stayed high while the ten-cycle
   error wandered by about 30 ppm (design review V1). A commit with any nint but 24 is
   now refused with the status bit refused, the last applied channel stays in force,
   and every applied commit restarts the modulator from its reset state. The
   synchronous clear and the refusal raised the logic's power in lock from 3.56 to
   3.90 mW.

6.17 Relock slowed by the modulator's kept error (mended)
   Relock on channel 0 at tt took 4.80 us against 5 us (model bench). In standby the
   modulator keeps its state, and at wake the divider restarts on a reference edge with
   its first two periods both taking the kept ratio, while the DAC goes on cancelling
   the kept error. The first divider edge therefore misses its lock position by about
   -0.26 - e0 VCO periods, with e0 = qerr/64 - (ndiv - 24 - F), which spans 4.5 periods
   either way (-1.33 ns on channel 0). The pump pulls the phase in with a frequency
   swing of up to 5000 ppm, and the filter's zero (R1·C1 = 1.2 us) leaves a tail of up
   to 200 ppm that takes 3 to 4 us to fall below 10 ppm. The oscillator's start and the
   held filter (-27 ppm at wake) cost little. Over the 40 channels at tt the phase error
   at wake reached 1.85 ns (1.01 ns rms), and relock took over 4 us on 12 channels
   (model, the tt parameter file of the model bench).

   A mend was built and run but not kept. After the 32 cycles of oscillator start, the
   standby controller stepped the modulator with the pump off, running the divider for
   two or three reference cycles and stopping it for four while a one-bit comparison
   passed its synchroniser, until the kept error lay within half a VCO period of the
   value that suits the realigned divider (a window widening by a quarter period every
   eight tries, at most 24 tries). The phase error at wake fell to 0.39 ns at worst over
   the 40 channels at tt, and the model bench gave relock on channels 0, 19 and 39 of
   2.16, 1.07 and 1.28 us at tt, 0.96, 2.37 and 1.31 us at ss_hot and 0.94, 1.77 and
   0.97 us at ff_cold (model bench runs on the 5 pF pump node), and 2.04 us at worst at
   tt with the refused commits and the 10 pF pump node. The flow missed setup on it by
   0.405 ns at the slow corner, and by 0.68 ns with the refused commits and the
   modulator's restart (flow bench runs), on the modulator's first accumulator, while
   the comparison's own crossing met with +1.03 ns. Synchronising the 20 raw bits
   instead gave -0.529 ns and 4.21 mW, so that mend was not kept.

   The mend kept acts on the divider and leaves the modulator alone. The restart on a
   reference edge drops the period the divider was counting, whose end the kept error e
   belongs to, and counts the kept ratio of the next period in its place. So the
   first period after a standby takes nint + F + e rounded to whole VCO periods, and
   the kept ratio follows in the second, after which the modulator's error and the
   divider agree within half a VCO period. pll_ctrl takes the change from the kept
   ratio into five falling-edge flops of clk_ref while div_en is low after a standby
   and clears them on the falling edge after div_en rises, between the counter's load
   at the release and its load at the first edge, and XORs it onto ndiv. A multiplexer
   after the modulator with its select on one falling-edge flop missed the SDC's
   3.0 ns bound on that path by 0.056 ns (the flop drove five selects) and moved the
   placement enough for acc1[14] to miss by 0.046 ns; the same with the ratio
   registered missed the bound by 0.057 ns. The XOR form met setup with the latch's
   borrow as before (0.000 ns), +0.59 ns on the bound, hold +0.099 ns and 3.72 mW
   (flow bench, local runs). The logic bench's case standby_wake checks the first
   edge, and failed without the mend (2.006 periods off). Relock on channels 0, 19
   and 39 then read 2.11, 1.19 and 1.87 us at tt, 1.34, 1.36 and 1.20 us at ss_hot and
   1.97, 2.14 and 1.11 us at ff_cold, against 4.19, 3.40, 1.87, 2.20, 5.15, 1.39,
   3.92, 2.14 and 1.11 us without it. Over 40 standby requests made 20.00 to 20.39 us
   after lock on those channels, the slowest relock fell from 4.88, 5.28 and 4.63 us
   to 2.61, 1.42 and 3.51 us at tt, ss_hot and ff_cold, and over the 40 channels from
   4.97 and 5.49 us to 4.75 and 2.38 us at tt and ss_hot (model built from commit
   16f9db1 and from the commit before it, local runs on the model bench's parameter
   files of the clean-clone run on commit 775934e). Cold lock is unchanged.

6.18 Ten-cycle floor above 10 ppm on channels 6, 17 and 31 (open)
   On these channels the locked ten-cycle error is 4.3 to 4.6 ppm rms with peaks of
   10.6 to 12.9 ppm, against 0.5 to 3.0 ppm rms on the others (1000 windows a channel
   at tt, model, with the first mend of note 6.17, not kept, and the 5 pF pump node).
   Relock there is set by the last floor window above 10 ppm, 19 to 20 us after wake,
   and cold lock by the same windows (68.6 and 69.5 us on channels 6 and 17). 64·F lies within 0.04 of a
   whole number on these channels, so the rounding error of qerr = round(64·e), which
   is not shaped, drifts by 0.04 LSB a step into a 4 MHz sawtooth that ten-cycle
   windows do not average (the tone of datasheet section 7.2). Single windows on other
   channels still reach 10.8 ppm and set relock on channels 25 and 35 (4.91 and
   5.59 us at tt). The first-order shaping of the code's cut (design review, finding W4)
   is not built, and the model bench reads relock on channels 0, 19 and 39 only, so
   neither shows in the relock row (signoff/pending, relock-channels).

6.19 Phase step moved under another Verilator
   Built with Debian's Verilator 5.032 instead of 5.046, the model's divider landed
   1.42 ns after the reference edge for a 3 ns step, and at the same 1.42 ns for steps
   of -1.5 and -1 ns (model, tests/test_modelsim.py on the provisional tt parameter
   file, band 15). The restarted modulator's ratios did not start from reset, and a
   preset at 2.5 V never tripped the rail check. The bench's preset and realignment
   requests never reached the model. 5.032 made preset_request and align_request locals
   of each initial process, since each process sets them before reading them, so the
   bench set its own copy while the event loop read another. An event trace showed the
   flags set at 7050 ns and read back low 1 fs later, with identical event times to
   the femtosecond under both versions, and a two-process test reproduced it (passing
   with -fno-localize). The four request variables are now marked public, which keeps
   them shared, and the model's checks call $fatal. The logs of all four scenarios are
   now identical under 5.032 and 5.046, and unchanged under 5.046.
   Model runs of other versions are not compared in CI, so the Makefile and .ci/run
   now stop on a Verilator older than 5.046 (make tools). The log's first time field
   is cut to whole nanoseconds under both versions. No figure reads it, since every
   divider edge carries its exact time in the next field.

6.20 Band override cleared in lock put band 15 on the oscillator
   A commit made with the override set passes the sequencer's SEARCH state, where the
   band search loads its start index and is left at once, because the search ends as
   soon as the commit is applied. Clearing the override then put that index's band 15 on
   the oscillator at tt with no search and the search-needed flag clear, so channel 39
   (band 11 by its own search) stayed unlocked until the next commit. The logic bench's
   case override_clear (model at tt) failed on it with band 15 at the first cycle after
   the clear, no search and no lock within 6000 cycles (1 of 21 cases, local run on
   commit 6f9e9a0). Clearing the override now sets the search-needed flag, and the band
   output holds while that flag is set and no search runs, so the override's band stays
   until the search starts. The search ran 65 to 3620 cycles after the clear and lock
   was set at 4709 cycles on band 11 (0 of 21 cases, local run on commit 5d81cd1). A
   clear in standby or with run clear searched once at the wake or start, a commit
   during the search moved it to the new channel, and the override set again during the
   search ended it on the new override's band (model at tt, cases run once and not
   kept). The flow gave 3.86 mW in lock and 3,212 cells with the mend against 3.90 mW
   and 3,367 cells without it (flow bench, local runs on commits 5d81cd1 and 8d30651),
   because ABC mapped the logic into a smaller netlist with the same flops.

6.21 Relock of 5.15 us on channel 19 at ss_hot after the prescaler's buffer (mended)
   The CI run on commit 732a0e7, the first with the prescaler's input buffer, gave relock
   on channels 0, 19 and 39 of 4.19, 3.40 and 1.87 us at tt, 2.20, 5.15 and 1.39 us at
   ss_hot and 3.92, 2.14 and 1.11 us at ff_cold (model bench), against 4.35 us at worst
   before. The buffer takes less of the primary than the clock pairs did (52.4 against
   58.5 fF a side), which raised every band by about 8 MHz at ss_hot, and it added 68 ps
   to the divider's delay. Runs of that run's model binary on its ss_hot parameter file
   (local runs) gave channel 19 at 5.15 us with either divider delay, 3.15 us with the
   band table of a model bench run on the edition before the buffer (channel 0 then
   4.99 us), and 4.80 us with the oscillator's start at 16 in place of 17 ns (channel 0
   then 3.13 us). Each channel's figure is a draw of the phase error at wake (note 6.17),
   which any change to the bands or the start moves, and the 40-channel sweep already
   reached 5.25 us (note 6.18). The first period's ratio at wake (note 6.17) removes the
   draw: channel 19 at ss_hot now reads 1.36 us, and channels 0, 19 and 39 read 2.14 us
   at worst over the three corners (local runs on the same parameter files).

6.22 Relock given as met on channels 0, 19 and 39 (documents mended, row open)
   The datasheet and README gave relock on channels 0, 19 and 39 as met, 2.14 us at
   worst, and cold lock there under its stretch limit, from the model bench. That model
   leaves out the DAC's charge at code 0 (note 5.26), with which it read 19.79 us for
   relock on channel 39 and 64.1 us for cold lock on channel 0 at tt (local run on the
   5 pF pump node, before the first period's ratio at wake). The signoff check passes on
   the model as it stands, so no pending row of its own was left, and the gap recorded
   under model-dac-zero-charge did not reach the tables. Both rows are now given as not
   met, with the figure with the charge beside the model bench's, and stay listed in
   signoff/pending (relock-channels, model-dac-zero-charge) until the DAC of one polarity
   (design review V4 and W1).

7. Plain tank and AM-FM
=======================

7.1 Plain tank 157 MHz low in the first cut
   Band 0 came out at 2.475 GHz against 2.632 GHz, because with k = 0.8 the secondary's
   capacitance does not reflect onto the primary at exactly (2/9) squared. The slices and
   their coupling capacitors were set to 0.873 of the straight scaling, the bank unit to
   0.895 and the fixed capacitor trimmed, which matches band 0 within 0.3 MHz at tt.

7.2 AM-FM ratio of 0.68 against 0.25
   For a -25 % tail step the transformer tank moves -2.29 MHz and the plain tank
   -3.35 MHz at tt (amfm bench, schematic). Replacing each suspect by a linear capacitor
   of its operating-point value (varactor slices, pair and tail junctions, bank switches,
   all together, and the tail by a copy of its current) left the transformer tank at -2.0
   to -2.9 MHz. The shift comes from the pair's gate capacitance, whose mean falls as the
   swing grows, and both tanks share it. The plain tank's distributed-bias varactor adds
   only about -0.15 MHz. Three changes to the shared core were run at tt on copies:

   ======================================  ==================  ==============  =======
   Change                                  Transformer (MHz)   Plain (MHz)     Ratio
   ======================================  ==================  ==============  =======
   As built                                -2.290              -3.358          0.682
   Pair at half width                      -1.139              -1.427          0.799
   Pair at double width                    -3.586              -5.182          0.692
   Gate bias 1.5 V, short run              -2.12               -3.11           0.68
   Gate bias 1.6 V, short run              -2.01               -2.96           0.68
   ======================================  ==================  ==============  =======

   The pair's share scales with its width in both tanks, so a ratio of 0.25 would need
   the pair's shift below about 40 kHz. The row is left unmet with its best figure, 0.677
   at ff_cold, and the plain tank is not made worse to pass it.

7.3 AM-FM bench read a dying tank
   A tank that stops still rings at its own frequency, so the first bench printed a
   frequency for the plain tank after the -25 % step at ss_hot. Every read window now
   needs a steady swing above 50 mV, and the bench fails otherwise.

7.4 First oscillator fault stopped the tank
   Bank switches at a tenth of their width stopped band 31 at tt, which is a crash and not
   a catch. The fault draws the switches at 0.5 um length instead.

7.5 AM-FM shift split by mechanism
   The amfm bench now reads every group of tank devices through zero-volt sources at its
   own nodes. A group's effective capacitance at its own swing is its fundamental reactive
   power over w·V², the transformer's terminals give the tank's total referred to the
   primary (Ctot), and first-order perturbation of the resonance gives each group's share
   of a shift as -f·ΔC·(V/Vd)²/(2·Ctot). Groszkowski's estimate from the pair's odd drain
   current harmonics is printed beside it, and it is part of the pair's rows, since the
   pair's fundamental current carries it. The kit's MIM model has no bottom plate, so
   the coupling capacitors read zero, and the tail device's node carries no fundamental.
   For the first-cut core the split was as follows (MHz, +25 % and -25 %, local runs of
   the bench on the clean-clone run's netlists, schematic):

   ================  ===============  ===============  ===============  ===============
   Group             Transformer tt   Plain tt         Transformer      Plain ff_cold
                                                       ff_cold
   ================  ===============  ===============  ===============  ===============
   Pair, drains      +0.842, -1.991   +1.593, -3.317   -0.279, -0.783   -0.006, -1.523
   Pair, gates       +0.312, -0.312   +0.237, -0.200   +0.235, -0.438   +0.322, -0.501
   Varactor slices   +0.003, -0.007   -0.131, +0.072   -0.007, -0.006   -0.171, +0.152
   Bank              +0.006, -0.013   -0.058, +0.036   -0.001, -0.002   -0.083, +0.040
   Sum               +1.164, -2.325   +1.641, -3.405   -0.052, -1.227   +0.063, -1.830
   Measured          +1.138, -2.271   +1.619, -3.354   -0.047, -1.192   +0.061, -1.786
   Harmonics (est.)  -0.197, +0.366   -0.441, +0.561   -0.011, +0.081   -0.102, +0.249
   ================  ===============  ===============  ===============  ===============

   At ss_hot the transformer tank's pair gave +1.244 and -2.556 MHz of its +1.244 and
   -2.564 MHz. The pair's rows alone come within 0.03 MHz of the transformer tank's
   shifts, and within 0.26 MHz of the plain tank's, whose varactor and bank move the
   other way. The drain rows hold the channel's charge, which the drain terminal
   carries, and they move most. The transformer tank's
   total is 2.30 pF against the plain tank's 2.07 pF at tt, so a change of the pair's
   capacitance moves it by 0.90 of the plain tank's shift at equal swing. With the
   primary's 2 nH and k = 0.8 no secondary loading can take that factor below
   1 - k² = 0.36. The ratio can therefore reach 0.25 only where the pair's own share
   is near a null.

7.6 Pair's share nulled by a tail capacitor
   Four changes to the shared core were run on copies (amfm bench, schematic, local runs,
   transformer and plain tank shifts in MHz for +25 % and -25 %):

   =============================================  ==================  ==================  ======
   Change, corner                                 Transformer         Plain               Ratio
   =============================================  ==================  ==================  ======
   Bias diode 1/1.25 of its width, tt             +0.557, -1.546      +0.761, -2.212      0.699
   Bias diode 1/1.25 of its width, ss_hot         +0.583, -1.578      +0.932, -2.275      0.694
   Bias diode 1/1.5 of its width, ss_hot          +0.069, -0.870      +0.227, -1.330      0.655
   Coupling caps 11 um, diode 1/1.25, tt          +0.565, -1.448      +0.768, -2.113      0.685
   Primary varactor, diode 1/1.25, tt             -0.692, -0.777      -0.083, -1.883      0.413
   Tail capacitor 0.8 pF, tt                      +2.604, -4.687      +3.466, -6.154      0.762
   Tail capacitor 3.2 pF, tt                      +0.994, -1.574      +0.872, -1.615      0.975
   Tail capacitor 7.2 pF, tt                      +0.266, -0.250      -0.371, +0.408      0.654
   =============================================  ==================  ==================  ======

   The tail current (the bias diode narrowed by 1.125 to 1.5, 1.16 to 1.66 times the tail
   at tt) moved both tanks through the same curve, and with the diode narrower than
   1/1.25 the plain tank's run stopped on its time step at tt and ff_cold. Coupling
   capacitors of 11 um are 2.5 times the gate, and of 8 um they left the plain tank unable
   to hold its swing. The primary varactor (vm=4 each side,
   ac-coupled, its gate 0.15 V above its well) cut the transformer tank's shift but added
   its own, and 2, 4 and 8 fingers at seven biases gave no ratio below 0.41. The tail
   current, the coupling ratio and the primary varactor were the first three attempts,
   and the tail capacitor the fourth.

   A capacitor on the tail node holds the pair's common source through the cycle, so
   each device conducts near its own peak, and the drain rows turn from a capacitance
   that falls with the swing to one that rises with it. Near 7 to 10 pF they cancel the
   gate rows. The plain tank, at about 0.7 of the swing, sits further from that null
   and its own varactor adds to it, so its shift stays at 0.8 to 1.2 MHz. The plain tank
   needed a larger tail to hold its swing after the -25 % step at ss_hot, and a bias
   diode 1.2 times narrower gave it (3.70 against 2.94 mA at tt, operating point). With
   that tail, the capacitor's side was swept (ratio at tt, ss_hot and ff_cold):

   ========  ======  ======  =======
   Side      tt      ss_hot  ff_cold
   ========  ======  ======  =======
   60 um             0.142
   65 um     0.288   0.135
   68 um     0.180   0.210   0.248
   69 um     0.161   0.229   0.241
   70 um     0.148   0.246   0.201
   80 um     0.055   0.345   0.130
   ========  ======  ======  =======

   The side is set at 69 um (about 9.3 pF), where the worst corner is least. It is a
   null, so the margin is small: one micron of side moves a corner's ratio by up to
   0.04. With the diode at 1/1.25 a 70 um side gave 0.156, 0.214 and 0.153, but only at a
   2 ps step for both tanks at every corner, and with 0.4 mW more. The transformer tank's
   larger shift is now 0.13, 0.19 and 0.29 MHz at tt, ss_hot and ff_cold (local runs,
   and the same in the clean-clone run on commit b4150d7) against 2.27, 2.56 and
   1.19 MHz before (the clean-clone run on commit 8f0b623 at tt and ff_cold, a local
   run at ss_hot), and the larger tail adds about 1.4 mW (loop bench, transistor run).

7.7 Lowest bandwidth of 0.577 MHz with the tail capacitor
   The tail capacitor's larger swing averages the varactor over more of its C-V curve,
   so Kvco fell by up to 6 % (amfm bench at ss_hot, 31.2 against 33.3 MHz/V), and the
   model bench read the loop's lowest bandwidth at ss_hot as 0.577 MHz against the
   0.6 MHz limit (clean-clone run on commit 98ba424). R1 is now 4.4 kohm in two
   2.2 kohm segments of the same width, which gave 0.621 MHz at ss_hot and
   1.205 MHz at most at ff_cold, with 53.7 and 51.5 degrees of phase margin at worst
   (model bench, local runs).

7.8 Prescaler's clock pairs moved the oscillator on the primary
   The amfm bench put a fixed 30 fF on each primary side where the prescaler sits and fed
   the tail from an ideal 20 uA, so the prescaler's load carried no AM-FM. With both tanks
   loaded as pll_top loads them (the extracted prescaler with cml2cmos and the counter at
   ratio 24, 100 fF of LO load, the tail from the bias block) and read on channel 19's
   searched band at its lock voltage, the ratio was 1.85 at tt (band 13, 0.826 V) and
   0.40 at ss_hot (band 4, 0.924 V) (amfm bench at commit e736b17 on the extracted
   prescaler without its buffer, local runs; at ff_cold that run passed its 30 minutes).
   The split by mechanism put +0.290 and -0.456 MHz of the transformer tank's +0.366 and
   -0.542 MHz at tt on the prescaler, and +0.379 and -0.479 MHz on the plain tank's, where
   it cancelled most of the varactor's shift. Driven by an ideal sine, the prescaler's
   input took 58.5 fF a side at 0.15 V peak and 52.4 fF at 0.7 V (tt, extracted), because
   its clock pairs spend more of the cycle off as they switch harder, and the transformer
   does not suppress a load on the primary.

   The prescaler now takes the LO through an input buffer of its own: a 50 fF and 25 fF
   capacitive divider to one 4 um lvt pair with 1.5 kohm loads, which drives the 200 fF
   clock couplings. The primary sees about 20 fF a side that changed by 0.17 fF between
   0.25 and 0.7 V peak (ss_hot, schematic), against 4.9 fF for the clock pairs. A 6 um
   pair gave 2 to 3 times that change, and gate biases below 0.6 vdd left the buffer's
   tail in triode at ss_hot. With 19 tail fingers (about 0.5 mA) the latest mc at
   2.75 GHz on the extraction fell to 7.3 ps short of the counter's 0.6 ns at ss_hot,
   because the buffer's 1.5 kohm source slows the clock tracks, and lower loads, larger
   clock couplings and more current were tried on the extracted netlist (div23_window
   at ss_hot, local runs). 32 fingers gave +5.4 ps, at 0.61 mW more. On the extracted
   layout with the buffer the prescaler's share fell to +0.012 and -0.006 MHz, and the
   ratio reads 0.181, 0.146 and 0.104 at tt, ss_hot and ff_cold (amfm bench at commit
   f4f6582, local runs).

8. Bench run time
=================

8.1 Model bench at ss_hot past its time-out
   On a clean clone of a slower machine the model bench at ss_hot ran past its 15-minute
   time-out, and every bench ran about 1.7 times slower than in the landing's own CI. The
   oscillator transients set most of the time: about 87 % of every Newton iteration of the
   start-up, ISF and pushing decks goes to the 16 cap_var_lvt slices of vco_tune, whose
   charge and resistance are behavioural expressions (a 10 ns piece of the kick deck took
   7.7 s as built and 1.0 s with the bank replaced by a fixed capacitor, at the same step
   count). The Verilator build now compiles one file at -O1 (23 s against 37 s), the tuning
   deck reads 11 AC points with a cubic through the four around the resonance (0.9 ppm rms
   of the 41-point table at worst), and the decks whose operating points always ended in
   gmin stepping go there at once. The time-out was raised to twice the longest run seen.

8.2 Counter noise deck of 165 s at ss_hot
   The counter's DC sweeps ended in gmin stepping at 22 of 36 coarse points at ss_hot,
   because its TSPC nodes float at DC, so the deck took 165 s there against 24 s at tt.
   Each counter stage is now held at its own crossing (5.23), with no sweep, and the
   deck takes 0.5 s at every corner.

8.3 Bank deck runs depended on the run before
   Each vco_bank run seeks its operating point from the end state of the run before it.
   With the runs cut from 17 to 15.4 ns, band 0 at 0.9 V read 2.6017 against 2.6295 GHz at
   tt, from another operating point. The runs were left at 17 ns with no reset. A full tt
   run with a reset before every point matches the recorded figures within 22 ppm, so the
   recorded figures stand, and any later change to the run length needs a reset per run.

8.4 Prescaler sweeps compared fractional edge counts exactly
   The prescaler sweeps compared edge counts, each a mean period times a window length, for
   equality. With the windows moved, 23.999... against 24 failed most frequencies (fmax
   3.0 GHz at tt). The counts are now compared to within half an edge.

8.5 AM-FM run at 8 ps stopped at ff_cold
   At a largest step of 8 ps (50 steps a cycle) a cap_var_lvt charge overflowed cosh in a
   Newton step of the plain tank at ff_cold, and the run ended with timestep too small.
   The bench steps at 6 ps, about 65 steps a cycle, where 7 and 6 ps both ran.

8.6 Flow bench of 16 minutes
   The flow bench took 967 s on one core. Pin access ran three times, about 150 s each,
   spending about a third of it in malloc, and a diode inserted after routing started it
   again. jemalloc preloaded for the flow and a jumper pass after global routing brought
   it to 696 s. Reusing global routing's pin access in detailed routing saved about 95 s
   when it worked, but left two to four shorts that no pass cleared, so it is not used.

8.7 Settling run's time set by the pump's edges
   The settling run makes about 240 time steps a reference period, 150 of them in the
   3 ns around the reference edge, the pump pulses and the DAC window, with about four
   Newton iterations a step, so the 100 ps largest step does not set its time. A looser
   step control (XSPICE trtol 3, or chgtol 1e-13) saved 14 to 22 % of the iterations
   and moved the lock figure by up to 5.5 ppm, and was withdrawn. Over its last 2 us the
   run's 1 us means of frequency scatter by about 6 ppm, so the lock figure can take no
   looser numerics. The run needs its 7 us, since the phase step's tail (about 1 us time
   constant) leaves 9.7, 17.1 and 7.8 ppm at 5 us (tt, ss_hot, ff_cold). The same code
   gave 1.55 ppm at tt and 1.04 ppm at ss_hot on Python 3.11 with numpy 2.4, and 1.85 and
   2.66 ppm in CI's environment on Python 3.13 with numpy 2.5, with the same band and
   preset as printed, while two CI runs agreed to the last digit. The last digits of the
   fitted oscillator that the bench passes to the deck are enough to move the figure.
   The divider-edge RC of 1 kohm and 5 fF holds about 9 fC, under ngspice's chgtol, so
   an edge can land a time step late (a modulator gap of 0.062 cycles at tt). Made 10 ohm
   and 500 fF, the whole run at tt gave a gap of 0.046 cycles and 2.59 against 1.55 ppm,
   for 7 % more iterations, so the gap has another cause as well and the RC was kept.

8.8 Bench steps run in series
   The model bench ran its block decks, five start-ups, the Verilator build, the
   noise decks, the oscillator's ISF and pushing runs and the locked model runs one
   after another, although most need nothing from each other, and the loop bench
   waited for its eight-cycle transistor run until the settling run had ended, only
   to read the lock delay from it. A planted fault on a model row reruns the model
   bench at three corners two at a time, so the faults took two model runs in
   series. Independent steps now run side by side (pllsim/parallel.py, at most three
   simulations at once, four in the noise budget), the start-up cases from folders
   of their own, and the transistor run beside the settling run, aimed from the
   model's lock delay and read against the settled one. Each simulation's CPU time
   is read from its own process, so the step figures stay right. The model's
   figures came out the same to the last digit at tt, ss_hot and ff_cold, and the
   loop bench's settling figures too (local runs). In the clean-clone run the faults
   took 346 against 557 s and the whole run 1761 against 1860 s, but its CPU time
   rose from 128.8 to 169 minutes, because a run's CPU time grows on this machine
   when every core is busy (README section 3.1).

8.9 AM-FM runs stopped at 4 ps with the tail capacitor
   With the tail capacitor and the larger tail the primary swings up to 1.33 V
   at ff_cold (amfm bench, schematic, clean-clone run on commit b4150d7), and a cap_var_lvt charge of the plain tank's slices, which take the
   primary's whole swing, overflowed cosh on Newton trial points until the run ended
   with timestep too small: at 6 ps at tt and at 4 and 3 ps at ff_cold. trtol=1 and
   xmu=0.45 did not help, and 2 ps ran. Each tank now runs at the first step of its own
   list that runs to the end (6 then 3 ps for the transformer tank, 4 then 2 ps for the
   plain tank), the bench prints the step used, and a stop at the last step or any other
   failure still fails the bench. Only the plain tank at ff_cold needs the 2 ps step.

8.10 Noise budget's pushing deck stopped at ff_cold
   The first clean-clone run with the tail capacitor (commit 98ba424) failed: the model
   bench's pushing deck, which ran the plain tank's four oscillators beside the
   transformer tank's at an 8 ps step, stopped on timestep too small at ff_cold, with a
   plain tank's slice overflowing cosh at start-up, so every model row at ff_cold had no
   figure. The noise budget reads only the transformer tank, and the amfm bench already
   compares the two tanks, so the plain tank's oscillators left the deck. The same run
   took 189 core-minutes of bench CPU against 180 and 31 minutes of wall time, so the
   amfm bench's supply step, whose pushing figure the noise budget's deck also gives,
   was dropped too.

8.11 AM-FM bench of 35 minutes at ff_cold with both tanks loaded
   With the extracted prescaler, cml2cmos and the counter on both tanks, the amfm bench
   took 1531, 1475 and 2117 s at tt, ss_hot and ff_cold in a clean-clone run on commit
   732a0e7 (8 cores, every bench side by side), against a 60-minute time-out. The band
   search's six cases ran in series in two decks (496 to 528 s of it). Step windows
   opened 30 ns after each step, with the run cut from 160 to 125 ns, left the plain
   tank's swing at ss_hot still falling by 5 % after the -25 % step, and the bench
   stopped on its own check; with 40 ns after that step (135 ns) it ran, but read 0.176
   and 0.143 at tt and ss_hot against 0.181 and 0.146, the shifts of a less settled run,
   so the 160 ns run was kept (local runs). Each case in a deck of its own, side by
   side, gave the same band, lock voltage and ratios, and cut the search to about
   160 s of wall time on an idle machine, but took 60 to 72 s of CPU a case against
   about 50 s in series, and in the clean-clone runs on commits eebb814 and c5181a0,
   where every bench runs at once, the amfm bench took 1110 to 2305 s, no less than
   before. Since the whole run is set by its CPU, the cases went back to one deck a
   search step. The time-out is 90 minutes.
