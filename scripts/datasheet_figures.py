import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ("typ", "slow", "fast")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

TABLES = {
    "vco": ("Oscillator", [
        ("lowest frequency (GHz)", "fmin_ghz"),
        ("highest frequency (GHz)", "fmax_ghz"),
        ("least band overlap (%)", "overlap_pct"),
        ("divider margin (%)", "divider_margin_pct"),
        ("least varactor span over band step", "span_over_step_min"),
        ("band step at code 0 (MHz)", "band_step_mhz_00"),
        ("band step at code 31 (MHz)", "band_step_mhz_31"),
        ("largest step between adjacent codes at 8 GHz (MHz)", "step_8ghz_max_mhz"),
        ("smallest step between adjacent codes at 8 GHz (MHz)", "step_8ghz_min_mhz"),
        ("band nearest 8 GHz", "lock_code"),
        ("lock voltage (V)", "lock_vctrl_v"),
        ("Kvco at lock, slope over +-25 mV (MHz/V)", "kvco_mhz_per_v"),
        ("bands reaching 8 GHz between 0.35 V and vdd-0.35 V", ("kvco_sweep_first_code", "kvco_sweep_last_code")),
        ("lowest Kvco over that sweep (MHz/V)", "kvco_sweep_min_mhz_per_v"),
        ("control voltage of the lowest Kvco (V)", "kvco_sweep_min_v"),
        ("highest Kvco over that sweep (MHz/V)", "kvco_sweep_max_mhz_per_v"),
        ("control voltage of the highest Kvco (V)", "kvco_sweep_max_v"),
        ("bandwidth at the lowest Kvco of the sweep, model (MHz)", "kvco_sweep_min_bandwidth_mhz"),
        ("bandwidth at the highest Kvco of the sweep, model (MHz)", "kvco_sweep_max_bandwidth_mhz"),
        ("differential swing, peak (V)", "swing_v"),
        ("oscillator supply (mA)", "supply_ma"),
        ("largest oxide voltage, bank off (V)", "oxide_bank_off_v"),
        ("largest oxide voltage, bank on (V)", "oxide_bank_on_v"),
        ("largest oxide voltage, varactor (V)", "oxide_varactor_v"),
    ]),
    "pfdcp": ("Phase detector and pump", [
        ("up current at code 4, vdd/2 (uA)", "icp_up_ua"),
        ("down current at code 4, vdd/2 (uA)", "icp_dn_ua"),
        ("worst up-down mismatch, 0.25 V to vdd-0.25 V (%)", "updn_mismatch_pct"),
        ("R_filter (kOhm)", "r_filter_kohm"),
        ("loop gain at code 4, over design", "loop_gain"),
        ("trim code chosen by the comparison", "trim_code"),
        ("loop gain at the chosen code", "trim_loop_gain"),
        ("charge per unit phase error over Icp, -50 to +50 ps", "pd_gain"),
        ("park voltage (V)", "park_v"),
        ("park error (mV)", "park_error_mv"),
        ("static phase error (ps)", "phase_error_ps"),
        ("reference spur (dBc)", "spur_dbc"),
    ]),
    "window": ("Wide flag and settling", [
        ("wide at 0 ps", "wide_0ps"),
        ("wide at +100 ps and -100 ps", ("wide_lead_100ps", "wide_lag_100ps")),
        ("wide at +520 ps and -520 ps", ("wide_lead_520ps", "wide_lag_520ps")),
        ("wide window, fb leading (ps)", "wide_window_lead_ps"),
        ("wide window, fb lagging (ps)", "wide_window_lag_ps"),
        ("bias settling to 1% (us)", "bias_settle_us"),
        ("pump current settling (us)", "icp_settle_us"),
        ("Icp x R_filter at code 4 (V)", "icp_r_v"),
    ]),
    "outbuf": ("Output buffer", [
        ("tank frequency (GHz)", "tank_ghz"),
        ("shortest pulse on enable (UI)", "min_enable_pulse_ui"),
        ("shortest pulse on disable (UI)", "min_disable_pulse_ui"),
        ("phase of the shortest pulse on enable (UI)", "worst_enable_phase_ui"),
        ("phase of the shortest pulse on disable (UI)", "worst_disable_phase_ui"),
        ("hand-off, 4 GHz data edge before the master of the 8 GHz flop closes (ps)", "handoff_setup_ps"),
        ("hand-off, 4 GHz data edge after the master of the 8 GHz flop closes (ps)", "handoff_hold_ps"),
        ("gate's swing at 8 GHz over its DC swing", "drive_swing_ratio"),
        ("driver's swing at 8 GHz over its DC swing", "out_swing_ratio"),
        ("output swing, differential (mV)", "swing_mv"),
        ("power (mW)", "power_mw"),
    ]),
    "model": ("Loop model", [
        ("charge-pump current Icp (uA)", "icp_ua"),
        ("charge per unit phase error over Icp, at lock", "pd_gain"),
        ("loop current, charge per unit phase error (uA)", "icp_effective_ua"),
        ("trim code", "trim_code"),
        ("R_filter (kOhm)", "r_filter_kohm"),
        ("C1 (pF)", "c1_pf"),
        ("C2 (pF)", "c2_pf"),
        ("Kvco at lock (MHz/V)", "kvco_mhz_per_v"),
        ("loop gain over design", "loop_gain"),
        ("closed-loop bandwidth (MHz)", "bandwidth_mhz"),
        ("phase margin (deg)", "phase_margin_deg"),
        ("peaking (dB)", "peaking_db"),
        ("park voltage (V)", "park_v"),
        ("band code", "band_code"),
        ("lock voltage (V)", "vctrl_lock_v"),
        ("control-voltage headroom after search (V)", "vctrl_headroom_v"),
        ("headroom, calibrated at -40 C, run at 125 C, 1.14 V (V)", "drift_cold_hot_headroom_v"),
        ("headroom, calibrated at 125 C, run at -40 C, 1.14 V (V)", "drift_hot_cold_headroom_v"),
        ("bandwidth, calibrated at -40 C, run at 125 C, 1.14 V (MHz)", "drift_cold_hot_bandwidth_mhz"),
        ("phase margin, calibrated at -40 C, run at 125 C, 1.14 V (deg)", "drift_cold_hot_phase_margin_deg"),
        ("bandwidth, calibrated at 125 C, run at -40 C, 1.14 V (MHz)", "drift_hot_cold_bandwidth_mhz"),
        ("phase margin, calibrated at 125 C, run at -40 C, 1.14 V (deg)", "drift_hot_cold_phase_margin_deg"),
        ("lock time from reset, window 300 and 500 ps (us)", ("lock_us_window_300ps", "lock_us_window_500ps")),
        ("reference-loss flag (reference periods)", "refloss_periods"),
        ("relock after the reference returns, window 300 and 500 ps (us)", ("relock_us_window_300ps", "relock_us_window_500ps")),
    ]),
    "splits": ("Resistor splits after the trim search", [
        ("bandwidth, split a (MHz)", "split_a_bandwidth_mhz"),
        ("phase margin, split a (deg)", "split_a_phase_margin_deg"),
        ("trim code, split a", "split_a_trim_code"),
        ("R_filter, split a (kOhm)", "split_a_r_filter_kohm"),
        ("bandwidth, split b (MHz)", "split_b_bandwidth_mhz"),
        ("phase margin, split b (deg)", "split_b_phase_margin_deg"),
        ("trim code, split b", "split_b_trim_code"),
        ("R_filter, split b (kOhm)", "split_b_r_filter_kohm"),
    ]),
    "noise": ("Jitter estimate from simulated device noise, 10 kHz to 100 MHz", [
        ("charge pump (ps rms)", "jitter_pump_ps"),
        ("loop filter resistor (ps rms)", "jitter_filter_ps"),
        ("reference buffer (ps rms)", "jitter_reference_buffer_ps"),
        ("dividers (ps rms)", "jitter_dividers_ps"),
        ("oscillator (ps rms)", "jitter_oscillator_ps"),
        ("total (ps rms)", "jitter_ps"),
        ("reference's own noise, not in the total (ps rms)", "reference_jitter_ps"),
    ]),
    "loop": ("Loop on transistors", [
        ("band code", "band_code"),
        ("trim code", "trim_code"),
        ("largest phase error over the last 20 reference cycles (ps)", "lock_error_ps"),
        ("largest difference from the model's step response (% of the step)", "model_error_pct"),
        ("loop gain fitted to the step response, over the measured gain", "loop_gain_fit"),
        ("bandwidth with the fitted gain (MHz)", "bandwidth_fit_mhz"),
        ("residual of the fit (% of the step)", "loop_gain_fit_residual_pct"),
        ("phase step of the ten-cycle run, fb lagging (ps)", "transistor_lag_ps"),
        ("phase step of the ten-cycle run, fb leading (ps)", "transistor_lead_ps"),
        ("cycles with a wrong count or a correction of the wrong sign", "cycle_faults"),
        ("cycles with wide set", "wide_cycles"),
        ("supply power in lock (mW)", "power_mw"),
        ("whole transistor deck for 1 us, estimated (CPU min)", "whole_deck_cpu_min_estimate"),
    ]),
}

