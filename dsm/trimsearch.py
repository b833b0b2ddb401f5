"""AC of the resonator with its DAC and quantizer attached, over bank codes."""
import re

import numpy as np

from dsm import resonance, runner

FS4 = 16e6
CELLS = ["capbank", "resonet", "resonator", "quantizer", "dac", "bpdsm"]   # levels above the leaves
AIM = 1.001                                   # the table aims f0 at fs/4 + 0.1 %
_LAST = {}                                    # (temp, vdd) -> the last operating point found there


def bits(code):
    return [(code >> k) & 1 for k in range(7, -1, -1)]   # t7 .. t0


def fixture():
    """The top cell with its clock held low: comparators in reset, SR latches and retiming
    flip-flops static, DAC in its return-to-zero state. No small signal passes the latches, so
    this is the resonator loaded by the real DAC outputs and quantizer inputs, as in the loop.
    The input and the clock come through the drivers of benches/drivers.sp; the clock driver's
    input is held low, and it runs from vddd (static, it draws only leakage)."""
    t = " ".join(f"t{k}" for k in range(7, -1, -1))
    q = " ".join(f"q{k}" for k in range(6, -1, -1))
    return f"""
.include {runner.ROOT / 'benches' / 'drivers.sp'}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vclk clks 0 0
Xck clks clk vddd 0 clkdriver
Xdut inp inn clk {t} {q} vcm vdda vddd 0 bpdsm
Xin sp sn vcmb vcm inp inn 0 ifdriver
Vinp sp vcmb dc 0 ac 0.5
Vinn sn vcmb dc 0 ac 0.5 180
* simulator aids for the latches' operating point: 1 Tohm from every node to ground (pA at 1 V),
* more DC iterations, gear for the transient operating point that ngspice falls back to
.option rshunt=1e12 itl1=500 method=gear
""" + "\n".join(f"Vt{k} t{k} 0 dc 0" for k in range(7, -1, -1))


def ac_deck(codes, windows, points, outfile, vbit):
    """Control block: for each code set the bank bits (high = vbit), run AC over its window,
    append Y'(f) to outfile."""
    lines = [".control", "set wr_singlescale", "set appendwrite", "set wr_vecnames=false",
             "option noinit"]
    for c, (f_lo, f_hi) in zip(codes, windows):
        for k, b in zip(range(7, -1, -1), bits(c)):
            lines.append(f"alter vt{k} dc = {b * vbit:.4f}")
        lines.append(f"ac lin {points} {f_lo:.6g} {f_hi:.6g}")
        lines.append("let h = v(xdut.qp) - v(xdut.qn)")
        lines.append(f"wrdata {outfile} real(h) imag(h)")
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    return "\n".join(lines)


def nodesets(name, temp=None, vdd=None, code=128, seed=""):
    """Operating point of the fixture at one code, as .nodeset lines for the AC runs.

    The latches make the first operating point slow (gmin stepping fails, source stepping takes
    thousands of iterations); seeded with this solution each later one takes a few. seed:
    .nodeset lines of a nearby solution (the 27 C table's for the corner's own temperature,
    where the operating point from scratch failed at ss_cold). With no seed, the last operating
    point found at the same temperature and supply in this run seeds it (another code moves only
    the bank switches' gates): from scratch, each one fell through gmin and source stepping to a
    transient operating point, ~1.5-2 minutes with the drawn resonator."""
    vbit = vdd if vdd is not None else runner.corner()["vddd"]
    seed = seed or _LAST.get((temp, vdd), "")
    sets = "\n".join(f"alter vt{k} dc = {b * vbit:.4f}"
                     for k, b in zip(range(7, -1, -1), bits(code)))
    ctrl = f"""
.control
{sets}
op
set width=256
print all > {name}_op.txt
quit
.endc
"""
    text = runner.deck(fixture() + "\n" + seed + ctrl, f"{name}: operating point of the open-loop core",
                       cells=CELLS, temp=temp, vdd=vdd, vddd=vdd)
    try:
        runner.run(text, f"{name}_op", outputs=[f"{name}_op.txt"])
    except runner.RunError as first:
        # The latches and the bandgap can defeat every operating-point method, from scratch or from
        # another temperature's solution; then seed it with the chip's own start, the state after a
        # supply ramp at this corner.
        try:
            body = fixture() + "\n" + ramp_seed(name, temp, vdd) + ctrl
            text = runner.deck(body, f"{name}: operating point of the open-loop core, seeded by a "
                                     f"supply ramp", cells=CELLS, temp=temp, vdd=vdd, vddd=vdd)
            runner.run(text, f"{name}_op", outputs=[f"{name}_op.txt"])
        except runner.RunError as second:
            raise runner.RunError(f"{first}; then, seeded by a supply ramp: {second}") from second
    lines = []
    for ln in (runner.workdir() / f"{name}_op.txt").read_text().splitlines():
        m = re.match(r"^(\S+) = (\S+)$", ln.strip())
        if m and "#" not in m.group(1):
            lines.append(f".nodeset v({m.group(1)})={float(m.group(2)):.6g}")
    if len(lines) < 20:
        raise runner.RunError(f"{name}: the operating point gave only {len(lines)} node voltages")
    _LAST[(temp, vdd)] = "\n".join(lines)
    return _LAST[(temp, vdd)]


