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
     - 12.2 pF
     - G1, G2, G4, G6
     - G2, G3, G5
   * - nl1
     - I(L1), scaled down by 4
     - 2.5 pF (4 x 0.625 pF)
     - G3
     - G4
   * - nl2
     - I(L2), the output
     - 12.2 pF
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
the centre gain is about -12.3 dB including the output followers.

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
       budgeted against their own rail, and vcm stands on a replica of the
       NMOS half, so it does not move with vdd.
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
     - NMOS tail 2.5 x itrim (about 33 uA at tt, code 12), PMOS tail 0.98 of
       it by width, 0.95 to 0.99 in operation
     - Gm is set by a constant-gm reference and trimmed by a 5-bit DAC
   * - Device sizes
     - M1, M2 18/0.18; M3, M4 72/0.18; M5, M6 27/0.18; M7, M8 90/0.18 (um)
     - NMOS inputs nfet_01v8_lvt 32/0.3, NMOS cascodes 16/0.3, PMOS inputs
       pfet_01v8_lvt 36/0.55, PMOS cascodes 96/0.35, tails 80/2 (NMOS) and
       192/2 (PMOS)
     - low-Vt devices for the 1.62 V stack, and lengths chosen for the
       PMOS half at 125 C (see below)
   * - Wells
     - not stated
     - NMOS pair and cascodes in an isolated p-well at the pair's common
       source. PMOS pair, cascodes and tail in one n-well at vdd.
     - no body effect on the NMOS inputs at ss and -40 C. The reverse bias
       of the PMOS wells raises the PMOS Vth where the hot, fast corner
       leaves it too low.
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

The IFCS stack over the corners
-------------------------------

In every cell the inputs and the outputs sit at the same common mode, so
the input's and the cascode's Vds add up to the input's Vgs, whatever the
cascode gate is. Each half therefore has two inequalities, one at each end
of the operating range, each with 50 mV of margin per device.

- NMOS half, cold end: node CM - Vgs(M1) >= Vdsat(NMOS tail) + 50 mV.
- PMOS half, cold end: vdd - node CM - Vsg(M2) >= Vdsat(PMOS tail) + 50 mV.
- Each half, hot end: Vgs of the input >= Vdsat of the input + Vdsat of
  the cascode + 100 mV.

The figures below are those of G3 from a 20 us start-up of the whole
filter on the schematic, with the sign-off tool's corner models
(ss_cold is ss, 1.62 V, -40 C with high R and C, and ff_hot is ff, 1.98 V,
125 C with low R and C).

.. list-table::
   :header-rows: 1

   * - Inequality
     - Corner, code
     - Left side
     - Right side
     - Margin per device
   * - NMOS half, cold
     - ss_cold, 31
     - 0.728 - 0.601 = 0.127 V
     - 0.073 + 0.050 V
     - 53.8 mV (tail)
   * - PMOS half, cold
     - ss_cold, 31
     - 1.62 - 0.728 - 0.731 = 0.161 V
     - 0.090 + 0.050 V
     - 69.8 mV (tail)
   * - PMOS half, hot
     - ff_hot, 0
     - Vsg 0.401 V
     - 0.136 + 0.089 + 0.100 V
     - 95.2 mV (input), 79.9 mV (cascode)
   * - PMOS half, hot
     - ff_hot, 31
     - Vsg 0.462 V
     - 0.193 + 0.116 + 0.100 V
     - 78.3 mV (input), 67.1 mV (cascode)
   * - NMOS half, hot
     - ff_hot, 0
     - Vgs 0.427 V
     - 0.071 + 0.084 + 0.100 V
     - 157.7 mV (input), 114.6 mV (cascode)

The first landing used pfet_01v8_lvt at L = 0.35 um, whose Vsg at 125 C
and 18 uA is only 0.15 to 0.18 V. The cascodes then ran at 30 mV of Vsd.
A longer input alone could not close both ends. A diode-connected
pfet_01v8_lvt at 20 uA keeps Vsg - Vdsat near 0.2 V at ff 125 C for any
length from 0.35 to 2 um, while its Vsg at ss -40 C grows from 0.6 to
0.9 V. What closes it is the well. With the PMOS wells at vdd and vcm
referred to vss, the hot corner's 1.98 V leaves about 0.9 V across the PMOS
tail, and that reverse bias adds about 0.1 V to the inputs' Vth. At
ss_cold the same wells see only the PMOS tail's 0.16 V.

Note that this makes the PMOS half depend on the supply. At ff, 125 C and
1.62 V the PMOS inputs keep 46 mV at code 0 and 21 mV at code 31 (a 20 us
start-up of this revision). That crossing is listed in the crossings
record.

Bias, common mode and cascode gates
-----------------------------------

The constant-gm reference (cgm_bias) runs its core in weak inversion
(W/L of 24 at about 8.5 uA at tt), where the gm of its diode is ln(4)/R. The
cells' NMOS inputs are in weak inversion too, so their Gm follows 1/R
closely. Its PMOS gate feeds the trim DAC, whose output current is
(20 + code) units of 0.42 uA at tt. That current flows into the unit NMOS
diode of bias_dist, from which every NMOS tail is mirrored by finger count.

- **PMOS tails.** xnbp copies a unit NMOS tail into the PMOS diode. Its
  drain is held by a cascode whose gate is an untrimmed copy of vcm, so
  it sees the tails' own Vds at every corner. The ratio of the tails is
  0.95 at ss_cold and 0.99 at ff_hot.
- **vcm.** vcm is the gate of a replica of the NMOS input at its own
  density, standing on vt. vt is the drop of an untrimmed current in a
  res_high_po resistor, and the untrimmed current goes as 1/R of the core,
  so vt does not depend on R, vdd or the code. vt sets the NMOS tails' Vds.
- **vcp.** A second replica stands vy1 a fixed drop above vcm. A
  diode-connected copy of the PMOS cascode, at its density and with its
  well at vdd, hangs from vy1, so the cell cascodes' sources land at vy1
  whatever their Vth does over process, temperature and well bias.
- **vcn.** The NMOS half has Vgs to spare at every corner, so vcn is vcm
  shifted up by an untrimmed current in a resistor.

Each CMFB senses its node through two 280 kohm resistors, bypassed by
50 fF, and compares the sense point with vcm in an NMOS pair. One half of
the pair drives a PMOS correction pair into the node and the other, through
a mirror, an NMOS correction pair out of it. The correction mirrors are
four times the pair's loads, so the node common modes stay within 13 mV of
vcm at codes 0 and 31 at ss_cold and ff_hot.

Trim range
----------

The range must reach 28.5 MHz at code 0 and 31.5 MHz at code 31 at every
corner, so that a part with 5% more or less Gm than its corner can still be
trimmed, and its first step must stay under 4.5%. With Gm going as I^a and
I as (B + code), the first step is about a/B and the span is
((B + 31)/B)^a.

The untrimmed spread from ss to ff was 1.93 at the first landing. At
typical R and C the ss and ff transistors move f0 by under 1%, so the
spread came from the passives and from the core. res_high_po (277 to
370 ohm/sq) and the MIM (1.78 to 2.23 fF/um2) give 1.67. The core device,
then in strong inversion, made its current go as R^-1.7 while the cells'
Gm goes as I^0.85, so the cells' Gm went as R^-1.45 and added 15%. With the
core in weak inversion its current goes as 1/R and the spread fell to
1.66. A base of B = 20 then leaves room at both ends.

.. list-table:: Trim range at 27 C (schematic, signoff sim ... range)
   :header-rows: 1

   * - Corner
     - f0, code 0
     - f0, code 31
     - Step from code 0 to 1
   * - tt
     - 19.59 MHz
     - 43.88 MHz
     - 4.45%
   * - ss_cold
     - 15.40 MHz
     - 34.76 MHz
     - 4.48%
   * - ff_hot
     - 25.68 MHz
     - 56.74 MHz
     - 4.39%

The first step is within 0.02 points of its limit at ss_cold. A base of 19
gives 4.55 to 4.71% and is not an option with this Gm exponent.

Every device of the reference moves every Gm of the filter at once, so
the core's NMOS devices are W=96 L=4 and the mirror units W=4 L=8. Over
10 mismatch samples at 27 C, f0 after trim has a sigma of 0.24 MHz at tt,
0.19 MHz at ss_cold and 0.30 MHz at ff_hot (``signoff sim
signoff/gmc_bpf.toml trim --corner CORNER`` on the schematic).

Supply
------

f0 should move little with the supply once trimmed, so the own supply row
holds the code found at 1.8 V over 1.62 to 1.98 V. The first landing moved
7.8%, because the reference current, vcm and the NMOS tails' Vds all
followed vdd. vcm and vt are now referred to vss.

