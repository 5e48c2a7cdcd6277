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


def spaced_nodes(t, f0, phases_deg):
    return {f"v({node})": 1.0 + 0.7 * np.sin(2 * np.pi * f0 * t - np.radians(phase))
            for node, phase in zip(ring.NODES, phases_deg)}


def test_node_spacing_unequal_steps():
    t = np.arange(0, 60e-9, 2e-12)
    spacing = ring.node_spacing(record(spaced_nodes(t, 500e6, (0.0, 80.0, 180.0, 265.0)), t))
    assert spacing[("o1p", "o2p")] == pytest.approx(80.0, abs=0.2)
    assert spacing[("o2p", "o1n")] == pytest.approx(100.0, abs=0.2)
    assert spacing[("o1n", "o2n")] == pytest.approx(85.0, abs=0.2)
    assert spacing[("o2n", "o1p")] == pytest.approx(95.0, abs=0.2)


def test_node_spacing_in_the_other_order():
    t = np.arange(0, 60e-9, 2e-12)
    spacing = ring.node_spacing(record(spaced_nodes(t, 500e6, (0.0, 100.0, 180.0, 275.0)), t))
    assert spacing[("o1p", "o2p")] == pytest.approx(100.0, abs=0.2)
    assert spacing[("o2n", "o1p")] == pytest.approx(85.0, abs=0.2)


def test_node_spacing_sees_a_leading_second_stage():
    t = np.arange(0, 60e-9, 2e-12)
    spacing = ring.node_spacing(record(spaced_nodes(t, 500e6, (0.0, -90.0, 180.0, 90.0)), t))
    assert spacing[("o1p", "o2p")] == pytest.approx(270.0, abs=0.2)


def test_node_spacing_ignores_each_node_level():
    t = np.arange(0, 60e-9, 2e-12)
    columns = spaced_nodes(t, 500e6, (0.0, 90.0, 180.0, 270.0))
    columns["v(o1n)"] = columns["v(o1n)"] + 0.2
    spacing = ring.node_spacing(record(columns, t))
    assert all(value == pytest.approx(90.0, abs=0.2) for value in spacing.values())


def test_node_spacing_needs_every_node():
    t = np.arange(0, 60e-9, 2e-12)
    columns = spaced_nodes(t, 500e6, (0.0, 90.0, 180.0, 270.0))
    del columns["v(o2n)"]
    with pytest.raises(MeasureError):
        ring.node_spacing(record(columns, t))


def test_node_spacing_needs_oscillation():
    t = np.arange(0, 60e-9, 2e-12)
    columns = spaced_nodes(t, 500e6, (0.0, 90.0, 180.0, 270.0))
    columns["v(o2p)"] = np.full_like(t, 0.9)
    with pytest.raises(ring.BenchError):
        ring.node_spacing(record(columns, t))


def test_time_average_on_uneven_steps():
    # dense samples on the high half must not pull the mean up
    t = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1e-9, 2e-9, 101)[1:]])
    v = 0.9 + 0.9 * np.sin(np.pi * t / 1e-9)
    assert ring.time_average(t, v, 0.0, 2e-9) == pytest.approx(0.9, abs=0.001)


def test_time_average_needs_samples():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ring.BenchError):
        ring.time_average(t, np.ones_like(t), 2e-9, 3e-9)


def test_node_spacing_on_uneven_steps():
    # steps ten times finer over the first half of every cycle
    period = 2e-9
    coarse = np.arange(0, 60e-9, 20e-12)
    fine = np.concatenate([np.arange(start, start + period / 2, 2e-12) for start in np.arange(0, 60e-9, period)])
    t = np.unique(np.concatenate([coarse, fine]))
    spacing = ring.node_spacing(record(spaced_nodes(t, 1 / period, (0.0, 90.0, 180.0, 270.0)), t))
    assert all(value == pytest.approx(90.0, abs=0.3) for value in spacing.values())


def test_nearest_band_is_linear_in_period():
    # periods of 1/300 MHz at band 0 and 1/900 MHz at band 15: band 12 lies at 1/(1/900 + 3/15 * (1/300 - 1/900))
    f12 = 1.0 / (1.0 / 900e6 + 0.2 * (1.0 / 300e6 - 1.0 / 900e6))
    assert ring.nearest_band(f12, 300e6, 900e6) == 12
    assert ring.nearest_band(700e6, 357.3e6, 949.9e6) == 12
    assert ring.nearest_band(300e6, 300e6, 900e6) == 0
    assert ring.nearest_band(900e6, 300e6, 900e6) == 15


def test_nearest_band_stays_within_the_code():
    assert ring.nearest_band(2e9, 300e6, 900e6) == 15
    assert ring.nearest_band(100e6, 300e6, 900e6) == 0


def test_nearest_band_refuses_swapped_ends():
    with pytest.raises(ring.BenchError):
        ring.nearest_band(700e6, 900e6, 300e6)
    with pytest.raises(ring.BenchError):
        ring.nearest_band(700e6, 0.0, 900e6)
