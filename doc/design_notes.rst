Design notes
============

The filter
----------

The filter emulates the doubly terminated fourth-order Butterworth band-pass
ladder of the reference paper ("A fourth-order differential Gm-C band-pass
filter using improved floating current sources", section 2, Table 4) with
its 100 ohm terminations scaled to 2 kohm. Every transconductor is an
improved floating current source (IFCS). A unit cell has 500 uS of
differential Gm, 250 uS at each of its P and N terminals, and the two cells
that read the inductor nodes are quad cells of 2 mS.

.. list-table::
   :header-rows: 1

   * - Node
     - Ladder state
     - Capacitor a side
     - Written by
     - Read by
   * - n1
     - V(C1)
     - 11.25 pF
     - G1, G2, G4, G6
     - G2, G3, G5
   * - nl1
     - I(L1), scaled down by 4
     - 2.5 pF (4 x 0.625 pF)
     - G3
     - G4
   * - nl2
     - I(L2), the output
     - 11.25 pF
     - G5, G7, G9
     - G6, G8, G9, buffers
   * - nc2
     - V(C2), scaled down by 4
     - 2.5 pF (4 x 0.625 pF)
     - G8
     - G7

G2 and G9 read their own node with negative sign and are the 2 kohm
terminations. G4 and G7 are the quad cells. In the plain scaled ladder nl1
and nc2 would swing 4.2 times as far as n1 and nl2, so both nodes are scaled
down by four, which leaves the transfer function unchanged.

The inputs are AC-coupled through an on-chip MIM divider of two (2 pF in
series, 2 pF to vss) with 200 kohm res_high_po resistors to vcm. At the
400 mVpp full scale every node then swings about 100 mVpp differential, and
the centre gain is about -13.8 dB including the output followers.

Changes from the 0.18 um original
---------------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Original (paper, Tables 2, 3 and 5)
     - This design
     - Reason
   * - Supply
     - +-0.9 V
     - one supply, 1.62 to 1.98 V
     - the tuner's supply. The NMOS and PMOS halves of each cell are
       budgeted against their own rail, so vcm comes from a replica of the
       PMOS half instead of mid-supply.
   * - Impedance level
     - 100 ohm terminations
     - 2 kohm
     - MIM capacitors of 11.25 pF and 2.5 pF a side instead of 225 pF, and
       cell currents of tens of uA
   * - Gm
     - 2.642 mA/V (Gm1, Gm3 to Gm8) and 0.99 mA/V (Gm2, Gm9)
     - 500 uS unit cell, 2 mS quad cell
     - 1/Gm equals the 2 kohm impedance level. The two terminations are
       unit cells like the rest.
   * - Bias points
     - IB1 = IB2 = 300 uA, VB1 = VB2 = 0.3 V
     - NMOS tail 2.5 x itrim (about 38 uA at tt, code 12), PMOS tail 0.98 of
       it by width, about 0.95 in operation
     - Gm is set by a constant-gm reference and trimmed by a 5-bit DAC. The
       PMOS tail sits a little under the NMOS tail so that every cell sinks
       a small, known common-mode current.
   * - Device sizes
     - M1, M2 18/0.18; M3, M4 72/0.18; M5, M6 27/0.18; M7, M8 90/0.18 (um)
     - NMOS inputs and cascodes nfet_01v8_lvt 8/0.3, PMOS inputs and
       cascodes pfet_01v8_lvt 24/0.35, tails 20/1 (NMOS) and 48/1 (PMOS)
     - low-Vt inputs for the 1.62 V stack. Input and cascode have the same
       density, so the cascode gates can be taken from vcm by a fixed shift.
   * - Wells
     - not stated
     - NMOS pair and cascodes in an isolated p-well at the pair's common
       source, PMOS pair and cascodes in an n-well at theirs
     - no body effect on the inputs at ss and -40 C, one well per polarity
   * - Dynamic range
     - all nodes scaled alike
     - nl1 and nc2 scaled down by 4, read by quad cells
     - keeps G4 and G7 inside their linear range
   * - Input
     - filter driven directly
     - capacitive divider of two and AC coupling
     - halves the swing of every cell for THD, and frees the pins' common
       mode
   * - Common mode
     - none described
     - one push-pull CMFB per node
     - the fully differential nodes need one. It sources and sinks, so a
       node pinned at a rail is pulled back.

Bias and common mode
--------------------

The constant-gm reference (cgm_bias) sets Gm against one res_high_po
resistor. Its PMOS gate feeds the trim DAC, whose output current is
(20 + code) units of 0.5 uA at tt. That current flows into the unit NMOS
diode of bias_dist, from which every NMOS tail is mirrored by finger count,
and the PMOS tails through a second diode.

vcm is the gate of a diode-connected replica of the PMOS input, at the
input's current density, under a res_high_po resistor that leaves the PMOS
tail its Vdsat plus margin. The resistor carries the trimmed current plus a
fixed 40 uA, so its drop grows with the code more slowly than the trimmed
current does. The cascode gates are vcm shifted by about 0.25 V up (vcn) and down
(vcp) by an untrimmed current in a resistor. The CMFB tails and the buffer
sinks take untrimmed currents from the reference.

Each CMFB senses its node through two 280 kohm resistors, bypassed by
50 fF, and compares the sense point with vcm in an NMOS pair. One half of
the pair drives a PMOS correction pair into the node and the other, through
a mirror, an NMOS correction pair out of it. Either direction can reach
40 uA a side, more than the PMOS tail current of a unit cell.

Measured data for the corner work
---------------------------------

These figures were made outside CI, from the schematic, with the sign-off
tool's corners. Trim curve: ``make trim-curve`` (the ``curve`` bench, every
code at 27 C). Headroom: ``signoff sim signoff/gmc_bpf.toml headroom
--corner CORNER``, which prints the least Vds - Vdsat over every device
that carries current, switches and inverters of the DAC aside.