We split the remaining drift at tt, code 13, by feeding the reference and
the DAC from a separate supply in a copy of the netlist. With the
reference held at 1.8 V, the filter's own supply moves f0 by -1.1% and
+1.0%. Most of that is the PMOS wells, whose reverse bias follows vdd. With
the wells held at a fixed 1.8 V it falls to -0.3% and +0.2%. The reference
added -1.9% and +1.85%.

- In weak inversion the 4:1 ratio enters the core current as its
  logarithm, so a few percent of drain-induced change in the ratio
  devices moves the current by several percent. xcasr now holds their
  drains at vnc - Vgs.
- Every PMOS copy of vpref sees a Vsd that follows vdd while the diode's
  does not. Units of L=8 keep that within 0.5%.

The reference's share is now -0.5% and +0.5%, and the whole drift is at
most 1.72% (ss_cold). See the attempts below for the cascoded mirror that
was tried first.

Open pins and power-down
------------------------

The trim pins have a defined state when they are left open. pd must be
driven, and pd high turns the whole filter off.

.. list-table::
   :header-rows: 1

   * - Pin
     - Open
     - Pull and keeper
   * - trim4
     - high
     - xpull4, a pfet_01v8_lvt at W = 0.42 and L = 16 on vpref (about a
       twentieth of a DAC unit), and xkeep4, a PMOS gated by the pin's own
       inverter
   * - trim3 to trim0
     - low
     - xpull3 to xpull0, nfet_01v8 at W = 0.42 and L = 10 on vnref, and
       the NMOS keepers xkeep3 to xkeep0
   * - pd
     - not defined (must be driven)
     - no pull-down; xpdkeep, an NMOS gated by pdb, holds a driven low

The mirrored pulls run only while the bias runs. Each keeper holds only
the open state, so a pin driven the other way sees the mirrored pull alone
once its inverter has switched, and the keepers hold open pins while the
mirrored pulls are off in power-down. The pd keeper is off while pd is
driven high. Left open, pd rises with the supply at power-up through the
gates of io's two xenable switches, pdb falls and the keeper stays off, so
the filter stays off.

With pd high:

- cgm_bias pulls vpref to vdd and vnref to vss, holds start low, and
  opens the start-up pull-up's supply (xpdpull), so the core sits in its
  zero-current state.
- bias_dist pulls vbn, vcn, vbc, vbs, vcm and vcp to vss and vbp and the
  untrimmed mirror's gate to vdd. vcp goes to vss because at vdd the lvt
  replica under it would conduct into vcm.
- Each sf_buffer opens its follower's drain with xenable, a pfet_01v8 of
  W = 40 um, and xclamp holds the output at vss. The native follower
  conducts with its gate at vss (0.87 mA a side at tt in the design
  review), so turning the sink off is not enough.
- When pd falls, the injector restarts the core from its zero-current
  state, as after a supply ramp.

The filter has no clk_ref yet, so the power-down current below holds no
clock.

Two benches cover the pins. ``pins_open`` first starts the bias block from
zero supply with every pin open and requires the pins to read code 16 and
pd to read low. Nothing lifts pd on the bias block alone, so that reading
does not hold for an open pd in the filter. It then compares the AC
response with the trim pins open against code 16 driven, at the corner's
temperature, and drives every pin against its pull at 1.98 V.
``powerdown`` takes the mean current drawn from vdd and from every pin
driven high over 15 to 20 us of a transient that starts at zero supply
with pd high and the trim pins at the corner's 27 C code. It then starts the filter from both latched states with the
function bench's three tones, raises pd from 0.1 to 1.1 us, and reads the
selectivity in the 1 us window that ends 10 us after pd falls. A filter
that has not woken passes no tone, so the rejected tones are read as no
lower than 60 dB under the input, and a dead filter gives a failing figure
rather than a void. A live filter rejects them to about 49 dB under the
input at tt, so the floor does not touch its figure.

.. list-table:: Open pins and power-down (run A of the datasheet at commit 5d385cb, schematic filter with the drawn gyrator's extraction)
   :header-rows: 1

   * - Corner
     - f0, trim pins open and code 16
     - Largest pull at 1.98 V
     - Current in power-down
     - Selectivity 10 us after pd falls
   * - tt
     - 31.41 MHz, both
     - 24.9 nA (trim4)
     - 0.031 uA
     - 35.09 dB
   * - ss_cold
     - 23.98 MHz, both
     - 15.1 nA (trim4)
     - 0.0058 uA
     - 34.01 dB
   * - ff_hot
     - 39.55 MHz, both
     - 41.7 nA (trim4)
     - 2.31 uA
     - 34.72 dB

The benches were first run with ``signoff sim`` at each corner while the
circuit was built, and the figures above are those of the whole run. The
open and driven responses agree to within 3e-6 %, and the supply current
with the pins open is that of code 16 (1.75 mA at tt, 1.20 mA at ss_cold,
2.67 mA at ff_hot). Both latched starts give the same selectivity, because
power-down clears the latched state. The outputs stay within 1 uV of vss
in power-down at ff_hot. In the runs made while the circuit was built
(commit 8890e03, C1 and C2 still at 75 um), pd drew 0.14 to 4.1 nA driven
high.

The follower's switch drops 75 mV at 235 uA at ss_cold. The follower
then keeps 0.82 V of Vds over its Vdsat and the sink 0.51 V, and the
least margin of the filter is still that of the cells (53.8 mV at code 31,
``headroom`` at ss_cold).

Start-up check
~~~~~~~~~~~~~~

The start-up deck runs each ramp twice. The second run pulls 20 uA out of
vpref for 2 us after the ramp, so its bias runs whatever the start-up
circuit does, and the first run is voided when its final supply current is
under 90% of the second's. The deck printed started_ratio = 1 at the
three corners, and the first runs settled in 2.77 us (tt), 3.81 us
(ss_cold) and 2.25 us (ff_hot) after the 1 us ramp.

The start-up pull-up (two pfet_01v8 of L = 20 in series) is W = 0.55 um.
At W = 0.42 um it falls in a bin whose Pclm is negative at -40 C. The
ss_cold start-up deck (1 us ramp, circuit at 8890e03) was run once more
outside the sign-off tool with ngspice's model check on, that is, with the
run folder's ``.spiceinit`` less ``set ng_nomodcheck``:

- With W = 0.55 um ngspice printed no warning for the pull-up. Its only
  warnings were ``Eta0 = -0.0286127 is negative`` for the five NMOS of the
  DAC's pin inverters (nfet_01v8, W = 0.42, L = 0.15), once for each of the
  two runs. The deck printed started_ratio = 1 and settle_us = 3.8148, as
  in the sign-off run.
- The same deck with the pull-up at W = 0.42 um stopped at parse time
  with ``Fatal: Pclm = -0.00102272 is not positive`` for xpullup1.

Attempts on the own rows
------------------------

- **Supply, attempt 1.** Every PMOS copy of vpref was given a cascode with
  its gate at vpc, the DAC switches doubling as those cascodes, and vpc
  stood a unit and a cascode at a sixteenth of their density under vdd.
  The drift fell to 1.25%. At 125 C the branch cascodes are in strong
  inversion and their Vsg exceeds that of their low-density copy by
  0.23 V, so the units fell into triode and f0 dropped to 19.7 MHz (tt) and
  14.6 MHz (ff_hot). A lvt unit at ff 125 C has Vsg 0.43 V against a Vdsat
  of 0.24 V, which leaves no room for a cascoded diode. We kept the NMOS
  cascode of that attempt and lengthened the units instead (attempt 2, met
  at 1.72%).
- **PMOS half at the hot end.** Lengths of 0.35 to 2 um with the wells at
  the sources gave Vsg - Vdsat near 0.2 V at ff 125 C and missed the
  cascode's Vdsat by 0.1 to 0.3 V. The wells at vdd close it (met at
  67 mV).

The IFCS model
--------------

``model/ifcs.va`` is a continuous-time Verilog-A model of one IFCS, compiled
with OpenVAF by ``make model`` and loaded into every ngspice run through the
configuration's ``[spice] osdi``. With v = V(y1, y2) it writes

* I_P = i_lim_p tanh(gm_p v / i_lim_p) out of P, with gm_p = (g3 + g4)/2,
* I_N = -i_lim_n tanh(gm_n v / i_lim_n) out of N, with gm_n = (g1 + g2)/2,
* g_out_p and c_out_p from P, and g_out_n and c_out_n from N, to the
  common-mode reference,
* c_in from each input to the reference.

The unit and quad cells use the same module with their own parameters.

The ``model`` bench takes the parameters at each corner from the
transistors. It finds the 27 C trim code, then at the corner's temperature
and that code it simulates one unit and one quad cell on the real bias
block, with every terminal held by a source from a copy of vcm.

