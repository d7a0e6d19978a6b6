"""IF core passives"""

import math

import klayout.db as db

from layers import (
    CAPM, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, POLY, POLY_RES, PSDM, RPM, TAP, VIA, VIA2, VIA3,
    cut_array, draw, um,
)

# Device sizes, um
TRIM_UNIT_SIDE = 8.13
C_UNIT_SIDE = 7.28
C_HALF_UNITS = 3
LAG_UNIT_SIDE = 3.81
LAG_FIXED_SIDE = 3.79
RESISTOR_WIDTH = 1.41
DEGENERATION_LENGTH = 23.1
LAG_LENGTH = 4.47

# MIM array pitch and wiring, um
BUS_WIDTH = 0.6
BUS_GAP = 1.0
NECK_WIDTH = 2.0
SPINE_WIDTH = 2.0
TAB_HEIGHT = 1.2
TAB_OFFSET = 3.0
TAB_CLEARANCE = 1.4
TAB_REACH = 2.0
STUB_WIDTH = 0.6
WIRE_WIDTH = 0.3
WIRE_PITCH = 0.5
FAN_PITCH = 0.5
SWITCH_PITCH = 2.7
LAG_SWITCH_PITCH = 1.75

# MIM rules kept with margin, um
CAPM_MET3 = 0.14
CAPM_MET4 = 0.1
CAPM_VIA3 = 0.2
VIA3_PITCH = 0.8
CAPM_FOREIGN_MET4 = 0.5

# Poly resistor heads and spacing, um
HEAD_LENGTH = 2.16
SLOT_LENGTH = 2.0
SLOT_WIDTH = 0.19
SLOT_SPACE = 0.35
RESISTOR_GAP = 0.6
TAP_WIDTH = 0.5
TAP_GAP = 0.6

# Array map, row 0 at the south edge: bit number for a trim unit, "C" for a C-half unit, and
# "a" for a top plate on SAC or "b" for one on SBC. The east half mirrors the west half with
# the sides swapped, so every A unit has its B twin at the same height and SAC and SBC see the
# same plates and wiring; each bit but the LSB is centred on the array.
ARRAY_MAP = [
    ["3a", "3b", "2a", "2b", "3a", "3b"],
    ["3b", "3a", "2b", "2a", "3b", "3a"],
    ["Ca", "1b", "0a", "0b", "1a", "Cb"],
    ["Cb", "1a", "Cb", "Ca", "1b", "Ca"],
    ["3a", "3b", "2a", "2b", "3a", "3b"],
    ["3b", "3a", "2b", "2a", "3b", "3a"],
]


class Part:
    """A part cell with its pins, drawn in um and moved to the origin at the end."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def rect(self, layer, x1, y1, x2, y2):
        draw(self.cell, self.layout, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def cuts(self, cut, left, bottom, right, top, margin=None):
        return cut_array(self.cell, self.layout, cut, left, bottom, right, top, margin)

    def pin(self, net, layer, left, bottom, right, top):
        self.rect(layer, left, bottom, right, top)
        self.pins.setdefault(net, []).append((layer, left, bottom, right, top))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))

    def finish(self):
        """Move the lower-left corner to the origin and return the cell and its pins."""
        box = self.cell.bbox()
        dx, dy = -box.left, -box.bottom
        self.cell.transform(db.Trans(dx, dy))
        shift = lambda value, offset: round(value + offset * self.layout.dbu, 3)
        pins = {
            net: [(layer, shift(l, dx), shift(b, dy), shift(r, dx), shift(t, dy)) for layer, l, b, r, t in rects]
            for net, rects in self.pins.items()
        }
        return self.cell, pins


def half_grid(value):
    """Round a side to 10 nm so that a centred unit stays on the 5 nm grid."""
    return round(value * 100) / 100


def mim_unit(layout, side):
    """One cap_mim_m3_1 unit centred on the origin: capm, met3 bottom plate, met4 top plate and via3."""
    name = f"mim_unit_{side:.2f}".replace(".", "p")
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    half = side / 2
    draw(cell, layout, CAPM, -half, -half, half, half)
    draw(cell, layout, MET3, -half - CAPM_MET3, -half - CAPM_MET3, half + CAPM_MET3, half + CAPM_MET3)
    draw(cell, layout, MET4, -half + CAPM_MET4, -half + CAPM_MET4, half - CAPM_MET4, half - CAPM_MET4)

    # Space the top-plate cuts at 0.8 um, the pitch that both decks and Magic's mimcc accept
    count = math.floor((side - 2 * CAPM_VIA3 - 0.2) / VIA3_PITCH + 1e-9) + 1
    start = -(count - 1) * VIA3_PITCH / 2 - 0.1
    for column in range(count):
        for row in range(count):
            x = round(start + column * VIA3_PITCH, 3)
            y = round(start + row * VIA3_PITCH, 3)
            draw(cell, layout, VIA3, x, y, x + 0.2, y + 0.2)
    return cell


def via_stack(part, left, bottom, right, top):
    """met2 to met4 pad over one rectangle."""
    part.rect(MET2, left, bottom, right, top)
    part.rect(MET3, left, bottom, right, top)
    part.rect(MET4, left, bottom, right, top)
    part.cuts(VIA2, left, bottom, right, top)
    part.cuts(VIA3, left, bottom, right, top)


def twin(net, tops=("SAC", "SBC"), prefix=""):
    """The net that a shape's mirror image carries."""
    if net in tops:
        return tops[1] if net == tops[0] else tops[0]
    letter = net[len(prefix)]
    return prefix + {"A": "B", "B": "A"}[letter] + net[len(prefix) + 1:]


