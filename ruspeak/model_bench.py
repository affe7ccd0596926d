# ==============================================================================
# model_bench.py  the model bench: fit, agreement and long eyes
# ==============================================================================
"""`python3 -m ruspeak.model_bench [--long]`, signoff's command for the benches `model` and
`eyes`. Each deck runs in its own folder under $SIGNOFF_DIR (stages, chain_ac, model; with --long
also chain_noise and the noisy PRBS15 record); figures go to stdout as `name = number`, and a
failed run or fit exits non-zero."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

from . import eye, fit, measure, noise, post, prbs, wrdata

OSDI = "build/model/ruspeak_stage.osdi"
STAGES = 11                    # term_in, nine gain cells, driver
T_HOLD = 20e-12                # sample time of the injected noise, flat to 7.5 GHz within 0.6 dB
LONG7_PERIODS = 20             # noiseless PRBS7 record
LONG15_BITS = 12000            # PRBS15 record with input noise
WARM = 16                      # bits before the judged ones
TAIL = 4                       # bits after them, for the chain's delay


# ---- decks -----------------------------------------------------------------------

def _pins_without_cells(root):
    """benches/pins.inc without its standard-cell include: the bench's netlist has the cells."""
    with open(os.path.join(root, "benches", "pins.inc")) as fh:
        return [ln.rstrip("\n") for ln in fh if not re.match(r"\s*\.include\s+sg13g2_stdcell", ln, re.I)]


def write_deck(body, path, root, header, netlist, extra=(), values=None):
    """A runnable copy of a committed deck: its title, the corner's header and netlist, then the
    body with $ROOT and every $NAME of values resolved and pins.inc inlined."""
    values = dict(values or {}, ROOT=root)
    with open(os.path.join(root, body)) as fh:
        lines = fh.read().splitlines()
    out = [lines[0], f".include {header}"]
    if netlist:
        out.append(f".include {netlist}")
    out += list(extra)
    for ln in lines[1:]:
        if re.match(r"\s*\.include\s+\$ROOT/benches/pins\.inc\s*$", ln):
            out += _pins_without_cells(root)
            continue
        for name, value in values.items():
            ln = ln.replace("$" + name, str(value))
        out.append(ln)
    with open(path, "w") as fh:
        fh.write("\n".join(out) + "\n")


def run(deck, folder, log):
    """ngspice in batch mode; a non-zero exit or an error line in the log fails the bench. A
    singular matrix met while stepping gmin is a warning that source stepping recovers from, so
    it is not counted; an operating point that no method finds ends in an error line."""
    with open(os.path.join(folder, log), "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log)) as fh:
        text = fh.read()
    bad = [ln for ln in text.splitlines() if re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|"
                                                         r"timestep too small|unrecognized parameter|model issue", ln, re.I)]
    if rc != 0 or bad:
        raise RuntimeError(f"{deck}: ngspice exit {rc}; " + "; ".join(bad[:3]))


# ---- fit -------------------------------------------------------------------------

def _stage_columns(data):
    cols = [f"s{k}" for k in range(STAGES + 1)]
    for c in cols:
        if c not in data:
            raise ValueError(f"stage run: no column {c}")
    return [data[c] for c in cols]


def fit_stages(folder):
    """Model cards from the stage runs, one line of fit errors per stage for the log, and the
    largest misfit of a stage's AC shape."""
    ac = wrdata.read(os.path.join(folder, "stages_ac.txt"))
    f = ac["frequency"]
    nodes = _stage_columns(ac)
    dc = [wrdata.read(os.path.join(folder, f"stages_{tag}.txt")) for tag in ("fine", "wide")]
    dc_nodes = [_stage_columns(d) for d in dc]
    cm = wrdata.read(os.path.join(folder, "stages_cm.txt"))
    rin, cin, rcin, in_err = fit.fit_input(f, nodes[0])
    stages, report = [], [f"input rin={rin:.4g} cin={cin:.4g} rcin={rcin:.4g} err={in_err:.2%}"]
    worst = in_err
    for k in range(STAGES):
        shape, ac_err = fit.fit_stage_ac(f, nodes[k + 1] / nodes[k])
        a0 = shape["a0"]
        worst = max(worst, ac_err)
        x = np.concatenate([d[k] for d in dc_nodes])
        y = np.concatenate([d[k + 1] for d in dc_nodes])
        a0_dc = fit.small_signal_gain(x, y)
        if abs(a0_dc / a0 - 1) > fit.MAX_AC_ERROR:
            raise ValueError(f"stage{k}: DC gain {a0_dc:.4g} and AC gain {a0:.4g} disagree")
        vlim, flat, dc_err = fit.fit_limit(x, y, a0)
        p = dict(shape, vlim=vlim, vcmi=float(cm[f"c{k}"][0]), vcmo=float(cm[f"c{k + 1}"][0]))
        if k == 0:
            p.update(rin=rin, cin=cin, rcin=rcin)
        stages.append(p)
        report.append(f"stage{k} a0={a0:.4g} (dc {a0_dc:.4g}) vlim={vlim:.4g} fp={shape['fp']:.4g} "
                      f"fz={shape['fz']:.4g} fp2={shape['fp2']:.4g} f3={shape['f3']:.4g} "
                      f"q3p={shape['q3p']:.3g} q3z={shape['q3z']:.3g} m={shape['fz'] / shape['fp']:.3g} "
                      f"ac_err={ac_err:.2%} dc_err={dc_err:.2%} "
                      f"{'flat' if flat else 'still rising'} at the last point")
    return stages, report, worst


