# lestia

lestia is a fully differential RF transimpedance amplifier on SKY130 for the CATV RF-overlay receiver of a GPON terminal. It is flat from 47 to 870 MHz, and a 3-bit code sets its transimpedance over an 18 dB range with 60 dBohm or more at the top code. It runs from 1.71 to 1.89 V at -40 to 85 C. The design follows the shunt-shunt feedback TIA with a switched triode feedback array and open-loop gain control of G. Royo, C. Sanchez-Azqueta, C. Aldea and S. Celma, "RF Transimpedance Amplifier for CATV Applications over PON", sections "Circuit Design" and "Results".

## 1. Design

Two resistively loaded NMOS differential pairs and two source followers form the forward amplifier, and each feedback network returns one output to the opposite input. Each feedback network is a poly resistor and a small MIM capacitor in parallel with a binary array of units. Each unit is a poly resistor with its own MIM capacitor across it, in series with a low-threshold triode switch that carries about 30% of the unit's resistance. A PMOS array across the first-stage loads cuts the open-loop gain as the code lowers the transimpedance. The loop's forward gain loses phase above 2 GHz, which turns the closed-loop input impedance inductive, and a code with a plain switch array rose up to 8 dB above the band where that inductance resonates with the input capacitance. Each unit's capacitor gives the feedback of every code a zero that follows the code. Because poly carries most of the unit, the zero moves little with the transistor corner, but poly and MIM both rise at the high passive corner, so the capacitors are sized to centre each code between its fall there, fast and hot, and its rise slow with low-value passives. The second pair is source degenerated and its loads return to `vdd`. The followers sink 4.5 mA each, because the photodiode side's follower also carries the whole photocurrent through the feedback network, 1.9 mA at the crest of two rated tones at code 4. A single-pair common-mode amplifier drives the two stage-2 tails, so the stage-2 current follows the headroom that each corner leaves, and the output common mode, and through the feedback resistors the input common mode, sits at a replica of one first-stage half.