def ramp_seed(name, temp=None, vdd=None):
    """The open-loop core's state 6 us after its supplies ramp from 0 V in 1 us (bank bits low,
    clock low: the chip's own start, which joint_startup shows ending in the right operating
    point), as .nodeset lines. The t = 0 point is all zero at zero supplies, so it needs no
    operating point of its own."""
    body = fixture().replace("Vdda vdda 0 {vdd}", "Vdda vdda 0 pwl(0 0 1u {vdd})") \
                    .replace("Vddd vddd 0 {vddd}", "Vddd vddd 0 pwl(0 0 1u {vddd})")
    if "pwl(0 0 1u {vdd})" not in body or "pwl(0 0 1u {vddd})" not in body:
        raise runner.RunError(f"{name}: ramp_seed could not find the supply sources in the fixture")
    body += f"""
.control
set filetype=ascii
tran 5n 6u 5.9u
write {name}_ramp.raw all
quit
.endc
"""
    text = runner.deck(body, f"{name}: supply ramp of the open-loop core", cells=CELLS,
                       temp=temp, vdd=vdd, vddd=vdd)
    runner.run(text, f"{name}_ramp", outputs=[f"{name}_ramp.raw"])
    names, last = read_last_point(runner.workdir() / f"{name}_ramp.raw")
    lines = [f".nodeset v({n[2:-1]})={v:.6g}" for n, v in zip(names, last)
             if n.startswith("v(") and n.endswith(")") and "#" not in n]
    if len(lines) < 20:
        raise runner.RunError(f"{name}: the supply ramp gave only {len(lines)} node voltages")
    return "\n".join(lines)


def read_last_point(path):
    """(vector names, values at the last time point) of an ascii ngspice raw file."""
    text = path.read_text().splitlines()
    try:
        nv = int(next(l for l in text if l.startswith("No. Variables:")).split(":")[1])
        iv = text.index("Variables:")
        ival = text.index("Values:")
    except (StopIteration, ValueError) as e:
        raise runner.RunError(f"{path.name}: not an ascii raw file") from e
    names = [text[iv + 1 + k].split()[1] for k in range(nv)]
    vals = [t.strip() for t in text[ival + 1:] if t.strip()]
    if len(vals) < nv or len(vals) % nv:
        raise runner.RunError(f"{path.name}: {len(vals)} values for {nv} vectors")
    last = vals[-nv:]
    last[0] = last[0].split()[-1]            # the first value of a point follows its index
    return names, [float(v) for v in last]


