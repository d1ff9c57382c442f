import collections
import math
import pathlib
import re

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
IP = ROOT / "ip"
GDS = ROOT / "build/layout/hostrim_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "met4.label": (71, 5), "met4.pin": (71, 16),
}

SD = 0.33          # contacted source or drain length
TRACK = 0.5        # met2 track pitch in a row's channel
CLEARANCE = 1.0    # pitch from the last other track to the first of XA and XB
FINGER_MAX = 5.5   # the kit's licon.12 flags diffusion wider than 5.7 um both ways
HALF_CHANNEL = 5.6  # DAC drain ends to the channel's n-tap
INVERTER_PITCH = 1.6
SPINE = ["VDD", "VSS", "VBP", "CO", "IBN", "tail", "VREF", "VIN"]

# DAC PLAN
# One letter a unit: M is bit 4, 3 to 0 the lower bits, B a half-scale unit into XB and
# - a dummy. Row B is row A turned about the array's centre, so every group has its
# centroid there and the MSB and half-scale units alternate along both rows.
ROW_A = "MB3MB2BM3BM01BM3BM2MB3MB"
ROW_B = "BM3BM2MB3MB1-MB3MB2BM3BM"

# DAC LINES
# Heights above the units' drain ends. XA runs in met2 over the drain ends and XB in met3
# 1.8 um beyond it, so neither has a neighbour in its own metal.
DAC_LINES = {"XA": -0.1, "XB": 2.02, "VSS": 2.82} | {f"d{bit}b": 3.22 + 0.4 * bit for bit in range(5)}

# Each metal with the cut below it, the cut's size and the pad that a stack leaves on it
STACK = [("met4", "via3", 0.2, None), ("met3", "via2", 0.2, 0.5), ("met2", "via", 0.15, 0.4),
         ("met1", "mcon", 0.17, 0.34), ("li", None, None, 0.0)]


# SIZES FROM THE NETLISTS

def parameters():
    text = (IP / "hostrim_comp_sizes.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([\d.eE+-]+)", text, re.M)}


def instances(path, scope=None):
    """{instance: (model, w, l)} for every kit MOS of a netlist, with {expressions} evaluated."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x") or " w=" not in line:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        size = [eval(values[key].strip("{}"), {"sqrt": math.sqrt}, dict(scope or {})) for key in ("w", "l")]
        found[words[0].lower()] = (next(word for word in words if "__" in word), *size)
    return found


def fingers(width, count):
    """Finger width on the 5 nm grid. The sum must stay well inside LVS's 1 %."""
    finger = round(width / count / 0.005) * 0.005
    assert abs(finger * count / width - 1) < 0.005, (width, count)
    return round(finger, 3)


def unit_counts():
    text = (IP / "hostrim_dac.spice").read_text()
    counts = collections.Counter(re.findall(r"^xa(\d)_\d+ ", text, re.M))
    return {"M3210"[4 - int(bit)]: count for bit, count in counts.items()} | {"B": len(re.findall(r"^xb_\d+ ", text, re.M))}


# DRAWING

