# Noise budget tests

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from noise import budget, loop, phase  # noqa: E402

CASES = os.path.join(HERE, "cases")


def sine_kicks(amplitude, offset=0.0, count=24, qmax=1e-12, charge=5e-15):
    # kicks whose steps follow offset + amplitude sin(phase)
    kicks = []
    for k in range(count):
        angle = 2 * math.pi * (k + 0.5) / count
        kicks.append((angle, charge, (offset + amplitude * math.sin(angle)) * charge / qmax))
    return kicks


def plan_loop(**changes):
    # the architecture's loop: 320 uA, 122 MHz/V, 12 kohm, 40 pF, 0.8 pF, N = 32
    values = dict(icp=320e-6, kvco=-122e6, r1=12e3, c1=40e-12, c2=0.8e-12, ndiv=32, fref=100e6)
    values.update(changes)
    return loop.Loop(**values)


class Tank(unittest.TestCase):
    def test_worked_example(self):
        print("tank: 1 nH, 4 pF, Q = 15")
        frequency = phase.tank_frequency(1e-9, 4e-12)
        self.assertAlmostEqual(frequency / 1e9, 2.516, places=3)
        self.assertAlmostEqual(phase.tank_resistance(15, frequency, 1e-9), 237.2, delta=0.5)

    def test_capacitance_inverts_frequency(self):
        self.assertAlmostEqual(phase.tank_capacitance(1e-9, phase.tank_frequency(1e-9, 4e-12)) * 1e12, 4.0, places=9)

    def test_refuses_zero_and_negative(self):
        for args in ((0, 4e-12), (1e-9, -4e-12), (float("nan"), 4e-12)):
            with self.assertRaises(ValueError):
                phase.tank_frequency(*args)
        with self.assertRaises(ValueError):
            phase.tank_resistance(-15, 2.5e9, 1e-9)


class FigureOfMerit(unittest.TestCase):
    def test_worked_example(self):
        print("figure of merit: -110 dBc/Hz at 1 MHz from 3.2 GHz at 5 mW")
        self.assertAlmostEqual(phase.figure_of_merit(-110, 1e6, 3.2e9, 5e-3), 173.1, delta=0.05)

    def test_power_and_noise_signs(self):
        # a factor of 2 in power costs 3 dB, and lower noise scores higher
        base = phase.figure_of_merit(-110, 1e6, 3.2e9, 5e-3)
        self.assertAlmostEqual(phase.figure_of_merit(-110, 1e6, 3.2e9, 10e-3), base - 3.0103, places=3)
        self.assertAlmostEqual(phase.figure_of_merit(-113, 1e6, 3.2e9, 5e-3), base + 3, places=9)

    def test_refuses_zero_power(self):
        with self.assertRaises(ValueError):
            phase.figure_of_merit(-110, 1e6, 3.2e9, 0)


class Leeson(unittest.TestCase):
    def test_known_level(self):
        # 2kT/Ps at 300 K and 1 mW is -170.82 dB, (f0 / 2 Q df)^2 + 1 is 25601
        print("leeson: 3.2 GHz, Q = 10, 1 mW, 1 MHz")
        value = phase.leeson(1e6, 3.2e9, 10, 1e-3, 1.0, 0.0, 300)
        self.assertAlmostEqual(value, -126.737, delta=0.01)
        self.assertAlmostEqual(phase.leeson(1e6, 3.2e9, 10, 1e-3, 2.0, 0.0, 300), value + 3.0103, places=3)
        self.assertAlmostEqual(phase.leeson(1e6, 3.2e9, 10, 1e-3, 1.0, 1e6, 300), value + 3.0103, places=3)

    def test_refuses_negative_corner(self):
        with self.assertRaises(ValueError):
            phase.leeson(1e6, 3.2e9, 10, 1e-3, 1.0, -1.0)


