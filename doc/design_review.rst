Design review
=============

The architecture plan was reviewed before design work started, by working
concrete cases through it by hand. Nothing was simulated in the review.
Every finding below names the testbench or run that covers it. A blocking
finding fails a specification row at some corner, a major one puts a row at
risk, and a minor one costs margin or accuracy only.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At ss_cold (1.62 V, -40 C) with vcm at vdd/2, the pfet_01v8_lvt half of
       the IFCS stack needs a Vth near 0.70 V plus its overdrive above vcm, and
       its tail drops out of saturation. At ff_hot (1.98 V, 125 C) the PMOS Vgs
       is only about 0.34 V, which barely covers the input and cascode Vdsat.
     - Blocking, every row at ss_cold
     - Write one headroom inequality per half at ss_cold with code 31, and
       check cascode compliance at ff_hot with code 0. Take vcm from a replica
       of the stack and derive the cascode gates from vcm. Place the NMOS
       inputs in an isolated p-well with the body tied to the source.
     - Headroom bench, which prints the least Vds - Vdsat of every device at
       tt, ss_cold and ff_hot for codes 0 and 31 against the 50 mV limit
     - met at every corner (least
       53.8 mV, ss_cold code 31)
   * - R2
     - With the tail current set by (B + code) and Gm following I^a, a 3% step
       at code 0 caps f0(31)/f0(0) near 1.7, while the process spread needs
       1.8. The ss corner then cannot trim above about 28.3 MHz.
     - Blocking, f0 at ss_cold or ff_hot
     - Make f0(31)/f0(0) at least 1.9 with a step of at most 3.6% at the
       chosen code. B near 20 with a = 0.7 puts tt near code 12. Keep 0.5% in
       reserve for the search and the measurement.
     - 32-code trim curve at 27 C for each corner (make target), and the trim
       rows at ss_cold and ff_hot
     - trim rows met at all three corners;
       32-code curve recorded by
       make trim-curve
   * - R3
     - The 90 MHz harmonics that G5, G7 and G9 feed into nl2 are only 15 dB
       down, not 36 dB. With the cells at gm/Id near 17 and each seeing
       +-100 mV, THD comes to 1.4 to 3.4% at tt and about 4% at ss_cold.
     - Major, THD row
     - Add an on-chip capacitive input divider of two, so every node swings
       +-50 mV for a 400 mVpp input. Run the cells at gm/Id of 12 to 17 at the
       trimmed code. The centre gain drops to -12 dB and is given in the
       datasheet.
     - DC sweep of one IFCS per corner for HD3, and the thd bench at ss_cold
       and ff_hot
     - thd bench exists (0.16% worst);
       IFCS sweep recorded, HD3 1.0
       to 2.1% at +-50 mV; THD 0.19 to
       0.32%
   * - R4
     - A CMFB in every cell put four high-gain common-mode loops on n1 and
       three on nl2. An offset of 3.4 mV between two of them steers a whole
       tail current into one cell, and in a mismatch sample that cell's Gm
       falls to about half. The four sense pairs also loaded n1 by 3.2%.
     - Major, mismatch rows
     - Use one CMFB per node with its own correction pair and a single sense
       pair. Set the IFCS PMOS tails slightly below the NMOS tails.
     - Mismatch run printing every tail current, and a tt run with 5 mV added
       at the vcm input of one CMFB
     - one CMFB per node and the cmfb
       bench exist; tail currents over
       10 samples and the 5 mV run
       recorded (tails +0.14%, f0
       -0.001%)
   * - R5
     - At ss_cold an lvt source follower leaves its sink near 0.05 V. The sink
       goes into triode and both the gain and the 200 MHz pole collapse.
     - Major, THD and function at ss_cold
     - Use a native nfet_03v3_nvt follower biased from an untrimmed current,
       and add a line for the sink Vds to the headroom budget.
     - Headroom bench, and the buffer at ss_cold with its 30 MHz gain printed
     - native follower built, headroom
       bench covers its sink; buffer
       gain recorded (-1.23 dB at
       30 MHz, ss_cold)
   * - R6
     - The trim search returned the nearer of the last two codes it ran, which
       can be two codes above the last kept code. In one case this gives
       30.85 MHz where code 20 would give 29.95 MHz.
     - Major, f0 after trim
     - Compare the last kept code k with k + 1, reusing earlier runs. Handle
       k = 31 and the case where no bit was kept.
     - Unit test of the search against an exhaustive search on tabulated
       f0(code) curves, with both ends of the code range included
     - unit tests exist
   * - R7
     - When two peaks of nearly equal height swap order over a dip deeper than
       3 dB, band edges found around the highest peak move f0 from 26.4 to
       34 MHz.
     - Minor
     - Take the outermost interpolated -3 dB crossings around the global
       maximum, and refer the rejection to the gain at f0.
     - Unit tests on two-peak responses in both orders, one of them with a dip
       deeper than 3 dB
     - unit tests exist
   * - R8
     - The res_high_po tc1 of 514 ppm/K moves f0 by -5.8% at 125 C and by
       +2.9% at -40 C, one-sided about the trimmed value. A part trimmed to
       29.25 MHz reaches 27.6 MHz at 125 C, outside the 6% stretch goal. The
       binding 12% row keeps 4% margin.
     - Stretch goal missed by design
     - Budget the drift one-sided from the trimmed value. The stretch goal
       needs the resistor TC cancelled in the bias with a PTAT share,
       otherwise it stays unmet and is recorded as such. res_xhigh_po cannot
       be used because ngspice drops its TC.
     - f0 temperature rows at every corner, and a make target that sweeps f0
       from -40 to 125 C with the code held
     - temperature rows met at every
       corner (28.7 to 30.0 MHz), the
       6% stretch too; make
       temperature-sweep records -3.7
       to +0.9% from -40 to 125 C
   * - R9
     - Output noise is set by the noise currents of the cells through their
       transimpedance to the output, not by kT/C. Current into nl1 and nc2
       sees 8.5 kohm to the output, so G8 and G3 give about three quarters of
       the total, and node scaling raises it by 7%. The estimate is 118 to
       192 uVrms.
     - Minor
     - Build the noise budget around G3 and G8. Scaling is not claimed to
       lower the noise.
     - Noise bench at every corner, printing the share of each cell
     - noise bench prints each
       position's share; the CMFB of
       nc2 gives a third, G8 a fifth
   * - R10
     - G1 received the full 400 mVpp input (+-200 mV, which is its whole tail
       current at the peak), and at ff_hot its PMOS inputs left saturation at
       every peak. The allowed pin common mode (vdd/2 +-50 mV) also left the
       G1 PMOS tail without headroom at ss_cold.
     - Minor
     - The input divider of R3 halves the G1 input. AC coupling holds the G1
       gates at the internal vcm for any pin common mode.
     - DC sweep of G1 over its full-scale input at ss_cold and ff_hot,
       printing its saturation margins
     - G1 sweep recorded; 34.0 mV at
       ss_cold and 36.0 mV at ff_hot
       at the input's peaks, under
       50 mV