* gm_p and gm_n are the real parts of the output currents for 1 V
  differential at the inputs, at 30 MHz.
* g_out and c_out come from 1 V differential at the outputs, and c_in from
  the input current of the first run. Both are per side, for the
  differential mode that the filter uses.
* i_lim_p and i_lim_n are fitted in least squares to the DC transfer over
  +-0.8 V. This sweep runs on sources at the bias block's voltages, because
  a DC sweep through the bias block took 30 s with gmin stepping at most
  points.
* One CMFB and one output buffer are measured in the same way and enter
  the model filter as a resistor and a capacitor on each side of their
  node.

The model filter (``benches/tb/model_filter.spice``) places the nine
positions on the kit's MIM capacitors and the real input network, drives
it from 100 ohm each side and reads v(nl2p, nl2n). Each gyrator of the
model filter carries the drawn cell's series resistors and 16.3 um banks, and
every capacitor that the extraction of the gyrator puts on its a, b and bc
nets, at both of its places (n1 with nl1, nl2 with nc2). A capacitor to any
other net counts as a capacitor to the reference, and one between two of
the cell's signal nets is kept as it is. In a run where the gyrator is a
schematic, the bench says so and adds no wiring.

The bench prints the model's f0 against the transistor filter's at the
same code and temperature, every extracted parameter, and the Gm of the
quad cell against the unit cell (own row quad_ratio, 3.9 to 4.1). The
ratio guards the dynamic-range scaling of nl1 and nc2, since a quad cell
that is not four units detunes one resonator against the other and the
common trim cannot correct it.

The model's f0 is 1.33 to 1.52% under the transistors' over the three
corners (run A of the datasheet, ``signoff run signoff/gmc_bpf.toml
--release`` at commit 5d385cb). Its bandwidth reads 2.6 to 4.1% wider and
its centre gain 1.5 to 1.8 dB lower. Before the series resistors, with the
first drawn gyrator on n1 only, the model stood 0.86 to 1.10% under the
transistors and 1.2 dB lower at tt. The model has no excess phase, so the
series resistors that cancel the cells' phase in the transistor filter leave
the model's inductors a small positive loss. We did not split the rest of
the difference.

Over all 32 codes at 27 C (``make model-curve`` at commit 0d0affb) the
model stays 1.31 to 1.55% under the transistors at every corner, with its
parameters taken again at each code. Its THD at 400 mVpp (``make
model-thd``) is 0.18% against 0.16% from the transistors at tt, 0.18%
against 0.03% at ss_cold and 0.09% against 0.07% at ff_hot. The model has
only the cells' odd-order limiting, and it reads above the transistors at
all three corners.

Planted faults
--------------

The configuration plants four faults in the circuit, each a patch in
``tests/faults`` that the whole run applies to a copy. All four were
caught at all three corners in run A of the datasheet (``signoff run
signoff/gmc_bpf.toml --release`` at commit 5d385cb).
The layout fault (shorted input drains) belongs to ``signoff/gyrator.toml``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - quad_input_pair_unit_size
     - the NMOS input pair of the quad cell (G7) left at the unit cell's
       size, W = 32 um and nf = 8
     - quad_ratio, from the model bench, which also prints the quad cell's
       lower Gm (3.50 to 3.64 over the corners, and at tt quad gm_p and
       gm_n of 1058 uS against 1187 uS)
   * - crossed_load_termination
     - the outputs of the load termination G9 wired in the same sense as
       its inputs, so it is a negative resistor
     - bandwidth, from the trim bench (0.06 to 0.58 MHz over the corners
       with the series resistors, 2.38 to 3.69 MHz before them)
   * - crossed_cmfb_inputs
     - the gates of the CMFB's error pair swapped in its xschem schematic,
       so every CMFB that the cmfb bench builds corrects the wrong way
     - cmfb_phase_margin, because every node latches at a rail and the
       bench prints 0 for each loop
   * - missing_startup_injector
     - the start-up injector of cgm_bias left out, so nothing draws current
       out of vpref when pd falls
     - wake_selectivity, from the powerdown bench (-81.7 to -32.4 dB over
       the corners and the two latched starts, against 34.0 to 35.1 dB
       without the fault).
       The trim search still finds code 13 (30.24 MHz) at tt, because the
       operating point of its AC runs lands in the running state.

A CMFB with its error pair's inputs swapped was tried first as the second
fault, before the cmfb bench checked the sign of its loops. The bench
voided its runs, because the n1 and nl2 loops had no unity crossing, and
read 116 degrees on the nl1 and nc2 loops. The bench now checks each loop
before it takes the margin (see Design failures), and the same slip is the
third fault.

The patch of crossed_load_termination carries the C2 lines as context, so it
was made again when C1 and C2 changed size. With the series resistors the
crossed G9 leaves a band of 0.05 MHz at ss_cold, which holds one point of
the 0.1 MHz sweep. The trim bench then prints no dip figure, so the dip row
fails as not measured while the bandwidth row catches the fault.

Layout of the gyrator
---------------------

The gyrator (xgf, xgr, the inner-node bank, its series resistors and the CMFBs
of both nodes) is drawn by one Magic script in batch (``make layout``) and
placed twice in the filter: on n1 with nl1 inside it, and on nl2 with nc2
inside it. Both resonators therefore carry the same wiring, and the common
trim moves them together. Every transistor is built finger by finger from
the kit's generators, the resistors and capacitors are the generators'
arrays, and every wire is painted by the script. The sizes of all devices
stand in variables at the top of the script, together with the folding of
the long devices. The cell is 111 by 268 um (29 712 um^2). Two copies, the
core (0.051 mm^2), the bias block (0.049 mm^2) and io (0.011 mm^2) take
0.171 mm^2 of the plan's 0.20 mm^2 before the top's straps.

From the bottom, the cell holds the inner-node bank, the two series
resistors, xgf and xgr side by side, a channel of m4 lines, and the two
CMFBs at the top. Within a cell, each row of fingers has an m2 bus for each
of its source and drain nets and an m1 bar over the gate contacts of each
gate net. Vertical m3 trunks join the buses and bars of one net and reach
down or up to its line in the channel. The cells below reach the lower group
of lines and the CMFBs the upper group, so no two trunks meet.

The layout answers three findings of the review of the signed-off design:

- **Outer and inner node apart.** In the channel each signal line lies
  between a vss and a vdd line, and the outer node's lines never run beside
  the inner node's. The largest extracted coupling between a net of a and
  one of b or bc is 1.26 fF (a_p to b_n), against 16.7 fF in the first
  drawing.
- **Mirrored sides.** The partner of each line lies between the same two
  shields in the other order, the trunks of a node's two sides run side by
  side, and both series-resistor risers climb over the quad cell across the
  same rows. The bank's top plates leave through m4 tabs to one outer m4 line
  and one inner m5 line on each side, with bc_p on the outer line above and
  the inner line below, and bc_n the other way round. The largest p to n
  difference of a node's coupling to vdd, vss or a bias line is 0.81 fF
  (bc to vss).
- **Bank reduced by its wiring.** The first drawing put about 0.36 pF on
  each side of b and bc. The bank is 4 x 16.3 um squares a side (about
  2.16 pF), so the node's total stayed at the 2.52 pF of the scaled ladder.
  The mirrored drawing puts 0.33 pF there, 1% under the ladder's node, which
  the common trim absorbs.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - input pairs and the CMFB's output pairs
     - units of two fingers with the common source outside, A B B A, and
       B A A B in the second half of a row of eight or more
   * - PMOS and NMOS cascode pairs
     - units on their own diffusions in the same order; those of xgr in two
       rows
   * - CMFB error pair
     - one diffusion with the common source, fingers A BB AA .. BB A
   * - CMFB sense resistors
     - fourteen segments each in the order A B B A, linked in series
   * - inner-node bank
     - 4 x 2 array, P N N P over N P P N

Each matched row ends in a dummy finger whose gate and diffusions are tied
to the body net, so it carries no current. In each IFCS the PMOS devices
share one n-well at vdd. The NMOS pair and cascodes sit in a p-well on sn
inside a deep n-well, whose n-well ring merges with the PMOS n-well, so the
deep n-well is at vdd too. The CMFB's error pair has its own p-well on tc in
the same way. The tails and the NMOS mirrors are on the substrate. An n-tap
row lies between every two PMOS rows, for the kit's latch-up distance.

The series resistors
~~~~~~~~~~~~~~~~~~~~

