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
and are static in use.

Block diagram
-------------

::

   inp, inn ──► input_net ──► G1 ──► [n1] ◄── G2 (source termination)
                                      │ ▲
               gyrator_l1:      G3 ◄──┤ └── G4 ◄── [nl1] ◄── G3
                                      │ ▲
                                G5 ◄──┘ └── G6 ◄──┐
                                 │                │
                                 └──► [nl2] ──────┴──► sf_buffer x2 ──► outp, outn
                                       │ ▲  ◄── G9 (load termination)
                                G8 ◄───┘ └── G7 ◄── [nc2] ◄── G8

   trim[4:0] ──► bias: cgm_bias ─ trim_dac ─ bias_dist ──► tails, cascodes, CMFBs, vcm

Every node has a MIM capacitor on each side (12.2 pF on n1 and nl2,
2.5 pF on nl1 and nc2) and one push-pull CMFB. G1 to G3, G5, G6, G8 and G9
are unit cells, and G4 and G7 are quad cells of four units. The ideal
ladder needs 500 uS a unit cell. The trimmed cells give 526 to 624 uS over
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
is trimmed at 27 C with its own code (tt 14, ss_cold 24, ff_hot 5) and then
measured at its own temperature unless a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Result
   * - A
     - ``signoff run signoff/gmc_bpf.toml``, whole (``make signoff``)
     - 351ce23
     - SIGNOFF PASS, 23 of 23 rows, both planted circuit faults caught
   * - B
     - ``signoff run signoff/gyrator_l1.toml``, whole (``make signoff``)
     - 351ce23
     - SIGNOFF PASS, DRC clean, LVS match, planted layout fault caught
   * - C
     - ``make temperature-sweep``, ``doc/records/temperature_sweep.csv``
     - c072043
     - every run passed
   * - D
     - ``make trim-curve``, ``doc/records/trim_curve.csv``
     - c072043
     - every run passed
   * - E
     - ``make model-curve``, ``doc/records/model_curve.csv``
     - c072043
     - every run passed
   * - F
     - ``make model-thd``, ``doc/records/model_thd.csv``
     - c072043
     - every run passed

The source column says what was simulated.

* **S+E**: every leaf cell from its xschem netlist with estimated wire
  loads, and gyrator_l1 (G3, G4, the nl1 capacitors and the CMFBs of n1
  and nl1) from its extracted layout with merged fingers.
* **E**: gyrator_l1 alone from its extracted layout.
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
     - 29.80
     - 30.18
     - 30.18
     - MHz
     - S+E, A
   * - f0 after trim, mismatch
     - 27 C, 10 samples at each corner
     - 29.57
     - 29.95
     - 30.38
     - MHz
     - S+E, A
   * - f0, 27 C code held
     - -40 and 125 C
     - 28.71
     - 29.35 to 30.03
     - 30.03
     - MHz
     - S+E, A
   * - f0, 27 C code held
     - -40 to 125 C in 15 C steps
     - 28.71
     - 
     - 30.33
     - MHz
     - S+E, C
   * - f0, 1.8 V code held, change
     - 1.62 and 1.98 V, 27 C
     - 
     - 1.59
     - 1.72
     - %
     - S+E, A
   * - -3 dB bandwidth
     - corner's temperature
     - 10.38
     - 10.94
     - 10.94
     - MHz
     - S+E, A
   * - -3 dB bandwidth, mismatch
     - 27 C, 10 samples at each corner
     - 10.69
     - 10.84
     - 11.11
     - MHz
     - S+E, A
   * - Centre gain
     - inp to outp, corner's temperature
     - -12.85
     - -12.30
     - -12.22
     - dB
     - S+E, A
   * - Rejection at 10 MHz
     - against the centre gain
     - 34.6
     - 35.6
     - 35.6
     - dB
     - S+E, A
   * - Rejection at 90 MHz
     - against the centre gain
     - 36.1
     - 36.1
     - 37.2
     - dB
     - S+E, A
   * - THD
     - 400 mVpp at 30 MHz, harmonics 2 to 5
     - 0.19
     - 0.32
     - 0.32
     - %
     - S+E, A
   * - Output noise
     - 20 to 40 MHz, outp to outn
     - 120.7
     - 150.7
     - 185.7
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
     - 34.55
     - 35.37
     - 35.37
     - dB
     - S+E, A
   * - CMFB phase margin
     - four loops, codes 0 and 31
     - 53.9
     - 59.0
     - 80.3
     - deg
     - S+E, A
   * - Bias settling
     - 1 us and 100 us supply ramps
     - 0
     - 2.76
     - 3.75
     - us
     - S+E, A
   * - f0 at code 0
     - 27 C
     - 14.93
     - 18.93
     - 24.73
     - MHz
     - S+E, A
   * - f0 at code 31
     - 27 C
     - 33.73
     - 42.45
     - 54.70
     - MHz
     - S+E, A
   * - Largest trim step
     - code 0 to 1, 27 C
     - 4.40
     - 4.45
     - 4.48
     - %
     - S+E, A
   * - Least Vds - Vdsat
     - every device but switches and start-up, codes 0 and 31
     - 53.8
     - 67.0
     - 78.2
     - mV
     - S+E, A
   * - L1 of the drawn gyrator
     - 30 MHz, differential
     - 5.22
     - 5.22
     - 6.04
     - uH
     - E, B
   * - Model f0 against transistors
     - corner's temperature, trimmed code
     - -1.10
     - -0.93
     - -0.86
     - %
     - M and S+E, A
   * - Model f0 against transistors
     - 27 C, codes 0 to 31
     - -1.01
     - 
     - -0.89
     - %
     - M and S+E, E

