"""Draw the DTC for SKY130, unit by unit as its LVS schematic has it, and write build/gds/dtc.gds."""

import argparse
import pathlib

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met2": (69, 5)}

PORTS = ["in"] + [f"code{k}" for k in range(8)] + [f"span{k}" for k in range(4)] + ["out", "nbias", "vdd", "vss"]

# array of units, 15 rows of 17
ROWS, COLUMNS = 15, 17
UNIT_PITCH_X, UNIT_PITCH_Y = 5.1, 10.6  # x leaves room for a fence 1.34 um clear of both plates
LINES = [f"gate{k}" for k in range(8)] + ["pre"]
LINE_PITCH = 0.5
TRACK_PITCH = 0.6
SD = 0.36


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_rows(length, pitch=0.4, size=0.17, margin=0.06):
    """Centres of a column of cuts along a strip of the given length, from its low end."""
    count = max(1, int((length - 2 * margin - size) / pitch) + 1)
    span = (count - 1) * pitch
    return [length / 2 - span / 2 + n * pitch for n in range(count)]


def bit_map():
    """Bit of every position (row, column) of the array; the centre holds bit 0.

    Positions p and 254 - p form pairs about the centre. The pairs below the centre are numbered 1 to 127
    in raster order, and a pair goes to bit 7 minus the count of trailing zeros of its number, so every bit
    is spread over the whole array and its centroid is the array's centre.
    """
    count = ROWS * COLUMNS
    bits = {}
    for position in range(count // 2):
        number = position + 1
        zeros = (number & -number).bit_length() - 1
        for mirrored in (position, count - 1 - position):
            bits[divmod(mirrored, COLUMNS)] = 7 - zeros
    bits[divmod(count // 2, COLUMNS)] = 0
    return bits


def centroid_offsets(bits):
    """Each bit's centroid from the array's centre, in um (x, y)."""
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    offsets = {}
    for bit in sorted(set(bits.values())):
        places = [(column, row) for (row, column), value in bits.items() if value == bit]
        column = sum(place[0] for place in places) / len(places)
        row = sum(place[1] for place in places) / len(places)
        offsets[bit] = ((column - centre[0]) * UNIT_PITCH_X, (row - centre[1]) * UNIT_PITCH_Y)
    return offsets


class Channel:
    """Horizontal met2 tracks, one a net, with vertical stubs from the rows above and below."""

    def __init__(self, cell, y0, nets):
        self.cell = cell
        self.y0 = y0
        self.nets = list(nets)
        self.stubs = []

    def track_y(self, net):
        return self.y0 + 0.5 + TRACK_PITCH * self.nets.index(net)

    @property
    def top(self):
        return self.y0 + 1.0 + TRACK_PITCH * (len(self.nets) - 1)

    def stub(self, net, x, y, layer="met1", width=0.29):
        self.stubs.append((net, x, y, layer, width))

    def draw(self):
        spans = {}
        for net, x, y, layer, width in self.stubs:
            track = self.track_y(net)
            reach = 0.16 if layer == "met1" else 0.2
            end = track - reach if y > track else track + reach
            box(self.cell, layer, x - width / 2, y, x + width / 2, end)
            if layer == "met1":
                cut(self.cell, "via1", x, track, 0.15)
            else:
                cut(self.cell, "via2", x, track, 0.2)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            track = self.track_y(net)
            box(self.cell, "met2", low - 0.3, track - 0.15, high + 0.3, track + 0.15)
            if net in PORTS:
                number, datatype = LABELS["met2"]
                self.cell.add(gdstk.Label(net, (snap(low), snap(track)), layer=number, texttype=datatype))


class Row:
    """A row of transistors facing a channel. side is +1 below the channel (NMOS), -1 above it (PMOS)."""

    def __init__(self, cell, channel, kind, edge, side, x):
        self.cell, self.channel, self.kind = cell, channel, kind
        self.edge, self.side, self.x = edge, side, x
        self.start = x
        self.deepest = 0.0

    def y(self, local):
        return self.edge + self.side * local

    def box(self, layer, x0, local0, x1, local1):
        box(self.cell, layer, x0, self.y(local0), x1, self.y(local1))

    def device(self, drain, gate, source, w, l, nf=1):
        """One transistor of nf fingers. The gates join in a poly bar on the channel side."""
        cell = self.cell
        finger = w / nf
        x0 = self.x + 1.0
        pitch = SD + l
        x1 = x0 + nf * pitch + SD
        top = -0.55
        bottom = top - finger
        self.deepest = min(self.deepest, bottom - 0.13)
        implant = "nsdm" if self.kind == "n" else "psdm"

        # diffusion, gates and bar
        self.box("diff", x0, bottom, x1, top)
        self.box(implant, x0 - 1.0, bottom - 0.2, x1 + 1.0, 0.0)
        for n in range(nf):
            gx = x0 + SD + n * pitch
            self.box("poly", gx, bottom - 0.13, gx + l, -0.2)
        self.box("poly", x0 - 0.65, -0.35, x1 + 0.65, -0.05)

        # gate contacts at both ends of the bar
        for gx in (x0 - 0.45, x1 + 0.45):
            cut(cell, "licon", gx, self.y(-0.2), 0.17)
            box(cell, "npc", gx - 0.185, self.y(-0.2) - 0.185, gx + 0.185, self.y(-0.2) + 0.185)
            box(cell, "li", gx - 0.165, self.y(-0.2) - 0.165, gx + 0.165, self.y(-0.2) + 0.165)
            cut(cell, "mcon", gx, self.y(-0.2), 0.17)
            self.channel.stub(gate, gx, self.y(-0.2) - self.side * 0.145, width=0.29)

        # source and drain strips
        centres = contact_rows(finger)
        for n in range(nf + 1):
            cx = x0 + SD / 2 + n * pitch
            for offset in centres:
                cut(cell, "licon", cx, self.y(bottom + offset), 0.17)
                cut(cell, "mcon", cx, self.y(bottom + offset), 0.17)
            self.box("li", cx - 0.085, bottom + centres[0] - 0.165, cx + 0.085, bottom + centres[-1] + 0.165)
            net = source if n % 2 == 0 else drain
            self.channel.stub(net, cx, self.y(bottom + centres[0] - 0.145))
        self.x = x1 + 1.0

    def resistor(self, end_a, end_b):
        """res_high_po_0p35 of 5 um, laid along the row, its heads contacted from the channel side."""
        x0 = self.x + 1.5
        centre = -1.2
        head = 2.16
        length = 5.0
        x1 = x0 + 2 * head + length
        self.box("poly", x0, centre - 0.175, x1, centre + 0.175)
        self.box("polyres", x0 + head, centre - 0.175, x1 - head, centre + 0.175)
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, x0 - 0.2, centre - 0.635, x1 + 0.2, centre + 0.635)
        for hx, net in ((x0, end_a), (x1 - head, end_b)):
            self.box("licon", hx + 0.08, centre - 0.095, hx + head - 0.08, centre + 0.095)
            self.box("li", hx, centre - 0.175, hx + head, centre + 0.175)
            for offset in contact_rows(head):
                cut(self.cell, "mcon", hx + offset, self.y(centre), 0.17)
            self.box("met1", hx, centre - 0.145, hx + head, centre + 0.145)
            self.channel.stub(net, hx + head / 2, self.y(centre))
        self.deepest = min(self.deepest, centre - 0.8)
        self.x = x1 + 1.7

    def finish(self, body):
        """Tap strip and rail along the far side, tied to the body net at the row's start."""
        top = self.deepest - 0.4
        bottom = top - 0.41
        x0, x1 = self.start - 1.0, self.x
        tap_implant = "psdm" if self.kind == "n" else "nsdm"
        self.box("tap", x0, bottom, x1, top)
        self.box(tap_implant, x0 - 0.2, bottom - 0.2, x1 + 0.2, top + 0.2)
        self.box("li", x0, bottom, x1, top)
        for offset in contact_rows(x1 - x0, pitch=0.5):
            cut(self.cell, "licon", x0 + offset, self.y((top + bottom) / 2), 0.17)
            cut(self.cell, "mcon", x0 + offset, self.y((top + bottom) / 2), 0.17)
        self.box("met1", x0, bottom - 0.05, x1, top + 0.05)
        self.channel.stub(body, x0 + 0.3, self.y(bottom - 0.05), width=0.3)
        if self.kind == "p":
            self.box("nwell", x0 - 0.4, bottom - 0.4, x1 + 0.4, 0.3)
        return self.y(bottom - 0.05)


def core_mim(cell, channel, top_net, bottom_net, x0, side):
    """A MIM of side x side below the channel, with met3 stubs up to its two tracks."""
    ceiling = channel.y0 - 0.6
    plate_top = ceiling - 2.4
    capm_top = plate_top - 0.14
    capm_bottom = capm_top - side
    box(cell, "capm", x0 + 0.14, capm_bottom, x0 + 0.14 + side, capm_top)
    box(cell, "met3", x0, capm_bottom - 0.14, x0 + side + 0.28, plate_top)
    columns = contact_rows(side, pitch=0.8, size=0.2, margin=0.14)
    for cx in columns:
        for cy in columns:
            cut(cell, "via3", x0 + 0.14 + cx, capm_bottom + cy, 0.2)
    box(cell, "met4", x0 + 0.14, capm_bottom, x0 + 0.14 + side, capm_top)

    # bottom plate straight up, top plate over met4 to a stub 1.3 um clear of the plate
    channel.stub(bottom_net, x0 + 0.5, plate_top, layer="met3", width=0.4)
    tx = x0 + side + 0.28 - 0.5
    box(cell, "met4", tx - 0.3, capm_top - 1.0, tx + 0.3, plate_top + 1.8)
    cut(cell, "via3", tx, plate_top + 1.5, 0.2)
    channel.stub(top_net, tx, plate_top + 1.3, layer="met3", width=0.4)
    return x0 + side + 0.28 + 2.0


def unit_cell(library, bit):
    """One 2 um x 2 um unit with its switch (0.6 um) and plate reset (0.42 um), its gates on the row's lines."""
    cell = library.new_cell(f"dtc_unit_bit{bit}")
    yd = len(LINES) * LINE_PITCH + 1.0
    a0 = 0.795
    b0 = a0 + 2 * SD + 0.15 + 0.27

    # switch (gate_k) and reset (pre) PMOS
    box(cell, "diff", a0, yd, a0 + 0.87, yd + 0.6)
    box(cell, "diff", b0, yd, b0 + 0.87, yd + 0.42)
    box(cell, "psdm", a0 - 0.4, yd - 0.6, b0 + 0.87 + 0.4, yd + 0.85)
    lines = {}
    for gx, name, w in ((a0 + SD, f"gate{bit}", 0.6), (b0 + SD, "pre", 0.42)):
        centre = gx + 0.075
        box(cell, "poly", gx, yd - 0.3, gx + 0.15, yd + w + 0.13)
        box(cell, "poly", centre - 0.165, yd - 0.61, centre + 0.165, yd - 0.28)
        cut(cell, "licon", centre, yd - 0.445, 0.17)
        box(cell, "npc", centre - 0.185, yd - 0.63, centre + 0.185, yd - 0.26)
        box(cell, "li", centre - 0.165, yd - 0.61, centre + 0.165, yd - 0.28)
        cut(cell, "mcon", centre, yd - 0.445, 0.17)
        lines[name] = centre
    for sx, w in ((a0 + SD / 2, 0.6), (b0 + 0.87 - SD / 2, 0.42)):
        cut(cell, "licon", sx, yd + w / 2, 0.17)
        box(cell, "li", sx - 0.085, yd + w / 2 - 0.165, sx + 0.085, yd + 1.41)
    for dx, w in ((a0 + 0.87 - SD / 2, 0.6), (b0 + SD / 2, 0.42)):
        cut(cell, "licon", dx, yd + w / 2, 0.17)
        box(cell, "li", dx - 0.085, yd + w / 2 - 0.165, dx + 0.085, yd + w / 2 + 0.165)
    drain_x = (a0 + 0.87 + b0) / 2
    box(cell, "li", a0 + 0.87 - SD / 2 - 0.085, yd + 0.125, b0 + SD / 2 + 0.085, yd + 0.385)
    cut(cell, "mcon", drain_x, yd + 0.255, 0.17)

    # gates down to the lines
    for name, x in lines.items():
        line_y = 0.25 + LINE_PITCH * LINES.index(name)
        box(cell, "met1", x - 0.145, line_y - 0.16, x + 0.145, yd - 0.28)
        cut(cell, "via1", x, line_y, 0.15)

    # drain up to the bottom plate, which joins no other unit
    box(cell, "met1", drain_x - 0.16, yd + 0.095, drain_x + 0.16, yd + 0.415)
    cut(cell, "via1", drain_x, yd + 0.255, 0.15)
    box(cell, "met2", drain_x - 0.2, yd + 0.055, drain_x + 0.2, yd + 0.455)
    cut(cell, "via2", drain_x, yd + 0.255, 0.2)
    capm_bottom = yd + 2.2
    box(cell, "met3", drain_x - 0.2, yd + 0.055, drain_x + 0.2, capm_bottom)
    box(cell, "met3", 0.66, capm_bottom - 0.14, 2.94, capm_bottom + 2.14)
    box(cell, "capm", 0.8, capm_bottom, 2.8, capm_bottom + 2.0)
    for cx in (1.14, 1.6, 2.0, 2.46):
        for cy in (0.34, 0.8, 1.2, 1.66):
            cut(cell, "via3", cx, capm_bottom + cy, 0.2)
    box(cell, "met4", 0.8, capm_bottom, 2.8, capm_bottom + 2.0)
    return cell


def dummy_cell(library, name, tie_below):
    """A unit with both plates tied together, for the ring round the array."""
    cell = library.new_cell(name)
    capm_bottom = 0.74 if tie_below else 0.14
    box(cell, "capm", 0.8, capm_bottom, 2.8, capm_bottom + 2.0)
    box(cell, "met3", 0.66, 0.0, 2.94, 2.88)
    for cx in (1.4, 2.2):
        for cy in (0.6, 1.4):
            cut(cell, "via3", cx, capm_bottom + cy, 0.2)
    tie_y = 0.3 if tie_below else 2.58
    cut(cell, "via3", 1.8, tie_y, 0.2)
    box(cell, "met4", 0.8, min(capm_bottom, tie_y - 0.165), 2.8, max(capm_bottom + 2.0, tie_y + 0.165))
    return cell


def draw_array(library, top, channel, ax, ay):
    """Units, dummy ring, row lines and collectors; returns the array's right edge."""
    units = {bit: unit_cell(library, bit) for bit in range(8)}
    dummy_low = dummy_cell(library, "dtc_dummy_low", tie_below=False)
    dummy_side = dummy_cell(library, "dtc_dummy_side", tie_below=True)
    collectors = [ax + 0.3 + 0.7 * k for k in range(len(LINES))]
    column_x = [ax + 0.3 + 0.7 * len(LINES) + 1.6 + UNIT_PITCH_X * c for c in range(COLUMNS + 2)]
    row_y = [ay + 4.0 + UNIT_PITCH_Y * r for r in range(ROWS)]
    yd_local = len(LINES) * LINE_PITCH + 1.0
    top_dummy_y = row_y[-1] + UNIT_PITCH_Y + 0.6
    far_x = column_x[-1] + 4.4
    bits = bit_map()

    # units
    for (r, c), bit in bits.items():
        top.add(gdstk.Reference(units[bit], (column_x[c + 1], row_y[r])))

    # dummy ring, plates joined in met3 and tied to vdd through the right-hand bar
    for c in range(COLUMNS + 2):
        top.add(gdstk.Reference(dummy_low, (column_x[c], ay)))
        top.add(gdstk.Reference(dummy_low, (column_x[c], top_dummy_y)))
    for r in range(ROWS):
        for c in (0, COLUMNS + 1):
            top.add(gdstk.Reference(dummy_side, (column_x[c], row_y[r] + yd_local + 1.46)))
    ring_top = top_dummy_y + 2.88
    box(top, "met3", column_x[0] + 0.66, ay, column_x[-1] + 2.94, ay + 0.5)
    box(top, "met3", column_x[0] + 0.66, ring_top - 0.5, column_x[-1] + 2.94, ring_top)
    box(top, "met3", column_x[0] + 0.66, ay, column_x[0] + 1.16, ring_top)
    vdd_x = column_x[-1] + 2.69
    box(top, "met3", column_x[-1] + 2.44, ay, column_x[-1] + 2.94, ring_top)
    channel.stub("vdd", vdd_x, ay, layer="met3", width=0.5)

    # met3 fence at vdd between every two columns
    # An open plate floats during the ramp, so without the fence its load would follow its neighbours' codes.
    for c in range(COLUMNS + 1):
        fence_x = column_x[c] + (3.6 + UNIT_PITCH_X) / 2
        box(top, "met3", fence_x - 0.15, ay, fence_x + 0.15, ring_top)

    for r, y in enumerate(row_y):
        # lines, each joined to its collector
        for k, name in enumerate(LINES):
            line_y = y + 0.25 + LINE_PITCH * k
            end = far_x + 0.3 if name == "pre" else column_x[COLUMNS] + UNIT_PITCH_X
            box(top, "met2", collectors[k] - 0.3, line_y - 0.15, end, line_y + 0.15)
            cut(top, "via2", collectors[k], line_y, 0.2)
        cut(top, "via2", far_x, y + 0.25 + LINE_PITCH * LINES.index("pre"), 0.2)

        # tap and vdd rail under the units' sources, out to the ring
        yd = y + yd_local
        x0, x1 = column_x[1] + 0.3, column_x[COLUMNS] + 3.3
        box(top, "tap", x0, yd + 1.0, x1, yd + 1.41)
        box(top, "nsdm", x0 - 0.2, yd + 0.85, x1 + 0.2, yd + 1.61)
        box(top, "li", x0, yd + 1.0, x1, yd + 1.41)
        for offset in contact_rows(x1 - x0, pitch=0.5):
            cut(top, "licon", x0 + offset, yd + 1.205, 0.17)
            cut(top, "mcon", x0 + offset, yd + 1.205, 0.17)
        box(top, "met1", x0, yd + 0.975, vdd_x + 0.2, yd + 1.435)
        box(top, "nwell", x0 - 0.4, yd - 0.4, x1 + 0.4, yd + 1.81)
        cut(top, "via1", vdd_x, yd + 1.205, 0.15)
        box(top, "met2", vdd_x - 0.2, yd + 1.005, vdd_x + 0.2, yd + 1.405)
        cut(top, "via2", vdd_x, yd + 1.205, 0.2)

    # collectors down to the channel
    last_line = row_y[-1] + 0.25 + LINE_PITCH * (len(LINES) - 1) + 0.2
    for k, name in enumerate(LINES):
        box(top, "met3", collectors[k] - 0.2, row_y[0], collectors[k] + 0.2, last_line)
        channel.stub(name, collectors[k], row_y[0], layer="met3", width=0.4)

    # far ends of the pre lines, joined and taken down to the ramp steering
    far_top = row_y[-1] + 0.25 + LINE_PITCH * LINES.index("pre") + 0.2
    channel.stub("pre_far", far_x, far_top, layer="met3", width=0.4)

    # ramp: met4 over each row's capacitors, joined at the left and taken down to the channel
    join_x = column_x[1] + 0.05
    for y in row_y:
        capm_bottom = y + yd_local + 2.2
        box(top, "met4", join_x, capm_bottom, column_x[COLUMNS] + 2.8, capm_bottom + 2.0)
    first_band = row_y[0] + yd_local + 0.3
    box(top, "met4", join_x, first_band, join_x + 0.4, row_y[-1] + yd_local + 4.2)
    ramp_x = ax - 1.5
    box(top, "met4", ramp_x - 0.3, first_band, join_x + 0.4, first_band + 0.6)
    box(top, "met4", ramp_x - 0.3, channel.track_y("ramp") - 0.3, ramp_x + 0.3, first_band + 0.6)
    cut(top, "via3", ramp_x, channel.track_y("ramp"), 0.2)
    channel.stub("ramp", ramp_x, channel.track_y("ramp") + 0.4, layer="met3", width=0.5)
    return far_x + 0.2


# Track order: the bias tracks on top, where the bias PMOS row can reach them over the starve legs, whose
# stubs stop at nref. The ramp lies between the code and gate tracks, which hold still while it runs.
CORE_NETS = (
    ["vss", "drain_base"]
    + [f"drain_span{k}" for k in range(4)]
    + ["nbias", "vcas_diode", "mid", "tail"]
    + [f"span{k}" for k in range(4)]
    + [f"code{k}" for k in range(8)]
    + ["ramp"]
    + [f"gate{k}" for k in range(8)]
    + ["in", "pre_bar", "pre", "pre_far", "pre_far_bar", "ramp_en", "park_en", "en_mid", "pk_mid", "fin_mid",
       "rest", "drive", "out_copy", "out"]
    + ["nref", "pgate", "vcas", "vdd"]
)


def draw(path):
    library = gdstk.Library("cadfrac_dtc", unit=1e-6, precision=5e-9)
    top = library.new_cell("dtc")
    channel = Channel(top, 0.0, CORE_NETS)

    # The switching devices sit on the left and the bias devices on the right, so no stub of a switching
    # net crosses a bias track and no bias stub crosses a switching track.

    # switching PMOS row above the channel, the ramp's fixed load below it
    # The restoring inverter and the steering logic end the PMOS row and start the NMOS row, so their
    # tracks stay short. On 130 um tracks their wiring bowed the delay curve by 5 ps (schematic with the
    # extracted loads).
    prow = Row(top, channel, "p", channel.top + 1.0, -1, 12.0)
    for k in range(8):
        prow.device(f"gate{k}", f"code{k}", "vdd", 0.84 if k < 5 else 2, 0.15)
    prow.device("pre_bar", "in", "vdd", 4, 0.15, 2)
    prow.device("pre", "pre_bar", "vdd", 24, 0.15, 8)
    prow.device("ramp", "in", "vdd", 48, 0.15, 12)
    prow.device("pre_far_bar", "pre_far", "vdd", 2, 0.15)
    prow.device("en_mid", "pre_far_bar", "vdd", 6, 0.15, 2)
    prow.device("ramp_en", "out_copy", "en_mid", 6, 0.15, 2)
    prow.device("park_en", "ramp_en", "vdd", 3, 0.15)
    prow.device("park_en", "drive", "vdd", 3, 0.15)
    prow.device("out_copy", "drive", "vdd", 4, 0.15, 2)
    prow.device("out", "drive", "vdd", 4, 0.15, 2)
    prow.device("drive", "rest", "vdd", 16, 0.15, 4)
    prow.device("rest", "ramp", "vdd", 32, 0.15, 8)
    prow_far = prow.finish("vdd")
    ramp_end = core_mim(top, channel, "ramp", "vdd", 15.0, 27)

    # switching NMOS row below the channel, right of the PMOS row
    nrow = Row(top, channel, "n", channel.y0 - 1.0, 1, max(prow.x, ramp_end) + 2.0)
    nrow.device("rest", "ramp", "vss", 16, 0.15, 4)
    nrow.device("drive", "rest", "vss", 8, 0.15, 2)
    nrow.device("out", "drive", "vss", 2, 0.15)
    nrow.device("out_copy", "drive", "vss", 2, 0.15)
    nrow.device("ramp_en", "out_copy", "vss", 1.5, 0.15)
    nrow.device("ramp_en", "pre_far_bar", "vss", 1.5, 0.15)
    nrow.device("pre_far_bar", "pre_far", "vss", 1, 0.15)
    nrow.device("park_en", "ramp_en", "pk_mid", 3, 0.15)
    nrow.device("pk_mid", "drive", "vss", 3, 0.15)
    nrow.device("ramp", "out_copy", "fin_mid", 2, 0.15)
    nrow.device("fin_mid", "pre", "vss", 2, 0.15)
    nrow.device("pre_bar", "in", "vss", 2, 0.15)
    nrow.device("pre", "pre_bar", "vss", 12, 0.15, 4)
    for k in range(8):
        nrow.device(f"gate{k}", f"code{k}", "vss", 0.42 if k < 5 else 1, 0.15)
    nrow.device("ramp", "ramp_en", "tail", 40, 0.15, 10)
    nrow.device("vdd", "park_en", "tail", 40, 0.15, 10)
    nrow.finish("vss")

    # switched array above the PMOS row
    array_end = draw_array(library, top, channel, 6.0, prow_far + 3.0)

    # bias NMOS row, cascode first so that the tail track stays short
    nbias = Row(top, channel, "n", channel.y0 - 1.0, 1, max(nrow.x, array_end) + 3.0)
    nbias.device("tail", "vcas", "mid", 160, 0.15, 40)
    nbias.device("mid", "vdd", "drain_base", 48, 0.15, 12)
    nbias.device("mid", "span0", "drain_span0", 2, 0.15)
    nbias.device("mid", "span1", "drain_span1", 4, 0.15)
    nbias.device("mid", "span2", "drain_span2", 8, 0.15, 2)
    nbias.device("mid", "span3", "drain_span3", 16, 0.15, 4)
    legs_x = nbias.x
    nbias.device("drain_base", "nref", "vss", 204, 1, 24)
    nbias.device("drain_span0", "nref", "vss", 8.5, 1)
    nbias.device("drain_span1", "nref", "vss", 17, 1, 2)
    nbias.device("drain_span2", "nref", "vss", 34, 1, 4)
    nbias.device("drain_span3", "nref", "vss", 68, 1, 8)
    legs_end = nbias.x
    nbias.device("nref", "nref", "vss", 8, 1)
    nbias.device("pgate", "nbias", "vss", 2, 1)
    nbias.device("vcas_diode", "vcas_diode", "vss", 8, 1)
    nbias.resistor("vcas", "vcas_diode")
    nbias.finish("vss")

    # bias PMOS row over the legs
    pbias = Row(top, channel, "p", channel.top + 1.0, -1, legs_x)
    pbias.device("pgate", "pgate", "vdd", 16, 2, 2)
    pbias.device("nref", "pgate", "vdd", 64, 2, 8)
    pbias.device("vcas", "pgate", "vdd", 64, 2, 8)
    assert pbias.x <= legs_end, "bias PMOS row overhangs the legs"
    pbias.finish("vdd")

    # bias decoupling beside the NMOS row
    x = core_mim(top, channel, "nref", "vss", nbias.x + 2.0, 10)
    x = core_mim(top, channel, "vcas", "vss", x, 22)
    core_mim(top, channel, "pgate", "vdd", x, 10)

    channel.draw()

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/dtc.gds", type=pathlib.Path)
    arguments = parser.parse_args()
    library = draw(arguments.out)
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{arguments.out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
