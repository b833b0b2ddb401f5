# resonator.py -- layout of the achbpdsm resonator core (IHP SG13G2), klayout.db.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resonator.py
#      (make layout); writes build/layout/resonator.gds.
#
# What is drawn is read from the schematic (cells/resonator.sp and its children, flattened), so a
# change of sizes or counts there is redrawn by running this again. Devices are the kit's PCells
# (library SG13_dev), one instance each, parameters as strings.
#
# Floor plan: devices sit in rows by kind (NMOS, PMOS on vdda, PMOS on vddd, rppd, MIM). Every
# device pin is brought onto Metal2 and runs straight up (drains, sources, upper resistor ends,
# MIM bottom plates) or straight down (gates, lower resistor ends, MIM top plates) to a channel of
# Metal3 tracks, one track per net on that side of the row. Each track runs right to its net's
# Metal4 spine; the spines stand side by side to the right of the rows, and carry the port labels.
# Nothing is searched: every wire is a straight line between places the script already knows.
# A MOS of several fingers is strapped inside its own footprint (drains on Metal2, sources on
# Metal1 above the active), so one line a terminal leaves it.
#
# Matching: the OTA input pair is split in halves in one row, dummy A B B A dummy (common
#   centroid in x). C_n, C_p and C_q are unit MIMs (the schematic's U) in one array of columns: a
#   column is one capacitor's units with abutted bottom plates and strapped top plates; every
#   capacitor has an even number of columns a side, placed p at i and its mirror, n at i+1 and its
#   mirror (both sides' centroids at the centre); dummies on top of every column, a dummy column
#   at each end and a dummy row below, on vss.
# Y: the C_p bank MIMs and R_p stand in the array's row (n side left, p side right), so each Y
#   is one Metal3 track; Y is the node whose wiring moves Q most (design failures).
# Banks: each bank bit is drawn as ONE MIM of the bit's summed area (n x 1.2 x 1.2 um); LVS merges
#   the schematic's n parallel units.
# Debug: WIRES=yp,xp prints those nets' tracks and spines.
import os
import re
import math
import pya

ROOT = os.environ.get("ROOT", os.getcwd())
OUT = os.path.join(ROOT, "build", "layout", "resonator.gds")
TOP = "resonator"
ROW_W = 170.0          # um, a row is wrapped past this width
GAP = 1.6              # um between devices in a row
TRK = 0.8              # um, Metal3 track pitch (0.3 wide) and Metal4 spine pitch
W3 = 0.3
# nets whose wiring capacitance moves f0 and Q: their tracks and spines keep wider spaces
SENSITIVE = {"xp", "xn", "yp", "yn", "qp", "qn", "outp", "outn", "xota.o1n", "xota.o1p", "xota.zp", "xota.zn",
             "xota.cmc", "xota.cms", "xota.ct"}
# the OTA's CM-loop nodes: their spines nearest the rows (the loop latches with ~70 fF on them)
CMLOOP = ("xota.cmc", "xota.cms", "xota.ct")
SGAP_T = 2.0           # um, track pitch next to a sensitive net
SGAP_S = 4.0           # um, spine pitch next to a sensitive net
SGAP_O = 1.6           # um, spine pitch of the OTA's inner nets

# ---------------------------------------------------------------- schematic (flattened)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def num(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", s.strip())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def value(s, env):
    s = s.strip()
    if s.startswith("{"):
        expr = s[1:-1]
        expr = re.sub(r"(\d+(?:\.\d+)?)(u|n|f|p)\b", lambda m: repr(num(m.group(0))), expr)
        return float(eval(expr, {"max": max, "min": min, "floor": math.floor, "sqrt": math.sqrt}, dict(env)))
    return num(s)


def read_subckts(files):
    subs = {}
    for f in files:
        lines = []
        for raw in open(os.path.join(ROOT, f)):
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        cur = None
        for ln in lines:
            tok = ln.split()
            if tok[0].lower() == ".subckt":
                ports = [t for t in tok[2:] if "=" not in t]
                params = dict(t.split("=") for t in tok[2:] if "=" in t)
                cur = subs[tok[1]] = {"ports": ports, "params": params, "inst": []}
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur["inst"].append(tok)
    return subs


KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2, "cparasitic": 2}


def flatten(subs, name, prefix, netmap, env, out):
    sub = subs[name]
    for tok in sub["inst"]:
        iname = tok[0]
        args = [t for t in tok[1:] if "=" not in t]
        kw = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        model = args[-1]
        nets = [netmap.get(n, prefix + n) for n in args[:-1]]
        if model in KIT:
            p = {k: value(v, env) for k, v in kw.items()}
            out.append({"name": prefix + iname, "model": model, "nets": nets, "p": p})
        else:
            child = subs[model]
            cenv = {k: value(v, {}) for k, v in child["params"].items()}
            cenv.update({k: value(v, env) for k, v in kw.items()})
            flatten(subs, model, prefix + iname + ".", dict(zip(child["ports"], nets)), cenv, out)
    return out


