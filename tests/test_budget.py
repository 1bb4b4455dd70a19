#!/usr/bin/python3
# ------------------------------------------------------------------------
# test_budget.py   Arithmetic of the noise budget
# ------------------------------------------------------------------------
import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import budget  # noqa: E402

NOMINAL = os.path.join(HERE, "cases", "budget_params_nominal.json")


def nominal():
    return budget.read_params(NOMINAL)


def written(params):
    stream = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
    json.dump(params, stream)
    stream.close()
    return stream.name


# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
class Parameters(unittest.TestCase):
    def test_nominal_reads(self):
        params = nominal()
        self.assertEqual(budget.lock_band(params)["code"], params["lock_code"])
        self.assertAlmostEqual(budget.target_frequency(params), 3142.4e6, delta=1)

    def test_missing_key_fails(self):
        params = nominal()
        del params["tail_code"]
        with self.assertRaises(budget.BudgetError):
            budget.read_params(written(params))

    def test_negative_value_fails(self):
        params = nominal()
        params["r1"] = -22e3
        with self.assertRaises(budget.BudgetError):
            budget.read_params(written(params))

    def test_garbled_file_fails(self):
        stream = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        stream.write("{\"vdd\": 1.2,")
        stream.close()
        with self.assertRaises(budget.BudgetError):
            budget.read_params(stream.name)

    def amplitude(self, params, tail_code):
        params.update({"amp_threshold_v": 0.71, "amp_tail_codes": [0, 63], "amp_tail_swing_v": [0.0, 1.575],
                       "amp_bank_codes": [0, params["lock_code"], 63], "amp_bank_ratio": [1.0, 0.9, 0.9],
                       "tail_code": tail_code})
        return params

    # 25 mV a code at 0.9 of bank code 16 against 0.71 V: code 31
    def test_calibrated_tail_reads(self):
        params = budget.read_params(written(self.amplitude(nominal(), 31)))
        self.assertEqual(params["tail_code"], 31)

    def test_calibrated_tail_follows_the_ratio(self):
        params = self.amplitude(nominal(), 31)
        params["amp_bank_ratio"] = [1.0, 1.8, 1.8]
        self.assertEqual(budget.calibrated_tail(params, params["lock_code"]), 15)

    def test_other_tail_code_fails(self):
        for code in (30, 32):
            with self.assertRaises(budget.BudgetError):
                budget.read_params(written(self.amplitude(nominal(), code)))

    def test_partial_tables_fail(self):
        params = self.amplitude(nominal(), 31)
        del params["amp_bank_ratio"]
        with self.assertRaises(budget.BudgetError):
            budget.read_params(written(params))

    def test_missing_file_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.read_params(os.path.join(HERE, "cases", "no_such_params.json"))

    def test_lock_code_without_band_fails(self):
        params = nominal()
        params["lock_code"] += 1
        with self.assertRaises(budget.BudgetError):
            budget.lock_band(params)

    def test_lock_point_is_the_band_own(self):
        tune, gain = budget.lock_point({"code": 22, "v_lock": 0.325, "gain": 183e6})
        self.assertEqual((tune, gain), (0.325, 183e6))

    def test_band_without_gain_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.lock_point({"code": 22, "v_lock": 0.325})

    def test_band_with_garbled_gain_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.lock_point({"code": 22, "v_lock": 0.325, "gain": "fast"})

    def test_missing_cout_fails(self):
        params = nominal()
        del params["cout"]
        with self.assertRaises(budget.BudgetError):
            budget.read_params(written(params))


