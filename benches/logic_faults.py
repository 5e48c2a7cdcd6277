#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parent))
import logic  # noqa: E402

ROOT = Path(__file__).absolute().parents[1]
FAULTS = ROOT / "tests" / "faults"
COPIED = ("rtl", "tb", "benches/logic.py")
HEADER = "Deliberate test bug"


def fault_patches(folder=FAULTS):
    patches = sorted(folder.glob("logic_*.patch"))
    if not patches:
        raise logic.LogicBenchError(f"no logic_*.patch in {folder}")
    for patch in patches:
        if not patch.read_text().startswith(HEADER):
            raise logic.LogicBenchError(f"{patch.name} does not begin with '{HEADER}'")
    return patches


def copy_tree(work):
    shutil.rmtree(work, ignore_errors=True)
    for name in COPIED:
        source = ROOT / name
        target = work / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)


def missed_cases(text):
    """Cases the bench's own summary line names, or none."""
    for line in text.splitlines():
        if line.startswith("missed cases:"):
            names = line.partition(":")[2].strip()
            return [] if names == "none" else names.split()
    raise logic.LogicBenchError("no 'missed cases' line")


def verdict(text):
    """The bench's figures and the cases it missed; a fault is caught only by a bench that ran to its
    figures and missed a case or the out-of-band check."""
    figures = logic.bench_figures(text)
    missed = missed_cases(text)
    caught = (figures["failures"] > 0 and bool(missed)) or figures["outband_clean"] == 0
    return caught, missed


def try_fault(patch, work):
    copy_tree(work)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=work,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if applied.returncode != 0:
        raise logic.LogicBenchError(f"{patch.name} does not apply:\n{applied.stdout}")
    build = work / "build"
    result = subprocess.run([sys.executable, str(work / "benches" / "logic.py"), "--no-icarus-bench"],
                            cwd=work, env={**os.environ, "SIGNOFF_DIR": str(build)},
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=2 * logic.TIME_LIMIT_S)
    (work / "bench.log").write_text(result.stdout)
    if result.returncode != 0:
        raise logic.LogicBenchError(f"the bench did not run with {patch.name} (log {work / 'bench.log'})")
    return verdict((build / "verilator.log").read_text())


def main():
    patches = fault_patches()
    caught = 0
    for patch in patches:
        name = patch.name[len("logic_"):-len(".patch")]
        found, missed = try_fault(patch, ROOT / "build" / "logic_faults" / name)
        caught += found
        print(f"fault {name}: " + (f"caught by {', '.join(missed) or 'the out-of-band check'}" if found
                                   else "NOT CAUGHT"))
    print(f"faults = {len(patches)}")
    print(f"faults_caught = {caught}")
    return 0 if caught == len(patches) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.LogicBenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic faults: {error}", file=sys.stderr)
        sys.exit(1)
