"""Block simulations that give the model its parameters at one corner.

Differential current is the current into xp less the current into xn.
"""
import re

import numpy as np

from dsm import resonance, runner, trimsearch

FS = 64e6
T = 1 / FS
K_P = 0.5 * np.sin(np.pi / 8) / (np.pi / 8)
F_KICK = 2e9             # a comparator's kick: edges of ~0.1 ns
DRIVERS = f".include {runner.ROOT / 'benches' / 'drivers.sp'}"   # the clock through its buffer
R_VO = 500               # the OTA's output above its unity-gain frequency, ~1/gm of its second stage
BIAS_NODESET = (".nodeset v(xb.na)=0.8 v(xb.vg)=0.55 v(vcm)=0.72 v(vocm)=0.6 v(vcmq)=0.65")


def read_columns(path, ncols):
    """A wrdata file written with wr_singlescale: the scale, then one column a vector."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise runner.RunError(f"{path.name}: unparsed line ({e})") from e
    if a.shape[1] != ncols:
        raise runner.RunError(f"{path.name}: expected {ncols} columns, found {a.shape[1]}")
    return a


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation)."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])


# --- bias: the references the quantizer and the DAC take, at DC

def bias_op():
    """The bias cell's currents (into NMOS diodes, as its consumers take them) and references.

    The DAC and quantizer decks take these as ideal sources of the same values: the transient of
    the bandgap with its PNPs and long rppd strings cost ~60 % of those decks' time, and their
    outputs are DC (vcmq and vocm are decoupled by MIMs in the cell)."""
    body = f"""
vdda vdda 0 {{vdd}}
xb idac ilad iota vcm vocm vcmq vdda 0 bias
vmd idac idacd 0
vml ilad iladd 0
vmo iota iotad 0
xdi idacd idacd 0 0 sg13_lv_nmos w=4u l=2u
xdl iladd iladd 0 0 sg13_lv_nmos w=4u l=2u
xdo iotad iotad 0 0 sg13_lv_nmos w=4u l=2u
.option method=gear rshunt=1e12 itl1=500
{BIAS_NODESET}
.control
op
let i_dac = i(vmd)
let i_lad = i(vml)
let v_cmq = v(vcmq)
let v_ocm = v(vocm)
echo "idac_a = $&i_dac"
echo "ilad_a = $&i_lad"
echo "vcmq_v = $&v_cmq"
echo "vocm_v = $&v_ocm"
quit
.endc
"""
    log, _ = runner.run(runner.deck(body, "model: bias references at DC"), "mbias")
    keys = ("idac_a", "ilad_a", "vcmq_v", "vocm_v")
    out = dict(zip(keys, runner.need(runner.figures(log), *keys)))
    if not (5e-6 < out["idac_a"] < 20e-6 and 5e-6 < out["ilad_a"] < 20e-6):
        raise runner.RunError(f"mbias: bias currents out of range: {out}")
    return out


# --- resonator: AC at the product's code, with the DAC and quantizer attached

def resonator(code):
    """f0, signed Q, tap and V_o per differential current into X, R_in, input-referred noise.

    The top cell with its clock held low (trimsearch.fixture) at the corner's supply and
    temperature: one AC from the input, one from a differential current into the virtual grounds,
    then .noise at the tap (no KLU: it breaks .noise). The DAC's sign is taken as the one that
    closes a negative loop, as the transistors' crossed outputs do: phases are given modulo 180 deg.
    """
    c = runner.corner()
    seed = trimsearch.nodesets("mseed", temp=27, vdd=1.2, code=code)
    if (c["temp"], c["vdd"]) != (27, 1.2):
        seed = trimsearch.nodesets("mop", code=code, seed=seed)
    sets = "\n".join(f"alter vt{k} dc = {b * c['vddd']:.4f}"
                     for k, b in zip(range(7, -1, -1), trimsearch.bits(code)))
    f_lo, f_hi, pts = 12e6, 21e6, 901
    body = trimsearch.fixture() + "\n" + seed + f"""
