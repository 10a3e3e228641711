# ------------------------------------------------------------------
# test_measure.py    measurement function tests
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import make_cases as mc
from lestia.measure import (MeasureError, check_resolved, coherent_spectrum,
                            compression_db,
                            crossings, crossover, crossing_times, db20,
                            edge_gaps, flatness_db, gain_at_db, gain_margin,
                            harmonic_dbc, hd2_dbc, im3_dbc, join_sweeps,
                            mean_current, peak_to_peak, peaking_db,
                            phase_crossings, phase_margin, settle_time,
                            step_min_db, supply_margin, tian_loop_gain,
                            tone_gain_db, transimpedance_db, two_tone,
                            value_at, worst_of)
from lestia.raw import read_raw
from lestia.report import emit

CASES = Path(__file__).resolve().parent / "cases"

LOOP_DECK = """\
tian probe orientation
.param g1=1m r1=100k c1=1p g2=10m r2=1k c2=10p rs=300 rl=2k cl=0.5p
G1 n1 0 x 0 {g1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 out n1 0 {g2}
R2 out 0 {r2}
C2 out 0 {c2}
RS out p {rs}
VPROBE p x dc 0 ac 1
IINJ 0 p dc 0 ac 0
RL x 0 {rl}
CL x 0 {cl}
.control
set num_threads=1
ac dec 10 1e3 1e10
write loop.raw v(p) i(vprobe)
set appendwrite
alter vprobe ac = 0
alter iinj ac = 1
ac dec 10 1e3 1e10
write loop.raw v(p) i(vprobe)
.endc
.end
"""


def two_pole_answer(a0, f1, f2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    f_cross = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(f_cross / f1) + np.arctan(f_cross / f2))
    return margin, f_cross


def tian_from(plots):
    runs = [(plot.vector("v(p)"), plot.vector("i(vprobe)")) for plot in plots]
    assert len(runs) == 2
    (v1, i1), (v2, i2) = runs
    return plots[0].scale, tian_loop_gain(v1, i1, v2, i2)


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def test_tian_two_pole_margin():
    freq, loop = tian_from(read_raw(CASES / "tian_binary.raw"))
    s = 2j * np.pi * freq
    target = mc.LOOP_A0 / ((1 + s / (2 * np.pi * mc.LOOP_F1))
                           * (1 + s / (2 * np.pi * mc.LOOP_F2)))
    np.testing.assert_allclose(loop, target, rtol=1e-9)

    margin, f_cross = two_pole_answer(mc.LOOP_A0, mc.LOOP_F1, mc.LOOP_F2)
    pm, f_found = phase_margin(freq, loop)
    assert pm == pytest.approx(margin, abs=0.5)
    assert f_found == pytest.approx(f_cross, rel=0.01)
    assert crossover(freq, loop) == pytest.approx(f_found)
    assert gain_at_db(freq, loop, 1e3) == pytest.approx(80.0, abs=0.01)


def test_tian_against_ngspice_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "loop.sp").write_text(LOOP_DECK)
    run = subprocess.run([ngspice, "-b", "loop.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    freq, loop = tian_from(read_raw(tmp_path / "loop.raw"))
    s = 2j * np.pi * freq
    first = 1e-3 / (1 / 100e3 + s * 1e-12)
    load = 1 / (1 / 2e3 + s * 0.5e-12)
    node = 1 / (1 / 1e3 + s * 10e-12 + 1 / (300 + load))
    expected = first * 10e-3 * node * load / (300 + load)
    np.testing.assert_allclose(loop, expected, rtol=1e-6)


def test_low_gain_loop_never_crosses():
    freq = np.logspace(3, 10, 141)
    loop = 0.8 / (1 + 1j * freq / 1e6)
    with pytest.raises(MeasureError):
        phase_margin(freq, loop)
    with pytest.raises(MeasureError):
        crossover(freq, 1e6 * loop)


def two_crossing_loop(first, second):
    # |T| dips under 0 dB at 100 kHz, rises again and falls through 0 dB at
    # 1 GHz, with the phase margin moving linearly from first to second
    x = np.linspace(3.5, 9.8, 631)
    level = 10 * np.sin(np.pi * (x - 3) / 2)
    phase = -180 + first + (second - first) * (x - 5) / 4
    return 10 ** x, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, f_worst", [
    (20.0, 60.0, 1e5),
    (60.0, 20.0, 1e9),
])
def test_phase_margin_worst_of_two_crossings(first, second, f_worst):
    freq, loop = two_crossing_loop(first, second)
    found = crossings(freq, loop)
    assert [pm for pm, _ in found] == pytest.approx([first, second], abs=0.1)
    assert [f for _, f in found] == pytest.approx([1e5, 1e9], rel=0.01)

    pm, f_cross = phase_margin(freq, loop)
    assert pm == pytest.approx(20.0, abs=0.1)
    assert f_cross == pytest.approx(f_worst, rel=0.01)
    assert crossover(freq, loop) == pytest.approx(f_worst, rel=0.01)


