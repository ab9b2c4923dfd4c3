<!-- ---------------------------------------------------------------------------
model/README.md   Real-number loop model around pll_ctrl
---------------------------------------------------------------------------- -->

# Loop model

## 1. Design

The model closes the real control logic `rtl/pll_ctrl.sv` around real-number
SystemVerilog models of the analog blocks, under Verilator with `--timing`. Its top is
`pll_model` (model/pll_model.sv). The analog blocks sit in `pll_analog`
(model/pll_analog.sv), which reads the corner's parameter file at time zero.

The oscillator, the counter, the PFD, the pump, the DAC and the filter share one event loop,
because every divider edge is a phase crossing of the oscillator, whose frequency follows the
filter. Between two events every input of the analog blocks is constant. The loop therefore
integrates ahead to the next known event (a reference edge, the end of the PFD's reset, a
delayed divout edge, the oscillator's start) or to the first phase crossing before it, waits
until then, and handles the event. Event times are kept in femtoseconds. The outputs of
pll_ctrl are read at every event and 1 fs after every clock edge that the model gives it, so
they reach the analog blocks 1 fs after their clock edge. A change at any other time, such as
an asynchronous reset, arrives at the next event, at most half a reference period later.

The blocks follow these equations:

- Oscillator: f = f_band(vctrl), piecewise linear between the vgrid points and extrapolated
  from the end segments. The phase is the integral of f, taken by the trapezoidal rule on the
  filter's own steps. vco_en starts the oscillator after vco_start and stops it at once.
- Counter: the ratio ndiv is loaded at each terminal count, and the next terminal count comes
  N VCO cycles later. The window and divout rise div_delay after the terminal count and fall
  div_delay after the window closes. The window is the first dac_window / 2 prescaler periods
  of the cycle (N = 2P + S, P = N >> 1, the S divide-by-3 periods last), which is dac_window VCO
  periods for every ratio from 21 to 28. When div_en rises, the first load comes two VCO cycles later
  and raises no divout.
- PFD: up is set by the rising clk_ref edge, dn by the rising divout edge, and both clear
  pfd_reset after the second of them. cp_en low holds both low.
- Pump and DAC: the current into the pump node is icp_up·up − icp_dn·dn − ioffset − I_dac.
  The offset ioffset flows all the time. While the window is high the DAC sinks
  I_dac = Q[c]·(1 + dac_slope·(Vp − dac_vtable)) / (dac_window·dac_period), where Q[c] is
  the table's charge of code c over a window of dac_window periods of dac_period, so the
  charge of one window scales with the VCO period. The code c is qerr as it stands when the
  window opens, sign-extended from the width of pll_ctrl's port. Outside the pump's
  compliance (0.4 V from either rail) the currents fall linearly to zero at the rail. With
  cp_en low only ileak flows.
- Ideal DAC (+idealdac): Q[c] is replaced by Q[−128] + q·(64·e + 128), the straight line
  through the table's end codes with q = (Q[127] − Q[−128])/255, and no slope on the node.
  Here e is the accumulated error of the divider edge that opens the window, in VCO periods,
  kept by the model in real arithmetic: e(k+1) = e(k) + N(k) − (nint + frac/2^24), with N(k)
  the ratio loaded at edge k. The code lies within one LSB of 64·e. When it is further off,
  pll_ctrl has restarted its modulator, and e is set from the code (an anchor), which leaves
  it within one LSB of the modulator's own error and moves only the lock point.
- Filter: C2·dVp/dt = I − (Vp − Vc1)/R1 − (Vp − Vctrl)/R3, C1·dVc1/dt = (Vp − Vc1)/R1 and
  (C3 + cvar(vctrl))·dVctrl/dt = (Vp − Vctrl)/R3, with each node tied to vmid through rpark
  while park is high.

The filter is stepped by the trapezoidal rule while the oscillator runs. A step starts at
1/25 of the fastest time constant (R3 against C2 in series with C3 + cvar) or 20 ps, whichever
is shorter, after every change of the pump current, grows by a quarter each step and stops at twice that time constant or
1 ns. The varactor's load is taken at each step's midpoint, which conserves its charge. While
the oscillator is off, as in standby, one backward Euler step spans the whole interval
between events.

## 2. Ports

The ports of `pll_model` are listed in the following table. The register bus is synchronous
to clk_ref, as for pll_ctrl.

| Port           | Direction | Function |
|----------------|-----------|----------|
| rst_n          | in        | Reset of pll_ctrl, active low |
| reg_addr[3:0]  | in        | Register address |
| reg_wdata[7:0] | in        | Write data |
| reg_we         | in        | Write enable, taken on the rising clk_ref edge |
| reg_rdata[7:0] | out       | Read data, registered: one clk_ref cycle after reg_addr |
| lock           | out       | Lock from pll_ctrl |
| clk_ref        | out       | Reference clock at fref, first rising edge at half a period |

Testbenches read the values in the following table by hierarchy.

| Name                          | Unit   | Value |
|-------------------------------|--------|-------|
| pll_model.vctrl               | V      | Control voltage at the last event |
| pll_model.fvco                | Hz     | Oscillator frequency at the last event |
| pll_model.time_error          | s      | Last divout rising edge less the nearest rising clk_ref edge |
| pll_model.u_analog.ref_phase  | cycles | Oscillator phase at the last rising clk_ref edge |
| pll_model.u_analog.vco_cycles | cycles | Oscillator phase at the last event |

The plusargs of the model are listed in the following table.

| Plusarg      | Function |
|--------------|----------|
| +params=PATH | Parameter file of the corner (required) |
| +nodac       | DAC current off, for the floor without cancellation |
| +idealdac    | Ideal DAC driven by the model's exact error, for the floor and the phase record without the code's cut and the table's nonlinearity |
| +restart     | A modulator of the model's own (u_fresh, the same mash111) is released from reset at the phase step's realignment, and the counter and the DAC take its ratios and codes from then on |

Verilator starts every variable at zero, so the output of a reset synchroniser never falls and
the flops behind it miss the reset. A run must therefore start with `+verilator+rand+reset+1`,
and its testbench must hold rst_n high at time zero before it asserts it.

## 3. Parameter file

The file holds one `key value [value ...]` per line in SI units, and `#` starts a comment.
Every key of the interface is required, in any order, and the reader stops the run with the
file name and line on a missing, repeated or unknown key, on a word that is not a number and
on a band or cvar line whose length differs from the vgrid count. The model adds two rules:
dac_window must be an even number of VCO periods, and the grid must rise. Band 0 (all bank bits
low) is the highest frequency, as in analog/vco_tune.spice.

The DAC's keys are listed in the following table. The table comes from benches/model_dac.sp
through pllsim/model.py, and a missing, repeated, short, non-finite or non-rising row stops
the run.

| Key        | Unit | Value |
|------------|------|-------|
| dac_charge | C    | 16 lines, each a first code (−128, −112, …, 112) and the charges of 16 codes, positive when sunk, rising with the code |
| dac_period | s    | VCO period of the table's window (1/2.44 GHz) |
| dac_vtable | V    | Pump-node voltage of the table |
| dac_slope  | 1/V  | Relative change of the charge with the pump node, from the code-0 charge at two voltages |
| dac_lsb    | A    | Mean LSB of the table as a current over the window, for figures only |

Until the DAC's bench writes its table, the model bench takes the offset-binary deck's LSB
from codes +100 and −100 and writes its straight line through code 0 with no slope.
tests/cases/model_tt.params holds that line as well. tests/cases/model_tt_one_polarity.params
has the interface file's loop with the DAC of one polarity (code + 128 units of Icp/128 for 2
VCO periods) and the pump's own offset at 4 % of Icp.