The first pair sits on a current source (a mirror of the bias block's reference leg over 6.4 ohm of degeneration) in place of the plain resistor tail of the usual form. A single-ended photocurrent is half common mode, and a resistor tail turned that half into first-stage current, which compressed the low band and set the intermodulation at the hot slow corners. The source needs about 0.15 V more than the resistor did, which the 1.71 V stack does not have, so the input pair, its replica and the followers sit in isolated p-wells forward biased by about 0.5 V, each from 50 uA into 10 kohm. This lowers their thresholds by about 60 mV each slow and cold. The replica keeps a resistor tail, so `vcm` stays defined and the main tail sits at the replica's tail voltage, and each well follows its source at RF through a MIM capacitor. Each input-pair gate has 25 ohm in series, which damps the bond wire with the photodiode and input capacitance near 9 GHz, where the pair over its capacitive tail shows a negative input resistance in common mode.

```
            +-----------+     +-----------+     +-----------+
 inp ---+-->| stage 1   |---->| stage 2   |---->| follower  |--+--> outp
 inn -+-|-->| LVT pair  |---->| NMOS pair |---->| LVT, iso  |--|-+> outn
      | |   | cascode   |     | Rs || Cs  |     | p-well    |  | |
      | |   | I tail    |     | RL2 to vdd|     +-----------+  | |
      | |   | RL1||PMOS |     | tails     |                    | |
      | |   +-----^-----+     +-----^-----+                    | |
      | |         | ld[2:0]         | cmctl      +---------+   | |
      | |   +-----+-----+           +------------|  cmfb   |<--+-+
      | |   |  driver   |<-- c[2:0]                   | vcm
      | |   +-----+-----+                        +----+----+
      | |         | fb[2:0]                      |  bias   |<-- iref
      | +--[ RF || Cf || units 1 2 4 ]--outn     +---------+
      +----[ RF || Cf || units 1 2 4 ]--outp
      |<------------- tia_core, drawn ------------->|
```

The cells are hand-written SPICE subcircuits in `cells/`, one block a file, listed below. Both gain stages and both feedback networks form the drawn core `tia_core`, which `layout/core.py` draws and every row simulates from its extraction.

| Cell | Contents |
|---|---|
| `tia_stage1` | LVT input pair in a forward-biased p-well, 25 ohm gate resistors, LVT cascodes, current-source tail over 6.4 ohm with its gate bypass, 194 ohm poly loads, PMOS load arrays of 32, 50 and 78 um |
| `tia_stage2` | NMOS pair with 23 ohm degeneration and 0.8 pF across it, one tail a side driven by `cmctl`, 102 ohm poly loads to `vdd`, LVT escape devices from the high common-mode state |
| `tia_feedback` | 1.43 kohm poly resistor, 10 fF MIM capacitor, 1, 2 and 4 units a bit, each a 467 ohm poly resistor with 83, 96 or 118 fF across it (bits 0, 1 and 2) and an 8 um LVT switch in series |
| `tia_core` | `tia_stage1`, `tia_stage2` and both `tia_feedback` instances, drawn as one layout |
| `tia_follower` | LVT source followers in forward-biased isolated p-wells, 4.5 mA mirror sinks |
| `tia_cmfb` | poly sense resistors, LVT PMOS pair with its body on its tail, NMOS mirror load, 7 pF on `cmctl` |
| `tia_bias` | reference diode, NMOS and PMOS mirrors, stage-1 tail reference leg, well-bias sources, replica of one first-stage half with its cascode and its forward-biased well, which sets `vcm` |
| `tia_driver` | per bit, cross-coupled NOR gates that turn the load device on before the switch and the switch off before the load device |
| `tia` | top level |

## 2. Pins

The top-level subcircuit `tia` has the pins below.

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | input | current inputs, AC coupled to the photodiode and its dummy |
| `outp`, `outn` | output | differential output, 200 ohm and 0.3 pF a side |
| `c0`, `c1`, `c2` | input | gain code, CMOS levels, code 7 is the highest transimpedance |
| `iref` | input | 100 uA reference current into the pin |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

## 3. Electrical characteristics

The figures below are the specification's rows and the project's rows over the four sign-off corners, from `signoff run signoff/tia.toml` on the circuits of commit f4b0c77 (`build/signoff/tia/spec/table.md`). Every figure is from the extracted core, with the other blocks from their schematics, except the model row, which compares the model with that amplifier, and the HD2 row, which is the CI run's 20 mismatch samples on the schematic. `doc/corners.rst` gives every bench at the corners and crossings, and `doc/datasheet.rst` gives minimum, typical and maximum of each row and the error budget of the transimpedance.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| transimpedance at 100 MHz, code 7 | at least 60 | 61.03 | dBohm | ff_cold | met, extracted |
| transimpedance at 100 MHz, code 0 | at most 42 | 37.60 | dBohm | ss_cold | met, extracted |
| flatness 47 to 870 MHz, every code | at most 1 | 0.643 | dB | ss_cold | met, extracted |
| differential phase margin, worst code | at least 45 | 53.8 | deg | ss_cold | met, extracted |
| common-mode phase margin, worst code | at least 45 | 75.8 | deg | ff_cold | met, extracted |
| input-referred noise at 500 MHz, code 7 | at most 10 | 7.77 | pA/rtHz | ss_hot | met, extracted |
| IM3, 400 and 410 MHz tones of 0.25 Vpp each | at most -45 | -47.9 | dBc | ss_hot | met, extracted |
| supply current | at most 25 | 24.1 | mA | tt | met, extracted |
| Verilog-A model against transistors at 500 MHz, worst code | at most 0.5 | 0.136 | dB | tt | met, model against extracted |
| smallest step between codes, transient, tt | at least 0.5 | 2.03 | dB | tt | met, extracted |
| smallest step between codes, transient | at least 0.5 | 1.73 | dB | ss_cold | met, extracted |
| power-up settling | at most 200 | 80.3 | us | ss_hot | met, extracted |
| supply margin of the 10 MHz loop gain | at least 50 | 58.4 | mV | ss_cold | met, extracted |
| HD2, 20 mismatch samples (stretch) | at most -50 | -39.5 | dBc | tt | missed, schematic |
| noise at tt (stretch) | at most 7 | 6.94 | pA/rtHz | tt | met, extracted |
| differential gain margin, worst code (project) | at least 6 | 9.29 | dB | ss_cold | met, extracted |
| common-mode gain margin, worst code (project) | at least 10 | 17.2 | dB | ss_hot | met, extracted |
| rise over the 100 MHz value from 870 MHz to 6 GHz, every code (project) | at most 3 | 2.33 | dB | ss_cold | met, extracted |
| bias replica loop phase margin (project) | at least 45 | 63.7 | deg | ff_cold | met |
| low-band compression, 62.5 MHz at 0.25 Vpp (project) | at most 0.2 | 0.023 | dB | ss_hot | met, extracted |
| low-band HD3, 62.5 MHz (project) | at most -45 | -53.7 | dBc | ss_hot | met, extracted |
| low-band IM3, 55 and 65 MHz (project) | at most -45 | -48.6 | dBc | ss_hot | met, extracted |
| input-pair oxide during a 1 V/ms bias ramp, supply off, 100 uA into `iref` (project) | at most 1.8 | 0.017 | V | ss_hot | met, extracted |
| load gate ahead of switch gate, falling bit (project) | at least 50 | 174 | ps | ff_cold | met, extracted |
| switch gate ahead of load gate, rising bit (project) | at least 50 | 291 | ps | ff_cold | met, extracted |
| output common mode less `vcm` (project) | within 10 | -2.77 | mV | ss_hot | met, extracted |
| `vcm` within 25 mV of 0.763, 0.840, 0.804, 0.725 V (project, one row a corner) | window | 0.763, 0.840, 0.803, 0.725 | V | each corner | met |
| `cmctl` distance from either rail (project) | at least 100 | 837 | mV | ss_hot | met, extracted |
| return from the high common-mode state, a supply dip and a bias step (project) | at most 200 | 106.8 | us | ss_hot | met, extracted |
| IM3 at codes 4, 5 and 6, tones of the IM3 row, worst code (project) | at most -45 | -30.2 | dBc | ss_cold, code 4 | missed, extracted, pending |

The transimpedance at 100 MHz of each code at tt, from the ac bench of the same run, is given below.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| dBohm | 33.3 | 35.6 | 37.6 | 40.4 | 42.5 | 46.5 | 51.6 | 62.6 |

![Transimpedance at tt, every code](doc/response_tt.png)

The plot is written by `scripts/plot_ac.py` from the ac bench at tt (`make tia CORNER=tt CODE=7` writes the same plot into `build/`).

Every row of the specification is met at the four sign-off corners. No code rises more than 2.33 dB above its 100 MHz value from 870 MHz to 6 GHz, and the flatness keeps 0.36 dB to spare. The response of every code at tt and ff_cold up to 6.5 GHz is drawn in `doc/datasheet.rst`, section 7. At the crossings of `make corners` (`doc/corners.rst`) the flatness and IM3 are met. The worst flatness there is 0.83 dB, at ff_reshigh_hot (code 4), where the unit capacitors' poly and MIM are both high (design notes, section 47), and code 7 falls 0.57 dB at 870 MHz at ff_hot_lowv. The misses there are listed under `crossings` and `reference_current` in `signoff/pending`: at ff_hot_lowv and ff_reshigh_hot code 0 has no loop crossover, the low-band IM3 misses at ss_reslow_hot and ff_hot_lowv, the stage-1 tail keeps less than 50 mV over its saturation voltage at ss_reslow_hot and ff_hot_lowv, the common-mode amplifier's input devices keep less than 50 mV at ff_hot_lowv and ff_reshigh_hot, and the bias block's replica cascode sits at the edge of triode at ff_reshigh_hot. With the whole junction perimeters of the wide devices the tail keeps 40.6 mV at ss_hot as well, listed under `saturation_margin`. The planted bit-2 interlock slip is no longer caught by the gate-order row, because the heavier switch bus keeps the order by itself, and it is listed under `tia:faults:edge_interlock` (design notes, section 44). The gain control lowers the code as the optical power rises, so the codes below 7 carry the rated output at a larger photocurrent: codes 5 to 7 at tt and codes 4 to 7 slow. At those codes the loop gain at 400 MHz is only 2 to 3, so the inputs follow the photocurrent, and the first pair, its tail and the feedback switches see tens of millivolts. IM3 at codes 4 to 6, from the same run, is given below in dBc. The project's row, at most -45 dBc at every one of these codes, is missed and listed under `tia:spec:im3_codes`, with the three attempts of design notes, section 46.

| Corner | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|
| tt | -32.1 | -39.6 | -44.2 | -55.9 |
| ss_cold | -30.2 | -36.1 | -41.6 | -48.2 |
| ss_hot | -31.8 | -38.1 | -42.2 | -47.9 |

The single-ended HD2 stretch row is missed by about 10 dB, against about 24 dB with the resistor tail, and the balanced drive of `hd2_balanced` in `doc/corners.rst` shows what the circuit's own asymmetry leaves.

## 4. Power-up and photodiode bias

The photodiode bias must not move faster than 1 V/ms, with the supply on or off. The 10 nF coupling capacitors pass a bias step to the inputs, and a 1 us bias ramp to 3.3 V puts more than the 1.8 V rating across an unpowered input-pair gate oxide. The start-up bench ramps the supply from 0 V, starts from the high common-mode state (stage 2 off, outputs and inputs near 1.2 V), dips the supply to 0 V for 10 us and steps the bias in 1 us with the supply up. Each case returns within 10 mV of the operating point. The input-pair well is current-fed through 10 kohm, so its forward bias over the tail stays at or under 0.50 V through every start-up case (`well_forward_peak_v`, 0.498 V worst at ss_cold), no more than in operation. The CI run of commit e729797 gives the figures below.

| Case | Figure | Worst over the four corners |
|---|---|---|
| power-up from 0 V | settling within 10 mV | 80.3 us (ss_hot) |
| start from the high common-mode state, supply dip, bias step | settling within 10 mV | 106.8 us (ss_hot) |
| 1 V/ms bias ramp, supply off, 100 uA into `iref` | input-pair oxide | 0.017 V (ss_hot) |

## 5. Layout

The core is drawn by `layout/core.py` with klayout.db and is clean in Magic's and KLayout's DRC, and netgen matches it to `cells/tia_core.spice` (`signoff/tia_core.toml`). It measures 101.45 by 384.72 um (39,030 um2). The input pair and the second pair are common centroid with dummies, the switch and load arrays are built from unit devices, the two feedback networks are mirror images, and the isolated p-wells sit with their taps in two deep n-wells, one for the feedback switches and one for the input pair. Each feedback unit has its switch in the switch well, its resistor below it and its capacitor below that, with the output on the bottom plate. The input pair has a p-well of its own, tapped to `pwell`, and its gates are contacted at both ends of every finger. The four gate resistors of each side lie beside the pair in two mirrored banks. Above the input-pair well follow the well resistor on the centre line, the tail source (five rows of 64 fingers of 4 um, split about the centre line by a substrate tap), the well capacitor, the twenty degeneration resistors and the bypass capacitor of `ntail`. Every port is labelled on metal 3 in the top cell.

![The drawn core](doc/core_layout.png)

The wiring capacitance of the main nets, from the extracted netlist, is given below.

| Net | Wiring capacitance (fF) |
|---|---|
| inp, inn | 58, 58 |
| pair gates (ga, gb) | 80, 82 |
| stage-1 outputs (o1p, o1n) | 99, 100 |
| stage-2 outputs (o2p, o2n) | 78, 78 |
| outp, outn | 135, 135 |
| stage-2 sources (sa, sb) | 213, 216 |
| stage-1 tail | 393 |
| tail source degeneration (ts) | 269 |
| ntail | 449 |
| pwell | 219 |

Each figure is the sum of every capacitor on the net in the netlist that `signoff extract signoff/tia_core.toml tia_core` writes, at commit f4b0c77. The output nets include about 52 fF to the unit nodes of their side, in parallel with the unit capacitors. The drain strips of both pairs and every strip of the cascodes and the tail source keep met1 only over their own band of the finger, so that no drain strip faces its neighbours on met1, and the stage-1 outputs rise on metal-3 trunks inside the column. The supply and source strips that carry the pair and load currents stay whole. The drain bus of the tail source is narrow, because the tail capacitance sets the common-mode impedance of stage 1. The gates contacted at both ends couple the two pair gates by 18 fF, against 5 fF with one contact a finger.

## 6. Model

`model/lestia_tia.va` is a small-signal Verilog-A model of the amplifier at one code, for records that are too long for transistor-level runs. Each input has a capacitance `cin` to ground, a feedback admittance `1/rf + s cf` joins each input to the opposite output, and each output is an open-circuit voltage behind `ro + s lo`. The open-circuit differential output is A(s) times the differential input, with

    A(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2)

The model bench (`model` in `signoff/tia.toml`, a command bench run by `python3 -m lestia.model`) takes the parameters from block runs at the corner it runs at. The bias, driver, core, follower and common-mode blocks are wired as in `cells/tia.spice`, and AC sources through 1 F drive the input pair and then the output pair differentially while the other pair is held at AC ground. The differential y-parameters give the input admittance, the feedback admittance, the forward gain and the output impedance of each code. A(s) is fitted from 10 MHz to 3 GHz by a Sanathanan-Koerner iteration, and `cin`, `cf`, `ro` and `lo` by least squares over 47 to 870 MHz. The bench then compiles the model with OpenVAF and runs it in the photodiode bench at each code, beside the whole transistor-level amplifier in the same bench. The model is judged on the transimpedance at 500 MHz.

The fitted values at code 7 and code 0, tt, are given below (`signoff sim signoff/tia.toml model --corner tt`, the command of `make model`, on the circuits of commit f4b0c77). At code 0 the unit capacitors of the feedback network read as 432 fF of feedback capacitance.

| Code | cin (fF) | rf (ohm) | cf (fF) | b0 | ro (ohm) | lo (nH) | model (dBohm) | transistors (dBohm) |
|---|---|---|---|---|---|---|---|---|
| 7 | 624 | 1448 | 50.3 | 14.5 | 11.7 | 0.41 | 62.96 | 62.83 |
| 0 | 660 | 89.6 | 432 | 1.46 | 11.6 | 0.42 | 33.51 | 33.40 |

The worst error over the eight codes is 0.136 dB at code 7, and the fit of A(s) is within 0.130 dB of the block runs from 10 MHz to 3 GHz at every code. The model is linear, so it carries no distortion or noise.

The block runs wire the blocks themselves, so a wiring slip in `cells/tia.spice` moves the transistors but not the model. The planted fault `load_bus_order` reverses the order of the load-device gates at the core instance, and the model row then reads 2.24 dB at tt (CI run of commit e729797).

## 7. Use

`make tia CORNER=tt CODE=7` runs the whole amplifier with the photodiode bench at one corner and writes a response plot into `build/`. It prints the rows of the ac bench, writes the plot even when a row is missed, and fails only when the run itself failed. Magic, which extracts the core, needs `HOME` to be set. `make test` runs the library tests, draws the core (`make layout`), runs `signoff run signoff/tia.toml` and `signoff run signoff/tia_core.toml`, and prints `signoff/pending`. CI runs `.ci/run`, which installs what the project uses and calls `make test`. Only SIGNOFF PASS on the last line of a `signoff run` is signed off.

The targets below run outside CI and write generated files into `doc/`.

| Target | Runs | Writes |
|---|---|---|
| `make corners` | every bench at the four sign-off corners and the crossings ss_reslow_hot, ff_reshigh_cold, ff_reshigh_hot and ff_hot_lowv, and the headroom, stab and im3 benches with a 90 and a 110 uA reference at all eight | `doc/corners.rst` |
| `make mismatch` | 100 fixed-seed mismatch samples at tt, on the schematic: offset, code-7 transimpedance and HD2 | `doc/mismatch.rst` |
| `make model` | the model bench at tt: block runs, fit, OpenVAF and the comparison with the transistors | `build/signoff/tia.sim.model/` |
| `make datasheet` | the ac bench at tt on the schematic with a 100, 90 and 110 uA reference, and reads the runs of `make corners`, `make mismatch` and `make model` | `doc/datasheet.rst`, `doc/response_tt.png`, `doc/response_ff_cold.png`, `doc/zt_corners.png` |
| `make layout`, `make extract` | the core's GDS, then Magic's extraction with netgen's match, and the core's own bench and the ac bench on the extraction at `CORNER` | `build/` |
| `make picture` | the layout picture | `doc/core_layout.png` |

The project needs the tools below.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Magic, netgen and KLayout | DRC, LVS and extraction of the core, through `signoff` |
| Python 3.11 with numpy, matplotlib, pytest and klayout | the measurement library `lestia`, the post scripts, the layout script and the plots |
| SKY130 PDK in `$PDK_ROOT/sky130A` | device models and layer rules |

`signoff` judges every row at the corners tt, ss_cold, ss_hot and ff_cold, and the rows and corners come from the locked `signoff/tia.limits.toml`. A row that is not met yet stands in `signoff/pending` with its best figure, and the run then ends in SIGNOFF OPEN.

## 8. Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the drawn core and the top level |
| `layout/` | the core's layout script and its picture script |
| `benches/` | ngspice decks, one a bench, with the shared photodiode front end, the loop-probe composition and the design-time configuration `design.toml` |
| `lestia/` | raw-file reader, measurements, one post script a bench, and the model fit |
| `model/` | the Verilog-A model |
| `scripts/` | the response plot, the generator of the corner and mismatch tables, and the datasheet generator |
| `tests/` | pytest tests, their generated inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | design review table, design notes, generated datasheet, corner and mismatch tables, response plots and layout picture |
