import math

import numpy as np
import pytest

from conftest import write_raw
from waveform import (MeasureError, crossings, cycle_slips, decode_bus, differential_edges, first_high,
                      output_phase, peak_to_peak, read_raw, read_raw_plots, wrap)

VDD = 1.8
FIN = 1.4e9
TIN = 1 / FIN


# raw reader on ngspice's own files

def test_binary_raw_from_ngspice(pulse_run):
    raw = read_raw(pulse_run / "pulse_binary.raw")
    assert raw.names == ["time", "v(in)", "v(out)", "v(xfilter.m)", "i(vin)"]
    assert raw.plotname == "Transient Analysis"
    assert np.allclose(crossings(raw.time, raw.find("in"), 0.9), [1.05e-9, 5.25e-9, 9.45e-9], atol=1e-15)
    assert np.allclose(crossings(raw.time, raw.find("in"), 0.9, rising=False), [3.15e-9, 7.35e-9], atol=1e-15)
    assert raw.time[0] == 0 and raw.time[-1] == pytest.approx(10e-9)

    # the filter's middle node lies between its input and output
    middle = raw.find("m")
    assert np.all(middle <= raw.find("in").max() + 1e-9)
    assert middle[-1] > raw.find("out")[-1]


def test_ascii_raw_matches_binary(pulse_run):
    binary = read_raw(pulse_run / "pulse_binary.raw")
    ascii_ = read_raw(pulse_run / "pulse_ascii.raw")
    assert ascii_.names == binary.names
    assert np.allclose(ascii_.data, binary.data, rtol=1e-12, atol=1e-24)


@pytest.mark.parametrize("name", ["filter_binary.raw", "filter_ascii.raw"])
def test_complex_raw_from_ngspice(pulse_run, name):
    # 2 kohm into 1 pF, so the pole is at 79.6 MHz and 159.2 MHz is twice it
    raw = read_raw(pulse_run / name)
    assert raw.names == ["frequency", "v(out)"] and raw.data.dtype.kind == "c"
    frequency = raw.scale.real
    assert np.allclose(frequency, [1e6, 80.07747e6, 159.15494e6], rtol=1e-6)
    expected = 1 / (1 + 2j * np.pi * frequency * 2e3 * 1e-12)
    assert np.allclose(raw.find("out"), expected, rtol=1e-9)
    with pytest.raises(MeasureError, match="not time"):
        raw.time


def test_written_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    columns = [time, 0.1 * np.arange(11), -np.arange(11.0)]
    for binary in (True, False):
        path = write_raw(tmp_path / f"round_{binary}.raw", ["time", "v(a)", "b"], columns, binary=binary)
        raw = read_raw(path)
        assert np.allclose(raw["v(a)"], columns[1], rtol=1e-14, atol=0)
        assert np.allclose(raw.find("b"), columns[2], rtol=1e-14, atol=0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_empty_raw_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut", [1, 8, 800])
def test_truncated_binary_fails(pulse_run, tmp_path, cut):
    content = (pulse_run / "pulse_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-cut])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_truncated_ascii_fails(pulse_run, tmp_path):
    content = (pulse_run / "pulse_ascii.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[: len(content) * 2 // 3])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 1", b"No. Points: x"),
    (b"No. Variables: 5", b"No. Variables: 4"),
    (b"Flags: real", b"Flags: unknown"),
    (b"\t2\tv(out)", b"\t7\tv(out)"),
    (b"Binary:", b"Bogus"),
])
def test_garbled_header_fails(pulse_run, tmp_path, old, new):
    content = (pulse_run / "pulse_binary.raw").read_bytes()
    assert old in content
    (tmp_path / "bad.raw").write_bytes(content.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "bad.raw")


def test_garbled_values_fail(pulse_run, tmp_path):
    content = (pulse_run / "pulse_ascii.raw").read_bytes()
    start = content.index(b"Values:")
    garbled = content[:start] + content[start:].replace(b"e-", b"q-", 1)
    (tmp_path / "bad.raw").write_bytes(garbled)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "bad.raw")


def test_random_bytes_fail(tmp_path):
    (tmp_path / "noise.raw").write_bytes(np.random.default_rng(1).bytes(4096))
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "noise.raw")


