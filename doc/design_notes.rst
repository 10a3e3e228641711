.. ------------------------------------------------------------------
.. design_notes.rst    design failures met while building lestia
.. ------------------------------------------------------------------

=====================
lestia design notes
=====================

Each note gives a failure met while lestia was built, what caused it
and how it was fixed. The figures come from single-bench runs
(``signoff sim signoff/tia.toml BENCH --corner CORNER``) or from scratch
decks with the same cells, as each note says. Notes 1 to 20 are from the
schematic. From note 24 on, ``tia_core`` is simulated from its
extracted layout unless a note says otherwise.

1. Supply stack did not close slow and cold
-------------------------------------------

The first prototype had a 2.5 mA side input pair of 160 um, 4 mA
followers of 270 um and a 6 mA second stage with 100 ohm loads. At
ss_cold the common-mode amplifier ran ``cmctl`` to ground, the output
common mode fell to 0.53 V and the input pair was all but off.

The low-threshold devices at 0.15 um have a threshold near 0.67 V at
ss_cold, not the 0.50 V the budget assumed, so each gate-source drop
was 0.76 to 0.81 V. With 0.37 V across RL2 the stack needed about
1.95 V.

The current densities were lowered to about 6 uA/um in the input pair
(320 um a side at 2 mA) and 7 uA/um in the followers (540 um at 4 mA),
the stage-1 tail was cut to 16 ohm (64 mV), the second stage runs at
3 mA into 100 ohm, and the top device was widened to 1200 um. At
ss_cold the stack now reads 62 mV of tail, 0.70 V of input pair,
0.71 V of follower, 0.14 V across RL2 and 0.10 V across the top
device. The small RL2 drop leaves the second stage little swing for the
IM3 tones, which is followed up in the IM3 bench.

2. Bandwidth lost to the input Miller capacitance
-------------------------------------------------

With the wider input pair, the closed-loop bandwidth at tt and code 7
was 0.79 GHz and the response fell 3.3 dB at 870 MHz (scratch deck, ac
at tt). The gate-drain capacitance of the input pair, about 0.48 fF/um,
was multiplied by the stage-1 gain of about 4.5.

A low-threshold cascode with its gate on ``vdd`` was added on each
input device. The stage-1 output still has 0.35 V of margin at ss_cold,
and the bandwidth rose to 1.04 GHz before the gain was raised.

3. Peaking at code 7 after the forward gain was raised
------------------------------------------------------

Raising the stage-1 load to 190 ohm brought the forward gain to about
11 and the response to +1.0 dB at 870 MHz with a 2.2 dB peak at
1.56 GHz (scratch deck, tt). A 15 fF MIM capacitor across each feedback
resistor adds a zero to the loop and damps code 7. The value was
chosen over all four corners, because the damping at code 7 moves from
ss_cold (least) to ss_hot (most).

4. Common-mode latch with a shunt on the top node
-------------------------------------------------

A 200 ohm resistor across the top device, meant to lower the
common-mode loop gain, gave a second operating point: stage-1 current
near 10 mA, the stage-2 tail mirror in triode, ``cmctl`` at 1.73 V and
the outputs at 0.87 V (ac bench operating point at tt). A high output
common mode raises the input common mode through RF, which raises the
stage-1 current through its resistor tail and drops the stage-2 inputs
until the tail mirror leaves saturation. The shunt then held the top
node up, so the loop could not pull the outputs down.

The shunt was removed. With the top device alone, turning it off drags
the top node and the outputs down, so that state cannot hold. The
start-up bench checks that the circuit reaches the intended point from
zero supply.

5. Output common-mode error and common-mode loop margin
-------------------------------------------------------

The common-mode amplifier first left a 33 mV error at tt (headroom
bench), because its PMOS mirror diode sat at a 1.34 V gate drive while
``cmctl`` had to sit near 0.97 V, and its gain was about 15. Longer
loads (32/1) and a 0.5 um pair brought the error under 5 mV.

With that gain the common-mode phase margin fell to 22 degrees at code
7 (stab bench, tt), because the top node is a second high-impedance
node between the top device and the stage-2 drains. A 0.97 pF MIM
capacitor from ``cmctl`` to the top node splits the two poles, and the
margin is now 55 to 67 degrees over the four corners.

6. No loop gain at the low codes, and mid-code droop
----------------------------------------------------

With 40 um load units the responses at codes 3 to 5 drooped 2.2 dB at
870 MHz at ss_hot, where the feedback switches are weak and the load
devices are not. Halving the load units fixed the droop but the stab
bench then found no crossover at codes 0 to 2 at tt: the 10 MHz loop
gain was -3 dB at code 0, so the transimpedance there was not set by
the feedback network.

The load weights were made 24, 30 and 48 um (bit 0 heavy, so code 6
keeps its damping, and a small sum, so code 0 keeps a loop gain above
1), and the switch unit was widened from 1.5 to 2 um to keep code 0 at
ss_cold under 42 dBohm. Every code now has a crossover with at least
45 degrees at every corner.

7. Bench control loops
----------------------

``alterparam`` in ngspice does not evaluate an expression written with
spaces and stops the deck with "Closing ) not found". The code loops
compute each bit with ``let`` first and pass the value. A loop counter
made after an analysis is lost on ``reset``, so the headroom loop keeps
its counter in the ``const`` plot.

8. IM3 limited by the second-stage swing
----------------------------------------

The first full two-tone run gave -25 dBc at tt (im3 bench). The second
pair carried 1.3 mA a side into 100 ohm, so its loads dropped 0.13 V
while each output needed 0.147 V of swing at the tone crest: the pair
steered its whole tail and clipped. A balanced photocurrent gave the
same figure, so the input common-mode swing was not the cause.

Three attempts were recorded, each over the four corners with the ac,
stab, im3 and headroom benches.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stage 2
     - IM3 tt, ss_cold, ss_hot (dBc)
     - Other rows
   * - 1
     - 5 mA into 120 ohm (0.25 V at tt)
     - -43.5 at tt, -41.5 at ss_cold (scratch decks)
     - ``cmctl`` at 0.12 V and the output common mode 56 mV low at ss_cold
   * - 2
     - 4.5 mA into 100 ohm (0.20 V at ss_cold)
     - -36.5, -41.4, -36.5
     - ``vdd_margin_mv`` 27.6 mV at ss_cold, under its 50 mV limit
   * - 3
     - 3.8 mA into 100 ohm (0.18 V at ss_cold)
     - -32.0, -37.1, -32.4
     - every other row met

Attempt 3 stands, and IM3 stays in ``signoff/pending``. The cause is the
supply stack of note 1: slow and cold only about 0.24 V is left above
the follower gates for the loads and the top device, while the pair
needs about 0.3 V of load drop for -45 dBc. At tt 0.33 V sits unused
across the top device, so a stage-2 current that follows the available
headroom, or lower gate-source drops (for example a forward-biased
p-well), are the ways left open. The second-stage gain change of
attempts 2 and 3 also needed the load weights to be set again (24, 30,
48 to 22, 42, 64 um) and the feedback capacitor raised to 19 fF.

9. Transients stalled by the p-well diode model
-----------------------------------------------

