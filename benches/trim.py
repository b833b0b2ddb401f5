"""Tuning table and trimmed resonator at one corner, on the extracted netlist."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dsm import runner, trimsearch  # noqa: E402

FS4 = trimsearch.FS4


def drawn_check():
    """Exit non-zero unless the harness's netlist starts the resonator with its extracted netlist."""
    netlist = Path(runner.env("SIGNOFF_NETLIST"))
    gds = runner.ROOT / "build" / "layout" / "resonator.gds"
    text = netlist.read_text() if netlist.exists() else ""
    # The harness heads it "* resonator, extracted by ...", then comment lines, then the subcircuit.
    # ngspice keeps a subcircuit's first definition, so the extracted one must come first.
    m = re.search(r"^\* resonator, extracted.*\n(?:\*.*\n)*\.subckt resonator\b", text, re.M | re.I)
    first = re.search(r"^\.subckt\s+resonator\b", text, re.M | re.I)
    if not m or not first or first.start() < m.start():
        sys.exit("trim: the netlist holds no extracted resonator (list it with its layout, make layout)")
    if not gds.exists() or gds.stat().st_mtime > netlist.stat().st_mtime:
        sys.exit("trim: the extracted resonator is missing or older than its layout")
    merged = runner.ROOT / "build" / "layout" / "resonator.reduced.spice"
    if "extracted by the project" in m.group(0) and (
            not merged.exists() or gds.stat().st_mtime > merged.stat().st_mtime):
        sys.exit("trim: the merged extraction (make layout) is missing or older than the layout")
    print("note: resonator simulated from its extracted netlist", flush=True)


def main():
    drawn_check()
    c = runner.corner()

    # Build the table at 27 C, 1.2 V on this corner's process; its code nearest fs/4 + 0.1 %
    table = trimsearch.table("table", temp=27, vdd=1.2)
    f0 = [r[1] for r in table]
    steps = [abs(f0[i + 1] - f0[i]) / FS4 * 100 for i in range(255)]
    margin = min(max(f0) - FS4, FS4 - min(f0)) / FS4 * 100
    code = trimsearch.pick(table)
    with open(runner.workdir() / "table27.txt", "w") as fh:
        fh.write(f"# code f0_hz: the tuning table at 27 C, 1.2 V, corner {c['name']}'s process; "
                 f"written by benches/trim.py\n")
        fh.writelines(f"{r[0]} {r[1]:.1f}\n" for r in table)
    probe = [code, 0, 128, 255]
    # Measure at the corner's supply and temperature: that code, then 0, 128, 255
    # The 27 C seed is taken at the probe list's middle code, where the corner's operating point is.
    seed = trimsearch.nodesets("seed", temp=27, vdd=1.2, code=probe[len(probe) // 2])
    at = trimsearch.measure(probe, 5e6, 36e6, 1241, "corner", temp=c["temp"], vdd=c["vdd"],
                            seed=seed)
    by = {r[0]: r for r in at}
    _, f0c, qc, qbw = by[code]
    if qc * qbw < 0 or (qbw == qbw and abs(abs(qc) - qbw) > 0.2 * qbw):
        print(f"note: phase-slope Q {qc:.2f} and bandwidth |Q| {qbw:.2f} disagree", flush=True)
    print(f"code = {code}")
    print(f"f0_27c_mhz = {f0[code] / 1e6:.5f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"range_margin_pct = {margin:.3f}")
    print(f"f0_mhz = {f0c / 1e6:.5f}")
    print(f"f0_error_pct = {abs(f0c - FS4) / FS4 * 100:.4f}")
    print(f"q = {qc:.3f}")
    print(f"q_bw = {qbw:.3f}")
    print(f"f0_untrimmed_pct = {(by[128][1] - FS4) / FS4 * 100:.3f}")
    for k in (0, 128, 255):
        print(f"q_code{k} = {by[k][2]:.3f}")
    print(f"f0_code0_mhz = {by[0][1] / 1e6:.4f}")
    print(f"f0_code255_mhz = {by[255][1] / 1e6:.4f}")


if __name__ == "__main__":
    runner.bench_main(main, "trim")
