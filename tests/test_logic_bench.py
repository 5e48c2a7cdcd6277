import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from logic import LogicBenchError  # noqa: E402

LOG = """case start_1g0: fin 1.0000 GHz, sampler crossing at index 41.3
  lock at 8.10 us, ready at 33.20 us from release
case start_1g0: met
missed cases: none
failures = 3
cases = 11
outband_clean = 1
lock_1g0_us = 8.10
ready_1g0_us = 33.20
"""
VERILATOR_END = """- tb/beiquad_logic_tb.sv:1392: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 991us; walltime 0.327 s; speed 3.030 ms/s
"""
ICARUS_END = "tb/beiquad_logic_tb.sv:1392: $finish called at 991549391 (1ps)\n"


def figures(failures=0, cases=11, outband=1, lock=8.1, ready=33.2):
    return {"failures": failures, "cases": cases, "outband_clean": outband, "lock_1g0_us": lock, "ready_1g0_us": ready}


def test_figures_of_a_known_log():
    assert logic.bench_figures(LOG) == figures(failures=3)


def test_time_figures_are_read_as_times():
    assert logic.read_figures(LOG, logic.TIME_FIGURES, float) == {"lock_1g0_us": 8.1, "ready_1g0_us": 33.2}


def test_garbled_time_fails():
    with pytest.raises(LogicBenchError, match="unreadable"):
        logic.bench_figures(LOG.replace("ready_1g0_us = 33.20", "ready_1g0_us = 33.2.0"))


def test_missing_time_fails():
    with pytest.raises(LogicBenchError, match="ready_1g0_us"):
        logic.bench_figures(LOG.replace("ready_1g0_us = 33.20\n", ""))


def test_known_lines_and_closing_reports_parse():
    assert logic.unparsed_lines(LOG + VERILATOR_END) == []
    assert logic.unparsed_lines(LOG + ICARUS_END + "reset test: ready 1\nreset_unknown = 0\n") == []


def test_number_in_place_of_a_detail_line_is_unparsed():
    # a concatenated format string in Verilator prints the string's bits as a number
    garbled = " 15435729167696983537926035124167838825186at ready 5370.208727 410.39060.27650.892714"
    assert logic.unparsed_lines(LOG + garbled + "\n") == [garbled]


def test_unknown_figure_and_warning_are_unparsed():
    text = LOG + "lock_1g4_us = 6.5\n%Warning: tb.sv:3: something\n"
    assert logic.unparsed_lines(text) == ["lock_1g4_us = 6.5", "%Warning: tb.sv:3: something"]


def test_missing_figure_fails():
    text = LOG.replace("outband_clean = 1\n", "")
    with pytest.raises(LogicBenchError, match="outband_clean"):
        logic.read_figures(text, logic.BENCH_FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(LogicBenchError, match="unreadable"):
        logic.read_figures(LOG.replace("failures = 3", "failures = x3"), logic.BENCH_FIGURES)


def test_repeated_figure_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        logic.read_figures(LOG + "failures = 0\n", logic.BENCH_FIGURES)


def test_empty_output_fails():
    with pytest.raises(LogicBenchError):
        logic.read_figures("", logic.RESET_FIGURES)


def test_reset_figure():
    assert logic.read_figures("reset test: ready 1\nreset_unknown = 7\n", logic.RESET_FIGURES) == {"reset_unknown": 7}


@pytest.mark.parametrize("order", [0, 1])
def test_combine_takes_the_worse_run_in_either_order(order):
    clean = figures(lock=8.1, ready=33.2)
    worse = figures(failures=2, cases=9, outband=0, lock=8.3, ready=35.0)
    runs = [clean, worse] if order == 0 else [worse, clean]
    assert logic.combine(runs) == figures(failures=2, cases=9, outband=0, lock=8.3, ready=35.0)


@pytest.mark.parametrize("order", [0, 1])
def test_time_never_reached_is_the_latest(order):
    times = [35.0, -1.0] if order == 0 else [-1.0, 35.0]
    assert logic.later(times) == -1.0
    assert logic.later([35.0, 34.0][::1 - 2 * order]) == 35.0


def test_combine_adds_failures():
    runs = [figures(failures=2), figures(failures=3)]
    assert logic.combine(runs)["failures"] == 5


def test_combine_of_nothing_fails():
    with pytest.raises(LogicBenchError):
        logic.combine([])


def test_builds_carry_no_native_flag():
    files = ["tb/beiquad_logic_tb.sv", "rtl/beiquad_logic.sv"]
    commands = logic.verilator_command(files, Path("build")) + logic.icarus_command(files, Path("tb.vvp"))
    assert not any("march" in word for word in commands)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(LogicBenchError, match="rtl"):
        logic.sources(tmp_path)


def test_bench_model_known_answers(tmp_path):
    """The model's arithmetic in tb/beiquad_logic_tb.sv (edges, detector, sampler, Adler phase) in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    program = tmp_path / "tb.vvp"
    build = subprocess.run(logic.icarus_command(logic.sources(logic.ROOT), program), capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run(["vvp", "-n", str(program), "+model_test"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert logic.read_figures(result.stdout, logic.MODEL_FIGURES) == {"model_failures": 0}, result.stdout


def test_case_lines_keep_details_and_leave_out_figures(capsys):
    logic.case_lines(LOG + "  miss: lock within 10 us\n", "icarus")
    printed = capsys.readouterr().out
    assert "icarus: case start_1g0: met" in printed
    assert "icarus:   miss: lock within 10 us" in printed
    assert "icarus:   lock at 8.10 us, ready at 33.20 us from release" in printed
    assert "=" not in printed
