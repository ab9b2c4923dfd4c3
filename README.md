<!-- ---------------------------------------------------------------------------
README.md   aubade-tank PLL: overview, results and commands
---------------------------------------------------------------------------- -->

# aubade-tank

aubade-tank is a transistor-level fractional-N PLL on SKY130. It is the local oscillator of a
duty-cycled 2.45 GHz ISM transceiver and covers 2.402 to 2.480 GHz in 2 MHz channels from a
100 MHz reference, at 1.8 V ±5 % from -40 to 85 °C. The oscillator is a capacitively coupled
NMOS cross-coupled pair on a 9:2 transformer. Its varactor and switched MIM bank sit on the
secondary, which swings at 2/9 of the primary, so amplitude changes from the tail current or
the supply barely move the varactor's mean capacitance.

## 1. Block diagram

```
 ref --> pfd --up/dn--> cp --> lpf --vctrl--> vco_core + xfmr 9:2 + vco_tune --> lo_p, lo_n
          ^                    ^                                  ^ band[4:0]        |
          | divout             | qdac (cancelling charge)          |                  v
          +---- counter (TSPC P/S) <-- cml2cmos <-- div23 (CML /2/3) <---------------+
                  ^ ndiv[4:0]    mc ------------------------------>+
          mash111 (MASH 1-1-1, SystemVerilog) --ndiv, qerr--> counter, qdac
          bias: beta multiplier, V/R pump reference and vmid for every block
```

Every analog block is one hand-written SPICE subcircuit in `analog/`, joined by
`analog/pll_top.spice`. The modulator is `rtl/mash111.sv`. In the transistor loop it runs
under ngspice's d_cosim (Icarus Verilog) and drives the counter and the DAC through
sky130_fd_sc_hd__buf_2 cells.

## 2. Results

All figures below come from schematic netlists (no block is drawn yet) and were
made with `signoff sim signoff/pll.toml BENCH --corner CORNER`. The loop figures
come from the loop bench (`make lock` at tt), whose two runs are described below
the table.

| Figure | Value | Corner | Run |
|--------|-------|--------|-----|
| Mean frequency error over the last microsecond (lock_tt, limit 10 ppm) | 2.10 ppm | tt | loop bench, settling run |
| Same, at the other corners (lock) | 0.56 ppm, 0.57 ppm | ss_hot, ff_cold | loop bench, settling run |
| Power of the analog blocks (power, limit 32 mW) | 11.69 mW | tt | loop bench, transistor run |
| Divider periods counting the ratio loaded, over ten reference cycles | 10 of 10 | tt, ss_hot, ff_cold | loop bench, transistor run |
| Whole transistor deck settled in one 2.5 us run: frequency error, power | 0.85 ppm, 12.46 mW | tt | `make loop-full`, once outside CI |
| Correction for a 1.07 ns phase error | vctrl +23 mV, right sign | tt | loop bench, transistor run |
| Open loop: unity-gain frequency, phase margin | 0.835 MHz, 46.7° | tt | loop bench, AC run of the netlist's filter and varactor |
| Pump current up, down; sink offset | 400.8, 399.4, 48.7 uA | tt | loop bench, operating points |
| Bank: lowest, highest frequency (bank_low, bank_high) | 2.248 GHz, 2.657 GHz | tt | vco_bank |
| Adjacent band overlap (bank_overlap, limit 30 %) | 182 % of a step | tt | vco_bank |
| Kvco over every band and the window | 29.9 to 44.6 MHz/V | tt | vco_bank |
| Varactor load on vctrl, vctrl 1.4 to 0.4 V | 4.2 to 11.0 pF | tt | vco_cvar |
| Upper-mode over wanted Z11 peak, bands 0 and 31 | 0.106, 0.216 | tt | vco_z11 |
| Start-up at the lowest tail current, bands 0 and 31, at 200 ns | 2.610, 2.247 GHz | tt | vco_start |
| Prescaler: ratios, highest input frequency swept | 2 and 3, above 4.0 GHz | tt | div23_ratio, div23_speed |
| Counter: ratios 21 to 28, errors | 21 ... 28, 0 | tt | counter_ratio |
| PFD reset pulse | 258 ps | tt | pfd_reset |
| Pump mismatch over 0.4 to 1.4 V | 1.97 % | tt | cp_current |
| PFD and pump gain, lock point | 0.374 pC/ns, 1.23 ns | tt | pfd_cp_gain |
| DAC charge per LSB over Icp·T_vco/64 | 1.001 | tt | qdac_gain |
| Bias outputs, pump reference, power | 20.1 uA, 39.9 uA, 0.31 mW | tt | bias_currents |
| Modulator mean ratio over 980 steps, channel 2.440 GHz | 24.4000000 | tt | mash_cosim |

