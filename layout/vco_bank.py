"""Draws the oscillator's switched bank and varactors (vco_bank) from the kit's cells.

Usage: $PYTHON_EXE layout/vco_bank.py OUT.gds [--png OUT.png]
"""

import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
tech = os.path.join(kit, "libs.tech", "klayout")
sys.path += [os.path.join(tech, "python"),
             os.path.join(tech, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "PolyRes": 128,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# switched bits: cap side (um), switch fingers of 8 um
BITS = [(5.13, 1), (7.01, 2), (9.77, 4), (13.70, 8), (19.30, 16)]
SWITCH_FINGER = 8.0

# varactor pairs: total width (um), fingers, coupling cap side (um)
# fingers of 6 to 8 um keep the extracted bank near 34 varactor instances
VARACTORS = [(18, 3, 5.60), (24, 4, 6.47), (14, 2, 4.94), (16, 2, 5.28), (30, 5, 7.23)]
LADDER = [9.0, 2.4, 2.4, 2.4, 1.8]
# trimmed from 22 um after the first extraction for the load of the drawn switches and wires
FIXED_CAP = 21.0

BIAS_DIVIDER_L = 20.0
BIAS_PULLDOWN_L = 40.0
GATE_FEED_L = 4.0

# the tank buses clear the largest switched cap and the dividers
TANK_Y = 29.5
TANK_WIDTH = 5.0
LEFT_X = -1.5
# the inverters are centred on the tank's axis, so their rails sit half a cell off it
RAIL_Y = 1.89
# bias resistors start clear of the switch's strip bars and stacks
RESISTOR_Y = 7.0
# varactors clear the ladder's implants on the axis
VARACTOR_Y = 3.2


def snap(value):
    return round(value / 0.005) * 0.005


class Bank:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("vco_bank")
        self.pcells = {}
        stdcells = db.Layout()
        stdcells.read(os.path.join(kit, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
        self.inverter = self.layout.create_cell("sg13g2_inv_1")
        self.inverter.copy_tree(stdcells.cell("sg13g2_inv_1"))

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYER[name], datatype)

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("no PCell %s in SG13_dev" % name)
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False, rotation=0):
        trans = db.DTrans(rotation, mirror, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, name, trans):
        region = db.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        return sorted((box.to_dtype(self.layout.dbu).transformed(trans)
                       for box in (poly.bbox() for poly in region.each())),
                      key=lambda box: (box.left, box.bottom))

    def via(self, x, y, bottom, top, columns=1, rows=1, landed=False, bare=False):
        """The kit's via_stack with pads of at least 0.5 um, which meet the metals' minimum area.

        landed leaves out the bottom pad on a cell's pin, and bare leaves out every pad.
        """
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns,
                           vn_rows=rows)
        self.place(stack, x, y)
        if bare:
            return
        box = stack.dbbox()
        half_w = max(box.width() / 2, 0.25)
        half_h = max(box.height() / 2, 0.25)
        for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            if metal == "TopMetal1" or (landed and metal == bottom):
                continue
            self.rect(metal, x - half_w, y - half_h, x + half_w, y + half_h)

    def pin(self, name, net, x1, y1, x2, y2):
        self.rect(name, x1, y1, x2, y2)
        self.top.shapes(self.layer(name, 2)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        centre = db.DVector((x1 + x2) / 2, (y1 + y2) / 2)
        for datatype in (2, 25):
            self.top.shapes(self.layer(name, datatype)).insert(db.DText(net, db.DTrans(centre)))


def hung_cap(bank, side, x, sign):
    """Hangs a cap_cmim from its tank bus and returns its bottom plate's edge nearest the axis."""
    cell = bank.pcell("cmim", w="%.2fu" % side, l="%.2fu" % side)
    low = TANK_Y - 1.0 - side
    trans = bank.place(cell, x, sign * low, sign < 0)
    tank_strap(bank, bank.shapes_of(cell, "TopMetal1", trans)[0], sign)
    return low - 0.3


def tank_strap(bank, plate, sign):
    edge = plate.top if sign > 0 else plate.bottom
    bank.rect("TopMetal1", plate.left, edge, plate.right, sign * (TANK_Y + 0.5))


def switched_bit(bank, bit, x0):
    side, fingers = BITS[bit]
    # the switch's substrate tie takes the first 1.4 um of the column
    switch_x = x0 + 1.4

    # switch on the axis, drains up to xa and sources down to xb
    # From two fingers on, the switch is drawn as two halves whose outer strips go to
    # opposite nodes, so xa and xb get the same number of strips and the same junction area.
    halves = 1 if fingers == 1 else 2
    half = bank.pcell("nmos", w="%gu" % (SWITCH_FINGER * fingers / halves), l="0.13u",
                      ng=fingers // halves)
    half_width = half.dbbox().width()
    drains, sources, gates = [], [], []
    # halves 0.6 um apart leave room for each half's own strip ends
    for part in range(halves):
        trans = bank.place(half, switch_x + part * (half_width + 0.6), -SWITCH_FINGER / 2)
        strips = bank.shapes_of(half, "Metal1", trans)
        drains += strips[1 - part::2]
        sources += strips[part::2]
        gates += bank.shapes_of(half, "GatPoly", trans)
    drains.sort(key=lambda box: box.left)
    sources.sort(key=lambda box: box.left)
    width = halves * half_width + (halves - 1) * 0.6
    top = SWITCH_FINGER / 2

    # gate fingers joined by a poly bar 0.1 um above the channel, contacted beyond the last strip
    bank.rect("GatPoly", gates[0].left, top + 0.1, switch_x + width + 0.53, top + 0.4)
    gate_x = switch_x + width
    bank.rect("Cont", gate_x + 0.3, top + 0.17, gate_x + 0.46, top + 0.33)
    bank.rect("Metal1", gate_x + 0.25, top + 0.12, gate_x + 1.3, top + 0.38)

    # inverter beside the switch, input under the gate via
    # Its NWell starts 0.36 um from the switch's Activ. The via sits 2.5 nm left of the input pin's centre to stay on the 5 nm grid.
    inverter_x = snap(gate_x + 0.6)
    via_x = inverter_x + 0.465
    bank.via(via_x, top + 0.25, "Metal1", "Metal2")
    bank.place(bank.inverter, inverter_x, -RAIL_Y)
    input_y = -RAIL_Y + 1.685
    bank.via(via_x, input_y, "Metal1", "Metal2", landed=True)
    bank.rect("Metal2", via_x - 0.15, input_y, via_x + 0.15, top + 0.25)
    bank.via(via_x, top + 0.25, "Metal2", "Metal4")

    # Each bit leaves along the axis on its own Metal4 track, which crosses the other
    # switches' interleaved strips and so loads xa and xb alike.
    track_y = 1.2 - 0.6 * bit
    bank.rect("Metal4", via_x - 0.15, track_y - 0.15, via_x + 0.15, top + 0.25)
    bank.rect("Metal4", LEFT_X, track_y - 0.15, via_x + 0.15, track_y + 0.15)
    bank.pin("Metal4", "b%d" % bit, LEFT_X, track_y - 0.15, LEFT_X + 1.0, track_y + 0.15)

    output_x = inverter_x + 0.97
    output_y = -RAIL_Y + 0.85
    bank.via(output_x, output_y, "Metal1", "Metal2", landed=True)
    bank.via(inverter_x + 1.2, RAIL_Y, "Metal1", "Metal3")
    bank.via(inverter_x + 1.2, -RAIL_Y, "Metal1", "Metal3")

    # substrate tie for the switch
    tap = bank.pcell("ptap1", w="1u", l="1u")
    bank.place(tap, x0, -RAIL_Y - 0.5)
    bank.via(x0 + 0.5, -RAIL_Y, "Metal1", "Metal3")

    resistor_x = x0 + max(0.5 + side + 1.2, inverter_x + 1.68 - x0) + 1.0
    # bias resistors on a 1.4 um pitch, 0.5 um between their implant edges
    divider = bank.pcell("rhigh", w="0.5u", l="%gu" % BIAS_DIVIDER_L)
    # the pull-down is folded into two halves in series to keep it inside the tank buses
    pulldown = bank.pcell("rhigh", w="0.5u", l="%gu" % (BIAS_PULLDOWN_L / 2))
    resistor_y = RESISTOR_Y

    for sign, strips_out in ((1, drains), (-1, sources)):
        # strips out to the bar, then a stack up to the cap's bottom plate
        for strip in strips_out:
            bank.rect("Metal1", strip.left, sign * top, strip.right, sign * (top + 0.9))
        bar_left, bar_right = strips_out[0].left - 0.1, strips_out[-1].right + 0.1
        bank.rect("Metal1", bar_left, sign * (top + 0.7), bar_right, sign * (top + 1.1))
        stack_x = (bar_left + bar_right) / 2
        bank.via(stack_x, sign * (top + 1.2), "Metal1", "Metal5", 2, 2)
        bank.rect("Metal1", stack_x - 0.3, sign * (top + 1.2), stack_x + 0.3,
                  sign * (resistor_y - 0.11))
        plate_y = hung_cap(bank, side, x0 + 1.1, sign)
        bank.rect("Metal5", stack_x - 0.4, sign * (top + 1.2), stack_x + 0.4, sign * plate_y)

        # divider to the inverted bit and pull-down to vss, both from the switched node
        bank.place(divider, resistor_x, sign * resistor_y, sign < 0)
        bank.place(pulldown, resistor_x + 1.4, sign * resistor_y, sign < 0)
        bank.place(pulldown, resistor_x + 2.8, sign * resistor_y, sign < 0)
        bank.rect("Metal1", stack_x - 0.3, sign * (resistor_y - 0.45), resistor_x + 1.4 + 0.48,
                  sign * (resistor_y - 0.11))
        divider_end = resistor_y + BIAS_DIVIDER_L + 0.28
        bank.via(resistor_x + 0.25, sign * divider_end, "Metal1", "Metal2")
        bank.rect("Metal1", resistor_x + 1.42, sign * (divider_end - 0.13), resistor_x + 3.28,
                  sign * (divider_end + 0.13))
        bank.via(resistor_x + 3.05, sign * (resistor_y - 0.28), "Metal1", "Metal2")

    # pull-downs to the vss rail
    ground_x = resistor_x + 3.05
    bank.rect("Metal2", ground_x - 0.15, -(resistor_y - 0.28), ground_x + 0.15, resistor_y - 0.28)
    bank.via(ground_x, -RAIL_Y, "Metal2", "Metal3")

    # inverted bit to both dividers
    bank.rect("Metal2", output_x - 0.15, output_y - 0.15, resistor_x + 0.4, output_y + 0.15)
    bank.rect("Metal2", resistor_x + 0.1, -divider_end, resistor_x + 0.4, divider_end)

    return resistor_x + 2.8 + 0.7 + 0.9, inverter_x


def varactor_pair(bank, index, x0):
    total, fingers, side = VARACTORS[index]
    device = bank.pcell("rfnmos", w="%gu" % total, l="0.5u", ng=fingers)
    height = device.dbbox().height()
    width = device.dbbox().width()
    feed = bank.pcell("rhigh", w="0.5u", l="%gu" % GATE_FEED_L)
    varactor_x = x0 + 1.8
    varactor_y = VARACTOR_Y
    feed_x = x0
    line_x = feed_x + 0.25
    gate_x = varactor_x + 0.86
    centre_x = varactor_x + width / 2
    feed_top = varactor_y + height + 0.8
    feed_bottom = feed_top - GATE_FEED_L - 0.56

    for sign in (1, -1):
        trans = bank.place(device, varactor_x, sign * varactor_y, sign < 0)
        strips = bank.shapes_of(device, "Metal2", trans)

        # drain and source strips joined to vtune, which leaves on Metal5 towards the axis
        low = min(box.bottom for box in strips)
        high = max(box.top for box in strips)
        bank.rect("Metal2", centre_x - 0.25, low, centre_x + 0.25, high)
        middle = sign * (varactor_y + height / 2)
        bank.via(centre_x, middle, "Metal2", "Metal5")
        bank.rect("Metal5", centre_x - 0.4, 0, centre_x + 0.4, middle)

        # guard ring to the vss line
        bank.via(varactor_x + width - 1.0, sign * (varactor_y + 0.19), "Metal1", "Metal3")

        # the gate leaves its ring on Metal2 only, from the ring's corner to clear the strips
        ring_y = varactor_y + height - 0.83
        bank.via(gate_x, sign * ring_y, "Metal1", "Metal2", bare=True)
        bank.rect("Metal2", gate_x - 0.145, sign * (ring_y - 0.145),
                  gate_x + 0.145, sign * feed_top)
        bank.via(gate_x, sign * feed_top, "Metal2", "Metal5")

        # bias feed from the ladder
        bank.place(feed, feed_x, sign * (feed_bottom + 0.28), sign < 0)
        bank.via(line_x, sign * feed_top, "Metal1", "Metal2")
        bank.rect("Metal2", line_x - 0.15, sign * (feed_top - 0.15),
                  gate_x, sign * (feed_top + 0.15))
        bank.via(line_x, sign * feed_bottom, "Metal1", "Metal4")

        plate_y = hung_cap(bank, side, varactor_x + 0.6, sign)
        bank.rect("Metal5", gate_x - 0.4, sign * feed_top, gate_x + 0.4, sign * plate_y)

    bank.rect("Metal4", line_x - 0.15, -feed_bottom, line_x + 0.15, feed_bottom)
    bank.via(line_x, 0, "Metal1", "Metal4")
    return varactor_x + width + 1.5, line_x, centre_x


def ladder_resistor(bank, length, left, right):
    """Places a horizontal ladder rhigh centred between two junctions on the axis."""
    cell = bank.pcell("rhigh", w="1u", l="%gu" % length)
    middle = (left + right) / 2
    # rotated a quarter turn, the body runs from x - l to x and the width from y to y + w
    bank.place(cell, middle + length / 2, -0.5, rotation=1)
    bank.rect("Metal1", left, -0.3, middle - length / 2 - 0.15, 0.3)
    bank.rect("Metal1", middle + length / 2 + 0.15, -0.3, right, 0.3)


def build():
    bank = Bank()

    x = 0.0
    inverters = []
    for bit in range(len(BITS)):
        x, inverter_x = switched_bit(bank, bit, x)
        inverters.append(inverter_x)
    switch_end = x

    # varactor pairs and their ladder
    jog_x = switch_end + 0.5
    x = jog_x + LADDER[0] + 2.5
    lines, centres = [], []
    for index in range(len(VARACTORS)):
        x, line_x, centre_x = varactor_pair(bank, index, x)
        lines.append(line_x)
        centres.append(centre_x)
    junctions = [jog_x] + lines
    for index, length in enumerate(LADDER):
        ladder_resistor(bank, length, junctions[index], junctions[index + 1])
    varactor_end = x

    # vss lines along the guard rings, tied to the rail by a Metal2 jog under the vdd rail
    guard_y = VARACTOR_Y + 0.19
    for sign in (1, -1):
        bank.rect("Metal3", jog_x - 0.3, sign * (guard_y - 0.15), varactor_end - 1.5,
                  sign * (guard_y + 0.15))
        bank.via(jog_x, sign * guard_y, "Metal2", "Metal3")
    bank.via(jog_x, -RAIL_Y, "Metal2", "Metal3")
    bank.via(jog_x, 0, "Metal1", "Metal2")
    bank.rect("Metal2", jog_x - 0.15, -guard_y, jog_x + 0.15, guard_y)

    # supply rails
    bank.pin("Metal3", "vss", LEFT_X, -RAIL_Y - 0.2, jog_x + 0.3, -RAIL_Y + 0.2)
    bank.pin("Metal3", "vdd", inverters[0], RAIL_Y - 0.2, lines[-1] + 0.3, RAIL_Y + 0.2)
    bank.via(lines[-1], RAIL_Y, "Metal3", "Metal4")
    bank.pin("Metal5", "vtune", centres[0] - 0.4, -0.4, centres[-1] + 0.4, 0.4)

    # fixed capacitor across the axis, bottom plate to tb through TopVia1
    # Its Metal5 plate loads tb alone, about 5 fF more than ta.
    fixed_x = varactor_end + 1.0
    cell = bank.pcell("cmim", w="%.1fu" % FIXED_CAP, l="%.1fu" % FIXED_CAP)
    trans = bank.place(cell, fixed_x + 0.6, -FIXED_CAP / 2)
    plate = bank.shapes_of(cell, "TopMetal1", trans)[0]
    tank_strap(bank, plate, 1)
    foot = -FIXED_CAP / 2 - 0.6
    bank.rect("Metal5", fixed_x, foot + 0.2, fixed_x + FIXED_CAP + 1.2, foot - 3.6)
    for column in range(8):
        bank.via(plate.left + 1.5 + column * 2.6, foot - 2.4, "Metal5", "TopMetal1")
    bank.rect("TopMetal1", plate.left, foot - 1.4, plate.right, -TANK_Y - 0.5)
    right = fixed_x + FIXED_CAP + 1.2

    # tank buses
    left = LEFT_X
    bank.pin("TopMetal1", "ta", left, TANK_Y, right, TANK_Y + TANK_WIDTH)
    bank.pin("TopMetal1", "tb", left, -TANK_Y - TANK_WIDTH, right, -TANK_Y)
    return bank


PICTURE_LAYERS = [
    ("Activ", 0x2a9d2a), ("GatPoly", 0xc0392b), ("PolyRes", 0x6e2c00), ("Metal1", 0x2e86de),
    ("Metal2", 0x8e44ad), ("Metal3", 0x16a085), ("Metal4", 0xd68910), ("Metal5", 0x7f8c8d),
    ("TopMetal1", 0xe6b0aa),
]


def picture(bank, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(bank.gds_path, False)
    view.clear_layers()
    for name, colour in PICTURE_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/0@1" % LAYER[name]
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 9 if name == "TopMetal1" else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 960, 360)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: vco_bank.py OUT.gds [--png OUT.png]")
    bank = build()
    bank.gds_path = argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(bank.gds_path)), exist_ok=True)
    bank.layout.write(bank.gds_path)
    box = bank.top.dbbox()
    area = box.width() * box.height()
    print("vco_bank %.1f x %.1f um, %.0f um2" % (box.width(), box.height(), area))
    if "--png" in argv:
        picture(bank, argv[argv.index("--png") + 1])


if __name__ == "__main__":
    main(sys.argv)
