gmc_bpf datasheet
=================

gmc_bpf is a fully differential fourth-order Gm-C band-pass filter for the
IF strip of an automotive tuner, in SKY130 with one supply of 1.62 to
1.98 V from -40 to 125 C. It is centred on 30 MHz with a 10 MHz bandwidth.
It emulates a doubly terminated Butterworth ladder, scaled to 2 kohm, with
nine improved floating current sources (IFCS). A constant-gm bias sets
their Gm against one poly resistor, and a 5-bit current DAC on the trim
pins centres the filter once at production test. The inputs are
AC-coupled on chip and the outputs are source followers for 2 pF each.

The IP has no logic. The trim pins drive transistor inverters in trim_dac
and are static in use. Open trim pins read code 16, and pd high turns the
whole filter off.

Block diagram
-------------

::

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

Every node has a MIM capacitor on each side (12.2 pF on n1 and nl2,
2.5 pF with its wiring on nl1 and nc2) and one push-pull CMFB. G1 to G3,
G5, G6, G8 and G9 are unit cells, and G4 and G7 are quad cells of four
units. Both resonators are the same drawn gyrator cell (G3 or G8, G4 or G7,
the inner node's capacitors with a 186 ohm series resistor on each side, and
the CMFBs of both its nodes). The series resistors cancel the cells' excess
phase, so the emulated inductors are nearly lossless. The ideal
ladder needs 500 uS a unit cell. The trimmed cells give 544 to 636 uS over
the corners (run A), because the parasitic capacitance of every node must
also be charged. The nodes nl1 and nc2 are scaled down by four to keep their swing
inside a cell's linear range.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential signal, AC-coupled on chip (2 pF in series, 2 pF to
       vss), 400 mVpp differential full scale, any common mode inside the
       supply
   * - outp, outn
     - output
     - source-follower outputs, each for a load of 2 pF, common mode near
       vcm - 0.1 V
   * - trim4 to trim0
     - input
     - trim code, static CMOS levels (vss or vdd), trim4 the MSB. Weak
       pulls inside the IP read code 16 when the pins are open.
   * - pd
     - input
     - power-down, CMOS level. High turns every bias current off and holds
       the outputs near vss. pd has no pull-down and must be driven. Left
       open, it rises with the supply at power-up and holds the filter off.
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Input, differential
     -
     -
     - 400
     - mVpp
   * - Load on each output
     -
     -
     - 2
     - pF
   * - Trim temperature
     -
     - 27
     -
     - C

Verification corners
---------------------

Every figure below comes from one of the runs in this table, at the three
corners of the specification. tt is tt process at 1.8 V and 27 C, ss_cold
is ss at 1.62 V and -40 C with high resistance and capacitance, and ff_hot
is ff at 1.98 V and 125 C with low resistance and capacitance. Each corner
is trimmed at 27 C at its own supply, with its own code (tt 14, ss_cold 25,
ff_hot 6), and then measured at its own temperature unless a row says
otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Result
   * - A
     - ``signoff run signoff/gmc_bpf.toml --release``
     - 5073e3c
     - SIGNOFF PASS, 33 of 33 rows, all four planted circuit faults caught
   * - B
     - ``signoff run signoff/BLOCK.toml`` for the gyrator, core, bias and io
     - 5073e3c
     - SIGNOFF PASS each, DRC clean, LVS match, the gyrator's planted layout
       fault caught
   * - C
     - ``make temperature-sweep``, ``doc/records/temperature_sweep.csv``
     - 0d0affb
     - every run passed
   * - D
     - ``make trim-curve``, ``doc/records/trim_curve.csv``
     - 0d0affb
     - every run passed
   * - E
     - ``make model-curve``, ``doc/records/model_curve.csv``
     - 0d0affb
     - every run passed
   * - F
     - ``make model-thd``, ``doc/records/model_thd.csv``
     - 0d0affb
     - every run passed
   * - G
     - ``make rejection-mismatch``, ``doc/records/rejection_mismatch.csv``
     - 5073e3c
     - every run passed

Runs C to F were made on the earlier circuit, with the gyrator drawn and
the other blocks from their schematics, and were not repeated on the drawn
blocks. The source column says what was simulated.

* **E**: every block from its extracted layout with merged fingers: the
  gyrator (G3 and G4 on n1, G8 and G7 on nl2, with their inner nodes'
  capacitors and series resistors and the CMFBs of all four nodes) in both
  places, the core (G1, G2, G5, G6, G9, C1 and C2), the bias block and io.
