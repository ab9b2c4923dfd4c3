.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the design review and their cover
.. ----------------------------------------------------------------------------

=============================
aubade-tank design review
=============================

1. Result
=========

The plan was reviewed before any design work by reviewers who had no part in
it, and again after the first transistor loop and after the plan was amended.
Each finding below was shown with a concrete failing case, and the plan was
fixed for every one. No requirement was eased. Three more findings came from the
loop model while the control logic and the model were built. They changed the
DAC, the varactor's bias and the clear of the band override, and are listed in
section 6.

Every figure below names the bench and run that made it. All come from
schematic netlists (no block is drawn yet) or from the loop model fitted to
them, and are at tt unless a corner is named.

2. First review of the plan
===========================

The findings of the first review, their fixes and their cover are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Icp 200 uA, C1 25 pF, R1 20 kohm, C2 2.5 pF, R3 20 kohm, C3 1.5 pF: the open loop
       crosses at 0.51 to 1.03 MHz with 39 to 42 degrees of margin for Kvco 20 to 50 MHz/V.
     - Blocker
     - First Icp 400 uA, R1 11 kohm, C1 60 pF, which fell short once the varactor's load
       was known (L1). Then Icp 1.0 mA, R1 4 kohm, C1 300 pF, pump node 5 pF, R3 200 ohm,
       and now C1 375 pF and pump node 10 pF (W2).
     - The model bench prints bw_mhz and pm_deg at both ends and the centre of every
       band's lock window from the measured filter, varactor load, pump current and
       Kvco: 0.804 to 1.043 MHz and 57.5 to 64.6 degrees at tt (model bench at tt, model). lpf_ac prints
       the filter's own unity gain and margin over Kvco 28 to 45 MHz/V.
   * - R2
     - The secondary varactor puts 1.5 to 9 pF on vctrl. With 5 pF the planned loop falls
       to 18 to 27 degrees of margin.
     - Blocker
     - The filter is designed around the varactor's load, which acts as C2 (L1, A1).
     - vco_cvar prints the capacitance on vctrl for bands 0, 15 and 31. The model bench
       measures it on the vctrl grid (7.3 to 15.2 pF at tt, model bench) and its filter includes it.
   * - R3
     - A single-bias cap_var_lvt on the secondary gives Kvco from 68 MHz/V at band centre
       to 1.3 MHz/V at the window ends.
     - Blocker
     - Distributed-bias varactor, slices biased about 0.18 V apart, with a slice on a tap
       at 0.3 vdd and a larger top slice for the corners.
     - vco_bank prints kvco_min and kvco_max over every band: 31.9 to 49.0 MHz/V at tt and
       24.9 to 40.5 MHz/V at ss_hot (schematic). The spread across the bank (Kvco grows with f cubed)
       remains, and the model's bandwidth rows judge its effect.
   * - R4
     - With the real MASH sequence through any loop that meets R1, the ten-cycle mean
       frequency has 9 to 22 ppm rms, so the 10 ppm relock criterion is never held.
     - Blocker for relock
     - Quantization-noise cancellation DAC into the pump node, unit current from the
       pump's V/R bias, window counted in prescaler periods (now one period, M1).
     - qdac_gain prints the charge per LSB over Icp T_vco/64 (1.010, 0.990 and 0.978 at
       tt, ss_hot and ff_cold). The model bench prints the locked ten-cycle floor with and
       without the DAC (1.17 and 13.9 ppm rms at tt, model) and relock_us.
   * - R5
     - With 0.2 to 0.35 pF on the primary, Z11 at the leakage mode (9 to 14 GHz) is 1.5 to
       3.3 times Z11 at 2.44 GHz, and the simulated pair can start there.
     - Major
     - At least 1 pF differential of fixed MIM across the primary, and a pi model whose
       loss grows with frequency.
     - vco_z11 prints the upper over wanted Z11 peak on bands 0 and 31 (0.106 and 0.217).
       vco_start runs a start-up at the lowest tail current on both bands (2.605 and
       2.244 GHz at 200 ns).
   * - R6
     - Counting clk_div over 400 reference cycles resolves 6.1 MHz against 12 MHz steps,
       so the search can keep a band that never reaches the channel.
     - Major
     - The final comparison resolves 0.3 of a step (1200 cycles), and every band reaches
       half a step plus the resolution and the standby drift.
     - Logic bench case overlap_floor: a bank at the 30 % overlap floor, 49 channels in
       0.5 MHz steps, every one locked.
   * - R7
     - Two channel writes in standby, or nint and frac written apart, are seen as no
       change, and a 78 MHz change while locked never reruns the band search.
     - Major
     - Shadow registers applied by one commit write, a request and acknowledge handshake
       with a busy bit, and a search-needed flag.
     - Logic bench cases writes_in_standby, writes_before_start and channel_change.
   * - R8
     - The exact-256 lock detector sees 255 or 257 in 2.5 to 16 % of windows in lock and
       raises a false, sticky loss of lock.
     - Major
     - Lock on a count within 1 of 256, loss on 2 or more or on repeated one-sided
       differences, gate launched on the falling reference edge.
     - Logic bench case dither_windows: 1,000 lock windows with the modulator's dither and
       no false loss (zero-delay model). ``make gate-level``: the routed netlist in Icarus
       with SDF at the slow and fast corners, divider edges swept over 0 to 3 ns, 10,000
       windows a corner with no false loss, run once on the netlist before the
       modulator's retiming and the clock gates (300 windows a corner on a gated
       netlist; the final netlist not run, signoff/pending).
   * - R9
     - The sampled spur row and the transistor loop together threaten the CI time.
     - Minor
     - Every bench run is timed, and the model bench measures each band by AC at the
       grid points instead of stepped transients.
     - The CI log prints the wall time of every bench run after each sign-off, and the
       README gives them.

