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
ladder needs 500 uS a unit cell. The trimmed cells give 526 to 636 uS over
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
       the outputs near vss. A weak pull-down keeps an open pin running.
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
is trimmed at 27 C with its own code (tt 14, ss_cold 25, ff_hot 5) and then
measured at its own temperature unless a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Result
   * - A
     - ``signoff run signoff/gmc_bpf.toml --release``
     - 5d385cb
     - SIGNOFF PASS, 30 of 30 rows, all four planted circuit faults caught
   * - B
     - ``signoff run signoff/gyrator.toml``, whole (``make signoff``)
     - 6bb72e3
     - SIGNOFF PASS, DRC clean, LVS match, planted layout fault caught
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

The circuit is the same at all three commits. The source column says what was
simulated.

* **S+E**: every leaf cell from its xschem netlist with estimated wire
  loads, and the gyrator (G3 and G4 on n1, G8 and G7 on nl2, with their
  inner nodes' capacitors and series resistors and the CMFBs of all four
  nodes) from its extracted layout with merged fingers, in both places.
* **E**: the gyrator alone from its extracted layout.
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
     - 29.66
     - 29.90
     - 30.24
     - MHz
     - S+E, A
   * - f0 after trim, mismatch
     - 27 C, 10 samples at each corner
     - 29.51
     - 29.94
     - 30.40
     - MHz
     - S+E, A
   * - f0, 27 C code held
     - -40 and 125 C
     - 29.02
     - 29.08 to 29.75
     - 30.34
     - MHz
     - S+E, A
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
     - 1.81
     - %
     - S+E, A
   * - -3 dB bandwidth
     - corner's temperature
     - 9.85
     - 10.09
     - 10.09
     - MHz
     - S+E, A
   * - -3 dB bandwidth, mismatch
     - 27 C, 10 samples at each corner
     - 9.91
     - 10.09
     - 10.25
     - MHz
     - S+E, A
   * - Passband dip
     - lower hump less the least gain between the humps
     - 0
     - 0
     - 0
     - dB
     - S+E, A
   * - Centre gain
     - inp to outp, corner's temperature
     - -14.20
     - -13.69
     - -13.68
     - dB
     - S+E, A
   * - Rejection at 10 MHz
     - against the centre gain
     - 34.3
     - 35.3
     - 35.3
     - dB
     - S+E, A
   * - Rejection at 90 MHz
     - against the centre gain
     - 36.2
     - 36.2
     - 36.8
     - dB
     - S+E, A
   * - THD
     - 400 mVpp at 30 MHz, harmonics 2 to 5
     - 0.03
     - 0.16
     - 0.16
     - %
     - S+E, A
   * - Output noise
     - 20 to 40 MHz, outp to outn
     - 107.3
     - 138.8
     - 176.0
     - uVrms
     - S+E, A
   * - Supply power
     - code 31, tt only
     - 
     - 3.60
     - 
     - mW
     - S+E, A
   * - Selectivity
     - 10, 30 and 90 MHz tones at 130 mVpp, from power-up and two latched starts
     - 34.01
     - 35.09
     - 35.09
     - dB
     - S+E, A
   * - CMFB phase margin
     - four loops, codes 0 and 31
     - 56.8
     - 61.9
     - 80.8
     - deg
     - S+E, A
   * - Bias settling
     - 1 us and 100 us supply ramps
     - 0
     - 2.78
     - 3.82
     - us
     - S+E, A
   * - f0 at code 0
     - 27 C
     - 14.84
     - 18.74
     - 24.38
     - MHz
     - S+E, A
   * - f0 at code 31
     - 27 C
     - 33.59
     - 42.12
     - 54.04
     - MHz
     - S+E, A
   * - Largest trim step
     - code 0 to 1, 27 C
     - 4.40
     - 4.46
     - 4.49
     - %
     - S+E, A
   * - Least Vds - Vdsat
     - every device but switches and start-up, codes 0 and 31
     - 53.8
     - 66.9
     - 78.2
     - mV
     - S+E, A
   * - L of the drawn gyrator
     - 30 MHz, differential into its outer node
     - 4.49
     - 4.62
     - 5.37
     - uH
     - E, B
   * - Model f0 against transistors
     - corner's temperature, trimmed code
     - -1.52
     - -1.38
     - -1.33
     - %
     - M and S+E, A
   * - Model f0 against transistors
     - 27 C, codes 0 to 31
     - -1.55
     - 
     - -1.31
     - %
     - M and S+E, E

