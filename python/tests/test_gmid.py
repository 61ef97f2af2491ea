import math
import tempfile
import unittest
from pathlib import Path

from guillo import gmid

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def sweep_text(rows):
    """A wrdata file as ngspice writes it: each vector beside its own copy of the sweep."""
    return "".join(" ".join(f"{vgs:.8e} {value:.8e}" for value in values) + "\n" for vgs, values in rows)


class SubthresholdSweep(unittest.TestCase):
    """ids = I0 exp(vgs / (n UT)) has gm/ID = 1 / (n UT) at every point."""

    slope = 1.4 * 0.025852

    def rows(self, points=40):
        found = []
        for step in range(points):
            vgs = 0.2 + 0.005 * step
            ids = 1e-9 * math.exp(vgs / self.slope)
            found.append((vgs, (ids, ids / self.slope, ids / self.slope / 50, 1e-14, 0.6)))
        return found

    def test_gm_over_id_is_the_inverse_slope(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "sweep.txt")
            path.write_text(sweep_text(self.rows()))
            table = gmid.table_rows(1.0, gmid.read_sweep(path, 40), width_um=10.0)
        for row in table:
            self.assertAlmostEqual(row[3], 1 / self.slope, delta=1e-3)
            self.assertAlmostEqual(row[4], 50, delta=1e-6)

    def test_current_is_per_micron_of_width(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "sweep.txt")
            path.write_text(sweep_text(self.rows()))
            sweep = gmid.read_sweep(path, 40)
            table = gmid.table_rows(1.0, sweep, width_um=10.0)
        self.assertAlmostEqual(table[0][2], sweep[0][1] / 10.0, delta=1e-18)

    def test_pmos_signs_read_as_magnitudes(self):
        rows = [(-vgs, tuple(-value if index < 3 else value for index, value in enumerate(values)))
                for vgs, values in self.rows()]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "sweep.txt")
            path.write_text(sweep_text(rows))
            self.assertTrue(all(row[1] > 0 and row[2] > 0 for row in gmid.read_sweep(path, 40)))


class LookUp(unittest.TestCase):
    rows = [(1.0, 0.5, 1e-8, 20.0, 100, 1e9, 0.6), (1.0, 0.6, 1e-7, 24.0, 100, 1e9, 0.6),
            (1.0, 0.7, 4e-7, 16.0, 100, 1e9, 0.6), (1.0, 0.8, 1e-6, 8.0, 100, 1e9, 0.6)]

    def test_strong_inversion_side_is_taken(self):
        width, point = gmid.size(self.rows, 1.0, 12.0, 7e-6)
        self.assertAlmostEqual(point[1], 0.75, delta=1e-9)
        self.assertAlmostEqual(width, 7e-6 / 7e-7, delta=1e-6)

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            gmid.look_up(self.rows, 1.0, 30.0)
        with self.assertRaises(KeyError):
            gmid.look_up(self.rows, 2.0, 12.0)


class GarbledSweep(unittest.TestCase):
    def test_garbled_file_fails(self):
        with self.assertRaises(gmid.SweepError):
            gmid.read_sweep(CASES / "gmid_garbled.txt", 40)

    def test_truncated_file_fails(self):
        text = sweep_text(SubthresholdSweep().rows(40)).splitlines(keepends=True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "sweep.txt")
            path.write_text("".join(text[:25]))
            with self.assertRaises(gmid.SweepError):
                gmid.read_sweep(path, 40)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            gmid.read_sweep(CASES / "no_such_sweep.txt", 40)


if __name__ == "__main__":
    unittest.main()
