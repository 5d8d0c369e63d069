#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from ardent_sizer import SizerError, spice  # noqa: E402
from ardent_sizer.report import print_table  # noqa: E402
DECK = HERE / "envelope.sp"
BUILD = ROOT / "build" / "studies" / "anode_recovery"

# STUDY POINTS
CARRIER = 2.4e9
STEP = 5e-12
CB = 7.40e-12
PEAK_DBM = 10.0
PEAK_EMF = 2 * math.sqrt(2 * 50 * 10 ** ((PEAK_DBM - 30) / 10))
SMALL_ENVELOPE = 10 ** (-30 / 20)  # -20 dBm against the +10 dBm peak
SEGMENT_L = {4000: 3.13, 8000: 7.375}  # um per segment, checked by .op
TWO_TONE = [
    (4000, 1e6),
    (4000, 4e6),
    (4000, 8e6),
    (4000, 16e6),
    (8000, 1e6),
    (8000, 4e6),
]
LEVELS = [0.01, 0.02, SMALL_ENVELOPE, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2,
          0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8,
          0.85, 0.9, 0.95, 1.0]  # envelope against the +10 dBm peak
SINGLE_SETTLE = 40e-9
SINGLE_WINDOW = 48 / CARRIER
MARGIN = 1e-9  # saved either side of the analysed envelope periods
SETTLE_TIME_CONSTANTS = 8
TRACE_PHASES = [0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.8, 0.9, 0.95, 0.98]


class StudyError(Exception):
    pass


@dataclass
class Run:
    figures: dict
    time: np.ndarray
    anode: np.ndarray
    output: np.ndarray


# NGSPICE RUNS
def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"no SKY130 model library under PDK_ROOT ({library})")
    return library


def set_params(text, params):
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param {name} = )([^;\n]*?)(\s*;.*)?$", re.M)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{value:.9g}{m.group(3) or ''}", text)
        if count != 1:
            raise StudyError(f"envelope.sp has no single .param {name}")
    return text


def run_deck(name, params, library):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "kit.spice").write_text(f".lib {library} tt\n")
    deck = set_params(DECK.read_text(), {key: value for key, value in params.items() if key != "card_as_is"})
    if not params.get("card_as_is"):
        deck = spice.without_series_term(deck)
    shown = (folder / "run.log").relative_to(ROOT)

    try:
        figures = spice.run(deck, folder, ["rb_ohm", "anode_op_v", "diode_op_ma", "samples"], timeout_s=3600)
    except SizerError as error:
        raise StudyError(f"run {name}: {error}") from None

    data_file = folder / "envelope.dat"
    if not data_file.is_file():
        raise StudyError(f"run {name} wrote no envelope.dat, see {shown}")
    data = np.loadtxt(data_file, skiprows=1)
    expected = round(params["window"] / STEP) + 1
    if data.ndim != 2 or data.shape[1] != 3 or abs(data.shape[0] - expected) > 1:
        raise StudyError(f"run {name} saved {data.shape[0]} samples, expected {expected}, see {shown}")
    return Run(figures, data[:, 0], data[:, 1], data[:, 2])


def single_params(rb, level, card_as_is=False):
    return {
        "tones": 1,
        "spacing": 0,
        "drive_dbm": PEAK_DBM + 20 * math.log10(level),
        "rb_segment_l": SEGMENT_L[rb],
        "card_as_is": card_as_is,
        "settle": SINGLE_SETTLE,
        "window": SINGLE_WINDOW,
    }


def settle_time(rb, spacing):
    period = 1 / spacing
    periods = max(1, math.ceil(SETTLE_TIME_CONSTANTS * rb * 2 * CB / period))
    return periods * period


def two_tone_params(rb, spacing):
    return {
        "tones": 2,
        "spacing": spacing,
        "drive_dbm": PEAK_DBM,
        "rb_segment_l": SEGMENT_L[rb],
        "settle": settle_time(rb, spacing) - MARGIN,
        "window": 2 / spacing + 2 * MARGIN,
    }


# SIGNAL PROCESSING
def boxcar(time, values, centres, length):
    """Mean of values over length around each centre, on a uniform grid."""
    step = time[1] - time[0]
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * step / 2)))
    upper = np.interp(centres + length / 2, time, integral)
    lower = np.interp(centres - length / 2, time, integral)
    return (upper - lower) / length


