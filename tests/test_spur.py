# -----------------------------------------------------------------------------
# test_spur.py   Known answers for the fractional spur measurement
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pllsim import modelsim
from pllsim import spur

FREF = 100e6
COUNT = 16384
RATIO = 24 + 6710886 / 2 ** 24


def tones(*pairs, noise=0.0, count=COUNT):
    """Phase record (rad) holding tones given as (peak rad, offset Hz)."""
    k = np.arange(count)
    phase = np.zeros(count)
    for index, (beta, offset) in enumerate(pairs):
        phase += beta * np.cos(2 * math.pi * offset * k / FREF + 0.7 * index + 0.3)
    if noise:
        phase += np.random.default_rng(5).normal(0.0, noise, count)
    return phase


def record(channel, phase, wall=1.0):
    return {"channel": channel, "fref": FREF, "fvco": RATIO * FREF,
            "time_s": (np.arange(phase.size) + 0.5) / FREF, "phase_rad": phase,
            "wall_s": wall}


# level
def test_known_tone_level_and_offset():
    tone = spur.largest_tone(tones((1e-3, 6e6)), FREF)
    assert tone["dbc"] == pytest.approx(-66.02, abs=0.05)
    assert tone["beta_rad"] == pytest.approx(1e-3, rel=0.01)
    assert tone["offset_hz"] == pytest.approx(6e6, abs=FREF / COUNT)


def test_twice_the_tone_reads_six_db_higher():
    tone = spur.largest_tone(tones((2e-3, 6e6)), FREF)
    assert tone["dbc"] == pytest.approx(-60.0, abs=0.05)


def test_level_does_not_depend_on_the_bin_position():
    centred = spur.largest_tone(tones((1e-3, 983 * FREF / COUNT)), FREF)
    between = spur.largest_tone(tones((1e-3, 983.5 * FREF / COUNT)), FREF)
    assert centred["dbc"] == pytest.approx(-66.02, abs=0.05)
    assert between["dbc"] == pytest.approx(-66.02, abs=0.05)


def test_tone_stands_over_a_noise_floor():
    tone = spur.largest_tone(tones((1e-3, 14e6), noise=1e-4), FREF)
    assert tone["dbc"] == pytest.approx(-66.02, abs=0.2)
    assert tone["margin_db"] > spur.TONE_MARGIN_DB


def test_tone_at_the_top_of_the_range():
    tone = spur.largest_tone(tones((1e-3, 49.5e6)), FREF)
    assert tone["dbc"] == pytest.approx(-66.02, abs=0.05)
    assert tone["offset_hz"] == pytest.approx(49.5e6, abs=FREF / COUNT)


def test_dbc_sign_and_scale():
    assert spur.dbc(0.02) == pytest.approx(-40.0)
    assert spur.dbc(2e-4) == pytest.approx(-80.0)
    assert spur.dbc(1e-3) < spur.dbc(2e-3) < 0
    with pytest.raises(spur.SpurError):
        spur.dbc(0.0)
    with pytest.raises(spur.SpurError):
        spur.dbc(-1e-3)


# worst of several
@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_larger_of_two_tones_in_either_order(first, second):
    tone = spur.largest_tone(tones((first, 3e6), (second, 17e6)), FREF)
    larger = max(first, second)
    assert tone["beta_rad"] == pytest.approx(larger, rel=0.01)
    assert tone["offset_hz"] == pytest.approx(3e6 if first > second else 17e6,
                                              abs=FREF / COUNT)


def test_tone_near_dc_is_not_searched():
    tone = spur.largest_tone(tones((1e-2, 2 * FREF / COUNT), (1e-4, 5e6)), FREF)
    assert tone["offset_hz"] == pytest.approx(5e6, abs=FREF / COUNT)


def test_figures_in_channel_order_with_the_worst():
    records = [record(7, tones((1e-4, 14e6)), 2.0), record(2, tones((3e-3, 4e6)), 1.5),
               record(5, tones((1e-3, 12e6)), 0.5)]
    values = spur.figures(records)
    levels = [value for name, _, value in values if name == "spur_dbc"]
    assert levels == pytest.approx([spur.dbc(3e-3), spur.dbc(1e-3), spur.dbc(1e-4)], abs=0.05)
    named = {name: value for name, _, value in values if name != "spur_dbc"}
    assert named["spur_worst_channel"] == 2
    assert named["spur_worst_offset_mhz"] == pytest.approx(4.0, abs=0.01)
    assert named["spur_wall_s"] == pytest.approx(4.0)
    records[0]["phase_rad"], records[1]["phase_rad"] = tones((3e-3, 4e6)), tones((1e-4, 14e6))
    named = {name: value for name, _, value in spur.figures(records) if name != "spur_dbc"}
    assert named["spur_worst_channel"] == 7