def test_phase_margin_ignores_rising_crossing():
    freq = np.logspace(3, 10, 141)
    loop = 10 * (1j * freq / 1e5) / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e8)
    found = crossings(freq, loop)
    assert len(found) == 1
    assert found[0][1] == pytest.approx(1e9, rel=0.02)


def test_phase_margin_one_pole():
    freq = np.logspace(3, 10, 141)
    pm, f_cross = phase_margin(freq, 1e3 / (1 + 1j * freq / 1e5))
    assert pm == pytest.approx(90.0, abs=0.5)
    assert f_cross == pytest.approx(1e8, rel=0.01)


# ------------------------------------------------------------------
# Gain margin
# ------------------------------------------------------------------

def test_gain_margin_three_poles():
    # K/(1+s/p)^3 reaches -180 degrees at sqrt(3) p, where |T| = K/8
    freq = np.logspace(4, 10, 301)
    loop = 2.0 / (1 + 1j * freq / 1e7) ** 3
    gm, f180 = gain_margin(freq, loop)
    assert gm == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert f180 == pytest.approx(np.sqrt(3) * 1e7, rel=0.002)

    # ten times the gain is 20 dB less margin, and negative past instability
    assert gain_margin(freq, 10 * loop)[0] == pytest.approx(20 * np.log10(0.4), abs=0.01)


def twice_crossing_loop(first_db, second_db):
    # the phase dips under -180 degrees from 1 to 10 MHz, with |T| in dB
    # moving linearly from -first_db at 1 MHz to -second_db at 10 MHz
    x = np.linspace(4.0, 9.5, 551)
    phase = np.where(np.abs(x - 6.5) < 1.0, -180 - 30 * np.sin(np.pi * (x - 6)), -150)
    level = -first_db + (first_db - second_db) * (x - 6)
    return 10 ** x, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_db, second_db, f_worst", [
    (8.0, 15.0, 1e6),
    (15.0, 8.0, 1e7),
])
def test_gain_margin_worst_of_two_crossings(first_db, second_db, f_worst):
    freq, loop = twice_crossing_loop(first_db, second_db)
    found = phase_crossings(freq, loop)
    assert [f for _, f in found] == pytest.approx([1e6, 1e7], rel=0.005)
    assert [gm for gm, _ in found] == pytest.approx([first_db, second_db], abs=0.01)

    gm, f180 = gain_margin(freq, loop)
    assert gm == pytest.approx(8.0, abs=0.01)
    assert f180 == pytest.approx(f_worst, rel=0.005)


def test_gain_margin_counts_every_odd_multiple():
    # nine poles pass -180 degrees at tan(20) p and -540 at tan(60) p
    freq = np.logspace(4, 10, 601)
    loop = 100.0 / (1 + 1j * freq / 1e7) ** 9
    found = phase_crossings(freq, loop)
    angles = np.radians([20.0, 60.0])
    assert [f for _, f in found] == pytest.approx(np.tan(angles) * 1e7, rel=0.002)
    assert [gm for gm, _ in found] == pytest.approx(-40 - 90 * np.log10(np.cos(angles) ** 2), abs=0.02)
    assert gain_margin(freq, loop)[0] == pytest.approx(found[0][0])


def test_gain_margin_refuses_bad_input():
    freq = np.logspace(4, 10, 301)
    with pytest.raises(MeasureError):                        # phase stops at -90
        gain_margin(freq, 1e3 / (1 + 1j * freq / 1e5))
    loop = 2.0 / (1 + 1j * freq / 1e7) ** 3
    with pytest.raises(MeasureError):                        # one point
        gain_margin(freq[:1], loop[:1])
    with pytest.raises(MeasureError):                        # lengths differ
        gain_margin(freq, loop[:-1])
    garbled = loop.copy()
    garbled[150] = np.nan
    with pytest.raises(MeasureError):
        gain_margin(freq, garbled)
    with pytest.raises(MeasureError):                        # falling axis
        gain_margin(freq[::-1], loop)