class ImpulseSensitivity(unittest.TestCase):
    def test_sine_rms_and_dc(self):
        print("isf: sine of amplitude 0.8")
        points = phase.isf_from_kicks(sine_kicks(0.8), 1e-12)
        self.assertAlmostEqual(phase.isf_rms(points), 0.8 / math.sqrt(2), delta=0.005)
        self.assertAlmostEqual(phase.isf_dc(points), 0.0, delta=1e-9)

    def test_dc_keeps_its_sign(self):
        points = phase.isf_from_kicks(sine_kicks(0.8, offset=-0.1), 1e-12)
        self.assertAlmostEqual(phase.isf_dc(points), -0.1, delta=1e-6)

    def test_normalised_by_qmax(self):
        # the same steps read against twice the charge swing give twice the ISF
        kicks = sine_kicks(0.8)
        one = phase.isf_rms(phase.isf_from_kicks(kicks, 1e-12))
        two = phase.isf_rms(phase.isf_from_kicks(kicks, 2e-12))
        self.assertAlmostEqual(two / one, 2.0, places=9)

    def test_differential_isf_of_a_sine(self):
        # lp's sine less ln's, half a cycle on, is twice the sine
        isf = phase.differential_isf(phase.isf_from_kicks(sine_kicks(0.5, count=36), 1e-12))
        self.assertAlmostEqual(isf(math.pi / 2), 1.0, delta=0.01)
        self.assertAlmostEqual(isf(3 * math.pi / 2), -1.0, delta=0.01)

    def test_white_level(self):
        # sin ISF, 1e-24 A^2/Hz, qmax 1 pC at 1 MHz: 10 log10(0.5 / 8 pi^2 1e12)
        isf = math.sin
        samples = [(2 * math.pi * k / 16, 1e-24) for k in range(16)]
        weight = phase.white_weight(isf, samples)
        self.assertAlmostEqual(weight, 0.5e-24, delta=1e-30)
        self.assertAlmostEqual(phase.white_noise_dbc(weight, 1e6, 1e-12), -141.984, delta=0.01)

    def test_flicker_follows_the_modulating_sign(self):
        # a source that keeps its sign has no dc with a sine ISF; one that
        # turns with the ISF has mean |sin| = 2 / pi
        steady = [(2 * math.pi * (k + 0.5) / 16, 1e-18, 1) for k in range(16)]
        turning = [(x, f, 1 if math.sin(x) >= 0 else -1) for x, f, _ in steady]
        self.assertAlmostEqual(phase.flicker_weight(math.sin, steady), 0.0, delta=1e-30)
        self.assertAlmostEqual(phase.flicker_weight(math.sin, turning), (2 / math.pi) ** 2 * 1e-18, delta=0.02e-18)

    def test_flicker_corner(self):
        self.assertAlmostEqual(phase.flicker_corner(0.1, 0.5, 1e6), 40e3, places=6)

    def test_refuses_bad_kicks(self):
        with self.assertRaises(ValueError):
            phase.isf_from_kicks(sine_kicks(0.8)[:3], 1e-12)
        bad = sine_kicks(0.8)
        bad[4] = (bad[4][0], 0.0, bad[4][2])
        with self.assertRaises(ValueError):
            phase.isf_from_kicks(bad, 1e-12)
        with self.assertRaises(ValueError):
            phase.white_weight(math.sin, [(0.0, -1e-24)])


class Jitter(unittest.TestCase):
    def test_white_phase_noise(self):
        # -120 dBc/Hz flat from 10 kHz to 50 MHz at 3.2 GHz: 0.4973 ps
        print("jitter: flat -120 dBc/Hz")
        value = loop.jitter(lambda f: phase.dbc_to_density(-120), 3.2e9)
        self.assertAlmostEqual(value * 1e12, 0.4973, delta=0.0005)

    def test_falling_phase_noise(self):
        # -110 dBc/Hz at 1 MHz falling 20 dB a decade: 2.224 ps
        value = loop.jitter(lambda f: phase.dbc_to_density(-110) * (1e6 / f) ** 2, 3.2e9)
        self.assertAlmostEqual(value * 1e12, 2.2244, delta=0.002)

    def test_refuses_negative_density(self):
        with self.assertRaises(ValueError):
            loop.jitter(lambda f: -1e-12, 3.2e9)


class LoopTransfer(unittest.TestCase):
    def test_plan_bandwidth(self):
        # the architecture's loop has a 3.0 MHz bandwidth
        print("loop: bandwidth of the planned loop")
        self.assertAlmostEqual(loop.closed_loop_bandwidth(plan_loop()) / 1e6, 3.0, delta=0.1)
        self.assertGreater(loop.closed_loop_bandwidth(plan_loop(icp=640e-6)) / 1e6, 4.5)

    def test_in_band_pump_noise(self):
        # well inside the loop the pump's current maps to 2 pi N / Icp rad/A
        value = abs(loop.pump_transfer(plan_loop(), 10e3))
        self.assertAlmostEqual(value / (2 * math.pi * 32 / 320e-6), 1.0, delta=0.01)

    def test_vco_noise_is_high_passed(self):
        self.assertLess(abs(loop.vco_transfer(plan_loop(), 10e3)), 0.01)
        self.assertAlmostEqual(abs(loop.vco_transfer(plan_loop(), 500e6)), 1.0, delta=0.01)

    def test_gain_sign_does_not_matter(self):
        self.assertEqual(loop.open_loop(plan_loop(), 1e6), loop.open_loop(plan_loop(kvco=122e6), 1e6))

    def test_refuses_bad_loop(self):
        with self.assertRaises(ValueError):
            plan_loop(r1=0)
        with self.assertRaises(ValueError):
            plan_loop(kvco=0)
        with self.assertRaises(ValueError):
            plan_loop(delay=-1e-9)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(loop.worst({"985": 0.9, "1000": 1.2}), "1000")
        self.assertEqual(loop.worst({"985": 1.2, "1000": 0.9}), "985")

    def test_refuses_empty_and_nan(self):
        with self.assertRaises(ValueError):
            loop.worst({})
        with self.assertRaises(ValueError):
            loop.worst({"985": float("nan"), "1000": 1.0})