SUBS = read_subckts(["cells/resonator.sp", "cells/resonet.sp", "cells/ota.sp", "cells/capbank.sp", "cells/capbank_bit.sp"])
PORTS = SUBS[TOP]["ports"]
DEVS = [d for d in flatten(SUBS, TOP, "", {p: p for p in PORTS}, {}, []) if d["model"] != "cparasitic"]

# ---------------------------------------------------------------- layout and layers
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(TOP)
L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
    "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "M4pin": (50, 2), "M4txt": (50, 25),
    "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0)}.items()}


def g(v):
    # the kit's 5 nm drawing grid
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def sq(layer, x, y, a, b=None):
    # a square (or a box) about a centre on the grid, so that vias keep their exact size
    b = a if b is None else b
    x, y = g(x), g(y)
    box(layer, x - a / 2, y - b / 2, x + a / 2, y + b / 2)


PCELLS = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


def um(v):
    return "%gu" % round(v * 1e6, 4)


# ---------------------------------------------------------------- devices as footprints with pins
# A footprint: cell, size (w, h, y0 below its origin), pins: (net, x, y, 'up'|'down', level)
# level 1 = the pin is on Metal1 (Via1 there), 5 = on Metal5 (Via4/3/2 stack).
class Fp:
    def __init__(self, name, kind, w, h, y0, draw, pins, well=None):
        self.name, self.kind, self.w, self.h, self.y0 = name, kind, w, h, y0
        self.draw, self.pins, self.well = draw, pins, well


