# -----------------------------------------------------------------------------
# spur.py   Fractional spurs of the channels from the model
# -----------------------------------------------------------------------------
import math
import os
import time

import numpy as np

from . import fit
from . import modelsim

CHANNELS = 40
RECORD_CYCLES = 16384     # reference edges in each record
SETTLE_US = 20.0
FIRST_BIN = 12            # lowest tone searched, in bins
LOBE_BINS = 5             # bins either side of a tone's centre
MEDIAN_BINS = 64          # bins either side for the local floor
TONE_MARGIN_DB = 10.0
RECORD_KEYS = ("channel", "fref", "fvco", "time_s", "phase_rad")

# 4-term Blackman-Harris, -92 dB sidelobes, main lobe 4 bins either side
HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpurError(RuntimeError):
    pass


# =============================================================================
# Records
# =============================================================================
def lock_delay(values, fvco):
    """Divider edge after the reference edge in lock, from the pump's currents (s).

    The up pulse carries the offset sink's charge and the DAC's mean charge,
    its code-0 charge over a window of the oscillator at fvco.
    """
    period = 1.0 / values["fref"]
    dac = values["dac_charge"][-fit.CODE_MIN] / (fvco * values["dac_period"])
    return ((values["ioffset"] * period + dac + (values["icp_dn"] - values["icp_up"])
             * values["pfd_reset"]) / values["icp_up"])


def excess_phase(phase_cycles, ratio):
    """Excess phase (rad) from the VCO cycles at consecutive reference edges,
    with its mean and linear trend removed."""
    cycles = np.asarray(phase_cycles, dtype=float)
    count = np.arange(cycles.size)
    excess = (cycles - cycles[0]) - ratio * count
    slope, offset = np.polyfit(count, excess, 1)
    return 2 * math.pi * (excess - (slope * count + offset))


def channel_records(setting, binary, params_path, channels=range(CHANNELS), ideal=False):
    """Locked phase records of the model, one for each channel.

    Each channel runs on its own band with the filter preset at its lock
    vctrl, taken from the parameter file's tuning table as the band search
    would choose it. With ideal, the DAC is ideal and the run folders are
    named so.
    """
    try:
        values = fit.read_params(params_path)
        plan = fit.channel_bands(values["band"], values["vgrid"], values["vmid"])
    except fit.FitError as error:
        raise SpurError("no channel plan from %s: %s" % (params_path, error))
    records = []
    for channel in channels:
        band, vctrl = plan[channel]
        fvco = fit.channel_target(channel)
        folder = "model_spur_%sch%02d" % ("ideal_" if ideal else "", channel)
        began = time.monotonic()
        try:
            result = modelsim.run(binary, params_path, "spur", setting.data(folder),
                                  channel=channel, band=band, vctrl0=vctrl,
                                  step_s=lock_delay(values, fvco), cycles=RECORD_CYCLES,
                                  settle_us=SETTLE_US, ideal=ideal)
        except modelsim.ModelError as error:
            raise SpurError("channel %d: %s" % (channel, error))

        # each log is 2 MB, and twelve runs would keep a gigabyte of them
        os.remove(result["log"])
        fref = float(values["fref"])
        records.append({"channel": channel, "fref": fref,
                        "fvco": result["nominal_ratio"] * fref,
                        "time_s": np.asarray(result["time_s"], dtype=float),
                        "phase_rad": excess_phase(result["phase_cycles"],
                                                  result["nominal_ratio"]),
                        "wall_s": time.monotonic() - began, "cpu_s": result["cpu_s"]})
    return records


def check_record(record):
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise SpurError("record lacks %s" % ", ".join(missing))
    phase = np.asarray(record["phase_rad"], dtype=float)
    times = np.asarray(record["time_s"], dtype=float)
    if phase.ndim != 1 or phase.shape != times.shape:
        raise SpurError("channel %s: phase and times differ in shape" % record["channel"])
    if phase.size < 256 or phase.size & (phase.size - 1):
        raise SpurError("channel %s: %d samples, not a power of two from 256"
                        % (record["channel"], phase.size))
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(times))):
        raise SpurError("channel %s: non-finite sample" % record["channel"])
    if not (record["fref"] > 0 and record["fvco"] > 0):
        raise SpurError("channel %s: fref and fvco must be positive" % record["channel"])
    return phase


