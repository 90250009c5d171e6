# gmc_bpf: 30 MHz fourth-order Gm-C band-pass filter

gmc_bpf is a fully differential fourth-order Gm-C band-pass filter for the IF strip of an automotive tuner, on SKY130 with one supply of 1.62 to 1.98 V from -40 to 125 C. It is centred on 30 MHz with a 10 MHz bandwidth and emulates a doubly terminated Butterworth ladder, scaled to 2 kohm, with improved floating current sources (IFCS). A constant-gm bias sets Gm against one poly resistor, and a 5-bit current DAC on the trim pins centres the filter at test. Every block is drawn in Magic: the gyrator, placed twice for both resonators, the core, the bias block and io. Open trim pins read code 16, and pd turns the filter off.

```
inp, inn ──► input_net ──► G1 ──► [n1] ◄── G2 (source termination)
                                   │ ▲
            gyrator xl1:     G3 ◄──┤ └── G4 ◄── [nl1] ◄── G3
                                   │ ▲
                             G5 ◄──┘ └── G6 ◄──┐
                              │                │
                              └──► [nl2] ──────┴──► sf_buffer x2 ──► outp, outn
                                    │ ▲  ◄── G9 (load termination)
            gyrator xl2:     G8 ◄───┘ └── G7 ◄── [nc2] ◄── G8

trim[4:0], pd ──► bias: cgm_bias ─ trim_dac ─ bias_dist ──► tails, cascodes, CMFBs, vcm
Every node [ ] has its MIM capacitor pair and one push-pull CMFB.
```

## Results

From `signoff run signoff/gmc_bpf.toml --release` at commit 5073e3c, which ends SIGNOFF PASS with every row met and the four planted circuit faults caught. Every bench that holds the whole filter simulates the four drawn blocks from their extractions (the gyrator in both places, the core, the bias block and io), and the tool labels those rows as met on the configured netlists. The CMFB deck, the model bench and the quad ratio take the leaf cells' schematics, because they open the loops or read one cell alone, and the tool labels them "on the schematic". Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), each trimmed at 27 C at its own supply with its own code.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after trim at 27 C | 29.25 to 30.75 MHz | 29.68 (code 14) | 30.01 (code 25) | 30.44 (code 6) |
| f0 at -40 and 125 C, 27 C code held | 26.4 to 33.6 MHz | 28.86 to 29.54 | 28.91 to 30.14 | 29.81 to 30.00 |
| f0 after trim, 10 mismatch samples | 29.25 to 30.75 MHz | 29.75 to 30.33 | 29.77 to 30.18 (own row) | 29.49 to 30.26 (own row) |
| -3 dB bandwidth | 8 to 12 MHz | 9.85 | 9.66 | 9.94 |
| -3 dB bandwidth, 10 mismatch samples | 8 to 12 MHz | 9.90 to 10.08 | 9.96 to 10.12 (own row) | 9.74 to 9.98 (own row) |
| passband bandwidth (own row) | 9.5 to 10.5 MHz | 9.85 | 9.66 | 9.94 |
| passband dip between the humps (own row) | at most 0.3 dB | 0 | 0 | 0 |
| rejection at 10 MHz | at least 27 dB | 35.3 | 34.3 | 35.4 |
| rejection at 90 MHz | at least 27 dB | 36.7 | 36.7 | 36.6 |
| THD, 400 mVpp at 30 MHz | at most 3 % | 0.12 | 0.03 | 0.13 |
| output noise, 20 to 40 MHz | at most 300 uVrms | 140 | 108 | 175 |
| power at code 31 | at most 12 mW (tt) | 3.60 | - | - |
| selectivity from power-up and latched starts | at least 20 dB | 35.0 | 33.9 | 35.3 |
| CMFB phase margin, codes 0 and 31 | at least 45 deg | 61.8 to 74.1 | 67.2 to 80.3 | 56.8 to 69.5 |
| bias settling, 1 and 100 us ramps | at most 10 us | 0 to 3.33 | 0 to 4.85 | 0 to 2.48 |
| least Vds - Vdsat, codes 0 and 31 (own row) | at least 50 mV | 66.9 to 78.2 | 53.9 to 61.0 | 67.1 to 73.3 |
| f0 at code 0 at 27 C (own row) | at most 28.5 MHz | 18.60 | 14.73 | 24.18 |
| f0 at code 31 at 27 C (own row) | at least 31.5 MHz | 41.80 | 33.34 | 53.61 |
| step from code 0 to 1 (own row) | at most 4.5 % | 4.46 | 4.44 | 4.44 |
| f0 at 1.62 and 1.98 V, 1.8 V code held (own row) | at most 2 % | 1.61 | 1.75 | 1.55 |
| model f0 against transistors, same code | at most 3 % | 0.74 | 0.75 | 0.79 |
| quad cell Gm over unit cell Gm (own row) | 3.9 to 4.1 | 4.000 | 4.002 | 3.999 |
| f0 with the trim pins open against code 16 (own row) | at most 1 % | 8e-8 | 6e-8 | 3e-6 |
| pin current against its pull at 1.98 V (own row) | at most 100 nA | 24.9 | 14.9 | 42.6 |
| supply current in power-down (own rows) | at most 1 uA (tt), 20 uA (ff_hot) | 0.034 | - | 2.30 |
| selectivity 10 us after pd falls, from both latched states (own row) | at least 20 dB | 35.1 | 34.0 | 35.3 |
| bias restart after pd falls (own row) | at most 10 us | 2.83 | 3.19 | 2.65 |
| supply to differential output, worst 20 to 40 MHz, no mismatch (own row) | at most -70 dB | -72.8 | -76.2 | -72.3 |
| common-mode step settling, every node, codes 0 and 31 (own row) | at most 200 ns | 104 | 122 | 85 |

