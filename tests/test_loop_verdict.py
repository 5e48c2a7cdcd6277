import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_raw
from loop_verdict import (adler_phase, beat_frequency, crossing_from_phases, flip_code, indices_between,
                          locking_range, loop_figures, main, preset_code, transition_gap, transitions_between)
from waveform import MeasureError, crossings, differential_edges, output_phase, read_raw

VDD = 1.8
FIN = 1.4e9
TIN = 1 / FIN


# closed loop on written waveforms

# the DAC rises from the preset one code at a time, turns at 33 and is held at 32 once the flag rises
CLIMB = tuple((10e-9 + 12e-9 * n if n else 0.0, 24 + n) for n in range(10)) + ((140e-9, 32),)
CROSSING = 32.3


def square(rises, falls, grid, vdd=VDD, rise=40e-12):
    """CMOS wave from edge times crossing vdd/2, sampled on a grid that holds every corner."""
    marks = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    corners_t = [0.0]
    corners_v = [vdd if marks and marks[0][1] == 0 else 0.0]
    for time, high in marks:
        corners_t += [time - rise / 2, time + rise / 2]
        corners_v += [vdd * (1 - high), vdd * high]
    corners_t.append(grid[-1])
    corners_v.append(corners_v[-1])
    points = np.union1d(grid, [time for time in corners_t if 0 <= time <= grid[-1]])
    return points, np.interp(points, corners_t, corners_v)


def write_loop(path, phase, lock_steps=((150e-9, 1),), dac_steps=CLIMB, cycles=300, names=None,
               done_steps=((5e-9, 1),)):
    """A divide-by-two record: phase(j) in output degrees for output cycle j."""
    start = 0.2e-9
    end = start + 2 * cycles * TIN + 0.5e-9
    grid = np.arange(0, end, TIN / 25)
    in_rises = start + TIN * np.arange(2 * cycles + 1)
    out_rises = np.array([start + 2 * j * TIN + phase(j) / 180 * TIN for j in range(cycles)])
    out_falls = np.append((out_rises[:-1] + out_rises[1:]) / 2, out_rises[-1] + TIN)
    waves = {
        "ckin_p": square(in_rises, in_rises + TIN / 2, grid),
        "ph0": square(out_rises, out_falls, grid),
    }
    times = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    columns = {name: np.interp(times, *wave) for name, wave in waves.items()}
    columns["ckin_n"] = VDD - columns["ckin_p"]

    def steps(changes):
        value = np.zeros(len(times))
        for when, level in changes:
            value[times >= when] = level
        return value

    columns["lock"] = VDD * steps(lock_steps)
    columns["done"] = VDD * steps(done_steps)
    code = steps(dac_steps).astype(int)
    for bit in range(6):
        columns[f"dac{bit}"] = VDD * ((code >> bit) & 1)
    names = names or {}
    order = ["ckin_p", "ckin_n", "ph0", "lock", "done"] + [f"dac{bit}" for bit in range(5, -1, -1)]
    write_raw(path, ["time"] + [names.get(name, f"v({name})") for name in order],
              [times] + [columns[name] for name in order])
    return path


def settling(j):
    return 20.0 + 30.0 * math.exp(-j / 30.0)


def verdict_of(path, **options):
    options = {"preset_dac": 24, "crossing_code": CROSSING, "direction": 1, **options}
    return loop_figures(read_raw(path), FIN, VDD, **options)


def figures_of(path, **options):
    return verdict_of(path, **options)[0]


def test_loop_locks(tmp_path):
    figures, reasons, (times, codes) = verdict_of(write_loop(tmp_path / "loop.raw", settling))
    final = [settling(j) for j in range(199, 300)]
    start = np.mean([settling(j) for j in range(4)]) - np.mean(final)
    assert reasons == [] and figures["locked"] == 1
    assert figures["slips"] == 0 and figures["slips_total"] == 0
    assert figures["phase_pp_deg"] == pytest.approx(max(final) - min(final), abs=1e-6)
    assert figures["phase_start_deg"] == pytest.approx(start, abs=1e-6)
    assert figures["dac_start"] == 24 and figures["dac_end"] == 32
    assert codes == list(range(24, 34)) + [32]
    assert times[1] == pytest.approx(22e-9, abs=TIN / 20)
    # turning points 33 and 32
    assert figures["dac_end_mean"] == 32.5 and figures["turning_points"] == 2
    # from the entry at 5 ns
    assert figures["lock_time_ns"] == pytest.approx(145.0, abs=0.03)


@pytest.mark.parametrize("step", [180.0, -180.0])
def test_loop_slip_during_acquisition(tmp_path, step):
    # the start error wraps to the nearer lock state, and with the later step the last
    # output edge falls past the last input edge, so the window moves by one cycle
    def slipped(j):
        return settling(j) + (step if j >= 50 else 0.0) + 180.0
    figures = figures_of(write_loop(tmp_path / "loop.raw", slipped))
    plain = figures_of(write_loop(tmp_path / "plain.raw", settling))
    assert figures["phase_start_deg"] == pytest.approx(plain["phase_start_deg"], abs=0.01)
    assert figures["slips_total"] == 1 and figures["slips"] == 0 and figures["locked"] == 1


