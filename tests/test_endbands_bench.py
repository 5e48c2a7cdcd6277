import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import endbands  # noqa: E402
from waveform import MeasureError, Raw  # noqa: E402

HEADER = "* corner\n.param vdd=1.8\n.temp 27\n.include models.spice\n"

RING = """
.subckt ring_core inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd vss
xmtd vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail diode
xmpc vtail vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1na o1p o2p t1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm1t t1 vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm1d0 nd10 vtail vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xm1s0 t1 dac0 nd10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2t t2 vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcas t2 vtail x vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source off the rail
xc1i inj_p ci1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm1gn ci1 inj_en gi1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1i gi1 vinj vss sky130_fd_pr__res_high_po w=0.35 l=40
xm1i t1 gi1 si vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc2i inj_n gi2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm2i t2 gi2 si vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmis si vtail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrvt vdd vinj vss sky130_fd_pr__res_high_po w=0.35 l=64
xmbias vinj vinj vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmband t1 bandb0 nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbs nb0 vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfo1p o1p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
cwo1p o1p vss 8f
cwo1n vss o1n 8f
cwo2p o2p vss 5f
cwo2pb o2p vss 3f
cwo2n o2n vss 8e-15
cwt1 t1 vss 4f
.ends ring_core
"""


def body(text=RING):
    return endbands.subckt_lines(text, "ring_core")[1]


def pair(t, f0, start=0.0):
    wave = np.sin(2 * np.pi * f0 * (t - start))
    return 0.9 + 0.7 * wave, 0.9 - 0.7 * wave


def chirp(t, f_first, f_then, cycles_first):
    """A ring whose first cycles_first cycles run at f_first and the rest at f_then."""
    switch = cycles_first / f_first
    phase = np.where(t < switch, f_first * t, cycles_first + f_then * (t - switch))
    wave = np.sin(2 * np.pi * phase)
    return 0.9 + 0.7 * wave, 0.9 - 0.7 * wave


def runs_f0(**changes):
    """f0 of every run at three temperatures, band 15 slowest hot and band 0 fastest cold, with changes."""
    f0 = {}
    for label, scale in (("own", 1.0), ("cold", 1.02), ("hot", 0.97)):
        values = {f"b{band}_d32": 300e6 * 1.07 ** band * scale for band in endbands.BANDS}
        for band in endbands.END_BANDS:
            values[f"b{band}_d0"] = values[f"b{band}_d32"] * 0.85
            values[f"b{band}_d63"] = values[f"b{band}_d32"] * 1.16
        values["b15_d32_doubled"] = values["b15_d32"] * 0.8
        values["b15_d32_margin"] = values["b15_d32"] * 0.85
        f0[label] = values
    for key, value in changes.items():
        label, name = key.split("__")
        f0[label][name] = value
    return f0


# frequency of one run

def test_free_f0_of_a_known_ring():
    t = np.arange(0, 80e-9, 2e-12)
    assert endbands.free_f0(t, *pair(t, 347e6)) == pytest.approx(347e6, rel=1e-3)


def test_free_f0_skips_the_settling_edges():
    # two slow cycles, then the ring's own rate: with two edges skipped only edges from the third on count
    t = np.arange(0, 40e-9, 1e-12)
    assert endbands.free_f0(t, *chirp(t, 200e6, 400e6, 2), skip=2) == pytest.approx(400e6, rel=2e-3)
    assert endbands.free_f0(t, *chirp(t, 200e6, 400e6, 4), skip=2) != pytest.approx(400e6, rel=2e-2)
    # the bench's own count of settling edges
    settle = endbands.SETTLE_EDGES
    t = np.arange(0, 100e-9, 1e-12)
    assert endbands.free_f0(t, *chirp(t, 300e6, 400e6, settle)) == pytest.approx(400e6, rel=2e-3)
    assert endbands.free_f0(t, *chirp(t, 300e6, 400e6, settle + 2)) != pytest.approx(400e6, rel=1e-2)


def test_free_f0_needs_enough_edges():
    t = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(MeasureError):
        endbands.free_f0(t, *pair(t, 200e6))
    with pytest.raises(MeasureError):
        endbands.free_f0(t, np.full_like(t, 1.0), np.full_like(t, 0.8))


def test_free_f0_refuses_a_garbled_wave():
    t = np.arange(0, 40e-9, 2e-12)
    positive, negative = pair(t, 347e6)
    positive[100] = np.nan
    with pytest.raises(MeasureError):
        endbands.free_f0(t, positive, negative)


def test_period_drift_from_the_first_measured_cycle_to_the_last():
    t = np.arange(0, 100e-9, 1e-12)
    assert endbands.period_drift_pct(t, *pair(t, 400e6)) == pytest.approx(0.0, abs=0.02)
    # the first cycles at 300 MHz are skipped, the rest runs at 400 MHz and then 4 % slower
    first = chirp(t, 300e6, 400e6, endbands.SETTLE_EDGES)
    assert endbands.period_drift_pct(t, *first) == pytest.approx(0.0, abs=0.02)
    assert endbands.period_drift_pct(t, *chirp(t, 200e6, 400e6, 2), skip=2) == pytest.approx(0.0, abs=0.02)
    switch = 60e-9
    phase = np.where(t < switch, 400e6 * t, 24 + 384.6153846e6 * (t - switch))
    wave = np.sin(2 * np.pi * phase)
    assert endbands.period_drift_pct(t, 0.9 + 0.7 * wave, 0.9 - 0.7 * wave) == pytest.approx(4.0, abs=0.05)
    assert endbands.period_drift_pct(t, 0.9 - 0.7 * wave, 0.9 + 0.7 * wave) == pytest.approx(4.0, abs=0.05)
    short = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        endbands.period_drift_pct(short, *pair(short, 250e6), skip=2)


def test_unless_unsettled():
    assert endbands.unless_unsettled(5.0, {"a": 0.1, "b": -0.15}) == 5.0
    assert math.isnan(endbands.unless_unsettled(5.0, {"a": 0.1, "b": -0.25}))
    assert math.isnan(endbands.unless_unsettled(5.0, {"a": 0.3}))
    assert math.isnan(endbands.unless_unsettled(5.0, {"a": math.nan}))


def test_unsettled_runs_are_named():
    drifts = {"a": 0.1, "b": 0.25, "c": -0.3, "d": math.nan, "e": 0.2}
    assert endbands.unsettled(drifts) == ["b", "c", "d"]
    assert endbands.unsettled({"a": 0.1, "e": -0.2}) == []


def test_longer_runs_repeat_only_the_unsettled_runs():
    runs = [endbands.Run("b9_d32", 9, 32, "", "b8_d32", 0.95, 1.12),
            endbands.Run("b10_d32", 10, 32, "", "b9_d32", 0.95, 1.12),
            endbands.Run("b15_d63", 15, 63, "", "b15_d32", 1.05, 1.25),
            endbands.Run("b0_d0", 0, 0, "", 3e-9, 0.88, 1.12)]
    found = {"b9_d32": 700e6, "b10_d32": 750e6, "b15_d63": 1250e6, "b0_d0": 300e6}
    drifts = {"b9_d32": 0.19, "b10_d32": 0.21, "b15_d63": -0.4, "b0_d0": 0.05}
    longer = endbands.longer_runs(runs, found, drifts)
    assert [run.name for run in longer] == ["b10_d32", "b15_d63"]
    assert all(run.settle == endbands.LONGER_SETTLE_EDGES > endbands.SETTLE_EDGES for run in longer)
    # each follows its own period, not the run it followed the first time
    assert longer[0].reference == pytest.approx(1 / 750e6) and longer[1].reference == pytest.approx(1 / 1250e6)
    assert (longer[1].low, longer[1].high) == endbands.RETRY
    assert (longer[1].band, longer[1].dac, longer[1].load) == (15, 63, "")
    assert endbands.longer_runs(runs, found, {name: 0.1 for name in found}) == []


