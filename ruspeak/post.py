# ==============================================================================
# post.py  post-processing of the decks
# ==============================================================================
"""Post-processing of the decks: `python3 -m ruspeak.post ac|s11|loop|prbs|coils|cell|noise`.

Reads the bench's wrdata files from $SIGNOFF_DIR (or --dir) and prints each figure as
`name = number`. A figure that cannot be measured is not printed: its reason goes to stderr and
the exit status is non-zero. --plot FILE.png writes a small plot (ac: gain and group delay; loop:
|T| and phase; prbs: the eye folded at 2 UI).
"""
import argparse
import os
import re
import sys

import numpy as np

from . import coils, eye, loop, measure, noise, prbs, wrdata


def _columns(path, names, complex_names=()):
    data = wrdata.read(path)
    for name in names:
        if name not in data:
            raise ValueError(f"{path}: no column {name}")
    for name in complex_names:
        if not np.iscomplexobj(data[name]):
            raise ValueError(f"{path}: column {name} is real, a complex vector is expected")
    return data


# exact points that each bench's second sweep must hold
AC_EDGES    = (100e6, 5e9)          # the group-delay and input-match band
MID_EDGES   = (10e6,) + AC_EDGES    # and the mid-band gain of the -3 dB points
NOISE_EDGES = (1e9, 7.5e9)          # the gain reference and the noise band's top


def with_edges(folder, names, complex_names, stem="ac", edges=AC_EDGES):
    """The main sweep (STEM_main.txt) with the points of STEM_edges.txt put in its place, so that
    the band edges and the mid-band point are simulated points and not interpolated ones. Each of
    edges must be a point of STEM_edges.txt: ngspice 45's `ac lin 2` stops after its first point."""
    main = _columns(os.path.join(folder, f"{stem}_main.txt"), names, complex_names)
    edge = _columns(os.path.join(folder, f"{stem}_edges.txt"), names, complex_names)
    if set(main) != set(edge):
        raise ValueError(f"{stem}_main.txt and {stem}_edges.txt hold different columns")
    f_main, f_edge = main["frequency"], edge["frequency"]
    for f in edges:
        if not np.any(np.abs(f_edge / f - 1) < 1e-9):
            raise ValueError(f"{stem}_edges.txt: no simulated point at {f:.4g} Hz")
    keep = np.all(np.abs(f_main[:, None] / f_edge[None, :] - 1) > 1e-9, axis=1)
    order = np.argsort(np.concatenate([f_main[keep], f_edge]), kind="stable")
    return {n: np.concatenate([main[n][keep], edge[n]])[order] for n in main}


def _ac(folder):
    d = with_edges(folder, ["frequency", "vo", "vi", "ii"], ["vo", "vi", "ii"], edges=MID_EDGES)
    f, h = d["frequency"], d["vo"] / d["vi"]
    figs = [("gain_db", lambda: measure.gain_db(f, h)),
            ("bw_ghz", lambda: measure.bw_ghz(f, h)),
            ("peaking_db", lambda: measure.peaking_db(f, h)),
            ("gd_var_ps", lambda: measure.gd_var_ps(f, h)),
            ("fl_khz", lambda: measure.fl_khz(f, h)),
            ("s11_db", lambda: measure.s11_db(f, d["vi"], d["ii"]))]
    stages = sorted((n for n in d if re.fullmatch(r"n[1-9][0-9]*", n)), key=lambda n: int(n[1:]))
    for n in stages:
        if not np.iscomplexobj(d[n]):
            raise ValueError(f"ac.txt: column {n} is real, a complex vector is expected")
        figs.append((f"bw_{n}_ghz", lambda n=n: measure.bw_ghz(f, d[n] / d["vi"])))
    return figs, (f, h)


def _s11(folder):
    """Input match alone (term_in's bench): vi and ii of ac_main.txt and ac_edges.txt."""
    d = with_edges(folder, ["frequency", "vi", "ii"], ["vi", "ii"])
    return [("s11_db", lambda: measure.s11_db(d["frequency"], d["vi"], d["ii"]))], None


