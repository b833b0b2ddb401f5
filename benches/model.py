"""model bench: the modulator's real-number model on this corner's block simulations."""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dsm import loopfit, model, modelparams, runner, spectrum, trimsearch  # noqa: E402

FS = modelparams.FS
RECORD = 4096            # samples a level: 128 bins in band
SEEDS = (1, 2, 3, 4)     # records a level, averaged (one record's SNDR has ~0.5 dB sd)


def averaged_sweep(binary, params_path, full_scale_v, folder):
    """SNDR against amplitude, the mean of SEEDS records a level, at the levels every record reached
    (a level where a record had nothing in band, model.sweep, takes the mean of the others)."""
    runs = [{r[0]: r[1:] for r in model.sweep(binary, params_path, full_scale_v, n=RECORD, seed=s,
                                              folder=folder)} for s in SEEDS]
    rows = []
    for a in sorted(set.intersection(*(set(r) for r in runs))):
        got = [r[a] for r in runs if np.isfinite(r[a][0])]
        if got:
            rows.append((a, float(np.mean([g[0] for g in got])), float(np.mean([g[1] for g in got]))))
    return rows


def model_loop(binary, params_path, full_scale_v, folder, n=512, seed=1):
    """The model's own running loop, fitted as typical fits the transistors'."""
    k = spectrum.coherent_bin(16.25e6, n)
    f_tone = k * FS / n
    bits, tap = model.run(binary, params_path, full_scale_v * 10 ** (-6 / 20), f_tone, n, 64, seed,
                          0.0, folder)
    try:
        r = loopfit.running(tap, bits, np.arange(n) / FS, f_tone, FS, t_from=16 / FS)
    except ValueError as e:
        raise runner.RunError(f"model loop: {e}") from e
    return {"model_loop_a": r["a"], "model_loop_phi_deg": r["phi_deg"], "model_loop_q": r["q"],
            "model_loop_step_mv": r["step"] * 1e3}


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    a = [r[0] for r in rows]
    s = [r[1] for r in rows]
    fig, ax = plt.subplots(figsize=(5.0, 3.2))
    ax.plot(a, s, "o-", ms=3, lw=1)
    ax.set_xlabel("input (dBFS, full scale 0.8 V differential peak)")
    ax.set_ylabel("SNDR in 15-17 MHz (dB)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def long_spectrum(binary, params_path, full_scale_v, n, folder, corner):
    """One long record at -6 dBFS (make spectrum): SNDR and the spectrum's PNG."""
    k = spectrum.coherent_bin(16.25e6, n)
    bits, _ = model.run(binary, params_path, full_scale_v * 10 ** (-6 / 20), k * FS / n, n, 256, 1,
                        0.0, folder)
    lv = spectrum.level(bits)
    r = spectrum.sndr(lv, tone_bin=k)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, p = spectrum.psd_db(lv)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(f / 1e6, p, lw=0.4)
    ax.axvspan(15, 17, color="0.9")
    ax.set_xlim(0, 32)
    ax.set_ylim(-150, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS (Hann)")
    ax.set_title(f"model, {corner}, {n} samples, -6 dBFS: SNDR {r['sndr_db']:.1f} dB in 15-17 MHz",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(folder / "spectrum.png", dpi=90)
    plt.close(fig)
    return r


def main():
    import argparse
    ap = argparse.ArgumentParser(description="the model on this corner's block simulations")
    ap.add_argument("--spectrum", type=int, default=0, help="also one long record of this many samples")
    args = ap.parse_args()
    c = runner.corner()
    t0 = time.time()
    wd = runner.workdir()

    # Take the product's code from the 27 C, 1.2 V table on this corner's process
    code, f0_table = trimsearch.product_code("mtable")
    print(f"code {code} ({f0_table / 1e6:.4f} MHz at 27 C)", flush=True)

    # Simulate the blocks
    ref, res, ota, dac, qz = modelparams.measure(code)
    params = modelparams.parameters(res, ota, dac, qz)
    params_path = wd / "params.txt"
    model.write_params(params_path, params)
    t_blocks = time.time() - t0

    # Build the model once and sweep the amplitude
    binary = model.build(wd / "model")
    fs_v = model.full_scale(params)
    rows = averaged_sweep(binary, params_path, fs_v, wd)
    s_peak, a_peak = model.peak(rows)
    a_fall = model.falls(rows)
    np.savetxt(wd / "sweep.txt", np.array(rows), fmt="%.3f",
               header=f"amp_dbfs sndr_db tone_dbfs: model, corner {c['name']}, code {code}, "
                      f"mean of {len(SEEDS)} records of {RECORD}; written by benches/model.py")
    plot(rows, wd / "sndr_amplitude.png", f"model, {c['name']}: peak {s_peak:.1f} dB at {a_peak:.1f} dBFS")
    loop = model_loop(binary, params_path, fs_v, wd)

    print(f"code = {code}")
    print(f"f0_mhz = {res['f0_hz'] / 1e6:.5f}")
    print(f"q = {res['q']:.3f}")
    print(f"g_q = {res['g_q']:.4f}")
    print(f"tap_phase_deg = {res['tap_phase_deg']:.2f}")
    print(f"tap_vs_y_deg = {res['tap_vs_y_deg']:.2f}")
    print(f"zt_kohm = {res['zt_ohm'] / 1e3:.3f}")
    print(f"r_in_kohm = {res['r_in_ohm'] / 1e3:.3f}")
    print(f"ota_a0_db = {ota['a0_db']:.2f}")
    print(f"vo_swing_mv_per_side = {ota['swing_mv_per_side']:.1f}")
    print(f"idac_ua = {ref['idac_a'] * 1e6:.3f}")
    print(f"iu_mean_ua = {np.mean(dac['iu_a']) * 1e6:.4f}")
    print(f"iu_sigma_pct = {np.std(dac['iu_a'], ddof=1) / np.mean(dac['iu_a']) * 100:.4f}")
    print(f"t_d_ns = {dac['t_d_s'] * 1e9:.4f}")
    print(f"pulse_ns = {dac['pulse_s'] * 1e9:.4f}")
    for k, x in enumerate(qz["thr_v"]):
        print(f"thr{k}_mv = {x * 1e3:.2f}")
    print(f"step_met_mv = {qz['step_v'] * 1e3:.2f}")
    print(f"ladder_step_mv = {qz['ladder_step_v'] * 1e3:.2f}")
    print(f"kick_mv = {qz['kick_v'] * 1e3:.3f}")
    print(f"tap_z_kick_ohm = {res['zy_kick_ohm']:.1f}")
    print(f"tap_z_stiff_ohm = {qz['zy_deck_ohm']:.1f}")
    print(f"vo_c_pf = {qz['c_vo_f'] * 1e12:.3f}")
    print(f"vn_in_nvrthz = {res['vn_in_vrthz'] * 1e9:.2f}")
    print(f"vn_rin_floor_nvrthz = {res['vn_rin_floor_vrthz'] * 1e9:.2f}")
    print(f"full_scale_v = {fs_v:.4f}")
    for key, fmt in (("model_loop_a", ".3f"), ("model_loop_phi_deg", ".1f"), ("model_loop_q", ".1f"),
                     ("model_loop_step_mv", ".1f")):
        print(f"{key} = {loop[key]:{fmt}}")
    print(f"sndr_peak_db = {s_peak:.2f}")
    print(f"sndr_peak_dbfs = {a_peak:.2f}")
    if a_fall is not None:
        print(f"sndr_falls_dbfs = {a_fall:.2f}")
    if args.spectrum:
        r = long_spectrum(binary, params_path, fs_v, args.spectrum, wd, c["name"])
        print(f"sndr_spectrum_db = {r['sndr_db']:.2f}")
        print(f"spectrum_tone_dbfs = {r['tone_dbfs']:.2f}")
        print(f"spectrum_samples = {args.spectrum}")
    print(f"blocks_time_s = {t_blocks:.0f}")
    print(f"run_time_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    runner.bench_main(main, "model")
