import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
VIA_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4"}
VIA_ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

UNIT_WIDTH = 23.0
UNIT_HEIGHT = 9.4
BUS_WIDTH = 2.0
COLUMNS = 3
ROWS = 11
COLLECTOR_GAP = 2.0
COLLECTOR_WIDTH = 4.0
VIA_SIZE = 0.19
VIA_PITCH = 0.41
MIN_AREA = 0.144

# unit rails and control tracks, as y bands in the unit
VDD_RAIL = (0.4, 1.0)
HIGH_RAIL = (1.3, 1.9)
VSS_RAIL = (2.3, 2.9)
TRACKS = (0.55, 1.45)
TRACK_WIDTH = 0.3

# plates and switch
CAP_WIDTH = 4.0
CAP_LENGTH = 3.25
CAP_BOTTOM = 4.6
CAP_INNER = 4.6
SWITCH_BOTTOM = 5.43
SWITCH_FINGER = 2.0
SWITCH_FINGERS = 4
SWITCH_HEIGHT = 2.34
SWITCH_MIDDLE = SWITCH_BOTTOM + SWITCH_HEIGHT / 2

# bias resistors, three 6 um segments in series
SEGMENT_LENGTH = 6.0
SEGMENT_PITCH = 0.86
SEGMENT_BOTTOM = 4.3
SEGMENT_INNER = 3.75

# inverter
INVERTER_BOTTOM = 3.6
NMOS_LEFT = -1.61
PMOS_LEFT = 0.8
BIAS_BAR = (4.4, 4.66)
GATE_JOIN = 3.12

# bias divider in the two free slots
DIVIDER_CAP = 10.0
DIVIDER_SEGMENT = 9.0
DIVIDER_SEGMENTS = 5


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, via_name, x, y, columns=1, rows=1, margin=0.06):
        span_x = (columns - 1) * VIA_PITCH
        span_y = (rows - 1) * VIA_PITCH
        for i in range(columns):
            for j in range(rows):
                self.square(via_name, x - span_x / 2 + i * VIA_PITCH, y - span_y / 2 + j * VIA_PITCH, VIA_SIZE)
        half_x = span_x / 2 + VIA_SIZE / 2 + margin
        half_y = span_y / 2 + VIA_SIZE / 2 + margin
        for metal in (VIA_BELOW[via_name], VIA_ABOVE[via_name]):
            # pads above Metal1 are stretched along x to the minimum area
            stretched = half_x if metal == "Metal1" else max(half_x, round(MIN_AREA / (4 * half_y) + 0.005, 2))
            self.box(metal, x - stretched, y - half_y, x + stretched, y + half_y)

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        for via_name in VIAS[METALS.index(bottom):METALS.index(top)]:
            self.via(via_name, x, y, columns, rows)

    def label(self, name, text, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        number, _ = LAYERS[name]
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            pya.Box(um(x1), um(y1), um(x2), um(y2)))
        self.cell.shapes(self.layout.layer(number, 25)).insert(
            pya.Text(text, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def place(self, device, x, y, rotation=0):
        trans = pya.Trans(rotation, False, um(x), um(y))
        self.cell.insert(pya.CellInstArray(device.cell_index(), trans))


def pcell(layout, name, **parameters):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})


def place_resistor(drawing, device, length, inner, bottom, side):
    # a resistor lies along x with its contact heads 0.15 to 0.41 um beyond the body
    if side < 0:
        drawing.place(device, -inner, bottom, rotation=1)
        outer = -inner - length
        return (-inner + 0.28, outer - 0.28)
    drawing.place(device, inner, bottom + 0.5, rotation=3)
    outer = inner + length
    return (inner - 0.28, outer + 0.28)


