"""Merge the parallel fingers of an extracted netlist, for simulation speed.

Usage: python3 -m dsm.reduce IN.spice OUT.spice   (make layout; the file it writes says so)
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def num(s):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", s)
    if not m:
        raise ValueError(f"unparsed number {s!r}")
    return float(m.group(1)) * UNITS[m.group(2)]


def params(tokens):
    out = OrderedDict()
    for t in tokens:
        if "=" not in t:
            raise ValueError(f"unparsed parameter {t!r}")
        k, v = t.split("=", 1)
        out[k.lower()] = v
    return out


def reduce_lines(lines):
    """Return (output lines, counts) for the lines of one flat extracted netlist.

    Fingers of one device on the same nets become one instance with m = fingers. Their drain and
    source areas and perimeters are averaged: exact where every perimeter is at least w, since the
    kit's junction model is linear in area and perimeter there (a perimeter under w is clipped, so
    such fingers merge only with fingers of the same geometry). Summing fingers into one wide
    instance with ng = fingers is not exact: the kit's PSP gives a multi-finger device other
    gate-edge and junction capacitance. MIM units on the same nets with the same w and l become
    one instance with m = units. Devices with all terminals on one net are dropped; everything
    else is copied as it is.
    """
    out, mos, mim = [], OrderedDict(), OrderedDict()
    n = {"mos_in": 0, "mos_out": 0, "mim_in": 0, "mim_out": 0, "dropped": 0}
    body_at = None
    for line in lines:
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) >= 6 and tok[5] in MOS:
            n["mos_in"] += 1
            d, g, s, b, model = tok[1:6]
            p = params(tok[6:])
            if d == g == s == b:
                n["dropped"] += 1
                continue
            if "ng" in p and p["ng"] != "1":
                raise ValueError(f"{tok[0]}: a multi-finger instance (ng={p['ng']}) is not merged here")
            geo = {k: num(p[k]) for k in ("ad", "as", "pd", "ps")}
            if (d, s) != tuple(sorted((d, s))):          # canonical orientation: drain <= source
                d, s = s, d
                geo = {"ad": geo["as"], "as": geo["ad"], "pd": geo["ps"], "ps": geo["pd"]}
            key = (model, d, g, s, b, p["w"], p["l"], p.get("pre_layout", "0"))
            if min(geo["pd"], geo["ps"]) < num(p["w"]) * (1 - 1e-9):
                key += (tuple(round(geo[k], 21) for k in ("ad", "as", "pd", "ps")),)
            m_ = int(p.get("m", "1"))
            if key in mos:
                mos[key]["m"] += m_
                for k in geo:
                    mos[key]["sum"][k] += m_ * geo[k]
            else:
                mos[key] = {"m": m_, "name": tok[0], "sum": {k: m_ * v for k, v in geo.items()}}
            body_at = body_at if body_at is not None else len(out)
            continue
        if tok and tok[0][0] in "Xx" and len(tok) >= 4 and tok[3] == "cap_cmim":
            n["mim_in"] += 1
            a, c = tok[1:3]
            p = params(tok[4:])
            if a == c:
                n["dropped"] += 1
                continue
            key = (a, c, p["w"], p["l"])
            mult = int(p.get("m", "1"))
            if key in mim:
                mim[key]["m"] += mult
            else:
                mim[key] = {"m": mult, "name": tok[0]}
            body_at = body_at if body_at is not None else len(out)
            continue
        out.append(line)
    new = []
    for key, e in mos.items():
        model, d, g, s, b, w, l, pre = key[:8]
        geo = {k: v / e["m"] for k, v in e["sum"].items()}
        mm = "" if e["m"] == 1 else f" m={e['m']}"
        new.append(f"{e['name']} {d} {g} {s} {b} {model} ad={geo['ad']:.6g} pd={geo['pd']:.6g} "
                   f"as={geo['as']:.6g} ps={geo['ps']:.6g} w={w} l={l}{mm} pre_layout={pre}")
    for (a, c, w, l), e in mim.items():
        mm = "" if e["m"] == 1 else f" m={e['m']}"
        new.append(f"{e['name']} {a} {c} cap_cmim l={l} w={w}{mm}")
    n["mos_out"], n["mim_out"] = len(mos), len(mim)
    if body_at is None:
        raise ValueError("no transistor or MIM found: not an extracted netlist")
    return out[:body_at] + new + out[body_at:], n


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    src, dst = argv[1], argv[2]
    with open(src) as fh:
        lines = fh.read().splitlines()
    if any(l.startswith("+") for l in lines):
        raise SystemExit(f"{src}: continuation lines are not read by this script")
    out, n = reduce_lines(lines)
    head = (f"* written by dsm/reduce.py from {src} (generated; never edit): parallel fingers merged, "
            f"transistors {n['mos_in']} -> {n['mos_out']}, MIM units {n['mim_in']} -> {n['mim_out']}, "
            f"{n['dropped']} shorted dummies dropped; every capacitance of the extraction kept")
    with open(dst, "w") as fh:
        fh.write(head + "\n" + "\n".join(out) + "\n")
    print(head[2:])


if __name__ == "__main__":
    main(sys.argv)