The locked mismatch rows run at tt, and the own rows marked so repeat them at ss_cold and ff_hot. The centre gain is -13.6 dB at tt. Bandwidth, rejection, THD and the passband rows are taken at each corner's own temperature. The passband has a single maximum at every corner, so its dip reads 0. All four planted circuit faults are caught in the same run at every corner: the quad cell's NMOS input pair left at the unit size (quad_ratio 3.50 to 3.63), the load termination wired as a negative resistor in the core's level and drawing (bandwidth 0.23 to 0.72 MHz), the CMFB's error pair crossed (phase margin 0) and the start-up injector left out of the bias block (restart 12 us, the end of the run). The datasheet, `doc/datasheet.rst`, gives the same figures with min, typical and max, the production trim procedure, power-down and the open pins, the temperature drift, THD against amplitude, noise, power, supply and common-mode rejection and the model's parameters.

### Supply and common-mode rejection

The `rejection` bench drives 1 V of ac on the supply, on the input common mode and on the differential input after trim. Without mismatch the drawn blocks' p and n halves mirror each other, and the figures below come from the same release run (extracted layout). With mismatch the devices set them: over 10 samples at tt (`make rejection-mismatch`, commit 5073e3c, `doc/records/rejection_mismatch.csv`) the PSRR at 30 MHz is 32.3 to 53.0 dB, the CMRR 48.8 to 75.6 dB and the worst supply response from 20 to 40 MHz -43.7 to -53.0 dB.

| Figure, at 30 MHz, referred to the input | tt | ss_cold | ff_hot |
|---|---|---|---|
| PSRR, no mismatch | 59.9 dB | 62.4 dB | 59.8 dB |
| CMRR, no mismatch | 83.4 dB | 87.9 dB | 79.5 dB |
| PSRR, 10 mismatch samples | 32.3 to 53.0 dB | - | - |
| CMRR, 10 mismatch samples | 48.8 to 75.6 dB | - | - |

Items still open, with their figures and reasons, are listed in `signoff/pending`, which `make test` prints: the crossings' headroom miss at code 31, after three recorded attempts, the supply-rail record and the per-block shares of the supply response. The design notes in `doc/design_notes.rst` hold the changes from the 0.18 um original, the headroom inequalities, the trim range, the supply drift, the pulls and power-down, the layout of every block, the supply rejection, the common-mode steps, the bench sizes, the passband and its compensation, the review runs, the crossings and the design failures, and `doc/design_review.rst` the reviews with their status.

### Drawn blocks