The cells' excess phase gives an emulated inductor negative loss. On the
schematic the gyrator's Q at 30 MHz was -24.8 (tt), -24.3 (ss_cold) and
-28.7 (ff_hot), and the first drawing's wiring brought it to -14 to -15.5.
A resistor R in series with each side of the inner-node bank shifts the
phase of the bank's current by about w R C, which cancels the two cells'
excess phase. An ideal series resistor swept on the schematic gyrator, with
no wiring, gave |Q| of 37 to 200 from 80 to 150 ohm, with the cancellation
near 100 ohm. The drawn resistor is res_high_po, w = 5.73 um and
l = 2.0 um, which is 186 ohm with its heads at tt and 27 C (167 and
206 ohm with the low and high R of ff_hot and ss_cold), from an operating
point of the device alone. That is above the ideal sweep's 100 ohm, and the
extracted gyrator keeps |Q| at 67 or more at the three corners. R was not
swept on the extraction. Its value moves with the poly sheet resistance,
not with the cells' phase, so Q keeps the same sign over the corners only
where the excess phase does.

The configuration of the drawn block runs the impedance into a at 30 MHz
on the extraction and on the schematic hierarchy side by side, each corner
at the code that the filter's trim search finds for it at 27 C with the
block drawn. Its rows bound the inductance (3 to 7 uH), the extracted L
against the schematic's (at most 3%), the magnitude of Q (at least 40, sign
printed), the largest coupling between the two nodes (5 fF) and the side
imbalance (1 fF).

.. list-table:: The extracted gyrator (signoff run signoff/gyrator.toml at commit 6bb72e3, codes 14, 25, 5)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - L extracted (uH)
     - 4.62
     - 4.49
     - 5.37
   * - L schematic (uH)
     - 4.66
     - 4.40
     - 5.53
   * - L error
     - 0.93 %
     - 2.12 %
     - 2.89 %
   * - Q extracted
     - -446
     - +66.7
     - -91.2
   * - Q schematic
     - +51.2
     - +27.1
     - +95.2

The sign of Q changes between the corners because the series resistor nearly cancels
the cells' phase, and a Q in the hundreds is a loss close to zero. The
schematic's Q (with the wire load of ``circuit/wire/gyrator.spice``) is
printed beside it, and the row judges the drawn block only.

The extraction's couplings of each node, from the same run (couplings
bench, which reads the extracted netlist), in fF:

.. list-table::
   :header-rows: 1

   * - Node, net
     - p side
     - n side
   * - a, vdd
     - 44.00
     - 43.27
   * - a, vss
     - 39.03
     - 38.32
   * - a, vcp
     - 13.23
     - 13.15
   * - a, vcn
     - 2.75
     - 3.08
   * - a, vbp
     - 1.40
     - 1.54
   * - b, vdd
     - 43.34
     - 42.44
   * - b, vss
     - 46.23
     - 45.92
   * - b, vcp
     - 4.11
     - 4.24
   * - b, vbp
     - 3.10
     - 3.19
   * - b, vbn
     - 1.57
     - 1.58
   * - b, vcn
     - 1.47
     - 1.18
   * - bc, vss
     - 120.13
     - 120.94

Every other pair is under 0.3 fF on both sides.

The filter's benches simulate the block from its extraction, with the
fingers of each device merged into one multi-finger instance by
``layout/merge_fingers.py`` (``make pex``). The 758 fingers become 120
devices, the capacitors are kept, and the sign-off tool checks that the
merged netlist matches the schematic before it simulates it. On one
instance per finger the function bench took about 25 minutes a run.

Passband and compensation
-------------------------

Both resonators use the drawn gyrator, so the common trim corrects what
their wiring shares. Each cell's excess phase gives the emulated inductor a
negative loss, which at the first drawing showed as a Q of -14 to -15.5 and
a passband dip of 0.59 dB at tt. The gyrator now has a series resistor in
series with each inner-node bank (xrlp and xrln, res_high_po W = 5.73 um,
L = 2 um, 186 ohm with its heads at tt), which cancels that phase. Its
inductance and Q are bounded in the gyrator's own configuration.

With lossless inductors the passband is set by the loss on n1 and nl2. The
cells' outputs and the CMFB put about 23 uS a side on each of them at tt
(output resistances of 516 kohm for a unit cell and 129 kohm for the quad
cell, and 104 kohm for a CMFB, from the model bench), beside the
terminations, and this loss widens the band. C1 and C2 therefore set the
bandwidth after trim. They were sized in three steps:

.. list-table:: Trimmed bandwidth against the size of C1 and C2
   :header-rows: 1

   * - C1 and C2
     - tt
     - ss_cold
     - ff_hot
   * - 75 x 75 um (11.25 pF)
     - code 13, 10.56 MHz
     - code 23, 10.18 MHz
     - not run
   * - 79 x 79 um (12.5 pF)
     - code 15, 10.11 MHz
     - code 25, 9.63 MHz
     - code 6, 9.96 MHz
   * - 78 x 78 um (12.2 pF)
     - code 14, 10.09 MHz
     - code 25, 9.86 MHz
     - code 5, 9.85 MHz

The bandwidth follows where the trim lands as much as the capacitors, so
79 x 79 um left ss_cold 0.13 MHz above the row's 9.5 MHz. We keep
78 x 78 um, which leaves at least 0.35 MHz to either bound of the passband
row at the three corners.

The figures below come from run A of the datasheet (``signoff run
signoff/gmc_bpf.toml --release`` at commit 5d385cb), on the schematic
filter with the drawn gyrator's extraction in both places. The trim bench
gave the same codes and, within 0.02 MHz, the same nominal figures when C1 and C2
were sized with ``signoff sim``. The dip and bandwidth are taken at the
corner's own temperature, f0 after trim at 27 C.

.. list-table:: Passband after trim, C1 and C2 of 78 x 78 um
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code
     - 14
     - 25
     - 5
   * - f0 at 27 C
     - 29.90 MHz
     - 30.24 MHz
     - 29.66 MHz
   * - f0 at -40 C and 125 C, code held
     - 29.08 and 29.75 MHz
     - 29.13 and 30.34 MHz
     - 29.02 and 29.24 MHz
   * - -3 dB bandwidth
     - 10.09 MHz
     - 9.86 MHz
     - 9.85 MHz
   * - Dip between the humps
     - 0 dB
     - 0 dB
     - 0 dB
   * - Rejection at 10 and 90 MHz
     - 35.3 and 36.2 dB
     - 34.3 and 36.2 dB
     - 34.7 and 36.8 dB
   * - f0 at 27 C, 10 mismatch samples
     - 29.63 to 30.34 MHz
     - 29.77 to 30.25 MHz
     - 29.51 to 30.40 MHz
   * - Bandwidth at 27 C, 10 mismatch samples
     - 9.96 to 10.22 MHz
     - 10.10 to 10.25 MHz
     - 9.91 to 10.21 MHz

The response has a single maximum at every corner, so the dip reads 0. The
model filter carries the same series resistors, banks and C1 and C2, and at tt
its f0 lies 1.38% under the transistors' (29.49 against 29.90 MHz).

Layout of the core, bias and io
-------------------------------

Every block of the filter is now drawn by its own Magic script, which sources
``layout/primitives.tcl`` for fingers, strips, taps, via stacks and trunks.
The IFCS cell is drawn by one procedure in ``layout/ifcs.tcl``, which the
gyrator and the core both call. Each block is signed off alone by its own
configuration, with DRC, LVS against its xschem leaves and one row on what
its drawing could break, and every filter bench simulates all four
extractions.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Floorplan
     - Matching
   * - core
     - 232 x 221 um
     - G1, G2, G5, G6 and G9 side by side (G5 and G6 together), a channel
       of shielded m4 lines above them, and C1 and C2 as two 2 x 2 MIM
       arrays
     - each node's p and n capacitors in one common-centroid array (P N over
       N P); the cells as in the gyrator
   * - bias
     - 203 x 240 um
     - a row of filter capacitors at the bottom, the resistors, the NMOS
       rows, the isolated p-wells, then the PMOS rows with the DAC and the
       constant-gm mirror
     - DAC units (base and bits) in one point-symmetric 3 x 9 grid; the
       constant-gm mirror in a 3 x 7 checkerboard; the 1 to 4 pair in two
       palindromic rows; xres between two dummies
   * - io
     - 90 x 126 um
     - the p half drawn once and the n half as its mirror image; the
       divider below, the followers above, a channel of shared lines
       between
     - each side's series capacitor under its shunt capacitor; every p
       device mirrored to its n partner

The IFCS rows are now mirror images of themselves with the p and n roles
swapped. Units of a pair run A B B A and, where a half holds an even number
of pairs, B A A B in the second half, so each row ends in one unit of each
device. The pairs' dummies sit on the common source, an sn tap lies between
the NMOS pair and its cascodes so that both gate bars of the pair face a tap,
the cascodes' gates are contacted at both ends, and the m3 trunks of a cell
run in an order that mirrors itself around every pair. The two trunks of a
pair run over the same height. In the extractions every p device has the
same drain and source area and perimeter as its n partner, in all three
blocks.