tests/cases/model_tt_provisional.params and tests/cases/model_tt_interface.params are
provisional files written by model/provisional_params.py from the first transistor loop at tt
(schematic). The first keeps that loop's pump and filter, the second takes the reworked loop
values (Icp 1.0 mA, R1 4 kΩ, C1 300 pF, C2 5 pF, R3 200 Ω, C3 0.2 pF). Both assume div_delay,
rpark, ileak and vco_start.

## 4. Checks

The model stops the run with `$fatal` in the cases listed in the following table.

| Check | Where |
|-------|-------|
| Ratio loaded outside 21 to 28 | Every terminal count |
| DAC code outside −128 to 127 | Every window |
| +nodac and +idealdac together | Time zero |
| qerr changed while the window is open | Every event inside a window |
| vctrl outside 0 to vdd | Every event |
| lock asserted while the band search has failed | Every rising clk_ref edge |

## 5. Testbench and runner

model/pll_bench.sv drives `pll_model` through four scenarios, selected by `+scenario`, and
writes a log. pllsim/modelsim.py builds it (`build(folder)`), runs it and measures the log
(`run(binary, params_path, scenario, folder, ...)`). The build compiles the generated C++ as
one file at -O1, which takes about 22 s of one core, and every scenario of a bench run uses
that one binary. The bench writes its preset and realignment requests into `pll_analog` by
hierarchy, and those variables are marked public, because Verilator 5.032 otherwise made them
locals of each process and the requests never arrived. The four scenarios were run under
Verilator 5.046 and 5.032 (tt provisional parameter file, channel 19), and their logs matched
byte for byte. The scenarios are listed in the following table.