def draw_unit(layout):
    cell = layout.create_cell("cdac_bank_unit")
    draw = Drawing(layout, cell)
    half = UNIT_WIDTH / 2

    cap = pcell(layout, "cmim", w=f"{CAP_WIDTH:g}u", l=f"{CAP_LENGTH:g}u")
    switch = pcell(layout, "nmos", w=f"{SWITCH_FINGERS * SWITCH_FINGER:g}u", l="0.13u", ng=SWITCH_FINGERS)
    pull_down = pcell(layout, "nmos", w="0.3u", l="0.13u", ng=1)
    pull_up = pcell(layout, "pmos", w="0.6u", l="0.13u", ng=1)
    segment = pcell(layout, "rhigh", w="0.5u", l="6u", b=0)
    substrate_tap = pcell(layout, "ptap1", w="0.78u", l="0.78u")
    well_tap = pcell(layout, "ntap1", w="1u", l="1u")

    # rails
    draw.box("Metal1", -half, VDD_RAIL[0], half, VDD_RAIL[1])
    draw.box("Metal2", -half, HIGH_RAIL[0], half, HIGH_RAIL[1])
    draw.box("Metal1", -half, VSS_RAIL[0], half, VSS_RAIL[1])

    # taps
    draw.place(substrate_tap, -2.6, VSS_RAIL[0] - 0.09)
    draw.place(well_tap, 0.7, VDD_RAIL[0] - 0.2)
    draw.box("NWell", 0.46, VDD_RAIL[0] - 0.44, 1.94, INVERTER_BOTTOM)

    # inverter
    draw.place(pull_down, NMOS_LEFT, INVERTER_BOTTOM)
    draw.place(pull_up, PMOS_LEFT, INVERTER_BOTTOM)
    nmos_gate = NMOS_LEFT + 0.34
    pmos_gate = PMOS_LEFT + 0.34
    draw.box("GatPoly", nmos_gate, GATE_JOIN, nmos_gate + 0.13, INVERTER_BOTTOM)
    draw.box("GatPoly", pmos_gate, GATE_JOIN, pmos_gate + 0.13, INVERTER_BOTTOM)
    draw.box("GatPoly", nmos_gate, GATE_JOIN, pmos_gate + 0.13, GATE_JOIN + 0.3)
    draw.square("Cont", 0, GATE_JOIN + 0.15, 0.16)
    draw.stack("Metal1", "Metal3", 0, GATE_JOIN + 0.15)
    draw.box("Metal1", NMOS_LEFT + 0.07, VSS_RAIL[1] - 0.1, NMOS_LEFT + 0.23, INVERTER_BOTTOM + 0.1)
    draw.box("Metal1", PMOS_LEFT + 0.555, INVERTER_BOTTOM - 0.05, PMOS_LEFT + 0.765, INVERTER_BOTTOM + 0.25)
    draw.via("Via1", PMOS_LEFT + 0.66, INVERTER_BOTTOM + 0.1, margin=0.01)
    draw.box("Metal2", PMOS_LEFT + 0.53, HIGH_RAIL[1] - 0.1, PMOS_LEFT + 0.81, INVERTER_BOTTOM + 0.25)
    draw.box("Metal1", NMOS_LEFT + 0.58, INVERTER_BOTTOM + 0.2, NMOS_LEFT + 0.74, BIAS_BAR[1])
    draw.box("Metal1", PMOS_LEFT + 0.07, INVERTER_BOTTOM + 0.5, PMOS_LEFT + 0.23, BIAS_BAR[1])
    draw.box("Metal1", -SEGMENT_INNER + 0.15, BIAS_BAR[0], SEGMENT_INNER - 0.15, BIAS_BAR[1])

    # control line from its stub to the inverter and the switch gate
    draw.box("Metal3", -0.15, TRACKS[0] - 0.25, 0.15, SWITCH_BOTTOM - 0.2)

    # switch, fingers along x so that a leaves left and b leaves right
    draw.place(switch, SWITCH_FINGER / 2, SWITCH_BOTTOM, rotation=1)
    edge = SWITCH_FINGER / 2
    draw.box("GatPoly", -edge - 0.37, SWITCH_BOTTOM - 0.5, -edge - 0.07, SWITCH_BOTTOM + 2.0)
    draw.box("GatPoly", edge + 0.07, SWITCH_BOTTOM - 0.5, edge + 0.37, SWITCH_BOTTOM + 2.0)
    draw.box("GatPoly", -edge - 0.37, SWITCH_BOTTOM - 0.5, edge + 0.37, SWITCH_BOTTOM - 0.2)
    for gate in range(4):
        y = SWITCH_BOTTOM + 0.34 + 0.51 * gate
        draw.box("GatPoly", -edge - 0.07, y, edge + 0.07, y + 0.13)
    draw.square("Cont", 0, SWITCH_BOTTOM - 0.35, 0.16)
    draw.box("Metal1", -0.155, SWITCH_BOTTOM - 0.48, 0.155, SWITCH_BOTTOM - 0.22)
    draw.stack("Metal1", "Metal3", 0, SWITCH_BOTTOM - 0.35)

    # strips carried past the diffusion before the vias, so that no a wire crosses a b strip
    for strip in range(5):
        y = SWITCH_BOTTOM + 0.15 + 0.51 * strip
        side = -1 if strip % 2 == 0 else 1
        draw.box("Metal1", side * (edge - 0.2), y - 0.105, side * (edge + 0.85), y + 0.105)
        for x in (edge + 0.285, edge + 0.695):
            draw.square("Via1", side * x, y, VIA_SIZE)
    for side, first, last in ((-1, 0, 4), (1, 1, 3)):
        draw.box("Metal2", side * (edge + 0.13), SWITCH_BOTTOM + 0.15 + 0.51 * first - 0.155,
                 side * (edge + 0.85), SWITCH_BOTTOM + 0.15 + 0.51 * last + 0.155)
        draw.box("Metal2", side * (edge + 0.13), SWITCH_MIDDLE - 0.25, side * (CAP_INNER + 0.01), SWITCH_MIDDLE + 0.25)
        draw.stack("Metal2", "Metal5", side * (CAP_INNER - 0.35), SWITCH_MIDDLE, columns=2, rows=2)

    # plates, top plates to the buses
    for side in (-1, 1):
        x_mim = -CAP_INNER - CAP_WIDTH if side < 0 else CAP_INNER
        draw.place(cap, x_mim, CAP_BOTTOM)
        draw.box("TopMetal1", side * (half - BUS_WIDTH), CAP_BOTTOM + 0.11,
                 side * (CAP_INNER + CAP_WIDTH - 0.6), CAP_BOTTOM + CAP_LENGTH - 0.11)
        draw.box("TopMetal1", side * (half - BUS_WIDTH), 0, side * half, UNIT_HEIGHT)

    # bias resistors, bias at the inner end and the plate at the outer end
    for side in (-1, 1):
        heads = []
        for index in range(3):
            heads.append(place_resistor(draw, segment, SEGMENT_LENGTH, SEGMENT_INNER,
                                        SEGMENT_BOTTOM + index * SEGMENT_PITCH, side))
        inner, outer = heads[0]
        y0 = SEGMENT_BOTTOM + 0.25
        y1 = y0 + SEGMENT_PITCH
        y2 = y1 + SEGMENT_PITCH
        draw.box("Metal1", outer - 0.13, y0 - 0.23, outer + 0.13, y1 + 0.23)
        draw.box("Metal1", inner - 0.13, y1 - 0.23, inner + 0.13, y2 + 0.23)
        draw.stack("Metal1", "Metal5", outer, y2)
        draw.box("Metal5", outer + side * 0.3, y2 - 0.2, side * (CAP_INNER + CAP_WIDTH), y2 + 0.2)

    # ports
    draw.label("TopMetal1", "outp", -half, 0, -half + BUS_WIDTH, UNIT_HEIGHT)
    draw.label("TopMetal1", "outn", half - BUS_WIDTH, 0, half, UNIT_HEIGHT)
    draw.label("Metal3", "on", -0.15, TRACKS[0] - 0.25, 0.15, TRACKS[0] + 0.25)
    draw.label("Metal2", "high", -half, HIGH_RAIL[0], -half + 1.0, HIGH_RAIL[1])
    draw.label("Metal1", "vdd", -half, VDD_RAIL[0], -half + 1.0, VDD_RAIL[1])
    draw.label("Metal1", "vss", -half, VSS_RAIL[0], -half + 1.0, VSS_RAIL[1])
    return cell