The core's wiring adds 0.18 to 0.23 pF to each side of n1 and nl2, about
1.5% of C1 and C2, which lowers the trimmed bandwidth by about 0.2 MHz. The
CMFB deck places that load as ``circuit/wire/core.spice`` beside the
gyrator's. The core's row (each outer node's capacitance at 30 MHz within
1% of its schematic, which holds the same load) reads 0.32 to 0.40%.

The bias block's filter capacitors lie in one row under the devices. The
6 pF capacitor on vbn (see Common-mode loops in closed loop) widened the
block from 173 to 203 um and raised it by 32 um. A resistive extraction of
the bias block alone, fed at one end of its straps at tt, put the NMOS
reference diode's source 0.42 to 0.45 mV over vss and the PMOS tail
reference's source 0.42 to 0.51 mV under vdd. That is over the plan's
0.3 mV, so the top must land its straps along the whole length of the two
inner m4 straps over those references. It was run once, by hand, and is
not yet a record (see the pending list).

Supply rejection
----------------

The schematic is exactly symmetric, so the supply reaches the differential
output only through the drawn blocks. The ``rejection`` bench trims at
27 C, then drives 1 V of ac on the supply, on the input common mode and on
the differential input in three AC runs from 20 to 40 MHz. Its own row
takes the worst supply response over that band, because the two gyrators'
errors cancel at the centre only when their sides agree. It also prints
the response at 30 MHz and the PSRR and CMRR referred to the input.

The drawn gyrator gave -52.2 dB at 30 MHz (tt). We first looked at the
extraction's p and n sides net by net, and then took copies of it with
chosen pairs of capacitors averaged, to see which asymmetry the figure
followed:

.. list-table:: Attempts on the supply response, tt, worst from 20 to 40 MHz / at 30 MHz
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - as landed
     - the gyrator drawn with shared diffusions
     - -51.7 / -52.2 dB
   * - 1
     - the gyrator's cells drawn by ``layout/ifcs.tcl``: units with the
       source outside, so p and n drains have equal areas
     - -63.2 / -63.7 dB
   * - 2
     - 1, and the CMFB's output pairs as units, its sense bus between p
       and n, and trunk shields
     - -60.8 / -61.6 dB
   * - 3
     - 2, and each pair's trunks drawn to the same height
     - -46.0 / -46.5 dB
   * - 4
     - the core's IFCS (sn tap between pair and cascodes, mirrored trunk
       order), io drawn
     - -55.3 / -55.8 dB
   * - 5
     - 4, and the CMFB's output pairs as units, so a and b have equal
       junctions
     - -65.0 / -66.2 dB
   * - 6
     - 5, and the CMFB's sense bus between p and n, its output pair's
       gates on both sides
     - -67.2 / -68.8 dB

In parallel the gyrator alone (io, core and bias schematic) was taken on from
attempt 1 with the earlier IFCS:

.. list-table:: Attempts on the gyrator alone, tt, worst / at 30 MHz
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - B0
     - units of eight ordered A B B A B A A B, which reads as its own p/n
       swap from the other end
     - -56.8 / -57.2 dB
   * - B1
     - B0, and the CMFB's output PMOS as units with the p gates on the bar
       above and the n gates on the bar below, both bars spanning the row
     - -63.7 / -64.6 dB
   * - B2
     - B1, and a vdd line below the output row to match the loads' vdd bus
       above it
     - -65.5 / -66.9 dB
   * - B3
     - B2, and an m2 line of the tap's net over every sn and vdd tap of the
       IFCS wells, so the last bus of one row no longer faces the first of
       the next
     - -66.0 / -66.2 dB
   * - B4
     - B3, and the b_p lead riser carried up to the b_n channel line
     - -71.0 / -71.3 dB
   * - B5
     - B4, and the CMFB's sense buses in the order s p n s
     - -75.7 / -76.9 dB
   * - B6
     - B5, and each outer-node trunk carried on to its partner's line
     - -80.0 / -81.1 dB, but the couplings row failed (b to vss 1.19 fF)
   * - B7
     - B6, and the CMFB's output NMOS as units with p and n each between
       two vss buses
     - -75.3 / -75.8 dB (ss_cold -78.9, ff_hot -73.5)

Two changes that fixed a real asymmetry made the figure worse (B0 and B7),
because the term they removed had been cancelling another. Carrying the
inner node's trunks on as well gave -73.9 dB. We then put B1 to B7 on the
core's IFCS (attempt 6) and let the inner node's trunks stop at their own
lines:

.. list-table:: The drawn filter, every block extracted (worst / at 30 MHz)
   :header-rows: 1

   * - Corner
     - Supply response
     - PSRR
     - CMRR
   * - tt
     - -72.8 / -73.6 dB
     - 59.9 dB
     - 83.4 dB
   * - ss_cold
     - -76.2 / -76.5 dB
     - 62.4 dB
     - 87.9 dB
   * - ff_hot
     - -72.3 / -73.5 dB
     - 59.8 dB
     - 79.5 dB

The figures come from the release run at commit 5073e3c (extracted
layout, no mismatch). PSRR and CMRR are referred to the input at 30 MHz.
With mismatch the supply response is set by the devices, not the wiring:
over 10 samples at tt (``make rejection-mismatch``, same commit) the worst
supply response from 20 to 40 MHz is -43.7 to -53.0 dB, the PSRR at 30 MHz
32.3 to 53.0 dB and the CMRR 48.8 to 75.6 dB.

In the gyrator every matched p and n device now has the same diffusion and
the same total junction on every net. The largest p to n differences of a
wiring capacitance are 0.81 fF (bc to vss), 0.67 fF (a to vss) and 0.48 fF
(a to vcn), and the rest are under 0.4 fF. On the gyrator-alone extraction
of B7 a breakdown that simulated each difference alone found about ten of
-79 to -85 dB each and none dominant, most from m3 trunks that cross the
contacts of whichever side lies under them. The plan's share for the
gyrator pair (-77 dB) is not yet shown on its own, and neither are the
core's, io's and bias's.

Common-mode loops in closed loop
--------------------------------

The cmfb bench opens each node's loop at its CMFB and folds the phase at
unity into (-360, 0] before it takes the margin. That fold means little for
nl1 and nc2. Swept from 1 Hz, their loop gain starts above 100 dB at zero
phase and falls at 20 dB a decade, while the phase rises by more than half
a turn before unity. The rise comes from the quad cell that reads the inner
node. For the node's common mode its input pairs are source followers that
carry the node onto their tails, whose nodes are loaded by the large tail
devices, and a source follower with a capacitive load presents a negative
input conductance. The quad cell's input is four times the unit cell's, so
it gives nl1 and nc2 a negative common-mode conductance. With the quad cell
taken out of the deck the same loop is a plain integrator with -120 degrees
at unity. A loop with a right-half-plane
element inside it is not judged by a folded phase margin, so the margin
that the cmfb row prints for nl1 and nc2 only shows that the loop's gain and
phase at unity did not change from one landing to the next. The cmfb row
stays, because its sign and latch checks catch a crossed CMFB.

Stability is shown by the ``cm_step`` bench on the whole filter in closed
loop, every block extracted. At codes 0 and 31 it steps 2 uA into each side
of n1, nl1, nl2 and nc2 in turn, 400 ns apart, with a 0.5 ns step, and takes
each node's settling to 2% of its change and its overshoot. Before the steps
every node must sit within 0.15 V of vcm, or the run started latched.

.. list-table:: Common-mode steps, all blocks extracted, release run at commit 5073e3c (settling in ns, overshoot in %)
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - n1
     - 94 to 100, 8 to 11
     - 54 to 116, 2 to 5
     - 81 to 83, 15 to 17
   * - nl1
     - 45 to 47, 57 to 58
     - 51 to 58, 40 to 42
     - 32 to 36, 75 to 76
   * - nl2
     - 100 to 104, 10 to 12
     - 98 to 122, 3 to 6
     - 83 to 85, 16 to 18
   * - nc2
     - 47 to 49, 57 to 59
     - 53 to 60, 40 to 43
     - 40 to 41, 76 to 77

The inner nodes overshoot by 40 to 77% and settle in 60 ns or less without
ringing, which is the response of a loop with a right-half-plane zero well
above its crossover. The outer nodes settle more slowly because their
capacitors are five times larger.