# ------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------
class Loop(unittest.TestCase):
    # the plan's nominal loop: 1.02 MHz and 64 degrees
    def test_nominal_bandwidth_and_margin(self):
        params = nominal()
        bandwidth = budget.unity_gain(params, 100e6)
        self.assertAlmostEqual(bandwidth / 1e6, 1.02, delta=0.02)
        margin = 180 + math.degrees(np.angle(budget.open_loop(params, 100e6, bandwidth)))
        self.assertAlmostEqual(margin, 64, delta=1.5)
        self.assertAlmostEqual(budget.phase_margin(params, 100e6), margin, places=6)

    # 1 ns at 1.02 MHz lags 0.37 degrees and leaves the gain as it was
    def test_divider_delay_lags(self):
        params = nominal()
        delayed = dict(params, td_div=1e-9)
        self.assertEqual(budget.unity_gain(delayed, 100e6), budget.unity_gain(params, 100e6))
        lost = budget.phase_margin(params, 100e6) - budget.phase_margin(delayed, 100e6)
        self.assertAlmostEqual(lost, 0.367, delta=0.002)

    def test_pump_output_adds_to_c2(self):
        params = nominal()
        self.assertAlmostEqual(budget.phase_margin(dict(params, cout=0.17e-12), 100e6),
                               budget.phase_margin(dict(params, c2=1.17e-12), 100e6), places=9)

    def test_bandwidth_follows_the_pump_current(self):
        params = nominal()
        low = budget.unity_gain(params, 100e6)
        params["icp_up"] = params["icp_dn"] = 200e-6
        self.assertGreater(budget.unity_gain(params, 100e6), 1.3 * low)

    def test_filter_is_the_total_capacitance_at_low_frequency(self):
        params = nominal()
        s = 2j * math.pi * 10.0
        total = params["c1"] + params["c2"] + params["c3"] + params["cin"]
        self.assertAlmostEqual(abs(budget.filter_impedance(params, s) * s * total), 1.0, places=4)

    # in band the detector's phase reaches the oscillator times N, the
    # oscillator's own noise is suppressed; far out the reverse
    def test_transfer_limits(self):
        params = nominal()
        paths = budget.transfers(params, 100e6, np.array([1e3, 1e9]))
        self.assertAlmostEqual(paths["phase"][0], 32 ** 2, delta=0.5)
        self.assertLess(paths["phase"][1], 1e-3)
        self.assertLess(paths["vco"][0], 1e-6)
        self.assertAlmostEqual(paths["vco"][1], 1.0, places=3)
        self.assertAlmostEqual(paths["current"][0], (2 * math.pi * 32 / 100e-6) ** 2, delta=(2 * math.pi * 32 / 100e-6) ** 2 * 1e-3)
        self.assertAlmostEqual(paths["frequency"][1] * 1e18, 1.0, places=3)


# ------------------------------------------------------------------------
# Phase noise arithmetic
# ------------------------------------------------------------------------
class Noise(unittest.TestCase):
    # -100 dBc/Hz from 10 kHz to 10 MHz at 1571.2 MHz: 4.53 ps
    def test_flat_noise_jitter(self):
        grid = np.logspace(4, 7, 301)
        jitter = budget.integrated_jitter(grid, np.full(grid.shape, 1e-10), 1571.2e6)
        expected = math.sqrt(2 * 1e-10 * (1e7 - 1e4)) / (2 * math.pi * 1571.2e6)
        self.assertAlmostEqual(jitter / expected, 1.0, places=3)
        self.assertAlmostEqual(jitter * 1e12, 4.53, delta=0.01)

    def test_jitter_band_must_be_covered(self):
        grid = np.logspace(5, 7, 101)
        with self.assertRaises(budget.BudgetError):
            budget.integrated_jitter(grid, np.full(grid.shape, 1e-10), 1571.2e6)

    # 1 ps rms on each edge at 98.2 MHz: -144.1 dBc/Hz
    def test_sampled_jitter(self):
        level = budget.dbc(budget.sampled_jitter_noise(1e-12, 98.2e6))
        self.assertAlmostEqual(level, -144.1, delta=0.05)

    # 1e12 rad/C and 1e-22 A^2/Hz: -118.97 dBc/Hz at 1 MHz
    def test_white_oscillator_noise(self):
        level = budget.oscillator_noise([1e6], np.full(8, 1e12), np.full(8, 1e-22), np.zeros((8, 1)), True)
        self.assertAlmostEqual(budget.dbc(level)[0], -118.97, delta=0.01)

    def test_white_noise_falls_20_db_a_decade(self):
        level = budget.dbc(budget.oscillator_noise([1e5, 1e6], np.full(4, 1e12), np.full(4, 1e-22), np.zeros((4, 2)), True))
        self.assertAlmostEqual(level[0] - level[1], 20.0, places=6)

    # a sensitivity that changes sign over the cycle cancels slow noise
    # when the sign is known, and is bounded by its magnitude when not
    def test_flicker_sign(self):
        sensitivity = np.array([1e12, -1e12, 1e12, -1e12])
        flicker = np.full((4, 1), 1e-20)
        signed = budget.oscillator_noise([1e6], sensitivity, np.zeros(4), flicker, True)[0]
        unsigned = budget.oscillator_noise([1e6], sensitivity, np.zeros(4), flicker, False)[0]
        self.assertAlmostEqual(signed, 0.0, places=30)
        self.assertAlmostEqual(unsigned, 1e24 * 1e-20 / (2 * (2 * math.pi * 1e6) ** 2), delta=1e-14)

    # slow noise through a steady step's phase rate, whatever the shape
    def test_steady_rate_for_slow_noise(self):
        sensitivity = np.array([1e12, -1e12, 1e12, -1e12])
        flicker = np.full((4, 1), 1e-20)
        level = budget.oscillator_noise([1e6], sensitivity, np.zeros(4), flicker, True, steady=2e10)[0]
        self.assertAlmostEqual(level / (4e20 * 1e-20 / (2 * (2 * math.pi * 1e6) ** 2)), 1.0, places=9)

    def test_gated_noise(self):
        self.assertAlmostEqual(budget.gated_noise(1e-22, 0.0, 0.1), 1e-23, places=35)
        self.assertAlmostEqual(budget.gated_noise(0.0, 1e-22, 0.1), 1e-24, places=37)