def _noise(folder):
    """Output noise density (onoise_spectrum, V/sqrt(Hz)) and the gain from the pins (vo / vi),
    each with its 1 GHz and 7.5 GHz points simulated exactly."""
    a = with_edges(folder, ["frequency", "vo", "vi"], ["vo", "vi"], edges=NOISE_EDGES)
    n = with_edges(folder, ["frequency", "onoise_spectrum"], [], stem="noise", edges=NOISE_EDGES)
    if np.iscomplexobj(n["onoise_spectrum"]):
        raise ValueError("noise: column onoise_spectrum is complex, a real density is expected")
    f_ac, h = a["frequency"], a["vo"] / a["vi"]
    f, vn = n["frequency"], n["onoise_spectrum"]
    return [("vn_in_uv", lambda: noise.input_referred_uv(f, vn, f_ac, h)),
            ("vo_noise_mv", lambda: noise.output_mv(f, vn)),
            ("gain_db", lambda: measure.gain_db(f_ac, h))], None


def _coils(folder):
    """Unpeaked chain (coils near zero): node C per stage, the coil for m = 3.1 and the m that
    the coil in use sets. Stage 0 is n1/vi, stage k is n(k+1)/nk; each stage's load R is the
    real column rl<k> (ohm) that the bench measures at the operating point, and the coil in use
    is the real column lc<k> (H), written by the bench from the product's netlist."""
    d = _columns(os.path.join(folder, "ac.txt"), ["frequency", "vi", "lc0"], ["vi"])
    f = d["frequency"]
    n_st = 0
    while f"lc{n_st}" in d:
        n_st += 1
    nodes = ["vi"] + [f"n{k}" for k in range(1, n_st + 1)]
    for n in nodes:
        if n not in d or not np.iscomplexobj(d[n]):
            raise ValueError(f"ac.txt: no complex column {n} for {n_st} stages")
    figs = []
    for k in range(n_st):
        rl, lc = d.get(f"rl{k}"), d[f"lc{k}"]
        for name, col in ((f"rl{k}", rl), (f"lc{k}", lc)):
            if col is None or np.iscomplexobj(col) or not col[0] > 0 or np.ptp(col) != 0:
                raise ValueError(f"ac.txt: {name} must be one positive real value")
        r, l_used = float(rl[0]), float(lc[0])
        h = d[nodes[k + 1]] / d[nodes[k]]
        c = lambda h=h, r=r: coils.node_c(f, h, r)
        figs += [(f"r{k}_ohm", lambda r=r: r),
                 (f"c{k}_ff", lambda c=c: c() * 1e15),
                 (f"l{k}_nh", lambda l=l_used: l * 1e9),
                 (f"lfit{k}_nh", lambda c=c, r=r: coils.coil_for(r, c()) * 1e9),
                 (f"m{k}", lambda c=c, r=r, l=l_used: coils.m_of(r, c(), l))]
    ms = [m for name, m in figs if name.startswith("m")]
    figs += [("m_min", lambda: min(m() for m in ms)), ("m_max", lambda: max(m() for m in ms))]
    return figs, None


def _cell(folder):
    """Loaded-cell study: per cell (p plain, a active feedback), density j and load drop r, the
    unpeaked own -3 dB point at nominal tail current, and per tail scale k the 1 GHz gain, the
    peaked own -3 dB point and the group-delay variation to 5 GHz."""
    pat = re.compile(r"cell_([up])_(\d+)_(\d+)(?:_(\d+))?\.txt")
    runs = [m for m in map(pat.fullmatch, sorted(os.listdir(folder))) if m]
    if not any(m.group(1) == "u" for m in runs) or not any(m.group(1) == "p" for m in runs):
        raise ValueError(f"{folder}: no cell_u_*.txt and cell_p_*.txt runs")
    figs = []
    for m in runs:
        kind, j, r, k = m.groups()
        if (kind == "u") == (k is not None):
            raise ValueError(f"{m.group(0)}: unpeaked runs have no tail scale, peaked runs need one")
        d = _columns(os.path.join(folder, m.group(0)), ["frequency", "hp", "ha"], ["hp", "ha"])
        f = d["frequency"]
        for cell in ("p", "a"):
            h = d["h" + cell]
            if kind == "u":
                figs.append((f"f3u_{cell}_j{j}_r{r}_ghz", lambda f=f, h=h: coils.stage_f3(f, h) / 1e9))
            else:
                tag = f"{cell}_j{j}_r{r}_k{k}"
                figs += [(f"gain_{tag}_db", lambda f=f, h=h: measure.gain_db(f, h)),
                         (f"f3_{tag}_ghz", lambda f=f, h=h: measure.bw_ghz(f, h)),
                         (f"gd_{tag}_ps", lambda f=f, h=h: measure.gd_var_ps(f, h))]
    return figs, None


