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
otherwise. They are from the clean-clone run of `.ci/run` on commit 59d6f26 (section 3.1),
with the prescaler's input buffer in every bench that holds the prescaler, the amfm bench
loading both tanks as pll_top does and the first period's ratio at wake, unless a figure names
another run. The run on commit eebb814 gave the same value for every figure except relock, the
logic flow's and the total power.

The rows of the specification and the project's own rows are listed below with the figure at
the worst corner and the run that gave it. doc/datasheet.rst (section 5) gives every corner.

| Row | Limit | Worst figure (corner) | Run |
|-----|-------|-----------------------|-----|
| bank_low | at most 2.38 GHz | 2.353 GHz (ff_cold) | vco_bank, schematic |
| bank_high | at least 2.50 GHz | 2.510 GHz (ss_hot) | vco_bank, schematic |
| bank_overlap | at least 30 % | 105 % (ss_hot) | vco_bank, schematic |
| am_fm | at most 0.25 | 0.181 (tt); 0.146 (ss_hot), 0.104 (ff_cold) | amfm, both tanks loaded as in the loop, extracted prescaler |
| jitter | at most 2.5 ps | 2.024 ps (ss_hot); 1.967 ps (tt), 1.375 ps (ff_cold) | model bench's noise budget, estimate from device noise and the model |
| jitter_stretch (missed at ss_hot) | at most 2.0 ps (stretch) | 2.024 ps (ss_hot) | as jitter |
| spur | at most -40 dBc | -52.26 dBc (ff_cold, sample) | model bench, three mismatch samples a corner, model |
| bandwidth | 0.6 to 1.4 MHz | 0.619 MHz (ss_hot); 1.213 MHz (ff_cold) | model bench, model |
| phase_margin | at least 50° | 51.4° (ff_cold) | model bench, model |
| relock (not met) | at most 5 us | 2.14 us (ff_cold, channel 19) at worst on channels 0, 19 and 39 in the model without the DAC's charge at code 0, and 19.79 us on channel 39 at tt with that charge (local run on the 5 pF pump node, doc/failures.rst 5.26); without it, of the 40 channels, 4.75 us (tt) and 2.38 us (ss_hot) at worst, and at ff_cold 5.25 us on channel 23 and 19.6 to 24.2 us on channels 6, 17 and 31 | model bench for channels 0, 19 and 39; model, 40-channel sweep, local runs of commit 16f9db1 on the model bench's parameter files of the clean-clone run on commit 775934e (signoff/pending, relock-channels, model-dac-zero-charge) |
| cold_lock (stretch, missed) | at most 50 us | 68.4 and 69.5 us (ff_cold, channels 6 and 17), 50.4 us (ss_hot, channel 17); 47.8 us (ss_hot) at worst on channels 0, 19 and 39 in the model without the DAC's charge at code 0, and 64.1 us on channel 0 at tt with that charge | the same 40-channel sweep (doc/failures.rst 6.18); model bench for channels 0, 19 and 39; the local run of doc/failures.rst 5.26 for the figure with the charge |
| lock_tt | at most 10 ppm, tt | 2.56 ppm (tt) | loop bench, settling run |
| lock | at most 10 ppm | 4.73 ppm (ss_hot) | loop bench, settling run |
| agreement | at most 20 % | 14.4 % (ff_cold) | loop bench, settling run and model |
| power | at most 32 mW, tt | 27.9 mW (tt) | loop bench, transistor run |
| logic_bench | 0 failures | 0 of 21 cases | logic bench, model at tt |
| logic_reset | 0 unknowns | 0 | logic bench, Icarus |
| logic_setup (missed with clk_div's real waveform) | at least 0 ns | -2.14 ns (slow corner) with divout high for 0.72 ns; 0.000 ns only with the 50 % clk_div of flow/constraint.sdc (a latch's time borrow; +0.23 ns without it) | OpenSTA with the real waveform on the routed netlist of the clean-clone run on commit 9f7fbb9 (design review X1); logic flow, routed, slow and fast cell corners, with the SDC's |
| logic_hold | at least 0 ns | +0.099 ns (fast corner) | logic flow, routed, slow and fast cell corners |
| logic_route | 0 violations | 0 | logic flow, routed |
| logic_power | at most 4 mW | 3.72 mW (in lock, gate-level activity) | logic flow, routed, typical cell corner |
| total_power_mw (goal) | at most 32 mW | 31.6 mW | power plus logic_power |
| div23_fmax | at least 3.0 GHz | at least 4.5 GHz, the sweep's top (every corner) | div23_speed (signoff/div23.toml), extracted |
| mc_margin (project row) | at least 0 ps | +5.4 ps (ss_hot) | div23_window, extracted |
| pump_node_margin (project row) | at least 50 mV | 61.9 mV (ss_hot) | cp_node, schematic (section 2.4) |

