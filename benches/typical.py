"""Whole modulator on transistors at one corner."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dsm import loopfit, model, modelparams, runner, spectrum, trimsearch  # noqa: E402

T = 1 / 64e6
RAMP = 200e-9            # supplies and code lines from 0 V
START = 320              # the record from 5 us, the stated start-up time: ss_hot settles by ~4.5 us
SETTLE = 64              # the model's settling periods: NTF poles at |p| ~0.4, tap R_q C_q 10 ns
PERIODS = 512             # the least record allowed; `--periods 2048` for make corners
TONE_DBFS = -6.0
FULL_SCALE_V = 0.8      # differential peak
MODEL_RECORDS = 16      # model records of the same length: one record's SNDR has an sd of 1-3 dB


def tran_deck(code, n_rec):
    k = spectrum.coherent_bin(16.25e6, n_rec)
    f_tone = k / (n_rec * T)
    amp = FULL_SCALE_V * 10 ** (TONE_DBFS / 20) / 2        # per side
    t_start = START * T
    t_stop = (START + n_rec) * T + T
    bits = trimsearch.bits(code)
    c = runner.corner()
    tv = "\n".join(f"Vt{7 - i} t{7 - i} 0 pwl(0 0 {RAMP:.3e} {b * c['vddd']:.4f})"
                   for i, b in enumerate(bits))
    q = " ".join(f"q{i}" for i in range(6, -1, -1))
    t = " ".join(f"t{i}" for i in range(7, -1, -1))
    # power-up: supplies, code lines, clock and tone from t = 0, no operating point but the one at 0 V
    # gear: a trapezoidal run stops with "timestep too small" in the bandgap's PNP
    body = f"""
.include {runner.ROOT / 'benches' / 'drivers.sp'}
Vdda vdda 0 pwl(0 0 {RAMP:.3e} {{vdd}})
Vddd vddd 0 pwl(0 0 {RAMP:.3e} {{vddd}})
Vclk clks 0 pulse(0 {{vddd}} 0 50p 50p {T / 2 - 50e-12:.6e} {T:.6e})
Xck clks clk vddd 0 clkdriver
Xdut inp inn clk {t} {q} vcm vdda vddd 0 bpdsm
Xin sp sn vcmb vcm inp inn 0 ifdriver
Vinp sp vcmb dc 0 sin(0 {amp:.6f} {f_tone:.6f} 0 0 0)
Vinn sn vcmb dc 0 sin(0 {amp:.6f} {f_tone:.6f} 0 0 180)
{tv}
.option klu method=gear rshunt=1e12 itl1=500
.save {' '.join(f'v(q{i})' for i in range(6, -1, -1))} i(vdda) i(vddd) v(xdut.qp) v(xdut.qn) v(xdut.clkc)
.tran {T / 20:.6e} {t_stop:.6e}
.control
set wr_singlescale
set wr_vecnames=false
run
meas tran ia avg i(vdda) from={t_start:.6e} to={t_stop - T:.6e}
meas tran id avg i(vddd) from={t_start:.6e} to={t_stop - T:.6e}
echo "ia_a = $&ia"
echo "id_a = $&id"
wrdata q.txt {' '.join(f'v(q{i})' for i in range(6, -1, -1))}
wrdata tap.txt v(xdut.qp) v(xdut.qn) v(xdut.clkc)
quit
.endc
"""
    return body, k, f_tone, t_start


def sample(a, t_start, n_rec, vth, offset):
    """q bits at clk falling edges (+offset) from the q.txt columns (time, q6..q0).
    clk rises at n*T and falls at n*T + T/2; qr moves at clkd rising (n*T + t_r)."""
    ts = t_start + T + T / 2 + offset + T * np.arange(n_rec)
    idx = np.searchsorted(a[:, 0], ts, side="right") - 1
    if idx.min() < 0:
        raise runner.RunError("record does not cover the sampling instants")
    return (a[idx, 1:] > vth).astype(int)


def running_loop(q, tap, t_start, f_tone, vth):
    """The loop as it runs: the tap's voltage at each clkc rise against the decisions.

    dsm.loopfit fits the sampled pulse response (A, phi, Q, f0) and the thresholds that the loop
    meets, the comparators' kickback included; loop_a = |c| * 2 / step."""
    if tap.shape[1] != 4:
        raise runner.RunError(f"tap.txt: expected 4 columns, found {tap.shape[1]}")
    t, vd, ck = tap[:, 0], tap[:, 1] - tap[:, 2], tap[:, 3]
    i = np.where((ck[:-1] < vth) & (ck[1:] >= vth))[0]
    te = t[i] + (vth - ck[i]) / (ck[i + 1] - ck[i]) * (t[i + 1] - t[i])
    te = te[(te >= t_start) & (te + T <= q[-1, 0])]
    if len(te) < 64:
        raise runner.RunError(f"tap.txt: only {len(te)} clkc edges in the record")
    v = np.interp(te, t, vd)
    idx = np.searchsorted(q[:, 0], te + T / 2, side="right") - 1
    bits = q[idx, 1:] > vth                       # q6 .. q0
    try:
        r = loopfit.running(v, bits, te, f_tone, 1 / T, t_from=t_start + 16 * T)
    except ValueError as e:
        raise runner.RunError(f"running loop: {e}") from e
    return {"loop_a": r["a"], "loop_phi_deg": r["phi_deg"], "loop_q": r["q"],
            "loop_f0_mhz": r["f0_hz"] / 1e6, "loop_step_mv": 1e3 * r["step"],
            "loop_fit_resid_pct": r["resid_pct"], "thr": r["thr"]}