def test_a_settled_longer_run_gives_the_figure():
    found = {"b14_d32": 1000e6, "b15_d32": 1080e6}
    drifts = {"b14_d32": 0.15, "b15_d32": 0.30}
    found, drifts = endbands.with_longer(found, drifts, ["b15_d32"], {"b15_d32": 1072e6}, {"b15_d32": 0.08})
    assert found == {"b14_d32": 1000e6, "b15_d32": 1072e6}
    assert drifts == {"b14_d32": 0.15, "b15_d32": 0.08}
    assert endbands.unless_unsettled(found["b15_d32"], drifts) == 1072e6


def test_a_longer_run_still_unsettled_reads_nan():
    found, drifts = endbands.with_longer({"b14_d32": 1000e6, "b15_d32": 1080e6}, {"b14_d32": 0.15, "b15_d32": 0.30},
                                         ["b15_d32"], {"b15_d32": 1072e6}, {"b15_d32": -0.22})
    assert found["b15_d32"] == 1072e6 and endbands.unsettled(drifts) == ["b15_d32"]
    assert math.isnan(endbands.unless_unsettled(found["b14_d32"], drifts))


def test_a_missing_longer_run_fails():
    with pytest.raises(MeasureError):
        endbands.with_longer({"b15_d32": 1080e6}, {"b15_d32": 0.30}, ["b15_d32"], {}, {})
    with pytest.raises(MeasureError):
        endbands.with_longer({"b15_d32": 1080e6}, {"b15_d32": 0.30}, ["b15_d32"], {"b15_d32": 1072e6}, {})


def slowing_ring(t):
    """A ring at 1 GHz that slows by 6 % in steps until its 15th cycle, and the ends of its cycles."""
    edges = np.cumsum([1e-9 * (1 + 0.004 * min(cycle, 15)) for cycle in range(30)])
    phase = np.interp(t, np.concatenate([[0.0], edges]), np.arange(31))
    wave = np.sin(2 * np.pi * phase)
    return 0.9 + 0.7 * wave, 0.9 - 0.7 * wave, edges


def test_the_longer_run_measures_after_its_own_settling_edges():
    # moving after 10 edges, settled after 20
    t = np.arange(0, 30e-9, 0.5e-12)
    positive, negative, _ = slowing_ring(t)
    assert endbands.period_drift_pct(t, positive, negative) == pytest.approx((1.06 / 1.044 - 1) * 100, abs=0.02)
    longer = endbands.LONGER_SETTLE_EDGES
    assert endbands.period_drift_pct(t, positive, negative, longer) == pytest.approx(0.0, abs=0.02)
    assert endbands.free_run(t, positive, negative, skip=longer) == pytest.approx(1e9 / 1.06, rel=5e-4)
    assert endbands.free_run(t, positive, negative) != pytest.approx(1e9 / 1.06, rel=1e-3)


def test_simulate_measures_each_run_after_its_own_settling_edges(monkeypatch, tmp_path):
    t = np.arange(0, 30e-9, 0.5e-12)
    positive, negative, edges = slowing_ring(t)
    # a dip on a drain before the 12th edge, seen by the first run only
    drain = np.where(t < edges[11], 0.2, 0.3)
    columns = {"v(o1p)": positive, "v(o1n)": negative, "v(xring.si)": drain}
    raw = Raw("test", "Transient Analysis", "real", ["time", *columns], ["time"] + ["voltage"] * 3,
              np.column_stack([t, *columns.values()]))
    monkeypatch.setattr(endbands, "ngspice", lambda *args: "")
    monkeypatch.setattr(endbands, "read_raw", lambda path: raw)
    first = endbands.Run("b15_d63", 15, 63, "", 1e-9, 0.95, 1.05)
    found, failed, drifts, lowest = endbands.simulate("own", 27.0, HEADER, "", "", 1.8, [first], [], {"si": "lower"},
                                                      tmp_path)
    assert not failed and drifts["b15_d63"] == pytest.approx((1.06 / 1.044 - 1) * 100, abs=0.02)
    assert lowest == {"si": 0.2}
    longer = endbands.replace(first, settle=endbands.LONGER_SETTLE_EDGES)
    found, failed, drifts, lowest = endbands.simulate("own_longer", 27.0, HEADER, "", "", 1.8, [longer], [],
                                                      {"si": "lower"}, tmp_path)
    assert found["b15_d63"] == pytest.approx(1e9 / 1.06, rel=5e-4) and drifts["b15_d63"] == pytest.approx(0, abs=0.02)
    assert lowest == {"si": 0.3}
    # the same drain read as a source on vdd
    _, _, _, lowest = endbands.simulate("own_upper", 27.0, HEADER, "", "", 1.8, [first], [], {"si": "upper"},
                                        tmp_path)
    assert lowest == {"si": pytest.approx(1.5)}


def test_temperature_runs_the_unsettled_runs_again(monkeypatch):
    runs = endbands.own_runs()
    first = {run.name: 300e6 * 1.07 ** run.band for run in runs}
    moving = {"b12_d32": 0.25, "b15_d63": 0.40, "b15_d32_doubled": -0.3}
    calls = []

    def simulate(label, temp, header, cells, loads_text, vdd, given, wire, drains, work):
        calls.append((label, given))
        if label == "own":
            return dict(first), {}, {name: moving.get(name, 0.1) for name in first}, {"si": 0.30}
        # the longer runs: b15_d63 settles at a lower f0, b15_d32_doubled still moves
        settled = {"b12_d32": 0.05, "b15_d63": 0.12, "b15_d32_doubled": 0.21}
        return ({run.name: 0.99 * first[run.name] for run in given}, {},
                {run.name: settled[run.name] for run in given}, {"si": 0.28})

    monkeypatch.setattr(endbands, "simulate", simulate)
    found, drifts, lowest, settle = endbands.temperature("own", 27.0, HEADER, "", "", 1.8, runs, [], ["si"], None)
    assert [label for label, _ in calls] == ["own", "own_longer"]
    assert [run.name for run in calls[1][1]] == ["b12_d32", "b15_d63", "b15_d32_doubled"]
    assert found["b15_d63"] == pytest.approx(0.99 * first["b15_d63"]) and found["b11_d32"] == first["b11_d32"]
    assert drifts["b15_d63"] == 0.12 and drifts["b11_d32"] == 0.1
    assert endbands.unsettled(drifts) == ["b15_d32_doubled"]
    assert lowest == {"si": 0.28}
    assert settle["b15_d63"] == endbands.LONGER_SETTLE_EDGES and settle["b11_d32"] == endbands.SETTLE_EDGES


def test_temperature_without_unsettled_runs_runs_once(monkeypatch):
    runs = endbands.own_runs()[:3]
    calls = []

    def simulate(label, temp, header, cells, loads_text, vdd, given, wire, drains, work):
        calls.append(label)
        return {run.name: 400e6 for run in given}, {}, {run.name: 0.2 for run in given}, {}

    monkeypatch.setattr(endbands, "simulate", simulate)
    found, drifts, _, settle = endbands.temperature("hot", 125.0, HEADER, "", "", 1.8, runs, [], [], None)
    assert calls == ["hot"] and set(settle.values()) == {endbands.SETTLE_EDGES}