class Input(unittest.TestCase):
    def read_case(self):
        with open(os.path.join(CASES, "noise_input.txt")) as handle:
            return handle.read()

    def figures(self, text):
        return budget.Budget(*budget.parse(text)).figures()

    def test_case_figures(self):
        print("budget: tests/cases/noise_input.txt")
        values = self.figures(self.read_case())
        self.assertAlmostEqual(values["gamma_rms"], 0.5 / math.sqrt(2), delta=0.01)
        self.assertAlmostEqual(values["gamma_dc"], 0.0, delta=1e-6)
        self.assertAlmostEqual(values["tank_rp_ohm"], 301.6, delta=0.1)
        self.assertAlmostEqual(values["gamma_linearity_0"], 1.0, delta=0.02)
        self.assertAlmostEqual(values["loop_bw_mhz_1000"], 3.0, delta=0.1)
        total = math.sqrt(sum(values[f"jitter_{name}_ps"] ** 2 for name in ("vco", "pump", "r1")))
        self.assertAlmostEqual(values["jitter_ps"], total, places=9)
        self.assertAlmostEqual(sum(values[f"jitter_{name}_pct"] for name in ("vco", "pump", "r1")), 100.0, places=6)

    def test_tank_alone(self):
        # the tank's own 4kT/Rp through a sine ISF of amplitude 0.5 on lp
        text = self.read_case()
        one = budget.Budget(*budget.parse(text))
        qmax = one.qmax
        expected = phase.white_noise_dbc(1.0 * 4 * phase.BOLTZMANN * 300 / one.rp * 0.5, 1e6, qmax)
        self.assertAlmostEqual(one.vco_dbc(1e6, ["tank"]), expected, delta=0.1)

    def test_worst_lock_in_both_orders(self):
        text = self.read_case()
        values = self.figures(text)
        self.assertEqual(values["jitter_worst_lock"], "985")
        swapped = text.replace("985 98.5e6 230e-6", "985 98.5e6 640e-6")
        values = self.figures(swapped)
        self.assertEqual(values["jitter_worst_lock"], "1000")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            budget.read(os.path.join(CASES, "noise_absent.txt"))

    def test_garbled_case(self):
        with self.assertRaises(ValueError):
            budget.read(os.path.join(CASES, "noise_garbled.txt"))

    def test_garbled_lines(self):
        text = self.read_case()
        for old, new in (("coil_q = 10", "coil_q 10"), ("vpeak_v = 0.6", "vpeak_v = nan"),
                         ("table loops", "table loop"), ("\nend\n\ntable sources", "\n\ntable sources"),
                         ("1000 100e6 320e-6 -122e6 0.8e-12 0 0 0", "1000 100e6 320e-6 -122e6 0.8e-12 0 0")):
            with self.subTest(line=new), self.assertRaises(ValueError):
                budget.parse(text.replace(old, new, 1))
        with self.assertRaises(ValueError):
            budget.parse(text.replace("coil_q = 10\n", ""))

    def test_values_that_cannot_be(self):
        text = self.read_case()
        for old, new in (("coil_q = 10", "coil_q = -10"), ("vco_power_w = 6e-3", "vco_power_w = 0"),
                         ("pump_white_a2_hz = 1e-23", "pump_white_a2_hz = -1e-23"),
                         ("pump_on_s = 150e-12", "pump_on_s = 20e-9"),
                         ("xvco.xmt1 0.000000 1e-23", "xvco.xmt1 0.000000 -1e-23"),
                         ("320e-6 -122e6", "0 -122e6")):
            with self.subTest(value=new), self.assertRaises(ValueError):
                self.figures(text.replace(old, new, 1))

    def test_command_line(self):
        print("budget: command line on the case and on a missing file")
        from io import StringIO
        from contextlib import redirect_stderr, redirect_stdout
        out = StringIO()
        with redirect_stdout(out):
            self.assertEqual(budget.main([os.path.join(CASES, "noise_input.txt")]), 0)
        lines = out.getvalue().splitlines()
        self.assertTrue(all(" = " in line for line in lines))
        self.assertIn("vco_fom_db", [line.split(" = ")[0] for line in lines])
        with redirect_stderr(StringIO()):
            self.assertEqual(budget.main([os.path.join(CASES, "noise_absent.txt")]), 1)
            self.assertEqual(budget.main([os.path.join(CASES, "noise_garbled.txt")]), 1)
        with tempfile.TemporaryDirectory() as folder, redirect_stderr(StringIO()):
            empty = os.path.join(folder, "empty.txt")
            open(empty, "w").close()
            self.assertEqual(budget.main([empty]), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
