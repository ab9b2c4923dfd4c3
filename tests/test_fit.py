# -----------------------------------------------------------------------------
# test_fit.py   Known answers for the model bench's fits
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from pllsim import fit

L_TANK = 2e-9
C_TANK = 2e-12
F_TANK = 1 / (2 * np.pi * np.sqrt(L_TANK * C_TANK))
FILTER = {"r1": 4e3, "c1": 300e-12, "c2": 5e-12, "r3": 200.0, "c3": 0.2e-12}


def tank_admittance(freq, capacitance=C_TANK):
    w = 2 * np.pi * freq
    return w * capacitance - 1 / (w * L_TANK)


def two_port(values, freq):
    s = 2j * np.pi * freq
    branch = s * values["c2"] + s * values["c1"] / (1 + s * values["r1"] * values["c1"])
    y_in = branch + 1 / values["r3"]
    y_transfer = np.full(freq.shape, 1 / values["r3"], dtype=complex)
    y_out = 1 / values["r3"] + s * values["c3"]
    return y_in, y_transfer, y_out


def square(t, period, delay, duty=0.5, vdd=1.8):
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < duty, vdd, 0.0)


# -----------------------------------------------------------------------------
# oscillator
# -----------------------------------------------------------------------------
def test_resonance_known_tank():
    freq = np.linspace(2.0e9, 3.0e9, 41)
    found = fit.resonance(freq, tank_admittance(freq))
    assert abs(found / F_TANK - 1) < 1e-6


def test_resonance_on_the_tuning_deck_step():
    freq = np.linspace(2.0e9, 3.0e9, 11)
    found = fit.resonance(freq, tank_admittance(freq))
    assert abs(found / F_TANK - 1) < 1e-6
    # a crossing in the first or last step still has four points to fit
    for capacitance in (C_TANK * (F_TANK / 2.05e9) ** 2, C_TANK * (F_TANK / 2.95e9) ** 2):
        expected = 1 / (2 * np.pi * np.sqrt(L_TANK * capacitance))
        found = fit.resonance(freq, tank_admittance(freq, capacitance))
        assert abs(found / expected - 1) < 1e-5
    with pytest.raises(fit.FitError):
        fit.resonance(freq[:3], tank_admittance(freq[:3]))


def test_resonance_tracks_capacitance():
    freq = np.linspace(1.0e9, 4.0e9, 121)
    low = fit.resonance(freq, tank_admittance(freq, 4 * C_TANK))
    assert abs(low / (F_TANK / 2) - 1) < 1e-5


def test_resonance_needs_one_rising_crossing():
    freq = np.linspace(2.0e9, 3.0e9, 41)
    with pytest.raises(fit.FitError):
        fit.resonance(freq, -tank_admittance(freq))
    with pytest.raises(fit.FitError):
        fit.resonance(freq, np.sin(freq / 2e7))
    with pytest.raises(fit.FitError):
        fit.resonance(freq[:2], tank_admittance(freq[:2]))


def test_local_slopes_exact_on_a_line_and_centred():
    grid = np.array([0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35])
    line = 2.4e9 + 35e6 * grid
    assert np.allclose(fit.local_slopes(grid, line), 35e6)
    curve = 2.4e9 + 10e6 * grid ** 2
    slopes = fit.local_slopes(grid, curve)
    assert abs(slopes[3] - 20e6 * 0.9) < 1.0
    with pytest.raises(fit.FitError):
        fit.local_slopes(grid[::-1], line)


def test_band_ratio_interpolates_and_rejects_large_offsets():
    ratios = fit.band_ratio([0, 15, 31], [1.002, 1.004, 1.006])
    assert ratios.size == 32
    assert abs(ratios[0] - 1.002) < 1e-12 and abs(ratios[31] - 1.006) < 1e-12
    assert 1.004 < ratios[20] < 1.006
    with pytest.raises(fit.FitError):
        fit.band_ratio([0, 15, 31], [1.0, 1.03, 1.0])


def test_start_time_of_a_settling_sine():
    step = 8e-12
    t = np.arange(0, 50e-9, step)
    freq = 2.4e9 * (1 - 0.01 * np.exp(-t / 2e-9))
    phase = 2 * np.pi * np.cumsum(freq) * step
    settle = fit.start_time(t, np.sin(phase), 0.0, t[-1])
    # 1 % decays to 100 ppm after 2 ns * ln(100), about 9.2 ns, plus a window
    assert 8e-9 < settle < 13e-9
    slow = 2.4e9 * (1 - 0.01 * np.exp(-t / 20e-9))
    with pytest.raises(fit.FitError):
        fit.start_time(t, np.sin(2 * np.pi * np.cumsum(slow) * step), 0.0, t[-1])


