import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings_table import COLUMNS, TableError, read_summary

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = {
    "vco": "sweeps/crossings.toml",
    "pfdcp": "sweeps/crossings.toml",
    "outbuf": "sweeps/crossings.toml",
    "model": "sweeps/crossings.toml",
    "splits": "sweeps/crossings.toml",
    "bank": "sweeps/bank_crossings.toml",
}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|measured|missed|not measured)( on the schematic)?( \(stretch\))?")
TAIL_LINES = 15


class CrossingsError(RuntimeError):
    pass


def crossing_corners(config):
    # the crossings are the corners that the sweep's own file adds to the configuration it includes
    names = [corner["name"] for corner in tomllib.loads(Path(config).read_text()).get("corner", [])]
    if not names:
        raise CrossingsError(f"{config} adds no [[corner]]")
    return names


def row_names(config, root=ROOT):
    names, pending, seen = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        text = tomllib.loads((path if path.is_absolute() else root / path).read_text())
        included = text.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in text.get("spec", []):
            names[row.get("about") or row["name"]] = row["name"]
    return names


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        raise CrossingsError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path, names, corner):
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_HEADER or set(lines[1]) - set("|-"):
        raise CrossingsError(f"{path} is not signoff's row table")

    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise CrossingsError(f"{path}: {len(cells)} cells in {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        if about not in names and about not in names.values():
            raise CrossingsError(f"{path}: row {about!r} is in no [[spec]] of the configuration")
        match = STATUS.fullmatch(status)
        if not match:
            raise CrossingsError(f"{path}: unknown status {status!r}")
        measured = match[1] != "not measured"
        if measured != bool(worst):
            raise CrossingsError(f"{path}: status {status!r} with figure {worst!r}")
        if measured:
            try:
                float(worst)
            except ValueError:
                raise CrossingsError(f"{path}: figure {worst!r} is not a number") from None
            if where.split(",")[0].strip() != corner:
                raise CrossingsError(f"{path}: row {about!r} was judged at {where!r}, not at {corner}")
        rows.append({"row": names.get(about, about), "figure": worst, "limit": limit, "unit": unit, "verdict": status})
    return rows


def read_values(path, corner):
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise CrossingsError(f"{path} is not signoff's value list")
        found = {}
        for line in reader:
            if len(line) != len(VALUES_HEADER):
                raise CrossingsError(f"{path}: {len(line)} fields in {line!r}")
            row, where, value = line[:3]
            try:
                number = float(value)
            except ValueError:
                raise CrossingsError(f"{path}: value {value!r} of {row} is not a number") from None
            if not math.isfinite(number) or where.split(",")[0].strip() != corner:
                raise CrossingsError(f"{path}: {row} = {value} at {where!r}")
            found.setdefault(row, []).append(number)
    return found


def read_run(folder, names, corner):
    rows = read_table(Path(folder) / "spec" / "table.md", names, corner)
    values = read_values(Path(folder) / "spec" / "values.csv", corner)
    if not rows:
        raise CrossingsError(f"{folder}: the table holds no row")

    # both files come from one judgement, so they must name the same measured rows
    measured = {row["row"] for row in rows if row["figure"]}
    if measured != set(values):
        raise CrossingsError(f"{folder}: the table measured {sorted(measured)}, the value list {sorted(values)}")
    for row in rows:
        if row["figure"] and not any(math.isclose(float(row["figure"]), number, rel_tol=1e-4, abs_tol=1e-12)
                                     for number in values[row["row"]]):
            raise CrossingsError(f"{folder}: {row['row']} is {row['figure']} in the table, {values[row['row']]} in the value list")
    return rows


def failing(verdict):
    return verdict.startswith(("missed", "not measured", "failed")) and not verdict.endswith("(stretch)")


def log_tail(path, count=TAIL_LINES):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        return f"no log: {error}"
    return "\n".join(lines[-count:])


def summarise(corner, bench, folder, names, returncode, log, cpu_seconds, command):
    common = {"corner": corner, "bench": bench, "cpu_s": f"{cpu_seconds:.1f}", "command": command}
    try:
        rows = read_run(folder, names, corner)
    except CrossingsError as error:
        return [common | {"row": "run", "figure": "", "limit": "", "unit": "", "verdict": "failed",
                          "note": f"{error}; signoff sim exited {returncode}\n{log_tail(log)}"}]

    tail = log_tail(log)
    result = [common | row | {"note": tail if failing(row["verdict"]) else ""} for row in rows]

    # a non-zero exit that no row explains is a failure of its own
    if returncode != 0 and not any(failing(row["verdict"]) for row in rows):
        result.append(common | {"row": "run", "figure": "", "limit": "", "unit": "", "verdict": "failed",
                                "note": f"signoff sim exited {returncode} with every row met\n{tail}"})
    return result


def simulate(corner, bench, out, names):
    config = CONFIGS[bench]
    folder = out / corner / bench
    log = out / corner / f"{bench}.log"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    log.parent.mkdir(parents=True, exist_ok=True)
    sys.stdout.write(f"start {corner} {bench}\n")
    sys.stdout.flush()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            stream.write(f"could not start signoff: {error}\n")
            returncode, cpu_seconds = -1, 0.0
        else:
            # wait4 gives the processor time of this run's own process tree, whatever else runs beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = returncode = os.waitstatus_to_exitcode(status)
            cpu_seconds = usage.ru_utime + usage.ru_stime
    sys.stdout.write(f"done {corner} {bench}: exit {returncode}, {cpu_seconds:.1f} CPU s\n")
    sys.stdout.flush()
    return summarise(corner, bench, folder, names, returncode, log, cpu_seconds, " ".join(command))


def write_summary(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench once at each crossing corner")
    parser.add_argument("--benches", default="vco,pfdcp,outbuf,model,splits,bank")
    parser.add_argument("--corners", default="")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--merge", action="store_true", help="keep the summary's rows of the runs not repeated")
    args = parser.parse_args(argv)
    os.chdir(ROOT)

    benches = [name for name in args.benches.split(",") if name]
    unknown = [name for name in benches if name not in CONFIGS]
    if unknown or not benches or args.jobs < 1:
        parser.error(f"benches are among {', '.join(CONFIGS)}, and -j is at least 1")
    corners = {bench: crossing_corners(CONFIGS[bench]) for bench in benches}
    if len({tuple(found) for found in corners.values()}) != 1:
        raise CrossingsError(f"the sweep configurations add different corners: {corners}")
    everywhere = next(iter(corners.values()))
    chosen = [name for name in args.corners.split(",") if name] or everywhere
    if set(chosen) - set(everywhere):
        parser.error(f"corners are among {', '.join(everywhere)}")

    out = Path(args.out)
    names = {bench: row_names(CONFIGS[bench]) for bench in benches}
    jobs = [(corner, bench) for corner in chosen for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(*job, out, names[job[1]]), jobs))
    rows = [row for result in results for row in result]
    if args.merge:
        repeated = set(jobs)
        rows = [row for row in read_summary(out / "summary.csv") if (row["corner"], row["bench"]) not in repeated] + rows
    write_summary(rows, out / "summary.csv")

    misses = [f"{row['corner']} {row['bench']} {row['row']}: {row['verdict']}" for row in rows if failing(row["verdict"])]
    print(f"{len(rows)} rows from {len(jobs)} runs in {out / 'summary.csv'}")
    for miss in misses:
        print(f"not met: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingsError, TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