# ------------------------------------------------------------------------
# Crossings and kicks
# ------------------------------------------------------------------------
PERIOD = 1 / 3.1424e9


def tank_wave(shifts, kicks, length=40):
    time = np.arange(0, length * PERIOD, PERIOD / 128)
    phase = np.zeros_like(time)
    for shift, kick in zip(shifts, kicks):
        phase -= 2 * math.pi * shift / PERIOD * (time > kick)
    return time, np.sin(2 * math.pi * time / PERIOD + phase)


class Kicks(unittest.TestCase):
    def test_crossings_and_their_sense(self):
        time, wave = tank_wave([], [], 4)
        times, rising = budget.crossings(time, wave - 0.3)
        first = math.asin(0.3) / (2 * math.pi) * PERIOD
        self.assertAlmostEqual(times[0] / PERIOD, first / PERIOD, places=3)
        self.assertTrue(rising[0])
        self.assertFalse(rising[1])
        self.assertAlmostEqual((times[1] - times[0]) / PERIOD, 0.5 - 2 * first / PERIOD, places=3)

    def test_no_crossing(self):
        times, rising = budget.crossings([0, 1, 2], [1, 2, 3])
        self.assertEqual(len(times), 0)

    # steps of both signs and unequal sizes, one kick on top of a crossing
    def test_kick_shifts_recovered(self):
        kicks = [5.3 * PERIOD, 9.5 * PERIOD, 14.1 * PERIOD, 21.75 * PERIOD]
        shifts = [200e-15, -350e-15, 120e-15, -60e-15]
        time, wave = tank_wave(shifts, kicks)
        times, rising = budget.crossings(time, wave)
        found, period, residual = budget.kick_shifts(times, rising, kicks, 10e-12)
        for value, expected in zip(found, shifts):
            self.assertAlmostEqual(value * 1e15, expected * 1e15, delta=5)
        self.assertAlmostEqual(period / PERIOD, 1.0, places=4)
        self.assertLess(residual, 5e-15)

    def test_window_frequency(self):
        time, wave = tank_wave([], [], 20)
        times, rising = budget.crossings(time, wave - 0.2)
        frequency = budget.window_frequency(times, rising, 3 * PERIOD, 12 * PERIOD)
        self.assertAlmostEqual(frequency / 3.1424e9, 1.0, places=7)

    def test_window_without_crossings_fails(self):
        time, wave = tank_wave([], [], 20)
        times, rising = budget.crossings(time, wave)
        with self.assertRaises(budget.BudgetError):
            budget.window_frequency(times, rising, 30 * PERIOD, 40 * PERIOD)

    # a 40 ppm pulse from cycle 20 to 40 on a frequency drifting by 1 ppm
    # a cycle: the drift cancels between the windows before and after
    def test_pulse_pushing(self):
        time = np.arange(0, 60 * PERIOD, PERIOD / 128)
        cycles = time / PERIOD
        pulse = np.clip(cycles - 20, 0, 20)
        phase = 2 * math.pi * (cycles + 0.5e-6 * cycles ** 2 + 40e-6 * pulse)
        times, rising = budget.crossings(time, np.sin(phase))
        windows = [(10 * PERIOD, 18 * PERIOD), (26 * PERIOD, 34 * PERIOD), (42 * PERIOD, 50 * PERIOD)]
        self.assertAlmostEqual(budget.pulse_pushing(times, rising, windows) * 1e6, 40.0, delta=0.5)
        # windows out of order read 46 - (14 + 70) / 2 ppm
        swapped = [windows[0], windows[2], windows[1]]
        self.assertAlmostEqual(budget.pulse_pushing(times, rising, swapped) * 1e6, 4.0, delta=0.5)

    def test_kick_phases(self):
        time, wave = tank_wave([], [])
        times, rising = budget.crossings(time, wave)
        phases = budget.kick_phases(times, rising, [5.25 * PERIOD, 7.8 * PERIOD], PERIOD)
        self.assertAlmostEqual(phases[0], 0.25, places=3)
        self.assertAlmostEqual(phases[1], 0.8, places=3)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(budget.BudgetError):
            budget.kick_shifts([1e-9, 2e-9], [True, False], [1.5e-9], 1e-12)

    def test_periodic_fit(self):
        phases = (np.arange(14) + 0.5) / 14
        values = 1.5 * np.cos(2 * math.pi * phases) - 0.4 * np.sin(4 * math.pi * phases) + 0.1
        fitted = budget.fit_periodic(phases, values, 4, np.array([0.0, 0.25]))
        self.assertAlmostEqual(fitted[0], 1.6, places=6)
        self.assertAlmostEqual(fitted[1], 0.1, places=6)


