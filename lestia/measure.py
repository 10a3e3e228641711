# ------------------------------------------------------------------
# measure.py    figures from ngspice waveforms
# ------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A figure cannot be made from the traces given."""


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

def _real_axis(values, label: str, strict: bool) -> np.ndarray:
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0.0):
            raise MeasureError(f"{label} has an imaginary part")
        values = values.real
    values = values.astype(float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{label} must be a 1-D trace of two or more points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{label} holds non-finite values")
    steps = np.diff(values)
    if np.any(steps <= 0.0) if strict else np.any(steps < 0.0):
        raise MeasureError(f"{label} is not increasing")
    return values


def _frequency(freq) -> np.ndarray:
    freq = _real_axis(freq, "frequency", strict=True)
    if freq[0] <= 0.0:
        raise MeasureError("frequency must be positive for a log axis")
    return freq


def _trace(values, size: int, label: str) -> np.ndarray:
    values = np.asarray(values)
    if values.shape != (size,):
        raise MeasureError(f"{label} has shape {values.shape}, expected ({size},)")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{label} holds non-finite values")
    return values


def _window(t, t_start: float, t_stop: float) -> None:
    if not t_stop > t_start:
        raise MeasureError(f"window [{t_start}, {t_stop}) is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window [{t_start}, {t_stop}] is outside the "
                           f"trace [{t[0]}, {t[-1]}]")


# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

def db20(x):
    magnitude = np.abs(np.asarray(x))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0.0):
        raise MeasureError("db20 of zero or a non-finite value")
    result = 20.0 * np.log10(magnitude)
    return float(result) if result.ndim == 0 else result


def value_at(freq, y, f0: float):
    """y at f0, interpolated in log frequency.

    A complex trace is interpolated in log magnitude and unwrapped phase,
    which follow a Bode plot more closely than real and imaginary parts.
    """
    freq = _frequency(freq)
    y = _trace(y, freq.size, "trace")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:g} Hz is outside the sweep "
                           f"[{freq[0]:g}, {freq[-1]:g}] Hz")

    axis = np.log(freq)
    x = np.log(f0)
    if not np.iscomplexobj(y):
        return float(np.interp(x, axis, y))

    magnitude = np.abs(y)
    if np.any(magnitude == 0.0):
        raise MeasureError("complex trace passes through zero")
    level = np.interp(x, axis, np.log(magnitude))
    phase = np.interp(x, axis, np.unwrap(np.angle(y)))
    return complex(np.exp(level) * np.exp(1j * phase))


def transimpedance_db(freq, vdiff, iin, f0: float) -> float:
    iin = np.asarray(iin)
    if np.any(iin == 0.0):
        raise MeasureError("input current is zero")
    return db20(value_at(freq, np.asarray(vdiff) / iin, f0))


def flatness_db(freq, zt_db_trace, f_ref: float = 100e6,
                f_lo: float = 47e6, f_hi: float = 870e6) -> float:
    """Largest |deviation| in dB from the value at f_ref over [f_lo, f_hi]."""
    freq = _frequency(freq)
    trace = _trace(np.asarray(zt_db_trace, dtype=float), freq.size, "dB trace")
    if not f_lo < f_hi:
        raise MeasureError(f"band [{f_lo:g}, {f_hi:g}] Hz is empty")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise MeasureError(f"sweep [{freq[0]:g}, {freq[-1]:g}] Hz does not "
                           f"cover the band [{f_lo:g}, {f_hi:g}] Hz")

    reference = value_at(freq, trace, f_ref)
    inside = (freq > f_lo) & (freq < f_hi)
    edges = [value_at(freq, trace, f_lo), value_at(freq, trace, f_hi)]
    band = np.concatenate([trace[inside], edges])
    return float(np.max(np.abs(band - reference)))


def peaking_db(freq, zt_db_trace, f_ref: float = 100e6,
               f_lo: float = 870e6, f_hi: float = 6e9) -> tuple[float, float]:
    """(rise_db, f_hz): largest rise over the value at f_ref within [f_lo, f_hi].

    A response that stays under its f_ref value over the whole window
    gives a negative rise, the least fall.
    """
    freq = _frequency(freq)
    trace = _trace(np.asarray(zt_db_trace, dtype=float), freq.size, "dB trace")
    if not f_lo < f_hi:
        raise MeasureError(f"window [{f_lo:g}, {f_hi:g}] Hz is empty")
    if freq[0] > min(f_ref, f_lo) or freq[-1] < max(f_ref, f_hi):
        raise MeasureError(f"sweep [{freq[0]:g}, {freq[-1]:g}] Hz does not "
                           f"cover {f_ref:g} Hz and the window "
                           f"[{f_lo:g}, {f_hi:g}] Hz")

    reference = value_at(freq, trace, f_ref)
    inside = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate([[f_lo], freq[inside], [f_hi]])
    band = np.concatenate([[value_at(freq, trace, f_lo)], trace[inside],
                           [value_at(freq, trace, f_hi)]])
    worst = int(np.argmax(band))
    return float(band[worst] - reference), float(points[worst])