# -----------------------------------------------------------------------------
# edges
# -----------------------------------------------------------------------------
def test_edge_delay_known_and_swapped():
    t = np.arange(0, 40e-9, 2e-12)
    clock = square(t, 0.8e-9, 0.1e-9)
    output = square(t, 9.6e-9, 0.1e-9 + 0.33e-9, duty=0.3)
    delay = fit.edge_delay(t, clock, output, 0.9, 0.9, 5e-9, 40e-9)
    assert abs(delay - 0.33e-9) < 5e-12
    swapped = fit.edge_delay(t, output, clock, 0.9, 0.9, 5e-9, 40e-9)
    assert abs(swapped - 0.33e-9) > 0.1e-9
    with pytest.raises(fit.FitError):
        fit.edge_delay(t, clock, np.zeros_like(t), 0.9, 0.9, 5e-9, 40e-9)


def test_division_ratios_of_a_divider():
    t = np.linspace(0, 20e-9, 200001)
    vd = np.sin(2 * np.pi * 2.4e9 * t)
    halves = np.sign(np.sin(2 * np.pi * 1.2e9 * t + 0.3))
    thirds = np.sign(np.sin(2 * np.pi * 0.8e9 * t + 0.3))
    assert np.allclose(fit.division_ratios(t, vd, halves, 0.0, 10e-9, 20e-9), 2, atol=1e-3)
    assert np.allclose(fit.division_ratios(t, vd, thirds, 0.0, 10e-9, 20e-9), 3, atol=1e-3)


def test_division_ratios_show_a_swallowed_edge():
    t = np.linspace(0, 20e-9, 200001)
    vd = np.sin(2 * np.pi * 2.4e9 * t)
    clock = np.sign(np.sin(2 * np.pi * 1.2e9 * t + 0.3))
    # one high pulse removed
    rise = np.flatnonzero((clock[:-1] < 0) & (clock[1:] > 0))
    first = rise[np.searchsorted(t[rise], 14e-9)]
    clock[first:first + np.argmax(clock[first + 1:] < 0) + 1] = -1
    ratios = fit.division_ratios(t, vd, clock, 0.0, 10e-9, 20e-9)
    assert ratios.max() == pytest.approx(4, abs=1e-2) and ratios.min() == pytest.approx(2, abs=1e-2)


def test_division_ratios_need_clock_edges():
    t = np.linspace(0, 20e-9, 20001)
    vd = np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(fit.FitError):
        fit.division_ratios(t, vd, np.zeros_like(t), 0.5, 10e-9, 20e-9)


def test_pulse_width_of_complete_pulses():
    t = np.arange(0, 40e-9, 2e-12)
    window = square(t, 9.6e-9, 1.0e-9, duty=3.28e-9 / 9.6e-9)
    assert abs(fit.pulse_width(t, window, 0.9, 0.5e-9, 40e-9) - 3.28e-9) < 5e-12
    with pytest.raises(fit.FitError):
        fit.pulse_width(t, np.zeros_like(t), 0.9, 0.0, 40e-9)


def test_overlap_in_both_orders():
    t = np.arange(0, 45e-9, 2e-12)
    up = square(t, 10e-9, 5.0e-9, duty=0.055)
    down = square(t, 10e-9, 5.3e-9, duty=0.025)
    assert abs(fit.overlap(t, up, down, 0.9) - 0.25e-9) < 5e-12
    assert abs(fit.overlap(t, down, up, 0.9) - 0.25e-9) < 5e-12
    with pytest.raises(fit.FitError):
        fit.overlap(t, up, np.zeros_like(t), 0.9)


def test_window_charge_and_worst():
    t = np.linspace(0, 20e-9, 2001)
    current = np.where((t > 5e-9) & (t < 8e-9), -1e-6, 0.0)
    assert abs(fit.window_charge(t, current, 3e-9, 10e-9) + 3e-15) < 2e-17
    with pytest.raises(fit.FitError):
        fit.window_charge(t, current, 15e-9, 25e-9)
    assert fit.worst_signed([1e-10, -3e-10, 2e-10]) == -3e-10
    assert fit.worst_signed([-1e-10, 3e-10, -2e-10]) == 3e-10
    with pytest.raises(fit.FitError):
        fit.worst_signed([])


