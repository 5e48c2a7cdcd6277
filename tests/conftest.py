import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))


def write_raw(path, names, columns, binary=True, plotname="Transient Analysis", kinds=None):
    """Write one real plot in ngspice's raw format, appending to path when it exists."""
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    kinds = kinds or ["time" if name == "time" else "voltage" for name in names]
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "ab") as stream:
        if binary:
            stream.write(("\n".join(lines) + "\nBinary:\n").encode())
            stream.write(data.astype("<f8").tobytes())
        else:
            body = []
            for index, row in enumerate(data):
                body.append(f" {index}\t{row[0]:.15e}")
                body += [f"\t{value:.15e}" for value in row[1:]]
                body.append("")
            stream.write(("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n").encode())
    return path


def run_ngspice(deck, folder):
    """Run a deck from tests/cases in its own folder, so its raw files land there."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    target = Path(folder) / deck
    shutil.copy(CASES / deck, target)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return Path(folder)


@pytest.fixture(scope="session")
def pulse_run(tmp_path_factory):
    return run_ngspice("pulse.cir", tmp_path_factory.mktemp("pulse"))


@pytest.fixture(scope="session")
def loop_run(tmp_path_factory):
    return run_ngspice("loop_ideal.cir", tmp_path_factory.mktemp("loop"))