def sharp_resonance(freq):
    # a loop of 0.8 under a 100 MHz pole, whose pole pair of Q 100 at
    # 9.8 GHz brings it back to -2 dB over 1% of the frequency
    s = 1j * freq / 9.8e9
    return 0.8 / (1 + s / 100 + s * s) / (1 + 1j * freq / 1e8)


def test_check_resolved_refuses_a_stepped_over_resonance():
    coarse = np.logspace(9, 10.2, 241)                       # 200 a decade
    with pytest.raises(MeasureError, match="9.7|9.8"):
        check_resolved(coarse, sharp_resonance(coarse))
    fine = np.logspace(9, 10.2, 24001)
    check_resolved(fine, sharp_resonance(fine))

    # a notch far under 0 dB may turn the phase in one step
    notch = 1e-3 * (1 - (coarse / 5.77e9) ** 2 + 1e-4j) / (1 + 1j * coarse / 1e8)
    check_resolved(coarse, notch)
    with pytest.raises(MeasureError):
        check_resolved(coarse, notch, level_db=-200.0)
    with pytest.raises(MeasureError):
        check_resolved(coarse[:1], notch[:1])


# ------------------------------------------------------------------
# Joined sweeps
# ------------------------------------------------------------------

def sweep(start, stop, per_decade):
    freq = np.logspace(np.log10(start), np.log10(stop),
                       int(round(per_decade * np.log10(stop / start))) + 1)
    data = np.column_stack([freq, 1 / (1 + 1j * freq / 1e9)])
    return freq, data


def test_join_sweeps_shared_point_and_gap():
    coarse, dense = sweep(1e4, 2e9, 20), sweep(2e9, 15e9, 200)
    freq, data = join_sweeps([coarse, dense])
    assert freq.size == coarse[0].size + dense[0].size - 1
    assert np.all(np.diff(freq) > 0)
    assert data[:, 0].real == pytest.approx(freq)

    # a next segment one coarse step on joins as well
    later = sweep(2e9 * 10 ** (1 / 20), 15e9, 200)
    freq, _ = join_sweeps([coarse, later])
    assert freq.size == coarse[0].size + later[0].size


@pytest.mark.parametrize("second", [
    (2.5e9, 15e9),              # gap wider than a coarse step
    (1.5e9, 15e9),              # overlap
])
def test_join_sweeps_refuses_segments_that_do_not_join(second):
    coarse = sweep(1e4, 2e9, 20)
    with pytest.raises(MeasureError):
        join_sweeps([coarse, sweep(*second, 200)])
    with pytest.raises(MeasureError):                        # in the wrong order
        join_sweeps([sweep(2e9, 15e9, 200), coarse])


def test_join_sweeps_refuses_garbled_segments():
    coarse, dense = sweep(1e4, 2e9, 20), sweep(2e9, 15e9, 200)
    with pytest.raises(MeasureError):
        join_sweeps([])
    with pytest.raises(MeasureError):
        join_sweeps([coarse, (dense[0], dense[1][:-1])])
    with pytest.raises(MeasureError):
        join_sweeps([coarse, (dense[0], dense[1][:, :1])])


# ------------------------------------------------------------------
# Supply margin
# ------------------------------------------------------------------

def sagging_gain(supply, corner=1.71):
    # 14 dB, falling 0.2 dB per 10 mV from 30 mV down, so 1 dB at 80 mV
    return 14.0 - 20.0 * np.maximum(0.0, corner - supply - 0.03)


def test_supply_margin_full_sweep():
    supply = 1.71 - 0.01 * np.arange(41)
    assert supply_margin(supply, sagging_gain(supply), 0.01) == pytest.approx(0.08)

    # a knee between grid points is interpolated linearly, as a sweep would be
    gain = sagging_gain(supply)
    gain[8] = 13.5
    assert supply_margin(supply, gain, 0.01) == pytest.approx(0.08 + 0.01 * 0.5 / 0.7)


