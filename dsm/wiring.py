"""Wiring of the drawn resonator: the couplings that set Q, from its extracted netlist.

Budgets and the sensitivity of 1/Q to each: architecture and budgets, section 5.
A side s is p or n; its opposite is o. Wiring is every C element of the extracted resonator
(the MIM devices are the network's own capacitors and are not wiring). Between the two plates of a
unit MIM the extraction also finds C_OWN of fringe (the unit's own, in proportion to the array, so
it keeps the C_p/C_n ratio): the couplings across an array are given beyond it.
  vo_x_same_s  C(out_s, x_s) less C_n's units' own
  vo_x_opp_s   C(out_s, x_o)
  vo_x_diff_s  vo_x_same_s - vo_x_opp_s   (their 1/Q terms cancel when equal)
  y_xopp_s     C(y_s, x_o)        in parallel with C_p
  y_gnd_s      C(y_s, quiet nets: rails, static code lines, references)
  tap_s        all wiring on q_s less C_q's units' own (Y', counted in R_q(C_q + C_in))
  xwire_s      all wiring on x_s less the units' own (the switch wells as Magic extracts them included)
  cn0_s        C_n(0): the MIMs from out_s to x_s, area and perimeter terms
"""
import re
from collections import defaultdict

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
# cap_cmim's typical terms (the kit's cmim: 1.5 fF/um2, 0.04 fF/um of perimeter), as cells/capbank.sp
CMIM_AREA, CMIM_PERIM = 1.5e-15, 0.04e-15
# fringe between the plates of one 4.6 um unit in a column of the arrays as drawn: a 5-unit column
# extracted alone by Magic (signoff extract, 2026-12-21), 2.192 fF
C_OWN = 2.192e-15 / 5
QUIET = re.compile(r"^(vss|vdda|vddd|vocm|vcmq|ibias|t[0-7]|\S*tb[0-7])$")


class WiringError(Exception):
    pass


def num(tok):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnuma]?)", tok.strip().lower())
    if not m:
        raise WiringError(f"unparsed value {tok!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def subckt(text, name="resonator"):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        ln = raw.strip()
        if ln.startswith("+") and lines and inside:
            lines[-1] += " " + ln[1:]
            continue
        low = ln.lower()
        if low.startswith(".subckt") and low.split()[1] == name and not found:
            inside = found = True
            continue
        if inside and low.startswith(".ends"):
            inside = False
        if inside and ln and not ln.startswith("*"):
            lines.append(ln)
    if not found:
        raise WiringError(f"no subcircuit {name}")
    return lines


def tally(text):
    """Wiring C between net pairs (frozenset -> F) and C_n(0) a side, from an extracted resonator."""
    cw = defaultdict(float)
    cn0 = {"p": 0.0, "n": 0.0}
    units = defaultdict(float)
    nwire = 0
    for ln in subckt(text):
        tok = ln.split()
        if tok[0][0] in "cC":
            if len(tok) < 4:
                raise WiringError(f"unparsed capacitor line: {ln}")
            cw[frozenset((tok[1], tok[2]))] += num(tok[3])
            nwire += 1
        elif tok[0][0] in "xX" and "cap_cmim" in tok:
            kw = dict(t.split("=", 1) for t in tok if "=" in t)
            w, l_ = num(kw["w"]), num(kw["l"])
            m = num(kw.get("m", "1"))
            c = m * (CMIM_AREA * w * l_ * 1e12 + CMIM_PERIM * 2 * (w + l_) * 1e6)
            if abs(w - 4.6e-6) < 1e-9 and abs(l_ - 4.6e-6) < 1e-9:
                units[frozenset((tok[1], tok[2]))] += m
            for s in "pn":
                if {tok[1], tok[2]} == {f"x{s}", f"out{s}"}:
                    cn0[s] += c
    if not nwire:
        raise WiringError("the resonator holds no wiring capacitance (not an extracted netlist)")
    return cw, cn0, units


def figures(text):
    """The section-5 figures a side, in fF, and the worst side of each (name without _p/_n)."""
    cw, cn0, units = tally(text)
    own = lambda a, b: units.get(frozenset((a, b)), 0.0) * C_OWN
    c = lambda a, b: (cw.get(frozenset((a, b)), 0.0) - own(a, b)) * 1e15
    on = lambda n: sum(v for k, v in cw.items() if n in k and len(k) == 2) * 1e15
    f = {}
    for s, o in (("p", "n"), ("n", "p")):
        f[f"vo_x_same_{s}"] = c(f"out{s}", f"x{s}")
        f[f"vo_x_opp_{s}"] = c(f"out{s}", f"x{o}")
        f[f"vo_x_diff_{s}"] = f[f"vo_x_same_{s}"] - f[f"vo_x_opp_{s}"]
        f[f"y_xopp_{s}"] = c(f"y{s}", f"x{o}")
        f[f"y_gnd_{s}"] = sum(v for k, v in cw.items() if f"y{s}" in k and len(k) == 2
                              and QUIET.match(next(iter(k - {f"y{s}"})))) * 1e15
        f[f"tap_{s}"] = on(f"q{s}") - own(f"q{s}", f"out{s}") * 1e15
        f[f"xwire_{s}"] = on(f"x{s}") - (own(f"x{s}", f"out{s}") + own(f"y{o}", f"x{s}")) * 1e15
        f[f"cn0_{s}"] = cn0[s] * 1e15
    if not (f["cn0_p"] and f["cn0_n"]):
        raise WiringError("no C_n MIMs from out to x (not the resonator's netlist)")
    f["vo_x"] = max(f[k] for k in ("vo_x_same_p", "vo_x_same_n", "vo_x_opp_p", "vo_x_opp_n"))
    f["vo_x_diff"] = max(abs(f["vo_x_diff_p"]), abs(f["vo_x_diff_n"]))
    for k in ("y_xopp", "y_gnd", "tap", "xwire"):
        f[k] = max(f[k + "_p"], f[k + "_n"])
    return f