def test_trailing_bytes_fail(pulse_run, tmp_path):
    content = (pulse_run / "pulse_binary.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(content + b"\x01\x02\x03")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "long.raw")


def test_non_finite_data_fails(tmp_path):
    path = write_raw(tmp_path / "nan.raw", ["time", "v(a)"], [[0, 1, 2], [0, math.nan, 1]])
    with pytest.raises(MeasureError, match="non-finite"):
        read_raw(path)


def test_backward_time_fails(tmp_path):
    path = write_raw(tmp_path / "back.raw", ["time", "v(a)"], [[0, 2, 1], [0, 1, 2]])
    with pytest.raises(MeasureError, match="backwards"):
        read_raw(path)


def test_several_plots_need_a_choice(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 1]], plotname="first")
    write_raw(path, ["time", "v(a)"], [[0, 1], [2, 2]], binary=False, plotname="second")
    assert [plot.plotname for plot in read_raw_plots(path)] == ["first", "second"]
    with pytest.raises(MeasureError, match="2 plots"):
        read_raw(path)
    assert read_raw(path, plot=1)["v(a)"][0] == 2


# vector names

def names_raw(path, names, kinds=None):
    columns = [np.arange(3.0)] + [np.full(3, float(index)) for index in range(1, len(names))]
    return read_raw(write_raw(path, names, columns, kinds=kinds))


@pytest.mark.parametrize("query", ["ph0", "v(ph0)", "PH0", "V(ph0)"])
def test_find_plain_and_wrapped(tmp_path, query):
    for index, stored in enumerate(("v(ph0)", "ph0")):
        raw = names_raw(tmp_path / f"names{index}.raw", ["time", "v(lock)", stored])
        assert raw.find(query)[0] == 2


def test_find_below_subcircuit(tmp_path):
    raw = names_raw(tmp_path / "names.raw", ["time", "v(xtop.xbuf.ph0)", "v(xtop.ph0b)"])
    assert raw.find("ph0")[0] == 1
    assert raw.find("ph0b")[0] == 2
    assert raw.matches["ph0"] == "v(xtop.xbuf.ph0)"


def test_find_prefers_top_level(tmp_path):
    raw = names_raw(tmp_path / "names.raw", ["time", "v(xtop.ph0)", "v(ph0)"])
    assert raw.find("ph0")[0] == 2


def test_find_ambiguous_fails(tmp_path):
    raw = names_raw(tmp_path / "names.raw", ["time", "v(xa.ph0)", "v(xb.ph0)"])
    with pytest.raises(MeasureError, match="ambiguous"):
        raw.find("ph0")


def test_find_skips_currents_and_missing(tmp_path):
    raw = names_raw(tmp_path / "names.raw", ["time", "i(lock)", "lock#branch"], kinds=["time", "current", "current"])
    with pytest.raises(MeasureError, match="no voltage"):
        raw.find("lock")


def test_find_rejects_partial_names(tmp_path):
    raw = names_raw(tmp_path / "names.raw", ["time", "v(xph0)", "v(ph00)"])
    with pytest.raises(MeasureError):
        raw.find("ph0")


# crossings

def test_crossings_of_a_sine():
    period = 1.6e-9
    t = np.linspace(0, 4 * period, 801)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * t / period - 0.3)
    delay = 0.3 / (2 * np.pi) * period
    rising = crossings(t, v, 0.9)
    falling = crossings(t, v, 0.9, rising=False)
    assert np.allclose(rising, delay + period * np.arange(4), atol=period * 1e-4)
    assert np.allclose(falling, delay + period * (np.arange(4) + 0.5), atol=period * 1e-4)


def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25), [1.25])
    assert np.allclose(crossings(t, v, 0.25, rising=False), [3.75])
    assert np.allclose(crossings(t, v, 0.75), [1.75])