def test_loop_free_running(tmp_path):
    figures = figures_of(write_loop(tmp_path / "loop.raw", lambda j: 20.0 + 5.0 * j))
    assert figures["slips"] == 2 and figures["slips_total"] == 8
    assert figures["phase_pp_deg"] == pytest.approx(500.0, abs=1e-6)
    assert figures["locked"] == 0


def test_loop_dead_ring(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling, names={"ph0": "v(ph0)"})
    raw = read_raw(path)
    raw.data[:, raw.names.index("v(ph0)")] = 0.3
    figures, reasons, _ = loop_figures(raw, FIN, VDD, 24, CROSSING, 1)
    assert figures["locked"] == 0 and figures["slips"] == 0
    assert math.isnan(figures["phase_pp_deg"]) and math.isnan(figures["phase_start_deg"])
    assert any("output edges" in reason for reason in reasons)


def test_loop_slip_in_window(tmp_path):
    figures = figures_of(write_loop(tmp_path / "loop.raw", lambda j: 20.0 + (180.0 if j >= 250 else 0.0)))
    assert figures["slips"] == 1 and figures["locked"] == 0


def test_loop_slip_in_the_first_half_of_the_window(tmp_path):
    # 80 cycles before the end: inside a window of 100 cycles, outside one of 50
    path = write_loop(tmp_path / "loop.raw", lambda j: 20.0 + (180.0 if j >= 220 else 0.0))
    assert figures_of(path)["locked"] == 0
    assert figures_of(path, window=50)["locked"] == 1


@pytest.mark.parametrize("swing, locked", [(6.0, 0), (4.0, 1), (-6.0, 0), (-4.0, 1), (9.0, 0)])
def test_loop_phase_wander(tmp_path, swing, locked):
    # a ramp over the window, rising or falling
    figures = figures_of(write_loop(tmp_path / "loop.raw", lambda j: 20.0 + 2 * swing * max(0, j - 199) / 100))
    assert figures["phase_pp_deg"] == pytest.approx(2 * abs(swing), abs=1e-6)
    assert figures["locked"] == locked


def test_loop_wander_before_the_last_half_of_the_window(tmp_path):
    # 12 degrees over cycles 200 to 240, still after: a window of 50 cycles would miss it
    path = write_loop(tmp_path / "loop.raw", lambda j: 20.0 + 0.3 * min(max(j - 200, 0), 40))
    assert figures_of(path)["phase_pp_deg"] == pytest.approx(12.0, abs=1e-6)
    assert figures_of(path)["locked"] == 0


def test_loop_lock_flag_drop_in_window(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling, lock_steps=((150e-9, 1), (400e-9, 0), (402e-9, 1)))
    figures = figures_of(path)
    assert figures["locked"] == 0 and figures["lock_time_ns"] == pytest.approx(145.0, abs=0.03)


def test_loop_lock_flag_drop_before_window(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling, lock_steps=((150e-9, 1), (200e-9, 0), (250e-9, 1)))
    figures = figures_of(path)
    assert figures["locked"] == 1 and figures["lock_time_ns"] == pytest.approx(145.0, abs=0.03)


def test_loop_never_flagged(tmp_path):
    figures, reasons, _ = verdict_of(write_loop(tmp_path / "loop.raw", settling, lock_steps=()))
    assert figures["locked"] == 0 and math.isnan(figures["lock_time_ns"])
    assert any("lock flag" in reason for reason in reasons)


def test_loop_no_entry(tmp_path):
    figures, reasons, _ = verdict_of(write_loop(tmp_path / "loop.raw", settling, done_steps=()))
    assert figures["locked"] == 0 and math.isnan(figures["lock_time_ns"])
    assert any("entry" in reason for reason in reasons)


@pytest.mark.parametrize("preset, crossing, direction, locked", [
    (24, 32.3, 1, 1), (24, 32.0, 1, 1), (24, 31.9, 1, 0), (24, 32.3, -1, 0),
])
def test_loop_preset_distance_and_side(tmp_path, preset, crossing, direction, locked):
    path = write_loop(tmp_path / "loop.raw", settling)
    figures, reasons, _ = verdict_of(path, preset_dac=preset, crossing_code=crossing, direction=direction)
    assert figures["locked"] == locked
    assert locked or any("preset" in reason for reason in reasons)


