"""Rows of parts wired over channels"""

import os

import klayout.db as db

import devices
import passives
from layers import DBU, NWELL, MET1, MET2, MET3, MET4, VIA, VIA2, VIA3, draw, label, cut_array, snap

# channel wiring, um: met2 stubs, met3 tracks, met4 trunks
STUB = 0.32
TRACK = 0.4
TRACK_PITCH = 0.7
CHANNEL_MARGIN = 0.6
TRUNK = 0.4
TRUNK_PITCH = 1.0
TRUNK_GAP = 1.5
PART_GAP = 0.6
WELL_MARGIN = 0.25

# MIM feeds above the rows, um
JOG = 0.8
JOG_PITCH = 1.6
PLATE_STRAP = 1.0
MIM_GAP = 2.0


class Row:
    """One row of parts in its own cell, drawn from west to east; every terminal is a met1 rectangle."""

    def __init__(self, block, name):
        self.block = block
        self.layout = block.layout
        self.cell = block.layout.create_cell(name)
        self.x = 0.0
        self.terminals = []

    def space(self, gap):
        self.x = snap(self.x + gap)

    def mos(self, kind, length, width, islands, gap=PART_GAP, **options):
        """A devices.mos_row; its strips leave upwards and its gate bars downwards."""
        options.setdefault("gate_side", {})
        row = devices.mos_row(self.cell, self.layout, kind, length, width, islands, x=self.x, y=0.0, **options)
        if devices.KINDS[kind]["nwell"]:
            draw(self.cell, self.layout, NWELL, row.left - WELL_MARGIN, row.bottom - WELL_MARGIN,
                 row.right + WELL_MARGIN, row.top + WELL_MARGIN)
        for strip in row.strips:
            self.terminals.append((strip.net, "top", (strip.left, row.bottom, strip.right, row.top)))
        for bar in row.bars:
            if bar.side != "bottom":
                raise ValueError("gate bars of a row part must face down")
            self.terminals.append((bar.net, "bottom", bar.box))
        self.x = snap(row.right + gap)
        return row

    def tap(self, kind, height, net, gap=devices.TAP_GAP):
        """A tap column, its contact line leaving upwards."""
        left = self.x
        devices.tap(self.cell, self.layout, kind, left, 0.0, left + devices.TAP_WIDTH, height)
        centre = left + devices.TAP_WIDTH / 2
        if kind == "n":
            # widen the tap's own well to the minimum width where it stands above a short row
            draw(self.cell, self.layout, NWELL, left - WELL_MARGIN, -WELL_MARGIN, left + devices.TAP_WIDTH + WELL_MARGIN,
                 height + WELL_MARGIN)
        self.terminals.append((net, "top", (centre - devices.STRIP_MET1 / 2, 0.0, centre + devices.STRIP_MET1 / 2,
                                            height)))
        self.x = snap(left + devices.TAP_WIDTH + gap)

    def part(self, part, gap=PART_GAP):
        """Place a part cell whose met1 pins are its terminals, each leaving on its nearer side."""
        cell, pins = part
        box = cell.dbbox()
        x = snap(self.x - box.left)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
        middle = (box.bottom + box.top) / 2
        for net, rects in pins.items():
            for layer, left, bottom, right, top in rects:
                if layer != MET1:
                    continue
                side = "top" if (bottom + top) / 2 >= middle - 1e-6 else "bottom"
                self.terminals.append((net, side, (left + x, bottom, right + x, top)))
        self.x = snap(x + box.right + gap)

    def finish(self):
        devices.finish(self.cell, self.layout)