def model_records(params, k, f_tone, n_rec, sndr_transistor):
    """The model on this corner's block figures, on the transistor run's input and record length:
    MODEL_RECORDS records (seeds and start phases apart), their mean SNDR and its gap to the
    transistor record, and the model's running loop fitted as the transistors'."""
    wd = runner.workdir()
    params_path = wd / "model_params.txt"
    model.write_params(params_path, params)
    binary = model.build(wd / "model")
    amp = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
    sndr, fits = [], []
    for s in range(MODEL_RECORDS):
        bits, tap = model.run(binary, params_path, amp, f_tone, n_rec, SETTLE, s + 1,
                              2 * np.pi * s / MODEL_RECORDS, wd)
        sndr.append(spectrum.sndr(spectrum.level(bits), tone_bin=k)["sndr_db"])
        if s < 4:
            try:
                fits.append(loopfit.running(tap, bits, np.arange(n_rec) * T, f_tone, 1 / T,
                                            t_from=16 * T))
            except ValueError as e:
                raise runner.RunError(f"model loop: {e}") from e
    mean = float(np.mean(sndr))
    return {"sndr_model_db": mean, "sndr_model_sd_db": float(np.std(sndr, ddof=1)),
            "sndr_gap_db": abs(mean - sndr_transistor),
            "model_loop_a": float(np.mean([f["a"] for f in fits])),
            "model_loop_phi_deg": float(np.mean([f["phi_deg"] for f in fits])),
            "model_loop_q": float(np.mean([f["q"] for f in fits])),
            "model_loop_step_mv": 1e3 * float(np.mean([f["step"] for f in fits]))}