@pytest.mark.parametrize("steps", [
    [0, 4, 8, 6, 7],        # coarse then halved, as the bench runs them
    [0, 7, 6, 8, 4],        # same points in another order
    [0, 7, 8],              # only the bracket
])
def test_supply_margin_search_matches_sweep(steps):
    supply = 1.71 - 0.01 * np.array(steps)
    gain = sagging_gain(supply)
    gain[steps.index(8)] -= 0.03         # 1.03 dB at the first point past
    assert supply_margin(supply, gain, 0.01) == pytest.approx(0.07 + 0.01 * 0.2 / 0.23)


def test_supply_margin_refuses_bad_points():
    supply = 1.71 - 0.01 * np.array([0, 4, 8])
    with pytest.raises(MeasureError):                        # bracket of four steps
        supply_margin(supply, sagging_gain(supply), 0.01)
    with pytest.raises(MeasureError):                        # never drops 1 dB
        supply_margin(supply[:2], sagging_gain(supply[:2]), 0.01)

    off_grid = 1.71 - np.array([0, 0.07, 0.0805])
    with pytest.raises(MeasureError):
        supply_margin(off_grid, sagging_gain(off_grid), 0.01)
    repeated = 1.71 - np.array([0, 0.07, 0.07, 0.08])
    with pytest.raises(MeasureError):
        supply_margin(repeated, sagging_gain(repeated), 0.01)
    corner_not_first = 1.71 - np.array([0.07, 0, 0.08])
    with pytest.raises(MeasureError):
        supply_margin(corner_not_first, sagging_gain(corner_not_first), 0.01)
    with pytest.raises(MeasureError):
        supply_margin(supply, [14.0, np.nan, 12.0], 0.01)
    with pytest.raises(MeasureError):
        supply_margin(supply, [14.0, 13.0], 0.01)


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["im3_lower_weak.raw", "im3_upper_weak.raw"])
@pytest.mark.parametrize("order", [1, -1])
def test_im3_worse_product_under_weaker_tone(name, order):
    plot = read_raw(CASES / name)[0]
    f1, f2 = [mc.TONE_F1, mc.TONE_F2][::order]
    start = mc.TONE_START
    level = im3_dbc(plot.scale, plot.vector("v(out)"), f1, f2,
                    start, start + mc.TONE_SPAN)
    assert level == pytest.approx(-40.0, abs=0.2)


def test_im3_refuses_bad_window_and_missing_tone():
    plot = read_raw(CASES / "im3_lower_weak.raw")[0]
    time, wave = plot.scale, plot.vector("v(out)")
    with pytest.raises(MeasureError):
        im3_dbc(time, wave, mc.TONE_F1, mc.TONE_F2, 40e-9, 233e-9)

    single = 0.1 * np.sin(2 * np.pi * mc.TONE_F1 * time)
    with pytest.raises(MeasureError):
        im3_dbc(time, single, mc.TONE_F1, mc.TONE_F2, 40e-9, 240e-9)


@pytest.mark.parametrize("name, first, second, lower_dbc, upper_dbc", [
    ("im3_lower_weak.raw", mc.TONE_STRONG, mc.TONE_WEAK, -50.0, -40.0),
    ("im3_upper_weak.raw", mc.TONE_WEAK, mc.TONE_STRONG, -40.0, -50.0),
])
@pytest.mark.parametrize("order", [1, -1])
def test_two_tone_levels_and_products(name, first, second, lower_dbc, upper_dbc, order):
    plot = read_raw(CASES / name)[0]
    f1, f2 = [mc.TONE_F1, mc.TONE_F2][::order]
    level1, level2 = [first, second][::order]
    start = mc.TONE_START
    tones = two_tone(plot.scale, plot.vector("v(out)"), f1, f2,
                     start, start + mc.TONE_SPAN)
    assert tones.tone1_vpp == pytest.approx(2 * level1, rel=0.01)
    assert tones.tone2_vpp == pytest.approx(2 * level2, rel=0.01)
    assert tones.im3_dbc == pytest.approx(max(lower_dbc, upper_dbc), abs=0.2)
    assert tones.im3_dbc == pytest.approx(
        im3_dbc(plot.scale, plot.vector("v(out)"), f1, f2, start, start + mc.TONE_SPAN))


def test_two_tone_refuses_short_record():
    plot = read_raw(CASES / "im3_lower_weak.raw")[0]
    time, wave = plot.scale, plot.vector("v(out)")
    start = mc.TONE_START
    short = time <= start + mc.TONE_SPAN / 2
    with pytest.raises(MeasureError):
        two_tone(time[short], wave[short], mc.TONE_F1, mc.TONE_F2,
                 start, start + mc.TONE_SPAN)