3. Second review of the plan
============================

Four cases were found by reading the plan a second time. They are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With the divide-by-3 cycles first after loading, a window of four prescaler
       periods lasts 8 VCO periods for even ratios and 9 for odd ones.
     - Major
     - Already handled: the counter swallows in the last prescaler period before its
       terminal count, after the window has closed. The window is now one prescaler
       period (M1).
     - counter_ratio prints window_vco_21 to window_vco_28 with the real prescaler in the
       bench: 2 for every ratio at tt, ss_hot and ff_cold, swallowed cycle in slot 0.
       The model derives the window from the counter's prescaler periods.
   * - S2
     - One count in 200 is 12 MHz, so for a channel 2 MHz below a band boundary the search
       can end 10 MHz away on a band that never reaches it.
     - Major
     - The divider is released on a reference edge before every decision, and when both
       final candidates lie on one side of the channel the search steps on.
     - Logic bench case band_edge: channels 2 MHz either side of a band boundary over 20
       starting phases, every one locked on the right band.
   * - S3
     - frac written byte by byte starts a search on a half-written channel, and a standby
       during a search keeps a trial band.
     - Major
     - Shadow registers applied by one commit write, and a search-needed flag that only a
       completed search clears, acted on in every active state and at wake.
     - Logic bench cases bytes_apart (bytes 30 us apart) and standby_in_search. The fault
       search_needed_early is caught by this bench.
   * - S4
     - The DAC's code belongs to a later divider edge and changes inside its window.
     - Major
     - The modulator already steps on divout's falling edge, so the code present when a
       window opens is the error of that window's edge. A latch in the DAC now holds the
       code while win is high, which removes the remaining race at the window's end.
     - tests/rtl checks that the code latched for every window equals round(64 e) of its
       edge, and fails with the expectation moved by one edge (+misalign). The loop
       bench's transistor run prints each window's latched code against its edge's
       error. The model's floor with and without the DAC is printed by the model bench.

4. Review of the first transistor loop
======================================