Second review
-------------

The second review added one finding, a large-signal state that a bench
starting from a solved operating point cannot reach.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - The gyrators can latch in a common-mode state that the CMFBs cannot
       leave. With both sides of n1 near vss and both sides of nl1 near vdd,
       the G3 NMOS inputs are off, so G3 sources its PMOS tail current into
       nl1 where nothing sinks it (the CMFB only sources). The G4 PMOS inputs
       are off too, so G4 sinks four unit tails from n1, more than G2, G6 and
       the CMFB can source. The state holds and the filter is dead. G7 and G8
       can latch in the same way.
     - Blocking
     - Give the CMFB of every node a push-pull correction pair that both
       sources and sinks, with a sink range larger than the PMOS tail current
       of one unit cell on nl1 and nc2. Start the function bench from both
       latched states as well.
     - The two latched-start runs of the function bench at every corner
     - built; latched starts recover at
       every corner (function bench)

Review of the first landing
---------------------------

The first landing was read and simulated again, with the project's benches
and short decks on the kit's models. Each case below was reproduced that
way, and the fixes went into the revision that closed the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - At ff_hot and 125 C the PMOS inputs (pfet_01v8_lvt, L = 0.35 um) had
       only 0.18 V of Vsg to share with their cascodes, since the input's
       and the cascode's Vsd add up to the input's Vsg. Every PMOS cascode
       sat at 30 mV of Vsd, and the bandwidth (13.04 MHz) and both
       rejections (21.98 and 26.54 dB) missed there.
     - Blocking, three rows at ff_hot
     - PMOS wells at vdd with vcm referred to vss, so the hot corner's
       supply reverse-biases the PMOS inputs. Inputs at L = 0.55 um,
       cascodes wide and short, and vcp from a replica of the cascode at
       its density that follows its Vth.
     - Trim rows at ff_hot, own headroom row at every corner
     - met on the extracted
       gyrator: bandwidth 10.83 MHz,
       rejection 34.7 and 36.1 dB and
       least margin 67 mV at ff_hot
   * - L2
     - At ff_hot and 27 C with 10 mismatch samples, ff trimmed to code 0 and
       one sample landed at 30.78 MHz.
     - Blocks f0 after trim in mismatch at ff
     - Constant-gm core in weak inversion, which cut the spread from ss to
       ff from 1.93 to 1.66. Base of 20 units and a range centred between
       ss and ff. Reference devices sized for matching.
     - Own range rows at every corner, own mismatch rows at ss_cold and
       ff_hot
     - met: f0(0) at most 24.7 MHz,
       f0(31) at least 33.7 MHz, step
       at most 4.48%; mismatch
       29.57 to 30.38 MHz at ff_hot
   * - L3
     - With the code found at 1.8 V held at tt, f0 was 28.68 MHz at 1.62 V
       and 31.02 MHz at 1.98 V. The reference mirror and the NMOS tails'
       Vds followed vdd.
     - A part trimmed once leaves 2.5% at the supply limits
     - vcm and the tails' Vds referred to vss. A cascode on the reference's
       ratio devices and mirror units of L = 8 um.
     - Own row, f0 within 2% from 1.62 to 1.98 V with the 1.8 V code held
     - met: at most 1.72% (ss_cold)
   * - L4
     - With ss transistors, low R and C, -40 C, 1.62 V and code 31 the
       filter settled latched from a zero start, because the drop in the
       vcm resistor went as 1/R.
     - Risks any use at a high code
     - vcm stands on the drop of the reference's untrimmed current in a
       res_high_po resistor. That current goes as 1/R of the same
       material, so the drop does not depend on R.
     - Start-up and headroom at codes 0 and 31 in the crossings run
     - no latch in the crossings; the
       own headroom row misses at code
       31 (19.0 mV), listed
   * - L5
     - At ff, 125 C, 1.62 V and code 0 the current source of the vcn
       generator had 0.190 V of Vsd against 0.252 V of Vdsat, hidden behind
       the larger PMOS cascode miss.
     - Costs margin
     - The headroom bench lists every device under 50 mV. vcm, and vcn
       with it, now sit lower at hot corners.
     - Headroom bench
     - met: every device holds 50 mV
       at the three corners; the
       1.62 V, 125 C crossing misses
       at code 31 (33.2 mV), listed
   * - L6
     - The noise bench read a filter that was dead at the run's temperature
       as quiet.
     - A bench that can pass a broken circuit
     - The noise run is voided unless its centre gain, from an AC run at the
       same temperature, is within 3 dB of the 27 C search and its f0 lies
       in 20 to 40 MHz.
     - Noise bench
     - built, with unit tests; not
       tried on a dead filter