# -----------------------------------------------------------------------------
# filter and loop
# -----------------------------------------------------------------------------
def test_filter_values_recovered():
    freq = np.logspace(4, 8, 81)
    values, residual = fit.filter_values(freq, *two_port(FILTER, freq))
    for key, expected in FILTER.items():
        assert abs(values[key] / expected - 1) < 1e-3, key
    assert residual < 1e-3


def test_filter_values_catch_a_doubled_capacitor():
    freq = np.logspace(4, 8, 81)
    doubled = dict(FILTER, c1=2 * FILTER["c1"])
    values, _ = fit.filter_values(freq, *two_port(doubled, freq))
    assert abs(values["c1"] / FILTER["c1"] - 2) < 1e-3


def test_filter_values_reject_bad_input():
    freq = np.logspace(4, 8, 81)
    y_in, y_transfer, y_out = two_port(FILTER, freq)
    with pytest.raises(fit.FitError):
        fit.filter_values(freq[:3], y_in[:3], y_transfer[:3], y_out[:3])
    with pytest.raises(fit.FitError):
        fit.filter_values(freq, y_in, y_transfer * 1e4, y_out)


def test_transimpedance_limits():
    low = fit.transimpedance(np.array([100.0]), cvar=8e-12, **FILTER)[0]
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"] + 8e-12
    assert abs(abs(low) * 2 * np.pi * 100.0 * total - 1) < 1e-3
    mid = fit.transimpedance(np.array([1e6]), cvar=8e-12, **FILTER)[0]
    assert 0.5 * FILTER["r1"] < abs(mid) < 1.5 * FILTER["r1"]


def test_loop_figures_follow_gain():
    base = fit.loop_figures(FILTER, 8e-12, 1.0e-3, 35e6, 24.4)
    double = fit.loop_figures(FILTER, 8e-12, 2.0e-3, 35e6, 24.4)
    assert 0.6e6 < base[0] < 1.4e6
    assert 50 < base[1] < 75
    # above the zero the open loop falls about 20 dB a decade, so twice the
    # gain nearly doubles the crossing
    assert 1.6 < double[0] / base[0] < 2.2
    with pytest.raises(fit.FitError):
        fit.loop_figures(FILTER, 8e-12, -1.0e-3, 35e6, 24.4)


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------
def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_blocks(tmp_path):
    good = write(tmp_path / "good.txt", " frequency cv\n 1e6 4e-12\n frequency cv\n 1e6 5e-12\n")
    blocks = fit.read_blocks(good, ["frequency", "cv"], 2)
    assert blocks[1]["cv"][0] == 5e-12
    with pytest.raises(fit.FitError):
        fit.read_blocks(good, ["frequency", "cv"], 3)
    with pytest.raises(fit.FitError):
        fit.read_blocks(good, ["frequency", "yi"], 2)
    garbled = write(tmp_path / "bad.txt", " frequency cv\n 1e6\n")
    with pytest.raises(fit.FitError):
        fit.read_blocks(garbled, ["frequency", "cv"], 1)
    with pytest.raises(fit.FitError):
        fit.read_blocks(str(tmp_path / "none.txt"), ["frequency"], 1)


def test_read_echo(tmp_path):
    log = write(tmp_path / "a.log", "vmid = 0.897975\npark_a = 1e-9 -2e-12\n")
    assert fit.read_echo(log, "vmid") == 0.897975
    assert fit.read_echo(log, "park_a", 2) == [1e-9, -2e-12]
    with pytest.raises(fit.FitError):
        fit.read_echo(log, "rpark")
    twice = write(tmp_path / "b.log", "vmid = 0.9\nvmid = 0.9\n")
    with pytest.raises(fit.FitError):
        fit.read_echo(twice, "vmid")
    garbled = write(tmp_path / "c.log", "vmid = 0.9V\n")
    with pytest.raises(fit.FitError):
        fit.read_echo(garbled, "vmid")


def parameter_set():
    grid = 0.9 + 0.15 * (np.arange(7) - 3)
    values = {key: 1.0 for key in fit.SCALARS}
    values.update(corner="tt", vgrid=grid,
                  band=np.array([2.65e9 - 12e6 * b + 35e6 * grid for b in range(32)]),
                  cvar=np.tile(np.linspace(11e-12, 4e-12, 7), (32, 1)),
                  dac_charge=LSB_CHARGE * (np.arange(-128, 128) + 128.5))
    return values