At first the ss_cold run read 200.3 ns at n1, code 31, against the 200 ns
row. The node settled to within 3% in 100 ns and then crept 90 uV over the
next 300 ns. With vcm held by an ideal source in a copy of the deck it
settled in 93 ns. The creep came from vbn. The input pairs' sources follow
each node's common mode and kick the NMOS tails' gates through their
drain capacitance, and vbn sits behind a 20 kohm filter resistor. vt (the
source of the vcm replica) follows vbn through its current sink, and vcm
follows vt. The vbn filter capacitor is now 6 pF in place of 1 pF (2 pF
gave 190 ns), which brought the worst case to 122 ns and also lowers the
tails' noise. vt with 20 pF of its own did the same, at more area.

Bench sizes
-----------

The function bench ran three 12 us transients at a 0.1 ns step and the
power-down bench its wake-up runs at 0.1 ns, which were three quarters of
CI's CPU time. The function transients now stop at 6 us, which leaves the
ramp, 4 us of settling and the 1 us window of whole periods, and both
benches step at 0.25 ns, eight points a period of the 90 MHz tone. The
wake-up runs keep their length, because the row is read 10 us after pd
falls. We ran both settings once, on the circuits of commit a33ae35, with
``signoff sim ... -j 3`` on this machine:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - 12 us at 0.1 ns
     - 6 us at 0.25 ns
   * - function, tt (selectivity)
     - 35.087 dB, 351 s
     - 35.071 to 35.086 dB, 95 s
   * - function, ss_cold
     - 34.01 dB, 393 s
     - 33.943 to 34.008 dB, 105 s
   * - powerdown, tt (wake-up selectivity)
     - 35.087 dB, 335 s
     - 35.086 dB, 172 s
   * - powerdown, ss_cold
     - 34.01 dB, 407 s
     - 34.008 dB, 183 s

The power-down current is the same in both (0.0311 uA at tt, 0.0058 uA at
ss_cold). The new benches are sized in the same way: ``cm_step`` runs four
400 ns windows at 0.5 ns, ``wake`` restarts the bias block alone for the
start-up fault, and ``rejection`` runs three AC sweeps of 201 points.
Each planted fault runs the shortest bench whose row catches it: the model
bench for the quad cell, the trim bench for the crossed termination, the
cmfb deck for the crossed CMFB and the bias block's wake deck for the
start-up injector.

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
* **Bias latched off through a replica cascode.** The cascode that holds
  the drain of xnbp at the tails' Vds first took its gate from vcm. A bias
  that started with vcm low kept vbp high, so the PMOS copies that feed vcm
  stayed off, and tt code 12 settled with vcm at 0.36 V. The gate now takes
  an untrimmed copy of vcm that does not depend on vbp.
* **Tails in their knee at ss -40 C.** With 1 um tails the NMOS tail's
  current rose 6% between Vds of 0.10 and 0.14 V, and the PMOS tail lost 7%
  against its diode's Vsd. Cells whose inputs sit at vcm then sank 12 uA a
  side more than the others, and the n1 CMFB paid for it with 53 mV of
  offset, which came straight off the NMOS tails. Tails of L = 2 um, a
  CMFB correction ratio of four and xnbp's cascode fixed it (13 mV).
* **PMOS cascode gate near vss.** With the cascodes' wells at vdd their Vsg
  at ss -40 C is 0.81 V at L = 0.5 um, which put vcp at 0.08 V and the
  replica's current sink in triode. The cascodes are now L = 0.35 um, about
  0.1 V lower in Vth, and vcp sits at 0.19 V there.
* **Trim range exhausted at ff.** With the new cell sizes, ff trimmed to
  code 0 at 31.36 MHz. The strong-inversion core made the cells' Gm go as
  R^-1.45, which widened the spread. The core is now in weak inversion
  (see Trim range).
* **Cascoded reference dead at start and at 125 C.** The first cascoded
  mirror took its cascode gate vpc from a sink gated by vnref, so with the
  core off vpc floated to vdd and held every cascode off. A second
  injector fixed the start, but at 125 C the mirror units still fell into
  triode (see the supply attempts), so the PMOS cascodes were removed.
* **CMFB phase margin read through a wrapped phase.** Once the cascodes
  held, the nl1 and nc2 loops had 92 dB of DC gain and a first pole under
  the 1 kHz start of the sweep. cph then started a whole turn away and the
  bench printed 419 degrees for a 59 degree loop, which would also have
  passed a loop under 45 degrees. The phase at unity is now folded into
  (-360, 0] before the margin is taken.
* **Transients on one instance per finger.** With gyrator_l1 extracted, the
  function bench ran about 25 minutes a transient and the THD bench 10.5
  minutes, against 2.5 and 1.5 on the schematic, because Magic writes every
  gate finger as a device (732 in all). ``make pex`` merges the fingers of
  each device into one multi-finger instance (94), the tool checks the
  merged netlist against the schematic, and the function bench runs its
  three starts at once.
* **Start-up devices counted as headroom.** With the weak-inversion core,
  vnref fell to 0.5 V and the start-up pull-up bleeds 0.14 uA at 125 C.
  Its detector then holds start at 33 mV in triode, as designed, and the
  injector stays off. Both are listed as switches in the headroom bench.
* **Model filter without the layout's wiring.** The first model filter
  had only the cells' own capacitances and read 30.94 MHz at tt against
  30.18 MHz from the transistors (+2.5%), while the transistor filter with
  gyrator_l1 as a schematic reads 31.21 MHz. The extraction's wiring on n1
  and nl1 was missing. The model filter now takes it from the extracted
  netlist (-0.93% at tt).
* **Series resistor landings under the minimum area.** The via stacks at the
  heads of the series resistors left their m3 landings smaller than the kit's
  minimum m3 area. Each head now has a 0.6 um square of m3.
* **Series resistor value misstated.** The gyrator's netlist and these notes
  gave the drawn series resistor as about 100 ohm, the value of the ideal
  sweep. An operating point of the device alone gives 186 ohm at tt. The
  gyrator's rows were always judged on the drawn 186 ohm, and only the text
  was corrected.
* **Inductor bench without pd.** The gyrator's inductor bench, written
  before the bias block gained its pd port, stopped with too few ports on
  the bias instance. Its pd is now tied low.
* **Passband widened by the loss on n1 and nl2.** Once the series resistors
  cancelled the inductors' negative loss, C1 and C2 at the ladder's
  75 x 75 um gave 10.56 MHz of bandwidth after trim at tt, over the 10.5 MHz
  of the passband row. The cells' outputs and the CMFBs load both nodes
  beside the terminations. C1 and C2 are now 78 x 78 um (see Passband and
  compensation).
* **CMFB loops opened without the drawn wiring.** The cmfb bench rebuilt nl1
  and nc2 with the old 17.6 um banks, no series resistors and no wiring, and
  n1 and nl2 with schematic capacitances only. It now places the
  extraction's wire load of the gyrator on both of its copies, with the series
  resistors and the 16.3 um banks. The least margin at tt reads 61.9
  degrees, against 59.0 from the old deck.
* **CMFB loops taken without their sign.** The cmfb bench folded the phase
  at unity into (-360, 0] and took the margin, whatever the loop's sign. With
  the error pair's gates swapped every node latches at a rail (0.6 to 1.1 V
  from vcm at tt). The n1 and nl2 loops then have a gain under one and no
  unity crossing, which voided the old bench's run, while the nl1 and nc2 loops show a
  gain of 1.2 to 2.5 at zero phase and read 117 and 150 degrees. The bench
  now requires, before it takes the margin, the node within 100 mV of vcm at
  its operating point and a loop gain above one within 90 degrees of zero
  phase at 1 Hz. A loop that fails gets a margin of 0, so the row fails
  instead of the run being voided. Swept from 1 Hz, the nl1 and nc2 loops
  start at zero phase and their phase rises by more than half a turn before
  unity, so the earlier reading that cph started a whole turn away was
  wrong. The fold is kept for that rise. At codes 0 and 31 the least
  margins are 61.9 (tt), 67.3 (ss_cold) and 56.8 degrees (ff_hot), all on
  the nl1 and nc2 loops, with every node within 14 mV of vcm. The fold
  rests on that reading of the phase, which the AC sweep alone does not
  prove. We therefore stepped the closed loop in a copy of the same deck
  (tt, code 0, every loop closed): 2 uA of common-mode current into each
  side of nl1 for 200 ns moves its common mode from 1.23 to 4.22 mV, with a
  peak of 5.51 mV 15 ns after the edge, and it settles within 1% of the new
  level about 80 ns after the edge with no ring. This was run at tt only.
* **Planted fault voided by the dip measurement.** Once the trim bench
  printed the passband dip, the crossed load termination stopped it at
  ss_cold with too few points in the band for a dip, so the run gave no
  figures and the fault was no catch. The trim bench now leaves out only
  the dip figure when the band holds under three points of the sweep.
