# resonator -- floor plan of the resonator core (IHP SG13G2), klayout.db
# Run: make gds; writes build/layout/resonator.gds.
#
# By hand, to architecture and budgets, section 5: two mirrored halves, each the network at one
# virtual ground X, the OTA between them, the code inverters and the CM source under the OTA.
# A half, bottom to top: channel CN; the C_n bank between R_in (outer end) and R_n; the C_p bank
# upside down after R_q; channel A; the unit array (the tap's C_q at the outer end, then C_n and C_p
# interleaved n p p n p p p p n p p n, a vss strip between a C_n and a C_p column), cpf and R_p.
# Its inner strip holds the Metal4 lines to the OTA and to the centre.
# Sizes are read from the schematic; placements are explicit coordinates of named groups; each
# channel's tracks are listed by hand and every pin drops straight to its net's track.
import math
import os
import re
import pya

ROOT = os.environ.get("ROOT", os.getcwd())
OUT = os.path.join(ROOT, "build", "layout", "resonator.gds")
TOP = "resonator"
GAP = 1.6              # um between devices in a row
TRK = 0.8              # um, Metal3 track pitch (0.3 wide)
W3 = 0.3
# ---------------------------------------------------------------- device sizes from the schematic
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
CUR = [top]          # the cell drawn into
L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
    "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "M4pin": (50, 2), "M4txt": (50, 25),
    "M3pin": (30, 2), "M3txt": (30, 25), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0)}.items()}

def g(v):
    # the kit's 5 nm drawing grid
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    CUR[0].shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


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
        CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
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
    side by side; the floating node m (both sources and the MIM's bottom plate) joined inside on
    Metal1 and a via stack, so m has no track (its wiring would load the binary weights)."""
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
            CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(x + lu + 0.65, y))))
        return Fp(name, "rppd", lu + 1.3, wu + 0.4, 0.4, draw, pins)
    pins = [(a, wu / 2, -0.28, "down", 1), (b, wu / 2, lu + 0.28, "up", 1)]

    def draw(x, y):
        CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x + 0.2, y)))
    return Fp(name, "rppd", wu + 0.4, lu + 0.6, 0.65, draw, [(n, px + 0.2, py, dr, lv) for n, px, py, dr, lv in pins])


def mim_fp(name, top_net, bot_net, w, l):
    c = pcell("cmim", {"w": um(w), "l": um(l)})
    wu, lu = round(w * 1e6, 3), round(l * 1e6, 3)
    # bottom plate (Metal5, 0.6 um around the MIM): stack at its upper left corner
    # top plate (TopMetal1): a 1.64 um tab down to a Metal5 island below the plate, TopVia1 there
    tx = g(max(wu / 2, 0.82))
    tm = c.dbbox_per_layer(L["TM1"])           # the PCell's own top plate
    iy = -0.6 - 0.21 - 0.31
    # both plates leave downwards, toward the row's channel
    pins = [(bot_net, -0.3, -0.3, "down", 5), (top_net, tx, iy, "down", 5)]

    def draw(x, y):
        CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))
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
        CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x + 0.3, y)))
    return Fp(name, kind, 1.6, 1.0, 0.3, draw, [(net, 0.8, 0.5, "up", 1)])


def place_mim(fp_off):
    fp, off = fp_off
    d0 = fp.draw
    fp.draw = lambda x, y: d0(x + off, y)
    return fp


def mos(dv, suffix="", w=None, ng=None, nets=None):
    d, g_, s_, b = nets or dv["nets"]
    return mos_fp(dv["name"] + suffix, dv["model"], d, g_, s_, b, w or dv["p"]["w"], dv["p"]["l"],
                  dv["p"].get("ng", 1))

# ---------------------------------------------------------------- devices of one side, by name
DEV = {d["name"]: d for d in DEVS}


def bank_bits(bank):
    """The eight bit footprints of a bank (xbnp, xbpn, ...), LSB first."""
    return [bankbit_fp(f"{bank}.xb{k}", DEV[f"{bank}.xb{k}.xmps"], DEV[f"{bank}.xb{k}.xmpd"],
                       DEV[f"{bank}.xb{k}.xcb"]) for k in range(8)]


def rchain_fp(name, nets, seg):
    """n rppd segments standing side by side, joined end to end by Metal1 at alternate ends;
    pins at the free ends: nets[0] below the first, nets[1] at the last (below for even n)."""
    d = DEV[seg[0]]
    n = len(seg)
    w, l_ = d["p"]["w"], d["p"]["l"]
    one = rppd_fp(name, nets[0], nets[1], w, l_)
    pitch = g(one.w + RGAP)
    lo = one.pins[0][2]                               # contact centres, bottom and top
    hi = one.pins[1][2]
    px = one.pins[0][1]
    last = (n - 1) * pitch + px
    pins = [(nets[0], px, lo, "down", 1), (nets[1], last, hi if n % 2 else lo, "up" if n % 2 else "down", 1)]

    def draw(x, y):
        for i in range(n):
            one.draw(x + i * pitch, y)
            if i < n - 1:
                yy = lo if i % 2 else hi
                box("M1", x + i * pitch + px - 0.2, y + yy - 0.2, x + (i + 1) * pitch + px + 0.2, y + yy + 0.2)
    return Fp(name, "rppd", (n - 1) * pitch + one.w, one.h, one.y0, draw, pins)


# ---------------------------------------------------------------- rows, channels and wires
TRACKS = {}          # (channel, net) -> [y, xmin, xmax]


def place(fps, x0, base, gaps=None):
    """Footprints left to right from x0, origins at y = base; returns absolute pins and the end x."""
    pins, x = [], x0
    for i, fp in enumerate(fps):
        fp.draw(g(x), base)
        pins += [(n, g(x) + px, base + py, dr, lv) for n, px, py, dr, lv in fp.pins]
        x = g(x) + fp.w + (gaps[i] if gaps else GAP)
    return pins, x


def tracks(ch, y_edge, order, direction=-1):
    """Metal3 tracks of a channel beside a row edge, in the order given from the edge outwards
    ('' is a wider space); returns the channel's far edge."""
    off = 0.9
    for n in order:
        if not n:
            off += 1.2
            continue
        TRACKS[(ch, n)] = [g(y_edge + direction * off), 1e9, -1e9]
        off += TRK
    return g(y_edge + direction * (off + 0.5))


def drop(ch, pins, face):
    """Each pin facing the channel goes on Metal2 to its net's track (Via2 there)."""
    for n, x, y, dr, lv in pins:
        if dr != face:
            continue
        if (ch, n) not in TRACKS:
            raise RuntimeError(f"channel {ch}: no track for {n} (pin at {x:.2f}, {y:.2f})")
        x, y, yt = g(x), g(y), TRACKS[(ch, n)][0]
        if lv == 1:
            sq("V1", x, y, 0.19)
        elif lv == 5:
            for lay, a in (("V4", 0.19), ("M4", 0.42), ("V3", 0.19), ("M3", 0.42), ("V2", 0.19)):
                sq(lay, x, y, a)
        y1, y2 = min(y, yt) - 0.145, max(y, yt) + 0.145
        for n2, x2, a2, b2 in STUBS:
            if n2 != n and abs(x2 - x) < 0.42 and a2 < y2 + 0.21 and y1 < b2 + 0.21:
                CLASH.append((ch, n, n2, round(x, 2), round(y1, 2)))
        STUBS.append((n, x, y1, y2))
        box("M2", x - 0.1, y1, x + 0.1, y2)
        near = [v for v in VIAS.get((ch, n), []) if abs(v - x) < 0.45]
        if near:                                   # a via of the same net beside it: share it
            box("M2", min(near[0], x) - 0.1, yt - 0.145, max(near[0], x) + 0.1, yt + 0.145)
        else:
            sq("V2", x, yt, 0.19)
            VIAS.setdefault((ch, n), []).append(x)
        reach(ch, n, x)


STUBS, CLASH, VIAS = [], [], {}


def reach(ch, net, x):
    t = TRACKS[(ch, net)]
    t[1], t[2] = min(t[1], x), max(t[2], x)


def vline(net, x, chans, layer="M4", ends=()):
    """A vertical line on Metal4 at x through the tracks of net in the channels given (Via3 at
    each), and on to the extra y values in ends."""
    ys = [TRACKS[(c, net)][0] for c in chans] + list(ends)
    for c in chans:
        reach(c, net, x)
        sq("V3", x, TRACKS[(c, net)][0], 0.19)
    box(layer, x - W3 / 2, min(ys) - 0.3, x + W3 / 2, max(ys) + 0.3)


def draw_tracks():
    for (ch, n), (y, x1, x2) in TRACKS.items():
        if x1 <= x2:
            box("M3", x1 - 0.25, y - W3 / 2, x2 + 0.25, y + W3 / 2)


# ---------------------------------------------------------------- the unit array at one X
UP = 5.8                 # unit pitch in a column (Metal5 plates abutted: 4.6 + 2 x 0.6)
CP = 6.1                 # column pitch (TopMetal1 plates 2.32 apart, Metal5 0.3)
SHIELD = 1.2             # more between a C_n and a C_p column: a vss Metal5 strip in the gap


def unit_array(cols, H):
    """Columns of unit MIMs (left to right): (kind, top net, bottom net, units); kind 'n' or 'p';
    H units high with dummies on top, a dummy column at each end and a dummy row below, on vss.
    Between a C_n column (bottom plate on V_o) and a C_p column (bottom plate on X) a vss strip on
    Metal5 keeps V_o's plate edge off X's. Every pin faces down. Returns (w, h, draw, pins)."""
    c = pcell("cmim", {"w": "4.6u", "l": "4.6u"})
    ybot = 9.4
    xs, x = [], 0.6
    full = [("d", "vss", "vss", 0)] + cols + [("d", "vss", "vss", 0)]
    shields = []
    for i, col in enumerate(full):
        xs.append(x)
        nxt = full[i + 1] if i + 1 < len(full) else None
        if nxt and {col[0], nxt[0]} == {"n", "p"}:
            shields.append(x + 5.2 + SHIELD / 2 + 0.15)
            x += CP + SHIELD
        else:
            x += CP
    width = x - CP + 5.8
    height = ybot + 0.6 + H * UP + 0.3 + UP + 0.6
    pins = []
    for x_, col in zip(xs, full):
        pins.append(("vss", x_ + 4.9, 0.6 + 0.3, "down", 5))              # the dummy row's unit
        if col[0] == "d":
            pins.append(("vss", x_ + 4.9, ybot + 0.6 + 0.3, "down", 5))
            continue
        k = col[3]
        pins.append((col[2], x_ - 0.3, ybot + 0.6 - 0.3, "down", 5))      # bottom plate
        pins.append((col[1], x_ + 2.3, ybot + 0.6 - 1.12, "down", 5))     # top plate (island)
        pins.append(("vss", x_ + 4.9, ybot + 0.6 + k * UP + 0.6, "down", 5))
    for sx in shields:
        pins.append(("vss", sx, ybot + 0.6 - 0.3, "down", 5))

    def draw(x0, y0):
        for x_, col in zip(xs, full):
            dummy_stack(x0 + x_, y0 + 0.6, 1)
            if col[0] == "d":
                dummy_stack(x0 + x_, y0 + ybot + 0.6, H + 1)
                continue
            k = col[3]
            y = y0 + ybot + 0.6
            for i in range(k):
                CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x0 + x_, y + i * UP)))
                if i:
                    box("TM1", x0 + x_ + 1.48, y + (i - 1) * UP + 4.0, x0 + x_ + 3.12, y + i * UP + 0.6)
            box("TM1", x0 + x_ + 1.48, y - 1.75, x0 + x_ + 3.12, y + 0.6)
            sq("TV1", x0 + x_ + 2.3, y - 1.12, 0.42)
            sq("M5", x0 + x_ + 2.3, y - 1.12, 0.62)
            dummy_stack(x0 + x_, y + k * UP + 0.3, H - k + 1)
        for sx in shields:
            box("M5", x0 + sx - 0.21, y0 + ybot + 0.6 - 0.51, x0 + sx + 0.21, y0 + height - 0.6)
    return width, height, draw, pins


