"""flow bench: the logic through the stock OpenROAD flow, timed and checked."""
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
DERATE = 0.05
PERIOD_NS = 15.625
FLOW_CORES = 2
DRC_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
# Run the kit's deck twice side by side: deep mode for the front-end rules, where flat is slow, and
# flat mode for the rest. Each run must declare its own rules and log the deck's end.
DRC_RUNS = {
    "front": ({"run_mode": "deep", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
               "no_pin": "true", "no_forbidden": "true"}, {"Act.a", "Gat.a", "Cnt.a", "NW.b"}),
    "back": ({"run_mode": "flat", "no_feol": "true"}, {"M1.a", "M1.b", "V1.a", "M5.a", "TM2.a"}),
}
DRC_END = re.compile(r"KLayout DRC run for tables '[\w ]+' completed")
ROUTED_LAYERS = ("metal2_drw", "via1_drw", "metal3_drw")
FIGURE = re.compile(r"^sta (\w+) (-?\d+(?:\.\d+)?)$", re.M)
STA_FIGURES = ("unannotated_nets", "check_setup_lines", "setup_slack_ns", "hold_slack_ns",
               "max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


class BenchError(RuntimeError):
    pass


def say(msg):
    print(f"flow: {msg}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def call(cmd, log, env=None):
    start = time.monotonic()
    with open(log, "w") as fh:
        p = subprocess.run([str(c) for c in cmd], stdout=fh, stderr=subprocess.STDOUT, text=True,
                           cwd=ROOT, env=env)
    if p.returncode != 0:
        tail = Path(log).read_text(errors="replace")[-2000:]
        raise BenchError(f"{Path(cmd[0]).name} failed (exit {p.returncode}), see {log}:\n{tail}")
    return time.monotonic() - start


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"missing or empty: {path}")
    return path


def last_count(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise BenchError(f"no {what} in the log")
    return int(found[-1])


def flow_variable(out, name):
    """A variable as the flow resolves it, from ORFS's print- target."""
    text = subprocess.run(["make", "-s", "-f", FLOW / "Makefile", f"OUT={out}", f"TARGET=print-{name}"],
                          capture_output=True, text=True, cwd=ROOT).stdout
    m = re.search(rf"^{name}: (\S.*)$", text, re.M)
    if not m:
        raise BenchError(f"the flow does not print {name}")
    return [need(p) for p in m.group(1).split()]


# --- flow

def run_flow(out):
    say(f"ORFS from rtl/ddc.sv to a routed design in {out} ({FLOW_CORES} threads)")
    seconds = call(["make", "-f", FLOW / "Makefile", f"OUT={out}", f"NUM_CORES={FLOW_CORES}"],
                   out / "flow.log")
    say(f"flow done in {seconds:.0f} s")
    results = out / "results" / "ihp-sg13g2" / "ddc" / "base"
    logs = out / "logs" / "ihp-sg13g2" / "ddc" / "base"
    return need(results / "6_final.odb"), need(results / "6_final.gds"), need(logs / "5_2_route.log")


def router_figures(route_log):
    text = route_log.read_text(errors="replace")
    violations = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text, "router violation count")
    nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", text, "antenna check")
    pins = last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations", text, "antenna check")
    return {"router_violations": violations, "antenna_violations": nets + pins}


# --- timing

def run_sta(out, corner, odb, liberty, rcx):
    if len(liberty) != 1 or len(rcx) != 1:
        raise BenchError(f"expected one Liberty file and one RCX rule file at {corner}")
    env = dict(os.environ, LIBERTY=str(liberty[0]), ODB=str(odb), SDC=str(need(FLOW / "constraint.sdc")),
               RCX_RULES=str(rcx[0]), DERATE=str(DERATE), SPEF=str(out / f"ddc_{corner}.spef"),
               REPORT=str(out / f"timing_{corner}.rpt"))
    log = out / f"sta_{corner}.log"
    call([tool("openroad"), "-exit", "-no_init", "-threads", "1", FLOW / "sta.tcl"], log, env)
    found = dict(FIGURE.findall(log.read_text(errors="replace")))
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise BenchError(f"{log} lacks {', '.join(missing)}")
    figures = {name: float(found[name]) for name in STA_FIGURES}
    if figures["unannotated_nets"] or figures["check_setup_lines"]:
        raise BenchError(f"{corner}: nets without parasitics or incomplete constraints, see {log}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) > PERIOD_NS:
            raise BenchError(f"{name} {figures[name]} at {corner}: no constrained path")
    return figures


# --- DRC

def run_drc(out, gds):
    deck = need(Path(os.environ["PDK_ROOT"]) / DRC_DECK)
    klayout = tool("klayout")

    def one(name):
        switches, rules = DRC_RUNS[name]
        report, log = out / f"drc_{name}.lyrdb", out / f"drc_{name}.log"
        args = {"input": gds, "topcell": "ddc", "report": report, "log": log, "threads": 1, **switches}
        cmd = [klayout, "-b", "-r", deck] + [x for k, v in args.items() for x in ("-rd", f"{k}={v}")]
        seconds = call(cmd, out / f"drc_{name}.out")
        text = need(log).read_text(errors="replace")
        if not DRC_END.search(text):
            raise BenchError(f"the DRC deck did not finish its {name} run, see {log}")
        root = ElementTree.parse(need(report)).getroot()
        categories = root.find("categories")
        if categories is None:
            raise BenchError(f"the {name} run's report {report} has no categories")
        declared = {c.findtext("name") for c in categories.iter("category")}
        if rules - declared:
            raise BenchError(f"the {name} run did not declare {', '.join(sorted(rules - declared))}")
        items = [i.findtext("category", "").strip("'") for i in root.iter("item")]
        return name, seconds, len(declared), items, text

    say("KLayout DRC on the final GDS, two runs of one thread")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(one, DRC_RUNS))
    for name, seconds, declared, items, _ in runs:
        say(f"DRC {name}: {declared} rules, {len(items)} markers, {seconds:.0f} s")
    layers = dict(re.findall(r"(\w+) has (\d+) polygons", "".join(run[4] for run in runs)))
    empty = [layer for layer in ROUTED_LAYERS if int(layers.get(layer, 0)) == 0]
    if empty:
        raise BenchError(f"the final GDS has no shapes on {', '.join(empty)}")
    markers = [item for *_, items, _ in runs for item in items]
    for rule in sorted(set(markers)):
        say(f"DRC {rule}: {markers.count(rule)}")
    return len(markers)


def main():
    if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise BenchError("SIGNOFF_DIR, FLOW_HOME and PDK_ROOT must be set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # Run the flow
    odb, gds, route_log = run_flow(out)
    routed = router_figures(route_log)
    say(f"router: {routed['router_violations']} violations, {routed['antenna_violations']} antenna")

    # Time each corner alone
    rcx = flow_variable(out, "RCX_RULES")
    timing = {}
    for corner in CORNERS:
        liberty = flow_variable(out, f"{corner.upper()}_LIB_FILES")
        say(f"timing at {corner} ({liberty[0].name}), {DERATE:.0%} derate, OpenRCX parasitics")
        timing[corner] = run_sta(out, corner, odb, liberty, rcx)
        t = timing[corner]
        say(f"{corner}: setup {t['setup_slack_ns']:.3f} ns, hold {t['hold_slack_ns']:.3f} ns")

    # Check the GDS
    drc = run_drc(out, gds)

    # Print the figures
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            print(f"{name.replace('_ns', '')}_{corner}_ns = {timing[corner][name]:.4f}")
    print(f"setup_slack_ns = {min(t['setup_slack_ns'] for t in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(t['hold_slack_ns'] for t in timing.values()):.4f}")
    for name in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"):
        print(f"{name} = {max(t[name] for t in timing.values()):.0f}")
    print(f"router_violations = {routed['router_violations']}")
    print(f"antenna_violations = {routed['antenna_violations']}")
    print(f"drc_violations = {drc}")
    say(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ElementTree.ParseError) as err:
        sys.exit(f"flow: {err}")
