"""Places a cell's Magic devices in an NMOS and a PMOS strip and draws the rest with klayout.db.

A cell's plan (cells/NAME/plan.py) gives the order of the devices in each strip as a row of
nets and device names, the column pitches and the wiring in the channel between the strips.
The devices keep their diffusion and gate from Magic. Contacts, Metal1, the gate lines, poly
bridges and jumpers, the rails, taps, wells, implants, pins and the boundary are drawn here, and
the row frame comes only from tech/row.json. Every poly shape is checked against the poly of the
other nets as it is drawn, so a plan that breaks the poly spacing fails here with the place.
A column may also hold an NMOS and a PMOS device with different gates (a split column), whose
gate lines each end in the channel at their own contact.
"""

import argparse
import importlib.util
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from clsense import layers
from clsense.devices import device_name
from clsense.spice import read_subcircuit

# Kit rules used by the generator
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_IN_ACTIV = 0.07
CONTACT_TO_GATE = 0.11
POLY_CONTACT_TO_ACTIV = 0.14
POLY_AROUND_CONTACT = 0.07
METAL1_AROUND_CONTACT = 0.05
GATE_ENDCAP = 0.18
POLY_TO_ACTIV = 0.07
ACTIV_SPACE = 0.21
POLY_SPACE = 0.18
STRIP = 0.26
WIRE = 0.16
METAL1_SPACE = 0.18
PSD_TO_GATE = 0.30
NWELL_TO_NACTIV = 0.31
NWELL_AROUND_PACTIV = 0.31
GRID = 0.005
EMPTY = "-"


class PlanError(Exception):
    pass


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


class Region:
    def __init__(self, left_net, right_net, broken=False):
        self.left_net = left_net
        self.right_net = right_net
        self.broken = broken

    @property
    def joined(self):
        return self.left_net == self.right_net and not self.broken


class Strip:
    """One row of devices: nets and devices alternate, '|' splits a region at a break.

    A device written as '-' leaves its column empty in this strip, and a net between two
    empty columns is written as '-' too. The diffusion ends on either side of an empty column."""

    def __init__(self, kind, text, devices):
        self.kind = kind
        self.devices = []
        self.regions = []
        tokens = text.split()
        expect_net = True
        pending = None
        for token in tokens:
            if token == "|":
                if expect_net or pending is None:
                    raise PlanError(f"{kind} strip: a break must follow a net")
                self.regions.pop()
                pending = (pending[0], None)
                expect_net = True
                continue
            if expect_net:
                if pending is not None and pending[1] is None:
                    self.regions.append(Region(pending[0], token, broken=True))
                else:
                    self.regions.append(Region(token, token))
                pending = (token, token)
                expect_net = False
            else:
                if token == EMPTY:
                    self.devices.append(None)
                    expect_net = True
                    continue
                if token not in devices:
                    raise PlanError(f"{kind} strip: {token} is not in the schematic")
                device = devices[token]
                if device.kind != kind:
                    raise PlanError(f"{token} is not an {kind.upper()}MOS device")
                self.devices.append(device)
                expect_net = True
        if expect_net:
            raise PlanError(f"{kind} strip must end with a net")
        for index, region in enumerate(self.regions):
            beside = [self.device(i) for i in (index - 1, index)]
            if (region.left_net == EMPTY or region.right_net == EMPTY) != (beside == [None, None]):
                raise PlanError(f"{kind} strip: region {index} must be '-' exactly where both "
                                "of its columns are empty")
        for index, device in enumerate(self.devices):
            if device is None:
                continue
            left = self.regions[index].right_net
            right = self.regions[index + 1].left_net
            if {left, right} != {device.drain, device.source}:
                raise PlanError(f"{device.name}: the strip puts it between {left} and {right}, "
                                f"the schematic between {device.drain} and {device.source}")

    def device(self, index):
        """The device of a column, or None outside the strip and in an empty column."""
        if 0 <= index < len(self.devices):
            return self.devices[index]
        return None