def dummy_stack(x, y, n):
    """n abutted dummy units from (x, y) up, both plates on vss (TopVia1 above the last unit)."""
    c = pcell("cmim", {"w": "4.6u", "l": "4.6u"})
    for i in range(n):
        CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y + i * UP)))
    yt = y + (n - 1) * UP
    box("M5", x - 0.6, yt + 5.2, x + 5.2, yt + 5.6)                 # room for the TopVia1
    box("TM1", x + 0.41, y + 0.41, x + 4.19, yt + 5.1 + 0.63)
    sq("TV1", x + 2.3, yt + 5.1, 0.42)


# ---------------------------------------------------------------- one half: the network at X_p
# (drawn once for the p side, X = xp; the n side is its mirror image about the centre line)
RGAP = 1.6
TB = ["xnet.tb%d" % k for k in range(7, -1, -1)]


def rlying_fp(name, a, b, w, l_, face="down"):
    """An rppd lying on its side, both ends' pins facing one way."""
    fp = rppd_fp(name, a, b, w, l_)
    c = pcell("rppd", {"w": um(w), "l": um(l_), "b": "0"})
    wu, lu = w * 1e6, l_ * 1e6

    def draw(x, y):
        CUR[0].insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(x + lu + 0.65, y))))
    return Fp(name, "rppd", lu + 1.3, wu + 0.4, 0.4, draw,
              [(a, lu + 0.28 + 0.65, wu / 2, face, 1), (b, -0.28 + 0.65, wu / 2, face, 1)])


def mirrored_row(fps, x0, gaps=None):
    """A row drawn upside down: its own cell, placed with y -> -y; returns (cell, pins in the
    row's frame (pins that faced down now face up), height below and above its origin line)."""
    cell = ly.create_cell("row%d" % len(ROWCELLS))
    ROWCELLS.append(cell)
    prev = CUR[0]
    CUR[0] = cell
    pins, xe = place(fps, x0, 0.0, gaps)
    CUR[0] = prev
    flip = {"down": "up", "up": "down"}
    return cell, [(n, x, -y, flip[d], lv) for n, x, y, d, lv in pins], xe


ROWCELLS = []