# =============================================================================
# Spectrum
# =============================================================================
def window(count):
    """Periodic 4-term Blackman-Harris window."""
    angle = 2 * math.pi * np.arange(count) / count
    return (HARRIS[0] - HARRIS[1] * np.cos(angle) + HARRIS[2] * np.cos(2 * angle)
            - HARRIS[3] * np.cos(3 * angle))


def tone_powers(phase):
    """One-sided windowed power of each bin, scaled so that a lobe's sum is the
    mean square of its tone (rad^2)."""
    phase = np.asarray(phase, dtype=float)
    weights = window(phase.size)
    spectrum = np.abs(np.fft.rfft(phase * weights)) ** 2
    spectrum[1:-1] *= 2
    return spectrum / (phase.size * np.sum(weights ** 2))


def largest_tone(phase, fref, first_bin=FIRST_BIN):
    """Largest tone of a phase record between first_bin and fref/2.

    Every bin is taken as the centre of a tone, whose power is the sum of the
    window's main lobe around it, and the largest is returned. That sum does
    not depend on where the tone falls between bins. It is also taken whether
    the bin holds a tone or only the shaped floor, so a floor reads as an upper
    bound; the margin over the local median tells the two apart.
    """
    phase = np.asarray(phase, dtype=float)
    power = tone_powers(phase)
    last = power.size - 1
    if not 0 < first_bin < last - LOBE_BINS:
        raise SpurError("first bin %d outside the record of %d bins" % (first_bin, last))
    running = np.concatenate(([0.0], np.cumsum(power)))
    centres = np.arange(first_bin, last + 1)
    low = centres - LOBE_BINS
    high = np.minimum(centres + LOBE_BINS, last)
    lobes = running[high + 1] - running[low]
    centre = int(centres[np.argmax(lobes)])
    lobe = float(np.max(lobes))
    if not lobe > 0:
        raise SpurError("the phase record holds no tone above bin %d" % first_bin)

    span = np.arange(centre - LOBE_BINS, min(centre + LOBE_BINS, last) + 1)
    bin_hz = fref / phase.size
    offset = float(np.sum(span * power[span]) / np.sum(power[span])) * bin_hz

    near = np.arange(max(first_bin - LOBE_BINS, centre - MEDIAN_BINS),
                     min(last, centre + MEDIAN_BINS) + 1)
    near = near[np.abs(near - centre) > LOBE_BINS]
    floor = float(np.median(power[near])) * span.size
    beta = math.sqrt(2 * lobe)
    return {"offset_hz": offset, "beta_rad": beta, "dbc": dbc(beta),
            "margin_db": 10 * math.log10(lobe / floor) if floor > 0 else math.inf}


def dbc(beta):
    """Each sideband of a narrow-band phase tone of peak beta rad, in dBc."""
    if not beta > 0:
        raise SpurError("tone of %r rad has no level" % beta)
    return 20 * math.log10(beta / 2)


# =============================================================================
# Figures
# =============================================================================
def channel_tones(records):
    """Largest tone of every record, in channel order."""
    if not records:
        raise SpurError("no phase records")
    tones = {}
    for record in records:
        phase = check_record(record)
        channel = int(record["channel"])
        if channel in tones:
            raise SpurError("channel %d recorded twice" % channel)
        tones[channel] = dict(largest_tone(phase, record["fref"]), channel=channel)
    return [tones[channel] for channel in sorted(tones)]


def figures(records):
    """spur_dbc of every channel, the worst channel and offset, and spur_wall_s."""
    tones = channel_tones(records)
    try:
        wall = sum(float(record["wall_s"]) for record in records)
    except KeyError:
        raise SpurError("record lacks its wall time")
    worst = max(tones, key=lambda tone: tone["dbc"])
    result = [("spur_dbc", "%.2f", tone["dbc"]) for tone in tones]
    result += [("spur_worst_channel", "%d", worst["channel"]),
               ("spur_worst_offset_mhz", "%.4f", worst["offset_hz"] / 1e6),
               ("spur_wall_s", "%.1f", wall)]
    return result