.. list-table:: Untrimmed centre frequency at 27 C (schematic)
   :header-rows: 1

   * - Corner
     - f0, code 0
     - f0, code 16
     - f0, code 31
     - f0(31)/f0(0)
     - Largest step
     - Exponent a
   * - tt, 1.8 V
     - 20.87 MHz
     - 32.59 MHz
     - 41.39 MHz
     - 1.98
     - 3.94%
     - 0.73
   * - ss, 1.62 V, high R and C
     - 15.25 MHz
     - 24.12 MHz
     - 30.77 MHz
     - 2.02
     - 4.05%
     - 0.75
   * - ff, 1.98 V, low R and C
     - 29.50 MHz
     - 45.05 MHz
     - 56.44 MHz
     - 1.91
     - 3.76%
     - 0.69

The exponent a is that of Gm in the DAC current, ln(f0(31)/f0(0)) over
ln(51/20). The largest step is the one from code 0 to 1. The untrimmed
spread at code 0 is 1.93 from ss to ff, against a trim span of 1.91 to
2.02, so ss trims to code 29 and ff to code 0 with no code to spare. The
spread is larger than the plan's 0.75 to 1.35, which the next round must
answer with more span or less spread.

.. list-table:: Least Vds - Vdsat of the filter (schematic, own row at least 50 mV)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 31
   * - tt
     - 72.5 mV, PMOS cascode of G3
     - 55.9 mV, PMOS input of G3
   * - ss_cold
     - 41.2 mV, PMOS tail of G1
     - 37.6 mV, NMOS tail of G2
   * - ff_hot
     - -313 mV, PMOS cascode of G3
     - -295 mV, PMOS cascode of G3

At ss_cold both halves of the stack are short of the 50 mV margin by about
10 mV at the end codes, which the next round can recover with wider inputs
and tails. At ff_hot the PMOS inputs need only about 0.3 V of Vsg, which
cannot hold the Vdsat of both the input and its cascode. The cascodes of
every cell fall into triode, the node resistance drops, and the bandwidth
(13.0 MHz) and the rejection (22.0 and 26.5 dB) miss at 125 C. This is the
cascode compliance case of the review, and it needs a higher PMOS overdrive
or a cascode shift that follows the PMOS Vsg instead of the reference current.
These headroom figures come from the whole ``signoff run`` of this revision.

Design failures
---------------

* **CMFB error pair in triode.** The first CMFB loaded its error pair with
  regular-Vt PMOS diodes, which need 1.27 V of Vsg at 12 uA. The pair's
  drains fell to its tail node and n1 settled 108 mV under vcm. Low-Vt loads
  and correction devices fixed it.
* **Common-mode error from the tail ratio.** A 0.95 width ratio between the
  PMOS and NMOS tails gave 0.92 in operation, because the PMOS tails run at
  a short Vsd. The larger deficit left n1 37 mV under vcm. The width ratio is
  now 0.98, which gives 0.95 in operation and leaves n1 and nl2 19 to 22 mV under vcm at code 12.