# benches with no corner, shown in one column
FLOW = ("Logic through the OpenROAD flow, routed, 5% derate", [
    ("worst setup slack, both corners (ns)", "setup_slack_ns"),
    ("worst hold slack, both corners (ns)", "hold_slack_ns"),
    ("setup slack at the slow Liberty corner (ns)", "setup_slack_slow_ns"),
    ("hold slack at the slow Liberty corner (ns)", "hold_slack_slow_ns"),
    ("setup slack at the fast Liberty corner (ns)", "setup_slack_fast_ns"),
    ("hold slack at the fast Liberty corner (ns)", "hold_slack_fast_ns"),
    ("violations after detailed routing", "route_violations"),
    ("standard-cell area (um2)", "design_area_um2"),
    ("CPU time of the flow (s)", "cpu_s"),
])

BANK = [
    ("bank capacitance ratio, every cell on over every cell off", "ratio"),
    ("bank capacitance, every cell on (fF)", "bank_c_on_ff"),
    ("bank capacitance, every cell off (fF)", "bank_c_off_ff"),
    ("bank parallel resistance, every cell on (kOhm)", "bank_rp_on_kohm"),
    ("bank parallel resistance, every cell off (kOhm)", "bank_rp_off_kohm"),
    ("unit cell capacitance ratio, on over off", "unit_ratio"),
    ("unit cell capacitance, on (fF)", "unit_c_on_ff"),
    ("unit cell capacitance, off (fF)", "unit_c_off_ff"),
    ("unit cell parallel resistance, on (kOhm)", "unit_rp_on_kohm"),
    ("unit cell parallel resistance, off (kOhm)", "unit_rp_off_kohm"),
    ("CPU time of the bench (s)", "cpu_s"),
]
DRAWN = [
    ("area of the bank (um2)", "cdac_bank.area_um2"),
    ("area of the unit cell (um2)", "cdac_bank_unit.area_um2"),
    ("extracted wiring capacitance of the bank, all nets (fF)", "cdac_bank.wiring_fF"),
    ("extracted wiring capacitance of the unit cell, all nets (fF)", "cdac_bank_unit.wiring_fF"),
]

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = (ROOT / "signoff" / "txpll.limits.toml", ROOT / "signoff" / "txpll.toml")
BANK_CONFIGS = (ROOT / "signoff" / "cdac_bank.limits.toml", ROOT / "signoff" / "cdac_bank.toml")
MODEL_BENCHES = ("model", "splits")
# benches that run the whole tank, and so the extracted bank
TANK_BENCHES = ("vco", "pfdcp", "outbuf")