def test_temperature_fails_where_a_longer_run_cannot_be_measured(monkeypatch):
    runs = endbands.own_runs()[:3]

    def simulate(label, temp, header, cells, loads_text, vdd, given, wire, drains, work):
        if label == "cold":
            return {run.name: 400e6 for run in given}, {}, {run.name: 0.5 for run in given}, {}
        return {}, {run.name: (MeasureError("3 rising edges"), None) for run in given}, {}, {}

    monkeypatch.setattr(endbands, "simulate", simulate)
    with pytest.raises(endbands.BenchError):
        endbands.temperature("cold", -40.0, HEADER, "", "", 1.8, runs, [], [], None)


def test_coarsest_step_after_the_start():
    t = np.array([0.0, 1e-12, 5e-12, 6e-12, 8e-12, 9e-12])
    assert endbands.coarsest_step(t, 0.0) == pytest.approx(4e-12)
    assert endbands.coarsest_step(t, 5e-12) == pytest.approx(2e-12)
    with pytest.raises(MeasureError):
        endbands.coarsest_step(t, 9e-12)


def test_free_run_needs_fifty_steps_a_cycle():
    f0 = 500e6
    fine = np.arange(0, 40e-9, 1 / f0 / 60)
    assert endbands.free_run(fine, *pair(fine, f0)) == pytest.approx(f0, rel=2e-3)
    coarse = np.arange(0, 40e-9, 1 / f0 / 40)
    with pytest.raises(MeasureError):
        endbands.free_run(coarse, *pair(coarse, f0))


# drift, steps, reach

def test_drift_sign_and_size():
    assert endbands.drift_pct(800e6, 848e6) == pytest.approx(6.0)
    assert endbands.drift_pct(848e6, 800e6) == pytest.approx(-5.660377, rel=1e-6)


def test_drift_refuses_a_missing_f0():
    with pytest.raises(MeasureError):
        endbands.drift_pct(0.0, 800e6)
    with pytest.raises(MeasureError):
        endbands.drift_pct(800e6, float("nan"))


def test_worst_drift_picks_the_largest_size_in_either_order():
    assert endbands.worst_drift({0: 5.0, 8: -1.0, 15: -7.0}) == (15, -7.0)
    assert endbands.worst_drift({0: -7.0, 8: -1.0, 15: 5.0}) == (0, -7.0)
    assert endbands.worst_drift({0: 7.0, 8: 1.0, 15: -5.0}) == (0, 7.0)
    with pytest.raises(MeasureError):
        endbands.worst_drift({})


def test_drift_figures_run_from_cold_to_hot():
    f0 = runs_f0(cold__b8_d32=500e6, hot__b8_d32=520e6)
    drifts = endbands.drift_figures(f0)
    assert sorted(drifts) == list(endbands.DRIFT_BANDS)
    assert drifts[8] == pytest.approx(4.0)
    assert drifts[0] == pytest.approx((0.97 / 1.02 - 1) * 100)


def test_band_steps_of_known_bands():
    steps = endbands.band_steps({0: 100e6, 1: 107e6, 2: 115.56e6})
    assert steps == {0: pytest.approx(7.0), 1: pytest.approx(8.0)}
    falling = endbands.band_steps({0: 107e6, 1: 100e6})
    assert falling[0] == pytest.approx(-6.542056, rel=1e-6)


def test_band_steps_need_every_band():
    with pytest.raises(MeasureError):
        endbands.band_steps({0: 100e6, 2: 110e6})
    with pytest.raises(MeasureError):
        endbands.band_steps({1: 100e6, 2: 110e6})
    with pytest.raises(MeasureError):
        endbands.band_steps({0: 100e6})
    with pytest.raises(MeasureError):
        endbands.band_steps({0: 100e6, 1: 0.0})


def test_largest_step_in_either_order():
    assert endbands.largest_step({0: 4.0, 1: 9.5, 2: 6.0}) == (1, 9.5)
    assert endbands.largest_step({0: 9.5, 1: 4.0, 2: 6.0}) == (0, 9.5)
    assert endbands.largest_step({0: -2.0, 1: -1.0}) == (1, -1.0)
    with pytest.raises(MeasureError):
        endbands.largest_step({})


def test_reach_up_and_down_from_code_32():
    assert endbands.reach_up_pct(114.5e6, 100e6) == pytest.approx(14.5)
    assert endbands.reach_down_pct(85.5e6, 100e6) == pytest.approx(14.5)
    # a DAC 0 above code 32 reads negative, and swapped arguments give other values
    assert endbands.reach_down_pct(110e6, 100e6) == pytest.approx(-10.0)
    assert endbands.reach_up_pct(100e6, 114.5e6) == pytest.approx(-12.663755, rel=1e-6)
    assert endbands.reach_down_pct(100e6, 85.5e6) == pytest.approx(-16.959064, rel=1e-6)
    with pytest.raises(MeasureError):
        endbands.reach_up_pct(0.0, 100e6)
    with pytest.raises(MeasureError):
        endbands.reach_down_pct(90e6, float("nan"))


def test_reach_figures_at_every_end_band_and_temperature():
    f0 = runs_f0(hot__b15_d63=runs_f0()["hot"]["b15_d32"] * 1.10)
    reach = endbands.reach_figures(f0)
    assert set(reach) == {(band, label) for band in endbands.END_BANDS for label in ("own", "cold", "hot")}
    assert reach[(15, "hot")][0] == pytest.approx(10.0)
    assert reach[(0, "cold")] == (pytest.approx(16.0), pytest.approx(15.0))


def test_least_reach_in_either_order():
    assert endbands.least_reach({(0, "own"): (16.0, 12.0), (15, "hot"): (10.0, 15.0)}) == (10.0, 12.0)
    assert endbands.least_reach({(0, "own"): (10.0, 15.0), (15, "hot"): (16.0, 12.0)}) == (10.0, 12.0)
    with pytest.raises(MeasureError):
        endbands.least_reach({})


def test_end_band_figures_pick_slowest_band_15_and_fastest_band_0():
    f0 = runs_f0()
    figures = endbands.end_band_figures(f0)
    base = 300e6 * 1.07 ** 15
    assert figures["f0_b15_d32"] == pytest.approx(base * 0.97)
    assert figures["f0_b0_d32"] == pytest.approx(300e6 * 1.02)
    assert figures["f0_b15_d32_doubled"] == pytest.approx(base * 0.97 * 0.8)
    assert figures["f0_b15_d32_margin"] == pytest.approx(base * 0.97 * 0.85)
    assert "f0_b0_d32_doubled" not in figures
    # the other order of temperatures
    swapped = runs_f0(own__b15_d32=base * 0.9, cold__b0_d32=250e6, hot__b0_d32=400e6)
    figures = endbands.end_band_figures(swapped)
    assert figures["f0_b15_d32"] == pytest.approx(base * 0.9)
    assert figures["f0_b0_d32"] == pytest.approx(400e6)


# headroom and gates

def test_settled_lowest_and_highest_of_a_steady_wave():
    t = np.arange(0, 40e-9, 5e-12)
    wave = 0.6 + 0.25 * np.sin(2 * np.pi * 1.4e9 * t)
    assert endbands.settled_lowest(t, wave, 2e-9, 40e-9) == pytest.approx(0.35, abs=1e-3)
    assert endbands.settled_highest(t, wave, 2e-9, 40e-9) == pytest.approx(0.85, abs=1e-3)


def test_settled_extremes_count_an_early_dip_and_peak():
    t = np.arange(0, 40e-9, 5e-12)
    wave = 0.6 + 0.25 * np.sin(2 * np.pi * 1.4e9 * t) - 0.2 * ((t > 6e-9) & (t < 7e-9))
    assert endbands.settled_lowest(t, wave, 2e-9, 40e-9) == pytest.approx(0.15, abs=1e-3)
    assert endbands.settled_lowest(t, wave, 8e-9, 40e-9) == pytest.approx(0.35, abs=1e-3)
    assert endbands.settled_highest(t, -wave, 2e-9, 40e-9) == pytest.approx(-0.15, abs=1e-3)