def test_loop_from_above(tmp_path):
    down = tuple((10e-9 + 12e-9 * n if n else 0.0, 41 - n) for n in range(10)) + ((140e-9, 33),)
    path = write_loop(tmp_path / "loop.raw", settling, dac_steps=down)
    figures = figures_of(path, preset_dac=41, crossing_code=32.6, direction=-1)
    assert figures["locked"] == 1 and figures["dac_end_mean"] == 32.5
    assert figures_of(path, preset_dac=41, crossing_code=32.6, direction=1)["locked"] == 0


def test_loop_preset_not_where_the_dac_starts(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling)
    figures, reasons, _ = verdict_of(path, preset_dac=23, crossing_code=31.5)
    assert figures["locked"] == 0 and any("starts at 24" in reason for reason in reasons)


@pytest.mark.parametrize("crossing, locked", [(34.0, 1), (34.1, 0), (31.0, 1), (30.9, 0)])
def test_loop_end_code_within_one_and_a_half_codes(tmp_path, crossing, locked):
    # the DAC climbs from 22, turns at 33 and ends at 32, so its turning points average 32.5
    climb = tuple((10e-9 + 10e-9 * n if n else 0.0, 22 + n) for n in range(12)) + ((140e-9, 32),)
    path = write_loop(tmp_path / "loop.raw", settling, dac_steps=climb)
    assert figures_of(path, preset_dac=22, crossing_code=crossing)["locked"] == locked


def test_loop_dac_that_never_turns(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling, dac_steps=CLIMB[:-1])
    figures, reasons, _ = verdict_of(path)
    assert figures["locked"] == 0 and figures["turning_points"] == 1
    assert any("turning points" in reason for reason in reasons)


def test_loop_dac_bit_skew_is_no_change(tmp_path):
    raw = read_raw(write_loop(tmp_path / "loop.raw", settling))
    # dac3 falls 100 ps before the others as 31 turns to 32, a glitch to 23
    t = raw.time
    raw.data[(t >= 105.9e-9) & (t < 106e-9), raw.names.index("v(dac3)")] = 0.0
    assert np.count_nonzero((t >= 105.9e-9) & (t < 106e-9)) >= 2
    _, _, (_, codes) = loop_figures(raw, FIN, VDD, 24, CROSSING, 1)
    assert codes == list(range(24, 34)) + [32]


def test_loop_names_below_a_subcircuit(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling, names={"ph0": "v(xip.ph0)", "lock": "xip.xlogic.lock"})
    assert figures_of(path)["locked"] == 1


def test_loop_rejects_wrong_fin(tmp_path):
    raw = read_raw(write_loop(tmp_path / "loop.raw", settling))
    with pytest.raises(MeasureError, match="not at --fin"):
        loop_figures(raw, 1.0e9, VDD, 24, CROSSING, 1)


def test_loop_rejects_wrong_vdd(tmp_path):
    raw = read_raw(write_loop(tmp_path / "loop.raw", settling))
    with pytest.raises(MeasureError, match="vdd"):
        loop_figures(raw, FIN, 1.2, 24, CROSSING, 1)


# verdict on series

@pytest.mark.parametrize("codes, points, mean", [
    ([24, 25, 26, 27], [27], math.nan),
    (list(range(24, 34)) + [32], [33, 32], 32.5),
    (list(range(24, 35)) + [33, 34, 33], [34, 33, 34, 33], 33.5),
    ([40, 39, 38, 39, 38, 36], [38, 39, 36], 37.5),
    ([30, 30, 31, 31, 30], [31, 30], 30.5),
    ([30], [], math.nan),
])
def test_turning_points(codes, points, mean):
    from loop_verdict import end_code, turning_points
    assert turning_points(codes) == points
    assert end_code(codes) == pytest.approx(mean, nan_ok=True)


def test_end_code_is_a_mean_not_a_sum_or_the_last_point():
    from loop_verdict import end_code
    assert end_code([20, 30, 10]) == 20.0
    assert end_code([20, 40, 36]) == 38.0


def verdict_series(cycles=300, phase=lambda j: 20.0, flag_from=100, codes=None, **options):
    from loop_verdict import loop_verdict
    series = [phase(j) for j in range(cycles)]
    flags = [j >= flag_from for j in range(cycles)]
    options = {"preset": 24, "crossing": CROSSING, "direction": 1, **options}
    return loop_verdict(series, flags, codes or list(range(24, 34)) + [32], **options)


def test_verdict_known_answer():
    locked, reasons, figures = verdict_series()
    assert (locked, reasons) == (1, [])
    assert figures["dac_end_mean"] == 32.5 and figures["phase_pp_deg"] == 0.0


@pytest.mark.parametrize("at, locked", [(199, 1), (200, 0)])
def test_verdict_window_is_the_last_hundred_cycles(at, locked):
    # the last 101 edges of 300 are cycles 199 to 299, so a slip into cycle 200 lies inside
    assert verdict_series(phase=lambda j: 20.0 + (180.0 if j < at else 0.0))[0] == locked