* **S+E**: the earlier circuit, with every leaf cell from its xschem
  netlist with estimated wire loads and the gyrator from its extraction.
* **S**: the leaf cells' schematics with the drawn blocks' wire loads, in
  the CMFB deck, which opens each loop outside the filter's hierarchy.
* **M**: the filter built from the Verilog-A IFCS model, with parameters
  taken from the transistor cells at the same corner and code.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Centre frequency f0 after trim
     - 27 C, each corner's code
     - 29.68
     - 29.68
     - 30.44
     - MHz
     - E, A
   * - f0 after trim, mismatch
     - 27 C, 10 samples at each corner
     - 29.49
     - 30.12
     - 30.33
     - MHz
     - E, A
   * - f0, 27 C code held
     - -40 and 125 C
     - 28.86
     - 28.86 to 29.54
     - 30.14
     - MHz
     - E, A
   * - f0, 27 C code held
     - -40 to 125 C in 15 C steps
     - 29.02
     - 
     - 30.51
     - MHz
     - S+E, C
   * - f0, 1.8 V code held, change
     - 1.62 and 1.98 V, 27 C
     - 
     - 1.61
     - 1.75
     - %
     - E, A
   * - -3 dB bandwidth
     - corner's temperature
     - 9.66
     - 9.85
     - 9.94
     - MHz
     - E, A
   * - -3 dB bandwidth, mismatch
     - 27 C, 10 samples at each corner
     - 9.74
     - 10.01
     - 10.12
     - MHz
     - E, A
   * - Passband dip
     - lower hump less the least gain between the humps
     - 0
     - 0
     - 0
     - dB
     - E, A
   * - Centre gain
     - inp to outp, corner's temperature
     - -14.20
     - -13.69
     - -13.69
     - dB
     - E, A
   * - Rejection at 10 MHz
     - against the centre gain
     - 34.3
     - 35.3
     - 35.4
     - dB
     - E, A
   * - Rejection at 90 MHz
     - against the centre gain
     - 36.6
     - 36.7
     - 36.7
     - dB
     - E, A
   * - THD
     - 400 mVpp at 30 MHz, harmonics 2 to 5
     - 0.03
     - 0.12
     - 0.13
     - %
     - E, A
   * - Output noise
     - 20 to 40 MHz, outp to outn
     - 107.8
     - 139.6
     - 175.3
     - uVrms
     - E, A
   * - Supply power
     - code 31, tt only
     - 
     - 3.60
     - 
     - mW
     - E, A
   * - Selectivity
     - 10, 30 and 90 MHz tones at 130 mVpp, from power-up and two latched starts
     - 33.87
     - 35.05
     - 35.31
     - dB
     - E, A
   * - Supply to differential output
     - 1 V on vdd, worst from 20 to 40 MHz, no mismatch
     - -76.2
     - -72.8
     - -72.3
     - dB
     - E, A
   * - PSRR
     - 30 MHz, referred to the input, no mismatch
     - 59.8
     - 59.9
     - 62.4
     - dB
     - E, A
   * - PSRR, mismatch
     - 30 MHz, referred to the input, 10 samples at tt
     - 32.3
     - 
     - 53.0
     - dB
     - E, G
   * - CMRR
     - 30 MHz, referred to the input, no mismatch
     - 79.5
     - 83.4
     - 87.9
     - dB
     - E, A
   * - CMRR, mismatch
     - 30 MHz, referred to the input, 10 samples at tt
     - 48.8
     - 
     - 75.6
     - dB
     - E, G
   * - Common-mode step settling
     - 2 uA a side into each node, codes 0 and 31, to 2%
     - 85
     - 104
     - 122
     - ns
     - E, A
   * - CMFB phase margin
     - four loops, codes 0 and 31
     - 56.8
     - 61.8
     - 80.3
     - deg
     - S, A
   * - Bias settling
     - 1 us and 100 us supply ramps
     - 0
     - 3.33
     - 4.85
     - us
     - E, A
   * - Bias restart
     - after pd falls, bias block alone
     - 2.65
     - 2.83
     - 3.19
     - us
     - E, A
   * - f0 at code 0
     - 27 C
     - 14.73
     - 18.60
     - 24.18
     - MHz
     - E, A
   * - f0 at code 31
     - 27 C
     - 33.34
     - 41.80
     - 53.61
     - MHz
     - E, A
   * - Largest trim step
     - code 0 to 1, 27 C
     - 4.44
     - 4.46
     - 4.46
     - %
     - E, A
   * - Least Vds - Vdsat
     - every device but switches and start-up, codes 0 and 31
     - 53.9
     - 66.9
     - 78.2
     - mV
     - E, A
   * - L of the drawn gyrator
     - 30 MHz, differential into its outer node
     - 4.51
     - 4.64
     - 5.03
     - uH
     - E, B
   * - Model f0 against transistors
     - corner's temperature, trimmed code
     - -0.79
     - -0.74
     - -0.74
     - %
     - M and E, A
   * - Model f0 against transistors
     - 27 C, codes 0 to 31
     - -1.55
     - 
     - -1.31
     - %
     - M and S+E, E