# ---- stimulus ----------------------------------------------------------------------

def noise_sigma(folder):
    """(sigma, vn_in): the deviation of the injected EMF noise's samples and the input-referred
    noise at the pins (uV), from the noise deck's run in folder. The injected noise is white over
    noise.BAND with the density that, through the transistor chain's own gain from the EMF, gives
    its .noise output over that band."""
    f, vn = _joined(folder, "noise", "onoise_spectrum", post.NOISE_EDGES)
    f_ac, h_emf = _joined(folder, "ac", "vo", post.NOISE_EDGES)
    _, vi = _joined(folder, "ac", "vi", post.NOISE_EDGES)
    # ngspice steps its noise and ac sweeps a little apart: the gain is read on the noise points
    if f_ac[0] > f[0] * (1 + 1e-6) or f_ac[-1] < f[-1] * (1 - 1e-6):
        raise ValueError("the noise deck's ac sweep does not span its noise sweep")
    gain = np.exp(np.interp(np.log(f), np.log(f_ac), np.log(np.abs(h_emf))))
    out2 = noise.rms(f, vn, *noise.BAND) ** 2
    gain2 = noise.rms(f, gain, *noise.BAND) ** 2
    density = out2 / gain2                               # V^2/Hz at the EMF, one-sided
    sigma = np.sqrt(density / (2 * T_HOLD))              # sampled and held every T_HOLD
    return float(sigma), noise.input_referred_uv(f, vn, f_ac, h_emf / vi)


def write_source(path, seq, sigma=0.0):
    """PWL data sources (19 mVppd EMF, as the prbs bench) and, with sigma, a seeded noise source
    in series with the positive side's EMF."""
    lines = prbs.pwl_sources(seq, prbs.AMP_PP_SOURCE)
    if sigma:
        lines.append(f"vnoise datap_n datap dc 0 trrandom(2 {T_HOLD:.6g} 0 {sigma:.6g} 0)")
    else:
        lines.append("vnoise datap_n datap dc 0")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


