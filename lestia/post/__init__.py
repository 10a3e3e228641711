# ------------------------------------------------------------------
# __init__.py    bench post scripts
# ------------------------------------------------------------------

import os
from pathlib import Path

from lestia.measure import MeasureError, phase_margin, tian_loop_gain


def run_dir() -> Path:
    """Folder of the current signoff run, where the deck wrote its raw files."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set; post scripts run under signoff")
    return Path(folder)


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

