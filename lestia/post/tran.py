# ------------------------------------------------------------------
# tran.py    transimpedance at every code, one transient
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import coherent_spectrum, db20, step_min_db
from lestia.post import run_dir
from lestia.report import emit

F0      = 100e6
HOLD    = 120e-9
SETTLE  = 70e-9
POINTS  = 1024


def main():
    plot = find_plot(read_raw(run_dir() / "tran.raw"), "Transient Analysis")
    time = plot.scale.real
    vdiff = (plot.vector("v(outp)") - plot.vector("v(outn)")).real
    current = plot.vector("i(@ipd[current])").real

    # code k is held from k * HOLD, window of five periods at its end
    levels = []
    for code in range(8):
        start = code * HOLD + SETTLE
        stop = (code + 1) * HOLD
        index = round(F0 * (stop - start))
        _, output = coherent_spectrum(time, vdiff, start, stop, POINTS)
        _, photo = coherent_spectrum(time, current, start, stop, POINTS)
        levels.append(db20(output[index] / photo[index]))
        emit(f"zt_c{code}_db", levels[-1])

    emit("step_min_db", step_min_db(levels))


if __name__ == "__main__":
    main()