.. image:: response.png
   :alt: Trimmed differential response at tt, ss_cold and ff_hot with every block extracted

The plot shows the differential response from inp and inn to outp and
outn at each corner's code and temperature, from the trim bench of
``make plots`` at commit 5073e3c, on the same netlists as run A (E).

Mismatch rows use 10 samples with fixed seeds. Min and max are taken over
the corners and samples, and typ is tt (the mean of its samples for a
mismatch row). Power is bounded at tt only.

Trim procedure for production test
----------------------------------

The filter is trimmed once, at 27 C and at the supply that it will run at.
The centre frequency f0 is the geometric mean of the outermost -3 dB
frequencies around the maximum of the differential response, and the
bandwidth is their difference.

#. Power the part at 27 C and at the supply that it will run at. Hold the
   trim pins at code 0 and let the bias settle for 10 us.
#. Drive inp and inn differentially from 100 ohm each side with a swept
   sine of at most 130 mVpp, and load each output with at most 2 pF.
   Measure f0 on a grid of 0.1 MHz or finer.
#. Start with the code at 0. For each bit from trim4 down to trim0, set the
   bit, measure f0, and keep the bit if f0 is at most 30.0 MHz.
#. Measure f0 at the kept code k and at k + 1 (k + 1 only if k is below
   31) and keep the one nearer 30.0 MHz. This takes six measurements at
   most.
#. Accept the part if f0 lies within 29.25 to 30.75 MHz and the bandwidth
   within 8 to 12 MHz. A part whose search ends at code 0 above 30 MHz or at
   code 31 below it lies outside the trim range and is rejected.
#. Store the code in the product's own non-volatile memory and drive the
   trim pins with it statically whenever the filter is powered.

The code moves f0 in steps of 1.6 to 4.5%, largest at code 0, so the
trimmed f0 lies within half the largest step (2.25%) of 30 MHz before the
measurement error (run D).
Near 27 C, f0 changes by about 0.007 MHz per degree at tt (29.85 MHz at
20 C and 29.95 MHz at 35 C, run C), so a test temperature of 27 +- 5 C adds
about 0.04 MHz. The code found at 1.8 V holds f0 within 1.75% over 1.62
to 1.98 V (run A), which can take f0 outside 29.25 to 30.75 MHz at another
supply (tt falls below 29.25 MHz at 1.62 V). The corners' codes are those
under Verification corners. Codes 0 to 31 span 14.73 to 53.61 MHz at 27 C
over the three corners (run A), which leaves room for mismatch at both
ends.

.. image:: trim_curve.png
   :alt: f0 at 27 C against the trim code at three corners, transistors and model

Temperature drift
-----------------

With the 27 C code held, f0 moves by -3.7% to +0.9% between -40 and
125 C (run C, S+E, on the earlier circuit; run A's -40 and 125 C points on
the drawn blocks read 28.86 to 30.14 MHz). The low end is ss_cold at -40 C
(29.13 MHz), inside
the specification's 26.4 to 33.6 MHz and its 6% stretch (28.2 to
31.8 MHz). f0 rises from -40 C to a flat peak between 50 and 80 C and
falls slightly towards 125 C.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - tt, code 14 (MHz)
     - ss_cold, code 25 (MHz)
     - ff_hot, code 5 (MHz)
   * - -40
     - 29.08
     - 29.13
     - 29.02
   * - -25
     - 29.33
     - 29.46
     - 29.21
   * - -10
     - 29.54
     - 29.74
     - 29.38
   * - 5
     - 29.71
     - 29.98
     - 29.51
   * - 20
     - 29.85
     - 30.16
     - 29.62
   * - 35
     - 29.95
     - 30.31
     - 29.69
   * - 50
     - 30.02
     - 30.42
     - 29.73
   * - 65
     - 30.05
     - 30.48
     - 29.73
   * - 80
     - 30.04
     - 30.51
     - 29.69
   * - 95
     - 30.00
     - 30.49
     - 29.60
   * - 110
     - 29.90
     - 30.44
     - 29.46
   * - 125
     - 29.75
     - 30.34
     - 29.24

