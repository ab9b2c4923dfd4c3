.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the design review and their cover
.. ----------------------------------------------------------------------------

=============================
aubade-tank design review
=============================

1. Result
=========

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below was shown with a concrete failing case, and the plan was
fixed for every one. No requirement was eased. The table gives each finding with
its severity, the fix, and the test or run that covers it in this tree.
Findings R6 to R8 concern the control logic, which is not built yet, so nothing
covers them yet.

2. Findings
===========

The findings, their fixes and their cover are listed in the following table.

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
     - Icp 400 uA, R1 11 kohm, C1 60 pF, C2 2.2 pF, R3 1 kohm, C3 0.2 pF plus the
       varactor's load on vctrl.
     - The loop bench prints the open loop's unity-gain frequency (ugf_mhz) and phase
       margin (pm_deg) from the netlist's filter, the measured varactor load and the
       measured pump current at its corner. The model's bandwidth and phase_margin rows
       over every band wait for the model (signoff/pending).
   * - R2
     - The secondary varactor puts 1.5 to 9 pF on vctrl. With 5 pF the planned loop falls
       to 18 to 27 degrees of margin.
     - Blocker
     - The varactor is part of C3 and the filter is designed around it.
     - vco_cvar prints the capacitance on vctrl at 0.4, 0.9 and 1.4 V for bands 0, 15 and
       31. The loop bench's open loop includes the same load through an AC run of the
       filter with the tuning network. Listed miss: vco_cvar gives 4.2 to 11.0 pF at tt
       (schematic), beyond the planned 1.5 to 4 pF, because vctrl sees both halves'
       slices in parallel while the tank sees them in series. The filter has not yet
       been redesigned around this load (see the loop bench's pm_deg).
   * - R3
     - A single-bias cap_var_lvt on the secondary gives Kvco from 68 MHz/V at band centre
       to 1.3 MHz/V at the window ends.
     - Blocker
     - Distributed-bias varactor, slices biased about 0.2 V apart.
     - vco_bank prints kvco_lo and kvco_hi (the slopes of the window's two halves) for
       every band, and kvco_min_mhz_v and kvco_max_mhz_v over all of them: 29.9 to
       44.6 MHz/V at tt (schematic). Listed miss: one run at ss_hot outside CI gave 19.7
       to 38.7 MHz/V, wider than 1.7:1.
   * - R4
     - With the real MASH sequence through any loop that meets R1, the ten-cycle mean
       frequency has 9 to 22 ppm rms, so the 10 ppm relock criterion is never held.
     - Blocker for relock
     - Quantization-noise cancellation DAC (qdac) into the pump output, unit current from
       the pump's V/R bias, window of a fixed number of prescaler periods.
     - qdac_gain prints the DAC's charge per LSB against Icp times T_vco / 64 (ratio 1.001
       at tt, schematic). The DAC acts in both runs of the loop bench. The model's locked
       floor waits for the model.
   * - R5
     - With 0.2 to 0.35 pF on the primary, Z11 at the leakage mode (9 to 14 GHz) is 1.5 to
       3.3 times Z11 at 2.44 GHz, and the simulated pair can start there.
     - Major
     - At least 1 pF differential of fixed MIM across the primary, and a pi model whose
       loss grows with frequency.
     - vco_z11 sweeps Z11 from 1 to 20 GHz on bands 0 and 31 and prints the ratio of the
       upper peak to the wanted one (0.106 and 0.216 at tt, schematic). vco_start runs a
       start-up transient on both bands with the lowest tail current and prints the
       frequency at 200 ns (2.610 and 2.247 GHz at tt). Listed miss: one run at ss_hot
       outside CI started band 31 at 2.138 GHz on the wanted mode, below the 2.2 GHz
       floor, because the MIM spread moves the bank by about 5 %.
   * - R6
     - Counting clk_div over 400 reference cycles resolves 6.1 MHz against 12 MHz steps,
       so the search can keep a band that never reaches the channel.
     - Major
     - Final comparison resolves 0.3 of a step, and every band reaches half a step plus
       the resolution and the standby drift.
     - None yet: the band search logic and its bench are not built (signoff/pending).
   * - R7
     - Two channel writes in standby, or nint and frac written apart, are seen as no
       change, and a 78 MHz change while locked never reruns the band search.
     - Major
     - Request and acknowledge handshake with a busy bit, and a band search at the next
       start after any change of nint or frac.
     - None yet: the register block and its bench are not built (signoff/pending).
   * - R8
     - The exact-256 lock detector sees 255 or 257 in 2.5 to 16 % of windows in lock and
       raises a false, sticky loss of lock.
     - Major
     - Lock on a count within 1 of 256, loss on 2 or more or on repeated one-sided
       differences, gate launched on the falling reference edge.
     - None yet: the lock detector and its gate-level run are not built (signoff/pending).
   * - R9
     - The sampled spur row and the transistor loop together threaten the CI time.
     - Minor
     - The loop bench is timed at every landing.
     - The CI log prints the wall time of every bench run after each sign-off
       (pllsim.walltime), and the README gives the loop bench's time.
