"""ngspice decks from the sign-off harness's header and netlist, run and checked.

Every run is checked: a non-zero exit, an error line, a missing output or a missing figure raises
RunError, so a bench never turns a failed simulation into a number.
"""
import contextlib
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no such (file|vector)", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown subckt", re.I),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(RuntimeError):
    pass


_LOCAL = threading.local()          # this thread's nice level for its ngspice runs


@contextlib.contextmanager
def niced(level):
    """ngspice runs started from this thread within the block go at nice level (a side job beside
    a long transient that runs from another thread at the bench's own priority)."""
    old = getattr(_LOCAL, "nice", 0)
    _LOCAL.nice = level
    try:
        yield
    finally:
        _LOCAL.nice = old


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RunError(f"${name} is not set: run this bench through signoff")
    return v


def corner():
    """The corner the harness set, as a dict."""
    return {
        "name": env("SIGNOFF_CORNER"),
        "process": env("SIGNOFF_PROCESS"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "res": os.environ.get("SIGNOFF_RES", "typ"),
        "cap": os.environ.get("SIGNOFF_CAP", "typ"),
        "vddd": float(os.environ.get("SIGNOFF_VDDD", env("SIGNOFF_VDD"))),
    }


def workdir():
    d = Path(env("SIGNOFF_DIR"))
    d.mkdir(parents=True, exist_ok=True)
    return d


def deck(body, title, cells=(), temp=None, vdd=None, vddd=None):
    """A deck: title, the harness's header and netlist, hierarchy files, then body.

    cells: names of non-leaf cells to include from cells/NAME.sp (children first).
    temp/vdd/vddd: override the corner's values (the trim table is taken at 27 C and 1.2 V on the
    corner's process); the header's own lines are then replaced, not stacked.
    """
    header = Path(env("SIGNOFF_HEADER")).read_text()
    netlist = env("SIGNOFF_NETLIST")
    lines = []
    for line in header.splitlines():
        low = line.strip().lower()
        if temp is not None and low.startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and re.match(r"\.param\s+vdd\s*=", low):
            line = f".param vdd={vdd}"
        if vddd is not None and re.match(r"\.param\s+vddd\s*=", low):
            line = f".param vddd={vddd}"
        lines.append(line)
    out = [f"* {title}", *lines, f".include {netlist}"]
    for c in cells:
        out.append(f".include {ROOT / 'cells' / (c + '.sp')}")
    out.append(body)
    out.append(".end")
    return "\n".join(out) + "\n"


def run(text, name, outputs=(), timeout_s=None, wd=None):
    """Write NAME.sp in the run folder, run ngspice in batch, check it, return (log, seconds)."""
    wd = Path(wd) if wd else workdir()
    sp = wd / f"{name}.sp"
    log = wd / f"{name}.log"
    sp.write_text(text)
    for o in outputs:
        p = wd / o
        if p.exists():
            p.unlink()
    t0 = time.time()
    try:
        level = getattr(_LOCAL, "nice", 0)
        cmd = (["nice", "-n", str(level)] if level else []) + ["ngspice", "-b", sp.name]
        r = subprocess.run(cmd, cwd=wd, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as e:
        raise RunError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise RunError(f"{name}: ngspice ran past {timeout_s} s") from e
    dt = time.time() - t0
    text_log = r.stdout + "\n" + r.stderr
    log.write_text(text_log)
    if r.returncode != 0:
        raise RunError(f"{name}: ngspice exited {r.returncode}; see {log}")
    bad = [ln for ln in text_log.splitlines() if any(p.search(ln) for p in ERROR_PATTERNS)]
    if bad:
        raise RunError(f"{name}: ngspice reported: {bad[0].strip()} (see {log})")
    for o in outputs:
        if not (wd / o).exists() or (wd / o).stat().st_size == 0:
            raise RunError(f"{name}: expected output {o} is missing; see {log}")
    return text_log, dt


def figures(log_text):
    """'name = number' lines of a log, as a dict (the last value of a name wins)."""
    out = {}
    for ln in log_text.splitlines():
        m = FIGURE.match(ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def need(figs, *names):
    missing = [n for n in names if n not in figs]
    if missing:
        raise RunError(f"figures missing from the run: {', '.join(missing)}")
    return [figs[n] for n in names]


def read_wrdata(path, ncols):
    """Columns of an ngspice wrdata file: x1 y1 x2 y2 ... -> array (rows, 2*ncols)."""
    import numpy as np
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise RunError(f"{path}: unparsed line in wrdata output ({e})") from e
    if a.shape[1] != 2 * ncols:
        raise RunError(f"{path}: expected {2 * ncols} columns, found {a.shape[1]}")
    return a


def bench_main(main, name):
    """Run a command bench's main(); a failed simulation or measurement exits 1 with its reason."""
    import sys
    try:
        main()
    except (RunError, ValueError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
