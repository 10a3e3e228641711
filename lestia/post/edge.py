# ------------------------------------------------------------------
# edge.py    gate edge order of every code bit
# ------------------------------------------------------------------

import numpy as np

from lestia import find_plot, read_raw
from lestia.measure import MeasureError, edge_gaps
from lestia.post import run_dir
from lestia.report import emit

BITS = 3


def main():
    plot = find_plot(read_raw(run_dir() / "edge.raw"), "Transient Analysis")
    time = plot.scale.real

    # load gate first on a falling bit, switch gate first on a rising bit
    half = 0.5 * float(np.mean(plot.vector("v(vdd)").real))
    falling, rising = [], []
    for bit in range(BITS):
        switch = plot.vector(f"v(xdut.fb{bit})").real
        load = plot.vector(f"v(xdut.ld{bit})").real
        fall = edge_gaps(time, load, switch, half, False, True)
        rise = edge_gaps(time, switch, load, half, False, True)
        if len(fall) == 0 or len(rise) == 0:
            raise MeasureError(f"bit {bit} lacks an edge pair in one direction")
        emit(f"gap_fall_b{bit}_ps", min(fall) * 1e12)
        emit(f"gap_rise_b{bit}_ps", min(rise) * 1e12)
        falling.extend(fall)
        rising.extend(rise)
    emit("gap_fall_min_ps", min(falling) * 1e12)
    emit("gap_rise_min_ps", min(rising) * 1e12)


if __name__ == "__main__":
    main()
