"""Writes behavioural_trace.csv and random_sampler_trace.csv beside it from benches/loop_behavioural.sp at 1.4 GHz:
the behavioural loop as it is, and with its sampler replaced by a seeded coin. Each line is one output cycle after
the acquisition entry: time in ns, the ring's phase against the input in output degrees, the DAC code and the lock
flag. Run from the repository root after make cosim."""
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from waveform import read_raw  # noqa: E402

FIN = 1.4e9
SEED = 7
SAMPLER = "bfast fast_level 0 v=sin(2*v(theta)) > 0 ? 1 : 0"
# a new coin every half period of ck_ref8, so each of the logic's samples is a fresh throw
COIN = ("vcoin coin 0 dc 0 trrandom(1 {4/fin} 0 1 0)\n"
        "bfast fast_level 0 v=v(coin) > 0 ? 1 : 0")
CONTROL = f"""
.control
setseed {SEED}
let cap = cap_clocks*16/fin
stop when v(finish_level) > 0.5
tran 0.1n $&cap 0 0.1n
set filetype=binary
write trace.raw v(theta_deg) v(dac_value) v(lock_level) v(done_level)
.endc
.end
"""


def deck(random):
    text = (ROOT / "benches/loop_behavioural.sp").read_text()
    if text.count(SAMPLER) != 1:
        raise SystemExit("the behavioural deck's sampler line has changed")
    text = re.sub(r"(?m)^\.param fin=.*$", f".param fin={FIN:g}", text)
    text = text.replace('simulation="build/cosim/beiquad_cosim.so"', f'simulation="{ROOT}/build/cosim/beiquad_cosim.so"')
    if random:
        text = text.replace(SAMPLER, COIN)
    return text[:text.index(".control")] + CONTROL


def trace(random, folder):
    (folder / "trace.sp").write_text(deck(random))
    done = subprocess.run(["ngspice", "-b", "trace.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(done.stdout + done.stderr)
    raw = read_raw(folder / "trace.raw")
    t = raw.time
    entry = t[np.argmax(raw.find("done_level") > 0.5)]
    times = np.arange(entry, t[-1], 2 / FIN)
    phase = np.interp(times, t, raw.find("theta_deg"))
    dac = np.rint(np.interp(times, t, raw.find("dac_value"))).astype(int)
    lock = (np.interp(times, t, raw.find("lock_level")) > 0.5).astype(int)
    kind = f"its sampler replaced by a coin seeded {SEED}" if random else "its behavioural sampler"
    lines = [f"# written by tests/cases/random_sampler_trace.py: benches/loop_behavioural.sp at {FIN / 1e9:g} GHz, "
             f"{kind}", "# time_ns,phase_deg,dac,lock"]
    lines += [f"{when * 1e9:.3f},{value:.4f},{code},{flag}" for when, value, code, flag in zip(times, phase, dac, lock)]
    return "\n".join(lines) + "\n"


def main():
    here = Path(__file__).resolve().parent
    for random, name in ((False, "behavioural_trace.csv"), (True, "random_sampler_trace.csv")):
        folder = Path(tempfile.mkdtemp())
        (here / name).write_text(trace(random, folder))
        shutil.rmtree(folder)


if __name__ == "__main__":
    main()