The loop bench also measures the reference spur in its settling run (-51.0, -54.0 and
-48.8 dBc at tt, ss_hot and ff_cold) and the power of every block in its transistor run
(the DAC 9.59 mW, the oscillator 6.98 mW, the prescaler with its input buffer 5.27 mW and the
pump 2.64 mW of 27.91 mW at tt), which leaves 0.37 mW under the total power goal. The transistor run starts the modulator past its fill and lasts 12
reference cycles: at every corner its divider loaded 5 ratios (22 to 26), and its 12 DAC
windows latched codes from -77 to +77, each matched to its divider edge's error. The jitter
is an estimate: the DAC's device noise and the pump's set it. The divider chain's term is
0.066 to 0.080 ps now that cml2cmos and the counter are read stage by stage at their
crossings, against 0.20 to 1.60 ps when they were held at their DC thresholds
(doc/datasheet.rst 6). The worst fractional spur lies at 4.000 MHz on channel 31. The
logic's flow routes clean and meets hold and its power row, and meets setup only with the
50 % clk_div of its SDC (-2.14 ns at the slow corner with divout's real waveform), with a
registered read port (one clk_ref cycle of read latency) and the modulator's idle registers clock-gated in
lock (doc/datasheet.rst 10). With the refusal of commits that the modulator cannot send and
the modulator's restart on every applied commit, the logic draws 3.72 mW in lock, so 0.28 mW
is left under its row. The first period after a standby takes the ratio that puts the first
divider edge where the modulator's kept error places it (doc/datasheet.rst 11.2).
doc/datasheet.rst (sections 6, 7, 8 and 10) gives all of these.

The drawn prescaler measures 113.95 x 43.00 um (4900 um²) with 459.8 fF of extracted wiring,
is DRC clean and matches its schematic in LVS (71 devices, 9 ports), in signoff/div23.toml. It
takes the primary through an input buffer of its own: a 50 fF and 25 fF MIM divider a side
passes about 60 % of the swing to one small lvt pair, whose 1.5 kohm loads drive the clock
pairs through the 200 fF MIMs, so the primary sees about 20 fF a side that hardly moves with
the swing. AM-FM is met with both tanks loaded as pll_top loads them (the extracted prescaler
with cml2cmos and the counter, 100 fF of LO load, the tail fed by the bias block), on the band
and lock voltage that the search gives channel 19: 0.181, 0.146 and 0.104 at tt, ss_hot and
ff_cold, where the prescaler's own share of either tank's shift is at most 0.020 MHz. The row
rests on a null of the shared pair's share, which a 9.3 pF capacitor on the tail node sets near
cancelling in the transformer tank (doc/failures.rst 7.5, 7.6 and 7.8; doc/datasheet.rst
13.3), with 0.07 to 0.15 of margin. The locked ten-cycle frequency floor on channel 19 is
1.22 ppm rms with the DAC and 10.1 ppm without it at tt (model bench, model), so the DAC
cancels the modulator's noise by about 18 dB.

The loop bench's transistor run starts the modulator 471 steps past reset, so its 11
counted periods load the ratios 22 to 26 and its 12 DAC windows latch codes from -77 to +77.
At every corner each period counted the ratio loaded, and each window's code lay within
0.0063 periods of its divider edge's error. vctrl corrected a phase error of 1.13, 1.69 and
1.12 ns by +228, +335 and +245 mV at tt, ss_hot and ff_cold, with the pump node at most
1.433 V (ff_cold, 57 mV inside its compliance). These figures come from the loop bench at the
three corners (schematic blocks and the extracted prescaler).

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
  modulator under d_cosim and its kit buffers) runs twelve reference cycles beside the
  settling run. The modulator must be past its eight-step fill, so `rtl/mash111_cosim.sv`
  steps it on its own 2 ps clock while the deck holds reset (+steps=N). The bench reads the
  modulator's sequence from reset (`behav/mash111_sequence.sv`) and takes the first N up to
  2000 whose cycles load the most distinct ratios, with codes of both signs. The run starts
  from the band search's vctrl (within 0.5 mV of the settled one at every corner in the
  clean-clone run of section 3.1). Its first divider edge is aimed 1.2 ns behind the lock
  delay of a model run on the same band, both taken less the DAC's code at their edges, and
  its phase error is read in the same way against the settling run's lock delay. Every
  divider period must count exactly the ratio that the counter loaded, and the ratios loaded
  and codes latched must be those that the modulator sent, at least 4 ratios and codes of
  both signs. The code latched by the DAC in each window must match its divider edge's error
  (VCO periods counted since the first edge less the mean ratio, up to one constant taken as
  the median) within 1/64 period, and vctrl must move the way that corrects the phase error.
  The bench prints the ratios and codes seen and each window's residual. power_mw is the
  mean supply power of the analog blocks over the last eight cycles. An ngspice probe on
  each block's supply pin gives power_BLOCK_mw, and the bench fails if their sum differs from power_mw by more than 1 %.
  ngspice probes only top-level instances, so the deck places pll_top's blocks at its top
  under their hierarchical names.
