import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402
from waveform import MeasureError, Raw  # noqa: E402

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
    locked, phase, power, start = ring.lock_state(lock_record(1e9, 500e6), VDD)
    assert locked
    assert 0.0 <= phase < 180.0
    assert power == pytest.approx(3.6e-3, rel=1e-6)
    # the window is the last 31 output edges of 80 ns at 500 MHz
    assert start == pytest.approx(80e-9 - 31 * 2e-9, abs=2.5e-9)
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


def geometric_bands(step_pct=7.0, first=300e6):
    return {band: first * (1 + step_pct / 100.0) ** band for band in range(16)}


def test_nearest_band_from_the_table():
    table = geometric_bands()
    assert ring.nearest_band(table[12] * 1.01, table) == 12
    assert ring.nearest_band(table[12] * 0.99, table) == 12
    assert ring.nearest_band(table[0], table) == 0


def test_nearest_band_stays_within_the_code():
    table = geometric_bands()
    assert ring.nearest_band(5e9, table) == 15
    assert ring.nearest_band(1e6, table) == 0


def test_nearest_band_needs_every_band():
    table = geometric_bands()
    del table[7]
    with pytest.raises(ring.BenchError):
        ring.nearest_band(700e6, table)
    table = geometric_bands()
    table[3] = 0.0
    with pytest.raises(ring.BenchError):
        ring.nearest_band(700e6, table)


def test_band_steps_of_equal_steps():
    steps, ratio = ring.band_steps(geometric_bands(7.0))
    assert len(steps) == 15
    assert all(step == pytest.approx(7.0, abs=1e-9) for step in steps)
    assert ratio == pytest.approx(1.07 ** 15, rel=1e-9)


@pytest.mark.parametrize("band", [2, 12])
def test_band_steps_finds_the_large_step(band):
    table = geometric_bands(7.0)
    for higher in range(band + 1, 16):
        table[higher] *= 1.09 / 1.07
    steps, ratio = ring.band_steps(table)
    assert max(steps) == pytest.approx(9.0, abs=1e-9)
    assert steps.index(max(steps)) == band
    assert min(steps) == pytest.approx(7.0, abs=1e-9)
    assert ratio == pytest.approx(1.07 ** 15 * 1.09 / 1.07, rel=1e-9)


def test_band_steps_refuses_a_missing_band():
    table = geometric_bands()
    del table[15]
    with pytest.raises(ring.BenchError):
        ring.band_steps(table)


def test_dac_reach_known_answer():
    reach = ring.dac_reach(900e6, 1000e6, 1150e6)
    assert reach["down"] == pytest.approx(-10.0)
    assert reach["up"] == pytest.approx(15.0)
    assert reach["lsb_down"] == pytest.approx(10.0 / 32)
    assert reach["lsb_up"] == pytest.approx(15.0 / 31)


def test_dac_reach_keeps_the_order_of_its_codes():
    reach = ring.dac_reach(850e6, 1000e6, 1100e6)
    assert reach["down"] == pytest.approx(-15.0)
    assert reach["up"] == pytest.approx(10.0)


def test_dac_reach_refuses_a_dead_code():
    with pytest.raises(ring.BenchError):
        ring.dac_reach(0.0, 1000e6, 1100e6)


def source_record(t, levels, dip=None):
    columns = {}
    for node in ("t1", "t2", "si") + ring.DAC_DRAINS:
        v = np.full_like(t, levels.get(node, 0.6)) + 0.1 * np.sin(2 * np.pi * 1e9 * t)
        columns[f"v(xring.{node})"] = v
    if dip:
        node, level, before = dip
        columns[f"v(xring.{node})"] = np.where(t < before, level, columns[f"v(xring.{node})"])
    return record(columns, t)


def test_source_headroom_takes_only_segments_that_are_on():
    t = np.arange(0, 40e-9, 5e-12)
    # dac 32 switches on segment 5 of each stage only; the off segments sit near vss
    levels = {name: 0.0 for name in ring.DAC_DRAINS} | {"nd15": 0.45, "nd25": 0.5, "t1": 0.55, "t2": 0.5,
                                                        "si": 0.42}
    found = ring.source_headroom(source_record(t, levels), 32, 10e-9)
    assert set(found) == {"t1", "t2", "si", "nd15", "nd25"}
    assert found["nd15"] == pytest.approx(0.35, abs=2e-3)
    assert ring.lowest(found) == ("si", pytest.approx(0.32, abs=2e-3))


