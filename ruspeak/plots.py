# ==============================================================================
# plots.py  datasheet curves from the ac bench's run folders
# ==============================================================================
"""`python3 -m ruspeak.plots ac-corners OUT.png CORNER=FOLDER ...` draws gain and group delay of
the whole chain at each corner from the ac bench's wrdata files."""
import argparse
import os
import sys

import numpy as np

from . import measure, wrdata


def corner_curves(folder):
    """(f, h) of the ac bench's main sweep in folder."""
    d = wrdata.read(os.path.join(folder, "ac_main.txt"))
    for name in ("vo", "vi"):
        if name not in d or not np.iscomplexobj(d[name]):
            raise ValueError(f"{folder}: no complex column {name}")
    return d["frequency"], d["vo"] / d["vi"]


def ac_corners(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, folder in runs:
        f, h = corner_curves(folder)
        band = (f >= 1e8) & (f <= 2e10)
        a.semilogx(f[band], 20 * np.log10(np.abs(h[band])), label=corner)
        b.semilogx(f[band], measure.group_delay(f, h)[band] * 1e12, label=corner)
    a.set_ylabel("gain (dB)")
    a.grid(True, which="both", lw=0.3)
    a.legend(fontsize=8)
    b.axvline(5e9, color="grey", lw=0.5)
    b.set_ylabel("group delay (ps)")
    b.set_xlabel("frequency (Hz)")
    b.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ruspeak.plots", description=__doc__.splitlines()[0])
    ap.add_argument("kind", choices=["ac-corners"])
    ap.add_argument("out")
    ap.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    args = ap.parse_args(argv)
    try:
        runs = []
        for item in args.runs:
            corner, sep, folder = item.partition("=")
            if not sep or not corner or not folder:
                raise ValueError(f"{item}: CORNER=FOLDER expected")
            runs.append((corner, folder))
        ac_corners(runs, args.out)
    except (OSError, ValueError) as err:
        print(f"ruspeak.plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