THD against amplitude
---------------------

THD at 30 MHz against the differential input amplitude comes from the
model (run F, M), with the transistors' THD at 400 mVpp as the check point
(S+E). Each corner uses its own trim code at its own temperature. The
model's THD is that of v(nl2p, nl2n) and the transistors' is at outp and
outn, after the followers.

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 50
     - 0.004
     - 0.005
     - 0.002
   * - 100
     - 0.017
     - 0.018
     - 0.008
   * - 200
     - 0.063
     - 0.063
     - 0.029
   * - 300
     - 0.122
     - 0.120
     - 0.059
   * - 400
     - 0.180
     - 0.179
     - 0.093
   * - 600
     - 0.275
     - 0.298
     - 0.170
   * - 800
     - 0.350
     - 0.404
     - 0.251
   * - 1000
     - 0.414
     - 0.487
     - 0.332
   * - 1200
     - 0.468
     - 0.548
     - 0.403
   * - 1600
     - 0.546
     - 0.626
     - 0.514
   * - 2000
     - 0.594
     - 0.669
     - 0.586
   * - 400, transistors
     - 0.160
     - 0.026
     - 0.068

Up to 2000 mVpp the model's THD stays under 0.7%. G1 then limits at its
tail current, and the filter removes most of the harmonics of its output
current before they reach nl2. The output amplitude no longer follows the
input there. At 400 mVpp the model reads 0.18% against 0.16% from the
transistors at tt, 0.18% against 0.03% at ss_cold and 0.09% against 0.07%
at ff_hot. The model has only the odd-order tanh limiting of the cells,
and at 400 mVpp it reads above the transistors at all three corners.

.. image:: thd_amplitude.png
   :alt: THD against input amplitude at three corners, model and transistors

Noise
-----

The output noise integrated from 20 to 40 MHz at outp and outn is
139.6 uVrms at tt, 107.8 uVrms at ss_cold and 175.3 uVrms at ff_hot, against
the specification's 300 uVrms (run A, E, ngspice .noise at each corner's
trimmed code and temperature).

Most of the noise comes from the cells that write the scaled nodes, because
a current into nl1 or nc2 reaches the output through a larger gain than one
into n1 or nl2. At tt the shares of the output noise power are 63% from
the gyrator on nl2 (G7, G8 and the CMFBs of nl2 and nc2) and 29% from the
gyrator on n1 (G3, G4 and the CMFBs of n1 and nl1). The followers give 3%
together, and every other cell and the bias 1.3% or less each
(``make review-runs``, R9 in the design notes, on the earlier circuit with
the other blocks as schematics; with the core extracted the bench no longer
splits it by cell).

Power
-----

The supply power at code 31 and tt is 3.60 mW (run A, E, the average
from 15 to 20 us after a 1 us supply ramp), against the specification's
12 mW. Code 31 draws the most, because the tails follow the DAC current.
The filter takes its bias from its own constant-gm reference, so no
external bias pin is needed.

Model and its agreement
-----------------------

``model/ifcs.va`` models one IFCS. With v = V(y1, y2) it writes
I_P = i_lim_p tanh(gm_p v / i_lim_p) out of P and
I_N = -i_lim_n tanh(gm_n v / i_lim_n) out of N, with gm_p = (g3 + g4)/2 and
gm_n = (g1 + g2)/2, an output conductance and capacitance at each output
and a capacitance at each input. It is compiled with OpenVAF and contains
continuous-time terms only.

