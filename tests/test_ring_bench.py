import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
from measure import MeasureError, Raw  # noqa: E402

VDD = 1.8


def record(columns, t):
    names = ["time", *columns]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in columns]
    data = np.column_stack([t, *columns.values()])
    return Raw("test", "Transient Analysis", "real", names, kinds, data)


def ring_outputs(t, f0, lag_deg=90.0):
    first = np.sin(2 * np.pi * f0 * t)
    second = np.sin(2 * np.pi * f0 * t - np.radians(lag_deg))
    return {
        "v(o1p)": 1.0 + 0.7 * first,
        "v(o1n)": 1.0 - 0.7 * first,
        "v(o2p)": 1.0 + 0.7 * second,
        "v(o2n)": 1.0 - 0.7 * second,
    }


def test_free_running_known_ring():
    t = np.arange(0, 60e-9, 2e-12)
    columns = ring_outputs(t, 500e6) | {"i(vring)": np.full_like(t, -1e-3)}
    figures = ring.free_running(record(columns, t), VDD)
    assert figures["f0"] == pytest.approx(500e6, rel=1e-3)
    assert figures["quad"] == pytest.approx(90.0, abs=0.5)
    assert figures["high"] == pytest.approx(1.7, abs=0.01)
    assert figures["low"] == pytest.approx(0.3, abs=0.01)
    assert figures["power"] == pytest.approx(1.8e-3, rel=1e-6)


def test_free_running_sees_a_leading_second_stage():
    t = np.arange(0, 60e-9, 2e-12)
    columns = ring_outputs(t, 500e6, lag_deg=-90.0) | {"i(vring)": np.full_like(t, -1e-3)}
    assert ring.free_running(record(columns, t), VDD)["quad"] == pytest.approx(270.0, abs=0.5)


def test_free_running_needs_oscillation():
    t = np.arange(0, 60e-9, 2e-12)
    columns = {name: np.full_like(t, 1.0) for name in ("v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)")}
    columns["v(o1p)"] = columns["v(o1p)"] + 0.1
    columns["i(vring)"] = np.full_like(t, -1e-3)
    with pytest.raises(ring.BenchError):
        ring.free_running(record(columns, t), VDD)


def lock_record(fin, fout):
    t = np.arange(0, 80e-9, 2e-12)
    clock = np.sin(2 * np.pi * fin * t)
    columns = ring_outputs(t, fout) | {"v(ckin_p)": 0.15 + 0.15 * clock, "v(ckin_n)": 0.15 - 0.15 * clock,
                                      "i(vring)": np.full_like(t, -2e-3)}
    return record(columns, t)


def test_lock_state_locked_and_unlocked():
    locked, phase, power = ring.lock_state(lock_record(1e9, 500e6), VDD)
    assert locked
    assert 0.0 <= phase < 180.0
    assert power == pytest.approx(3.6e-3, rel=1e-6)
    # half a percent off: the phase walks about 54 degrees over 30 output cycles
    assert not ring.lock_state(lock_record(1e9, 502.5e6), VDD)[0]


def test_lock_state_missing_input():
    raw = lock_record(1e9, 500e6)
    keep = [index for index, name in enumerate(raw.names) if name != "v(ckin_n)"]
    broken = Raw(raw.title, raw.plotname, raw.flags, [raw.names[i] for i in keep], [raw.kinds[i] for i in keep],
                 raw.data[:, keep])
    with pytest.raises(MeasureError):
        ring.lock_state(broken, VDD)