.. image:: response.png
   :alt: Trimmed differential response at tt, ss_cold and ff_hot with gyrator_l1 extracted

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
Near 27 C, f0 changes by about 0.007 MHz per degree at tt (30.12 MHz at
20 C and 30.23 MHz at 35 C), so a test temperature of 27 +- 5 C adds about
0.04 MHz. The code found at 1.8 V holds f0 within 1.72% over 1.62 to 1.98 V.
At 27 C the three corners trim to codes 14 (tt), 24 (ss_cold) and 5
(ff_hot), and the range of 14.9 to 54.7 MHz over codes 0 to 31 leaves room
for mismatch at both ends (run A).

.. image:: trim_curve.png
   :alt: f0 at 27 C against the trim code at three corners, transistors and model

Temperature drift
-----------------

With the 27 C code held, f0 moves by -3.7% to +0.9% between -40 and
125 C (run C, S+E). The low end is ss_cold at -40 C (28.71 MHz), inside
the specification's 26.4 to 33.6 MHz and its 6% stretch (28.2 to
31.8 MHz). f0 rises from -40 C to a flat peak between 50 and 80 C and
falls slightly towards 125 C.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - tt, code 14 (MHz)
     - ss_cold, code 24 (MHz)
     - ff_hot, code 5 (MHz)
   * - -40
     - 29.35
     - 28.71
     - 29.42
   * - -25
     - 29.60
     - 29.03
     - 29.62
   * - -10
     - 29.81
     - 29.31
     - 29.79
   * - 5
     - 29.98
     - 29.54
     - 29.93
   * - 20
     - 30.12
     - 29.73
     - 30.04
   * - 35
     - 30.23
     - 29.88
     - 30.11
   * - 50
     - 30.30
     - 29.98
     - 30.15
   * - 65
     - 30.33
     - 30.05
     - 30.15
   * - 80
     - 30.32
     - 30.08
     - 30.12
   * - 95
     - 30.27
     - 30.07
     - 30.03
   * - 110
     - 30.18
     - 30.02
     - 29.88
   * - 125
     - 30.03
     - 29.92
     - 29.67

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
     - 0.008
     - 0.005
     - 0.004
   * - 100
     - 0.029
     - 0.017
     - 0.014
   * - 200
     - 0.105
     - 0.049
     - 0.052
   * - 300
     - 0.196
     - 0.062
     - 0.104
   * - 400
     - 0.275
     - 0.056
     - 0.158
   * - 600
     - 0.357
     - 0.144
     - 0.239
   * - 800
     - 0.366
     - 0.270
     - 0.282
   * - 1000
     - 0.360
     - 0.365
     - 0.309
   * - 1200
     - 0.360
     - 0.431
     - 0.334
   * - 1600
     - 0.377
     - 0.510
     - 0.387
   * - 2000
     - 0.396
     - 0.552
     - 0.432
   * - 400, transistors
     - 0.322
     - 0.209
     - 0.188

Above about 800 mVpp the model's THD stays under 0.6%. G1 then limits at
its tail current, and the filter removes most of the harmonics of its
output current before they reach nl2. The output amplitude no longer
follows the input there. At 400 mVpp the model reads 0.28% against 0.32%
at tt and 0.16% against 0.19% at ff_hot, but 0.06% against 0.21% at
ss_cold. The model has only the odd-order tanh limiting of the cells, and
lacks the followers and every other nonlinearity, so it reads low where
those dominate.

.. image:: thd_amplitude.png
   :alt: THD against input amplitude at three corners, model and transistors

Noise
-----

The output noise integrated from 20 to 40 MHz at outp and outn is
150.7 uVrms at tt, 120.7 uVrms at ss_cold and 185.7 uVrms at ff_hot, against
the specification's 300 uVrms (run A, S+E, ngspice .noise at each corner's
trimmed code and temperature). At 400 mVpp full scale (141 mVrms at the
input, 32 to 35 mVrms at the output) this is a dynamic range of 45 to
49 dB in the 20 MHz band.

