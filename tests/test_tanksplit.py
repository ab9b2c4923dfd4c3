# -----------------------------------------------------------------------------
# test_tanksplit.py   Shift split by mechanism
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from pllsim import measure
from pllsim import tanksplit

FREQ = 2.4e9
OMEGA = 2 * np.pi * FREQ
STEP = 1e-12
CTOT = 2.3e-12
EARLY = (10e-9, 30e-9)
LATE = (40e-9, 60e-9)


def tank_table(gate_caps=(40e-15, 40e-15), swings=(0.6, 0.8), gain=0.86, ratio=0.22,
               conductance=2e-3, third=0.0, tank_kind="xfmr", prescaler_caps=(45e-15, 45e-15)):
    """A linear tank whose gate capacitance and swing may change at 35 ns.

    The transformer's p1 and p2 terminals are two inductors to ground sized so
    that the tank's effective capacitance referred to the primary is CTOT.
    """
    t = np.arange(0.0, 70e-9 + STEP / 2, STEP)
    late = t >= 35e-9
    swing = np.where(late, swings[1], swings[0])
    gate_cap = np.where(late, gate_caps[1], gate_caps[0])
    prescaler_cap = np.where(late, prescaler_caps[1], prescaler_caps[0])
    wave = np.cos(OMEGA * t)
    slope = -OMEGA * np.sin(OMEGA * t)
    p1 = 0.5 * swing * wave
    dp1 = 0.5 * swing * slope
    g1, g2 = -gain * p1, gain * p1
    s1 = ratio * p1
    cd, cc, cv, cb, cf = 10e-15, 0.53e-12, 1.7e-12, 8.6e-12, 14e-12
    harmonic = third * np.cos(3 * OMEGA * t)
    table = {
        "time": t,
        "v(p1)": p1, "v(p2)": -p1, "v(s1)": s1, "v(s2)": -s1,
        "v(xcore.g1)": g1, "v(xcore.g2)": g2,
        "v(xcore.tail)": 0.55 + 0.01 * np.cos(2 * OMEGA * t),
    }
    currents = {
        "md1": cd * dp1 - conductance * p1 + harmonic,
        "md2": -cd * dp1 + conductance * p1 - harmonic,
        "mg1": gate_cap * -gain * dp1, "mg2": gate_cap * gain * dp1,
        "ms1": 0 * t, "ms2": 0 * t, "mt": 0 * t,
        "cc1": cc * (-dp1 + gain * dp1), "cc2": cc * (dp1 - gain * dp1),
        "va1": cv * ratio * dp1, "va2": -cv * ratio * dp1,
        "bk1": cb * ratio * dp1, "bk2": -cb * ratio * dp1,
        "fx1": cf * 2 * ratio * dp1,
        "xs1": 0 * t, "xs2": 0 * t,
        "dv1": prescaler_cap * dp1, "dv2": -prescaler_cap * dp1,
    }
    inductance = 1 / (2 * OMEGA ** 2 * CTOT)
    currents["xp1"] = 0.5 * swing * np.sin(OMEGA * t) / (OMEGA * inductance)
    currents["xp2"] = -currents["xp1"]
    for tag, values in currents.items():
        table[tanksplit.branch(tag)] = values
    return table


# -----------------------------------------------------------------------------
# phasors
# -----------------------------------------------------------------------------
def test_phasor_known_amplitude_and_phase():
    t = np.arange(0.0, 20e-9, 3e-12)
    x = 0.3 * np.cos(OMEGA * t + 0.4) + 0.05 * np.cos(3 * OMEGA * t - 1.0) + 0.7
    first = tanksplit.phasor(t, x, FREQ, 2e-9, 18e-9)
    third = tanksplit.phasor(t, x, FREQ, 2e-9, 18e-9, harmonic=3)
    assert abs(first) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(first) == pytest.approx(0.4, abs=2e-3)
    assert abs(third) == pytest.approx(0.05, rel=1e-2)
    assert np.angle(third) == pytest.approx(-1.0, abs=2e-2)


