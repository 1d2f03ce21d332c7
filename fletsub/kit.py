import os
import shutil
import subprocess
from pathlib import Path

DEVICES = {
    "nfet_01v8": ("n", 0.15),
    "nfet_01v8_lvt": ("n", 0.15),
    "pfet_01v8": ("p", 0.15),
    "pfet_01v8_lvt": ("p", 0.35),
}


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if not (root / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise FileNotFoundError(f"no sky130A model library under {root}")
    return root


def model_library(corner="tt"):
    return f".lib {pdk_root() / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {corner}"


def run_ngspice(deck, workdir, timeout=600):
    """Run a batch deck and return its log; any ngspice error is fatal."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    if result.returncode != 0 or "\nError" in log or log.startswith("Error"):
        raise RuntimeError(f"ngspice failed in {workdir}, see run.log")
    return log
