import cmath
import math
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from ardent_sizer import model, opamp
from ardent_sizer.errors import SizerError

RIPPLE_V = 10e-3                        # peak ripple on VDDA
RIPPLE_HZ = (1e5, 1e6, 1e7)
DRIVES_DBM = (model.LOW_DBM, model.HIGH_DBM)
BIAS_STEP_V = 1e-3                      # each side of VREF, for the slope of S21 against BIAS

# The check at -20 dBm holds the simulated sideband to the prediction within this, which a
# factor of 2 in ripple amplitude (6 dB) can't pass. Two successive windows of a run must
# give the same sideband within SETTLED_DB.
AGREEMENT_DB = 1.0
SETTLED_DB = 0.1


def frequency_name(frequency_hz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency_hz >= scale:
            return f"{frequency_hz / scale:g} {unit}"
    return f"{frequency_hz:g} Hz"


def drive_name(drive_dbm):
    return f"{drive_dbm:+g} dBm"


# PREDICTION

def sensitivity(network, drive_dbm, step_v=BIAS_STEP_V):
    """d ln(S21)/d v(BIAS) at one drive, per volt: its real part in nepers, its imaginary part in radians."""
    def log_s21(bias_v):
        point = model.solve(replace(network, bias_v=bias_v), drive_dbm)
        return point.s21_db * math.log(10) / 20 + 1j * math.radians(point.s21_deg)

    if not step_v > 0:
        raise SizerError(f"the BIAS step must be above 0 V, not {step_v!r}")
    return (log_s21(network.bias_v + step_v) - log_s21(network.bias_v - step_v)) / (2 * step_v)


def sideband_dbc(slope, bias_gain, ripple_v=RIPPLE_V):
    """Each sideband against the carrier for a sine of ripple_v peak on VDDA.

    A carrier C (1 + k v(t)), with v(t) the peak Vb at the ripple frequency, carries C k Vb / 2
    at each side. slope is k, and bias_gain is Vb per volt of VDDA ripple. No slope gives no
    sideband, which is -inf dBc.
    """
    for value, what in ((slope, "sensitivity"), (bias_gain, "supply gain")):
        if not cmath.isfinite(value):
            raise SizerError(f"the {what} {value!r} is not a finite number")
    if not ripple_v > 0:
        raise SizerError(f"the ripple must be above 0 V, not {ripple_v!r}")
    magnitude = abs(slope) * abs(bias_gain) * ripple_v / 2
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def point(plan, condition, network, ripple_v=RIPPLE_V, frequencies_hz=RIPPLE_HZ, drives_dbm=DRIVES_DBM):
    """The ripple figures of one corner and VREF.

    The slope of S21 is taken at DC through the model, so the anode's own lag behind BIAS at
    the ripple frequency comes from the nodal model: the share of BIAS ripple at the anode,
    against its share at DC.
    """
    estimate = opamp.estimate(plan, condition)
    bias, anode = opamp.supply_transfer(plan, condition, estimate, (1.0, *frequencies_hz))
    at_dc = anode[0] / bias[0]
    figures = {"psrr_db": {}, "anode_db": {}, "slope": {}, "sideband_dbc": {}}
    for frequency, bias_gain, anode_gain in zip(frequencies_hz, bias[1:], anode[1:]):
        name = frequency_name(frequency)
        figures["psrr_db"][name] = -20 * math.log10(abs(bias_gain))
        figures["anode_db"][name] = 20 * math.log10(abs(anode_gain / bias_gain))
    for drive in drives_dbm:
        slope = sensitivity(network, drive)
        figures["slope"][drive_name(drive)] = {"db_per_v": slope.real * 20 / math.log(10),
                                               "deg_per_v": math.degrees(slope.imag)}
        figures["sideband_dbc"][drive_name(drive)] = {
            frequency_name(frequency): sideband_dbc(slope * (anode_gain / bias_gain) / at_dc, bias_gain, ripple_v)
            for frequency, bias_gain, anode_gain in zip(frequencies_hz, bias[1:], anode[1:])}
    return figures


def worst(points):
    """The greatest sideband and its point, for each drive and ripple frequency."""
    if not points:
        raise SizerError("no point to judge")
    first, figures = next(iter(points.items()))
    try:
        drives = {drive: list(table) for drive, table in figures["sideband_dbc"].items()}
    except (KeyError, TypeError, AttributeError):
        raise SizerError(f"{first}: no table of sidebands") from None
    found = {}
    for drive, frequencies in drives.items():
        found[drive] = {}
        for frequency in frequencies:
            values = {}
            for name, figures in points.items():
                try:
                    values[name] = figures["sideband_dbc"][drive][frequency]
                except (KeyError, TypeError):
                    raise SizerError(f"{name}: no sideband at {drive} and {frequency}") from None
            name, value = opamp.greatest(values)
            found[drive][frequency] = {"point": name, "sideband_dbc": value}
    return found


def prediction(plan, conditions, networks, point_name, ripple_v=RIPPLE_V):
    """The sideband table at every corner and VREF point of the conditions, with its worst entries."""
    points = {point_name(key): point(plan, condition, networks[key], ripple_v)
              for key, condition in conditions.items()}
    return {"ripple_v": ripple_v, "points": points, "worst": worst(points)}


def summary(record):
    """Title, header and rows of a prediction's table, one row per point and drive, and its worst entries."""
    rows = []
    try:
        title = (f"Predicted sidebands at 2.4 GHz plus and minus the ripple, for {record['ripple_v'] * 1e3:g} mV "
                 f"peak on VDDA")
        for name, figures in record["points"].items():
            for drive, sidebands in figures["sideband_dbc"].items():
                slope = figures["slope"][drive]
                rows.append([name, drive, f"{slope['db_per_v']:+.3f}", f"{slope['deg_per_v']:+.3f}",
                             f"{figures['psrr_db'][frequency_name(1e6)]:.2f}"]
                            + [f"{value:.1f}" for value in sidebands.values()])
        frequencies = list(next(iter(record["points"].values()))["sideband_dbc"][drive_name(model.LOW_DBM)])
        worst_lines = [f"worst at {drive}: " + ", ".join(
                           f"{entry['sideband_dbc']:.1f} dBc at {frequency} ({entry['point']})"
                           for frequency, entry in entries.items())
                       for drive, entries in record["worst"].items()]
    except (KeyError, TypeError, AttributeError, ValueError, StopIteration) as error:
        raise SizerError(f"the ripple prediction is incomplete or garbled ({error!r})") from None
    header = ["point", "drive", "dB/V", "deg/V", "PSRR at 1 MHz, dB"] + [f"{f}, dBc" for f in frequencies]
    return title, header, rows, worst_lines


# NGSPICE RAW FILE

def read_raw(path):
    """The vectors of a binary ngspice raw file with one real plot, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError:
        raise SizerError(f"missing raw file {path}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SizerError(f"{path}: no 'Binary:' section")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, k = {}, [], 0
    while k < len(lines):
        key, _, value = lines[k].partition(":")
        if key == "Variables":
            names = [line.split()[1] for line in lines[k + 1:] if len(line.split()) >= 3]
            if len(names) != len(lines) - k - 1:
                raise SizerError(f"{path}: a variable line is not 'index name type'")
            break
        fields[key.strip()] = value.strip()
        k += 1
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SizerError(f"{path}: no counts of variables and points") from None
    if fields.get("Flags") != "real":
        raise SizerError(f"{path}: flags '{fields.get('Flags')}', not a real plot")
    if len(names) != variables or variables < 2 or names[0] != "time":
        raise SizerError(f"{path}: {len(names)} variable names for {variables}, or none is time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise SizerError(f"{path}: {len(body)} bytes of data for {points} points of {variables} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise SizerError(f"{path}: holds a value that is not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


# MEASUREMENT

def bins(time_s, wave, start_s, window_s, frequencies_hz, step_s):
    """The FFT of one window of a uniformly saved wave at the given frequencies.

    The window must hold whole steps and a whole number of periods of each frequency, so each
    falls on a bin and no window function is needed.
    """
    samples = window_s / step_s
    if abs(samples - round(samples)) > 1e-6:
        raise SizerError(f"a window of {window_s:g} s is not whole steps of {step_s:g} s")
    samples = int(round(samples))
    # ngspice saves the first point one step after the start of saving.
    first = int(np.searchsorted(time_s, start_s - step_s / 100))
    taken = time_s[first:first + samples]
    if len(taken) != samples or not -step_s / 100 <= taken[0] - start_s <= step_s * 1.01:
        raise SizerError(f"the run holds no {samples} samples from {start_s:g} s")
    if np.max(np.abs(np.diff(taken) - step_s)) > step_s / 100:
        raise SizerError(f"the run is not saved on a {step_s:g} s grid from {start_s:g} s")
    spectrum = np.fft.rfft(wave[first:first + samples])
    found = []
    for frequency in frequencies_hz:
        index = frequency * window_s
        if abs(index - round(index)) > 1e-6:
            raise SizerError(f"{frequency:g} Hz makes no whole number of periods in {window_s:g} s")
        found.append(complex(spectrum[int(round(index))]))
    return found


def window_figures(vectors, start_s, window_s, step_s, carrier_hz, ripple_hz, output, bias, supply):
    """Sidebands, BIAS ripple and the slope of S21 against BIAS in one window."""
    for name in (output, bias, supply):
        if name not in vectors:
            raise SizerError(f"the run saved no {name}")
    time_s = vectors["time"]
    carrier, upper, lower = bins(time_s, vectors[output], start_s, window_s,
                                 (carrier_hz, carrier_hz + ripple_hz, carrier_hz - ripple_hz), step_s)
    (bias_bin,) = bins(time_s, vectors[bias], start_s, window_s, (ripple_hz,), step_s)
    (supply_bin,) = bins(time_s, vectors[supply], start_s, window_s, (ripple_hz,), step_s)
    if carrier == 0 or bias_bin == 0 or supply_bin == 0:
        raise SizerError("the run holds no carrier or no ripple")

    # A bin holds N/2 times the peak phasor, so with Vb = 2 bias_bin/N each sideband gives
    # k = 2 sideband/(C Vb), the lower one against the conjugate of Vb.
    samples = round(window_s / step_s)
    from_upper = samples * upper / (carrier * bias_bin)
    from_lower = samples * lower / (carrier * bias_bin.conjugate())
    slope = (from_upper + from_lower) / 2
    return {"upper_dbc": 20 * math.log10(abs(upper / carrier)) if upper else -math.inf,
            "lower_dbc": 20 * math.log10(abs(lower / carrier)) if lower else -math.inf,
            "psrr_db": -20 * math.log10(abs(bias_bin / supply_bin)),
            "db_per_v": slope.real * 20 / math.log(10), "deg_per_v": math.degrees(slope.imag)}


def measured(windows):
    """One run's figures from its successive windows, refused unless the last two agree."""
    if len(windows) < 2:
        raise SizerError("a run needs two windows to show that it settled")
    last, before = windows[-1], windows[-2]
    for key in ("upper_dbc", "lower_dbc"):
        if not abs(last[key] - before[key]) <= SETTLED_DB:
            raise SizerError(f"unsettled: the {key.split('_')[0]} sideband moved from {before[key]:.2f} dBc to "
                             f"{last[key]:.2f} dBc between the last two windows")
    return {**last, "sideband_dbc": max(last["upper_dbc"], last["lower_dbc"])}


def agrees(predicted, found):
    """The check at -20 dBm: the sideband within AGREEMENT_DB and the slope of the same sign."""
    difference = found["sideband_dbc"] - predicted["sideband_dbc"]
    same_sense = predicted["db_per_v"] * found["db_per_v"] > 0
    return abs(difference) <= AGREEMENT_DB and same_sense, difference


# CHECK BY TRANSIENT RUN

DECK_FIGURES = ("carrier_hz", "ripple_hz", "ripple_v", "step_s", "settle_s", "window_s", "windows", "low_dbm",
                "high_dbm", "tones")
OUTPUT, BIAS, SUPPLY = "v(rfout)", "v(xdut.bias)", "v(vdda)"


def raw_path(folder, drive_dbm):
    """The raw file that the ripple deck writes for one drive."""
    return Path(folder) / f"ripple_{drive_dbm:g}"


def run_figures(deck_figures, folder):
    """Figures of each tone of one run, from the deck's printed settings and its raw files."""
    missing = [name for name in DECK_FIGURES if name not in deck_figures]
    if missing:
        raise SizerError(f"the ripple deck printed no {missing[0]}")
    f = deck_figures
    drives = (f["low_dbm"], f["high_dbm"])
    if f["tones"] != len(drives):
        raise SizerError(f"the ripple deck ran {f['tones']:g} tones, not {len(drives)}")
    found = {}
    for drive in drives:
        vectors = read_raw(raw_path(folder, drive))
        windows = [window_figures(vectors, f["settle_s"] + k * f["window_s"], f["window_s"], f["step_s"],
                                  f["carrier_hz"], f["ripple_hz"], OUTPUT, BIAS, SUPPLY)
                   for k in range(int(f["windows"]))]
        found[drive_name(drive)] = measured(windows)
    return found


def compared(record, name, found, ripple_hz, ripple_v):
    """Prediction against one run at one point: rows for both drives and whether -20 dBm agrees."""
    if abs(record.get("ripple_v", math.nan) - ripple_v) > 1e-12:
        raise SizerError(f"the prediction is for {record.get('ripple_v')!r} V of ripple and the run for {ripple_v:g} V")
    try:
        figures = record["points"][name]
    except (KeyError, TypeError):
        raise SizerError(f"the ripple prediction has no point '{name}'") from None
    frequency = frequency_name(ripple_hz)
    rows, held = [], True
    for drive, run in found.items():
        try:
            predicted = {"sideband_dbc": figures["sideband_dbc"][drive][frequency],
                         "db_per_v": figures["slope"][drive]["db_per_v"],
                         "psrr_db": figures["psrr_db"][frequency]}
        except (KeyError, TypeError):
            raise SizerError(f"the ripple prediction has no figure at {name}, {drive} and {frequency}") from None
        good, difference = agrees(predicted, run)
        if drive == drive_name(model.LOW_DBM):
            held = held and good
        rows.append({"point": name, "drive": drive, "predicted": predicted, "found": run,
                     "difference_db": difference, "agrees": good})
    return rows, held


def check(kit, corners, record, netlist, folder, points, point_name, deck="benches/ripple.sp", jobs=2,
          timeout_s=3600):
    """The ripple deck at each (corner, VREF) point, two runs at once, against the prediction.

    Returns the rows of every point and whether every -20 dBm run agreed.
    """
    from concurrent.futures import ThreadPoolExecutor

    from ardent_sizer import spice

    def one(point):
        corner, vref = point
        if corner not in corners:
            raise SizerError(f"unknown corner '{corner}'; the limits name {', '.join(corners)}")
        where = Path(folder) / f"{corner}_vref_{vref:g}"
        run = where / "run"
        for drive in DRIVES_DBM:
            raw_path(run, drive).unlink(missing_ok=True)
        where.mkdir(parents=True, exist_ok=True)
        header = where / "header.spice"
        header.write_text(kit.bench_header(corners[corner], vref))
        started = time.monotonic()
        settings = spice.run_bench(deck, header, netlist, run, list(DECK_FIGURES), timeout_s=timeout_s)
        rows, held = compared(record, point_name(point), run_figures(settings, run), settings["ripple_hz"],
                              settings["ripple_v"])
        for row in rows:
            row["seconds"] = time.monotonic() - started
        return rows, held

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, points))
    return [row for rows, _ in results for row in rows], all(held for _, held in results)