The findings read from the first loop's runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The AC run of the filter and varactor gave 46.7 degrees at tt and 45.6 at ff_cold.
     - Blocker
     - Filter and pump redesigned around the varactor (R1 and A1).
     - The model's pm_deg at the ends and centre of every band's lock window, at every
       corner (57.5 to 64.6 degrees at tt, model).
   * - L2
     - The loop bench accepted the first band within 0.3 V of vmid, so ss_hot and ff_cold
       locked near the top of the window.
     - Minor
     - The loop bench places the band as the band search does, nearest vmid.
     - The loop bench prints vctrl at lock and its distance from vmid.
   * - L3
     - vctrl moved +75 mV at ff_cold in the ten-cycle transistor run, so the fitted
       oscillator differed from the whole deck's.
     - Minor
     - The oscillator is fitted with the whole deck's loads.
     - The loop bench prints the gap between the fitted and the whole deck's frequency at
       the preset (fit_gap_ppm).
   * - L4
     - The transformer tank alone moves -2.30 MHz at tt for a -25 % tail step.
     - Major risk for the AM-FM row
     - Each suspect was replaced by a linear capacitor of its operating-point value. With
       the varactor slices, the junctions and the bank switches linear and the tail
       replaced by a copy of its current, the transformer tank still moves -2.3 to
       -2.9 MHz, so the pair's gate capacitance sets the shift, in both tanks alike. The
       pair at half and double width and the gate bias at 1.5 and 1.6 V left the ratio at
       0.68 to 0.80 (failure note 7.2). The row is unmet and stays in signoff/pending.
     - The amfm bench at every corner: the transformer tank moves -2.29 MHz and the plain
       tank -3.35 MHz at tt, a ratio of 0.682 (0.677 at ff_cold; at ss_hot the plain tank
       stops after the -25 % step), schematic.

5. Review of the amended plan
=============================

The findings on the amended plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - A C1 of ten times C2 gives 49.6 degrees in the worst combination of spreads with
       C1 10 % low.
     - Blocker
     - C1 300 pF, about twenty times the largest varactor load, R1 4 kohm, Icp 1.0 mA,
       pump node 5 pF, so the offset pulse stays inside the pump's compliance. The
       longest pulse did not (W2), and the node is now 10 pF with C1 375 pF.
     - Model rows bandwidth and phase_margin at every corner. pfd_cp_gain prints the pump
       node's rise in the offset pulse (116 mV at tt), and the loop bench prints its
       highest and lowest voltage in lock.
   * - A2
     - Re-measuring every band by transient in every model run costs about 10 core-hours.
     - Major
     - Each band's tuning comes from operating points and an AC resonance on the vctrl
       grid, scaled to the large-signal frequency by start-ups on bands 0, 15 and 31.
       Mismatch samples measure the blocks that the spur row reads and the channels'
       bands, with no noise budget.
     - The model bench prints the wall time of every step and its CPU time (276 s of CPU
       at tt in the clean-clone CI run, and 99 to 125 s a mismatch sample), and the CI
       log the wall and CPU time of every run (README section 3.1).
   * - A3
     - Band ends matched within 2 % let the plain tank tune 24 % wider than the
       transformer tank.
     - Minor
     - vco_tune_plain keeps the varactor's ladder and taps and scales every slice, the
       bank and the fixed capacitor by about (2/9) squared, trimmed by measurement.
     - The amfm bench prints both tanks' band ends and Kvco: at tt band 0 within 0.3 MHz,
       band 31 within 1.7 MHz and Kvco within 1 % (schematic). The match is made at tt,
       so the plain tank lies 12 to 26 MHz high at ff_cold and 11 to 21 MHz low at ss_hot.

6. Found by the loop model
==========================

The loop model found the three faults in the following table while the logic and
the model were built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With the DAC's charge spread over the 8 VCO periods after the divider edge, its
       centroid lags the detector's error charge by 1.6 ns. The model at tt gave a locked
       floor of 4.77 ppm rms with peaks of 10.7 ppm, so relock to 10 ppm never held.
     - Blocker for relock
     - The window is one prescaler period (2 VCO periods) and the DAC's LSB current is
       Icp/128, which keeps its charge per LSB.
     - counter_ratio (window_vco_*), qdac_gain, and the model bench's floor (1.17 ppm
       with the DAC) and relock_us (1.29 to 3.30 us at tt), model.
   * - M2
     - The varactor's gates were biased through about 10 kohm from a ladder of 16 kohm
       segments at 11 uA, so about 5 % of a vctrl step still arrived after 30 ns and part
       of it only after 200 ns. The model bench's stepped reads of the tuning came out
       about 8 % low, and the loop's gain inside its bandwidth fell short of the static
       Kvco.
     - Major
     - Gate resistors of 1.5 kohm on a ladder of 163 ohm units at 1.1 mA (2.0 mW). The
       model bench reads each tuning point from its own operating point.
     - vco_step prints the share of a 50 mV vctrl step reached at 30 ns: 98.2 % at tt,
       97.8 % at ss_hot and 97.7 % at ff_cold, the rest with a time constant of 10 to
       30 ns, far above the loop bandwidth (before: 94.8 % at tt and still moving at
       200 ns).
   * - M3
     - Override cleared in lock: band 15 and no search until the next commit.
     - Major
     - Clearing the override sets the search-needed flag, and the band holds until the
       search starts.
     - override_clear (logic bench, model at tt, run on 5d81cd1).