def mos_fp(name, model, d, g, s, b, w, l, ng):
    kind = "nmos" if "nmos" in model else "pmos"
    if w / ng < 0.3e-6:
        # the kit's PCell draws no contacts on a finger under 0.3 um that is no multiple of 10 nm:
        # such a width goes to the 10 nm grid (0.282 -> 0.28 um, within LVS's 1 %)
        w = round(w / ng / 10e-9) * 10e-9 * ng
    c = pcell(kind, {"model": model, "w": um(w), "l": um(l), "ng": str(int(ng))})
    wf = w / ng
    lu = l * 1e6
    wfu = round(wf * 1e6, 3)
    # S/D strips of the PCell: x = 0.07 .. 0.23 then every (lu + 0.38) um (read back from the cell)
    strips = sorted({round(s_.bbox().left * ly.dbu, 3) for s_ in c.shapes(L["M1"]).each()})
    fingers = []
    for s_ in c.shapes(L["GatPoly"]).each():
        bb = s_.bbox()
        fingers.append((bb.left * ly.dbu, bb.right * ly.dbu, bb.bottom * ly.dbu))
    fingers = sorted(set(fingers))
    cx = (fingers[len(fingers) // 2][0] + fingers[len(fingers) // 2][1]) / 2
    pins = []
    pc = max(0.0, wfu - 0.32) + 0.16              # Via1 landings at the strips' upper ends
    strap = len(strips) > 2                       # several fingers: strapped in the device, one pin a net
    if strap:
        # drains: Via1 on each landing and a Metal2 strap through them; sources: the strips go on up
        # past the active to a Metal1 strap, one Via1 on it. Two Metal2 lines leave the device.
        drains = strips[1::2]
        pins.append((d, drains[-1] + 0.08, pc, "up", 2))
        pins.append((s, strips[0] - 0.2, wfu + 0.45, "up", 1))
    else:
        for i, x in enumerate(strips):
            net = s if i % 2 == 0 else d
            pins.append((net, x + 0.08, pc, "up", 1))
    pins.append((g, cx, -0.36, "down", 1))
    width = strips[-1] + 0.23 + (0.31 if kind == "pmos" else 0.0)

    def draw(x, y):
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
        for i, sx in enumerate(strips):
            sq("M1", x + sx + 0.08, y + pc, 0.29, 0.32)   # Via1 landing, area >= 0.09
            if strap and i % 2:
                sq("V1", x + sx + 0.08, y + pc, 0.19)
            elif strap:
                box("M1", x + sx, y + wfu - 0.1, x + sx + 0.16, y + wfu + 0.6)
        if strap:
            box("M2", x + drains[0] + 0.08 - 0.145, y + pc - 0.15, x + drains[-1] + 0.08 + 0.145, y + pc + 0.15)
            box("M1", x + strips[0] - 0.35, y + wfu + 0.3, x + strips[-1] + 0.16, y + wfu + 0.6)
        gl = min(fingers[0][0], cx - 0.15)
        gr = max(fingers[-1][1], cx + 0.15)
        box("GatPoly", x + gl, y - 0.51, x + gr, y - 0.18)
        for fl, fr, fb in fingers:           # fingers that stop short of the bar (narrow, dog-bone devices)
            box("GatPoly", x + fl, y - 0.2, x + fr, y + fb + 0.01)
        sq("Cont", x + cx, y - 0.36, 0.16)
        box("M1", x + cx - 0.165, y - 0.505, x + cx + 0.165, y - 0.215)   # 0.33 x 0.29: M1 area >= 0.09
    fp = Fp(name, kind, width, max(wfu, 0.29) + (0.65 if strap else 0.0), 0.6, draw, pins,
            well=b if kind == "pmos" else None)
    fp.strips, fp.wfu, fp.strap, fp.src = strips, wfu, strap, s
    return fp


def bankbit_fp(name, sw, dm, cap):
    """One bank bit as one footprint: a tie of its well (on X), the switch, the dummy and the MIM
    side by side, the floating node m (both sources and the MIM's bottom plate) joined inside on
    Metal1 and a via stack: m carries no track. (Drawn apart, each m had a track in two rows and a
    spine: 80-110 fF, 45 fF of it to the next bit's m, which broke the binary weights.)"""
    a = sw["nets"][0]                                   # X: the switch's drain and the well
    s_fp = mos(sw)
    d_fp = mos(dm)
    t_fp = tap_fp("tap", "ntap", a)
    w_, l_ = (round(cap["p"][k] / 5e-9) * 5e-9 for k in ("w", "l"))
    c_fp, off = mim_fp(cap["name"], cap["nets"][0], cap["nets"][1], w_, l_)
    m = sw["nets"][2]
    xs = g(t_fp.w + GAP)                               # switch origin (a row's tie spacing: NBL.a)
    xd = g(xs + s_fp.w + 0.8)                          # dummy origin
    xc = g(xd + d_fp.w + 1.0)                          # MIM footprint origin (its plate ring at +0.0)
    wm = max(s_fp.wfu, d_fp.wfu)
    yb = wm + (0.95 if (s_fp.strap or d_fp.strap) else 0.3)   # the m bar, above the devices' straps
    xstack = xc + 0.3                                  # on the bottom plate's ring (0.6 around the MIM)
    pins = [pp for pp in t_fp.pins]
    for fp_, x0 in ((s_fp, xs), (d_fp, xd)):
        pins += [(n, x0 + px, py, dr, lv) for n, px, py, dr, lv in fp_.pins if n != m]
    pins += [(n, xc + px, py, dr, lv) for n, px, py, dr, lv in c_fp.pins if n != m]
    # X's upward pins (tie, drains) end on a Metal2 bar above the m bar, which leaves downward at
    # the footprint's left edge: X keeps one channel (below the row), not two
    xup = [pp for pp in pins if pp[0] == a and pp[3] == "up"]
    pins = [pp for pp in pins if not (pp[0] == a and pp[3] == "up")]
    yx = yb + 0.75
    pins.append((a, -0.2, yx, "down", 2))

    def draw(x, y):
        t_fp.draw(x, y)
        s_fp.draw(x + xs, y)
        d_fp.draw(x + xd, y)
        c_fp.draw(x + xc + off, y)
        for fp_, x0 in ((s_fp, xs), (d_fp, xd)):
            if fp_.strap:                              # its source strap (M1) up to the bar, at its left end
                sx = x + x0 + fp_.strips[0] - 0.35
                box("M1", sx, y + fp_.wfu + 0.3, sx + 0.3, y + yb + 0.3)
                xl = sx
            else:                                      # the source strip (left) up to the bar
                sx = x + x0 + fp_.strips[0]
                box("M1", sx, y + fp_.wfu - 0.1, sx + 0.16, y + yb + 0.3)
                xl = sx
            if fp_ is s_fp:
                xbar = xl
        box("M1", xbar, y + yb, x + xstack + 0.2, y + yb + 0.3)
        for _, px, py, _, lv in xup:
            if lv == 1:
                sq("V1", x + px, y + py, 0.19)
            box("M2", x + px - 0.1, y + py - 0.145, x + px + 0.1, y + yx + 0.15)
        box("M2", x - 0.3, y + yx - 0.15, x + max(pp[1] for pp in xup) + 0.1, y + yx + 0.15)
        for lay, a_ in (("V1", 0.19), ("M2", 0.42), ("V2", 0.19), ("M3", 0.42), ("V3", 0.19),
                        ("M4", 0.42), ("V4", 0.19)):
            sq(lay, x + xstack, y + yb + 0.15, a_)
        # one well over the tie and both devices (on X)
        box("NWell", x - 0.5, y - 0.45, x + xd + d_fp.w + 0.2, y + max(s_fp.h, d_fp.h, 1.0) + 0.35)
    w = xc + c_fp.w
    h = max(c_fp.h, yx + 0.15, s_fp.h, d_fp.h)
    return Fp(name, "mim", w, h, max(c_fp.y0, s_fp.y0, t_fp.y0), draw, pins)


def rppd_fp(name, a, b, w, l):
    c = pcell("rppd", {"w": um(w), "l": um(l), "b": "0"})
    wu, lu = w * 1e6, l * 1e6
    if lu > 30.0:
        # a long one lies on its side (row height): R90 about the origin, ends at x = -lu-0.28 and +0.28
        pins = [(a, lu + 0.28 + 0.65, wu / 2, "up", 1), (b, -0.28 + 0.65, wu / 2, "up", 1)]

        def draw(x, y):
            top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(x + lu + 0.65, y))))
        return Fp(name, "rppd", lu + 1.3, wu + 0.4, 0.4, draw, pins)
    pins = [(a, wu / 2, -0.28, "down", 1), (b, wu / 2, lu + 0.28, "up", 1)]

    def draw(x, y):
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x + 0.2, y)))
    return Fp(name, "rppd", wu + 0.4, lu + 0.6, 0.65, draw, [(n, px + 0.2, py, dr, lv) for n, px, py, dr, lv in pins])