Iinp 0 xdut.xp dc 0 ac 0
Iinn 0 xdut.xn dc 0 ac 0
Iyp 0 xdut.qp dc 0 ac 0
Iyn 0 xdut.qn dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames=false
option noinit
{sets}
ac lin {pts} {f_lo:.6g} {f_hi:.6g}
let ht = v(xdut.qp) - v(xdut.qn)
let ho = v(xdut.xres.outp) - v(xdut.xres.outn)
let hy = v(xdut.xres.yp) - v(xdut.xres.yn)
wrdata mres_v.txt real(ht) imag(ht) real(ho) imag(ho) real(hy) imag(hy)
destroy all
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iinp[acmag] = 0.5
alter @iinn[acmag] = 0.5
alter @iinn[acphase] = 180
ac lin {pts} {f_lo:.6g} {f_hi:.6g}
let ht = v(xdut.qp) - v(xdut.qn)
let ho = v(xdut.xres.outp) - v(xdut.xres.outn)
wrdata mres_i.txt real(ht) imag(ht) real(ho) imag(ho)
destroy all
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @iyp[acmag] = 0.5
alter @iyn[acmag] = 0.5
alter @iyn[acphase] = 180
ac lin 1 {F_KICK:.6g} {F_KICK:.6g}
let zy = v(xdut.qp) - v(xdut.qn)
wrdata mres_y.txt real(zy) imag(zy)
destroy all
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
noise v(xdut.qp, xdut.qn) vinp lin 41 15e6 17e6
setplot noise1
wrdata mres_n.txt onoise_spectrum
quit
.endc
"""
    text = runner.deck(body, "model: resonator AC and noise at the product's code",
                       cells=trimsearch.CELLS)
    runner.run(text, "mres", outputs=["mres_v.txt", "mres_i.txt", "mres_y.txt", "mres_n.txt"])
    wd = runner.workdir()
    zy = read_columns(wd / "mres_y.txt", 3)
    v, i, n = (read_columns(wd / f"mres_{x}.txt", c) for x, c in (("v", 7), ("i", 5), ("n", 2)))
    if len(v) != pts or len(i) != pts:
        raise runner.RunError(f"mres: expected {pts} AC points, found {len(v)} and {len(i)}")
    f = v[:, 0]
    hv, hy = v[:, 1] + 1j * v[:, 2], v[:, 5] + 1j * v[:, 6]
    hi, hoi = i[:, 1] + 1j * i[:, 2], i[:, 3] + 1j * i[:, 4]
    try:
        f0, q, qbw = resonance.f0_q(f, hi)
    except resonance.ResonanceError as e:
        raise runner.RunError(f"mres: {e}") from e
    at = lambda h: np.interp(f0, f, h.real) + 1j * np.interp(f0, f, h.imag)  # noqa: E731
    zt, zo, tv, ty = at(hi), at(hoi), at(hv), at(hy)
    sign = 1.0 if abs(np.angle(zt)) <= np.pi / 2 else -1.0
    wrap = lambda x: (np.degrees(np.angle(sign * x)) + 180) % 360 - 180  # noqa: E731
    # input-referred noise: output noise at the tap over the gain from the differential input
    fn, on = n[:, 0], n[:, 1]
    gain = np.abs(np.interp(fn, f, hv.real) + 1j * np.interp(fn, f, hv.imag))
    vn = float(np.sqrt(np.mean((on / gain) ** 2)))
    r_in = abs(zt) / abs(tv)
    # floor: the thermal noise of R_in on both sides alone (the rppd resistors must make noise)
    kt = 1.380649e-23 * (c["temp"] + 273.15)
    floor = float(np.sqrt(4 * kt * 2 * r_in))
    if not vn > floor:
        raise runner.RunError(f"mres: input-referred noise {vn:.3e} V/rtHz is under R_in's own "
                              f"{floor:.3e}: the resistors make no noise in .noise")
    return {"f0_hz": f0, "q": q, "q_bw": qbw, "zt_ohm": abs(zt), "tap_phase_deg": wrap(zt),
            "zo_ohm": abs(zo), "vo_phase_deg": wrap(zo), "r_in_ohm": r_in,
            "vn_in_vrthz": vn, "vn_rin_floor_vrthz": floor,
            "zy_kick_ohm": float(abs(zy[0, 1] + 1j * zy[0, 2])),
            "g_q": abs(tv / ty), "tap_vs_y_deg": float(np.degrees(np.angle(tv / ty)))}


# --- OTA: gain and swing, from the project's own OTA decks

def deck_file(path):
    """A plain deck of benches/ as a body for runner.deck: (body, cells it includes)."""
    lines = (runner.ROOT / path).read_text().splitlines()[1:]
    cells, body = [], []
    for ln in lines:
        m = re.match(r"^\.include\s+cells/(\w+)\.sp\s*$", ln.strip(), re.I)
        if m:
            cells.append(m.group(1))
        elif ln.strip().lower() != ".end":
            body.append(ln)
    return "\n".join(body), cells


def ota():
    """A0 (ota_ac) and the swing per side (ota_swing), on the bias cell."""
    out = {}
    for name, keys in (("ota_ac", ("a0_db",)), ("ota_swing", ("swing_mv_per_side",))):
        body, cells = deck_file(f"benches/{name}.sp")
        log, _ = runner.run(runner.deck(body, f"model: {name}", cells=cells), f"m{name}")
        out.update(zip(keys, runner.need(runner.figures(log), *keys)))
    return out


# --- DAC: each cell's current and the pulse as the loop meets it

def dac(ref):
    """I_u of each cell, and the equivalent rectangular pulse after the comparators' clock edge.

    The bias cell's idac (ref, from bias_op), clock generator and DAC as in the top cell, virtual
    grounds held at 0.72 V. The
    decisions step through n = 0..7 cells on (one a period, each set while clkd is low), then 0
    and 7 again. Cell k's current is half the step of the settled difference current between n = k
    and k + 1. The pulse: the difference current of the period with all cells on less the one with
    none, from the clkc edge on; its area over its settled height is the width, its centroid less
    half the width is t_d.
    """
    per = [0, 1, 2, 3, 4, 5, 6, 7]
    t0 = 2e-9                                   # first clk rising edge
    # q_k moves 3 ns before the clk edge of the period that needs it (clkd is low then)
    src = []
    for k in range(7):
        level = 1 if k < per[0] else 0
        pts = [f"0 {level}"]
        for p, n in enumerate(per[1:], start=1):
            want = 1 if k < n else 0
            if want != level:
                tc = t0 + p * T - 3e-9
                pts += [f"{tc:.4e} {level}", f"{tc + 50e-12:.4e} {want}"]
                level = want
        src.append(f"vq{k} q{k} 0 pwl({' '.join(_scale(p) for p in pts)})")
    t_stop = t0 + (len(per) + 1) * T
    body = f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda idac dc {ref["idac_a"]:.6e}
vxp xp 0 0.72
vxn xn 0 0.72
vop xp outp 0
von xn outn 0
{DRIVERS}
vck clks 0 pulse(0 {{vddd}} {t0:.4e} 50p 50p {T / 2 - 50e-12:.6e} {T:.6e})
xck clk clkc clkd vddd 0 clockgen
{chr(10).join(src)}
xd outp outn q6 q5 q4 q3 q2 q1 q0 qr6 qr5 qr4 qr3 qr2 qr1 qr0 clkd idac vddd vdda 0 dac
* the clock's driver after the blocks: ngspice draws mismatch in deck order
xcd clks clk vddd 0 clkdriver
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.save i(vop) i(von) v(clkc)
.control
set wr_singlescale
set wr_vecnames=false
tran 50p {t_stop:.6e} 0 100p
let id = i(vop) - i(von)
wrdata mdac.txt id v(clkc)
rusage all
quit
.endc
"""
    text = runner.deck(body, "model: DAC cells and pulse", cells=["dac"])
    runner.run(text, "mdac", outputs=["mdac.txt"])
    a = np.loadtxt(runner.workdir() / "mdac.txt", ndmin=2)
    if a.shape[1] != 3:
        raise runner.RunError(f"mdac.txt: expected 3 columns, found {a.shape[1]}")
    t, i_d, ck = a[:, 0], a[:, 1], a[:, 2]
    vddd = runner.corner()["vddd"]
    edges = crossings(t, ck, vddd / 2)
    edges = edges[edges > t0 - 1e-9]
    if len(edges) < len(per):
        raise runner.RunError(f"mdac: only {len(edges)} clkc edges")
    # settled current of period p: mean over the pulse's middle (edge + 4 .. 7 ns)
    mid = [np.mean(i_d[(t >= e + 4e-9) & (t <= e + 7e-9)]) for e in edges[:len(per)]]
    iu = [abs(mid[k + 1] - mid[k]) / 2 for k in range(7)]
    # the pulse: all on (period 7) less none on (period 0), from the clkc edge over one period
    grid = np.linspace(0, T, 2001)
    on = np.interp(edges[7] + grid, t, i_d)
    off = np.interp(edges[0] + grid, t, i_d)
    pulse = on - off
    height = np.mean(pulse[(grid >= 4e-9) & (grid <= 7e-9)])
    if abs(height) < 1e-6:
        raise runner.RunError(f"mdac: no pulse ({height:.3e} A)")
    pulse = pulse / height
    area = np.trapezoid(pulse, grid)
    centroid = np.trapezoid(pulse * grid, grid) / area
    return {"iu_a": iu, "t_d_s": centroid - area / 2, "pulse_s": area,
            "pulse_height_a": abs(height) / 14}