# ---- bench -------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ruspeak.model_bench",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true",
                    help="also the chain's noise run and the noisy PRBS15 record (make eyes)")
    long_records = ap.parse_args(argv).long
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        print(f"model bench: {err.args[0]} is not set", file=sys.stderr)
        return 2
    osdi = os.path.join(root, OSDI)
    figures = []
    try:
        if not os.path.isfile(osdi):
            raise FileNotFoundError(f"{OSDI} is not built (make build)")

        # transistors: stage runs, chain ac and, for the long records, chain noise
        runs = {}
        benches = [("stages", "benches/model_stages.sp"), ("chain_ac", "benches/ac.sp")]
        if long_records:
            benches.append(("chain_noise", "benches/noise.sp"))
        for name, body in benches:
            runs[name] = os.path.join(folder, name)
            os.makedirs(runs[name], exist_ok=True)
            write_deck(body, os.path.join(runs[name], "run.sp"), root, header, netlist)
            run("run.sp", runs[name], "run.log")
        f_tr, h_tr = _response(runs["chain_ac"], "ac")
        stages, report, misfit = fit_stages(runs["stages"])

        # model: fitted cards, then ac, long PRBS7 and, for the long records, PRBS15 with noise
        runs["model"] = os.path.join(folder, "model")
        os.makedirs(runs["model"], exist_ok=True)
        with open(os.path.join(runs["model"], "fit.log"), "w") as fh:
            fh.write("\n".join(report) + "\n")
        with open(os.path.join(runs["model"], "stages.inc"), "w") as fh:
            fh.write(f"* stage cards fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')} "
                     "by ruspeak.model_bench\n")
            fh.write("\n".join(fit.model_cards(stages)) + "\n")
        extra = [f".include {os.path.join(root, 'model', 'ruspeak_model.spice')}", ".include stages.inc"]
        decks = [("ac", [], {})]
        seq7 = prbs.bits(WARM + 127 * LONG7_PERIODS + TAIL)
        records = [("p7", seq7, 0.0)]
        if long_records:
            sigma, vn_in = noise_sigma(runs["chain_noise"])
            seq15 = prbs.bits15(WARM + LONG15_BITS + TAIL)
            records.append(("p15", seq15, sigma))
        for tag, seq, sg in records:
            write_source(os.path.join(runs["model"], f"src_{tag}.inc"), seq, sg)
            stop = prbs.T_LEAD + len(seq) * prbs.T_BIT
            decks.append((tag, [f".include src_{tag}.inc"], {"TSTOP": f"{stop:.6g}", "TAG": tag}))
        for tag, more, values in decks:
            body = "benches/model_ac.sp" if tag == "ac" else "benches/model_prbs.sp"
            deck = os.path.join(runs["model"], f"{tag}.sp")
            write_deck(body, deck, root, header, None, extra + more, values)
            _insert_control(deck, [f"pre_osdi {osdi}"])
            run(f"{tag}.sp", runs["model"], f"{tag}.log")
        f_m, h_m = _response(runs["model"], "model")

        bw_tr, bw_m = measure.bw_ghz(f_tr, h_tr), measure.bw_ghz(f_m, h_m)
        figures += [("tr_gain_db", measure.gain_db(f_tr, h_tr)), ("tr_bw_ghz", bw_tr),
                    ("model_gain_db", measure.gain_db(f_m, h_m)), ("model_bw_ghz", bw_m),
                    ("model_peaking_db", measure.peaking_db(f_m, h_m)),
                    ("model_gd_var_ps", measure.gd_var_ps(f_m, h_m)),
                    ("bw_err_pct", abs(bw_m / bw_tr - 1) * 100), ("fit_err_pct", misfit * 100)]

        # The noisy record is judged at the noiseless record's delay: a delay searched on noise
        # rides on the noise.
        p7, delay = _eyes(runs["model"], "p7", seq7, "")
        figures += p7 + [("delay_ps", delay * 1e12)]
        if long_records:
            p15, _ = _eyes(runs["model"], "p15", seq15, "15", delay, os.path.join(folder, "eye15.png"))
            figures += p15 + [("vn_in_uv", vn_in), ("noise_sigma_uv", sigma * 1e6)]
    except (OSError, ValueError, RuntimeError) as err:
        for name, value in figures:
            print(f"{name} = {_fmt(value)}")
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {_fmt(value)}")
    return 0


def _insert_control(path, lines):
    with open(path) as fh:
        text = fh.read()
    if "\n.control\n" not in text:
        raise ValueError(f"{path}: no .control section")
    with open(path, "w") as fh:
        fh.write(text.replace("\n.control\n", "\n.control\n" + "\n".join(lines) + "\n", 1))


def _joined(folder, stem, column, edges=post.MID_EDGES):
    """(f, column) of STEM_main.txt with the exact points of STEM_edges.txt in their place."""
    d = post.with_edges(folder, ["frequency", column], [], stem=stem, edges=edges)
    return d["frequency"], d[column]


def _response(folder, stem):
    f, vo = _joined(folder, stem, "vo")
    _, vi = _joined(folder, stem, "vi")
    return f, vo / vi


def _eyes(folder, tag, seq, suffix, delay=None, plot=None):
    """Eye figures of one record and the delay they were taken at."""
    d = wrdata.read(os.path.join(folder, f"model_{tag}.txt"))
    t, vo = d["time"], d["vo"]
    frame = dict(warm=WARM, judge=len(seq) - WARM - TAIL)
    if delay is None:
        delay = eye.delay_ps(t, vo, seq, **frame) * 1e-12
    out = [(f"eye{suffix}_ui", eye.eye_ui(t, vo, seq, delay, **frame)),
           (f"eye{suffix}_height_mv", eye.eye_height_mv(t, vo, seq, delay, **frame)),
           (f"errors{suffix}", eye.errors(t, vo, seq, delay, **frame)),
           (f"swing{suffix}_mvppd", eye.swing_mvppd(t, vo, seq, delay, **frame))]
    if plot:
        plot_eye(plot, t, vo, delay, frame)
    return out, delay


def plot_eye(path, t, vo, delay, frame):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    phase, v = eye.fold(t, vo, delay, **frame)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(phase * 1e12, v * 1e3, lw=0.2, color="C0", alpha=0.4)
    ax.set_xlabel("time in 2 UI (ps)")
    ax.set_ylabel("vo (mV, differential)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def _fmt(x):
    return np.format_float_positional(float(f"{x:.4g}"), trim="-")


if __name__ == "__main__":
    sys.exit(main())