def parse_map(tops=("SAC", "SBC"), prefix=""):
    """Slots of the west half with their kind, top net and bottom net, checked against the east half."""
    columns = len(ARRAY_MAP[0])
    slots = []
    counters = {}
    for row, line in enumerate(ARRAY_MAP):
        for column, entry in enumerate(line):
            kind, side = entry[0], entry[1]
            mirror = line[columns - 1 - column]
            assert mirror[0] == kind and mirror[1] != side, f"slot {row},{column} has no mirror twin"
            if column >= columns // 2:
                continue
            top = tops[0] if side == "a" else tops[1]
            if kind == "C":
                slots.append((row, column, "C", top, twin(top, tops, prefix)))
                continue
            bit = int(kind)
            letter = "A" if side == "a" else "B"
            # Number the bit's units across both letters, so that A{b}_{u} and B{b}_{u} are mirror twins
            unit = counters.get(bit, 0)
            counters[bit] = unit + 1
            slots.append((row, column, "trim", top, f"{prefix}{letter}{bit}_{unit}"))
    for bit in range(4):
        assert counters.get(bit) == 2 ** bit, f"bit {bit} has {counters.get(bit)} units a side"
    assert 2 * sum(1 for slot in slots if slot[2] == "C") == 2 * C_HALF_UNITS
    return slots


def fan_out(part, wires, targets, y_top, pin_length=1.0):
    """Spread bottom-plate wires to the switch pitch on met2 alone.

    A wire that moves east jogs lower the further west it starts, and one that moves west jogs
    lower the further east it starts, so no jog crosses another wire's vertical run.
    """
    wires = sorted(wires)
    east = [i for i, (x, _, _) in enumerate(wires) if targets[i] > x]
    west = [i for i, (x, _, _) in enumerate(wires) if targets[i] < x]
    track = {i: len(east) - 1 - rank for rank, i in enumerate(east)}
    track.update((i, rank) for rank, i in enumerate(west))
    track_y = lambda t: y_top - 0.6 - t * FAN_PITCH
    y_pin = track_y(max(len(east), len(west), 1) - 1) - WIRE_WIDTH / 2 - 1.5
    half = WIRE_WIDTH / 2
    for i, (x, net, y_start) in enumerate(wires):
        p = targets[i]
        y = track_y(track[i]) if i in track else y_pin
        part.rect(MET2, x - half, y - half, x + half, y_start)
        part.rect(MET2, min(x, p) - half, y - half, max(x, p) + half, y + half)
        part.rect(MET2, p - half, y_pin, p + half, y + half)
        part.pin(net, MET2, p - half, y_pin, p + half, y_pin + pin_length)
    return y_pin


