"""Flow bench readers on logs and reports shaped like a real run."""
import importlib.util
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STA = {"slow": "flow_sta_a.log", "fast": "flow_sta_b.log"}
DRC = {"front": ("flow_drc_front.log", "flow_drc_front.lyrdb"),
       "back": ("flow_drc_back.log", "flow_drc_back.lyrdb")}


class FakeTools:
    """Stands in for make, openroad and klayout: copies case files where each would write."""

    def __init__(self, sta, drc):
        self.sta, self.drc, self.calls = sta, drc, []

    def __call__(self, cmd, log, env=None):
        cmd = [str(c) for c in cmd]
        name = Path(cmd[0]).name
        self.calls.append((name, cmd, env))

        # Write the final database, GDS and route log
        if name == "make":
            out = Path(next(c for c in cmd if c.startswith("OUT="))[4:])
            results = out / "results" / "ihp-sg13g2" / "ddc" / "base"
            logs = out / "logs" / "ihp-sg13g2" / "ddc" / "base"
            results.mkdir(parents=True)
            logs.mkdir(parents=True)
            (results / "6_final.odb").write_text("odb")
            (results / "6_final.gds").write_text("gds")
            shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")

        # Copy the log of the corner whose Liberty file is read
        elif name == "openroad":
            corner = Path(env["LIBERTY"]).stem
            shutil.copy(CASES / self.sta[corner], log)

        # Copy the log and report of the run named by the report
        elif name == "klayout":
            args = dict(cmd[i + 1].split("=", 1) for i, c in enumerate(cmd) if c == "-rd")
            run = Path(args["report"]).stem.removeprefix("drc_")
            log_case, report_case = self.drc[run]
            if log_case:
                shutil.copy(CASES / log_case, args["log"])
            shutil.copy(CASES / report_case, args["report"])
        else:
            raise AssertionError(f"unexpected tool {name}")
        return 0.0


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit root holding only the DRC deck's path."""
    deck = tmp_path / "pdk" / flow.DRC_DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("# deck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(flow, "tool", lambda name: name)
    return tmp_path


def tools(monkeypatch, sta=STA, drc=DRC):
    fake = FakeTools(sta, drc)
    monkeypatch.setattr(flow, "call", fake)
    return fake


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if " = " in line)}


# --- route log

def test_router_and_antenna_counts_are_the_last_ones():
    assert flow.router_figures(CASES / "flow_route.log") == {"router_violations": 2, "antenna_violations": 3}


@pytest.mark.parametrize("case", ["flow_route_no_antenna.log", "flow_route_reworded.log"])
def test_route_log_without_a_count_fails(case):
    with pytest.raises(flow.BenchError):
        flow.router_figures(CASES / case)


def test_missing_or_empty_result_fails(tmp_path):
    (tmp_path / "empty.log").write_text("")
    for path in (tmp_path / "empty.log", tmp_path / "none.log"):
        with pytest.raises(flow.BenchError):
            flow.need(path)


def test_missing_tool_fails():
    with pytest.raises(flow.BenchError):
        flow.tool("achbpdsm-no-such-tool")


# --- timing

def test_sta_reads_its_figures(kit, monkeypatch):
    fake = tools(monkeypatch)
    t = flow.run_sta(kit, "slow", kit / "6_final.odb", [kit / "slow.lib"], [kit / "rcx.rules"])
    assert t == {"unannotated_nets": 0, "check_setup_lines": 0, "setup_slack_ns": -0.421,
                 "hold_slack_ns": 0.3125, "max_slew_violations": 0, "max_capacitance_violations": 2,
                 "max_fanout_violations": 0}
    env = fake.calls[0][2]
    assert env["LIBERTY"] == str(kit / "slow.lib") and env["DERATE"] == "0.05"


@pytest.mark.parametrize("case", ["flow_sta_nan.log", "flow_sta_truncated.log", "flow_sta_unannotated.log",
                                  "flow_sta_check_setup.log", "flow_sta_unconstrained.log"])
def test_sta_refuses_a_garbled_or_incomplete_log(kit, monkeypatch, case):
    tools(monkeypatch, sta={"fast": case})
    with pytest.raises(flow.BenchError):
        flow.run_sta(kit, "fast", kit / "6_final.odb", [kit / "fast.lib"], [kit / "rcx.rules"])


def test_sta_needs_one_liberty_file(kit, monkeypatch):
    fake = tools(monkeypatch)
    with pytest.raises(flow.BenchError):
        flow.run_sta(kit, "slow", kit / "6_final.odb", [kit / "a.lib", kit / "b.lib"], [kit / "rcx.rules"])
    assert not fake.calls


