"""The ideal sampled loop of architecture and budgets, section 1, for judging one transistor record.

Usage: python3 -m dsm.idealloop RUN_DIR [--starts N] [--bar DB]
  RUN_DIR holds one folder per corner with the bench's command.log (spec/typical of a sign-off run).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from dsm import spectrum

FS = spectrum.FS


def quantize(v):
    """8 levels -7..7 (odd), thresholds at -6..6."""
    return np.clip(2.0 * np.floor(v / 2.0) + 1.0, -7.0, 7.0)


def run(a, phi_deg, q, f0, n, f_tone, amp, settle=64, seed=0):
    """Levels of the ideal loop over n samples after settle, tone amplitude amp (levels).

        w[n] = p (w[n-1] + d[n-1]),          p = r exp(j th), th = 2 pi f0 / fs, r = exp(-th / (2 Q))
        v[n] = Re(c wu[n]) - Re(c w[n]),     c = A exp(-j phi)
        d[n] = quantizer(v[n])
    where wu is the same recursion driven by the input tone u.
    """
    if not q > 0:
        raise ValueError(f"idealloop: Q must be positive, got {q}")
    rng = np.random.default_rng(seed)
    th = 2.0 * np.pi * f0 / FS
    p = np.exp(-th / (2.0 * q)) * np.exp(1j * th)
    c = a * np.exp(-1j * np.deg2rad(phi_deg))
    w = 1e-3 * (rng.standard_normal() + 1j * rng.standard_normal())
    wu = 0j
    ph0 = rng.uniform(0.0, 2.0 * np.pi)
    total = n + settle
    u = amp * np.cos(2.0 * np.pi * f_tone / FS * np.arange(total) + ph0)
    d = np.zeros(total)
    d_prev = u_prev = 0.0
    for i in range(total):
        w = p * (w + d_prev)
        wu = p * (wu + u_prev)
        d[i] = quantize((c * wu).real - (c * w).real)
        d_prev, u_prev = d[i], u[i]
    return d[settle:]


def amplitude_for(a, phi_deg, q, f0, n, tone_bin, tone_dbfs):
    """Input amplitude that gives the output tone tone_dbfs (three fixed-point steps, seed 0)."""
    f_tone = tone_bin * FS / n
    amp = 3.0
    for _ in range(4):
        r = spectrum.sndr(run(a, phi_deg, q, f0, n, f_tone, amp), tone_bin=tone_bin)
        amp *= 10.0 ** ((tone_dbfs - r["tone_dbfs"]) / 20.0)
    return amp


def spread(a, phi_deg, q, f0, n, tone_bin, tone_dbfs, starts=96):
    """SNDR (dB) of `starts` records (seeds 1..starts: start state and tone phase apart)."""
    amp = amplitude_for(a, phi_deg, q, f0, n, tone_bin, tone_dbfs)
    f_tone = tone_bin * FS / n
    return np.array([spectrum.sndr(run(a, phi_deg, q, f0, n, f_tone, amp, seed=s),
                                   tone_bin=tone_bin)["sndr_db"] for s in range(1, starts + 1)])


def read_log(path):
    """The figures the typical bench printed ('name = value' lines)."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"^\s*(\w+) = (\S+)\s*$", ln)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", help="folder with one sub-folder per corner holding command.log")
    ap.add_argument("--starts", type=int, default=96)
    ap.add_argument("--bar", type=float, default=38.0, help="SNDR bar (dB) to count records under")
    args = ap.parse_args(argv)
    need = ("loop_a", "loop_phi_deg", "loop_q", "loop_f0_mhz", "tone_hz", "tone_dbfs",
            "sndr_transistor_db", "periods")
    dirs = sorted(d for d in Path(args.run_dir).iterdir() if (d / "command.log").is_file())
    if not dirs:
        print(f"idealloop: no command.log under {args.run_dir}", file=sys.stderr)
        return 1
    for d in dirs:
        g = read_log(d / "command.log")
        missing = [k for k in need if k not in g]
        if missing:
            print(f"idealloop: {d.name}: command.log lacks {', '.join(missing)}", file=sys.stderr)
            return 1
        n = int(g["periods"])
        k = int(round(g["tone_hz"] * n / FS))
        s = spread(g["loop_a"], g["loop_phi_deg"], g["loop_q"], g["loop_f0_mhz"] * 1e6, n, k,
                   g["tone_dbfs"], args.starts)
        below = float(np.mean(s < args.bar))
        rank = float(np.mean(s < g["sndr_transistor_db"]))
        print(f"{d.name}: A {g['loop_a']:.3f} phi {g['loop_phi_deg']:.1f} Q {g['loop_q']:.1f} "
              f"f0 {g['loop_f0_mhz']:.3f} MHz, tone {g['tone_dbfs']:.2f} dBFS, {n} samples: "
              f"transistor {g['sndr_transistor_db']:.2f} dB; ideal loop over {args.starts} starts: "
              f"mean {s.mean():.2f}, sd {s.std():.2f}, min {s.min():.2f}, "
              f"under {args.bar:g} dB {100 * below:.0f} %, under the transistor's {100 * rank:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
