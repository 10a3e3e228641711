# ------------------------------------------------------------------
# im3_codes.py    two-tone intermodulation at codes 4 to 6
# ------------------------------------------------------------------

from lestia import find_plots, read_raw
from lestia.measure import MeasureError, two_tone, worst_of
from lestia.post import run_dir
from lestia.post.im3 import F1, F2, POINTS, T_START, T_STOP
from lestia.report import emit

CODES = (4, 5, 6)


def main():
    plots = find_plots(read_raw(run_dir() / "im3_codes.raw"), "Transient Analysis")
    if len(plots) != len(CODES):
        raise MeasureError(f"im3_codes.raw holds {len(plots)} transient plots, "
                           f"expected {len(CODES)}")

    figures = {}
    for code, plot in zip(CODES, plots):
        time = plot.scale.real
        vdiff = (plot.vector("v(outp)") - plot.vector("v(outn)")).real
        tones = two_tone(time, vdiff, F1, F2, T_START, T_STOP, POINTS)
        emit(f"im3_c{code}_dbc", tones.im3_dbc)
        emit(f"tone1_c{code}_vpp", tones.tone1_vpp)
        emit(f"tone2_c{code}_vpp", tones.tone2_vpp)
        figures[code] = tones.im3_dbc

    code, value = worst_of(figures)
    emit("im3_worst_dbc", value)
    emit("im3_worst_code", code)


if __name__ == "__main__":
    main()
