# -----------------------------------------------------------------------------
# test_plots.py   Parsing of the logs behind the datasheet plots
# -----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from pllsim import plots

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# tuning
def bank_log(bands=32):
    rows = []
    for band in range(bands):
        base = 2.6 - 0.01 * band
        rows += ["f_lo_b%02d = %.5f" % (band, base), "f_mid_b%02d = %.5f" % (band, base + 0.02),
                 "f_hi_b%02d = %.5f" % (band, base + 0.04)]
    return "\n".join(["ngspice 45", "fmin_ghz = 2.29"] + rows) + "\n"


def test_tuning_points_by_band():
    bands, table = plots.tuning_points(bank_log())
    assert list(bands) == list(range(32))
    assert table[0] == pytest.approx([2.6, 2.62, 2.64])
    assert table[31] == pytest.approx([2.29, 2.31, 2.33])


def test_bad_tuning_log_fails():
    with pytest.raises(plots.PlotError):
        plots.tuning_points("no figures here\n")
    text = bank_log().replace("f_hi_b07 = 2.57000\n", "")
    with pytest.raises(plots.PlotError):
        plots.tuning_points(text)


def test_corner_supplies_from_the_limits():
    supplies = plots.corner_supplies(os.path.join(ROOT, "signoff", "pll.limits.toml"))
    assert supplies["tt"] == 1.8 and supplies["ss_hot"] == 1.71 and supplies["ff_cold"] == 1.89


def test_tuning_plot_of_three_corners(tmp_path):
    pytest.importorskip("matplotlib")
    runs = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = tmp_path / (corner + ".log")
        path.write_text(bank_log())
        runs.append((corner, str(path)))
    png = tmp_path / "tuning.png"
    plots.tuning(runs, str(png), {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89})
    assert png.stat().st_size > 1000
    with pytest.raises(plots.PlotError):
        plots.tuning([("nokit", runs[0][1])], str(png), {"tt": 1.8})


# cold lock
FRAC = 6710886


def relock_log(changes=(8e-6, 10e-6, 12e-6), lock_at=30e-6, cold_end=True, lock=True):
    """Band steps of 20 MHz at the given times with vctrl parked, then the loop."""
    fref = 100e6
    target = (24 + FRAC / 2 ** 24) * fref
    lines = ["S scenario relock", "S channel 19", "S corner tt", "S fref 1.000000000e+08",
             "S frac %d" % FRAC, "E run 1.850000000000000e-07 0"]
    phase = 0.0
    for cycle in range(4000):
        when = 0.185e-6 + cycle / fref
        if when < 5e-6:
            freq, vctrl = 0.0, 0.9
        elif when < 25e-6:
            freq = target + 60e6 - 20e6 * sum(when >= change for change in changes)
            vctrl = 0.9
        else:
            freq, vctrl = target, 0.75
        phase += freq / fref
        locked = int(lock and when >= lock_at)
        lines.append("R %.15e %.10f %.9f %d" % (when, phase, vctrl, locked))
        if cycle % 50 == 0:
            lines.append("D %.15e 1e-12 %.9f 0 24" % (when + 1e-9, vctrl))
    if cold_end:
        lines.append("E cold_end %.15e 1" % lock_at)
    return "\n".join(lines) + "\n"


def test_cold_lock_marks_band_changes_and_lock():
    settings, events, table = plots.relock_records(relock_log())
    marks = plots.cold_lock_marks(settings, events, table)
    assert len(marks["changes"]) == 3
    assert np.array(marks["changes"]) == pytest.approx([8e-6, 10e-6, 12e-6], abs=0.02e-6)
    assert marks["lock"] == pytest.approx(30e-6, abs=0.02e-6)
    assert marks["closed"] == pytest.approx(25e-6, abs=0.02e-6)
    assert marks["target"] == pytest.approx(2.44e9, abs=3.0)


def test_oscillator_start_is_no_band_change():
    settings, events, table = plots.relock_records(relock_log(changes=()))
    assert plots.cold_lock_marks(settings, events, table)["changes"] == []


def test_bad_relock_log_fails():
    with pytest.raises(plots.PlotError):
        plots.relock_records(relock_log().replace("S scenario relock", "S scenario floor"))
    with pytest.raises(plots.PlotError):
        plots.relock_records(relock_log().replace("R 5.", "R five.", 1))
    with pytest.raises(plots.PlotError):
        plots.relock_records("\n".join(relock_log().splitlines()[:60]))
    settings, events, table = plots.relock_records(relock_log(cold_end=False))
    with pytest.raises(plots.PlotError):
        plots.cold_lock_marks(settings, events, table)
    settings, events, table = plots.relock_records(relock_log(lock=False))
    with pytest.raises(plots.PlotError):
        plots.cold_lock_marks(settings, events, table)
