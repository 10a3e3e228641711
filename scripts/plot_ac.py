# ------------------------------------------------------------------
# plot_ac.py    response plot and figures of one ac run
# ------------------------------------------------------------------

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lestia import find_plots, read_raw
from lestia.measure import MeasureError, db20, flatness_db, value_at


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", type=Path)
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", default="extracted core", help="what the run simulated, for the labels")
    parser.add_argument("--png", type=Path, required=True)
    args = parser.parse_args()
    if not 0 <= args.code <= 7:
        raise SystemExit(f"code {args.code} is not 0 to 7")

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


if __name__ == "__main__":
    main()