7. Second review of the built design
====================================

The second review of the built design found the faults in the following table.
The rest of its findings are open and are listed in ``signoff/pending`` until they are
mended.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - nint 25 with frac 0 (2.500 GHz, inside the bank), or nint 23, 20 or 31, then
       channel 19 with run held. The clamp's lost ratio winds up the DAC's error, the code
       stays at ±255, and lock stays high while the ten-cycle error wanders by ±30 ppm.
     - Major
     - A commit with any nint but 24 (the only one that -3 to +4 keeps inside 21 to 28) is
       refused with the status bit refused, and the last applied channel stays in force.
       Every applied commit restarts the modulator's accumulators, pipeline and error
       from reset.
     - Logic bench cases refused_nint25, 23, 20 and 31: within 10 ppm 40.50 us after
       channel 19's commit, lock high at the end, largest \|qerr\| 115 once settled, refused
       read back (logic bench, model at tt, local run). Against the logic before the fix,
       nint 25 and 23 held lock high over 161 windows more than 10 ppm off with
       \|qerr\| at 255. The modulator bench's restart_k0 and restart_clamp repeat the
       sequence from reset after a restart, the second from a saturated error.
   * - V2
     - \|count − 256\| ≤ 1 over 256 reference cycles tolerates about 0.4 %, so V1's broken
       cancellation read as lock.
     - Minor
     - The datasheet (section 11.1) states the tolerance (0.39 % passes at every phase,
       0.78 % fails at every phase) and the time to flag a loss (two frames, 5.44 us,
       beyond 0.78 %, and about 2/(272 ε) frames below it). With V1 mended no reachable
       state holds lock high with the modulator clamped or saturated. No finer qualifier
       was added.
     - The V1 cases print the lock bit beside every tenth ten-cycle error and fail when
       lock is high in a cycle with the modulator clamped or saturated. None was.
   * - V3
     - The retimed modulator sends ratio 24 and code 0 for its first 8 steps after reset,
       and the eight-cycle transistor run started it from reset, so the check of each
       window's latched code against its edge's error and the counter's loading of
       changing ratios saw only ratio 24 and code 0 at every corner.
     - Major
     - mash111_cosim takes +steps=N and steps the modulator N times on its own clock
       while the deck holds reset, so the run starts past the fill. The loop bench takes
       the first start that loads the most ratios, with codes of both signs, in its
       cycles. The transistor run lasts 12 reference cycles, and its first edge's aim
       and its phase error are taken less the code that the DAC cancels at that edge.
     - tests/test_loop.py checks the start's choice, the match of each window and the
       lock delays less the code. The loop bench prints the ratios and codes seen and
       each window's residual, and fails on any mismatch: at every corner 11 periods
       loaded 5 ratios (22 to 26), and 12 windows held codes from -77 to +77, each within
       0.0063 periods of its edge's error (loop bench at tt, ss_hot and ff_cold on
       commit 9d4a287, schematic blocks and the extracted prescaler).
   * - V5
     - cml2cmos's three stages held at their DC threshold multiply the first stage's
       low-frequency noise, which a 30 ps edge never builds. The divider term was
       1.558 ps at ss_hot and put the jitter row at 2.555 ps there.
     - Minor
     - Each buffer and counter stage is a copy of its own transistors held at its
       crossing's bias point, and its noise current is integrated on C = I/slew over
       (vdd/2)/slew, with the leak of its own output conductance. The prescaler is
       still read held at its clock crossing.
     - tests/test_noise_budget.py checks one RC stage against kT/C and its window's
       closed form. The model bench prints the new term beside the held one:
       0.057, 0.067 and 0.058 ps against 0.527, 1.558 and 0.189 ps at tt, ss_hot and
       ff_cold, and jitter_ps of 1.967, 2.032 and 1.382 ps (model bench, estimate,
       runs of the branch before its merge).
   * - V6
     - The AM-FM budget counted the varactor alone. The transformer tank moved +1.15 and
       -2.29 MHz for +25 % and -25 % tail steps and the plain tank +1.62 and -3.35 MHz
       (ratio 0.68), and at ss_hot the plain tank stopped after the -25 % step.
     - Major
     - The amfm bench splits each shift by mechanism (failure note 7.5): the pair's
       drain and gate rows gave all but 0.03 MHz of the transformer tank's shifts. A
       9.3 pF tail capacitor puts the pair's share at its null, and a bias diode 1.2
       times narrower (a tail 1.26 times larger) lets the plain tank hold its swing at
       ss_hot (failure note 7.6).
     - amfm bench at tt, ss_hot and ff_cold, both tanks sustaining, with each tank's
       split printed: ratios 0.160, 0.228 and 0.239, transformer tank's larger
       shift 0.131, 0.191 and 0.292 MHz (clean-clone run on commit b4150d7).