class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.trans = db.DCplxTrans()

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(x0, y0, x1, y1).transformed(self.trans)
        snap = [math.floor(value / 0.005 + 0.5) * 5 for value in (shape.left, shape.bottom, shape.right, shape.top)]
        self.cell.shapes(self.layers[layer]).insert(db.Box(*snap))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """A row or column of square cuts centred in the box, along its longer side."""
        along = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if along else (y1 - y0)
        count = max(1, int((length - size) / pitch + 1e-6) + 1)
        start = math.floor(((x0 if along else y0) + (length - (count - 1) * pitch - size) / 2) / 0.005 + 0.5) * 0.005
        for index in range(count):
            low = start + index * pitch
            if along:
                self.box(layer, low, (y0 + y1 - size) / 2, low + size, (y0 + y1 + size) / 2)
            else:
                self.box(layer, (x0 + x1 - size) / 2, low, (x0 + x1 + size) / 2, low + size)
        return start, start + (count - 1) * pitch + size

    def via(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def stack(self, x, y, top, bottom):
        """Cuts at (x, y) from the top layer down to the bottom one, with a pad on each layer between."""
        names = [metal for metal, *_ in STACK]
        for metal, cut, size, pad in STACK[names.index(top):names.index(bottom)]:
            if metal != top:
                self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def tap_strip(self, x0, y0, x1, y1, implant):
        """Tap with its contacts, local interconnect and implant; met1 over it is the caller's."""
        self.box("tap", x0, y0, x1, y1)
        vertical = (y1 - y0) > (x1 - x0)
        inset = (0.0, 0.12) if vertical else (0.12, 0.0)
        self.cuts("licon", x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1], 0.17, 0.6)
        middle = ((x0 + x1) / 2, (y0 + y1) / 2)
        if vertical:
            self.box("li", middle[0] - 0.085, y0, middle[0] + 0.085, y1)
        else:
            self.box("li", x0, middle[1] - 0.085, x1, middle[1] + 0.085)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    def gate_contact(self, centre, edge):
        """A poly head with one contact on a gate whose diffusion ends at y = edge."""
        self.box("poly", centre - 0.165, edge, centre + 0.165, edge + 0.5)
        self.box("licon", centre - 0.085, edge + 0.25, centre + 0.085, edge + 0.42)
        self.box("npc", centre - 0.185, edge + 0.15, centre + 0.185, edge + 0.52)
        self.box("li", centre - 0.165, edge + 0.25, centre + 0.165, edge + 0.42)

    def label(self, net, x, y, metal="met1"):
        self.box(f"{metal}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layers[f"{metal}.label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# MOS ROWS

def extent(items):
    return sum(SD if isinstance(item, str) else item[1] for item in items)


def centred(islands, index, middle):
    """The left edge of a row that puts the middle of islands[index] at x = middle."""
    before = sum(extent(island[1:]) + 0.5 for island in islands[:index])
    return middle - before - extent(islands[index][1:]) / 2


def mos_row(canvas, x, y, islands, tracks, reach, kind, trunks, bar=None):
    """Islands of fingers side by side, each [width, net, (gate, length), net, ...]. Every source,
    drain and gate is strapped up in met1 to its own met2 track in the channel above, and a tap
    strip of the body runs below. A spine net's track runs out to the left; a trunk net's track
    spans only its straps and its trunk. Net bar gets no track and lands on its trunk
    from its gates' poly bar. Returns ({net: track y}, right edge)."""
    body = "VSS" if kind == "n" else "VDD"
    top = y + max(island[0] for island in islands)
    levels, level = {}, top + 0.5
    for index, net in enumerate(tracks):
        level += CLEARANCE if net in trunks and (index == 0 or tracks[index - 1] not in trunks) else TRACK
        levels[net] = level
    straps, gates, drains, left = [], [], [], x
    for width, *items in islands:
        for item in items:
            if isinstance(item, str):
                canvas.box("diff", left, y, left + SD, y + width)
                # Drains on XA and XB are contacted at the top only, since a full column of
                # contacts couples along the whole finger to the gates beside it.
                bottom = y + max(0.04, width - 0.59) if item in trunks else y + 0.04
                low, high = canvas.cuts("licon", left + 0.08, bottom, left + 0.25, y + width - 0.04, 0.17, 0.34)
                if item == bar:
                    canvas.box("li", left + 0.08, low - 0.08, left + 0.25, y + width + 0.42)
                    drains.append(left + SD / 2)
                else:
                    canvas.box("li", left + 0.08, (y - 0.695) if item == body else low - 0.08, left + 0.25, high + 0.08)
                    canvas.box("mcon", left + 0.08, high - 0.17, left + 0.25, high)
                    straps.append((left + SD / 2, high - 0.23, item))
                left += SD
            else:
                gate, length = item
                centre = left + length / 2
                canvas.box("diff", left, y, left + length, y + width)
                canvas.box("poly", left, y - 0.13, left + length, y + width + 0.13)
                if gate == bar:
                    gates.append((left, centre, left + length))
                    edge = y + width
                else:
                    canvas.gate_contact(centre, y + width)
                    canvas.box("mcon", centre - 0.085, y + width + 0.25, centre + 0.085, y + width + 0.42)
                    straps.append((centre, y + width + 0.19, gate))
                left += length
        left += 0.5
    right = left - 0.5

    # GATES OF NET BAR
    # One poly bar over the gate ends joins them. Each drain of the net reaches a contact at the
    # near end of the gate beside it, and the trunk lands on that drain or on a contact of its own.
    if gates:
        canvas.box("poly", gates[0][0], edge + 0.08, gates[-1][2], edge + 0.23)
        for drain in drains:
            start, _, end = min(gates, key=lambda gate: abs(gate[1] - drain))
            head = start + 0.165 if drain < start else end - 0.165
            canvas.gate_contact(head, edge)
            canvas.box("li", min(drain, head) - 0.165, edge + 0.25, max(drain, head) + 0.165, edge + 0.42)
        if all(abs(drain - trunks[bar]) > 0.01 for drain in drains):
            assert any(start + 0.165 <= trunks[bar] <= end - 0.165 for start, _, end in gates)
            canvas.gate_contact(trunks[bar], edge)
        canvas.stack(trunks[bar], edge + 0.335, "met4", "li")

    # STRAPS AND TRACKS
    for centre, bottom, net in straps:
        canvas.box("met1", centre - 0.13, bottom, centre + 0.13, levels[net] + 0.16)
        canvas.via(centre, levels[net])
    for net, level in levels.items():
        ends = [centre for centre, _, each in straps if each == net]
        if net in trunks:
            ends.append(trunks[net])
            canvas.stack(trunks[net], level, "met4", "met2")
        start = min(ends) - 0.2 if net in trunks else reach
        canvas.box("met2", start, level - 0.15, max(ends) + 0.2, level + 0.15)
    if gates:
        levels[bar] = edge + 0.335

    # BODY TAP AND IMPLANTS
    diffusion, contact = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    canvas.tap_strip(x, y - 0.81, right, y - 0.4, contact)
    canvas.box(diffusion, x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if kind == "plvt":
        canvas.box("lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)
    return levels, right


# DAC UNIT
# Drawn with its source line at y = 0 and its drain end up. Neighbouring rows are mirrored
# about the shared source line. Every unit has a contact on its middle node, so a dummy can
# short all of its nodes and LVS drops it.

class Unit:
    def __init__(self, width, source_length, switch_length):
        self.pitch = width + 1.1
        self.left, self.right, self.centre = 0.55, 0.55 + width, self.pitch / 2
        self.source_top = 0.25 + source_length
        self.switch_bottom = self.source_top + SD
        self.switch_top = self.switch_bottom + switch_length
        self.height = self.switch_top + SD
        self.gate_y = (self.switch_bottom + self.switch_top) / 2

    def draw(self, canvas):
        left, right, centre = self.left, self.right, self.centre
        canvas.box("diff", left, 0, right, self.height)
        canvas.box("poly", left - 0.25, 0.25, right + 0.47, self.source_top)
        canvas.box("licon", right + 0.25, 0.4, right + 0.42, 0.57)
        canvas.box("npc", right + 0.15, 0.3, right + 0.52, 0.67)
        canvas.box("li", right + 0.25, 0.31, right + 0.42, 0.66)
        for bottom in (self.source_top, self.switch_top):
            canvas.box("licon", centre - 0.085, bottom + 0.08, centre + 0.085, bottom + 0.25)
        canvas.box("li", centre - 0.17, self.source_top + 0.08, centre + 0.17, self.source_top + 0.25)
        canvas.box("li", centre - 0.165, self.switch_top + 0.08, centre + 0.17, self.switch_top + 0.25)
        canvas.box("poly", left - 0.47, self.switch_bottom, right + 0.13, self.switch_top)
        canvas.box("licon", left - 0.42, self.gate_y - 0.085, left - 0.25, self.gate_y + 0.085)
        canvas.box("npc", left - 0.52, self.gate_y - 0.185, left - 0.15, self.gate_y + 0.185)
        canvas.box("li", left - 0.42, self.gate_y - 0.165, left - 0.25, self.gate_y + 0.165)

    def source(self, canvas):
        for layer in ("licon", "mcon"):
            canvas.box(layer, self.centre - 0.085, -0.085, self.centre + 0.085, 0.085)
        canvas.box("li", self.centre - 0.17, -0.085, self.centre + 0.17, 0.085)

    def stubs(self, canvas, gate_end, drain_end=None):
        canvas.box("li", self.left - 0.42, self.gate_y - 0.165, self.left - 0.25, gate_end)
        if drain_end is not None:
            canvas.box("li", self.left - 0.04, self.switch_top + 0.08, self.left + 0.13, drain_end)

    def riser(self, canvas, line):
        """The drain contact straight up in met1 to a met2 line. Returns the riser's x."""
        canvas.box("mcon", self.centre - 0.085, self.switch_top + 0.08, self.centre + 0.085, self.switch_top + 0.25)
        canvas.box("met1", self.centre - 0.145, self.switch_top + 0.05, self.centre + 0.145, line + 0.16)
        canvas.via(self.centre, line)
        return self.centre

    def bridge(self, canvas, line, hop):
        """The drain up to hop in local interconnect, then in met1 to a met3 line. Returns its x."""
        x = self.centre + 0.085
        canvas.box("li", x - 0.085, self.switch_top + 0.08, x + 0.085, hop + 0.085)
        canvas.box("mcon", x - 0.085, hop - 0.085, x + 0.085, hop + 0.085)
        canvas.box("met1", x - 0.145, hop - 0.145, x + 0.145, line + 0.2)
        canvas.stack(x, line, "met3", "met1")
        return x

    def dummy(self, canvas):
        """Middle, switch gate and drain shorted, and the source gate tied to the source line."""
        canvas.box("li", self.left - 0.42, self.source_top + 0.08, self.centre + 0.17, self.switch_top + 0.25)
        canvas.box("li", self.centre, -0.085, self.right + 0.42, 0.085)
        canvas.box("li", self.right + 0.25, -0.085, self.right + 0.42, 0.66)

    def contact(self, canvas, net_y, x_offset):
        x = self.left + x_offset
        canvas.box("mcon", x - 0.085, net_y - 0.085, x + 0.085, net_y + 0.085)


def dac(canvas, unit, x0, ya, reach, ends, trunks):
    """The unit array with its dummy ring, n-taps and channel. Returns ({net: [line y]}, channel bottom)."""
    counts = collections.Counter(ROW_A + ROW_B)
    assert all(counts[key] == value for key, value in unit_counts().items()), "DAC plan and netlist disagree"
    pitch, height, columns = unit.pitch, unit.height, len(ROW_A) + 2
    middle = height + HALF_CHANNEL
    yb = ya + 2 * middle
    width = columns * pitch
    level = {net: height + offset for net, offset in DAC_LINES.items()}
    drains = collections.defaultdict(list)

    # UNITS
    # An XA drain rises in met1 to its line. An XB drain passes under XA in local interconnect
    # and goes on in met1, which couples less to the gate stubs beside it. Every gate stub
    # passes under the lines before its own in local interconnect.
    for column in range(columns):
        left = x0 + column * pitch
        rows = [(db.DCplxTrans(1, 0, True, left, ya), None), (db.DCplxTrans(1, 0, False, left, ya), ROW_A),
                (db.DCplxTrans(1, 180, False, left + pitch, yb), ROW_B), (db.DCplxTrans(1, 180, True, left + pitch, yb), None)]
        for trans, plan in rows:
            canvas.trans = trans
            unit.draw(canvas)
            role = plan[column - 1] if plan and 0 < column < columns - 1 else "-"
            if role == "-":
                unit.dummy(canvas)
            if plan is None:
                canvas.box("li", unit.left - 0.04, unit.switch_top, unit.left + 0.13, height + 0.59)
                continue
            unit.source(canvas)
            if role == "-":
                unit.stubs(canvas, middle - 0.28, middle - 0.28)
                unit.contact(canvas, middle - 0.365, 0.045)
                continue
            drain, gate = ("XB", "VSS") if role == "B" else ("XA", f"d{'4' if role == 'M' else role}b")
            unit.stubs(canvas, level[gate] + 0.085)
            if drain == "XA":
                tip = unit.riser(canvas, level["XA"])
            else:
                tip = unit.bridge(canvas, level["XB"], level["XA"] + 0.7)
            drains[drain, plan].append((trans * db.DPoint(tip, 0)).x)
            unit.contact(canvas, level[gate], -0.335)
            canvas.box("mcon", unit.right + 0.25, 0.4, unit.right + 0.42, 0.57)
    canvas.trans = db.DCplxTrans()

    # IMPLANTS, N-TAPS AND RING
    # Magic wants every p-diffusion within 15 um of an n-tap contact (LU.3), and a unit is
    # 17.4 um long. Taps therefore sit on both source lines between the columns and along
    # the middle of the channel, and each column gets its own psdm to leave room for them.
    for column in range(columns):
        left = x0 + column * pitch
        for line in (ya, yb):
            canvas.box("psdm", left + unit.left - 0.125, line - height - 0.125, left + unit.right + 0.125, line + height + 0.125)
    for line in (ya, yb):
        for column in range(1, columns):
            boundary = x0 + column * pitch
            canvas.box("tap", boundary - 0.25, line - 0.15, boundary + 0.25, line + 0.15)
            for layer in ("licon", "mcon"):
                canvas.box(layer, boundary - 0.085, line - 0.085, boundary + 0.085, line + 0.085)
            canvas.box("li", boundary - 0.165, line - 0.085, boundary + 0.165, line + 0.085)
            canvas.box("nsdm", boundary - 0.375, line - 0.275, boundary + 0.375, line + 0.275)
    inner = (x0 - 0.2, ya - height - 0.3, x0 + width + 0.2, yb + height + 0.3)
    outer = (inner[0] - 0.41, inner[1] - 0.41, inner[2] + 0.41, inner[3] + 0.41)
    canvas.tap_strip(outer[0], outer[1], outer[2], inner[1], "nsdm")
    canvas.tap_strip(outer[0], inner[3], outer[2], outer[3], "nsdm")
    canvas.tap_strip(outer[0], inner[1], inner[0], inner[3], "nsdm")
    canvas.tap_strip(inner[2], inner[1], outer[2], inner[3], "nsdm")
    canvas.tap_strip(inner[0], ya + middle - 0.205, inner[2], ya + middle + 0.205, "nsdm")
    for x in (inner[0] - 0.205, inner[2] + 0.205):
        canvas.box("li", x - 0.085, outer[1] + 0.12, x + 0.085, outer[3] - 0.12)
    canvas.box("li", inner[0] - 0.29, ya + middle - 0.085, inner[2] + 0.29, ya + middle + 0.085)
    canvas.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)

    # RAILS, LINES AND TRACKS
    exit_x, lines = outer[0] - 0.4, collections.defaultdict(list)
    rails = [("VDD", ya, 0.13, outer[2]), ("VDD", yb, 0.13, outer[2]), ("VDD", ya + middle, 0.48, ends["VDD"]),
             ("VBP", ya + 0.485, 0.13, x0 + width), ("VBP", yb - 0.485, 0.13, x0 + width)]
    rails += [(net, line, 0.13, ends.get(net, x0 + width)) for net in DAC_LINES if net not in trunks
              for line in (ya + level[net], yb - level[net])]
    for net, line, half, end in rails:
        start = exit_x - 0.2 if net in SPINE else x0
        canvas.box("met1", start, line - half, end + 0.2, line + half)
        lines[net].append(line)
        if net in SPINE:
            canvas.via(exit_x, line)
            canvas.box("met2", reach, line - 0.13, exit_x + 0.2, line + 0.13)
        if net == "VDD":
            for x in (inner[0] - 0.205, inner[2] + 0.205):
                canvas.box("mcon", x - 0.085, line - 0.085, x + 0.085, line + 0.085)
    canvas.cuts("mcon", inner[0], ya + middle - 0.085, inner[2], ya + middle + 0.085, 0.17, 0.6)

    # XA AND XB
    # Each line spans its own units and its trunk, which lands on it from met4.
    for (net, plan), xs in drains.items():
        line = ya + level[net] if plan == ROW_A else yb - level[net]
        metal, half = ("met2", 0.15) if net == "XA" else ("met3", 0.17)
        xs = xs + [trunks[net]]
        canvas.box(metal, min(xs) - 0.25, line - half, max(xs) + 0.25, line + half)
        canvas.stack(trunks[net], line, "met4", metal)
        lines[net].append(line)
    return lines, ya + height


# BIT INVERTERS
# One inverter a bit, in a row; the input pad carries the port's label.

def inverters(canvas, x, y, wn, wp, length):
    right = SD * 2 + length
    end = x + 4 * INVERTER_PITCH + right
    for bit in range(5):
        left = x + bit * INVERTER_PITCH
        canvas.box("diff", left, y - wn, left + right, y)
        canvas.box("diff", left, y + 0.65, left + right, y + 0.65 + wp)
        canvas.box("poly", left + SD, y - wn - 0.13, left + SD + length, y + 0.65 + wp + 0.13)
        canvas.box("poly", left + 0.09, y + 0.19, left + SD + length, y + 0.46)
        canvas.box("npc", left + 0.07, y + 0.14, left + 0.44, y + 0.51)
        canvas.box("li", left + 0.17, y + 0.16, left + 0.34, y + 0.49)
        for layer in ("licon", "mcon"):
            canvas.box(layer, left + 0.17, y + 0.24, left + 0.34, y + 0.41)
        canvas.box("met1", left - 0.3, y + 0.18, left + 0.37, y + 0.47)
        canvas.label(f"D{bit}", left + 0.1, y + 0.325)
        contacts = []
        for bottom, width in ((y - wn, wn), (y + 0.65, wp)):
            contacts.append([canvas.cuts("licon", left + offset + 0.08, bottom + 0.04, left + offset + 0.25, bottom + width - 0.04, 0.17, 0.34)
                             for offset in (0, SD + length)])
        (n_source, n_drain), (p_source, p_drain) = contacts
        canvas.box("li", left + 0.08, y - wn - 0.84, left + 0.25, n_source[1] + 0.08)
        canvas.box("li", left + 0.08, p_source[0] - 0.08, left + 0.25, y + 0.65 + wp + 0.76)
        drain_x = left + SD + length + 0.08
        canvas.box("li", drain_x, n_drain[0] - 0.08, drain_x + 0.17, p_drain[1] + 0.08)
        canvas.box("mcon", drain_x, y + 0.74, drain_x + 0.17, y + 0.91)
        canvas.box("met1", drain_x - 0.045, y + 0.68, drain_x + 0.215, y + 1.335)
    canvas.box("nsdm", x - 0.125, y - wn - 0.125, end + 0.125, y + 0.125)
    canvas.box("psdm", x - 0.125, y + 0.525, end + 0.125, y + 0.775 + wp)
    top_tap = y + 0.65 + wp + 0.3
    canvas.tap_strip(x - 0.3, top_tap, end + 0.3, top_tap + 0.41, "nsdm")
    canvas.tap_strip(x - 0.3, y - wn - 0.71, end + 0.3, y - wn - 0.3, "psdm")
    canvas.box("nwell", x - 0.5, y + 0.47, end + 0.5, top_tap + 0.59)
    rails = {"VDD": top_tap + 0.205, "VSS": y - wn - 0.505}
    for net, line in rails.items():
        canvas.cuts("mcon", x - 0.3, line - 0.085, end + 0.3, line + 0.085, 0.17, 0.6)
        canvas.box("met1", x - (0.96 if net == "VDD" else 1.56), line - 0.13, end + 0.3, line + 0.13)
    outputs = [x + bit * INVERTER_PITCH + SD + length + 0.165 for bit in range(5)]
    return outputs, rails, y + 1.175


# CORE

def main():
    scope = parameters()
    comp = instances(IP / "hostrim_comp.spice", scope)
    unit_sizes = instances(IP / "hostrim_dac_unit.spice")
    dac_sizes = instances(IP / "hostrim_dac.spice")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hostrim_core")
    canvas = Canvas(layout, top)
    reach = -2.2 - 0.6 * len(SPINE)
    unit = Unit(unit_sizes["xmsrc"][1], unit_sizes["xmsrc"][2], unit_sizes["xmsw"][2])
    assert unit_sizes["xmsw"][1] == unit_sizes["xmsrc"][1]
    columns = len(ROW_A) + 2

    # TRUNKS
    # XA and XB rise in met4 from the pair to the DAC channel, a pair row's half-width apart,
    # which is past Magic's 8 um coupling halo, and symmetric about the array's centre.
    _, w1, l1 = comp["xm1"]
    _, w3, l3 = comp["xm3"]
    half = 2 * SD + 2 * l1
    assert 2 * SD + 2 * l3 >= half
    trunks = {"XA": columns * unit.pitch / 2 - half / 2, "XB": columns * unit.pitch / 2 + half / 2}
    taps = collections.defaultdict(list)

    def row(x, y, islands, tracks, kind, bar=None):
        levels, right = mos_row(canvas, x, y, islands, tracks, reach, kind, trunks, bar)
        for net, level in levels.items():
            taps[net].append(level)
        return right, max(levels.values()) + 0.2

    # GATE CAPACITORS ON IBN
    caps = [size for name, size in comp.items() if name.startswith("xmc")]
    cap_length, cap_width = caps[0][2], sum(size[1] for size in caps)
    assert all(size[2] == cap_length for size in caps)
    count = math.ceil(cap_width / FINGER_MAX / 2) * 2
    finger = fingers(cap_width, count)
    y = 0.0
    for _ in range(2):
        items = ["VSS"] + [part for _ in range(count // 2) for part in (("IBN", cap_length), "VSS")]
        _, strap_top = row(0, y, [[finger, *items]], ["IBN", "VSS"], "n")
        y = strap_top + 1.3

    # TAIL, BIAS DIODE AND SECOND-STAGE SINK
    # M5 stays one finger as simulated. Four 3 um fingers carried 12 % less tail current at
    # the same gate voltage (the narrow-width bins), which raised the extracted LSB past 1.2 mV.
    # M8 has its own island beside M7, source on the left as in M7, since the two differ in size.
    _, w5, l5 = comp["xm5"]
    _, w7, l7 = comp["xm7"]
    _, w8, l8 = comp["xm8"]
    diode = [w8, "VSS", ("IBN", l8), "IBN"]
    sink = [w7, "VSS", ("IBN", l7), "CO"]
    tail = [w5, "VSS", ("IBN", l5), "tail"]
    _, strap_top = row(0, y, [diode, sink, tail], ["IBN", "CO", "tail", "VSS"], "n")
    y = strap_top + 1.3

    # INPUT PAIR, ABBA OVER BAAB
    # Each row is centred on the trunk of its middle drain's net, and the other net's track
    # between the end drains passes under both trunks. The rows are therefore offset by the
    # trunks' spacing, and M1 and M2 still share their centroid halfway between the trunks.
    w1f = fingers(w1, 4)
    for a, b, gate_a, gate_b in (("XA", "XB", "VIN", "VREF"), ("XB", "XA", "VREF", "VIN")):
        dummy = [w1f, "VSS", ("VSS", l1), "VSS"]
        pair = [w1f, a, (gate_a, l1), "tail", (gate_b, l1), b, (gate_b, l1), "tail", (gate_a, l1), a]
        islands = [dummy, pair, dummy]
        _, strap_top = row(centred(islands, 1, trunks[b]), y, islands, ["VIN", "VREF", "tail", "VSS", b, a], "n")
        y = strap_top + 1.3

    # LOAD MIRROR, ABBA OVER BAAB, AND SECOND STAGE
    # Centred like the pair rows. A poly bar joins the mirror's gates and XA's drains reach it in
    # local interconnect, so XA needs no track in these rows.
    _, w6, l6 = comp["xm6"]
    w3f = fingers(w3, 4)
    well = [math.inf, y - 1.0, -math.inf, 0.0]
    for a, b, extra in (("XA", "XB", []), ("XB", "XA", [[w6, "VDD", ("XB", l6), "CO"]])):
        dummy = [w3f, "VDD", ("VDD", l3), "VDD"]
        load = [w3f, a, ("XA", l3), "VDD", ("XA", l3), b, ("XA", l3), "VDD", ("XA", l3), a]
        islands = [dummy, load, dummy, *extra]
        x = centred(islands, 1, trunks[b])
        right, strap_top = row(x, y, islands, ["CO"] * bool(extra) + ["VDD", "XB"], "plvt", bar="XA")
        well = [min(well[0], x), well[1], max(well[2], right), y + max(w3f, w6) + 0.18]
        y = strap_top + 1.3
    canvas.box("nwell", well[0] - 0.3, well[1], well[2] + 0.3, well[3])

    # DAC AND BIT INVERTERS
    _, wn, length = dac_sizes["xinvn0"]
    _, wp, _ = dac_sizes["xinvp0"]
    inverter_x = columns * unit.pitch + 2.8
    ends = {"VSS": inverter_x - 1.4, "VDD": inverter_x - 0.8}
    ends |= {f"d{bit}b": inverter_x + bit * INVERTER_PITCH + SD + length + 0.165 for bit in range(5)}
    lines, channel_bottom = dac(canvas, unit, 0, y + 1.0 + unit.height, reach, ends, trunks)
    outputs, rails, output_y = inverters(canvas, inverter_x, channel_bottom - 2.8, wn, wp, length)
    links = [(x, output_y, lines[f"d{bit}b"]) for bit, x in enumerate(outputs)]
    links += [(ends["VDD"], rails["VDD"], [channel_bottom + HALF_CHANNEL]), (ends["VSS"], rails["VSS"], lines["VSS"])]
    for x, low, levels in links:
        canvas.box("met2", x - 0.13, low - 0.16, x + 0.13, max(levels) + 0.16)
        for level in [low, *levels]:
            canvas.via(x, level)
    for net in [*SPINE, *trunks]:
        taps[net] += lines.get(net, [])

    # SPINE AND TRUNKS
    for index, net in enumerate(SPINE):
        x = -2.2 - 0.6 * index
        canvas.box("met1", x - 0.15, min(taps[net]) - 0.3, x + 0.15, max(taps[net]) + 0.3)
        for level in taps[net]:
            canvas.via(x, level)
        if net != "tail":
            canvas.label(net, x, min(taps[net]) - 0.15)
    for net, x in trunks.items():
        canvas.box("met4", x - 0.2, min(taps[net]) - 0.2, x + 0.2, max(taps[net]) + 0.2)
        canvas.label(net, x, min(taps[net]), "met4")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))


if __name__ == "__main__":
    main()