def step_min_db(levels, codes=None, spreads=None) -> float:
    """Smallest step between codes over a sequence of holds, in dB.

    Each hold gives a level and a spread, the level being known only to
    within plus or minus the spread. Without codes the holds are codes
    0, 1, 2 and so on. The figure is the smallest of:

    - every change of code between consecutive holds, as a rise for an
      up step and as a drop for a down step;
    - for every code held again, the smaller step between its first hold
      and the first holds of its neighbouring codes, less the difference
      between the later hold and the first.

    So a down step that settles at the wrong level, or a repeat of a
    code that disagrees with its first hold, lowers the figure.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError("need two or more holds")
    codes = np.arange(levels.size) if codes is None else np.asarray(codes)
    spreads = (np.zeros(levels.size) if spreads is None
               else np.asarray(spreads, dtype=float))
    if codes.shape != levels.shape or spreads.shape != levels.shape:
        raise MeasureError("codes, levels and spreads differ in length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(spreads))):
        raise MeasureError("hold list holds non-finite values")
    if np.any(spreads < 0.0):
        raise MeasureError("a spread is negative")
    if np.any(codes[1:] == codes[:-1]):
        raise MeasureError("two consecutive holds share a code")

    low, high = levels - spreads, levels + spreads
    steps = []
    for a in range(levels.size - 1):
        b = a + 1
        if codes[b] > codes[a]:
            steps.append(low[b] - high[a])
        else:
            steps.append(low[a] - high[b])

    first = {}
    for index, code in enumerate(codes):
        first.setdefault(int(code), index)
    for index, code in enumerate(codes):
        reference = first[int(code)]
        if index == reference:
            continue
        neighbours = []
        if code - 1 in first:
            neighbours.append(low[reference] - high[first[code - 1]])
        if code + 1 in first:
            neighbours.append(low[first[code + 1]] - high[reference])
        if not neighbours:
            raise MeasureError(f"code {code} is held again but no "
                               f"neighbouring code is held")
        apart = abs(levels[index] - levels[reference]) \
            + spreads[index] + spreads[reference]
        steps.append(min(neighbours) - apart)
    return float(min(steps))


# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

def join_sweeps(segments):
    """(freq, data) of consecutive frequency sweeps run as one.

    Each segment is (freq, data) with one row of data a point. A segment
    must start where the one before ended, or one step of the coarser of
    the two sweeps after it, and a point shared by both is kept once.
    Segments that overlap, leave a wider gap or disagree in their
    vectors raise MeasureError.
    """
    if len(segments) == 0:
        raise MeasureError("no sweep to join")
    freqs, blocks = [], []
    for number, (freq, data) in enumerate(segments):
        freq = _frequency(freq)
        data = np.asarray(data)
        if data.ndim != 2 or data.shape[0] != freq.size:
            raise MeasureError(f"segment {number} has {freq.size} frequencies "
                               f"but data of shape {data.shape}")
        if blocks and data.shape[1] != blocks[0].shape[1]:
            raise MeasureError(f"segment {number} holds {data.shape[1]} vectors, "
                               f"segment 0 holds {blocks[0].shape[1]}")
        if freqs:
            end = freqs[-1][-1]
            step = max(freqs[-1][-1] / freqs[-1][-2], freq[1] / freq[0])
            if np.isclose(freq[0], end, rtol=1e-9, atol=0.0):
                freq, data = freq[1:], data[1:]
            elif freq[0] < end:
                raise MeasureError(f"segment {number} starts at {freq[0]:g} Hz, "
                                   f"inside the sweep before it, which ends at {end:g} Hz")
            elif freq[0] > end * step * (1.0 + 1e-9):
                raise MeasureError(f"segment {number} starts at {freq[0]:g} Hz, "
                                   f"more than one step after the sweep before it, "
                                   f"which ends at {end:g} Hz")
        freqs.append(freq)
        blocks.append(data)
    return np.concatenate(freqs), np.concatenate(blocks)


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from Tian's double injection.

    The loop is broken by a zero-volt probe source whose positive terminal
    faces the driving side and whose negative terminal faces the loop
    input, so the loop signal flows from + to - through it. Run 1 sets
    the probe's AC voltage to 1. Run 2 sets it to 0 and injects an AC
    current of 1 from ground into the positive terminal node
    (ngspice ``Iinj 0 probe_p AC 1``). In each run v is the voltage of the
    positive terminal node and i is the probe current as ngspice reports
    it (``i(vprobe)``, flowing from + to - inside the source).

    T is the return ratio, positive at low frequency for negative
    feedback. This orientation was checked against an ngspice 45 run of
    a two-stage VCCS loop with RC poles and a loaded break point, where
    it matched the analytic return ratio to 1e-11.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise MeasureError("Tian runs differ in length")
    denominator = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1.0 / (1.0 - 1.0 / denominator)
    if not np.all(np.isfinite(loop)):
        raise MeasureError("Tian combination is singular")
    return loop


def crossings(freq, loop_gain) -> list[tuple[float, float]]:
    """(pm_deg, f_cross_hz) at every 0 dB crossing of |T| going down.

    The phase is unwrapped from the lowest frequency, and a loop gain that
    never crosses going down raises MeasureError.
    """
    freq = _frequency(freq)
    loop_gain = _trace(np.asarray(loop_gain, dtype=complex), freq.size,
                       "loop gain")
    level = db20(loop_gain)
    below = np.flatnonzero((level[:-1] >= 0.0) & (level[1:] < 0.0))
    if below.size == 0:
        raise MeasureError(f"|T| does not cross 0 dB going down between "
                           f"{freq[0]:g} and {freq[-1]:g} Hz "
                           f"(|T| spans {level.min():.1f} to {level.max():.1f} dB)")

    axis = np.log(freq)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    found = []
    for index in below:
        fraction = level[index] / (level[index] - level[index + 1])
        x = axis[index] + fraction * (axis[index + 1] - axis[index])
        at_cross = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(180.0 + at_cross), float(np.exp(x))))
    return found


def phase_margin(freq, loop_gain) -> tuple[float, float]:
    """(pm_deg, f_cross_hz) at the downward 0 dB crossing of least margin."""
    return min(crossings(freq, loop_gain))


def check_resolved(freq, loop_gain, level_db: float = -10.0,
                   step_deg: float = 45.0) -> None:
    """Raise MeasureError where the sweep steps over a sharp turn of T.

    Wherever abs(T) is above level_db at either end of a step, the phase
    may move at most step_deg between two points. A faster turn is a
    resonance that the sweep does not resolve, so neither its peak nor
    the direction in which the phase unwraps can be trusted.
    """
    freq = _frequency(freq)
    loop_gain = _trace(np.asarray(loop_gain, dtype=complex), freq.size,
                       "loop gain")
    level = db20(loop_gain)
    step = np.abs(np.diff(np.degrees(np.unwrap(np.angle(loop_gain)))))
    near = np.maximum(level[:-1], level[1:]) > level_db
    fast = np.flatnonzero(near & (step > step_deg))
    if fast.size:
        worst = fast[np.argmax(step[fast])]
        raise MeasureError(f"the sweep does not resolve T between {freq[worst]:.5g} and "
                           f"{freq[worst + 1]:.5g} Hz: the phase moves {step[worst]:.0f} "
                           f"degrees in one step at {max(level[worst], level[worst + 1]):.1f} dB "
                           f"({fast.size} such steps)")


def phase_crossings(freq, loop_gain) -> list[tuple[float, float]]:
    """(gm_db, f_hz) wherever the phase of T crosses an odd multiple of 180 degrees.

    The phase is unwrapped from the lowest frequency, the crossing is
    interpolated in phase and the margin, -20 log10 abs(T), in dB at the
    same point. A phase that never reaches an odd multiple of 180 degrees
    raises MeasureError, because no gain margin can be read from the sweep.
    """
    freq = _frequency(freq)
    loop_gain = _trace(np.asarray(loop_gain, dtype=complex), freq.size,
                       "loop gain")
    level = db20(loop_gain)
    axis = np.log(freq)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # odd multiples of 180 degrees are the whole numbers of turns
    turns = (phase + 180.0) / 360.0
    found = []
    for index in np.flatnonzero(np.floor(turns[:-1]) != np.floor(turns[1:])):
        start, stop = turns[index], turns[index + 1]
        low, high = sorted((start, stop))
        for whole in range(int(np.floor(low)) + 1, int(np.floor(high)) + 1):
            fraction = (whole - start) / (stop - start)
            x = axis[index] + fraction * (axis[index + 1] - axis[index])
            at_cross = level[index] + fraction * (level[index + 1] - level[index])
            found.append((float(-at_cross), float(np.exp(x))))
    if not found:
        raise MeasureError(f"the phase of T does not cross an odd multiple of "
                           f"180 degrees between {freq[0]:g} and {freq[-1]:g} Hz "
                           f"(phase spans {phase.min():.1f} to {phase.max():.1f} deg)")
    return found


def gain_margin(freq, loop_gain) -> tuple[float, float]:
    """(gm_db, f_hz) at the phase crossing of least gain margin."""
    return min(phase_crossings(freq, loop_gain))


def crossover(freq, loop_gain) -> float:
    """Frequency of the downward 0 dB crossing of least margin."""
    return phase_margin(freq, loop_gain)[1]


def gain_at_db(freq, loop_gain, f0: float) -> float:
    return db20(value_at(freq, np.asarray(loop_gain, dtype=complex), f0))


def supply_margin(supply, gain_db, step: float, drop_db: float = 1.0) -> float:
    """How far the supply falls below supply[0] before gain_db drops drop_db.

    supply[0] and gain_db[0] are the corner point. Every other point must
    sit on the grid of step below supply[0], once, in any order, so a
    search that runs only some grid points gives the figure of the full
    sweep. The first grid point whose drop reaches drop_db and the point
    one step above it, which must have been run, are interpolated
    linearly.
    """
    supply = np.asarray(supply, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if supply.ndim != 1 or supply.size < 2 or gain_db.shape != supply.shape:
        raise MeasureError("need two or more supply points, each with a gain")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("supply or gain holds non-finite values")
    if not step > 0.0 or not drop_db > 0.0:
        raise MeasureError("step and drop must be positive")

    # grid positions, checked to 1 uV
    position = (supply[0] - supply) / step
    index = np.round(position).astype(int)
    if np.max(np.abs(supply - (supply[0] - step * index))) > 1e-6:
        raise MeasureError(f"supply points are off the {step:g} V grid: "
                           f"{supply.tolist()}")
    if np.any(index[1:] <= 0) or np.unique(index).size != index.size:
        raise MeasureError(f"supply points repeat or rise above the first: "
                           f"{supply.tolist()}")

    order = np.argsort(index)
    index, drop = index[order], (gain_db[0] - gain_db)[order]
    below = np.flatnonzero(drop >= drop_db)
    if below.size == 0:
        raise MeasureError(f"gain stays within {drop_db} dB of {gain_db[0]:.2f} dB "
                           f"down to {supply.min():.3f} V "
                           f"(largest drop {drop.max():.2f} dB)")
    first = below[0]
    if index[first] - index[first - 1] != 1:
        raise MeasureError(f"the {drop_db} dB drop lies between {index[first - 1]} "
                           f"and {index[first]} steps down, which is not one step")
    fraction = (drop_db - drop[first - 1]) / (drop[first] - drop[first - 1])
    return float(step * (index[first - 1] + fraction))


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def coherent_spectrum(t, v, t_start: float, t_stop: float, n: int):
    """Bin frequencies and single-sided amplitudes of v over [t_start, t_stop).

    The trace is resampled at n uniform points by linear interpolation and
    transformed with a rectangular window, so the window must hold a whole
    number of periods of every tone.
    """
    t = _real_axis(t, "time", strict=False)
    v = _trace(np.asarray(v, dtype=float), t.size, "waveform")
    _window(t, t_start, t_stop)
    if int(n) != n or n < 8:
        raise MeasureError(f"n = {n} is too small")
    n = int(n)

    span = t_stop - t_start
    grid = t_start + span * np.arange(n) / n
    samples = np.interp(grid, t, v)
    amplitude = np.abs(np.fft.rfft(samples)) / n
    amplitude[1:] *= 2.0
    if n % 2 == 0:
        amplitude[-1] /= 2.0
    return np.arange(amplitude.size) / span, amplitude


def _bin(frequency: float, span: float, n: int, label: str) -> int:
    position = frequency * span
    index = int(round(position))
    if abs(position - index) > 1e-6:
        raise MeasureError(f"{label} at {frequency:g} Hz falls between bins "
                           f"(bin {position:.6f}); the window is not coherent")
    if not 0 < index < n // 2:
        raise MeasureError(f"{label} at {frequency:g} Hz is outside the "
                           f"spectrum (bin {index} of {n // 2})")
    return index


def _tone_level(amplitude, index: int, label: str) -> float:
    # A tone more than 20 dB under the strongest line is treated as absent,
    # because a missing source leaves only leakage and products there.
    strongest = np.max(amplitude[1:])
    level = amplitude[index]
    if not level > 0.0 or level < 0.1 * strongest:
        raise MeasureError(f"{label} is absent from the spectrum")
    return float(level)


@dataclass(frozen=True)
class TwoTone:
    im3_dbc: float
    tone1_vpp: float
    tone2_vpp: float


def two_tone(t, v, f1: float, f2: float, t_start: float, t_stop: float,
             n: int = 4096) -> TwoTone:
    """Tone levels peak to peak and the worse third-order product under the weaker tone."""
    _, amplitude = coherent_spectrum(t, v, t_start, t_stop, n)
    span = t_stop - t_start
    tone1 = _bin(f1, span, n, "tone f1")
    tone2 = _bin(f2, span, n, "tone f2")
    if tone1 == tone2:
        raise MeasureError("the two tones share one bin")
    lower = _bin(2 * f1 - f2, span, n, "product 2f1-f2")
    upper = _bin(2 * f2 - f1, span, n, "product 2f2-f1")
    if {lower, upper} & {tone1, tone2}:
        raise MeasureError("a product lands on a tone bin")

    level1 = _tone_level(amplitude, tone1, "tone f1")
    level2 = _tone_level(amplitude, tone2, "tone f2")
    worse = max(amplitude[lower], amplitude[upper])
    return TwoTone(im3_dbc=db20(worse / min(level1, level2)),
                   tone1_vpp=2.0 * level1, tone2_vpp=2.0 * level2)


def im3_dbc(t, v, f1: float, f2: float, t_start: float, t_stop: float,
            n: int = 4096) -> float:
    """Worse of the products at 2f1-f2 and 2f2-f1, in dB under the weaker tone."""
    return two_tone(t, v, f1, f2, t_start, t_stop, n).im3_dbc


def worst_of(figures: dict) -> tuple:
    """(key, value) of the highest figure, the worst for a product in dBc."""
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    for key, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"figure {key} is {value}")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def harmonic_dbc(t, v, f0: float, order: int, t_start: float, t_stop: float,
                 n: int = 4096) -> float:
    """Harmonic of the given order, in dB under the fundamental."""
    if int(order) != order or order < 2:
        raise MeasureError(f"harmonic order {order} is not a whole number "
                           f"of 2 or more")
    order = int(order)
    _, amplitude = coherent_spectrum(t, v, t_start, t_stop, n)
    span = t_stop - t_start
    fundamental = _bin(f0, span, n, "fundamental")
    harmonic = _bin(order * f0, span, n, f"harmonic {order}")
    level = _tone_level(amplitude, fundamental, "fundamental")
    return db20(amplitude[harmonic] / level)


def hd2_dbc(t, v, f0: float, t_start: float, t_stop: float,
            n: int = 4096) -> float:
    return harmonic_dbc(t, v, f0, 2, t_start, t_stop, n)


def compression_db(t, out, ref, f0: float, linear_gain: float,
                   t_start: float, t_stop: float, n: int = 4096) -> float:
    """Tone of out under linear_gain times the tone of ref, in dB.

    linear_gain is the magnitude of out over ref at f0 from a small-signal
    run, so the figure is positive for compression and negative for
    expansion.
    """
    try:
        gain = abs(complex(linear_gain))
    except (TypeError, ValueError):
        raise MeasureError(f"linear gain {linear_gain!r} is not a number") from None
    if not np.isfinite(gain) or gain == 0.0:
        raise MeasureError(f"linear gain {linear_gain!r} is zero or not finite")
    _, output = coherent_spectrum(t, out, t_start, t_stop, n)
    _, source = coherent_spectrum(t, ref, t_start, t_stop, n)
    tone = _bin(f0, t_stop - t_start, n, "tone")
    drive = _tone_level(source, tone, "tone at the source")
    level = _tone_level(output, tone, "tone at the output")
    return db20(gain * drive / level)


def tone_gain_db(t, out, ref, f0: float, t_start: float, t_stop: float,
                 n: int = 1024) -> tuple[float, float]:
    """(gain_db, spread_db): out over ref at the tone f0, and its spread.

    The spread is 20 log10(1 + r), where r is the rms of every line of out
    but DC and the tone, over the tone. A window in which out still rings,
    oscillates or drifts therefore reads as a wide level.
    """
    _, output = coherent_spectrum(t, out, t_start, t_stop, n)
    _, source = coherent_spectrum(t, ref, t_start, t_stop, n)
    tone = _bin(f0, t_stop - t_start, n, "tone")
    _tone_level(source, tone, "tone at the source")

    # The output tone is not checked against the other lines, because an
    # oscillation must widen the level instead of voiding the run.
    level = output[tone]
    if not level > 0.0:
        raise MeasureError("the tone is absent from the output")
    rest = np.delete(output, [0, tone])
    spread = 20.0 * np.log10(1.0 + np.sqrt(np.sum(rest ** 2)) / level)
    return db20(level / source[tone]), float(spread)


# ------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------

def _clip(t, y, t_start: float, t_stop: float):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, y)], y[inside],
                             [np.interp(t_stop, t, y)]])
    return times, values


def mean_current(t, i, t_start: float, t_stop: float) -> float:
    t = _real_axis(t, "time", strict=False)
    i = _trace(np.asarray(i, dtype=float), t.size, "current")
    _window(t, t_start, t_stop)
    times, values = _clip(t, i, t_start, t_stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def peak_to_peak(t, v, t_start: float, t_stop: float) -> float:
    """Highest less lowest value of v over the window, edges interpolated."""
    t = _real_axis(t, "time", strict=False)
    v = _trace(np.asarray(v, dtype=float), t.size, "waveform")
    _window(t, t_start, t_stop)
    _, values = _clip(t, v, t_start, t_stop)
    return float(np.max(values) - np.min(values))


def crossing_times(t, v, level: float, rising: bool) -> np.ndarray:
    """Times at which v crosses level in one direction, interpolated."""
    t = _real_axis(t, "time", strict=False)
    v = _trace(np.asarray(v, dtype=float), t.size, "waveform")
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_gaps(t, first, second, level: float, first_rising: bool,
              second_rising: bool) -> np.ndarray:
    """Time from each edge of first to the matching edge of second.

    Both traces must cross level the same number of times in their own
    direction, and the n-th edges are paired. A negative gap means that
    second moved before first.
    """
    leading = crossing_times(t, first, level, first_rising)
    trailing = crossing_times(t, second, level, second_rising)
    if leading.size == 0:
        raise MeasureError("the first trace has no edge")
    if leading.size != trailing.size:
        raise MeasureError(f"{leading.size} edges against {trailing.size}; "
                           f"a gate glitched or missed an edge")
    return trailing - leading


def settle_time(t, v, v_final_ref: float, tol: float, drift_window: float,
                drift_max: float) -> float:
    """Last time at which |v - v_final_ref| exceeds tol.

    The time is absolute, so the caller subtracts the instant of the step.
    A trace that never leaves the band returns its first time point. The
    reference must come from the deck's own operating point, because
    taking the last sample would hide a trace that has not settled.
    """
    t = _real_axis(t, "time", strict=False)
    v = _trace(np.asarray(v, dtype=float), t.size, "waveform")
    if not tol > 0.0:
        raise MeasureError("tolerance must be positive")
    if not 0.0 < drift_window <= t[-1] - t[0]:
        raise MeasureError(f"drift window {drift_window:g} s does not fit "
                           f"the trace")

    error = np.abs(v - v_final_ref)
    if error[-1] > tol:
        raise MeasureError(f"trace ends {v[-1] - v_final_ref:+.4g} from the "
                           f"reference, outside +/-{tol:g}")

    _, tail = _clip(t, v, t[-1] - drift_window, t[-1])
    drift = float(np.max(tail) - np.min(tail))
    if drift > drift_max:
        raise MeasureError(f"trace drifts {drift:.4g} over the last "
                           f"{drift_window:g} s (limit {drift_max:g})")

    outside = np.flatnonzero(error > tol)
    if outside.size == 0:
        return float(t[0])
    index = outside[-1]

    # Interpolate the exit from the band between the two samples
    before, after = error[index], error[index + 1]
    fraction = (before - tol) / (before - after)
    return float(t[index] + fraction * (t[index + 1] - t[index]))