def mim_fp(name, top_net, bot_net, w, l):
    c = pcell("cmim", {"w": um(w), "l": um(l)})
    wu, lu = round(w * 1e6, 3), round(l * 1e6, 3)
    # bottom plate (Metal5, 0.6 um around the MIM): stack at its upper left corner
    # top plate (TopMetal1): a 1.64 um tab down to a Metal5 island below the plate, TopVia1 there
    tx = g(max(wu / 2, 0.82))
    tm = c.dbbox_per_layer(L["TM1"])           # the PCell's own top plate
    iy = -0.6 - 0.21 - 0.31
    # both plates leave downwards (toward the switches and the array's channel): a bottom plate
    # on X brought up over the array's height was a 340 um track (design failures)
    pins = [(bot_net, -0.3, -0.3, "down", 5), (top_net, tx, iy, "down", 5)]

    def draw(x, y):
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
        # the tab covers a small MIM's whole plate (its own TopMetal1 is narrower than 1.64 um)
        if wu < 3.0:
            box("TM1", x + min(tm.left, tx - 0.82), y + iy - 0.63, x + max(tm.right, tx + 0.82), y + tm.top)
        else:
            box("TM1", x + tx - 0.82, y + iy - 0.63, x + tx + 0.82, y + 0.91)
        sq("TV1", x + tx, y + iy, 0.42)
        sq("M5", x + tx, y + iy, 0.62)
    return Fp(name, "mim", wu + 1.2, lu + 0.6, 2.1, draw, [(n, px + 0.6, py, dr, lv) for n, px, py, dr, lv in pins]), 0.6


def tap_fp(name, kind, net):
    c = pcell("ptap1" if kind == "ptap" else "ntap1", {"w": "1u", "l": "1u"})

    def draw(x, y):
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x + 0.3, y)))
    return Fp(name, kind, 1.6, 1.0, 0.3, draw, [(net, 0.8, 0.5, "up", 1)])


def place_mim(fp_off):
    fp, off = fp_off
    d0 = fp.draw
    fp.draw = lambda x, y: d0(x + off, y)
    return fp


# ---------------------------------------------------------------- sort the flattened devices
def mos(dv, suffix="", w=None, ng=None, nets=None):
    d, g, s, b = nets or dv["nets"]
    return mos_fp(dv["name"] + suffix, dv["model"], d, g, s, b, w or dv["p"]["w"], dv["p"]["l"],
                  ng or dv["p"].get("ng", 1))


byname = {d["name"]: d for d in DEVS}
nrow, brow_n, prow_a, prow_d, rrow, mrow = [], [], [], [], [], []
prow_x = {}          # bank switches: PMOS in wells tied to their own X (one row, one well a net)
pair = [byname.pop("xota.xmn_1p"), byname.pop("xota.xmn_1n")]
units = {}
# bank bits: switch, dummy and MIM of each bit drawn together (bankbit_fp)
bits = {}
for nm in list(byname):
    mm = re.match(r"(.*\.xb\d)\.(xmps|xmpd|xcb)$", nm)
    if mm:
        bits.setdefault(mm.group(1), {})[mm.group(2)] = byname.pop(nm)
