# ------------------------------------------------------------------
# __init__.py    bench post scripts
# ------------------------------------------------------------------

import os
from dataclasses import replace
from pathlib import Path

from lestia.measure import MeasureError, join_sweeps, phase_margin, tian_loop_gain


def run_dir() -> Path:
    """Folder of the current signoff run, where the deck wrote its raw files."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set; post scripts run under signoff")
    return Path(folder)


def joined_plots(plots, parts: int):
    """Every run of parts consecutive AC plots as one plot, in order."""
    if parts < 1 or len(plots) % parts:
        raise MeasureError(f"{len(plots)} plots do not split into runs of {parts}")
    joined = []
    for first in range(0, len(plots), parts):
        group = plots[first:first + parts]
        for plot in group[1:]:
            if plot.names != group[0].names or plot.flags != group[0].flags:
                raise MeasureError(f"sweep segments of plot {first} differ in "
                                   f"their vectors: {group[0].names} against {plot.names}")
        freq, data = join_sweeps([(plot.scale, plot.data) for plot in group])
        data[:, 0] = freq
        joined.append(replace(group[0], data=data))
    return joined


def probe_loop_gain(run1, run2, sign: int):
    """(freq, T) from the probe pair of benches/loop.inc.

    run1 drives the probe sources vprp and vprn, run2 the injection sources
    into fop and fon. sign -1 pairs the two sides for the differential loop,
    +1 for the common-mode loop.
    """
    def half(plot):
        v = (plot.vector("v(fop)") + sign * plot.vector("v(fon)")) / 2
        i = (plot.vector("i(vprp)") + sign * plot.vector("i(vprn)")) / 2
        return v, i

    if run1.points != run2.points:
        raise MeasureError("Tian runs differ in length")
    return run1.scale.real, tian_loop_gain(*half(run1), *half(run2))


def loop_margins(runs):
    """(mode, freq, T, margin, crossover, error) for the DM and CM loops of four probe runs.

    runs are the DM voltage, DM current, CM voltage and CM current sweeps.
    Where no crossover is found, margin and crossover are None and error
    holds the reason, so a caller can measure every loop before it fails.
    """
    for mode, sign, pair in (("dm", -1, runs[0:2]), ("cm", +1, runs[2:4])):
        freq, loop = probe_loop_gain(*pair, sign)
        try:
            margin, crossover = phase_margin(freq, loop)
        except MeasureError as error:
            yield mode, freq, loop, None, None, error
            continue
        yield mode, freq, loop, margin, crossover, None