Review of the signed-off design
-------------------------------

The filter signed off at the three corners with the gyrator of L1 drawn
was read and simulated again, with the project's benches and copies of its
decks. The fixes below went into the revision that places one drawn
gyrator on both resonators.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The drawn wiring put 335 fF on each side of nl1, so the extracted L1
       was 5.22 uH against 4.56 uH on the schematic, while the series
       resonator stayed a schematic. The two resonators sat about 6% apart,
       which the common trim cannot correct, and the passband showed a
       0.59 dB dip and 10.94 MHz of bandwidth at tt.
     - Costs every passband margin
     - One drawn gyrator on both resonators. The inner node's bank is
       reduced by its extracted wiring. The cells' excess phase is
       cancelled by a series resistor in series with each bank.
     - Gyrator row (extracted L within 3% of the schematic's at every
       corner), own passband rows (dip, bandwidth 9.5 to 10.5 MHz) at
       every corner
     - met: both resonators drawn,
       L within 2.9% of the
       schematic's, dip 0 dB and
       bandwidth 9.85 to 10.09 MHz
   * - V2
     - The extracted L1 had a Q of -14 to -15.5 at every corner, because
       n1n ran beside nl1p in the m4 channel (16.7 fF) and n1p beside nl1n
       (9.8 fF). The negative loss raised the source termination to about
       2.8 kohm.
     - Unequal terminations
     - The outer and inner nodes' lines are kept apart by shields in the
       channel, and the series resistors cancel the remaining phase.
     - Gyrator rows: magnitude of Q at least 40, coupling between the
       nodes at most 5 fF
     - met: |Q| at least 73 extracted,
       1.26 fF between the nodes
   * - V3
     - With every trim pin at 0.9 V the filter ran at 42.1 MHz and drew
       2.05 mA, since open pins had no defined state.
     - An open pad runs the filter 40% high
     - Weak pulls hold code 16 on open pins.
     - pins_open bench at every corner (own rows: f0 within 1% of code 16,
       pull current at most 0.1 uA at 1.98 V)
     - met: open pins read code 16,
       f0 equal to code 16's, pulls
       at most 41.7 nA
   * - V4
     - The crossings and review records were made on the schematic gyrator
       before it was drawn, and the pending row's reason rested on
       pre-layout codes.
     - A pending reason not true of the circuit
     - The crossings configuration simulates the drawn gyrator. Both
       records were made again on this revision.
     - ``make crossings`` and ``make review-runs``
     - records made again at
       0d0affb; two code 31 misses
       stay in pending after three
       attempts
   * - V5
     - On a fresh clone ``make`` stopped at once, because the trim target
       did not build the schematics, layout, extraction and model that it
       simulates.
     - A first command that fails
     - The trim, record, review and crossings targets depend on what they
       simulate.
     - ``make`` on the clean checkout in CI, before the tests
     - built; ``make`` runs on the
       clean checkout in CI
   * - V6
     - The cmfb bench folded the loop phase without checking the loop's
       sign, so a CMFB with crossed inputs read 116 degrees, and it rebuilt
       n1 and nl1 without the drawn wiring.
     - A bench that can pass an unstable loop
     - The bench checks that each loop is negative feedback at low
       frequency before it takes the margin, and opens the drawn nodes'
       loops with their extracted wiring.
     - Planted fault with one CMFB's inputs crossed, caught by the phase
       margin row
     - built; crossed CMFB inputs
       caught (0 degrees), least
       margin 56.8 degrees
   * - V7
     - The start-up bench voided a run only below 0.5 mA against about
       2 mA in use, and the start-up pull-up (W = 0.42, L = 20) sat in a
       model bin whose Pclm is negative.
     - A bench that can pass a broken start-up
     - A run is voided when its bias current stays under 90% of the
       settled current of a bench-started run. The pull-up moves to
       W = 0.55.
     - Start-up bench at every corner, one run with the model check on
     - built; every start-up run
       reaches the started current,
       no model warning for the
       pull-up
   * - V8
     - With 1 V of ripple on vdd and no mismatch the differential output
       was -50 dB at 30 MHz, because the p and n sides of n1 and nl1 coupled
       unequally to vdd, vss and the bias lines (up to 7.3 fF apart).
     - Supply ripple reaches the output
     - The p and n lines of each node mirror each other.
     - Gyrator row: p and n couplings of a node to vdd, vss and every bias
       line within 1 fF
     - met: largest p to n
       difference 0.90 fF, but
       the supply response it
       was to bound still read
       -52.2 dB (V10)

