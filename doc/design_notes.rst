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

Layout of gyrator_l1
--------------------

gyrator_l1 is drawn by one Magic script in batch (``make layout``). Every
transistor is built finger by finger from the kit's generators, the
resistors and capacitors are the generators' arrays, and every wire is
painted by the script. The sizes of all devices stand in variables
at the top of the script, together with the folding of the long devices.

The capacitor array of nl1 lies at the bottom, xg3 and xg4 above it, then a
channel of m4 lines, and the two CMFBs at the top. Within a cell, each row of
fingers has an m2 bus for each of its source and drain nets and an m1 bar
over the gate contacts of each gate net. Vertical m3 trunks join the buses
and bars of one net and reach down or up to its line in the channel. The
cells below reach the lower group of lines and the CMFBs the upper group, so
no two trunks meet. The nl1 top plates reach the channel on m5.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - xm1/xm3, xm2/xm4, xma/xmb, xda/xdb, xcpp/xcpn, xcnp/xcnn
     - one diffusion with the common source, fingers A BB AA .. BB A
   * - xm5/xm6, xm7/xm8
     - units in the order A B B A; xm7/xm8 of xg4 in two rows, the second
       B A A B
   * - xrsp/xrsn
     - eight segments each in the order A B B A, linked in series
   * - nl1 capacitors
     - 4 x 2 array, P N N P over N P P N

Each matched row ends in a dummy finger whose gate and diffusions are tied
to the body net, so it carries no current. In each IFCS the PMOS devices
share one n-well at vdd. The NMOS pair and cascodes sit in a p-well on sn
inside a deep n-well, whose n-well ring merges with the PMOS n-well, so the
deep n-well is at vdd too. The CMFB's error pair has its own p-well on tc in
the same way. The tails and the NMOS mirrors are on the substrate. An n-tap
row lies between every two PMOS rows, for the kit's latch-up distance.

The configuration of the drawn block bounds the differential inductance seen
into n1 at 30 MHz, each corner at its own 27 C trim code. The ideal value is
C / (2 g3 g4) = 5 uH differential (2.5 uH a half), with 2.5 pF a side and
250 uS and 1 mS at each terminal of xg3 and xg4.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - schematic, L1 (uH)
     - 4.01
     - 3.48
     - 5.11
   * - extracted, L1 (uH)
     - 4.61
     - 4.06
     - 5.87
   * - schematic, Q
     - -27.8
     - -29.0
     - -36.2
   * - extracted, Q
     - -15.9
     - -16.7
     - -17.6

The real part of the impedance is negative at every corner, so the emulated
inductor has negative loss at 30 MHz and Q reads negative. The row therefore
bounds the inductance (3 to 7 uH), and Q is printed only. The wiring adds
about 340 fF to each side of nl1, most of it to vss, which raises L1 by
about 15%.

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