# ------------------------------------------------------------------------
# Control bits
# ------------------------------------------------------------------------
class Bits(unittest.TestCase):
    def levels(self, text, prefix):
        found = {}
        for line in text.splitlines():
            name, node, ground, level = line.split()
            if name.startswith("v" + prefix):
                found[int(name[len(prefix) + 1:])] = level == "{vdd}"
        return [found[bit] for bit in sorted(found)]

    def test_six_tail_bits(self):
        params = nominal()
        params["tail_code"] = 45
        self.assertEqual(self.levels(budget.code_bits(params), "tail"), [True, False, True, True, False, True])

    def test_top_tail_code(self):
        params = nominal()
        params["tail_code"] = 63
        self.assertEqual(self.levels(budget.code_bits(params), "tail"), [True] * 6)

    def test_bank_bits_apart_from_tail(self):
        params = nominal()
        params["tail_code"] = 32
        text = budget.code_bits(params)
        code = int(params["lock_code"])
        self.assertEqual(self.levels(text, "bank"), [bool(code >> bit & 1) for bit in range(6)])
        self.assertEqual(self.levels(text, "tail"), [False] * 5 + [True])


# ------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------
class Files(unittest.TestCase):
    def test_device_noise(self):
        frequency, devices, total = budget.device_noise(os.path.join(HERE, "cases", "budget_noise.txt"))
        self.assertEqual(list(frequency), [1e3, 1e6])
        self.assertEqual(sorted(devices), ["n.xcp.xm1.nsg13_lv_nmos", "r.xbias.xr1.r1"])
        pump, flicker = budget.group_noise(devices, lambda name: ".xcp." in name)
        self.assertAlmostEqual(pump[0], 5.0e-22, places=30)
        self.assertAlmostEqual(flicker[0], 4.0e-22, places=30)
        self.assertAlmostEqual(flicker[1], 4.0e-25, places=33)
        bias, bias_flicker = budget.group_noise(devices, lambda name: ".xbias." in name)
        self.assertAlmostEqual(bias[1], 2.0e-23, places=31)
        self.assertEqual(bias_flicker[1], 0.0)
        self.assertAlmostEqual(total[0], 5.2e-22, places=30)

    def test_garbled_noise_file_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.device_noise(os.path.join(HERE, "cases", "budget_noise_garbled.txt"))

    def test_missing_noise_file_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.device_noise(os.path.join(HERE, "cases", "no_such_noise.txt"))


if __name__ == "__main__":
    unittest.main()