def sweep(codes, f_lo, f_hi, points, name, temp=None, vdd=None, seed=""):
    """Run the AC over codes; return a list of (freq, h) arrays, one per code.
    f_lo, f_hi: one window for every code, or lists of one window per code."""
    if not hasattr(f_lo, "__len__"):
        f_lo, f_hi = [f_lo] * len(codes), [f_hi] * len(codes)
    vddd = vdd  # vddd equals vdd at every corner of the specification
    out = f"{name}.txt"
    vbit = vddd if vddd is not None else runner.corner()["vddd"]
    seeds = nodesets(name, temp, vdd, code=codes[len(codes) // 2], seed=seed)
    body = fixture() + "\n" + seeds + "\n" + ac_deck(codes, list(zip(f_lo, f_hi)), points, out, vbit)
    text = runner.deck(body, f"{name}: resonator with DAC and quantizer, AC over codes",
                       cells=CELLS, temp=temp, vdd=vdd, vddd=vddd)
    runner.run(text, name, outputs=[out])
    a = np.loadtxt(runner.workdir() / out, ndmin=2)
    if a.shape != (len(codes) * points, 3):
        raise runner.RunError(f"{name}: expected {len(codes) * points} rows of 3 columns, "
                              f"found {a.shape}")
    res = []
    for i in range(len(codes)):
        blk = a[i * points:(i + 1) * points]
        res.append((blk[:, 0], blk[:, 1] + 1j * blk[:, 2]))
    return res


def measure(codes, f_lo, f_hi, points, name, temp=None, vdd=None, seed=""):
    """f0, signed Q and |Q| from bandwidth for each code."""
    out = []
    for c, (f, h) in zip(codes, sweep(codes, f_lo, f_hi, points, name, temp, vdd, seed)):
        try:
            f0, q, qbw = resonance.f0_q(f, h)
        except resonance.ResonanceError as e:
            raise runner.RunError(f"{name}: code {c}: {e}") from e
        out.append((c, f0, q, qbw))
    return out


def coarse(name, temp=None, vdd=None):
    """f0 at every 16th code (and 255) over a wide window (5-36 MHz): the first step of a table."""
    codes = sorted(set(list(range(0, 256, 16)) + [255]))
    return measure(codes, 5e6, 36e6, 1241, name + "_coarse", temp, vdd)


def fine(rough, name, temp=None, vdd=None, codes=range(256)):
    """f0 at each of codes over a window of +-8 % around the f0 interpolated from the coarse
    table rough (1/f0 is nearly linear in the code), 161 points."""
    cc = np.array([r[0] for r in rough], dtype=float)
    inv = np.array([1.0 / r[1] for r in rough])
    codes = list(codes)
    pred = 1.0 / np.interp(np.array(codes, dtype=float), cc, inv)
    return measure(codes, list(pred * 0.92), list(pred * 1.08), 161, name, temp, vdd)


def table(name, temp=None, vdd=None, codes=range(256)):
    """f0 at every code: coarse(), then fine() at each code."""
    return fine(coarse(name, temp, vdd), name, temp, vdd, codes)


def product_code(name):
    """The product's code at this corner's process: the tuning table is built
    at 27 C and 1.2 V, and its entry is the code nearest fs/4 + 0.1 %. f0 falls smoothly and
    monotonically with the code (1/f0 nearly linear), so a coarse AC at every 32nd code finds the
    neighbourhood and the fine step is taken only at the 11 codes around the coarse pick, with the
    same windows as the whole table's: the same code as the table's entry (the trim bench builds all
    256). Returns (code, f0 at 27 C of that code)."""
    codes = list(range(0, 256, 32)) + [255]
    rough = measure(codes, 5e6, 36e6, 621, name + "_coarse", 27, 1.2)
    c0 = pick_interpolated(rough)
    near = fine(rough, name, temp=27, vdd=1.2, codes=range(max(0, c0 - 5), min(255, c0 + 5) + 1))
    code = pick(near)
    if code in (near[0][0], near[-1][0]) and code not in (0, 255):
        raise runner.RunError(f"{name}: the table's code {code} lies at the edge of the searched window")
    return code, dict((r[0], r[1]) for r in near)[code]


def pick_interpolated(rough, aim=AIM * FS4):
    """Code whose f0 is nearest the aim, interpolating 1/f0 between the codes of a coarse table."""
    cc = np.array([r[0] for r in rough], dtype=float)
    inv = np.array([1.0 / r[1] for r in rough])
    every = np.arange(256, dtype=float)
    return int(every[np.argmin(np.abs(1.0 / np.interp(every, cc, inv) - aim))])


def pick(table, aim=AIM * FS4):
    """Code whose f0 is nearest the aim, from a table of (code, f0, ...)."""
    return min(table, key=lambda r: abs(r[1] - aim))[0]