def half():
    """The p side's network: returns its cell and the y of its tracks (local frame)."""
    cell = ly.create_cell("half")
    CUR[0] = cell
    # -- the array row: the tap's C_q (outer end) and the interleaved C_n / C_p at X (symmetric
    #    in x: both centroids at the middle, C_n at the ends so X's plates meet no end dummy);
    #    every pin down into channel A
    seq = "nppnppppnppn"
    cnt = {"p": [5, 5, 5, 5, 5, 5, 5, 4], "n": [5, 5, 5, 5]}
    cols, used = [], {"p": 0, "n": 0}
    for k in seq:
        u = cnt[k][used[k]]
        used[k] += 1
        cols.append((k, "xp", "outp", u) if k == "n" else (k, "yn", "xp", u))
    assert sum(c[3] for c in cols if c[0] == "n") == int(DEV["xnet.xcnp"]["p"]["m"])
    assert sum(c[3] for c in cols if c[0] == "p") == int(DEV["xnet.xcpn"]["p"]["m"])
    qcols = [("q", "qp", "outp", u) for u in (5, 5, 5, 4, 4, 4)]
    assert sum(c[3] for c in qcols) == int(DEV["xnet.xcqp"]["p"]["m"])
    wq, hq, drawq, pinsq = unit_array(qcols, 5)
    wa, ha, drawa, pinsa = unit_array(cols, 5)
    # rows below the array
    cn_row = ([rchain_fp("rin", ("xp", "inp"), ["xnet.xrinp%d" % i for i in range(1, 8)])] + bank_bits("xnet.xbnp")
              + [rchain_fp("rn", ("outp", "xp"), ["xnet.xrnp1", "xnet.xrnp2"])])
    cp_row = [rchain_fp("rq", ("qp", "vcmq"), ["xnet.xrqp1", "xnet.xrqp2"])] + bank_bits("xnet.xbpn")
    # beside the array, pins down into channel A: cpf and R_p (its Y end down, V_o end up)
    d = DEV["xnet.xcfn"]
    extra = [place_mim(mim_fp("cpf", d["nets"][0], d["nets"][1], g(d["p"]["w"] * 1e6) * 1e-6, g(d["p"]["l"] * 1e6) * 1e-6))]
    d = DEV["xnet.xrpn"]
    extra.append(rppd_fp("rp", d["nets"][1], d["nets"][0], d["p"]["w"], d["p"]["l"]))
    # channel CN (below the C_n bank row), the C_n bank row
    y_cn = 14.0
    cn_h = max(fp.h for fp in cn_row)
    cn_pins, cn_end = place(cn_row, 0.0, y_cn)
    tracks("CN", y_cn - max(fp.y0 for fp in cn_row), ["xp", "", "vss:1", "", "outp", ""] + TB)
    drop("CN", cn_pins, "down")
    # the C_p bank row, upside down, above it
    cell_cp, cp_pins, cp_end = mirrored_row(cp_row, 1.0)    # 1 um in: its drops clear the array's
    CUR[0] = cell
    cp_h = max(fp.h for fp in cp_row)
    y_cp = g(y_cn + cn_h + 3.0 + cp_h)             # the mirrored row's origin line
    cell.insert(pya.DCellInstArray(cell_cp.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0, y_cp))))
    cp_pins = [(n, x, y + y_cp, dr, lv) for n, x, y, dr, lv in cp_pins]
    top_cp = y_cp + max(fp.y0 for fp in cp_row)
    # channel A, between the bank row (pins up) and the array row (pins down)
    order = ["vss", "outp", "", "yn", "", "vss:2", "", "xp", "", "qp", "vcmq", ""] + TB
    ntr = len([o for o in order if o]) * TRK + order.count("") * 1.2 + 2.3
    y_arr = g(top_cp + ntr)
    tracks("A", y_arr, order)
    xa = g(wq + 1.2)
    drawq(0.0, y_arr)
    drawa(xa, y_arr)
    drop("A", [(n, x, y + y_arr, dr, lv) for n, x, y, dr, lv in pinsq], "down")
    drop("A", [(n, x + xa, y + y_arr, dr, lv) for n, x, y, dr, lv in pinsa], "down")
    drop("A", cp_pins, "up")
    ex_pins, ex_end = place(extra, g(xa + wa + GAP + 1.0), g(y_arr + max(fp.y0 for fp in extra) + 0.5))
    drop("A", ex_pins, "down")
    w = max(cn_end, cp_end, ex_end)
    # -- the inner strip: Metal4 verticals beside the OTA, x increasing toward it
    strip = [("vcmq", 0.8), ("vss", 0.8)] + [(t, 0.8) for t in TB] + [("outn", 2.0), ("outp", 2.0), ("vss2", 2.0), ("xp", 2.0)]
    sx, x = {}, g(w + 1.5)
    for n, p in strip:
        x = g(x + p)
        sx[n] = x
    for n in ("vcmq", "vss", "xp", "outp", "outn") + tuple(TB):
        for ch in ("A", "CN"):
            if (ch, n) in TRACKS:
                reach(ch, n, sx[n])
    # R_in's input end (its top): up into the gap over the row, then out to the outer edge
    n, x, y, _, _ = [p for p in cn_pins if p[0] == "inp"][0]
    yi = g(y_cn + cn_h + 1.5)
    x = g(x)
    sq("V1", x, y, 0.19)
    box("M2", x - 0.1, y - 0.145, x + 0.1, yi + 0.145)
    sq("V2", x, yi, 0.19)
    box("M3", -0.5, yi - W3 / 2, x + 0.25, yi + W3 / 2)
    return cell, {"w": sx["xp"] + 1.0, "inp": (-0.5, yi), "h": y_arr + max(ha, hq), "sx": sx, "y_cn": y_cn, "y_cp": y_cp,
                  "y_arr": y_arr, "rp_top": [p for p in ex_pins if p[0] == "outn"][0]}


def half_strip(cell, info, y_lo, y_hi, y_x):
    """The inner strip's verticals: the rails and code lines down to y_lo[net] (the centre's
    tracks), V_o up to y_hi (the lines over the OTA), X to the OTA's input at y_x."""
    CUR[0] = cell
    sx = info["sx"]
    for n in ("vcmq", "vss") + tuple(TB):
        vline(n, sx[n], [c for c in ("A", "CN") if (c, n) in TRACKS], ends=(y_lo[n],) + ((TRACKS[("CN", "vss:1")][0],) if n == "vss" else ()))
    # the shield tracks (vss between X and V_o, and between X and Y) onto the vss line
    for key in (("CN", "vss:1"), ("A", "vss:2")):
        reach(*key, sx["vss"])
        sq("V3", sx["vss"], TRACKS[key][0], 0.19)
    vline("outp", sx["outp"], ["A", "CN"], ends=(y_hi,))
    vline("xp", sx["xp"], ["A", "CN"], ends=tuple(y_x) + tuple(y_lo.get("x", ())))
    # vss between V_o and X: a shield, tied to the vss track of channel A
    reach("A", "vss", sx["vss2"])
    vline("vss", sx["vss2"], ["A"], ends=(TRACKS[("CN", "xp")][0],))
    # R_p's V_o end (its top): up over it, then across to the V_o line
    n, x, y, _, _ = info["rp_top"]
    yw = g(y + 1.5)
    x = g(x)
    sq("V1", x, y, 0.19)
    box("M2", x - 0.1, y - 0.145, x + 0.1, yw + 0.145)
    sq("V2", x, yw, 0.19)
    box("M3", x - 0.25, yw - W3 / 2, sx["outn"] + 0.25, yw + W3 / 2)
    sq("V3", sx["outn"], yw, 0.19)
    box("M4", sx["outn"] - W3 / 2, yw - 0.3, sx["outn"] + W3 / 2, y_hi + 0.3)
    draw_tracks()


