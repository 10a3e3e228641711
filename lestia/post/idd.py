# ------------------------------------------------------------------
# idd.py    supply current at code 7, no light
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import mean_current
from lestia.post import run_dir
from lestia.report import emit


def main():
    plot = find_plot(read_raw(run_dir() / "idd.raw"), "Transient Analysis")

    # ngspice counts source current from + to - inside the source
    current = -mean_current(plot.scale.real, plot.vector("i(vdd)").real, 20e-9, 60e-9)
    emit("idd_ma", current * 1e3)


if __name__ == "__main__":
    main()
