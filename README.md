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

RESULTS_TABLE

## 3. Commands

On a fresh machine with the tools of this workplace (ngspice 45, Icarus Verilog, Verilator,
the SKY130 PDK under `$PDK_ROOT`) and the `signoff` command:

| Command     | Action |
|-------------|--------|
| `make lock` | The whole transistor loop at the typical corner. Prints its figures and writes the lock-transient plot doc/plots/lock_tt.png |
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

## 5. Documents

| Document | Content |
|----------|---------|
| doc/design_review.rst | Findings of the design review and the test or run covering each |
| doc/failures.rst | Design failures met while building, with cause and fix |