def test_crossings_count_a_touch_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 1.0), [1.0])
    assert np.allclose(crossings(t, v, 1.0, rising=False), [3.0])


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 1, 2], [0, math.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


def test_differential_edges():
    t = np.linspace(0, 3 * TIN, 301)
    positive = 0.9 + 0.3 * np.sin(2 * np.pi * FIN * t)
    negative = 0.9 - 0.3 * np.sin(2 * np.pi * FIN * t)
    rising = differential_edges(t, positive, negative)
    falling = differential_edges(t, positive, negative, rising=False)
    assert np.allclose(rising, [TIN, 2 * TIN], atol=TIN * 1e-4)
    assert np.allclose(falling, [0.5 * TIN, 1.5 * TIN, 2.5 * TIN], atol=TIN * 1e-4)
    assert np.allclose(differential_edges(t, negative, positive), falling)


# bus decoding

def test_decode_bus_msb_first():
    t = np.array([0.0, 1.0, 1.1, 3.0])
    high = np.full(4, VDD)
    low = np.zeros(4)
    step = np.array([0, 0, VDD, VDD])
    bits = [high, low, step, low, low, low]
    assert list(decode_bus(t, bits, [0.5, 2.0], VDD)) == [32, 40]
    assert list(decode_bus(t, bits[::-1], [0.5, 2.0], VDD)) == [1, 5]


def test_decode_bus_threshold_is_half_vdd():
    t = np.array([0.0, 1.0])
    assert decode_bus(t, [np.full(2, 0.91)], [0.5], VDD)[0] == 1
    assert decode_bus(t, [np.full(2, 0.89)], [0.5], VDD)[0] == 0


# phase of a divide-by-two

def input_edges(count=200, start=0.1e-9):
    return start + TIN * np.arange(count)


@pytest.mark.parametrize("lag, expected", [(0.25, 45.0), (0.75, 135.0), (1.25, 225.0), (1.9, 342.0)])
def test_phase_of_a_lagging_output(lag, expected):
    edges = input_edges()
    outputs = edges[0] + TIN * (2 * np.arange(90) + lag)
    times, phase = output_phase(outputs, edges)
    assert np.allclose(times, outputs)
    assert np.allclose(phase, expected, atol=1e-9)


def test_phase_drift_of_a_slow_output():
    edges = input_edges()
    # each output cycle 1 % of an input cycle long, so 1.8 output degrees a cycle
    outputs = edges[0] + TIN * (0.1 + 2.01 * np.arange(90))
    _, phase = output_phase(outputs, edges)
    assert np.allclose(np.diff(phase), 1.8, atol=1e-9)
    assert phase[0] == pytest.approx(18.0)


def test_phase_drops_edges_outside_the_input():
    edges = input_edges(20)
    outputs = edges[0] + TIN * (2 * np.arange(-2, 14) + 0.5)
    times, phase = output_phase(outputs, edges)
    assert len(times) == 10 and times[0] == pytest.approx(edges[0] + 0.5 * TIN)
    assert np.allclose(phase, 90.0)


def test_phase_needs_rising_edges():
    with pytest.raises(MeasureError):
        output_phase([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        output_phase([2.0, 1.0], [0.0, 1.0, 2.0, 3.0])


@pytest.mark.parametrize("phase, slips", [
    ([0, 90, 179, 90, 0, -179, 0], 0),
    ([0, 60, 120, 180, 240, 300, 360, 420, 540], 3),
    ([0, -60, -120, -180, -240, -300, -360, -420, -540], 3),
    ([20, 20, 200, 200], 1),
    ([20, 200, 20], 2),
    ([20, 380, 380], 2),
    ([], 0),
])
def test_cycle_slips(phase, slips):
    assert cycle_slips(phase) == slips


@pytest.mark.parametrize("phase, centre, slips", [
    ([50, 26, 206, 200], None, 0),
    ([50, 26, 206, 200], 20, 1),
    ([-50, -26, -206, -200], -20, 1),
    ([120, 150, 200, 200], 20, 0),
    ([100, 60, 25, 20], 200, 0),
    ([80, 120, 190, 200], 20, 1),
])
def test_cycle_slips_against_a_lock_state(phase, centre, slips):
    assert cycle_slips(phase, centre=centre) == slips


@pytest.mark.parametrize("values, expected", [
    ([1, 5, 3], 4), ([5, 1, 3], 4), ([3, 1, 5], 4), ([-2, -7], 5), ([-7, -2], 5),
])
def test_peak_to_peak(values, expected):
    assert peak_to_peak(values) == expected


def test_peak_to_peak_of_nothing_fails():
    with pytest.raises(MeasureError):
        peak_to_peak([])


@pytest.mark.parametrize("angle, expected", [(30, 30), (150, -30), (-150, 30), (210, 30), (90, -90)])
def test_wrap(angle, expected):
    assert wrap(angle) == pytest.approx(expected)


def test_first_high():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert first_high(t, np.array([0, 0, VDD, VDD]), VDD) == pytest.approx(1.5)
    assert first_high(t, np.array([VDD, 0, VDD, VDD]), VDD) == 0.0
    assert first_high(t, np.zeros(4), VDD) is None
