#!/usr/bin/env python3
"""pi_layout: the drawn cell `pi` of the Lavrel receive slice, the data phase interpolator with its limiting buffer.

Draws spice/pi.sp device for device from the kit's own devices (the IHP SG13G2 KLayout PCells npn13G2,
rppd and cmim), wires it, labels every port and probed inner net on metal in the top cell, checks itself
against the schematic (ports and device counts) and writes GDS, and on request a small PNG of it.

Floorplan (x = 0 is the mirror line of the interpolator; y grows from vss at the bottom):
  core floor   vss rail | keep-alive emitter resistors | vbt lane | keep-alive npn | base lanes |
               core row of eight pairs | cascode lanes | cascodes, loads, csum | vcc rail
  buffer floor vss rail | tail resistors | vbt lane | tails | degeneration resistors | base lanes |
               lb1 (centre), lb2, emitter followers (to the right) | loads | vcc rail
The core row is mirrored about x = 0: the I pairs on the left are the mirror image of the Q pairs on the
right (device for device, wire for wire), with the I attenuator at the left edge and the Q attenuator at
the right edge, so that the I and Q paths carry the same parasitics and their phase skew, which the INL
takes up directly, is not set by the layout. Each half is ordered normal pair, crossed pair, so that the
two devices of a pair sit side by side on one emitter strap and the cascode nodes alternate. The two
cascodes, their loads and the sum capacitor sit on the mirror line; the buffer's p and n wires between
stages have equal lengths.

Usage: $PYTHON_EXE layout/pi_layout.py build/layout/pi.gds [--png docs/layout_pi.png]
(KLayout's Python module; the kit is found under $PDK_ROOT.)
"""
import argparse
import os
import re
import struct
import sys
import zlib

import klayout.db as db

dbu = 0.001  # 1 nm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "pi.sp")
CELL = "pi"
GRID = 0.005            # every coordinate lies on the kit's 5 nm manufacturing grid (OffGrid rules)

# ---- layers (GDS number, datatype) of the kit's layer map
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}   # 6 = TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}              # 5 = TopVia1
PIN_DT, TEXT_DT = 2, 25                                                          # pin and label purposes

# ---- design rules that the constants below respect (values of the kit's DRC deck)
M1_SPACE_WIDE = 0.22    # M1.e: space where a wire is wider than 0.3 um over more than 1 um
MX_SPACE_WIDE = 0.24    # M2.e .. M5.e, the same for Metal2 to Metal5
VIA_SIZE = 0.19         # V1.a .. V4.a
VIA_ENDCAP = 0.05       # V1.c1, M2.c1 .. M5.c1: endcap enclosure, kept on every side of every via
MX_AREA = 0.144         # M2.d .. M5.d: least area of a Metal2 to Metal5 shape (um2)
PAD = 0.40              # via landing pad: VIA_SIZE + 2 x 0.105 (> 2 x VIA_ENDCAP), and 0.16 um2 > MX_AREA
WIRE = 0.40             # signal and bias wires on Metal1 to Metal4: twice M2.a, one via pad wide
GAP = 0.40              # least space between two unrelated wires or pads drawn here: > M1_SPACE_WIDE, MX_SPACE_WIDE
LANE = WIRE + GAP       # pitch of parallel lanes
STUB = 0.60             # device terminal stubs (collector, base) on Metal1: one via pad and 0.1 um on each side
TV1_SIZE = 0.42         # TV1.a
TV1_M5_ENC = 0.10       # TV1.c
TM1_WIDTH = 1.64        # TM1.a (also covers TV1.d, 0.42 um of TopMetal1 around TopVia1)
CONT_SIZE = 0.16        # Cnt.a
CONT_PITCH = 0.54       # Cnt.a + 0.38 um (> Cnt.b 0.18); LU.c1/LU.d1 want a contact every 6 um of a tie
TIE_ACT_ENC = 0.17      # Activ around a tie contact (> Cnt.c 0.07)
TIE_PSD_ENC = 0.20      # pSD around a tie's Activ (> pSD.c1 0.03)

# ---- the kit's PCells
NPN_EMITTER_PITCH = 1.85  # npn13G2: emitter pitch; the PCell's origin is on its first emitter
HEAD_C = 0.28           # rppd: centre of a contact head from the end of the body (head 0.13 .. 0.43 um)

# ---- floorplan, x (um). The cell spans -X_EDGE .. +X_EDGE.
X_EDGE = 52.5           # half width: the edge straps and the followers' Nx = 3 tail (to 52.1 um) inside it
CORE_PITCH = 9.0        # core devices: 8.55 um PCell (two emitters) + 0.45 um: substrate rings 0.85 um apart
                        # (Act.b 0.21), room for the tail wire between the two devices of a pair
CORE_ORDER = [          # left to right: (device, collector, base, emitter); the Q half mirrors the I half
    ("qip_p", "cas_n", "bip", "tip"), ("qip_n", "cas_p", "bin", "tip"),
    ("qin_p", "cas_p", "bip", "tin"), ("qin_n", "cas_n", "bin", "tin"),
    ("qqn_n", "cas_n", "bqn", "tqn"), ("qqn_p", "cas_p", "bqp", "tqn"),
    ("qqp_n", "cas_p", "bqn", "tqp"), ("qqp_p", "cas_n", "bqp", "tqp")]