@pytest.mark.parametrize("spread, locked", [(9.9, 1), (10.0, 0), (5.1, 1)])
def test_verdict_spread_limit(spread, locked):
    assert verdict_series(phase=lambda j: 20.0 + (spread if j == 250 else 0.0))[0] == locked


@pytest.mark.parametrize("flag_from, locked", [(199, 1), (201, 0)])
def test_verdict_flag_over_the_window(flag_from, locked):
    assert verdict_series(flag_from=flag_from)[0] == locked


@pytest.mark.parametrize("preset, direction, locked", [(24, 1, 1), (25, 1, 0), (41, -1, 1), (40, -1, 0)])
def test_verdict_preset_at_least_eight_codes_on_its_side(preset, direction, locked):
    codes = [preset, 32, 33, 32] if direction > 0 else [preset, 33, 32, 33]
    assert verdict_series(preset=preset, direction=direction, codes=codes, crossing=32.6 if direction < 0
                          else 32.3)[0] == locked


def test_verdict_random_sampler_trace():
    from loop_verdict import trace_verdict
    # written by tests/cases/random_sampler_trace.py: the behavioural loop with a seeded coin for a sampler
    locked, reasons, figures = trace_verdict(CASES / "random_sampler_trace.csv", 24, 32.4, 1)
    assert locked == 0
    assert any("turning points" in reason or "preset" in reason for reason in reasons)


def test_verdict_behavioural_trace_locks():
    from loop_verdict import trace_verdict
    # written by the same script with the behavioural sampler in place
    locked, reasons, _ = trace_verdict(CASES / "behavioural_trace.csv", 24, 32.4, 1)
    assert (locked, reasons) == (1, [])


@pytest.mark.parametrize("text", ["", "1.0,2.0,30\n", "1.0,2.0,30,2\n", "1.0,x,30,1\n2.0,1,30,1\n",
                                  "2.0,1,30,1\n1.0,1,30,1\n", "1.0,nan,30,1\n2.0,1,30,1\n"])
def test_trace_garbled(tmp_path, text):
    from loop_verdict import read_trace
    (tmp_path / "trace.csv").write_text(text)
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "trace.csv")


def test_trace_missing(tmp_path):
    from loop_verdict import read_trace
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "absent.csv")


# command line

LOOP_ARGS = ["--fin", "1.4e9", "--vdd", "1.8", "--preset-dac", "24", "--crossing-code", "32.3", "--direction", "up"]


def test_cli_on_ngspice_run(loop_run):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_verdict.py"), "loop",
                             str(loop_run / "loop.raw")] + LOOP_ARGS,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures)[:1] == ["locked"]
    assert {"locked", "slips", "phase_pp_deg", "dac_start", "dac_end", "dac_end_mean", "lock_time_ns",
            "phase_start_deg"} <= set(figures)
    assert figures["locked"] == "1" and figures["slips"] == "0"
    assert float(figures["phase_pp_deg"]) < 0.01
    assert (figures["dac_start"], figures["dac_end"]) == ("24", "32")
    assert "loop_verdict: dac_trace 24,33,32\n" in result.stderr
    assert "loop_verdict: dac_trace_ns " in result.stderr and ",150.1,200.1\n" in result.stderr
    assert float(figures["dac_end_mean"]) == 32.5
    assert float(figures["lock_time_ns"]) == pytest.approx(90.0, abs=1e-3)
    assert abs(float(figures["phase_start_deg"])) < 0.01
    assert "v(xdivider.ph0)" in result.stderr


def test_ngspice_run_phase_is_45_degrees(loop_run):
    raw = read_raw(loop_run / "loop.raw")
    edges = differential_edges(raw.time, raw.find("ckin_p"), raw.find("ckin_n"))
    assert edges[0] == pytest.approx(125e-12, abs=1e-15)
    _, phase = output_phase(crossings(raw.time, raw.find("ph0"), VDD / 2), edges)
    assert np.allclose(phase, 45.0, atol=1e-6)


def test_cli_missing_file(tmp_path, capsys):
    assert main(["loop", str(tmp_path / "absent.raw")] + LOOP_ARGS) != 0
    assert "locked" not in capsys.readouterr().out


