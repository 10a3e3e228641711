# ------------------------------------------------------------------
# bias_loop.py    bias replica loop margins
# ------------------------------------------------------------------

from lestia import find_plots, read_raw
from lestia.measure import (MeasureError, check_resolved, crossings, gain_at_db,
                            gain_margin, phase_margin, tian_loop_gain)
from lestia.post import run_dir
from lestia.report import emit


def main():
    plots = find_plots(read_raw(run_dir() / "bias_loop.raw"), "AC Analysis")
    if len(plots) != 2:
        raise MeasureError(f"bias_loop.raw holds {len(plots)} AC plots, expected 2")
    voltage, current = plots
    if voltage.points != current.points:
        raise MeasureError("Tian runs differ in length")

    freq = voltage.scale
    loop = tian_loop_gain(voltage.vector("v(cd)"), voltage.vector("i(vprb)"),
                          current.vector("v(cd)"), current.vector("i(vprb)"))
    emit("t100k_bias_db", gain_at_db(freq, loop, 100e3))
    check_resolved(freq, loop)

    pm, fc = phase_margin(freq, loop)
    emit("pm_bias_deg", pm)
    emit("fc_bias_mhz", fc / 1e6)
    emit("crossings_bias", len(crossings(freq, loop)))

    gm, f180 = gain_margin(freq, loop)
    emit("gm_bias_db", gm)
    emit("f180_bias_mhz", f180 / 1e6)


if __name__ == "__main__":
    main()