CPU = [("vco", "vco"), ("pfdcp", "pfdcp"), ("window", "window"), ("outbuf", "outbuf"), ("model", "model"), ("splits", "splits"),
       ("loop", "loop"), ("logic", "logic"), ("flow", "flow")]


class FiguresError(RuntimeError):
    pass


def read_log(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if match := FIGURE.match(line):
            found[match[1]] = float(match[2])
    if not found:
        raise FiguresError(f"{path} holds no figures")
    return found


def runs(spec):
    figures = {}
    for bench in {name for name, _ in CPU}:
        for corner in CORNERS:
            log = spec / bench / corner / "command.log"
            if log.is_file():
                figures[bench, corner] = read_log(log)
    if not figures:
        raise FiguresError(f"no bench logs under {spec}")
    return figures


def value(figures, bench, corner, name):
    source = "model" if bench == "noise" else bench
    found = figures.get((source, corner))
    if found is None:
        return "not run"
    names = name if isinstance(name, tuple) else (name,)
    if any(item not in found for item in names):
        return "not printed"
    return " and ".join(f"{found[item]:.4g}" for item in names)


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def limits(configs=CONFIGS):
    rows = {}
    for path in configs:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bounds = []
            if "min" in row:
                bounds.append(f"at least {row['min']:g}")
            if "max" in row:
                bounds.append(f"at most {row['max']:g}")
            corners = row.get("corners", ["typ"] if "samples" in row else CORNERS)
            rows[row["name"]] = (row["figure"].split(".")[0], ", ".join(bounds) + f" {row.get('unit', '')}".rstrip(),
                                 row.get("stretch", False), corners)
    return rows


def margin(values, row):
    # distance from the worst figure to the nearer bound, negative where a figure misses
    if not values:
        raise FiguresError(f"row {row.get('name')} has no figure")
    distances = []
    if "min" in row:
        distances.append(min(values) - row["min"])
    if "max" in row:
        distances.append(row["max"] - max(values))
    if not distances:
        raise FiguresError(f"row {row.get('name')} has no bound")
    return min(distances)


def bounds(configs=CONFIGS):
    return {row["name"]: row for path in configs for row in tomllib.loads(path.read_text()).get("spec", [])}


def row_figures(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise FiguresError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            name, where = entry["row"], entry["where"]
            if " sample " in where:
                corner = where.split()[0] + " samples"
                found.setdefault((name, corner), []).append(float(entry["value"]))
            else:
                found[name, where] = [float(entry["value"])]
    return found


# the loop bench's rows come from its two runs
LOOP_SOURCES = {
    "lock_error_ps": "schematic, settling run with a behavioural oscillator and dividers",
    "model_error_pct": "schematic, settling run against the model",
    "loop_gain_fit": "schematic, settling run with the model's gain fitted",
    "bandwidth_fit_mhz": "schematic, settling run with the model's gain fitted",
    "cycle_faults": "schematic, ten-cycle run of every block with the bank extracted",
    "power_mw": "schematic, ten-cycle run of every block with the bank extracted",
}


def source(bench, figure=""):
    if bench in MODEL_BENCHES:
        return "model, parameters from the schematic with the bank extracted"
    if bench in TANK_BENCHES:
        return "schematic, bank extracted"
    if bench == "bank":
        return "extracted layout"
    if bench == "loop":
        return LOOP_SOURCES.get(figure, "schematic")
    if bench == "flow":
        return "routed logic, OpenROAD"
    if bench == "logic":
        return "logic, Icarus"
    return "schematic"


def rows_table(spec, configs=CONFIGS, title="Rows of the specification and the project"):
    return table(title, ["Row", *CORNERS, "Limit", "Least margin", "Run"], row_cells(spec, configs))


def row_cells(spec, configs=CONFIGS):
    found = row_figures(spec)
    rows = bounds(configs)
    body = []
    for name, (bench, bound, stretch, corners) in limits(configs).items():
        cells, every = [], []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            values = found.get((name, corner)) or found.get((name, corner + " samples"))
            if values is None:
                cells.append("not run")
                continue
            every += values
            if len(values) > 1:
                cells.append(f"{min(values):.4g} to {max(values):.4g} over {len(values)} samples")
            else:
                cells.append(f"{values[0]:.4g}")
        least = f"{margin(every, rows[name]):.3g}" if every else "not run"
        figure = rows[name]["figure"].split(".", 1)[-1]
        body.append([name + (" (stretch)" if stretch else ""), *cells, bound, least, f"{bench} bench, {source(bench, figure)}"])
    return body


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows]) + "\n"