# ---------------------------------------------------------------- the centre: code inverters, CM source
def centre(x0, y0):
    """Two rows from (x0, y0) up: the eight code inverters (PMOS on vddd, NMOS), then the CM
    current source (its NMOS and PMOS diode, the two PMOS into X, their degeneration). Channels:
    G below the first row (the code inputs), U between the rows, C above the second. Returns the
    tracks' channels and the block's top y."""
    CUR[0] = top
    inv = []
    inv += [tap_fp("tap", "ntap", "vddd")] + [mos(DEV["xnet.xmti%dp" % k]) for k in range(7, -1, -1)] + [tap_fp("tap", "ntap", "vddd")]
    nlog = [tap_fp("tap", "ptap", "vss")] + [mos(DEV["xnet.xmti%dn" % k]) for k in range(7, -1, -1)] + [tap_fp("tap", "ptap", "vss")]
    row1 = inv + nlog
    h1 = max(fp.h for fp in row1)
    ybot = tracks("G", y0, [], -1)
    order_g = ["xnet.t%d" % k for k in range(7, -1, -1)]
    yG = g(y0 + 0.9 + len(order_g) * TRK + 0.5)          # row origin above channel G
    tracks("G", yG - max(fp.y0 for fp in row1), [n.replace("xnet.", "") for n in order_g], -1)
    p1, xe1 = place(row1, x0, yG)
    np_ = len(inv)
    xw = x0 + sum(fp.w + GAP for fp in inv) - GAP
    box("NWell", x0 - 0.5, yG - 0.45, xw + 0.2, yG + max(fp.h for fp in inv) + 0.35)
    drop("G", p1, "down")
    order_u = ["vddd", "vss", ""] + TB + ["", "vcmq", "", "ibias", "xnet.sd"]
    yU = g(yG + h1)
    top_u = tracks("U", yU, order_u, +1)
    drop("U", p1, "up")
    # the CM source row: gates down into U, drains and sources up into C
    cm = [tap_fp("tap", "ptap", "vss"), mos(DEV["xnet.xmsn"]), tap_fp("tap", "ptap", "vss"),
          tap_fp("tap", "ntap", "vdda"), mos(DEV["xnet.xmsd"]), mos(DEV["xnet.xmsp"]), mos(DEV["xnet.xmsm"]),
          tap_fp("tap", "ntap", "vdda")]
    res = []
    for r_, node in (("xnet.xrsd", "xnet.sdp"), ("xnet.xrsp", "xnet.ssp"), ("xnet.xrsm", "xnet.ssn")):
        d = DEV[r_]
        res.append(rlying_fp(r_, "vdda", node, d["p"]["w"], d["p"]["l"], face="up"))
    y2 = g(top_u + max(fp.y0 for fp in cm + res))
    p2, xe2 = place(cm, x0, y2)
    xw0 = x0 + sum(fp.w + GAP for fp in cm[:3])
    box("NWell", xw0 - 0.5, y2 - 0.45, xe2 - GAP + 0.2, y2 + max(fp.h for fp in cm) + 0.35)
    p3, xe3 = place(res, xe2 + 1.0, y2)
    drop("U", p2, "down")
    h2 = max(fp.h for fp in cm + res)
    order_c = ["xnet.sd", "xnet.sdp", "xnet.ssp", "xnet.ssn", "", "xp", "", "xn", "", "vdda", "vss", "ibias"]
    ytop = tracks("C", y2 + h2, order_c, +1)
    drop("C", p2 + p3, "up")
    return ytop, max(xe1, xe2, xe3)