Each block is drawn by one short Magic script in `layout/` and signed off alone by its own configuration (`signoff run signoff/BLOCK.toml`, each SIGNOFF PASS at commit 5073e3c): clean in the kit's KLayout deck and in Magic's full rules, LVS against its xschem leaves, and rows on what its drawing could break. Each corner runs at the filter's 27 C trim code. The gyrator's planted layout fault (the NMOS input drains shorted in the shared IFCS drawing) is caught by LVS.

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gyrator (111 x 268 um) | L at 30 MHz, differential, extracted | 3 to 7 uH | 4.64 | 4.51 | 5.03 |
| | L against the schematic's at the same code | at most 3 % | 0.53 | 2.51 | 2.41 |
| | Q at 30 MHz, extracted (magnitude) | at least 40 | 224 | 78.1 | 92.9 |
| | largest coupling between the outer and inner node | at most 5 fF | 1.23 | 1.23 | 1.23 |
| | largest p and n difference of a node's couplings | at most 1 fF | 0.81 | 0.81 | 0.81 |
| core (232 x 221 um) | outer nodes' capacitance, extracted against the schematic | at most 1 % | 0.31 | 0.27 | 0.34 |
| bias (203 x 240 um) | DAC DNL over the 32 codes | at most 0.5 LSB | 5e-5 | 1e-5 | 2e-4 |
| | DAC monotonic | every step up | yes | yes | yes |
| io (90 x 126 um) | input divider ratio, extracted against the schematic | at most 1 % | 0.31 | 0.27 | 0.36 |
| | followers' gain at 30 MHz into 2 pF against the schematic | at most 0.1 dB | 0.0007 | 0.0070 | 0.0009 |

After that run the gyrator's and the core's wire-load estimates in `circuit/wire/`, which their schematics and the CMFB deck carry, were refreshed from the present extractions. On the schematic side this moves the gyrator's L error to 0.79, 2.26 and 2.70 % and the core's row to 0.33, 0.29 and 0.36 % (`signoff sim` at the refresh commit); the CMFB margins moved by under 0.03 degree. The four blocks take 0.171 mm^2 with the gyrator twice, before the top's straps. The gyrator's Q is -224 at tt and -93 at ff_hot with its sign, and the followers' gain is -1.39 dB at tt.

| | |
|---|---|
| ![gyrator layout](doc/gyrator_layout.png) | ![core layout](doc/core_layout.png) |
| ![bias layout](doc/bias_layout.png) | ![io layout](doc/io_layout.png) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential signal, AC-coupled on chip, 400 mVpp differential full scale, any common mode inside the supply |
| outp, outn | output | source-follower outputs, each for a load of 2 pF |
| trim4 to trim0 | input | trim code, static CMOS levels, trim4 the MSB. Weak pulls inside the IP read code 16 when the pins are open |
| pd | input | power-down, active high. pd has no pull-down and must be driven. Left open, it rises with the supply at power-up and holds the filter off |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim

The code is found at 27 C, at the supply that the part will run at, by a binary search from the MSB. A bit is kept while the centre frequency stays at or under 30 MHz, and the last kept code k is then compared with k + 1. The one nearer 30 MHz is used. The centre frequency is the geometric mean of the outermost -3 dB edges around the response's maximum. `make` runs this search at tt through the sign-off tool. The datasheet gives the procedure for production test.

## Set-up and tests

The tools come with the chip image of this machine: ngspice 45, Magic 8.3, xschem, netgen, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, GNU make, Python 3 with NumPy, and `signoff`, the sign-off command. `signoff` is required. Its last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only SIGNOFF PASS means that the design is signed off.

```
python3 -m pip install pytest
make test
```

`make test` runs the unit tests, netlists the xschem schematics, draws every block (`make layout`) and merges the fingers of each extraction (`make pex`), then runs `signoff run` on every configuration in `signoff/` (gmc_bpf, gyrator, core, bias and io), and prints the pending list. `.ci/run` does the same on a clean clone. The clean-clone `.ci/run` took 13 min 8 s on this machine (8 cores, empty HOME) at commit 651cadb, with every block extracted, and ended with SIGNOFF PASS for gmc_bpf, gyrator, core, bias and io.

The benches of the whole filter are sized to what they measure (6 us transients at 0.25 ns for selectivity, 400 ns windows for the common-mode steps, the start-up fault on the bias block alone). Their times in the release run at commit 5073e3c on this machine (`-j 8`), each the sum over the corners of every run's wall time, were:

| Bench | Runs | Time | Bench | Runs | Time |
|---|---|---|---|---|---|
| trim (with 30 mismatch samples) | 42 | 706 s | pins_open | 3 | 96 s |
| thd | 3 | 626 s | rejection | 3 | 76 s |
| function (three starts at once) | 3 | 513 s | supply | 3 | 64 s |
| powerdown (two wake-ups at once) | 3 | 499 s | model | 3 | 63 s |
| startup | 6 | 249 s | noise, cm_step | 3 each | 59 s each |
| cmfb | 3 | 125 s | headroom, range, wake, power | 3, 3, 3, 1 | 46, 28, 15, 6 s |