class Mirrored:
    """Draws each shape twice, as given and mirrored about x = axis, with the nets swapped."""

    def __init__(self, part, axis, twin_of=twin):
        self.part = part
        self.axis = axis
        self.twin_of = twin_of

    def flip(self, left, right):
        return round(2 * self.axis - max(left, right), 3), round(2 * self.axis - min(left, right), 3)

    def rect(self, layer, left, bottom, right, top):
        self.part.rect(layer, left, bottom, right, top)
        mirror_left, mirror_right = self.flip(left, right)
        self.part.rect(layer, mirror_left, bottom, mirror_right, top)

    def place(self, child, x, y):
        self.part.place(child, x, y)
        self.part.place(child, round(2 * self.axis - x, 3), y)

    def pin(self, net, layer, left, bottom, right, top):
        self.part.pin(net, layer, left, bottom, right, top)
        mirror_left, mirror_right = self.flip(left, right)
        self.part.pin(self.twin_of(net), layer, mirror_left, bottom, mirror_right, top)


def mim_array(layout, name="mim_array", trim_side=TRIM_UNIT_SIDE, c_side=C_UNIT_SIDE, tops=("SAC", "SBC"), prefix="",
              switch_pitch=SWITCH_PITCH):
    """Fixed units and trim units of one bank in a mirror-symmetric MIM array.

    By default the C halves of ifgm_c and the units of trim_bank on SAC and SBC; the lag bank
    passes its own unit sides, GP and GN as tops and the prefix of its switched nets.
    """
    print(f"passives: {name}")
    part = Part(layout, name)
    trim_side = half_grid(trim_side)
    c_side = half_grid(c_side)
    largest = max(trim_side, c_side)
    slots = parse_map(tops, prefix)
    rows, columns = len(ARRAY_MAP), len(ARRAY_MAP[0])

    # Size the channels: tab clearance, the widest column's wires, then a stub
    most_wires = max(sum(1 for slot in slots if slot[1] == column and slot[2] == "trim") for column in range(columns))
    wires_end = TAB_CLEARANCE + 0.1 + (most_wires - 1) * WIRE_PITCH + WIRE_WIDTH
    channel_width = wires_end + 0.1 + STUB_WIDTH + CAPM_FOREIGN_MET4
    bus_channel = 2 * CAPM_FOREIGN_MET4 + 2 * BUS_WIDTH + BUS_GAP
    pitch_x = largest + channel_width
    pitch_y = largest + bus_channel
    width = round(columns * pitch_x + channel_width, 3)
    height = rows * pitch_y + bus_channel
    assert abs(width * 100 - round(width * 100)) < 1e-6, "mirror axis off the 5 nm grid"
    axis = width / 2
    both = Mirrored(part, axis, lambda net: twin(net, tops, prefix))
    units = {trim_side: mim_unit(layout, trim_side), c_side: mim_unit(layout, c_side)}

    # Busses, west half: SAC on the low track of each channel, SBC on the high one
    low_track = lambda k: (k * pitch_y + CAPM_FOREIGN_MET4, k * pitch_y + CAPM_FOREIGN_MET4 + BUS_WIDTH)
    high_track = lambda k: (
        (k + 1) * pitch_y - largest - CAPM_FOREIGN_MET4 - BUS_WIDTH, (k + 1) * pitch_y - largest - CAPM_FOREIGN_MET4)
    spine = (-0.5 - SPINE_WIDTH, -0.5)
    for k in range(rows + 1):
        both.rect(MET4, spine[0], low_track(k)[0], axis - 0.8, low_track(k)[1])
        both.rect(MET4, 0, high_track(k)[0], axis - 0.8, high_track(k)[1])

    # Cross the busses at the axis, SAC under SBC on met3 in even channels and the reverse in odd ones
    for k in range(rows + 1):
        low, high = low_track(k), high_track(k)
        sign = 1 if k % 2 == 0 else -1
        x = lambda offset: axis + sign * offset
        part.rect(MET4, x(-0.8), high[0], x(0.3), high[1])
        part.rect(MET4, x(-0.3), low[0], x(0.3), high[1])
        part.rect(MET4, x(-0.3), low[0], x(0.8), low[1])
        part.rect(MET3, x(-1.3), low[0], x(1.3), high[1])
        part.cuts(VIA3, min(x(-1.3), x(-0.8)), low[0], max(x(-1.3), x(-0.8)), low[1])
        part.cuts(VIA3, min(x(0.8), x(1.3)), high[0], max(x(0.8), x(1.3)), high[1])
        part.rect(MET4, x(-1.3), low[0], x(-0.8), low[1])
        part.rect(MET4, x(0.8), high[0], x(1.3), high[1])

    # Order each channel's wires by side and bit, so that most neighbours switch together
    wire_slot = {}
    for column in range(columns // 2):
        nets = sorted(slot[4] for slot in slots if slot[1] == column and slot[2] == "trim")
        wire_slot.update((net, index) for index, net in enumerate(nets))

    # Place west units with their necks, west tabs and wires; the east half follows
    wires = []
    for row, column, kind, top, bottom in slots:
        side = c_side if kind == "C" else trim_side
        x0 = column * pitch_x
        cx = x0 + channel_width + largest / 2
        cy = row * pitch_y + bus_channel + largest / 2
        both.place(units[side], cx, cy)
        half = side / 2

        # Neck SAC tops up to the low track above and SBC tops down to the high track below
        if top == tops[0]:
            both.rect(MET4, cx - NECK_WIDTH / 2, cy + half - 1.0, cx + NECK_WIDTH / 2, low_track(row + 1)[1])
        else:
            both.rect(MET4, cx - NECK_WIDTH / 2, high_track(row)[0], cx + NECK_WIDTH / 2, cy - half + 1.0)

        # Tab the bottom plate out to the west, on the side of the track that it needs, inside
        # the plate on a small unit
        climbs = kind == "C" and bottom == tops[0]
        offset = min(TAB_OFFSET, half + CAPM_MET3 - TAB_HEIGHT / 2 - 0.05)
        tab_y = cy + offset if climbs else cy - offset
        both.rect(MET3, x0 + TAB_CLEARANCE, tab_y - TAB_HEIGHT / 2, cx - half, tab_y + TAB_HEIGHT / 2)
        if kind == "C":
            # Stub a C-half bottom plate up to SAC or down to SBC
            stub = x0 + channel_width - CAPM_FOREIGN_MET4 - STUB_WIDTH
            end = sum(low_track(row + 1)) / 2 if climbs else sum(high_track(row)) / 2
            both.rect(MET4, stub, end, stub + STUB_WIDTH, tab_y - 0.3 if climbs else tab_y + 0.3)
            both.rect(VIA3, stub + 0.2, tab_y - 0.1, stub + 0.4, tab_y + 0.1)
            continue

        # Land a trim bottom plate on its own met2 wire in the channel
        wire_x = round(x0 + TAB_CLEARANCE + 0.1 + wire_slot[bottom] * WIRE_PITCH + WIRE_WIDTH / 2, 3)
        both.rect(VIA2, wire_x - 0.1, tab_y - 0.1, wire_x + 0.1, tab_y + 0.1)
        wires.append((wire_x, bottom, round(tab_y + 0.185, 3)))

    # Spread the bottom plates along the south edge at the switch pitch, west half to the west pins
    count = len(wires)
    assert count * switch_pitch < width, "switch pitch wider than the array"
    targets = [round(axis - (count - i - 0.5) * switch_pitch, 3) for i in range(count)]
    y_pin = fan_out(both, wires, targets, 0.0)

    # Run the spines down to met2 pads beside the trim pins
    both.pin(tops[0], MET4, spine[0], y_pin, spine[1], height)
    for layer in (MET2, MET3):
        both.pin(tops[0], layer, spine[0], y_pin, spine[1], y_pin + SPINE_WIDTH)
    for left in (spine[0], 2 * axis - spine[1]):
        part.cuts(VIA2, left, y_pin, left + SPINE_WIDTH, y_pin + SPINE_WIDTH)
        part.cuts(VIA3, left, y_pin, left + SPINE_WIDTH, y_pin + SPINE_WIDTH)
    return part.finish()


def lag_array(layout):
    """The lag MIM of ifgm_r, its fixed units and the lag bank, drawn as the C array at a small scale."""
    return mim_array(layout, "mim_lag", LAG_UNIT_SIDE, LAG_FIXED_SIDE, ("GP", "GN"), "L", LAG_SWITCH_PITCH)


def resistor_head(part, cx, y_inner, direction, with_met2, width=RESISTOR_WIDTH):
    """Slotted licon head of a res_high_po, from the body edge outward, up to met1 or met2."""
    y_outer = y_inner + direction * HEAD_LENGTH
    lo, hi = min(y_inner, y_outer), max(y_inner, y_outer)
    slots = max(1, math.floor((width - 2 * 0.08 + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE) + 1e-9))
    span = slots * SLOT_WIDTH + (slots - 1) * SLOT_SPACE
    for index in range(slots):
        x = round(cx - span / 2 + index * (SLOT_WIDTH + SLOT_SPACE), 3)
        part.rect(LICON, x, lo + 0.08, x + SLOT_WIDTH, lo + 0.08 + SLOT_LENGTH)
    left, right = cx - span / 2 - 0.08, cx + span / 2 + 0.08
    part.rect(LI, left, lo, right, hi)
    part.rect(MET1, left, lo, right, hi)
    part.cuts(MCON, left, lo, right, hi, margin=0.06)
    if with_met2:
        part.rect(MET2, left, lo, right, hi)
        part.cuts(VIA, left, lo, right, hi)
    return left, lo, right, hi


def resistor_frame(part, lefts, width, bottom_y, top_y):
    """Resistor implants over bodies at lefts, and a contacted p-tap column on each side, up to li and its mcon cuts."""
    part.rect(RPM, -0.2, bottom_y - 0.2, lefts[-1] + width + 0.2, top_y + 0.2)
    part.rect(NPC, -0.1, bottom_y - 0.1, lefts[-1] + width + 0.1, top_y + 0.1)
    taps = [(-TAP_GAP - TAP_WIDTH, -TAP_GAP), (lefts[-1] + width + TAP_GAP, lefts[-1] + width + TAP_GAP + TAP_WIDTH)]
    margin = (TAP_WIDTH - 0.17) / 2
    for left, right in taps:
        part.rect(TAP, left, bottom_y, right, top_y)
        part.rect(LI, left, bottom_y, right, top_y)
        part.cuts(LICON, left, bottom_y, right, top_y, margin=margin)
        part.cuts(MCON, left, bottom_y, right, top_y, margin=margin)
    part.rect(PSDM, taps[0][0] - 0.125, bottom_y - 0.2, taps[1][1] + 0.125, top_y + 0.2)
    return taps


def pin_bottoms(part, heads, joined):
    """Pin each bottom net's heads on met2, one strap across the heads of the net that the resistors share."""
    for net, rects in heads.items():
        if net == joined:
            part.pin(net, MET2, rects[0][0], rects[0][1], rects[-1][2], rects[0][3])
            part.rect(MET1, rects[0][0], rects[0][1], rects[-1][2], rects[0][3])
        else:
            for rect in rects:
                part.pin(net, MET2, *rect)


def resistor_group(layout, name, length, nets, joined=None, width=RESISTOR_WIDTH, segments=1):
    """Two matched res_high_po side by side between a dummy at each end, with p-taps to VSS on both sides.

    nets lists (top, bottom) for the two active resistors; joined names a bottom net that the two share.
    With an even number of segments each resistor is that many bodies of length in series, the
    second one's mirrored about the group's centre, so that all four ends stand at the top and
    the two inner ends carry the bottom nets.
    """
    assert segments == 1 or segments % 2 == 0, "a folded resistor needs an even segment count"
    part = Part(layout, name)
    pitch = width + RESISTOR_GAP
    bodies = 2 * segments + 2
    lefts = [i * pitch for i in range(bodies)]
    bottom_y, top_y = -HEAD_LENGTH, length + HEAD_LENGTH

    # Bodies, heads and implants
    for left in lefts:
        part.rect(POLY, left, bottom_y, left + width, top_y)
        part.rect(POLY_RES, left, 0, left + width, length)

    # Body taps to VSS, west and east, up to met2
    taps = resistor_frame(part, lefts, width, bottom_y, top_y)
    for left, right in taps:
        part.rect(MET1, left, bottom_y, right, top_y)
        part.cuts(VIA, left, bottom_y, right, top_y)
        part.pin("VSS", MET2, left, bottom_y, right, top_y)

    # Tie both ends of each dummy to its tap
    for left, tap in ((lefts[0], taps[0]), (lefts[-1], taps[1])):
        cx = left + width / 2
        for y_inner, direction in ((length, 1), (0, -1)):
            l, b, r, t = resistor_head(part, cx, y_inner, direction, with_met2=False, width=width)
            part.rect(MET1, min(l, tap[0]), b, max(r, tap[1]), t)

    if segments == 1:
        # Bring the active heads up to met2
        heads = {}
        for left, (top, bottom) in zip(lefts[1:3], nets):
            cx = left + width / 2
            part.pin(top, MET2, *resistor_head(part, cx, length, 1, with_met2=True, width=width))
            heads.setdefault(bottom, []).append(resistor_head(part, cx, 0, -1, with_met2=True, width=width))
        pin_bottoms(part, heads, joined)
        return part.finish()

    # Join the segments in series, bottoms first, and bring the ends up to met2
    chains = (lefts[1:1 + segments], lefts[1 + segments:-1][::-1])
    inner = {}
    for chain, (top, bottom) in zip(chains, nets):
        for index, (here, there) in enumerate(zip(chain, chain[1:])):
            y_inner, direction = (0, -1) if index % 2 == 0 else (length, 1)
            first = resistor_head(part, here + width / 2, y_inner, direction, with_met2=False, width=width)
            second = resistor_head(part, there + width / 2, y_inner, direction, with_met2=False, width=width)
            part.rect(MET1, min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])
        part.pin(top, MET2, *resistor_head(part, chain[0] + width / 2, length, 1, with_met2=True, width=width))
        end = resistor_head(part, chain[-1] + width / 2, length, 1, with_met2=True, width=width)
        inner.setdefault(bottom, []).append(end)
    for rects in inner.values():
        rects.sort()
    pin_bottoms(part, inner, joined)
    return part.finish()


