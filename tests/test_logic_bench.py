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
"""


def test_figures_of_a_known_log():
    assert logic.read_figures(LOG, logic.BENCH_FIGURES) == {"failures": 3, "cases": 11, "outband_clean": 1}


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
    clean = {"failures": 0, "cases": 11, "outband_clean": 1}
    worse = {"failures": 2, "cases": 9, "outband_clean": 0}
    runs = [clean, worse] if order == 0 else [worse, clean]
    assert logic.combine(runs) == {"failures": 2, "cases": 9, "outband_clean": 0}


def test_combine_adds_failures():
    runs = [{"failures": 2, "cases": 11, "outband_clean": 1}, {"failures": 3, "cases": 11, "outband_clean": 1}]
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


def test_case_lines_leave_out_figures(capsys):
    logic.case_lines(LOG + "  miss: lock within 10 us\n", "icarus", details=False)
    printed = capsys.readouterr().out
    assert "icarus: case start_1g0: met" in printed
    assert "icarus:   miss: lock within 10 us" in printed
    assert "lock at" not in printed and "=" not in printed