def test_unsettled_extremes_read_nan():
    t = np.arange(0, 40e-9, 5e-12)
    wave = 0.25 * np.sin(2 * np.pi * 1.4e9 * t)
    rising = wave + 1.0 - 0.5 * np.exp(-t / 20e-9)
    assert math.isnan(endbands.settled_highest(t, rising, 2e-9, 40e-9))
    assert not math.isnan(endbands.settled_lowest(t, rising, 2e-9, 40e-9))
    assert math.isnan(endbands.settled_lowest(t, -rising, 2e-9, 40e-9))


def test_settled_extremes_need_the_whole_window():
    t = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(MeasureError):
        endbands.settled_lowest(t, np.zeros_like(t), 2e-9, 40e-9)
    with pytest.raises(MeasureError):
        endbands.settled_lowest(t, np.zeros_like(t), 20e-9, 10e-9)


def test_lowest_after_the_start():
    t = np.arange(0, 10e-9, 1e-11)
    v = 0.5 + 0.1 * np.sin(2 * np.pi * 1e9 * t) - 0.3 * (t < 2e-9)
    assert endbands.lowest_after(t, v, 0.0) == pytest.approx(0.1, abs=1e-3)
    assert endbands.lowest_after(t, v, 2e-9) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasureError):
        endbands.lowest_after(t, v, 20e-9)


def test_both_states_take_the_lower():
    free = {"t1": 0.45, "si": 0.31}
    locked = {"t1": 0.33, "si": 0.52}
    assert endbands.both_states(free, locked) == {"t1": 0.33, "si": 0.31}
    assert endbands.both_states(locked, free) == {"t1": 0.33, "si": 0.31}
    assert math.isnan(endbands.both_states(free, {"t1": math.nan, "si": 0.5})["t1"])
    with pytest.raises(MeasureError):
        endbands.both_states(free, {"t1": 0.4})


def test_predicted_f0_at_dac_63_and_the_locking_band():
    f0 = {f"b{band}_d32": 300e6 * 1.08 ** band for band in (0, 4, 8, 12, 15)}
    f0 |= {"b0_d63": 300e6 * 1.10, "b15_d63": 300e6 * 1.08 ** 15 * 1.16}
    assert endbands.predicted_high(f0, 0) == pytest.approx(330e6)
    assert endbands.predicted_high(f0, 15) == pytest.approx(300e6 * 1.08 ** 15 * 1.16)
    assert endbands.predicted_high(f0, 6) == pytest.approx(300e6 * 1.08 ** 6 * 1.124)
    assert endbands.predicted_high(f0, 10) == pytest.approx(300e6 * 1.08 ** 10 * 1.14)
    # 700 MHz at DAC 63 lies nearest band 9 (681 MHz) against band 10 (738 MHz)
    assert endbands.locking_band(f0, 700e6) == 9
    assert endbands.locking_band(f0, 730e6) == 10
    assert endbands.locking_band(f0, 100e6) == 0 and endbands.locking_band(f0, 5e9) == 15
    with pytest.raises(MeasureError):
        endbands.predicted_high({"b0_d32": 300e6, "b0_d63": 330e6, "b15_d63": 1e9}, 4)


def test_predicted_f0_follows_the_shape_of_every_band():
    # every band at the own temperature, with an uneven step at band 10; the other temperature runs 2 % slower
    # at band 0 and 6 % slower at band 15
    shape = {f"b{band}_d32": 300e6 * 1.07 ** band * (1.12 if band >= 10 else 1.0) for band in range(16)}
    scale = {0: 0.98, 8: 0.98 - 0.04 * 8 / 15, 15: 0.94}
    f0 = {f"b{band}_d32": shape[f"b{band}_d32"] * scale[band] for band in (0, 8, 15)}
    f0 |= {"b0_d63": f0["b0_d32"] * 1.2, "b15_d63": f0["b15_d32"] * 1.2}
    assert endbands.predicted_high(f0, 10, shape) == pytest.approx(shape["b10_d32"] * (0.98 - 0.04 * 10 / 15) * 1.2)
    assert endbands.predicted_high(f0, 8, shape) == pytest.approx(f0["b8_d32"] * 1.2)
    # the shape's step at band 10 moves the pick that the logarithm's straight line would make
    target = shape["b10_d32"] * (0.98 - 0.04 * 10 / 15) * 1.2
    assert endbands.locking_band(f0, target, shape) == 10
    assert endbands.locking_band(f0, target) != 10


def test_worst_picks_and_spreads_nan():
    assert endbands.worst([0.4, 0.2, 0.3], min) == 0.2
    assert endbands.worst([0.2, 0.4, 0.3], max) == 0.4
    assert math.isnan(endbands.worst([0.4, math.nan], min))
    with pytest.raises(MeasureError):
        endbands.worst([], min)


def test_injection_summary_in_either_order():
    lowest = {"cold": {"t1": 0.45, "si": 0.31}, "hot": {"t1": 0.33, "si": 0.52}}
    highest = {"cold": {"gi1": 1.7, "gi2": 1.75}, "hot": {"gi1": 1.9, "gi2": 1.6}}
    summary = endbands.injection_summary(lowest, highest)
    assert summary["headroom"] == {"cold": 0.31, "hot": 0.33}
    assert summary["gate"] == {"cold": 1.75, "hot": 1.9}
    assert summary["drains"] == {"t1": 0.33, "si": 0.31}
    assert summary["headroom_min"] == 0.31
    assert summary["gate_max"] == 1.9
    swapped = endbands.injection_summary({"cold": lowest["hot"], "hot": lowest["cold"]},
                                         {"cold": highest["hot"], "hot": highest["cold"]})
    assert swapped["headroom_min"] == 0.31 and swapped["gate_max"] == 1.9
    # the corner's own temperature runs free only, without gates
    summary = endbands.injection_summary(lowest | {"own": {"t1": 0.29, "si": 0.4}}, highest)
    assert summary["headroom"]["own"] == 0.29 and summary["headroom_min"] == 0.29
    assert summary["drains"] == {"t1": 0.29, "si": 0.31} and set(summary["gate"]) == {"cold", "hot"}


def injection_raw(t, f_ring, gate_top):
    ring_p, ring_n = pair(t, f_ring)
    clock = np.sin(2 * np.pi * endbands.INJECTION_FIN * t)
    columns = {"v(o1p)": ring_p, "v(o1n)": ring_n, "v(ckin_p)": 0.15 + 0.15 * clock, "v(ckin_n)": 0.15 - 0.15 * clock,
               "v(xring.t1)": 0.5 + 0.2 * np.sin(2 * np.pi * 2 * f_ring * t),
               "v(xring.gi1)": gate_top - 0.9 + 0.9 * clock}
    data = np.column_stack([t, *columns.values()])
    return Raw("test", "Transient Analysis", "real", ["time", *columns], ["time"] + ["voltage"] * len(columns), data)


