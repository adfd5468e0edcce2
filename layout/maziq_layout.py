# ------------------------------------------------------------------------------
# maziq_layout.py : drawn MAZIQ cells for SKY130
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "cap2m":  (97, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
    "bound":  (235, 4),
}

LABELS = {
    "li":   ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

# All dimensions in nm, on the 5 nm grid
CUT        = 170    # licon and mcon
SD_INNER   = 340    # diffusion between two gates, holds one licon column
SD_END     = 305    # diffusion beyond the outer gates
ENDCAP     = 150    # poly beyond diffusion
PAD_GAP    = 280    # diffusion edge to the gate licon, li1 clear of the strips
TRACK      = 300    # met2 track height
TRACK_STEP = 440    # met2 track pitch
SPINE      = 400    # met3 spine width
SPINE_STEP = 800    # met3 spine pitch

MOS_KINDS = {
    "nfet":     ("sky130_fd_pr__nfet_01v8",     "nsdm", False),
    "nfet_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "nsdm", True),
    "pfet":     ("sky130_fd_pr__pfet_01v8",     "psdm", False),
    "pfet_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "psdm", True),
}


# ==============================================================================
# Device primitives
# ==============================================================================

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centered(cell, layer, x, y, width, height):
    box(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def cut_column(cell, layer, x, y1, y2, enclosure):
    """Cuts of 170 nm at 340 nm pitch, centred in y1..y2 with the given enclosure."""
    count = max(1, (y2 - y1 - 2 * enclosure + CUT) // (2 * CUT))
    span = count * CUT + (count - 1) * CUT
    bottom = (y1 + y2 - span) // 2
    bottom -= bottom % 5
    for index in range(count):
        yc = bottom + index * 2 * CUT
        box(cell, layer, x - CUT // 2, yc, x + CUT // 2, yc + CUT)
    return bottom, bottom + span


class Mos:
    """One diffusion strip with its gates, drawn from its lower left corner.

    regions lists the net of every source or drain strip from left to right,
    gates the net of every poly finger between them. Each region gets a licon
    column under a li1 strip, each gate a contacted poly pad below the strip.
    """

    def __init__(self, cell, x, y, kind, width, length, regions, gates):
        assert len(regions) == len(gates) + 1
        self.cell, self.kind = cell, kind
        self.model, implant, low_vt = MOS_KINDS[kind]
        self.width, self.length = width, length
        self.regions, self.gates = regions, list(gates)
        self.x1, self.y1 = x, y
        self.y2 = y + width
        self.region_x, self.gate_x = [], []
        self.tied = [net is None for net in gates]

        # diffusion and implants
        total = 2 * SD_END + len(gates) * length + (len(gates) - 1) * SD_INNER
        self.x2 = x + total
        box(cell, "diff", x, y, self.x2, self.y2)
        box(cell, implant, x - 125, y - 125, self.x2 + 125, self.y2 + 125)
        if low_vt:
            box(cell, "lvtn", x - 180, y - 180, self.x2 + 180, self.y2 + 180)

        # gates and source-drain columns
        gate_left = x + SD_END
        self.region_x.append(x + SD_END - 85 - CUT // 2)
        for index in range(len(gates)):
            self.gate_x.append(gate_left + length // 2)
            gate_right = gate_left + length
            self.region_x.append(gate_right + SD_INNER // 2)
            gate_left = gate_right + SD_INNER
        self.region_x[-1] = self.x2 - 60 - CUT // 2

        # poly fingers with contacted pads below the diffusion
        self.pad_y = y - PAD_GAP - CUT // 2
        pad_half = max(length, CUT + 100) // 2
        for xg in self.gate_x:
            box(cell, "poly", xg - length // 2, self.pad_y - 165, xg + length // 2, self.y2 + ENDCAP)
            box(cell, "poly", xg - pad_half, self.pad_y - 165, xg + pad_half, self.pad_y + 165)
            centered(cell, "licon", xg, self.pad_y, CUT, CUT)
            box(cell, "li", xg - 85, self.pad_y - 165, xg + 85, self.pad_y + 165)
        box(cell, "npc", self.gate_x[0] - pad_half - 100, self.pad_y - 185,
            self.gate_x[-1] + pad_half + 100, self.pad_y + 185)

        # licon columns under li1
        for xr in self.region_x:
            bottom, top = cut_column(cell, "licon", xr, y, self.y2, 60)
            box(cell, "li", xr - 85, bottom - 80, xr + 85, max(top + 80, self.y2))

        # A dummy finger (gate None) sits at an end and is tied to its outer
        # strip, so gate, source and drain share one net and LVS drops it.
        for index, net in enumerate(gates):
            if net is None:
                assert index in (0, len(gates) - 1) and regions[index] == regions[index + 1]
                outer = self.region_x[0 if index == 0 else -1]
                xg = self.gate_x[index]
                box(cell, "li", min(outer, xg) - 85, self.pad_y - 165, max(outer, xg) + 85, self.pad_y + 165)
                box(cell, "li", outer - 85, self.pad_y, outer + 85, y + width // 2)
                self.gates[index] = regions[index]

    def region(self, net):
        return [xr for xr, name in zip(self.region_x, self.regions) if name == net]

    def gate(self, net):
        return [xg for xg, name in zip(self.gate_x, self.gates) if name == net]


class Tap:
    """Substrate or well tap, one licon column under a li1 strip."""

    def __init__(self, cell, x, y, kind, height, net=None):
        self.cell = cell
        self.x1, self.y1, self.x2, self.y2 = x, y, x + 410, y + height
        self.region_x = [x + 205]
        self.regions = [net or ("vss" if kind == "ptap" else "vdd")]
        box(cell, "tap", x, y, self.x2, self.y2)
        implant = "psdm" if kind == "ptap" else "nsdm"
        box(cell, implant, x - 125, y - 125, self.x2 + 125, self.y2 + 125)
        bottom, top = cut_column(cell, "licon", x + 205, y, self.y2, 120)
        box(cell, "li", x + 120, bottom - 80, x + 290, max(top + 80, self.y2))

    def region(self, net):
        return self.region_x if net in self.regions else []


def via_stack(cell, x, y, bottom, top):
    """Contacts from one conductor up to another at one point."""
    order = ["li", "met1", "met2", "met3", "met4"]
    for lower in order[order.index(bottom):order.index(top)]:
        if lower == "li":
            centered(cell, "mcon", x, y, CUT, CUT)
            centered(cell, "met1", x, y, 320, 290)
        elif lower == "met1":
            centered(cell, "via", x, y, 150, 150)
            centered(cell, "met1", x, y, 320, 290)
            centered(cell, "met2", x, y, 320, 300)
        elif lower == "met2":
            centered(cell, "via2", x, y, 200, 200)
            centered(cell, "met2", x, y, 370, 300)
            centered(cell, "met3", x, y, 400, 620)
        elif lower == "met3":
            centered(cell, "via3", x, y, 200, 200)
            centered(cell, "met3", x, y, 400, 620)
            centered(cell, "met4", x, y, 400, 620)


def strap(cell, x, y_from, y_to):
    """Vertical li1 strip, 170 nm wide, ending under a contact at y_to."""
    box(cell, "li", x - 85, min(y_from, y_to - 85), x + 85, max(y_from, y_to + 85))


def mim(cell, x, y, width, height):
    """cap_mim_m3_1 from its lower left corner, top plate on met4.

    The bottom plate is met3 extending 140 nm beyond capm on every side.
    Magic keeps unrelated met3 1.34 um away from capm.
    """
    box(cell, "met3", x - 140, y - 140, x + width + 140, y + height + 140)
    box(cell, "capm", x, y, x + width, y + height)
    box(cell, "met4", x, y, x + width, y + height)
    step = 400
    for xv in range(x + 200, x + width - 399, step):
        for yv in range(y + 200, y + height - 399, step):
            box(cell, "via3", xv, yv, xv + 200, yv + 200)


def mim_pair(cell, x, y, width, height, lift):
    """cap_mim_m3_1 under a cap_mim_m3_2 of the same size, from capm's lower left corner.

    cap2m sits lift higher than capm, and the via3 row of the lower capacitor
    lies in the strip that cap2m leaves open, because Magic refuses via3 under
    cap2m. The met3, met4 and met5 plates are drawn by the caller.
    """
    box(cell, "capm", x, y, x + width, y + height)
    for xv in range(x + 200, x + width - 399, 400):
        box(cell, "via3", xv, y + 200, xv + 200, y + 400)
    box(cell, "cap2m", x, y + lift, x + width, y + lift + height)
    for xv in range(x + 400, x + width - 1199, 1600):
        for yv in range(y + lift + 400, y + lift + height - 1199, 1600):
            box(cell, "via4", xv, yv, xv + 800, yv + 800)


def bridge(cell, devices):
    """Fills implant and lvtn between neighbours closer than their spacing rules."""
    for left, right in zip(devices, devices[1:]):
        if not (isinstance(left, Mos) and isinstance(right, Mos)):
            continue
        _, implant, low_vt = MOS_KINDS[left.kind]
        _, other_implant, other_low_vt = MOS_KINDS[right.kind]
        bottom, top = max(left.y1, right.y1), min(left.y2, right.y2)
        if implant == other_implant and right.x1 - left.x2 < 630:
            box(cell, implant, left.x2, bottom - 125, right.x1, top + 125)
        if low_vt and other_low_vt and right.x1 - left.x2 < 740:
            box(cell, "lvtn", left.x2, bottom - 180, right.x1, top + 180)


def port(cell, layer, x1, y1, x2, y2, name):
    """Pin shape and label on drawn metal."""
    text_layer, pin_layer = LABELS[layer]
    box(cell, layer, x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(*pin_layer)).insert(db.Box(x1, y1, x2, y2))
    cell.shapes(cell.layout().layer(*text_layer)).insert(
        db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


# ==============================================================================
# Channel routing by hand
# ==============================================================================

class Channel:
    """Horizontal met2 tracks between two rows of devices.

    rows lists the track rows from the bottom up, each a net name or a list of
    nets that share the row side by side. Nets on one row must not overlap.
    """

    def __init__(self, cell, y, rows):
        self.cell = cell
        self.track_y, self.row_of = {}, {}
        for index, row in enumerate(rows):
            for net in ([row] if isinstance(row, str) else row):
                self.track_y[net] = y + TRACK // 2 + index * TRACK_STEP
                self.row_of[net] = index
        self.bottom = y
        self.top = y + len(rows) * TRACK_STEP - (TRACK_STEP - TRACK)
        self.reach = {net: [] for net in self.track_y}

    def drop(self, net, x, y_from):
        """li1 strap from a device strip at (x, y_from) onto the net's track."""
        y = self.track_y[net]
        strap(self.cell, x, y_from, y)
        via_stack(self.cell, x, y, "li", "met2")
        self.reach[net].append((x, 160))

    def spine(self, net, x):
        """A met3 spine of the net crosses this channel, joined by via2."""
        via_stack(self.cell, x, self.track_y[net], "met2", "met3")
        self.reach[net].append((x, 185))

    def extend(self, net, x):
        self.reach[net].append((x, 0))

    def span(self, net):
        points = self.reach[net]
        return (min(x - margin for x, margin in points), max(x + margin for x, margin in points))

    def draw(self):
        spans = {net: self.span(net) for net, points in self.reach.items() if points}
        for net, (left, right) in spans.items():
            for other, (other_left, other_right) in spans.items():
                if other != net and self.row_of[other] == self.row_of[net]:
                    assert right + 140 <= other_left or other_right + 140 <= left, (net, other)
            y = self.track_y[net]
            box(self.cell, "met2", left, y - TRACK // 2, right, y + TRACK // 2)


def spine(cell, x, y1, y2):
    box(cell, "met3", x - SPINE // 2, y1 - 200, x + SPINE // 2, y2 + 200)


def drop_regions(channel, device, nets=None):
    for net in nets or sorted(set(device.regions)):
        for x in device.region(net):
            channel.drop(net, x, device.y2)


def drop_gates(channel, device, nets=None):
    for net in nets or sorted(set(device.gates)):
        for index, x in enumerate(device.gate_x):
            if device.gates[index] == net and device.tied[index] is False:
                channel.drop(net, x, device.pad_y)


def spread(cell, x, y, islands, gap=1000):
    """Places islands left to right from x, bottoms aligned at y."""
    placed = []
    for spec in islands:
        if spec[0] in ("ptap", "ntap"):
            device = Tap(cell, x, y, spec[0], spec[1])
        else:
            device = Mos(cell, x, y, *spec)
        placed.append(device)
        x = device.x2 + gap
    return placed


def drop_all(channel, drops):
    """Drops every (net, x, y_from) onto its track, once for each place.

    Stops on two straps that would touch: different nets coming from opposite
    sides within a li pitch, or one net landing twice less than a via apart.
    """
    for index, (net, x, y) in enumerate(drops):
        for other, other_x, other_y in drops[:index]:
            apart = abs(x - other_x)
            if net == other and 0 < apart < 460 and (y > channel.top) == (other_y > channel.top):
                raise ValueError(f"{net} lands twice at x = {x}")
            if net != other and apart < 340 and (y > channel.top) != (other_y > channel.top):
                upper, lower = (net, other) if y > channel.top else (other, net)
                if channel.track_y[lower] > channel.track_y[upper] - TRACK_STEP:
                    raise ValueError(f"straps of {net} and {other} meet at x = {x}")
    for net, x, y in dict.fromkeys(drops):
        channel.drop(net, x, y)


# ==============================================================================
# Comparator
# ==============================================================================

def riser(cell, net, x, channels, low=None, high=None):
    """met3 spine at x joining the net's tracks in the given channels."""
    ends = [channel.track_y[net] for channel in channels]
    for channel in channels:
        channel.spine(net, x)
    ends += [end for end in (low, high) if end is not None]
    spine(cell, x, min(ends), max(ends))


def tie_gate(cell, device, index):
    """Ties an inner dummy finger to the strip on its left, as Mos ties an end one."""
    xg, xr = device.gate_x[index], device.region_x[index]
    assert device.regions[index] == device.regions[index + 1] == device.gates[index]
    box(cell, "li", xr - 85, device.pad_y - 165, xg + 85, device.pad_y + 165)
    box(cell, "li", xr - 85, device.pad_y, xr + 85, device.y1 + device.width // 2)


def input_tracks(cell, pair, rows, columns, x1, x2, low, high):
    """Input gates on met1 tracks of equal span, each joined by a met3 spine.

    rows maps each input to its track height and columns to its spine. Both
    spines start at low and end at high, so they are of one length.
    """
    for net, y in rows.items():
        box(cell, "met1", x1, y - TRACK // 2, x2, y + TRACK // 2)
        for x in pair.gate(net):
            strap(cell, x, pair.pad_y, y)
            via_stack(cell, x, y, "li", "met1")
        via_stack(cell, columns[net], y, "met1", "met3")
        spine(cell, columns[net], low, high)


def input_shield(cell, rows, x1, x2, plates, vias):
    """vss met1 tracks beside the input tracks under a met2 plate.

    The plate keeps the spines that cross the inputs (foot and both clocks)
    off them. plates lists the corners of its boxes and vias the places
    where it meets the met1 tracks.
    """
    for y in rows:
        box(cell, "met1", x1, y - TRACK // 2, x2, y + TRACK // 2)
        for x in vias:
            via_stack(cell, x, y, "met1", "met2")
    for plate in plates:
        box(cell, "met2", *plate)


def comparator(layout):
    cell = layout.create_cell("maziq_comp")
    left, width, x0 = 0, 26000, 600

    # spine columns
    column = {
        "vss": 300, "inp": 2915, "inn": 3715, "an": 4000, "shield": 4800, "ap": 5600,
        "foot": 6400, "outp": 6400, "outn": 7200, "clk_b": 8000, "clk_c": 8800,
        "setb": 10400, "ltail": 11200, "resetb": 11200, "q": 12000, "qb": 12800,
        "set": 13600, "reset": 14400, "vbc": 16200, "vbn": 18900, "dec": 20000, "decided": 22400,
        "vdd": 25600,
    }

    # bias copies and clock switches
    g1 = Channel(cell, 1000, ["vbn", "clk_b", "clk_c"])
    bias = spread(cell, x0, g1.top + 700, [
        ("ptap", 1000),
        ("nfet", 1500, 2000, ["fsw", "foot", "fsw"], ["vbn", "vbn"]),
        ("nfet", 1000, 150, ["vss", "fsw", "vss", "lsw", "vss"], ["clk_b", "clk_b", "clk_c", "clk_c"]),
        ("nfet", 4000, 2000, ["lsw", "ltail", "lsw"], ["vbn", "vbn"]),
        ("nfet", 1000, 2000, ["ltail", "vss"], ["vbn"]),
        ("ptap", 1000),
    ])
    s1 = Channel(cell, bias[3].y2 + 400, [["fsw", "lsw"], "foot", "ltail", "vss"])

    # input pair, tail and its mirror
    g2 = Channel(cell, s1.top + 300, ["vss", "inp", ["inn", "vbc"], ["shield", "vbn"]])
    pair = spread(cell, x0, g2.top + 700, [
        ("ptap", 1000),
        ("nfet", 4000, 500,
         ["tail", "tail", "an", "tail", "ap", "tail", "tail", "ap", "tail", "an", "tail", "tail"],
         [None, "inp", "inp", "inn", "inn", "tail", "inn", "inn", "inp", "inp", None]),
        ("nfet", 4000, 500, ["tail", "src"], ["vbc"]),
        ("nfet", 2000, 2000, ["vss", "src", "vss"], ["vbn", "vbn"]),
        ("ptap", 1000),
    ])
    tie_gate(cell, pair[1], len(pair[1].gates) // 2)
    s2 = Channel(cell, pair[1].y2 + 400, ["an", "vss", "ap", ["tail", "src"]])

    # calibration pair
    g3 = Channel(cell, s2.top + 300, ["vcp", "vcn"])
    calibration = spread(cell, x0, g3.top + 700, [
        ("ptap", 500),
        ("nfet_lvt", 500, 1000, ["an", "foot", "ap"], ["vcp", "vcn"]),
        ("nfet_lvt", 500, 1000, ["ap", "foot", "an"], ["vcn", "vcp"]),
        ("ptap", 500),
    ])
    s3 = Channel(cell, calibration[1].y2 + 400, ["an", "foot", "ap", "vss"])

    # preamplifier loads
    g4 = Channel(cell, s3.top + 300, ["an", "ap"])
    loads = spread(cell, x0, g4.top + 700, [
        ("ntap", 1000),
        ("pfet_lvt", 1000, 350, ["an", "vdd", "ap"], ["an", "ap"]),
        ("pfet_lvt", 1000, 350, ["ap", "vdd", "an"], ["ap", "an"]),
        ("pfet_lvt", 600, 350, ["an", "vdd", "ap"], ["ap", "an"]),
        ("pfet_lvt", 600, 350, ["ap", "vdd", "an"], ["an", "ap"]),
        ("ntap", 1000),
    ], gap=600)
    bridge(cell, loads)
    s4 = Channel(cell, loads[1].y2 + 400, ["an", "vdd", "ap"])
    box(cell, "nwell", x0 - 400, g4.top + 100, loads[-1].x2 + 400, s4.bottom - 220)

    # Latch, equalizer, detectors and clears in one band, so that outp and
    # outn stay within one pair of channels.
    g5 = Channel(cell, s4.top + 300, ["clk_b", ["an", "clk_c"], ["ap", "outp"], "vdd", "outn"])
    latch_n = spread(cell, x0, g5.top + 700, [
        ("ptap", 500),
        ("nfet", 500, 500, ["outp", "ltail", "outn", "ltail", "outp"], ["an", "ap", "ap", "an"]),
    ])
    latch_p = spread(cell, latch_n[-1].x2 + 1200, g5.top + 700, [
        ("pfet_lvt", 500, 350, ["outp", "vdd", "outn", "vdd", "outp", "outn"],
         ["outn", "outp", "outp", "outn", "clk_c"]),
        ("pfet", 420, 150, ["set", "outp"], ["outn"]),
        ("pfet", 420, 150, ["outn", "reset"], ["outp"]),
        ("ntap", 500),
    ], gap=600)
    bridge(cell, latch_p)
    clears = spread(cell, latch_p[-1].x2 + 1200, g5.top + 700, [
        ("nfet", 420, 150, ["set", "vss", "reset"], ["clk_b", "clk_b"]),
        ("ptap", 500),
    ])
    latch = latch_n + latch_p + clears
    s5 = Channel(cell, latch[1].y2 + 400, ["outp", "vdd", "outn", "vss", "ltail", "set", "reset"])
    box(cell, "nwell", latch_p[0].x1 - 400, g5.top + 100, latch_p[-1].x2 + 400, s5.bottom - 220)

    # detector buffers, clock inverter, output latch and decision flag, NMOS
    # left and PMOS right
    g6 = Channel(cell, s5.top + 300, ["clk_c", "set", "reset", "setb", "resetb", "q", "qb"])
    logic = spread(cell, x0, g6.top + 700, [
        ("ptap", 840),
        ("nfet", 1260, 150, ["setb", "vss", "resetb"], ["set", "reset"]),
        ("nfet", 420, 150, ["clk_b", "vss"], ["clk_c"]),
        ("nfet", 1260, 150, ["qb", "qc", "vss", "qa", "q"], ["resetb", "q", "qb", "setb"]),
        ("nfet", 1260, 150, ["dec", "vss", "fstack", "decided"], ["qb", "resetb", "setb"]),
        ("ptap", 840),
    ], gap=600)
    bridge(cell, logic)
    logic_p = spread(cell, logic[-1].x2 + 1400, g6.top + 700, [
        ("ntap", 840),
        ("pfet", 840, 150, ["resetb", "vdd", "decided", "vdd", "setb"], ["reset", "resetb", "setb", "set"]),
        ("pfet", 1260, 150, ["vdd", "q", "vdd", "qb", "vdd", "dec", "vdd", "clk_b"],
         ["setb", "qb", "resetb", "q", "qb", "qb", "clk_c"]),
        ("ntap", 840),
    ], gap=600)
    bridge(cell, logic_p)
    logic += logic_p
    # decided below the rest, so that it runs clear of dec
    s6 = Channel(cell, logic[3].y2 + 400, ["decided", ["vss", "vdd"], "setb", "resetb", "clk_b", "q", "qb", "dec"])
    box(cell, "nwell", logic_p[0].x1 - 400, g6.top + 100, logic_p[-1].x2 + 400, s6.bottom - 220)

    # device strips onto their channels
    inner = ("qa", "qc", "fstack")
    for gates, regions, devices in ((g1, s1, bias), (g2, s2, pair), (g3, s3, calibration),
                                    (g4, s4, loads), (g5, s5, latch), (g6, s6, logic)):
        for device in devices:
            if isinstance(device, Mos) and device is not pair[1]:
                drop_gates(gates, device)
            drop_regions(regions, device, [net for net in sorted(set(device.regions)) if net not in inner])
    g3.extend("vcp", left)
    g3.extend("vcn", width)

    # vbn under both input spines alike
    g1.extend("vbn", column["inp"] - 600)

    # vdd between the latch outputs, whose coupling counts twice in regeneration
    for channel in (g5, s5):
        channel.extend("vdd", latch_n[1].x1)

    # rails
    height = s6.top + 1400
    port(cell, "met2", left, 0, width, 600, "vss")
    port(cell, "met2", left, height - 600, width, height, "vdd")

    # spines between channels
    riser(cell, "vss", column["vss"], [s1, s2, s3, s5, s6], low=300)
    via_stack(cell, column["vss"], 300, "met2", "met3")
    riser(cell, "vdd", column["vdd"], [s4, g5, s5, s6], high=height - 300)
    via_stack(cell, column["vdd"], height - 300, "met2", "met3")
    riser(cell, "vss", column["shield"], [s2, s3])
    for net in ("an", "ap"):
        riser(cell, net, column[net], [s2, s3, g4, s4, g5])
    # input pair on met1, spines in a column clear of the clocks and the foot
    inputs = {"inp": g2.track_y["inp"], "inn": g2.track_y["inn"]}
    span = (column["inp"] - 300, pair[1].gate_x[-2] + 300)
    input_tracks(cell, pair[1], inputs, column, *span, low=200, high=g2.track_y["inn"])
    # The plate is wide metal, so it keeps 280 nm from the spine landings and
    # from the ltail track of s1, and widens above the landings over the
    # whole pair.
    low = (column["inn"] + 465, s1.track_y["vss"] - TRACK // 2, span[1] + 200, g2.top)
    high = (pair[1].x1 - 200, g2.track_y["inn"] + 440, low[2], pair[1].y2)
    middle = (low[0] + low[2]) // 10 * 5
    input_shield(cell, [g2.track_y["vss"], g2.track_y["shield"]], span[0] - 200, span[1] + 200, [low, high],
                 [low[0] + 300, middle, low[2] - 300])
    riser(cell, "vbc", column["vbc"], [g2], low=200)

    # vss spines beside the input spines
    for x in (column["inp"] - SPINE_STEP, column["inn"] + SPINE_STEP):
        riser(cell, "vss", x, [s1], low=300, high=g2.track_y["inn"])
        via_stack(cell, x, 300, "met2", "met3")
    riser(cell, "vbn", column["vbn"], [g1, g2], low=200)
    riser(cell, "foot", column["foot"], [s1, s3])
    riser(cell, "ltail", column["ltail"], [s1, s5])
    for net in ("outp", "outn"):
        riser(cell, net, column[net], [g5, s5])
    riser(cell, "clk_b", column["clk_b"], [g1, g5, s6])
    riser(cell, "clk_c", column["clk_c"], [g1, g5, g6], high=height - 200)
    for net in ("set", "reset"):
        riser(cell, net, column[net], [s5, g6])
    for net in ("setb", "resetb", "q", "qb"):
        riser(cell, net, column[net], [g6, s6])
    for net in ("dec", "decided"):
        riser(cell, net, column[net], [s6], high=height - 200)
    for channel in (g1, s1, g2, s2, g3, s3, g4, s4, g5, s5, g6, s6):
        channel.draw()

    # ports and probed nets
    for net in ("inp", "inn", "vbc", "vbn"):
        port(cell, "met3", column[net] - 200, 0, column[net] + 200, 600, net)
    for net in ("clk_c", "dec", "decided"):
        port(cell, "met3", column[net] - 200, height - 600, column[net] + 200, height, net)
    port(cell, "met2", left, g3.track_y["vcp"] - 150, left + 600, g3.track_y["vcp"] + 150, "vcp")
    port(cell, "met2", width - 600, g3.track_y["vcn"] - 150, width, g3.track_y["vcn"] + 150, "vcn")
    text_layer = cell.layout().layer(*LABELS["met3"][0])
    for net, channel in (("outp", s5), ("outn", s5), ("an", s3), ("ap", s3), ("clk_b", s6)):
        cell.shapes(text_layer).insert(db.Text(net, db.Trans(column[net], channel.track_y[net])))
    box(cell, "bound", left, 0, width, height)
    print(f"maziq_comp {width / 1000:.2f} x {height / 1000:.2f} um")
    return cell


# ==============================================================================
# Calibration pump
# ==============================================================================

def schematic_sizes(path):
    """W and L of every instance of a schematic, in nm, by instance name."""
    sizes = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            sizes[words[0].upper()] = (round(float(values["w"]) * 1000), round(float(values["l"]) * 1000))
    return sizes


def tie_diode(cell, device):
    """Joins the gate pad of a one-finger strip in li to the outer strip of the gate's net."""
    xg = device.gate_x[0]
    outer = device.region_x[0] if device.regions[0] == device.gates[0] else device.region_x[-1]
    assert device.gates[0] in (device.regions[0], device.regions[-1])
    box(cell, "li", min(xg, outer) - 85, device.pad_y - 165, max(xg, outer) + 85, device.pad_y + 165)
    box(cell, "li", outer - 85, device.pad_y, outer + 85, device.y1 + device.width // 2)


def well_row(cell, x, entries, place, gap, well_gap):
    """Places pfet strips and n-well taps left to right, bottoms at 0.

    entries hold (name, kind, size, regions, gates), or (None, net) for a tap,
    which starts a new well unless the well already has the tap's net.
    Returns the devices by name (a tap by its net) and the row height.
    """
    devices, wells, well_net = {}, [x - 250], None
    for name, *spec in entries:
        if name is None and well_net not in (None, spec[0]):
            wells.append(x - gap + 250)
            x += well_gap - gap
            wells.append(x - 250)
        if name is None:
            well_net = spec[0]
            key = spec[0] if spec[0] not in devices else spec[0] + "_tap"
            devices[key] = Tap(cell, x, 0, "ntap", 500, spec[0])
            x += 410 + gap
            continue
        kind, size, regions, gates = spec
        x = place.get(name, x)
        devices[name] = Mos(cell, x, 0, kind, size[0], size[1], regions, gates)
        x = devices[name].x2 + gap
    wells.append(x - gap + 250)
    bridge(cell, [device for device in devices.values() if isinstance(device, Mos)])
    height = max(device.y2 for device in devices.values())
    for left, right in zip(wells[::2], wells[1::2]):
        box(cell, "nwell", left, -250, right, height + 250)
    return devices, height


def track_rows(points, reach):
    """Packs the nets of a channel into rows of tracks, from the bottom up.

    points lists (net, x, side) for every strap, side 1 for one from above;
    reach lists (net, x) for spines and other ends. Nets that share a row keep
    apart, and where straps of two nets come from opposite sides within a li
    pitch, the net from below gets the lower row.
    """
    places = {}
    for net, x, _ in points:
        places.setdefault(net, []).append(x)
    for net, x in reach:
        places.setdefault(net, []).append(x)
    spans = {net: (min(xs) - 185, max(xs) + 185) for net, xs in places.items()}
    below = {net: set() for net in places}
    for net, x, side in points:
        for other, other_x, other_side in points:
            if other != net and side == 0 and other_side == 1 and abs(x - other_x) < 340:
                below[other].add(net)
    rows, row_of = [], {}
    pending = sorted(places, key=lambda net: spans[net][0])
    while pending:
        ready = [net for net in pending if below[net] <= set(row_of)]
        assert ready, pending
        net = ready[0]
        pending.remove(net)
        start = max([row_of[other] + 1 for other in below[net]], default=0)
        for index in range(start, len(rows) + 1):
            if index == len(rows):
                rows.append([])
            left, right = spans[net]
            if all(right + 140 <= spans[other][0] or spans[other][1] + 140 <= left for other in rows[index]):
                rows[index].append(net)
                row_of[net] = index
                break
    return rows


def join_landings(cell, channel, drops):
    """Drops strips from both sides of a channel onto their tracks.

    A strip from above that lands within a via of a strip of its net from
    below joins it with a li jog on the track, because two via stacks there
    break the mcon and via rules.
    """
    landed = []
    for net, x, y in drops:
        near = [other_x for other, other_x, other_y in landed
                if other == net and 0 < abs(other_x - x) < 460 and other_y < channel.bottom < y]
        if near:
            track = channel.track_y[net]
            strap(cell, x, y, track)
            box(cell, "li", min(x, near[0]) - 85, track - 85, max(x, near[0]) + 85, track + 85)
        else:
            landed.append((net, x, y))
    drop_all(channel, landed)


def draw_pump(layout, sizes):
    cell = layout.create_cell("maziq_pump")
    upper = layout.create_cell("maziq_pump_p")
    lower = layout.create_cell("maziq_pump_n")
    levels = layout.create_cell("maziq_pump_levels")

    # sizes from the schematic
    logic_p, logic_n = sizes["XDP1P"], sizes["XDP1N"]
    enable, diode_p, chain, diode_n = sizes["XLE"], sizes["XLPD"], sizes["XLPA"], sizes["XLND"]
    divider, divider_middle = sizes["XQA"], sizes["XQB"]
    fine_n, select_fine = sizes["XSL"], sizes["XSHF"]
    hold_p, coarse_p, coarse_n = sizes["XH1P"], sizes["XCH"], sizes["XCL"]
    preset_n, preset_p = sizes["XRN"], sizes["XRP"]
    reservoir, reservoirs = sizes["XCR1"], sum(name.startswith("XCR") for name in sizes)
    shunt, shunts = sizes["XCM1"], sum(name.startswith("XCM") for name in sizes)
    level_cap, gear_cap = sizes["XLCH"], sizes["XCG"]

    # Devices that share a strip must agree in size.
    assert sizes["XH1"] == sizes["XH2"] == sizes["XSLF"] == fine_n and sizes["XH2P"] == hold_p
    assert sizes["XSH"] == hold_p and sizes["XSHC"] == sizes["XCS"] == coarse_p
    assert sizes["XCT"] == sizes["XSLC"] == coarse_n
    assert sizes["XQC"] == divider and sizes["XLPB"] == chain
    assert sizes["XLCL"] == level_cap and shunts == sum(name.startswith("XCN") for name in sizes)
    assert all(sizes[f"XCN{index + 1}"] == shunt for index in range(shunts))

    # drawing choices
    diode_fingers = 5
    enable_fingers = 2
    preset_fingers = 2
    reservoir_rows = 2
    gap = 400
    well_gap = 1270 + 2 * 250
    edge = 300
    mim_gap = 840
    lift = 600
    plate_clear = 1400

    def finger(size, count):
        return size[0] // count // 5 * 5, size[1]

    def alternate(first, second, count):
        return [(first, second)[index % 2] for index in range(count + 1)]

    # ==========================================================================
    # Reservoir rows, substrate taps below each
    # ==========================================================================
    per_row = reservoirs // reservoir_rows
    row_pitch = 1300 + reservoir[0] + 400
    res_x = edge + 900
    rows = []
    for row in range(reservoir_rows):
        y = edge + row * row_pitch
        device = Mos(cell, res_x, y + 1300, "nfet_lvt", reservoir[0], reservoir[1],
                     ["vss"] * (per_row + 1), ["vcal"] * per_row)
        rows.append(device)
        for tap_x in list(range(res_x, device.x2 - 3400, 3000)) + [device.x2 - 410]:
            tap = Tap(cell, tap_x, y, "ptap", 500)
            via_stack(cell, tap.region_x[0], y + 250, "li", "met1")
        box(cell, "met1", res_x - 100, y + 250 - 145, device.x2 + 800, y + 250 + 145)
        for xg in device.gate_x:
            via_stack(cell, xg, device.pad_y, "li", "met1")
        box(cell, "met1", edge, device.pad_y - 145, device.gate_x[-1], device.pad_y + 145)
        for share in (1, 2, 3):
            strap_y = device.y1 + device.width * share // 4 // 5 * 5
            for xr in device.region_x:
                via_stack(cell, xr, strap_y, "li", "met1")
            box(cell, "met1", device.region_x[0], strap_y - 145, device.x2 + 800, strap_y + 145)
    res_right = rows[0].x2
    vss_x = res_right + 600

    # ==========================================================================
    # MIM pairs over the reservoir
    # ==========================================================================
    # Each column holds a cap_mim_m3_1 (vss on met3, vcal on met4) under a
    # cap_mim_m3_2 (vcal on met4, vss on met5). The met4 vss island that joins
    # met5 to met3 sits below the array, clear of cap2m by Magic's 1.34 um.
    columns = shunts // reservoir_rows
    mim_w, mim_h = shunt[1], shunt[0]
    array_x = res_x - 600
    array_y = 2100
    array_right = array_x + columns * mim_w + (columns - 1) * mim_gap
    array_top = array_y + reservoir_rows * mim_h + (reservoir_rows - 1) * mim_gap
    for row in range(reservoir_rows):
        for column in range(columns):
            mim_pair(cell, array_x + column * (mim_w + mim_gap), array_y + row * (mim_h + mim_gap),
                     mim_w, mim_h, lift)
    island_top = array_y + lift - 1340 - 5
    box(cell, "met3", array_x - 140, island_top - 1250, array_right + 140, array_top + 140)
    box(cell, "met4", array_x - 140, array_y, array_right + 140, array_top + lift + 140)
    box(cell, "met5", array_x - 140, island_top - 1310, array_right + 140, array_top + lift + 140)
    box(cell, "met4", array_x, island_top - 1200, array_right, island_top)
    for xv in range(array_x + 400, array_right - 1199, 1600):
        box(cell, "via4", xv, island_top - 1000, xv + 800, island_top - 200)
    for xv in range(array_x + 200, array_right - 399, 1600):
        box(cell, "via3", xv, island_top - 700, xv + 200, island_top - 500)

    # met3 plate down to the vss straps, via2 in the gaps between capm columns
    for column in range(columns - 1):
        x = array_x + column * (mim_w + mim_gap) + mim_w + mim_gap // 2
        for device in rows:
            for share in (1, 2, 3):
                via_stack(cell, x, device.y1 + device.width * share // 4 // 5 * 5, "met1", "met3")

    # vcal from the reservoir gates onto met4, clear of the met3 plate
    vcal_x = edge + 200
    vcal_y = array_top + 140 + 1200 + 320
    box(cell, "met1", edge, rows[0].pad_y, edge + 400, vcal_y + 145)
    box(cell, "met4", edge, array_top, array_x + 200, vcal_y + 310)
    via_stack(cell, vcal_x, vcal_y, "met1", "met4")

    # ==========================================================================
    # n row, drawn in its own cell
    # ==========================================================================
    # The hold, fine transfer and fine select nfets share one strip, so xfer is
    # a single inner strip. The coarse nfets share another, ending on the stack.
    n_row = [
        ("XDRN", "nfet", logic_n, ["pre_n", "vss"], ["pre"]),
        ("XRN", "nfet_lvt", preset_n, ["vpre", "vcal"], ["pre"]),
        ("XH", "nfet_lvt", fine_n, ["vcal", "stack", "xfer", "lsrc", "lfine"], ["hold", "hold", "n1", "gear_n"]),
        ("XC", "nfet", coarse_n, ["stack", "lcor", "lsrc", "vss"], ["n1", "gear", "gear"]),
        ("XDP1N", "nfet", logic_n, ["p1_n", "vss"], ["p1"]),
        ("XDGN", "nfet", logic_n, ["vss", "gear_n"], ["gear"]),
        ("XDHIN", "nfet", logic_n, ["hold", "vss"], ["hold_n"]),
        ("XDHN", "nfet", logic_n, ["hold_n", "vss", "hold_n"], ["p2", "n2"]),
        ("XLND", "nfet_lvt", finger(diode_n, diode_fingers), alternate("vss", "low", diode_fingers),
         ["low"] * diode_fingers),
    ]
    # XH starts late enough for XDRP and XRP to fit left of its p partner.
    hold_start = res_x + 4460
    x = res_x
    n_devices = {}
    for name, kind, size, regions, gates in n_row:
        x = hold_start if name == "XH" else x
        n_devices[name] = Mos(lower, x, 0, kind, size[0], size[1], regions, gates)
        x = n_devices[name].x2 + gap
    n_taps = [Tap(lower, x, 0, "ptap", 500), Tap(lower, res_x - 1000, 0, "ptap", 500),
              Tap(lower, res_right - 1400, 0, "ptap", 500)]
    bridge(lower, list(n_devices.values()))
    n_height = max(device.y2 for device in n_devices.values())

    # ==========================================================================
    # p row, drawn with gates down in its own cell and mirrored
    # ==========================================================================
    # XH2P, XH1P and XSH share one strip whose xfer strip sits straight above
    # that of XH, so one li strap joins the two.
    hold_x = n_devices["XH"].region("xfer")[0] - (SD_END + 2 * hold_p[1] + SD_INNER + SD_INNER // 2)
    preset_x = hold_x - gap - (2 * SD_END + preset_fingers * preset_p[1] + SD_INNER)
    p_row = [
        (None, "vdd"),
        ("XDRP", "pfet", logic_p, ["pre_n", "vdd"], ["pre"]),
        ("XRP", "pfet_lvt", finger(preset_p, preset_fingers), ["vcal", "vpre", "vcal"], ["pre_n"] * preset_fingers),
        ("XHP", "pfet_lvt", hold_p, ["vcal", "stack", "xfer", "hsrc"], ["hold_n", "hold_n", "p1_n"]),
        ("XCP", "pfet", coarse_p, ["vdd", "hsrc", "hcor", "stack"], ["gear_n", "gear_n", "p1_n"]),
        (None, "hsrc"),
        ("XSHF", "pfet", select_fine, ["hsrc", "hfine"], ["gear"]),
        (None, "vdd"),
        ("XDP1P", "pfet", logic_p, ["p1_n", "vdd"], ["p1"]),
        ("XDGP", "pfet", logic_p, ["vdd", "gear_n"], ["gear"]),
        ("XDHIP", "pfet", logic_p, ["hold", "vdd"], ["hold_n"]),
        ("XDHP", "pfet", logic_p, ["vdd", "hold_x", "hold_n"], ["p2", "n2"]),
        ("XLE", "pfet", finger(enable, enable_fingers), ["vdd", "top", "vdd"], ["vss"] * enable_fingers),
        (None, "vdd"),
        (None, "top"),
        ("XLPD", "pfet_lvt", finger(diode_p, diode_fingers), alternate("top", "high", diode_fingers),
         ["high"] * diode_fingers),
    ]
    start = preset_x - 2 * gap - (2 * SD_END + logic_p[1]) - 410
    p_devices, p_height = well_row(upper, start, p_row, {"XRP": preset_x, "XHP": hold_x}, gap, well_gap)

    # ==========================================================================
    # Source-level row, drawn with gates down in its own cell and mirrored
    # ==========================================================================
    # Every device here is a diode with its gate tied to its right strip in li,
    # so only the strips reach the channel below. Each well holds its source.
    level_row = [
        (None, "high"),
        ("XLPA", "pfet_lvt", chain, ["high", "mid"], ["mid"]),
        ("XQA", "pfet_lvt", divider, ["high", "hfine"], ["hfine"]),
        (None, "hfine"),
        ("XQB", "pfet_lvt", divider_middle, ["hfine", "lfine"], ["lfine"]),
        (None, "lfine"),
        ("XQC", "pfet_lvt", divider, ["lfine", "low"], ["low"]),
        (None, "mid"),
        ("XLPB", "pfet_lvt", chain, ["mid", "low"], ["low"]),
    ]
    level_devices, level_height = well_row(levels, 0, level_row, {}, gap, well_gap)
    for device in level_devices.values():
        if isinstance(device, Mos):
            tie_diode(levels, device)
    level_x = res_x + 1000

    # ==========================================================================
    # Risers between the channels
    # ==========================================================================
    # Each net asks for a place near its strips, and the places are then
    # pushed apart to the spine pitch, left to right.
    n_gate = lambda name, index=0: n_devices[name].gate_x[index]
    p_gate = lambda name, index=0: p_devices[name].gate_x[index]
    wanted = [
        ("vss", vcal_x + SPINE_STEP, ["middle", "top"]),
        ("pre", n_gate("XDRN"), ["gate", "top"]),
        ("pre_n", p_gate("XRP"), ["middle", "top"]),
        ("hold", n_gate("XH", 1) + SPINE_STEP, ["gate", "middle"]),
        ("p1_n", p_gate("XHP", 2), ["middle", "top"]),
        ("gear_n", n_gate("XH", 3), ["gate", "middle", "top"]),
        ("lfine", n_devices["XH"].region("lfine")[0] + SPINE_STEP, ["middle", "top"]),
        ("hfine", p_devices["XSHF"].region("hfine")[0], ["middle", "top"]),
        ("p1", n_gate("XDP1N"), ["gate", "top"]),
        ("gear", n_gate("XDGN"), ["gate", "top"]),
        ("hold_n", n_gate("XDHIN"), ["gate", "middle", "top"]),
        ("p2", n_gate("XDHN"), ["gate", "top"]),
        ("n2", n_gate("XDHN", 1) + SPINE_STEP, ["gate", "top"]),
        ("low", n_devices["XLND"].region("low")[0], ["gate", "middle", "top"]),
        ("high", p_devices["XLPD"].region("high")[0], ["middle", "top"]),
        ("stack", n_devices["XC"].region("stack")[0], []),
    ]
    risers, last = [], vcal_x
    for net, x, names in sorted(wanted, key=lambda entry: entry[1]):
        x = max(x, last + SPINE_STEP)
        risers.append((net, x, names))
        last = x
    stack_x = next(x for net, x, _ in risers if net == "stack")
    risers = [entry for entry in risers if entry[2]]

    # ==========================================================================
    # Channels, rows of tracks packed from the strips that land on them
    # ==========================================================================
    # The n row sits on the gate channel, the p row on the middle channel and
    # the level row on the top channel, so each height follows the one below.
    unrouted = ("hold_x", "xfer")
    gate_points = [(net, xg, 1) for device in n_devices.values() for net, xg in zip(device.gates, device.gate_x)]
    middle_points = [(net, xr, 0) for device in list(n_devices.values()) + n_taps
                     for net, xr in zip(device.regions, device.region_x) if net not in unrouted]
    middle_points += [(net, xr, 1) for device in p_devices.values()
                      for net, xr in zip(device.regions, device.region_x) if net not in unrouted]
    top_points = [(net, xg, 0) for device in p_devices.values() if isinstance(device, Mos)
                  for net, xg in zip(device.gates, device.gate_x)]
    top_points += [(net, level_x + xr, 1) for device in level_devices.values()
                   for net, xr in zip(device.regions, device.region_x)]
    reach = {"gate": [], "middle": [("vcal", vcal_x), ("vss", vss_x), ("stack", stack_x)], "top": []}
    for net, x, names in risers:
        for name in names:
            reach[name].append((net, x))

    gate_channel = Channel(cell, vcal_y + 400, track_rows(gate_points, reach["gate"]))
    n_y = gate_channel.top + 800
    middle = Channel(cell, n_y + n_height + 400, track_rows(middle_points, reach["middle"]))
    p_y = middle.top + 400 + p_height
    top_channel = Channel(cell, p_y + 800, track_rows(top_points, reach["top"]))
    level_y = top_channel.top + 400 + level_height
    cell.insert(db.CellInstArray(lower.cell_index(), db.Trans(0, n_y)))
    cell.insert(db.CellInstArray(upper.cell_index(), db.Trans(db.Trans.M0, 0, p_y)))
    cell.insert(db.CellInstArray(levels.cell_index(), db.Trans(db.Trans.M0, level_x, level_y)))
    channels = {"gate": gate_channel, "middle": middle, "top": top_channel}

    # strips onto the tracks
    drop_all(gate_channel, [(net, xg, n_y + device.pad_y) for device in n_devices.values()
                            for net, xg in zip(device.gates, device.gate_x)])
    join_landings(cell, middle,
                  [(net, xr, n_y + device.y2) for device in list(n_devices.values()) + n_taps
                   for net, xr in zip(device.regions, device.region_x) if net not in unrouted] +
                  [(net, xr, p_y - device.y2) for device in p_devices.values()
                   for net, xr in zip(device.regions, device.region_x) if net not in unrouted])

    # xfer crosses the middle channel in one li strap between the inner strips
    # of XH and XHP, straight above each other, and takes no track.
    xfer_x = n_devices["XH"].region("xfer")[0]
    assert p_devices["XHP"].region("xfer") == [xfer_x]
    strap(cell, xfer_x, n_y + n_devices["XH"].y2, p_y - p_devices["XHP"].y2)
    join_landings(cell, top_channel,
                  [(net, xg, p_y - device.pad_y) for device in p_devices.values() if isinstance(device, Mos)
                   for net, xg in zip(device.gates, device.gate_x)] +
                  [(net, level_x + xr, level_y - device.y2) for device in level_devices.values()
                   for net, xr in zip(device.regions, device.region_x)])

    # ==========================================================================
    # Source-level and gear capacitors over the level row
    # ==========================================================================
    cap_y = top_channel.top + plate_clear + 200
    lfine_x = next(x for net, x, _ in risers if net == "lfine")
    hfine_x = next(x for net, x, _ in risers if net == "hfine")
    vss_riser = next(x for net, x, _ in risers if net == "vss")
    low_left = lfine_x - 200
    plates = {
        "stack": (low_left - mim_gap - gear_cap[0], gear_cap),
        "lfine": (low_left, level_cap),
        "hfine": (low_left + level_cap[0] + mim_gap, level_cap),
    }
    for net, (x, (width, height)) in plates.items():
        mim(cell, x, cap_y, width, height)
    plates_right = plates["hfine"][0] + level_cap[0]
    box(cell, "met3", vss_riser - 200, cap_y - 140, plates_right + 140, cap_y + level_cap[1] + 140)
    height = cap_y + level_cap[1] + 140 + edge

    riser(cell, "vcal", vcal_x, [middle], vcal_y)
    for net, x, names in risers:
        for name in names:
            channels[name].extend(net, x)
        riser(cell, net, x, [channels[name] for name in names], None, cap_y if net == "vss" else None)

    # capacitor top plates down on met4, jogging over the level row
    jog_y = top_channel.top + 300
    for net, x, channel, bottom in (("lfine", lfine_x, top_channel, "met3"), ("hfine", hfine_x, top_channel, "met3"),
                                    ("stack", stack_x, middle, "met2")):
        left = plates[net][0] + 200
        y = channel.track_y[net]
        via_stack(cell, x, y, bottom, "met4")
        box(cell, "met4", x - 200, y - 310, x + 200, jog_y + 200)
        box(cell, "met4", min(x, left) - 200, jog_y - 200, max(x, left) + 200, jog_y + 200)
        box(cell, "met4", left - 200, jog_y - 200, left + 200, cap_y + 500)
    middle.extend("stack", stack_x)

    # vss from the reservoir up the right edge
    box(cell, "met1", vss_x - 200, edge, vss_x + 200, middle.track_y["vss"])
    via_stack(cell, vss_x, middle.track_y["vss"], "met1", "met2")
    middle.extend("vss", vss_x)

    for channel in channels.values():
        channel.draw()

    # ==========================================================================
    # Ports on the tracks
    # ==========================================================================
    for net, channel in (("p1", gate_channel), ("p2", gate_channel), ("n1", gate_channel), ("n2", gate_channel),
                         ("gear", gate_channel), ("pre", gate_channel), ("vpre", middle), ("vdd", middle),
                         ("vss", middle)):
        x, y = channel.span(net)[0] + 160, channel.track_y[net]
        port(cell, "met2", x - 160, y - 150, x + 160, y + 150, net)
    port(cell, "met3", vcal_x - 200, vcal_y + 700, vcal_x + 200, vcal_y + 1500, "vcal")
    box(cell, "bound", 0, 0, max(vss_x + 200, array_right + 140, cell.bbox().right), height)
    print(f"maziq_pump {cell.bbox().width() / 1000:.2f} x {cell.bbox().height() / 1000:.2f} um")
    return cell, (vcal_x, rows[0].pad_y + 500, vcal_y - 500)


# ==============================================================================
# Core: comparator between the two pumps
# ==============================================================================

def label_at(cell, layer, text):
    for shape in cell.shapes(cell.layout().layer(*LABELS[layer][0])).each():
        if shape.is_text() and shape.text.string == text:
            return shape.text.x, shape.text.y
    raise KeyError(text)


def draw_core(layout, sizes):
    comp = comparator(layout)
    pump, (vcal_x, vcal_low, vcal_high) = draw_pump(layout, sizes)
    core = layout.create_cell("maziq_core_layout")
    gap = 600

    # placement, the left pump mirrored so both reservoirs face the comparator
    pump_width, pump_height = pump.bbox().right, pump.bbox().top
    comp_x = pump_width + gap
    comp_y = (pump_height - comp.bbox().height()) // 2 // 5 * 5
    right_x = comp_x + comp.bbox().right + gap
    core.insert(db.CellInstArray(pump.cell_index(), db.Trans(db.Trans.M90, pump_width, 0)))
    core.insert(db.CellInstArray(comp.cell_index(), db.Trans(comp_x, comp_y)))
    core.insert(db.CellInstArray(pump.cell_index(), db.Trans(right_x, 0)))

    # reservoirs to the calibration pair, met2 onto the vcal met1 strip
    for net, riser_x in (("vcp", pump_width - vcal_x), ("vcn", right_x + vcal_x)):
        x, y = label_at(comp, "met2", net)
        y += comp_y
        assert vcal_low < y < vcal_high, (net, y)
        box(core, "met2", min(riser_x, comp_x + x), y - 150, max(riser_x, comp_x + x), y + 150)
        via_stack(core, riser_x, y, "met1", "met2")
    print(f"maziq_core_layout {core.bbox().width() / 1000:.2f} x {core.bbox().height() / 1000:.2f} um")
    return core


# ==============================================================================
# Main
# ==============================================================================

def picture(gds, png, width):
    """PNG of a GDS file in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    frame = view.active_cellview().cell.dbbox().enlarged(1, 1)
    view.save_image_with_options(png, width, round(width * frame.height() / frame.width()), 0, 0, 0, frame, False)


def main(folder, pictures=None):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sizes = schematic_sizes(os.path.join(root, "spice", "maziq_pump.spice"))
    os.makedirs(folder, exist_ok=True)
    for name, draw in (("maziq_comp", comparator),
                       ("maziq_pump", lambda layout: draw_pump(layout, sizes)),
                       ("maziq_core_layout", lambda layout: draw_core(layout, sizes))):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(os.path.join(folder, name + ".gds"))

    # pictures for the documents, only when a folder is given
    if pictures:
        picture(os.path.join(folder, "maziq_comp.gds"), os.path.join(pictures, "layout_comp.png"), 700)
        picture(os.path.join(folder, "maziq_pump.gds"), os.path.join(pictures, "layout_pump.png"), 450)
        picture(os.path.join(folder, "maziq_core_layout.gds"), os.path.join(pictures, "layout_core.png"), 900)


if __name__ == "__main__":
    main(*sys.argv[1:3] if len(sys.argv) > 1 else ["build/layout"])