class CellLayout:
    def __init__(self, name, schematic, row, device_dir, sites):
        self.name = name
        self.subcircuit = read_subcircuit(schematic, name)
        self.row = row
        self.device_dir = Path(device_dir)
        self.width = sites * row["site"]["width"]
        self.height = row["site"]["height"]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = {}
        self.nets = {}
        self.columns = []
        self.strip_ends = {}
        self.pins = []
        self.poly = []
        self.split = set()

        self.n_bottom = max(row["taps"]["substrate"]["upper_y"] + POLY_TO_ACTIV + GATE_ENDCAP,
                            row["psd"]["tap"]["upper_y"] + PSD_TO_GATE)
        self.p_top = min(row["taps"]["well"]["lower_y"] - POLY_TO_ACTIV - GATE_ENDCAP,
                         row["psd"]["pmos"]["upper_y"] - PSD_TO_GATE)

    # drawing
    def draw(self, layer, shape, net=None):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(shape)
        if layer == layers.METAL1 and net is not None:
            self.nets.setdefault(net, []).append(shape)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.draw(layer, box(x0, y0, x1, y1), net)

    # placement
    def place(self, n_row, p_row, pitches, left, bare=(), lift=0.0, lifted=None, drop=0.0, dropped=None,
              split=(), single=(), low=()):
        """Places the strips. lift raises the NMOS strip and drop lowers the PMOS strip, to make
        room for a poly bridge below or above them, in the span of columns from the first to the
        last device named in lifted or dropped (all columns by default). Either may also map
        several spans (pairs of device names) to their own amounts. split names one device of
        each column whose NMOS and PMOS have different gates. The regions of the nets in single
        get one contact, which sits at the channel side for a signal net, to leave room for a
        Metal1 wire between the diffusion and the rail, and at the rail side for VDD or VSS, to
        leave the rest of a wide diffusion to wires in the channel. A net in low also has one
        contact, but at the rail side, so that a wire can pass close over its diffusion."""
        devices = self.subcircuit.devices
        self.n_strip = Strip("n", n_row, devices)
        self.p_strip = Strip("p", p_row, devices)
        count = len(self.n_strip.devices)
        if len(self.p_strip.devices) != count or len(pitches) != count - 1:
            raise PlanError("both strips need one device a column and one pitch between columns")
        placed = {device.name for device in self.n_strip.devices + self.p_strip.devices if device}
        unplaced = set(devices) - placed
        if unplaced:
            raise PlanError(f"not placed: {', '.join(sorted(unplaced))}")
        for name in split:
            if name not in placed:
                raise PlanError(f"split names {name}, which is not a placed device")
        self.split = set()
        for index, (n_device, p_device) in enumerate(zip(self.n_strip.devices, self.p_strip.devices)):
            if n_device is None and p_device is None:
                raise PlanError(f"column {index} is empty in both strips")
            named = {n_device and n_device.name, p_device and p_device.name} & set(split)
            if named:
                if n_device is None or p_device is None or n_device.gate == p_device.gate:
                    raise PlanError(f"{named.pop()}: a split column needs two devices with different gates")
                self.split.add(index)
            elif n_device and p_device and n_device.gate != p_device.gate:
                raise PlanError(f"{n_device.name} and {p_device.name} share a column but not a gate")
        self.bare = set(bare)
        self.single = set(single)
        self.low = set(low)
        for net in self.low:
            if net in self.single or net in ("VDD", "VSS"):
                raise PlanError(f"low names {net}, which is a rail or already has its single contact")
            if not any(net in (region.left_net, region.right_net)
                       for strip in (self.n_strip, self.p_strip) for region in strip.regions):
                raise PlanError(f"low names {net}, which has no region in either strip")

        x = left + self.diffusion_end(self.column_device(0))
        self.columns = [x]
        for pitch in pitches:
            x += pitch
            self.columns.append(x)
        self.column_names = {}
        for index, pair in enumerate(zip(self.n_strip.devices, self.p_strip.devices)):
            for device in pair:
                if device is not None:
                    self.column_names[device.name] = index
        self.n_bottoms = [self.n_bottom + self.shift(index, lift, lifted) for index in range(count)]
        self.p_tops = [self.p_top - self.shift(index, drop, dropped) for index in range(count)]

        for strip in (self.n_strip, self.p_strip):
            for index, device in enumerate(strip.devices):
                if device is not None:
                    self.place_device(strip.kind, device, index)
            self.draw_regions(strip)
        for index in range(count):
            if None in (self.n_strip.devices[index], self.p_strip.devices[index]) or index in self.split:
                continue
            gate = self.n_strip.devices[index].gate
            self.add_poly(gate, box(self.columns[index] - self.n_strip.devices[index].length / 2,
                                    self.gate_end("n", index),
                                    self.columns[index] + self.p_strip.devices[index].length / 2,
                                    self.gate_end("p", index)), check=False)

    def least_pitches(self, n_row, p_row, bare=()):
        """The least pitch between each pair of neighbouring columns that the strips allow.

        A plan adds to these where its wiring needs room, so a changed gate length in the
        schematic moves the columns with it."""
        devices = self.subcircuit.devices
        strips = (Strip("n", n_row, devices), Strip("p", p_row, devices))
        count = len(strips[0].devices)
        pitches = [0.0] * (count - 1)
        runs = []
        for strip in strips:
            placed = [index for index in range(count) if strip.device(index) is not None]
            for previous, index in zip(placed, placed[1:]):
                before, device = strip.device(previous), strip.device(index)
                region = strip.regions[index]
                if previous < index - 1 or not region.joined:
                    least = self.diffusion_end(before) + ACTIV_SPACE + self.diffusion_end(device)
                elif region.left_net in bare:
                    least = before.length / 2 + POLY_SPACE + device.length / 2
                else:
                    least = (before.length / 2 + device.length / 2
                             + 2 * max(self.contact_offset(before), self.contact_offset(device)))
                if previous == index - 1:
                    pitches[previous] = max(pitches[previous], least)
                else:
                    runs.append((previous, index, least))

        def half(index):
            return max(strip.device(index).length / 2 for strip in strips if strip.device(index) is not None)

        for index in range(count - 1):
            pitches[index] = max(pitches[index], half(index) + POLY_SPACE + half(index + 1))
        # A diffusion space across empty columns takes what is still missing on the run's last pitch.
        for first, last, least in runs:
            pitches[last - 1] += max(0.0, least - sum(pitches[first:last]))
        return [round(math.ceil(pitch / GRID - 1e-6) * GRID, 3) for pitch in pitches]

    def shift(self, index, amount, ends):
        spans = amount.items() if isinstance(amount, dict) else [(ends, amount)]
        shifts = [value for span, value in spans if index in self.span(span)]
        return max(shifts, default=0.0)

    def span(self, ends):
        if ends is None:
            return range(len(self.columns))
        first, last = ends
        for name in ends:
            if name not in self.column_names:
                raise PlanError(f"{name} is not a placed device")
        return range(self.column_names[first], self.column_names[last] + 1)

    def column_device(self, index):
        return self.n_strip.devices[index] or self.p_strip.devices[index]

    # A device narrower than a contact gets wider diffusion at its ends from Magic (a dog bone),
    # which starts POLY_TO_ACTIV from its gate, so its contacts sit further out.
    @staticmethod
    def narrow(device):
        return device.width < CONTACT + 2 * CONTACT_IN_ACTIV - 1e-9

    def body(self, device):
        return max(device.width, CONTACT + 2 * CONTACT_IN_ACTIV)

    def contact_offset(self, device):
        """From a device's gate edge to the centre of the contacts beside it."""
        if self.narrow(device):
            return POLY_TO_ACTIV + CONTACT_IN_ACTIV + CONTACT / 2
        return CONTACT_TO_GATE + CONTACT / 2

    def diffusion_end(self, device):
        return device.length / 2 + self.contact_offset(device) + CONTACT / 2 + CONTACT_IN_ACTIV

    def n_top(self, index):
        return self.n_bottoms[index] + self.body(self.n_strip.devices[index])

    def p_bottom(self, index):
        return self.p_tops[index] - self.body(self.p_strip.devices[index])

    def gate_end(self, kind, index):
        """Where the gate of a column's device ends on the channel side: its end cap."""
        if kind == "n":
            device = self.n_strip.devices[index]
            return self.n_bottoms[index] + (self.body(device) + device.width) / 2 + GATE_ENDCAP
        device = self.p_strip.devices[index]
        return self.p_tops[index] - (self.body(device) + device.width) / 2 - GATE_ENDCAP

    def outer_gate_end(self, kind, index):
        """Where the gate of a column's device ends on the rail side."""
        if kind == "n":
            device = self.n_strip.devices[index]
            return self.n_bottoms[index] + (self.body(device) - device.width) / 2 - GATE_ENDCAP
        device = self.p_strip.devices[index]
        return self.p_tops[index] - (self.body(device) - device.width) / 2 + GATE_ENDCAP

    def place_device(self, kind, device, index):
        path = self.device_dir / (device_name(device.model, device.width, device.length) + ".gds")
        if not path.is_file():
            raise PlanError(f"no Magic device for {device.name} at {path}")
        source = db.Layout()
        source.read(str(path))
        cell = source.top_cell()
        activ = db.Region(cell.begin_shapes_rec(source.layer(*layers.ACTIV))).merged()
        poly = db.Region(cell.begin_shapes_rec(source.layer(*layers.GATPOLY))).merged()
        body = activ.bbox()
        if activ.count() != 1 or abs(body.height() - um(self.body(device))) > 0 \
                or abs(body.width() - 2 * um(self.diffusion_end(device))) > 0:
            raise PlanError(f"{path.name}: the generator's diffusion is not the one expected")
        edge = self.row["nwell"]["lower_y"]
        if kind == "n":
            centre_y = self.n_bottoms[index] + self.body(device) / 2
            if centre_y + self.body(device) / 2 > edge - NWELL_TO_NACTIV + 1e-9:
                raise PlanError(f"{device.name}: its diffusion comes closer than {NWELL_TO_NACTIV} um to the NWell")
        else:
            centre_y = self.p_tops[index] - self.body(device) / 2
            if centre_y - self.body(device) / 2 < edge + NWELL_AROUND_PACTIV - 1e-9:
                raise PlanError(f"{device.name}: its diffusion is less than {NWELL_AROUND_PACTIV} um inside the NWell")
        shift = db.Trans(um(self.columns[index]) - body.center().x, um(centre_y) - body.center().y)
        self.top.shapes(self.layout.layer(*layers.ACTIV)).insert(activ.transformed(shift))
        self.top.shapes(self.layout.layer(*layers.GATPOLY)).insert(poly.transformed(shift))
        self.poly.append((device.gate, poly.transformed(shift)))

    def activ_span(self, kind, index, side=None):
        """Height of region index: where the diffusions of the devices on either side overlap.

        At a break each contact sits in the diffusion of its own device, given by side (-1 for
        the device on the left, 0 for the one on the right)."""
        strip = self.n_strip if kind == "n" else self.p_strip
        neighbours = [i for i in (index - 1, index) if strip.device(i) is not None]
        if side is not None:
            neighbours = [index + side]
        if kind == "n":
            return max(self.n_bottoms[i] for i in neighbours), min(self.n_top(i) for i in neighbours)
        return max(self.p_bottom(i) for i in neighbours), min(self.p_tops[i] for i in neighbours)

    def region_contacts(self, kind, index):
        """Contact centres (x) of region index: one for a joined region, two at a break."""
        strip = self.n_strip if kind == "n" else self.p_strip
        region = strip.regions[index]
        left_device, right_device = strip.device(index - 1), strip.device(index)
        if left_device is None and right_device is None:
            return []
        if left_device is None:
            return [(region.right_net, self.columns[index] - right_device.length / 2
                     - self.contact_offset(right_device))]
        if right_device is None:
            return [(region.left_net, self.columns[index - 1] + left_device.length / 2
                     + self.contact_offset(left_device))]
        left = self.columns[index - 1] + left_device.length / 2
        right = self.columns[index] - right_device.length / 2
        if region.joined:
            return [(region.left_net, round((left + right) / 2 / GRID) * GRID)]
        return [(region.left_net, left + self.contact_offset(left_device)),
                (region.right_net, right - self.contact_offset(right_device))]

    def draw_regions(self, strip):
        kind = strip.kind
        rail_net = "VSS" if kind == "n" else "VDD"
        for index, region in enumerate(strip.regions):
            if not self.region_contacts(kind, index):
                continue
            y0, y1 = self.activ_span(kind, index)
            if strip.device(index - 1) is None and index > 0:
                self.check_diffusion_gap(strip, index)
            if strip.device(index - 1) is not None and strip.device(index) is not None:
                left = self.columns[index - 1] + self.diffusion_end(strip.devices[index - 1])
                right = self.columns[index] - self.diffusion_end(strip.devices[index])
                if region.joined and right > left:
                    self.rect(layers.ACTIV, left, y0, right, y1)
                if not region.joined and right - left < ACTIV_SPACE - 1e-9:
                    raise PlanError(f"{kind} strip: break {index} is narrower than the Activ space")
                gap = (self.columns[index] - self.columns[index - 1]
                       - strip.devices[index - 1].length / 2 - strip.devices[index].length / 2)
                offset = max(self.contact_offset(strip.devices[index - 1]), self.contact_offset(strip.devices[index]))
                needed = POLY_SPACE if region.left_net in self.bare else 2 * offset
                if region.joined and gap < needed - 1e-9:
                    raise PlanError(f"{kind} strip: region {index} is too narrow for its contact")
            contacts = self.region_contacts(kind, index)
            for position, (net, x) in enumerate(contacts):
                if net in self.bare:
                    continue
                if len(contacts) == 2:
                    y0, y1 = self.activ_span(kind, index, side=position - 1)
                number = int((y1 - y0 - 2 * CONTACT_IN_ACTIV + CONTACT_SPACE + 1e-9) // (CONTACT + CONTACT_SPACE))
                if number < 1:
                    raise PlanError(f"{kind} strip: region {index} is too narrow for a contact")
                if net in self.single or net in self.low:
                    number = 1
                span = number * CONTACT + (number - 1) * CONTACT_SPACE
                start = (y0 + y1 - span) / 2
                if net in self.single:
                    start = y1 - CONTACT_IN_ACTIV - span if kind == "n" else y0 + CONTACT_IN_ACTIV
                if net in self.low:
                    start = y0 + CONTACT_IN_ACTIV if kind == "n" else y1 - CONTACT_IN_ACTIV - span
                # Contacts to a rail sit at the rail's side of the diffusion, which keeps the
                # strip out of the channel.
                if net == rail_net:
                    start = y0 + CONTACT_IN_ACTIV if kind == "n" else y1 - CONTACT_IN_ACTIV - span
                for k in range(number):
                    bottom = start + k * (CONTACT + CONTACT_SPACE)
                    self.rect(layers.CONT, x - CONTACT / 2, bottom, x + CONTACT / 2, bottom + CONTACT)
                low = start - METAL1_AROUND_CONTACT
                high = start + span + METAL1_AROUND_CONTACT
                if net == rail_net:
                    if kind == "n":
                        low = self.row["rails"]["vss"]["lower_y"]
                    else:
                        high = self.row["rails"]["vdd"]["upper_y"]
                self.rect(layers.METAL1, x - STRIP / 2, low, x + STRIP / 2, high, net)
                self.strip_ends[(kind, index, net)] = (x, low, high)

    def check_diffusion_gap(self, strip, index):
        """The diffusion that starts at region index keeps the Activ space to the one before it."""
        before = [i for i in range(index - 1) if strip.device(i) is not None]
        if not before:
            return
        previous = before[-1]
        gap = (self.columns[index] - self.diffusion_end(strip.device(index))
               - self.columns[previous] - self.diffusion_end(strip.device(previous)))
        if gap < ACTIV_SPACE - 1e-9:
            raise PlanError(f"{strip.kind} strip: the diffusions beside empty column {index - 1} "
                            "are closer than the Activ space")

    # channel wiring
    def x(self, device_name):
        return self.columns[self.column_names[device_name]]

    def contact_x(self, kind, index, net=None):
        for contact_net, x in self.region_contacts(kind, index):
            if net is None or contact_net == net:
                return x
        raise PlanError(f"{kind} region {index} has no contact on {net}")

    def extend(self, kind, index, y, net=None, width=STRIP):
        """Runs a region's Metal1 strip into the channel as far as a wire at height y.

        A narrow extension (width = WIRE) leaves room for a gate contact beside it."""
        for (strip_kind, strip_index, strip_net), (x, low, high) in self.strip_ends.items():
            if strip_kind == kind and strip_index == index and (net is None or strip_net == net):
                if kind == "n":
                    self.rect(layers.METAL1, x - width / 2, high - WIRE, x + width / 2, y + WIRE / 2, strip_net)
                else:
                    self.rect(layers.METAL1, x - width / 2, y - WIRE / 2, x + width / 2, low + WIRE, strip_net)
                return strip_net
        raise PlanError(f"{kind} region {index} has no strip to extend")

    def through(self, index, net, width=STRIP):
        """Joins the NMOS and PMOS strips of one region straight across the channel."""
        self.extend("n", index, self.strip_ends[("p", index, net)][1], net, width)

    def wire(self, net, y, x0, x1):
        self.rect(layers.METAL1, x0, y - WIRE / 2, x1, y + WIRE / 2, net)

    def gate(self, device, y, dx=0.0, line=None):
        """A poly contact on a device's gate line at height y, moved sideways by dx.

        A line drawn to the contact is as wide as the gate is long, unless line gives its width,
        which keeps a long gate's line out of the wiring beside it."""
        gate = self.subcircuit.devices[device]
        index = self.column_names[device]
        x = self.columns[index]
        n_device, p_device = self.n_strip.devices[index], self.p_strip.devices[index]
        # In a column with an empty strip the contact may go as far as its Metal1 keeps its
        # space to the rail, which the lone checks below keep clear of the other diffusions.
        low = (self.n_top(index) + POLY_CONTACT_TO_ACTIV + CONTACT / 2 if n_device
               else self.row["rails"]["vss"]["upper_y"] + METAL1_SPACE + WIRE / 2)
        high = (self.p_bottom(index) - POLY_CONTACT_TO_ACTIV - CONTACT / 2 if p_device
                else self.row["rails"]["vdd"]["lower_y"] - METAL1_SPACE - WIRE / 2)
        if not low <= y + 1e-9 <= high + 2e-9:
            raise PlanError(f"{device}: a gate contact at y = {y} is too close to a diffusion")
        centre = x + dx
        pad = CONTACT / 2 + POLY_AROUND_CONTACT
        half = (line or gate.length) / 2
        shapes = db.Region(box(min(x - half, centre - pad), y - pad, max(x + half, centre + pad), y + pad))
        # A device alone in its column, or in a split column, has no gate line across the
        # channel, so one is drawn from its end to the contact. Nothing else keeps that line and
        # the contact clear of the diffusions of the neighbouring columns, so they are checked here.
        if None in (n_device, p_device) or index in self.split:
            if gate.kind == "p":
                shapes.insert(box(x - half, y, x + half, self.gate_end("p", index)))
            else:
                shapes.insert(box(x - half, self.gate_end("n", index), x + half, y))
            activ = self.activ()
            contact = db.Region(box(centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2))
            if (contact.interacting(activ).count()
                    or contact.separation_check(activ, um(POLY_CONTACT_TO_ACTIV)).count()):
                raise PlanError(f"{device}: a gate contact at y = {y} is too close to a diffusion")
            if shapes.interacting(activ).count() or shapes.separation_check(activ, um(POLY_TO_ACTIV)).count():
                raise PlanError(f"{device}: its gate line to y = {y} is closer than {POLY_TO_ACTIV} um "
                                "to a diffusion")
        self.add_poly(gate.gate, shapes)
        self.rect(layers.CONT, centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2)
        self.contact_pad(gate.gate, centre, y)
        return centre

    def bridge(self, first, second, y):
        """A poly bar in the channel joining the gate lines of two neighbouring columns.

        A device alone in its column or in a split column has no line across the channel, so
        its line is drawn from its end to the bar."""
        left = self.subcircuit.devices[first]
        right = self.subcircuit.devices[second]
        if left.gate != right.gate:
            raise PlanError(f"{first} and {second} have different gates")
        shapes = db.Region(box(self.x(first) - left.length / 2, y - left.length / 2,
                               self.x(second) + right.length / 2, y + left.length / 2))
        for device in (left, right):
            index = self.column_names[device.name]
            if None in (self.n_strip.devices[index], self.p_strip.devices[index]) or index in self.split:
                end = self.gate_end(device.kind, index)
                shapes.insert(box(self.columns[index] - device.length / 2, min(y, end),
                                  self.columns[index] + device.length / 2, max(y, end)))
        self.add_poly(left.gate, shapes)

    def bridge_below(self, first, second, width=None):
        """A poly bar under the NMOS strip joining the gate lines of two columns.

        It passes under every column between them, so the plan lifts the NMOS strip of those
        columns far enough for their gate ends to clear it. The bar is as wide as the first
        device's gate is long, unless width is given."""
        low = self.row["taps"]["substrate"]["upper_y"] + POLY_TO_ACTIV
        width = width or self.subcircuit.devices[first].length
        return self.bridge_outside(first, second, low, low + width, "n")

    def bridge_above(self, first, second, width=None):
        """A poly bar over the PMOS strip, as bridge_below. An NMOS gate alone in its column
        joins the bar through the empty PMOS column."""
        high = self.row["taps"]["well"]["lower_y"] - POLY_TO_ACTIV
        width = width or self.subcircuit.devices[first].length
        return self.bridge_outside(first, second, high - width, high, "p")

    def bridge_outside(self, first, second, low, high, kind):
        left = self.subcircuit.devices[first]
        right = self.subcircuit.devices[second]
        if left.gate != right.gate:
            raise PlanError(f"{first} and {second} have different gates")
        shapes = db.Region(box(self.x(first) - left.length / 2, low, self.x(second) + right.length / 2, high))
        for device in (left, right):
            index = self.column_names[device.name]
            # A gate alone in its column reaches a bar on the other side through the empty strip.
            outer = self.p_strip if kind == "p" else self.n_strip
            if outer.devices[index] is None:
                if kind == "p":
                    shapes.insert(box(self.columns[index] - device.length / 2, self.gate_end("n", index),
                                      self.columns[index] + device.length / 2, high))
                else:
                    shapes.insert(box(self.columns[index] - device.length / 2, low,
                                      self.columns[index] + device.length / 2, self.gate_end("p", index)))
                continue
            if kind == "n":
                end = self.outer_gate_end("n", index)
                shapes.insert(box(self.columns[index] - device.length / 2, low,
                                  self.columns[index] + device.length / 2, end))
            else:
                end = self.outer_gate_end("p", index)
                shapes.insert(box(self.columns[index] - device.length / 2, end,
                                  self.columns[index] + device.length / 2, high))
        self.add_poly(left.gate, shapes, field=True)
        return (low + high) / 2

    def tie_below(self, first, last, x):
        """Ties the gates from first to last to VSS on a poly bar under the NMOS strip.

        The bar reaches a contact at x, whose Metal1 drops to the VSS rail. The plan lifts the
        NMOS strip of those columns far enough for the contact to keep its space to them."""
        length = self.subcircuit.devices[first].length
        low = self.row["taps"]["substrate"]["upper_y"] + POLY_TO_ACTIV
        pad = CONTACT / 2 + POLY_AROUND_CONTACT
        y = low + pad
        for name in (first, last):
            index = self.column_names[name]
            if self.n_bottoms[index] < y + CONTACT / 2 + POLY_CONTACT_TO_ACTIV - 1e-9:
                raise PlanError(f"{name}: the NMOS strip must be lifted for a tie below it")
        self.bridge_outside(first, last, low, low + length, "n")
        self.add_poly(self.subcircuit.devices[first].gate,
                      box(min(x - pad, self.x(first)), low, max(x + pad, self.x(last)), low + 2 * pad), field=True)
        self.rect(layers.CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.rect(layers.METAL1, x - STRIP / 2, self.row["rails"]["vss"]["lower_y"], x + STRIP / 2,
                  y + CONTACT / 2 + METAL1_AROUND_CONTACT, "VSS")

    def jumper(self, net, start, *points):
        """A poly jumper for a net that must pass under Metal1, through the given points (each
        pair sharing an x or a y), with a contact at its first and its last point."""
        points = [start, *points]
        ends = [points[0], points[-1]]
        pad = CONTACT / 2 + POLY_AROUND_CONTACT
        half = self.poly_width() / 2
        shapes = db.Region()
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise PlanError(f"jumper of {net}: its ends must share an x or a y")
            shapes.insert(box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
        for x, y in ends:
            shapes.insert(box(x - pad, y - pad, x + pad, y + pad))
        activ = self.activ()
        for x, y in ends:
            contact = db.Region(box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))
            if contact.separation_check(activ, um(POLY_CONTACT_TO_ACTIV)).count() or contact.interacting(activ).count():
                raise PlanError(f"jumper of {net}: the contact at ({x}, {y}) is too close to a diffusion")
        self.add_poly(net, shapes, field=True)
        for x, y in ends:
            self.rect(layers.CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            self.contact_pad(net, x, y)

    # poly rules
    def poly_width(self):
        return min(device.length for device in self.subcircuit.devices.values())

    def activ(self):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layers.ACTIV))).merged()

    def add_poly(self, net, shapes, check=True, field=False):
        """Draws poly of one net, after checking its space to the poly of every other net.

        A field shape (a jumper or a bridge outside the channel) must also keep clear of every
        diffusion, while a gate contact or a bridge in the channel touches only its own gate lines."""
        region = db.Region()
        region.insert(shapes)
        region.merge()
        if check:
            for other_net, other in self.poly:
                if other_net == net:
                    continue
                if region.interacting(other).count() or region.separation_check(other, um(POLY_SPACE)).count():
                    where = region.bbox().center()
                    raise PlanError(f"poly of {net} near ({where.x / 1000:.3f}, {where.y / 1000:.3f}) "
                                    f"is closer than {POLY_SPACE} um to poly of {other_net}")
        if field:
            activ = self.activ()
            if region.interacting(activ).count() or region.separation_check(activ, um(POLY_TO_ACTIV)).count():
                where = region.bbox().center()
                raise PlanError(f"poly of {net} near ({where.x / 1000:.3f}, {where.y / 1000:.3f}) "
                                f"is closer than {POLY_TO_ACTIV} um to a diffusion")
        self.top.shapes(self.layout.layer(*layers.GATPOLY)).insert(region)
        self.poly.append((net, region))

    def contact_pad(self, net, x, y):
        self.rect(layers.METAL1, x - STRIP / 2, y - WIRE / 2, x + STRIP / 2, y + WIRE / 2, net)

    def metal1(self, net, x0, y0, x1, y1):
        self.rect(layers.METAL1, x0, y0, x1, y1, net)

    def pin(self, net, x, y):
        if net not in self.subcircuit.ports:
            raise PlanError(f"{net} is not a port of {self.name}")
        self.pins.append((net, x, y))

    # row frame
    def frame(self):
        row = self.row
        width = self.width
        for rail in ("vss", "vdd"):
            self.rect(layers.METAL1, 0, row["rails"][rail]["lower_y"], width,
                      row["rails"][rail]["upper_y"], rail.upper())
        site = row["site"]["width"]
        for tap, net in (("substrate", "VSS"), ("well", "VDD")):
            low, high = row["taps"][tap]["lower_y"], row["taps"][tap]["upper_y"]
            self.rect(layers.ACTIV, 0, low, width, high)
            middle = (low + high) / 2
            for k in range(round(width / site)):
                centre = (k + 0.5) * site
                self.rect(layers.CONT, centre - CONTACT / 2, middle - CONTACT / 2,
                          centre + CONTACT / 2, middle + CONTACT / 2)
        nwell = row["nwell"]
        self.rect(layers.NWELL, -nwell["overhang_left"], nwell["lower_y"],
                  width + nwell["overhang_right"], nwell["upper_y"])
        for band in ("pmos", "tap"):
            psd = row["psd"][band]
            self.rect(layers.PSD, -psd["overhang_left"], psd["lower_y"],
                      width + psd["overhang_right"], psd["upper_y"])
        self.rect(layers.BOUNDARY, 0, 0, width, self.height)
        self.pin("VSS", width / 2, 0.0)
        self.pin("VDD", width / 2, self.height)

    def finish(self):
        metal1 = db.Region()
        for shapes in self.nets.values():
            for shape in shapes:
                metal1.insert(shape)
        metal1.merge()
        labelled = set()
        for net, x, y in self.pins:
            point = db.Point(um(x), um(y))
            pieces = [polygon for polygon in metal1.each() if polygon.inside(point)]
            if not pieces:
                raise PlanError(f"pin {net} at ({x}, {y}) is not on Metal1")
            for polygon in pieces:
                self.top.shapes(self.layout.layer(*layers.METAL1_PIN)).insert(polygon)
            self.top.shapes(self.layout.layer(*layers.METAL1_TEXT)).insert(db.Text(net, db.Trans(point)))
            labelled.add(net)
        missing = set(self.subcircuit.ports) - labelled
        if missing:
            raise PlanError(f"ports without a pin: {', '.join(sorted(missing))}")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def load_plan(path):
    spec = importlib.util.spec_from_file_location("plan", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(cell, cells_dir="cells", row_path="tech/row.json", device_dir="build/devices", out_dir="build/gds",
          plan_path=None, schematic=None):
    folder = Path(cells_dir) / cell
    row = json.loads(Path(row_path).read_text())
    plan = load_plan(plan_path or folder / "plan.py")
    schematic = schematic or folder / f"{cell}.spice"
    sites = plan.SITES if hasattr(plan, "SITES") else plan.sites(read_subcircuit(schematic, cell), row)
    layout = CellLayout(cell, schematic, row, device_dir, sites)
    layout.frame()
    plan.draw(layout)
    layout.finish()
    layout.write(Path(out_dir) / f"{cell}.gds")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clsense.layout")
    parser.add_argument("--row", default="tech/row.json")
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--plan", help="a plan to draw every cell with, in place of its own")
    parser.add_argument("--schematics", help="folder of the cells' schematics, in place of cells/NAME/")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for cell in args.cells:
        schematic = Path(args.schematics) / f"{cell}.spice" if args.schematics else None
        try:
            build(cell, row_path=args.row, device_dir=args.devices, out_dir=args.out,
                  plan_path=args.plan, schematic=schematic)
        except PlanError as error:
            raise SystemExit(f"clsense.layout: {cell}: {error}")
        print(f"clsense.layout: {cell} written")


if __name__ == "__main__":
    sys.exit(main())
