#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
BENCH = Path("tb/beiquad_logic_tb.sv")
TOP = "beiquad_logic_tb"
BENCH_FIGURES = ("failures", "cases", "outband_clean")
TIME_FIGURES = ("lock_1g0_us", "ready_1g0_us")
RESET_FIGURES = ("reset_unknown",)
MODEL_FIGURES = ("model_failures",)
FIGURE_NAMES = BENCH_FIGURES + TIME_FIGURES + RESET_FIGURES + MODEL_FIGURES
TOOLS = ("verilator", "iverilog", "vvp")
TIME_LIMIT_S = 600


class LogicBenchError(Exception):
    pass


def read_figures(text, names, kind=int):
    """The figures `names`, each printed exactly once as `name = value`, read as `kind`."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in values:
            raise LogicBenchError(f"{name} printed twice")
        try:
            values[name] = kind(value.strip())
        except ValueError:
            raise LogicBenchError(f"unreadable line: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicBenchError("not printed: " + ", ".join(missing))
    return values


# the simulators' own closing lines: Verilator's report and Icarus's $finish
SIMULATOR_LINE = re.compile(r"- |\S+:\d+: \$finish called at \d+")


def unparsed_lines(text):
    """Lines that are neither the bench's (cases, details, figures, the reset test) nor a simulator's
    closing report."""
    lines = []
    for line in text.splitlines():
        name, equals, _ = line.partition(" = ")
        if equals and name in FIGURE_NAMES:
            continue
        if line.startswith(("case ", "  ", "missed cases:", "reset test:")) or SIMULATOR_LINE.match(line):
            continue
        lines.append(line)
    return lines


def later(times):
    """The later of several times, where a negative time (never reached) is the latest."""
    if any(time < 0 for time in times):
        return -1.0
    return max(times)


def combine(runs):
    """Figures of the same cases run in several simulators: failures add up, the fewest cases, the
    worse out-of-band verdict and the later lock and ready count."""
    if not runs:
        raise LogicBenchError("no bench run to combine")
    figures = {
        "failures": sum(run["failures"] for run in runs),
        "cases": min(run["cases"] for run in runs),
        "outband_clean": min(run["outband_clean"] for run in runs),
    }
    for name in TIME_FIGURES:
        figures[name] = later([run[name] for run in runs])
    return figures


def bench_figures(text):
    figures = read_figures(text, BENCH_FIGURES)
    figures.update(read_figures(text, TIME_FIGURES, float))
    return figures


def sources(root):
    rtl = sorted((root / "rtl").glob("beiquad_*.sv"))
    if not rtl:
        raise LogicBenchError("no rtl/beiquad_*.sv")
    bench = root / BENCH
    if not bench.is_file():
        raise LogicBenchError(f"no {BENCH}")
    return [str(bench)] + [str(path) for path in rtl]


def verilator_command(files, build):
    # -O1 keeps the C++ build near 15 s; -march=native stays out (gcc 12 miscompiles under it)
    level = "-O1"
    return ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", TOP,
            "--Mdir", str(build), "-o", TOP,
            "-MAKEFLAGS", f"OPT_FAST={level} OPT_SLOW={level} OPT_GLOBAL={level}"] + files


def icarus_command(files, output):
    return ["iverilog", "-g2012", "-o", str(output), "-s", TOP] + files


def run(command, log, what):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{what} ran past {TIME_LIMIT_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise LogicBenchError(f"{what} failed with exit {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(command, log, what):
    text = run(command, log, what)
    unknown = unparsed_lines(text)
    if unknown:
        raise LogicBenchError(f"{what} printed a line the bench does not know (log {log}): {unknown[0]}")
    return text


def case_lines(text, simulator):
    """The bench's own lines, without its figures."""
    for line in text.splitlines():
        if "=" in line:
            continue
        if line.startswith(("case ", "  ", "missed")):
            print(f"{simulator}: {line}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic.py")
    parser.add_argument("--check", action="store_true", help="exit 1 on any failed check or unknown bit")
    parser.add_argument("--no-icarus-bench", action="store_true", help="run only the reset test in Icarus")
    arguments = parser.parse_args(argv)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicBenchError("not installed: " + ", ".join(missing))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").absolute()
    work.mkdir(parents=True, exist_ok=True)
    files = sources(ROOT)

    # bench in Verilator
    build = work / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run(verilator_command(files, build), work / "verilator_build.log", "verilator build")
    text = simulate([str(build / TOP)], work / "verilator.log", "verilator bench")
    case_lines(text, "verilator")
    runs = [bench_figures(text)]

    # the model's known answers, the reset test, then the bench, in Icarus
    program = work / "beiquad_logic_tb.vvp"
    run(icarus_command(files, program), work / "icarus_build.log", "icarus build")
    text = simulate(["vvp", "-n", str(program), "+model_test"], work / "model_test.log", "model test")
    if read_figures(text, MODEL_FIGURES)["model_failures"] != 0:
        raise LogicBenchError(f"the bench's model misses its known answers (log {work / 'model_test.log'})")
    text = simulate(["vvp", "-n", str(program), "+reset_test"], work / "icarus_reset.log", "icarus reset test")
    reset = read_figures(text, RESET_FIGURES)
    if not arguments.no_icarus_bench:
        text = simulate(["vvp", "-n", str(program)], work / "icarus.log", "icarus bench")
        case_lines(text, "icarus")
        runs.append(bench_figures(text))

    figures = combine(runs)
    figures.update(reset)
    print("logic: RTL bench around the nominal analog model (model)")
    for simulator, figure in zip(("verilator", "icarus"), runs):
        print(f"{simulator}_failures = {figure['failures']}")
    for name in BENCH_FIGURES + RESET_FIGURES:
        print(f"{name} = {figures[name]}")
    for name in TIME_FIGURES:
        print(f"{name} = {figures[name]:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")

    if arguments.check:
        clean = (figures["failures"] == 0 and figures["reset_unknown"] == 0 and figures["outband_clean"] == 1)
        return 0 if clean else 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicBenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
