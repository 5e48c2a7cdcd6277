import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_faults  # noqa: E402
from logic import LogicBenchError  # noqa: E402

CLEAN = """case start_1g0: met
missed cases: none
failures = 0
cases = 23
outband_clean = 1
lock_1g0_us = 9.19
ready_1g0_us = 33.49
"""


def log(failures=0, missed="none", outband=1):
    return (CLEAN.replace("failures = 0", f"failures = {failures}")
            .replace("missed cases: none", f"missed cases: {missed}")
            .replace("outband_clean = 1", f"outband_clean = {outband}"))


def test_clean_run_is_not_a_catch():
    assert logic_faults.verdict(log()) == (False, [])


def test_missed_cases_are_a_catch():
    assert logic_faults.verdict(log(failures=3, missed="start_1g0 synchronisers")) == (
        True, ["start_1g0", "synchronisers"])


def test_out_of_band_verdict_alone_is_a_catch():
    assert logic_faults.verdict(log(outband=0))[0]


def test_failures_without_a_missed_case_are_not_a_catch():
    assert not logic_faults.verdict(log(failures=2))[0]


def test_missing_summary_fails():
    with pytest.raises(LogicBenchError, match="missed cases"):
        logic_faults.verdict(log().replace("missed cases: none\n", ""))


def test_garbled_figures_fail():
    with pytest.raises(LogicBenchError):
        logic_faults.verdict(log().replace("failures = 0", "failures = x"))


def test_patches_begin_as_test_bugs_and_apply_to_a_copy(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    patches = logic_faults.fault_patches()
    assert len(patches) >= 6
    for patch in patches:
        work = tmp_path / patch.stem
        logic_faults.copy_tree(work)
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)],
                                cwd=work, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name}: {result.stdout}"


def test_a_patch_without_its_header_fails(tmp_path):
    (tmp_path / "logic_plain.patch").write_text("--- a/rtl/x.sv\n+++ b/rtl/x.sv\n")
    with pytest.raises(LogicBenchError, match="Deliberate"):
        logic_faults.fault_patches(tmp_path)


def test_no_patches_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="no logic_"):
        logic_faults.fault_patches(tmp_path)


def test_integrator_fault_applies_to_a_copy(tmp_path):
    # the sign-off's own logic fault must stay in step with the RTL it patches
    patch = logic_faults.FAULTS / "integrator_sign.patch"
    assert patch.read_text().startswith(logic_faults.HEADER)
    logic_faults.copy_tree(tmp_path)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