- **Reference spur.** Over the settling run's last microsecond, vctrl is folded onto one
  reference period, and its 100 MHz component A with the band's Kvco at the lock voltage gives
  ref_spur_dbc = 20·log10(Kvco·A / fref / 2). ripple_mv_pp is the peak-to-peak of that mean
  period.
- **Agreement.** The bench runs the model bench's measurements and the model on the same band,
  preset and phase step as the settling run. The model's modulator is released from reset
  at the step, as the settling run's is at the loop's closing, and the bench fails unless both
  dividers count the same ratios. Each run's reference-to-divider time error, less
  its own modulator error, is averaged over 8 cycles, and agreement_pct is the largest
  difference between the two as a share of the step.

### 2.2 Model bench

The model bench (`python3 -m pllsim.model`) measures the blocks at its corner through the
netlist that signoff gives it: each band's tuning on a vctrl grid of seven points (operating
points and an AC resonance read from 11 points 100 MHz apart by a cubic through the four around
it, scaled to the large-signal frequency by start-ups on bands 0, 15 and 31), the varactor's
load, the pump's currents, offset and leakage, the DAC's charge per LSB, the PFD's reset pulse,
the divider's delay and the filter's values. It writes the model's parameter file, gives the
bandwidth and phase margin of the open loop at the ends and centre of every band's lock window
(vmid ± 0.3 V), runs the model for relock, cold lock and the locked floor, and ends with the
noise budget (doc/datasheet.rst 6). A mismatch sample (the spur row draws three at every
corner) measures the bias, pump, DAC, divider, three start-ups, the 32 bands and the filter,
then builds the model and runs the 40 channels' spur records. Steps that need nothing from each
other run side by side, at most three simulations at a time (four in the noise budget): the
block decks with the model's build, then the noise budget's decks and oscillator runs with the
locked model runs. Every step prints its wall time as a figure NAME_s, and the bench its CPU
time as cpu_s, each simulation's CPU time read from its own process. model/README.md describes the model.

Both benches read their corner from one setting (pllsim/setting.py: kit header, netlist, run
folder, supply, corner and seed). Their code depends one way, in the order of the data: the
block measurements and fits with the channel plan (pllsim/measure.py, pllsim/fit.py), then the
model runner and spur records (pllsim/modelsim.py, pllsim/spur.py) and the noise budget
(noise/), then the model bench's figures (pllsim/model.py), on which the loop bench
(pllsim/loop.py) builds. A test imports the lower modules and checks that neither bench is
loaded with them.

### 2.3 Logic bench

The logic bench (`python3 -m pllsim.logic`) closes pll_ctrl's loops around the model with the
tt parameters in tests/cases/model_tt.params (from a model bench run at tt) and runs 21
self-checking cases: cold start on channels 0, 19 and 39, a 78 MHz channel change in lock, 1 ms
of standby and wake, channels above and below every band of a bank moved 200 MHz down or up,
channels 2 MHz from a band boundary over 20 starting phases, the band override, the override
cleared in lock on channel 39, channel bytes written 30 us apart, a standby during a search,
writes in standby and before the first start, 1,000 lock windows with the modulator's dither, a
bank at the 30 % overlap floor, four refused commits (nint 25, 23, 20 and 31) each followed by
channel 19, and channel 39 committed at 13 offsets in the last cycles of channel 0's final band
comparison. The same bench runs the Icarus reset test, which asserts reset at power-up, during
a band search and in lock and counts the outputs left unknown.

