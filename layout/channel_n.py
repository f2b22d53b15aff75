# channel_n layout

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
PNG = os.path.join(ROOT, "doc", "channel_n_layout.png")
CELL = "channel_n"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Nets labelled in the top cell: the ports, then the nets that benches force or probe
LABELS = ["ac", "ref", "vdd", "vss", "ib", "en", "acq", "vg", "out",
          "ctlon", "ctloff", "han", "hbn", "haf", "hbf", "nb",
          "ron", "roff", "cmp", "soff", "soffb"]

# Device geometry, um
E = 0.3          # diffusion beyond an end contact's centre
PITCH = 0.7      # least distance between terminal centres in a row
GAP = 0.8        # diffusion gap between neighbouring items
WELL_GAP = 2.5   # nwell gap between wells on different nets
WELL = 0.6       # nwell beyond diffusion
TAP_EVERY = 8    # devices between substrate or well taps
STRIPE = 1.3     # depth of the tap stripe under each row
RES_SEGMENT = 27.0
RES_PITCH = 1.4

# Wiring geometry, um
TRACK = 0.8      # metal3 track pitch in a channel
TRUNK = 0.9      # metal4 trunk pitch
SPINE = 8.0      # gap between the halves
CAP_CLEAR = 1.0  # trunk centre to a capacitor's metal3 edge
ROW_GAP = 2.0
PLATE = 0.3      # metal3 plate beyond a MIM top plate
PLATE_TAB = 1.2  # metal3 plate tab that holds the bottom-plate via
CAP_GAP = 2.6

# Delay cell in row order: its capacitor sits beside its own pull-down, and the inverter's PMOS
# comes before the charging PMOS so that c stays short in both rows
def delay_cell(name):
    return [name + "/XS", name + "/XN", name + "/XC", name + "/XI", name + "/XP"]


# Sampler switches from the spine outwards, under their capacitors
def sampler(name):
    return [name + "/" + n for n in ("XRB", "XBB", "XTB", "XHB", "XHA", "XTA", "XBA", "XRA")]


# Rows from the bottom. Each side lists its items from the spine outwards; the left side is drawn
# mirrored. A name stands for every device under that instance of the row's kind.
ROWS = [
    # pulse logic, comparator gain stage, bias and gate-timed sample
    dict(kind="n", wmax=4, side="up",
         left=["XP/XI8", "XP/XI9", "XP/XI24", "XP/XI25", "XP/XG6", "XP/XI10",
               "XP/XI11", "XP/XI12", "XP/XI13", "XP/XI14", *delay_cell("XP/XI15"),
               "XP/XI16", "XP/XG7", "XP/XI17", "XGS1", "XGS2", "XGS3", "XNN", "XPB", "XPN",
               "XOF1", "XOF2", "XOF3", "XOF4", "XOF5", "XOF6",
               "XP/XI19", "XP/XI20", *delay_cell("XP/XI21"), "XP/XI22", "XP/XG9", "XP/XI23"],
         right=["XC/XM1", "XC/XP1", "XC/XI1", "XC/XI2", "XC/XI3", "XP/XG2", "XP/XG4",
                "XP/XG5", "XP/XG1", "XP/XI2", *delay_cell("XP/XI1"), "XP/XI5", "XP/XG3",
                "XP/XI4", *delay_cell("XP/XI3"), "XP/XI6", "XP/XI7"]),
    dict(kind="p", wmax=4, side="up", same_as=0, align=True),

    # comparator references, samplers and reference resistors; each sampler is ordered to mirror
    # its capacitors above
    dict(kind="n", wmax=5, side="up",
         left=["XC/XTN", "XC/XM2N", *sampler("XHN"), ("res", "XC/XRN")],
         right=["XC/XTF", "XC/XM2F", *sampler("XHF"), ("res", "XC/XRF")]),
    dict(kind="p", wmax=5, side="up", align=True,
         left=["XC/XTN", "XC/XP2N", *sampler("XHN"), "XSN"],
         right=["XC/XTF", "XC/XP2F", *sampler("XHF"), "XSF"]),

    # S/H capacitors in one row, common-centroid: the hold pair in the middle and the sampling
    # pair around it, so that every plate is wired down to its switches alike; the two sides
    # mirror each other about the spine, which is the block's axis
    dict(kind="cap", side="down",
         left=["XC/XCN", "XHN/XCSB", "XHN/XCHB", "XHN/XCHA", "XHN/XCSA"],
         right=["XC/XCF", "XHF/XCSB", "XHF/XCHB", "XHF/XCHA", "XHF/XCSA"]),

    # loop amplifiers; the input pairs are interleaved ABBA in wells of their own
    dict(kind="n", wmax=8, side="up",
         left=["XL/XEN/XNA", "XL/XEN/XNB", "XL/XEN/XNC", "XL/XEN/XNO", "XL/XEN/XPR",
               "XL/XIA", "XL/XNP", "XL/XPP"],
         right=["XL/XEF/XNA", "XL/XEF/XNB", "XL/XEF/XNC", "XL/XEF/XNO", "XL/XEF/XPR"]),
    dict(kind="p", wmax=8, side="up", align=True,
         left=[("pair", "XL/XEN/XPA", "XL/XEN/XPB"), "XL/XEN/XPT", "XL/XEN/XPS",
               "XL/XEN/XPC", "XL/XEN/XPO", "XL/XEN/XPR", "XL/XIA", "XL/XNP", "XL/XPP"],
         right=[("pair", "XL/XEF/XPA", "XL/XEF/XPB"), "XL/XEF/XPT", "XL/XEF/XPS",
                "XL/XEF/XPC", "XL/XEF/XPO", "XL/XEF/XPR"]),

    # integrators
    dict(kind="cap", side="up", left=["XL/XEN/XCI"], right=["XL/XEF/XCI"]),
]