for nm, bd in sorted(bits.items()):
    mrow.append(bankbit_fp(nm, bd["xmps"], bd["xmpd"], bd["xcb"]))
for dv in byname.values():
    if dv["model"] == "sg13_lv_nmos":
        (brow_n if ".xb" in dv["name"] else nrow).append(mos(dv))
    elif dv["model"] == "sg13_lv_pmos":
        b_ = dv["nets"][3]
        (prow_d if b_ == "vddd" else prow_a if b_ == "vdda" else prow_x.setdefault(b_, [])).append(mos(dv))
    elif dv["model"] == "rppd":
        a_, b_ = dv["nets"][0], dv["nets"][1]
        if b_ in ("yp", "yn"):            # R_p: its Y end down, into the array's channel (one track)
            a_, b_ = b_, a_
        rrow.append(rppd_fp(dv["name"], a_, b_, dv["p"]["w"], dv["p"]["l"]))
    elif dv["model"] == "cap_cmim":
        m = int(dv["p"].get("m", 1))
        if ".xcu" in dv["name"]:              # a bank bit: one MIM of the summed area
            a = math.sqrt(m * dv["p"]["w"] * dv["p"]["l"])
            a = round(a / 5e-9) * 5e-9                  # on the 5 nm grid: area within 0.3 %
            mrow.append(place_mim(mim_fp(dv["name"], dv["nets"][0], dv["nets"][1], a, a)))
        elif m > 1:                           # C_n, C_p, C_q: unit array
            units[dv["name"]] = dv
        else:                                 # a bank bit or the fine term: one MIM, sides on the 5 nm grid
            w_, l_ = (round(dv["p"][k] / 5e-9) * 5e-9 for k in ("w", "l"))
            mrow.append(place_mim(mim_fp(dv["name"], dv["nets"][0], dv["nets"][1], w_, l_)))

# input pair: dummy A B B A dummy, each half ng/2 fingers
p1, p2 = pair
half_w, half_ng = p1["p"]["w"] / 2, p1["p"]["ng"] // 2
fw = p1["p"]["w"] / p1["p"]["ng"]
dummy = lambda k: mos_fp("xota.dummy%d" % k, p1["model"], "vss", "vss", "vss", "vss", fw, p1["p"]["l"], 1)
pairrow = [dummy(0), mos(p1, "#a", half_w, half_ng), mos(p2, "#a", half_w, half_ng),
           mos(p2, "#b", half_w, half_ng), mos(p1, "#b", half_w, half_ng), dummy(1)]


# unit MIM array in columns. A column is k units of one capacitor stacked with their Metal5 bottom
# plates abutted (one plate) and their TopMetal1 top plates strapped, so the array holds no wire;
# each column brings its two plates down to the channel below. Every capacitor has an even number
# of columns a side; the p column of a pair stands at i and at its mirror, the n column at i+1
# and its mirror (both centroids at the array's centre in x). Dummies: units on top of every
# column up to the array's height plus one, a dummy column at each end and a dummy row below, all
# with both plates on vss.
UP = 5.8                 # unit pitch in a column (Metal5 abutted: 4.6 + 2 x 0.6)
CP = 6.1                 # column pitch (TopMetal1 plates 2.32 apart, Metal5 0.3)
HMAX = 20                # units in the tallest column (tall columns: a narrow array, short tracks)
XGAP = 1.5               # more between columns of opposite sides (outp and outn plates side by side)


def dummy_stack(x, y, n, pins):
    """n abutted dummy units from (x, y) up, both plates on vss (TopVia1 above the last unit)."""
    c = pcell("cmim", {"w": "4.6u", "l": "4.6u"})
    for i in range(n):
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y + i * UP)))
    yt = y + (n - 1) * UP
    box("M5", x - 0.6, yt + 5.2, x + 5.2, yt + 5.6)                 # room for the TopVia1
    box("TM1", x + 0.41, y + 0.41, x + 4.19, yt + 5.1 + 0.63)
    sq("TV1", x + 2.3, yt + 5.1, 0.42)
    pins.append(("vss", x + 4.9, y + 0.3, "down", 5))