def readme_results(spec, label, bank, text):
    # the README's table sits between two markers and is written anew from the run
    begin, end = "<!-- results: ", "<!-- end of results -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise FiguresError("the README has no single pair of results markers")
    header = ["Row", *CORNERS, "Limit", "Least margin", "Run"]
    rows = row_cells(spec) + (row_cells(bank / "spec", BANK_CONFIGS) if bank is not None else [])
    table_text = (f"{begin}generated by scripts/datasheet_figures.py from {label}; edit the script, not this table -->\n\n"
                  + markdown(header, rows) + "\n")
    return text[:text.index(begin)] + table_text + text[text.index(end):]


def drawn_figures(bank):
    path = bank / "report.json"
    if not path.is_file():
        raise FiguresError(f"{path} is missing")
    found = json.loads(path.read_text()).get("figures", {})
    missing = [name for _, name in DRAWN if name not in found]
    if missing:
        raise FiguresError(f"{path} has no {', '.join(missing)}")
    return found


def band_table(spec):
    columns, tables = [], []
    for corner in CORNERS:
        path = spec / "vco" / corner / "bands.csv"
        if not path.is_file():
            raise FiguresError(f"{path} is missing")
        header = path.read_text().splitlines()[0].lstrip("# ").split(",")
        data = np.loadtxt(path, delimiter=",", ndmin=2)
        if data.shape != (32, len(header)) or not np.all(np.isfinite(data)):
            raise FiguresError(f"{path} is not a table of 32 bands")
        columns += [f"{corner}, {float(value):.2f} V" for value in header[1:]]
        tables.append(data[:, 1:])
    frequencies = np.hstack(tables) / 1e9
    body = [[str(code)] + [f"{value:.3f}" for value in row] for code, row in enumerate(frequencies)]
    return table("Band frequencies (GHz) at both ends of the control range", ["Code", *columns], body)