.. image:: response.png
   :alt: Trimmed differential response at tt, ss_cold and ff_hot with both gyrators extracted

The plot shows the differential response from inp and inn to outp and
outn at each corner's code and temperature, from the trim bench of
``make plots`` on the same netlists as run A (S+E).

Mismatch rows use 10 samples with fixed seeds. Min and max are taken over
the corners and samples, and typ is tt (the mean of its samples for a
mismatch row). Power is bounded at tt only.

Trim procedure for production test
----------------------------------

The filter is trimmed once, at 27 C and 1.8 V. The centre frequency f0 is
the geometric mean of the outermost -3 dB frequencies around the maximum
of the differential response, and the bandwidth is their difference.

#. Power the part at 1.8 V and 27 C. Hold the trim pins at code 0 and let
   the bias settle for 10 us.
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
about 0.04 MHz. The code found at 1.8 V holds f0 within 1.81% over 1.62
to 1.98 V. At 27 C the three corners trim to codes 14 (tt), 25 (ss_cold)
and 5 (ff_hot), and the range of 14.8 to 54.0 MHz over codes 0 to 31
leaves room for mismatch at both ends (runs A and D).

.. image:: trim_curve.png
   :alt: f0 at 27 C against the trim code at three corners, transistors and model

Temperature drift
-----------------

With the 27 C code held, f0 moves by -3.7% to +0.9% between -40 and
125 C (run C, S+E). The low end is ss_cold at -40 C (29.13 MHz), inside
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
138.8 uVrms at tt, 107.3 uVrms at ss_cold and 176.0 uVrms at ff_hot, against
the specification's 300 uVrms (run A, S+E, ngspice .noise at each corner's
trimmed code and temperature).

Most of the noise comes from the cells that write the scaled nodes, because
a current into nl1 or nc2 reaches the output through a larger gain than one
into n1 or nl2. At tt the shares of the output noise power are 63% from
the gyrator on nl2 (G7, G8 and the CMFBs of nl2 and nc2) and 29% from the
gyrator on n1 (G3, G4 and the CMFBs of n1 and nl1). The followers give 3%
together, and every other cell and the bias 1.3% or less each
(``make review-runs``, R9 in the design notes).

Power
-----