def mim(layout, name, side, top, bottom, tabs=("west", "east")):
    """One cap_mim_m3_1 of the side given: the top plate a met4 pin, the bottom plate met3 tabs on the sides named."""
    part = Part(layout, name)
    side = half_grid(side)
    half = side / 2
    part.place(mim_unit(layout, side), 0, 0)
    part.pins.setdefault(top, []).append((MET4, -half + CAPM_MET4, -half + CAPM_MET4, half - CAPM_MET4,
                                          half - CAPM_MET4))
    edge = half + CAPM_MET3
    for tab in tabs:
        if tab == "west":
            part.pin(bottom, MET3, -edge - TAB_REACH, -TAB_HEIGHT, -edge + 0.01, TAB_HEIGHT)
        elif tab == "east":
            part.pin(bottom, MET3, edge - 0.01, -TAB_HEIGHT, edge + TAB_REACH, TAB_HEIGHT)
        elif tab == "south":
            part.pin(bottom, MET3, -TAB_HEIGHT, -edge - TAB_REACH, TAB_HEIGHT, -edge + 0.01)
        else:
            part.pin(bottom, MET3, -TAB_HEIGHT, edge - 0.01, TAB_HEIGHT, edge + TAB_REACH)
    return part.finish()


def degeneration_resistors(layout):
    """The two halves of R in ifgm_r, SAR and SBR to the mid-point RM."""
    print("passives: degeneration resistors")
    return resistor_group(layout, "res_degeneration", DEGENERATION_LENGTH, [("SAR", "RM"), ("SBR", "RM")], joined="RM")


