import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import tank  # noqa: E402
from model.loop import DESIGN  # noqa: E402

RTL = ROOT / "rtl"

# the pump current that gives the design's loop gain with the tank's gain at 8 GHz
LOOP = {"icp": DESIGN["icp"] * DESIGN["kvco"] / tank.KVCO, "r": DESIGN["r"], "c1": DESIGN["c1"], "c2": DESIGN["c2"]}
BENCHES = ROOT / "benches" / "logic"
CASE = re.compile(r"case (\w+): (passed|failed)")
FIGURE = re.compile(r"(\w+) = (\S+)")


class BenchError(Exception):
    pass


def sources():
    package = RTL / "txpll_pkg.sv"
    modules = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.is_file() or not (RTL / "txpll_ctrl.sv").is_file():
        raise BenchError("rtl/ lacks txpll_pkg.sv or txpll_ctrl.sv")
    return [package, *modules]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"missing tool: {name}")
    return path


def run(command, folder, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log}")
    return result.stdout, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"{match[1]} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} is not finite: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def whole(value, name):
    if value != int(value) or value < 0:
        raise BenchError(f"{name} must be a whole number of at least 0, not {value}")
    return int(value)


def parse_bench(text):
    found = figures(text, ["cases", "failures", "refloss_flag_periods", "relock_us"])
    results = {}
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE.fullmatch(line.strip())
            if not match:
                raise BenchError(f"garbled case line: {line!r}")
            if match[1] in results:
                raise BenchError(f"case {match[1]} reported twice")
            results[match[1]] = match[2] == "passed"
    cases, failures = whole(found["cases"], "cases"), whole(found["failures"], "failures")
    if cases == 0 or len(results) != cases:
        raise BenchError(f"{len(results)} case lines for {cases} cases")
    if failures == 0 and not all(results.values()):
        raise BenchError("a case failed while no failure was counted")
    return dict(found, cases=cases, failures=failures, results=results)


def parse_reset(text):
    found = figures(text, ["outputs_checked", "unknown_outputs"])
    checked, unknown = whole(found["outputs_checked"], "outputs_checked"), whole(found["unknown_outputs"], "unknown_outputs")
    if checked == 0 or unknown > checked:
        raise BenchError(f"{unknown} unknown of {checked} outputs checked")
    return {"outputs_checked": checked, "unknown_outputs": unknown}


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    rtl = sources()
    tank.write_bench_tables(folder)

    # closed-loop cases
    _, compile_cpu = run([iverilog, "-g2012", "-o", folder / "bench.vvp", *rtl,
                          BENCHES / "loop_model.sv", BENCHES / "bench.sv"], folder, "bench_compile.log")
    loop = [f"+{name}={value:.6e}" for name, value in LOOP.items()]
    text, bench_cpu = run([vvp, "-n", folder / "bench.vvp", f"+tables={folder}", *loop], folder, "bench.log")
    bench = parse_bench(text)

    # reset test
    _, reset_compile_cpu = run([iverilog, "-g2012", "-o", folder / "reset.vvp", *rtl,
                                BENCHES / "reset_bench.sv"], folder, "reset_compile.log")
    text, reset_cpu = run([vvp, "-n", folder / "reset.vvp"], folder, "reset.log")
    reset = parse_reset(text)

    for line in (folder / "bench.log").read_text().splitlines():
        if line.startswith("case ") or line.startswith("  "):
            print(line)
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"outputs_checked = {reset['outputs_checked']}")
    print(f"cases = {bench['cases']}")
    print(f"refloss_flag_periods = {bench['refloss_flag_periods']:.3f}")
    print(f"relock_us = {bench['relock_us']:.3f}")
    print(f"compile_cpu_s = {compile_cpu + reset_compile_cpu:.2f}")
    print(f"bench_cpu_s = {bench_cpu:.2f}")
    print(f"reset_cpu_s = {reset_cpu:.2f}")
    total = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {compile_cpu + reset_compile_cpu + bench_cpu + reset_cpu + total.ru_utime + total.ru_stime:.2f}")


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/work/logic"
    try:
        main(folder.resolve())
    except (BenchError, OSError, ValueError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
