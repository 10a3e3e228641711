# ------------------------------------------------------------------
# tran.py    transimpedance at every code
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import step_min_db, tone_gain_db
from lestia.post import run_dir
from lestia.report import emit

F0      = 100e6
HOLD    = 50e-9
SETTLE  = 30e-9
POINTS  = 1024
CODES   = [0, 1, 2, 3, 4, 5, 6, 7, 0, 4, 3]


def main():
    plot = find_plot(read_raw(run_dir() / "tran.raw"), "Transient Analysis")
    time = plot.scale.real
    vdiff = (plot.vector("v(outp)") - plot.vector("v(outn)")).real
    current = plot.vector("i(@ipd[current])").real

    # one hold a code, window of two periods after 30 ns
    levels, spreads = [], []
    for index, code in enumerate(CODES):
        start = index * HOLD + SETTLE
        stop = (index + 1) * HOLD
        level, spread = tone_gain_db(time, vdiff, current, F0, start, stop, POINTS)
        levels.append(level)
        spreads.append(spread)
        if index < 8:
            emit(f"zt_c{code}_db", level)
        else:
            emit(f"zt_c{code}_from{CODES[index - 1]}_db", level)

    emit("spread_max_db", max(spreads))
    emit("step_min_db", step_min_db(levels, CODES, spreads))


if __name__ == "__main__":
    main()
