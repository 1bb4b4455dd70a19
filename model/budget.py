#!/usr/bin/python3
# ------------------------------------------------------------------------
# budget.py   Phase noise and jitter budget at the LO
# ------------------------------------------------------------------------
import argparse
import glob
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------
OFFSETS             = [1e4, 1e5, 1e6, 1e7]
JITTER_BAND         = (1e4, 1e7)
REFERENCE_DBC       = -150.0
KICKS_TANK          = 10
KICKS_TAIL          = 10
KICK_CHARGE         = 5e-15
KICK_WIDTH          = 10e-12
CYCLES_PER_KICK     = 2
SETTLE_TIME         = 3e-9
STEPS_PER_CYCLE     = 100
TAIL_PULSE          = 100e-6
PULSE_SETTLE        = 2.5e-9
PULSE_WINDOW        = 6
FREQUENCY_TOLERANCE = 0.01
BIAS_POINTS         = 12
ISF_HARMONICS       = 3
TUNE_STEP           = 0.01
OVERLAP_WINDOW      = 2e-9
CMOS_EDGE_STAGES    = 4
SOURCES             = ["reference", "detector", "divider", "pump", "bias", "filter", "oscillator"]


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
def read_params(path):
    try:
        with open(path) as stream:
            params = json.load(stream)
    except (OSError, ValueError) as error:
        raise BudgetError("cannot read parameters from %s: %s" % (path, error))
    for key in ["vdd", "vmid", "fref", "n", "bands", "icp_up", "icp_dn", "r1", "c1", "c2", "r3", "c3",
                "cin", "cout", "td_div", "lock_code", "tail_code"]:
        if key not in params:
            raise BudgetError("%s has no %s" % (path, key))
    for key in ["vdd", "fref", "n", "icp_up", "icp_dn", "r1", "c1", "c2", "r3", "c3"]:
        if not isinstance(params[key], (int, float)) or params[key] <= 0:
            raise BudgetError("%s: %s must be a positive number" % (path, key))
    for key in ["cin", "cout", "td_div"]:
        if not isinstance(params[key], (int, float)) or params[key] < 0:
            raise BudgetError("%s: %s must be a number, zero or more" % (path, key))
    check_tail(params, path)
    return params


# The fit's amplitude tables give the code that the second calibration
# ends on at the lock code, and the budget must run on that code. A file
# without the tables (the plan's nominal values) keeps its own tail code.
AMP_KEYS = ["amp_threshold_v", "amp_tail_codes", "amp_tail_swing_v", "amp_bank_codes", "amp_bank_ratio"]


def check_tail(params, path):
    present = [key for key in AMP_KEYS if key in params]
    if not present:
        return
    if len(present) != len(AMP_KEYS):
        raise BudgetError("%s has %s but not %s" % (path, ", ".join(present),
                                                     ", ".join(key for key in AMP_KEYS if key not in present)))
    code = calibrated_tail(params, int(params["lock_code"]))
    if int(params["tail_code"]) != code:
        raise BudgetError("%s: tail_code %s is not the second calibration's code %d at the lock code %s"
                          % (path, params["tail_code"], code, params["lock_code"]))


# The logic's binary search on the fitted swing: a trial whose swing
# exceeds the threshold clears its bit
def calibrated_tail(params, bank):
    try:
        threshold = float(params["amp_threshold_v"])
        tail = [np.asarray(params[key], dtype=float) for key in ("amp_tail_codes", "amp_tail_swing_v")]
        ratio = [np.asarray(params[key], dtype=float) for key in ("amp_bank_codes", "amp_bank_ratio")]
    except (TypeError, ValueError) as error:
        raise BudgetError("the amplitude tables are not numbers: %s" % error)
    for codes, values in (tail, ratio):
        if codes.shape != values.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
            raise BudgetError("the amplitude tables are not ascending pairs of codes and values")
    scale = float(np.interp(bank, ratio[0], ratio[1]))
    code = 0
    for bit in range(5, -1, -1):
        code |= 1 << bit
        if float(np.interp(code, tail[0], tail[1])) * scale > threshold:
            code &= ~(1 << bit)
    return code


def lock_band(params):
    for band in params["bands"]:
        if int(band["code"]) == int(params["lock_code"]):
            return band
    raise BudgetError("no band with the lock code %s" % params["lock_code"])


def target_frequency(params):
    return params["n"] * params["fref"]