def test_injection_figures_of_a_locked_ring():
    t = np.arange(0, endbands.INJECTION_NS * 1e-9 + 1e-10, 5e-12)
    lowest, highest, f0, spread = endbands.injection_figures(injection_raw(t, 700e6, 1.85), {"t1": "lower"}, ["gi1"],
                                                             1.8)
    assert lowest == {"t1": pytest.approx(0.3, abs=2e-3)}
    assert highest == {"gi1": pytest.approx(1.85, abs=2e-3)}
    assert f0 == pytest.approx(700e6, rel=1e-3)
    assert spread < 0.1
    # 0.7 MHz off, the phase moves 360 deg x 0.7 MHz a ns over the six whole cycles in the window's second half
    _, _, _, spread = endbands.injection_figures(injection_raw(t, 700.7e6, 1.85), {"t1": "lower"}, ["gi1"], 1.8)
    assert spread == pytest.approx(360 * 0.7e6 * 6 / 700.7e6, abs=0.02)
    lowest, highest, f0, spread = endbands.injection_figures(injection_raw(t, 900e6, 1.85), {"t1": "lower"}, ["gi1"],
                                                             1.8)
    assert f0 == pytest.approx(900e6, rel=1e-3)
    assert spread > endbands.LOCK_SPREAD_DEG
    assert lowest == {"t1": pytest.approx(0.3, abs=2e-3)} and highest == {"gi1": pytest.approx(1.85, abs=2e-3)}
    # a source on vdd reads vdd less its drain's highest voltage
    lowest, *_ = endbands.injection_figures(injection_raw(t, 700e6, 1.85), {"t1": "upper"}, ["gi1"], 1.8)
    assert lowest == {"t1": pytest.approx(1.8 - 0.7, abs=2e-3)}


def test_locked_only_keeps_drains_of_a_locked_ring():
    assert endbands.locked_only({"t1": 0.4, "si": 0.3}, 1.0) == {"t1": 0.4, "si": 0.3}
    unlocked = endbands.locked_only({"t1": 0.4, "si": 0.3}, endbands.LOCK_SPREAD_DEG + 0.1)
    assert all(math.isnan(value) for value in unlocked.values()) and set(unlocked) == {"t1", "si"}


# netlist

def test_spice_values():
    assert endbands.spice_value("8f") == pytest.approx(8e-15, rel=1e-9, abs=0)
    assert endbands.spice_value("1.5p") == pytest.approx(1.5e-12, rel=1e-9, abs=0)
    assert endbands.spice_value("8e-15") == pytest.approx(8e-15, rel=1e-9, abs=0)
    assert endbands.spice_value("10meg") == pytest.approx(1e7)
    assert endbands.spice_value("2m") == pytest.approx(2e-3)
    for garbled in ("{2*c}", "f8", ""):
        with pytest.raises(endbands.BenchError):
            endbands.spice_value(garbled)


def test_current_sources_are_nmos_on_vtail_to_the_rail():
    sources = endbands.current_sources(body())
    assert sources == {"xm1t": "t1", "xm1d0": "nd10", "xm2t": "t2", "xmis": "si", "xmbs": "nb0"}


def test_current_sources_either_end_first():
    # magic may name a source before its drain
    swapped = body(RING.replace("xm1d0 nd10 vtail vss vss", "xm1d0 vss vtail nd10 vss"))
    assert endbands.current_sources(swapped)["xm1d0"] == "nd10"
    # a device with neither end on the rail is no current source
    assert "xmcas" not in endbands.current_sources(body())


def test_current_sources_missing_fail():
    with pytest.raises(endbands.BenchError):
        endbands.current_sources(body(RING.replace("vtail vss vss sky130_fd_pr__nfet",
                                                   "vbias vss vss sky130_fd_pr__nfet")))


def test_injection_gates_are_reached_from_the_injection_inputs():
    assert endbands.injection_gates(body()) == ["gi1", "gi2"]
    # a gate no longer coupled to inj_n is not an injection gate
    assert endbands.injection_gates(body(RING.replace("xc2i inj_n gi2", "xc2i inj_x gi2"))) == ["gi1"]
    with pytest.raises(endbands.BenchError):
        endbands.injection_gates(body(RING.replace("xc1i inj_p", "xc1i inj_x").replace("xc2i inj_n", "xc2i inj_y")))
    # extracted wiring from inj_p to a ring input carries no injection
    coupled = RING.replace("cwt1 t1 vss 4f", "cwx inj_p o2p 0.3f")
    assert endbands.injection_gates(body(coupled)) == ["gi1", "gi2"]


def test_wire_capacitors_of_the_ring_nodes():
    wire = endbands.wire_capacitors(body())
    assert [name for name, *_ in wire] == ["cwo1p", "cwo1n", "cwo2p", "cwo2pb", "cwo2n"]
    assert wire[1][1:3] == ("0", "o1n") and wire[4][1:3] == ("o2n", "0")
    loads = endbands.node_loads(wire)
    assert loads == dict.fromkeys(endbands.RING_NODES, pytest.approx(8e-15, rel=1e-9, abs=0))
    # a capacitor between two ring nodes loads both, and one to vdd counts as to ground
    coupled = endbands.wire_capacitors(body(RING.replace("cwt1 t1 vss 4f", "cwx o1p o2n 2f\ncwy o1n vdd 1f")))
    assert coupled[-2][1:] == ("o1p", "o2n", pytest.approx(2e-15, rel=1e-9, abs=0))
    assert coupled[-1][1:3] == ("o1n", "0")
    assert endbands.node_loads(coupled)["o2n"] == pytest.approx(10e-15, rel=1e-9, abs=0)


def test_wire_capacitors_missing_or_garbled_fail():
    with pytest.raises(endbands.BenchError):
        endbands.wire_capacitors(body(RING.replace("cwo1n vss o1n 8f\n", "")))
    with pytest.raises(endbands.BenchError):
        endbands.wire_capacitors(body(RING.replace("cwo1n vss o1n 8f", "cwo1n vss o1n {c}")))
    with pytest.raises(endbands.BenchError):
        endbands.wire_capacitors(body(RING.replace("cwo2n o2n vss 8e-15", "cwo2n o2n vss 0")))
    # the top level cannot reach a net inside the block, so a capacitor to one is taken to ground
    inside = endbands.wire_capacitors(body(RING.replace("cwt1 t1 vss 4f", "cwt1 t1 o1p 4f")))
    assert inside[-1][1:] == ("0", "o1p", pytest.approx(4e-15, rel=1e-9, abs=0))
    assert endbands.node_loads(inside)["o1p"] == pytest.approx(12e-15, rel=1e-9, abs=0)


def test_top_wire_reads_the_top_level():
    text = (Path(__file__).resolve().parent / "cases/analog_top.sp").read_text()
    with pytest.raises(endbands.BenchError):
        # the test case carries wire on o1p alone
        endbands.top_wire(text)
    full = text.replace("cw_o1p o1p vss 6f",
                        "cw_o1p o1p vss 6f\ncw_o1n o1n vss 6f\ncw_o2p o2p vss 6f\ncw_o2n o2n vss 7f")
    assert endbands.top_wire(full).splitlines() == ["cwtop_cw_o1p o1p 0 6e-15", "cwtop_cw_o1n o1n 0 6e-15",
                                                    "cwtop_cw_o2p o2p 0 6e-15", "cwtop_cw_o2n o2n 0 7e-15"]


# deck

def test_phase_buffers_at_their_middle_codes():
    ports = "inp inn out tu4 tu3 tu2 tu1 tu0 td4 td3 td2 td1 td0 vdd vss".split()
    lines = endbands.phase_buffers(ports).splitlines()
    assert lines[0] == "xb_ph0 o1p o1n ph0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 phase_buf"
    assert [line.split()[1:4] for line in lines] == [["o1p", "o1n", "ph0"], ["o2p", "o2n", "ph90"],
                                                     ["o1n", "o1p", "ph180"], ["o2n", "o2p", "ph270"]]
    narrower = "inp inn out tu3 tu2 tu1 tu0 td3 td2 td1 td0 vdd vss".split()
    assert endbands.phase_buffers(narrower).splitlines()[2] == "xb_ph180 o1n o1p ph180 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf"
    # the single-ended buffer of the first ring is refused
    single = "in out tu4 tu3 tu2 tu1 tu0 td4 td3 td2 td1 td0 vdd vss".split()
    for broken in (ports + ["en"], [port for port in ports if port != "td1"], ["inp", "inn", "out", "vdd", "vss"],
                   single):
        with pytest.raises(endbands.BenchError):
            endbands.phase_buffers(broken)