def main():
    import argparse
    ap = argparse.ArgumentParser(description="whole-modulator transient at one corner")
    ap.add_argument("--periods", type=int, default=PERIODS, help="recorded periods after settling")
    n_rec = ap.parse_args().periods
    c = runner.corner()
    t0 = time.time()
    code, f0_table = trimsearch.product_code("table")
    body, k, f_tone, t_start = tran_deck(code, n_rec)
    text = runner.deck(body, "typical: whole modulator, transient", cells=trimsearch.CELLS)

    # Run the transient on one core and the model's block simulations beside it, niced: the
    # transient is CI's long pole.
    with ThreadPoolExecutor(max_workers=1) as pool:
        tran = pool.submit(runner.run, text, "tran", outputs=["q.txt", "tap.txt"])
        try:
            with runner.niced(10):
                _, res, ota, dac, qz = modelparams.measure(code)
        finally:
            log, dt_tran = tran.result()
    params = modelparams.parameters(res, ota, dac, qz)
    ia, idd = runner.need(runner.figures(log), "ia_a", "id_a")
    a = np.loadtxt(runner.workdir() / "q.txt", ndmin=2)
    if a.shape[1] != 8:
        raise runner.RunError(f"q.txt: expected 8 columns, found {a.shape[1]}")
    # Sample q at clk falling, mid-window; count samples where q moves within 1.5 ns of that edge
    vth = c["vddd"] / 2
    bits = sample(a, t_start, n_rec, vth, 0.0)
    early = sample(a, t_start, n_rec, vth, -1.5e-9)
    late = sample(a, t_start, n_rec, vth, +1.5e-9)
    unstable = int(np.sum(np.any(early != bits, axis=1) | np.any(late != bits, axis=1)))
    # thermometer order in a row: q6 .. q0
    lv = spectrum.level(bits)
    r = spectrum.sndr(lv, tone_bin=k)
    wd = runner.workdir()
    np.savetxt(wd / "bitstream.txt", bits, fmt="%d", delimiter="",
               header=f"q6..q0 at each falling clk edge; corner {c['name']}, code {code}, "
                      f"tone {f_tone:.1f} Hz at {TONE_DBFS} dBFS; written by benches/typical.py")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        f, p = spectrum.psd_db(lv)
        fig, ax = plt.subplots(figsize=(6.4, 3.6))
        ax.plot(f / 1e6, p, lw=0.6)
        ax.axvspan(15, 17, color="0.9")
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylabel("dBFS (Hann)")
        ax.set_title(f"bpdsm transistor run, {c['name']}: SNDR {r['sndr_db']:.1f} dB in 15-17 MHz",
                     fontsize=9)
        ax.set_xlim(0, 32)
        ax.set_ylim(-140, 5)
        fig.tight_layout()
        fig.savefig(wd / "spectrum.png", dpi=100)
    except ImportError as e:
        raise runner.RunError(f"matplotlib is needed for the spectrum plot: {e}") from e
    power = -(ia * c["vdd"] + idd * c["vddd"]) * 1e3
    loop = running_loop(a, np.loadtxt(wd / "tap.txt", ndmin=2), t_start, f_tone, vth)
    mod = model_records(params, k, f_tone, n_rec, r["sndr_db"])
    print(f"code = {code}")
    print(f"f0_table_27c_mhz = {f0_table / 1e6:.5f}")
    print(f"tone_hz = {f_tone:.1f}")
    print(f"tone_dbfs = {r['tone_dbfs']:.2f}")
    print(f"sndr_transistor_db = {r['sndr_db']:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"power_vdda_mw = {-ia * c['vdd'] * 1e3:.3f}")
    print(f"power_vddd_mw = {-idd * c['vddd'] * 1e3:.3f}")
    print(f"qr_unstable = {unstable}")
    for key, fmt in (("loop_a", ".3f"), ("loop_phi_deg", ".1f"), ("loop_q", ".1f"), ("loop_f0_mhz", ".4f"),
                     ("loop_step_mv", ".1f"), ("loop_fit_resid_pct", ".2f")):
        print(f"{key} = {loop[key]:{fmt}}")
    print("loop_thresholds_mv = " + " ".join("none" if x is None else f"{1e3 * x:.1f}" for x in loop["thr"]))
    for key, fmt in (("sndr_model_db", ".2f"), ("sndr_model_sd_db", ".2f"), ("sndr_gap_db", ".2f"),
                     ("model_loop_a", ".3f"), ("model_loop_phi_deg", ".1f"), ("model_loop_q", ".1f"),
                     ("model_loop_step_mv", ".1f")):
        print(f"{key} = {mod[key]:{fmt}}")
    print(f"model_loop_gap_pct = {100 * (mod['model_loop_a'] / loop['loop_a'] - 1):.2f}")
    print(f"periods = {n_rec}")
    print(f"ramp_ns = {1e9 * RAMP:.0f}")
    print(f"start_us = {1e6 * t_start:.2f}")
    print(f"tran_time_s = {dt_tran:.0f}")
    print(f"run_time_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    runner.bench_main(main, "typical")