The model bench takes the parameters at each corner from the transistor
cells on the real bias block at the 27 C code and the corner's
temperature. It builds the filter from the model with the kit's MIM
capacitors, the series resistors and banks of both gyrators, the real input
network, linear loads for the CMFBs and the followers, and the capacitance
that the extraction of the gyrator puts on its nets, in both places. The
core's wiring on n1 and nl2 (0.2 pF a side) is not added. It then compares
f0 with the transistor filter at the same code and temperature, whose
blocks are all extracted (run A).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Trim code
     - 14
     - 25
     - 6
     - 
   * - Unit cell gm_p, gm_n
     - 296.7
     - 318.2
     - 272.2
     - uS
   * - Unit cell i_lim_p, i_lim_n
     - 33.9
     - 31.0
     - 39.5
     - uA
   * - Unit cell output resistance
     - 516
     - 559
     - 285
     - kohm
   * - Unit cell output capacitance
     - 49.8
     - 51.5
     - 50.4
     - fF
   * - Unit cell input capacitance
     - 122.8
     - 121.2
     - 130.2
     - fF
   * - Quad cell gm_p, gm_n
     - 1186.7
     - 1273.6
     - 1088.7
     - uS
   * - Quad cell i_lim_p, i_lim_n
     - 135.6
     - 124.1
     - 157.9
     - uA
   * - Quad cell output resistance
     - 129.0
     - 139.5
     - 71.4
     - kohm
   * - Quad cell output capacitance
     - 187.1
     - 193.8
     - 189.0
     - fF
   * - Quad cell input capacitance
     - 485.1
     - 478.7
     - 514.7
     - fF
   * - Quad against unit Gm
     - 4.000
     - 4.002
     - 3.999
     - 
   * - CMFB load, each side
     - 105.0 and 65.7
     - 120.8 and 76.0
     - 81.5 and 56.2
     - kohm and fF
   * - f0, model
     - 29.46
     - 28.70
     - 29.76
     - MHz
   * - f0, transistors
     - 29.68
     - 28.91
     - 30.00
     - MHz
   * - f0 error
     - -0.74
     - -0.75
     - -0.79
     - %

The P and N values agree to five digits, because the two halves of a cell
are matched. Over all 32 codes at 27 C the model's f0 lies 1.31 to 1.55%
under the transistors' at every corner (run E). The model's bandwidth is
2.6 to 4.1% wider and its centre gain 1.5 to 1.8 dB lower. The model has
no excess phase but carries the same series resistors, so its emulated
inductors keep a small positive loss where the transistors' are nearly
lossless. We did not split the difference further. The row model_f0 (at most 3%) is met at all three corners.

Layout
------

Every block is drawn in Magic by its own script: the gyrator (a unit and a
quad cell, the inner node's eight capacitors and two series resistors, and
the CMFBs of both its nodes), placed twice on n1 and on nl2, the core (G1,
G2, G5, G6, G9, C1 and C2), the bias block and io (the input divider and
both followers). The matched pairs are drawn as units of two fingers with
the common source outside, in the order A B B A (B A A B in the second half
of a long row), with a dummy at each end of a row. The capacitor arrays are
common centroid, and the DAC's units and the constant-gm mirror are
point-symmetric grids. The p and n halves of every block mirror each other,
down to each device's diffusion. The kit's KLayout deck and Magic's full
rules find no error in any block, LVS matches each to its schematic, and
every run of the whole filter simulates all four extractions (run B).

.. list-table::
   :header-rows: 1

   * - Block and row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - gyrator, 111 x 268 um: L at 30 MHz, extracted
     - 4.64
     - 4.51
     - 5.03
     - 3 to 7 uH
   * - gyrator: L against the schematic's
     - 0.53 %
     - 2.51 %
     - 2.41 %
     - at most 3 %
   * - gyrator: Q at 30 MHz, extracted
     - -224
     - +78.1
     - -92.9
     - magnitude at least 40
   * - gyrator: largest coupling between the outer and inner node
     - 1.23 fF
     - 1.23 fF
     - 1.23 fF
     - at most 5 fF
   * - gyrator: largest p and n coupling difference of a node
     - 0.81 fF
     - 0.81 fF
     - 0.81 fF
     - at most 1 fF
   * - core, 232 x 221 um: outer nodes' capacitance against the schematic
     - 0.31 %
     - 0.27 %
     - 0.34 %
     - at most 1 %
   * - bias, 203 x 240 um: DAC DNL over 32 codes
     - 5e-5 LSB
     - 1e-5 LSB
     - 2e-4 LSB
     - at most 0.5 LSB, monotonic
   * - io, 90 x 126 um: divider ratio against the schematic
     - 0.31 %
     - 0.27 %
     - 0.36 %
     - at most 1 %
   * - io: followers' gain at 30 MHz into 2 pF
     - -1.390 dB
     - -1.290 dB
     - -1.551 dB
     - within 0.1 dB of the schematic

