# -----------------------------------------------------------------------------
# test_loop.py   Loop bench: inputs, netlists and edge timing
# -----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from pllsim import loop, measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def square(t, period, delay, vdd=1.8):
    phase = ((t - delay) % period) / period
    return np.where(phase < 0.5, vdd, 0.0)


# bad input
def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["--root", ROOT]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert loop.main(["--root", ROOT]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time vd\n0 1\n1e-9 oops\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path), ["time", "vd"])
    path.write_text("time vd\n0 1\n1e-9 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path), ["time", "v(vctrl)"])
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(tmp_path / "absent.txt"), ["time"])


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time vd v(vctrl)\n0 1 0.5\n1e-9 2 0.6\n")
    table = spice.read_table(str(path), ["time", "v(vctrl)"])
    assert list(table["v(vctrl)"]) == [0.5, 0.6]


# divider edge after reference edge
@pytest.mark.parametrize("lag", [1.2e-9, -0.4e-9])
def test_edge_delay_sign(lag):
    t = np.arange(0, 1e-6, 5e-12)
    ref = square(t, 10e-9, 3e-9)
    div = square(t, 10e-9, 3e-9 + lag)
    delay = loop.edges_delay(t, ref, div, 1.8, 0.1e-6, 0.9e-6)
    assert delay == pytest.approx(lag, abs=10e-12)


def test_edge_delay_without_divider_fails():
    t = np.arange(0, 1e-6, 5e-12)
    with pytest.raises(loop.BenchError):
        loop.edges_delay(t, square(t, 10e-9, 0), np.zeros_like(t), 1.8, 0.1e-6, 0.9e-6)


# netlists
class Args:
    channel = 19
    behav = ""
    stop_us = 3.0
    phase_ns = -1.75
    plot = ""
    root = ROOT


def setting_for(monkeypatch, tmp_path, behav=""):
    for name in ("header", "netlist"):
        (tmp_path / (name + ".spice")).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    args = Args()
    args.behav = behav
    return loop.Setting(args)


def test_channel_ratio(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    assert setting.frac == 6710886
    assert setting.target == pytest.approx(2.44e9, abs=3.0)


def test_behavioural_swap(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path, "osc,cp")
    text = loop.top_netlist(setting)
    assert "osc_b" in text and "cp_b" in text
    assert " vco_tune" not in text and " xfmr\n" not in text
    assert "qdac_b" not in text and text.count(" qdac") == 1


def test_unknown_block_fails(monkeypatch, tmp_path):
    with pytest.raises(loop.BenchError):
        setting_for(monkeypatch, tmp_path, "pll")


def test_kit_cell_extraction():
    text = spice.kit_cells(["sky130_fd_sc_hd__buf_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2")
    assert text.rstrip().endswith(".ends")
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["sky130_fd_sc_hd__nokit_1"])


# oscillator fit
def test_fit_solves_rising_curve():
    points = np.array([0.6, 0.9, 1.2])
    fit = np.polyfit(points, 2.4e9 + 34e6 * (points - 0.9), 2)
    assert loop.solve_fit(fit, 2.41e9, points) == pytest.approx(0.9 + 10 / 34, abs=1e-3)


def test_fit_refuses_falling_curve():
    points = np.array([0.6, 0.9, 1.2])
    fit = np.polyfit(points, 2.4e9 - 34e6 * (points - 0.9), 2)
    assert loop.solve_fit(fit, 2.41e9, points) is None


# divider periods against the loaded ratio
def divider_case(ratios, freq=2.44e9, step=10e-12):
    edges_at = np.cumsum([0] + list(ratios)) / freq + 1e-9
    t = np.arange(0, edges_at[-1] + 2e-9, step)
    vd = np.sin(2 * np.pi * freq * (t - 1e-9) + 0.2)
    divout = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(5)]
    for index, edge in enumerate(edges_at):
        divout[(t >= edge) & (t < edge + 3e-9)] = 1.8
        if index < len(ratios):
            span = (t >= edge - 1e-9) & (t < edge + 1e-9)
            for bit in range(5):
                bits[bit][span] = 1.8 * (ratios[index] >> bit & 1)
    return t, vd, divout, bits


def test_period_counts_match_ratios():
    ratios = [24, 25, 23, 28, 21]
    t, vd, divout, bits = divider_case(ratios)
    edges = measure.rising_crossings(t, divout, 0.9)
    counts, expected = loop.period_counts(t, vd, edges, bits, 1.8)
    assert counts.tolist() == ratios
    assert expected.tolist() == ratios


def test_period_counts_see_a_wrong_ratio():
    t, vd, divout, bits = divider_case([24, 25, 23])
    bits[0][:] = 0
    edges = measure.rising_crossings(t, divout, 0.9)
    counts, expected = loop.period_counts(t, vd, edges, bits, 1.8)
    assert counts.tolist() != expected.tolist()