def baseband(time, values, centres):
    carrier = 2 * values * np.exp(-2j * np.pi * CARRIER * time)
    period = 1 / CARRIER
    return (boxcar(time, carrier.real, centres, period)
            + 1j * boxcar(time, carrier.imag, centres, period))


def phasor(time, values, frequency):
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


# STEADY TONES
def steady_curve(runs, rb):
    rows = []
    for level in LEVELS:
        run = runs[("single", rb, level)]
        count = round(SINGLE_WINDOW / STEP)
        time, anode, output = run.time[:count], run.anode[:count], run.output[:count]
        half = count // 2
        drift = abs(anode[:half].mean() - anode[half:].mean())
        gain = 2 * phasor(time, output, CARRIER) / (PEAK_EMF * level)
        rows.append((level, anode.mean(), gain, drift))
    return rows


class QuasiStatic:
    def __init__(self, rows, anode_op):
        self.levels = np.array([0.0] + [row[0] for row in rows])
        self.anode = np.array([anode_op] + [row[1] for row in rows])
        gains = np.array([rows[0][2]] + [row[2] for row in rows])
        self.gain_db = 20 * np.log10(np.abs(gains))
        self.phase = np.unwrap(np.angle(gains))

    def anode_at(self, envelope):
        return np.interp(envelope, self.levels, self.anode)

    def gain_db_at(self, envelope):
        return np.interp(envelope, self.levels, self.gain_db)

    def gain_at(self, envelope):
        magnitude = 10 ** (self.gain_db_at(envelope) / 20)
        return magnitude * np.exp(1j * np.interp(envelope, self.levels, self.phase))


