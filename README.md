# gmc_bpf: 30 MHz fourth-order Gm-C band-pass filter

gmc_bpf is a fully differential fourth-order Gm-C band-pass filter for the IF strip of an automotive tuner, on SKY130 with one supply of 1.62 to 1.98 V from -40 to 125 C. It is centred on 30 MHz with a 10 MHz bandwidth and emulates a doubly terminated Butterworth ladder, scaled to 2 kohm, with improved floating current sources (IFCS). A constant-gm bias sets Gm against one poly resistor, and a 5-bit current DAC on the trim pins centres the filter at test. Both resonators are one drawn gyrator cell, placed twice. Open trim pins read code 16, and pd turns the filter off.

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

From `signoff run signoff/gmc_bpf.toml --release` at commit 5d385cb (run A of the datasheet), which ends SIGNOFF PASS. The gyrator (G3 and G4 on n1, G8 and G7 on nl2, each with its inner node's capacitors and series resistors and the CMFBs of both its nodes) is simulated from its extracted layout, in both places, in every bench that holds the whole filter, and the other blocks from their schematics with estimated wire loads. The CMFB bench rebuilds each node with the gyrator's extracted wire load, because a loop can only be opened outside the hierarchy. The tool labels every row "on the schematic" because most blocks are schematics. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), each trimmed at 27 C with its own code.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after trim at 27 C | 29.25 to 30.75 MHz | 29.90 (code 14) | 30.24 (code 25) | 29.66 (code 5) |
| f0 at -40 and 125 C, 27 C code held | 26.4 to 33.6 MHz | 29.08 to 29.75 | 29.13 to 30.34 | 29.02 to 29.24 |
| f0 after trim, 10 mismatch samples | 29.25 to 30.75 MHz | 29.63 to 30.34 | 29.77 to 30.25 (own row) | 29.51 to 30.40 (own row) |
| -3 dB bandwidth | 8 to 12 MHz | 10.09 | 9.86 | 9.85 |
| -3 dB bandwidth, 10 mismatch samples | 8 to 12 MHz | 9.96 to 10.22 | 10.10 to 10.25 (own row) | 9.91 to 10.21 (own row) |
| passband bandwidth (own row) | 9.5 to 10.5 MHz | 10.09 | 9.86 | 9.85 |
| passband dip between the humps (own row) | at most 0.3 dB | 0 | 0 | 0 |
| rejection at 10 MHz | at least 27 dB | 35.3 | 34.3 | 34.7 |
| rejection at 90 MHz | at least 27 dB | 36.2 | 36.2 | 36.8 |
| THD, 400 mVpp at 30 MHz | at most 3 % | 0.16 | 0.03 | 0.07 |
| output noise, 20 to 40 MHz | at most 300 uVrms | 139 | 107 | 176 |
| power at code 31 | at most 12 mW (tt) | 3.60 | - | - |
| selectivity from power-up and latched starts | at least 20 dB | 35.1 | 34.0 | 34.7 |
| CMFB phase margin, codes 0 and 31 | at least 45 deg | 61.9 to 74.5 | 67.3 to 80.8 | 56.8 to 69.7 |
| bias settling, 1 and 100 us ramps | at most 10 us | 0 to 2.78 | 0 to 3.82 | 0 to 2.26 |
| least Vds - Vdsat, codes 0 and 31 (own row) | at least 50 mV | 66.9 to 78.2 | 53.8 to 60.9 | 67.1 to 73.2 |
| f0 at code 0 at 27 C (own row) | at most 28.5 MHz | 18.74 | 14.84 | 24.38 |
| f0 at code 31 at 27 C (own row) | at least 31.5 MHz | 42.12 | 33.59 | 54.04 |
| step from code 0 to 1 (own row) | at most 4.5 % | 4.46 | 4.49 | 4.40 |
| f0 at 1.62 and 1.98 V, 1.8 V code held (own row) | at most 2 % | 1.61 | 1.81 | 1.55 |
| model f0 against transistors, same code | at most 3 % | 1.38 | 1.33 | 1.52 |
| quad cell Gm over unit cell Gm (own row) | 3.9 to 4.1 | 4.000 | 4.002 | 3.999 |
| f0 with the trim pins open against code 16 (own row) | at most 1 % | 6e-8 | 7e-8 | 3e-6 |
| pin current against its pull at 1.98 V (own row) | at most 100 nA | 24.9 | 15.1 | 41.7 |
| supply current in power-down (own rows) | at most 1 uA (tt), 20 uA (ff_hot) | 0.031 | 0.0058 (printed) | 2.31 |
| selectivity 10 us after pd falls, from both latched states (own row) | at least 20 dB | 35.1 | 34.0 | 34.7 |