* **Open trim pins.** The design review found that trim pins left at
  0.9 V turn on both halves of every DAC inverter, so the filter ran at
  42.1 MHz (tt). Each pin now has a mirrored pull and a one-sided keeper
  (see Open pins and power-down).
* **Native follower on in power-down.** With its gate and output at vss
  the nfet_03v3_nvt follower still carries about 0.9 mA a side, so turning
  the bias off cannot bring the current near 1 uA. A PMOS switch now opens
  each follower's drain.
* **Pull-up in a bin with negative Pclm.** With the model check on, the
  start-up pull-up at W = 0.42 um stops ngspice at ss_cold with a fatal
  Pclm error. It is now W = 0.55 um, which gives no warning.
* **Code 16 outside the live band.** The first ``pins_open`` bench voided
  its ff_hot run, because code 16 sits at 41.0 MHz there and the live check
  took the 20 to 40 MHz noise band. Code 16 is now judged against the
  trimmed filter's centre gain at 27 C, with a band of 20 to 50 MHz.
* **Wake-up row voided by a dead filter.** The first wake-up figure reused
  the function bench's selectivity, which voids a run whose output is more
  than 40 dB under the input. With the start-up injector left out, the
  filter stays off after pd falls and the bench stopped with that error,
  and a void catches no fault. The wake-up figure now reads the rejected
  tones against a floor 60 dB under the input, so a filter that never wakes
  reads about -32 dB.
* **Power-down current read as a missing prefix.** At ss_cold the
  power-down current is 0.0058 uA, which the sign-off tool took for a
  figure printed in the wrong unit against the 20 uA row. The powerdown
  bench now lists ``idd_pd_ua`` in ``as_printed``.
* **Crossed load termination no longer planted.** When the filter was split
  into core and io levels, G9 moved out of ``circuit/gmc_bpf.spice``, and
  the fault's patch no longer applied there. It is now made on the core's
  level and, since the core is drawn, on its drawing as well. The start-up
  injector's patch likewise removes the device from the bias block's
  drawing.
* **Switches exempted by name.** The headroom bench exempted switches by
  instance name, and its pattern for cgm_bias (``^x(pd)``) also matched the
  20 diode units xpdiode0 to xpdiode19, which were never judged. A flat
  extraction renames every device in any case. Switches are now told by
  their nets (gate on pd, pdb, start or a DAC bit line, a drain or source on
  a bit line or in the start-up chain, or a gate held at a rail), and the
  bench checks that it finds exactly 49.
* **Core trunks drawn by net name.** The repeated trunks of a cell (vss,
  sn, sp, vdd) all landed on one position, so each pair had a shield on one
  side only. n1 took 2.5 fF more to vdd and 5.5 fF more to vss on one side,
  and y1 and y2 3.2 fF between them. Trunks are now drawn by position.
* **Rows ending in the same device.** An A B B A row of four pairs ends in A
  at both ends, so A's outer contacts faced the dummies: dp2 took 1.19 fF
  more to vdd and dn1 1.17 fF more to sn. The second half of such a row now
  runs B A A B.
* **Input gate bars with different neighbours.** y2's bar faced the sn tap
  and y1's the cascode's gate bar (0.6 fF to vcn). An sn tap now lies
  between the pair and its cascodes.
* **Magic's coupling over a top plate.** Magic counts the m4 of the kit's
  full top-plate contact as coupling to the bottom plate, 260 fF on a 55 um
  unit (4.3%). The core's capacitors take narrow contact strips (13 fF).
* **Node arrays side by side.** With the two outer nodes' arrays side by
  side, n1n to nl2p was 10 fF against 1.1 fF the other way. Each node now
  has its own 2 x 2 array.
* **Four capacitor units a side.** C1 split into four 17.9 x 81.8 um units
  was 2.7 to 3.5% under the single 78 x 78 um device, and no four-unit split
  comes within 0.24% at every corner, because the perimeter weighs
  differently at each corner. Two 53.9 x 56.35 um units a side are within
  0.10%.
* **A variable named like a primitive's array.** io's script set a global
  ``fingers``, which clobbered the array that ``finger`` keeps in
  ``primitives.tcl``. The local variable was renamed.
* **Small m3 landings and m1 gaps in io.** A lone via stack on a resistor
  head left 0.18 um^2 of m3, and extra via1 on a contact left 0.09 um m1
  gaps. Each head has a 0.6 um m3 pad, and each via column a solid m1
  strip.
* **Single vias in the followers' path.** One via2 or via3 a level carried
  0.51 mA at ff_hot, over the kit's 0.48 mA. The followers now have three
  trunks a net, 1.3 um buses and three via1 on every contact, and the vss
  port sits on the line that carries their current.
* **Bias nets shorted by gate bars.** A strip draws each gate net's bar from
  its first finger to its last, and it ran over dummies and over xnref's
  itrim gates between vbn fingers, shorting vpref to vdd and vbn to itrim.
  Dummies inside a row take their gate from a bar under the diffusion, and
  each gate net's fingers stay together.
* **A riser over a capacitor plate.** A vss riser crossed the vbp
  capacitor's bottom plate, which is vdd, and shorted the supplies. A riser
  now refuses to cross another net's plate, which also made the 6 pF vbn
  capacitor move to the end of the capacitor row.
* **Pin current read from trapezoidal ringing.** With the bias block
  extracted, the pin bench read 145 nA into pd at ss_cold, against 100 nA.
  The current alternated in sign from one time step to the next: pd is an
  ideal source on a capacitive net, and the trapezoidal rule rings there
  for the rest of the run. The deck now integrates with Gear's method, and
  pd reads 0.01 nA.
* **Wire loads left from the first drawings.** ``circuit/wire/gyrator.spice``
  still held the first gyrator's extraction (b_p and b_n 5.5 fF apart to
  vss, a 9 fF under the mirrored drawing), and the core's file its drawing
  before the shielded taps. The block rows compare each extraction with a
  schematic that carries these files, and the CMFB deck loads its nodes with
  them. Both files are now taken from the present extractions.
* **Isolated p-well body open.** The bias block's island taps got no riser.
  Every net with a bar, head, tab or tap now gets one.

Review runs
-----------

The runs that answer the design review are benches of the ``benches`` package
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
  5 mV in series with the vcm input of the outer node's CMFB, in a copy of
  ``gyrator`` made in the run folder. Both resonators carry the copy, so
  the CMFBs of n1 and nl2 both take the offset.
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