# Read the schematic
def read_subcircuits(path, table):
    folder = os.path.dirname(path)
    current = None
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subcircuits(os.path.join(folder, words[1]), table)
        elif key == ".subckt":
            current = table[words[1]] = (words[2:], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return table


def flatten(table, name, nets, prefix, devices):
    ports, body = table[name]
    local = dict(zip(ports, nets))
    for words in body:
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
        model = nodes.pop()
        conn = [local.get(n, prefix + n) for n in nodes]
        if float(params.get("m", 1)) != 1 or float(params.get("nf", 1)) != 1:
            sys.exit("%s%s: m and nf are not drawn; repeat the instance" % (prefix, words[0]))
        if model in table:
            flatten(table, model, conn, prefix + words[0] + "/", devices)
        else:
            devices[prefix + words[0]] = dict(model=model, nets=conn,
                                              w=float(params["w"]), l=float(params["l"]))


TABLE = read_subcircuits(os.path.join(ROOT, "cells", CELL + ".spice"), {})
DEVICES = {}
PORTS = TABLE[CELL][0]
flatten(TABLE, CELL, PORTS, "", DEVICES)


def kind_of(path):
    model = DEVICES[path]["model"]
    if "nfet" in model:
        return "n"
    if "pfet" in model:
        return "p"
    if "cap_mim" in model:
        return "cap"
    return "res"


# Expand a name into its devices of a row's kind; an NMOS row also takes a capacitor by its name
def expand(name, kind):
    if name in DEVICES:
        return [name] if kind_of(name) in (kind, "cap" if kind == "n" else kind) else []
    return [p for p in DEVICES if p.startswith(name + "/") and kind_of(p) == kind]


# Collect rectangles and labels
class Shapes:
    def __init__(self):
        self.rects = []
        self.labels = []

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def fingers(width, wmax):
    count = max(1, math.ceil(width / wmax - 1e-9))
    while abs(round(width / count, 2) * count - width) > 1e-6:
        count += 1
    return count, round(width / count, 2)


# Diffusion with alternating contact columns and gates
class Strip:
    def __init__(self, kind, finger_w, length, columns, gates, well):
        self.kind, self.fw, self.l = kind, finger_w, length
        self.columns, self.gates, self.well = columns, gates, well
        self.step = max(PITCH, length / 2 + 0.385)
        self.width = 2 * E + 2 * self.step * len(gates)
        self.height = finger_w

    def mirror(self):
        self.columns, self.gates = self.columns[::-1], self.gates[::-1]

    def draw(self, s, x0, y0, y_pin):
        diff, fet, cont = (("mvndiff", "mvnfet", "mvndiffc") if self.kind == "n"
                           else ("mvpdiff", "mvpfet", "mvpdiffc"))
        top = y0 + self.fw
        s.add(diff, x0, y0, x0 + self.width, top)
        terminals = []
        for i, net in enumerate(self.gates):
            xg = x0 + E + self.step * (2 * i + 1)
            half = self.l / 2
            pad = max(half, 0.25)
            s.add(fet, xg - half, y0, xg + half, top)
            s.add("poly", xg - half, y0 - 0.2, xg + half, y0)
            s.add("poly", xg - pad, top, xg + pad, top + 0.55)
            s.add("li", xg - 0.25, top + 0.3, xg + 0.25, top + 0.47)
            s.add("polycont", xg - 0.17, top + 0.3, xg + 0.17, top + 0.47)
            s.add("viali", xg - 0.17, top + 0.3, xg + 0.17, top + 0.47)
            s.add("m1", xg - 0.23, top + 0.27, xg + 0.23, top + 0.5)
            s.add("m1", xg - 0.15, top + 0.27, xg + 0.15, y_pin)
            terminals.append((xg, net))
        for i, net in enumerate(self.columns):
            xc = x0 + E + self.step * 2 * i
            s.add("li", xc - 0.085, y0 - 0.02, xc + 0.085, top + 0.02)
            s.add(cont, xc - 0.085, y0 + 0.06, xc + 0.085, top - 0.06)
            s.add("viali", xc - 0.085, y0 + 0.06, xc + 0.085, top - 0.06)
            s.add("m1", xc - 0.115, y0, xc + 0.115, y_pin)
            terminals.append((xc, net))
        return terminals


class Tap:
    width = 0.6
    group = None

    def __init__(self, kind, net, height):
        self.kind, self.net, self.well, self.height = kind, net, net, height

    def mirror(self):
        pass

    def draw(self, s, x0, y0, y_pin):
        diff, cont = (("mvpsubdiff", "mvpsubdiffcont") if self.kind == "n"
                      else ("mvnsubdiff", "mvnsubdiffcont"))
        xc, top = x0 + 0.3, y0 + self.height
        s.add(diff, x0, y0 - STRIPE, x0 + self.width, top)
        s.add("li", xc - 0.085, y0 - 0.02, xc + 0.085, top + 0.02)
        s.add(cont, xc - 0.085, y0 + 0.06, xc + 0.085, top - 0.06)
        s.add("viali", xc - 0.085, y0 + 0.06, xc + 0.085, top - 0.06)
        s.add("m1", xc - 0.115, y0, xc + 0.115, y_pin)
        return [(xc, self.net)]


# High-resistance poly in equal horizontal segments joined in series by metal1
# Each segment is drawn 0.16 um short, because Magic extracts the length between the contact
# heads plus 0.16 um; LVS merges the series segments back into the schematic's one resistor.
class Resistor:
    def __init__(self, path):
        d = DEVICES[path]
        self.w, self.nets = d["w"], d["nets"][:2]
        self.count = max(1, round(d["l"] / RES_SEGMENT))
        self.body = d["l"] / self.count - 0.16
        self.width = 1.0 + 2 * 2.16 + self.body + 0.2
        self.height = (self.count - 1) * RES_PITCH + self.w
        self.well = "vss"
        self.flip = False

    def mirror(self):
        self.flip = not self.flip

    def draw(self, s, x0, y0, y_pin):
        def fx(x):
            return 2 * x0 + self.width - x if self.flip else x

        def box(layer, x1, y1, x2, y2):
            s.add(layer, fx(x1), y1, fx(x2), y2)

        left = x0 + 1.0
        ends = [left + 1.08, left + 2.16 + self.body + 1.08]
        for i in range(self.count):
            y = y0 + i * RES_PITCH
            box("xpc", left, y, left + 2.16, y + self.w)
            box("ppolyres", left + 2.16, y, left + 2.16 + self.body, y + self.w)
            box("xpc", left + 2.16 + self.body, y, left + 4.32 + self.body, y + self.w)
            for xe in ends:
                box("viali", xe - 0.99, y + 0.08, xe + 0.99, y + self.w - 0.08)
                box("m1", xe - 1.05, y + 0.05, xe + 1.05, y + self.w - 0.05)
            if i + 1 < self.count:
                xe = ends[1] if i % 2 == 0 else ends[0]
                box("m1", xe - 0.15, y + 0.05, xe + 0.15, y + RES_PITCH + self.w - 0.05)
        ya = y0 + 0.05
        box("m1", x0 + 0.085, ya, ends[0] - 1.04, ya + self.w - 0.1)
        box("m1", x0 + 0.085, ya, x0 + 0.315, y_pin)
        free = ends[0] if self.count % 2 == 0 else ends[1]
        yb = y0 + (self.count - 1) * RES_PITCH + 0.05
        box("m1", free - 0.115, yb, free + 0.115, y_pin)
        return [(fx(x0 + 0.2), self.nets[0]), (fx(free), self.nets[1])]


# MIM capacitor with a via tab on its metal3 bottom plate and a metal4 pad on its top plate
# The pad is small and sits at the channel's side: Magic counts metal4 over the capacitor as
# overlap on the bottom plate, and a strap over the whole plate added 0.08 fF/um2 to both nets.
class Capacitor:
    def __init__(self, path, side):
        d = DEVICES[path]
        self.w, self.l = d["w"], d["l"]
        self.top_net, self.bottom_net = d["nets"]
        self.side = side
        self.width = self.w + 2 * PLATE
        self.height = self.l + PLATE + PLATE_TAB
        self.well = None

    def mirror(self):
        pass

    def draw(self, s, x0, y0, y_pin):
        down = self.side == "down"
        cy = y0 + (PLATE_TAB if down else PLATE)
        cx = x0 + PLATE
        s.add("m3", x0, y0, x0 + self.width, y0 + self.height)
        s.add("mimcap", cx, cy, cx + self.w, cy + self.l)
        # Size the top-plate contact to a small capacitor, which it must not outgrow
        half = min(0.8, self.w / 2 - 0.2, self.l / 2 - 0.2)
        xt = cx + self.w / 2
        if self.l < 2 * (half + 0.2) + 0.4:
            yt = cy + self.l / 2
        else:
            yt = cy + half + 0.2 if down else cy + self.l - half - 0.2
        s.add("m4", xt - half - 0.2, yt - half - 0.2, xt + half + 0.2, yt + half + 0.2)
        s.add("mimcc", xt - half, yt - half, xt + half, yt + half)
        yv = y0 + PLATE_TAB / 2 if down else y0 + self.height - PLATE_TAB / 2
        xb = x0 + 0.6
        s.add("m3c", xb - 0.14, yv - 0.14, xb + 0.14, yv + 0.14)
        s.add("m2", xb - 0.19, yv - 0.19, xb + 0.19, yv + 0.19)
        return [(xb, self.bottom_net, "m2", yv), (xt, self.top_net, "m4", yt)]


# Build the items of each row
def items_for(row, names, mirrored):
    kind, out = row["kind"], []
    for name in names:
        first = len(out)
        if isinstance(name, tuple) and name[0] == "res":
            out.append(Resistor(name[1]))
            out[-1].paths = [name[1]]
        elif isinstance(name, tuple) and name[0] == "pair":
            a, b = DEVICES[name[1]], DEVICES[name[2]]
            fw = round(a["w"] / 2, 2)
            ga, gb = a["nets"][1], b["nets"][1]
            tail = a["nets"][2]
            out.append(Strip(kind, fw, a["l"], [a["nets"][0], tail, b["nets"][0], tail, a["nets"][0]],
                             [ga, gb, gb, ga], a["nets"][3]))
            out[-1].paths = list(name[1:])
        elif kind == "cap":
            out.append(Capacitor(name, row["side"]))
            out[-1].paths = [name]
        else:
            for path in expand(name, kind):
                d = DEVICES[path]
                if kind_of(path) == "cap":
                    out.append(Capacitor(path, "up"))
                    out[-1].paths, out[-1].well = [path], "vss"
                    continue
                count, fw = fingers(d["w"], row["wmax"])
                drain, gate, source, body = d["nets"]
                columns = [source if i % 2 == 0 else drain for i in range(count + 1)]
                out.append(Strip(kind, fw, d["l"], columns, [gate] * count, body))
                out[-1].paths = [path]
        for item in out[first:]:
            item.group = name if isinstance(name, str) else name[1]
    if mirrored:
        for item in out:
            item.mirror()
    if kind == "cap":
        return out

    # Add taps at each well's ends and every few devices
    height = max(i.height for i in out if not isinstance(i, Capacitor))
    tapped, run = [], 0
    for item in out:
        before = tapped[-1].well if tapped else None
        if before != item.well:
            if tapped:
                tapped.append(Tap(kind, before, height))
            tapped.append(Tap(kind, item.well, height))
            run = 0
        elif run >= TAP_EVERY:
            tapped.append(Tap(kind, item.well, height))
            run = 0
        tapped.append(item)
        run += 1
    tapped.append(Tap(kind, tapped[-1].well, height))
    return tapped


for row in ROWS:
    if "same_as" in row:
        row["left"], row["right"] = ROWS[row["same_as"]]["left"], ROWS[row["same_as"]]["right"]
    row["items"] = {"left": items_for(row, row["left"], True),
                    "right": items_for(row, row["right"], False)}


# Check that every device is placed once
placed_paths = [p for row in ROWS for side in ("left", "right") for item in row["items"][side]
                for p in getattr(item, "paths", [])]
missing = set(DEVICES) - set(placed_paths)
twice = set(p for p in placed_paths if placed_paths.count(p) > 1)
if missing or twice:
    sys.exit("placement: missing %s, twice %s" % (sorted(missing), sorted(twice)))


def gap_between(a, b, kind):
    if kind == "cap":
        return CAP_GAP
    if kind == "p" and a.well != b.well:
        return 2 * WELL + WELL_GAP
    return GAP


# Split a row side into groups, each with the taps that lead into it
def groups_of(items):
    out, taps = [], []
    for item in items:
        if isinstance(item, Tap):
            taps.append(item)
        elif out and out[-1][0] == item.group:
            out[-1][1].extend(taps + [item])
            taps = []
        else:
            out.append((item.group, taps + [item]))
            taps = []
    if taps:
        out.append((None, taps))
    return out


# Place items along x, outwards from the spine
# A row with align set starts each group that it shares with the row below at the same x, so that
# a gate's NMOS and PMOS sit one above the other.
def place_rows(rows, half):
    for index, row in enumerate(rows):
        row["placed"], row["starts"] = [], {}
        below = rows[index - 1]["starts"] if row.get("align") else {}
        for side, sign in (("left", -1), ("right", 1)):
            edge, previous = half, None
            for group, items in groups_of(row["items"][side]):
                lead, last = 0.0, previous
                for item in items:
                    if last is not None:
                        lead += gap_between(last, item, row["kind"])
                    if not isinstance(item, Tap):
                        break
                    lead += item.width
                    last = item
                key = (side, group)
                if key in below and key not in row["starts"]:
                    edge = max(edge, below[key] - lead)
                for item in items:
                    if previous is not None:
                        edge += gap_between(previous, item, row["kind"])
                    if not isinstance(item, Tap):
                        row["starts"].setdefault(key, edge)
                    x0 = edge if sign > 0 else -edge - item.width
                    row["placed"].append((item, x0, side))
                    edge += item.width
                    previous = item


# Find the nets that need a trunk: those in more than one channel
row_nets = []
for row in ROWS:
    nets = set()
    for side in ("left", "right"):
        for item in row["items"][side]:
            if isinstance(item, Strip):
                nets.update(item.columns + item.gates)
            elif isinstance(item, Tap):
                nets.add(item.net)
            elif isinstance(item, Resistor):
                nets.update(item.nets)
            else:
                nets.update([item.top_net, item.bottom_net])
    row_nets.append(nets)
span_rows = {}
for index, nets in enumerate(row_nets):
    for n in nets:
        first, last = span_rows.get(n, (index, index))
        span_rows[n] = (min(first, index), max(last, index))
trunk_nets = sorted(n for n in span_rows if span_rows[n][0] < span_rows[n][1])
cap_rows = [k for k, row in enumerate(ROWS)
            if any(isinstance(i, Capacitor) for side in ("left", "right") for i in row["items"][side])]


# A trunk crosses a row's capacitors unless it ends in the channel on their near side
def crosses_caps(n):
    first, last = span_rows[n]
    for k in cap_rows:
        up = ROWS[k]["side"] == "up"
        if first < k < last or (k == first and not up) or (k == last and up):
            return True
    return False


# Leave a spine between the halves, free for trunks
HALF = SPINE / 2

# Dry run for terminal x positions, which do not depend on y
place_rows(ROWS, HALF)
for row in ROWS:
    scratch = Shapes()
    row["terminals"] = [t for item, x0, _ in row["placed"] for t in item.draw(scratch, x0, 0.0, 10.0)]
mean_x = {}
for row in ROWS:
    for t in row["terminals"]:
        mean_x.setdefault(t[1], []).append(t[0])
mean_x = {n: sum(xs) / len(xs) for n, xs in mean_x.items()}


# Tell whether a trunk at x would run over a capacitor
def over_caps(n, x):
    first, last = span_rows[n]
    for k in cap_rows:
        up = ROWS[k]["side"] == "up"
        if first < k < last or (k == first and not up) or (k == last and up):
            for item, x0, _ in ROWS[k]["placed"]:
                if isinstance(item, Capacitor) and x0 - CAP_CLEAR < x < x0 + item.width + CAP_CLEAR:
                    return True
    return False


# Put each trunk on the free column nearest its net's mean x, the shortest of those that pass
# capacitor rows first; metal4 is free there except for other trunks, the capacitors and their top-plate leads
TRUNK_X = {}
taken = [(t[0], (k, k)) for k, row in enumerate(ROWS) for t in row["terminals"] if t[2:3] == ("m4",)]
for n in sorted(trunk_nets, key=lambda n: (not crosses_caps(n), (span_rows[n][1] - span_rows[n][0]) * (1 if crosses_caps(n) else -1), n)):
    first, last = span_rows[n]
    home = round(mean_x[n], 1)
    for step in range(40000):
        x = round(home + 0.1 * ((step + 1) // 2) * (1 if step % 2 else -1), 1)
        if over_caps(n, x):
            continue
        if all(abs(x - xo) >= TRUNK or ro[1] < first or ro[0] > last for xo, ro in taken):
            break
    TRUNK_X[n] = x
    taken.append((x, span_rows[n]))


# Assign tracks in a channel, each net on the lowest track that is free over its span
# Short nets go first, so that they lie next to their row and few stubs cross them.
def assign_tracks(terminals):
    spans = {}
    for t in terminals:
        lo, hi = spans.get(t[1], (t[0], t[0]))
        spans[t[1]] = (min(lo, t[0]), max(hi, t[0]))
    for n in spans:
        if n in TRUNK_X:
            lo, hi = spans[n]
            spans[n] = (min(lo, TRUNK_X[n]), max(hi, TRUNK_X[n]))
        lo, hi = spans[n]
        if hi - lo < 0.8:
            spans[n] = (lo - 0.4, hi + 0.4)
    tracks, track_of = [], {}
    for n in sorted(spans, key=lambda n: (spans[n][1] - spans[n][0], n)):
        lo, hi = spans[n]
        for i, taken in enumerate(tracks):
            if all(hi + 1.0 <= a or b + 1.0 <= lo for a, b in taken):
                break
        else:
            i = len(tracks)
            tracks.append([])
        tracks[i].append((lo, hi))
        track_of[n] = i
    return spans, track_of, len(tracks)


# Stack rows and channels from the bottom and draw everything
shapes = Shapes()
track_y = {}
y = 0.0


# Lay a channel's tracks and return each net's track height
def draw_channel(row, y_base):
    spans, track_of, count = row["tracks"]
    levels = {}
    for n, (lo, hi) in spans.items():
        if row["side"] == "up":
            yt = y_base + 0.6 + TRACK * track_of[n]
        else:
            yt = y_base + count * TRACK - 0.2 - TRACK * track_of[n]
        shapes.add("m3", lo - 0.2, yt - 0.2, hi + 0.2, yt + 0.2)
        track_y.setdefault(n, []).append((yt, lo, hi))
        levels[n] = yt
    return levels


for row in ROWS:
    row["tracks"] = assign_tracks(row["terminals"])
    count = row["tracks"][2]
    channel_h = count * TRACK + 0.8
    if row["kind"] == "cap":
        height = max(i.height for i, _, _ in row["placed"])
    else:
        height = max(i.height for i, _, _ in row["placed"]) + 1.4
    if row["side"] == "up":
        y0 = y + 1.0
        y_pin = y0 + height
        ys = draw_channel(row, y_pin)
        y_next = y_pin + channel_h + ROW_GAP
    else:
        ys = draw_channel(row, y)
        y_pin = y + channel_h
        y0 = y_pin + 0.2
        y_next = y0 + height + ROW_GAP
    for item, x0, _ in row["placed"]:
        for terminal in item.draw(shapes, x0, y0, y_pin):
            xt, net, target = terminal[0], terminal[1], ys[terminal[1]]
            if len(terminal) == 2:
                shapes.add("m1", xt - 0.16, y_pin - 0.16, xt + 0.16, y_pin + 0.16)
                shapes.add("m2c", xt - 0.13, y_pin - 0.13, xt + 0.13, y_pin + 0.13)
                shapes.add("m2", xt - 0.19, y_pin - 0.19, xt + 0.19, target + 0.19)
                shapes.add("m2", xt - 0.19, target - 0.19, xt + 0.19, target + 0.19)
                shapes.add("m3c", xt - 0.14, target - 0.14, xt + 0.14, target + 0.14)
            elif terminal[2] == "m2":
                shapes.add("m2", xt - 0.19, terminal[3], xt + 0.19, target)
                shapes.add("m2", xt - 0.19, target - 0.19, xt + 0.19, target + 0.19)
                shapes.add("m3c", xt - 0.14, target - 0.14, xt + 0.14, target + 0.14)
            else:
                shapes.add("m4", xt - 0.2, terminal[3], xt + 0.2, target)
                shapes.add("m4", xt - 0.2, target - 0.2, xt + 0.2, target + 0.2)
                shapes.add("via3", xt - 0.16, target - 0.16, xt + 0.16, target + 0.16)

    # Tie each run of devices on one body net with a tap stripe under it; cover PMOS runs with
    # their own nwell
    if row["kind"] in "np":
        tap_diff, tap_cont = (("mvpsubdiff", "mvpsubdiffcont") if row["kind"] == "n"
                              else ("mvnsubdiff", "mvnsubdiffcont"))
        for side in ("left", "right"):
            runs = []
            for item, x0, s in row["placed"]:
                if s != side:
                    continue
                if runs and runs[-1][0][0].well == item.well:
                    runs[-1].append((item, x0))
                else:
                    runs.append([(item, x0)])
            for run in runs:
                lo = min(x for _, x in run)
                hi = max(x + i.width for i, x in run)
                ys0 = y0 - STRIPE
                shapes.add(tap_diff, lo, ys0, hi, ys0 + 0.6)
                shapes.add("li", lo + 0.02, ys0 + 0.215, hi - 0.02, ys0 + 0.385)
                shapes.add(tap_cont, lo + 0.1, ys0 + 0.215, hi - 0.1, ys0 + 0.385)
                if row["kind"] == "p":
                    top = y0 + max(i.height for i, _ in run) + WELL
                    shapes.add("nwell", lo - WELL, ys0 - WELL, hi + WELL, top)
    y = y_next

# Draw trunks in the spine
for n in trunk_nets:
    xs = TRUNK_X[n]
    levels = [t[0] for t in track_y[n]]
    shapes.add("m4", xs - 0.2, min(levels) - 0.2, xs + 0.2, max(levels) + 0.2)
    for yt in levels:
        shapes.add("via3", xs - 0.16, yt - 0.16, xs + 0.16, yt + 0.16)

# Label ports and probed nets on their first track
for n in LABELS:
    yt, lo, hi = track_y[n][0]
    shapes.labels.append((n.replace("/", "_"), lo, yt, "m3"))


# Write the Magic script, run it and write GDS
def magic_script():
    names = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4",
             "m2c": "m2contact", "m3c": "m3contact", "li": "locali"}
    order = ["nwell", "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff", "poly", "mvnfet", "mvpfet",
             "ppolyres", "xpc", "li", "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont",
             "polycont", "viali", "m1", "m2c", "m2", "m3c", "m3", "mimcap", "mimcc", "via3", "m4"]
    lines = ["drc off", "cellname rename (UNNAMED) " + CELL]
    for layer in order:
        for r in shapes.rects:
            if r[0] == layer:
                coords = " ".join("%.3fum" % (round(v / 0.005) * 0.005) for v in r[1:])
                lines.append("box values %s" % coords)
                lines.append("paint " + names.get(layer, layer))
    for text, x, yl, layer in shapes.labels:
        lines.append("box values %.3fum %.3fum %.3fum %.3fum" % (x, yl, x, yl))
        lines.append("label %s c %s" % (text, names[layer]))
        if text in PORTS:
            lines.append("port make %d" % (PORTS.index(text) + 1))
    lines += ["save " + CELL, "gds write %s.gds" % CELL, "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write_png():
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(os.path.join(OUT, CELL + ".gds"), False)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 900)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    script = os.path.join(OUT, CELL + ".tcl")
    with open(script, "w") as f:
        f.write(magic_script())
    print("drawing %d devices, %d rectangles" % (len(DEVICES), len(shapes.rects)))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                   check=True, cwd=OUT, stdout=subprocess.DEVNULL)
    print("wrote %s/%s.gds" % (OUT, CELL))
    if "--png" in sys.argv:
        write_png()
        print("wrote " + PNG)