CORE_X = [(k - 3.5) * CORE_PITCH for k in range(8)]
TAILS = {"tip": (CORE_X[0] + CORE_X[1]) / 2, "tin": (CORE_X[2] + CORE_X[3]) / 2,
         "tqn": (CORE_X[4] + CORE_X[5]) / 2, "tqp": (CORE_X[6] + CORE_X[7]) / 2}
STRAP = 1.0             # Metal2 emitter strap between the two devices of a pair (the PCell's pad is 1.55 um tall)
KA_E_DX = 0.5           # keep-alive npn: emitter wire 0.5 um outward of its centre, base wire 0.5 um inward
CAS_X = 6.0             # cascodes: qcas_n at -6, qcas_p at +6, room for the 5.7 um csum plate between them
CAS_B_DX = 1.4          # cascode base (vcc) via stack, outward of the device centre
CAS_E_DX = 0.5          # cascode emitter wire, inward
SUM_X = 6.5             # sum node via stacks and the wires up to lb1, on the outer edge of the collector stubs
ATT_X = 41.9            # attenuator: inner end of the series arms' bodies, |x|; their pSD 0.6 um clear of the shunt's
ATT_SH_X = 40.5         # attenuator: outer body edge of the shunt arm, |x|; its pSD 0.47 um clear of the core row
X_VBT = 51.5            # vbt strap (Metal3) at each edge, core vbt lane to buffer vbt lane
X_VSS = 50.5            # vss strap (Metal4) at each edge, bottom rail to buffer rail
X_VCC = 49.5            # vcc strap (Metal4) at each edge, core vcc rail to top rail
PAIR_PITCH = 7.2        # buffer pair devices: 6.7 um PCell (one emitter) + 0.5 um: rings 0.9 um apart (Act.b 0.21)
LB1_X = 0.0             # lb1 on the mirror line, between the two sum wires
LB2_X = 20.0            # lb2 to its right: its Nx = 8 tail (19.65 um) 2.2 um clear of lb1's Nx = 6 tail
EF_X = 41.0             # emitter followers: qef_n at 37.4, qef_p at 44.6
EF_TAIL_X = (36.0, 46.9)  # their Nx = 3 tails (10.4 um each), side by side right of lb2's Nx = 8 tail
TAIL_E_DX = 1.0         # buffer tails: emitter wire 1 um right of the centre, base wire 1 um left
X_LINK = ((11.0, 12.0), (31.0, 32.0))  # stage-to-stage wires go down between lb1 and lb2, lb2 and the followers
PAIR_B_DX = 0.5         # buffer pairs: base wire 0.5 um outward, emitter wire 0.5 um inward of the centre
EF_B_DX, EF_E_DX = 0.6, 0.2   # followers: base wire outward, emitter wire inward onto the 1 um rdef head

# ---- floorplan, y (um): rows of the core floor, then of the buffer floor
Y_VSS0 = (0.0, 2.0)     # bottom vss rail, with its substrate tie
Y_PIN = 0.5             # tail pins (Metal3), over the bottom rail
Y_RKA = 2.8             # keep-alive emitter resistors, lying along x: bodies 2.8 .. 3.3
Y_VBT0 = 4.2            # core vbt lane (Metal1)
Y_KA = 8.1              # keep-alive npn origin: its base reaches the vbt lane, ring clear of it by 0.4 um
Y_TAILJ = 12.6          # tail junction: core emitter strap (Metal2) meets keep-alive collector and pin (Metal3)
Y_BLO = 13.3            # base lanes (Metal3): bin/bqn low, bip/bqp one lane higher
Y_BHI = Y_BLO + LANE
Y_ATT_N, Y_ATT_P = 9.9, 15.0  # attenuator series arms (bodies 4 um tall along y): n arm, p arm, 0.7 um apart
Y_CORE = 18.0           # core row origin: ring 0.37 um over the upper base lane
Y_CASN = 22.3           # cascode lanes (Metal3) over the core row: cas_n, then cas_p one lane higher
Y_CASP = Y_CASN + LANE
Y_CAS = 27.0            # cascode origin: ring 0.37 um over the upper cascode lane
Y_CASB = 25.0           # cascode base via stack, inside its ring below the base strip
Y_CSUM = 29.5           # top of the sum capacitor's MIM: its plates reach the sum junctions' wires at Y_SUMJ
Y_SUMJ = 30.0           # sum node junctions: collector stub, load, csum plate, wire up to lb1
Y_RL = 31.7             # sum node loads, bodies from here: pSD 0.3 um over the cascodes' rings
Y_VCC0 = (35.5, 37.5)   # core vcc rail
Y_VSS1 = (38.0, 40.0)   # buffer vss rail, with its substrate tie
Y_RT = 41.0             # buffer tail emitter resistors, bodies from here: pSD 0.8 um clear of the rail's tie
Y_VBT1 = 46.2           # buffer vbt lane (Metal1)
Y_TAIL = 50.1           # buffer tail npn origin: its base reaches the buffer vbt lane, ring 0.4 um over it
Y_RD = 54.8             # degeneration resistors, bodies from here: pSD 0.3 um over the tails' rings
Y_LA = 59.8             # buffer base lanes (Metal3), two
Y_LB = Y_LA + LANE
Y_OUTN = Y_LB + LANE    # output wires (Metal3) to the right edge
Y_OUTP = Y_OUTN + LANE
Y_PAIR = 64.5           # buffer pair origin: rings clear of the output wires, bases reach the lanes
Y_M4A = 66.6            # stage-to-stage wires (Metal4), over the pairs' collector stubs
Y_M4B = Y_M4A + LANE
Y_LOAD = 69.2           # buffer loads, bodies from here: pSD 0.3 um over the pairs' rings
Y_VCC1 = (73.0, 75.0)   # top vcc rail
PNG_SIZE = (720, 520)   # pixels of the picture (the cell is 105 x 75 um)
LABEL_DY = 1.2          # inner-net labels sit this far along their wire from a via