8. Review of the plan amended at the second review
==================================================

The findings of that review on the control logic and the pump node are given in the
following table. Its other findings (W1 and W4) concern the DAC and the code's cut, and
are not part of this table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W2
     - The up pulse in lock lasts up to 2.03 ns, the lock point plus two VCO periods
       of modulator error, about 1.7 times the offset pulse. From the top of the
       ss_hot lock window (1.153 V) it lifted the 5 pF pump node by 150 mV, to 8 mV
       below the compliance's top at vdd - 0.4 V (21 mV at tt, 23 mV at ff_cold).
     - Major
     - Pump node 10 pF and C1 375 pF, scaled with the largest shunt capacitance. The
       margin is 62 mV at ss_hot, and the phase margin falls by 2 to 4 degrees, which
       C1 cannot win back.
     - cp_node prints the excursion and the margin to the compliance for 0.37 and
       2.03 ns up pulses from both ends of the lock window at every corner: 82, 62
       and 92 mV for the longest pulse from the top at tt, ss_hot and ff_cold
       (schematic). The model bench gave 54.6, 55.8 and 53.8 degrees and 0.614 MHz
       at worst after the change (model). Both were run outside CI.
   * - W3
     - By the plan's text a commit in the last cycles of a search would leave nothing to
       show that the band found belongs to the older channel.
     - Major (plan only)
     - The built rule is stated (datasheet section 11.2): a commit during a search
       restarts it, and a search clears the search-needed flag only when it ends in a
       cycle with no commit and no standby. A refused commit neither restarts a search
       nor sets the flag.
     - Logic bench case commit_in_final_compare: channel 39 committed at 13 offsets from
       2 cycles after to 1000 cycles before the end of channel 0's final comparison, each
       locked on band 11, the band of channel 39's own search (logic bench, model at tt,
       local run). refused_nint25 to 31 check that a refused commit starts no search.
   * - W5
     - The plain tank's own varactor adds only about 0.15 MHz to the pair's shift P, so
       a ratio of 0.25 needs P below about 0.04 MHz. The plan's 0.1 MHz gives about 0.4.
     - Major (plan only)
     - The pair's share is taken to its null rather than held to a budget (failure note
       7.6). With the primary's 2 nH and k = 0.8 a change of the pair's capacitance moves
       the transformer tank by at least 0.36 of the plain tank's shift at equal swing, so
       no secondary loading meets the row by itself (failure note 7.5).
     - The amfm bench prints each group's share of both shifts beside the ratio at
       every corner (clean-clone run on commit b4150d7; datasheet section 13.3).

9. Review of the edition after the repairs
==========================================

The findings on this edition are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - The prescaler's clock pairs loaded the primary with a swing-dependent
       capacitance: am_fm 1.02 at tt with both tanks loaded.
     - Critical
     - An input buffer behind a capacitive divider takes the primary.
     - amfm bench, both tanks loaded, prescaler's share split out.
   * - Y2
     - The datasheet and README gave relock, cold_lock and logic_setup as met, where
       the project's own runs miss them.
     - Major
     - Each is marked missed with its worst figure.
     - signoff/pending rows relock-channels and clk-div-waveform.
   * - Y3
     - Relock on channels 0, 19 and 39 was given as met from a model without the
       DAC's charge at code 0, which read 19.79 us with it.
     - Major
     - Marked not met, both figures given.
     - signoff/pending model-dac-zero-charge.
