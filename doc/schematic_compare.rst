Schematics of the leaf cells
============================

The unit IFCS (ifcs), the quad IFCS (ifcs4) and the common-mode feedback
(cmfb) are drawn in xschem with the kit's device symbols. Each schematic
holds the instances, nets, models and sizes of the hand-written subcircuit
in ``circuit/``, and the reason for each size is written beside its device.
The bias distribution (bias_dist), the output follower (sf_buffer) and the
input divider (input_net) are drawn by hand in the same way. None of the
three has a regular array, so no script writes any part of them.
Every size is an instance attribute (W, L, nf, ad, as, pd, ps, and W and L
of the resistors and MIM capacitors), so it can be edited in the ``.sch``
text.

.. image:: ifcs.png
   :alt: Schematic of the unit IFCS

A code element in each schematic writes ``.include circuit/wire/CELL.spice``
just before ``.ends``, so a netlist of the schematic keeps the estimated
wire load until the cell is drawn.

Netlists
--------

``make schematics`` netlists every schematic as a subcircuit with the kit's
xschemrc, in batch and without a display.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic
     - Netlist
     - Ports, in order
   * - ifcs
     - ``xschem/ifcs.sch``
     - ``build/xschem/ifcs.spice``
     - y1 y2 p n vbn vbp vcn vcp vdd vss
   * - ifcs4
     - ``xschem/ifcs4.sch``
     - ``build/xschem/ifcs4.spice``
     - y1 y2 p n vbn vbp vcn vcp vdd vss
   * - cmfb
     - ``xschem/cmfb.sch``
     - ``build/xschem/cmfb.spice``
     - p n vcm vbc vdd vss
   * - bias_dist
     - ``xschem/bias_dist.sch``
     - ``build/xschem/bias_dist.spice``
     - itrim vnref vbn vbp vcn vcp vbc vbs vcm vdd vss
   * - sf_buffer
     - ``xschem/sf_buffer.sch``
     - ``build/xschem/sf_buffer.spice``
     - in out vbs vdd vss
   * - input_net
     - ``xschem/input_net.sch``
     - ``build/xschem/input_net.spice``
     - inp inn y1 y2 vcm vss

Points to note:

- The port order is the order of the pin instances in the ``.sch`` file. A
  symbol made from a schematic later must keep the order of the subcircuit.
- The kit's MOS symbols write nrd, nrs, sa, sb, sd, mult and m on every
  line. nrd and nrs are set to 0.14/W, the default of the kit's models,
  because the symbol's own value of 0.29/W adds source and drain
  resistance. With 0.29/W the inner nets of ifcs moved by up to 83 uV in the
  operating-point check below. The MIM symbol adds MF=1.
- Instance names are written as Xm1, Xtn and so on, which ngspice reads as
  xm1 and xtn, the names of the subcircuits.
- xschem takes only the last ``--tcl`` option, so top_is_subckt and
  undo_type are set in one. It exits with 0 even when it writes no
  netlist, so the recipe checks the ``.subckt`` line.
- A netlist written with lvs_netlist set lacks ad, as, pd and ps and must
  not be simulated. The recipe leaves it off.
- The kit's resistor (res_high_po) and MIM (cap_mim_m3_1) symbols write W
  and L, which ngspice passes to the kit's subcircuits as w and l. The
  resistor symbol adds mult=1 m=1 and the MIM symbol MF=1 m=1. mult is the
  resistor subcircuit's own parameter with a default of 1, and MF is not a
  parameter of the MIM subcircuit, so neither changes a value.
- The resistor symbol lists its pins as M, P, B. Each resistor of
  bias_dist and input_net is rotated by 180 degrees, so the first node of
  its SPICE line is at the top. Each MIM capacitor has c0, the first node,
  at the top.
- xschem netlists instances in the order in which they stand in the
  ``.sch`` file. The devices of bias_dist, sf_buffer and input_net stand in
  the order of their subcircuit lines, because ngspice hands out the
  mismatch draws of a fixed seed in netlist order. In another order the
  trim bench's mismatch samples land on other devices (see below). ifcs,
  ifcs4 and cmfb are not in subcircuit order.

Comparison with the SPICE subcircuits
-------------------------------------

``make schematic-compare`` compares each netlist with the subcircuit that it
replaces. For every cell it:

- checks that the wire-load include lies between ``.subckt`` and ``.ends``,
- writes copies of both netlists to ``build/xschem/compare/`` without the
  wire-load include, because ideal capacitors are not devices to compare,
  and without end-of-line comments, because netgen does not end a line at
  ';' and reads the L=0.55 in the size note of xm2 as a second l,
- compares the nodes, model and w, l, nf, ad, as, pd and ps of every
  instance, since netgen leaves all but w and l out,
- runs netgen with the kit's setup file.

