# ------------------------------------------------------------------
# hd2.py    second harmonic at code 7
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import hd2_dbc
from lestia.post import run_dir
from lestia.report import emit

F0      = 400e6
T_START = 20e-9
T_STOP  = 120e-9
POINTS  = 4096


def main():
    plot = find_plot(read_raw(run_dir() / "hd2.raw"), "Transient Analysis")
    vdiff = (plot.vector("v(outp)") - plot.vector("v(outn)")).real
    emit("hd2_dbc", hd2_dbc(plot.scale.real, vdiff, F0, T_START, T_STOP, POINTS))


if __name__ == "__main__":
    main()