.. list-table:: Review runs (make review-runs at commit 0d0affb, the drawn gyrator's extraction in both resonators)
   :header-rows: 1

   * - Finding
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - R3
     - HD3 of one IFCS at +-50 mV
     - 1.58 %
     - 2.13 %
     - 1.02 %
   * - R3
     - Gm at zero input
     - 594 uS
     - 637 uS
     - 527 uS
   * - R4
     - tail currents, 10 samples: unit NMOS and PMOS (G3), quad NMOS and PMOS (G4)
     - 33.5 to 34.6, 32.8 to 33.7, 134.8 to 138.4, 131.6 to 134.9 uA
     - -
     - -
   * - R4
     - PMOS over NMOS tail of each position, 10 samples
     - 0.955 to 0.983
     - -
     - -
   * - R4
     - node common mode against vcm, 10 samples
     - -11.2 to +7.1 mV
     - -
     - -
   * - R4
     - 5 mV at the vcm input of the n1 and nl2 CMFBs: largest tail change, f0 change
     - +0.14 %, -0.001 %
     - -
     - -
   * - R5
     - buffer gain at 30 MHz, and its -3 dB frequency
     - -
     - -1.29 dB (0.862), -6.0 deg, 281 MHz
     - -
   * - R10
     - least Vds - Vdsat of G1 over +-100 mV
     - -
     - 33.7 mV (NMOS input at +100 mV)
     - 36.0 mV (PMOS input at -100 mV)

One CMFB per node answers R4. A 5 mV offset at two CMFBs leaves the tails
and f0 where they were. The follower's -3 dB frequency fell from 318 to
281 MHz at ss_cold with the power-down switch in its drain. R10 misses the
50 mV of the headroom row at the peaks of a full-scale input, with the
outputs held at vcm, while the row itself holds at rest. THD at full scale
is given in the datasheet.

.. list-table:: Share of the output noise power (R9)
   :header-rows: 1

   * - Position
     - tt
     - ss_cold
     - ff_hot
   * - gyrator on nl2 (G7, G8 and the CMFBs of nl2 and nc2)
     - 63.4 %
     - 64.7 %
     - 62.9 %
   * - gyrator on n1 (G3, G4 and the CMFBs of n1 and nl1)
     - 28.9 %
     - 27.1 %
     - 29.6 %
   * - followers (both)
     - 3.2 %
     - 3.7 %
     - 3.1 %
   * - G5 and G9
     - 2.6 %
     - 2.7 %
     - 2.6 %
   * - G1, G2 and G6
     - 1.8 %
     - 1.7 %
     - 1.8 %
   * - Total output noise
     - 138.8 uVrms
     - 107.3 uVrms
     - 176.0 uVrms

The review expected G3 and G8 to give three quarters of the noise. Both
sit inside a drawn gyrator now, with the CMFBs that feed the inner nodes,
so the extraction makes each gyrator one position. The one on nl2 gives
about two thirds, because current into nc2 reaches the output through
8.5 kohm, and the CMFB of nc2 alone gave a third of the noise when it was
a position of its own (circuit at c0646a3).

Crossings
---------

``crossings/gmc_bpf_crossings.toml`` pairs the process with passives, supply
and temperature outside the locked corners. It includes no limits and has no
row, so ``signoff run`` judges nothing in it. ``make crossings`` runs the
headroom bench, the start-up deck at codes 0 and 31 with both ramps, and the
trim bench at the corner's temperature and at 27 C, and writes
``doc/records/crossings.csv``.

.. list-table:: Crossings (make crossings at commit 0d0affb, the drawn gyrator's extraction in both resonators)
   :header-rows: 1

   * - Corner
     - Code, f0 at 27 C
     - f0 at the corner
     - Least Vds - Vdsat, codes 0 and 31
     - Settling, 1 us ramp, codes 0 and 31
   * - ss, 1.62 V, -40 C, low R and C
     - 6, 30.20 MHz
     - 29.13 MHz
     - 52.1 and 19.0 mV (PMOS tail of G1)
     - 3.25 and 2.57 us
   * - ss, 1.62 V, 27 C, low R and C
     - 6, 30.20 MHz
     - 30.20 MHz
     - 52.5 and 58.9 mV
     - 2.85 and 2.43 us
   * - ff, 1.62 V, 125 C, low R and C
     - 6, 29.79 MHz
     - 29.02 MHz
     - 53.0 and 33.2 mV (PMOS input of G3)
     - 2.59 and 2.41 us
   * - ff, 1.98 V, 125 C, high R and C
     - 24, 30.22 MHz
     - 29.67 MHz
     - 82.1 and 74.3 mV
     - 2.79 and 2.65 us

Every crossing trims, starts within 3.3 us with its current at the level
of a bench-started run, and settles before the end of the 100 us ramps.
The passband keeps a single maximum in every crossing, with 9.73 to
10.28 MHz of bandwidth. Two crossings miss the own 50 mV row at code 31, a
code that neither of them trims to:

- At ss, -40 C, 1.62 V with low R and C, code 31 carries several times the
  current of the trimmed code 6 and the PMOS tail of G1 keeps 19.0 mV.
- At ff, 125 C and 1.62 V the PMOS wells see 0.36 V less reverse bias than
  at the 1.98 V corner, and the PMOS inputs keep 33.2 mV at code 31.

The figures at codes 0 and 31 are those that the schematic gyrator gave
(circuit at c0646a3), since the drawn cell's wiring does not change the
DC stack. The headroom bench runs codes 0 and 31 only, so the trimmed
code 6 has no figure of its own. Both misses stay listed as open in the
pending list.

Attempts on the headroom crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two misses have different causes, so we looked at each cell's stack at
code 31 first.

- At ss_cold_low_rc the margins of a cell's two tails add up to 76 to
  79 mV, against the 100 mV that two margins of 50 mV need. The rest of
  the supply goes to the Vgs of the NMOS input, the Vsg of the PMOS input
  and the two tail Vdsat, which bias can only lower by lowering the current.
  The nodes also sit 13 to 18 mV under vcm, because the PMOS tails carry
  0.91 to 0.94 of the NMOS tails at their short Vsd and the CMFBs make up
  the difference. G1 reads y1 and y2 at vcm and loses on its PMOS tail, while G2, G3 and G5
  read n1 and lose on their NMOS tails (42.8 mV).
- At ff_hot_low_vdd the PMOS input and its cascode share Vsg - Vdsat of the
  input - Vdsat of the cascode, which is 86 mV in G3 (33.2 mV input,
  52.7 mV cascode) and about 89 mV once the nodes sit at vcm. No setting of
  vy1 gives both devices 50 mV out of that.

Each attempt was run with ``signoff sim crossings/gmc_bpf_crossings.toml
headroom --corner CORNER`` at both crossings.

- **Attempt 1, PMOS tail gate held at the tails' Vsd.** xpbp was moved
  under a replica of the PMOS input pair (pfet_01v8_lvt W=72 L=0.55, well
  at vdd), so that its Vsd is that of the tails, and xnbp was made a full
  unit NMOS tail. The aim was to put every node at vcm. With the replica's
  gate on vcm the bias latched at ss_cold_low_rc code 31 (-588.5 mV). vcm
  rises, the replica lifts the drain of xpbp until it is in triode, vbp
  falls and xpv pushes vcm up further. With the gate on vcmx the nodes at
  ff_hot_low_vdd sit within 2 mV of vcm. At ss_cold_low_rc they still sit
  13 mV under it, since vcmx is 17 mV under vcm at code 31, and vcm rose by
  20 mV because xpv, at its own long Vsd, gained current. The stack does not
  change, so the misses stayed.
- **Attempt 2, PMOS tails at L = 1 um.** The PMOS tail Vdsat (0.102 V at
  ss_cold_low_rc code 31) is the largest single term of the stack. The
  tails of ifcs and ifcs4 and their copies xpbp, xpv and xpy were shortened
  from 2 to 1 um at the same width and fingers. The gyrator passed LVS as
  drawn. The Vdsat fell to 0.079 V and the two tails' margins now add up to 99
  to 102.5 mV per cell, but the tails' ratio fell to 0.93 (0.91 in the quad cells) and
  n1 sits 20 mV under vcm. The signed-off headroom at ss_cold then misses at
  48.9 mV (NMOS tails of G2 and G5, code 31) against 59.6 mV at code 0,
  and ff_hot stays met (75.1 and 67.5 mV). The trim rows at tt (code 13,
  30.15 MHz) and ss_cold (code 23, 30.04 MHz) were met.
- **Attempt 3, both together.** Attempt 2 with the replica under xpbp of
  attempt 1 (gate on vcmx, xnbp a full unit), and a second replica
  (W=36 L=0.55) under xpv so that vcm is also set with the tails' Vsd. The
  node offsets fell to 1 to 6 mV, but with the tails at 0.97 the margins
  of the two tails add up to only 96 to 97 mV, and vcm (0.767 V at
  ss_cold_low_rc code 31) sits about 20 mV above their middle. G1 no
  longer gains from n1 sitting under y1 and y2 at ff_hot_low_vdd, so its
  PMOS inputs drop to 49.3 mV at code 0. The signed-off rows were run for
  attempt 2 only, because the other two missed at the crossings.

.. list-table:: Least Vds - Vdsat at codes 0 and 31
   :header-rows: 1

   * - Circuit
     - ss_cold_low_rc
     - ff_hot_low_vdd
   * - 64cdd1a
     - 52.1 and 19.0 mV
     - 53.0 and 33.2 mV
   * - Attempt 1, replica gate on vcm
     - 59.9 and -588.5 mV
     - 49.6 and 33.2 mV
   * - Attempt 1, replica gate on vcmx
     - 60.3 and -1.9 mV
     - 49.5 and 33.5 mV
   * - Attempt 2
     - 50.7 and 39.7 mV
     - 52.9 and 31.6 mV
   * - Attempt 3
     - 58.2 and 27.7 mV
     - 49.3 and 33.3 mV

None of them closes either crossing, and the circuit stays at 64cdd1a. We
tried a PMOS cascode 1.5 times wider (144 um in ifcs, 576 um in ifcs4) for
the ff crossing, but the wider rows moved the bank so that its top plates
no longer met the series resistors, and the gyrator failed LVS. It was not
simulated.

What the attempts leave for the next round:

- At ss_cold_low_rc the PMOS tails at L = 1 um bring the two tails' margins
  to 96 to 102.5 mV, which is about 50 mV each and no more. The nodes must
  then sit at vcm, so the tails' ratio must hold at their own Vsd, and vcm
  must come down by about 20 mV at -40 C and code 31 without falling at
  code 0. A wider PMOS tail, or a slightly lower top current, would give
  the margin that this leaves out.
- At ff_hot_low_vdd the cascode's Vdsat has to fall by 10 to 15 mV, which
  needs a wider cascode and the bank and series-resistor wiring of the gyrator drawn
  again around it.