# The band's own lock voltage and its gain there, both measured by the fit
def lock_point(band):
    try:
        tune, gain = float(band["v_lock"]), float(band["gain"])
    except (KeyError, TypeError, ValueError):
        raise BudgetError("band %s has no numeric v_lock and gain" % band.get("code"))
    if gain <= 0:
        raise BudgetError("band %s has a gain of %g Hz/V" % (band.get("code"), gain))
    return tune, gain


# ------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------
# Transimpedance from the pump's current to vtune
def filter_impedance(params, s):
    c2 = params["c2"] + params["cout"]
    c3 = params["c3"] + params["cin"]
    admittance = s * c2 + 1 / (params["r1"] + 1 / (s * params["c1"])) + 1 / (params["r3"] + 1 / (s * c3))
    return 1 / admittance / (1 + s * params["r3"] * c3)


def open_loop(params, gain_hz, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pump = (params["icp_up"] + params["icp_dn"]) / 2
    delay = np.exp(-s * params["td_div"])
    return pump * filter_impedance(params, s) * gain_hz * delay / s / params["n"]


def phase_margin(params, gain_hz):
    crossing = unity_gain(params, gain_hz)
    phase = math.degrees(np.angle(open_loop(dict(params, td_div=0.0), gain_hz, crossing)))
    if phase > 0:
        phase -= 360
    return 180 + phase - 360 * crossing * params["td_div"]


# Squared magnitudes from each injection point to the oscillator's phase:
# phase at the detector (rad), pump current (A), frequency noise at the
# oscillator (Hz), and the oscillator's own phase.
def transfers(params, gain_hz, frequency):
    loop = open_loop(params, gain_hz, frequency)
    closed = loop / (1 + loop)
    pump = (params["icp_up"] + params["icp_dn"]) / 2
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return {
        "phase":     np.abs(params["n"] * closed) ** 2,
        "current":   np.abs(2 * np.pi * params["n"] / pump * closed) ** 2,
        "frequency": np.abs(2 * np.pi / s / (1 + loop)) ** 2,
        "vco":       np.abs(1 / (1 + loop)) ** 2,
    }


def unity_gain(params, gain_hz):
    grid = np.logspace(4, 9, 2001)
    magnitude = np.abs(open_loop(params, gain_hz, grid))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BudgetError("the open loop has no unity-gain crossing from 10 kHz to 1 GHz")
    k = below[0]
    ratio = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(grid[k - 1]) + ratio * (math.log(grid[k]) - math.log(grid[k - 1])))


# ------------------------------------------------------------------------
# Phase noise arithmetic
# ------------------------------------------------------------------------
def dbc(value):
    return 10 * np.log10(np.maximum(value, 1e-300))


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


# Single-sideband phase noise of a sampled edge with rms timing error
# sigma (s), white up to half the sampling rate
def sampled_jitter_noise(sigma, rate):
    return (2 * np.pi * rate) ** 2 * sigma ** 2 / rate


# rms jitter (s) at carrier from single-sideband phase noise L (linear)
def integrated_jitter(frequency, ssb, carrier, band=JITTER_BAND):
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise BudgetError("the noise grid does not cover the jitter band")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    phase = 2 * np.trapezoid(ssb[inside], frequency[inside])
    return math.sqrt(phase) / (2 * np.pi * carrier)