@pytest.mark.parametrize("figures", [{4: -38.2, 5: -44.9, 6: -47.5},
                                     {6: -47.5, 5: -44.9, 4: -38.2}])
def test_worst_of_picks_the_highest_product(figures):
    assert worst_of(figures) == (4, -38.2)


@pytest.mark.parametrize("figures", [{}, {4: -40.0, 5: float("nan")}])
def test_worst_of_refuses_empty_or_unread(figures):
    with pytest.raises(MeasureError):
        worst_of(figures)


def test_hd2_level():
    plot = read_raw(CASES / "hd2_binary.raw")[0]
    level = hd2_dbc(plot.scale, plot.vector("v(out)"), mc.HD_F0,
                    mc.TONE_START, mc.TONE_START + mc.TONE_SPAN)
    assert level == pytest.approx(mc.HD2_DBC, abs=0.2)


def test_harmonic_levels_by_order():
    plot = read_raw(CASES / "hd2_binary.raw")[0]
    time, wave = plot.scale, plot.vector("v(out)")
    stop = mc.TONE_START + mc.TONE_SPAN
    second = harmonic_dbc(time, wave, mc.HD_F0, 2, mc.TONE_START, stop)
    third = harmonic_dbc(time, wave, mc.HD_F0, 3, mc.TONE_START, stop)
    assert second == pytest.approx(mc.HD2_DBC, abs=0.2)
    assert third == pytest.approx(mc.HD3_DBC, abs=0.2)


def test_harmonic_refuses_bad_order_and_input():
    plot = read_raw(CASES / "hd2_binary.raw")[0]
    time, wave = plot.scale, plot.vector("v(out)")
    stop = mc.TONE_START + mc.TONE_SPAN
    for order in (1, 2.5):
        with pytest.raises(MeasureError):
            harmonic_dbc(time, wave, mc.HD_F0, order, mc.TONE_START, stop)
    with pytest.raises(MeasureError):                        # above the spectrum
        harmonic_dbc(time, wave, mc.HD_F0, 3, mc.TONE_START, stop, n=128)
    with pytest.raises(MeasureError):                        # no fundamental
        harmonic_dbc(time, 0.01 * np.sin(4 * np.pi * mc.HD_F0 * time), mc.HD_F0, 3,
                     mc.TONE_START, stop)
    with pytest.raises(MeasureError):
        harmonic_dbc(time, wave[:-1], mc.HD_F0, 3, mc.TONE_START, stop)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        harmonic_dbc(time, garbled, mc.HD_F0, 3, mc.TONE_START, stop)


def compressed_tone(loss_db):
    # 1 kohm transimpedance, the output tone loss_db under it and a third harmonic
    time = np.linspace(0, 64e-9, 6401)
    current = 90e-6 * np.sin(2 * np.pi * 62.5e6 * time + 0.4)
    level = 0.09 * 10 ** (-loss_db / 20)
    out = (level * np.sin(2 * np.pi * 62.5e6 * time + 1.1)
           + 0.01 * np.sin(2 * np.pi * 187.5e6 * time))
    return time, out, current


@pytest.mark.parametrize("loss_db", [1.28, -0.5, 0.0])
def test_compression_sign_and_level(loss_db):
    time, out, current = compressed_tone(loss_db)
    assert compression_db(time, out, current, 62.5e6, 1e3, 16e-9, 64e-9) \
        == pytest.approx(loss_db, abs=0.01)
    assert compression_db(time, out, current, 62.5e6, -2e3j, 16e-9, 64e-9) \
        == pytest.approx(loss_db + 6.02, abs=0.01)


def test_compression_refuses_missing_tone_and_gain():
    time, out, current = compressed_tone(1.0)
    for gain in (0.0, np.nan, "fast"):
        with pytest.raises(MeasureError):
            compression_db(time, out, current, 62.5e6, gain, 16e-9, 64e-9)
    with pytest.raises(MeasureError):
        compression_db(time, out, 0 * current, 62.5e6, 1e3, 16e-9, 64e-9)
    with pytest.raises(MeasureError):
        compression_db(time, 0.01 * np.sin(2 * np.pi * 187.5e6 * time), current,
                       62.5e6, 1e3, 16e-9, 64e-9)
    with pytest.raises(MeasureError):                        # 1.5 periods
        compression_db(time, out, current, 62.5e6, 1e3, 16e-9, 40e-9)
    with pytest.raises(MeasureError):
        compression_db(time, out[::2], current, 62.5e6, 1e3, 16e-9, 64e-9)