The four planted faults took 90 s and the whole release run 10 min 22 s.

Every leaf cell is also drawn in xschem. `make schematics` netlists them into `build/xschem/` with the kit's xschemrc, and the benches simulate those netlists. Each schematic is its leaf's only source, with the reason for each size beside the device, and the schematic notes ("Schematics of the leaf cells") record how they replaced the earlier SPICE copies. `make model` compiles the Verilog-A model of the IFCS with OpenVAF.

| Block | Source | Layout | Extracted netlist | Model |
|---|---|---|---|---|
| ifcs | xschem schematic | `layout/ifcs.tcl`, inside the gyrator (G3, G8) and the core (G1, G2, G5, G6, G9) | inside the gyrator and the core | `model/ifcs.va`, unit parameters |
| ifcs4 | xschem schematic | inside the gyrator (G4, G7) | inside the gyrator | `model/ifcs.va`, quad parameters |
| cmfb | xschem schematic | inside the gyrator (two a copy) | inside the gyrator | resistor and capacitor per side in the model filter |
| cgm_bias, trim_dac | xschem schematics, generated by `xschem/gen_bias_cells.tcl` | inside bias | inside bias | none |
| bias_dist | xschem schematic | inside bias | inside bias | none |
| sf_buffer, input_net | xschem schematics | inside io | inside io | input capacitance and kit devices in the model filter |
| bank, outer_cap | SPICE cells (`circuit/`) | inside the gyrator and the core | inside them | placed by the model filter |
| gyrator | SPICE level | drawn in Magic, placed twice | every filter bench | model cells and the extracted wiring |
| core | SPICE level | drawn in Magic | every filter bench | model cells and C1, C2 |
| bias | SPICE level | drawn in Magic | every filter bench | none |
| io | SPICE level | drawn in Magic | every filter bench | kit devices |
| gmc_bpf | SPICE level | not drawn (the top comes next) | none | the model filter, `benches/tb/model_filter.spice` |

The IP has no logic. The trim pins and pd drive transistor inverters in the bias block and are static in use, so there is no logic bench, flow or fault.

Records too long for CI are make targets that write a small CSV file under `doc/records/` with the command and commit of each run, failed runs included: `make trim-curve` (f0 at all 32 codes from the transistors), `make model-curve` (the same from the model, beside the transistors), `make model-thd` (THD against amplitude from the model, with the transistors at 400 mVpp) `make temperature-sweep` (f0 from -40 to 125 C with the 27 C code held) and `make rejection-mismatch` (PSRR and CMRR over 10 mismatch samples at tt). `make plots` draws the datasheet's plots from them and installs matplotlib for that alone, and `make layout-png` draws the picture of each block with KLayout.

`make review-runs` and `make crossings` stay outside CI. They run the benches that answer the design review and the crossed corners through `signoff sim`, and write the figures to `doc/records/` with the command of each run, failed runs included.

| Path | Contents |
|---|---|
| `circuit/` | the SPICE levels above the leaves (gyrator, core, io, bias, gmc_bpf), the capacitor cells bank and outer_cap, and the estimated wire loads in `circuit/wire/` for runs on the schematics and the CMFB deck |
| `xschem/` | the schematic of every leaf cell, its only source, and the script that types out the arrays of cgm_bias and trim_dac |
| `model/` | the Verilog-A model of the IFCS |
| `benches/` | every bench: the ngspice decks, the AC testbench fragment, and the command benches as one Python package (`python3 -m benches BENCH`), the trim search among them |
| `tests/` | unit tests, with their own inputs in `tests/cases/` |
| `layout/` | one Magic script per drawn block, the IFCS cell and the drawing primitives that they share, the finger merger and the script that renders each block's picture |
| `signoff/` | the sign-off configurations, the filter's locked limits and the pending list |
| `crossings/` | a configuration with the crossed corners, judged by no row |
| `doc/` | the datasheet, design notes, the design review, the schematic notes, and `plots.py`, which draws the datasheet's plots |
| `doc/records/` | figures of the records, the review runs and the crossings, one CSV file each |
