# ------------------------------------------------------------------
# ac.py    transimpedance, flatness, peaking and input capacitance
# ------------------------------------------------------------------

import numpy as np

from lestia import find_plots, read_raw
from lestia.measure import MeasureError, db20, flatness_db, peaking_db, value_at
from lestia.post import run_dir
from lestia.report import emit


def main():
    plots = find_plots(read_raw(run_dir() / "ac.raw"), "AC Analysis")
    if len(plots) != 9:
        raise MeasureError(f"ac.raw holds {len(plots)} AC plots, expected 9")

    # transimpedance, photocurrent of 1 A
    flat, peak = [], []
    for code, plot in enumerate(plots[:8]):
        freq = plot.scale.real
        zt = db20(plot.vector("v(outp)") - plot.vector("v(outn)"))
        emit(f"zt_c{code}_db", value_at(freq, zt, 100e6))
        flat.append(flatness_db(freq, zt))
        emit(f"flat_c{code}_db", flat[-1])
        rise, f_peak = peaking_db(freq, zt)
        peak.append(rise)
        emit(f"peak_c{code}_db", rise)
        emit(f"fpeak_c{code}_mhz", f_peak / 1e6)
    emit("flat_db", max(flat))
    emit("peak_db", max(peak))

    # input capacitance from Im(Yin) at 500 MHz
    plot = plots[8]
    freq = plot.scale.real
    admittance = plot.vector("i(vinp)") / plot.vector("v(inp)")
    emit("cin_pf", np.imag(value_at(freq, admittance, 500e6)) / (2 * np.pi * 500e6) * 1e12)


if __name__ == "__main__":
    main()