def unit_array(which):
    # a capacitor's side is its name's last letter (xcnp/xcnn, xcpp/xcpn, xcqp/xcqn)
    side = {sd: sorted([u for u in units.values() if u["name"].endswith(sd)], key=lambda u: u["name"])
            for sd in "pn"}
    # columns per capacitor (even), units per column (as even as possible, at most HMAX)
    kinds = []
    for up, un in zip(side["p"], side["n"]):
        m = int(up["p"]["m"])
        ncol = 2
        while -(-m // ncol) > HMAX:
            ncol += 2
        counts = [m // ncol + (1 if i < m % ncol else 0) for i in range(ncol)]
        kinds.append((up, un, counts))
    # each capacitor is its own common-centroid group of columns, p n n p (both sides' centroids
    # at the group's centre), the groups side by side in the order asked: a net spans its own
    # capacitor's group, not the array (Y: the C_p group and its bank only)
    kinds = sorted([k for k in kinds if any("." + q in k[0]["name"] for q in which)],
                   key=lambda k: ["." + q in k[0]["name"] for q in which].index(True))
    cols = []
    for up, un, counts in kinds:
        for a, b in zip(counts[0::2], counts[1::2]):
            cols += [(up, a), (un, a), (un, b), (up, b)]
    ncols = len(cols)
    H = max(k for _, k in cols)
    pins = []
    ybot = 9.4                                   # a dummy row below the columns
    c = pcell("cmim", {"w": "4.6u", "l": "4.6u"})
    drawn = []
    xcol, x = [], 0.6
    for ci in range(-1, ncols + 1):
        xcol.append(x)
        nxt = cols[ci + 1] if ci + 1 < ncols else None
        cur = cols[ci] if 0 <= ci < ncols else None
        apart = cur and nxt and cur[0]["nets"][1] != nxt[0]["nets"][1]
        x += CP + (XGAP if apart else 0.0)
    for ci in range(-1, ncols + 1):
        x = xcol[ci + 1]
        drawn.append(("drow", x, 0.6))
        if ci < 0 or ci >= ncols:
            drawn.append(("dcol", x, ybot + 0.6, H + 1))
            continue
        u, k = cols[ci]
        drawn.append(("col", x, ybot + 0.6, u, k, H - k + 1))
    width = xcol[-1] + CP
    height = ybot + 0.6 + H * UP + 0.3 + UP + 0.6

    def draw(x0, y0):
        for d in drawn:
            if d[0] == "drow":
                dummy_stack(x0 + d[1], y0 + d[2], 1, [])
            elif d[0] == "dcol":
                dummy_stack(x0 + d[1], y0 + d[2], d[3], [])
            else:
                _, x, y, u, k, nd = d
                for i in range(k):
                    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x0 + x, y0 + y + i * UP)))
                    if i:
                        box("TM1", x0 + x + 1.48, y0 + y + (i - 1) * UP + 4.0, x0 + x + 3.12, y0 + y + i * UP + 0.6)
                box("TM1", x0 + x + 1.48, y0 + y - 1.75, x0 + x + 3.12, y0 + y + 0.6)   # tab to the island
                sq("TV1", x0 + x + 2.3, y0 + y - 1.12, 0.42)
                sq("M5", x0 + x + 2.3, y0 + y - 1.12, 0.62)
                dummy_stack(x0 + x, y0 + y + k * UP + 0.3, nd, [])
    for d in drawn:
        if d[0] == "drow":
            pins.append(("vss", d[1] + 4.9, d[2] + 0.3, "down", 5))
        elif d[0] == "dcol":
            pins.append(("vss", d[1] + 4.9, d[2] + 0.3, "down", 5))
        else:
            _, x, y, u, k, nd = d
            pins.append((u["nets"][1], x - 0.3, y - 0.3, "down", 5))      # bottom plate (Metal5)
            pins.append((u["nets"][0], x + 2.3, y - 1.12, "down", 5))     # top plate (island)
            pins.append(("vss", x + 4.9, y + k * UP + 0.3 + 0.3, "down", 5))  # its dummies
    return [Fp("units", "mim", width, height, 0.0, draw, pins)]


# ---------------------------------------------------------------- rows
def wrap(fps, first=None):
    rows, cur, x = [], [], 0.0
    for fp in fps:
        if cur and x + fp.w > ROW_W:
            rows.append(cur)
            cur, x = [], 0.0
        cur.append(fp)
        x += fp.w + GAP
    if cur:
        rows.append(cur)
    return rows


def with_tap(rows, kind, net, every=14.0):
    # a tie at the row start and wherever the next device would end more than `every` um past
    # the last tie (LU.a, LU.b: every active within 20 um of a tie), and one at the row end
    out = []
    for r in rows:
        new, x = [tap_fp("tap", kind, net)], 0.0
        for fp in r:
            if x + fp.w > every:
                new.append(tap_fp("tap", kind, net))
                x = 0.0
            new.append(fp)
            x += fp.w + GAP
        new.append(tap_fp("tap", kind, net))
        out.append(new)
    return out