def test_source_headroom_in_both_orders():
    t = np.arange(0, 40e-9, 5e-12)
    levels = {"t1": 0.5, "t2": 0.4} | {name: 0.6 for name in ring.DAC_DRAINS}
    assert ring.lowest(ring.source_headroom(source_record(t, levels), 63, 10e-9))[0] == "t2"
    levels = {"t1": 0.4, "t2": 0.5} | {name: 0.6 for name in ring.DAC_DRAINS} | {"nd23": 0.35}
    node, level = ring.lowest(ring.source_headroom(source_record(t, levels), 63, 10e-9))
    assert node == "nd23"
    assert level == pytest.approx(0.25, abs=2e-3)


def test_source_headroom_ignores_the_start():
    t = np.arange(0, 40e-9, 5e-12)
    found = ring.source_headroom(source_record(t, {}, dip=("t1", 0.05, 5e-9)), 0, 10e-9)
    assert found["t1"] == pytest.approx(0.5, abs=2e-3)


def test_source_headroom_needs_its_nodes():
    t = np.arange(0, 40e-9, 5e-12)
    raw = source_record(t, {})
    keep = [index for index, name in enumerate(raw.names) if name != "v(xring.si)"]
    broken = Raw(raw.title, raw.plotname, raw.flags, [raw.names[i] for i in keep], [raw.kinds[i] for i in keep],
                 raw.data[:, keep])
    with pytest.raises(MeasureError):
        ring.source_headroom(broken, 32, 10e-9)
    with pytest.raises(ring.BenchError):
        ring.lowest({})


def ring_edges(f0, stop, depth=0.0, beat=0.0, drift=0.0):
    """Rising edges of a ring at f0 whose frequency is modulated by depth (fraction) at beat and drifts by
    drift (fraction) over the run."""
    t = np.arange(0, stop, 1e-12)
    frequency = f0 * (1 + depth * np.sin(2 * np.pi * beat * t) + drift * t / stop)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])) * 1e-12])
    cycles = np.arange(1, math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, t)


def test_beat_of_a_modulated_ring():
    # +-0.05 % at a 50 MHz beat on top of a 0.2 % drift: 0.1 % peak to peak
    edges = ring_edges(650e6, 160e-9, depth=5e-4, beat=50e6, drift=2e-3)
    frequency, middle = ring.cycle_frequencies(edges, 60e-9)
    assert ring.beat_pp(frequency, middle) == pytest.approx(0.1, abs=0.02)
    still, still_middle = ring.cycle_frequencies(ring_edges(650e6, 160e-9, drift=2e-3), 60e-9)
    assert ring.beat_pp(still, still_middle) < 0.01


def test_held_figures_sign_of_the_shift():
    stopped = ring_edges(650e6, 160e-9)
    running = ring_edges(650e6 * 0.999, 160e-9, depth=3e-4, beat=40e6)
    held = ring.held_figures(stopped, running, 60e-9)
    assert held["shift"] == pytest.approx(-0.1, abs=0.01)
    assert held["beat_running"] == pytest.approx(0.06, abs=0.015)
    assert held["beat_stopped"] < 0.01
    assert ring.held_figures(running, stopped, 60e-9)["shift"] == pytest.approx(0.1, abs=0.01)


def test_held_figures_need_cycles():
    with pytest.raises(ring.BenchError):
        ring.held_figures(ring_edges(650e6, 160e-9), ring_edges(650e6, 60e-9), 60e-9)


def test_gate_levels_known_answer():
    t = np.arange(0, 20e-9, 5e-12)
    first = 1.1 + 0.3 * np.sin(2 * np.pi * 1.4e9 * t)
    second = 1.0 - 0.2 * np.sin(2 * np.pi * 1.4e9 * t)
    gates = ring.gate_levels(record({"v(xring.gi1)": first, "v(xring.gi2)": second}, t), 5e-9)
    assert gates["high"] == pytest.approx(1.4, abs=2e-3)
    assert gates["low"] == pytest.approx(0.8, abs=2e-3)
    # gi1 - gi2 = 0.1 + 0.5 sin, 1.0 V peak to peak
    assert gates["difference_pp"] == pytest.approx(1.0, abs=5e-3)


def test_gate_levels_needs_both_gates():
    t = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(MeasureError):
        ring.gate_levels(record({"v(xring.gi1)": np.ones_like(t)}, t), 5e-9)