def test_cli_truncated_file(loop_run, tmp_path, capsys):
    content = (loop_run / "loop.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[: len(content) - 1000])
    assert main(["loop", str(tmp_path / "cut.raw")] + LOOP_ARGS) != 0
    assert "locked" not in capsys.readouterr().out


def test_cli_missing_vector(tmp_path, capsys):
    path = write_loop(tmp_path / "loop.raw", settling, names={"lock": "v(lok)"})
    assert main(["loop", str(path)] + LOOP_ARGS) != 0
    captured = capsys.readouterr()
    assert "locked" not in captured.out and "lock" in captured.err


def test_cli_needs_a_crossing_and_a_direction(tmp_path):
    path = write_loop(tmp_path / "loop.raw", settling)
    for missing in ("--crossing-code", "--direction"):
        position = LOOP_ARGS.index(missing)
        with pytest.raises(SystemExit) as stop:
            main(["loop", str(path)] + LOOP_ARGS[:position] + LOOP_ARGS[position + 2:])
        assert stop.value.code != 0


def test_cli_prints_why_not_locked(tmp_path, capsys):
    path = write_loop(tmp_path / "loop.raw", settling)
    assert main(["loop", str(path), "--fin", "1.4e9", "--vdd", "1.8", "--preset-dac", "24", "--crossing-code",
                 "34.5", "--direction", "up"]) == 0
    captured = capsys.readouterr()
    assert "locked = 0" in captured.out and "not locked: the last two turning points" in captured.err


# operating point of the open-loop runs

def beating_edges(frequency, beat_with, depth, stop=80e-9, start=0.3e-9):
    """Rising edges of a ring at frequency (Hz) whose phase is modulated at its beat with beat_with, the period
    moving by depth (a fraction) peak."""
    beat = abs(frequency - beat_with)
    t = np.linspace(0, stop, 400001)
    phase = frequency * t + depth * frequency / (2 * np.pi * beat) * np.sin(2 * np.pi * beat * t + 0.7)
    return t[1:][np.diff(np.floor(phase + start * frequency)) > 0]


@pytest.mark.parametrize("frequency", [760e6, 655e6])
def test_beat_frequency_averages_whole_beats(frequency):
    edges = beating_edges(frequency, 700e6, 0.015)
    found = beat_frequency(edges, (5e-9, 80e-9), 700e6, 8)
    assert found == pytest.approx(frequency / 1e6, rel=3e-4)
    # the mean over a part of a beat period is off by more
    part = edges[(edges >= 5e-9) & (edges < 14e-9)]
    assert abs((len(part) - 1) / (part[-1] - part[0]) / frequency - 1) > 1e-3


def test_beat_frequency_of_a_steady_ring():
    edges = np.arange(0, 60) * 1.5e-9
    assert beat_frequency(edges, (5e-9, 80e-9), 700e6, 8) == pytest.approx(1e3 / 1.5)


def test_beat_frequency_shorter_than_a_beat():
    # 705 MHz beats with 700 MHz every 200 ns, so the whole window is used
    edges = np.arange(0, 40) / 705e6
    assert beat_frequency(edges, (0.0, 60e-9), 700e6, 8) == pytest.approx(705.0)


def test_beat_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        beat_frequency(np.arange(0, 5) * 1.5e-9, (0.0, 10e-9), 700e6, 8)


# crossing code and locking range

def test_adler_phase_known_answer():
    # half the range above zero detuning, sin 2 theta = 0.5: 15 degrees ahead
    assert adler_phase([40.0], 50.0, 30.0, 20.0)[0] == pytest.approx(35.0)
    assert adler_phase([20.0], 50.0, 30.0, 20.0)[0] == pytest.approx(65.0)
    with pytest.raises(MeasureError):
        adler_phase([55.0], 50.0, 30.0, 20.0)


@pytest.mark.parametrize("width", [12.0, 25.0, 40.0])
def test_locking_range_recovers_the_range(width):
    codes = [22, 28, 29, 30, 32, 33, 34]
    phases = adler_phase(codes, 47.0, 31.3, width)
    found, centre, residual = locking_range(codes, phases, 31.3)
    assert found == pytest.approx(width, rel=1e-4) and centre == pytest.approx(47.0, abs=1e-3)
    assert residual < 1e-3


def test_locking_range_two_codes():
    phases = adler_phase([22, 31], 10.0, 31.3, 25.0)
    assert locking_range([22, 31], phases, 31.3)[0] == pytest.approx(25.0, rel=1e-4)


def test_locking_range_rejects_a_phase_that_rises():
    codes = [22, 28, 30, 32, 34]
    with pytest.raises(MeasureError):
        locking_range(codes, -adler_phase(codes, 47.0, 31.3, 25.0), 31.3)
    with pytest.raises(MeasureError):
        locking_range([30, 30], [1.0, 2.0], 31.3)


@pytest.mark.parametrize("crossing, direction, preset", [(32.3, 1, 24), (32.0, 1, 24), (31.9, 1, 23),
                                                         (22.6, -1, 31), (23.0, -1, 31), (23.1, -1, 32)])
def test_preset_code(crossing, direction, preset):
    assert preset_code(crossing, direction) == preset
    assert (crossing - preset) * direction >= 8


def test_preset_code_inside_the_dac():
    with pytest.raises(MeasureError):
        preset_code(7.5, 1)
    with pytest.raises(MeasureError):
        preset_code(56.0, -1)


def test_residual_detuning_sign_and_scale():
    from loop_verdict import residual_detuning
    assert residual_detuning(29.94, 29.32, 28.0) == pytest.approx(0.62 / 28.0)
    assert residual_detuning(28.7, 29.32, 28.0) == pytest.approx(-0.62 / 28.0)
    with pytest.raises(MeasureError):
        residual_detuning(29.9, 29.3, 0.0)


# transitions of a sweep on the whole deck

def test_transitions_between_known_answer():
    decisions = {index: int(20 <= index < 84) for index in range(0, 128, 8)}
    assert transitions_between(decisions) == [(16, 24), (88, 80)]
    decisions = {index: int(21 <= index < 85) for index in range(128)}
    assert transitions_between(decisions) == [(20, 21), (85, 84)]


def test_transitions_between_wraps_and_skips_unresolved():
    decisions = {index: int(not 40 <= index < 104) for index in range(128)}
    decisions[104] = None
    assert transitions_between(decisions) == [(40, 39), (103, 105)]
    with pytest.raises(MeasureError):
        transitions_between({0: 1, 5: None})
    with pytest.raises(MeasureError):
        transitions_between({0: 1, 5: 2, 9: 0})


@pytest.mark.parametrize("pairs, gap", [([(20, 21), (85, 84)], 64), ([(85, 84), (20, 21)], 64),
                                        ([(125, 126), (62, 61)], 64), ([(20, 21), (86, 85)], 65)])
def test_transition_gap(pairs, gap):
    assert transition_gap(pairs) == gap


def test_transition_gap_needs_both_kinds():
    with pytest.raises(MeasureError):
        transition_gap([(20, 21), (84, 85)])


def test_indices_between():
    assert indices_between(16, 24) == [17, 18, 19, 20, 21, 22, 23]
    assert indices_between(120, 0) == [121, 122, 123, 124, 125, 126, 127]
    assert indices_between(5, 6) == []


@pytest.mark.parametrize("reads, found", [
    ({30: 0, 31: 0, 32: 1, 33: 1}, (31.5, True)),
    ({30: 1, 31: 0, 32: 0, 33: 0}, (30.5, False)),
    ({29: 0, 30: None, 31: 1}, (30.0, True)),
    ({30: 1, 31: 1, 32: 1}, None),
])
def test_flip_code(reads, found):
    assert flip_code(reads) == found


def test_flip_code_rejects_two_changes():
    with pytest.raises(MeasureError):
        flip_code({30: 0, 31: 1, 32: 0})


def test_nearest_flip_in_both_orders():
    from loop_verdict import nearest_flip
    assert nearest_flip({13: 29.5, 12: 27.5}, 29.32) == 13
    assert nearest_flip({12: 27.5, 13: 29.5}, 29.32) == 13
    assert nearest_flip({13: 31.5, 12: 27.5}, 29.32) == 12
    assert nearest_flip({13: 30.5, 12: 28.5}, 29.5) == 12
    with pytest.raises(MeasureError):
        nearest_flip({}, 29.3)


# crossing code from the ring's phase against the clock edge

PHASES = {20: 40.0, 26: 34.0, 27: 33.0, 28: 32.0, 30: 30.0, 31: 29.0, 32: 28.0}


def test_crossing_from_dac_steps_alone():
    from loop_verdict import crossing_from_phases
    reads = {29: 0, 30: 1, 31: 1, 32: 1}
    assert crossing_from_phases(PHASES, reads, []) == pytest.approx((29.5, 1.0))


def test_crossing_from_clock_steps_placed_by_phase():
    from loop_verdict import crossing_from_phases
    # the clock steps moved the ring's phase less than the DAC steps they stand for, and are placed by it
    steps = [(31.2, 0), (30.9, 0), (30.7, 0), (30.5, 0), (30.3, 1), (30.1, 1)]
    crossing, gap = crossing_from_phases(PHASES, {29: 0, 30: 1, 31: 1}, steps)
    assert crossing == pytest.approx(29.6) and gap == pytest.approx(0.2)


def test_crossing_placed_past_the_end_codes():
    from loop_verdict import crossing_from_phases
    crossing, gap = crossing_from_phases({30: 30.0, 31: 29.0}, {30: 1, 31: 1}, [(30.5, 0), (30.25, 1)])
    assert crossing == pytest.approx(29.625) and gap == pytest.approx(0.25)


def test_crossing_with_the_phase_rising_with_the_code():
    from loop_verdict import crossing_from_phases
    rising = {code: -phase for code, phase in PHASES.items()}
    assert crossing_from_phases(rising, {29: 0, 30: 1}, [(-30.5, 0), (-30.3, 1)])[0] == pytest.approx(29.6)


def test_crossing_in_a_small_overlap_of_two_runs():
    from loop_verdict import crossing_from_phases
    # a clock step placed at 30.1 reads 0 where DAC 30 read 1
    crossing, width = crossing_from_phases(PHASES, {29: 0, 30: 1, 31: 1}, [(29.9, 0), (29.7, 1)])
    assert crossing == pytest.approx(30.05) and width == pytest.approx(0.1)


@pytest.mark.parametrize("reads, steps", [
    ({29: 0, 30: 0}, []),
    ({29: 1, 30: 1}, [(31.5, 1)]),
    ({29: 1, 30: 0}, []),
    ({29: 0, 30: 1}, [(29.3, 0)]),
])
def test_crossing_fails_without_a_clean_flip(reads, steps):
    from loop_verdict import crossing_from_phases
    with pytest.raises(MeasureError):
        crossing_from_phases(PHASES, reads, steps)


def test_crossing_needs_a_phase_that_moves_one_way():
    from loop_verdict import crossing_from_phases
    with pytest.raises(MeasureError):
        crossing_from_phases({28: 32.0, 29: 33.0, 30: 30.0}, {29: 0, 30: 1}, [])


# the specification's two runs: the model's settling run and the reference cycles on transistors

def model_run(theta_of, lock_at=900e-9, finish_at=1050e-9, entry=90e-9, codes=None, stop=1.2e-6):
    """A settling run of the model: theta in radians on a 0.1 ns grid, the logic's events and the DAC bus."""
    t = np.arange(0.0, stop, 0.1e-9)
    theta = np.array([theta_of(x) for x in t])
    events = {"d_done": [(0.0, 0), (entry, 1)], "d_lock": [(0.0, 0), (lock_at, 1)],
              "d_finish": [(0.0, 0)] + ([(finish_at, 1)] if finish_at else [])}
    codes = codes or [(0.0, 0), (5e-9, 24)] + [(entry + 91e-9 * n, 24 + n) for n in range(1, 10)] + [(950e-9, 32)]
    return t, theta, events, codes


def settled_theta(x):
    return math.radians(24.0 - 30.0 * math.exp(-x / 3e-9))


def test_settling_run_locks():
    from loop_verdict import settling_figures
    t, theta, events, bus = model_run(settled_theta)
    figures, reasons, codes = settling_figures(t, theta, events, bus, FIN, 24, CROSSING, 1)
    assert reasons == [] and figures["locked"] == 1
    assert codes == list(range(24, 34)) + [32]
    assert figures["dac_end_mean"] == 32.5 and figures["turning_points"] == 2
    assert figures["lock_time_ns"] == pytest.approx(810.0)
    assert figures["phase_pp_deg"] < 1e-3 and figures["slips"] == 0


def test_settling_run_judged_up_to_the_finish():
    from loop_verdict import settling_figures
    # a slip after the finish is not judged; one before it is
    def slipped(when):
        return lambda x: settled_theta(x) + (math.pi if x > when else 0.0)
    t, theta, events, bus = model_run(slipped(1.1e-6))
    assert settling_figures(t, theta, events, bus, FIN, 24, CROSSING, 1)[0]["locked"] == 1
    t, theta, events, bus = model_run(slipped(1.0e-6))
    figures, reasons, _ = settling_figures(t, theta, events, bus, FIN, 24, CROSSING, 1)
    assert figures["locked"] == 0 and figures["slips"] == 1


def test_settling_run_output_phase_sign():
    from loop_verdict import cycle_phases
    t = np.arange(0.0, 20e-9, 0.1e-9)
    times, phase = cycle_phases(t, np.radians(0.5 * t / 1e-9), 2e-9, 12e-9, FIN)
    # cycles of two input periods, a leading ring's phase falls
    assert len(times) == 8 and times[1] - times[0] == pytest.approx(2 / FIN)
    assert phase[0] == pytest.approx(-1.0) and phase[1] == pytest.approx(-1.0 - 0.5 * 2 / FIN / 1e-9)
    with pytest.raises(MeasureError):
        cycle_phases(t, t, 2e-9, 30e-9, FIN)


def test_settling_run_ends_far_from_the_crossing():
    from loop_verdict import settling_figures
    codes = [(0.0, 24)] + [(100e-9 + 91e-9 * n, 24 + n) for n in range(1, 5)] + [(600e-9, 27)]
    t, theta, events, bus = model_run(settled_theta, codes=codes)
    figures, reasons, _ = settling_figures(t, theta, events, bus, FIN, 24, CROSSING, 1)
    assert figures["locked"] == 0 and figures["dac_end_mean"] == 27.5
    assert any("turning points average 27.50" in reason for reason in reasons)


def test_settling_run_from_above():
    from loop_verdict import settling_figures
    codes = [(0.0, 41)] + [(100e-9 + 91e-9 * n, 41 - n) for n in range(1, 10)] + [(950e-9, 33)]
    t, theta, events, bus = model_run(settled_theta, codes=codes)
    figures, reasons, _ = settling_figures(t, theta, events, bus, FIN, 41, CROSSING, -1)
    assert figures["locked"] == 1 and figures["dac_end_mean"] == 32.5
    # the same trace judged as a climb from below reads 0
    assert settling_figures(t, theta, events, bus, FIN, 41, CROSSING, 1)[0]["locked"] == 0


def test_settling_run_unfinished_or_garbled():
    from loop_verdict import settling_figures
    t, theta, events, bus = model_run(settled_theta, finish_at=None)
    figures, reasons, _ = settling_figures(t, theta, events, bus, FIN, 24, CROSSING, 1)
    assert figures["locked"] == 0 and any("finish never rose" in reason for reason in reasons)
    del events["d_lock"]
    with pytest.raises(MeasureError):
        settling_figures(t, theta, events, bus, FIN, 24, CROSSING, 1)
    t, theta, events, bus = model_run(settled_theta)
    with pytest.raises(MeasureError):
        settling_figures(t, theta, events, [(0.0, None), (1e-6, 30)], FIN, 24, CROSSING, 1)
    with pytest.raises(MeasureError):
        settling_figures(t, theta[:-5], events, bus, FIN, 24, CROSSING, 1)


def test_flag_over_cycles_needs_the_whole_cycle():
    from loop_verdict import flag_over_cycles
    trace = [(0.0, 0), (2.5e-9, 1), (6.2e-9, 0), (6.4e-9, 1)]
    assert flag_over_cycles(trace, [0.0, 2e-9, 4e-9, 6e-9, 8e-9]) == [False, False, True, False]
    assert flag_over_cycles(trace, [2.5e-9, 4e-9]) == [True]


def test_codes_between():
    from loop_verdict import codes_between
    bus = [(0.0, 0), (5e-9, 24), (10e-9, 25), (20e-9, 25), (30e-9, 24)]
    assert codes_between(bus, 6e-9, 40e-9) == [24, 25, 24]
    assert codes_between(bus, 6e-9, 15e-9) == [24, 25]
    with pytest.raises(MeasureError):
        codes_between([(1e-9, 24)], 0.5e-9, 2e-9)


@pytest.mark.parametrize("codes, crossing, locked", [([32, 31, 32], 32.3, 1), ([33, 32], 32.3, 1),
                                                     ([32, 33, 34], 32.3, 0), ([31, 30], 32.3, 0),
                                                     ([30, 31], 31.4, 1), ([29], 31.4, 0)])
def test_reference_dac_near_the_crossing(codes, crossing, locked):
    from loop_verdict import reference_verdict
    result, reasons, figures = reference_verdict([20.0] * 81, codes, crossing, 80)
    assert result == locked and figures["dac_offset_max"] == pytest.approx(max(abs(c - crossing) for c in codes))


def test_reference_phase_and_slips():
    from loop_verdict import reference_verdict
    wobble = [20.0 + 4.9 * math.sin(j) for j in range(81)]
    assert reference_verdict(wobble, [32], 32.3, 80)[0] == 1
    wide = [20.0 + 5.1 * math.sin(j) for j in range(81)]
    result, reasons, figures = reference_verdict(wide, [32], 32.3, 80)
    assert result == 0 and figures["phase_pp_deg"] > 10
    slipped = [20.0 + (180.0 if j > 40 else 0.0) for j in range(81)]
    result, reasons, figures = reference_verdict(slipped, [32], 32.3, 80)
    assert result == 0 and figures["slips"] == 1
    result, reasons, _ = reference_verdict([20.0] * 40, [32], 32.3, 80)
    assert result == 0 and any("only 40 output edges" in reason for reason in reasons)
    with pytest.raises(MeasureError):
        reference_verdict([20.0] * 81, [], 32.3, 80)
    with pytest.raises(MeasureError):
        reference_verdict([20.0] * 81, [32], math.nan, 80)


def test_reference_run_from_a_raw(tmp_path):
    from loop_verdict import reference_figures
    # entered at 5 ns at code 32, one update to 33 after eight logic clocks
    steps = ((0.0, 32), (5e-9 + 8 * 16 * TIN, 33))
    path = write_loop(tmp_path / "reference.raw", lambda j: 20.0, lock_steps=((0.0, 0),), dac_steps=steps, cycles=90)
    figures, reasons, codes = reference_figures(read_raw(path), FIN, VDD, 32.3)
    assert reasons == [] and figures["locked"] == 1 and codes == [32, 33]
    assert figures["dac_offset_max"] == pytest.approx(0.7)
    # started three codes off
    steps = ((0.0, 29), (5e-9 + 8 * 16 * TIN, 30))
    path = write_loop(tmp_path / "off.raw", lambda j: 20.0, lock_steps=((0.0, 0),), dac_steps=steps, cycles=90)
    figures, reasons, codes = reference_figures(read_raw(path), FIN, VDD, 32.3)
    assert figures["locked"] == 0 and figures["dac_offset_max"] == pytest.approx(3.3)
    # a run shorter than ten logic clocks after the entry
    path = write_loop(tmp_path / "short.raw", lambda j: 20.0, lock_steps=((0.0, 0),), dac_steps=steps, cycles=60)
    with pytest.raises(MeasureError):
        reference_figures(read_raw(path), FIN, VDD, 32.3)
