"""ddc bench: the down-converter and CIC logic on the model's bitstream, and its reset test."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dsm import ddc, model, spectrum  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_design.params"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
STREAM_TB = ROOT / "tb" / "ddc_stream.sv"
RESET_TB = ROOT / "tb" / "ddc_reset_tb.sv"
FULL_SCALE_V = 0.8
TONE_DBFS = -6.0
F_TONE = 16.25e6
N = 16384              # judged record at the input rate: 1024 words
LEAD = 64              # codes ahead of the record: the CIC's 46 taps fill in words 0-3
FIRST_WORD = LEAD // ddc.DECIMATION
SETTLE = 256
SEED = 1
# The decimated SNDR sits a little above the droop-weighted prediction: the bitstream's window
# leaks shaped noise from outside the band, which the CIC removes first. 0.75 dB holds that spread
# and still fails a prediction that leaves the droop out.
GAP_TOL_DB = 0.75
TONE_TOL_DB = 0.1      # the coherent tone's amplitude through the chain; in-bin noise is ~45 dB down
WORD = re.compile(r"^(-?\d+) (-?\d+)$")


class BenchError(RuntimeError):
    pass


def say(msg):
    print(f"ddc: {msg}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def call(cmd, log):
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True)
    Path(log).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{Path(cmd[0]).name} failed (exit {p.returncode}), see {log}:\n"
                         f"{(p.stdout + p.stderr)[-2000:]}")
    return p.stdout


def write_codes(path, bits):
    Path(path).write_text("".join("".join(str(b) for b in row) + "\n" for row in bits))


def read_words(path):
    i, q = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        m = WORD.match(line)
        if not m:
            raise BenchError(f"{path}:{number}: not a pair of words: {line!r}")
        i.append(int(m.group(1)))
        q.append(int(m.group(2)))
    return np.array(i, dtype=np.int64), np.array(q, dtype=np.int64)


def figure(log_text, name):
    found = re.findall(rf"^ddc_reset_tb: {name} = (\d+)$", log_text, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} lines '{name} = N'")
    return int(found[0])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "ddc")))
    args = ap.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    verilator, iverilog, vvp = tool("verilator"), tool("iverilog"), tool("vvp")
    if not RTL:
        raise BenchError("no rtl/*.sv")
    failures = 0

    # Record the model's bitstream
    say(f"building the model ({PARAMS.relative_to(ROOT)})")
    binary = model.build(folder / "model")
    k = spectrum.coherent_bin(F_TONE, N)
    amp = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
    bits, _ = model.run(binary, PARAMS, amp, k * spectrum.FS / N, N + LEAD, SETTLE, SEED, 0.0, folder)
    codes = folder / "codes.txt"
    write_codes(codes, bits)
    levels = ddc.levels(bits)
    say(f"model: {N + LEAD} codes, tone {amp:.4f} V at {k * spectrum.FS / N / 1e6:.6f} MHz (bin {k}), "
        f"seed {SEED}")

    # Run the RTL over it in Verilator
    say("building the RTL testbench in Verilator")
    call([verilator, "--binary", "-j", "1", "--top-module", "ddc_stream", "--Mdir", folder / "stream",
          "-o", "ddc_stream", STREAM_TB, *RTL], folder / "stream_build.log")
    words = folder / "words.txt"
    out = call([folder / "stream" / "ddc_stream", f"+bits={codes}", f"+out={words}"], folder / "stream.log")
    if f"{N + LEAD} codes in" not in out:
        raise BenchError("the RTL testbench did not take every code")
    rtl_i, rtl_q = read_words(words)

    # Compare word for word
    ref_i, ref_q = ddc.ddc(bits)
    m = len(ref_i)
    have = min(m, len(rtl_i))
    mismatched = int(np.sum((rtl_i[:have] != ref_i[:have]) | (rtl_q[:have] != ref_q[:have])))
    missing = m - have
    failures += mismatched + missing
    say(f"words: {len(rtl_i)} from the RTL, {m} expected, {mismatched} differ, {missing} missing")
    if mismatched:
        first = int(np.argmax((rtl_i[:have] != ref_i[:have]) | (rtl_q[:have] != ref_q[:have])))
        say(f"first difference at word {first}: RTL {rtl_i[first]} {rtl_q[first]}, "
            f"reference {ref_i[first]} {ref_q[first]}")

    # Compare the decimated SNDR with the droop-weighted prediction
    if have < FIRST_WORD + N // ddc.DECIMATION:
        raise BenchError("too few words for the SNDR record")
    sel = slice(FIRST_WORD, FIRST_WORD + N // ddc.DECIMATION)
    dec = ddc.sndr(rtl_i[sel], rtl_q[sel], tone_bin=k - N // 4)
    # Align the codes with the words: word m is centred 22.5 codes before code 16 m + 15
    start_code = ddc.DECIMATION * (FIRST_WORD - 1)
    pred = ddc.predicted_sndr(levels[start_code:start_code + N], k)
    gap = dec["sndr_db"] - pred["droop_db"]
    tone_gain = 20 * np.log10(dec["tone_amp"] / pred["tone_amp"])
    gap_ok = abs(gap) <= GAP_TOL_DB
    tone_ok = abs(tone_gain) <= TONE_TOL_DB
    failures += (not gap_ok) + (not tone_ok)
    say(f"decimated SNDR {dec['sndr_db']:.2f} dB, predicted {pred['droop_db']:.2f} dB "
        f"(bitstream {pred['plain_db']:.2f}, with aliases {pred['alias_db']:.2f}): "
        f"gap {gap:+.2f} dB, {'within' if gap_ok else 'outside'} {GAP_TOL_DB} dB")
    say(f"tone {dec['tone_amp']:.1f} against {pred['tone_amp']:.1f} predicted: {tone_gain:+.3f} dB, "
        f"{'within' if tone_ok else 'outside'} {TONE_TOL_DB} dB")

    # Reset test in Icarus
    say("reset test in Icarus")
    call([iverilog, "-g2012", "-o", folder / "reset.vvp", RESET_TB, *RTL], folder / "reset_build.log")
    log = call([vvp, "-n", folder / "reset.vvp", f"+bits={codes}"], folder / "reset.log")
    for line in log.splitlines():
        if line.startswith("ddc_reset_tb:") and " = " not in line:
            say(line.split(": ", 1)[1])
    reset_checks = figure(log, "checks")
    reset_failures = figure(log, "failures")
    if reset_checks < N:
        raise BenchError(f"the reset test made {reset_checks} checks, fewer than {N}")
    failures += reset_failures

    # Figures
    print(f"words = {m}")
    print(f"word_failures = {mismatched + missing}")
    print(f"sndr_bitstream_db = {pred['plain_db']:.3f}")
    print(f"sndr_predicted_db = {pred['droop_db']:.3f}")
    print(f"sndr_decimated_db = {dec['sndr_db']:.3f}")
    print(f"sndr_gap_db = {gap:.3f}")
    print(f"tone_gain_db = {tone_gain:.4f}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_failures = {reset_failures}")
    print(f"run_time_s = {time.time() - start:.1f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, ValueError, OSError) as e:
        print(f"ddc: error: {e}", file=sys.stderr)
        sys.exit(1)