| Scenario   | Sequence | Figures |
|------------|----------|---------|
| relock     | Channel written, run set, lock awaited, 20 µs more, standby for 1 ms, wake, 20 µs | coldlock_us, relock_us, ten-cycle errors |
| floor      | Channel written, run set, lock awaited, 20 µs more, then the windows | floor_ppm (rms of non-overlapping ten-cycle errors), DAC on or off |
| phase_step | Band override, run set. At the first falling clk_ref edge after the pump comes on, the filter is preset at vctrl0, the PFD cleared and the divider realigned so that its next divout edge falls step_s after the next rising clk_ref edge (with +restart, the modulator is released from reset there) | Time error and vctrl at every divider edge |
| spur       | Band override, preset and realignment as for phase_step, settle_us of settling, then cycles rising clk_ref edges recorded | Oscillator phase at every recorded reference edge |

The anchors record gives the number of anchors of the model's error after the floor or
record mark (from the start in the other scenarios). With the ideal DAC it must be zero, or
pllsim.modelsim.run fails, because an anchor there would mean the model has lost the
modulator's sequence. The model bench measures the floor three times: with the code and
table (floor_dac_ppm), with the ideal DAC (floor_ideal_ppm) and without the DAC
(floor_nodac_ppm).

A ten-cycle error is the oscillator's mean frequency over ten reference cycles against
N·fref, from the phases at rising clk_ref edges. relock_us runs from the wake request to the
start of the first window after which every window stays within 10 ppm, to the end of the run,
and coldlock_us the same from the run bit. The log has one record a line, as listed in the
following table.

| Record | Fields |
|--------|--------|
| S      | Setting name and value (scenario, channel, corner, fref, frac) |
| E      | Event name, time (s), value (run, cold_end with the lock bit, standby, wake, floor, step, preset, record, write, anchors, end) |
| R      | Rising clk_ref edge: time (s), oscillator phase (cycles), vctrl (V), lock |
| D      | Rising divout edge: time (s), time error (s), vctrl (V), DAC code, ratio of the cycle that ended |

The fractional spurs are measured by pllsim/spur.py on the spur scenario, one run for each
channel. The channel's band and lock vctrl are taken from the parameter file's tuning table, as
the band search would choose them, and the divider is realigned to the lock delay that the pump's
currents give (ioffset·Tref, the DAC's code-0 charge at the channel's VCO period and the up and
down mismatch over the PFD reset, over icp_up). After
20 µs of settling, 16,384 reference edges are recorded. One more run of channel 19 with the ideal
DAC gives the phase record from which the noise budget takes its quantization line. The excess phase is the oscillator's
phase less N·fref times the time, with its mean and linear trend removed.

The phase record is windowed by the 4-term Blackman-Harris window (sidelobes at -92 dB, main lobe
four bins either side). Each bin from bin 12 (73 kHz) to fref/2 is taken as the centre of a tone,
and the tone's power is the sum of the one-sided power over five bins either side, which does not
depend on where the tone falls between bins. The largest such sum is reported, whether it holds a
discrete tone or only the shaped floor, so a channel without a tone reads the floor as an upper
bound. A tone of peak β rad gives each sideband 20·log10(β/2) dBc. The margin of that sum over the
local median (64 bins either side, scaled to the same eleven bins) is logged for each channel, and
a margin below 10 dB marks the floor rather than a tone. The phase is seen only at reference edges,
so a tone at exactly fref/2 (channel 24) is read from its part in phase with them.

## 6. Accuracy and speed

A divider edge is placed at the phase crossing found by interpolating the phase within the
step, and the step is then redone to the crossing's femtosecond. Against the same floor run
with steps 100 times shorter (model runs at tt, channel 19, the step sizes scaled for the
comparison only), the 3,000 locked divider edges came 0.16 ps late on average with 5 fs rms
of scatter for the interface values, and 0.06 ps late with 4 fs rms for the first-loop values.

The CPU time of one core for each run is listed in the following table (model runs of
pllsim.modelsim.run at tt with the interface values, channel 19, repeated on a shared machine,
which gives the spread).

| Run | CPU time |
|-----|----------|
| Relock: cold lock, 1 ms of standby, 20 µs after wake | 0.4 to 0.7 s |
| Floor: 300 windows after lock | 0.2 to 0.3 s |
| Floor of 25,600 windows (1,000 lock windows, 2.56 ms locked), log records left out | 3.2 to 6.7 s |

The locked loop therefore costs about 1.2 to 2.6 s of CPU a millisecond. The spur runs of the
40 channels took 11 to 21 s of wall time in each run of the model bench (`signoff sim
signoff/pll.toml model --corner C --samples 3` at tt, ss_hot and ff_cold, full runs and mismatch
samples on schematic netlists), or 0.3 to 0.5 s a channel.