def _loop(folder):
    v = _columns(os.path.join(folder, "loop_v.txt"), ["frequency", "vy", "vx"], ["vy", "vx"])
    i = _columns(os.path.join(folder, "loop_i.txt"), ["frequency", "iy", "ix"], ["iy", "ix"])
    f = v["frequency"]
    if len(f) != len(i["frequency"]) or not np.allclose(f, i["frequency"], rtol=1e-9, atol=0):
        raise ValueError("loop_v.txt and loop_i.txt have different frequencies")
    t = loop.t_of_f(v["vy"], v["vx"], i["iy"], i["ix"])
    return [("pm_deg", lambda: loop.pm_deg(f, t)),
            ("t0_db", lambda: loop.t0_db(f, t)),
            ("fc_khz", lambda: loop.fc_khz(f, t))], (f, t)


def _prbs(folder):
    d = _columns(os.path.join(folder, "prbs.txt"), ["time", "vo", "vi"])
    for n in ("vo", "vi"):
        if np.iscomplexobj(d[n]):
            raise ValueError(f"prbs.txt: column {n} is complex, a real vector is expected")
    t, vo, vi, seq = d["time"], d["vo"], d["vi"], prbs.bits()
    delay = eye.delay_ps(t, vo, seq) * 1e-12
    return [("vin_mvppd", lambda: eye.swing_mvppd(t, vi, seq, 0.0)),
            ("swing_mvppd", lambda: eye.swing_mvppd(t, vo, seq, delay)),
            ("errors", lambda: eye.errors(t, vo, seq, delay)),
            ("eye_ui", lambda: eye.eye_ui(t, vo, seq, delay)),
            ("delay_ps", lambda: delay * 1e12)], (t, vo, delay)


def _fmt(x):
    return np.format_float_positional(float(f"{x:.4g}"), trim="-")


def _plot(mode, data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if mode == "prbs":
        fig, a = plt.subplots(figsize=(6, 3.5))
    else:
        fig, (a, b) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    if mode == "ac":
        f, h = data
        a.semilogx(f, 20 * np.log10(np.abs(h)))
        a.set_ylabel("gain (dB)")
        band = (f >= 1e8) & (f <= 2e10)
        b.semilogx(f[band], measure.group_delay(f, h)[band] * 1e12)
        b.set_ylabel("group delay (ps)")
        b.set_xlabel("frequency (Hz)")
    elif mode == "loop":
        f, t = data
        a.semilogx(f, 20 * np.log10(np.abs(t)))
        a.axhline(0, color="grey", lw=0.5)
        a.set_ylabel("|T| (dB)")
        b.semilogx(f, np.degrees(np.unwrap(np.angle(t))))
        b.set_ylabel("phase of T (deg)")
        b.set_xlabel("frequency (Hz)")
    else:
        phase, v = eye.fold(*data)
        a.plot(phase * 1e12, v * 1e3, lw=0.4, color="C0")
        a.set_xlabel("time in 2 UI (ps)")
        a.set_ylabel("vo (mV, differential)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ruspeak.post", description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["ac", "s11", "loop", "prbs", "coils", "cell", "noise"])
    ap.add_argument("--dir", help="folder with the bench's wrdata files (default: $SIGNOFF_DIR)")
    ap.add_argument("--plot", metavar="FILE.png", help="write a small PNG plot")
    args = ap.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ruspeak.post: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 2
    try:
        if args.mode in ("s11", "coils", "cell", "noise"):
            if args.plot:
                raise ValueError(f"{args.mode} has no plot")
            figs, data = {"s11": _s11, "coils": _coils, "cell": _cell, "noise": _noise}[args.mode](folder)
        else:
            figs, data = {"ac": _ac, "loop": _loop, "prbs": _prbs}[args.mode](folder)
    except (OSError, ValueError) as err:
        print(f"ruspeak.post {args.mode}: {err}", file=sys.stderr)
        return 1
    failed = 0
    for name, measure_it in figs:
        try:
            value = float(measure_it())
            if not np.isfinite(value):
                raise ValueError(f"{value} is not a number")
        except ValueError as err:
            print(f"ruspeak.post {args.mode}: {name} not measured: {err}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name} = {_fmt(value)}")
    if args.plot:
        try:
            _plot(args.mode, data, args.plot)
        except (OSError, ValueError) as err:
            print(f"ruspeak.post {args.mode}: plot not written: {err}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