Most of the noise comes from the cells that write the scaled nodes, because
a current into nl1 or nc2 reaches the output through a larger gain than one
into n1 or nl2. At tt the shares of the output noise power are 32% from
the CMFB of nc2, 31% from gyrator_l1 (G3, G4 and the CMFBs of n1 and nl1),
22% from G8 and 6% from G7. The other cells, the followers and the bias
give about 2% or less each.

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
capacitors, the real input network, linear loads for the CMFBs and the
followers, and the capacitance that the extraction of gyrator_l1 puts on
n1 and nl1. It then compares f0 with the transistor filter at the same
code (run A).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Trim code
     - 14
     - 24
     - 5
     -
   * - Unit cell gm_p, gm_n
     - 296.7
     - 312.0
     - 263.0
     - uS
   * - Unit cell i_lim_p, i_lim_n
     - 33.9
     - 30.3
     - 38.0
     - uA
   * - Unit cell output resistance
     - 516
     - 567
     - 294
     - kohm
   * - Unit cell output capacitance
     - 49.8
     - 51.5
     - 50.3
     - fF
   * - Unit cell input capacitance
     - 122.8
     - 120.9
     - 129.4
     - fF
   * - Quad cell gm_p, gm_n
     - 1186.7
     - 1248.9
     - 1051.7
     - uS
   * - Quad cell i_lim_p, i_lim_n
     - 135.6
     - 121.4
     - 151.8
     - uA
   * - Quad cell output resistance
     - 129.0
     - 141.6
     - 73.6
     - kohm
   * - Quad cell output capacitance
     - 187.1
     - 193.7
     - 188.7
     - fF
   * - Quad cell input capacitance
     - 485.2
     - 477.5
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
     - 29.90
     - 28.46
     - 29.34
     - MHz
   * - f0, transistors
     - 30.18
     - 28.71
     - 29.67
     - MHz
   * - f0 error
     - -0.93
     - -0.86
     - -1.10
     - %
   * - -3 dB bandwidth, model and transistors
     - 11.32 and 10.94
     - 10.67 and 10.38
     - 11.28 and 10.83
     - MHz

The P and N values agree to five digits, because the two halves of a cell
are matched. Over all 32 codes at 27 C the model's f0 lies 0.89 to 1.01%
under the transistors' at every corner (run E). The model's bandwidth is
3 to 4% wider and its centre gain 1.2 dB lower at tt. The model has no
excess phase, which in the transistors (about 2 degrees a cell at 30 MHz)
offsets the loss of the CMFBs and the cells' output conductance. The design
notes give the runs behind this. The row model_f0 (at most 3%)
is met at all three corners.

Layout
------

gyrator_l1 (G3, G4, the eight 0.625 pF capacitors of nl1 and the CMFBs of
n1 and nl1) is drawn in Magic. The matched pairs are interdigitated on one
diffusion (A BB AA .. BB A) with a dummy finger at each end of a row, and
the nl1 capacitors form a common-centroid 4 x 2 array. It covers 29176 um2 (run B). The kit's KLayout
deck and Magic's full rules find no error, LVS matches its 58 devices and
10 ports, and its extraction is simulated in every run of the whole filter.
Run B holds the L1 of its gyrator to 3 to 7 uH at each corner.

.. image:: gyrator_l1_layout.png
   :alt: Layout of gyrator_l1

Limits of verification
----------------------

What was simulated, and what was not:

* Only gyrator_l1 is drawn and extracted. The other blocks are schematics
  with estimated wire loads, so the capacitance of their real wiring, the
  resistance of any wiring and the coupling between blocks are not in the
  figures. Magic extracts capacitance only.
* The corners are the three of the specification. Crossed corners (ss
  cold with low R and C, ff hot at 1.62 V, and others) were run once
  outside CI and are recorded in the design notes. There the own 50 mV
  headroom row misses at code 31 in two of them (19.0 mV and 33.2 mV),
  while both corners trim to codes 4 and 5, where they hold 52 and 53 mV.
* Mismatch is 10 samples with fixed seeds at each corner for f0 and
  bandwidth. The devices of one array draw in netlist order, so the
  samples depend on that order.
* Noise comes from ngspice .noise at the operating point. The filter is
  continuous-time, so no periodic noise analysis is needed, but flicker
  noise below 20 MHz and the noise of the supply are not included.
* Stability is shown by the phase margin of each common-mode loop, broken
  at its node in a separate fixture, and by transients from power-up and
  from two latched states. The fixture does not check the sign of a loop.
* The model carries no excess phase and no even-order distortion, and the
  buffers and the CMFBs enter the model filter as linear loads.
* Not simulated at all: ageing, ESD, latch-up, the package, substrate
  noise and supply ripple rejection.