def lag_resistors(layout):
    """The lag network's series resistors, INRP to GP and INRN to GN."""
    print("passives: lag resistors")
    return resistor_group(layout, "res_lag", LAG_LENGTH, [("INRP", "GP"), ("INRN", "GN")])


def resistor_array(layout, name, width, length, units):
    """res_high_po bodies side by side, each given as (top net, bottom net), between a dummy at each end.

    Every head is a met1 pin, the dummies' heads on VSS, and a p-tap column on each side is a met1
    pin on VSS. The level above wires the heads, so series and parallel units are its choice.
    """
    part = Part(layout, name)
    pitch = width + RESISTOR_GAP
    bodies = [("VSS", "VSS")] + list(units) + [("VSS", "VSS")]
    lefts = [round(index * pitch, 3) for index in range(len(bodies))]
    bottom_y, top_y = -HEAD_LENGTH, length + HEAD_LENGTH

    # bodies and heads
    for left, (top, bottom) in zip(lefts, bodies):
        part.rect(POLY, left, bottom_y, left + width, top_y)
        part.rect(POLY_RES, left, 0, left + width, length)
        cx = round(left + width / 2, 3)
        part.pin(top, MET1, *resistor_head(part, cx, length, 1, False, width=width))
        part.pin(bottom, MET1, *resistor_head(part, cx, 0, -1, False, width=width))

    # body taps, west and east, on met1
    for left, right in resistor_frame(part, lefts, width, bottom_y, top_y):
        part.pin("VSS", MET1, left, bottom_y, right, top_y)
    return part.finish()
