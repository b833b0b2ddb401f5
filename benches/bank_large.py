"""Bank switches, large signal: two tones and ring-down at the table code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dsm import runner, trimsearch  # noqa: E402

CELLS = ["capbank_bit", "capbank", "resonet", "resonator"]   # the bit for the ideal-amplifier copy
F1, F2 = 16.0e6, 16.5e6
SIDE = 0.125           # V a side at V_o for each tone
RING_LARGE = 0.25      # V a side at V_o when the ring-down starts
T_OFF = 4e-6


AMP = {
    "real": ("xres inp inn xp xn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vocm vcmq iota vdda vddd 0 resonator",
             "xres.outp", "xres.outn"),
    # the same network around a VCVS pair, 100 dB a side: the network and its switches alone
    "ideal": ("xdi iota iota 0 0 sg13_lv_nmos w=2u l=1u ng=1\nevo vob 0 vocm 0 1\n"
              "eop outp vob xn xp 5e4\neon outn vob xp xn 5e4\n"
              "xnet inp inn xp xn outp outn yp yn qp qn t7 t6 t5 t4 t3 t2 t1 t0 vcmq iota vdda vddd 0 resonet",
              "outp", "outn"),
}


def fixture(code, drive, amp="real"):
    """The resonator at one code, fed by the bias cell and the IF driver (benches/drivers.sp);
    drive: the input sources' lines, from sp and sn to the driver's CM vcmb."""
    bits = trimsearch.bits(code)
    tl = "\n".join(f"vt{k} t{k} 0 {{{b}*vddd}}" for k, b in zip(range(7, -1, -1), bits))
    return f"""
.include {runner.ROOT / 'benches' / 'drivers.sp'}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
xbr idr ilr iota vcm vocm vcmq vdda 0 bias
vidr idr 0 0
vilr ilr 0 0
xin sp sn vcmb vcm inp inn 0 ifdriver
{drive}
{AMP[amp][0]}
cinp qp 0 0.1p
cinn qn 0 0.1p
{tl}
.option method=gear reltol=1e-4
.nodeset v({AMP[amp][1]})=0.6 v({AMP[amp][2]})=0.6 v(xp)=0.72 v(xn)=0.72
"""


def ac(code):
    drive = "vip sp vcmb dc 0 ac 0.5\nvin sn vcmb dc 0 ac -0.5"
    body = fixture(code, drive) + """
.control
ac lin 3001 6meg 36meg
let vo = v(xres.outp)
let yq = v(qp) - v(qn)
wrdata bl_ac.txt real(vo) imag(vo) real(yq) imag(yq)
quit
.endc
"""
    runner.run(runner.deck(body, "bank_large: AC at the corner", cells=CELLS), "bl_ac",
               outputs=["bl_ac.txt"])
    a = np.loadtxt(runner.workdir() / "bl_ac.txt", ndmin=2)
    f = a[:, 0]
    vo = a[:, 1] + 1j * a[:, 3]          # wrdata writes (x, y) pairs: f re f im f re f im
    yq = a[:, 5] + 1j * a[:, 7]
    i = int(np.argmax(np.abs(yq)))
    if i in (0, len(f) - 1):
        raise runner.RunError("bank_large: no resonance inside 6-36 MHz")
    return f, vo, f[i]


def tran(code, drive, name, tstop, amp="real"):
    op, on = AMP[amp][1], AMP[amp][2]
    body = fixture(code, drive, amp) + f"""
