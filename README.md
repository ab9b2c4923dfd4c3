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
          pll_ctrl (SystemVerilog): registers, sequencer, band search, MASH 1-1-1,
                    lock detector, standby --band, ndiv, qerr, enables, park--> blocks
          bias: beta multiplier, V/R pump reference and vmid for every block
```

Every analog block is one hand-written SPICE subcircuit in `analog/`, joined by
`analog/pll_top.spice`. The control logic is `rtl/pll_ctrl.sv` and the modules beside it.
In the transistor loop the modulator `rtl/mash111.sv` runs under ngspice's d_cosim (Icarus
Verilog) and drives the counter and the DAC through sky130_fd_sc_hd__buf_2 cells. The
real-number model of the analog blocks (`model/`) wraps the real pll_ctrl under Verilator.
doc/datasheet.rst gives the ports, the registers and the figures of every block.

## 2. Results

The prescaler div23 is drawn (`layout/div23.tcl`), and every bench that holds it simulates its
extraction; every other block is a schematic netlist. Every figure below comes from those
netlists or from the model fitted to them, and names its run. Runs are `signoff sim
signoff/pll.toml BENCH --corner CORNER` (or signoff/div23.toml) unless the table says
otherwise. They are from a clean-clone run of `.ci/run` on this edition before its last
changes. The loop bench's reference spur and power by block, the bank's tuning and the model's
cold start come from runs of the same benches made for this edition, which repeated every
figure that they share with that run.

The rows of the specification and the project's own rows are listed below with the figure at
the worst corner and the run that gave it. doc/datasheet.rst (section 5) gives every corner.
A cell marked "(figure of the final run)" belongs to a part being built for this edition.

| Row | Limit | Worst figure (corner) | Run |
|-----|-------|-----------------------|-----|
| bank_low | at most 2.38 GHz | 2.364 GHz (ff_cold) | vco_bank, schematic |
| bank_high | at least 2.50 GHz | 2.524 GHz (ss_hot) | vco_bank, schematic |
| bank_overlap | at least 30 % | 122 % (ss_hot) | vco_bank, schematic |
| am_fm **unmet** | at most 0.25 | 0.682 (tt), best 0.677 (ff_cold); no ratio at ss_hot, where the plain tank stops | amfm, schematic |
| jitter | at most 2.5 ps | (figure of the final run) | noise budget, estimate from device noise |
| jitter_stretch | at most 2.0 ps (stretch) | (figure of the final run) | noise budget, estimate from device noise |
| spur | at most -40 dBc | (figure of the final run) | model bench, three mismatch samples, model |
| bandwidth | 0.6 to 1.4 MHz | 0.634 MHz (ss_hot); 1.199 MHz (ff_cold) | model bench, model |
| phase_margin | at least 50° | 55.9° (ff_cold) | model bench, model |
| relock | at most 5 us | 4.85 us (ss_hot, channel 0) | model bench, model |
| cold_lock | at most 50 us (stretch) | 46.1 us (tt and ff_cold) | model bench, model |
| lock_tt | at most 10 ppm, tt | 7.93 ppm (tt) | loop bench, settling run |
| lock | at most 10 ppm | 7.93 ppm (tt) | loop bench, settling run |
| agreement | at most 20 % | 15.6 % of a 1.19 ns step (tt) | loop bench, settling run and model |
| power | at most 32 mW, tt | 24.7 mW (tt) | loop bench, transistor run |
| logic_bench | 0 failures | 0 of 15 cases | logic bench, model at tt |
| logic_reset | 0 unknowns | 0 | logic bench, Icarus |
| logic_setup | at least 0 ns | (figure of the final run) | logic flow, slow and fast cell corners |
| logic_hold | at least 0 ns | (figure of the final run) | logic flow, slow and fast cell corners |
| logic_route | 0 violations | (figure of the final run) | logic flow |
| logic_power | at most 4 mW | (figure of the final run) | logic flow, typical cell corner |
| total_power_mw (goal) | at most 32 mW | (figure of the final run) | power plus logic_power |
| div23_fmax | at least 3.0 GHz | at least 4.5 GHz, the sweep's top (every corner) | div23_speed (signoff/div23.toml), extracted |
| mc_margin (project row) | at least 0 ps | +4.4 ps (ss_hot) | div23_window, extracted |

The loop bench also measures the reference spur in its settling run (-48.8, -49.7 and
-46.2 dBc at tt, ss_hot and ff_cold) and the power of every block in its transistor run
(the DAC 9.55 mW, the oscillator 5.47 mW, the prescaler 3.68 mW and the pump 2.55 mW of
24.65 mW at tt). doc/datasheet.rst (sections 7.1 and 8) gives both.

The drawn prescaler measures 93.95 x 43.00 um (4040 um²) with 345 fF of extracted wiring, is
DRC clean and matches its schematic in LVS (56 devices, 9 ports), in signoff/div23.toml.
AM-FM is not met: most of both tanks' shift comes from the pair's gate capacitance, which they
share (doc/failures.rst 7.2, three attempts; doc/datasheet.rst 13.3). The locked ten-cycle
frequency floor on channel 19 is 1.10 ppm rms with the DAC and 12.2 ppm without it at tt
(model bench, model), so the DAC cancels the modulator's noise by about 21 dB.

In the loop bench's transistor run every divider period counted the loaded ratio at every
corner, vctrl corrected a phase error of 1.04, 0.99 and 1.49 ns by +186, +160 and +271 mV,
and the code that the DAC latched in each window matched its divider edge's error to 0.004 VCO
period. The pump node reached 1.491 V at ff_cold in that correction, 0.7 mV past the pump's
compliance (vdd - 0.4 V; doc/failures.rst 5.16).

The crossings (`make crossings`, outside CI) are recorded in doc/crossings.rst: the DAC's
sign step, the bias start-up leg below 0 °C, cold lock at ss_rclow and the prescaler's mc
margin at ss_cold and ss_rclow stay open there, each listed in signoff/pending.

### 2.1 Loop bench

Settling the whole transistor deck of the PLL takes far longer than 30 minutes a corner in
ngspice (2.5 us of it took 6494 s at tt on the first loop's circuits, and the reworked
filter needs about 4.5 us), so, as the specification allows, two runs serve in its place and
each figure names its run.

- **Settling run.** The oscillator and the dividers are replaced by a model fitted at the
  corner: the chosen band's f(vctrl) from runs of the oscillator with the loads the whole deck
  gives it (prescaler, counter behind cml2cmos, 100 fF LO load), refined by a run at the lock
  voltage, and a divider in the phase domain that counts the ratios the modulator sends. The
  bias, PFD, pump, DAC and filter stay on transistors, and the modulator's RTL runs under
  d_cosim. The band is placed from the model bench's tuning table nearest vmid and checked by
  oscillator runs. The loop starts with the filter preset near lock and a divider phase error
  of about 1 ns, runs 7 us, and must have settled (the halves of the last microsecond within
  30 ppm and 3 mV). freq_error_ppm is the mean frequency of the last microsecond against
  N·fref.
- **Transistor run.** The whole transistor deck (every block of `analog/pll_top.spice`, the
  modulator under d_cosim and its kit buffers) starts from the settled vctrl with a phase error
  of about 1 ns and runs eight reference cycles. Every divider period must count exactly the
  ratio that the counter loaded, vctrl must move the way that corrects the phase error, and the
  code latched by the DAC in each window must match its divider edge's error. power_mw is the
  mean supply power of the analog blocks. An ngspice probe on each block's supply pin gives
  power_BLOCK_mw, and the bench fails if their sum differs from power_mw by more than 1 %.
  ngspice probes only top-level instances, so the deck places pll_top's blocks at its top
  under their hierarchical names.
- **Reference spur.** Over the settling run's last microsecond, vctrl is folded onto one
  reference period, and its 100 MHz component A with the band's Kvco at the lock voltage gives
  ref_spur_dbc = 20·log10(Kvco·A / fref / 2). ripple_mv_pp is the peak-to-peak of that mean
  period.
- **Agreement.** The bench runs the model bench's measurements and the model on the same band,
  preset and phase step as the settling run. Each run's reference-to-divider time error, less
  its own modulator error, is averaged over 8 cycles, and agreement_pct is the largest
  difference between the two as a share of the step.

### 2.2 Model bench

The model bench (`python3 -m pllsim.model`) measures the blocks at its corner through the
netlist that signoff gives it: each band's tuning on a vctrl grid of seven points (operating
points and an AC resonance, scaled to the large-signal frequency by start-ups on bands 0, 15
and 31), the varactor's load, the pump's currents, offset and leakage, the DAC's charge per
LSB, the PFD's reset pulse, the divider's delay and the filter's values. It writes the model's
parameter file, gives the bandwidth and phase margin of the open loop at the ends and centre
of every band's lock window (vmid ± 0.3 V), and runs the model for relock, cold lock and the
locked floor. A run takes about 4.5 minutes on one core. A mismatch sample (the spur row draws
three at every corner) measures only the pump, DAC, divider and the bands of the 40 channels.
model/README.md describes the model.

### 2.3 Logic bench

The logic bench (`python3 -m pllsim.logic`) closes pll_ctrl's loops around the model with the
tt parameters in tests/cases/model_tt.params (from a model bench run at tt) and runs 15
self-checking cases: cold start on channels 0, 19 and 39, a 78 MHz channel change in lock,
1 ms of standby and wake, channels above and below every band, channels 2 MHz from a band
boundary over 20 starting phases, the band override, channel bytes written 30 us apart, a
standby during a search, writes in standby and before the first start, 1,000 lock windows with
the modulator's dither, and a bank at the 30 % overlap floor. The same bench runs the Icarus
reset test, which asserts reset at power-up, during a band search and in lock and counts the
outputs left unknown.

## 3. Commands

On a fresh machine with the tools of this workplace (ngspice 45, Icarus Verilog, Verilator,
yosys, the SKY130 PDK under `$PDK_ROOT`) and the `signoff` command:

| Command     | Action |
|-------------|--------|
| `make test` | The project's own tests: measurement code, model runner and logic bench parsing (pytest), the logic's lint and synthesis checks, and the modulator's self-checking bench. `.ci/run` calls it |
| `make lock` | The loop bench at tt, with the lock-transient plot doc/plots/lock_tt.png |
| `make tuning-plot` | vco_bank at tt, ss_hot and ff_cold, and doc/plots/tuning.png |
| `make coldlock-plot` | The model bench at tt, and doc/plots/cold_lock_tt.png from its relock run on channel 19 |
| `make model` | The model bench at tt |
| `make logic` | The logic bench and reset test |
| `make benches` | Every block bench at tt |
| `make loop-full` | The whole transistor deck settled in one run at tt (several hours) |
| `make layout` | The drawn prescaler from layout/div23.tcl (Magic and the kit's device generators) into build/gds/div23.gds; `make signoff` calls it first |
| `make layout-plot` | doc/plots/div23_layout.png from the built GDS (KLayout) |
| `make crossings` | Each block's shortest bench once at the four corner crossings, outside CI (doc/crossings.rst) |

`.ci/run` installs what the project imports (pytest, scipy and matplotlib by pip), runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints the wall time of
every bench run, and prints `signoff/pending`. 

In the clean-clone run on this edition the whole of `.ci/run` took about 25 minutes on
8 cores: `make test` under a minute, the sign-off of signoff/div23.toml 110 s (div23_speed
103 to 105 s a corner) and that of signoff/pll.toml 1357 s, with every bench run side by
side: the loop bench 664, 637 and 740 s at tt, ss_hot and ff_cold (model measurement 114 to
136 s, band placement 31 s, settling run 361 to 408 s, model 136 to 161 s, transistor run
108 to 137 s), the model bench 146 to 164 s a corner and 40 to 100 s a mismatch sample, the
amfm bench 200 to 203 s, div23_window 142 to 151 s, vco_bank 166 to 172 s and the logic
bench 38 s; the faults took 364 s after them. Earlier runs of the loop bench took up to
1657 s a corner with other runs beside it, so its time-out is 60 minutes.

## 4. Sign-off

The project needs the `signoff` command, which judges what the project builds against the
locked limits in `signoff/*.limits.toml`. Only its last line `SIGNOFF PASS` is signed off.
Every row, cell, configuration and fault of the specification that is not met or not built
yet is listed with its reason in `signoff/pending`. Three faults are planted by sign-off: the
pump's V/R reference resistor drawn at the wrong width (tests/faults/vr_resistor_width.patch,
caught by the bandwidth row), the search-needed flag cleared when a search starts
(tests/faults/search_needed_early.patch, caught by the logic bench), both in
signoff/pll.toml, and the last source stripe of each latch tail's upper row left unwired in
the drawn prescaler, so two of its nine fingers float (tests/faults/div23_tail_open.patch,
caught by LVS in signoff/div23.toml). A fourth, the bank switches drawn at a longer length
(tests/faults/bank_switch_length.patch, meant for the AM-FM row), is listed in
signoff/pending, since that row already fails without it.

A release (`signoff run --release`) cannot pass while am_fm is open. A row shown out of reach
may stand at a release only through its out_of_reach record in the limits file, and that file
is locked, so the project cannot add the record.

## 5. Plots

The plots below are committed with the commands that drew them.

| Plot | Content | Command |
|------|---------|---------|
| doc/plots/lock_tt.png | Lock transient of the settling run at tt (fitted oscillator and dividers, pump side on transistors), 7.93 ppm | `make lock` |
| doc/plots/lock_ss_hot.png, lock_ff_cold.png | The same at ss_hot (6.77 ppm) and ff_cold (4.18 ppm) | `PLL_LOOP_PLOT=$PWD/doc/plots/lock_CORNER.png signoff sim signoff/pll.toml loop --corner CORNER` |
| doc/plots/lock_full_tt.png | The whole transistor deck of the first loop at tt (0.4 mA pump, 60 pF filter) | `make loop-full` on the first loop's circuits |
| doc/plots/tuning.png | Tuning of the 32 bands at tt, ss_hot and ff_cold (schematic) | `make tuning-plot` |
| doc/plots/cold_lock_tt.png | Cold start with band search on channel 19 at tt, with the band changes, the loop's closing, the settled time and the lock bit marked (model) | `make coldlock-plot` |
| doc/plots/div23_layout.png | The drawn prescaler | `make layout-plot` |

![Lock transient at tt](doc/plots/lock_tt.png)
![Lock transient at ss_hot](doc/plots/lock_ss_hot.png)
![Lock transient at ff_cold](doc/plots/lock_ff_cold.png)
![Lock transient of the whole transistor deck at tt, first loop](doc/plots/lock_full_tt.png)
![Band tuning at three corners](doc/plots/tuning.png)
![Cold start with band search at tt, model](doc/plots/cold_lock_tt.png)
![Drawn prescaler](doc/plots/div23_layout.png)

## 6. Documents

| Document | Content |
|----------|---------|
| doc/datasheet.rst | Blocks, ports, registers, corners and results |
| doc/design_review.rst | Findings of the design reviews and the test or run covering each |
| doc/failures.rst | Design failures met while building, with cause and fix |
| doc/crossings.rst | Block benches at the four corner crossings, outside CI |
| model/README.md | The real-number loop model, its parameter file and scenarios |
