# ------------------------------------------------------------------
# mismatch.py    offset, transimpedance and HD2 of one sample
# ------------------------------------------------------------------

from lestia import find_plot, find_plots, read_raw
from lestia.measure import MeasureError, db20, hd2_dbc, value_at
from lestia.post import run_dir
from lestia.report import emit

F_ZT    = 100e6
F0      = 400e6
T_START = 30e-9
T_STOP  = 40e-9
POINTS  = 4096


def main():
    plots = read_raw(run_dir() / "mismatch.raw")

    point = find_plot(plots, "Operating Point")
    offset = point.vector("v(outp)").real[0] - point.vector("v(outn)").real[0]
    emit("offset_mv", offset * 1e3)

    ac = find_plots(plots, "AC Analysis")
    if len(ac) != 8:
        raise MeasureError(f"mismatch.raw holds {len(ac)} AC plots, expected 8")
    for code, plot in enumerate(ac[:7]):
        if plot.points != 1 or abs(plot.scale.real[0] - F_ZT) > 1.0:
            raise MeasureError(f"code {code} AC plot is not one point at {F_ZT:g} Hz")
        emit(f"zt_c{code}_db", db20(plot.vector("v(outp)")[0] - plot.vector("v(outn)")[0]))
    vdiff = ac[7].vector("v(outp)") - ac[7].vector("v(outn)")
    emit("zt_c7_db", db20(value_at(ac[7].scale.real, vdiff, F_ZT)))

    tran = find_plot(plots, "Transient Analysis")
    vdiff = (tran.vector("v(outp)") - tran.vector("v(outn)")).real
    emit("hd2_dbc", hd2_dbc(tran.scale.real, vdiff, F0, T_START, T_STOP, POINTS))


if __name__ == "__main__":
    main()
