# ------------------------------------------------------------------
# im3.py    two-tone intermodulation at code 7
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import coherent_spectrum, im3_dbc
from lestia.post import run_dir
from lestia.report import emit

F1      = 400e6
F2      = 410e6
T_START = 20e-9
T_STOP  = 120e-9
POINTS  = 4096


def main():
    plot = find_plot(read_raw(run_dir() / "im3.raw"), "Transient Analysis")
    time = plot.scale.real
    vdiff = (plot.vector("v(outp)") - plot.vector("v(outn)")).real

    emit("im3_dbc", im3_dbc(time, vdiff, F1, F2, T_START, T_STOP, POINTS))

    # tone levels, peak to peak
    _, amplitude = coherent_spectrum(time, vdiff, T_START, T_STOP, POINTS)
    span = T_STOP - T_START
    emit("tone1_vpp", 2 * amplitude[round(F1 * span)])
    emit("tone2_vpp", 2 * amplitude[round(F2 * span)])


if __name__ == "__main__":
    main()
