.. ------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ------------------------------------------------------------------

========================
lestia design review
========================

1. Findings
===========

The plan was reviewed twice before design work, by reading and hand
calculation. The table below keeps each finding, its severity, the fix
taken and the run that covers it. Unless a row says otherwise, the
result is from ``signoff run signoff/tia.toml`` in the clean-clone run
of ``.ci/run`` at commit 4fe48a6 on the development machine, schematic,
over the corners tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1 Loop crossover inside the band
     - tt, code 7: stage-2 and follower poles near 3.5 GHz leave 42 degrees
       and +4 dB at 870 MHz.
     - high
     - Stage-2 pole at 6.7 GHz into the followers (100 ohm loads, scratch
       AC run at tt), cascoded first stage, 19 fF across each feedback
       resistor.
     - ``stab`` and ``ac``, every code: crossover 965 MHz at tt code 7,
       worst margin 53.2 degrees (ss_cold), worst flatness 0.89 dB
       (ss_cold). Met.
   * - R2 Code 0 above 42 dBohm slow
     - ss_cold, code 0: weak switches give about 45 dBohm.
     - high
     - LVT switches in an isolated p-well tied to the output side, unit
       of 2 um sized at ss_cold.
     - ``ac`` ``zt_c0_db``: 39.1 dBohm at ss_cold, 38.4 at ss_hot. Met.
       The ss/res-low crossing is not run yet (pending ``crossings``).
   * - R3 Common-mode bleed on the stage-2 drains
     - ss_cold, IM3 level: bleeds in triode give about -30 dBc.
     - high
     - The common-mode loop drives a PMOS on the shared top node; the
       stage-2 tail is a fixed mirror.
     - ``headroom``: ``cmctl`` at least 605 mV from either rail, output
       common-mode error under 4 mV. ``stab`` ``pm_cm_deg``: 51.3 degrees
       worst. ``im3`` is still missed, for another cause (case 1 below).
   * - R4 Input capacitance budget omitted the input pair
     - tt and ss_hot, code 7: Cin near 1.1 pF droops 870 MHz by 1 dB.
     - high
     - Cascodes remove the Miller multiplication of the input Cgd.
     - ``ac`` ``cin_pf`` (Im(Yin)/omega at 500 MHz, outputs at AC
       ground): 0.40 pF at tt. Flatness at ss_hot 0.68 dB. Met.
   * - R5 Lowest damping slow and cold
     - ss_cold, code 7: forward gain near 12 peaks 1.1 dB at 870 MHz.
     - high
     - Feedback capacitor chosen over all four corners.
     - ``ac`` ``flat_c7_db`` at ss_cold 0.54 dB; ``stab`` code 7 at
       ss_cold 53 degrees or more. Met. The ff/res-high crossing is not
       run yet (pending ``crossings``).
   * - R6 Start-up figure can pass an unsettled state
     - ss_hot: 17 to 19 us time constants; a trace judged on its last
       sample passes while unsettled.
     - medium
     - ``settle_us`` against the deck's own operating point, under 1 mV
       of drift over the last 20 us of 300 us.
     - ``startup``: 78.8 us worst (ss_hot). Library tests on a trace 30 mV
       short and a flat trace at a wrong level: both raise (``pytest``,
       29 passed).
   * - R7 Operating point not shown by any figure
     - ff_cold: ``cmctl`` at a rail or a device in triode passes every row.
     - medium
     - ``headroom`` bench with ``vdd_margin_mv``, ``vcm_err_mv`` and
       ``cmctl_rail_mv``; a loop gain that never crosses 0 dB fails.
     - ``headroom``: 56.5 mV margin worst (ss_cold). Library test on a loop
       gain below unity raises. The stab bench failed on codes 0 to 2 of
       an earlier cut for this reason (design notes, section 6).
   * - R8 Photodiode bias sequencing
     - Supply up, then 3.3 V bias in 1 us: the inputs peak near 3.9 V.
     - medium
     - The bias must not move faster than 1 V/ms (README, section 4).
     - ``startup`` late-bias variants: 1 us ramp moves the inputs 2.86 V
       at tt, 1 V/ms ramp 14 mV.
   * - R9 Input common-mode swing overestimated
     - Information: the common-mode swing is 22 to 35 mV a tone.
     - info
     - None needed.
     - Scratch run of the ``im3`` deck at tt that also saves the inputs:
       87 mV peak to peak of input common mode for the two tones together.
   * - R10 Replica fixes current, not voltage
     - Information: the tail voltage follows the poly corner.
     - info
     - None needed.
     - ``headroom`` ``vcm_v``: 0.683 V at tt, 0.757 V at ss_cold.
   * - Case 1 Stage 2 steers almost all its tail at the IM3 level
     - ss_cold, code 7: 0.147 V a side of stage-2 swing against 0.15 V of
       RL2 drop.
     - high
     - Stage 2 raised to 3.8 mA so RL2 drops 0.18 V at ss_cold, the most
       that keeps ``vdd_margin_mv`` above 50 mV there. Not fixed.
     - ``im3``: -32.0 dBc at tt, -37.1 at ss_cold, -32.4 at ss_hot.
       Missed, listed in ``signoff/pending`` (design notes, section 8).
   * - Case 2 The assembled core is never checked as one layout
     - Two crossed wires between drawn leaves pass every leaf LVS and
       latch the amplifier.
     - high
     - The drawn core is to be one cell holding both gain stages and both
       feedback networks, checked and extracted as one layout and used in
       ``tia`` for every extracted row.
     - Not built yet; listed as ``core_layout`` in ``signoff/pending``.
   * - Case 3 Bias sequence puts about 3 V on the input gates
     - Supply off, bias to 3.3 V in 1 us: the inputs reach about 3 V.
     - high
     - The bias must not move faster than 1 V/ms, with the supply on or
       off. The switch wells are tied to the output side.
     - ``startup`` unpowered variants at tt: 1 us ramp gives 2.82 V from
       input gate to source or drain, 1 V/ms gives 15 mV. Held, and kept
       as the project row ``bias_ramp_oxide`` (at most 1.8 V, every
       corner).

2. Commands
===========

The results above come from the commands below, run from the project
root.

.. list-table::
   :header-rows: 1

   * - Command
     - Covers
   * - ``signoff run signoff/tia.toml``
     - every row at every corner, and the planted faults
   * - ``python3 -m pytest -q``
     - the measurement library tests
   * - ``signoff sim signoff/tia.toml startup --corner tt``
     - the bias sequencing variants alone