def test_ring_ports_are_checked():
    endbands.check_ring_ports(endbands.subckt_lines(RING, "ring_core")[0])
    with pytest.raises(endbands.BenchError):
        endbands.check_ring_ports(endbands.subckt_lines(RING.replace(" inj_en band3", " band3"), "ring_core")[0])


def test_header_temperature_is_replaced_once():
    assert ".temp -40\n" in endbands.header_at(HEADER, -40.0)
    assert ".temp 27" not in endbands.header_at(HEADER, 125.0)


def test_header_without_one_temperature_fails():
    with pytest.raises(endbands.BenchError):
        endbands.header_at(HEADER.replace(".temp 27\n", ""), -40.0)
    with pytest.raises(endbands.BenchError):
        endbands.header_at(HEADER + ".temp 50\n", -40.0)


def test_code_lines_set_band_and_dac_bits():
    lines = endbands.code_lines(8, 63, 1.8)
    assert "alter vb3 dc=1.8" in lines and "alter vb0 dc=0" in lines
    assert all(f"alter vd{bit} dc=1.8" in lines for bit in range(6))
    lines = endbands.code_lines(1, 32, 1.71)
    assert "alter vb0 dc=1.71" in lines and "alter vb1 dc=0" in lines
    assert "alter vd5 dc=1.71" in lines and "alter vd4 dc=0" in lines


def test_own_runs_follow_each_other():
    runs = {run.name: run for run in endbands.own_runs()}
    assert len(runs) == 16 + 3 * len(endbands.END_BANDS) + 2
    assert (runs["b8_d0"].reference, runs["b8_d63"].reference) == ("b8_d32", "b8_d32")
    assert runs["b0_d32"].reference == "probe"
    assert runs["b9_d32"].reference == "b8_d32"
    assert (runs["b15_d0"].dac, runs["b15_d63"].dac) == (0, 63)
    assert runs["b15_d63"].reference == "b15_d32" and runs["b15_d32_doubled"].load == "doubled"
    names = [run.name for run in endbands.own_runs()]
    assert all(names.index(run.reference) < names.index(run.name) for run in runs.values() if run.reference != "probe")


def test_other_runs_follow_their_own_period():
    periods = {run.name: 1e-9 * (run.band + 1) for run in endbands.own_runs()}
    runs = endbands.other_runs(periods)
    names = [run.name for run in runs]
    assert names.count("b8_d32") == 1 and "b9_d32" not in names and "b8_d63" not in names
    assert {"b0_d0", "b15_d63", "b15_d32_doubled"} <= set(names)
    assert all(run.reference == periods[run.name] for run in runs)


def test_run_lines_scale_the_step_and_length():
    wire = [("cwo1p", "o1p", "0", 8e-15), ("cwx", "o1n", "o2n", 2e-15)]
    run = endbands.Run("b3_d32", 3, 32, "", 2e-9, 0.8, 1.25)
    text = "\n".join(endbands.run_lines(run, wire, 1.8))
    assert "let step = 2.000000e-09 / 62.5000" in text
    cycles = endbands.SETTLE_EDGES + endbands.MEASURED_CYCLES + endbands.SPARE_CYCLES
    assert f"let stop = 2.000000e-09 * {cycles / 0.8:.4f}" in text
    assert f"meas tran rise_a when d=0 rise={endbands.SETTLE_EDGES}" in text
    assert "alter cdbl_cwo1p 0" in text and "alter cdbl_cwx 0" in text and "write b3_d32.raw" in text
    chained = endbands.run_lines(endbands.Run("b4_d32", 4, 32, "doubled", "b3_d32", 1.0, 1.2), wire, 1.8)
    assert "let step = $p_b3_d32 / 60.0000" in chained
    assert "alter cdbl_cwo1p 8e-15" in chained and "alter cdbl_cwx 2e-15" in chained
    assert 'set p_b4_d32 = "$&p"' in chained
    longer = "\n".join(endbands.run_lines(endbands.Run("b4_d32", 4, 32, "", 1e-9, 0.95, 1.05, settle=20), wire, 1.8))
    assert f"let stop = 1.000000e-09 * {(20 + endbands.MEASURED_CYCLES + endbands.SPARE_CYCLES) / 0.95:.4f}" in longer
    assert "meas tran rise_a when d=0 rise=20" in longer and "rise=23" in longer and "/ 3" in longer


def test_clock_points_start_in_the_middle_and_keep_the_period():
    points = endbands.clock_points(1.4e9, 3e-9)
    assert points[0] == (0.0, 0.3) and points[1] == (endbands.CLOCK_START, 0.3)
    highs = [when for (when, level), (_, before) in zip(points[1:], points) if level == 0.6 and before != 0.6]
    falls = [when for (when, level), (_, before) in zip(points[1:], points) if level == 0.6 and before == 0.6]
    assert np.diff(highs) == pytest.approx(1 / 1.4e9)
    # high from the middle of the rising edge to the start of the falling edge, half a period
    assert np.array(falls[:3]) - np.array(highs[:3]) + endbands.CLOCK_EDGE / 2 == pytest.approx(0.5 / 1.4e9)
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))
    inverted = endbands.pwl_vector(points[:3], 0.6)
    assert inverted.startswith("[ 0.000000e+00 0.3 ") and inverted.endswith(" 0 ]")


def test_deck_holds_every_run():
    runs = endbands.own_runs()
    wire = endbands.wire_capacitors(body())
    text = endbands.deck(HEADER, "* cells", "* loads", 1.8, runs, wire, ["t1", "si"])
    assert "write b15_d63.raw v(o1p) v(o1n) v(xring.t1) v(xring.si)" in text
    assert "write b0_d63.raw v(o1p) v(o1n)\n" in text and "save v(o1p) v(o1n) v(xring.t1) v(xring.si)" in text
    for run in runs:
        assert f"write {run.name}.raw" in text
    assert text.count("\ntran ") == len(runs) + 1
    assert "cdbl_cwo1p o1p 0 8e-15" in text and "cdbl_cwo1n 0 o1n 8e-15" in text
    assert ".tran" not in text and "injection.raw" not in text
    again = endbands.deck(HEADER, "* cells", "* loads", 1.8, endbands.other_runs({run.name: 1e-9 for run in runs}),
                          wire)
    assert "p_probe" not in again


def test_injection_deck_runs_the_clock_with_injection_on():
    wire = endbands.wire_capacitors(body())
    text = endbands.injection_deck(HEADER, "* cells", "* loads", 1.71, 11, wire, ["v(o1p)", "v(xring.t1)"])
    assert text.count("\ntran ") == 1 and "write injection.raw v(o1p) v(xring.t1)" in text
    assert "alter @ven[pwl] = [ 0 1.71 1 1.71 ]" in text
    assert ".ic v(inj_p)={0.5*vdd} v(inj_n)={0.5*vdd}" in text
    assert "alter vb3 dc=1.71" in text and "alter vb2 dc=0" in text and "alter vb0 dc=1.71" in text
    assert all(f"alter vd{bit} dc=1.71" in text for bit in range(6))
    assert "alter cdbl_cwo1p 0" in text
    assert f"tran {endbands.step_ps(1.4e9)}p {endbands.INJECTION_NS:g}n" in text
    assert max(len(line) for line in text.splitlines()) <= endbands.CONTROL_LINE_MAX


def test_injection_deck_refuses_a_clock_too_long_for_one_line(monkeypatch):
    wire = endbands.wire_capacitors(body())
    monkeypatch.setattr(endbands, "INJECTION_NS", 120.0)
    with pytest.raises(endbands.BenchError):
        endbands.injection_deck(HEADER, "* cells", "* loads", 1.71, 11, wire, ["v(o1p)"])


