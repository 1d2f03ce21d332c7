"""gm/ID, current-density and transit-frequency tables of the kit's 1.8 V devices.

python3 -m fletsub.devices [--out build/tables] sweeps each device at the typical
corner and writes one CSV a device. The sizing script reads these tables.
"""
import argparse
import csv
import math
from pathlib import Path

import numpy as np

from fletsub.kit import DEVICES, model_library, run_ngspice

LENGTHS_UM = [0.15, 0.35, 0.5, 0.7, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.6
VDD = 1.8
STEP = 0.01
COLUMNS = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "cgg_ff_per_um", "ft_ghz"]


def sweep_deck(device, length, vds=VDS, corner="tt", temp=27):
    polarity, _ = DEVICES[device]
    inst = f"@m.xm.msky130_fd_pr__{device}"
    quantities = " ".join(f"{inst}[{q}]" for q in ("id", "gm", "gds", "cgg"))
    if polarity == "n":
        bias = f"vd d 0 {vds}\nvg g 0 0\nxm d g 0 0 sky130_fd_pr__{device}"
    else:
        bias = (f"vs s 0 {VDD}\nvd d 0 {VDD - vds}\nvg g 0 {VDD}\n"
                f"xm d g s s sky130_fd_pr__{device}")
    ad = WIDTH_UM * 0.29
    pd = 2 * WIDTH_UM + 0.58
    sweep = f"dc vg 0 {VDD} {STEP}" if polarity == "n" else f"dc vg {VDD} 0 -{STEP}"
    return f"""{device} sweep at L = {length} um
{model_library(corner)}
.option num_threads=1
.temp {temp}
{bias} w={WIDTH_UM} l={length} ad={ad} as={ad} pd={pd} ps={pd}
.control
save {quantities} v(g)
{sweep}
wrdata sweep.txt {quantities} v(g)
.endc
.end
"""


def sweep_device(device, workdir, vds=VDS, corner="tt", temp=27):
    """Return one row a bias point: length, |Vgs| and the derived figures."""
    polarity, lmin = DEVICES[device]
    rows = []
    for length in LENGTHS_UM:
        if length < lmin:
            continue
        run_dir = Path(workdir) / f"{device}_l{length}"
        run_ngspice(sweep_deck(device, length, vds, corner, temp), run_dir)
        data = np.loadtxt(run_dir / "sweep.txt")
        if data.ndim != 2 or data.shape[1] < 10:
            raise ValueError(f"unexpected sweep output in {run_dir}")
        ids = np.abs(data[:, 1])
        gm = np.abs(data[:, 3])
        gds = np.abs(data[:, 5])
        cgg = np.abs(data[:, 7])
        vg = data[:, 9]
        vgs = vg if polarity == "n" else VDD - vg
        for k in range(len(vgs)):
            if ids[k] < 1e-9 * WIDTH_UM:
                continue
            rows.append([
                length, round(float(vgs[k]), 4),
                ids[k] / WIDTH_UM * 1e6,
                gm[k] / ids[k],
                gm[k] / gds[k] if gds[k] > 0 else math.inf,
                cgg[k] / WIDTH_UM * 1e15,
                gm[k] / (2 * math.pi * cgg[k]) * 1e-9,
            ])
    if not rows:
        raise ValueError(f"no conducting bias point for {device}")
    return rows


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


class Table:
    """One device's sweep, looked up at a length by gm/ID."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no device table {path}; run make tables")
        with path.open() as handle:
            reader = csv.reader(handle)
            header = next(reader)
            if header != COLUMNS:
                raise ValueError(f"{path}: unexpected columns {header}")
            self.data = np.array([[float(x) for x in row] for row in reader])
        self.device = path.stem

    def at_length(self, length):
        rows = self.data[np.isclose(self.data[:, 0], length)]
        if len(rows) == 0:
            raise KeyError(f"{self.device} has no sweep at L = {length} um")
        return rows

    def by_gm_id(self, length, gm_id):
        """Interpolate every column at a gm/ID on the falling side of the curve."""
        rows = self.at_length(length)
        peak = int(np.argmax(rows[:, 3]))
        falling = rows[peak:]
        if not falling[-1, 3] <= gm_id <= falling[0, 3]:
            raise ValueError(f"gm/ID {gm_id} outside {falling[-1, 3]:.1f}..{falling[0, 3]:.1f}"
                             f" for {self.device} at L = {length} um")
        order = np.argsort(falling[:, 3])
        return {name: float(np.interp(gm_id, falling[order, 3], falling[order, col]))
                for col, name in enumerate(COLUMNS)}

    def by_density(self, length, density):
        """Interpolate every column at a current density in uA/um."""
        rows = self.at_length(length)
        order = np.argsort(rows[:, 2])
        if not rows[order[0], 2] <= density <= rows[order[-1], 2]:
            raise ValueError(f"{density} uA/um outside the sweep of {self.device} at L = {length} um")
        return {name: float(np.interp(density, rows[order, 2], rows[order, col]))
                for col, name in enumerate(COLUMNS)}

    def by_vgs(self, length, vgs):
        rows = self.at_length(length)
        return {name: float(np.interp(vgs, rows[:, 1], rows[:, col]))
                for col, name in enumerate(COLUMNS)}


def load(device, folder="build/tables"):
    return Table(Path(folder) / f"{device}.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--work", default="build/tables/runs")
    args = parser.parse_args(argv)
    for device in DEVICES:
        rows = sweep_device(device, args.work)
        write_table(rows, Path(args.out) / f"{device}.csv")
        print(f"{device}: {len(rows)} bias points")


if __name__ == "__main__":
    main()
