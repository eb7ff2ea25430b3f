import re
from dataclasses import dataclass, fields
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "txpll_pkg.sv"

LOCALPARAM = re.compile(r"\blocalparam\s+int\s+(?:unsigned\s+)?(\w+)\s*=\s*([^;]*);")
LITERAL = re.compile(r"^(?:(\d+)?\s*'\s*([sS]?)([dDhHbBoO])\s*([0-9a-fA-F_]+)|(\d[\d_]*))$")
RADIX = {"d": 10, "h": 16, "b": 2, "o": 8}


class LogicTimingError(ValueError):
    pass


@dataclass(frozen=True)
class LogicTiming:
    StartupCycles: int
    TrimCompareCycles: int
    SettleCycles: int
    WindowCycles: int
    TargetCount: int
    CountTolerance: int
    AckTimeoutCycles: int
    GapReadCycles: int
    LockCycles: int
    LockTimeoutCycles: int
    LossFbCycles: int
    ReturnFbCycles: int
    ResetBandCode: int
    ResetTrimCode: int


def integer(text, name):
    text = re.sub(r"/\*.*?\*/", "", text).strip()
    match = LITERAL.match(text)
    if not match:
        raise LogicTimingError(f"{name} = {text!r} is not an integer literal")
    if match[5] is not None:
        return int(match[5].replace("_", ""))
    digits = match[4].replace("_", "")
    try:
        value = int(digits, RADIX[match[3].lower()])
    except ValueError:
        raise LogicTimingError(f"{name} = {text!r} has digits outside its radix") from None
    if match[1] is not None and value >= 1 << int(match[1]):
        raise LogicTimingError(f"{name} = {text!r} does not fit its width")
    return value


def parse(text, source="package"):
    body = re.sub(r"//[^\n]*", "", text)
    package = re.search(r"\bpackage\s+txpll_pkg\s*;(.*?)\bendpackage\b", body, re.S)
    if not package:
        raise LogicTimingError(f"{source} holds no package txpll_pkg ... endpackage")
    found = {}
    for name, value in LOCALPARAM.findall(package[1]):
        if name in found:
            raise LogicTimingError(f"{source} defines {name} twice")
        found[name] = value
    wanted = [field.name for field in fields(LogicTiming)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LogicTimingError(f"{source} lacks {', '.join(missing)}")
    timing = LogicTiming(**{name: integer(found[name], name) for name in wanted})
    check(timing, source)
    return timing


def check(timing, source):
    positive = ("StartupCycles", "TrimCompareCycles", "SettleCycles", "WindowCycles", "TargetCount", "AckTimeoutCycles", "GapReadCycles",
                "LockCycles", "LockTimeoutCycles", "LossFbCycles", "ReturnFbCycles")
    for name in positive:
        if getattr(timing, name) <= 0:
            raise LogicTimingError(f"{source}: {name} must be positive, got {getattr(timing, name)}")
    if not 0 <= timing.ResetBandCode <= 31 or not 0 <= timing.ResetTrimCode <= 7:
        raise LogicTimingError(f"{source}: reset band {timing.ResetBandCode} or trim {timing.ResetTrimCode} out of range")
    if timing.CountTolerance < 0 or timing.CountTolerance >= timing.TargetCount:
        raise LogicTimingError(f"{source}: count tolerance {timing.CountTolerance} against target {timing.TargetCount}")
    if timing.GapReadCycles >= timing.AckTimeoutCycles:
        raise LogicTimingError(f"{source}: gap read after {timing.GapReadCycles} cycles, at or past the acknowledge timeout of "
                               f"{timing.AckTimeoutCycles}")


def read(path=PACKAGE):
    path = Path(path)
    if not path.is_file():
        raise LogicTimingError(f"{path} does not exist")
    return parse(path.read_text(), str(path))