class Block:
    """A top cell of rows stacked over channels, one met3 track a net in each channel, joined by met4 trunks.

    Ports run on their trunks to the south edge and are labelled there. MIM capacitors sit in a row
    above everything; each top plate necks down to a met4 jog onto its net's trunk, and the bottom
    plates share one met3 strap onto the plate net's trunk.
    """

    def __init__(self, name, ports):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.ports = list(ports)
        self.rows = []
        self.mims = []
        self.plate = None

    def row(self):
        row = Row(self, f"{self.name}_row{len(self.rows)}")
        self.rows.append(row)
        return row

    def mim(self, net, side, plate):
        """A cap_mim_m3_1 unit of the side given, top plate on net, bottom plate on plate."""
        if self.plate not in (None, plate):
            raise ValueError("MIM bottom plates share one net")
        self.plate = plate
        self.mims.append((net, passives.half_grid(side)))

    def rect(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        draw(self.cell, self.layout, layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def cut(self, cut, x, y, size=0.2):
        """One square cut centred on (x, y)."""
        half = size / 2
        self.rect(cut, x - half, y - half, x + half, y + half)

    def build(self):
        print(f"{self.name}: stacking {len(self.rows)} rows")
        for row in self.rows:
            row.finish()

        # stack channel, row, channel for each row
        y = 0.0
        channels = []
        placed = []
        for row in self.rows:
            box = row.cell.dbbox()
            below = sorted({net for net, side, _ in row.terminals if side == "bottom"})
            channels.append((y, below))
            y += 2 * CHANNEL_MARGIN + max(len(below), 1) * TRACK_PITCH
            dy = snap(y - box.bottom)
            self.cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0.0, dy)))
            placed.append(dy)
            y = dy + box.top
            above = sorted({net for net, side, _ in row.terminals if side == "top"})
            channels.append((y, above))
            y += 2 * CHANNEL_MARGIN + max(len(above), 1) * TRACK_PITCH
        rows_right = max(row.cell.dbbox().right for row in self.rows)
        mims_right = sum(2 * (side / 2 + passives.CAPM_MET3) + MIM_GAP for _, side in self.mims)
        east = max(rows_right, mims_right)

        # tracks of each channel
        tracks = {}
        for index, (base, nets) in enumerate(channels):
            for order, net in enumerate(nets):
                bottom = snap(base + CHANNEL_MARGIN + order * TRACK_PITCH)
                tracks[(index, net)] = (bottom, bottom + TRACK)

        # stubs from every terminal to its track
        spans = {}
        for index, (row, dy) in enumerate(zip(self.rows, placed)):
            for net, side, (left, bottom, right, top) in row.terminals:
                channel = 2 * index + (1 if side == "top" else 0)
                low, high = tracks[(channel, net)]
                x = snap((left + right) / 2)
                if side == "top":
                    via = (x - STUB / 2, dy + top - STUB, x + STUB / 2, dy + top)
                    self.rect(MET2, via[0], via[1], via[2], high)
                else:
                    via = (x - STUB / 2, dy + bottom, x + STUB / 2, dy + bottom + STUB)
                    self.rect(MET2, via[0], low, via[2], via[3])
                cut_array(self.cell, self.layout, VIA, *[snap(value) for value in via])
                self.cut(VIA2, x, (low + high) / 2)
                spans.setdefault((channel, net), []).append(x)

        # trunks: MIM top nets first, then the plate net, then ports and nets in several channels
        channel_count = {}
        for channel, net in spans:
            channel_count[net] = channel_count.get(net, 0) + 1
        order = [net for net, _ in self.mims]
        if self.plate:
            order.append(self.plate)
        order += sorted(net for net in set(self.ports) | {n for n, c in channel_count.items() if c > 1}
                        if net not in order)
        trunk_x = {net: snap(east + TRUNK_GAP + index * TRUNK_PITCH) for index, net in enumerate(order)}

        # tracks out to their trunks
        reach = {}
        for (channel, net), xs in spans.items():
            low, high = tracks[(channel, net)]
            left = min(xs) - TRACK / 2
            right = max(xs) + TRACK / 2
            if net in trunk_x:
                right = trunk_x[net] + TRUNK
                cut_array(self.cell, self.layout, VIA3, trunk_x[net], low, trunk_x[net] + TRUNK, high)
            right = max(right, left + 1.0)
            self.rect(MET3, left, low, right, high)
            reach.setdefault(net, []).append((low, high))
        top = y

        # MIM row above, fed by jogs and a plate strap
        if self.mims:
            top = self.mim_row(top, trunk_x, reach)

        # trunks, ports down to the south edge
        for net, x in trunk_x.items():
            levels = reach.get(net, [])
            if not levels:
                raise ValueError(f"{self.name}: net {net} has no terminal")
            low = 0.0 if net in self.ports else min(level[0] for level in levels)
            high = max(level[1] for level in levels)
            self.rect(MET4, x, low, x + TRUNK, high)
            if net in self.ports:
                label(self.cell, self.layout, MET4, net, x + TRUNK / 2, TRUNK / 2)
        missing = [net for net in self.ports if net not in trunk_x]
        if missing:
            raise ValueError(f"{self.name}: ports without a trunk: {missing}")
        box = self.cell.dbbox()
        print(f"{self.name}: {len(trunk_x)} trunks, {box.width():.2f} x {box.height():.2f} um")
        return self

    def mim_row(self, y, trunk_x, reach):
        """Place the MIM units west to east above y and feed them; return the new top."""
        jogs = [snap(y + CHANNEL_MARGIN + index * JOG_PITCH) for index in range(len(self.mims))]
        strap_bottom = snap(jogs[-1] + JOG + CHANNEL_MARGIN + 0.5)
        strap_top = strap_bottom + PLATE_STRAP
        x = 0.0
        plate_left = None
        tallest = 0.0
        for (net, side), jog in zip(self.mims, jogs):
            half = side / 2
            plate = half + passives.CAPM_MET3
            cx, cy = snap(x + plate), snap(strap_top + plate)
            unit = passives.mim_unit(self.layout, side)
            self.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(cx, cy)))
            plate_left = cx - plate if plate_left is None else plate_left

            # neck the top plate down to its jog and run east onto the trunk
            neck = passives.NECK_WIDTH
            self.rect(MET4, cx - neck / 2, jog, cx + neck / 2, cy - half + 1.0)
            self.rect(MET4, cx - neck / 2, jog, trunk_x[net] + TRUNK, jog + JOG)
            reach[net].append((jog, jog + JOG))
            tallest = max(tallest, cy + plate)
            x = cx + plate + MIM_GAP

        # one met3 strap under the bottom plates, onto the plate net's trunk
        plate_x = trunk_x[self.plate]
        self.rect(MET3, plate_left, strap_bottom, plate_x + TRUNK, strap_top)
        cut_array(self.cell, self.layout, VIA3, plate_x, strap_bottom, plate_x + TRUNK, strap_top)
        reach[self.plate].append((strap_bottom, strap_top))
        return tallest

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print(f"{self.name}: wrote {path}")


def series_units(top, bottom, count, prefix):
    """One resistor as count equal bodies in series, turning at alternate ends; (top net, bottom net) each."""
    nodes = [top] + [f"{prefix}{index}" for index in range(1, count)] + [bottom]
    return [(nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
            for index in range(count)]
