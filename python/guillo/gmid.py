"""gm/ID tables of the sg13_hv devices, built from ngspice sweeps, and sizing look-ups."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
WIDTH_UM = 10.0
VGS_STEP = 0.01
VGS_STOP = 3.3
COLUMNS = ("l_um", "vgs", "id_um", "gm_id", "gm_gds", "ft_hz", "vth")
QUANTITIES = ("ids", "gm", "gds", "cgg", "vth")


class SweepError(ValueError):
    """A sweep file that can't be read as the deck wrote it."""


def deck(kind, length_um, vds, corner, temp, out):
    """One DC sweep of |VGS| at fixed |VDS| and VSB = 0."""
    device = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    probe = f"@n.xm1.n{device}"
    saved = " ".join(f"{probe}[{name}]" for name in QUANTITIES)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib")
    return f"""* gm/ID sweep {device} l={length_um}u
.lib {models} mos_{corner}
.temp {temp}
vg g 0 0
vd d 0 {sign * vds}
XM1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1
.control
set num_threads=1
save {saved}
dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}
wrdata {out} {saved}
.endc
.end
"""


def read_sweep(path, points):
    """Rows of (vgs, ids, gm, gds, cgg, vth) from a wrdata file, each as positive magnitudes."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * len(QUANTITIES):
            raise SweepError(f"{path}:{number}: {len(values)} columns, expected {2 * len(QUANTITIES)}")
        sweeps = values[0::2]
        if any(abs(value - sweeps[0]) > 1e-9 for value in sweeps):
            raise SweepError(f"{path}:{number}: the sweep columns disagree")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a value is not finite")
        rows.append((abs(sweeps[0]), *(abs(value) for value in values[1::2])))
    if len(rows) != points:
        raise SweepError(f"{path}: {len(rows)} rows, expected {points}")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SweepError(f"{path}: the gate voltage does not rise from row to row")
    return rows


def table_rows(length_um, sweep, width_um=WIDTH_UM):
    """Table rows for one length. Points below 1 nA carry no useful gm/ID and are left out."""
    found = []
    for vgs, ids, gm, gds, cgg, vth in sweep:
        if ids < 1e-9 or gds <= 0 or cgg <= 0:
            continue
        found.append((length_um, round(vgs, 6), ids / width_um, gm / ids, gm / gds, gm / (2 * math.pi * cgg), vth))
    if not found:
        raise SweepError(f"l={length_um}u: no point with current")
    return found


def spiceinit():
    """The kit's compact models, loaded by ngspice from the run folder."""
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SweepError(f"no compiled models in {folder}")
    return "".join(f"osdi {path}\n" for path in models)


def build(kind, corner="tt", temp=27, vds=1.0, folder="build/gmid"):
    """Sweep every length and write the table; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = round(VGS_STOP / VGS_STEP) + 1
    rows = []
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text(spiceinit())
        for length_um in LENGTHS_UM:
            out = Path(work, f"l{length_um}.txt")
            path = Path(work, f"l{length_um}.sp")
            path.write_text(deck(kind, length_um, vds, corner, temp, out))
            done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
            if done.returncode != 0 or not out.exists():
                raise SweepError(f"ngspice failed on {path.name}: {done.stdout[-400:]}{done.stderr[-400:]}")
            rows += table_rows(length_um, read_sweep(out, points))
    table = folder / f"{DEVICES[kind]}_{corner}_{temp:g}C.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return table


def read_table(path):
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if tuple(next(reader, ())) != COLUMNS:
            raise SweepError(f"{path}: not a gm/ID table")
        return [tuple(map(float, row)) for row in reader]


def look_up(rows, length_um, gm_id):
    """The strong-inversion side point of this length at the given gm/ID, interpolated in gm/ID."""
    points = [row for row in rows if abs(row[0] - length_um) < 1e-9]
    if not points:
        raise KeyError(f"no sweep at l={length_um}u")
    peak = max(range(len(points)), key=lambda index: points[index][3])
    side = points[peak:]
    for upper, lower in zip(side, side[1:]):
        if lower[3] <= gm_id <= upper[3]:
            share = (upper[3] - gm_id) / (upper[3] - lower[3])
            return tuple(a + share * (b - a) for a, b in zip(upper, lower))
    raise ValueError(f"gm/ID {gm_id} is outside {side[-1][3]:.3g} to {side[0][3]:.3g} at l={length_um}u")


def size(rows, length_um, gm_id, current):
    """Width in um for a drain current in A, and the point it sits at."""
    point = look_up(rows, length_um, gm_id)
    return current / point[2], point


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guillo.gmid")
    sub = parser.add_subparsers(dest="verb", required=True)
    make = sub.add_parser("build", help="sweep the devices and write the tables")
    make.add_argument("--corner", default="tt")
    make.add_argument("--temp", type=float, default=27)
    make.add_argument("--folder", default="build/gmid")
    ask = sub.add_parser("size", help="width for a current at a gm/ID")
    ask.add_argument("kind", choices=DEVICES)
    ask.add_argument("--l", type=float, required=True, help="length in um")
    ask.add_argument("--gmid", type=float, required=True)
    ask.add_argument("--id", type=float, required=True, help="drain current in A")
    ask.add_argument("--table")
    args = parser.parse_args(argv)
    if args.verb == "build":
        for kind in DEVICES:
            print(build(kind, args.corner, args.temp, folder=args.folder))
        return 0
    table = args.table or f"build/gmid/{DEVICES[args.kind]}_tt_27C.csv"
    width, point = size(read_table(table), args.l, args.gmid, args.id)
    print(f"w = {width:.3g} um  vgs = {point[1]:.3f} V  gm/gds = {point[4]:.3g}  ft = {point[5] / 1e9:.3g} GHz  vth = {point[6]:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
