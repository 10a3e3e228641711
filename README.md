# lestia

lestia is a fully differential RF transimpedance amplifier on SKY130 for the CATV RF-overlay receiver of a GPON terminal. It is flat from 47 to 870 MHz, and a 3-bit code sets its transimpedance over an 18 dB range with 60 dBohm or more at the top code. It runs from 1.71 to 1.89 V at -40 to 85 C. The design follows the shunt-shunt feedback TIA with a switched triode feedback array and open-loop gain control of G. Royo, C. Sanchez-Azqueta, C. Aldea and S. Celma, "RF Transimpedance Amplifier for CATV Applications over PON", sections "Circuit Design" and "Results".

## 1. Design

Two resistively loaded NMOS differential pairs and two source followers form the forward amplifier, and each feedback network returns one output to the opposite input. Each feedback network is a poly resistor in parallel with a binary array of low-threshold triode switches and a small MIM capacitor. A PMOS array across the first-stage loads cuts the open-loop gain as the code lowers the transimpedance, so every code keeps its damping. A single-pair common-mode amplifier drives a PMOS on the shared top node of the second-stage loads, which sets the output and so the input common mode to a replica of one first-stage half.

```
            +-----------+     +-----------+     +-----------+
 inp ---+-->| stage 1   |---->| stage 2   |---->| follower  |--+--> outp
 inn -+-|-->| LVT pair  |---->| NMOS pair |---->| LVT, iso  |--|-+> outn
      | |   | cascode   |     | RL2 to a  |     | p-well    |  | |
      | |   | R tail    |     | CM top    |     +-----------+  | |
      | |   | RL1||PMOS |     +-----^-----+                    | |
      | |   +-----^-----+           | cmctl      +---------+   | |
      | |         | ld[2:0]         +------------|  cmfb   |<--+-+
      | |   +-----+-----+                        +----^----+
      | |   |  driver   |<-- c[2:0]                   | vcm
      | |   +-----+-----+                        +----+----+
      | |         | fb[2:0]                      |  bias   |<-- iref
      | +--[ RF || Cf || NMOS 1 2 4 ]---outn     +---------+
      +----[ RF || Cf || NMOS 1 2 4 ]---outp
```

The cells are hand-written SPICE subcircuits in `cells/`, one block a file, listed below.

| Cell | Contents |
|---|---|
| `tia_stage1` | LVT input pair with LVT cascodes, 16 ohm poly tail, 194 ohm poly loads, PMOS load array |
| `tia_stage2` | NMOS pair, 3.8 mA mirror tail, 100 ohm poly loads to a common top node, PMOS top device, common-mode Miller capacitor |
| `tia_follower` | LVT source followers in isolated p-wells, 4 mA mirror sinks |
| `tia_feedback` | 1.43 kohm poly resistor, 19 fF MIM capacitor, LVT switches of 1, 2 and 4 units |
| `tia_cmfb` | poly sense resistors, LVT pair, PMOS mirror load |
| `tia_bias` | reference diode, replica of one first-stage half that sets `vcm` |
| `tia_driver` | two inverters per code bit |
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

The figures below are the specification's rows over the four sign-off corners, from the clean-clone run of `.ci/run` at commit 4fe48a6 on the development machine (`spec/table.md` of its `signoff run signoff/tia.toml`; the circuits and benches are unchanged since). Every figure is from the schematic. The core is not drawn yet, so no figure is extracted.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| transimpedance at 100 MHz, code 7 | at least 60 | 60.92 | dBohm | ff_cold | met, schematic |
| transimpedance at 100 MHz, code 0 | at most 42 | 39.11 | dBohm | ss_cold | met, schematic |
| flatness 47 to 870 MHz, every code | at most 1 | 0.89 | dB | ss_cold | met, schematic |
| differential phase margin, worst code | at least 45 | 53.2 | deg | ss_cold | met, schematic |
| common-mode phase margin, worst code | at least 45 | 51.3 | deg | ss_hot | met, schematic |
| input-referred noise at 500 MHz, code 7 | at most 10 | 7.04 | pA/rtHz | ss_hot | met, schematic |
| IM3, 400 and 410 MHz tones of 0.25 Vpp each | at most -45 | -32.0 | dBc | tt | missed, schematic |
| supply current | at most 25 | 14.3 | mA | tt | met, schematic |
| Verilog-A model against transistors | at most 0.5 | | dB | | not built |
| smallest step between codes, transient, tt | at least 0.5 | 2.15 | dB | tt | met, schematic |
| smallest step between codes, transient | at least 0.5 | 1.78 | dB | ss_cold | met, schematic |
| power-up settling | at most 200 | 78.8 | us | ss_hot | met, schematic |
| supply margin of the 10 MHz loop gain | at least 50 | 56.5 | mV | ss_cold | met, schematic |
| HD2, 20-sample mismatch set (stretch) | at most -50 | -26.5 | dBc | tt | missed, schematic |
| noise at tt (stretch) | at most 7 | 6.24 | pA/rtHz | tt | met, schematic |

The transimpedance at 100 MHz of each code at tt, from the ac bench of the same run, is given below.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| dBohm | 33.3 | 35.5 | 37.8 | 40.4 | 42.7 | 46.5 | 51.8 | 62.4 |

![Transimpedance at tt, every code](doc/response_tt.png)

The plot is written by `scripts/plot_ac.py` from the ac bench of that run (`make tia CORNER=tt CODE=7` writes the same plot into `build/`).

## 4. Power-up and photodiode bias

The photodiode bias must not move faster than 1 V/ms, with the supply on or off. The 10 nF coupling capacitors pass a bias step to the inputs. The start-up bench shows that a 1 us bias ramp to 3.3 V lifts an unpowered input to 2.82 V at tt, which puts more than the 1.8 V rating across the input-pair gate oxide. A ramp of 1 V/ms moves the inputs by 15 mV with the supply off and by 14 mV with it on. After the supply comes up with the bias present, the inputs and outputs settle within 10 mV in 69 us at tt and 79 us at ss_hot.

## 5. Use

Two commands cover normal work. `make tia CORNER=tt CODE=7` runs the whole amplifier with the photodiode bench at one corner, prints the main figures of that code and writes a response plot into `build/`. `make test` runs the library tests, then `signoff run signoff/tia.toml`, and prints `signoff/pending`. CI runs `.ci/run`, which installs what the project uses and calls `make test`.

The project needs the tools below.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| Python 3.11 with numpy, matplotlib and pytest | the measurement library `lestia`, the post scripts and the plot |
| SKY130 PDK in `$PDK_ROOT/sky130A` | device models |

`signoff` judges every row of the specification at the corners tt, ss_cold, ss_hot and ff_cold, and the rows and corners come from the locked `signoff/tia.limits.toml`. A row that is not met yet stands in `signoff/pending` with its best figure, and the run then ends in SIGNOFF OPEN. The list also names the parts not built yet: the drawn and extracted core, the Verilog-A model, the datasheet, the layout fault and the fault that must move a model figure.

## 6. Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level |
| `benches/` | ngspice decks, one a bench, with the shared photodiode front end and the loop-probe composition |
| `lestia/` | raw-file reader, measurements and one post script a bench |
| `tests/` | pytest tests, their generated inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table, design notes and the response plot |