# TWO TONES
def two_tone_figures(run, rb, spacing, quasi, anode_op):
    period = 1 / spacing
    start = settle_time(rb, spacing)
    count = round(period / STEP)
    first = round((start - run.time[0]) / STEP)
    time = run.time[first:first + 2 * count + 1]
    envelope = np.abs(np.sin(np.pi * spacing * time))

    # anode against the quasi-static anode
    anode = boxcar(run.time, run.anode, time, 1 / CARRIER)
    static_anode = quasi.anode_at(envelope)
    nulls = anode[[0, count]]

    # output envelope against the quasi-static gain
    source = -1j * PEAK_EMF * np.sin(np.pi * spacing * time)
    output = baseband(run.time, run.output, time)
    valid = envelope >= SMALL_ENVELOPE
    gain_db = np.full_like(envelope, np.nan)
    gain_db[valid] = 20 * np.log10(np.abs(2 * output[valid] / source[valid]))
    tracking_db = np.nanmax(np.abs(gain_db - quasi.gain_db_at(envelope)))

    # gain at the peaks and at -20 dBm on either side of each null
    peak_db = np.mean(gain_db[[count // 2, count + count // 2]])
    edges = np.flatnonzero(np.diff(valid.astype(int)))
    rising_db = np.mean([gain_db[index + 1] for index in edges if valid[index + 1]])
    falling_db = np.mean([gain_db[index] for index in edges if valid[index]])

    # The carrier inverts from one envelope period to the next, so the DFT spans
    # two periods, where every tone and product falls on a bin.
    window = slice(first, first + 2 * count)
    window_time, window_output = run.time[window], run.output[window]
    offsets = np.array([-0.5, 0.5, -1.5, 1.5]) * spacing
    simulated = [phasor(window_time, window_output, CARRIER + offset) for offset in offsets]
    window_source = -1j * PEAK_EMF * np.sin(np.pi * spacing * window_time)
    static_output = quasi.gain_at(np.abs(window_source) / PEAK_EMF) * window_source / 2
    static = [np.mean(static_output * np.exp(-2j * np.pi * offset * window_time)) for offset in offsets]

    def ratios(lower, upper, lower_product, upper_product):
        return (lower_product / (lower ** 2 * np.conj(upper)),
                upper_product / (upper ** 2 * np.conj(lower)))

    def dbc(lower, upper, lower_product, upper_product):
        return (20 * math.log10(abs(lower_product / lower)), 20 * math.log10(abs(upper_product / upper)))

    vector_error_db = max(20 * math.log10(abs(measured - reference) / abs(reference))
                          for measured, reference in zip(ratios(*simulated), ratios(*static)))

    phases = np.array(TRACE_PHASES)
    figures = {
        "product": rb * 2 * CB * spacing,
        "settle_mv": 1e3 * abs(anode[-1] - anode[0]),
        "null_anode": nulls.mean(),
        "null_shortfall_mv": 1e3 * (anode_op - nulls.mean()),
        "anode_error_mv": 1e3 * np.max(np.abs(anode - static_anode)),
        "tracking_db": tracking_db,
        "expansion_falling_db": peak_db - falling_db,
        "expansion_rising_db": peak_db - rising_db,
        "imd3_dbc": dbc(*simulated),
        "imd3_static_dbc": max(dbc(*static)),
        "vector_error_db": vector_error_db,
        "trace": list(zip(phases, np.interp(phases * period, time - start, envelope),
                          np.interp(phases * period, time - start, static_anode),
                          np.interp(phases * period, time - start, anode))),
        "curves": (time - start, envelope, anode, static_anode, gain_db),
    }
    for key, value in figures.items():
        if key not in ("trace", "curves") and not np.all(np.isfinite(value)):
            raise StudyError(f"two-tone figure {key} is missing at Rb = {rb:g} ohm, {spacing / 1e6:g} MHz")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Anode recovery of the predistorter network under a two-tone envelope.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()

    library = kit_library()
    BUILD.mkdir(parents=True, exist_ok=True)

    jobs = {}
    for rb in sorted(SEGMENT_L):
        for level in LEVELS:
            jobs[("single", rb, level)] = (f"single_rb{rb // 1000}k_{level:.4f}", single_params(rb, level))
    jobs[("kit_rs", 4000, 1.0)] = ("single_rb4k_1.0000_kit_rs", single_params(4000, 1.0, card_as_is=True))
    for rb, spacing in TWO_TONE:
        jobs[("two", rb, spacing)] = (f"two_tone_rb{rb // 1000}k_{spacing / 1e6:g}mhz",
                                      two_tone_params(rb, spacing))

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {key: pool.submit(run_deck, name, params, library) for key, (name, params) in jobs.items()}
        try:
            runs = {key: future.result() for key, future in futures.items()}
        except StudyError:
            for future in futures.values():
                future.cancel()
            raise

    # operating point and steady tones
    operating_rows, steady_rows, quasi, anode_op = [], [], {}, {}
    for rb in sorted(SEGMENT_L):
        first = runs[("single", rb, LEVELS[0])].figures
        anode_op[rb] = first["anode_op_v"]
        operating_rows.append([f"{rb / 1000:g}", f"{SEGMENT_L[rb]:.3f}", f"{first['rb_ohm']:.1f}",
                               f"{first['anode_op_v']:.4f}", f"{first['diode_op_ma']:.4f}",
                               f"{1e9 * rb * 2 * CB:.1f}"])
        curve = steady_curve(runs, rb)
        quasi[rb] = QuasiStatic(curve, anode_op[rb])
        worst_drift = max(row[3] for row in curve)
        small = 20 * math.log10(abs(curve[LEVELS.index(SMALL_ENVELOPE)][2]))
        peak = 20 * math.log10(abs(curve[-1][2]))
        steady_rows.append([f"{rb / 1000:g}", f"{curve[-1][1]:.4f}", f"{small:.3f}", f"{peak:.3f}",
                            f"{peak - small:.3f}", f"{1e3 * worst_drift:.2f}"])

    print_table("Operating point, tt, VREF = 1.5 V",
                ["Rb kOhm", "segment L um", "Rb ohm (.op)", "anode V", "diode mA", "Rb x 2Cb ns"],
                operating_rows)
    print_table("Steady single tone",
                ["Rb kOhm", "anode at +10 dBm V", "gain at -20 dBm dB", "gain at +10 dBm dB",
                 "expansion dB", "drift mV"],
                steady_rows)

    curve_rows = []
    for index, level in enumerate(LEVELS):
        cells = [f"{PEAK_DBM + 20 * math.log10(level):.1f}", f"{level:.4f}"]
        for rb in sorted(SEGMENT_L):
            cells += [f"{quasi[rb].anode[index + 1]:.4f}", f"{quasi[rb].gain_db[index + 1]:.3f}"]
        curve_rows.append(cells)
    print_table("Quasi-static curve from steady tones",
                ["dBm", "envelope", "anode 4k V", "gain 4k dB", "anode 8k V", "gain 8k dB"], curve_rows)

    reference = runs[("single", 4000, 1.0)]
    check = runs[("kit_rs", 4000, 1.0)]
    count = round(SINGLE_WINDOW / STEP)
    anode_change = 1e3 * (check.anode[:count].mean() - reference.anode[:count].mean())
    gain_change = 20 * math.log10(abs(phasor(check.time[:count], check.output[:count], CARRIER))
                                  / abs(phasor(reference.time[:count], reference.output[:count], CARRIER)))
    op_change = 1e3 * (check.figures["anode_op_v"] - reference.figures["anode_op_v"])
    print_table("Kit diode series term (rs_int = 600e-12 against 0), Rb = 4 kOhm, +10 dBm",
                ["op anode change mV", "anode change mV", "gain change dB"],
                [[f"{op_change:.2f}", f"{anode_change:.2f}", f"{gain_change:.4f}"]])

    # two-tone figures
    results = {}
    for rb, spacing in TWO_TONE:
        results[(rb, spacing)] = two_tone_figures(runs[("two", rb, spacing)], rb, spacing,
                                                  quasi[rb], anode_op[rb])
    static_expansion = {rb: quasi[rb].gain_db_at(1.0) - quasi[rb].gain_db_at(SMALL_ENVELOPE)
                        for rb in quasi}

    anode_rows, output_rows = [], []
    for (rb, spacing), result in results.items():
        lower, upper = result["imd3_dbc"]
        anode_rows.append([f"{rb / 1000:g}", f"{spacing / 1e6:g}", f"{result['product']:.3f}",
                           f"{result['settle_mv']:.2f}", f"{result['null_anode']:.4f}",
                           f"{result['null_shortfall_mv']:.1f}", f"{result['anode_error_mv']:.1f}"])
        output_rows.append([f"{rb / 1000:g}", f"{spacing / 1e6:g}", f"{result['tracking_db']:.3f}",
                            f"{static_expansion[rb]:.3f}", f"{result['expansion_falling_db']:.3f}",
                            f"{result['expansion_rising_db']:.3f}", f"{result['imd3_static_dbc']:.2f}",
                            f"{lower:.2f}", f"{upper:.2f}", f"{result['vector_error_db']:.1f}"])
    print_table("Two tones, +10 dBm peak envelope, anode",
                ["Rb kOhm", "spacing MHz", "Rb 2Cb df", "settle mV", "anode at null V",
                 "null shortfall mV", "anode error mV"],
                anode_rows)
    print_table("Two tones, +10 dBm peak envelope, output",
                ["Rb kOhm", "spacing MHz", "gain error dB", "expansion static dB",
                 "expansion falling dB", "expansion rising dB", "IMD3 static dBc",
                 "IMD3 lower dBc", "IMD3 upper dBc", "IM3 vector error dB"],
                output_rows)

    for rb in sorted(SEGMENT_L):
        spacings = [spacing for run_rb, spacing in TWO_TONE if run_rb == rb]
        trace_rows = []
        for index, phase in enumerate(TRACE_PHASES):
            first = results[(rb, spacings[0])]["trace"][index]
            cells = [f"{phase:.2f}", f"{first[1]:.3f}", f"{first[2]:.4f}"]
            cells += [f"{results[(rb, spacing)]['trace'][index][3]:.4f}" for spacing in spacings]
            trace_rows.append(cells)
        print_table(f"Anode over one envelope period, Rb = {rb / 1000:g} kOhm (V)",
                    ["t/T", "envelope", "quasi-static"] + [f"{spacing / 1e6:g} MHz" for spacing in spacings],
                    trace_rows)

    # traces for plotting
    for (rb, spacing), result in results.items():
        time, envelope, anode, static_anode, gain_db = result["curves"]
        keep = slice(None, None, max(1, len(time) // 2000))
        np.savetxt(BUILD / f"trace_rb{rb // 1000}k_{spacing / 1e6:g}mhz.csv",
                   np.column_stack([time[keep], envelope[keep], anode[keep], static_anode[keep], gain_db[keep]]),
                   delimiter=",", header="time_s,envelope,anode_v,quasi_static_anode_v,gain_db", comments="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"anode_recovery: {error}")
