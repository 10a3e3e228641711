.. ------------------------------------------------------------------
.. design_notes.rst    design failures met while building lestia
.. ------------------------------------------------------------------

=====================
lestia design notes
=====================

Each note gives a failure met while the first cut was built, what
caused it and how it was fixed. The figures come from single-bench runs
(``signoff sim signoff/tia.toml BENCH --corner CORNER``) on the
schematic, or from scratch decks with the same cells, as each note says.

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
