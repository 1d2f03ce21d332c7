"""Figures of a whole-channel run, from the files that its deck wrote.

python3 -m fletsub.post [--power] [FOLDER]   (default folder: $SIGNOFF_DIR)

The deck writes meta.txt (timing of the record), codes.txt (wrdata of the two
input sources and D6..D0) and supply.txt (wrdata of each supply's and
reference's voltage, then its current).
"""
import argparse
import os
from pathlib import Path

import numpy as np

from fletsub import metrics

META_KEYS = ("period", "first", "samples", "latency", "vlogic")


def read_meta(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    meta = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'key value'")
        meta[words[0]] = float(words[1])
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if meta["period"] <= 0 or meta["samples"] < 2 or meta["samples"] != int(meta["samples"]):
        raise ValueError(f"{path}: period or sample count out of range")
    return meta


def read_wrdata(path, count):
    """Time and a column a vector from ngspice's wrdata (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable line ({error})") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {count} vectors, found {data.shape[1] / 2:g}")
    time = data[:, 0]
    if not np.all(data[:, 0::2] == time[:, None]):
        raise ValueError(f"{path}: vectors on different time points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    return time, data[:, 1::2]


def sample(time, values, instants):
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise ValueError("a sampling instant lies outside the record")
    return np.array([np.interp(instants, time, column) for column in values.T]).T


def conversion(folder):
    """Differential input and output code of every converted sample."""
    folder = Path(folder)
    meta = read_meta(folder / "meta.txt")
    time, values = read_wrdata(folder / "codes.txt", 9)
    samples = int(meta["samples"])
    period = meta["period"]
    index = np.arange(samples)
    held = sample(time, values[:, :2], meta["first"] + (index + 0.5) * period)
    bits = sample(time, values[:, 2:], meta["first"] + (index + meta["latency"] + 0.5) * period)
    levels = bits / meta["vlogic"]
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise ValueError("an output bit is between logic levels at its sampling instant")
    weights = 2 ** np.arange(6, -1, -1)
    codes = (levels > 0.5).astype(int) @ weights
    return held[:, 0] - held[:, 1], codes, meta


def power(folder, meta):
    """Mean delivered power over the converted samples, in watts."""
    folder = Path(folder)
    with (folder / "supply.txt").open() as handle:
        first = handle.readline().split()
    if not first or len(first) % 4:
        raise ValueError(f"{folder / 'supply.txt'}: expected voltage and current pairs")
    count = len(first) // 2
    time, values = read_wrdata(folder / "supply.txt", count)
    start = meta["first"]
    stop = meta["first"] + meta["samples"] * meta["period"]
    return metrics.mean_power(time, values[:, 0::2], values[:, 1::2], start, stop)


def figures(folder, with_power=False):
    x, codes, meta = conversion(folder)
    result = {
        "max_code_error_lsb": metrics.max_code_error(x, codes),
        "fitted_gain": metrics.fitted_gain(x, codes),
        "clipped_samples": metrics.clipped_samples(x, codes),
    }
    if with_power:
        result["power_mw"] = power(folder, meta) * 1e3
    return result, x, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a whole-channel run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--power", action="store_true", help="also the mean power from supply.txt")
    args = parser.parse_args(argv)
    if not args.folder:
        raise SystemExit("no run folder: give one or set SIGNOFF_DIR")
    result, x, codes = figures(args.folder, args.power)
    with (Path(args.folder) / "samples.txt").open("w") as handle:
        for value, code in zip(x, codes):
            handle.write(f"{value:.6f} {code}\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
