# lestia measurement library

## 1. Design

The library turns the raw files written by the ngspice benches into figures. A bench post script reads the file with `read_raw`, picks its plots and vectors, computes figures with the functions of `measure.py`, and prints each one with `emit` as a line `name = number`. It needs Python 3.11 and numpy.

Every failure raises an exception, so a bench never prints a figure made from partial data. The reader raises `RawError` (with the subclasses `MissingNode` and `MissingPlot`), and the measurement functions raise `MeasureError`. All three derive from `ValueError`.

## 2. Reading raw files

`read_raw(path)` returns every plot of the file in order. A plot carries its title, plot name, flags (`real` or `complex`), lower-case vector names and a data array of one row per point. `plot.vector(name)` is case-insensitive, `plot.scale` gives the first vector, and `find_plot` returns the single plot of a name, while `find_plots` returns all of them.

The following header lines are accepted, and any other line is an error.

| Line             | Required | Use                                  |
|------------------|----------|--------------------------------------|
| `Title:`         | yes      | starts a plot                        |
| `Date:`          | no       | kept                                 |
| `Plotname:`      | yes      | plot name                            |
| `Flags:`         | yes      | `real` or `complex`, `padded` allowed |
| `No. Variables:` | yes      | vector count                         |
| `No. Points:`    | yes      | point count, at least 1              |
| `Dimensions:`    | no       | ignored, data stay flat              |
| `Command:`       | no       | kept                                 |
| `Option:`        | no       | kept                                 |
| `Variables:`     | yes      | one line per vector follows          |
| `Binary:`        | one of   | little-endian float64 data follow    |
| `Values:`        | one of   | ASCII data follow                    |

Data are stored point by point, with all vectors of one point together. A complex plot stores a real and an imaginary float64 for every vector, the frequency scale included. ngspice batch mode (`ngspice -b -r`) leaves the imaginary part of that scale uninitialised, so the reader returns the frequency of an AC plot as real. Several plots follow each other without a separator when a deck writes with `set appendwrite`. A `noise` run leaves two plots, `Noise Spectral Density Curves` (`frequency`, `inoise_spectrum`, `onoise_spectrum`) and `Integrated Noise` (`v(inoise_total)`, `v(onoise_total)`), and `write` saves only the current one. Files flagged `unpadded` are refused.

## 3. Measurements

The functions below are provided by `measure.py`. Frequency axes must be positive and increasing, and every interpolation in frequency is linear in log frequency.

| Function | Result |
|----------|--------|
| `db20(x)` | 20 log10 abs(x) |
| `value_at(freq, y, f0)` | y at f0, complex traces in log magnitude and phase |
| `transimpedance_db(freq, vdiff, iin, f0)` | abs(vdiff/iin) at f0 in dB ohm |
| `flatness_db(freq, zt_db, f_ref, f_lo, f_hi)` | largest deviation from the value at f_ref over the band |
| `peaking_db(freq, zt_db, f_ref, f_lo, f_hi)` | (largest rise over the value at f_ref within the window, its frequency) |
| `step_min_db(levels, codes, spreads)` | smallest step between codes over a sequence of holds |
| `tian_loop_gain(v1, i1, v2, i2)` | loop gain T from two AC runs |
| `crossings(freq, T)` | (margin in degrees, frequency in Hz) at every 0 dB crossing of abs(T) going down |
| `phase_margin(freq, T)` | the crossing of least margin |
| `crossover(freq, T)` | frequency of the crossing of least margin |
| `phase_crossings(freq, T)` | (gain margin in dB, frequency in Hz) wherever the phase of T crosses an odd multiple of 180 degrees |
| `gain_margin(freq, T)` | the phase crossing of least gain margin |
| `check_resolved(freq, T, level_db, step_deg)` | raises where the phase of T moves more than step_deg in one step while abs(T) is above level_db |
| `gain_at_db(freq, T, f0)` | abs(T) at f0 in dB |
| `join_sweeps(segments)` | (freq, data) of consecutive AC sweeps as one |
| `supply_margin(supply, gain_db, step, drop_db)` | supply fall below the first point before the gain drops drop_db |
| `coherent_spectrum(t, v, t_start, t_stop, n)` | bin frequencies and single-sided amplitudes |
| `two_tone(t, v, f1, f2, t_start, t_stop, n)` | `TwoTone` of IM3 in dBc and both tone levels peak to peak |
| `im3_dbc(t, v, f1, f2, t_start, t_stop, n)` | worse IM3 product under the weaker tone |
| `harmonic_dbc(t, v, f0, order, t_start, t_stop, n)` | harmonic of the given order under the fundamental |
| `hd2_dbc(t, v, f0, t_start, t_stop, n)` | second harmonic under the fundamental |
| `compression_db(t, out, ref, f0, linear_gain, t_start, t_stop, n)` | tone of out under linear_gain times the tone of ref, in dB |
| `tone_gain_db(t, out, ref, f0, t_start, t_stop, n)` | (gain of out over ref at f0 in dB, spread in dB) |
| `mean_current(t, i, t_start, t_stop)` | trapezoidal mean over the window |
| `peak_to_peak(t, v, t_start, t_stop)` | highest less lowest value over the window |
| `settle_time(t, v, v_final_ref, tol, drift_window, drift_max)` | last time outside the tolerance band |
| `crossing_times(t, v, level, rising)` | times at which v crosses level in one direction |
| `edge_gaps(t, first, second, level, first_rising, second_rising)` | time from each edge of first to the matching edge of second |