The supply power at code 31 and tt is 3.60 mW (run A, S+E, the average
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
that the extraction of the gyrator puts on its nets, in both places. It
then compares f0 with the transistor filter at the same code and
temperature (run A).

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
     - 5
     - 
   * - Unit cell gm_p, gm_n
     - 296.7
     - 318.2
     - 263.0
     - uS
   * - Unit cell i_lim_p, i_lim_n
     - 33.9
     - 31.0
     - 38.0
     - uA
   * - Unit cell output resistance
     - 516
     - 559
     - 294
     - kohm
   * - Unit cell output capacitance
     - 49.8
     - 51.5
     - 50.3
     - fF
   * - Unit cell input capacitance
     - 122.8
     - 121.2
     - 129.4
     - fF
   * - Quad cell gm_p, gm_n
     - 1186.7
     - 1273.7
     - 1051.7
     - uS
   * - Quad cell i_lim_p, i_lim_n
     - 135.6
     - 124.1
     - 151.8
     - uA
   * - Quad cell output resistance
     - 129.0
     - 139.4
     - 73.6
     - kohm
   * - Quad cell output capacitance
     - 187.1
     - 193.8
     - 188.7
     - fF
   * - Quad cell input capacitance
     - 485.2
     - 478.8
     - 511.7
     - fF
   * - Quad against unit Gm
     - 4.000
     - 4.002
     - 3.999
     - 
   * - CMFB load, each side
     - 104.0 and 66.4
     - 119.5 and 76.5
     - 80.8 and 57.1
     - kohm and fF
   * - f0, model
     - 29.49
     - 28.74
     - 28.80
     - MHz
   * - f0, transistors
     - 29.90
     - 29.13
     - 29.24
     - MHz
   * - f0 error
     - -1.38
     - -1.33
     - -1.52
     - %
   * - -3 dB bandwidth, model and transistors
     - 10.38 and 10.09
     - 10.11 and 9.86
     - 10.25 and 9.85
     - MHz

The P and N values agree to five digits, because the two halves of a cell
are matched. Over all 32 codes at 27 C the model's f0 lies 1.31 to 1.55%
under the transistors' at every corner (run E). The model's bandwidth is
2.6 to 4.1% wider and its centre gain 1.5 to 1.8 dB lower. The model has
no excess phase but carries the same series resistors, so its emulated
inductors keep a small positive loss where the transistors' are nearly
lossless. We did not split the difference further. The row model_f0 (at most 3%) is met at all three corners.

Layout
------

The gyrator (a unit and a quad cell, the inner node's eight capacitors and
two series resistors, and the CMFBs of both its nodes) is drawn in Magic and
placed twice, on n1 and on nl2. The matched pairs are interdigitated on
one diffusion (A BB AA .. BB A) with a dummy finger at each end of a row,
and the inner node's capacitors form a common-centroid 4 x 2 array. The
outer and inner nodes' lines are kept apart by vdd and vss shields, and the
p and n lines of each node mirror each other. The cell covers 29 532 um2
(run B). The kit's KLayout deck and Magic's full rules find no error, LVS
matches it to its schematic, and its extraction is simulated in both places
in every run of the whole filter.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - L at 30 MHz, extracted
     - 4.62
     - 4.49
     - 5.37
     - 3 to 7 uH
   * - L against the schematic's
     - 0.93 %
     - 2.12 %
     - 2.89 %
     - at most 3 %
   * - Q at 30 MHz, extracted
     - -446
     - +66.7
     - -91.2
     - magnitude at least 40
   * - Largest coupling between the outer and inner node
     - 1.26 fF
     - 1.26 fF
     - 1.26 fF
     - at most 5 fF
   * - Largest p and n coupling difference of a node
     - 0.90 fF
     - 0.90 fF
     - 0.90 fF
     - at most 1 fF

.. image:: gyrator_layout.png
   :alt: Layout of the gyrator

Power-down and open pins
------------------------

pd high turns every bias current off. The reference's gates go to their
off rails, the start-up is held off, every tail, cascode and CMFB gate goes
to the rail that turns it off, and a PMOS switch opens each follower's
drain while the outputs are held at vss. An open pd pin is held low by a
keeper and the filter runs. Open trim pins read code 16 (trim4 high, the
others low) through pulls mirrored from the reference and keepers from each
pin's own inverter. A pin driven against its pull draws at most 0.1 uA.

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
     - 0.0058
     - 0.031
     - 2.31
     - uA
     - S+E, A
   * - Selectivity after power-down
     - 10 us after pd falls, entered from both latched states
     - 34.01
     - 35.09
     - 35.09
     - dB
     - S+E, A
   * - Outputs in power-down
     - outp and outn against vss
     - 
     - 3e-5
     - 5e-4
     - mV
     - S+E, A
   * - f0 with the trim pins open
     - against code 16 driven, corner's temperature
     - 
     - 6e-8
     - 3e-6
     - %
     - S+E, A
   * - f0 with the trim pins open
     - corner's temperature
     - 23.98
     - 31.41
     - 39.55
     - MHz
     - S+E, A
   * - Pin current against its pull
     - pin driven to the other rail, 1.98 V
     - 15.1
     - 24.9
     - 41.7
     - nA
     - S+E, A

In power-down the pins are driven at the corner's 27 C code, and the
current counts vdd and every pin driven high. The filter has no clock
input yet, so no clock runs in this figure.

Limits of verification
----------------------

What was simulated, and what was not:

* Only the gyrator is drawn and extracted, in both of its places. The
  other blocks are schematics with estimated wire loads, so the capacitance
  of their real wiring, the resistance of any wiring and the coupling
  between blocks are not in the figures. Magic extracts capacitance only.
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
* Stability is shown by the phase margin of each common-mode loop, broken
  at its node in a separate fixture, and by transients from power-up and
  from two latched states. The fixture checks each loop's sign and its
  node's operating point before it takes the margin. The phase of the nl1
  and nc2 loops rises by more than half a turn before unity and is folded
  before the margin is read. A closed-loop common-mode step of nl1, which
  settles with no ring, was run at tt only.
* The model carries no excess phase and no even-order distortion, and the
  buffers and the CMFBs enter the model filter as linear loads.
* Not simulated at all: ageing, ESD, latch-up, the package, substrate
  noise and supply ripple rejection.