# --- DRC

def test_drc_counts_the_markers_of_both_runs(kit, monkeypatch, capsys):
    fake = tools(monkeypatch)
    assert flow.run_drc(kit, kit / "6_final.gds") == 4
    said = capsys.readouterr().out
    for line in ("DRC Cnt.a: 1", "DRC M1.b: 2", "DRC V1.a: 1"):
        assert line in said

    # Check each run's switches
    runs = {}
    for name, cmd, _ in fake.calls:
        args = dict(cmd[i + 1].split("=", 1) for i, c in enumerate(cmd) if c == "-rd")
        runs[Path(args["report"]).stem] = args
    assert runs["drc_front"]["run_mode"] == "deep" and runs["drc_front"]["no_beol"] == "true"
    assert runs["drc_back"]["run_mode"] == "flat" and runs["drc_back"]["no_feol"] == "true"
    assert all(a["threads"] == "1" and a["input"] == str(kit / "6_final.gds") for a in runs.values())


@pytest.mark.parametrize("front, back", [
    (DRC["front"], ("flow_drc_back_unfinished.log", "flow_drc_back.lyrdb")),
    (DRC["front"], (None, "flow_drc_back.lyrdb")),
    (DRC["front"], ("flow_drc_back.log", "flow_drc_front.lyrdb")),
    (("flow_drc_front.log", "flow_drc_back.lyrdb"), DRC["back"]),
    (("flow_drc_unrouted.log", "flow_drc_front.lyrdb"), ("flow_drc_unrouted.log", "flow_drc_back.lyrdb")),
], ids=["deck_unfinished", "no_log", "back_rules_missing", "front_rules_missing", "no_routing"])
def test_drc_refuses_an_incomplete_run(kit, monkeypatch, front, back):
    tools(monkeypatch, drc={"front": front, "back": back})
    with pytest.raises(flow.BenchError):
        flow.run_drc(kit, kit / "6_final.gds")


def test_drc_refuses_a_truncated_report(kit, monkeypatch):
    back = ("flow_drc_back.log", "flow_drc_back_truncated.lyrdb")
    tools(monkeypatch, drc={"front": DRC["front"], "back": back})
    with pytest.raises(ElementTree.ParseError):
        flow.run_drc(kit, kit / "6_final.gds")


def test_drc_needs_the_kit_deck(kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit / "nothing"))
    tools(monkeypatch)
    with pytest.raises(flow.BenchError):
        flow.run_drc(kit, kit / "6_final.gds")


# --- whole bench

@pytest.fixture
def bench(kit, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(kit / "run"))
    monkeypatch.setenv("FLOW_HOME", str(kit))
    files = {"RCX_RULES": [kit / "rcx.rules"], "SLOW_LIB_FILES": [kit / "slow.lib"],
             "FAST_LIB_FILES": [kit / "fast.lib"]}
    monkeypatch.setattr(flow, "flow_variable", lambda out, name: files[name])
    return kit


@pytest.mark.parametrize("slow, fast", [("flow_sta_a.log", "flow_sta_b.log"),
                                        ("flow_sta_b.log", "flow_sta_a.log")])
def test_bench_prints_the_worst_corner(bench, monkeypatch, capsys, slow, fast):
    tools(monkeypatch, sta={"slow": slow, "fast": fast})
    flow.main()
    f = figures(capsys.readouterr().out)
    corner = {"flow_sta_a.log": (-0.421, 0.3125), "flow_sta_b.log": (2.5, 0.0625)}
    assert (f["setup_slack_slow_ns"], f["hold_slack_slow_ns"]) == corner[slow]
    assert (f["setup_slack_fast_ns"], f["hold_slack_fast_ns"]) == corner[fast]
    assert f["setup_slack_ns"] == -0.421 and f["hold_slack_ns"] == 0.0625
    limits = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
    assert [f[name] for name in limits] == [1, 2, 3]
    assert (f["router_violations"], f["antenna_violations"], f["drc_violations"]) == (2, 3, 4)


def test_bench_prints_no_figure_when_a_check_fails(bench, monkeypatch, capsys):
    back = ("flow_drc_back_unfinished.log", "flow_drc_back.lyrdb")
    tools(monkeypatch, drc={"front": DRC["front"], "back": back})
    with pytest.raises(flow.BenchError):
        flow.main()
    assert not figures(capsys.readouterr().out)


def test_bench_exits_non_zero_outside_signoff():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = subprocess.run([sys.executable, ROOT / "benches" / "flow.py"], capture_output=True, text=True,
                       env=env)
    assert p.returncode != 0 and "SIGNOFF_DIR" in p.stderr
    assert not figures(p.stdout)