# Zero crossings of a sampled waveform, with the sign of each
def crossings(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = np.signbit(value)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if len(index) == 0:
        return np.array([]), np.array([], dtype=bool)
    left, right = value[index], value[index + 1]
    times = time[index] - left * (time[index + 1] - time[index]) / (right - left)
    return times, right > left


# Time shift of the crossings after each kick, from one least-squares fit
# of every crossing: a slow polynomial drift, an offset between rising and
# falling crossings, and one step for each kick.
def kick_shifts(times, rising, kicks, guard, degree=5):
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    order = np.arange(len(times), dtype=float)
    keep = np.ones(len(times), dtype=bool)
    for kick in kicks:
        keep &= np.abs(times - kick) > guard
    times, rising, order = times[keep], rising[keep], order[keep]
    if len(times) < len(kicks) + degree + 4:
        raise BudgetError("too few crossings (%d) for %d kicks" % (len(times), len(kicks)))
    scaled = (order - order.mean()) / len(order)
    columns = [scaled ** power for power in range(degree + 1)]
    columns.append(np.where(rising, 1.0, -1.0))
    columns += [(times > kick).astype(float) for kick in kicks]
    matrix = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < matrix.shape[1]:
        raise BudgetError("the kick fit is singular")
    residual = times - matrix @ solution
    period = 2 * solution[1] / len(order)
    return solution[degree + 2:], period, float(np.sqrt(np.mean(residual ** 2)))


# Frequency from the crossings inside a window: a line through them, with
# an offset between rising and falling crossings
def window_frequency(times, rising, start, stop):
    times = np.asarray(times, dtype=float)
    inside = (times > start) & (times < stop)
    if np.sum(inside) < 6:
        raise BudgetError("too few crossings from %.3g to %.3g s" % (start, stop))
    order = np.arange(len(times), dtype=float)[inside]
    matrix = np.array([np.ones(len(order)), order - order[0],
                       np.where(np.asarray(rising)[inside], 1.0, -1.0)]).T
    solution, _, _, _ = np.linalg.lstsq(matrix, times[inside], rcond=None)
    return 1 / (2 * solution[1])


# Fractional frequency change while a current pulse is on: the window in
# the pulse against the mean of the windows before and after it, so a
# steady drift cancels
def pulse_pushing(times, rising, windows):
    before, during, after = (window_frequency(times, rising, start, stop) for start, stop in windows)
    return during / ((before + after) / 2) - 1


# Phase of each kick in the cycle, from the last rising crossing before it
def kick_phases(times, rising, kicks, period):
    rises = np.asarray(times)[np.asarray(rising, dtype=bool)]
    phases = []
    for kick in kicks:
        before = rises[rises < kick]
        if len(before) == 0:
            raise BudgetError("a kick comes before the first rising crossing")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


# Fourier series of the sensitivity, evaluated at other phases
def fit_periodic(phases, values, harmonics, at):
    def basis(theta):
        theta = 2 * np.pi * np.asarray(theta, dtype=float)
        rows = [np.ones_like(theta)]
        for k in range(1, harmonics + 1):
            rows += [np.cos(k * theta), np.sin(k * theta)]
        return np.array(rows).T
    if len(phases) < 2 * harmonics + 1:
        raise BudgetError("too few kicks for %d harmonics" % harmonics)
    coefficients, _, _, _ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return basis(at) @ coefficients


# Oscillator phase noise from a cyclostationary source. sensitivity is the
# phase per injected charge (rad/C) at each bias point, white the noise
# current density there (A^2/Hz), flicker its 1/f part at each offset
# (bias points by offsets). signed is False where the sign of the noise's
# path into the node is not known, which gives an upper bound. steady, the
# phase rate per current of a steady step (rad/C), replaces the mean of
# the sensitivity for the slow noise where it was measured.
def oscillator_noise(offsets, sensitivity, white, flicker, signed, steady=None):
    offsets = np.asarray(offsets, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    omega = 2 * np.pi * offsets
    white_part = np.mean(sensitivity ** 2 * np.asarray(white)) / (2 * omega ** 2)
    weight = sensitivity if signed else np.abs(sensitivity)
    if steady is not None:
        weight = np.full(sensitivity.shape, steady)
    amplitude = np.mean(weight[:, None] * np.sqrt(np.maximum(np.asarray(flicker), 0)), axis=0)
    return white_part + amplitude ** 2 / (2 * omega ** 2)


# Pump noise gated by the overlap: white noise scales with the duty cycle,
# slow noise with its square.
def gated_noise(white, flicker, duty):
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------
class Runner:
    def __init__(self, header, netlist, folder):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.folder = os.path.abspath(folder)
        self.cpu = {}
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BudgetError("no file %s" % path)
        os.makedirs(self.folder, exist_ok=True)
        self.spiceinit()

    # The start-up file of the sign-off command or of the header's folder
    # where there is one, else the kit's compiled models. Every run is held
    # to one thread.
    def spiceinit(self):
        target = os.path.join(self.folder, ".spiceinit")
        found = [os.path.join(folder, ".spiceinit") for folder in
                 (os.environ.get("SPICE_USERINIT_DIR", ""), os.path.dirname(self.header)) if folder]
        found = [path for path in found if os.path.isfile(path)]
        if found:
            with open(found[0]) as stream:
                lines = stream.read().splitlines()
        else:
            models = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                                                   "ngspice", "osdi", "*.osdi")))
            if not models:
                raise BudgetError("no kit models under PDK_ROOT and no .spiceinit for %s" % self.header)
            lines = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + ["osdi " + path for path in models]
        lines = [line for line in lines if not line.strip().startswith("set num_threads")] + ["set num_threads=1"]
        with open(target, "w") as stream:
            stream.write("\n".join(lines) + "\n")

    def run(self, name, template, fields):
        with open(os.path.join(ROOT, "model", template)) as stream:
            text = stream.read()
        fields = dict(fields, HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT)
        for key, value in fields.items():
            text = text.replace("@%s@" % key, str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise BudgetError("%s: %s not filled" % (template, ", ".join(sorted(set(left)))))
        deck = os.path.join(self.folder, name + ".sp")
        with open(deck, "w") as stream:
            stream.write(text)
        log = os.path.join(self.folder, name + ".log")
        environment = dict(os.environ, SPICE_USERINIT_DIR=self.folder)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            status = subprocess.call(["ngspice", "-b", deck], stdout=stream, stderr=subprocess.STDOUT,
                                     cwd=self.folder, env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        with open(log) as stream:
            output = stream.read()
        for pattern in [r"(?m)^\s*Error\b", r"(?i)error:", r"Timestep too small", r"simulation\(s\) aborted",
                        r"(?m)failed!$", r"no such vector"]:
            found = re.search(pattern, output)
            if found:
                raise BudgetError("ngspice run %s failed (%s); see %s" % (name, found.group(0).strip(), log))
        if status != 0:
            raise BudgetError("ngspice run %s exited with %d; see %s" % (name, status, log))
        if not re.search(r"Total analysis time", output):
            raise BudgetError("ngspice run %s did not finish; see %s" % (name, log))
        return output

    def path(self, name):
        return os.path.join(self.folder, name)


# ASCII raw file of one real plot: names and columns
def read_raw(path):
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError:
        raise BudgetError("no file %s" % path)
    names = []
    count = points = None
    for position, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[position + 1:position + 1 + count]:
                names.append(entry.split("\t")[2])
        elif line.startswith("Values:"):
            numbers = " ".join(lines[position + 1:]).split()
            break
    else:
        raise BudgetError("%s holds no values" % path)
    if count is None or points is None or len(names) != count:
        raise BudgetError("%s has a garbled header" % path)
    try:
        values = [float(entry.split(",")[0]) for entry in numbers]
    except ValueError:
        raise BudgetError("%s holds a value that is not a number" % path)
    if len(values) != points * (count + 1):
        raise BudgetError("%s holds %d values, not %d" % (path, len(values), points * (count + 1)))
    table = np.array(values).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BudgetError("%s holds a value that is not finite" % path)
    return names, table


# Per-device noise (A^2/Hz or V^2/Hz) from one noise plot: for each device
# its total and its 1/f part, at each frequency
def device_noise(path):
    names, table = read_raw(path)
    if "frequency" not in names:
        raise BudgetError("%s is not a noise spectrum" % path)
    frequency = table[:, names.index("frequency")]
    vectors = [(name[len("onoise_"):], table[:, k]) for k, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    labels = {label for label, _ in vectors}
    devices = {}
    for label, column in vectors:
        cuts = [position for position, letter in enumerate(label) if letter == "_"]
        owner = next((label[:position] for position in cuts if label[:position] in labels), None)
        if owner is None:
            devices.setdefault(label, [np.zeros_like(frequency), np.zeros_like(frequency)])[0] += column
        elif re.search(r"flicker|1overf|1/f", label[len(owner):]):
            devices.setdefault(owner, [np.zeros_like(frequency), np.zeros_like(frequency)])[1] += column
    total = table[:, names.index("onoise_spectrum")]
    return frequency, devices, total


def group_noise(devices, match):
    total = flicker = 0.0
    for name, (device_total, device_flicker) in devices.items():
        if match(name):
            total = total + device_total
            flicker = flicker + device_flicker
    return np.asarray(total, dtype=float), np.asarray(flicker, dtype=float)


def log_interp(at, frequency, values):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def read_columns(path):
    try:
        data = np.genfromtxt(path, names=True)
    except (OSError, ValueError) as error:
        raise BudgetError("cannot read %s: %s" % (path, error))
    return data


# ------------------------------------------------------------------------
# Simulated parts
# ------------------------------------------------------------------------
def code_bits(params):
    lines = []
    for prefix, value, width in (("bank", int(params["lock_code"]), 6), ("tail", int(params["tail_code"]), 6)):
        for bit in range(width):
            level = "{vdd}" if (value >> bit) & 1 else "0"
            lines.append("v%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, level))
    return "\n".join(lines)


def pwl(points):
    return " ".join("%.6e %.6e" % point for point in points)


# Kicks alternate between the tank and the tail node, two cycles apart,
# each set stepping evenly through the cycle
def kick_times(period):
    tank, tail = [], []
    for k in range(KICKS_TANK + KICKS_TAIL):
        start = SETTLE_TIME + k * CYCLES_PER_KICK * period
        if k % 2 == 0 and len(tank) < KICKS_TANK:
            tank.append(start + (len(tank) + 0.5) / KICKS_TANK * period)
        else:
            tail.append(start + (len(tail) + 0.5) / KICKS_TAIL * period)
    return tank, tail


def kick_waveform(times, pulse=None):
    height = KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - KICK_WIDTH / 2 - 1e-12, 0.0), (time - KICK_WIDTH / 2 + 1e-12, height),
                   (time + KICK_WIDTH / 2 - 1e-12, height), (time + KICK_WIDTH / 2 + 1e-12, 0.0)]
    if pulse is not None:
        points += [(pulse[0], 0.0), (pulse[0] + 20e-12, TAIL_PULSE),
                   (pulse[1], TAIL_PULSE), (pulse[1] + 20e-12, 0.0)]
    return points


# After the kicks a steady current pulse into the tail node gives the
# frequency's pushing, which carries slow tail noise into phase
def impulse_sensitivity(runner, params, tune, target):
    period = 1 / target
    tank_kicks, tail_kicks = kick_times(period)
    quiet = SETTLE_TIME + ((KICKS_TANK + KICKS_TAIL) * CYCLES_PER_KICK + 1) * period
    window = PULSE_WINDOW * period
    rise = quiet + window
    fall = rise + PULSE_SETTLE + window
    windows = [(quiet, rise), (rise + PULSE_SETTLE, fall), (fall + PULSE_SETTLE, fall + PULSE_SETTLE + window)]
    runner.run("isf", "noise_isf.sp", {
        "BITS": code_bits(params), "VTUNE": "%.6f" % tune,
        "KICK_TANK": pwl(kick_waveform(tank_kicks)), "KICK_TAIL": pwl(kick_waveform(tail_kicks, (rise, fall))),
        "STOP": "%.6e" % (windows[-1][1] + period), "MAX_STEP": "%.4e" % (period / STEPS_PER_CYCLE)})
    data = read_columns(runner.path("isf.txt"))
    time, tank = data["time"], data["tank"]
    times, rising = crossings(time, tank)
    kicks = sorted(tank_kicks + tail_kicks)
    fitted = (times > 2 * SETTLE_TIME / 3) & (times < quiet)
    shifts, measured, residual = kick_shifts(times[fitted], rising[fitted], kicks, KICK_WIDTH)

    # a lock band from another corner's fit would show here
    if abs(measured / period - 1) > FREQUENCY_TOLERANCE:
        raise BudgetError("the oscillator runs at %.1f MHz at the lock point, not at %.1f MHz"
                          % (1e-6 / measured, 1e-6 / period))
    by_kick = dict(zip(kicks, shifts))
    pushing = pulse_pushing(times, rising, windows)
    result = {"period": measured, "residual_s": residual, "tail_dc": 2 * np.pi * pushing / measured / TAIL_PULSE}
    for name, chosen in (("tank", tank_kicks), ("tail", tail_kicks)):
        phases = kick_phases(times, rising, chosen, measured)
        delays = np.array([by_kick[kick] for kick in chosen])
        result[name] = (phases, -2 * np.pi * delays / measured / KICK_CHARGE)

    # bias points over the last cycle before the kicks
    rises = times[rising & (times < min(kicks) - period)]
    if len(rises) == 0:
        raise BudgetError("no rising crossing before the kicks")
    points = []
    for j in range(BIAS_POINTS):
        at = rises[-1] + j * measured / BIAS_POINTS
        points.append({key: float(np.interp(at, time, data[column])) for key, column in (
            ("tp", "vtp"), ("tn", "vtn"), ("bp", "vxvcoxcorebp"), ("bn", "vxvcoxcorebn"),
            ("em", "vxvcoxcoreem"), ("tune", "vvtune"))})
    result["points"] = points
    unkicked = (time > min(kicks) - 3 * period) & (time < min(kicks) - KICK_WIDTH)
    result["swing"] = float(np.max(np.abs(tank[unkicked])))

    # divider output slew at its crossings, the converter's input
    clock = data["clock"]
    clock_times, clock_rising = crossings(time, clock)
    clock_times = clock_times[(clock_times > SETTLE_TIME) & (clock_times < quiet)]
    slopes = np.gradient(clock, time)
    result["clock_slew"] = float(np.mean(np.abs(np.interp(clock_times, time, slopes)))) / 2
    return result


def oscillator_part(runner, params, isf, target):
    lines = []
    for j, point in enumerate(isf["points"]):
        for key in ("tp", "tn", "bp", "bn", "em", "tune"):
            lines.append("alterparam hold_%s = %.6f" % (key, point[key]))
        lines.append("reset")
        # one sweep a decade apart, ending at the oscillator's frequency
        for output, source in (("tank", "vhold_tp"), ("tail", "vhold_em")):
            lines += ["noise v(%s_noise) %s dec 1 %.6e %.6e 1" % (output, source, target / 1e6, target),
                      "setplot noise1", "write osc_%02d_%s.raw" % (j, output), "destroy all"]
    # The held points are solved without a shunt, which would put a spike
    # into the tank's noise at tt. Where gmin and source stepping fail
    # there (ss devices at -40 C and low supplies), a 1 ns transient op
    # is no operating point, so the deck is run again with the fit's
    # 10 Gohm shunt, which converges there.
    fields = {"BITS": code_bits(params), "POINTS": "\n".join(lines)}
    try:
        output = runner.run("osc", "noise_osc.sp", dict(fields, SHUNT="", OPTRAN="optran 0 1 1 1n 1n 0"))
        if "Transient op started" in output:
            raise BudgetError("held points: gmin and source stepping failed")
    except BudgetError:
        runner.run("osc_shunt", "noise_osc.sp", dict(fields, SHUNT=".option rshunt=1e10", OPTRAN=""))

    # the bias cell's share is kept apart from the oscillator's own devices
    groups = {
        "oscillator": {"tank": lambda name: ".xbias." not in name, "tail": lambda name: ".xvco.xcore.xm" in name},
        "bias":       {"tank": lambda name: ".xbias." in name,     "tail": lambda name: ".xbias." in name},
    }
    samples = {(group, output): ([], []) for group in groups for output in ("tank", "tail")}
    for j in range(BIAS_POINTS):
        for output in ("tank", "tail"):
            frequency, devices, _ = device_noise(runner.path("osc_%02d_%s.raw" % (j, output)))
            if len(frequency) != 7 or abs(frequency[-1] / target - 1) > 1e-6:
                raise BudgetError("the oscillator noise run gave other frequencies")
            for group, matches in groups.items():
                total, flicker = group_noise(devices, matches[output])
                samples[group, output][0].append(float(total[-1] - flicker[-1]))
                samples[group, output][1].append(log_interp(OFFSETS, frequency, flicker))
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = {group: 0.0 for group in groups}
    for output, signed, steady in (("tank", False, None), ("tail", True, isf["tail_dc"])):
        phases, sensitivity = isf[output]
        fitted = fit_periodic(phases, sensitivity, ISF_HARMONICS, at)
        for group in groups:
            white, flicker = samples[group, output]
            levels[group] = levels[group] + oscillator_noise(OFFSETS, fitted, white, np.array(flicker), signed, steady)
    return levels


def tune_part(runner, params, tune, gain):
    steps = [("base", {}), ("tune", {"step_tune": TUNE_STEP})]
    steps += [("var%d" % k, {"step_var%d" % k: TUNE_STEP}) for k in range(3)]
    lines = []
    for name, change in steps:
        for key in ("step_tune", "step_var0", "step_var1", "step_var2"):
            lines.append("alterparam %s = %g" % (key, change.get(key, 0)))
        lines += ["reset", "ac lin 1 1e9 1e9", "let capacitance = imag(-i(vtp)) / (2 * pi * 1e9)",
                  "print capacitance > cap_%s.txt" % name, "destroy all"]
    runner.run("varactor", "noise_varactor.sp", {"VTUNE": "%.6f" % tune, "STEPS": "\n".join(lines)})
    capacitance = {}
    for name, _ in steps:
        with open(runner.path("cap_%s.txt" % name)) as stream:
            found = re.search(r"capacitance\s*=\s*(\S+)", stream.read())
        if not found:
            raise BudgetError("the varactor run printed no capacitance for %s" % name)
        capacitance[name] = float(found.group(1))
    change = capacitance["tune"] - capacitance["base"]
    if change == 0:
        raise BudgetError("the varactor does not respond to vtune")
    ratios = [(capacitance["var%d" % k] - capacitance["base"]) / change for k in range(3)]
    weights = [gain] + sum([[gain * ratio / 2, gain * ratio / 2] for ratio in ratios], [])
    runner.run("tune", "noise_tune.sp", {"VTUNE": "%.6f" % tune, "WEIGHTS": " ".join("%.6e" % w for w in weights)})
    frequency, devices, _ = device_noise(runner.path("tune.raw"))
    groups = {
        "filter":     lambda name: ".xlf." in name,
        "bias":       lambda name: ".xbias." in name,
        "oscillator": lambda name: ".xvar." in name,
    }
    return {key: log_interp(OFFSETS, frequency, group_noise(devices, match)[0]) for key, match in groups.items()}, ratios


def pump_part(runner, params, tune):
    runner.run("pump", "noise_pump.sp", {"VTUNE": "%.6f" % tune})
    frequency, devices, _ = device_noise(runner.path("pump.raw"))
    result = {}
    for key, prefix in (("pump", ".xcp."), ("bias", ".xbias.")):
        total, flicker = group_noise(devices, lambda name: prefix in name)
        white = log_interp([params["fref"]], frequency, total - flicker)[0]
        result[key] = (white, log_interp(OFFSETS, frequency, flicker))
    return result


def overlap(runner, params, tune):
    period = 1 / params["fref"]
    runner.run("edges", "noise_edges.sp", {"VTUNE": "%.6f" % tune, "PERIOD": "%.6e" % period,
                                           "HALF": "%.6e" % (period / 2 - 50e-12), "STOP": "%.6e" % (2e-9 + OVERLAP_WINDOW)})
    data = read_columns(runner.path("edges.txt"))
    time = data["time"]
    half = params["vdd"] / 2
    both = (data["vup"] > half) & (data["vdn"] > half)
    window = time > 1.5e-9
    if not np.any(both[window]):
        raise BudgetError("the detector gave no reset overlap after the aligned edges")
    duration = float(np.trapezoid(both[window].astype(float), time[window]))
    ref_slope = np.gradient(data["vref_in"], time)
    edges, rising = crossings(time, data["vref_in"] - half)
    edges = edges[rising]
    if len(edges) == 0:
        raise BudgetError("no reference edge in the detector run")
    return duration, float(np.mean(np.interp(edges, time, ref_slope)))


def stage_part(runner):
    runner.run("stages", "noise_stages.sp", {})
    sigmas = {}
    for name in ("converter", "ref", "div"):
        frequency, _, total = device_noise(runner.path("stage_%s.raw" % name))
        names, table = read_raw(runner.path("stage_%s.raw" % name))
        if "inoise_spectrum" not in names:
            raise BudgetError("stage_%s.raw has no input noise" % name)
        gain = math.sqrt(np.max(total / table[:, names.index("inoise_spectrum")]))
        sigmas[name] = math.sqrt(np.trapezoid(total, frequency)) / gain
    return sigmas


# ------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------
def budget(runner, params):
    target = target_frequency(params)
    band = lock_band(params)
    tune, gain = lock_point(band)
    if not 0 < tune < params["vdd"]:
        raise BudgetError("the lock band meets the target at %.3f V, outside the supply" % tune)

    isf = impulse_sensitivity(runner, params, tune, target)
    free_running = oscillator_part(runner, params, isf, target)
    tune_noise, ratios = tune_part(runner, params, tune, gain)
    pump = pump_part(runner, params, tune)
    on_time, ref_slew = overlap(runner, params, tune)
    sigmas = stage_part(runner)
    duty = on_time * params["fref"]

    # divider chain: the converter, then each TSPC stage as one inverter edge
    divider_sigma = math.sqrt((sigmas["converter"] / isf["clock_slew"]) ** 2
                              + CMOS_EDGE_STAGES * (sigmas["div"] / ref_slew) ** 2)
    detector_sigma = math.sqrt((sigmas["ref"] / ref_slew) ** 2 + (sigmas["div"] / ref_slew) ** 2)

    grid = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 601)
    paths = transfers(params, gain, grid)

    def spread(values):
        return np.exp(np.interp(np.log(grid), np.log(OFFSETS), np.log(np.maximum(values, 1e-300))))

    at_oscillator = {
        "reference": from_dbc(REFERENCE_DBC) * paths["phase"],
        "detector":  sampled_jitter_noise(detector_sigma, params["fref"]) * paths["phase"],
        "divider":   sampled_jitter_noise(divider_sigma, params["fref"]) * paths["phase"],
        "pump":      spread(gated_noise(pump["pump"][0], pump["pump"][1], duty)) * paths["current"] / 2,
        "bias":      (spread(gated_noise(pump["bias"][0], pump["bias"][1], duty)) * paths["current"]
                      + spread(tune_noise["bias"]) * paths["frequency"]) / 2
                     + spread(free_running["bias"]) * paths["vco"],
        "filter":    spread(tune_noise["filter"]) * paths["frequency"] / 2,
        "oscillator": (spread(free_running["oscillator"]) + spread(tune_noise["oscillator"]) / (2 * grid ** 2)) * paths["vco"],
    }
    # at the LO, half the oscillator's frequency
    at_lo = {key: value / 4 for key, value in at_oscillator.items()}
    total = sum(at_lo.values())
    carrier = target / 2
    jitter = integrated_jitter(grid, total, carrier)
    return {
        "corner": params.get("corner", ""), "lo_hz": target / 2, "lock_code": int(params["lock_code"]), "tail_code": int(params["tail_code"]),
        "vtune_v": tune, "kvco_hz_per_v": gain, "bandwidth_hz": unity_gain(params, gain),
        "isf_period_s": isf["period"], "isf_fit_residual_s": isf["residual_s"], "tank_swing_v": isf["swing"],
        "isf_tank_rad_per_c": [isf["tank"][0].tolist(), isf["tank"][1].tolist()],
        "isf_tail_rad_per_c": [isf["tail"][0].tolist(), isf["tail"][1].tolist()],
        "tail_pushing_rad_per_c": isf["tail_dc"],
        "varactor_ratios": ratios, "overlap_s": on_time, "divider_sigma_s": divider_sigma,
        "detector_sigma_s": detector_sigma, "grid_hz": grid.tolist(),
        "sources": {key: dbc(value).tolist() for key, value in at_lo.items()},
        "total": dbc(total).tolist(), "offsets_hz": OFFSETS,
        "at_offsets": {key: dbc(np.interp(OFFSETS, grid, value)).tolist() for key, value in list(at_lo.items()) + [("total", total)]},
        "jitter_ps": jitter * 1e12, "cpu_s": runner.cpu,
    }


def report(result):
    lines = ["Phase noise at the LO (%.1f MHz), estimate from .noise and the oscillator's impulse sensitivity (dBc/Hz)"
             % (result["lo_hz"] / 1e6)]
    lines.append("%-12s" % "source" + "".join("%12s" % label(offset) for offset in OFFSETS))
    for key in SOURCES + ["total"]:
        lines.append("%-12s" % key + "".join("%12.1f" % value for value in result["at_offsets"][key]))
    lines.append("lock code %d, tail code %d, vtune %.3f V, gain %.1f MHz/V, loop bandwidth %.2f MHz" % (
        result["lock_code"], result["tail_code"], result["vtune_v"], result["kvco_hz_per_v"] / 1e6, result["bandwidth_hz"] / 1e6))
    lines.append("reference taken as %.0f dBc/Hz at %.1f MHz (assumed)" % (REFERENCE_DBC, 98.2))
    lines.append("Integrated jitter at the LO, 10 kHz to 10 MHz, an estimate:")
    lines.append("jitter_ps = %.4f" % result["jitter_ps"])
    if result.get("held_points_shunt"):
        lines.append("held points solved again with a 10 Gohm shunt, their operating point having failed without it")
    lines.append("budget_cpu_s = %.1f" % result["total_cpu_s"])
    return "\n".join(lines)


def label(offset):
    return "%g kHz" % (offset / 1e3) if offset < 1e6 else "%g MHz" % (offset / 1e6)


def main(argv):
    parser = argparse.ArgumentParser(description="Phase noise and jitter budget at the LO")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        params = read_params(arguments.params)
        runner = Runner(arguments.header, arguments.netlist, arguments.out)
        result = budget(runner, params)
    except BudgetError as error:
        print("budget.py: %s" % error, file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    result["total_cpu_s"] = sum(runner.cpu.values()) + own.ru_utime + own.ru_stime
    result["held_points_shunt"] = int("osc_shunt" in runner.cpu)
    with open(os.path.join(arguments.out, "budget.json"), "w") as stream:
        json.dump(result, stream, indent=1)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
