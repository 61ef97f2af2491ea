import math
import unittest

from guillo import noise

MEASURED = {name: 0.0 for name in noise.MEASURED}


def log_grid(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (index / count) for index in range(count + 1)]


class ThermalNoise(unittest.TestCase):

    def test_ktc_of_one_picofarad_at_room_temperature(self):
        result = noise.input_referred(MEASURED, temp_c=26.85, unit_cap=1e-12)
        self.assertAlmostEqual(result["kt_sample"] * 2.0 / 256, 64.36e-6, delta=0.05e-6)

    def test_temperature_scales_kt(self):
        cold = noise.thermal_energy(-40)
        hot = noise.thermal_energy(125)
        self.assertAlmostEqual(hot / cold, 398.15 / 233.15, places=9)

    def test_below_absolute_zero_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.thermal_energy(-300)


class Integration(unittest.TestCase):
    """Known areas of a white and a 1/f density."""

    def test_white_density(self):
        frequencies = log_grid(1e3, 1e9, 10)
        power = noise.integrate_psd(frequencies, [10e-9] * len(frequencies), 1e4, 1e8)
        self.assertAlmostEqual(power / (1e-16 * (1e8 - 1e4)), 1.0, places=9)

    def test_flicker_density(self):
        frequencies = log_grid(1e3, 1e9, 10)
        densities = [1e-6 / math.sqrt(f) for f in frequencies]
        power = noise.integrate_psd(frequencies, densities, 1e3, 1e9)
        self.assertAlmostEqual(power / (1e-12 * math.log(1e6)), 1.0, places=9)

    def test_single_pole_gives_ktc(self):
        resistance, capacitance, kt = 10e3, 1e-12, noise.thermal_energy(27)
        pole = 1 / (2 * math.pi * resistance * capacitance)
        frequencies = log_grid(1, 1e15, 40)
        densities = [math.sqrt(4 * kt * resistance / (1 + (f / pole) ** 2)) for f in frequencies]
        power = noise.integrate_psd(frequencies, densities, 1, 1e15)
        self.assertAlmostEqual(power / (kt / capacitance), 1.0, places=3)

    def test_band_outside_the_spectrum_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.integrate_psd([1e3, 1e6], [1e-9, 1e-9], 1e2, 1e6)

    def test_garbled_spectra_fail(self):
        for frequencies, densities in (([1e3, 1e6], [1e-9]),
                                       ([1e3, 1e6], [1e-9, float("nan")]),
                                       ([1e3, 1e6], [1e-9, -1e-9]),
                                       ([1e6, 1e3], [1e-9, 1e-9]),
                                       ([1e3, 1e6], [1e-9, "1e-9"])):
            with self.subTest(densities=densities):
                with self.assertRaises(noise.NoiseError):
                    noise.integrate_psd(frequencies, densities, 1e3, 1e6)


class Divider(unittest.TestCase):

    def test_one_subtract(self):
        # C1 and C2 average their errors, C2 delivers its half with the share's own charge.
        weights = noise.divider_weights(["subtract"])
        self.assertEqual(weights, {"reference": -0.5, "empty 0": 0.5, "share 1": -1.0})

    def test_first_transition(self):
        weights = noise.divider_weights(noise.first_transition(8))
        self.assertAlmostEqual(weights["share 1"], -(2 - 2 ** -7), places=12)
        self.assertAlmostEqual(weights["share 8"], 1.0, places=12)
        self.assertAlmostEqual(weights["share 2"], 2 ** -6, places=12)
        self.assertAlmostEqual(weights["dump 8"], -1.0, places=12)
        self.assertAlmostEqual(weights["dump 7"], -0.5, places=12)
        self.assertAlmostEqual(weights["reference"], -(2 ** -8), places=12)

    def test_unknown_operation_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.divider_weights(["subtract", "hold"])


class Referral(unittest.TestCase):

    def test_each_gain(self):
        lsb = 2.0 / 256
        measured = dict(MEASURED, ota_az=1e-4, ota_decision=1e-4, comp_preamp=1e-4)
        result = noise.input_referred(measured, temp_c=27, unit_cap=1e-12, decision=8)
        self.assertAlmostEqual(result["ota_az"], 11 * 1e-4 / lsb, places=9)
        self.assertAlmostEqual(result["ota_decision"], 2 * 1e-4 / lsb, places=9)
        self.assertAlmostEqual(result["comp"], 2 * 1e-4 / lsb, places=9)
        both = noise.input_referred(dict(MEASURED, switch_release=3e-4, switch_decision=4e-4),
                                    temp_c=27, unit_cap=1e-12)
        self.assertAlmostEqual(both["switch"], 2 * 5e-4 / lsb, places=9)
        early = noise.input_referred(measured, temp_c=27, unit_cap=1e-12, decision=1)
        self.assertAlmostEqual(early["ota_az"], 4 * 1e-4 / lsb, places=9)

    def test_total_adds_powers(self):
        result = noise.input_referred(MEASURED, temp_c=27, unit_cap=1e-12)
        terms = [value for name, value in result.items() if name != "in_rms"]
        self.assertAlmostEqual(result["in_rms"], math.sqrt(sum(v * v for v in terms)), places=12)
        self.assertGreater(result["in_rms"], result["kt_az"])

    def test_ota_transfer_weights(self):
        measured = dict(MEASURED, ota_share=1e-4)
        result = noise.input_referred(measured, temp_c=27, unit_cap=1e-12)
        self.assertAlmostEqual(result["ota_transfer"], (2 - 2 ** -7) * 1e-4 / (2.0 / 256), places=9)

    def test_missing_or_garbled_input_fails(self):
        broken = dict(MEASURED)
        del broken["comp_storage"]
        cases = [broken, dict(MEASURED, ota_az=float("nan")), dict(MEASURED, ota_az=-1e-6),
                 dict(MEASURED, ota_az="12u")]
        for measured in cases:
            with self.subTest(measured=measured):
                with self.assertRaises(noise.NoiseError):
                    noise.input_referred(measured, temp_c=27, unit_cap=1e-12)
        with self.assertRaises(noise.NoiseError):
            noise.input_referred(MEASURED, temp_c=27, unit_cap=0.0)
        with self.assertRaises(noise.NoiseError):
            noise.input_referred(MEASURED, temp_c=27, unit_cap=1e-12, decision=9)


if __name__ == "__main__":
    unittest.main()
