import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txpll import ngspice  # noqa: E402

TEMPLATE = ROOT / "benches" / "bank.sp"
FREQUENCY = 8.0e9
FIGURES = ["bank_c_on_ff", "bank_c_off_ff", "bank_rp_on_ohm", "bank_rp_off_ohm",
           "unit_c_on_ff", "unit_c_off_ff", "unit_rp_on_ohm", "unit_rp_off_ohm"]


class BenchError(RuntimeError):
    pass


def admittances(corner):
    deck = ngspice.fill(TEMPLATE.read_text(), {
        "header": corner.header, "netlist": corner.netlist, "half_supply": f"{corner.vdd / 2:.4f}",
        "frequency": f"{FREQUENCY:.4e}"})
    found = ngspice.values(ngspice.run(deck, corner.folder / "bank", "bank"))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bank deck printed no {', '.join(missing)}")
    capacitances = [found[name] for name in FIGURES if "_c_" in name]
    resistances = [found[name] for name in FIGURES if "_rp_" in name]
    if not all(value > 0 for value in capacitances + resistances):
        raise BenchError(f"the bank deck gave a figure that is not positive: {found}")
    return found


def main():
    corner = ngspice.Corner()
    found = admittances(corner)
    print(f"ratio = {found['bank_c_on_ff'] / found['bank_c_off_ff']:.3f}")
    print(f"unit_ratio = {found['unit_c_on_ff'] / found['unit_c_off_ff']:.3f}")
    for name in FIGURES:
        if name.endswith("_ohm"):
            print(f"{name[:-4]}_kohm = {found[name] / 1e3:.3f}")
        else:
            print(f"{name} = {found[name]:.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds() + ngspice.python_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError) as failure:
        print(f"bank bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
