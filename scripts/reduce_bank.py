import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)[a-zA-Z]*")
RESISTOR = "rhigh"
# ports that carry the tank; the others are supplies and static control lines
SIGNALS = ("outp", "outn")
# couplings under an attofarad, most of them left by eliminating the floating bodies, go to ground
FAINT = 1e-18


class ReduceError(RuntimeError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if match is None or match[2].lower() not in SCALE:
        raise ReduceError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


class Netlist:
    def __init__(self, text):
        self.comments, self.header, self.devices, self.floating = [], None, [], set()
        self.coupling = defaultdict(dict)
        for line in text.splitlines():
            fields = line.split()
            if not fields:
                continue
            if line.startswith("*"):
                self.comments.append(line)
            elif fields[0].lower() == ".subckt":
                self.header = line
                self.ports = fields[2:]
            elif fields[0].lower().startswith(".ends"):
                self.footer = line
            elif fields[0].lower().startswith("rfloat"):
                self.floating.add(fields[1])
            elif fields[0][0] in "cC":
                if len(fields) != 4:
                    raise ReduceError(f"unread capacitor: {line}")
                self.add(fields[1], fields[2], number(fields[3]))
            elif fields[0][0] in "xX":
                nodes = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                self.devices.append({"nodes": nodes[:-1], "model": nodes[-1], "parameters": parameters})
            else:
                raise ReduceError(f"unread line: {line}")
        if self.header is None:
            raise ReduceError("no .subckt line")

    def add(self, first, second, value):
        if first == second or value == 0:
            return
        self.coupling[first][second] = self.coupling[first].get(second, 0.0) + value
        self.coupling[second][first] = self.coupling[second].get(first, 0.0) + value

    def remove(self, net):
        neighbours = self.coupling.pop(net, {})
        for other in neighbours:
            self.coupling[other].pop(net, None)
        return neighbours

    def capacitance(self):
        return sum(sum(row.values()) for row in self.coupling.values()) / 2

    def text(self):
        lines = self.comments + [self.header]
        for index, device in enumerate(self.devices):
            parameters = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
            lines.append(f"X{index} {' '.join(device['nodes'])} {device['model']} {parameters}".rstrip())
        count = 0
        for first in sorted(self.coupling):
            for second, value in sorted(self.coupling[first].items()):
                if first < second:
                    lines.append(f"Cw{count} {first} {second} {value:.6g}")
                    count += 1
        return "\n".join(lines + [self.footer]) + "\n"


def eliminate_floating(netlist):
    # a net joined to the rest by capacitors alone is removed exactly: each pair of its neighbours
    # gets the two capacitors in series, shared in proportion to its whole capacitance
    for net in sorted(netlist.floating):
        neighbours = list(netlist.remove(net).items())
        total = sum(value for _, value in neighbours)
        for index, (first, one) in enumerate(neighbours):
            for second, other in neighbours[index + 1:]:
                netlist.add(first, second, one * other / total)
    netlist.floating = set()


def chains(netlist):
    # runs of resistor segments whose inner nets join two segments and nothing else
    users = defaultdict(list)
    for index, device in enumerate(netlist.devices):
        for net in device["nodes"]:
            users[net].append(index)
    ports = set(netlist.ports) | {"0"}

    def inner(net):
        joined = users[net]
        return (net not in ports and len(joined) == 2 and
                all(netlist.devices[index]["model"] == RESISTOR and net in netlist.devices[index]["nodes"][:2]
                    for index in joined))

    seen, found = set(), []
    for start, device in enumerate(netlist.devices):
        if device["model"] != RESISTOR or start in seen:
            continue
        ends = [net for net in device["nodes"][:2] if not inner(net)]
        if not ends:
            continue
        net, index, path, nets = ends[0], start, [], [ends[0]]
        while True:
            seen.add(index)
            path.append(index)
            first, second = netlist.devices[index]["nodes"][:2]
            net = second if first == net else first
            nets.append(net)
            if not inner(net):
                break
            index = next(other for other in users[net] if other != index)
        found.append((path, nets))
    ring = [index for index, device in enumerate(netlist.devices) if device["model"] == RESISTOR and index not in seen]
    if ring:
        raise ReduceError(f"resistor ring through {netlist.devices[ring[0]]['nodes'][:2]}")
    return found


def merge_chains(netlist):
    # each run of segments becomes one resistor; an inner net at a fraction x of the run from its
    # plate end shows (1 - x)^2 of its capacitance at the plate at low frequency, with the far end quiet
    plates = {device["nodes"][1] for device in netlist.devices if device["model"] == "cap_cmim"}
    keep = []
    merged = set()
    for path, nets in chains(netlist):
        if len(path) == 1:
            continue
        devices = [netlist.devices[index] for index in path]
        widths = {device["parameters"].get("w") for device in devices}
        bodies = {device["nodes"][2] for device in devices}
        if len(widths) != 1 or len(bodies) != 1:
            raise ReduceError(f"segments of unequal width or body between {nets[0]} and {nets[-1]}")
        lengths = [number(device["parameters"]["l"]) for device in devices]
        if nets[-1] in plates and nets[0] not in plates:
            nets, lengths = nets[::-1], lengths[::-1]
        near, far = nets[0], nets[-1]
        along = 0.0
        for net, length in zip(nets[1:-1], lengths):
            along += length
            share = along / sum(lengths)
            near_share = (1 - share) ** 2 if near in plates else 1 - share
            for other, value in netlist.remove(net).items():
                netlist.add(other, near, value * near_share)
                netlist.add(other, far, value * (1 - near_share))
        parameters = dict(devices[0]["parameters"], l=f"{sum(lengths) * 1e6:.6g}u")
        keep.append({"nodes": [near, far, devices[0]["nodes"][2]], "model": RESISTOR, "parameters": parameters})
        merged.update(path)
    netlist.devices = [device for index, device in enumerate(netlist.devices) if index not in merged] + keep


def ground_quiet(netlist, ground="vss"):
    # a net held steady by a supply or a static control line is ground to the signal, so the capacitance
    # between it and a signal net moves to ground, and the matrix loses a row of entries
    quiet = {port for port in netlist.ports if port not in SIGNALS}
    if ground not in quiet:
        raise ReduceError(f"no {ground} port to take the capacitance of the quiet nets")
    for net in sorted(quiet - {ground}):
        for other, value in list(netlist.coupling.get(net, {}).items()):
            if other not in quiet:
                netlist.coupling[net].pop(other)
                netlist.coupling[other].pop(net)
                netlist.add(other, ground, value)


def ground_faint(netlist, ground="vss", least=FAINT):
    # each end keeps its total, and the matrix loses the entries that slow the solver without moving a frequency
    for net in sorted(netlist.coupling):
        for other, value in list(netlist.coupling.get(net, {}).items()):
            if value < least and ground not in (net, other):
                netlist.coupling[net].pop(other)
                netlist.coupling[other].pop(net)
                netlist.add(net, ground, value)
                netlist.add(other, ground, value)


def merge_fingers(netlist):
    # the fingers of one drawn transistor come out as devices in parallel; they become one device
    # of as many fingers, as the schematic has it, with their widths and junctions summed
    groups, others = defaultdict(list), []
    for device in netlist.devices:
        if device["model"].startswith("sg13_") and len(device["nodes"]) == 4:
            drain, gate, source, body = device["nodes"]
            key = (device["model"], gate, body, device["parameters"].get("l"), *sorted((drain, source)))
            groups[key].append(device)
        else:
            others.append(device)
    merged = []
    for fingers in groups.values():
        first = fingers[0]
        totals = defaultdict(float)
        for finger in fingers:
            values = {name: number(finger["parameters"][name]) for name in ("w", "as", "ad", "ps", "pd")}
            if finger["nodes"][0] != first["nodes"][0]:
                values["as"], values["ad"], values["ps"], values["pd"] = values["ad"], values["as"], values["pd"], values["ps"]
            for name, value in values.items():
                totals[name] += value
        if any(number(finger["parameters"].get("ng", "1")) != 1 for finger in fingers):
            raise ReduceError(f"a finger of {first['model']} on gate {first['nodes'][1]} already has several")
        parameters = dict(first["parameters"])
        parameters.update(w=f"{totals['w'] * 1e6:.6g}u", ng=str(len(fingers)),
                          **{"as": f"{totals['as'] * 1e12:.6g}p", "ad": f"{totals['ad'] * 1e12:.6g}p",
                             "ps": f"{totals['ps'] * 1e6:.6g}u", "pd": f"{totals['pd'] * 1e6:.6g}u"})
        merged.append({"nodes": first["nodes"], "model": first["model"], "parameters": parameters})
    netlist.devices = others + merged


def reduce(text):
    netlist = Netlist(text)
    before = netlist.capacitance()
    eliminate_floating(netlist)
    merge_chains(netlist)
    merge_fingers(netlist)
    ground_quiet(netlist)
    ground_faint(netlist)
    return netlist, before


def main(arguments):
    if len(arguments) != 2:
        print("usage: reduce_bank.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        netlist, before = reduce(source.read_text())
    except (ReduceError, OSError) as error:
        print(f"reduce_bank: {error}", file=sys.stderr)
        return 1
    netlist.comments = [f"* {netlist.header.split()[1]} reduced by scripts/reduce_bank.py from {source}"]
    target.write_text(netlist.text())
    print(f"{source}: {before * 1e15:.1f} fF of wiring; {target}: {netlist.capacitance() * 1e15:.1f} fF "
          f"and {len(netlist.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
