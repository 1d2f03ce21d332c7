from pathlib import Path

import numpy as np
import pytest

from fletsub import post
from fletsub.metrics import LSB

CASES = Path(__file__).parent / "cases" / "post"
PERIOD = 12.5e-9
VLOGIC = 1.8


def write_run(folder, codes, latency=2, first=20e-9, glitch=None, supply=True):
    """A record as the channel deck writes it: held inputs, D after latency periods."""
    codes = np.asarray(codes)
    count = len(codes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "meta.txt").write_text(
        f"period {PERIOD}\nfirst {first}\nsamples {count}\nlatency {latency}\nvlogic {VLOGIC}\n")
    time = np.arange(0, first + (count + latency + 1) * PERIOD, 0.25e-9)
    period_index = np.floor((time - first) / PERIOD).astype(int)
    level = (codes + 0.5) * LSB - 0.5
    vin = np.where((period_index >= 0) & (period_index < count),
                   level[np.clip(period_index, 0, count - 1)], 0.0)
    shown = np.clip(period_index - latency, 0, count - 1)
    out = np.where(period_index >= latency, codes[shown], 0)
    columns = [0.3 + vin / 2, 0.3 - vin / 2]
    for bit in range(6, -1, -1):
        columns.append(((out >> bit) & 1) * VLOGIC)
    if glitch is not None:
        columns[2][np.argmin(abs(time - glitch))] = VLOGIC / 2
    with (folder / "codes.txt").open("w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.6e} {column[k]:.6e}" for column in columns) + "\n")
    if supply:
        with (folder / "supply.txt").open("w") as handle:
            for t in time:
                handle.write(f"{t:.6e} 1.8 {t:.6e} -2e-3 {t:.6e} 0.5 {t:.6e} -1e-4\n")
    return folder


def test_record_gives_back_its_codes_and_inputs(tmp_path):
    codes = [3, 124, 10, 117, 64, 63]
    x, found, _ = post.conversion(write_run(tmp_path / "run", codes))
    assert list(found) == codes
    assert x == pytest.approx((np.array(codes) + 0.5) * LSB - 0.5, abs=1e-6)


def test_a_wrong_latency_is_seen(tmp_path):
    codes = [3, 124, 10, 117, 64, 63]
    folder = write_run(tmp_path / "run", codes, latency=3)
    (folder / "meta.txt").write_text((folder / "meta.txt").read_text().replace("latency 3", "latency 2"))
    x, found, _ = post.conversion(folder)
    assert list(found) != codes


def test_figures_and_power(tmp_path):
    result, _, _ = post.figures(write_run(tmp_path / "run", list(range(1, 127, 5))), with_power=True)
    assert result["max_code_error_lsb"] == pytest.approx(0, abs=1e-4)
    assert result["fitted_gain"] == pytest.approx(1.0, rel=1e-3)
    assert result["clipped_samples"] == 0
    assert result["power_mw"] == pytest.approx(3.6 + 0.05)


def test_a_bit_between_levels_fails(tmp_path):
    folder = write_run(tmp_path / "run", [3, 124, 10, 117], glitch=20e-9 + 2.5 * PERIOD)
    with pytest.raises(ValueError):
        post.conversion(folder)


def test_missing_files_fail(tmp_path):
    folder = write_run(tmp_path / "run", [3, 124, 10, 117], supply=False)
    with pytest.raises(FileNotFoundError):
        post.figures(folder, with_power=True)
    (folder / "codes.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.conversion(folder)


@pytest.mark.parametrize("name", ["meta_missing_key.txt", "meta_garbled.txt"])
def test_garbled_meta_fails(name):
    with pytest.raises(ValueError):
        post.read_meta(CASES / name)


def test_garbled_wrdata_fails():
    with pytest.raises(ValueError):
        post.read_wrdata(CASES / "codes_garbled.txt", 9)
    with pytest.raises(ValueError):
        post.read_wrdata(CASES / "codes_short_row.txt", 9)


def test_main_prints_figures(tmp_path, capsys):
    folder = write_run(tmp_path / "run", [3, 124, 10, 117, 64, 63])
    post.main([str(folder)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_code_error_lsb"]) == pytest.approx(0, abs=1e-4)
    assert int(printed["clipped_samples"]) == 0
    assert "power_mw" not in printed
