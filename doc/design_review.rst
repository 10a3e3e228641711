.. ------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ------------------------------------------------------------------

========================
lestia design review
========================

1. Findings on the plan
=======================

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

Case 1 was superseded by finding F1 below, and case 2 was closed by the
drawn core (section 2, last row).

2. Findings on the first cut
============================

The first cut was reviewed as built, and revision 2 of the plan was
reviewed against the specification. The table below keeps each finding,
its severity, the fix and the run that covers it. Unless a row says
otherwise, the result is from the ``make corners`` run recorded in
``doc/corners.rst`` (circuits, layout and benches of commit 10b15e3),
with the core extracted, over the four sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - F1 IM3 limited by the stage-2 drop
     - tt, code 7: 0.19 V across the stage-2 loads and 0.33 V across the
       top device give -32.0 dBc.
     - high
     - The common-mode loop drives the stage-2 tails and the loads return
       to ``vdd``, so the drop follows the headroom. The pair is
       degenerated with a bypass capacitor (design notes, sections 13 to
       16).
     - ``im3``: -48.3 dBc at tt, -45.8 at ss_hot, met. -44.2 at ss_cold,
       missed by 0.8 dB (schematic -45.2), listed in ``signoff/pending``.
       Stage-2 drop 0.253 V at ss_cold, 0.384 V at ss_hot, 0.528 V at tt
       (``oppoint``, schematic).
   * - F2 The bench took 11% of the reference
     - Every corner: 100 kohm across the 100 uA source.
     - high
     - 10 Mohm across the source; the current is the deck parameter
       ``iref_dc``.
     - Every row is run with the corrected source. The headroom, stab
       and im3 benches at 90 and 110 uA: the supply margin is 46.9 mV at ss_cold with 110 uA, under
       its 50 mV limit, code 0 has no loop crossover at ff_cold with
       90 uA, and IM3 misses at ss_cold with both currents and at ss_hot
       with 90 uA (-44.99 dBc). Listed in ``signoff/pending`` (design
       notes, section 29).
   * - F3 The stage-1 replica had no cascode
     - tt, 1.70 to 1.90 V: stage-1 current +16.9%.
     - medium
     - Replica cascode with its gate on ``vdd`` and a follower to the
       replica gate; wider reference diode (design notes, section 11).
     - ``signoff sim benches/design.toml oppoint --corner tt --schematic
       --at vdd=1.70,1.90``: +5.0%. The bias mirror keeps at least
       322 mV above saturation (ss_cold).
   * - F4 Devices out of saturation, and no row judged it
     - Every corner: the common-mode amplifier tail in triode.
     - medium
     - PMOS-input common-mode amplifier; rows ``vcm_error`` (within
       10 mV) and ``cmctl_rail`` (at least 100 mV) at every corner
       (design notes, section 12).
     - Worst output common-mode error -2.27 mV (ss_hot), ``cmctl`` at
       least 850 mV from a rail, met. Every tail and mirror device keeps
       at least 65 mV above saturation at the four corners and the three
       crossings (design notes, section 12, ``oppoint``, schematic).
   * - F5 Falling code bits passed through unstable states
     - tt, falling bit: the switch turned on 120 ps before its load;
       loads at 7 with switches at 6, 3, 0 leave 23, -13 and -25 degrees.
     - high
     - Break-before-make driver (design notes, section 21); the tran
       bench also steps 7 to 0 and 4 to 3; rows ``edge_fall`` and
       ``edge_rise``; planted fault ``edge_interlock``.
     - Smallest gap 134 ps falling and 259 ps rising (ff_cold), met.
       Smallest step both ways 1.50 dB (ss_hot), met. ``stab_states`` at
       tt: every state the driver allows keeps 82.3 degrees (schematic).
   * - F6 Stability judged at the first crossing from 1 MHz
     - tt, codes 0 and 1: crossings near 80 and 200 kHz.
     - medium
     - The stab bench sweeps from 10 kHz and reports the worst of every
       downward crossing.
     - Library tests on two crossings of unequal margin in both orders
       pass (``python3 -m pytest -q``). Code 0 at tt has two crossings,
       at 265 kHz (176 degrees) and near 1 GHz.
   * - F7 A generated-case test failed on another host
     - A clean clone on a second machine: byte comparison of floats.
     - medium
     - Parsed values compared within a relative tolerance of 1e-9.
     - ``python3 -m pytest -q`` in the clean-clone CI run.
   * - F8 Supply current over 25 mA
     - tt, loads on ``vdd`` with 100 ohm: 25.2 to 26.7 mA estimated.
     - high
     - Followers at 3 mA, stage 2 sized for the tt headroom.
     - ``idd``: 20.8 mA at tt, met; 25.9 mA at ff_cold, printed.
   * - F9 A second stable state with the loads on ``vdd``
     - tt, code 7: stage 2 off, outputs near 1.2 V.
     - high
     - LVT escape devices from each stage-2 drain to its pair source,
       gated by ``cmctl`` (design notes, section 18); row ``recovery``.
     - ``startup``: start from the high state, a 10 us supply dip and a
       1 us bias step each return within 107.0 us (ss_hot),
       met.
   * - F10 Forward-biased follower wells cost the code-7 margin
     - ss with res low at 85 C: code 7 near 60.0 dBohm.
     - medium
     - No well bias; degenerated second pair.
     - ``ac`` at ss_reslow_hot: 61.04 dBohm at code 7, at least 1 dB
       over the limit.
   * - F11 Plan numbers disproved by the first cut
     - Information.
     - info
     - None needed.
     - ``headroom`` ``vcm_v`` and the ``oppoint`` bench.
   * - F12 Second harmonic from the single-ended drive
     - Information: the stretch HD2 row.
     - info
     - None; a balanced photodiode connection is a candidate mode.
     - ``hd2_balanced`` at tt: -87.3 dBc with the photocurrent split into
       equal and opposite halves, against -27.6 dBc single-ended (mean of the 100 samples of ``make mismatch``, schematic).
   * - Case 2 of the plan review, the core never checked as one layout
     - Two crossed wires between drawn leaves pass every leaf LVS.
     - high
     - ``tia_core`` is drawn and checked as one layout and simulated from
       its extraction in every row.
     - ``signoff run signoff/tia_core.toml``: DRC clean in Magic and
       KLayout, LVS match. The planted fault ``stage2_gates_crossed``
       crosses the stage-1 to stage-2 wires and fails LVS.