def test_phasor_of_a_sine_lags_a_quarter_turn():
    t = np.arange(0.0, 20e-9, 2e-12)
    value = tanksplit.phasor(t, np.sin(OMEGA * t), FREQ, 1e-9, 19e-9)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=2e-3)


def test_phasor_rejects_short_garbled_and_outside_windows():
    t = np.arange(0.0, 20e-9, 2e-12)
    x = np.cos(OMEGA * t)
    with pytest.raises(measure.MeasureError):
        tanksplit.phasor(t, x, FREQ, 1e-9, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        tanksplit.phasor(t, x, FREQ, 10e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        tanksplit.phasor(t, np.where(t > 5e-9, np.nan, x), FREQ, 1e-9, 19e-9)
    with pytest.raises(measure.MeasureError):
        tanksplit.phasor(t, x[:-1], FREQ, 1e-9, 19e-9)


# -----------------------------------------------------------------------------
# effective capacitance and shares
# -----------------------------------------------------------------------------
def test_known_capacitances_are_read_back():
    values = tanksplit.window_split(tank_table(), "xfmr", FREQ, EARLY)
    assert values["total"] == pytest.approx(CTOT, rel=1e-3)
    # two grounded 40 fF gates seen across the gate pair
    assert values["pair_gate"] == pytest.approx(20e-15, rel=1e-3)
    assert values["pair_gate_weight"] == pytest.approx(0.86 ** 2, rel=1e-3)
    assert values["coupling"] == pytest.approx(2 * 0.53e-12, rel=1e-3)
    assert values["fixed"] == pytest.approx(14e-12, rel=1e-3)
    assert values["varactor"] == pytest.approx(1.7e-12 / 2, rel=1e-3)
    # two grounded 45 fF inputs seen across the primary
    assert values["prescaler"] == pytest.approx(22.5e-15, rel=1e-3)
    assert values["prescaler_weight"] == pytest.approx(1.0, rel=1e-6)
    assert values["tail_dc"] == pytest.approx(0.55, abs=1e-3)


def test_linear_tank_reads_no_share_when_its_swing_moves():
    table = tank_table(swings=(0.6, 0.9))
    nominal = tanksplit.window_split(table, "xfmr", FREQ, EARLY)
    step = tanksplit.window_split(table, "xfmr", FREQ, LATE)
    out = tanksplit.shares(nominal, step, FREQ)
    for name in tanksplit.SHARES + ["sum"]:
        assert abs(out[name]) < 1e3, name


def test_gate_capacitance_step_gives_its_known_shift():
    table = tank_table(gate_caps=(40e-15, 42e-15))
    nominal = tanksplit.window_split(table, "xfmr", FREQ, EARLY)
    step = tanksplit.window_split(table, "xfmr", FREQ, LATE)
    out = tanksplit.shares(nominal, step, FREQ)
    # two grounded caps at gain times half the swing: Cg*gain^2/2 across the primary
    expected = -FREQ * 2e-15 * 0.86 ** 2 / 2 / (2 * CTOT)
    assert out["pair_gate"] == pytest.approx(expected, rel=2e-3)
    assert out["pair_gate"] < 0
    assert out["sum"] == pytest.approx(expected, rel=5e-3)
    back = tanksplit.shares(step, nominal, FREQ)
    assert back["pair_gate"] > 0


def test_prescaler_input_step_gives_its_known_shift():
    table = tank_table(prescaler_caps=(45e-15, 43e-15))
    nominal = tanksplit.window_split(table, "xfmr", FREQ, EARLY)
    step = tanksplit.window_split(table, "xfmr", FREQ, LATE)
    out = tanksplit.shares(nominal, step, FREQ)
    # 2 fF less on each side is 1 fF less across the primary, a rise
    expected = FREQ * 1e-15 / (2 * CTOT)
    assert out["prescaler"] == pytest.approx(expected, rel=2e-3)
    assert out["pair_gate"] == pytest.approx(0.0, abs=1.0)
    back = tanksplit.shares(step, nominal, FREQ)
    assert back["prescaler"] == pytest.approx(-expected, rel=2e-3)


def test_plain_tank_reads_its_tune_cell_on_the_primary():
    table = tank_table()
    table["v(p1)"], table["v(s1)"] = table["v(s1)"], table["v(p1)"]
    table["v(p2)"], table["v(s2)"] = table["v(s2)"], table["v(p2)"]
    values = tanksplit.window_split(table, "plain", FREQ, EARLY)
    assert values["fixed_weight"] == pytest.approx(1.0, rel=1e-6)


def test_harmonic_estimate_known_answer():
    swing, conductance, third = 0.6, 2e-3, 0.1e-3
    table = tank_table(swings=(swing, swing), conductance=conductance, third=third)
    values = tanksplit.window_split(table, "xfmr", FREQ, EARLY)
    quality = OMEGA * CTOT / (conductance / 2)
    first = conductance * swing / 2
    assert values["quality"] == pytest.approx(quality, rel=2e-3)
    expected = -(9 / 8) * (third / first) ** 2 / quality ** 2
    assert values["harmonic"] == pytest.approx(expected, rel=2e-2)


def test_capacitive_transformer_and_dead_pair_fail():
    table = tank_table()
    for tag in ("xp1", "xp2"):
        table[tanksplit.branch(tag)] = -table[tanksplit.branch(tag)]
    with pytest.raises(measure.MeasureError):
        tanksplit.window_split(table, "xfmr", FREQ, EARLY)
    table = tank_table(conductance=-2e-3)
    with pytest.raises(measure.MeasureError):
        tanksplit.window_split(table, "xfmr", FREQ, EARLY)
    table = tank_table()
    table["v(xcore.g1)"] = 0 * table["time"]
    table["v(xcore.g2)"] = 0 * table["time"]
    with pytest.raises(measure.MeasureError):
        tanksplit.window_split(table, "xfmr", FREQ, EARLY)


# -----------------------------------------------------------------------------
# ammeters
# -----------------------------------------------------------------------------
CELL = """.subckt vco_core vdd vss p1 p2 ib en
xm1    p1    g1    tail  vss   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
xcc1   p2    g1    sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
.ends vco_core
"""


def test_ammeter_moves_one_terminal_and_feeds_it():
    ammeters = [("vco_core", r"xm1", "g1", "mg1"), ("vco_core", r"xcc1", "p2", "cc1")]
    text = tanksplit.instrument(CELL, ammeters)
    lines = text.splitlines()
    assert "xm1 p1 g1_mg1 tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12" in lines
    assert "xcc1 p2_cc1 g1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1" in lines
    assert "vam_mg1 g1 g1_mg1 0" in lines
    assert "vam_cc1 p2 p2_cc1 0" in lines
    assert lines.index("vam_cc1 p2 p2_cc1 0") < lines.index(".ends vco_core")


def test_ammeter_without_its_instance_fails():
    with pytest.raises(tanksplit.SplitError):
        tanksplit.instrument(CELL, [("vco_core", r"xm2", "p2", "md2")])
    with pytest.raises(tanksplit.SplitError):
        tanksplit.instrument(CELL, [("vco_tune", r"xm1", "p1", "md1")])
    with pytest.raises(tanksplit.SplitError):
        tanksplit.instrument(CELL, [("vco_core", r"xm1", "w=60", "bad")])


def test_every_cell_of_the_bench_takes_its_ammeters():
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text = "".join(open(os.path.join(root, "analog", name + ".spice")).read()
                   for name in ("vco_core", "vco_tune", "vco_tune_plain"))
    out = tanksplit.instrument(text)
    for tag in tanksplit.CORE_TAGS + tanksplit.TUNE_TAGS:
        assert out.count("vam_%s " % tag) == (2 if tag in tanksplit.TUNE_TAGS else 1), tag


def test_deck_writes_every_vector_the_split_reads():
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "amfm_tank.sp")) as handle:
        text = handle.read().replace("\n+", " ")
    written = [line.split()[2:] for line in text.splitlines()
               if line.strip().startswith("wrdata amfm_split.txt")]
    assert written == [tanksplit.vectors()]