With the kit's p-well to deep n-well diode on every isolated well, a
small-signal transient needed 11.6 Newton iterations a time point, and
the tran and start-up benches stopped with "Timestep too small". The
same 5 ns run took 2 iterations a point without the diodes. Each junction
is now an estimated capacitance to ``vdd`` (0.27 fF/um2 and 0.37 fF/um
at 1 V of reverse bias, from the kit's junction parameters), marked as
an estimate. The follower and switch drain junctions still clamp the
outputs to an unpowered supply, because those are in the MOSFET models.

10. Photodiode bias edge on the inputs
--------------------------------------

A 1 us bias ramp to 3.3 V lifts an unpowered input to 2.82 V at tt
(start-up bench), well over the 1.8 V rating of the input-pair gate.
With the supply up, the same ramp moves the inputs by 2.86 V. A ramp of
1 V/ms moves them by 15 mV and 14 mV, so the datasheet limits the bias
slew rate to 1 V/ms instead of prescribing an order.

11. Stage-1 replica without its cascode
---------------------------------------

The replica in ``tia_bias`` was a plain diode, so its drain sat at
``vcm`` while the input pair's drain sat one cascode gate-source drop
below ``vdd``. The 0.15 um pair's barrier lowering then raised the
stage-1 current from 1.98 to 2.32 mA (17%) as the supply went from 1.70
to 1.90 V at tt (scratch operating points of the first-cut cells).

The replica now has its own cascode with the gate on ``vdd``, and a
standard-threshold follower in its own p-well (25 uA) closes the loop
from the cascode drain to the replica gate. A low-threshold follower
left the cascode 20 mV from triode fast and cold, because its
gate-source drop does not grow with the supply. The same sweep now
gives 3.73 to 3.92 mA for the pair (5.0%, ``signoff sim
benches/design.toml oppoint --corner tt --schematic --at
vdd=1.70,1.90``), down from 7.2% once the PMOS bias mirrors were
lengthened to 1 um. What is left comes from the channel-length
modulation of the two bias mirrors, whose drains follow the supply. The
reference diode was made four times wider, so every mirror works near
0.15 V of saturation voltage instead of 0.33 V, and the bias mirror
``xm2`` keeps at least 322 mV above saturation (ss_cold).

12. Common-mode amplifier tail in triode
----------------------------------------

The NMOS pair of the first cut put its tail node 0.11 to 0.14 V above
ground, under the 0.25 to 0.33 V saturation voltage of a bias unit. The
amplifier now has a low-threshold PMOS pair (25 uA from the PMOS bias)
and an NMOS mirror load whose gate rests near the working ``cmctl``.
The output common-mode error first read 14 mV at ff_cold (headroom
bench), because ``cmctl`` ran 130 mV above the mirror diode and the pair
drains differed. Wider stage-2 tails (200 um) lower ``cmctl``, and a
1 um pair length cuts the drain sensitivity.

With the pair's body on its tail, the operating-point bench put the
pair 45 mV into triode at ff_hot_lowv, where the common mode is lowest
(0.61 V) and the pair's gate-source drop smallest, while the PMOS tail
kept only 87 mV slow and cold. The body now sits on ``vdd``. Its body
effect is largest where the tail node is lowest, so it lifts the tail
fast and hot more than slow and cold, and a wider pair (56 um) keeps
the PMOS tail above 50 mV at ss_cold.

13. Stage 2 that follows the headroom
-------------------------------------

The common-mode loop now drives the stage-2 tails, and the loads
return to ``vdd`` (structure a of the plan). The first cut left
0.23 V above the follower gates at ss_cold for the loads and the top
device together, with the top device in triode (scratch operating
point). Keeping a top device at 50 mV (structure b) would leave about
0.21 V of load drop there, which the measured slope of the plan's
review table (2.9 dB of IM3 per dB of drop) puts near -40 dBc. Without
the top device the drop is 0.253 V at ss_cold, 0.384 V at ss_hot and
0.528 V at tt (operating-point bench).

The pair is source degenerated, with one tail a side so that the
degeneration carries no DC, and a 1.9 pF capacitor bypasses the
degeneration above 3.4 GHz. The followers run at 3 mA and 3.8 uA/um, and
their wells stay on their sources. A drop of 0.30 V at ss_cold was not
reached. Followers at 3.1 uA/um (1400 um at 4.4 mA) gained 44 mV over the
first cut, 1000 um gained 30 mV, and the 800 um chosen, at 3 mA, gains 32 mV,
because wider followers move the stage-2 pole into the loop crossover.

14. IM3 attempt 1: degenerated pair into 120 ohm
------------------------------------------------

RL2 of 120 ohm, 40 ohm of degeneration, a 150 um pair and 800 um
followers at 3 mA. IM3 was -49.2 dBc at tt, -45.1 at ss_cold and -47.1
at ss_hot (im3 bench), so the row was met. The stage-2 pole fell, and
the flatness failed at tt (1.27 dB), ss_cold and ss_hot (1.38 dB, code 6
peaking, ac bench), with the differential margin at code 6 down to 46
to 50 degrees (stab bench). The headroom margin was 54 mV at ss_cold.
The start-up bench was not run on this attempt.

15. IM3 attempt 2: 100 ohm loads and retuned arrays
---------------------------------------------------

RL2 was cut to 100 ohm and the degeneration to 31 ohm, the stage-1
load weights became 32, 48 and 64 um, and the feedback capacitor
22 fF. IM3 read -48.0, -44.5 and -46.0 dBc (tt, ss_cold, ss_hot), so
ss_cold missed by 0.5 dB. The flatness still failed slow, 1.03 dB at
ss_cold and 1.13 dB at ss_hot, at code 3. Every code there, code 0
included, rose 0.8 to 1.3 dB at 870 MHz: with a loop gain near 1 at the
low codes, T/(1+T) rises where the loop phase falls faster than its
magnitude. The supply current was 20.9 mA at tt.

16. IM3 attempt 3: bypassed degeneration and more stage-2 gain
--------------------------------------------------------------

A capacitor across the degeneration gives the loop phase lead near its
crossover, which removed the low-code rise (worst flatness 0.80 dB over
the four corners with 31 ohm). The degeneration was then cut to 24 ohm
(1.9 pF across it), which raised the loop gain 0.8 dB and brought IM3 at
ss_cold to -45.1 dBc. A 300 um pair with 57 ohm, meant to linearize the
pair, lost 1.3 dB of loop gain and read -43.8 dBc. Followers at 4 mA
gave the same -45.1 dBc, so the followers do not set IM3.

The single-ended drive sets the rest. The same ss_cold run with the
photocurrent split into equal and opposite halves reads -49.1 dBc
(scratch copy of the im3 deck), so about 4 dB come from the
common-mode half through the stage-1 resistor tail (design review F12).
The final figures are -48.7 dBc at tt, -45.2 at ss_cold and -46.3 at
ss_hot (im3 bench). The -48 dBc aim is met at tt only.

17. Common-mode loop at code 7 through stage 1
----------------------------------------------

With the CM loop driving the tails, the common-mode margin at code 7
fell to 17 to 32 degrees at tt while code 0 kept 70 (stab bench). The
10 uH choke resonates with the input capacitance near 60 to 80 MHz,
and at code 7 only RF damps it. Stage 1 turns the input common mode
into about 3 times as much common mode at its drains, the stage-2
sources follow, and the tails' drain-gate capacitance moved ``cmctl``
and with it the tail current. Smaller tails (120 um at 0.25 um, later
200 um), a 25 uA CM amplifier and a 7 pF capacitor on ``cmctl`` keep
that path small. The common-mode margin is now at least 56.5 degrees (ff_cold).

18. No second stable state
--------------------------

The start-up bench starts a run from the high common-mode state: bench
clamps hold the outputs and inputs at 1.2 V and the stage-2 drains at
``vdd`` and are released over the first microsecond. It also dips the
supply to 0 V for 10 us and steps the photodiode bias from 0 to 3.3 V
in 1 us with the supply up. With the loads on ``vdd``, a pair that is
off cannot pull its drains down, so two devices from each drain to the
pair source, gated by ``cmctl``, form the escape path. They are off in
operation.

Small standard-threshold escape devices (12 um) let the circuit recover,
but it rang at 38 MHz with the outputs swinging from 0 to 1.1 V for
about 40 us first (scratch transient at tt, 100 000 time points). While
the pair takes over, tails in triode make the stage-2 common-mode
current follow the stage-1 outputs, and the loop through RF and stage 1
is then positive. Wider escape devices (160 um) hold the outputs near
``vcm`` while the pair is off, and the 7 pF on ``cmctl`` stops the
tail capacitance from moving it, which cured tt but not ss_hot. Low
threshold escape devices carry the current at a gate voltage below the
tails' threshold, so the tails stay saturated during the takeover, and
every corner now recovers without ringing. Each case returns within
107 us (``recover_us``, ss_hot).

19. Bench runs that collided
----------------------------

Two ``signoff sim`` runs of the same bench at different corners in one
checkout overwrote each other's files and gave a flatness of 0.70 dB at
ss_hot that a lone run put at 1.13 dB. Runs of one bench now go one at a
time, or from a separate copy of the tree.

20. No loop crossover at code 0 fast, hot and at 1.71 V
-------------------------------------------------------

At ff_hot_lowv the code-0 differential loop gain stays under 0 dB
(largest -1.1 dB), so the stab bench finds no crossover there
(``signoff sim benches/design.toml stab --corner ff_hot_lowv``). The
first cut shows the same at that crossing (largest -0.2 dB), and lighter
load weights (28, 44, 64 um) only reach -0.7 dB. The code-0
transimpedance there is 31.2 dBohm and the loop is stable, but it is not
set by the feedback network alone. Raising the code-0 loop gain needs
less stage-1 loading at code 0, which has to be weighed against the
damping of codes 3, 5 and 6 (note 25).

21. Feedback switch on before its load on a falling bit
--------------------------------------------------------

The first driver made each switch gate as the inverse of its pin and
each load gate as the inverse of the switch gate, so on a falling bit the
switch turned on about 120 ps before its load device (-120.6 ps in the
tran bench at tt). With the loads still at code 7, switches at codes 6,
3 and 0 leave 23.0, -12.8 and -24.9 degrees of differential margin at tt
and down to -46.4 degrees at ff_cold (``signoff sim benches/design.toml
stab_states --corner tt``, gate states driven apart). The 100 MHz levels
of the tran bench did not show it: the old driver still gave a smallest
step of 1.88 dB at tt, because 120 ps of negative margin leaves nothing
30 ns later.

Each switch gate is now a NOR of its pin and its own final load gate,
and each load gate a NOR of the inverted pin and its own final switch
gate, each followed by two inverters. Every state the driver can pass
through keeps at least 82.3 degrees at tt. The edge order is judged by
the rows ``edge_fall`` and ``edge_rise`` (at least 50 ps at every
corner), and the planted fault ``edge_interlock`` grounds one interlock
input, which gives -95.1 ps at tt and fails ``edge_fall``.

22. A repeated code reads slightly low slow and cold
----------------------------------------------------

The tran bench steps 0 to 7, then 7 to 0, 0 to 4 and 4 to 3. At ss_cold,
code 0 after the 7 to 0 step read 0.075 dB under its first hold
(schematic). The likely cause is the input common mode settling through
RF and the 10 nF couplings (about 14 us), which no run has confirmed.
The figure counts the disagreement between two holds of one code against
the smallest step, so it stays visible.

23. A generated-case test that failed on another host
-----------------------------------------------------

The raw-file tests regenerated their cases and compared the bytes, and
numpy's last digit differs between processors. The cases are now parsed
and compared value by value with a relative tolerance of 1e-9, and a
case changed by 1e-6 still fails.

24. Drawing the core
--------------------

The first layout failed Magic's DRC in four ways, each mended in
``layout/core.py`` or in the cells:

- The PMOS gate contacts sat 0.22 um from p-diffusion, under Magic's
  0.235 um (licon.9 with psdm.5a), so every gate head moved 0.02 um out.
- A via2 under the MIM bottom-plate extension sat flush with the metal-2
  edge (via2.4), so the bus was lengthened 0.1 um.
- Magic measures a res_high_po body after growing its contact heads
  0.08 um into it, so every body shorter than 0.51 um failed. The
  stage-1 loads became 5.73 by 2.15 um (194.5 ohm), the stage-2 loads
  5.73 by 0.51 um (101.6 ohm, 0.6% more) and the degeneration six units
  of 5.73 by 1.18 um in parallel (23.3 ohm).
- With 30 fingers a side and two sources, no interdigitation of the
  second pair has an exact common centroid, so each side is split in two
  halves of 15 fingers placed diagonally.

The first placement coupled ``inn`` to the stage-1 tail with 23 fF and
``inp`` with 19 fF. The tail bus moved to the middle of the pair rows and
tail trunks went inside both input trunks, which gives 19.4 and 18.8 fF.
The leaf cells lost their wire-load and well-junction estimates, since
the extraction now carries them. Magic extracts 86 fF from the stage-1
tail to ``vdd`` against the old 290 fF estimate, and 138 fF on each
stage-1 output against the old 20 fF.

25. Flatness of the extracted core slow
---------------------------------------

With the core simulated from its extraction, the flatness rose from
0.74, 0.82 and 0.89 dB (tt, ss_cold, ss_hot, schematic) to 0.97, 1.08 and
1.20 dB (``signoff sim signoff/tia.toml ac --corner tt,ss_cold,ss_hot,ff_cold``).
Code 3 rises most at 870 MHz, and codes 5 and 6 follow. The extraction
puts 138 fF on each stage-1 output against the 20 fF estimate, about half
of it from the cascode row's own drain and source metal, so the stage-1
pole moves toward the loop crossover. Codes 3, 5 and 6 each switch on a
single load device (bit 2, 1 and 0), and with the 32:48:64 um weights code
3 had less load than code 4, so its 10 MHz loop gain (8.1 dB at tt) was
higher than that of code 4 (6.2 dB) and its margin lower (50.7 degrees at
ss_cold, stab bench).

Three attempts were recorded, each with the ac bench at ss_hot and
ss_cold and the stab bench at ff_cold and ss_cold on the extracted core
(scratch copies of the tree).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst flatness slow (dB)
     - Code-0 loop gain at 10 MHz, ff_cold (dB)
   * - 1
     - load weights from 24:48:80 to 36:56:80 um (nine sets), bypass
       capacitor 31 to 48 um square
     - 0.89 to 1.31; code 6 wants 32 um, code 5 about 52 um and code 3
       about 80 um
     - -0.49 at 32:56:80 (no crossover at code 0), the only set run
   * - 2
     - seven degeneration units, or 2.40 um stage-1 loads, with 32:56:80
     - 0.99 and 1.03
     - -0.16 and -0.43 (no crossover with the longer loads)
   * - 3
     - switches 0.18 um long with 32:48:64 (bypass 31 um) and 32:52:72
       um, then 0.15 um switches with 32:48:72 and 32:50:76 um, bypass 36
       um square
     - 1.15, 1.00, 1.06 and 1.01
     - 0.73, 0.08, 0.33 and 0.01

The last set (32:50:76 um, 2.6 pF across the degeneration) is kept. It
gives 0.92, 0.99 and 1.01 dB at tt, ss_cold and ss_hot (``make corners``,
``doc/corners.rst``), so ss_hot misses by 0.01 dB, and the row stays in
``signoff/pending``. The sum of the weights sets the code-0 loop gain at
ff_cold, where it is already near 0 dB, while codes 3, 5 and 6 each want
a heavier device of their own for their damping slow. With three bits,
code 0 carries the sum of those three devices. The next step is load that
codes 3, 5 and 6 see and code 0 does not, for example PMOS pairs in series
gated by ``fb0`` and ``ld2`` (on at codes 1 and 3 only), or feedback units
that carry their own capacitor so that each code keeps its damping.

Attempt 4 kept the circuit and the load weights and cut the wiring
capacitance of the drawn core in ``layout/core.py``. On the layout of the
32:50:76 um weights Magic put 142 and 144 fF on ``o1p`` and ``o1n``, of
which 62 fF went to the cascode sources, because the met1 of every drain
strip faced its two source neighbours 0.18 um away over the whole 5 um
finger. Three changes were made:

- In the cascode rows, each drain and source strip keeps met1 only over
  its own half of the finger, where its bus lies, and li carries the
  current of the other half (under 40 uA on an ``o1`` strip).
- The drains of the input pair and of the second pair, and every strip of
  the escape devices, are trimmed the same way. The input-pair tail, the
  second-pair sources and the load array keep whole strips, because li
  along them would add to the degeneration or to the on-resistance of
  the triode load devices, which the capacitance-only extraction would
  not show. A second-pair drain strip carries at most 0.39 mA in li at
  ff_cold, under the kit's 0.48 mA for a 0.17 um li1 strip, and its far
  end sits about 55 mV below the bus against a saturation margin of
  480 mV (note 27).
- ``o1p`` and ``o1n`` rise through the column on metal-3 trunks mirrored
  about the centre, in place of side trunks reached by metal-2 runs of 11
  to 30 um. The core is 1 um narrower on each side (17798 against
  18269 um\ :sup:`2`).

The wiring capacitance of the nets that changed is given below, as the sum
of every capacitor on the net in the netlist of ``signoff extract
signoff/tia_core.toml tia_core``.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - ``o1p``, ``o1n``
     - 142, 144
     - 99, 99
   * - ``o2p``, ``o2n``
     - 104, 104
     - 71, 71
   * - ``xs1_dp``, ``xs1_dn``
     - 171, 171
     - 111, 109
   * - stage-1 tail
     - 299
     - 253

The flatness of each code from ``signoff sim signoff/tia.toml ac --corner
CORNER`` on the extracted core, before and after, is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Worst
   * - ss_hot, before
     - 0.667
     - 0.770
     - 0.786
     - 1.007
     - 0.573
     - 0.874
     - 0.610
     - 0.545
     - 1.007
   * - ss_hot, after
     - 0.624
     - 0.718
     - 0.728
     - 0.936
     - 0.501
     - 0.779
     - 0.495
     - 0.396
     - 0.936
   * - ss_cold, before
     - 0.726
     - 0.802
     - 0.830
     - 0.972
     - 0.767
     - 0.988
     - 0.913
     - 0.791
     - 0.988
   * - ss_cold, after
     - 0.694
     - 0.755
     - 0.778
     - 0.912
     - 0.701
     - 0.905
     - 0.809
     - 0.635
     - 0.912
   * - tt, before
     - 0.643
     - 0.687
     - 0.711
     - 0.812
     - 0.715
     - 0.894
     - 0.919
     - 0.786
     - 0.919
   * - tt, after
     - 0.615
     - 0.655
     - 0.677
     - 0.772
     - 0.670
     - 0.837
     - 0.844
     - 0.652
     - 0.844
   * - ff_cold, before
     - 0.479
     - 0.485
     - 0.495
     - 0.549
     - 0.506
     - 0.621
     - 0.688
     - 0.518
     - 0.688
   * - ff_cold, after
     - 0.461
     - 0.467
     - 0.475
     - 0.528
     - 0.483
     - 0.591
     - 0.645
     - 0.425
     - 0.645

The transimpedance at 100 MHz moved by 0.002 dB at most, and the input
capacitance fell by 2.3 fF. Code 7 reads 60.95 dBohm at ff_cold and code
0 reads 38.77 dBohm at ss_cold, its highest. With ``signoff sim
signoff/tia.toml stab --corner ff_cold`` and ``--corner ss_cold`` every
differential margin rose by 0.2 to 1.5 degrees and the common-mode
margins moved by 0.03 degree at most. The worst differential margin is
54.96 degrees (ss_cold, code 7, from 53.49) and the worst common-mode
margin 55.29 degrees (ff_cold, code 7). Code 0 at ff_cold keeps its
crossover at 638 MHz, with a 10 MHz loop gain of 0.012 dB as before,
since the wiring does not change the low-frequency gain.

The flatness row is met at the four sign-off corners in these runs and
leaves ``signoff/pending``, with 0.064 dB left at ss_hot. The ``o1`` cut
alone, with the cascode and load-array strips trimmed and the inner
trunks (``o1`` at 81 fF), moved ss_hot only from 1.007 to 0.984 dB in a
trial layout. The rest came from the drains of the second pair and the
input pair, which took the stage-2 outputs from 104 to 71 fF and the
cascode sources from 171 to 110 fF. Trimming the sources and the load
array as well reached 0.903 dB and was not kept, for the reason given
above. The load weights were not retuned.

26. IM3 of the extracted core slow and cold
-------------------------------------------

On the extracted core IM3 reads -48.3, -44.1 and -45.8 dBc at tt,
ss_cold and ss_hot (``make corners``), against -48.7, -45.2 and -46.3 on
the schematic (note 16). The row was met on the schematic after three
recorded attempts (notes 14 to 16) and misses by 0.9 dB at ss_cold once
the core is drawn, so it stays in ``signoff/pending`` with that figure.

The wiring trim of note 25 (attempt 4 on flatness) raised the loop gain
a little and moved IM3 at ss_cold to -44.2 dBc (``signoff sim
signoff/tia.toml im3 --corner ss_cold``), so the supply stack and the
single-ended drive still set it. Wider followers and followers at 4 mA
were tried in note 16 and left IM3 unchanged, and a tail of higher
impedance under the first pair does not fit the 1.71 V stack (note 30).

27. Saturation margins
----------------------

The table below gives VDS minus VDSAT in mV of every tail, mirror and
stacked device at the four sign-off corners and the three crossings, at
code 7, from ``signoff sim benches/design.toml oppoint --schematic --out
build/oppoint`` at commit 1607d4f (the figures printed by the
``oppoint`` bench). Matched devices (``xm1b``, ``xm2b``, ``xm3b``) read
the same as their partners unless listed. At the four sign-off corners
the smallest margin is 55.9 mV, the stage-1 tail source at tt. At the
crossings the stage-1 tail keeps only 9 mV at ss_reslow_hot and 25 mV at
ff_hot_lowv, because the replica's resistor tail reads low there while
the tail's saturation voltage is at its hottest; these two cases are
listed under ``crossings`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Device
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ss_reslow_hot``
     - ``ff_reshigh_cold``
     - ``ff_hot_lowv``
   * - stage-2 load drop (V)
     - 0.515
     - 0.274
     - 0.380
     - 0.645
     - 0.393
     - 0.638
     - 0.548
   * - stage-1 current (mA)
     - 4.34
     - 4.18
     - 4.39
     - 4.26
     - 4.27
     - 4.30
     - 4.35
   * - ``vcm`` (V)
     - 0.763
     - 0.840
     - 0.804
     - 0.725
     - 0.768
     - 0.756
     - 0.708
   * - stage-1 tail (V)
     - 0.200
     - 0.212
     - 0.229
     - 0.173
     - 0.174
     - 0.226
     - 0.204
   * - input-pair well bias (V)
     - 0.477
     - 0.501
     - 0.548
     - 0.403
     - 0.413
     - 0.535
     - 0.502
   * - follower well bias (V)
     - 0.468
     - 0.488
     - 0.534
     - 0.396
     - 0.405
     - 0.525
     - 0.492
   * - bias ``xm1`` reference diode
     - 660
     - 734
     - 631
     - 701
     - 631
     - 701
     - 597
   * - bias ``xm2`` mirror
     - 484
     - 322
     - 429
     - 531
     - 429
     - 531
     - 463
   * - bias ``xm3`` PMOS diode
     - 994
     - 1122
     - 905
     - 1099
     - 905
     - 1099
     - 880
   * - bias ``xm4`` PMOS mirror
     - 284
     - 71
     - 156
     - 402
     - 193
     - 370
     - 289
   * - bias ``xm5`` replica
     - 756
     - 614
     - 602
     - 907
     - 657
     - 855
     - 724
   * - bias ``xm6`` replica cascode
     - 240
     - 552
     - 341
     - 159
     - 307
     - 188
     - 131
   * - bias ``xm7`` level shift
     - 975
     - 820
     - 831
     - 1117
     - 867
     - 1085
     - 928
   * - bias ``xm8`` level-shift sink
     - 572
     - 688
     - 578
     - 575
     - 541
     - 607
     - 486
   * - bias ``xm9`` replica well source
     - 983
     - 876
     - 793
     - 1197
     - 968
     - 1010
     - 854
   * - bias ``xm10`` pair well source
     - 991
     - 884
     - 785
     - 1201
     - 975
     - 1017
     - 858
   * - bias ``xm11`` tail reference source
     - 900
     - 780
     - 796
     - 999
     - 804
     - 991
     - 837
   * - bias ``xm12`` tail reference diode
     - 623
     - 697
     - 594
     - 665
     - 593
     - 666
     - 561
   * - cmfb ``xm1`` pair
     - 246
     - 521
     - 231
     - 285
     - 196
     - 315
     - 25
   * - cmfb ``xm2`` pair
     - 267
     - 601
     - 323
     - 243
     - 255
     - 304
     - 35
   * - cmfb ``xm3`` tail
     - 428
     - 77
     - 302
     - 534
     - 336
     - 504
     - 557
   * - cmfb ``xm4`` mirror diode
     - 637
     - 712
     - 616
     - 670
     - 616
     - 670
     - 572
   * - cmfb ``xm5`` mirror
     - 617
     - 633
     - 525
     - 712
     - 558
     - 681
     - 563
   * - stage-1 ``xm1a`` input device
     - 754
     - 599
     - 587
     - 918
     - 654
     - 855
     - 723
   * - stage-1 ``xm2a`` cascode
     - 238
     - 298
     - 163
     - 314
     - 286
     - 207
     - 137
   * - stage-1 ``xmt`` tail source
     - 56
     - 91
     - 57
     - 60
     - 9
     - 105
     - 38
   * - stage-2 ``xm1a`` pair
     - 696
     - 996
     - 862
     - 527
     - 747
     - 623
     - 600
   * - stage-2 ``xm2a`` tail
     - 280
     - 248
     - 151
     - 453
     - 214
     - 396
     - 203
   * - stage-2 ``xm2b`` tail
     - 280
     - 248
     - 151
     - 453
     - 214
     - 396
     - 203
   * - follower ``xm1a``
     - 960
     - 808
     - 810
     - 1106
     - 846
     - 1076
     - 915
   * - follower ``xm2a`` sink
     - 570
     - 683
     - 570
     - 576
     - 535
     - 607
     - 483
   * - follower ``xm2b`` sink
     - 570
     - 683
     - 570
     - 576
     - 535
     - 607
     - 483
   * - follower ``xm3a`` well source
     - 438
     - 271
     - 226
     - 655
     - 391
     - 496
     - 365

28. Benches that saved every node after a reset
-----------------------------------------------

ngspice drops a deck's ``save`` list on every ``reset``, so each run
after the first saved every node. On the schematic this went unseen. On
the extracted core the im3 raw file grew to 446 MB and the start-up raw
file to 788 MB at tt, and two start-up runs of ``make corners`` passed
``signoff``'s 30 minute limit. Each deck now saves through a netlist
``.save`` line, which every ``reset`` keeps. The figures at tt are unchanged (ac, stab,
headroom, im3 and startup benches), and the raw files are 0.07 to 5 MB.

29. Crossings and reference current
-----------------------------------

``make corners`` runs every bench at the three crossings and the
headroom, stab and im3 benches with a 90 and a 110 uA reference at the
four sign-off corners (``doc/corners.rst``, extracted core). The cases
below miss a row there and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ff_hot_lowv
     - No code-0 loop crossover, so the stab bench fails (note 20). IM3
       -43.6 dBc.
   * - ss_reslow_hot
     - IM3 -42.9 dBc. The code-7 transimpedance is 61.04 dBohm, 1.04 dB
       over the limit.
   * - 90 uA reference
     - No code-0 loop crossover at ff_cold. IM3 -44.96 dBc at ss_hot and
       -43.7 at ss_cold.
   * - 110 uA reference
     - IM3 -44.0 dBc at ss_cold. The supply margin of the 10 MHz loop gain is 46.9 mV at ss_cold, under its 50 mV limit (56.2 mV with 90 uA).

The other rows hold at these cases. The lowest common-mode margin is
49.8 degrees at ff_reshigh_cold, and the noise is 7.7 pA/rtHz at
ss_reslow_hot.

30. Second harmonic of the single-ended drive
---------------------------------------------

With the photodiode on ``inp`` alone, one 400 MHz tone of 0.25 Vpp
differential gives -27.6 dBc of second harmonic (mean of the 100 samples
of ``make mismatch``, schematic). The same tone split into equal and
opposite halves on both inputs gives -87.3 dBc at tt (``hd2_balanced``
bench in ``make corners``, extracted core).

A current into one input is half differential and half common mode. The
loop holds the differential half, but nothing holds the common-mode half
at RF, and it flows through RF into the output common mode, so the input
common mode moves by about half the differential output. The first pair
sits on a 16 ohm resistor tail, so its tail current, and with it the
transconductance of both devices, follows that common-mode swing at the
signal frequency. The differential signal is therefore multiplied by a
copy of itself, which is a second-order product that appears in the
differential output. The balanced drive removes the common-mode half, and
what is left comes from the small asymmetries of the circuit. The 1.71 V
stack leaves no room for a high-impedance tail, so the stretch HD2 row is
not expected with the single-ended connection, and a balanced photodiode
connection is the candidate mode.

Note 34 later found room for a current-source tail. With it the
single-ended HD2 reads -42.8 to -40.1 dBc over the 20 samples of the
stretch row at tt (``signoff run signoff/tia.toml`` at commit 87e8a2c),
against -28.4 to -26.0 dBc with the resistor tail, so the stretch row is
still missed by about 10 dB.


31. Model from block runs
-------------------------

The Verilog-A model (README, section 6) is fitted from two differential
drives of the amplifier at each code, one at the inputs and one at the
outputs, with 1 F between each source and its port so that the operating
point stays the amplifier's own. Over 10 MHz to 3 GHz at tt, the feedback
admittance is a resistor of 91.7 to 1448 ohm with 38.6 to 39.0 fF across
it, the input capacitance is 0.50 to 0.52 pF a side, and the output
impedance is 15.3 ohm rising to 17.3 ohm with 0.5 nH at 870 MHz. The
forward gain reaches -47 degrees at 870 MHz at code 7 and -22 degrees at
code 0. A(s) carries two poles and a zero, which follow the block runs
within 0.094 dB from 10 MHz to 3 GHz at every code, and the model agrees
with the transistors within 0.054 dB at 500 MHz (``make model``). A
single-pole form was not tried.

The first block deck ran an operating point before its loop over the
codes, so the loop counter was created in the operating-point plot and
was gone after the first reset, and the deck stopped after one code. The
counter is now made in the ``const`` plot, as in the headroom bench.

The model also shows where the response rises. Every code, code 0
included, rises toward 870 MHz, more slow than fast. The forward gain
falls with frequency, so the closed-loop input impedance is inductive,
and it resonates with the input capacitance and the photodiode's 0.5 pF
and 1.5 nH. A slower forward amplifier therefore gives more rise at every
code, which is why the 138 fF of extracted wiring on the stage-1 outputs
raised the flatness of every code (note 25).

32. Bench run time on the extracted core
----------------------------------------

With ``tia_core`` simulated from its extraction, the hd2, tran, headroom
and start-up benches took most of CI's CPU time. Each was shortened
without moving a limit or a gate, and each new deck was run once against
the old one at one corner. The times are the user CPU seconds of the
``signoff sim`` command on the shared machine, so they carry some load.
The comparison is given below.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Old
     - New
     - CPU old, new (s)
   * - hd2, tt
     - ``hd2_dbc`` (dBc), no mismatch
     - -26.99
     - -26.98
     - 315, 113
   * - hd2, tt, samples 1 and 2
     - ``hd2_dbc`` (dBc)
     - -26.90, -26.20
     - -26.89, -26.19
     - 652, 208
   * - tran, tt
     - ``step_min_db`` (dB)
     - 1.851
     - 1.833
     - 509, 198
   * -
     - ``gap_fall_min_ps``, ``gap_rise_min_ps`` (ps)
     - 171.9, 317.2
     - 171.4, 317.2
     -
   * - headroom, ss_cold
     - ``vdd_margin_mv`` (mV)
     - 51.39
     - 51.39
     - 419, 56
   * -
     - ``vcm_err_mv``, ``cmctl_rail_mv`` (mV)
     - -1.743, 854.4
     - -1.743, 854.4
     -
   * - startup, tt
     - ``settle_us``, ``recover_us`` (us)
     - 68.17, 93.51
     - 68.17, 93.51
     - 327, 154
   * -
     - ``vox_slow_off_peak_v`` (V)
     - 0.01486
     - 0.01486
     -

The first hd2 row comes from ``signoff sim benches/design.toml hd2
--corner tt``, which runs the bench without mismatch, and the second
from ``signoff sim signoff/tia.toml hd2 --corner tt --samples 2 -j 2``,
the first two samples of the CI set. The others come from ``signoff sim
signoff/tia.toml BENCH --corner CORNER``. The new decks were also run at
the corners below, against the old decks' figures in
``doc/corners.rst`` (same circuits and layout).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Old
     - New
   * - tran, ss_cold
     - ``step_min_db`` (dB)
     - 1.531
     - 1.517
   * - tran, ss_hot
     - ``step_min_db`` (dB)
     - 1.528
     - 1.503
   * - headroom, tt
     - ``vdd_margin_mv`` (mV)
     - 149.8
     - 149.8
   * - headroom, ss_hot
     - ``vdd_margin_mv`` (mV)
     - 79.06
     - 79.06
   * - headroom, ff_cold
     - ``vdd_margin_mv`` (mV)
     - 375.0
     - 375.0
   * - startup, ss_hot
     - ``settle_us``, ``recover_us`` (us)
     - 78.68, 107.0
     - 78.68, 107.0

The hd2 transient ran 20 ns to settle and then 40 periods of the 400 MHz
tone. Over sliding windows of two to sixteen periods of the old run, the
second harmonic is within 0.06 dB of its final -26.99 dBc from 20 ns and
within 0.015 dB from 30 ns, so the bench now runs 40 ns and reads four
periods from 30 ns. The balanced bench shares the post script but keeps
its 120 ns run and its 20 to 120 ns window, because its second harmonic,
near -89 dBc, still moves by 2.5 dB between 30 and 90 ns. The mismatch
bench of ``make mismatch`` is unchanged.

The headroom bench swept 41 supply steps of 10 mV, each an operating
point and two Tian runs. It now runs only the steps that bracket the 1
dB drop, on the same 10 mV grid: every fourth step down to the first at
or past 1 dB, then two halvings, so a margin costs 4 to 13 steps in
place of 41 (5 at ss_cold, 13 at ff_cold). The deck computes the 10 MHz
loop gain with the same log interpolation as the post script, so both
agree on which side of 1 dB a step lies. The post script interpolates
between the two grid points around the drop, as before, through
``supply_margin``, which refuses a bracket wider than one step. The
figure is the full sweep's unless the drop passes 1 dB and comes back
inside one 40 mV stride. The Tian runs are switched by ``alter`` in
place of ``alterparam`` and ``reset``, because a reset reloads the
netlist (1.3 s on the extracted core), and the corner supply is read
from the source, which saves an operating point. The common-mode figures
still come from the first step's operating point at the corner supply.

The tran bench held each code 80 ns and read five periods of the 100 MHz
tone from 30 ns. It now holds each code 50 ns and reads two periods from
30 ns, with the time step capped at 100 ps in place of 50 ps. Every
level but two moves by at most 0.002 dB at tt. Code 0 after the 7 to 0
step settles with a tail that outlasts the old 80 ns hold (the old run
read 33.06, 33.15 and 33.14 dBohm over 10 ns windows from 30, 40 and 70
ns). It now reads 0.003 dB over its first hold in place of 0.032 dB, and
the rest of the tail reaches into the next hold, where code 4 after code
0 reads 0.018 dB over its first hold at tt (0.027 dB at ss_hot). Both
stay inside their own spreads of 0.06 to 0.08 dB. A disagreement between
two holds of one code counts against ``step_min_db`` wherever it shows,
and here it falls on the binding step, 3 to 4, so the figure is 0.014 to
0.025 dB lower. The edge gaps move by 0.5 ps or less, since ngspice's
own error control already shortens the step on each gate edge.
Note 42 later moved the gate gaps to an edge bench of their own and
capped the tran step at 200 ps.

The start-up transients were capped at 100 ns and the two 1 V/ms bias
ramps at 1 us, so nearly every point was at the cap. The caps are now
250 ns and 5 us. The settling times move by 0.04 us or less and the
peaks by 5 mV or less (``vin_late_peak_v``, the peak of the 1 us bias
step), at tt and at ss_hot.

A scratch deck run with plain ``ngspice -b`` outside ``signoff`` took
11 s for each ``reset`` on the extracted core, against 1.3 s under
``signoff``, which runs ngspice in its HSPICE compatibility mode
("Compatibility modes selected: hs a" in ``run.log``). Scratch decks
that time a bench need ``set ngbehavior=hsa`` in a ``.spiceinit``.

33. Failures outside the circuits
---------------------------------

The wiring trim of note 25 changed the lines around the stage-2 gate
wires in ``layout/core.py``, so the planted layout fault
``stage2_gates_crossed`` no longer applied and the faults check of
``signoff/tia_core.toml`` failed. A layout patch depends on the text of
the script, so both layout patches were written again from the new file
and the check passes.

The first datasheet runs failed in two ways. ``signoff sim`` empties its
output folder, so a second run into the same folder deleted the first
one's results, and each datasheet run now has its own folder. A stab
failure message copied from a log holds ``|T|``, which the document
format reads as markup, so text taken from logs and from
``signoff/pending`` is escaped.

34. Stage-1 tail of high common-mode impedance
----------------------------------------------

The 16 ohm stage-1 tail turned the common-mode half of the single-ended
photocurrent into stage-1 current, and the forward path carried the
input common mode to the output with a positive sign (lestia
architecture, section 11.1). It compressed a 62.5 MHz tone at the rated
level by 1.37 dB with HD3 of -16.0 dBc (``lowband`` bench, extracted,
tt) and set IM3 at the hot slow corners.

The tail is now a current source: 320 fingers of 4 um at l=0.5
(``xmt``) over 6.4 ohm of degeneration (twenty of the old tail units in
parallel), mirrored from a reference leg in the bias block with six
fingers over 256 ohm. The ratio of 1:53 gives 4.2 to 4.4 mA, because the
tail runs at a VDS of 0.18 V against the diode's 0.7 V and reads about
12% under its ratio. The replica keeps its resistor tail, 15 units in
series, which carries the replica current and the replica's well bias
current and puts the main tail at 0.17 to 0.21 V (oppoint bench, four
corners and ff_hot_lowv, schematic and extracted core).

The reference leg's 256 ohm is not scaled to the tail's 6.4 ohm, which
at 1:53 would want 341 ohm. A scratch run of the oppoint bench on the
schematic with 341 ohm (two units in series with three pairs of units in
parallel) raised the stage-1 current from 4.18 to 4.35 mA to 4.64 to
4.74 mA at the four corners and cut the tail's margin over its
saturation voltage by 10 to 14 mV, to 26.5 mV at ss_hot. The ratio was
set by measurement with the 256 ohm leg, and bringing the current back
with matched degeneration would need a ratio near 1:57, which whole 4 um
fingers do not give, so the leg stays at 256 ohm.

The source needs more voltage than the resistor did, and the stack slow
and cold has none to give, so the input pair, the replica and the two
followers sit in isolated p-wells forward biased from their own
sources: 50 uA into 10 kohm to the device's source, about 0.5 V. This
lowers each threshold by about 60 mV slow and cold, so ``vcm`` falls
with the pair's threshold and the stage-2 loads gain the followers'
share. Each well follows its source at RF through a MIM capacitor (22 by
22 um for the pair, 40 by 40 um for each follower), because a well held
at RF would load the tail with the pair's body transconductance (about
80 ohm) and would undo the followers' bootstrap. The common-mode
amplifier pair now has its body on its tail and twice the width, and the
replica's level shift twice the width, because the higher ``vcm`` had
left both PMOS sources under 50 mV slow and cold.

The stacks at the 400 MHz two-tone crest are given below, from
``signoff sim benches/design.toml oppoint --schematic`` and a scratch
copy of the im3 bench that saves the inner nodes (schematic, code 7,
commit 87e8a2c). The swing is the peak of each device's node about its
operating point.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold VDS, VDSAT, swing (mV)
     - ss_hot VDS, VDSAT, swing (mV)
   * - stage-1 tail ``xmt``
     - 182, 91, 42
     - 196, 139, 40
   * - input pair ``xm1a`` (tail side)
     - 672, 73, 42
     - 703, 116, 40
   * - stage-1 cascode ``xm2a`` (drain)
     - 372, 74, 88
     - 281, 118, 93
   * - stage-2 pair ``xm1a`` (drain)
     - 1079, 83, 151
     - 997, 135, 158
   * - stage-2 tail ``xm2a``
     - 353, 105, 9
     - 328, 177, 9
   * - follower ``xm1a`` (source)
     - 871, 63, 127
     - 908, 98, 128
   * - follower sink ``xm2a``
     - 837, 153, 127
     - 800, 230, 128
   * - common-mode amplifier tail ``xm3``
     - 189, 112, 2
     - 449, 148, 3

Slow and cold the supply of 1.71 V is the tail at 0.21 V, the pair's
gate-source voltage of 0.63 V, the follower's 0.60 V and a stage-2 load
drop of 0.274 V (0.253 V with the resistor tail). Every tail and mirror
keeps at least 50 mV at tt, ss_cold and ff_cold (``sat_min_mv`` of the
oppoint bench, 55.5 mV at tt, the stage-1 tail). At ss_hot the stage-1
tail keeps 40.8 mV once the wells' junction current is modelled (below). At the two-tone crest the tail
keeps 49 mV slow and cold and 17 mV slow and hot, so its impedance falls
in the troughs of the hot crest. In the low band the tail swung by
about 63 mV at the 62.5 MHz crest at tt in a scratch run with the 0.4 V
wells, more than its margin, so it reaches triode in its troughs, which
the compression figure (under 0.03 dB) does not show.

The schematic's multi-finger devices carried hand-written perimeters far
shorter than their diffusion, and the model then gave the pair's and the
followers' wells no junction current, which an earlier revision of this
note took for a limit of the model. Every multi-finger device now has
the area and perimeter that Magic extracts, 0.145 um times the width of
area and the width plus 0.29 um a finger of perimeter on each side. The
junction currents below come from ``signoff sim benches/design.toml
oppoint --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_lowv --schematic`` at
commit bba74a3 (after) and bb489e0 (before). Each is the 50 uA source
less its 10 kohm resistor's share, and each bias is the well over the
device's source.

.. list-table::
   :header-rows: 1

   * - Well
     - ss_hot junction (uA)
     - ss_hot bias before, after (V)
     - ff_hot_lowv junction (uA)
     - ff_hot_lowv bias before, after (V)
   * - input pair
     - 8.17
     - 0.548, 0.458
     - 5.77
     - 0.502, 0.444
   * - follower, each
     - 7.97
     - 0.534, 0.448
     - 5.76
     - 0.492, 0.435
   * - replica
     - 0.94 (1.57 before)
     - 0.531, 0.537
     - 0.35 (0.65 before)
     - 0.495, 0.498

At tt the pair and each follower draw 0.28 and 0.27 uA and cold under
2 nA, so their wells move by under 3 mV there. The source is a current, so the
junction takes its share of the 50 uA and the bias falls until the
resistor and the junction split it: the pair's well loses 90 mV slow and
hot and 58 mV fast and hot at 1.71 V. The replica's junction current
fell, because its hand-written source area and perimeter had been larger
than Magic's. The pair's threshold now rises hot against the replica's,
so the stage-1 tail falls from 0.229 to 0.213 V at ss_hot and its margin
over the saturation voltage from 57.1 to 40.8 mV (38.5 to 30.7 mV at
ff_hot_lowv). The stage-1 current moves from 4.39 to 4.35 mA at ss_hot,
and at tt, ss_cold and ff_cold the tail moves by 0.5 mV or less.

The extracted core had the junction current all along. Its devices
cannot be read by name, so a scratch copy of the oppoint bench that reads
the core's tail node was run on it at the same commits. It puts the
pair's well 0.393 V over the tail at ss_hot and 0.386 V at ff_hot_lowv,
and the tail at 0.200 and 0.190 V, against 0.229 and 0.204 V on the old
schematic. The extracted well resistor reads 8% under the schematic's at
ss_cold, where no junction conducts. With that ratio carried to 85 C the
pair's junction draws about 11 uA at ss_hot and 10 uA at ff_hot_lowv,
an estimate, more than the schematic's 8.2 and 5.8 uA because the tail
node's dummy devices and the whole tail diffusion sit in the same well.
The bias is current-fed, so a larger source loses less of it to the
junction, which is why the source is 50 uA into 10 kohm and not 25 uA
into 16 kohm. In a scratch
run with a 62.5 MHz tone ten times the rated current, the pair's well
stayed 0.31 to 0.42 V above the tail at tt (0.37 to 0.47 V at ss_hot,
with the earlier 0.4 V bias) while the tail swung from 5 to 716 mV. The
start-up bench prints the peak forward bias of the pair's well over its
power-up, supply-off, dip and latch runs (``startup.well_forward_peak_v``).

The attempts are recorded below (``im3`` at code 7, scratch runs of the
im3 bench on the schematic unless marked).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stage-2 drop ss_cold (V)
     - IM3 tt, ss_cold, ss_hot (dBc)
   * - tail 1280 um over 6.4 ohm, replica 24 units, 0.25 V well bias on
       the pair
     - 0.114
     - not run (the stack closed with 0.11 V)
   * - replica 16 units, pair well 0.29 V
     - 0.179
     - -51.7, -36.9, -44.8
   * - the same with the followers' wells at 0.29 V
     - 0.227
     - -51.9, -41.8, -46.7
   * - all wells at 0.4 V
     - 0.266
     - -52.0, -43.6, -47.9
   * - 10 ohm at each input-pair gate (note 35)
     - 0.266
     - -52.0, -47.9, -47.9
   * - 17 ohm, replica 18 units, code 0 and loads resized (note 36)
     - 0.240
     - -52.2, -45.0, -46.3 (extracted)
   * - wells at 0.5 V from 50 uA, 4.3 mA in stage 1, 25 ohm (the
       design)
     - 0.274
     - see README, section 3

35. Common-mode ringing near 9 GHz over the new tail
----------------------------------------------------

With the current-source tail, the IM3 run at ss_cold read -43.6 dBc
although the stage-2 drop had grown. The input common mode held 133 mV
of a tone at 9.63 GHz, and the tail swung from 0.11 to 0.29 V.

The pair drives the capacitive tail as a source follower, and a follower
with a capacitive load shows a negative input resistance, here about
-25 ohm for the two gates in common mode. With the 1.5 nH bond wire and
the photodiode's capacitance it oscillated. The resistor tail had
damped it, and a larger tail bypass made it worse (526 mVpp of input
common mode). Ten ohm at each gate stopped the oscillation, but a
scratch stab copy swept at 5 MHz steps still found the common-mode loop
gain at +4.7 dB at 9.8 GHz at ff with res high at -40 C with 110 uA,
0.49 away from -1. Twenty ohm took that peak to -20.5 dB, seventeen ohm
to -16.4 dB, and a 30 ohm with 1 pF damper on the tail to -16.2 dB.

With 4.3 mA in stage 1 and 17 ohm the resonance moved to 8.7 GHz and
sharpened, and the stab bench at ff_cold refused a sweep step in which
the common-mode phase turned 57 degrees. Four units of 100 ohm at each
gate (25 ohm) lower its Q so that the bench resolves it. The gates are
contacted at both ends of every finger (design review, F19), so the
gate resistance is the drawn resistor. The noise at 500 MHz is given in the
README, section 3.

36. Code 0 and the flatness after the new tail
----------------------------------------------

The new tail raised ``vcm`` slow and cold by about 65 mV at first, which
cuts the gate drive of the feedback switches, and code 0 rose from 38.8
to 41.8 dBohm at ss_cold (schematic). At ff_cold code 0 lost its loop
crossover: its loop gain peaked at -0.1 dB.

At code 0 every load device is on, and the loop gain is nearly the
forward gain, which the sum of the load widths and the stage-1
transconductance set. A smaller load sum raised it, but raised the rise
of codes 3, 5 and 6 toward 870 MHz, which the extracted core carried
over 1 dB at tt. The stage-1 current (4.3 mA in place of 3.8 mA) raised
it without that cost, once the 0.5 V well bias had given the tail the
voltage. The rise of the low codes is held by the feedback capacitor
(32 fF in place of 22 fF) and a larger stage-2 bypass (3.2 pF in place
of 2.6 pF). The table gives the extracted runs that chose the design
(``ac`` at the four corners and ``stab`` at ff_cold, scratch copies).

.. list-table::
   :header-rows: 1

   * - Loads (um), switch unit, Cf, stage 1, gate, bypass
     - flatness tt, ss_hot, ss_cold (dB)
     - code 0 ss_cold (dBohm)
     - code 0 at ff_cold
   * - 28, 44, 78, 2.6 um, 22 fF, 3.9 mA, 17 ohm, 2.6 pF
     - 1.128, 1.000, not run
     - 40.2 (schematic)
     - crossover (schematic)
   * - 30, 48, 78, 2.6 um, 30 fF, 3.9 mA, 17 ohm, 2.6 pF, 0.4 V wells
     - 0.959, 0.866, 0.857
     - 40.0
     - crossover at 298 MHz
   * - the same with 0.5 V wells
     - 0.983, 0.981, 0.967
     - 38.9
     - no crossover, ``|T|`` -0.38 dB at 10 MHz
   * - 32, 50, 78, 2.2 um, 32 fF, 4.3 mA, 17 ohm, 2.6 pF
     - 0.877, 0.738, 0.816
     - 41.4
     - common-mode step of 58 degrees near 8.7 GHz
   * - 32, 50, 78, 2.4 um, 32 fF, 4.3 mA, 25 ohm, 2.6 pF
     - 0.971, 0.920, 0.949
     - 40.6
     - crossover at 680 MHz
   * - 32, 50, 78, 2.4 um, 32 fF, 4.3 mA, 25 ohm, 3.2 pF (the design)
     - 0.936, 0.914, 0.928
     - 40.6
     - crossover at 708 MHz, 146 degrees

The steps between codes are as uneven as before (design review, F20).

37. Common-mode impedance of the tail
-------------------------------------

The tail was meant to present at least 300 ohm to the common mode from
10 to 500 MHz, with 1 kohm at 100 MHz as the aim. A scratch copy with a
probe in series with the tail drain reads 180 to 260 ohm from 10 to 160
MHz and 157 to 201 ohm at 400 MHz (commit 87e8a2c, schematic, tt,
ss_cold and ss_hot), so the aim is not met. The drain-gate capacitance
moves the gate, and the tail then conducts by its transconductance; a
0.8 pF gate bypass gave 140 ohm, the 5 pF of the design gives about
200, and an ideal 20 pF gave 280 to 390 ohm at 10 MHz. At 0.18 V of VDS
the output resistance is 400 to 650 ohm. A tail at 0.24 V would give about
1 kohm (a scratch sweep of the device alone). A run with a 640 um tail
at 0.24 V lost 35 mV of stage-2 drop and read -42.0 dBc at ss_cold, but
it had no gate resistors, so the common-mode ringing of note 35 may
have had a part in that figure. The rows that the tail was
for are met with it (README, section 3): the 62.5 MHz tone compresses
by under 0.03 dB and the input common mode swings 0.15 Vpp in place of
0.32 Vpp at tt.

38. Crossings and reference current on the new tail
---------------------------------------------------

``make corners`` at commit 1607d4f (``doc/corners.rst``, extracted core)
meets IM3 at every crossing: -45.6 dBc at ss_reslow_hot and -47.0 at
ff_hot_lowv, against -42.9 and -43.5 with the resistor tail. With 110 uA
the supply margin at ss_cold is 65.4 mV, against 46.9 mV before. The
cases below still miss and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ff_hot_lowv
     - Code 7 falls 1.21 dB at 870 MHz (0.59 dB with the resistor tail),
       so the flatness misses there. Code 0 has no loop crossover (its
       loop gain peaks at -1.7 dB), as before. Low-band IM3 -43.2 dBc.
       The stage-1 tail keeps 25 mV over its saturation voltage.
   * - ss_reslow_hot
     - Low-band IM3 -41.6 dBc. The stage-1 tail keeps 9 mV, because the
       replica's resistor tail reads low while the tail's saturation
       voltage is at its hottest.
   * - ff_reshigh_cold
     - Out-of-band rise 8.2 dB (code 3). With 110 uA the differential
       margin is 45.6 degrees.
   * - 90 uA
     - No code-0 crossover at ff_cold and ff_hot_lowv. IM3 -43.9 dBc at
       ss_reslow_hot. At ff_cold the headroom search stops 0.4 V under
       the corner supply with the 10 MHz loop gain still within 0.97 dB,
       so the bench gives no figure there.

The cause of the code-7 droop at ff_hot_lowv was not isolated by a run.
The feedback capacitor grew from 22 to 32 fF in note 36, which lowers
the code-7 bandwidth, and is the first case to try. The tail margins at
the two hot crossings come from a tail voltage that follows the
replica's resistor. Both are left for the next revision. Note 41 later
isolates the droop, and note 44 mends it.

39. Damping of the lower codes: mechanism
-----------------------------------------

Codes 0 to 6 rose 2 to 8 dB over their 100 MHz value between 2 and
4 GHz (baseline commit bb489e0). The cause was measured with a scratch
command bench (``build/scratch/mech.py``, not committed) run by ``signoff
sim`` with a scratch copy of ``benches/design.toml``. It runs the block
deck of ``benches/model_blocks.sp`` at codes 0, 3, 6 and 7, 100 points a
decade from 100 MHz to 6.5 GHz, and reads the forward gain A, the
feedback admittance Yf and the input admittance Yin through
``lestia.model.differential_two_port`` and ``physical_parameters``. A
second deck is ``benches/ac.sp`` with a differential current of 0.5 A
into each bond-wire end in place of the photodiode. With the photodiode
branch (0.5 pF and 1.5 nH) taken out of the measured node voltage, it
gives the differential input impedance a side, Zin, and the
transimpedance per ampere into the input, Z21. The photocurrent then
divides between the 0.5 pF and the branch of 1.5 nH and Zin, with the
factor F = Zc / (Zc + jwL + Zin), and Z21 F / 2 reproduces the ``ac``
bench within 0.014 dB at every code and corner run.

The forward gain keeps its magnitude to 2 GHz, where the stage-2 bypass
zero holds it up, but its phase falls by about 30 degrees a gigahertz.
The table gives A on the extracted core at the bypass as built (3.2 pF).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - abs(A) at 0.5, 1, 2, 3, 4 GHz (dB)
     - phase of A at 2, 3 GHz (deg)
   * - tt, 0
     - 3.4, 3.5, 3.1, 1.9, -0.1
     - -62, -94
   * - tt, 3
     - 9.1, 9.1, 8.6, 7.0, 4.7
     - -69, -104
   * - tt, 6
     - 15.2, 15.0, 13.8, 11.5, 8.7
     - -81, -119
   * - tt, 7
     - 22.9, 21.8, 18.6, 15.0, 11.4
     - -105, -141
   * - ff_cold, 0
     - 1.6, 1.6, 1.4, 0.9, -0.1
     - -46, -71
   * - ff_cold, 3
     - 7.3, 7.3, 7.0, 6.2, 5.0
     - -52, -79
   * - ff_cold, 6
     - 13.5, 13.4, 12.7, 11.3, 9.5
     - -63, -93
   * - ff_cold, 7
     - 22.0, 21.2, 18.7, 16.0, 13.2
     - -86, -117

The feedback loads the input with Yf (1 + A). Its real part is what
damps the input, and it collapses as the phase of A nears 90 degrees
(code 3 at tt: 25.1 mS at 0.5 GHz, 14.8 mS at 2 GHz, 5.2 mS at 3 GHz and
0.1 mS at 4 GHz), while its imaginary part turns inductive (-15 mS at
2 GHz, about 5 nH). The input capacitance (0.54 to 0.59 pF a side)
resonates with that inductance, so the amplifier alone peaks. The
feedback capacitance of codes 0 to 6 is 40 to 53 fF, as at code 7, and
their feedback zero (21 GHz at code 3) is out of reach. The next table
splits each peak into the amplifier's own rise (Z21) and the photodiode
factor (F), and gives Zin at the peak with the inductance that its
reactance implies (extracted, bypass 3.2 pF).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - ZT peak (dB at MHz)
     - Z21 peak (dB at MHz)
     - F peak (dB at MHz)
     - Zin at the ZT peak (ohm, ohm, nH)
     - series resonance, Q
   * - tt, 0
     - 3.65 at 2411
     - 4.11 at 2967
     - 2.10 at 6000
     - 73.6 + j3.6, 0.24
     - 5.4 GHz, 0.80
   * - tt, 3
     - 5.28 at 2356
     - 6.93 at 3107
     - 1.40 at 1959
     - 92.0 + j28.0, 1.89
     - 3.9 GHz, 0.89
   * - tt, 6
     - 2.33 at 1706
     - 4.77 at 2467
     - 0.67 at 6000
     - 123.7 + j20.9, 1.95
     - 3.8 GHz, 0.67
   * - tt, 7
     - none
     - 0.23 at 1520
     - 0.28 at 6000
     - 125.8 + j10.3 at 870 MHz
     - 3.9 GHz, 0.65
   * - ff_cold, 0
     - 5.92 at 3569
     - 4.97 at 4194
     - 2.02 at 6000
     - 50.7 - j0.9, -0.04
     - 5.9 GHz, 1.07
   * - ff_cold, 3
     - 6.69 at 3180
     - 6.93 at 4194
     - 2.48 at 2769
     - 62.4 + j19.9, 1.00
     - 4.5 GHz, 1.13
   * - ff_cold, 6
     - 3.42 at 2250
     - 5.42 at 3180
     - 0.87 at 1787
     - 94.4 + j21.0, 1.48
     - 4.1 GHz, 0.82
   * - ff_cold, 7
     - none
     - 0.14 at 1264
     - -0.11 at 870
     - 110.9 + j4.5 at 870 MHz
     - 4.7 GHz, 0.61

Zin is inductive below the peak (1.0 to 2.1 nH at 2 GHz for codes 3 and
6) with 36 to 151 ohm of real part. The series resonance of 0.5 pF with
1.5 nH and that inductance, with Q of 0.6 to 1.1, lies at 3.8 to 5.9
GHz, above every peak, so the photodiode and the bond wire alone do not
set the peak frequency. Each peak sits between the rise of F (0.7 to
2.5 dB) and the higher-frequency peak of Z21 (4 to 7 dB), and its height
follows their product. At ff_cold the triode switches are stronger, the
real part of Zin falls (36 to 39 ohm at 2 GHz at codes 0 and 3, against
64 to 73 ohm at tt), and F peaks higher. Code 7 is flat because its Z21
stays within 0.23 dB.

The bypass was moved on a scratch copy of ``cells/tia_stage2.spice``
with 1.6 pF (w=l=28.3), on the schematic only, since the extracted core
cannot take a new capacitor without a new layout. The table compares
the schematic at both values.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - abs(A) at 2, 3, 4 GHz, 3.2 pF (dB)
     - abs(A) at 2, 3, 4 GHz, 1.6 pF (dB)
     - ZT peak, 3.2 pF (dB)
     - ZT peak, 1.6 pF (dB)
   * - tt, 0
     - 3.6, 2.9, 1.6
     - 2.9, 2.0, 0.5
     - 4.11
     - 3.32
   * - tt, 3
     - 9.1, 8.2, 6.5
     - 8.3, 7.2, 5.5
     - 5.63
     - 4.79
   * - tt, 6
     - 14.6, 13.0, 10.8
     - 13.8, 12.1, 9.8
     - 2.43
     - 2.22
   * - ff_cold, 0
     - 1.6, 1.3, 0.7
     - 1.1, 0.6, -0.1
     - 6.46
     - 5.71
   * - ff_cold, 3
     - 7.2, 6.8, 6.0
     - 6.7, 6.1, 5.1
     - 7.04
     - 6.33
   * - ff_cold, 6
     - 13.0, 12.1, 10.8
     - 12.5, 11.4, 9.9
     - 3.57
     - 3.42

Halving the bypass takes 0.5 to 1.1 dB off A over 2 GHz and 0.15 to
0.84 dB off the peaks, so it is part of the peak and not the whole. The
damping resistance seen by the photodiode follows the feedback
resistance. Poly units without capacitors, which give code 3 a feedback
resistance of 187 ohm at ss_cold against the 284 ohm of the weak
switches (schematic), raised its peak there from 3.62 to 8.85 dB
(note 40, attempt A7).

All figures in this note come from ``signoff sim build/scratch/mech.toml
mech --corner tt`` and ``--corner ff_cold`` (extracted core, commit
bb489e0), the same with ``--schematic``, and a copy of the configuration
whose ``tia_core`` schematic list names the 1.6 pF copy.

40. Damping of the lower codes: attempts
----------------------------------------

Each of the seven feedback units is now a 467 ohm ``res_high_po``
resistor (w=2.85, l=2.84) in series with an 8 um LVT triode switch of
about 200 ohm at tt, with a MIM capacitor across the poly (100 fF for
bits 0 and 1, 150 fF for bit 2). Poly carries 70 % of the unit, so the
feedback resistance and each unit's zero move little with the corner.
The switch sits on the input side, where the swing is small. The fixed
feedback capacitor is 23 fF (w=l=3.4), because the off units leave
22 fF across the network, and code 7 reads 45.1 fF of feedback
capacitance against 44.0 fF before (schematic, tt); note 44 trims it
on the drawn units. The stage-2 bypass
is 0.8 pF, with its zero near 8 GHz. The unit capacitors now hold the
flatness. At 3.2 pF the bypass lifted A where the slow and cold corner
peaks. Without it the peak rose again (attempt A14), and 0.8 pF was the
best of the values tried.

The table gives every attempt as the worst rise over 870 MHz to 6 GHz
and the worst flatness, each with its code (schematic, ``signoff sim
benches/design.toml ac --schematic``, scratch copies of
``cells/tia_feedback.spice`` and ``cells/tia_stage2.spice`` on branch
``damp``). The stability margins are those of the ``stab`` bench where
it was run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - Baseline, commit bb489e0
     - 5.62 (3), 0.71 (5)
     - 3.62 (3), 0.67 (3)
     - 1.94 (3), 0.67 (3)
     - 7.02 (3), 0.56 (6)
   * - A1, series RC to vss at each input, 300 ohm and 0.5 pF with a 10 um switch, 1, 1 and 2 units for bits 0, 1, 2
     - 2.56 (3), 1.58 (0)
     - not run
     - not run
     - 4.71 (0), 0.80 (0)
   * - A2, as A1 with 100 ohm, 0.4 pF and 20 um switches
     - 1.00 (5), 0.92 (0)
     - not run
     - -0.72 (7), 3.54 (0)
     - 4.89 (0), 0.36 (5)
   * - A3, 100 fF with a 4.8 um switch across the network, 1, 1 and 2 a bit, switch units as before
     - not run
     - not run
     - -0.75 (3), 3.03 (6)
     - 5.87 (0), 0.35 (0)
   * - A4, units of 520 ohm poly and a 12 um switch, 140 fF across the poly, Cf 32 fF
     - not run
     - not run
     - 0.79 (3), 1.98 (7)
     - 2.76 (0), 0.55 (7)
   * - A5, poly in two equal halves, 280 fF across one, Cf 13.5 fF
     - not run
     - not run
     - 3.60 (3), 0.69 (7)
     - 3.06 (3), 0.12 (7)
   * - A6, 430 ohm bypassed by 150 fF plus 101 ohm in series
     - 2.57 (3), 0.18 (4)
     - 5.29 (3), 0.20 (7)
     - 2.03 (3), 0.73 (7)
     - 2.39 (0), 0.14 (4)
   * - A7, A6 without capacitors
     - not run
     - 8.85 (3), 0.91 (5)
     - not run
     - 4.82 (3), 0.50 (5)
   * - A8, A6 with a 1.6 pF bypass
     - not run
     - 3.84 (3), 0.12 (4)
     - 1.14 (3), 0.60 (7)
     - not run
   * - A9, A6 with a 0.8 pF bypass
     - 1.69 (3), 0.25 (7)
     - 3.49 (3), 0.12 (6)
     - 1.11 (3), 0.44 (7)
     - 1.76 (0), 0.30 (7)
   * - A10, A9 with 280 fF on bit 2
     - not run
     - 3.74 (3), 1.08 (3)
     - not run
     - 1.46 (0), 0.59 (3)
   * - A11, A9 with 8 um switches and 366 ohm bypassed
     - not run
     - 3.60 (3), 0.38 (5)
     - not run
     - 2.25 (0), 0.28 (7)
   * - A12, A9 with 100 fF on bit 2
     - not run
     - 3.97 (3), 0.45 (3)
     - not run
     - not run
   * - A13, A9 with 200 fF on bit 2
     - not run
     - 3.44 (3), 0.41 (3)
     - not run
     - not run
   * - A14, A9 without the bypass
     - not run
     - 4.11 (3), 0.29 (7)
     - not run
     - not run
   * - A15, A9 with 129 ohm in series
     - not run
     - 3.83 (3), 0.24 (6)
     - not run
     - not run
   * - A16, 480 ohm bypassed plus 50 ohm in series; stab at tt 60.1, 79.8, 12.4, 17.5
     - 0.99 (3), 0.26 (4)
     - 2.81 (3), 0.30 (4)
     - 0.46 (3), 0.48 (4)
     - 1.57 (0), 0.29 (7)
   * - A17, A16 with 34 ohm in series
     - not run
     - 2.60 (3), 0.39 (4)
     - not run
     - not run
   * - A18, A16 with 8 um switches
     - 0.81 (3), 0.27 (4)
     - not run
     - not run
     - not run
   * - A19, 467 ohm bypassed by 150 fF, 8 um switch on the output side, Cf 23 fF, bypass 0.8 pF, commit b6f3891
     - 1.03 (3), 0.26 (7)
     - 2.54 (3), 0.24 (4)
     - 0.40 (3), 0.44 (4)
     - 1.89 (0), 0.29 (7)
   * - V1, A19 with the switch on the input side
     - 0.71 (3), 0.32 (4)
     - 2.28 (3), 0.37 (4)
     - 0.14 (3), 0.59 (4)
     - 2.14 (0), 0.31 (7)
   * - V3, V1 with 100 fF on bits 0 and 1, commit 871a826 (the design)
     - 0.88 (5), 0.29 (7)
     - 2.28 (3), 0.22 (5)
     - 0.25 (5), 0.35 (7)
     - 2.01 (0), 0.31 (7)

The stability of A19 (phase margins differential and common mode, gain
margins differential and common mode, in degrees and dB) was 60.1,
79.8, 12.6, 17.4 at tt, 56.6, 82.1, 9.5, 21.8 at ss_cold, 63.3, 82.0,
11.9, 18.3 at ss_hot and 63.2, 76.6, 11.1, 17.2 at ff_cold.

The design failures met on the way are listed below with their causes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Failure and cause
   * - A1, A2
     - A series RC from each input to ground damps tt, but the droop at
       870 MHz reaches 3.5 dB at ss_hot. The capacitor adds up to
       1.6 pF to the input in the band, and the switch feedback at
       ss_hot leaves the input node with the least conductance. At
       code 0 the low shunt resistance also exposes the 5.8 GHz
       resonance of 0.5 pF with 1.5 nH at ff_cold.
   * - A3
     - A capacitor across switch-only units droops 1.5 to 3 dB at
       ss_hot, since the switches are weakest there and the zero falls
       to 1.25 GHz (code 6). This is the case for poly units (F30).
   * - A4
     - A capacitor across the whole poly leaves only the switch above
       the zero, and code 0 at ff_cold rises toward 6 GHz by the same
       exposed resonance.
   * - A4
     - Cf kept at 32 fF with the off units added 19 fF to code 7 and
       its droop at ss_hot went from 0.55 to 1.98 dB. Cf is now 23 fF.
   * - A6, A7
     - Poly units lower the feedback resistance at ss_cold, and code 3
       peaked there by 5.3 dB with capacitors and 8.9 dB without.
       Moving the bypass zero up cured most of it.
   * - A19
     - IM3 at code 5, tt, was -34.5 dBc against -36.3 dBc before (scratch
       copy of ``benches/im3.sp`` at code 5). The switch source sat on
       the poly side, which swings with the output and modulates the
       gate drive. On the input side it reads -37.4 dBc.

The design (commit 871a826) was run at the four CI corners on the
schematic, with the figures below. The baseline is commit bb489e0, also
schematic. Noise is ``noise.in_pa`` (pA/rtHz at 500 MHz, code 7).

.. list-table::
   :header-rows: 1

   * - Corner
     - peak (dB, code)
     - flatness (dB, code)
     - zt_c0, zt_c7 (dBohm)
     - pm_dm, pm_cm (deg)
     - gm_dm, gm_cm (dB)
     - noise
   * - tt
     - 0.88 (5), was 5.62 (3)
     - 0.29 (7), was 0.71 (5)
     - 32.83, 62.55
     - 60.0, 79.8 (was 61.1, 79.8)
     - 12.9, 17.4 (was 10.2, 17.4)
     - 6.60 (was 6.56)
   * - ss_cold
     - 2.28 (3), was 3.62 (3)
     - 0.22 (5), was 0.67 (3)
     - 37.30, 63.50
     - 56.5, 82.1 (was 57.8, 82.1)
     - 9.4, 21.7 (was 11.1, 21.7)
     - 5.58 (was 5.55)
   * - ss_hot
     - 0.25 (5), was 1.94 (3)
     - 0.35 (7), was 0.67 (3)
     - 35.86, 63.77
     - 63.1, 82.0 (was 65.3, 82.0)
     - 11.9, 18.2 (was 12.9, 18.2)
     - 7.31 (was 7.26)
   * - ff_cold
     - 2.01 (0), was 7.02 (3)
     - 0.31 (7), was 0.56 (6)
     - 29.31, 60.98
     - 63.1, 76.6 (was 61.9, 76.6)
     - 11.4, 17.2 (was 10.9, 17.2)
     - 5.82 (was 5.79)

Code 0 keeps its loop crossover at ff_cold (434 MHz, against 770 MHz
before). The code-0 transimpedance spreads less over the corners (29.3
to 37.3 dBohm, against 26.1 to 40.6), because poly now sets most of the
feedback resistance. IM3 at code 7 is -53.97 dBc at tt, -49.61 at
ss_cold and -48.01 at ss_hot (was -54.27, -49.89 and -48.37). A scratch
copy of ``benches/im3.sp`` at tt reads -37.37 dBc at code 5 and -43.22
at code 6 (was -36.30 and -42.73). At the crossings, code 7 falls 0.59 dB
at 870 MHz at ff_hot_lowv (0.89 dB before on the schematic), ff_reshigh_cold
rises at most 0.05 dB but droops 0.83 dB at code 3, and
ss_reslow_hot rises 1.36 dB at code 3 with 0.48 dB of flatness.

The extracted core was not rerun, because its layout must be redrawn for
the new devices. The schematic read 0.36 dB more peaking and 0.22 dB
less flatness than the extraction at tt before, so the extracted figures
will need a run once the layout is drawn, and the 23 fF of Cf is to be
trimmed there against the extracted off-unit capacitance (F32). Noise,
stability and IM3 were not run at the crossings.

41. The code-7 band edge hot
----------------------------

At ff_hot_lowv (ff, 85 C, 1.71 V, nominal resistors and capacitors)
code 7 fell 1.21 dB at 870 MHz from its 100 MHz value, against 0.01 dB
at tt (``signoff sim benches/design.toml ac --corner ff_hot_lowv``,
commit bb489e0, extracted core). The fall comes from the forward gain,
which is lowest at ff and hot, and not from the supply. The 32 fF
feedback capacitor was chosen for code 7 slow and cold and for the rise
of the lower codes (note 36), and with the lowest loop gain it sets the
code-7 band edge too low.

The table below gives the code-7 fall at 870 MHz and the closed-loop
gain of each stage at 100 MHz. The figures come from a scratch copy of
the ac bench at code 7 that saves the stage outputs, run in a scratch
configuration with extra corners (commit bb489e0, extracted core). The
stage-2 current is from a scratch operating point at code 7 on the
schematic (``--schematic``).

.. list-table::
   :header-rows: 1

   * - Process, temperature, supply
     - Fall at 870 MHz (dB)
     - Stage 1
     - Stage 2
     - Follower
     - Forward gain
     - Stage-2 current (mA a side)
   * - tt, 27 C, 1.80 V
     - 0.01
     - 6.49
     - 2.45
     - 0.785
     - 12.5
     - 5.07
   * - ff, -40 C, 1.71 V
     - 0.05
     - 7.31
     - 2.46
     - 0.803
     - 14.4
     - 4.42
   * - ff, 27 C, 1.71 V
     - 0.41
     - 6.45
     - 2.30
     - 0.782
     - 11.6
     - 4.94
   * - ff, 27 C, 1.89 V
     - 0.55
     - 6.60
     - 2.26
     - 0.783
     - 11.7
     - 6.87
   * - ff, 85 C, 1.71 V (ff_hot_lowv)
     - 1.21
     - 5.88
     - 2.04
     - 0.762
     - 9.17
     - 5.22
   * - ff, 85 C, 1.89 V
     - 1.24
     - 6.04
     - 2.04
     - 0.763
     - 9.39
     - 7.10
   * - tt, 85 C, 1.71 V
     - 0.44
     - 5.84
     - 2.29
     - 0.765
     - 10.2
     - 4.47
   * - ss_hot
     - 0.58
     - 6.54
     - 2.32
     - 0.767
     - 11.6
     - 3.21
   * - ff_cold
     - 0.01
     - 6.50
     - 2.19
     - 0.803
     - 11.4
     - 7.41

At ff_hot_lowv the forward gain is 2.7 dB under tt. The stage-1 current
is the same (2.18 mA a side), but the input-pair transconductance falls
from 36.0 to 31.4 mS with the mobility, which costs 0.9 dB. Stage 2
loses 1.6 dB. Its transconductance falls from 46.8 to 41.9 mS, and its
output conductance rises from 2.85 to 4.58 mS, because the 0.15 um pair
runs at 0.75 V of VDS against 0.83 V at tt. The escape devices carry
91 uA a side, against 5 uA at tt, which costs about 0.2 dB by hand. The
stage-2 current follows the headroom (5.2 mA at 1.71 V and 7.1 mA at
1.89 V, ff and 85 C), but the stage-2 gain does not, because the pair's
VDS and so its output resistance fall as the current rises. The fall is
the same at both supplies and grows with temperature.

The Tian probe gives the same picture (stab bench, code 7, scratch
configuration, commit bb489e0, extracted core). The 10 MHz loop gain is
13.7 dB at tt, 13.0 dB at ff, 27 C and 1.71 V, 10.8 dB at ff_hot_lowv
and 11.0 dB at ff, 85 C and 1.89 V, with crossovers at 1055, 979, 769
and 785 MHz and phase margins of 61.4, 66.1, 71.5 and 72.0 degrees.

The block runs of ``benches/model_blocks.sp`` were reduced with
``lestia.model`` in a scratch script, and the closed loop was rebuilt
from the two-port with the photodiode and load of
``benches/frontend.inc`` (commit bb489e0, extracted core). The rebuilt
loop falls 1.24 dB at 870 MHz at ff_hot_lowv and 0.03 dB at tt, against
1.21 and 0.01 dB from the transistors. The forward poles barely move
(a pair at 1.97 GHz in both, and 52.3 against 51.3 degrees of lag at
870 MHz). Taking one parameter at a time from tt into the ff_hot_lowv
loop gives the share of each, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Parameter taken from tt
     - Fall at 870 MHz (dB)
   * - none
     - 1.24
   * - forward gain A(f) (11.1 at ff_hot_lowv, 14.7 at tt, 100 MHz)
     - 0.30
   * - feedback admittance (1501 against 1448 ohm)
     - 1.02
   * - output impedance
     - 1.12
   * - input admittance
     - 1.16

The code-7 feedback admittance carries 51.9 fF at ff_hot_lowv (fitted
to its imaginary part from 47 to 870 MHz). About 35 fF of it is the
feedback capacitor (32 fF of area and 3 fF of edge), and the rest is
the off switches, whose junctions face a well tied to the output, and
the wiring. The table below gives the code-7 flatness against
capacitance added across each feedback network. The runs are a scratch
copy of the ac bench with an ideal capacitor from ``inp`` to ``outn``
and from ``inn`` to ``outp`` (commit bb489e0, extracted core).
A negative value stands for a smaller capacitor. A branch that adds
27 fF when off (design review, F32) deepens the fall by 1.39 dB, not by
0.55 dB.

.. list-table::
   :header-rows: 1

   * - Added capacitance (fF)
     - Total at ff_hot_lowv (fF)
     - flat_c7_db ff_hot_lowv
     - flat_c7_db tt
     - flat_c7_db ss_cold
     - flat_c7_db ss_hot
     - flat_db tt (code)
   * - -20
     - 31.9
     - 0.271
     - 1.218
     - 1.271
     - not run
     - 1.218 (7)
   * - -15
     - 36.9
     - 0.327
     - 0.897
     - 0.916
     - not run
     - 1.066 (6)
   * - -10
     - 41.9
     - 0.632
     - 0.585
     - 0.572
     - 0.235
     - 1.002 (5)
   * - -8
     - 43.9
     - 0.751
     - 0.462
     - 0.437
     - 0.138
     - 0.982 (5)
   * - -5
     - 46.9
     - 0.927
     - 0.284
     - 0.238
     - not run
     - 0.965 (5)
   * - 0
     - 51.9
     - 1.212
     - 0.058
     - 0.086
     - 0.584
     - 0.936 (5)
   * - +10
     - 61.9
     - 1.754
     - 0.580
     - 0.704
     - 1.233
     - 0.877 (5)
   * - +20
     - 71.9
     - 2.264
     - not run
     - not run
     - not run
     - not run
   * - +27
     - 78.9
     - 2.603
     - 1.475
     - 1.674
     - 2.232
     - 1.475 (7)

Interpolated in the table, code 7 stays within 0.8 dB at all four
cases for 7 to 13 fF less than now, which is 39 to 45 fF of total at
ff_hot_lowv. With less, code 7 rises at tt and ss_cold. The lower codes
also rise toward 870 MHz as the capacitance falls, and with 10 fF less
the flatness at tt is 1.002 dB (code 5). The feedback capacitor is
therefore cut to 3.5 by 3.5 um, which is 24.5 fF of area and 7.9 fF
less in all. With an ideal -8 fF on the extracted core code 7 keeps
0.25 dB of margin at ff_hot_lowv, as the table below shows (same
scratch benches, commit bb489e0). The rise of the lower codes grows a
little (0.936 to 0.982 dB at tt) and still waits on the damping of each
code (architecture, section 12.6).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_lowv
   * - flat_c7_db
     - 0.462
     - 0.437
     - 0.138
     - 0.357
     - 0.751
   * - flat_db (code)
     - 0.982 (5)
     - 0.981 (3)
     - 0.975 (3)
     - 0.759 (6)
     - 0.751 (7)
   * - peak_db
     - 5.41
     - 3.58
     - 2.04
     - 6.78
     - 1.93
   * - zt_c7_db
     - 62.55
     - 63.50
     - 63.79
     - 60.99
     - 62.63
   * - zt_c0_db
     - 32.85
     - 40.61
     - 39.11
     - 26.19
     - 30.73
   * - pm_dm_deg, gm_dm_db
     - 58.7, 9.30
     - 53.9, 10.29
     - 60.5, 11.97
     - 59.1, 9.97
     - no code-0 crossover, 13.50
   * - pm_cm_deg, gm_cm_db
     - 79.7, 17.00
     - 82.0, 21.01
     - 81.7, 16.29
     - 76.5, 16.99
     - 84.1, 15.33
   * - im3_dbc
     - -53.24
     - -48.39
     - -47.10
     - not run
     - not run
   * - in_pa
     - 6.88
     - 5.79
     - 7.70
     - 6.00
     - not run

Against the runs without the added capacitance, the code-7 phase
margin falls by 2.8 degrees at tt and 2.5 degrees at ff_hot_lowv, and
the IM3 and noise move by under 0.1 dB and 0.04 pA/rtHz. At the
crossings the flatness is 0.863 dB at ff_reshigh_cold and 0.766 dB at
ss_reslow_hot (0.813 and 0.719 dB in ``doc/corners.rst``), and at
ff_reshigh_cold the differential margins are 48.6 degrees and 7.92 dB
(50.0 degrees and 8.20 dB there). A capacitor leaves the operating point alone, so
the headroom and supply-current benches were not run again.

On the schematic with the new line (``signoff sim benches/design.toml
ac --corner CORNER --schematic``, the new line over commit bb489e0)
code 7 falls 0.44 dB at ff_hot_lowv, against 0.89 dB with 32 fF, and
the worst code is 0.745, 0.721, 0.730 and 0.592 dB at tt, ss_cold,
ss_hot and ff_cold. The stab bench on the schematic gives 59.3 and
54.5 degrees of differential margin at tt and ss_cold.

The drawn core still holds the 4 by 4 um capacitor
(``layout/core.py``, ``FEEDBACK["cap"]``), so the extracted runs of this
commit read 32 fF, and ``signoff extract signoff/tia_core.toml
tia_core`` fails on the capacitor area (12.25 against 16 um2) until the
core is drawn again with 3.5 um. The capacitor is set once the off
branches of the damping rework are known. The code-7 total from input
to output should stay near 44 fF at ff_hot_lowv. Branches that add
27 fF when off (F32) would leave no room for the fixed capacitor
(51.9 - 35 + 27 = 43.9 fF), so their off capacitance bounds the design
as well. Note 44 sets it on the drawn units.

42. Bench run time, second cut
------------------------------

The clean-clone ``.ci/run`` took 30 min 38 s and 186 CPU minutes on 8
cores, of which the 20-sample hd2 set took 58, the three im3 runs 27,
stab 23 and the ``edge_interlock`` fault 22, because that fault reran
the whole tran bench at every corner for its row. The time was found in
the benches alone, and no row, limit or gate was changed. Each new deck
was run once against the old one on the extracted core with the
circuits of commit 018b12c (whole perimeters, section 34), with
``signoff sim signoff/tia.toml BENCH --corner CORNER -j 1``. The new
decks of im3, hd2, stab, tran and lowband were run as scratch copies
through a copy of that configuration, and hd2 with ``--samples 2``. The times are the user CPU seconds of that command on the
shared machine, which ran at most two simulations at once, so they
carry some load. The comparison is given below.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Change
     - Figure
     - Old
     - New
     - CPU old, new (s)
   * - im3, tt
     - step 5 ps to 10 ps
     - ``im3_dbc`` (dBc)
     - -53.25
     - -53.34
     - 342, 178
   * - im3, ss_cold
     - step 5 ps to 10 ps
     - ``im3_dbc`` (dBc)
     - -48.46
     - -48.50
     - 293, 154
   * - hd2, tt, samples 1 and 2
     - step 5 ps to 20 ps
     - ``hd2_dbc`` (dBc)
     - -40.397, -40.624
     - -40.408, -40.634
     - 171, 67
   * - stab, tt
     - probe sources by ``alter``, one reset a code
     - all 100 figures, ``pm_dm_deg``, ``gm_dm_db`` shown
     - 60.358, 9.515
     - 60.358, 9.515
     - 171, 138
   * - tran, tt
     - step cap 100 ps to 200 ps, gate nodes not saved
     - ``step_min_db`` (dB)
     - 2.0597
     - 2.0576
     - 143, 87
   * - edge, tt (tran before)
     - own bench of 33 ns
     - ``gap_fall_min_ps``, ``gap_rise_min_ps`` (ps)
     - 176.0, 325.3
     - 177.6, 325.0
     - 143, 47
   * - lowband, tt
     - step cap 100 ps to 200 ps
     - ``lb_comp_db`` (dB), ``lb_hd3_dbc``, ``lb_im3_dbc`` (dBc)
     - 0.01664, -56.42, -49.566
     - 0.01665, -56.42, -49.568
     - 74, 48

A 20 ps im3 step read -53.57 dBc at tt, 0.33 dB from the 5 ps run, so
the step is 10 ps. With the hd2 step at 20 ps, the record is left at
40 ns, since section 32 set its window from the settling of the second
harmonic.

The edge bench (``benches/edge.sp``) steps the code pins through the
tran bench's sequence, 0 1 2 3 4 5 6 7 0 4 3, with 3 ns holds, the same
100 MHz photocurrent, the 1 kohm pin drivers and the output load. Each
bit thus rises and falls alone and together with the others, as in the
tran bench. Every gap of the tran run (four falling and five rising
edges of bit 0, two and three of bit 1, two and two of bit 2) was read
again within 1.6 ps. The post script emits the smallest gap of each bit
in each direction and fails if a bit lacks an edge pair in either one.
With 2 ns holds the bench took 43 s in place of 47 s, so the 3 ns holds
were kept. With the ``edge_interlock`` patch applied to a scratch copy
of the cells, the edge bench read ``gap_fall_min_ps`` of -86.4, -68.2,
-118.6 and -58.4 ps at tt, ss_cold, ss_hot and ff_cold, so
``edge_fall`` is missed at every corner, in 157 s of CPU for the four
corners. ``signoff run signoff/tia.toml --only faults -j 2`` was started
and stopped for time after 61 minutes on the loaded machine. By then
``feedback_units`` and ``load_bus_order`` had been caught, and its clean
run had passed the edge bench at the four corners (``gap_fall_min_ps``
138.2 to 261.9 ps), but ``driver_bits`` and ``edge_interlock`` had not
been run. On the damped feedback units the bit-2 slip is no longer
caught (note 44).

The other CI benches were not changed. Their CPU times, from the same
command, are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - CPU (s)
   * - ac
     - tt, ss_cold, ss_hot, ff_cold
     - 121
   * - headroom
     - tt, ss_cold, ss_hot, ff_cold
     - 266
   * - bias_loop
     - tt
     - 16
   * - noise
     - tt
     - 18
   * - idd
     - tt
     - 25
   * - startup
     - tt
     - 89

The model bench and the ``tia_core`` configuration were not timed.

The CI run times each bench in eight parallel jobs, where the times
above read about half of CI's (an im3 run took 540 s in CI against 293
to 342 s here, a stab corner 345 s against 171 s). The estimate below
therefore scales each of CI's bench times by the ratio of new to old CPU
measured here. The tran bench runs at the four corners and again at tt
for the ``feedback_units`` and ``driver_bits`` faults, about 29 CI
minutes at the old deck by the same factor of two, and the lowband bench
at the four corners about 10.

.. list-table::
   :header-rows: 1

   * - Part of the CI run
     - Old (CPU min)
     - New (CPU min)
   * - hd2, 20 samples
     - 58
     - 23
   * - im3, three corners
     - 27
     - 14
   * - stab, four corners
     - 23
     - 19
   * - ``edge_interlock`` fault, four corners
     - 22
     - 6
   * - edge bench, four corners
     - 0
     - 6
   * - tran, six runs
     - 29
     - 18
   * - lowband, four corners
     - 10
     - 7
   * - everything else
     - 17
     - 17
   * - total
     - 186
     - 110

Summing the times measured here over the runs that CI makes (old 5959 s,
new 3648 s, without the model bench and the ``tia_core`` configuration)
and scaling CI's whole 186 minutes by their ratio gives 114 minutes, so
the estimate is 110 to 115 CPU minutes. With about 7 minutes of work
that does not run in parallel (the difference between 30.6 minutes and
186/8), the run should take about 21 minutes on 8 cores and about an
hour on 2. The estimate holds only as far as CI's load scales every
bench alike, so it needs the clean-clone run to confirm it.

The clean-clone ``.ci/run`` at commit 91bac71, on the damped feedback
units of notes 40 and 44 and alone on the 8-core machine, took 10 min
23 s and 67 CPU minutes (user time of ``time bash .ci/run``), with 30
of 30 rows met and the five faults run. The estimate above was made
with CI's own per-bench times under its load, which were about twice
the times of a quiet machine, so it read high.

43. Drawing the feedback units
------------------------------

Each feedback network is drawn as one array a side of the centre line,
mirrored (commit fa0ef6d). The seven switches (four fingers of 2 um) lie
in one row in an isolated p-well tapped to the output of their side, in
a deep n-well of their own. Their unit resistors form a row below them,
with the output on the lower heads, and the unit capacitors lie in three
rows below the resistors. Every bottom plate sits on one met3 sheet that
carries the output, so the plate parasitic goes to the node driven by the
follower. Each x node rises from its switch on met3 to the upper resistor
head and comes down on met4 to its own top plate. The top-row capacitors
take their straps straight down, and the others take theirs down the gaps
and the edges of the array. The feedback resistor and capacitor lie
between the switch well and the input-pair well, so the input wiring
still ends at the switch row. The switch well is 60 um wide, and one
deep n-well over both switches and input pair would have pushed the gate
banks outward, so the two wells are kept 6.3 um apart instead.

Two design failures were met on the way.

- LVS first found four unit capacitors a side with a floating top plate.
  The straps of the second and third rows were chosen by comparing their
  place with the unit centre, and the two gap straps sit exactly on their
  unit centres, so they were drawn as straight drops ending in the gap.
  Straight drops are now named explicitly for the top row.
- Magic (met4.5b) and KLayout (m4.5ab) then flagged the straps in the
  gaps, 0.35 um from the top plates, because met4 wider than 3 um needs
  0.4 um. The straps that pass beside a plate are now 0.3 um wide.

``signoff run signoff/tia_core.toml`` at fa0ef6d ends in SIGNOFF PASS
(DRC in Magic and KLayout, LVS, extraction, ``core_gain`` 23.05 dB at
tt, and the ``stage2_gates_crossed`` fault caught by LVS). The core
measures 101.45 by 387.47 um (39,309 um2), against 94.7 by 372.6 um
before. The ``feedback_units`` patch was remade for the new gate list. It
applies to fa0ef6d, and on a patched copy ``make layout`` runs, Magic and
KLayout DRC pass, and ``signoff extract`` writes no netlist, because LVS
refuses the gates moved from fb2 to fb1. The fault check of
``signoff/tia.toml`` was not run here.

The extracted ac bench (``signoff sim signoff/tia.toml ac --corner
tt,ff_cold,ss_hot,ss_cold -j 2 --out build/ext_ac``, extracted core,
other blocks from their schematics, fa0ef6d) gives the figures below,
with the schematic figures of section 40 in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - peak_db
     - flat_db
     - zt_c0_db
     - zt_c7_db
   * - tt
     - 0.80 (0.88)
     - 0.36 (0.29)
     - 32.84 (32.83)
     - 62.54 (62.55)
   * - ss_cold
     - 1.80 (2.28)
     - 0.52 (0.22)
     - 37.44 (37.30)
     - 63.49 (63.50)
   * - ss_hot
     - 0.33 (0.25)
     - 1.14 (0.35)
     - 36.06 (35.86)
     - 63.77 (63.77)
   * - ff_cold
     - 1.56 (2.01)
     - 0.23 (0.31)
     - 29.35 (29.31)
     - 60.99 (60.98)

The flatness misses its 1 dB limit at ss_hot. Code 7 falls 1.14 dB at
870 MHz there, and at ss_cold its 0.52 dB is also code 7. At code 7
every switch is off, so the drawn capacitance between the input and the
output of a side adds to the feedback capacitor. The extraction puts
7.0 fF directly from inp to outn and 1.85 fF from inp to every x node,
which reaches outn through the unit capacitor. This cause was not
isolated by a run. The feedback capacitor (``FEEDBACK["cap"]``, 3.4 um)
is the trim meant for it.

The wiring capacitance of the main nets is the sum of every capacitor on
the net in ``build/extracted/tia_core.spice`` from ``signoff extract
signoff/tia_core.toml tia_core`` at fa0ef6d. The figures of commit
1607d4f are given for comparison.

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Before (1607d4f)
   * - inp, inn
     - 58.1, 58.3
     - 49, 49
   * - pair gates (ga, gb)
     - 80.0, 82.3
     - 80, 82
   * - stage-1 outputs (o1p, o1n)
     - 98.8, 99.8
     - 99, 100
   * - stage-2 outputs (o2p, o2n)
     - 78.3, 77.9
     - 76, 76
   * - outp, outn
     - 143.9, 144.0
     - 34, 34
   * - stage-2 sources (sa, sb)
     - 212.7, 216.4
     - 314, 333
   * - stage-1 tail
     - 393.0
     - 386
   * - ntail
     - 449.3
     - 448
   * - x, bit 0 (p, n side)
     - 15.8, 15.8
     -
   * - x, bit 1 (two a side)
     - 12.1 and 14.9, both sides
     -
   * - x, bit 2 (four a side)
     - 14.8, 14.8, 16.8, 17.6, both sides
     -

Each input net carries 12.9 fF to the seven x nodes of its side, more
than the 9 fF it gained. Of each output, 59.6 fF goes to the x nodes of
its side, in parallel with the unit capacitors, 40.4 to 40.8 fF goes to
vdd and 29.2 to 29.3 fF to the substrate. Which shapes carry the vdd and
substrate parts was not separated. Of each x node, 6.4 to 10.1 fF goes
to its output and 0.9 to 2.0 fF to the substrate.

44. The fixed feedback capacitor on the drawn units
---------------------------------------------------

The drawn core of note 43 carried about 20 fF more from each input to
its output than the schematic (the off switches' drain strips and the
unit wiring), so with the 3.4 um capacitor code 7 fell 1.14 dB at 870
MHz at ss_hot. Each lower code is now damped by its own units, so the
fixed capacitor serves code 7 alone, and it was trimmed on the extracted
core. The table gives the change of code 7 from 100 to 870 MHz, and the
worst flatness of any code with that code, from ``signoff sim
signoff/tia.toml ac`` at the four corners and ``signoff sim
benches/design.toml ac`` at the crossings (extracted core, commits
fa0ef6d, ca2cf39 and b6d99a9).

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.4 um: code 7, worst (dB)
     - 2.0 um: code 7, worst (dB)
     - 2.2 um: code 7, worst (dB)
   * - tt
     - -0.36, 0.36 (7)
     - +0.65, 0.65 (7)
     - +0.53, 0.53 (7)
   * - ss_cold
     - -0.52, 0.52 (7)
     - +0.75, 0.75 (7)
     - +0.60, 0.60 (7)
   * - ss_hot
     - -1.14, 1.14 (7)
     - +0.16, 0.46 (5)
     - -0.05, 0.40 (5)
   * - ff_cold
     - -0.23, 0.23 (7)
     - +0.45, 0.45 (7)
     - +0.37, 0.37 (7)
   * - ff_hot_lowv
     - not run
     - -0.60, 0.60 (7)
     - -0.70, 0.70 (7)
   * - ff_reshigh_cold
     - not run
     - +0.54, 0.83 (3)
     - +0.39, 0.84 (3)
   * - ss_reslow_hot
     - not run
     - +0.09, 0.72 (5)
     - +0.01, 0.71 (5)

Code 7 turns from a droop into a rise slow and cold as the capacitor
shrinks, while fast and hot at 1.71 V, where its forward gain is lowest
(note 41), it still droops. The 2.2 um capacitor (about 10 fF) sets the
two ends near 0.6 and 0.7 dB. The largest rise above the band is then
2.09 dB (ss_cold), and every code and corner keeps 0.2 dB of flatness
margin. The code-7 droop at ff_hot_lowv that note 41 traced to the
forward gain is mended by the same trim, because the 32 fF that had set
the code-7 band edge low there was chosen for the lower codes' rise
(note 36), which the units now hold.

With 2.2 um ``make corners`` gives 52.7 degrees of differential margin
and 8.94 dB of gain margin at ss_cold, the worst corner (code 7).
With 2.0 um the sign-off run gave 52.0 degrees of differential margin
at ss_cold, against 56.4 degrees with 32 fF (``signoff run
signoff/tia.toml``, commit ca2cf39 with the branches of notes 40 to 43
merged), and IM3 at code 7 of -46.4 dBc at ss_hot, against -47.2 dBc.

IM3 at codes 5 and 6 was read from scratch copies of the im3 deck at
those codes (the deck of commit bb489e0, 5 ps step), at tt on the
extracted core: -35.86 and -42.13 dBc before the change (commit
bb489e0), and -36.86 and -42.69 dBc after it (commit ca2cf39, 2.0 um).
The damping leaves the lower-code intermodulation where it was (design
review, F33 and F34).

The planted fault ``edge_interlock`` ties the interlock input of the
bit-2 switch-gate NOR to ground. With the old 2.4 um switches it made
the switch gate lead its load gate by 86 ps at tt. The bit-2 bus now
drives eight 8 um switch gates, against 2.4 um before, so its own edge
is slow enough that the switch still turns on 59 to 174 ps after its
load device without the interlock (edge bench, the four corners,
commit ca2cf39), and the ``edge_fall`` row no longer catches the slip.
The fault stays in and is listed as a miss in ``signoff/pending``. The
same slip on bit 0, whose bus drives one unit, makes its switch lead by
86 to 205 ps at every corner, and it is planted as well
(``edge_interlock_bit0``).

The schematic core has no drawn capacitance, so with the trimmed
capacitor its code 7 rises 1.13 dB at tt (``signoff sim
signoff/tia.toml ac --corner tt --schematic``, the first run of ``make
datasheet``), against 0.53 dB extracted. The schematic view of the
drawn core is therefore no stand-in for the extraction on the code-7
band edge, and ``make datasheet`` goes on past that missed row.

Above the peaking row's range, code 0 at ff_cold climbs toward the
resonance of the photodiode capacitance with the bond wire near 6 to 7
GHz: 1.51 dB over its 100 MHz value at 6 GHz and 2.50 dB at 6.5 GHz,
where the ac sweep ends (``make corners``, circuits of commit 7299023).
At tt and slow the lower codes stay 2 to 12 dB under their 100 MHz
value there.

45. Magic without a home folder
-------------------------------

``make tia`` run with ``HOME`` unset stopped at the extraction: Magic
exited on signal 11 after "Switching to BOX tool." and the ac bench
wrote no raw file, so the target failed as it should. With ``HOME`` set
to an empty folder the same clean clone ran and wrote its plot.
``.ci/run`` already sets ``HOME`` to a new folder when it is empty or
missing, so CI is not affected.

46. Intermodulation of the lower codes
--------------------------------------

The gain control holds the output near the rated level, so the codes
below 7 carry the same 0.25 Vpp a tone at a larger photocurrent. Held
there, the as-built amplifier gave -28.0, -36.8 and -42.6 dBc at codes
4, 5 and 6 at tt, and -28.5 to -40.7 dBc slow, against -52.9 dBc at
code 7 (new ``im3_codes`` bench on the extracted core, circuits of
commit 8e9ee17).

**Mechanism.** A scratch copy of the im3 deck saved the inner nodes and
the device currents at each code (schematic core, tt, commit 8e9ee17).
The loop gain at 400 MHz is from the stab bench of ``make corners`` on
the circuits of commit 7299023.

.. list-table::
   :header-rows: 1

   * - Code
     - IM3 (dBc)
     - |T| at 400 MHz
     - First pair, DM a tone (mV)
     - Inputs, CM a tone (mV)
     - Tail VDS, least (mV)
     - Load devices, VDS at the crest (V)
     - Photodiode-side follower, least current (mA)
   * - 4
     - -28.3
     - 1.91
     - 75
     - 101
     - 73
     - 0.19
     - 0.32
   * - 5
     - -37.4
     - 2.61
     - 43
     - 80
     - 75
     - 0.23
     - 0.72
   * - 6
     - -43.2
     - 2.81
     - 28
     - 62
     - 87
     - 0.26
     - 1.23
   * - 7
     - -54.0
     - 2.78
     - 10
     - 26
     - 131
     - (off)
     - 1.72

The forward gain falls from 15 at code 7 to 2.3 at code 4 while the
loop gain stays near 2 to 3, so the inputs are no longer a virtual
ground. The first pair carries seven times the swing of code 7, and
because the single-ended photocurrent is half common mode, each input
moves by the photocurrent times half the feedback resistance (92 mV a
tone at code 4). The load devices are in deep triode and carry 62 to 83%
of the load conductance (1.34 mA of 2.17 mA at code 6). The photodiode
side's follower also sinks the whole photocurrent, 1.9 mA at the crest
of two tones at code 4, so at 3 mA its current fell to 0.32 mA.

Each element was then made linear alone in scratch copies of the cells
(schematic core, tt). Products add as phasors, so a product that
cancels part of another reads as a loss when removed.

.. list-table::
   :header-rows: 1

   * - Case
     - Code 4
     - Code 5
     - Code 6
     - Code 7
   * - as built
     - -28.3
     - -37.4
     - -43.2
     - -54.0
   * - load devices as resistors of their on-resistance
     - -26.8
     - -35.3
     - -42.2
     - -54.1
   * - feedback switches as 185 ohm resistors
     - -25.6
     - -34.4
     - -41.0
     - -55.7
   * - load devices and switches linear
     - -24.5
     - -32.8
     - -40.7
     - -55.8
   * - ideal stage-1 tail source
     - -29.5
     - -40.1
     - -46.0
     - -55.2
   * - follower sinks at 5 mA
     - -33.5
     - -40.9
     - -45.2
     - -57.4
   * - follower sinks at 7.5 mA
     - -34.8
     - -41.5
     - -45.7
     - -57.8

The load devices and the switches partly cancel the pair, so a poly
resistor in series with each load device, or a cut moved into stage 2,
which leaves the first pair's swing at the output over the whole forward
gain, would not help. The follower is the largest single term at code 4,
and with the followers at 4.5 mA the remainder splits between the
first pair, the tail and the switches. With the followers at 4.5 mA,
at tt an ideal tail took codes 5 and 6 from -40.6 and -45.1 to -43.6
and -48.8 dBc, and linear switches made them worse. At ss_cold the
order turns: the ideal tail left them at -36.4 and -42.6 dBc, linear
switches gave -39.8 and -44.6, and every stage-1 element and switch
made linear together gave only -39.7 and -45.3, because the pair then
carries the swing.

**Attempts.** Each attempt was run with the ac, stab, im3 and im3_codes
benches at the four sign-off corners. The table gives IM3 at codes 4, 5
and 6 in dBc, with the largest rise above the band (peaking row, at most
3 dB) and the smallest differential phase margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - As built (8e9ee17)
     - 1: followers at 4.5 mA
     - 2: and load devices of 26 and 40 um
     - 3: and switched degeneration, schematic
   * - tt
     - -28.0, -36.8, -42.6
     - -32.1, -39.6, -44.3 (1.11 dB, 57.5 deg)
     - -35.9, -42.4, -46.3 (2.42 dB, 57.6 deg)
     - -36.9, -44.8, -48.9 (2.27 dB, 56.2 deg)
   * - ss_cold
     - -28.5, -34.6, -40.7
     - -30.2, -36.1, -41.7 (2.07 dB, 53.8 deg)
     - -32.2, -37.6, -42.9 (3.46 dB, 47.4 deg)
     - -29.9, -35.9, -42.3 (2.47 dB, 53.2 deg)
   * - ss_hot
     - -29.0, -36.1, -40.7
     - -31.8, -38.1, -42.1 (0.55 dB, 59.8 deg)
     - -34.9, -40.4, -43.8 (1.69 dB, 60.0 deg)
     - -34.2, -42.0, -46.0 (1.93 dB, 59.6 deg)
   * - ff_cold
     - not run
     - -24.3, -33.1, -39.6 (1.25 dB, 61.3 deg)
     - -28.2, -36.2, -41.8 (1.77 dB, 61.6 deg)
     - -34.0, -40.4, -44.7 (2.64 dB, 59.3 deg)

IM3 at code 7 (im3 bench) read -55.9, -48.2, -47.9 and -57.1 dBc at tt,
ss_cold, ss_hot and ff_cold with attempt 1, within 0.03 dB of that with
attempt 2, and -55.1, -48.6, -47.8 and -54.8 dBc with attempt 3.

1. The follower sinks went from 30 to 45 bias units (4.5 mA), so the
   photodiode side keeps 2 mA at the crest of code 4. Code 7 gains as
   well (-55.9 against -52.9 dBc at tt, -47.9 against -46.4 at ss_hot),
   and the supply current at tt is 24.1 mA against the specification's
   25 mA. The larger follower VGS takes 6 to 16 mV from the supply
   margin (58.4 mV at ss_cold, against 50 mV), the differential gain
   margin falls 0.6 to 1.3 dB (8.73 dB at ss_cold), and code 0 rises 0.4
   to 0.6 dB. Every other row of ``signoff run signoff/tia.toml`` moved
   by less than 1.2 dB, 1.2 degrees or 9 mV against the CI run of commit
   8e9ee17. Adopted (extracted core, commit 772e073).
2. The load devices of bits 0 and 1 were narrowed from 32 and 50 um to
   26 and 40 um, so codes 4 to 6 keep more forward gain (extracted core
   redrawn, commit of the attempt not kept). Code 5 then rose 3.46 dB
   above the band at ss_cold with 47.4 degrees of margin. Not adopted.
3. Each pair half got its own half of the tail, with a chain of two
   resistors between the sources, 30 ohm for bit 0 and 40 ohm for bit
   1, each shorted by a 480 um LVT switch on its load gate (on while the
   bit is 1) and by a 200 um switch on ``fb2``, so that codes 0 to 3 and
   code 7 keep the pair undegenerated. The load devices of bits 0 and 1
   went to 14 and 22 um, so codes 4 to 6 keep their forward gain
   (schematic core with the followers of attempt 1, resistors ideal).
   Codes 5 and 6 gained 4 to 5 dB at tt and ss_hot, but at ss_cold,
   where the pair swings least and the switches most, nothing. Codes 0
   to 2 gained loop gain from the narrower loads and rose 1.9 to 2.4
   dB above the band at ss_cold, so bit 2's load would have to grow.
   The pair would also have to be redrawn with its sources apart. Not
   adopted.

The waveform of the ``im3_codes`` bench was read as well (CI run of
commit c58dbba, tt). The output common mode sits at 0.761 V at codes 4
to 6, and at code 4 the envelope and its differential mean at 100 ns
repeat those at 0 ns within 2.1 mV, so the record starts settled. At
code 4 the differential crest of the two-tone envelope is +0.277 and
-0.170 V, against +0.24 and -0.23 V at code 7, and the differential mean
moves 25 mV with the envelope. The photodiode side's output swings +72
and -118 mV and the other +158 and -95 mV, so at the low codes the output bends strongly in even order
under the single-ended drive. Codes 5 and 6 and ss_cold show the same
to a lesser or equal degree. How much of the IM3 comes from that
bending through second-order mixing was not measured.

Code 4 stays near -30 to -36 dBc in every attempt. The lower codes run
at a loop gain of 2 to 3 at 400 MHz, which their damping sets (notes 39
and 40), so the inputs follow the photocurrent and every element on
them sees tens of millivolts. A cut of the forward gain, wherever it is
made, does not change that swing. The row stays open with its best
figure in ``signoff/pending``.

47. Flatness fast and hot with high-value passives
--------------------------------------------------

With fast transistors, high-value resistors and capacitors, 85 C and
1.89 V (the crossing ``ff_reshigh_hot``, now in ``benches/design.toml``),
codes 2 and 3 fell 1.07 and 1.11 dB at 870 MHz from their 100 MHz
value, over the 1 dB limit, and codes 4 and 6 fell 0.97 and 0.99 dB
(``signoff sim benches/design.toml ac --corner ff_reshigh_hot``,
extracted core, circuits of commit 5ccd0ef). No code rose above its
100 MHz value in the band.

**Mechanism.** A scratch command bench (``build/scratch/mech.py``, not
committed) ran the block deck of ``benches/model_blocks.sp`` at 100
points a decade from 30 MHz to 3 GHz, and a scratch script reduced it
to the forward gain A and the feedback admittance Yf a side with
``lestia.model.physical_parameters``. It then rebuilt the closed loop
with the photodiode and load of ``benches/frontend.inc``, which
reproduces the ac bench within 0.01 dB at every code and corner run.
The runs are ``signoff sim`` with a scratch copy of
``benches/design.toml`` that adds three corners: ``ff_hot`` (typical
passives, 85 C, 1.89 V), ``ff_reslow_hot`` and ``tt_reshigh_hot``
(extracted core, circuits of commit 5ccd0ef). The table gives the fall
at 870 MHz, A at 100 and 870 MHz with its phase at 870 MHz, the
resistance and capacitance of Yf at 100 MHz, and the rise of abs(Yf)
from 100 to 870 MHz, which is the fall of 1/Yf.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Fall at 870 MHz (dB)
     - abs(A) at 100, 870 MHz, phase at 870 MHz (deg)
     - Yf at 100 MHz (ohm, fF)
     - Rise of abs(Yf) to 870 MHz (dB)
   * - ff_reshigh_hot, 2
     - -1.07
     - 1.35, 1.31, -30.1
     - 130, 553
     - +0.93
   * - ff_reshigh_hot, 3
     - -1.11
     - 1.87, 1.82, -31.7
     - 160, 480
     - +1.03
   * - ff_reshigh_hot, 7
     - -0.64
     - 13.61, 10.71, -60.7
     - 1705, 50
     - +0.87
   * - ff_reshigh_cold, 2
     - -0.85
     - 1.90, 1.86, -26.9
     - 118, 615
     - +0.87
   * - ff_reshigh_cold, 3
     - -0.88
     - 2.64, 2.57, -28.5
     - 145, 533
     - +0.97
   * - ff_reshigh_cold, 7
     - +0.33
     - 19.64, 15.98, -55.2
     - 1618, 49
     - +0.75
   * - ff_cold, 2
     - -0.08
     - 1.71, 1.68, -23.8
     - 93, 444
     - +0.32
   * - ff_cold, 3
     - -0.07
     - 2.33, 2.29, -25.2
     - 114, 387
     - +0.36
   * - ff_cold, 7
     - +0.36
     - 13.12, 11.58, -45.1
     - 1219, 45
     - +0.37
   * - ff_hot, 3
     - -0.61
     - 1.75, 1.70, -30.0
     - 144, 410
     - +0.66
   * - tt_reshigh_hot, 3
     - -0.65
     - 2.58, 2.48, -35.0
     - 167, 440
     - +1.01
   * - tt, 3
     - -0.11
     - 2.82, 2.73, -32.5
     - 150, 359
     - +0.61

At codes 2 and 3 four units of bit 2 are on (the units are on while
their bit is 0). Each unit is 467 ohm of poly bypassed by its MIM
capacitor, in series with its switch, so Yf carries a capacitance of
about the unit capacitor times the square of the poly share, and its
time constant is the poly times the MIM. At the high passive corner
both rise, and abs(Yf) of code 3 rises 1.0 dB from 100 to 870 MHz,
with either transistor corner and at either temperature, against 0.6
dB at tt and 0.36 dB at ff_cold. The closed loop adds a rise of its
own to the fall of 1/Yf, from the phase lag of A and the input
capacitance: 0.50 dB at code 3 at tt, 0.36 dB at tt_reshigh_hot, 0.29
dB at ff_cold, but 0.09 dB at ff_reshigh_cold and -0.08 dB at
ff_reshigh_hot, where A is lowest (1.82 at 870 MHz) and lags least. The
droop is therefore the units' time constant at the high passive corner,
left uncovered by the fast and hot forward amplifier.

Taking one parameter at a time from another corner into the rebuilt
loop of ff_reshigh_hot gives the share of each (fall at 870 MHz, dB).

.. list-table::
   :header-rows: 1

   * - Taken from
     - Code 2
     - Code 3
     - Code 7
   * - none
     - -1.07
     - -1.11
     - -0.63
   * - Yf of ff_cold
     - +0.14
     - +0.13
     - +1.77
   * - Yf of ff_hot
     - -0.48
     - -0.49
     - +0.44
   * - Yf of ff_reshigh_cold
     - -0.87
     - -0.94
     - -0.15
   * - Yf of tt_reshigh_hot
     - -1.10
     - -1.11
     - -0.78
   * - A of tt_reshigh_hot
     - -0.67
     - -0.70
     - +0.18
   * - A of ff_reshigh_cold
     - -0.97
     - -1.00
     - -0.06
   * - A of ff_cold
     - -1.17
     - -1.22
     - -1.92

The feedback admittance of typical passives alone takes code 3 from
1.11 to 0.49 dB, and that of tt transistors with the same passives
changes nothing, so the passives set Yf's share. The forward gain of tt
at the same passives and temperature takes 0.4 dB off. The input
admittance and output impedance each move the fall by under 0.05 dB at
codes 2 and 3.

**Remedy.** The unit capacitors were set for the rise of the lower
codes above the band slow and cold (notes 39, 40), with nominal
passives in view. Their sizes were scanned on edited copies of the
extracted netlist (the MIM sizes of the unit capacitors changed, the
wiring left as drawn), with the ac bench at the four corners and the
three crossings besides ``ff_reshigh_hot`` (``signoff sim`` with a
scratch configuration whose ``tia_core`` is the edited netlist,
circuits of commit 5ccd0ef). The table gives the worst flatness with
its code; the peak column is the largest rise over 870 MHz to 6 GHz,
which is ss_cold code 3 in every row. The stage-2 bypass was tried at
0.39 and 1.35 pF as well, against 0.8 pF.

.. list-table::
   :header-rows: 1

   * - Capacitor sides, bits 0, 1, 2 (um)
     - ff_reshigh_hot
     - ff_reshigh_cold
     - ss_cold
     - ss_reslow_hot
     - tt
     - Peak (dB)
   * - 7.0, 7.0, 8.5 (as built)
     - 1.107 (3)
     - 0.881 (3)
     - 0.473 (6)
     - 0.671 (5)
     - 0.467 (7)
     - 2.07
   * - 7.0, 7.0, 8.0
     - 0.994 (6)
     - 0.686 (2)
     - 0.473 (6)
     - 0.671 (5)
     - 0.467 (7)
     - 2.14
   * - 7.0, 7.0, 7.5
     - 0.994 (6)
     - 0.557 (4)
     - 0.473 (6)
     - 0.671 (5)
     - 0.467 (7)
     - 2.28
   * - 6.5, 6.5, 8.5
     - 1.108 (3)
     - 0.881 (3)
     - 0.586 (6)
     - 0.741 (5)
     - 0.467 (7)
     - 2.07
   * - 6.5, 6.5, 8.0
     - 0.895 (3)
     - 0.676 (3)
     - 0.586 (6)
     - 0.741 (5)
     - 0.467 (7)
     - 2.14
   * - 6.5, 7.0, 7.5
     - 0.917 (4)
     - 0.506 (2)
     - 0.586 (6)
     - 0.671 (5)
     - 0.466 (7)
     - 2.28
   * - 6.0, 7.0, 7.5
     - 0.865 (4)
     - 0.486 (3)
     - 0.690 (6)
     - 0.671 (5)
     - 0.523 (6)
     - 2.28
   * - 6.5, 6.75, 7.5
     - 0.859 (4)
     - 0.506 (2)
     - 0.586 (6)
     - 0.707 (5)
     - 0.466 (7)
     - 2.28
   * - 6.5, 6.5, 7.5
     - 0.831 (6)
     - 0.506 (2)
     - 0.586 (6)
     - 0.741 (5)
     - 0.466 (7)
     - 2.28
   * - 6.25, 6.75, 7.5 (adopted)
     - 0.832 (4)
     - 0.491 (2)
     - 0.639 (6)
     - 0.707 (5)
     - 0.473 (6)
     - 2.28
   * - 6.5, 6.75, 7.25
     - 0.859 (4)
     - 0.446 (4)
     - 0.586 (6)
     - 0.707 (5)
     - 0.466 (7)
     - 2.35
   * - 6.25, 6.75, 7.75
     - 0.832 (4)
     - 0.579 (3)
     - 0.639 (6)
     - 0.707 (5)
     - 0.473 (6)
     - 2.21
   * - as built, bypass 1.35 pF
     - 1.155 (3)
     - 0.925 (3)
     - 0.385 (6)
     - 0.620 (5)
     - 0.364 (7)
     - 2.20
   * - as built, bypass 0.39 pF
     - 1.058 (3)
     - 0.838 (3)
     - 0.571 (7)
     - 0.713 (5)
     - 0.554 (7)
     - 2.17

Each code runs between a fall at ``ff_reshigh_hot`` and a rise slow: code
4 from -0.83 to +0.49 dB (ss_reslow_hot), code 5 from -0.65 to +0.71
dB (ss_reslow_hot) and code 6 from -0.75 to +0.64 dB (ss_cold), with the
adopted sizes. A smaller capacitor moves a code's whole span up, so the
sizes centre each span, and no size brings the worst under about 0.8
dB. The bypass moves every corner the same way and does not narrow the
span. The adopted sizes leave IM3 at codes 4 to 6 within 0.1 dB (-32.1,
-39.6 and -44.2 dBc at tt, ``im3_codes`` on the edited netlist) and
raise the differential gain margin by 0.2 to 0.8 dB at every corner
(stab bench, same netlist).

Code 7 has every unit off, so its figures do not move: with a 90 uA
reference, fast transistors, low-value passives, 85 C and 1.89 V, it
still falls 1.034 dB at 870 MHz (``signoff sim`` of the ac bench with
``--at iref_dc=90u`` at ``ff_reslow_hot``, drawn core of commit
f4b0c77).

The drawn core of commit f4b0c77 takes the new sizes in
``layout/core.py`` (``FEEDBACK["unit_cap"]``, now one size a bit).
``signoff run signoff/tia_core.toml`` ends in SIGNOFF PASS (DRC, LVS,
extraction, ``core_gain`` and the ``stage2_gates_crossed`` fault), and
the core measures 39,030 um2.

``make corners`` on the circuits of commit f4b0c77 (extracted core)
gives the worst flatness at each corner below, with its code. Against
the circuits of commit 772e073, only the flatness, the rise above the
band and the differential gain margin moved by more than 2%, or by more
than 0.05 where that is larger, in the corner table outside the
reference-current runs (gain margin 9.29 dB worst at ss_cold, against
8.73 dB). At ``ff_reshigh_hot`` code 0 has no
loop crossover (its loop gain peaks at -1.7 dB), as at ff_hot_lowv, and
the oppoint bench (schematic, same circuits) puts the bias block's
replica cascode 5.6 mV inside triode and the common-mode amplifier's
input devices at 41.5 and 44.5 mV over their saturation voltages. These
are listed under ``crossings`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flatness (dB, code)
     - Rise over 870 MHz to 6 GHz (dB, code)
   * - tt
     - 0.479 (6)
     - 1.34 (3)
   * - ss_cold
     - 0.643 (6)
     - 2.33 (3)
   * - ss_hot
     - 0.394 (5)
     - 0.77 (3)
   * - ff_cold
     - 0.358 (7)
     - 1.14 (3)
   * - ss_reslow_hot
     - 0.709 (5)
     - 1.96 (3)
   * - ff_reshigh_cold
     - 0.477 (2)
     - 0.34 (7)
   * - ff_reshigh_hot
     - 0.826 (4)
     - none, -0.43 (0)
   * - ff_hot_lowv
     - 0.574 (7)
     - none, -0.03 (0)