3. Findings on revision 3
=========================

The drawn core and revision 3 of the plan were reviewed, and the
current-source tail of revision 3 was reviewed again before it was
built. The table below keeps each finding, its severity, the fix and
the run that covers it. Unless a row says otherwise, the result is from
``signoff run signoff/tia.toml`` at commit 87e8a2c, with the core
extracted, over the four sign-off corners (README, section 3).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - F13 Compression in the low band
     - tt, code 7, 62.5 MHz at the rated level: 1.37 dB low, HD3 -16.0
       dBc (extracted), 0.32 Vpp of input common mode.
     - high
     - Current-source stage-1 tail with forward well bias on the pair,
       the replica and the followers (design notes, note 34).
     - ``lowband`` rows ``lowband_compression``, ``lowband_hd3`` and
       ``lowband_im3``: compression 0.024 dB worst (ss_hot), HD3 -53.2 dBc and IM3 -47.9 dBc worst (ss_hot). Met.
   * - F14 Common-mode loop margin at a crossing
     - ff with res high at -40 C, 110 uA: 41.8 degrees, 2.1 dB of gain
       margin.
     - high
     - The tail removes the positive common-mode path. The stab bench
       prints the gain margin of both loops, and ``make corners`` runs
       90 and 110 uA at the crossings.
     - ``gm_cm`` row: 16.3 dB worst (ss_hot); ``pm_cm`` 76.5 degrees worst (ff_cold). Met. At ff with res high at -40 C with
       110 uA (``make corners`` at commit 1607d4f) ``gm_cm`` is 17.0 dB and
       ``pm_cm`` 75.0 degrees; ``pm_dm`` is 45.6 degrees there.
   * - F15 Differential resonance near 8 GHz hidden by the sweep
     - ff with res high at -40 C, 110 uA: +0.05 dB at 8.15 GHz.
     - high
     - 200 points a decade from 2 to 15 GHz, and a refusal of any step
       whose phase turns over 45 degrees near unity. Six 100 ohm units
       at each input-pair gate (17 ohm) damp the input resonance, which
       over the new tail had become a common-mode oscillation near 9.7
       GHz (note 35).
     - ``gm_dm`` row: 9.5 dB worst (tt); ``pm_dm`` 56.4 degrees worst (ss_cold). Met. Scratch stab at ff with res high at
       -40 C and 110 uA, 5 MHz steps: common-mode peak -16.4 dB,
       differential -11.3 dB (schematic).
   * - F16 Out-of-band peaking of codes 0 to 6
     - Codes 0 to 6 rise 5 to 7 dB between 2 and 3.5 GHz.
     - medium
     - None yet; the ac bench prints the peaking of every code.
     - ``peaking`` row: 6.68 dB at ff_cold, code 3 worst. Missed and listed in
       ``signoff/pending``.
   * - F17 IM3 at the hot slow corners set by the common mode
     - ss with res low at 85 C: -42.9 dBc (extracted).
     - medium
     - Current-source tail (note 34).
     - ``im3`` row: -47.2 dBc worst (ss_hot), -53.2 at tt. Met, and taken off the pending list. At the crossing ss_reslow_hot it
       reads -45.6 dBc and at ff_hot_lowv -47.0 dBc (``make corners`` at
       commit 1607d4f).
   * - F18 No stability bench for the replica loop
     - Replica, cascode and level shift form an unjudged loop.
     - low
     - ``bias_loop`` bench, a copy of the bias block opened at the level
       shift gate, kept equal to the cell by a library test.
     - ``pm_bias`` row: 63.7 degrees worst (ff_cold). Met.
   * - F19 Input-pair gate resistance not in any netlist
     - Fingers contacted on one side, about 8 ohm a side unmodelled.
     - low
     - Gates contacted at both ends of every finger; the 17 ohm gate
       resistors are drawn devices in the netlist.
     - ``noise`` row: 7.73 pA/rtHz worst (ss_hot), 6.91 at tt. Met.
   * - F20 Uneven steps between codes
     - 2.1 to 10.8 dB at tt.
     - information
     - None in this revision.
     - ``tran`` ``step_min_db``: 1.60 dB worst (ss_cold). No row judges the evenness.
   * - F21 Ideal-tail bounds without headroom cost
     - ss_cold: a real tail raises ``vcm`` and the whole stack.
     - high
     - Stacks written line by line before drawing (note 34), forward
       well bias, wide tail device at 0.19 V.
     - ``headroom`` row: 65.0 mV at ss_cold. Met. Saturation margins at least
       53.8 mV at the four corners (oppoint, schematic).
   * - F22 A local loop on the resistor tail
     - The loop needs a current reversal that nothing tied to ``vss``
       can give.
     - high
     - Not used.
     - None.
   * - F23 A replica with a copied tail source
     - ``vcm`` set by the mismatch of two sources in series.
     - high
     - The replica keeps a resistor tail of 18 units; the main tail is
       a mirror.
     - ``vcm_error`` row: -2.4 mV worst (ss_hot); the new rows ``vcm_tt`` to ``vcm_ff_cold`` hold ``vcm`` within 25 mV of 0.763, 0.840, 0.804 and 0.725 V. Met.
   * - F24 ``vcm`` moves the code-0 switches
     - ss_cold code 0 rises 0.3 dB for each 10 mV of ``vcm``; ff_cold
       loses its code-0 crossover.
     - medium
     - Stage 1 at 4.3 mA, switch units of 2.4 um, loads of 32, 50 and
       78 um, 32 fF of feedback capacitance and a 3.2 pF stage-2 bypass
       (note 36).
     - ``zt_bottom`` row: 40.61 dBohm at ss_cold. Met; ``pm_dm`` row: 56.4 degrees worst, with a code-0 crossover at ff_cold. Met.
       At ff_hot_lowv code 0 still has no crossover (its loop gain peaks
       at -1.7 dB), listed under ``crossings``.
   * - F25 A forward-path pole for the 8 GHz resonance
     - 7 to 12 degrees lost at the crossover.
     - medium
     - Loss at the input-pair gates instead.
     - ``flatness`` row: 0.936 dB worst (tt). Met.

