#!/usr/bin/env python3
# ============================================================================
# vco.py    Drawn three-stage ring oscillator on sky130
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

LAYER = {
    "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20), "licon": (66, 44),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44),
    "met4":  (71, 20), "capm":  (89, 44), "npc":   (95, 20), "rpm":   (86, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}
GRID = 0.005

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NNVT = "sky130_fd_pr__nfet_03v3_nvt"
RESP = "sky130_fd_pr__res_high_po_0p69"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

# Gates are contacted on the top side only. min_allc 0 stops the generator
# from contacting 0.15 um fingers alternately, and the pads are then joined.
MOS = {"botc": 0, "min_allc": 0, "viagb": 100}

# Devices whose guard rings share a side leave out one side's contacts
# (glc 0) where their heights differ. The single-finger switches' rings are
# widened to the keepers' column pitch.
DEVICES = {
    # name        generator  parameters, w per finger
    "pair":      (NLVT, dict(w=6,    l=0.15, nf=2,  **MOS)),
    "diode":     (PFET, dict(w=6,    l=0.15, nf=2,  glc=0, **MOS)),
    "cross":     (PFET, dict(w=8,    l=0.15, nf=2,  **MOS)),
    "coarse":    (NFET, dict(w=11,   l=0.3,  nf=4,  **MOS)),
    "fine":      (NLVT, dict(w=12,   l=0.5,  nf=16, **MOS)),
    "follower":  (NNVT, dict(w=1,    l=0.9,  nf=1,  **MOS)),
    "source":    (PLVT, dict(w=10,   l=0.5,  nf=8,  **MOS)),
    "sink":      (NLVT, dict(w=6.3,  l=0.5,  nf=4,  **MOS)),
    "switch3":   (NFET, dict(w=4,    l=0.15, nf=2,  **MOS)),
    "switch2":   (NFET, dict(w=4,    l=0.15, nf=1,  set_x_to_guard=0.5, glc=0, **MOS)),
    "switch1":   (NFET, dict(w=2,    l=0.15, nf=1,  set_x_to_guard=0.5, glc=0, **MOS)),
    "switch0":   (NFET, dict(w=1,    l=0.15, nf=1,  set_x_to_guard=0.5, glc=0, **MOS)),
    "keeper":    (PFET, dict(w=0.42, l=2,    nf=1,  **MOS)),
    "floor":     (RESP, dict(w=0.69, l=10.3, viagb=100)),
    "floor2":    (RESP, dict(w=0.69, l=10.3, viagb=100, glc=0)),
    "segment":   (RESP, dict(w=0.69, l=20.6)),
    "sense":     (RESP, dict(w=0.69, l=7.75)),
    "tailcap":   (MIM,  dict(w=22.4, l=22.4)),
    "band3":     (MIM,  dict(w=3.92, l=23.18)),
    "band2":     (MIM,  dict(w=3.92, l=11.59)),
    "band1":     (MIM,  dict(w=3.92, l=5.80)),
    "band0":     (MIM,  dict(w=3.92, l=2.90)),
}


def generate(folder):
    """Each device from Magic's generators, one GDS file each"""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (kind, params) in DEVICES.items():
        values = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [f"load {name}", "box 0 0 0 0",
                  f"sky130::{kind}_draw [dict merge [sky130::{kind}_defaults] {{{values}}}]",
                  f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")

    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                          str(PDK / "libs.tech/magic/sky130A.magicrc"), "devices.tcl"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "devices.log").write_text(run.stdout + run.stderr)
    missing = [name for name in DEVICES if not (folder / f"{name}.gds").exists()]
    if run.returncode or missing:
        sys.exit(f"magic failed on {missing or 'its script'}, see {folder}/devices.log")


def hull(boxes):
    whole = db.DBox()
    for part in boxes:
        whole += part
    return whole


class Device:
    """Generated cell and its terminals, in the cell's own microns"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.cell(name)
        self.kind = DEVICES[name][0]
        self.ring = self.bbox("tap")
        if self.kind in (RESP, MIM):
            metal = self.boxes("met1")
            self.ends = sorted((part for part in metal if part.height() > 1), key=lambda part: part.center().y)
            self.plate = self.bbox("met3")
            self.implant = self.bbox("rpm")
            self.top = [part for part in self.boxes("met4") if part.overlaps(self.bbox("capm"))]
            return

        self.diff = self.bbox("diff")
        metal = self.boxes("met1")
        self.strips = sorted((part for part in metal if part.overlaps(self.diff)), key=lambda part: part.left)
        self.lis = sorted((part for part in self.boxes("li") if part.overlaps(self.diff) and part.width() < 0.5),
                          key=lambda part: part.left)
        pads = [part for part in metal if part.bottom > self.diff.top]
        self.gate = hull(pads)
        if len(pads) > 1:
            self.join_gates()

    def boxes(self, layer):
        index = self.layout.layer(*LAYER[layer])
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def bbox(self, layer):
        index = self.layout.layer(*LAYER[layer])
        return db.Region(self.cell.begin_shapes_rec(index)).bbox().to_dtype(self.layout.dbu)

    def join_gates(self):
        # Pads of neighbouring 0.15 um fingers sit closer than the poly, li
        # and npc spacings, so each of those layers becomes one bar.
        row = db.DBox(self.diff.left, self.diff.top, self.diff.right, self.ring.top - 0.17)
        cuts = [part for part in self.boxes("licon") if part.inside(row)]
        bars = (("poly", hull(cuts).enlarged(0.08, 0.08)),
                ("npc", hull(part for part in self.boxes("npc") if part.overlaps(row))),
                ("li", hull(part for part in self.boxes("li") if part.inside(row))),
                ("met1", self.gate))
        for layer, bar in bars:
            self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(bar)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

R0, R90, R180, MX, MY = db.DTrans.R0, db.DTrans.R90, db.DTrans.R180, db.DTrans.M0, db.DTrans.M90


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, size):
    x, y = snap(x), snap(y)
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Top:
    """The vco cell and its device cells"""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("vco")
        self.devices = {name: Device(layout, name) for name in DEVICES}


class Frame:
    """Local coordinates mapped into the vco cell"""

    def __init__(self, top, trans=db.DTrans()):
        self.top = top
        self.trans = trans

    def moved(self, x, y, orientation=R0):
        return Frame(self.top, self.trans * db.DTrans(orientation, db.DVector(x, y)))

    def rect(self, layer, shape):
        shape = shape.transformed(self.trans)
        shape = db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))
        self.top.cell.shapes(self.top.layout.layer(*LAYER[layer])).insert(shape)

    def wire(self, layer, x1, y1, x2, y2, width=0.3):
        half = width / 2
        self.rect(layer, box(x1, y1, x2, y2).enlarged(half, half))

    def path(self, layer, points, width=0.3):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def via1(self, x, y):
        self.rect("via1", square(x, y, 0.15))
        self.rect("met1", square(x, y, 0.32))
        self.rect("met2", square(x, y, 0.32))

    def via2(self, x, y):
        self.rect("via2", square(x, y, 0.2))
        self.rect("met2", square(x, y, 0.4))
        self.rect("met3", square(x, y, 0.5))

    def via3(self, x, y):
        self.rect("via3", square(x, y, 0.2))
        self.rect("met3", square(x, y, 0.5))
        self.rect("met4", square(x, y, 0.5))

    def stack(self, x, y, upto, start=1):
        for level, via in ((1, self.via1), (2, self.via2), (3, self.via3)):
            if start <= level < upto:
                via(x, y)

    def mcon(self, x, y):
        self.rect("mcon", square(x, y, 0.17))
        self.rect("li", square(x, y, 0.33))
        self.rect("met1", square(x, y, 0.3))

    def label(self, layer, text, x, y):
        layout, cell = self.top.layout, self.top.cell
        point = self.trans * db.DPoint(x, y)
        for purpose in (LABEL, PIN):
            cell.shapes(layout.layer(*purpose[layer])).insert(db.DText(text, db.DTrans(point.x, point.y)))
        cell.shapes(layout.layer(*PIN[layer])).insert(square(point.x, point.y, 0.4))

    def place(self, name, x, y, orientation=R0):
        """Device with the lower left of its ring, or plate, at x, y"""
        device = self.top.devices[name]
        outline = device.ring if not device.ring.empty() else device.plate
        moved = outline.transformed(db.DTrans(orientation))
        local = db.DTrans(orientation, db.DVector(snap(x - moved.left), snap(y - moved.bottom)))
        self.top.cell.insert(db.DCellInstArray(device.cell.cell_index(), self.trans * local))
        return Placed(self, device, local)


class Placed:
    """Placed device, its terminals in the placing frame"""

    def __init__(self, frame, device, trans):
        self.frame = frame
        self.device = device
        self.trans = trans

    def at(self, shape):
        return shape.transformed(self.trans)

    def point(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    @property
    def ring(self):
        return self.at(self.device.ring)

    def strip_x(self, index):
        return self.at(self.device.strips[index]).center().x

    def strip(self, index, y):
        """Via on a source or drain strip"""
        x = self.strip_x(index)
        self.frame.via1(x, y)
        return x, y

    def strip_across(self, index, x):
        """Via on a strip turned a quarter turn"""
        y = self.at(self.device.strips[index]).center().y
        self.frame.via1(x, y)
        return x, y

    def gate(self):
        """Via on the gate bar, its pad grown away from the diffusion"""
        bar = self.device.gate
        x, y = self.point(bar.center().x, bar.bottom + 0.16)
        self.frame.via1(x, y)
        return x, y

    def grounded(self, *indices):
        """Sources joined to the ring's strapped side on local interconnect"""
        ring = self.device.ring
        for index in indices:
            strip = self.device.lis[index]
            self.frame.rect("li", self.at(box(strip.left, ring.bottom + 0.1, strip.right, strip.bottom + 0.1)))

    def end(self, index):
        """Resistor end pad, 0 below and 1 above in the cell"""
        centre = self.device.ends[index].center()
        return self.point(centre.x, centre.y)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The ring's axis is y = 0. In each stage the n output lies above the axis
# and the p output below it as its mirror image, with the tails on the axis
# under the tail capacitor. The n output's band bank lies to the right of
# its stage and the p output's bank, turned half a turn, to the left, so a
# gap between two stages holds one stage's n bank above the other's p bank.

# Magic's rules keep via2 0.1 um clear of capm and unrelated third metal
# 1.34 um from it. Each MIM plate is therefore taken down only in its contact
# strip beside the capm, and the banks keep that distance from the tail
# capacitors.

PITCH     = 40.12     # stage to stage
A_X       = -1.3      # p output trunk, left of the tail capacitor
FINE_X    = 1.2       # fine tail
FLOOR_X   = 15.92     # floor resistor, two segments
T_X       = 14.2      # tail trunk, under the pair's source
COARSE_X  = 20.5      # coarse tail
B_X       = 25.3      # n output trunk, right of the tail capacitor
CAP_X     = 0.6       # tail capacitor plate
CAP_TAP   = 24.05     # tail capacitor's bottom plate vias, in its contact strip

FINE_Y    = 8.1       # fine_g line
VC_Y      = 8.7       # vc line
VSS_Y     = 9.425     # ground rail
ROW_Y     = 9.5       # pair and switch rings
S_Y       = 11.0      # pair source vias
D_Y       = 13.5      # output drain bar
CROSS_Y   = 10.22     # p output to the cross-coupled load above the axis
LOWER_Y   = 8.4       # n output to the cross-coupled load below, clear of the ground rail
LOAD_TOP  = 19.1      # load and keeper rings
VDD_Y     = 19.4      # supply rail
NEXT_Y    = (20.5, 21.3)    # p output to the next stage, by stage
BACK_Y    = 22.3      # last stage back to the first
BITS_Y    = (23.7, 24.4, 25.1, 25.8)
PLATE_Y   = 26.0      # band top plates
TAIL_Y    = 12.85     # tail capacitor's top plate via

BANK_X    = 30.21     # first switch column
COLUMN    = 1.73      # switch and keeper pitch
KEEPER_Y  = 15.5      # keeper rings
JOG_Y     = 15.2      # band bit between the rows
SWITCH_D  = 10.3      # switch drain vias
CAP1_X    = 26.0      # band bit 3 plate
CAP2_X    = 32.18     # band bits 0 to 2 plates
CAP_Y     = 0.6
PLATE_VIA = (30.86, 32.91)   # band bottom plate vias, in their contact strips

VI_X      = -11.0     # V-to-I converter
CHAIN_X   = -25.0     # bias resistor, in the converter's frame
RIGHT     = 2 * PITCH + 38.92


def stage(top, index):
    """Loads, tail and band banks of one stage"""
    frame = Frame(top).moved(index * PITCH, 0)
    upper = loads(frame, 1)
    lower = loads(frame.moved(0, 0, MX), -1)
    tail(frame)
    bank(frame)
    bank(frame.moved(A_X + B_X, 0, R180))

    # p output to the cross load above
    frame.wire("met2", A_X, -D_Y, A_X, CROSS_Y)
    frame.via1(A_X, CROSS_Y)
    frame.wire("met1", A_X, CROSS_Y, upper["cross"], CROSS_Y)

    # n output to the cross load below
    frame.wire("met2", B_X, D_Y, B_X, -LOWER_Y)
    frame.via1(B_X, -LOWER_Y)
    x, y = lower["gate"]
    frame.wire("met1", B_X, -LOWER_Y, x, -LOWER_Y)
    frame.via1(x, -LOWER_Y)
    frame.wire("met2", x, -LOWER_Y, x, -y)
    return upper["input"]


def loads(frame, side):
    """Pair, diode and cross-coupled load of one output"""
    cross = frame.place("cross", FINE_X, LOAD_TOP - 9.48, MX)
    diode = frame.place("diode", cross.ring.right - 0.17, LOAD_TOP - 7.48, MX)
    pair = frame.place("pair", T_X - 1.135, ROW_Y)
    cross.grounded(1)
    diode.grounded(1)

    # drain bar to this output's trunk
    end = B_X if side > 0 else A_X
    frame.wire("met2", min(end, cross.strip_x(0)), D_Y, max(end, pair.strip_x(2)), D_Y)
    for device, strips in ((cross, (0, 2)), (diode, (0, 2)), (pair, (0, 2))):
        for strip in strips:
            device.strip(strip, D_Y)
    x, y = diode.gate()
    frame.rect("met2", box(diode.strip_x(0) - 0.16, y - 0.16, x + 0.16, D_Y + 0.16))

    # pair source and gate
    pair.strip(1, S_Y)
    gate = pair.gate()

    # tail capacitor's bottom plate
    frame.stack(CAP_TAP, VSS_Y, 3)
    cross_gate = cross.gate() if side < 0 else None
    return {"cross": cross.ring.center().x, "gate": cross_gate, "input": gate[1]}


def tail(frame):
    """Fine and coarse tails, floor resistor and tail capacitor"""
    tail_device(frame, "fine", FINE_X, 3.0, FINE_Y)
    tail_device(frame, "coarse", COARSE_X, 0.35, VC_Y)
    floor = [frame.place("floor", FLOOR_X, -7.88), frame.place("floor2", FLOOR_X + 1.82, -7.88)]
    frame.place("tailcap", CAP_X, -11.4)
    implant(frame, floor)

    # tail trunk, and the capacitor's top plate at both ends
    frame.wire("met2", T_X, -TAIL_Y, T_X, TAIL_Y)
    for y in (-TAIL_Y, TAIL_Y):
        frame.stack(T_X, y, 4, 2)
        frame.wire("met4", T_X, y, T_X, 0, 0.5)

    # floor resistor, the trunk end on the segment nearer the trunk
    x, y = floor[1].end(1)
    ground(frame, x, y, VSS_Y)
    (x1, y1), (x2, y2) = floor[0].end(0), floor[1].end(0)
    frame.wire("met1", x1, y1, x2, y2)
    x, y = floor[0].end(1)
    frame.via1(x, y)
    frame.wire("met2", x, y, T_X, y)
    ground(frame, FLOOR_X + 1.9, -7.8, -VSS_Y)


def tail_device(frame, name, x, row, line):
    """Tail on the axis, drains to the trunk along one row, gate to its line"""
    device = frame.place(name, x, -frame.top.devices[name].ring.height() / 2)
    count = len(device.device.strips)
    device.grounded(*range(1, count, 2))
    for strip in range(0, count, 2):
        device.strip(strip, row)
    frame.wire("met2", min(T_X, device.strip_x(0)), row, max(T_X, device.strip_x(count - 1)), row)

    # gate over the lower control lines
    x, y = device.gate()
    frame.wire("met2", x, y, x, line)
    frame.via1(x, line)

    # ring to the lower ground rail
    ring = device.ring
    x = ring.left + 1.8
    while x < ring.right - 0.6:
        ground(frame, x, ring.bottom + 0.085, -VSS_Y)
        x += 2.5


def ground(frame, x, y, rail):
    """Ground strap to a ground rail"""
    frame.via1(x, y)
    frame.wire("met2", x, y, x, rail)
    frame.via1(x, rail)


def implant(frame, segments):
    # Segments that share a guard ring keep their rpm 0.55 um apart, under
    # its 0.84 um spacing, so the gap between them is filled.
    for left, right in zip(segments, segments[1:]):
        a, b = left.at(left.device.implant), right.at(right.device.implant)
        frame.rect("rpm", box(a.right, min(a.bottom, b.bottom), b.left, max(a.top, b.top)))


def bank(frame):
    """Band switches, keepers and capacitors of one output"""
    for column, bit in enumerate("3210"):
        x = BANK_X + column * COLUMN
        # A wider switch grows to the left, so its ring still shares a
        # side with the next column.
        ring = frame.top.devices["switch" + bit].ring
        switch = frame.place("switch" + bit, x + 0.95 - ring.width(), ROW_Y)
        keeper = frame.place("keeper", x - 0.95, KEEPER_Y, R90)
        switch.grounded(1)
        keeper.grounded(1)

        # band bit
        track = BITS_Y[column]
        xk, yk = keeper.gate()
        frame.wire("met2", xk, track, xk, JOG_Y)
        frame.via1(xk, track)
        xs, ys = switch.gate()
        frame.path("met2", [(xk, JOG_Y), (xs, JOG_Y), (xs, ys)])

        # bottom plate
        xk, yk = keeper.strip_across(0, x + 0.18)
        line = x + 0.47
        xd = switch.strip_x(0)
        frame.path("met2", [(xk, yk), (line, yk), (line, SWITCH_D), (xd, SWITCH_D)])
        switch.strip(0, SWITCH_D)
        if len(switch.device.strips) > 2:
            switch.strip(2, SWITCH_D)
        if bit == "3":
            frame.path("met2", [(xd, SWITCH_D), (xd, 9.0), (PLATE_VIA[0], 9.0)])
            frame.via2(PLATE_VIA[0], 9.0)
        elif bit == "2":
            frame.via2(line + 0.15, 16.0)
        else:
            y = 7.0 if bit == "1" else 2.2
            frame.path("met2", [(xd, SWITCH_D), (xd, y), (PLATE_VIA[1], y)])
            frame.via2(PLATE_VIA[1], y)

    # Keep the capacitors upright. A quarter turn exchanges w and l in the
    # extraction, and LVS compares the two one by one.
    caps = [frame.place("band3", CAP1_X, CAP_Y)]
    y = CAP_Y
    for bit in "012":
        caps.append(frame.place("band" + bit, CAP2_X, y, MY))
        y = caps[-1].at(caps[-1].device.plate).top + 1.2

    # top plates to the output trunk
    spine = caps[1].at(caps[1].device.plate).right + 0.55
    frame.wire("met4", spine, CAP_Y + 1, spine, PLATE_Y, 0.5)
    for cap in caps[1:]:
        plate = cap.at(cap.device.top[0])
        frame.wire("met4", plate.center().x, plate.center().y, spine, plate.center().y, 0.5)
    plate = caps[0].at(caps[0].device.top[0])
    frame.wire("met4", plate.center().x, plate.top - 1, plate.center().x, PLATE_Y, 0.5)
    frame.wire("met4", B_X, PLATE_Y, spine, PLATE_Y, 0.5)
    frame.wire("met2", B_X, D_Y, B_X, PLATE_Y)
    frame.stack(B_X, PLATE_Y, 4, 2)


# ----------------------------------------------------------------------------
# Ring, supplies and ports
# ----------------------------------------------------------------------------

def links(top, inputs):
    """Each output pair to the next stage, the last back to the first"""
    frame = Frame(top)
    for index in range(3):
        a, b = index * PITCH + A_X, index * PITCH + B_X
        if index < 2:
            pair = (index + 1) * PITCH + T_X
            frame.wire("met2", a, CROSS_Y, a, NEXT_Y[index])
            frame.wire("met2", b, -LOWER_Y, b, -NEXT_Y[0])
            ends = ((a, NEXT_Y[index], pair), (b, -NEXT_Y[0], pair))
        else:
            ends = ((b, BACK_Y, T_X), (a, -BACK_Y, T_X))
        gate = inputs[(index + 1) % 3]
        for x, y, pair in ends:
            frame.via1(x, y)
            frame.wire("met1", x, y, pair, y)
            frame.via1(pair, y)
            frame.wire("met2", pair, y, pair, gate if y > 0 else -gate)


def rails(top):
    """Supplies, fine_g, vc, band bits and the outputs"""
    frame = Frame(top)
    frame.wire("met1", -5.0, VDD_Y, RIGHT + 1.5, VDD_Y, 1.1)
    frame.wire("met1", -28.2, -VDD_Y, RIGHT + 1.5, -VDD_Y, 1.1)
    frame.wire("met1", -10.0, VSS_Y, RIGHT + 2.2, VSS_Y, 0.85)
    frame.wire("met1", -27.0, -VSS_Y, RIGHT + 2.2, -VSS_Y, 0.85)
    frame.wire("met1", -5.2, FINE_Y, 2 * PITCH + COARSE_X + 2.5, FINE_Y)
    frame.wire("met1", -5.6, VC_Y, 2 * PITCH + COARSE_X + 2.5, VC_Y)
    frame.label("met1", "vc", -5.4, VC_Y)

    # supply straps at the right edge
    for name, x, y in (("vdd", RIGHT + 0.8, VDD_Y), ("vss", RIGHT + 2.4, VSS_Y)):
        frame.wire("met2", x, -y, x, y, 1.2)
        for side in (1, -1):
            for dx in (-0.3, 0.3):
                frame.via1(x + dx, side * y)
        frame.label("met2", name, x, 0)

    # band bits, upper and lower tracks joined at the right edge
    for column, y in enumerate(BITS_Y):
        x = RIGHT + 3.6 + 0.7 * column
        frame.wire("met1", A_X + B_X - BANK_X - 3 * COLUMN - 1, -y, x, -y)
        frame.wire("met1", BANK_X - 1, y, x, y)
        frame.wire("met2", x, -y, x, y)
        for side in (1, -1):
            frame.via1(x, side * y)
        frame.label("met2", "band" + "3210"[column], x, 0)

    # outputs from the last stage's trunks
    for name, x, y in (("outn", 2 * PITCH + B_X, BACK_Y), ("outp", 2 * PITCH + A_X, -BACK_Y)):
        frame.wire("met1", x, y, RIGHT + 6.8, y)
        frame.label("met1", name, RIGHT + 6.4, y)


# ----------------------------------------------------------------------------
# Fine V-to-I converter
# ----------------------------------------------------------------------------

def vtoi(top):
    """Bias and sense resistors, follower, copies and the diode"""
    frame = Frame(top).moved(VI_X, 0)

    # bias resistor in two rows, in series from the lower right corner
    rows = {"lower": -26.06 + 0.085, "upper": -0.085}
    order = [(4, "lower"), (3, "lower"), (2, "lower"), (1, "lower"), (0, "lower"),
             (0, "upper"), (1, "upper"), (2, "upper"), (3, "upper"), (4, "upper")]
    chain = [frame.place("segment", CHAIN_X + 1.82 * column, rows[row]) for column, row in order]
    source = frame.place("source", -14.93, LOAD_TOP - 11.48, MX)
    copy = frame.place("source", source.ring.right - 0.17, LOAD_TOP - 11.48, MX)
    sink = frame.place("sink", copy.ring.right + 0.8, ROW_Y)
    sense = [frame.place("sense", -14.93 + 1.82 * k, -6.0) for k in range(4)]
    follower = frame.place("follower", -6.6, 1.0)
    implant(frame, chain[:5])
    implant(frame, chain[5:])
    implant(frame, sense)
    lower, upper = chain[4].at(chain[4].device.implant), chain[9].at(chain[9].device.implant)
    frame.rect("rpm", box(lower.left, lower.top, upper.right, upper.bottom))

    # bias resistor, vdd below and vi_gate above
    for k in range(9):
        if k == 4:
            ends = (1, 0)
        else:
            ends = (1, 1) if (k < 4) == (k % 2 == 0) else (0, 0)
        (x1, y1), (x2, y2) = chain[k].end(ends[0]), chain[k + 1].end(ends[1])
        frame.wire("met1", x1, y1, x2, y2)
    x, y = chain[0].end(0)
    frame.wire("met1", x, y, x, -VDD_Y)
    frame.mcon(chain[0].ring.right - 0.085, -VSS_Y)

    # copies: sources to vdd, gates on vi_gate
    for device in (source, copy):
        device.grounded(1, 3, 5, 7)
    frame.wire("met1", source.ring.left, VDD_Y, copy.ring.right, VDD_Y, 1.1)
    frame.via1(copy.ring.right - 0.5, VDD_Y)
    frame.wire("met2", copy.ring.right - 0.5, VDD_Y, 6.0, VDD_Y, 0.6)
    frame.via1(6.0, VDD_Y)
    bar = source.at(source.device.gate)
    gate = copy.at(copy.device.gate)
    frame.wire("met1", bar.left, bar.center().y, gate.right, bar.center().y, 0.23)
    x, y = chain[9].end(1)
    frame.via1(x, y)
    frame.path("met2", [(x, y), (x, bar.center().y), (bar.left + 0.2, bar.center().y)])
    frame.via1(bar.left + 0.2, bar.center().y)

    # copy drains, vi_src and fine_g
    for strip in range(0, 9, 2):
        source.strip(strip, 11.0)
        copy.strip(strip, 15.0)
    frame.wire("met2", source.strip_x(0), 11.0, source.strip_x(8), 11.0)

    # diode, its gate bridged to the drain strips on first metal
    sink.grounded(1, 3)
    gate = sink.at(sink.device.gate)
    frame.rect("met1", box(sink.strip_x(0) - 0.115, gate.bottom, sink.strip_x(4) + 0.115, gate.top))
    for strip in (0, 2, 4):
        sink.strip(strip, 15.0)
        x = sink.strip_x(strip)
        frame.rect("met1", box(x - 0.115, sink.at(sink.device.diff).top - 0.1, x + 0.115, gate.center().y))
    frame.wire("met2", copy.strip_x(0), 15.0, 5.8, 15.0)
    frame.wire("met2", 5.8, 15.0, 5.8, FINE_Y)
    frame.via1(5.8, FINE_Y)

    # sense resistor, vss and vi_src at its two upper ends
    for k in range(3):
        end = 0 if k % 2 == 0 else 1
        (x1, y1), (x2, y2) = sense[k].end(end), sense[k + 1].end(end)
        frame.wire("met1", x1, y1, x2, y2)
    x, y = sense[0].end(1)
    ground(frame, x, y, -VSS_Y)
    xs, ys = sense[3].end(1)
    frame.via1(xs, ys)
    frame.wire("met2", xs, ys, xs, 11.0)

    # follower
    xd, xf = follower.strip_x(0), follower.strip_x(1)
    frame.via1(xd, 2.6)
    frame.wire("met2", xd, 2.6, xd, bar.center().y)
    frame.via1(xd, bar.center().y)
    frame.via1(xf, 2.0)
    frame.path("met2", [(xf, 2.0), (xf, 1.5), (xs, 1.5), (xs, ys)])
    xg, yg = follower.gate()
    frame.label("met1", "vctrl", xg, yg)


def main():
    cells = OUT / "devices"
    generate(cells)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in DEVICES:
        layout.read(str(cells / f"{name}.gds"))

    top = Top(layout)
    inputs = [stage(top, index) for index in range(3)]
    links(top, inputs)
    rails(top)
    vtoi(top)
    layout.write(str(OUT / "vco.gds"))


if __name__ == "__main__":
    main()