Review of the plan beyond the specification
-------------------------------------------

Of the cases found in the plan for the work beyond the specification, B2
belongs to this revision. B1 and B3 to B5 belong to automatic tuning.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B2
     - With pd high and the follower's gate and output at vss, the native
       follower still carries 0.87 mA a side at tt and 1.43 mA at ff
       125 C.
     - Power-down misses by 1000 times
     - A PMOS switch in each follower's drain, every bias line to its off
       rail, the start-up disabled, and pulls of at most 0.1 uA.
     - powerdown bench at every corner (own rows: at most 1 uA at tt,
       20 uA at ff_hot, wake-up selectivity)
     - met: 0.031 uA at tt,
       2.31 uA at ff_hot, wake-up
       at least 34.0 dB

Review of the fourth landing
----------------------------

The landing that placed one drawn gyrator on both resonators was read and
simulated again. The fixes below went into the revision that draws every
block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V9
     - The nl1 and nc2 loops opened at their CMFBs are not minimum phase:
       their phase rises from 0 to about +276 degrees by 1 MHz, and the
       cmfb bench folds that into a 62 degree margin. No row showed their
       stability in closed loop.
     - A stability row that does not measure stability
     - The closed-loop common-mode step of every node; the design notes
       say why the phase rises (the quad cell's input pairs are source
       followers into their tails) and what the folded margin means.
     - cm_step bench at every corner, codes 0 and 31 (own row: settling
       within 2% in at most 200 ns, overshoot printed)
     - met: 122 ns worst
       (ss_cold), after the vbn
       filter grew to 6 pF
   * - V10
     - With 1 V on vdd and no mismatch the differential output was
       -52.2 dB at 30 MHz, from unequal diffusions and wiring of the
       gyrator's p and n sides, while the couplings row passed.
     - Supply ripple reaches the output
     - Every drawn block with mirrored p and n halves, down to each
       device's diffusion and the cells' internal nets.
     - rejection bench at every corner (own row: at most -70 dB from 20
       to 40 MHz), PSRR and CMRR over 10 mismatch samples as a record
     - met: -72.3 to
       -76.2 dB
   * - V11
     - The function and power-down benches were three quarters of CI's
       CPU time, and CI took 29 min 44 s on a clean clone.
     - The whole filter drawn would not fit CI
     - Transients sized to what they measure (6 us at 0.25 ns), the
       start-up fault on a bias-only deck, every fault on its shortest
       bench; the old and new settings compared once.
     - the README's clean-clone time and bench table
     - see the README