The netgen command for ifcs is given below. ifcs4 and cmfb are run in the
same way.

::

   netgen -batch lvs "build/xschem/compare/ifcs.circuit.spice ifcs" \
     "build/xschem/compare/ifcs.xschem.spice ifcs" \
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl \
     build/xschem/compare/ifcs.lvs.txt

netgen reads no device models here, so every kit device is a black box
with numbered pins. It compares how the devices and ports connect, the
device class of each model, and w and l within 1 %. Drain and source of a
MOS device and the two ends of a resistor may be swapped. The kit's setup
file drops nf, ad, as, pd, ps, nrd, nrs, sa, sb, sd and mult of MOS
devices, and mult and MF of MIM capacitors.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Nets
     - Instance check
     - netgen final result
   * - ifcs
     - 10 and 10
     - 16 and 16
     - same nodes, models and sizes
     - Circuits match uniquely.
   * - ifcs4
     - 10 and 10
     - 16 and 16
     - same nodes, models and sizes
     - Circuits match uniquely.
   * - cmfb
     - 15 and 15
     - 11 and 11
     - same nodes, models and sizes
     - Circuits match uniquely.
   * - bias_dist
     - 34 and 34
     - 17 and 17
     - same nodes, models and sizes
     - Circuits match uniquely.
   * - sf_buffer
     - 2 and 2
     - 5 and 5
     - same nodes, models and sizes
     - Circuits match uniquely.
   * - input_net
     - 6 and 6
     - 6 and 6
     - same nodes, models and sizes
     - Circuits match uniquely.

A netlist with one width changed gives "Circuits match uniquely. Property
errors were found." and fails the target, as does one with a drain moved to
the other output. The same holds for the L of a resistor and the W of a MIM
capacitor in bias_dist. A series capacitor of input_net with its plates
swapped fails both the instance check and netgen.

Operating point
---------------

``make schematic-op`` is a record and is not part of CI. It simulates the
SPICE subcircuit and the netlist of each cell side by side in one ngspice
deck at tt, 1.8 V and 27 C, biased by the bias cell at trim code 15. Both
versions include their wire loads. The IFCS inputs y1 and y2 are held
10 mV above and below vcm. The outputs of the IFCS cells are held at vcm, and
those of the CMFB at vcm + 20 mV (p) and vcm - 30 mV (n). The deck compares
every inner net and the currents at p and n. Node voltages must agree
within 1 uV.

The other cells are hooked up as follows:

- bias_dist takes vnref from a cgm_bias of its own, shared by both
  versions, and each version has its own trim DAC at code 15, because
  itrim is a current. Its outputs float, so their voltages are compared
  along with the inner nets.
- sf_buffer has its input held 10 mV above vcm and its output floating.
- input_net has inp and inn held 10 mV above and below vcm, with y1 and y2
  floating.

At DC the capacitors of input_net are open, so they were also checked once
in an AC run from 10 kHz to 100 MHz, with both versions in one deck. That
deck is not kept. The responses at y1 and y2 agreed within 1.4e-14 V per
volt of input.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inner nets
     - Largest voltage difference
     - Largest current difference
   * - ifcs
     - dn1, sn, dn3, dp2, sp, dp4
     - 0 V
     - 1e-15 A
   * - ifcs4
     - dn1, sn, dn3, dp2, sp, dp4
     - 0 V
     - 0 A
   * - cmfb
     - s, da, tc, db, dn
     - 0 V
     - 3e-16 A
   * - bias_dist
     - vbpt, vcmx, pu, vtx, vt, vy1, and the ports itrim, vbn, vbp, vcn,
       vcp, vbc, vbs, vcm
     - 1e-11 V
     - no port held
   * - sf_buffer
     - none, and the port out
     - 0 V
     - 0 A
   * - input_net
     - none, and the ports y1, y2
     - 0 V
     - 0 A

The last three rows come from one run of all six cells, in which ifcs,
ifcs4 and cmfb again agreed to 0 V with current differences of at most
1e-15 A. The 1e-11 V of bias_dist (at vt and vcm) is in the last of the ten
digits that ngspice prints.

Benches on the drawn cells
--------------------------

With bias_dist, sf_buffer and input_net taken from their netlists,
``signoff sim signoff/gmc_bpf.toml trim --corner tt`` gives code 14 and
f0 = 30.176 MHz. Every value of the bench equals that of a run on the SPICE
subcircuits of these cells, the ten mismatch samples included (f0 sigma
0.237 MHz). In an earlier device order of bias_dist and input_net the
nominal values were the same, but the mismatch samples moved (f0 sigma
0.254 MHz).

``signoff sim signoff/gmc_bpf.toml startup --corner tt`` gives a settling
time of 2.76 us after the 1 us supply ramp, the same as on the SPICE
subcircuits. No other bench or corner was run on these three netlists.