`supply_margin` takes the corner point first and then any set of points on a grid of `step` below it, in any order, so a bench can search for the drop instead of sweeping every step. The first grid point whose drop reaches `drop_db` and the point one step above it give the figure by linear interpolation. That is the full sweep's figure unless the drop reaches `drop_db` and falls back again between two points that were run. A point off the grid or repeated, a drop never reached and a bracket wider than one step are errors.

The gain margin is -20 log10 abs(T) wherever the phase of T, unwrapped from the lowest frequency, crosses an odd multiple of 180 degrees, interpolated at the crossing, and `gain_margin` takes the least of them. A phase that never reaches such a multiple within the sweep is an error, because the figure would depend on frequencies that were not run. A phase unwrapped the wrong way past a notch of abs(T) is off by 360 degrees, which moves no crossing, so only the gain margin read at the notch itself is spurious, and it is large.

A resonance of high Q can turn the phase of T by 90 degrees or more between two points of a 200-a-decade sweep, and its peak then lies between the points and the unwrapped phase can take the wrong branch. The stab and bias_loop post scripts therefore call `check_resolved` on every loop gain first, which by default refuses a step of more than 45 degrees wherever abs(T) is above -10 dB at either end, and name the frequencies where the sweep must be denser.

`peaking_db` gives the largest rise of a dB trace over its value at f_ref (100 MHz) from f_lo to f_hi (870 MHz to 6 GHz), with the window edges interpolated. A trace that stays under its f_ref value gives a negative figure, the least fall. `join_sweeps` takes segments in frequency order, each a frequency axis and one data row a point. A point shared by two segments is kept once, and a segment that starts inside the one before it, more than one step of the coarser sweep after its end, or with another number of vectors is refused. `lestia.post.joined_plots` joins runs of consecutive AC plots of a raw file in the same way.

A loop gain with no downward crossing is an error. Where abs(T) crosses 0 dB more than once going down, as at the low codes where the 10 nF coupling and the 10 uH choke make a crossing near 100 kHz, the phase margin is the least of all crossings.

The spread of `tone_gain_db` is 20 log10(1 + r), where r is the rms of every line of the output but DC and the tone, over the tone. A window that still rings or oscillates therefore gives a wide level, not an error. `step_min_db` takes the holds of a transient in time order, each with its code, level and spread. Its result is the smallest of every change of code between consecutive holds (a rise for an up step, a drop for a down step, with both spreads taken against it) and, for each code held again, the smaller step between its first hold and the first holds of the neighbouring codes less the difference between the two holds of that code. Spreads always count against the figure. Without codes the levels are codes 0, 1, 2 and so on.

Spectra use a rectangular window, so `t_stop - t_start` must hold a whole number of periods of every tone. A tone off the bin grid is an error, and so is a tone more than 20 dB under the strongest line, except at the output of `tone_gain_db`. `compression_db` takes the magnitude of out over ref at f0 from a small-signal run, so a positive figure is compression and a negative one expansion. Both of its tones, at the source and at the output, must pass the 20 dB test. `peak_to_peak` interpolates v at the window edges, as `mean_current` does. The reference of `settle_time` must come from an operating point computed by the same deck.

## 4. Loop-gain probe

The loop is broken by a zero-volt source whose positive terminal faces the driving side. Run 1 sets its AC voltage to 1. Run 2 sets that to 0 and injects an AC current of 1 into the positive terminal node. In each run v is the voltage of that node and i is `i(vprobe)`.

```
VPROBE p x dc 0 ac 1
IINJ   0 p dc 0 ac 0
```

The result is the return ratio, positive at low frequency for negative feedback, and the phase margin is 180 degrees plus its phase unwrapped from the lowest frequency. The stab bench probes the amplifier loops at the follower outputs (`benches/loop.inc`), and the bias_loop bench probes the replica loop of the bias block between the cascode drain `cd` and the level-shift gate, in a copy of the block (`benches/bias_loop.inc`) that `tests/test_benches.py` keeps equal to `cells/tia_bias.spice`. This orientation is checked by a test that runs ngspice on a two-stage VCCS loop with a loaded break point.

## 5. Model fit

`model.py` is the command of the model bench (`python3 -m lestia.model`). It runs the block deck, the transistor deck and one Verilog-A deck a code in the run folder, and prints the figures. The functions below do the fit.

| Function | Result |
|----------|--------|
| `differential_two_port(input_run, output_run)` | y11, y12, y21, y22 from the port currents of the two differential drives, in the order inp, inn, outp, outn |
| `physical_parameters(y11, y12, y21, y22)` | input admittance a side, feedback admittance, open-circuit gain and output impedance a side |
| `fit_biquad(freq, h)` | b0, b1, a1, a2 of (b0 + b1 s) / (1 + a1 s + a2 s^2), relative least squares by Sanathanan-Koerner iteration |
| `fit_code(freq, parameters)` | the model card of one code |
| `model_card(card)` | the `.model` line of the card |

The block deck drives each port pair through 1 F, so a port current is the current that the source pushes into the amplifier, the negative of ngspice's `i(v...)`.

## 6. Tests

`pytest -q` from the worktree root runs the tests, and ngspice must be on the path because three of them simulate, one through a model compiled by OpenVAF. The inputs in `tests/cases/` are written by `python3 tests/make_cases.py`. A test regenerates them into a temporary folder and compares every plot's name, title, flags, vector names and types exactly and its data within a relative tolerance of 1e-9, because numpy's last digit differs from one CPU to another. A damaged case must fail to read with the same error and keep its length. `tests/test_benches.py` fails when the opened copy of the bias block or the blocks of the bias_loop bench no longer match `cells/tia_bias.spice` and `cells/tia.spice`, apart from the probe ports, and prints the lines that differ.