def test_coherent_spectrum_amplitudes():
    time = np.linspace(0, 1e-6, 2001)
    wave = 0.25 + 0.3 * np.cos(2 * np.pi * 5e6 * time)
    freq, amplitude = coherent_spectrum(time, wave, 0, 1e-6, 256)
    assert freq[5] == pytest.approx(5e6)
    assert amplitude[0] == pytest.approx(0.25, rel=1e-3)
    assert amplitude[5] == pytest.approx(0.3, rel=1e-3)


# ------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------

def test_transimpedance_and_flatness():
    freq = np.logspace(7, 9.3, 231)
    vdiff = 2e-3 / (1 + 1j * freq / 1e9)
    iin = np.full(freq.size, 1e-6 + 0j)
    expected = 20 * np.log10(2e3 / abs(1 + 1j * 0.3))
    assert transimpedance_db(freq, vdiff, iin, 300e6) == pytest.approx(expected, abs=1e-3)

    trace = 70 - 3 * (freq / 870e6) ** 2
    worst = 3 * (1 - (100 / 870) ** 2)
    assert flatness_db(freq, trace) == pytest.approx(worst, rel=0.01)
    with pytest.raises(MeasureError):
        flatness_db(freq[freq > 50e6], trace[freq > 50e6])


def resonance_db(freq, q, f0):
    s = 1j * freq / f0
    return db20(1e3 / (1 + s / q + s * s))


def test_peaking_of_a_resonance():
    # a second-order peak of Q over 1, at f0 sqrt(1 - 1/(2 Q^2))
    freq = np.logspace(7, 10, 601)
    q = 2.0
    rise, f_peak = peaking_db(freq, resonance_db(freq, q, 3e9))
    assert rise == pytest.approx(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q))), abs=0.01)
    assert f_peak == pytest.approx(3e9 * np.sqrt(1 - 1 / (2 * q * q)), rel=0.01)

    # a plain roll-off gives its least fall, at the window's lower edge
    rolloff = db20(1e3 / (1 + 1j * freq / 1e9))
    rise, f_peak = peaking_db(freq, rolloff)
    assert rise == pytest.approx(-10 * np.log10(1 + 0.87 ** 2) + 10 * np.log10(1.01), abs=0.01)
    assert f_peak == pytest.approx(870e6)


@pytest.mark.parametrize("low_db, high_db", [(2.0, 6.0), (6.0, 2.0)])
def test_peaking_worst_of_two_bumps(low_db, high_db):
    freq = np.logspace(7, 10, 601)
    bumps = (low_db * np.exp(-(np.log10(freq / 1.5e9) / 0.1) ** 2)
             + high_db * np.exp(-(np.log10(freq / 4e9) / 0.1) ** 2))
    rise, f_peak = peaking_db(freq, 40 + bumps)
    assert rise == pytest.approx(6.0, abs=0.01)
    assert f_peak == pytest.approx(1.5e9 if low_db > high_db else 4e9, rel=0.01)


def test_peaking_refuses_bad_input():
    freq = np.logspace(7, 10, 601)
    trace = resonance_db(freq, 2.0, 3e9)
    with pytest.raises(MeasureError):                        # stops short of 6 GHz
        peaking_db(freq[freq < 5e9], trace[freq < 5e9])
    with pytest.raises(MeasureError):                        # starts above 100 MHz
        peaking_db(freq[freq > 200e6], trace[freq > 200e6])
    with pytest.raises(MeasureError):
        peaking_db(freq, trace[:-1])
    with pytest.raises(MeasureError):
        peaking_db(freq, np.where(freq > 2e9, np.nan, trace))
    with pytest.raises(MeasureError):
        peaking_db(freq, trace, f_lo=6e9, f_hi=870e6)


