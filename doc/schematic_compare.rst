Schematics of the leaf cells
============================

The unit IFCS (ifcs), the quad IFCS (ifcs4) and the common-mode feedback
(cmfb) are drawn in xschem with the kit's device symbols. Each schematic
holds the instances, nets, models and sizes of the hand-written subcircuit
in ``circuit/``, and the reason for each size is written beside its device.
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

A netlist with one width changed gives "Circuits match uniquely. Property
errors were found." and fails the target, as does one with a drain moved to
the other output.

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