# pmos injection, DAC carries, saturation and start-up

PMOS_INJECTION = RING.replace("xm1i t1 gi1 si vss sky130_fd_pr__nfet_01v8", "xm1i t1 gi1 sp vdd sky130_fd_pr__pfet_01v8") \
    .replace("xm2i t2 gi2 si vss sky130_fd_pr__nfet_01v8", "xm2i t2 gi2 sp vdd sky130_fd_pr__pfet_01v8") \
    .replace("xmis si vtail vss vss sky130_fd_pr__nfet_01v8", "xmis sp vbpr vdd vdd sky130_fd_pr__pfet_01v8") \
    .replace(".ends ring_core", "xmpr vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1\n.ends ring_core")


def test_upper_sources_are_pmos_on_vbpr_to_vdd():
    assert endbands.upper_sources(body(PMOS_INJECTION)) == {"xmpc": "vtail", "xmis": "sp"}
    assert endbands.upper_sources(body()) == {"xmpc": "vtail"}


def test_injection_devices_of_either_type():
    nmos = endbands.injection_devices(body())
    assert [(device["name"], device["gate"], device["source"]) for device in nmos] == [("xm1i", "gi1", "si"),
                                                                                       ("xm2i", "gi2", "si")]
    pmos = endbands.injection_devices(body(PMOS_INJECTION))
    assert [(device["name"], device["source"], device["bulk"]) for device in pmos] == [("xm1i", "sp", "vdd"),
                                                                                       ("xm2i", "sp", "vdd")]
    assert endbands.injection_gates(body(PMOS_INJECTION)) == ["gi1", "gi2"]
    vectors = endbands.device_vectors(pmos)
    assert vectors["xm2i", "vdsat"] == "@m.xring.xm2i.msky130_fd_pr__pfet_01v8[vdsat]"
    assert len(vectors) == 4


def test_across_a_source_on_either_rail():
    t = np.linspace(0, 1e-9, 11)
    raw = Raw("test", "Transient Analysis", "real", ["time", "v(xring.sp)"], ["time", "voltage"],
              np.column_stack([t, np.full_like(t, 1.3)]))
    assert endbands.across(raw, "sp", "upper", 1.71) == pytest.approx(np.full_like(t, 0.41))
    assert endbands.across(raw, "sp", "lower", 1.71) == pytest.approx(np.full_like(t, 1.3))


def test_saturation_margin_is_the_least_vds_over_vdsat():
    t = np.linspace(0, 10e-9, 1001)
    vds = 0.5 + 0.2 * np.sin(2 * np.pi * 1e9 * t)
    vdsat = np.full_like(t, 0.2)
    assert endbands.saturation_margin(t, vds, vdsat, 2e-9, 8e-9) == pytest.approx(0.1, abs=1e-3)
    # a device conducting backwards reads below zero by its reverse vds and vdsat together
    assert endbands.saturation_margin(t, vds - 0.6, vdsat, 2e-9, 8e-9) == pytest.approx(-0.5, abs=1e-3)
    # only the window counts
    dip = np.where(t < 1e-9, -1.0, vds)
    assert endbands.saturation_margin(t, dip, vdsat, 2e-9, 8e-9) == pytest.approx(0.1, abs=1e-3)
    with pytest.raises(MeasureError):
        endbands.saturation_margin(t, vds, vdsat, 9.99e-9, 12e-9)
    broken = vds.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        endbands.saturation_margin(t, broken, vdsat, 2e-9, 8e-9)


def test_dac_f0_through_three_codes():
    f0 = {"b8_d0": 500e6, "b8_d32": 600e6, "b8_d63": 690e6}
    found = endbands.dac_f0(f0, (0, 1, 32, 63))
    assert found[0] == pytest.approx(500e6) and found[32] == pytest.approx(600e6) and found[63] == pytest.approx(690e6)
    assert 500e6 < found[1] < 500e6 + 100e6 / 32 * 1.2
    with pytest.raises(MeasureError):
        endbands.dac_f0({"b8_d0": 500e6, "b8_d32": 600e6}, (1,))


def test_carry_schedule_locks_steps_and_moves_on():
    period = 2e-9
    codes, clock, steps, stop = endbands.carry_schedule({1: 500e6, 3: 505e6, 5: 510e6}, period)
    lock = endbands.CARRY_LOCK_NS * 1e-9
    observe, settle = endbands.CARRY_OBSERVE_CYCLES * period, endbands.CARRY_SETTLE_CYCLES * period
    assert steps == [(lock, 1), (pytest.approx(lock + observe + settle), 3),
                     (pytest.approx(lock + 2 * (observe + settle)), 5)]
    assert [code for _, code in codes] == [1, 2, 3, 4, 5, 6]
    assert codes[1][0] == lock and codes[2][0] == pytest.approx(lock + observe)
    assert clock == [(0.0, 1000e6), (pytest.approx(lock + observe), 1010e6),
                     (pytest.approx(lock + 2 * observe + settle), 1020e6)]
    assert stop == pytest.approx(steps[-1][0] + observe)
    with pytest.raises(MeasureError):
        endbands.carry_schedule({}, period)


def test_carry_codes_are_every_step_where_two_segments_switch():
    assert endbands.CARRY_CODES[0] == 1 and endbands.CARRY_CODES[-1] == 61 and len(endbands.CARRY_CODES) == 31
    assert 31 in endbands.CARRY_CODES and 15 in endbands.CARRY_CODES and 32 not in endbands.CARRY_CODES


def test_input_points_follow_the_schedule():
    points = endbands.input_points([(0.0, 1e9), (5e-9, 2e9)], 8e-9)
    rises = [when - endbands.CARRY_INPUT_EDGE for (when, level), (_, before) in zip(points[1:], points)
             if level == endbands.CLOCK_HIGH and before == 0.0]
    assert rises[:6] == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9], abs=1e-15)
    assert np.diff(rises[5:]) == pytest.approx(0.5e-9)
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))


def test_buffered_codes_drive_every_dac_line():
    text = endbands.buffered_codes(endbands.TOP)
    for bit in range(6):
        assert f"xbd{bit} cdac{bit} 0 0 vdd vdd dac{bit} sky130_fd_sc_hd__buf_2" in text
        assert f"vd{bit} dac{bit} 0 0" not in text
    with pytest.raises(endbands.BenchError):
        endbands.buffered_codes(endbands.TOP.replace("vd3 dac3 0 0", "vd3 dac3 0 1.8"))


def test_carry_deck_and_start_deck(monkeypatch):
    monkeypatch.setattr(endbands, "kit_cell", lambda name: f"* {name}\n")
    wire = endbands.wire_capacitors(body())
    text = endbands.carry_deck(HEADER, "* cells", "* loads", 1.8, {1: 500e6, 3: 505e6}, 2e-9, wire, ["v(o1p)"])
    assert "vc_cdac0 cdac0 0 pwl(" in text and "xbd5 cdac5 0 0 vdd vdd dac5" in text
    assert "alter vd" not in text and "alter vb3 dc=1.8" in text and "alter vb0 dc=0" in text
    assert "alter @ven[pwl] = [ 0 1.8 1 1.8 ]" in text and "write carry.raw v(o1p)" in text
    # the clock is written into the netlist, never by a long alter line, which ngspice drops
    assert "vsp srcp 0 pwl(\n+ 0.000000e+00 0\n+ 6.000000e-11 0.6" in text and "alter @vsp" not in text
    assert "vsp srcp 0 pwl(0 0 1 0)" not in text and text.count("vsn srcn 0 pwl(") == 1
    long = endbands.carry_deck(HEADER, "* cells", "* loads", 1.8, {code: 600e6 for code in endbands.CARRY_CODES},
                               1.6e-9, wire, ["v(o1p)"])
    assert max(len(line) for line in long.splitlines()) < 2000
    assert "vc_cdac0 cdac0 0 pwl(\n+ 0.000000e+00 1.8\n+ " in long
    start = endbands.start_deck(HEADER, "* cells", "* loads", 1.8, 1.6e-9, wire)
    assert ".ic" not in start and "ikick 0 o1p pwl(" in start
    assert "alter vd5 dc=1.8" in start and "alter vd4 dc=0" in start and "alter vb3 dc=1.8" in start
    assert "write start.raw v(o1p) v(o1n) v(o2p) v(o2n)" in start