def _scale(point):
    """'t v' -> 't v*vddd' for a PWL source on vddd logic."""
    t, v = point.split()
    return f"{t} {{{float(v)}*vddd}}"


# --- quantizer: thresholds and kick residue as the loop meets them

def tap_subckt():
    """The resonator's tap (C_q, R_q) as the cell draws it, from cells/resonet.sp's own lines."""
    lines = [ln for ln in (runner.ROOT / "cells" / "resonet.sp").read_text().splitlines()
             if re.match(r"^x(cq|rq)[pn]\w*\s", ln, re.I)]
    if len(lines) != 6:
        raise runner.RunError(f"resonet.sp: expected the tap's 6 devices (xcq*, xrq*), found {len(lines)}")
    return "\n".join([".subckt mtap outp outn qp qn vcmq vss", *lines, ".ends mtap"])


def quantizer(ref, zy_kick_ohm, n_cal=40, n_look=28, per_comparator=5, window_v=0.02, seed=2026):
    """Thresholds, step and kick residue of the clocked quantizer on the tap's own source.

    An ideal V_o, one level a period and linear between, drives the tap C_q, R_q into the seven
    comparators and the ladder (on the bias cell's ilad and vcmq: ref), clocked by the clock
    generator. The ideal V_o sits behind R_VO with a capacitance to ground that gives the tap the
    impedance it has in the resonator at the kick's frequency (zy_kick_ohm, from resonator()):
    there V_o is the OTA's output, and it gives way under a kick.

    With the clock held low (no kicks), a pseudo-random V_o (fixed seed) gives the tap's sampled
    response to V_o as a short FIR. V_o is then chosen through that FIR so that the tap visits each
    threshold in a shuffled order: first coarsely around the ladder's thresholds, then within
    window_v of the thresholds found there. The tap is read at each clkc rising edge, the decisions
    half a period later, and the thresholds are those that best separate each comparator's
    decisions (dsm/loopfit.py, as typical reads the running loop). The measured tap less the FIR's
    kick-free prediction, fitted on the previous level d[n-1], is the residue that a kick leaves
    at the next edge.
    """
    rng = np.random.default_rng(seed)
    t0 = 2e-9
    taps = range(-1, 7)                 # V_o levels that reach the tap at an edge: j = -1 .. 6
    head = f"""{tap_subckt()}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda ilad dc {ref["ilad_a"]:.6e}
vcq vcmq 0 {ref["vcmq_v"]:.5f}
vom vocm 0 {ref["vocm_v"]:.5f}
"""

    # V_o's give under a kick: in the resonator V_o is the OTA's output with the arrays on it, and the
    # tap's impedance at the kick's frequency is higher than on an ideal V_o. The deck's V_o is the
    # ideal source behind R_VO with a capacitance to ground, chosen so that the tap's impedance at
    # F_KICK is the resonator's own (zy_kick_ohm, from resonator()).
    c_try = [0.1e-12, 0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12, 20e-12]
    body = f"""
{head}rsp vocm outp {R_VO}
rsn vocm outn {R_VO}
cvp outp 0 1p
cvn outn 0 1p
xt outp outn qp qn vcmq 0 mtap
{DRIVERS}
vck clks 0 0
xck clk clkc clkd vddd 0 clockgen
xq qp qn clkc q6 q5 q4 q3 q2 q1 q0 vcmq ilad vddd vdda 0 quantizer
xcd clks clk vddd 0 clkdriver
iyp 0 qp dc 0 ac 0.5
iyn 0 qn dc 0 ac 0.5 180
.option method=gear rshunt=1e12 itl1=500
.control
set wr_singlescale
set wr_vecnames=false
set appendwrite
op
""" + "\n".join(f"alter cvp = {c:.3e}\nalter cvn = {c:.3e}\nac lin 1 {F_KICK:.6g} {F_KICK:.6g}\n"
                f"let zy = v(qp) - v(qn)\nwrdata mq_z.txt real(zy) imag(zy)\ndestroy all" for c in c_try) + """
quit
.endc
"""
    runner.run(runner.deck(body, "model: the tap's impedance at the kick, against V_o's capacitance",
                           cells=["quantizer"]), "mq_z", outputs=["mq_z.txt"])
    z = read_columns(runner.workdir() / "mq_z.txt", 3)
    if len(z) != len(c_try):
        raise runner.RunError(f"mq_z: expected {len(c_try)} rows, found {len(z)}")
    zmag = np.abs(z[:, 1] + 1j * z[:, 2])
    if np.any(np.diff(zmag) >= 0):
        raise runner.RunError(f"mq_z: the tap's impedance does not fall with V_o's capacitance ({zmag})")
    if not zmag[-1] < zy_kick_ohm < zmag[0]:
        raise runner.RunError(f"mq_z: the resonator's tap impedance {zy_kick_ohm:.0f} ohm lies outside "
                              f"the deck's reach ({zmag[-1]:.0f}-{zmag[0]:.0f} ohm)")
    c_vo = float(np.exp(np.interp(zy_kick_ohm, zmag[::-1], np.log(c_try)[::-1])))

    def deck(levels, clocked, name):
        pwl = " ".join(f"{t0 + (k - 0.5) * T:.5e} {v:.4f}" for k, v in enumerate(levels) if k > 0)
        ck = (f"vck clks 0 pulse(0 {{vddd}} {t0:.4e} 50p 50p {T / 2 - 50e-12:.6e} {T:.6e})"
              if clocked else "vck clks 0 0")
        stop = t0 + (len(levels) - 2) * T
        ladder = " ".join(f"v(xq.r{k})" for k in range(7))
        body = f"""
{head}vr r 0 pwl(0 {levels[0]:.4f} {pwl})
eop osp vocm r 0 0.5
eon osn vocm r 0 -0.5
rsp osp outp {R_VO}
rsn osn outn {R_VO}
cvp outp 0 {c_vo:.4e}
cvn outn 0 {c_vo:.4e}
xt outp outn qp qn vcmq 0 mtap
{DRIVERS}
{ck}
xck clk clkc clkd vddd 0 clockgen
xq qp qn clkc q6 q5 q4 q3 q2 q1 q0 vcmq ilad vddd vdda 0 quantizer
* the clock's driver after the blocks: ngspice draws mismatch in deck order
xcd clks clk vddd 0 clkdriver
.option method=gear rshunt=1e12 itl1=500
.save v(qp) v(qn) v(clkc) {' '.join(f'v(q{k})' for k in range(6, -1, -1))} {ladder}
.control
set wr_singlescale
set wr_vecnames=false
tran 100p {stop:.6e} 0 200p
wrdata {name}.txt v(qp)-v(qn) v(clkc) {' '.join(f'v(q{k})' for k in range(6, -1, -1))} {ladder}
quit
.endc
"""
        text = runner.deck(body, f"model: quantizer on the tap, {'clocked' if clocked else 'clock held low'}",
                           cells=["quantizer"])
        runner.run(text, name, outputs=[f"{name}.txt"])
        return read_columns(runner.workdir() / f"{name}.txt", 17)

    def design(n_samples, skip):
        """Rows of the FIR's regression: v[n] against the levels a[n - j], j in taps, and 1."""
        n = np.arange(skip, n_samples)
        return n, np.column_stack([cal_levels[n - j] for j in taps] + [np.ones(len(n))])

    # calibration: clock held low, pseudo-random V_o
    cal_levels = rng.uniform(-0.6, 0.6, n_cal + 2)
    a = deck(cal_levels, False, "mq_cal")
    edges = t0 + T * np.arange(n_cal)
    v_cal = np.interp(edges, a[:, 0], a[:, 1])
    n, m = design(n_cal, 7)
    fir, *_ = np.linalg.lstsq(m, v_cal[n], rcond=None)
    fit_rms = float(np.sqrt(np.mean((v_cal[n] - m @ fir) ** 2)))
    if fit_rms > 1e-3:
        raise runner.RunError(f"mq: the tap's FIR leaves {fit_rms * 1e3:.2f} mV rms: not a linear tap")
    lad = a[-1, 10:17]                                        # r0 .. r6
    ladder = np.array([lad[k] - lad[6 - k] for k in range(7)])

    from dsm import loopfit
    vddd = runner.corner()["vddd"]
    h = dict(zip(taps, fir[:-1]))

    def aimed(aims, name, settle=4):
        """A clocked run whose tap visits the aims in turn."""
        target = np.concatenate([np.zeros(settle), aims])
        lev = np.zeros(len(target) + 2)
        for k in range(len(target)):
            rest = fir[-1] + sum(h[j] * lev[k - j] for j in taps if j >= 0 and k - j >= 0)
            lev[k + 1] = np.clip((target[k] - rest) / h[-1], -1.0, 1.0)
        b = deck(lev, True, name)
        edges = crossings(b[:, 0], b[:, 2], vddd / 2)
        edges = edges[(edges > t0 - 1e-9) & (edges + T / 2 < b[-1, 0])]
        if len(edges) < len(target) - 1:
            raise runner.RunError(f"{name}: only {len(edges)} clkc edges for {len(target)} samples")
        edges = edges[:len(target)]
        v = np.interp(edges, b[:, 0], b[:, 1])
        bits = b[np.searchsorted(b[:, 0], edges + T / 2), 3:10] > vddd / 2     # q6 .. q0
        return lev, edges, v, bits, np.arange(settle, len(edges)), target

    # first a coarse look over the whole range, evenly spaced in a shuffled order (the kicks widen
    # the ladder's steps by 10-40 %), then each threshold found there in turn, closely
    reach = 1.8 * ladder[6]
    coarse = aimed(rng.permutation(np.linspace(-reach, reach, n_look)), "mq_look")
    thr, _ = loopfit.thresholds(coarse[2][coarse[4]], coarse[3][coarse[4], ::-1])
    if any(x is None for x in thr):
        raise runner.RunError(f"mq_look: not every threshold was crossed ({thr})")
    order = np.concatenate([rng.permutation(7) for _ in range(per_comparator)])
    lev, edges, v, bits, use, target = aimed(np.array(thr)[order] + rng.uniform(-window_v, window_v, len(order)),
                                     "mq_run")
    thr, bad = loopfit.thresholds(np.concatenate([coarse[2][coarse[4]], v[use]]),
                                  np.concatenate([coarse[3][coarse[4]], bits[use]])[:, ::-1])
    if any(x is None for x in thr):
        raise runner.RunError(f"mq: not every threshold was crossed ({thr})")
    if sorted(thr) != thr:
        raise runner.RunError(f"mq: thresholds do not ascend ({thr})")
    d = 2.0 * bits.sum(axis=1) - 7.0

    # residue of the last kick at the next edge: measured less the kick-free prediction (the FIR
    # fitted again at the clkc edge's own delay after the clock)
    delay = float(np.mean(edges - (t0 + T * np.arange(len(edges)))))
    v_cal = np.interp(t0 + delay + T * np.arange(n_cal), a[:, 0], a[:, 1])
    n, m = design(n_cal, 7)
    fir, *_ = np.linalg.lstsq(m, v_cal[n], rcond=None)
    cal_levels = lev
    n, m = design(len(edges), 7)
    pred = m @ fir
    r = np.column_stack([d[n - 1], np.ones(len(n))])
    coef, *_ = np.linalg.lstsq(r, v[n] - pred, rcond=None)
    return {"thr_v": thr, "step_v": loopfit.step(thr), "kick_v": float(coef[0]), "c_vo_f": c_vo,
            "zy_deck_ohm": float(zmag[-1]),
            "ladder_step_v": float((ladder[5] - ladder[1]) / 4), "thr_disagree": int(sum(bad)),
            "fir_rms_v": fit_rms, "aim_rms_v": float(np.sqrt(np.mean((v[use] - target[use]) ** 2)))}


