# ------------------------------------------------------------------
# plot_ac.py    response plot and figures of one ac run
# ------------------------------------------------------------------

import argparse
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lestia import find_plots, read_raw
from lestia.measure import MeasureError, db20, flatness_db, value_at
from tables import read_run

CODES   = range(8)
FIGURES = ([f"{kind}_c{code}_{unit}" for code in CODES
            for kind, unit in (("zt", "db"), ("flat", "db"), ("peak", "db"), ("fpeak", "mhz"))]
           + ["flat_db", "peak_db", "cin_pf"])


def read_figures(path: Path) -> dict:
    """Every figure of the ac post script, or an error naming the first one missing."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the ac post script did not run")
    figures, _ = read_run(path.parent)
    for name in FIGURES:
        if name not in figures or not math.isfinite(figures[name]):
            raise MeasureError(f"figure {name} was not read in {path}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", type=Path)
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="extracted core", help="what the run simulated, for the labels")
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--figures", type=Path, help="post.log of the same run, checked for every ac figure")
    args = parser.parse_args()
    if not 0 <= args.code <= 7:
        raise SystemExit(f"code {args.code} is not 0 to 7")

    if not args.raw.is_file():
        raise SystemExit(f"{args.raw} is missing; the ac run failed")
    plots = find_plots(read_raw(args.raw), "AC Analysis")
    if len(plots) < 8:
        raise MeasureError(f"{args.raw} holds {len(plots)} AC plots, expected 8 or more")

    # figures of the chosen code
    plot = plots[args.code]
    freq = plot.scale.real
    zt = db20(plot.vector("v(outp)") - plot.vector("v(outn)"))
    print(f"corner {args.corner}, code {args.code}, {args.view}")
    print(f"zt_100_db   = {value_at(freq, zt, 100e6):.2f}")
    print(f"zt_500_db   = {value_at(freq, zt, 500e6):.2f}")
    print(f"zt_870_db   = {value_at(freq, zt, 870e6):.2f}")
    print(f"flat_db     = {flatness_db(freq, zt):.3f}")

    # every code, the chosen one bold
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code, each in enumerate(plots[:8]):
        trace = db20(each.vector("v(outp)") - each.vector("v(outn)"))
        axis.semilogx(each.scale.real / 1e6, trace, lw=2.0 if code == args.code else 0.8,
                      label=f"code {code}")
    axis.axvspan(47, 870, color="0.92", zorder=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title(f"lestia transimpedance, {args.corner}, {args.view}")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"plot written to {args.png}")

    # a missed row is reported by signoff above; a figure that was not read fails here
    if args.figures:
        figures = read_figures(args.figures)
        print(f"every ac figure read: flat_db = {figures['flat_db']:.3f}, "
              f"peak_db = {figures['peak_db']:.3f}")


if __name__ == "__main__":
    main()