The locked mismatch rows run at tt, and the own rows marked so repeat them at ss_cold and ff_hot. The centre gain is -13.7 dB at tt. Bandwidth, rejection, THD and the passband rows are taken at each corner's own temperature. The passband has a single maximum at every corner, so its dip reads 0. The model's f0 lies under the transistors' at every corner. All four planted circuit faults are caught in the same run at every corner: the quad cell's NMOS input pair left at the unit size (quad_ratio 3.50 to 3.64), the load termination wired as a negative resistor (bandwidth 0.06 to 0.58 MHz), the CMFB's error pair crossed (phase margin 0) and the start-up injector left out (selectivity after power-down -81.7 to -32.4 dB). The datasheet, `doc/datasheet.rst`, gives the same figures with min, typical and max, the production trim procedure, power-down and the open pins, the temperature drift, THD against amplitude, noise, power and the model's parameters.

Items still open, with their figures and reasons, are listed in `signoff/pending`, which `make test` prints. Only the crossings' headroom miss at code 31 is left there, after three recorded attempts. The design notes in `doc/design_notes.rst` hold the changes from the 0.18 um original, the headroom inequalities, the trim range, the supply drift, the pulls and power-down, the layout, the passband and its compensation, the review runs, the crossings and the design failures, and `doc/design_review.rst` the reviews with their status.

### Drawn gyrator

The gyrator (a unit cell, a quad cell, the inner node's capacitors with a series resistor on each side, and the CMFBs of both its nodes) is drawn in Magic and signed off alone by `signoff/gyrator.toml` (SIGNOFF PASS at commit 6bb72e3, run B of the datasheet). The filter places it on n1 and on nl2, and every bench that holds the whole filter simulates its extraction in both places. The layout is clean in the kit's KLayout deck and in Magic's full rules, matches the schematic, and a planted layout fault is caught by LVS. Each corner runs at the filter's 27 C trim code.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| L at 30 MHz, differential, extracted | 3 to 7 uH | 4.62 | 4.49 | 5.37 |
| L against the schematic's at the same code | at most 3 % | 0.93 | 2.12 | 2.89 |
| Q at 30 MHz, extracted (magnitude) | at least 40 | -446 | +66.7 | -91.2 |
| largest coupling between the outer and inner node | at most 5 fF | 1.26 | 1.26 | 1.26 |
| largest p and n difference of a node's couplings | at most 1 fF | 0.90 | 0.90 | 0.90 |

![gyrator layout](doc/gyrator_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential signal, AC-coupled on chip, 400 mVpp differential full scale, any common mode inside the supply |
| outp, outn | output | source-follower outputs, each for a load of 2 pF |
| trim4 to trim0 | input | trim code, static CMOS levels, trim4 the MSB. Weak pulls inside the IP read code 16 when the pins are open |
| pd | input | power-down, active high. A weak pull-down keeps an open pin running |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trim

The code is found at 27 C by a binary search from the MSB. A bit is kept while the centre frequency stays at or under 30 MHz, and the last kept code k is then compared with k + 1. The one nearer 30 MHz is used. The centre frequency is the geometric mean of the outermost -3 dB edges around the response's maximum. `make` runs this search at tt through the sign-off tool. The datasheet gives the procedure for production test.

## Set-up and tests

The tools come with the chip image of this machine: ngspice 45, Magic 8.3, xschem, netgen, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, GNU make, Python 3 with NumPy, and `signoff`, the sign-off command. `signoff` is required. Its last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only SIGNOFF PASS means that the design is signed off.

```
python3 -m pip install pytest
make test
```

`make test` runs the unit tests, netlists the xschem schematics, draws every block (`make layout`) and merges the fingers of each extraction (`make pex`), then runs `signoff run` on every configuration in `signoff/` (gmc_bpf, gyrator, core, bias and io), and prints the pending list. `.ci/run` does the same on a clean clone. CI_TIME_SENTENCE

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

Records too long for CI are make targets that write a small CSV file under `doc/records/` with the command and commit of each run, failed runs included: `make trim-curve` (f0 at all 32 codes from the transistors), `make model-curve` (the same from the model, beside the transistors), `make model-thd` (THD against amplitude from the model, with the transistors at 400 mVpp) and `make temperature-sweep` (f0 from -40 to 125 C with the 27 C code held). `make plots` draws the datasheet's plots from them and installs matplotlib for that alone.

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