* **Cascode shift in proportion to the code.** With vcp and vcn shifted by
  the trimmed current, the PMOS inputs had 22 mV of margin at code 0 and
  their cascodes -7 mV at code 31 (tt). The shift now comes from an
  untrimmed current.
* **vcm pulled down at ss -40 C.** With the vcm resistor carrying only the
  trimmed current, vcm fell to 0.66 V at ss, 1.62 V, -40 C, code 31. The NMOS
  halves starved and the filter settled in the latched common-mode state
  (n1 and nl2 at 1.5 V, nl1 and nc2 at 0.1 V). A fixed current in the same
  resistor keeps vcm at about 0.8 V there.
* **Loop gain fixture loading vcm.** In the first CMFB stability fixture the
  cells that only read a node dumped their output current into vcm, so vcm
  followed the injected signal and the loop gain read 1.1. They now end in a
  buffered copy of vcm.
* **No DC solution at code 31.** The whole filter's operating point does not
  converge at code 31 (gmin and source stepping fail), and ngspice falls
  back to a transient. The headroom bench therefore reads the device
  voltages at the end of a 20 us start-up from zero state.
* **Mirror length.** bias_dist mirrored the reference core with L = 1 um
  against the core's L = 2 um, which gave 1.48 times the core current
  instead of 2. The mirror now has the core's length.
* **DAC switch leakage.** With L = 1 um the off switches leaked 1 uA at
  ff, 125 C, and itrim(31)/itrim(0) fell to 2.46. L = 8 um brings the leakage
  to 30 nA.
* **Start-up injector.** An injector that pushed current into vnref rode on
  its own source and took 7.7 us to start the reference at ss. It now pulls
  vpref down.
* **Benches that a dead bias would pass.** The power and start-up decks
  bound their figures from above only, and the THD and selectivity figures
  are ratios, so a bias that never started could meet all four rows. Each
  now voids its run when the supply current is too low for a started bias,
  or when the output tone is more than 40 dB under the input. With vnref held
  at vss, the power, start-up and function benches then fail at tt.

Review runs
-----------

The runs that answer the design review are benches of the ``trim`` package
that no row uses. ``make review-runs`` (or ``make review-r3`` and so on)
runs each one through ``signoff sim`` and writes its figures to
``doc/records``, with the command of every run, its time and its errors.
Every bench searches its own trim code at 27 C and then runs at the
corner's temperature.

* R3 (``ifcs_hd3``): one unit IFCS on the real bias block. Its gates sit at
  vcm plus and minus half the differential input, and its outputs are held
  at a copy of vcm by sources that measure the output currents. The DC sweep
  covers +-150 mV in 0.5 mV steps. HD3 comes from a Chebyshev fit (degree 9)
  of the output current difference over +-50 mV, because the k-th
  coefficient of that fit is the k-th harmonic for a 50 mV cosine. Gm is the
  slope of the fit at zero, counted as the P output current less the N
  output current over the differential input.
* R4 (``tails``, ``vcm_offset``): every NMOS and PMOS tail current and the
  common mode of each node against vcm, taken at the end of a 20 us start-up
  from zero state. ``vcm_offset`` repeats this and the AC response with
  5 mV in series with the vcm input of the n1 CMFB, in a copy of
  ``gyrator_l1`` made in the run folder.
* R5 (``buffer_gain``): the gain from nl2 to the outputs in the whole
  filter, into the 2 pF loads at the real bias, at 30 MHz, and the
  frequency where it falls 3 dB under its 1 MHz value.
* R9 (``noise``): each position's share of the output noise power, from the
  per-device integrated noise of ``.noise``. The run is voided when the
  shares do not add up to 100 % within 0.5 %.
* R10 (``g1_sweep``): the R3 fixture with G1's cell, over +-100 mV, which is
  400 mVpp at the pins after the divider. The figure is the least
  Vds - Vdsat of each device over the sweep, for currents above 0.1 uA. The
  outputs sit at vcm, while in the filter n1 sits a few mV under it and
  swings by +-25 mV a side.