4. Findings on the current-source tail and the damping plan
============================================================

The landed current-source tail was examined from a clean-clone CI run,
``make corners`` and scratch runs (F26 to F29), and the plan for the
damping of every code and the linearity of the lower codes was read
against its runs (F30 to F34). F35 and F36 come from later issues.
The table below keeps each finding, its severity, the fix and the run
that covers it. Unless a row says otherwise, the result is from
``make corners`` at commit 7299023 (``doc/corners.rst``), with the core
extracted, over the four sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - F26 The lower codes underdamped above the band
     - Code 3 rose 5.26 dB at tt, 6.68 dB at ff_cold and 8.2 dB at
       ff_reshigh_cold, and the flatness was 0.936 dB at tt.
     - high
     - Each feedback unit is a poly resistor with its own capacitor, in
       series with a switch that carries about 30% of it (notes 39, 40
       and 44).
     - ``peaking`` row: 2.09 dB worst (ss_cold). Met. ``flatness`` row:
       0.60 dB worst (ss_cold), 0.2 dB of margin kept. ff_reshigh_cold rises
       0.39 dB and its flatness is 0.84 dB.
   * - F27 The code-7 band edge sags hot
     - ff_hot_lowv, code 7 fell 1.21 dB at 870 MHz.
     - high
     - Cause measured: the forward gain is lowest at ff and hot, and the
       32 fF chosen for the lower codes set the band edge. The fixed
       capacitor is now about 10 fF (notes 41 and 44).
     - ac at ff_hot_lowv: code 7 falls 0.70 dB. Met within 1 dB.
   * - F28 Short perimeters drop the wells' junction current
     - The wide devices drew no body current on the schematic.
     - medium
     - Whole perimeters on every multi-finger device and ``xm12`` (note
       34).
     - oppoint bench, schematic: the pair's well draws 8.17 uA at ss_hot
       and 5.77 uA at ff_hot_lowv, and the stage-1 tail keeps 40.8 mV
       over its saturation voltage at ss_hot, under the 50 mV aim
       (listed in ``signoff/pending``).
   * - F29 CI at its time limit
     - 30 min 38 s and 186 CPU minutes on 8 cores.
     - medium
     - Shorter steps and records in the im3, hd2, tran and lowband
       benches, one reset a code in stab, and an edge bench of its own
       for the gate-order rows and their fault (note 42).
     - Clean-clone ``.ci/run`` at commit 91bac71 on 8 cores: 10 min 23 s
       and 67 CPU minutes (user time of ``time bash .ci/run``). Met.
   * - F30 A capacitor switched with each unit tracks only at tt
     - A switch-only unit is 1.7 times stronger at ff_cold and 1.3 times
       weaker at ss_cold than at tt.
     - high
     - Poly carries about 70% of each unit, so the unit's zero moves
       little with the transistor corner (see F35 for the passive
       corner).
     - ac at ff_cold and ss_hot, every code: 1.51 and 0.63 dB
       of rise, 0.37 and 0.40 dB of flatness. Met.
   * - F31 The stage-2 bypass zero lifts the gain at the peaks
     - Code 3 at tt: 1.6 pF took 0.8 dB off the rise and added 0.1 dB of
       flatness.
     - medium
     - A(f) measured at codes 0, 3, 6 and 7 with 3.2 and 1.6 pF (note
       39). The bypass is 0.8 pF, its zero near 8 GHz, and the unit
       capacitors hold the slow and hot droop it had cured.
     - Note 39 and note 40, attempt table.
   * - F32 Off branches add capacitance to code 7
     - A branch of about 27 fF off would deepen the code-7 droop hot.
     - medium
     - The fixed capacitor was trimmed on the extracted core against
       the 20 fF that the drawn off units add (note 44).
     - ac at ff_hot_lowv: code 7 falls 0.70 dB. Met within 1 dB.
   * - F33 The feedback switch as one cause of lower-code IM3
     - Code 6 at tt, the switch alone at least about -40 dBc.
     - medium
     - The switch now carries about 30% of each unit and sits on the
       input side. Made linear alone, it leaves codes 4 to 6 1.9 to 2.7
       dB worse at tt, since its product partly cancels the first
       pair's, and 2.3 to 3.4 dB better at ss_cold (note 46). The
       followers now sink 4.5 mA, which was the largest single term at
       code 4. Codes 4 to 6 stay open (``im3_codes``, pending).
     - im3_codes on the extracted core: -32.1, -39.6 and -44.3 dBc at
       codes 4 to 6 at tt, worst -30.2 dBc (code 4, ss_cold), against
       -28.0 to -42.6 dBc before (note 46).
   * - F34 Switched degeneration modulated by the tail
     - Code 5, a triode array between the sources moves 5 to 7% a tone.
     - medium
     - No switched stage-1 degeneration is built. The third attempt of
       note 46 put poly between split tails, shorted by wide switches
       at code 7 and below code 4, on the schematic alone.
     - That attempt gained 4 to 5 dB at codes 5 and 6 at tt and ss_hot
       and nothing at ss_cold (note 46).
   * - F35 Unit time constants at the high passive corner
     - ff_reshigh_hot, codes 2 and 3 fell 1.07 and 1.11 dB.
     - high
     - Unit capacitors resized to 6.25, 6.75 and 7.5 um (note 47).
     - ``make corners`` at f4b0c77: 0.83 dB worst (code 4). Met.
   * - F36 Figures beyond their conditions
     - 90 uA: code 7 fell 1.03 dB (ff, low passives, 85 C). Supply-off
       oxide: 100 uA flowed into ``iref``.
     - medium
     - Datasheet, README and ``signoff/pending`` name both conditions.
     - Scratch ac, 90 uA, f4b0c77. Listed.

5. Commands
===========

The results above come from the commands below, run from the project
root.

.. list-table::
   :header-rows: 1

   * - Command
     - Covers
   * - ``signoff run signoff/tia.toml``
     - every row at every corner, and the planted faults
   * - ``signoff run signoff/tia_core.toml``
     - DRC, LVS and extraction of the core, its own row and the layout
       fault
   * - ``make corners``
     - every bench at the four corners, the crossings and the two
       reference currents (``doc/corners.rst``)
   * - ``python3 -m pytest -q``
     - the measurement library tests
   * - ``signoff sim benches/design.toml oppoint --schematic``
     - saturation margins of every tail and mirror device
   * - ``signoff sim benches/design.toml stab_states --corner tt``
     - margins with the load and switch gates driven apart