# records
def test_excess_phase_keeps_the_tone_and_drops_the_trend():
    count = np.arange(4096)
    wanted = 1e-3 * np.sin(2 * math.pi * 0.03 * count)
    cycles = 1234.5 + RATIO * (1 + 3e-7) * count + wanted / (2 * math.pi)
    phase = spur.excess_phase(cycles, RATIO)
    residual = phase - (wanted - np.polyval(np.polyfit(count, wanted, 1), count))
    assert np.max(np.abs(residual)) < 1e-8
    assert abs(np.mean(phase)) < 1e-12


def test_lock_delay_known_answer_and_sign():
    # the DAC sinks 0.82 pC at code 0 over 2 periods at 2.44 GHz
    charge = np.zeros(256)
    charge[128] = 1e-3 * 2 / 2.44e9
    values = {"fref": FREF, "icp_up": 1e-3, "icp_dn": 1e-3, "ioffset": 40e-6,
              "pfd_reset": 200e-12, "dac_charge": charge, "dac_period": 1 / 2.44e9}
    assert spur.lock_delay(values, 2.44e9) == pytest.approx(0.4e-9 + 2 / 2.44e9)
    # the window follows the VCO period
    assert spur.lock_delay(values, 2.40e9) == pytest.approx(0.4e-9 + 2 / 2.40e9)
    values["icp_dn"] = 1.1e-3
    assert spur.lock_delay(values, 2.44e9) == pytest.approx(0.42e-9 + 2 / 2.44e9)


def test_missing_or_garbled_records_fail():
    with pytest.raises(spur.SpurError):
        spur.figures([])
    good = record(0, tones((1e-3, 6e6)))
    lacking = dict(good)
    del lacking["phase_rad"]
    with pytest.raises(spur.SpurError):
        spur.figures([lacking])
    with pytest.raises(spur.SpurError):
        spur.figures([record(0, tones((1e-3, 6e6), count=3000))])
    broken = tones((1e-3, 6e6))
    broken[100] = np.nan
    with pytest.raises(spur.SpurError):
        spur.figures([record(0, broken)])
    with pytest.raises(spur.SpurError):
        spur.figures([good, record(0, tones((1e-3, 6e6)))])
    untimed = dict(good)
    del untimed["wall_s"]
    with pytest.raises(spur.SpurError):
        spur.figures([untimed])


def test_flat_record_has_no_tone():
    with pytest.raises(spur.SpurError):
        spur.largest_tone(np.zeros(COUNT), FREF)


# model log
def write_log(path, edges=300, record_mark=True, gap=False, end=True):
    lines = ["S scenario spur", "S channel 19", "S corner tt", "S fref 1.000000000e+08",
             "S frac 6710886", "E run 1.0e-07 0", "E preset 2.0e-07 1.2e-09"]
    start = 2.05e-5
    if record_mark:
        lines.append("E record %.15e 0" % start)
    for index in range(edges):
        t = start + (index + 0.5) / FREF + (1e-6 if gap and index > 100 else 0.0)
        lines.append("R %.15e %.10f 0.9 1" % (t, 5e4 + index * RATIO))
    if end:
        lines.append("E end %.15e 0" % (start + (edges + 1) / FREF))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_spur_log_known_answer(tmp_path):
    trace = modelsim.parse_log(write_log(tmp_path / "model_spur.log"))
    result = modelsim.measure_spur(trace, 256)
    assert result["time_s"].size == 256
    assert result["nominal_ratio"] == pytest.approx(RATIO)
    assert np.allclose(spur.excess_phase(result["phase_cycles"], RATIO), 0.0, atol=1e-6)


def test_spur_log_short_or_garbled_fails(tmp_path):
    with pytest.raises(modelsim.ModelError):
        modelsim.measure_spur(modelsim.parse_log(write_log(tmp_path / "a.log", edges=200)), 256)
    with pytest.raises(modelsim.ModelError):
        modelsim.measure_spur(modelsim.parse_log(write_log(tmp_path / "b.log",
                                                           record_mark=False)), 256)
    with pytest.raises(modelsim.ModelError):
        modelsim.measure_spur(modelsim.parse_log(write_log(tmp_path / "c.log", gap=True)), 256)
    with pytest.raises(modelsim.ModelError):
        modelsim.parse_log(write_log(tmp_path / "d.log", end=False))
    path = tmp_path / "e.log"
    path.write_text(open(write_log(path)).read().replace("R 2.05", "R 2,05", 1))
    with pytest.raises(modelsim.ModelError):
        modelsim.parse_log(str(path))
    with pytest.raises(modelsim.ModelError):
        modelsim.parse_log(str(tmp_path / "missing.log"))