Review of the plan for the drawn filter
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - 1 fF from one gyrator's inner node to vdd moves the output by
       -59.5 dB/V in both copies, so each block could pass its own row
       while the filter misses -70 dB.
     - Supply response out of budget
     - Shares per block that add to -70 dB.
     - rejection bench on the whole filter
     - whole filter met;
       shares not measured
       one block at a time
       (pending)
   * - D2
     - xl2 with its ports swapped gives -75.2 dB at 30 MHz but -58.9 dB
       at 25 MHz, since the copies' errors cancel at the centre only.
     - A row at 30 MHz alone passes 13 dB short in band
     - Judge the worst supply response from 20 to 40 MHz.
     - rejection bench
     - done
   * - D3
     - The headroom bench exempted switches by name, which a flat
       extraction renumbers.
     - The headroom row fails or hides a real margin
     - Switches told by their nets, and their count checked exactly.
     - unit tests on an extraction-style netlist; headroom bench
     - done: 49
       switches
   * - D4
     - The function, power-down and THD benches and the new steps would
       push CI over 30 minutes.
     - CI over time
     - Benches sized to what they measure, a per-bench table remeasured at
       each landing.
     - the README's table
     - see the README
   * - D5
     - Extraction is capacitance only, so no strap resistance is
       simulated.
     - A silicon risk that no row shows
     - At most 0.3 mV between the bias block's rails and any reference,
       recorded from a resistive extraction at each landing that draws
       wiring.
     - a record
     - one hand run on
       the bias block
       (0.42 to 0.51 mV);
       pending

Review of the drawn blocks
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - An open pd rises at power-up through io's xenable gates and holds
       the filter off; a 1.8 V code puts tt under 29.25 MHz at 1.62 V.
       Documents said otherwise.
     - Minor, misleads users
     - Documents corrected
     - no bench
     - done
