import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import deck  # noqa: E402
from waveform import read_raw  # noqa: E402

F0 = {band: 400e6 * 1.07 ** band for band in range(16)}
BASE = ({f"f0_b{band}": value for band, value in F0.items()}
        | {"g1_low": 4e-3, "g1_mid": 4e-3, "g1_high": 4e-3, "g2_low": 0, "g2_mid": 0, "g2_high": 0, "gain_slope": 0,
           "kt_low": 0, "kt_mid": 0, "kt_high": 0, "tref": 27, "lock": 0.08, "lock_slope": 0, "centre": 0,
           "centre_slope": 0, "middle": 0.08, "middle_slope": 0, "crossing": 0.1, "cross_index": 20, "cross_sign": 1,
           "phase_step": 0.05, "cross_drift": 0})


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("osdi")
    built = {}
    for name in ("beiquad_ring", "beiquad_trim"):
        target = folder / f"{name}.osdi"
        done = subprocess.run(["openvaf", str(ROOT / f"model/{name}.va"), "-o", str(target)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(done.stdout + done.stderr)
        built[name] = target
    return built


def level(name, value):
    return f"v{name} {name} 0 {value}"


def ring_run(library, folder, parameters, fin_ghz, band=8, dac=32, temp=27, inj=1, index=20, stop=200e-9):
    bits = {f"band{b}": (band >> b) & 1 for b in range(4)} | {f"dac{b}": (dac >> b) & 1 for b in range(6)}
    bits |= {f"quad{b}": (index >> (5 + b)) & 1 for b in range(2)} | {f"code{b}": (index >> b) & 1 for b in range(5)}
    nodes = (["fin"] + [f"band{b}" for b in range(3, -1, -1)] + [f"dac{b}" for b in range(5, -1, -1)]
             + ["temp", "inj", "quad1", "quad0"] + [f"code{b}" for b in range(4, -1, -1)])
    lines = ["adler ring test", level("fin", fin_ghz), level("temp", temp), level("inj", inj)]
    lines += [level(name, value) for name, value in bits.items()]
    lines.append("nring " + " ".join(nodes) + " theta fring samp ratio ring")
    lines.append(deck.model_card(parameters).rstrip())
    lines.append(".ic v(theta)=0")
    lines += [".control", f"pre_osdi {library['beiquad_ring']}", "set filetype=binary",
              f"tran 0.1n {stop:g}", "write ring.raw v(theta) v(fring) v(samp) v(ratio)", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or not (folder / "ring.raw").exists():
        pytest.fail(done.stdout + done.stderr)
    raw = read_raw(folder / "ring.raw")
    return {name: float(raw.find(name)[-1]) for name in ("theta", "fring", "samp", "ratio")}


def test_locked_phase_follows_half_the_inverse_sine(library, tmp_path):
    # the ring 2 % fast: sin 2 theta = 0.02 / 0.08
    fin = 2 * F0[8] * 0.98 / 1e9
    found = ring_run(library, tmp_path, BASE, fin)
    assert found["theta"] == pytest.approx(math.asin(0.25) / 2, rel=1e-3)
    assert found["fring"] == pytest.approx(fin / 2, rel=1e-6)
    assert found["ratio"] == pytest.approx(0.25, rel=1e-6)
    slow = ring_run(library, tmp_path / "slow", BASE, 2 * F0[8] * 1.02 / 1e9)
    assert slow["theta"] == pytest.approx(-math.asin(0.25) / 2, rel=1e-3)


def test_centre_and_range_enter_as_fitted(library, tmp_path):
    fin = 2 * F0[8] * 0.98 / 1e9
    shifted = ring_run(library, tmp_path, BASE | {"centre": 0.01}, fin)
    assert shifted["theta"] == pytest.approx(math.asin(0.01 / 0.08) / 2, rel=1e-3)
    halved = ring_run(library, tmp_path / "half", BASE | {"lock": 0.04, "middle": 0.04}, fin)
    assert halved["theta"] == pytest.approx(math.asin(0.5) / 2, rel=1e-3)
    assert halved["ratio"] == pytest.approx(0.5, rel=1e-6)


def test_free_running_frequency_band_dac_and_temperature(library, tmp_path):
    found = ring_run(library, tmp_path, BASE, 1.2, band=11, dac=40, inj=0)
    assert found["fring"] * 1e9 == pytest.approx(F0[11] * (1 + 8 * 4e-3), rel=1e-6)
    assert found["theta"] == pytest.approx(0, abs=1e-6)
    warm = BASE | {"kt_low": 1e-4, "kt_mid": 2e-4, "kt_high": 3e-4}
    hot = ring_run(library, tmp_path / "hot", warm, 1.2, band=4, dac=32, temp=127, inj=0)
    assert hot["fring"] * 1e9 == pytest.approx(F0[4] * (1 + 1.5e-4 * 100), rel=1e-6)
    bent = BASE | {"g2_mid": 1e-5}
    low = ring_run(library, tmp_path / "bent", bent, 1.2, band=8, dac=22, inj=0)
    assert low["fring"] * 1e9 == pytest.approx(F0[8] * (1 - 10 * 4e-3 + 100 * 1e-5), rel=1e-6)


def test_sampler_reads_the_sign_against_its_crossing(library, tmp_path):
    fin = 2 * F0[8] * 0.98 / 1e9
    theta = math.asin(0.25) / 2
    # index 20 crosses at 0.1 rad, below the locked 0.126 rad; index 21 at 0.15 rad, above it
    below = ring_run(library, tmp_path, BASE, fin, index=20)
    assert below["samp"] == pytest.approx(math.sin(theta - 0.1), rel=1e-3)
    above = ring_run(library, tmp_path / "above", BASE, fin, index=21)
    assert above["samp"] < 0
    flipped = ring_run(library, tmp_path / "flipped", BASE | {"cross_sign": -1}, fin, index=21)
    assert flipped["samp"] == pytest.approx(math.sin(theta - 0.05), rel=1e-3)


def test_crossing_drift_scales_with_the_clock(library, tmp_path):
    fin = 2 * F0[8] * 0.98 / 1e9
    theta = math.asin(0.25) / 2
    # 10 ps over 100 C at an input of fin: pi fin tau dT
    drifting = BASE | {"cross_drift": 1e-13}
    found = ring_run(library, tmp_path, drifting, fin, temp=127, index=20)
    assert found["samp"] == pytest.approx(math.sin(theta - 0.1 - math.pi * fin * 1e9 * 1e-11), rel=1e-3)


def trim_run(library, folder, parameters, tu, td, selection, swap):
    codes = {}
    for phase in range(4):
        for name, values in (("tu", tu), ("td", td)):
            for bit in range(4, -1, -1):
                codes[f"{name}{phase}_{bit}"] = (values[phase] >> bit) & 1
    codes |= {"sel2": (selection >> 2) & 1, "sel1": (selection >> 1) & 1, "sel0": selection & 1, "swap": swap}
    order = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)] + ["sel2", "sel1", "sel0", "swap"])
    lines = ["trim path test"] + [level(name, value) for name, value in codes.items()]
    lines.append("ntrim " + " ".join(order) + " level trim")
    lines.append(deck.trim_card(parameters).rstrip())
    lines += [".control", f"pre_osdi {library['beiquad_trim']}", "op", "print v(level)", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    for line in done.stdout.splitlines():
        if line.strip().startswith("v(level)"):
            return float(line.split("=")[1])
    pytest.fail(done.stdout + done.stderr)


TRIM = ({name: 0.0 for name in deck.TRIM_PARAMETERS} | {"rise_step": -0.5, "fall_step": -0.6, "fall_error2": 3.0,
                                                         "rise_error1": 2.0, "residual6": 0.25,
                                                         "comparator_offset": 0.1})


def test_trim_duty_and_spacing_levels(library, tmp_path):
    middle = [16] * 4
    # ph180 falls 3 deg late: its duty reads +3, the offset adds 0.1
    assert trim_run(library, tmp_path / "a", TRIM, middle, middle, 2, 0) == pytest.approx(3.1)
    # swapped, the signal turns round and the offset does not
    assert trim_run(library, tmp_path / "b", TRIM, middle, middle, 2, 1) == pytest.approx(-2.9)
    # ph90 rises 2 deg late: the spacing from ph0 grows by half of it, the next one shrinks by half of it; a
    # spacing reads the comparator's offset at half its degrees of duty
    assert trim_run(library, tmp_path / "c", TRIM, middle, middle, 4, 0) == pytest.approx(1.05)
    # and the spacing to ph180, whose falling edge is 3 late, by 0.5 net
    assert trim_run(library, tmp_path / "d", TRIM, middle, middle, 5, 0) == pytest.approx(0.55)
    # ph180 to ph270: the falling edge of ph180 is late by 3, and the residual adds 0.25
    assert trim_run(library, tmp_path / "e", TRIM, middle, middle, 6, 0) == pytest.approx(-1.5 + 0.25 + 0.05)


def test_trim_codes_move_their_edges(library, tmp_path):
    middle = [16] * 4
    # td of ph180 four codes up moves its falling edge by -2.4 deg, which cancels most of the error
    td = [16, 16, 20, 16]
    assert trim_run(library, tmp_path / "a", TRIM, middle, td, 2, 0) == pytest.approx(3.0 - 2.4 + 0.1)
    # tu of ph0 up makes ph0 rise earlier, so its duty grows
    tu = [20, 16, 16, 16]
    assert trim_run(library, tmp_path / "b", TRIM, tu, middle, 0, 0) == pytest.approx(2.0 + 0.1)
    # the lowest bit counts: one code is one step
    td = [16, 16, 17, 16]
    assert trim_run(library, tmp_path / "c", TRIM, middle, td, 2, 0) == pytest.approx(3.0 - 0.6 + 0.1)


def test_bent_curve_keeps_the_middle_slope_and_the_edges(library, tmp_path):
    from model import fit
    bent = BASE | {"middle": 0.06}
    share = fit.bend(0.06, 0.08)
    fin = 2 * F0[8] * 0.98 / 1e9
    found = ring_run(library, tmp_path, bent, fin)
    assert found["theta"] == pytest.approx(fit.locked_theta(0.25, share), rel=1e-3)
    # lock holds just inside the upper edge and is lost just outside it
    inside = ring_run(library, tmp_path / "inside", bent, 2 * F0[8] * (1 - 0.078) / 1e9, stop=400e-9)
    assert inside["fring"] * 1e9 == pytest.approx(F0[8] * (1 - 0.078), rel=1e-6)
    assert inside["theta"] < math.pi / 4
    outside = ring_run(library, tmp_path / "outside", bent, 2 * F0[8] * (1 - 0.082) / 1e9, stop=400e-9)
    assert outside["theta"] > math.pi / 2


def test_detector_filter_follows_a_selection_step(library, tmp_path):
    middle = [16] * 4
    codes = {}
    for phase in range(4):
        for name in ("tu", "td"):
            for bit in range(4, -1, -1):
                codes[f"{name}{phase}_{bit}"] = (middle[phase] >> bit) & 1
    order = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)] + ["sel2", "sel1", "sel0", "swap"])
    lines = ["trim filter test"] + [level(name, value) for name, value in codes.items()]
    # selection 0 (ph0's duty, 0) then 2 (ph180's duty, +3) from 10 ns
    lines += [level("sel2", 0), "vsel1 sel1 0 pwl(0 0 10n 0 10.01n 1)", level("sel0", 0), level("swap", 0)]
    lines.append("ntrim " + " ".join(order) + " level trim")
    lines.append(deck.trim_card(TRIM | {"comparator_offset": 0.0, "filter_tau": 50e-9}).rstrip())
    lines += [".control", f"pre_osdi {library['beiquad_trim']}", "tran 0.5n 200n",
              "meas tran early find v(level) at=60n", "meas tran late find v(level) at=200n", ".endc", ".end", ""]
    (tmp_path / "filter.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "filter.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("early", "late") and words[1] == "=":
            values[words[0]] = float(words[2])
    if set(values) != {"early", "late"}:
        pytest.fail(done.stdout + done.stderr)
    # one time constant after the step, 63 % of the way
    assert values["early"] == pytest.approx(3.0 * (1 - math.exp(-1)), rel=0.02)
    assert values["late"] == pytest.approx(3.0 * (1 - math.exp(-3.8)), rel=0.02)