def near_spines(f):
    # the OTA's devices, then those on X, Y and the tap, go to the rows' right ends, beside the
    # spines: short tracks (the OTA's CM loop fails with ~200 fF on cmc and cms, design failures)
    # devices on X rightmost of all (X has a track in six rows; the OTA's next)
    return (any(p[0] in ("xp", "xn") for p in f.pins), f.name.startswith("xota."),
            sum(1 for p in f.pins if p[0] in SENSITIVE and not p[0].startswith("out")), f.name)


nrow.sort(key=near_spines)
prow_a.sort(key=near_spines)
prow_d.sort(key=near_spines)
rrow.sort(key=near_spines)
mrow.sort(key=near_spines)
brow_n.sort(key=near_spines)
# Rows from the bottom: bank switches (PMOS on vddd with the code inverters, NMOS), bank MIMs, the
# unit array, resistors, the OTA's input pair, the PMOS on vdda (X's CM sources), the other NMOS. X and Y, the
# nodes that every picofarad of wiring moves, then span only the lower rows.
ROWS = []
ROWS += [("pmos", r) for r in with_tap(wrap(prow_d), "ntap", "vddd")]
ROWS += [("nmos", r) for r in with_tap(wrap(brow_n), "ptap", "vss")]
for wnet in sorted(prow_x):                # the bank switches, a row (and its well) for each X
    prow_x[wnet].sort(key=near_spines)
    ROWS += [("pmos", r) for r in with_tap(wrap(prow_x[wnet]), "ntap", wnet)]
# Y's neighbours join the array's row, at its right end (beside the spines): the C_p bank MIMs
# (top plates on Y) and R_p, so Y is one track in the array's channel and needs no spine
on_y = lambda f: any(p[0] in ("yp", "yn") for p in f.pins)
yrow = [f for f in mrow if on_y(f)] + [f for f in rrow if on_y(f)]
mrow = [f for f in mrow if not on_y(f)]
rrow = [f for f in rrow if not on_y(f)]
ROWS += [("mim", r) for r in wrap(mrow)]
# (the n side's to the left of the array, the p side's to the right: each Y track spans half)
# each side: R_p outermost, the bank MSB to LSB, cpf (on X) innermost, next to the C_p group
yorder = lambda f: (f.kind == "mim", ".xcf" in f.name, -len(f.name), f.name)
yleft = sorted([f for f in yrow if any(p[0] == "yn" for p in f.pins)], key=yorder)
yright = sorted([f for f in yrow if any(p[0] == "yp" for p in f.pins)], key=yorder)[::-1]
# the n side's Y (R_p, bank, cpf), C_p, the p side's Y, then C_n and C_q (the tap) beside the spines
ROWS += [("mim", yleft + unit_array(["xcp"]) + yright + unit_array(["xcn", "xcq"]))]
ROWS += [("res", r) for r in with_tap(wrap(rrow), "ptap", "vss", every=1e9)]
ROWS += [("nmos", r) for r in with_tap([pairrow], "ptap", "vss")]
ROWS += [("pmos", r) for r in with_tap(wrap(prow_a), "ntap", "vdda")]
ROWS += [("nmos", r) for r in with_tap(wrap(nrow), "ptap", "vss")]

# ---------------------------------------------------------------- place rows, stubs and tracks
tracks = {}          # net -> list of (y, xmin, xmax)
y = 0.0
xmax_all = 0.0


def channel(pins, y_edge, direction):
    """Tracks for the nets of these pins, stacked away from the row edge; returns (height, {net: y})."""
    nets = []
    # the sensitive nets' tracks nearest the row (shortest stubs), then the rest by first pin
    for p in sorted(pins, key=lambda p: (p[0] not in SENSITIVE, p[1])):
        if p[0] not in nets:
            nets.append(p[0])
    ys = {}
    off = 0.9
    for i, n in enumerate(nets):
        if n in SENSITIVE and i:
            off += SGAP_T - TRK
        ys[n] = y_edge + direction * off
        off += SGAP_T if n in SENSITIVE else TRK
    return off + 0.5, ys


def stub(net, x, yp, level, yt):
    # the pin's via stack, a Metal2 line to the track, Via2 there
    x, yp, yt = g(x), g(yp), g(yt)
    if level == 1:
        sq("V1", x, yp, 0.19)
    elif level == 2:
        pass                                      # already on Metal2 (a device's strap)
    else:
        sq("V4", x, yp, 0.19)
        sq("M4", x, yp, 0.42)
        sq("V3", x, yp, 0.19)
        sq("M3", x, yp, 0.42)
        sq("V2", x, yp, 0.19)
    lo, hi = min(yp, yt) - 0.145, max(yp, yt) + 0.145
    box("M2", x - 0.1, lo, x + 0.1, hi)
    sq("V2", x, yt, 0.19)
    tracks.setdefault(net, []).append((yt, x, x))