# --- all of them

def measure(code):
    """Every block figure the model takes, at this corner, with the bank at code."""
    ref = bias_op()
    print("bias references done", flush=True)
    res = resonator(code)
    print(f"resonator done: f0 {res['f0_hz'] / 1e6:.4f} MHz, Q {res['q']:.2f}", flush=True)
    o = ota()
    d = dac(ref)
    print(f"DAC done: I_u {np.mean(d['iu_a']) * 1e6:.3f} uA, t_d {d['t_d_s'] * 1e9:.3f} ns",
          flush=True)
    qz = quantizer(ref, res["zy_kick_ohm"])
    print(f"quantizer done: step {qz['step_v'] * 1e3:.1f} mV", flush=True)
    return ref, res, o, d, qz


def parameters(res, ota, dac, qz):
    """The model's parameter file, from the block figures."""
    p = {"fs_hz": FS, "f0_hz": res["f0_hz"], "q": res["q"], "zt_ohm": res["zt_ohm"],
         "tap_phase_deg": res["tap_phase_deg"], "r_in_ohm": res["r_in_ohm"], "zo_ohm": res["zo_ohm"],
         "vo_phase_deg": res["vo_phase_deg"], "vo_swing_v": 2 * ota["swing_mv_per_side"] / 1e3,
         "ota_a0_db": ota["a0_db"], "kick_v": qz["kick_v"], "t_d_s": dac["t_d_s"],
         "pulse_s": dac["pulse_s"], "vn_in_vrthz": res["vn_in_vrthz"]}
    for k in range(7):
        p[f"thr{k}_v"] = qz["thr_v"][k]
        p[f"iu{k}_a"] = dac["iu_a"][k]
    return p