.. list-table:: Review runs (schematic)
   :header-rows: 1

   * - Finding
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - R3
     - HD3 of one IFCS at +-50 mV
     - 1.60 % (-35.9 dB)
     - 2.16 % (-33.3 dB)
     - 1.02 % (-39.8 dB)
   * - R3
     - Gm at zero input
     - 578 uS
     - 608 uS
     - 535 uS
   * - R4
     - tail currents, 10 samples: unit NMOS, unit PMOS, quad NMOS, quad PMOS
     - 31.5 to 32.8, 30.6 to 31.8, 126.6 to 131.1, 122.9 to 126.6 uA
     - -
     - -
   * - R4
     - PMOS over NMOS tail of each position, 10 samples
     - 0.951 to 0.993
     - -
     - -
   * - R4
     - node common mode against vcm, 10 samples
     - -9.4 to +6.5 mV
     - -
     - -
   * - R4
     - 5 mV at the n1 CMFB's vcm input: n1 common mode, largest tail change, f0 change
     - -2.8 to +2.2 mV, +0.12 %, -0.001 %
     - -
     - -
   * - R5
     - buffer gain at 30 MHz, and its -3 dB frequency
     - -
     - -1.24 dB (0.867), -5.2 deg, 323 MHz
     - -
   * - R10
     - least Vds - Vdsat of G1 over +-100 mV
     - -
     - 39.6 mV (NMOS input at +100 mV)
     - 21.6 mV (NMOS cascode at -100 mV)

One CMFB per node answers R4. A 5 mV offset moves its own node by 4.9 mV and
leaves the tails and f0 where they were. R10 misses the 50 mV of the
headroom row at both corners, with the outputs held at vcm.

.. list-table:: Share of the output noise power (R9, schematic)
   :header-rows: 1

   * - Position
     - tt
     - ss_cold
     - ff_hot
   * - CMFB of nc2 (xcm3)
     - 32.5 %
     - 31.3 %
     - 34.8 %
   * - G8
     - 20.4 %
     - 21.1 %
     - 19.5 %
   * - CMFB of nl1 (xl1.xcml1)
     - 17.8 %
     - 17.1 %
     - 18.0 %
   * - G3
     - 11.2 %
     - 11.6 %
     - 10.1 %
   * - G7
     - 5.0 %
     - 5.4 %
     - 4.8 %
   * - every other position
     - 13.1 %
     - 13.5 %
     - 12.7 %
   * - output noise
     - 155.5 uVrms
     - 123.1 uVrms
     - 189.7 uVrms

G3 and G8 give about a third of the noise, not the three quarters of the
review, because the CMFBs of nl1 and nc2 give half. Their NMOS and PMOS
correction pairs add noise current to each side of the node on its own, so
it does not cancel in the difference, and it sees the same 8.5 kohm to the
output as the current of G3 and G8. The bias block gives nothing, since it
moves both sides alike.

Crossings
---------

``crossings/gmc_bpf_crossings.toml`` pairs the process with passives, supply
and temperature outside the locked corners. It includes no limits and has no
row, so ``signoff run`` judges nothing in it. ``make crossings`` runs the
headroom bench, the start-up deck at codes 0 and 31 with both ramps, and the
trim bench at the corner's temperature and at 27 C, and writes
``doc/records/crossings.csv``.

.. list-table:: Crossings (schematic)
   :header-rows: 1

   * - Corner
     - Code, f0 at 27 C
     - f0 at the corner
     - Least Vds - Vdsat, codes 0 and 31
     - Settling, 1 us ramp, codes 0 and 31
   * - ss, 1.62 V, -40 C, low R and C
     - 0, 30.09 MHz (no crossing)
     - 28.22 MHz
     - 67.2 and -18.8 mV (PMOS tail of G1)
     - 4.51 and 3.79 us
   * - ss, 1.62 V, 27 C, low R and C
     - 0, 30.09 MHz (no crossing)
     - 30.09 MHz
     - 74.6 and 4.5 mV (PMOS tail of G1)
     - 3.67 and 3.12 us
   * - ff, 1.62 V, 125 C, low R and C
     - 0, 29.48 MHz
     - 29.25 MHz
     - 45.6 and 20.6 mV (PMOS input of G3)
     - 2.70 and 2.25 us
   * - ff, 1.98 V, 125 C, high R and C
     - 18, 29.85 MHz
     - 29.39 MHz
     - 65.0 and 54.6 mV (PMOS cascode of G3)
     - 3.33 and 2.80 us

With low R and C the ss process lands at code 0 with f0 at 30.09 MHz, so
the trim has no code left below it and only 0.66 MHz to the upper limit of
the trimmed row. Code 31 costs the G1 PMOS tail its headroom at ss with 1.62 V.
Every corner starts within 4.6 us, and the 100 us ramps settle before the
ramp ends.