# rows flush right, against the spines
WMAX = max(sum(g(fp.w) + GAP for fp in row) for kind, row in ROWS)
for kind, row in ROWS:
    # bottom channel (pins going down), then the row, then the top channel (pins going up)
    x = x_start = g(WMAX - sum(g(fp.w) + GAP for fp in row))
    placed = []
    for fp in row:
        placed.append((fp, g(x)))
        x = g(x) + fp.w + GAP
    xmax_all = max(xmax_all, x)
    down = [(n, x0 + px, py, lv) for fp, x0 in placed for n, px, py, dr, lv in fp.pins if dr == "down"]
    up = [(n, x0 + px, py, lv) for fp, x0 in placed for n, px, py, dr, lv in fp.pins if dr == "up"]
    y0 = max(fp.y0 for fp in row)
    hb, ysb = channel(down, 0.0, -1)
    base = g(y + hb + y0)                   # device origins
    for n, px, py, lv in down:
        stub(n, px, base + py, lv, base - y0 + ysb[n])
    htop = max(fp.h for fp in row)
    ht, yst = channel(up, 0.0, 1)
    for n, px, py, lv in up:
        stub(n, px, base + py, lv, base + htop + yst[n])
    for fp, x0 in placed:
        fp.draw(x0, base)
        if os.environ.get("PLACES"):
            print("place %s at %.2f %.2f %s" % (fp.name, x0, base, [p[0] for p in fp.pins]))
    if kind == "pmos":
        box("NWell", x_start - 0.5, base - 0.45, x + 0.2, base + htop + 0.35)
    y = base + htop + ht
H = y

# ---------------------------------------------------------------- spines and labels
# sensitive spines nearest the rows (short tracks), each with wide spaces; the rest after them
# X first (it has a track in six rows, the most of any sensitive net), then the OTA's CM loop
nets = sorted(tracks, key=lambda n: (n not in ("xp", "xn"), n not in CMLOOP, n not in SENSITIVE,
                                     not n.startswith("xota."), n))
xs0 = xmax_all + 3.0
spine_x = {}
k = 0
sx = xs0 - TRK
prev = None
for n in nets:
    ys = sorted({t[0] for t in tracks[n]})
    if len(ys) == 1 and n not in PORTS:
        # one track only: no spine needed
        xs = [t[1] for t in tracks[n]]
        box("M3", min(xs) - 0.25, ys[0] - W3 / 2, max(xs) + 0.25, ys[0] + W3 / 2)
        continue
    sx += SGAP_S if (n in SENSITIVE or prev in SENSITIVE) else (SGAP_O if n.startswith("xota.") else TRK)
    prev = n
    k += 1
    spine_x[n] = sx
    for yt in ys:
        xs = [t[1] for t in tracks[n] if t[0] == yt]
        box("M3", min(xs) - 0.25, yt - W3 / 2, sx + 0.25, yt + W3 / 2)
        sq("V3", sx, yt, 0.19)
    box("M4", sx - W3 / 2, ys[0] - 0.3, sx + W3 / 2, max(ys[-1], ys[0] + 1.0) + 0.3)
    if n in PORTS:
        yl = ys[0]
        box("M4pin", sx - W3 / 2, yl - 0.3, sx + W3 / 2, yl + 0.7)
        top.shapes(L["M4txt"]).insert(pya.DText(n, pya.DTrans(sx, yl + 0.2)))
missing = [p for p in PORTS if p not in spine_x]
if missing:
    raise SystemExit("ports with no pin in the layout: %s" % missing)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
top.flatten(True) if os.environ.get("FLAT") else None
ly.write(OUT)
print("resonator: %d devices, %d rows, %d spines, %.1f x %.1f um -> %s" %
      (len(DEVS), len(ROWS), len(spine_x), sx + 1.0, H, OUT))
if os.environ.get("WIRES"):
    for n in os.environ["WIRES"].split(","):
        for yt in sorted({t[0] for t in tracks[n]}):
            xs = [t[1] for t in tracks[n] if t[0] == yt]
            print("%s track y=%.1f from x=%.1f to %.1f (%d stubs)" % (n, yt, min(xs), spine_x.get(n, max(xs)), len(xs)))
        print("%s spine x=%.1f" % (n, spine_x.get(n, -1)))