def test_value_at_and_levels():
    freq = np.array([1e6, 1e7, 1e8])
    assert value_at(freq, np.array([0.0, 10.0, 20.0]), np.sqrt(1e15)) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        value_at(freq, np.array([0.0, 1.0, 2.0]), 2e8)
    assert db20(2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        db20(0.0)
    assert step_min_db([0.0, 1.0, 2.5, 3.0]) == pytest.approx(0.5)
    assert step_min_db([0.0, 1.0, 0.8]) == pytest.approx(-0.2)


# ------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------

STAIRCASE = [34.0, 36.0, 38.5, 41.0, 43.0, 47.0, 52.0, 62.0]
SEQUENCE = list(range(8)) + [0, 4, 3]


def holds(after_seven=34.0, after_zero=43.0, after_four=41.0):
    return STAIRCASE + [after_seven, after_zero, after_four]


def test_step_min_staircase_and_down_steps():
    assert step_min_db(holds(), SEQUENCE) == pytest.approx(2.0)
    spreads = [0.1] * 11
    assert step_min_db(holds(), SEQUENCE, spreads) == pytest.approx(1.6)


@pytest.mark.parametrize("levels, expected", [
    (holds(after_four=43.0), 0.0),              # 4 to 3 stays at code 4
    (holds(after_four=42.0), 1.0),              # settles between codes
    (holds(after_seven=32.5), 0.5),             # code 0 reads low again
    (holds(after_seven=35.5), 0.5),             # code 0 reads high again
    (holds(after_seven=63.0), -27.0),           # 7 to 0 does not come down
])
def test_step_min_down_step_at_wrong_level(levels, expected):
    assert step_min_db(levels, SEQUENCE) == pytest.approx(expected)


def test_step_min_refuses_bad_sequences():
    with pytest.raises(MeasureError):
        step_min_db([1.0, 2.0, 3.0], [0, 1, 1])
    with pytest.raises(MeasureError):
        step_min_db([1.0, 2.0, 3.0], [0, 1])
    with pytest.raises(MeasureError):
        step_min_db([1.0, 5.0, 1.2], [0, 4, 0])
    with pytest.raises(MeasureError):
        step_min_db([1.0, 2.0], spreads=[0.1, -0.1])


def tone_window(extra):
    time = np.linspace(0, 100e-9, 4001)
    source = 20e-6 * np.sin(2 * np.pi * 100e6 * time)
    return time, 0.02 * np.sin(2 * np.pi * 100e6 * time) + extra(time), source


def test_tone_gain_clean_tone():
    time, out, source = tone_window(lambda t: 0.6 + 0 * t)
    level, spread = tone_gain_db(time, out, source, 100e6, 50e-9, 100e-9)
    assert level == pytest.approx(60.0, abs=0.01)
    assert spread == pytest.approx(0.0, abs=0.01)


def test_tone_gain_ringing_and_oscillation_widen_the_level():
    ringing = lambda t: 0.01 * np.exp(-(t - 50e-9) / 20e-9) * np.sin(2 * np.pi * 1.3e9 * t)
    time, out, source = tone_window(ringing)
    level, spread = tone_gain_db(time, out, source, 100e6, 50e-9, 100e-9)
    assert level == pytest.approx(60.0, abs=0.5)
    assert spread > 1.0

    # an oscillation ten times the tone still gives a figure
    time, out, source = tone_window(lambda t: 0.2 * np.sin(2 * np.pi * 1.42e9 * t))
    level, spread = tone_gain_db(time, out, source, 100e6, 50e-9, 100e-9)
    assert spread > 15.0


# ------------------------------------------------------------------
# Gate edges
# ------------------------------------------------------------------

def gate(time, edges, start_high=False):
    # 1.8 V gate with 50 ps ramps toggling at each edge time
    value = 1.8 if start_high else 0.0
    trace = np.full(time.size, value)
    for edge in edges:
        ramp = np.clip((time - edge) / 50e-12, 0.0, 1.0)
        target = 1.8 - value
        trace = np.where(time >= edge, value + (target - value) * ramp, trace)
        value = target
    return trace


def test_edge_gaps_order_and_sign():
    time = np.linspace(0, 10e-9, 20001)
    load = gate(time, [2e-9, 6e-9], start_high=True)
    switch = gate(time, [2.15e-9, 5.7e-9])
    gaps = edge_gaps(time, load, switch, 0.9, False, True)
    assert gaps * 1e12 == pytest.approx([150.0], abs=1.0)
    rises = edge_gaps(time, switch, load, 0.9, False, True)
    assert rises * 1e12 == pytest.approx([300.0], abs=1.0)

    early = gate(time, [1.9e-9, 5.7e-9])
    assert edge_gaps(time, load, early, 0.9, False, True)[0] < 0.0
    assert crossing_times(time, load, 0.9, False) == pytest.approx([2.025e-9], rel=1e-3)


def test_edge_gaps_refuse_a_glitch():
    time = np.linspace(0, 10e-9, 20001)
    load = gate(time, [2e-9, 6e-9], start_high=True)
    glitch = gate(time, [2.15e-9, 3e-9, 3.2e-9, 5.7e-9])
    with pytest.raises(MeasureError):
        edge_gaps(time, load, glitch, 0.9, False, True)
    with pytest.raises(MeasureError):
        edge_gaps(time, np.zeros(time.size), glitch, 0.9, False, True)


# ------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------

def test_mean_current():
    time = np.sort(np.random.default_rng(5).uniform(0, 20e-9, 4000))
    time = np.concatenate([[0.0], time, [20e-9]])
    ramp = 1e-3 * time / 10e-9
    assert mean_current(time, ramp, 2e-9, 7e-9) == pytest.approx(0.45e-3, rel=1e-9)

    ripple = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 2e-9)
    assert mean_current(time, ripple, 1e-9, 9e-9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        mean_current(time, ripple, 0, 30e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_to_peak(sign):
    # peaks and troughs fall on the 10 ps grid
    time = np.linspace(0, 32e-9, 3201)
    tone = 0.15 * np.sin(2 * np.pi * 62.5e6 * time)
    assert peak_to_peak(time, 0.68 + sign * tone, 0, 32e-9) == pytest.approx(0.3, rel=1e-9)

    # half-wave rectified, so twice the largest excursion from the mean is wrong
    rectified = 0.68 + sign * np.maximum(tone, 0.0)
    assert peak_to_peak(time, rectified, 0, 32e-9) == pytest.approx(0.15, rel=1e-9)

    # a spike inside the window counts, one outside does not
    spike = rectified.copy()
    spike[1000] += sign * 0.5
    spike[3100] -= sign * 0.5
    assert peak_to_peak(time, spike, 0, 30e-9) == pytest.approx(0.5, rel=1e-9)


def test_peak_to_peak_interpolates_the_edges():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    trace = np.array([0.0, -1.0, 2.0, 0.0, 4.0])
    assert peak_to_peak(time, trace, 0.5e-9, 2.25e-9) == pytest.approx(3.0)
    assert peak_to_peak(time, trace, 2.5e-9, 3.5e-9) == pytest.approx(2.0)
    assert peak_to_peak(time, trace, 3.25e-9, 3.75e-9) == pytest.approx(2.0)


def test_peak_to_peak_refuses_bad_input():
    time = np.linspace(0, 10e-9, 101)
    wave = np.sin(2 * np.pi * 1e8 * time)
    with pytest.raises(MeasureError):
        peak_to_peak(time, wave, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(time, wave, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(time, wave[:-1], 0, 10e-9)
    garbled = wave.copy()
    garbled[50] = np.inf
    with pytest.raises(MeasureError):
        peak_to_peak(time, garbled, 0, 10e-9)


def settle_trace(final):
    time = np.linspace(0, 100e-9, 10001)
    wave = np.where(time < 10e-9, 0.4,
                    final - 0.5 * np.exp(-(time - 10e-9) / 5e-9))
    return time, wave


def test_settle_time_known():
    time, wave = settle_trace(0.9)
    settled = settle_time(time, wave, 0.9, 10e-3, 10e-9, 2e-3)
    assert settled - 10e-9 == pytest.approx(5e-9 * np.log(50), rel=0.01)


def test_settle_short_and_wrong_level_raise():
    time, wave = settle_trace(0.87)
    with pytest.raises(MeasureError):
        settle_time(time, wave, 0.9, 10e-3, 10e-9, 2e-3)

    flat = np.full(time.size, 0.95)
    with pytest.raises(MeasureError):
        settle_time(time, flat, 0.9, 10e-3, 10e-9, 2e-3)

    creeping = 0.9 + 8e-3 * (time / time[-1]) ** 4
    with pytest.raises(MeasureError):
        settle_time(time, creeping, 0.9, 10e-3, 10e-9, 2e-3)


# ------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------

def test_emit(capsys):
    assert emit("zt_100m_db", 70.123456789) == "zt_100m_db = 70.12346"
    assert capsys.readouterr().out == "zt_100m_db = 70.12346\n"
    for name, value in [("zt db", 1.0), ("pm", float("nan")), ("pm", None)]:
        with pytest.raises(MeasureError):
            emit(name, value)