# ---------------------------------------------------------------- OTA block
def draw_ota(cell, x0, y0):
    CUR[0] = cell

    PITCH = 0.7             # um, Metal3 track pitch (0.3 wide)
    MARGIN = 0.35           # um, first track off a row's edge
    GAP = 0.8               # um between devices in a group

    def sizes(path):
        # device sizes only (w, l, ng); nets are written below by hand
        found = {}
        for ln in open(path):
            tok = ln.split(";")[0].split()
            if tok and tok[0].lower().startswith("x"):
                kw = dict(t.split("=") for t in tok if "=" in t)
                found[tok[0].lower()] = {k: float(re.sub("u$", "e-6", v)) for k, v in kw.items() if k in ("w", "l", "ng")}
        return found

    S = sizes(os.path.join(os.environ.get("ROOT", os.getcwd()), "cells", "ota.sp"))

    def nmos(name, d, g_, s, split=1, tag=""):
        p = S[name]
        return mos_fp(name + tag, "sg13_lv_nmos", d, g_, s, "vss", p["w"] / split, p["l"], int(p.get("ng", 1)) // split)

    def pmos(name, d, g_, s, split=1, tag=""):
        p = S[name]
        return mos_fp(name + tag, "sg13_lv_pmos", d, g_, s, "vdda", p["w"] / split, p["l"], int(p.get("ng", 1)) // split)

    def ptap():
        return tap_fp("ptap", "ptap", "vss")

    def ntap():
        return tap_fp("ntap", "ntap", "vdda")

    class Group:
        """Footprints side by side from x, origins on one line y; pins in absolute um."""
        def __init__(self, name, fps, x, y, gap=GAP):
            self.name, self.fps, self.y = name, fps, y
            self.xs, self.pins = [], []
            for fp in fps:
                self.xs.append(g(x))
                x = g(x) + fp.w + gap
            self.x0, self.x1 = self.xs[0], x - gap
            self.top = y + max(fp.h for fp in fps)
            self.bottom = y - max(fp.y0 for fp in fps)

        @classmethod
        def across(cls, name, groups):
            # groups on one line that share their channels
            row = cls(name, [fp for G in groups for fp in G.fps], groups[0].x0, groups[0].y)
            row.top = max(G.top for G in groups)
            row.bottom = min(G.bottom for G in groups)
            return row

        def draw(self, straps):
            for fp, x in zip(self.fps, self.xs):
                fp.draw(x, self.y)
                self.pins += [(n, x + px, self.y + py, lv, fp.name) for n, px, py, dr, lv in fp.pins]
                if getattr(fp, "strap", False):
                    drains = fp.strips[1::2]
                    pc = self.y + max(0.0, fp.wfu - 0.32) + 0.16
                    straps.append((fp.pins[0][0], x + drains[0] + 0.08 - 0.145, pc - 0.15, x + drains[-1] + 0.08 + 0.145, pc + 0.15))

        def pin(self, dev, net):
            found = [(x, y) for n, x, y, lv, d in self.pins if d == dev and n == net]
            if not found:
                raise RuntimeError("ota: %s has no pin %s" % (dev, net))
            return found[0]

        def up(self, k):
            return g(self.top + MARGIN + 0.15 + k * PITCH)

        def down(self, k):
            return g(self.bottom - MARGIN - 0.15 - k * PITCH)

    def width(fps, gap=GAP):
        return sum(fp.w for fp in fps) + gap * (len(fps) - 1)

    # ---------------------------------------------------------------- wires
    class Wires:
        """Tracks (Metal3, horizontal), stubs (Metal2, vertical) and risers (Metal4, vertical)."""
        def __init__(self):
            self.tracks = {}        # (net, y, segment) -> [x, ...]
            self.m2, self.m3, self.m4 = [], [], []

        def stub(self, net, x, yp, level, track):
            # the pin's vias, a Metal2 line to the track, Via2 there
            yt, seg = track
            x, yp, yt = g(x), g(yp), g(yt)
            if level == 1:
                sq("V1", x, yp, 0.19)
            elif level == 5:
                for lay, a in (("V4", 0.19), ("M4", 0.42), ("V3", 0.19), ("M3", 0.42), ("V2", 0.19)):
                    sq(lay, x, yp, a)
                self.m4.append((net, x - 0.21, yp - 0.21, x + 0.21, yp + 0.21))
                self.m3.append((net, x - 0.21, yp - 0.21, x + 0.21, yp + 0.21))
            lo, hi = min(yp, yt) - 0.145, max(yp, yt) + 0.145
            box("M2", x - 0.1, lo, x + 0.1, hi)
            self.m2.append((net, x - 0.1, lo, x + 0.1, hi))
            sq("V2", x, yt, 0.19)
            self.tracks.setdefault((net, yt, seg), []).append(x)

        def route(self, group, table):
            # every pin of the group to its net's track; a (device, net) key overrides the net's
            for net, x, y, level, dev in group.pins:
                yt = table.get((dev, net), table.get(net))
                if yt is None:
                    raise RuntimeError("ota: no track for %s of %s in %s" % (net, dev, group.name))
                if yt != "skip":
                    self.stub(net, x, y, level, yt)

        def link(self, net, pts):
            # a Metal2 line through pins on Metal1 (Via1 at each): one bend at most
            for x, y in pts:
                sq("V1", x, y, 0.19)
            for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
                b1 = (min(xa, xb) - 0.1, min(ya, yb) - 0.145, max(xa, xb) + 0.1, max(ya, yb) + 0.145)
                if xa != xb and ya != yb:
                    b1 = (xa - 0.1, min(ya, yb) - 0.145, xa + 0.1, max(ya, yb) + 0.145)
                    b2 = (min(xa, xb) - 0.1, yb - 0.145, max(xa, xb) + 0.1, yb + 0.145)
                    box("M2", *b2)
                    self.m2.append((net,) + b2)
                box("M2", *b1)
                self.m2.append((net,) + b1)

        def jog(self, net, pin, xb, track):
            # a pin on Metal1 out sideways to xb, then down or up to its track: one bend
            (xa, ya), (yt, seg) = pin, track
            xa, ya, xb, yt = g(xa), g(ya), g(xb), g(yt)
            sq("V1", xa, ya, 0.19)
            b1 = (min(xa, xb) - 0.1, ya - 0.145, max(xa, xb) + 0.1, ya + 0.145)
            b2 = (xb - 0.1, min(ya, yt) - 0.145, xb + 0.1, max(ya, yt) + 0.145)
            for b in (b1, b2):
                box("M2", *b)
                self.m2.append((net,) + b)
            sq("V2", xb, yt, 0.19)
            self.tracks.setdefault((net, yt, seg), []).append(xb)

        def riser(self, net, x, tracks, ends=()):
            # Metal4 at x through the net's tracks (Via3 on each), and out to bare ends
            x = g(x)
            ys = []
            for y, seg in tracks:
                y = g(y)
                if (net, y, seg) not in self.tracks:
                    raise RuntimeError("ota: riser of %s at %.2f: no track at %.2f" % (net, x, y))
                self.tracks[(net, y, seg)].append(x)
                sq("V3", x, y, 0.19)
                ys.append(y)
            # past the last via by 0.3 um, or exactly to a bare end (a port on the block's edge)
            lo = min(ends) if ends and min(ends) < min(ys) else min(ys) - 0.3
            hi = max(ends) if ends and max(ends) > max(ys) else max(ys) + 0.3
            box("M4", x - 0.15, lo, x + 0.15, hi)
            self.m4.append((net, x - 0.15, lo, x + 0.15, hi))

        def draw_tracks(self, xmin, xmax):
            for (net, y, seg), xs in self.tracks.items():
                x1, x2 = max(min(xs) - 0.25, xmin), min(max(xs) + 0.25, xmax)
                box("M3", x1, y - 0.15, x2, y + 0.15)
                self.m3.append((net, x1, y - 0.15, x2, y + 0.15))

        def check(self, extra_m2):
            # different nets on one metal keep 0.21 um apart (a short found here, not by LVS)
            bad = []
            for name, shapes in (("Metal2", self.m2 + extra_m2), ("Metal3", self.m3), ("Metal4", self.m4)):
                for i, a in enumerate(shapes):
                    for b in shapes[i + 1:]:
                        if a[0] != b[0] and a[1] < b[3] + 0.21 and b[1] < a[3] + 0.21 and a[2] < b[4] + 0.21 and b[2] < a[4] + 0.21:
                            bad.append("%s: %s (%.2f %.2f %.2f %.2f) and %s (%.2f %.2f %.2f %.2f)" % ((name,) + a + b))
            return bad

    W = 100.0               # um, block width
    C = W / 2               # the pair's centre line
    SEP = 0.7               # um, between the last track of a row and the first of the next

    def above(prev, n_up, n_down, y0_next):
        # origin of the next row: this row's tracks, a space, the next row's own tracks
        return prev.top + MARGIN + 0.15 + PITCH * (n_up - 1) + SEP + PITCH * (n_down - 1) + MARGIN + 0.15 + y0_next

    def tr(group, side, k, seg=""):
        # a track of a group's channel: (y, segment)
        return ((group.up if side == "u" else group.down)(k), seg)

    wires = Wires()
    straps = []
    X = lambda v: x0 + v

    # mirrors on ibias
    r1 = [ptap(), nmos("xmn_s2", "bp", "ibias", "vss"), ptap(),
          nmos("xmn_t1", "tail", "ibias", "vss", 2, "#a"), ptap(),
          nmos("xmn_t5", "vcp", "ibias", "vss"), nmos("xmn_b", "ibias", "ibias", "vss"), nmos("xmn_t4", "pf", "ibias", "vss"), ptap(),
          nmos("xmn_t1", "tail", "ibias", "vss", 2, "#b"), ptap(), nmos("xmn_s1", "bn", "ibias", "vss"), ptap()]
    R1 = Group("mirrors", r1, X(C - width(r1) / 2), y0 + 0.6 + MARGIN + 0.15 + 0.6)

    # cascodes and stage-2 sinks (a, b)
    r2 = [ptap(), nmos("xmn_c2", "o1p", "vcn", "bp"), nmos("xmn_k2", "o1p", "su", "vss"), ptap(),
          nmos("xmn_2n", "outn", "nb", "vss", 3, "#a"), ptap(), nmos("xmn_2n", "outn", "nb", "vss", 3, "#b"), ptap(),
          nmos("xmn_2p", "outp", "nb", "vss", 3, "#b"), ptap(), nmos("xmn_2p", "outp", "nb", "vss", 3, "#a"), ptap(),
          nmos("xmn_k1", "o1n", "su", "vss"), nmos("xmn_c1", "o1n", "vcn", "bn"), ptap()]
    R2 = Group("sinks", r2, X(C - width(r2) / 2), above(R1, 4, 3, 0.6))

    # stage-2 sinks (c), CMFB and start-up NMOS, bias and start-up PMOS
    y3 = above(R2, 4, 3, 0.6)
    r3l = [ptap(), nmos("xmn_2n", "outn", "nb", "vss", 3, "#c"), ptap()]
    r3r = [ptap(), nmos("xmn_2p", "outp", "nb", "vss", 3, "#c"), ptap()]
    isl = [ptap(), nmos("xmn_ct", "ct", "ibias", "vss"), nmos("xmn_ca", "cmc", "cms", "ct"), nmos("xmn_cb", "cmd", "vocm", "ct"),
           nmos("xmn_sd", "su", "cms", "vss"), nmos("xmn_si", "sb", "su", "vss"), nmos("xmn_cn", "vcn", "vcn", "vss"),
           nmos("xmn_sb", "nb", "nb", "vss"), ptap()]
    p2 = [ntap(), pmos("xmp_sw", "su", "vss", "vdda"), pmos("xmp_si", "sb", "su", "vdda"), pmos("xmp_bf", "pf", "pf", "vdda"),
          pmos("xmp_t7", "vcn", "pf", "vdda"), pmos("xmp_t6", "nb", "pf", "vdda"), pmos("xmp_cb", "vcp", "vcp", "vdda"), ntap()]
    R3L = Group("sink c n", r3l, X(1.2), y3)
    R3R = Group("sink c p", r3r, X(W - 1.2 - width(r3r)), y3)
    xi = (R3L.x1 + R3R.x0) / 2 - (width(isl) + 2.0 + width(p2)) / 2
    ISL = Group("CMFB", isl, xi, y3)
    P2 = Group("bias", p2, ISL.x1 + 2.0, y3)
    R3 = Group.across("row 3", [R3L, ISL, P2, R3R])

    # input pair: dummy A B B A dummy
    dummy = lambda k: mos_fp("xmn_dummy%d" % k, "sg13_lv_nmos", "vss", "vss", "vss", "vss",
                             S["xmn_1p"]["w"] / S["xmn_1p"]["ng"], S["xmn_1p"]["l"], 1)
    p0 = [ptap(), dummy(0), nmos("xmn_1n", "fp", "inn", "tail", 2, "#a"), nmos("xmn_1p", "fn", "inp", "tail", 2, "#a"),
          nmos("xmn_1p", "fn", "inp", "tail", 2, "#b"), nmos("xmn_1n", "fp", "inn", "tail", 2, "#b"), dummy(1), ptap()]
    P0 = Group("pair", p0, X(C - width(p0) / 2), above(R3, 4, 2, 0.6) + 0.5)

    # top sources, PMOS cascodes, stage 2, CMFB diodes
    p1 = [ntap(), pmos("xmp_c2", "o1p", "vcp", "fp"), pmos("xmp_2n", "outn", "o1p", "vdda"), pmos("xmp_su2", "outn", "sb", "vdda"),
          pmos("xmp_f2", "fp", "pf", "vdda"), ntap(), pmos("xmp_l2", "fp", "cmc", "vdda"), pmos("xmp_c", "cmc", "cmc", "vdda"),
          pmos("xmp_cd", "cmd", "cmd", "vdda"), pmos("xmp_l1", "fn", "cmc", "vdda"), ntap(), pmos("xmp_f1", "fn", "pf", "vdda"),
          pmos("xmp_su1", "outp", "sb", "vdda"), pmos("xmp_2p", "outp", "o1n", "vdda"), pmos("xmp_c1", "o1n", "vcp", "fn"), ntap()]
    P1 = Group("top sources", p1, X(C - width(p1) / 2), above(P0, 4, 5, 0.6))

    # C_c, R_z, C_f a side; R_s folded in the middle, two halves a side
    ym = above(P1, 4, 2, 2.1)
    cc, cf, rz, rs = S["xcc1"], S["xcf1"], S["xrz1"], S["xrs1"]
    CC2 = Group("C_c n", [place_mim(mim_fp("xcc2", "o1p", "zn", cc["w"], cc["l"]))], X(1.5), ym)
    CC1 = Group("C_c p", [place_mim(mim_fp("xcc1", "o1n", "zp", cc["w"], cc["l"]))], X(W - 1.5 - CC2.fps[0].w), ym)
    RZ2 = Group("R_z n", [rppd_fp("xrz2", "zn", "outn", rz["w"], rz["l"])], CC2.x1 + 0.6, ym)
    RZ1 = Group("R_z p", [rppd_fp("xrz1", "zp", "outp", rz["w"], rz["l"])], CC1.x0 - 0.6 - RZ2.fps[0].w, ym)
    CF2 = Group("C_f n", [place_mim(mim_fp("xcf2", "cms", "outn", cf["w"], cf["l"]))], RZ2.x1 + 0.6, ym)
    CF1 = Group("C_f p", [place_mim(mim_fp("xcf1", "cms", "outp", cf["w"], cf["l"]))], RZ1.x0 - 0.6 - CF2.fps[0].w, ym)
    half = rs["l"] / 2
    xs = X(C) - (rppd_fp("s", "a", "b", rs["w"], half).w + 1.6) / 2
    RS = [Group("R_s n a", [rppd_fp("xrs2#a", "m2", "cms", rs["w"], half)], xs, ym),
          Group("R_s n b", [rppd_fp("xrs2#b", "m2", "outn", rs["w"], half)], xs + 0.8, ym + 1.8),
          Group("R_s p a", [rppd_fp("xrs1#a", "cms", "m1", rs["w"], half)], xs + 1.6, ym + 3.6),
          Group("R_s p b", [rppd_fp("xrs1#b", "outp", "m1", rs["w"], half)], xs + 1.6, ym + 5.4)]
    BAND = CC2
    H = g(BAND.top + 0.3 - y0)

    groups = [R1, R2, R3L, ISL, P2, R3R, P0, P1, CC2, CC1, RZ2, RZ1, CF2, CF1] + RS
    for G in groups:
        G.draw(straps)
    for G in (P1, P2):
        box("NWell", G.x0 - 0.5, G.y - 0.45, G.x1 + 0.2, G.top + 0.35)

    # tracks of each channel, by hand: u = above a row, d = below, k counted from the row
    route = wires.route
    route(R1, {"ibias": tr(R1, "d", 0), "vss": tr(R1, "u", 0), "tail": tr(R1, "u", 1), "bp": tr(R1, "u", 1),
               "bn": tr(R1, "u", 1), "pf": tr(R1, "u", 2), "vcp": tr(R1, "u", 3)})
    route(R2, {"nb": tr(R2, "d", 0), "vcn": tr(R2, "d", 1), "su": tr(R2, "d", 2), "vss": tr(R2, "u", 0),
               "outn": tr(R2, "u", 1), "outp": tr(R2, "u", 1), "o1p": tr(R2, "u", 2), "o1n": tr(R2, "u", 2),
               "bp": tr(R2, "u", 3), "bn": tr(R2, "u", 3)})
    r3 = {"nb": tr(R3, "d", 0), "ibias": tr(R3, "d", 1), "cms": tr(R3, "d", 1), "vcn": tr(R3, "u", 1),
          "pf": tr(R3, "d", 1), "vocm": tr(R3, "d", 2), "vcp": tr(R3, "d", 2), "vss": tr(R3, "u", 0, "l"),
          "vdda": tr(R3, "u", 0), "outn": tr(R3, "u", 1), "outp": tr(R3, "u", 1), "ct": tr(R3, "u", 1),
          "cmc": tr(R3, "u", 2), "su": tr(R3, "u", 2), "cmd": tr(R3, "u", 3), "sb": tr(R3, "u", 3),
          ("xmn_cn", "vcn"): tr(R3, "d", 1), ("xmp_t6", "nb"): tr(R3, "u", 2), ("xmp_sw", "vss"): tr(R3, "d", 1, "sw"),
          ("xmn_si", "su"): tr(R3, "d", 2), ("xmp_si", "su"): tr(R3, "d", 2)}
    for G in (R3L, ISL, P2):
        route(G, r3)
    route(R3R, dict(r3, vss=tr(R3, "u", 0, "r")))
    route(P0, {"inn": tr(P0, "d", 0), "inp": tr(P0, "d", 1), "vss": tr(P0, "u", 0), "fp": tr(P0, "u", 1),
               "fn": tr(P0, "u", 2), "tail": tr(P0, "u", 3)})
    route(P1, {"o1p": tr(P1, "d", 0), "pf": tr(P1, "d", 0), "o1n": tr(P1, "d", 0), "cmc": tr(P1, "d", 1),
               "vcp": tr(P1, "d", 2), "sb": tr(P1, "d", 3), "cmd": tr(P1, "d", 4), "vdda": tr(P1, "u", 0),
               "fp": tr(P1, "u", 1), "fn": tr(P1, "u", 1), "outn": tr(P1, "u", 2), "outp": tr(P1, "u", 2),
               ("xmp_c2", "o1p"): tr(P1, "u", 3), ("xmp_c1", "o1n"): tr(P1, "u", 3)})
    # C_c's top plate and V_o end on the top sources' own o1 and V_o tracks
    band = {"zn": tr(BAND, "d", 0), "zp": tr(BAND, "d", 0), "o1p": tr(P1, "u", 3), "o1n": tr(P1, "u", 3),
            "outn": tr(P1, "u", 2), "outp": tr(P1, "u", 2), "cms": tr(BAND, "d", 1),
            ("xrz2", "outn"): "skip", ("xrz1", "outp"): "skip", ("xrs1#b", "outp"): "skip",
            "m1": "skip", "m2": "skip"}
    for G in [CC2, CC1, RZ2, RZ1, CF2, CF1] + RS:
        route(G, band)

    # R_s halves joined at their outer ends
    wires.link("m2", [RS[0].pin("xrs2#a", "m2"), RS[1].pin("xrs2#b", "m2")])
    wires.link("m1", [RS[2].pin("xrs1#a", "m1"), RS[3].pin("xrs1#b", "m1")])

    # R_z's upper end and the last R_s half down beside them to V_o (no channel above the band)
    wires.jog("outn", RZ2.pin("xrz2", "outn"), CC2.x1 + 0.3, tr(P1, "u", 2))
    wires.jog("outp", RZ1.pin("xrz1", "outp"), CC1.x0 - 0.3, tr(P1, "u", 2))
    wires.jog("outp", RS[3].pin("xrs1#b", "outp"), RS[3].x1 + 0.4, tr(P1, "u", 2))

    # risers: Metal4 between the channels, at pins the script knows
    px = lambda G, dev, net: G.pin(dev, net)[0]
    riser = wires.riser
    riser("outn", X(0.5), [tr(R2, "u", 1), tr(R3, "u", 1), tr(P1, "u", 2)], ends=[y0 + H])
    riser("outp", X(W - 0.5), [tr(R2, "u", 1), tr(R3, "u", 1), tr(P1, "u", 2)], ends=[y0 + H])
    riser("o1p", px(P1, "xmp_c2", "o1p"), [tr(R2, "u", 2), tr(P1, "d", 0), tr(P1, "u", 3)])
    riser("o1n", px(P1, "xmp_c1", "o1n"), [tr(R2, "u", 2), tr(P1, "d", 0), tr(P1, "u", 3)])
    riser("bp", px(R2, "xmn_c2", "bp"), [tr(R1, "u", 1), tr(R2, "u", 3)])
    riser("bn", px(R2, "xmn_c1", "bn"), [tr(R1, "u", 1), tr(R2, "u", 3)])
    riser("tail", px(P0, "xmn_1p#b", "tail"), [tr(R1, "u", 1), tr(P0, "u", 3)])
    riser("fp", px(P0, "xmn_1n#a", "fp"), [tr(P0, "u", 1), tr(P1, "u", 1)])
    riser("fn", px(P0, "xmn_1p#b", "fn"), [tr(P0, "u", 2), tr(P1, "u", 1)])
    riser("ibias", px(ISL, "xmn_ct", "ibias"), [tr(R1, "d", 0), tr(R3, "d", 1)], ends=[y0])
    riser("vocm", px(ISL, "xmn_cb", "vocm"), [tr(R3, "d", 2)], ends=[y0])
    riser("cms", px(ISL, "xmn_sd", "cms"), [tr(R3, "d", 1), tr(BAND, "d", 1)])
    riser("cmc", px(ISL, "xmn_ca", "cmc"), [tr(R3, "u", 2), tr(P1, "d", 1)])
    riser("cmd", px(ISL, "xmn_cb", "cmd"), [tr(R3, "u", 3), tr(P1, "d", 4)])
    riser("su", px(ISL, "xmn_si", "su"), [tr(R2, "d", 2), tr(R3, "d", 2), tr(R3, "u", 2)])
    riser("sb", px(P2, "xmp_si", "sb"), [tr(R3, "u", 3), tr(P1, "d", 3)])
    riser("vcn", px(ISL, "xmn_cn", "vcn"), [tr(R2, "d", 1), tr(R3, "d", 1), tr(R3, "u", 1)])
    riser("nb", px(P2, "xmp_t6", "nb"), [tr(R2, "d", 0), tr(R3, "d", 0), tr(R3, "u", 2)])
    riser("pf", px(P2, "xmp_t7", "pf"), [tr(R1, "u", 2), tr(R3, "d", 1), tr(P1, "d", 0)])
    riser("vcp", px(P2, "xmp_cb", "vcp"), [tr(R1, "u", 3), tr(R3, "d", 2), tr(P1, "d", 2)])
    riser("vss", R1.xs[0] + 0.8, [tr(R1, "u", 0), tr(R2, "u", 0), tr(R3, "u", 0, "l")], ends=[y0])
    riser("vss", R1.xs[-1] + 0.8, [tr(R1, "u", 0), tr(R2, "u", 0), tr(R3, "u", 0, "r")])
    riser("vss", P0.xs[0] + 0.8, [tr(R3, "u", 0, "l"), tr(P0, "u", 0)])
    riser("vss", px(P2, "xmp_sw", "vss"), [tr(R2, "u", 0), tr(R3, "d", 1, "sw")])
    riser("vdda", P2.xs[0] + 0.8, [tr(R3, "u", 0), tr(P1, "u", 0)], ends=[y0])
    riser("vdda", P2.xs[-1] + 0.8, [tr(R3, "u", 0), tr(P1, "u", 0)])

    # X out to the edges on Metal3 (its own tracks), then all tracks
    wires.tracks[("inn", g(P0.down(0)), "")].append(X(0.25))
    wires.tracks[("inp", g(P0.down(1)), "")].append(X(W - 0.25))
    wires.draw_tracks(X(0), X(W))
    bad = wires.check(straps)
    if bad:
        raise RuntimeError("ota: wires too close:\n  " + "\n  ".join(bad[:30]))

    # port pins: X on Metal3 at the side edges, V_o on Metal4 at the top, the rest at the bottom
    pins = {"inn": (X(0), P0.down(0), "Metal3"), "inp": (X(W), P0.down(1), "Metal3"),
            "outn": (X(0.5), y0 + H, "Metal4"), "outp": (X(W - 0.5), y0 + H, "Metal4"),
            "ibias": (px(ISL, "xmn_ct", "ibias"), y0, "Metal4"), "vocm": (px(ISL, "xmn_cb", "vocm"), y0, "Metal4"),
            "vss": (R1.xs[0] + 0.8, y0, "Metal4"), "vdda": (P2.xs[0] + 0.8, y0, "Metal4")}
    return {"size": (W, H), "pins": {n: (g(x), g(y), lay) for n, (x, y, lay) in pins.items()}}

# ---------------------------------------------------------------- the core
OTA_W, OTA_H = 100.0, 70.0
hc, info = half()
W = info["w"]
ota_cell = ly.create_cell("ota")
ota = draw_ota(ota_cell, 0.0, 0.0)                 # the OTA in its own cell, placed below
OTA_W, OTA_H = ota["size"]
xm = g(W + 3.0 + OTA_W / 2)                      # the centre line
mirror = lambda x: g(2 * xm - x)
ytop_c, xe_c = centre(g(W + 2.0), 16.0)
CUR[0] = top
yU = {n: TRACKS[("U", n)][0] for n in ("vcmq", "vss") + tuple(TB)}
yU["x"] = (TRACKS[("C", "xp")][0],)
y_ota = g(ytop_c + 2.0)
x_ota = g(xm - OTA_W / 2)
CUR[0] = top
top.insert(pya.DCellInstArray(ota_cell.cell_index(), pya.DTrans(x_ota, y_ota)))
OP = {n: (g(x + x_ota), g(y + y_ota), lay) for n, (x, y, lay) in ota["pins"].items()}
y_x = (OP["inn"][1], OP["inp"][1])
y_hi = g(max(info["h"], y_ota + OTA_H) + 2.0)
half_strip(hc, info, yU, y_hi + 1.6, y_x)
CUR[0] = top
# X: the OTA's inputs out to the spines (inn = xp on the left, inp = xn on the right)
for pin, x in (("inn", sx_xp := info["sx"]["xp"]), ("inp", g(2 * xm - info["sx"]["xp"]))):
    px, py, _ = OP[pin]
    box("M3", min(px, x) - 0.25, py - W3 / 2, max(px, x) + 0.25, py + W3 / 2)
    sq("V3", x, py, 0.19)
# the OTA's supplies and bias down to the centre's top channel
for pin in ("vss", "vdda", "ibias"):
    px, py, _ = OP[pin]
    reach("C", pin, px)
    sq("V3", px, TRACKS[("C", pin)][0], 0.19)
    box("M4", px - W3 / 2, TRACKS[("C", pin)][0] - 0.3, px + W3 / 2, py + 0.3)
# V_o: the OTA's outputs up to the lines over it
for pin, y in (("outp", y_hi), ("outn", g(y_hi + 1.6))):
    px, py, _ = OP[pin]
    box("M4", px - W3 / 2, py - 0.3, px + W3 / 2, y + 0.3)
    sq("V3", px, y, 0.19)
CUR[0] = top
top.insert(pya.DCellInstArray(hc.cell_index(), pya.DTrans(0, 0)))
top.insert(pya.DCellInstArray(hc.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(2 * xm, 0))))
sx = info["sx"]
# the centre's tracks out to both strips (Via3 onto each half's vertical)
for n in ("vcmq", "vss") + tuple(TB):
    for x in (sx[n], mirror(sx[n])):
        reach("U", n, x)
        sq("V3", x, TRACKS[("U", n)][0], 0.19)
for n, x in (("xp", sx["xp"]), ("xn", mirror(sx["xp"]))):
    reach("C", n, x)
    sq("V3", x, TRACKS[("C", n)][0], 0.19)
# the centre's own verticals: ibias, vss and the diode line sd between its two channels
xv = g(xe_c + 1.0)
for k, n in enumerate(("ibias", "vss", "xnet.sd")):
    vline(n, g(xv + 1.0 * k), ["U", "C"])
# V_o over the OTA: outp from the left strip's outp to the right strip's (mirrored) outn line
for n, y, x1, x2 in (("outp", y_hi, sx["outp"], mirror(sx["outn"])), ("outn", g(y_hi + 1.6), sx["outn"], mirror(sx["outp"]))):
    box("M3", x1 - 0.25, y - W3 / 2, x2 + 0.25, y + W3 / 2)
    sq("V3", x1, y, 0.19)
    sq("V3", x2, y, 0.19)
draw_tracks()


def label(net, layer, x, y):
    lay = {"M3": ("M3pin", "M3txt"), "M4": ("M4pin", "M4txt")}[layer]
    sq(lay[0], x, y, 0.3, 0.3)
    PINS[net] = (x, y)
    top.shapes(L[lay[1]]).insert(pya.DText(net, pya.DTrans(g(x), g(y))))


ports, PINS = {}, {}
ports["inp"] = ("M3", info["inp"][0] + 0.15, info["inp"][1])
ports["inn"] = ("M3", mirror(info["inp"][0] + 0.15), info["inp"][1])
ports["xp"] = ("M4", sx["xp"], y_x[0])
ports["xn"] = ("M4", mirror(sx["xp"]), y_x[1])
ports["vocm"] = ("M4", OP["vocm"][0], OP["vocm"][1] + 0.3)
for k in range(8):
    t = TRACKS[("G", "t%d" % k)]
    ports["t%d" % k] = ("M3", t[1], t[0])
for n in ("vddd", "vcmq"):
    t = TRACKS[("U", n)]
    ports[n] = ("M3", t[2], t[0])
for n in ("vdda", "ibias", "vss"):
    t = TRACKS[("C", n)]
    ports[n] = ("M3", t[2], t[0])
t = TRACKS[("A", "qp")]                          # the tap: outer ends of channel A
ports["qp"] = ("M3", t[1], t[0])
ports["qn"] = ("M3", mirror(t[1]), t[0])
if CLASH:
    raise RuntimeError("Metal2 drops of different nets side by side: %s" % CLASH[:5])
for n, (lay, x, y) in ports.items():
    label(n, lay, x, y)
missing = [p for p in PORTS if p not in PINS]
if missing:
    raise RuntimeError("ports with no pin in the layout: %s" % missing)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("resonator: %.1f x %.1f um -> %s" % (2 * xm, y_hi + 3, OUT))