def unit_lines():
    # raster order, with the two free slots stacked in the middle column for the divider
    order = ["t%d" % (index // 4) for index in range(24)] + ["t6"] * 3
    rows = [order[start:start + COLUMNS] for start in range(0, len(order), COLUMNS)]
    rows.append(["t6", None, "b1"])
    rows.append(["b1", None, "b0"])
    return rows


def draw_divider(layout, draw, x0, y0):
    cap = pcell(layout, "cmim", w="10u", l="10u")
    segment = pcell(layout, "rhigh", w="0.5u", l="9u", b=0)
    upper = y0 + UNIT_HEIGHT

    # divider along x above the lower row's rails: one segment from vdd to high, four from high to vss
    left = x0 + 4.5
    right = left + DIVIDER_SEGMENT
    bottoms = [y0 + 6.64 - index * SEGMENT_PITCH for index in range(DIVIDER_SEGMENTS)]
    for bottom in bottoms:
        draw.place(segment, right, bottom, rotation=1)
    left_head = left - 0.28
    right_head = right + 0.28
    centre = [bottom + 0.25 for bottom in bottoms]
    for x, first, second in ((right_head, 0, 1), (left_head, 1, 2), (right_head, 2, 3), (left_head, 3, 4)):
        draw.box("Metal1", x - 0.13, centre[second] - 0.23, x + 0.13, centre[first] + 0.23)

    # vdd from the lower row's rail to the first segment
    x_vdd = left_head - 0.1
    draw.stack("Metal1", "Metal3", x_vdd, centre[0])
    draw.stack("Metal1", "Metal3", x_vdd, y0 + 0.7)
    draw.box("Metal3", x_vdd - 0.155, y0 + 0.7, x_vdd + 0.155, centre[0])

    # high to the lower row's rail, vss straight down from the last segment
    draw.via("Via1", right_head, centre[0], margin=0.035)
    draw.box("Metal2", right_head - 0.15, y0 + HIGH_RAIL[0], right_head + 0.15, centre[0] + 0.15)
    draw.box("Metal1", right_head - 0.13, y0 + VSS_RAIL[0], right_head + 0.13, centre[4])

    # hold capacitor over the upper row's rails, bottom plate on vss
    x_cap = x0 + 4.0
    y_cap = upper - 1.2
    draw.place(cap, x_cap, y_cap)
    draw.stack("Metal1", "Metal5", x_cap + 3.0, upper + 2.6, columns=2)

    # top plate down to the upper row's high rail beside the capacitor
    x_high = x_cap + DIVIDER_CAP + 1.85
    y_high = upper + 3.5
    draw.box("Metal2", x_high - 0.45, upper + HIGH_RAIL[0], x_high + 0.45, y_high)
    draw.stack("Metal2", "Metal5", x_high, y_high, columns=2, rows=2)
    draw.box("Metal5", x_high - 0.65, y_high - 0.65, x_high + 0.65, y_high + 0.65)
    draw.square("TopVia1", x_high, y_high, 0.42)
    draw.box("TopMetal1", x_cap + DIVIDER_CAP - 1.0, y_high - 0.85, x_high + 0.65, y_high + 0.85)


def draw_bank(layout, unit):
    cell = layout.create_cell("cdac_bank")
    draw = Drawing(layout, cell)
    height = ROWS * UNIT_HEIGHT
    width = COLUMNS * UNIT_WIDTH
    lines = unit_lines()

    # units, the middle column mirrored so that neighbours share a bus
    for row in range(ROWS):
        for column in range(COLUMNS):
            if lines[row][column] is None:
                continue
            x = column * UNIT_WIDTH + UNIT_WIDTH / 2
            y = row * UNIT_HEIGHT
            mirrored = column % 2 == 1
            trans = pya.Trans(2 if mirrored else 0, mirrored, um(x), um(y))
            cell.insert(pya.CellInstArray(unit.cell_index(), trans))

    # rails through the free slots
    for row in range(ROWS):
        if None not in lines[row]:
            continue
        y = row * UNIT_HEIGHT
        column = lines[row].index(None)
        x1 = column * UNIT_WIDTH
        x2 = x1 + UNIT_WIDTH
        draw.box("Metal1", x1, y + VDD_RAIL[0], x2, y + VDD_RAIL[1])
        draw.box("Metal2", x1, y + HIGH_RAIL[0], x2, y + HIGH_RAIL[1])
        draw.box("Metal1", x1, y + VSS_RAIL[0], x2, y + VSS_RAIL[1])

    # control lines, a track each in every row they reach, joined at the left edge
    port_edge = -6.2
    jumper = -5.5
    ends = {}
    for row in range(ROWS):
        y = row * UNIT_HEIGHT
        names = [name for name in dict.fromkeys(lines[row]) if name]
        for track, name in enumerate(names):
            y_track = y + TRACKS[track]
            columns = [column for column in range(COLUMNS) if lines[row][column] == name]
            x_last = columns[-1] * UNIT_WIDTH + UNIT_WIDTH / 2
            draw.box("Metal4", port_edge, y_track - TRACK_WIDTH / 2, x_last + 0.155, y_track + TRACK_WIDTH / 2)
            for column in columns:
                draw.via("Via3", column * UNIT_WIDTH + UNIT_WIDTH / 2, y_track)
            if name in ends:
                draw.via("Via3", jumper, ends[name])
                draw.via("Via3", jumper, y_track)
                draw.box("Metal3", jumper - 0.15, ends[name], jumper + 0.15, y_track)
            else:
                draw.label("Metal4", name, port_edge, y_track - TRACK_WIDTH / 2, port_edge + 0.4,
                           y_track + TRACK_WIDTH / 2)
            ends[name] = y_track

    # supply straps at the left edge
    straps = {"vdd": (-2.0, VDD_RAIL, "Metal1"), "vss": (-3.2, VSS_RAIL, "Metal1"),
              "high": (-4.4, HIGH_RAIL, "Metal2")}
    for name, (x_strap, rail, metal) in straps.items():
        draw.box("Metal3", x_strap, 0, x_strap + 0.6, height)
        for row in range(ROWS):
            y = row * UNIT_HEIGHT
            draw.box(metal, x_strap, y + rail[0], 0, y + rail[1])
            draw.stack(metal, "Metal3", x_strap + 0.3, y + (rail[0] + rail[1]) / 2)
        if name != "high":
            draw.label("Metal3", name, x_strap, 0, x_strap + 0.6, 1.0)

    # divider in the two free slots
    free_row = next(row for row in range(ROWS) if None in lines[row])
    free_column = lines[free_row].index(None)
    x_free = free_column * UNIT_WIDTH
    draw_divider(layout, draw, x_free + BUS_WIDTH, free_row * UNIT_HEIGHT)

    # buses: outp joins at the bottom, outn at the top, so that no two cross
    # the free slots carry both buses so that outp and outn keep equal lengths
    for x in (x_free, x_free + UNIT_WIDTH - BUS_WIDTH):
        draw.box("TopMetal1", x, free_row * UNIT_HEIGHT, x + BUS_WIDTH, height)
    bottom = (-COLLECTOR_GAP - COLLECTOR_WIDTH, -COLLECTOR_GAP)
    top = (height + COLLECTOR_GAP, height + COLLECTOR_GAP + COLLECTOR_WIDTH)
    for column in range(COLUMNS + 1):
        x = column * UNIT_WIDTH
        x1 = max(x - BUS_WIDTH, 0)
        x2 = min(x + BUS_WIDTH, width)
        if column % 2 == 0:
            draw.box("TopMetal1", x1, bottom[1], x2, 0)
        else:
            draw.box("TopMetal1", x1, height, x2, top[0])
    draw.box("TopMetal1", 0, bottom[0], width, bottom[1])
    draw.box("TopMetal1", 0, top[0], width, top[1])
    draw.label("TopMetal1", "outp", 0, bottom[0], 4.0, bottom[1])
    draw.label("TopMetal1", "outn", 0, top[0], 4.0, top[1])
    return cell


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    unit = draw_unit(layout)
    bank = draw_bank(layout, unit)
    write(layout, unit, os.path.join(out, "cdac_bank_unit.gds"))
    write(layout, bank, os.path.join(out, "cdac_bank.gds"))


if __name__ == "__main__":
    main()