.save v({op}) v({on}) v(qp) v(qn)
.control
tran 0.5n {tstop} 0 0.5n
let vo = v({op}) - v({on})
let yq = v(qp) - v(qn)
wrdata {name}.txt vo yq
quit
.endc
"""
    runner.run(runner.deck(body, f"bank_large: {name}", cells=CELLS), name, outputs=[f"{name}.txt"])
    a = runner.read_wrdata(runner.workdir() / f"{name}.txt", 2)
    return a[:, 0], a[:, 1], a[:, 3]


def two_tone(code, f, vo, amp="real", settle=5e-6):
    h1 = abs(np.interp(F1, f, vo.real) + 1j * np.interp(F1, f, vo.imag))
    h2 = abs(np.interp(F2, f, vo.real) + 1j * np.interp(F2, f, vo.imag))
    a1, a2 = SIDE / h1, SIDE / h2          # differential input amplitude for SIDE a side at V_o
    drive = (f"vip1 sp ip1 dc 0 sin(0 {a1 / 2:.6g} {F1:.6g})\n"
             f"vip2 ip1 vcmb dc 0 sin(0 {a2 / 2:.6g} {F2:.6g})\n"
             f"vin1 sn in1 dc 0 sin(0 {-a1 / 2:.6g} {F1:.6g})\n"
             f"vin2 in1 vcmb dc 0 sin(0 {-a2 / 2:.6g} {F2:.6g})")
    name = "bl_twotone" if amp == "real" else "bl_twotone_ideal"
    t, vod, yq = tran(code, drive, name, f"{(settle + 4e-6) * 1e6:g}u", amp)
    # 4 us of Y' on a 1 ns grid after settling: every tone on a bin, no window
    tg = settle + np.arange(4000) * 1e-9
    y = np.interp(tg, t, yq)
    vg = np.interp(tg, t, vod)
    spec = np.abs(np.fft.rfft(y)) / len(y) * 2
    fb = np.fft.rfftfreq(len(y), 1e-9)

    def at(fx):
        return spec[int(round(fx / (fb[1] - fb[0])))]
    fund = 0.5 * (at(F1) + at(F2))
    # IM3: the larger product against the mean of the two tones
    im3 = max(at(2 * F1 - F2), at(2 * F2 - F1))
    sfx = "" if amp == "real" else "_ideal_amp"
    print(f"vo_peak_side_v{sfx} = {np.max(np.abs(vg)) / 2:.4f}")
    print(f"tone_y_v{sfx} = {fund:.5f}")
    print(f"im3_lo_dbc{sfx} = {20 * np.log10(at(2 * F1 - F2) / fund):.2f}")
    print(f"im3_hi_dbc{sfx} = {20 * np.log10(at(2 * F2 - F1) / fund):.2f}")
    print(f"im3_dbc{sfx} = {20 * np.log10(im3 / fund):.2f}")
    return fb, spec / fund


def ring(code, f, vo, f0, side, name):
    h0 = abs(np.interp(f0, f, vo.real) + 1j * np.interp(f0, f, vo.imag))
    a = side / h0
    drive = (f"bip sp vcmb v = {a / 2:.6g}*sin(2*pi*{f0:.6g}*time)*(time < {T_OFF:g} ? 1 : 0)\n"
             f"bin sn vcmb v = {-a / 2:.6g}*sin(2*pi*{f0:.6g}*time)*(time < {T_OFF:g} ? 1 : 0)")
    t, vod, _ = tran(code, drive, name, "6u")
    # Q = pi f0 tau, tau from a line through ln(peak) of V_o 0.1-1.6 us after the stop
    tg = np.arange(T_OFF + 0.1e-6, T_OFF + 1.6e-6, 0.25e-9)
    v = np.interp(tg, t, vod)
    per = int(round(1 / f0 / 0.25e-9))
    tp, vp = [], []
    for k in range(0, len(v) - per, per):
        j = k + int(np.argmax(np.abs(v[k:k + per])))
        tp.append(tg[j])
        vp.append(abs(v[j]))
    tp, vp = np.array(tp), np.array(vp)
    if len(tp) < 10 or np.any(vp <= 0):
        raise runner.RunError(f"{name}: too few ring-down peaks")
    slope = np.polyfit(tp, np.log(vp), 1)[0]
    if slope >= 0:
        raise runner.RunError(f"{name}: the ring-down grows (Q < 0)")
    # zero crossings for the ringing frequency
    s = np.signbit(v)
    zc = tg[1:][s[1:] != s[:-1]]
    fr = (len(zc) - 1) / (2 * (zc[-1] - zc[0]))
    q = np.pi * fr * (-1 / slope)
    print(f"{name}_start_side_v = {vp[0] / 2:.4f}")
    print(f"{name}_f_mhz = {fr / 1e6:.4f}")
    return q, tp - T_OFF, vp / 2


def plot(code, sr, si, rl, rs):
    """bank_large.png in the run folder: the two-tone spectra of Y' and the ring-down peaks."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        raise runner.RunError(f"matplotlib is needed for the plot: {e}") from e
    c = runner.corner()["name"]
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for (fb, sp), lab in ((sr, "resonator (OTA)"), (si, "same network, ideal amplifier")):
        m = (fb > 13e6) & (fb < 19.5e6)
        ax[0].plot(fb[m] / 1e6, 20 * np.log10(np.maximum(sp[m], 1e-8)), ".-", label=lab)
    ax[0].set_xlabel("MHz")
    ax[0].set_ylabel("Y' (dBc)")
    ax[0].set_title(f"two tones, 0.25 V a side at V_o ({c}, code {code})")
    ax[0].legend(fontsize=8)
    ax[0].grid(True)
    for (t, v, q), lab in ((rl, "large"), (rs, "small")):
        ax[1].semilogy(t * 1e6, v / v[0], ".", label=f"{lab}: {v[0]:.3f} V a side, Q {q:.2f}")
    ax[1].set_xlabel("us after the stop")
    ax[1].set_ylabel("cycle peak of V_o / first peak")
    ax[1].set_title("ring-down")
    ax[1].legend(fontsize=8)
    ax[1].grid(True)
    fig.tight_layout()
    fig.savefig(runner.workdir() / "bank_large.png", dpi=80)


def main():
    # Take the product's code from the 27 C, 1.2 V table on this corner's process
    table = trimsearch.table("table", temp=27, vdd=1.2)
    code = trimsearch.pick(table)
    print(f"code = {code}")
    f, vo, f0 = ac(code)
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    # Two tones, 0.125 V a side each at V_o; the ideal copy settles longer for its higher Q
    sr = two_tone(code, f, vo)
    si = two_tone(code, f, vo, amp="ideal", settle=14e-6)

    # Ring down from two amplitudes: with the switches at X, Q must not follow the amplitude
    ql, tl, vl = ring(code, f, vo, f0, RING_LARGE, "ring_large")
    qs, ts, vs = ring(code, f, vo, f0, RING_LARGE / 10, "ring_small")
    plot(code, sr, si, (tl, vl, ql), (ts, vs, qs))
    print(f"q_ring_large = {ql:.3f}")
    print(f"q_ring_small = {qs:.3f}")
    print(f"q_ring_spread_pct = {abs(ql - qs) / qs * 100:.3f}")


if __name__ == "__main__":
    runner.bench_main(main, "bank_large")