The loop bench prints the wall time of each of its runs. In the CI run of this
tree on an 8-core machine, with the three corners of the loop and of vco_bank run
side by side, the whole transistor run at tt took 264 s, the settling run 332 s and
the bench 746 s in all (loop bench: transistor_sim_s, settle_sim_s, wall_s). CI
prints every bench's wall time after each sign-off.

### 2.1 Loop bench

Settling the whole transistor deck of the PLL takes far longer than 30 minutes a
corner in ngspice: 60 ns of it took 98 s at tt, so 2.5 us would take about 68
minutes. As the specification allows in that case, two runs serve in its place,
and each figure names its run.

- **Settling run.** The oscillator and the dividers are replaced by a model fitted
  at the corner: the chosen band's f(vctrl) from three transistor runs of the
  oscillator, the varactor's load on vctrl from an AC run, and a divider in the
  phase domain that counts the ratios the modulator sends. The bias, PFD, pump,
  DAC and filter stay on transistors, and the modulator's RTL runs under d_cosim.
  The loop starts on the calibrated band with the filter preset near lock and a
  phase error, runs 3 us, and must have settled (the halves of the last
  microsecond within 30 ppm and 3 mV). freq_error_ppm is the mean frequency of the
  last microsecond against N·fref.
- **Transistor run.** The whole transistor deck (every block of `analog/pll_top.spice`,
  the modulator under d_cosim and its kit buffers) starts from the settled vctrl with
  a phase error of about 1 ns and runs eleven reference cycles. Every divider period
  must count exactly the ratio that the counter loaded, and vctrl must move the way
  that corrects the phase error. power_mw is the mean supply power of the analog
  blocks over its last eight reference cycles.

`make loop-full` runs the whole transistor deck for 2.5 us in one run instead. It
was run once on this tree, outside CI, at tt: the loop settled from the same preset
and phase error to 0.85 ppm over the last microsecond, at 12.46 mW, after 6494 s of
simulation (loop_full bench, schematic). Its lock transient is
doc/plots/lock_full_tt.png.

## 3. Commands

On a fresh machine with the tools of this workplace (ngspice 45, Icarus Verilog, Verilator,
the SKY130 PDK under `$PDK_ROOT`) and the `signoff` command:

| Command     | Action |
|-------------|--------|
| `make lock` | The loop bench at the typical corner: the settling run and the whole transistor run. Prints its figures and writes the lock-transient plot doc/plots/lock_tt.png |
| `make test` | The project's own tests: measurement code (pytest) and the modulator's self-checking bench. `.ci/run` calls it |

`.ci/run` installs what the project imports (pytest, scipy and matplotlib by pip), runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints the wall time of
every bench run, and prints `signoff/pending`. Other targets: `make benches` runs every block
bench at the typical corner, and `make behav` runs the loop on behavioural stand-ins for
debugging.

## 4. Sign-off

The project needs the `signoff` command, which judges what the project builds against the
locked limits in `signoff/*.limits.toml`. Only its last line `SIGNOFF PASS` is signed off.
Every row, cell, configuration and fault of the specification that is not met or not built
yet is listed with its reason in `signoff/pending`.

## 5. Plots

The plots below are committed with the runs that made them: the lock transient of
the settling run at tt (`make lock`), that of the whole transistor deck at tt
(`make loop-full`), and the tuning of every band at tt (`python3 -m pllsim.plots
tuning` on the vco_bank run log).

![Lock transient at tt](doc/plots/lock_tt.png)
![Lock transient of the whole transistor deck at tt](doc/plots/lock_full_tt.png)
![Band tuning at tt](doc/plots/tuning_tt.png)

## 6. Documents

| Document | Content |
|----------|---------|
| doc/datasheet.rst | Blocks, ports, corners and results |
| doc/design_review.rst | Findings of the design review and the test or run covering each |
| doc/failures.rst | Design failures met while building, with cause and fix |