### 2.4 Pump node bench

The pump node bench (`signoff sim signoff/pll.toml cp_node --corner CORNER`, benches/cp_node.sp)
gives the pump the shortest and the longest up pulse in lock, 0.37 and 2.03 ns, from the top and
the bottom of the lock window (vmid ± 0.3 V, vmid from the bias block), with the bias block,
detector, pump, DAC, filter and tuning network on transistors. It prints the node's excursion
and its margin to the pump's compliance of 0.4 V to vdd − 0.4 V. With the 5 pF pump node the
longest pulse from the top left 21, 8 and 23 mV at tt, ss_hot and ff_cold, so the pump node is
now 10 pF and C1 375 pF. The figures after that change are given in the following table
(cp_node, schematic, the clean-clone run on commit 8f0b623, 24, 28 and 53 s). doc/datasheet.rst (section 13.4)
gives every pulse and start and the loop figures before and after.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| Top of the lock window and of the compliance | 1.198, 1.400 V | 1.153, 1.310 V | 1.243, 1.490 V |
| Excursion, 2.03 ns from the top | 122 mV | 96 mV | 158 mV |
| Margin, 2.03 ns from the top | 82 mV | 62 mV | 92 mV |
| Margin, 2.03 ns from the bottom | 196 mV | 151 mV | 240 mV |
| Margin, 0.37 ns from the top and the bottom | 174, 172 mV | 135, 134 mV | 210, 208 mV |

## 3. Commands

A new user starts on a fresh clone with two commands:

```
make lock     # the loop bench at tt: lock, agreement, power, and doc/plots/lock_tt.png
make test     # the project's own tests (pytest, RTL lint, the modulator's bench)
```

Each sets up what it needs first. `make tools` checks the simulators' versions and stops with
the tool, the version found and the version needed where one is older. `make venv` makes
build/venv with the Python packages of requirements.txt, whose versions are pinned, and every
recipe runs with build/venv/bin first on PATH, so every bench that signoff starts runs on it.
`make lock` also draws the prescaler (`make layout`), since the loop simulates its extraction.
On fresh clones of commit 0863eb5, each with an empty HOME and no environment but PATH and the
kit's variables, `make test` took 101 s (404 tests passed) and `make lock` 665 s on 8 cores,
run side by side. The loop bench at tt gave 3.31 ppm, 11.54 % agreement and 24.883 mW, as in
the clean-clone run on commit 8b67c68 (section 3.1).

The benches were run with the tools in the following table. `make tools` checks the first three,
whose version changes the figures or the run itself. The Icarus Verilog compiler and runtime on
PATH must agree with each other and with the runtime that ngspice's d_cosim loads, because a
.vvp file runs only on its own version's runtime.

| Tool | Version run | Checked |
|------|-------------|---------|
| ngspice, with d_cosim | 45 | at least 45 |
| Icarus Verilog (iverilog, vvp) | 13.0 | at least 13.0, both the same |
| Verilator | 5.046 | at least 5.046 |
| Yosys, with read_slang built in | 0.69 | no |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | 26Q2 | no |
| Magic and Netgen | 8.3.629 and 1.5.321 | no |
| KLayout's Python module, in `$PYTHON_EXE` | 0.30.12 | no |
| Python, for build/venv | 3.11 and 3.13 | no |
| SKY130A under `$PDK_ROOT` | as installed | no |
| signoff | 1.6c | no |

The other commands are listed in the following table.