def on_grid(v):
    """v in um, snapped to the 5 nm grid (centres of the PCells' shapes may lie half a grid off)."""
    return round(round(v / GRID) * GRID, 6)


def load_kit():
    """Register the sg13g2 technology and the kit's PCell library (SG13_dev) from $PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("pi_layout: PDK_ROOT is not set (it names the folder that holds ihp-sg13g2)")
    klay = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    lyt = os.path.join(klay, "tech", "sg13g2.lyt")
    if not os.path.isfile(lyt):
        sys.exit(f"pi_layout: the kit's KLayout technology is missing: {lyt}")
    os.environ.setdefault("KLAYOUT_PATH", klay)
    for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        sys.path.append(os.path.join(klay, sub))
    tech = db.Technology()
    tech.load(lyt)
    db.Technology.register_technology(tech)
    import sg13g2_pycell_lib  # noqa: F401,E402  (registers the SG13_dev PCell library)
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("pi_layout: the kit's PCell library SG13_dev did not load")


class Drawing:
    """The top cell and what is drawn into it, in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(CELL)
        self.devices = []       # (instance name, kit model)
        self.labels = []        # (net, metal, x, y)
        self._variants = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((on_grid(x0), on_grid(x1)))
        y0, y1 = sorted((on_grid(y0), on_grid(y1)))
        if x1 - x0 < 0.1 or y1 - y0 < 0.1:
            raise ValueError(f"box {x0},{y0} .. {x1},{y1} on {layer} is too thin")
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def hwire(self, metal, x0, x1, y, w=WIRE):
        """A wire along x on a metal, from x0 to x1 (pad-wide ends), centred on y."""
        x0, x1 = sorted((x0, x1))
        self.box(METAL[metal], x0 - w / 2, y - w / 2, x1 + w / 2, y + w / 2)

    def vwire(self, metal, x, y0, y1, w=WIRE):
        y0, y1 = sorted((y0, y1))
        self.box(METAL[metal], x - w / 2, y0 - w / 2, x + w / 2, y1 + w / 2)

    def up(self, term, x, y, w=STUB):
        """A Metal1 stub from inside a device's collector strip (or any terminal on Metal1) up to y."""
        self.box(METAL[1], x - w / 2, term.bottom, x + w / 2, y + w / 2)

    def down(self, term, x, y, w=STUB):
        """A Metal1 stub from inside a device's base strip down to y."""
        self.box(METAL[1], x - w / 2, y - w / 2, x + w / 2, term.top)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo up to metal hi at (x, y), with a landing pad on each metal between."""
        for m in range(lo, hi + 1):
            self.box(METAL[m], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for v in range(lo, hi):
            self.box(VIA[v], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)

    def topvia(self, x, y):
        """TopVia1 from Metal5 to TopMetal1 at (x, y), with its Metal5 and TopMetal1 pads."""
        m5 = TV1_SIZE / 2 + TV1_M5_ENC
        self.box(METAL[5], x - m5, y - m5, x + m5, y + m5)
        self.box(VIA[5], x - TV1_SIZE / 2, y - TV1_SIZE / 2, x + TV1_SIZE / 2, y + TV1_SIZE / 2)
        self.box(METAL[6], x - TM1_WIDTH / 2, y - TM1_WIDTH / 2, x + TM1_WIDTH / 2, y + TM1_WIDTH / 2)

    def label(self, net, metal, x, y):
        """A net's name on a metal, in the top cell: the text, and a pin shape under it."""
        n = METAL[metal][0]
        self.box((n, PIN_DT), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layout.layer(n, TEXT_DT)).insert(db.DText(net, db.DTrans(db.DVector(on_grid(x), on_grid(y)))))
        self.labels.append((net, metal, on_grid(x), on_grid(y)))

    def tie(self, x0, x1, y):
        """A substrate tie along x at y: Activ in pSD under a row of contacts, for the vss rail over it."""
        half = CONT_SIZE / 2 + TIE_ACT_ENC
        self.box(ACTIV, x0, y - half, x1, y + half)
        self.box(PSD, x0 - TIE_PSD_ENC, y - half - TIE_PSD_ENC, x1 + TIE_PSD_ENC, y + half + TIE_PSD_ENC)
        n = int((x1 - x0 - 2 * TIE_ACT_ENC - CONT_SIZE) / CONT_PITCH) + 1
        start = on_grid((x0 + x1) / 2 - (n - 1) * CONT_PITCH / 2)
        for k in range(n):
            cx = start + k * CONT_PITCH
            self.box(CONT, cx - CONT_SIZE / 2, y - CONT_SIZE / 2, cx + CONT_SIZE / 2, y + CONT_SIZE / 2)

    # ---- devices: each returns its terminals as boxes in the top cell's um
    def _variant(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self._variants:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"the kit's PCell {pcell} {params} drew nothing")
            self._variants[key] = cell
        return self._variants[key]

    def _place(self, name, model, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.devices.append((name, model))

    def _shapes(self, cell, layer, trans):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((trans * p.bbox().to_dtype(dbu) for p in region.each()), key=lambda b: (b.bottom, b.left))

    def npn(self, name, nx, xc, y):
        """npn13G2 with nx emitters, its emitters centred on xc, origin row at y. Base strip below, collector
        strip above, emitters joined on the PCell's Metal2 pad between them."""
        cell = self._variant("npn13G2", {"Nx": nx})
        trans = db.DTrans(db.DVector(on_grid(xc - (nx - 1) * NPN_EMITTER_PITCH / 2), on_grid(y)))
        self._place(name, "npn13G2", cell, trans)
        m1 = self._shapes(cell, METAL[1], trans)
        m2 = self._shapes(cell, METAL[2], trans)
        if len(m2) != 1 or len(m1) != nx + 2:
            raise RuntimeError(f"{name}: the npn13G2 PCell is not drawn as expected ({len(m1)} Metal1, {len(m2)} Metal2)")
        return {"B": m1[0], "C": m1[-1], "E": m2[0], "box": trans * cell.dbbox(), "x": xc}

    def rppd(self, name, w, l, x0, y0, along_x=False):
        """rppd of w x l um. Along y (default): body from (x0, y0) up, heads below and above. Along x: body
        from (x0, y0) rightwards, w tall, heads left and right. Returns the heads, low (or left) first."""
        cell = self._variant("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
        if along_x:
            trans = db.DTrans(1, False, db.DVector(on_grid(x0 + l), on_grid(y0)))   # 90 deg: body -l..0 in x
        else:
            trans = db.DTrans(db.DVector(on_grid(x0), on_grid(y0)))
        self._place(name, "rppd", cell, trans)
        heads = self._shapes(cell, METAL[1], trans)
        if len(heads) != 2:
            raise RuntimeError(f"{name}: the rppd PCell has {len(heads)} Metal1 heads")
        if along_x:
            heads.sort(key=lambda b: b.left)
        return heads

    def cmim(self, name, w, l, x0, y0):
        """cap_cmim of w x l um, MIM from (x0, y0). Returns (top plate on TopMetal1, bottom plate on Metal5)."""
        cell = self._variant("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
        trans = db.DTrans(db.DVector(on_grid(x0), on_grid(y0)))
        self._place(name, "cap_cmim", cell, trans)
        return self._shapes(cell, METAL[6], trans)[0], self._shapes(cell, METAL[5], trans)[0]


SUFFIX = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_value(text, params):
    """A SPICE number or {expression} of .params, in SI units (lengths in m)."""
    text = text.strip().strip("{}")

    def number(word):
        m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
        if not m:
            raise ValueError(f"not a number: {word}")
        return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)

    def term(match):
        word = match.group(0)
        if word in params:
            return repr(spice_value(params[word], params))
        return repr(number(word))

    expr = re.sub(r"[A-Za-z_][A-Za-z_0-9]*|[0-9.]+(?:e[-+]?\d+)?(?:meg|[fpnumk])?", term, text)
    if not re.fullmatch(r"[-+*/() 0-9.e']+", expr):
        raise ValueError(f"cannot evaluate {text}")
    try:
        return float(eval(expr, {"__builtins__": {}}))  # arithmetic on numbers only, checked above
    except (SyntaxError, ZeroDivisionError) as e:
        raise ValueError(f"cannot evaluate {text}: {e}") from None


def schematic():
    """(ports, {model: count}, {instance: {parameter: value in SI}}) of the subcircuit pi in spice/pi.sp."""
    text = re.sub(r"\n\+", " ", open(SCHEMATIC).read())
    m = re.search(r"(?ms)^\.subckt\s+pi\s+([^\n]*)\n(.*?)^\.ends", text)
    if not m:
        raise RuntimeError(f"{SCHEMATIC} holds no subcircuit pi")
    ports = m.group(1).split()
    params = {}
    for line in m.group(2).splitlines():
        if line.lower().startswith(".param"):
            params.update(re.findall(r"(\w+)=(\S+)", line.split(";")[0]))
    counts, sizes = {}, {}
    for line in m.group(2).splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = [w for w in words[1:] if "=" not in w][-1]
        counts[model] = counts.get(model, 0) + 1
        sizes[words[0]] = {k: spice_value(v, params) for k, v in (w.split("=", 1) for w in words if "=" in w)}
    return ports, counts, sizes


class Sizes:
    """The schematic's sizes in the units the drawing uses."""

    def __init__(self, sizes):
        self.sizes = sizes

    def res(self, name):
        """(w, l) in um of an rppd or cap_cmim."""
        v = self.sizes[name]
        return round(v["w"] * 1e6, 4), round(v["l"] * 1e6, 4)

    def nx(self, name):
        return int(round(self.sizes[name]["Nx"]))


def mid(box):
    """Centre of a box, on the grid."""
    return on_grid((box.left + box.right) / 2), on_grid((box.bottom + box.top) / 2)


def ymid(rail):
    return (rail[0] + rail[1]) / 2


def draw_rails(d):
    """vss, vcc rails and their substrate ties, the two vbt lanes, and the edge straps that join the floors."""
    for y0, y1 in (Y_VSS0, Y_VCC0, Y_VSS1, Y_VCC1):
        d.box(METAL[1], -X_EDGE, y0, X_EDGE, y1)
    for rail in (Y_VSS0, Y_VSS1):
        d.tie(-X_EDGE + 0.5, X_EDGE - 0.5, ymid(rail))
    for s in (-1, 1):
        for x, lo, hi, top, metal in ((X_VSS, ymid(Y_VSS0), ymid(Y_VSS1), 4, 4), (X_VCC, ymid(Y_VCC0), ymid(Y_VCC1), 4, 4),
                                      (X_VBT, Y_VBT0, Y_VBT1, 3, 3)):
            d.stack(s * x, lo, 1, top)
            d.stack(s * x, hi, 1, top)
            d.vwire(metal, s * x, lo, hi)
    d.hwire(1, -X_VBT, X_VBT, Y_VBT0)
    d.hwire(1, -X_VBT, X_VBT, Y_VBT1)
    d.label("vss", 1, 0.0, ymid(Y_VSS0))
    d.label("vcc", 1, 0.0, ymid(Y_VCC1))
    d.label("vbt", 1, 0.0, Y_VBT0)


def draw_core(d, z):
    """The eight core pairs (mirrored about x = 0), their base and cascode lanes, and the emitter straps."""
    core = {}
    for (name, c_net, b_net, _), xc in zip(CORE_ORDER, CORE_X):
        q = d.npn("x" + name, z.nx("x" + name), xc, Y_CORE)
        core[name] = q
        y_c = Y_CASN if c_net == "cas_n" else Y_CASP      # collector up to its cascode lane
        d.up(q["C"], xc, y_c)
        d.stack(xc, y_c, 1, 3)
        y_b = Y_BHI if b_net in ("bip", "bqp") else Y_BLO  # base down to its base lane
        d.down(q["B"], xc, y_b)
        d.stack(xc, y_b, 1, 3)
    for y_c, net in ((Y_CASN, "cas_n"), (Y_CASP, "cas_p")):
        d.hwire(3, CORE_X[0], CORE_X[-1], y_c)
        d.label(net, 3, CORE_X[0], y_c)
    # the two devices of a pair on one Metal2 strap, the tail wire down from its middle to the junction
    for k, tail in zip((0, 2, 4, 6), ("tip", "tin", "tqn", "tqp")):
        a, b = core[CORE_ORDER[k][0]]["E"], core[CORE_ORDER[k + 1][0]]["E"]
        ym = mid(a)[1]
        d.box(METAL[2], a.right - 0.2, ym - STRAP / 2, b.left + 0.2, ym + STRAP / 2)
        d.vwire(2, TAILS[tail], Y_TAILJ, ym)


def draw_keepalive(d, z):
    """A keep-alive npn under each tail (collector on the tail junction, base on the vbt lane), its emitter
    resistor along x below it (outer head on the vss rail), and the tail's pin wire down to the cell edge."""
    for tail, ka in (("tip", "ip"), ("tin", "in"), ("tqn", "qn"), ("tqp", "qp")):
        xt = TAILS[tail]
        s = -1 if xt < 0 else 1                    # outward
        q = d.npn("xqka_" + ka, z.nx("xqka_" + ka), xt, Y_KA)
        xe, xb = xt + s * KA_E_DX, xt - s * KA_E_DX
        # collector up to the tail junction, where the core strap (Metal2) and the pin wire (Metal3) meet
        d.up(q["C"], xt, Y_TAILJ)
        d.stack(xt, Y_TAILJ, 1, 3)
        d.vwire(3, xt, Y_TAILJ, Y_PIN)
        d.label(tail, 3, xt, Y_PIN)
        d.down(q["B"], xb, Y_VBT0)
        # emitter down on Metal2 to the resistor's inner head, centred under it
        w, l = z.res("xrka_" + ka)
        x_body = xe - HEAD_C - l if s < 0 else xe + HEAD_C
        heads = d.rppd("xrka_" + ka, w, l, x_body, Y_RKA, along_x=True)
        inner, outer = (heads[1], heads[0]) if s < 0 else heads
        yh = mid(inner)[1]
        d.vwire(2, xe, yh, q["E"].bottom + WIRE / 2)
        d.stack(xe, yh, 1, 2)
        d.box(METAL[1], outer.left, Y_VSS0[1] - 0.1, outer.right, outer.top)
        d.label("ka_" + ka, 2, xe, yh + LABEL_DY)


def draw_attenuators(d, z):
    """The I attenuator at the left edge and the Q attenuator, its mirror image, at the right edge: series
    arms along x (input heads outward), the shunt arm along y between their inner heads; inputs on Metal2
    to the cell edge, bases on Metal3 lanes to the core row."""
    for s, (rs_p, rs_n, rsh, inp, inn, bp, bn) in ((-1, ("xrsi_p", "xrsi_n", "xrshi", "ckip", "ckin", "bip", "bin")),
                                                   (1, ("xrsq_p", "xrsq_n", "xrshq", "ckqp", "ckqn", "bqp", "bqn"))):
        w, l = z.res(rs_p)
        x_body = s * ATT_X - l if s < 0 else s * ATT_X
        hp = d.rppd(rs_p, w, l, x_body, Y_ATT_P, along_x=True)
        hn = d.rppd(rs_n, *z.res(rs_n), x_body, Y_ATT_N, along_x=True)
        inner_p, outer_p = (hp[1], hp[0]) if s < 0 else hp
        inner_n, outer_n = (hn[1], hn[0]) if s < 0 else hn
        ws, ls = z.res(rsh)
        lo, hi = d.rppd(rsh, ws, ls, s * ATT_SH_X if s < 0 else s * ATT_SH_X - ws,
                        (Y_ATT_N + w + Y_ATT_P) / 2 - ls / 2)       # heads level with the arms' inner heads
        for head, arm in ((hi, inner_p), (lo, inner_n)):
            d.box(METAL[1], min(arm.left, head.left), head.bottom, max(arm.right, head.right), head.top)
        # bin/bqn from the shunt's low head, bip/bqp from its high head nearer the core, so that the low
        # lane passes under the end of the high one
        x_lo = s * (ATT_SH_X - ws + 0.9)
        x_hi = x_lo - s * 0.6
        d.stack(x_lo, Y_BLO, 1, 3)
        d.hwire(3, x_lo, CORE_X[3] if s < 0 else CORE_X[4], Y_BLO)
        d.stack(x_hi, mid(hi)[1], 1, 3)
        d.vwire(3, x_hi, mid(hi)[1], Y_BHI)
        d.hwire(3, x_hi, CORE_X[2] if s < 0 else CORE_X[5], Y_BHI)
        d.label(bn, 3, x_lo, Y_BLO)
        d.label(bp, 3, x_hi, Y_BHI)
        for head, pin in ((outer_p, inp), (outer_n, inn)):
            xh, yh = mid(head)
            d.stack(xh, yh, 1, 2)
            d.hwire(2, xh, s * (X_EDGE - 0.2), yh)
            d.label(pin, 2, s * (X_EDGE - 0.3), yh)


def draw_sum(d, z):
    """Cascodes (bases on vcc, emitters on their lanes), the sum node loads, csum between them, and the sum
    nodes' wires up to lb1."""
    for s, (qn, rn, lane, net) in ((-1, ("xqcas_n", "xrl_n", Y_CASN, "sum_n")), (1, ("xqcas_p", "xrl_p", Y_CASP, "sum_p"))):
        xc = s * CAS_X
        q = d.npn(qn, z.nx(qn), xc, Y_CAS)
        xb = xc + s * CAS_B_DX                      # base: inside the ring, Metal4 up to the core vcc rail
        d.down(q["B"], xb, Y_CASB)
        d.stack(xb, Y_CASB, 1, 4)
        d.vwire(4, xb, Y_CASB, ymid(Y_VCC0))
        d.stack(xb, ymid(Y_VCC0), 1, 4)
        xe = xc - s * CAS_E_DX                      # emitter down to its cascode lane
        d.vwire(2, xe, lane, q["E"].bottom + WIRE / 2)
        d.stack(xe, lane, 2, 3)
        w, l = z.res(rn)                            # collector up to the load, whose top head is on vcc
        bottom, top = d.rppd(rn, w, l, xc - w / 2, Y_RL)
        d.box(METAL[1], xc - 0.5, q["C"].bottom, xc + 0.5, bottom.top)
        inset = min(1.0, (top.right - top.left) / 4)   # head to vcc: half its width, at most 2 um
        d.box(METAL[1], top.left + inset, top.bottom, top.right - inset, Y_VCC0[0] + 0.2)
        d.stack(s * SUM_X, Y_SUMJ, 1, 5)            # the sum junction, on the stub's outer edge
        d.vwire(3, s * SUM_X, Y_SUMJ, Y_LA)         # up to lb1's base lane
        d.label(net, 1, xc, Y_SUMJ)
    cw, cl = z.res("xcsum")
    top_plate, bottom_plate = d.cmim("xcsum", cw, cl, -cw / 2, Y_CSUM - cl)
    # bottom plate (Metal5) is sum_n, joined on Metal5; top plate (TopMetal1) is sum_p, through TopVia1
    d.box(METAL[5], -SUM_X - PAD / 2, Y_SUMJ - PAD / 2, bottom_plate.left + 0.3, Y_SUMJ + PAD / 2)
    d.topvia(SUM_X, Y_SUMJ)
    d.box(METAL[6], top_plate.left, Y_SUMJ - TM1_WIDTH / 2 - 1.2, SUM_X + TM1_WIDTH / 2, Y_SUMJ + TM1_WIDTH / 2)


def draw_tail(d, z, tail, rt, rd, xt, xd):
    """A buffer tail: emitter resistor (bottom head on the vss rail), npn (base on the buffer vbt lane), and
    the degeneration resistor at xd over it (bottom head on the tail's collector). Returns the latter's top
    head and the names given to the tail's nodes."""
    w, l = z.res(rt)
    bottom, top = d.rppd(rt, w, l, xt - w / 2, Y_RT)
    d.box(METAL[1], bottom.left, Y_VSS1[1] - 0.1, bottom.right, bottom.top)
    q = d.npn(tail, z.nx(tail), xt, Y_TAIL)
    d.vwire(2, xt + TAIL_E_DX, mid(top)[1], q["E"].bottom + WIRE / 2)
    d.stack(xt + TAIL_E_DX, mid(top)[1], 1, 2)
    d.down(q["B"], xt - TAIL_E_DX, Y_VBT1)
    w, l = z.res(rd)
    d_bottom, d_top = d.rppd(rd, w, l, xd - w / 2, Y_RD)
    d.up(q["C"], xd, mid(d_bottom)[1])
    return d_top, (xd, mid(d_bottom)[1] - LABEL_DY), (xt + TAIL_E_DX, mid(top)[1] + LABEL_DY)


def draw_buffer(d, z):
    """lb1 (centre), lb2 and the emitter followers, their tails, loads and stage-to-stage wires."""
    pairs = {}
    for stage, devs, loads, xs in (("lb1", ("xqlb1_n", "xqlb1_p"), ("xrlb1_p", "xrlb1_n"), LB1_X),
                                   ("lb2", ("xqlb2_p", "xqlb2_n"), ("xrlb2_n", "xrlb2_p"), LB2_X)):
        d_top, at_t, at_te = draw_tail(d, z, f"xq{stage}_t", f"xr{stage}_t", f"xrd{stage}", xs, xs)
        d.label(stage + "_t", 1, *at_t)
        d.label(stage + "_te", 2, *at_te)
        ye = mid(d_top)[1]                          # the pair's emitters on one Metal2 bar over d_top
        xe = []
        for side, dev, load in zip((-1, 1), devs, loads):
            xc = xs + side * PAIR_PITCH / 2
            q = pairs[dev] = d.npn(dev, z.nx(dev), xc, Y_PAIR)
            xe.append(xc - side * PAIR_B_DX)
            d.vwire(2, xe[-1], ye, q["E"].bottom + WIRE / 2)
            w, l = z.res(load)                      # collector up to its load, the load's top head on vcc
            bottom, top = d.rppd(load, w, l, xc - w / 2, Y_LOAD)
            d.box(METAL[1], xc - 0.4, q["C"].bottom, xc + 0.4, bottom.top)
            d.box(METAL[1], top.left, top.bottom, top.right, Y_VCC1[0] + 0.2)
        d.hwire(2, xe[0], xe[1], ye)
        d.stack(xs, ye, 1, 2)
        d.label(stage + "_e", 2, xs, ye)
    for side, dev, rd, tail, rt, out, y_out in ((-1, "xqef_n", "xrdef_n", "xqef_nt", "xref_nt", "outn", Y_OUTN),
                                                (1, "xqef_p", "xrdef_p", "xqef_pt", "xref_pt", "outp", Y_OUTP)):
        xc = EF_X + side * PAIR_PITCH / 2
        d_top, at_t, at_te = draw_tail(d, z, tail, rt, rd, EF_TAIL_X[side > 0], xc)
        tnet = "ef_n_t" if side < 0 else "ef_p_t"
        d.label(tnet, 1, *at_t)
        d.label(tnet + "e", 2, *at_te)
        q = pairs[dev] = d.npn(dev, z.nx(dev), xc, Y_PAIR)
        x_e = xc - side * EF_E_DX                   # emitter: onto rdef's top head, and out at the right edge
        d.vwire(2, x_e, mid(d_top)[1], q["E"].bottom + WIRE / 2)
        d.stack(x_e, mid(d_top)[1], 1, 2)
        d.stack(x_e, y_out, 2, 3)
        d.hwire(3, x_e, X_EDGE - 0.2, y_out)
        d.label(out, 3, X_EDGE - 0.3, y_out)
        d.box(METAL[1], xc - 0.4, q["C"].bottom, xc + 0.4, Y_VCC1[0] + 0.2)   # collector on the top rail

    def base(dev, dx, y_lane, x_from):
        """dev's base stub down to its base lane, which runs from x_from."""
        xb = pairs[dev]["x"] + dx
        d.down(pairs[dev]["B"], xb, y_lane)
        d.stack(xb, y_lane, 1, 3)
        d.hwire(3, x_from, xb, y_lane)

    base("xqlb1_n", -PAIR_B_DX, Y_LA, -SUM_X)
    base("xqlb1_p", PAIR_B_DX, Y_LA, SUM_X)
    # stage to stage: from the collector stub up to Metal4, along, down on Metal3 between the stages to
    # the next stage's base lane; the p and n wires of a stage have equal lengths
    for src, y4, x_down, y_lane, dst, dx, net in (
            ("xqlb1_n", Y_M4A, X_LINK[0][0], Y_LA, "xqlb2_p", -PAIR_B_DX, "lb1_p"),
            ("xqlb1_p", Y_M4B, X_LINK[0][1], Y_LB, "xqlb2_n", PAIR_B_DX, "lb1_n"),
            ("xqlb2_p", Y_M4A, X_LINK[1][0], Y_LA, "xqef_n", -EF_B_DX, "lb2_n"),
            ("xqlb2_n", Y_M4B, X_LINK[1][1], Y_LB, "xqef_p", EF_B_DX, "lb2_p")):
        xs = pairs[src]["x"]
        d.stack(xs, y4, 1, 4)
        d.hwire(4, xs, x_down, y4)
        d.stack(x_down, y4, 3, 4)
        d.vwire(3, x_down, y_lane, y4)
        base(dst, dx, y_lane, x_down)
        d.label(net, 4, (xs + x_down) / 2, y4)


def draw(d, sizes):
    """Every device, wire and label of pi."""
    z = Sizes(sizes)
    draw_rails(d)
    draw_core(d, z)
    draw_keepalive(d, z)
    draw_attenuators(d, z)
    draw_sum(d, z)
    draw_buffer(d, z)


def self_check(d, ports, counts):
    """Raise unless the pad and gap sizes meet their rules, every port is labelled once, every label lies
    on its metal, and the devices drawn are those of the schematic, model for model."""
    if PAD < VIA_SIZE + 2 * VIA_ENDCAP or PAD * PAD < MX_AREA or GAP < max(M1_SPACE_WIDE, MX_SPACE_WIDE):
        raise RuntimeError("the via pad or the wire gap no longer meets the rules it is sized for")
    drawn = {}
    for _, model in d.devices:
        drawn[model] = drawn.get(model, 0) + 1
    if drawn != counts:
        raise RuntimeError(f"devices drawn {drawn} differ from the schematic's {counts}")
    names = [n for n, *_ in d.labels]
    missing = [p for p in ports if names.count(p) != 1]
    if missing:
        raise RuntimeError(f"ports not labelled exactly once in the top cell: {missing}")
    for net, metal, x, y in d.labels:
        region = db.Region(d.top.begin_shapes_rec(d.layout.layer(*METAL[metal])))
        if not region.interacting(db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(dbu))).count():
            raise RuntimeError(f"label {net} at ({x}, {y}) lies on no Metal{metal}")
    if len(d.labels) != len(set(names)):
        raise RuntimeError("a net is labelled twice")


def source_commit():
    """The short hash of the checked-out commit whose sources the picture is drawn from ('unknown' outside git)."""
    import subprocess
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=os.path.dirname(os.path.abspath(__file__)),
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write_png(d, path):
    """A small picture of the drawing (KLayout's view, the kit's layer colours), marked as generated."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(d.layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(path, PNG_SIZE[0], PNG_SIZE[1], 0, 0, 0, db.DBox(), False)
    # a PNG has no first line: its generator goes into a text chunk right after the header chunk
    data = open(path, "rb").read()
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    text = ("Comment\0Generated by layout/pi_layout.py --png (make layout_png): the drawn cell pi of the Lavrel "
            f"receive slice, drawn from the sources of commit {source_commit()}.").encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as f:
        f.write(data[:end] + chunk + data[end:])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="GDS file to write (build/layout/pi.gds)")
    ap.add_argument("--png", help="also write a PNG picture of the layout")
    args = ap.parse_args()
    load_kit()
    ports, counts, sizes = schematic()
    d = Drawing()
    draw(d, sizes)
    self_check(d, ports, counts)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    d.layout.write(args.gds, opts)
    bbox = d.top.dbbox()
    print(f"pi_layout: wrote {args.gds}: {bbox.width():.2f} x {bbox.height():.2f} um = "
          f"{bbox.width() * bbox.height():.0f} um2, {len(d.devices)} devices, {len(d.labels)} labels")
    if args.png:
        write_png(d, args.png)
        print(f"pi_layout: wrote {args.png}")


if __name__ == "__main__":
    main()