def stepped_ring(t, f_ring, steps):
    """A ring at f_ring whose phase against its own clock jumps by degrees at each (time, degrees)."""
    delay = sum(np.where(t >= when, degrees / 360.0 / f_ring, 0.0) for when, degrees in steps)
    return pair(t - delay, f_ring)


def test_carry_phase_steps_of_known_jumps():
    f_ring = 500e6
    t = np.arange(0, 60e-9, 5e-12)
    clock = np.sin(2 * np.pi * 2 * f_ring * t)
    clock_edges = endbands.differential_edges(t, clock, -clock)
    ring = endbands.differential_edges(t, *stepped_ring(t, f_ring, [(20.5e-9, 3.0), (40.5e-9, -1.5)]))
    found = endbands.carry_phase_steps(ring, clock_edges, [20.1e-9, 40.1e-9], 1 / f_ring)
    assert found[0] == (pytest.approx(3.0, abs=0.05), pytest.approx(0.0, abs=0.05))
    assert found[1][0] == pytest.approx(1.5, abs=0.05)
    # a step measured too late misses the jump
    late = endbands.carry_phase_steps(ring, clock_edges, [26e-9], 1 / f_ring)
    assert late[0][0] == pytest.approx(0.0, abs=0.05)
    # a ring still moving before the step shows its spread
    drifting = endbands.differential_edges(t, *pair(t, f_ring * 1.002))
    assert endbands.carry_phase_steps(drifting, clock_edges, [30e-9], 1 / f_ring)[0][1] > 0.5
    with pytest.raises(MeasureError):
        endbands.carry_phase_steps(ring, clock_edges, [1e-9], 1 / f_ring)


def test_largest_carry_step_in_either_order():
    assert endbands.largest_carry_step({31: (2.1, 0.1), 15: (1.2, 0.2)}) == (31, 2.1)
    assert endbands.largest_carry_step({15: (1.2, 0.2), 31: (2.1, 0.1)}) == (31, 2.1)
    lower, value = endbands.largest_carry_step({15: (1.2, 6.0), 31: (2.1, 0.1)})
    assert lower == 31 and math.isnan(value)
    with pytest.raises(MeasureError):
        endbands.largest_carry_step({})


def quadrature_ring(t, f_ring, lag_deg, amplitude=0.8):
    first = np.sin(2 * np.pi * f_ring * t)
    second = np.sin(2 * np.pi * f_ring * t - np.radians(lag_deg))
    return 0.9 + amplitude * first, 0.9 - amplitude * first, 0.9 + amplitude * second, 0.9 - amplitude * second


def test_start_figures_and_verdict():
    t = np.arange(0, 30e-9, 5e-12)
    frequency, swing, lag = endbands.start_figures(t, *quadrature_ring(t, 600e6, 90.0))
    assert frequency == pytest.approx(600e6, rel=1e-3)
    assert swing == pytest.approx(1.6, abs=0.01)
    assert lag == pytest.approx(90.0, abs=0.5)
    assert endbands.start_verdict(frequency, swing, lag, 600e6, 1.7) == 1
    # stage 2 ahead of stage 1, a weak swing, or the wrong frequency each fail
    _, _, ahead = endbands.start_figures(t, *quadrature_ring(t, 600e6, 270.0))
    assert ahead == pytest.approx(270.0, abs=0.5)
    assert endbands.start_verdict(frequency, swing, ahead, 600e6, 1.7) == 0
    assert endbands.start_verdict(frequency, 1.4, lag, 600e6, 1.7) == 0
    assert endbands.start_verdict(frequency, swing, lag, 620e6, 1.7) == 0
    # a ring that never ran
    still = np.full_like(t, 0.9)
    figures = endbands.start_figures(t, still, still, still, still)
    assert all(math.isnan(value) for value in figures)
    assert endbands.start_verdict(*figures, 600e6, 1.7) == 0


def test_dac_gain_over_the_span():
    assert endbands.dac_gain_pct(500e6, 600e6, 689.0e6) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(MeasureError):
        endbands.dac_gain_pct(0.0, 600e6, 690e6)


def test_extracted_devices_named_either_end_first():
    swapped = PMOS_INJECTION.replace("xm2i t2 gi2 sp vdd", "xm2i sp gi2 t2 vdd").replace("xmis sp vbpr vdd vdd",
                                                                                         "xmis vdd vbpr sp vdd")
    assert endbands.upper_sources(body(swapped)) == {"xmpc": "vtail", "xmis": "sp"}
    devices = {device["name"]: device for device in endbands.injection_devices(body(swapped))}
    assert (devices["xm1i"]["source"], devices["xm1i"]["swapped"]) == ("sp", False)
    assert (devices["xm2i"]["source"], devices["xm2i"]["drain"], devices["xm2i"]["swapped"]) == ("sp", "t2", True)
    t = np.linspace(0, 1e-9, 5)
    vectors = endbands.device_vectors(devices.values())
    names = ["time", *(f"v({vector})" for vector in vectors.values())]
    data = np.column_stack([t] + [np.full_like(t, -0.4 if quantity == "vds" else 0.1) for _, quantity in vectors])
    raw = Raw("test", "Transient Analysis", "real", names, ["time"] + ["voltage"] * len(vectors), data)
    assert endbands.forward_vds(raw, devices["xm2i"], vectors) == pytest.approx(np.full_like(t, 0.4))
    assert endbands.forward_vds(raw, devices["xm1i"], vectors) == pytest.approx(np.full_like(t, -0.4))


def test_node_capacitance_from_the_doubled_wiring():
    # a node of 300 fF with 60 fF of wiring: doubled, f0 falls by 300 / 360
    found = endbands.node_capacitance({"o1p": 60e-15, "o1n": 62e-15}, 900e6, 900e6 * 300 / 360)
    assert found["o1p"] == pytest.approx(300e-15) and found["o1n"] == pytest.approx(310e-15)
    with pytest.raises(MeasureError):
        endbands.node_capacitance({"o1p": 60e-15}, 900e6, 950e6)


def test_margin_load_lines_scale_with_the_doubled_run():
    wire = [("cwo1p", "o1p", "0", 6e-14)]
    lines = endbands.load_lines(wire, "margin")
    assert lines == ["let c_cwo1p = 6e-14 * 0.15 / ($p_b15_d32_doubled / $p_b15_d32 - 1)",
                     "alter cdbl_cwo1p = $&c_cwo1p"]
    assert endbands.load_lines(wire, "doubled") == ["alter cdbl_cwo1p 6e-14"]
    assert endbands.load_lines(wire) == ["alter cdbl_cwo1p 0"]
    runs = [run.name for run in endbands.own_runs()]
    assert runs.index("b15_d32") < runs.index("b15_d32_doubled") < runs.index("b15_d32_margin")
    others = [run.name for run in endbands.other_runs({name: 1e-9 for name in runs})]
    assert others.index("b15_d32_doubled") < others.index("b15_d32_margin")