LSB_CHARGE = 1e-3 / 128 * 2 / 2.44e9


def test_params_round_trip(tmp_path):
    path = str(tmp_path / "model.params")
    values = parameter_set()
    fit.write_params(path, values, ["test"])
    back = fit.read_params(path)
    assert back["corner"] == "tt"
    assert np.allclose(back["band"], values["band"], rtol=1e-7)
    assert np.allclose(back["vgrid"], values["vgrid"])
    assert np.allclose(back["dac_charge"], values["dac_charge"], rtol=1e-7)
    assert back["dac_charge"][128] == pytest.approx(128.5 * LSB_CHARGE, rel=1e-7)


def test_params_reject_missing_unknown_and_short(tmp_path):
    values = parameter_set()
    del values["ileak"]
    with pytest.raises(fit.FitError):
        fit.write_params(str(tmp_path / "a.params"), values)
    path = str(tmp_path / "b.params")
    fit.write_params(path, parameter_set())
    text = open(path).read()
    for broken in (text + "extra 1\n", text.replace("ileak", "# ileak"),
                   text.replace("band          5 ", "band          5 1e9 "),
                   text.replace("rpark        1", "rpark        one")):
        open(path, "w").write(broken)
        with pytest.raises(fit.FitError):
            fit.read_params(path)


# -----------------------------------------------------------------------------
# channel bands
# -----------------------------------------------------------------------------
def test_channel_bands_pick_the_lock_point_nearest_vmid():
    grid = 0.9 + 0.15 * (np.arange(7) - 3)
    # 1 MHz off the channel raster, so no channel sits halfway between bands
    table = np.array([2.651e9 - 12e6 * b + 35e6 * (grid - 0.9) for b in range(32)])
    chosen = fit.channel_bands(table, grid, 0.9)
    for channel, (band, vctrl) in enumerate(chosen):
        target = 2.4e9 + (channel + 1) * 2e6
        assert abs(2.651e9 - 12e6 * band + 35e6 * (vctrl - 0.9) - target) < 1e3
        assert abs(vctrl - 0.9) <= 6e6 / 35e6 + 1e-9
    # reversed band order must give the same lock points
    flipped = fit.channel_bands(table[::-1], grid, 0.9)
    assert [31 - band for band, _ in flipped] == [band for band, _ in chosen]
    with pytest.raises(fit.FitError):
        fit.channel_bands(table + 1e9, grid, 0.9)


# -----------------------------------------------------------------------------
# DAC table
# -----------------------------------------------------------------------------
def dac_lines(text):
    return [line for line in text.splitlines() if line.startswith("dac_charge")]


def test_params_reject_a_missing_short_falling_or_infinite_table(tmp_path):
    path = str(tmp_path / "t.params")
    fit.write_params(path, parameter_set())
    text = open(path).read()
    rows = dac_lines(text)
    assert len(rows) == 16 and rows[0].split()[1] == "-128" and rows[-1].split()[1] == "112"
    words = rows[8].split()
    swapped = " ".join(words[:2] + [words[3], words[2]] + words[4:])
    for broken in (text.replace(rows[5] + "\n", ""),
                   text.replace(rows[5], rows[5].rsplit(" ", 1)[0]),
                   text.replace(rows[8], swapped),
                   text.replace(rows[3], rows[3].replace(rows[3].split()[5], "inf")),
                   text.replace(rows[3], rows[3].replace(rows[3].split()[5], "nan")),
                   text + rows[2] + "\n",
                   text.replace(rows[1], rows[1].replace("-112", "-111", 1))):
        open(path, "w").write(broken)
        with pytest.raises(fit.FitError):
            fit.read_params(path)


def test_write_refuses_a_table_of_the_wrong_size_or_order(tmp_path):
    values = parameter_set()
    for charge in (values["dac_charge"][:255], values["dac_charge"][::-1],
                   np.where(np.arange(256) == 40, np.nan, values["dac_charge"])):
        with pytest.raises(fit.FitError):
            fit.write_params(str(tmp_path / "w.params"), dict(values, dac_charge=charge))
    del values["dac_charge"]
    with pytest.raises(fit.FitError):
        fit.write_params(str(tmp_path / "w.params"), values)


def test_mean_lsb_is_the_end_codes_slope():
    charge = LSB_CHARGE * (np.arange(-128, 128) + 128) + 1e-16
    charge[128:] += 3 * LSB_CHARGE
    assert fit.mean_lsb(charge) == pytest.approx(LSB_CHARGE * 258 / 255)
