# ------------------------------------------------------------------
# im3.py    two-tone intermodulation at code 7
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import two_tone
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

    tones = two_tone(time, vdiff, F1, F2, T_START, T_STOP, POINTS)
    emit("im3_dbc", tones.im3_dbc)
    emit("tone1_vpp", tones.tone1_vpp)
    emit("tone2_vpp", tones.tone2_vpp)


if __name__ == "__main__":
    main()
