"""resonator_wiring -- the drawn resonator's couplings and C_x, from its extraction.

Command bench of signoff/resonator.toml: reads the extracted resonator ($SIGNOFF_NETLIST, every
MIM unit its own instance) and prints the figures of architecture and budgets, section 5, in fF
(dsm/wiring.py), the worst side of each and both sides. C_x adds to X's wiring the input pair's
gate capacitance at this corner (one pair half as drawn in cells/ota.sp, 100 uA, gate at the X CM
0.72 V, drain 0.25 V under vdda, at 16 MHz), and damping_margin = R_n/R_in - C_x/C_n(0) is the
amplifier's damping term's sign (R_n/R_in = 2/7, cells/resonet.sp), the worst side.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dsm import runner, wiring  # noqa: E402

RN_RIN = 2 / 7


def pair_half():
    """w, l, ng of the OTA's input device, as cells/ota.sp draws it."""
    text = (runner.ROOT / "cells" / "ota.sp").read_text()
    m = re.search(r"^xmn_1p\s.*?w=(\S+)\s+l=(\S+)\s+ng=(\d+)", text, re.M)
    if not m:
        raise runner.RunError("cells/ota.sp: no input device xmn_1p")
    return m.group(1), m.group(2), m.group(3)


def gate_cap():
    w, l_, ng = pair_half()
    body = f"""
vg g 0 dc 0.72 ac 1
vd d 0 dc {{vdd-0.25}}
xm d g s 0 sg13_lv_nmos w={w} l={l_} ng={ng}
it s 0 dc 100u
cs s 0 1
.control
ac lin 1 16meg 16meg
let cg = abs(imag(i(vg)))/(2*pi*16e6)*1e15
echo "cgate_ff = $&cg"
.endc
"""
    log, _ = runner.run(runner.deck(body, "input pair's gate capacitance"), "gatecap")
    return runner.need(runner.figures(log), "cgate_ff")[0]


def main():
    netlist = Path(runner.env("SIGNOFF_NETLIST"))
    try:
        f = wiring.figures(netlist.read_text())
    except (OSError, wiring.WiringError) as e:
        sys.exit(f"resonator_wiring: {netlist}: {e}")
    cg = gate_cap()
    for s in "pn":
        f[f"cx_{s}"] = f[f"xwire_{s}"] + cg
        f[f"margin_{s}"] = RN_RIN - f[f"cx_{s}"] / f[f"cn0_{s}"]
    f["cgate"] = cg
    f["cx"] = max(f["cx_p"], f["cx_n"])
    f["damping_margin"] = min(f["margin_p"], f["margin_n"])
    for k in sorted(f):
        unit = "" if k.startswith(("margin", "damping")) else "_ff"
        print(f"{k}{unit} = {f[k]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except runner.RunError as e:
        sys.exit(f"resonator_wiring: {e}")