def bank_section(spec, bank):
    figures = {}
    for corner in CORNERS:
        log = bank / "spec" / "bank" / corner / "command.log"
        if log.is_file():
            figures["bank", corner] = read_log(log)
    drawn = drawn_figures(bank)
    out = [rows_table(bank / "spec", BANK_CONFIGS, "Rows of the bank's own configuration")]
    body = [[text] + [value(figures, "bank", corner, name) for corner in CORNERS] for text, name in BANK]
    out.append(table("Bank and unit cell at 8 GHz, extracted", ["Figure", *CORNERS], body))
    out.append(table("Drawn bank", ["Figure", "Value"], [[text, f"{drawn[name]:.4g}"] for text, name in DRAWN]))
    out.append(band_table(spec))
    return out


def bandwidth_table(figures):
    # the model with the pump's measured gain beside the model refitted to the transistors' step response
    rows = [("model with the measured gain (MHz)", "model", "bandwidth_mhz"), ("measured gain over Icp", "model", "pd_gain"),
            ("model fitted to the transistor loop (MHz)", "loop", "bandwidth_fit_mhz"),
            ("fitted gain over measured gain", "loop", "loop_gain_fit")]
    body = [[text] + [value(figures, bench, corner, name) for corner in CORNERS] for text, bench, name in rows]
    # the datasheet's loop section includes this table again between its markers
    title = "Closed-loop bandwidth of the model and of the transistor loop"
    return ".. loop bandwidth\n\n" + table(title, ["Figure", *CORNERS], body) + "\n.. end of loop bandwidth\n"


def render(spec, label, bank=None):
    figures = runs(spec)
    out = [f".. generated by scripts/datasheet_figures.py from {label}; edit the script, not this file", ""]
    out.append(rows_table(spec))
    for bench, (title, rows) in TABLES.items():
        body = [[text] + [value(figures, bench, corner, name) for corner in CORNERS] for text, name in rows]
        out.append(table(title, ["Figure", *CORNERS], body))
    out.append(bandwidth_table(figures))
    title, rows = FLOW
    out.append(table(title, ["Figure", "Value"], [[text, value(figures, "flow", "typ", name)] for text, name in rows]))
    cpu = [[bench] + [value(figures, source, corner, "cpu_s") for corner in CORNERS] for bench, source in CPU]
    out.append(table("CPU time of one run (s)", ["Bench", *CORNERS], cpu))
    if bank is not None:
        out += bank_section(spec, bank)
    return "\n".join(out)


def main(arguments):
    readme = None
    if "--readme" in arguments:
        at = arguments.index("--readme")
        readme = Path(arguments[at + 1]) if at + 1 < len(arguments) else None
        arguments = arguments[:at] + arguments[at + 2:]
    if len(arguments) not in (3, 4) or ("--readme" in sys.argv[1:] and readme is None):
        print("usage: datasheet_figures.py SPEC_FOLDER RUN_LABEL OUT.rst [BANK_RUN_FOLDER] [--readme README.md]", file=sys.stderr)
        return 2
    spec, label, out = Path(arguments[0]), arguments[1], Path(arguments[2])
    bank = Path(arguments[3]) if len(arguments) == 4 else None
    try:
        out.write_text(render(spec, label, bank))
        if readme is not None:
            readme.write_text(readme_results(spec, label, bank, readme.read_text()))
    except (FiguresError, OSError) as error:
        print(f"datasheet figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
