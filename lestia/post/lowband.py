# ------------------------------------------------------------------
# lowband.py    low-band compression, harmonics and IM3 at code 7
# ------------------------------------------------------------------

from lestia import find_plot, read_raw
from lestia.measure import (coherent_spectrum, compression_db, harmonic_dbc,
                            peak_to_peak, two_tone, value_at)
from lestia.post import run_dir
from lestia.report import emit

F0         = 62.5e6
F1         = 55e6
F2         = 65e6
TONE_START = 80e-9
TONE_STOP  = 112e-9
PAIR_START = 60e-9
PAIR_STOP  = 260e-9
POINTS     = 4096


def common_mode(plot, positive, negative):
    return ((plot.vector(positive) + plot.vector(negative)) / 2).real


def swings(plot, prefix, start, stop):
    time = plot.scale.real
    emit(f"{prefix}_cm_in_vpp", peak_to_peak(time, common_mode(plot, "v(inp)", "v(inn)"),
                                             start, stop))
    emit(f"{prefix}_cm_out_vpp", peak_to_peak(time, common_mode(plot, "v(outp)", "v(outn)"),
                                              start, stop))


def main():
    plots = read_raw(run_dir() / "lowband1.raw")

    # transimpedance, from a 1 A AC photocurrent
    sweep = find_plot(plots, "AC Analysis")
    zt = value_at(sweep.scale, sweep.vector("v(outp)") - sweep.vector("v(outn)"), F0)

    # one tone
    tone = find_plot(plots, "Transient Analysis")
    time = tone.scale.real
    vdiff = (tone.vector("v(outp)") - tone.vector("v(outn)")).real
    current = (tone.vector("i(@ipda[current])") + tone.vector("i(@ipdb[current])")).real
    emit("lb_comp_db", compression_db(time, vdiff, current, F0, zt,
                                      TONE_START, TONE_STOP, POINTS))
    for order in (2, 3):
        emit(f"lb_hd{order}_dbc", harmonic_dbc(time, vdiff, F0, order,
                                               TONE_START, TONE_STOP, POINTS))
    _, amplitude = coherent_spectrum(time, vdiff, TONE_START, TONE_STOP, POINTS)
    emit("lb_tone_vpp", 2 * amplitude[round(F0 * (TONE_STOP - TONE_START))])
    swings(tone, "lb", TONE_START, TONE_STOP)

    # two tones
    pair = find_plot(read_raw(run_dir() / "lowband2.raw"), "Transient Analysis")
    time = pair.scale.real
    vdiff = (pair.vector("v(outp)") - pair.vector("v(outn)")).real
    tones = two_tone(time, vdiff, F1, F2, PAIR_START, PAIR_STOP, POINTS)
    emit("lb_im3_dbc", tones.im3_dbc)
    emit("lb2_tone1_vpp", tones.tone1_vpp)
    emit("lb2_tone2_vpp", tones.tone2_vpp)
    swings(pair, "lb2", PAIR_START, PAIR_STOP)


if __name__ == "__main__":
    main()
