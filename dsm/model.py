"""Driver of the modulator's real-number model (model/bpdsm.sv).

Usage: python3 -m dsm.model PARAMS [--n N] [--seed K] [--folder DIR]
  builds the model, sweeps the amplitude and prints SNDR against input level.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from dsm import spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "bpdsm.sv"
NAMES = (("fs_hz", "f0_hz", "q", "zt_ohm", "tap_phase_deg", "r_in_ohm", "zo_ohm", "vo_phase_deg",
          "vo_swing_v", "ota_a0_db")
         + tuple(f"thr{k}_v" for k in range(7)) + ("kick_v",)
         + tuple(f"iu{k}_a" for k in range(7)) + ("t_d_s", "pulse_s", "vn_in_vrthz"))
K_P = 0.5 * math.sin(math.pi / 8) / (math.pi / 8)
F_TONE = 16.25e6
SETTLE = 256
# 2 dB steps low, 0.5 dB near the top
AMPS_DBFS = tuple(range(-40, -10, 4)) + (-10, -8, -6, -4) + tuple(np.arange(-3.0, 3.01, 0.5))
FALL_DB = 6.0
OVERLOAD_FRACTION = 0.1
LINE = re.compile(r"^([01]{7}) (\S+)$")

levels = spectrum.level


class ModelError(RuntimeError):
    pass


def build(folder):
    """Verilate the model into folder; return the binary's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--binary", "-j", "1", "--Mdir", str(folder), "-o", "bpdsm", str(SOURCE)]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise ModelError("verilator is not installed") from e
    (folder / "build.log").write_text(p.stdout + p.stderr)
    binary = folder / "bpdsm"
    if p.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return binary


def check_params(params):
    """Every name once, nothing else, finite numbers."""
    missing = [k for k in NAMES if k not in params]
    unknown = [k for k in params if k not in NAMES]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    for k in NAMES:
        v = params[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"parameter {k} = {v!r} is not a finite number")


def write_params(path, params):
    """Check params and write them as `name = value` lines."""
    check_params(params)
    Path(path).write_text("".join(f"{k} = {float(params[k])!r}\n" for k in NAMES))