The blocks take 0.171 mm2 with the gyrator twice, before the top's straps.
After run B the gyrator's and the core's wire-load estimates, which their
schematics carry, were refreshed from the present extractions. Against
them the gyrator's L error reads 0.79, 2.26 and 2.70 % and the core's row
0.33, 0.29 and 0.36 %.

.. image:: gyrator_layout.png
   :alt: Layout of the gyrator

.. image:: core_layout.png
   :alt: Layout of the core

.. image:: bias_layout.png
   :alt: Layout of the bias block

.. image:: io_layout.png
   :alt: Layout of io

Power-down and open pins
------------------------

pd high turns every bias current off. The reference's gates go to their
off rails, the start-up is held off, every tail, cascode and CMFB gate goes
to the rail that turns it off, and a PMOS switch opens each follower's
drain while the outputs are held at vss. pd has no pull-down and must be
driven. Left open, it rises with the supply at power-up and holds the
filter off. Open trim pins read code 16 (trim4 high, the others low)
through pulls mirrored from the reference and keepers from each pin's own
inverter. A pin driven against its pull draws at most 0.1 uA.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Supply current in power-down
     - pd high, trim pins at the corner's code, vdd and every pin driven high
     - 0.0090
     - 0.034
     - 2.30
     - uA
     - E, A
   * - Selectivity after power-down
     - 10 us after pd falls, entered from both latched states
     - 34.03
     - 35.12
     - 35.31
     - dB
     - E, A
   * - Outputs in power-down
     - outp and outn against vss
     - 
     - 4e-5
     - 4e-4
     - mV
     - E, A
   * - f0 with the trim pins open
     - against code 16 driven, corner's temperature
     - 
     - 8e-8
     - 3e-6
     - %
     - E, A
   * - f0 with the trim pins open
     - corner's temperature
     - 23.81
     - 31.17
     - 39.24
     - MHz
     - E, A
   * - Pin current against its pull
     - pin driven to the other rail, 1.98 V
     - 14.9
     - 24.9
     - 42.6
     - nA
     - E, A

In power-down the pins are driven at the corner's 27 C code, and the
current counts vdd and every pin driven high. The filter has no clock
input yet, so no clock runs in this figure.

Limits of verification
----------------------

What was simulated, and what was not:

* Every block is drawn and extracted, but the top is not drawn yet, so the
  straps between the blocks and their coupling are not in the figures.
  Magic extracts capacitance only, so no wiring resistance is simulated.
  One resistive extraction of the bias block alone put its references 0.42
  to 0.51 mV off its rails, over the plan's 0.3 mV (see the pending list).
* The corners are the three of the specification. Crossed corners (ss
  cold with low R and C, ff hot at 1.62 V, and others) were run once
  outside CI and are recorded in the design notes. There the own 50 mV
  headroom row misses at code 31 in two of them (19.0 mV and 33.2 mV),
  while both corners trim to code 6 and hold 52.1 and 53.0 mV at code 0.
* Mismatch is 10 samples with fixed seeds at each corner for f0 and
  bandwidth. The devices of one array draw in netlist order, so the
  samples depend on that order.
* Noise comes from ngspice .noise at the operating point. The filter is
  continuous-time, so no periodic noise analysis is needed, but flicker
  noise below 20 MHz and the noise of the supply are not included.
* Stability is shown by a closed-loop common-mode step into every node at
  codes 0 and 31 on the whole extracted filter, by the phase margin of each
  loop broken at its node in a separate fixture, and by transients from
  power-up and from two latched states. The phase of the nl1 and nc2 loops
  rises by more than half a turn before unity, so their folded margin is
  not a stability figure on its own.
* Supply rejection is shown at 30 MHz and over 20 to 40 MHz on the
  extracted blocks, without mismatch at every corner and with 10 mismatch
  samples at tt. Ripple on vss and the package's supply impedance are not
  included.
* The model carries no excess phase and no even-order distortion, and the
  buffers and the CMFBs enter the model filter as linear loads.
* Not simulated at all: ageing, ESD, latch-up, the package and substrate
  noise.