| Command     | Action |
|-------------|--------|
| `make tools` | The versions of ngspice, Icarus Verilog and Verilator (tools/versions.sh) |
| `make venv` | build/venv with the packages of requirements.txt |
| `make tuning-plot` | vco_bank at tt, ss_hot and ff_cold, and doc/plots/tuning.png |
| `make coldlock-plot` | The model bench at tt, and doc/plots/cold_lock_tt.png from its relock run on channel 19 |
| `make model` | The model bench at tt |
| `make logic` | The logic bench and reset test |
| `make benches` | Every block bench at tt |
| `make loop-full` | The whole transistor deck settled in one run at tt (several hours) |
| `make layout` | The drawn prescaler from layout/div23.tcl (Magic and the kit's device generators) into build/gds/div23.gds; `make signoff` calls it first |
| `make layout-plot` | doc/plots/div23_layout.png from the built GDS (KLayout) |
| `make crossings` | Each block's shortest bench once at the four corner crossings, outside CI (doc/crossings.rst) |
| `make flow` | The stock OpenROAD flow of pll_ctrl through routing, with its slack at the slow and fast corners, routing violations and power in lock at typical (485 s on two threads of an idle machine, a flow bench run with FLOW_CORES=2 on a clone of commit 0863eb5) |
| `make gate-level` | 10,000 lock windows of the routed logic in Icarus under SDF at the slow and fast corners, outside CI (about 25 minutes a corner) |
| `make noise-plot` | doc/plots/phase_noise_tt.png from the noise budget of a model bench run at tt (NOISE_RUN names the run) |

`.ci/run` installs jemalloc from Debian where it is missing (the flow preloads it for its
router), and Debian's python3-venv where the Python on PATH cannot make an environment. It runs
`make tools venv`, so it stops on a wrong simulator version before any bench, and the packages
go into build/venv, since the system's Python refuses pip outside one. It then runs `make test` beside `make signoff`, which runs
`signoff run` on each configuration in `signoff/` side by side, prints each one's log, the
wall and CPU time of every bench run (`python3 -m pllsim.walltime`), and `signoff/pending`,
and last the whole run's wall time and CPU time.

### 3.1 Run time

The clean-clone run of `.ci/run` on commit 59d6f26 was made in a mktemp folder with ../shared
beside it, an empty HOME, an environment reduced to PATH and the kit variables, and 8 cores.
It was green in 65 min 39 s of wall time with 367.2 minutes of CPU (user 21809 s, system
221 s), and `make test` and `make signoff` took 3911 s of it. The sign-off of
signoff/pll.toml took 3909 s, of which the benches took 2684 s and the faults 1224 s after
them, and that of signoff/div23.toml 430 s beside it. The wall and CPU time of every bench run
are given in the following table, in seconds. A deck bench is one ngspice process, so its CPU
time is not printed. The clean-clone runs on commits eebb814 and c5181a0, before the first
period's ratio at wake, took 85 min 58 s with 508.4 minutes of CPU and 66 min 29 s with
395.8 minutes, and gave the same value for every figure except relock, the logic flow's and the
total power. The clean-clone run on commit 2e817ad, which changed documents only, was made the
same way but with the full environment, and took 46 min 25 s with 266.4 minutes of CPU: the
loop bench 1027 to 1047 s a corner, the amfm bench 973 to 1304 s and its fault run 301 to
597 s, and gave the same worst-corner figure for every row that signoff/pll.toml reads.

| Run | tt, wall / CPU | ss_hot, wall / CPU | ff_cold, wall / CPU |
|-----|----------------|--------------------|---------------------|
| loop | 1535 / 2037 | 1418 / 1915 | 1573 / 2161 |
| model | 392 / 536 | 386 / 528 | 699 / 794 |
| model, three mismatch samples | 311 / 306, 338 / 358, 323 / 328 | 291 / 298, 313 / 337, 305 / 332 | 321 / 376, 309 / 342, 272 / 356 |
| vco_bank | 478 | 457 | 477 |
| amfm | 1271 / 899 | 1226 / 879 | 1754 / 1279 |
| cp_node | 80 | 92 | 122 |
| div23_window | 265 | 242 | 256 |
| flow (no corners) | 980 / 1422 | | |
| logic (no corners) | 180 / 100 | | |
| div23_speed (signoff/div23.toml) | 406 | 416 | 418 |
| fault vr_resistor_width, model | 205 / 503 | 213 / 506 | 209 / 562 |
| fault bank_switch_length, amfm | 516 / 712 | 578 / 753 | 704 / 876 |
| fault search_needed_early, logic | 106 / 94 | | |

The run misses the 30 minutes and the 180 core-minutes aimed at for the whole run
(signoff/pending, ci-loop-time). Every bench and corner starts at once, and each bench runs up
to three simulations of its own, so the 8 cores carry several times their number of
processes. In the run on commit eebb814, decks that did not change ran 2.2 to 2.5 times longer
than in the run on commit b4150d7: vco_bank took 891 s at tt against 356 s, and the loop
bench's settling run 1441 s of CPU against about 650 s for the same 167,000 time points. Run
alone after that run, the same vco_bank deck took 219 s, and eight copies side by side took 243
to 286 s each (local runs). The amfm bench, which loads both tanks with the extracted
prescaler, its cml2cmos and its counter, costs 879 to 1279 s of CPU a corner, and its fault run
712 to 876 s.

In the run on commit eebb814 the loop bench (2052 s at tt), vco_bank (910 s at ff_cold) and
div23_speed (968 s at ff_cold) passed half of the 65, 30 and 30 minutes they then had as
time-outs, so these are now 75, 40 and 40 minutes, and each bench's time-out in signoff/pll.toml and
signoff/div23.toml is at least twice the longest run seen for it on a clean clone. The planted
fault on the pump's reference resistor reruns the model bench at the three corners, and the
fault on the bank's switches reruns the amfm bench at the three corners.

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
signoff/pending as not caught: its lower swing moves the transformer tank along the pair's
null, and the ratio stays under 0.25 with it (0.107, 0.044 and 0.131 at tt, ss_hot and
ff_cold in the fault run of the clean-clone run on commit eebb814).

The clean-clone run on commit 59d6f26 ended SIGNOFF PASS for signoff/div23.toml and SIGNOFF
OPEN for signoff/pll.toml, with its one failure under a pending row: the fault meant for am_fm,
which is not caught. Every row that signoff/pll.toml reads passed there (21 of 21), but relock
and the stretch row cold_lock are not met once the model takes the DAC's charge at code 0, and
without it are missed on other channels (relock at ff_cold, cold_lock on channels 6 and 17 at
ff_cold and 17 at ss_hot), and logic_setup is missed with clk_div's real waveform (section 2). The release runs were not made on this
edition. It is not ready for a release while signoff/pending lists open items.

## 5. Plots

The plots below are committed with the commands that drew them.

| Plot | Content | Command |
|------|---------|---------|
| doc/plots/lock_tt.png | Lock transient of the settling run at tt (fitted oscillator and dividers, pump side on transistors), 7.93 ppm, drawn from a 5 us run before the prescaler's clock pairs were widened and the run lengthened to 7 us | `make lock` |
| doc/plots/lock_ss_hot.png, lock_ff_cold.png | The same at ss_hot (6.77 ppm) and ff_cold (4.18 ppm), from 5 us runs of that time | `PLL_LOOP_PLOT=$PWD/doc/plots/lock_CORNER.png signoff sim signoff/pll.toml loop --corner CORNER` |
| doc/plots/lock_full_tt.png | The whole transistor deck of the first loop at tt (0.4 mA pump, 60 pF filter) | `make loop-full` on the first loop's circuits |
| doc/plots/tuning.png | Tuning of the 32 bands at tt, ss_hot and ff_cold (schematic) | `make tuning-plot` |
| doc/plots/cold_lock_tt.png | Cold start with band search on channel 19 at tt, with the band changes, the loop's closing, the settled time and the lock bit marked (model, the model bench at tt in the clean-clone run on commit eebb814) | `python3 -m pllsim.plots coldlock RUN/spec/model/tt/model_relock_ch19/model_relock.log doc/plots/cold_lock_tt.png`, as `make coldlock-plot` does for a run of its own |
| doc/plots/phase_noise_tt.png | Phase noise by source on channel 19 at tt (model bench's noise budget, estimate; the model bench at tt in the clean-clone run on commit eebb814) | `python3 -m noise.plot RUN/spec/model/tt/noise_budget.json doc/plots/phase_noise_tt.png`, as `make noise-plot` does |
| doc/plots/div23_layout.png | The drawn prescaler | `make layout-plot` |

![Lock transient at tt](doc/plots/lock_tt.png)
![Lock transient at ss_hot](doc/plots/lock_ss_hot.png)
![Lock transient at ff_cold](doc/plots/lock_ff_cold.png)
![Lock transient of the whole transistor deck at tt, first loop](doc/plots/lock_full_tt.png)
![Band tuning at three corners](doc/plots/tuning.png)
![Cold start with band search at tt, model](doc/plots/cold_lock_tt.png)
![Phase noise by source at tt, channel 19, estimate](doc/plots/phase_noise_tt.png)
![Drawn prescaler](doc/plots/div23_layout.png)

## 6. Documents

| Document | Content |
|----------|---------|
| doc/datasheet.rst | Blocks, ports, registers, corners and results |
| doc/design_review.rst | Findings of the design reviews and the test or run covering each |
| doc/failures.rst | Design failures met while building, with cause and fix |
| doc/crossings.rst | Block benches at the four corner crossings, outside CI |
| model/README.md | The real-number loop model, its parameter file and scenarios |