def read_params(path):
    """A parameter file as a dict, as strict as the model."""
    out = {}
    for i, ln in enumerate(Path(path).read_text().splitlines(), 1):
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        name, eq, value = (s.strip() for s in ln.partition("="))
        if not eq or not name:
            raise ModelError(f"{path}:{i}: expected 'name = value', got {ln!r}")
        if name in out:
            raise ModelError(f"{path}:{i}: parameter {name} given twice")
        try:
            out[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{i}: {name} = {value!r} is not a number") from None
    check_params(out)
    return out


def full_scale(params):
    """Differential peak input whose current equals the DAC's fundamental at level 7."""
    return 7.0 * K_P * float(np.mean([params[f"iu{k}_a"] for k in range(7)])) * params["r_in_ohm"]


def _call(binary, args):
    p = subprocess.run([str(binary)] + args, capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"model failed (exit {p.returncode}): {p.stdout[-1500:]}{p.stderr[-1500:]}")


def run(binary, params_path, amp_v, f_tone_hz, n, settle, seed, phase_rad, folder):
    """One record: (bits (n, 7) in the order q6..q0, tap voltage (n,))."""
    fd, out = tempfile.mkstemp(suffix=".txt", prefix="record_", dir=folder)
    os.close(fd)
    try:
        _call(binary, [f"+params={params_path}", f"+out={out}", f"+amp={float(amp_v)!r}",
                       f"+ftone={float(f_tone_hz)!r}", f"+phase={float(phase_rad)!r}", f"+n={int(n)}",
                       f"+settle={int(settle)}", f"+seed={int(seed)}"])
        lines = Path(out).read_text().splitlines()
    finally:
        os.unlink(out)
    if len(lines) != n:
        raise ModelError(f"model wrote {len(lines)} samples, expected {n}")
    bits = np.zeros((n, 7), int)
    tap = np.zeros(n)
    for i, ln in enumerate(lines):
        m = LINE.match(ln)
        if not m:
            raise ModelError(f"model output line {i + 1} unreadable: {ln!r}")
        bits[i] = [int(c) for c in m.group(1)]
        tap[i] = float(m.group(2))
    return bits, tap


def ringdown(binary, params_path, periods, folder):
    """The resonator's answer to 1 pC at t = 0: (time (s), tap voltage) at every fine step."""
    fd, out = tempfile.mkstemp(suffix=".txt", prefix="ringdown_", dir=folder)
    os.close(fd)
    try:
        _call(binary, [f"+params={params_path}", f"+out={out}", "+amp=0", "+ftone=0", "+phase=0",
                       f"+n={int(periods)}", "+settle=0", "+seed=0", f"+ringdown={out}"])
        data = np.loadtxt(out, ndmin=2)
    finally:
        os.unlink(out)
    if data.shape[1] != 2 or len(data) < 2:
        raise ModelError("ring-down output unreadable")
    return data[:, 0], data[:, 1]


def overloaded(bits, tap, params):
    """More than OVERLOAD_FRACTION of the samples lie a step beyond the outer thresholds."""
    thr = [params[f"thr{k}_v"] for k in range(7)]
    lo, hi = min(thr), max(thr)
    step = (hi - lo) / 6.0
    return bool(np.mean((tap > hi + step) | (tap < lo - step)) > OVERLOAD_FRACTION)


def ends_sweep(sndrs, overload):
    """True after a level that overloads, or after the second level in a row whose SNDR lies FALL_DB
    under the best before it. A single low level is a dip (an idle tone at that level), not overload."""
    def low(i):
        return i >= 1 and sndrs[i] < max(sndrs[:i]) - FALL_DB
    return bool(overload) or (len(sndrs) >= 2 and low(len(sndrs) - 1) and low(len(sndrs) - 2))


def sweep(binary, params_path, full_scale_v, amps_dbfs=AMPS_DBFS, n=4096, seed=1, folder=".",
          settle=SETTLE, report=None):
    """SNDR against input level: [(amp_dbfs, sndr_db, tone_dbfs)], ascending, up to the level
    where ends_sweep stops it."""
    params = read_params(params_path)
    fs = params["fs_hz"]
    k = spectrum.coherent_bin(F_TONE, n, fs)
    out, sndrs = [], []
    for a in sorted(amps_dbfs):
        bits, tap = run(binary, params_path, full_scale_v * 10 ** (a / 20), k * fs / n, n, settle,
                        seed, 0.0, folder)
        try:
            r = spectrum.sndr(levels(bits), fs=fs, tone_bin=k)
        except ValueError as e:
            if "no noise in band" not in str(e):
                raise
            # Nothing in band: a small input left the loop in an idle cycle outside the band, where
            # SNDR has no value. The level is kept as not a number and the sweep goes on.
            out.append((float(a), math.nan, math.nan))
            continue
        out.append((float(a), float(r["sndr_db"]), float(r["tone_dbfs"])))
        if report:
            report(*out[-1])
        sndrs.append(float(r["sndr_db"]))
        if ends_sweep(sndrs, overloaded(bits, tap, params)):
            break
    return out


def peak(sweep_result):
    """(peak SNDR dB, the amplitude in dBFS where it is), over the levels that have an SNDR."""
    rows = [r for r in sweep_result if math.isfinite(r[1])]
    if not rows:
        raise ModelError("empty sweep: no level has an SNDR")
    a, s, _ = max(rows, key=lambda r: r[1])
    return s, a


def falls(sweep_result, drop_db=3.0):
    """Amplitude (dBFS) past the peak where SNDR has dropped drop_db, interpolated; None if never."""
    s_peak, a_peak = peak(sweep_result)
    rows = [r for r in sweep_result if r[0] >= a_peak and math.isfinite(r[1])]
    for (a0, s0, _), (a1, s1, _) in zip(rows, rows[1:]):
        if s1 <= s_peak - drop_db:
            return a0 + (a1 - a0) * (s0 - (s_peak - drop_db)) / (s0 - s1)
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description="Amplitude sweep of the modulator's model")
    ap.add_argument("params", help="parameter file")
    ap.add_argument("--n", type=int, default=4096, help="recorded samples a level")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--folder", default="build/model", help="build and scratch folder")
    args = ap.parse_args(argv)
    folder = Path(args.folder)
    t0 = time.time()
    print(f"building the model in {folder}", flush=True)
    binary = build(folder)
    t1 = time.time()
    fs_v = full_scale(read_params(args.params))
    print(f"built in {t1 - t0:.1f} s; full scale {fs_v:.4f} V", flush=True)
    result = sweep(binary, args.params, fs_v, n=args.n, seed=args.seed, folder=folder,
                   report=lambda a, s, t: print(f"{a:7.2f} dBFS  SNDR {s:6.2f} dB  tone {t:7.2f} dBFS",
                                                flush=True))
    s, a = peak(result)
    f = falls(result)
    print(f"sweep: {len(result)} levels in {time.time() - t1:.1f} s")
    print(f"peak SNDR {s:.2f} dB at {a:.2f} dBFS; falls 3 dB at "
          + (f"{f:.2f} dBFS" if f is not None else "no level swept"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
