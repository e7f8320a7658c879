tick_core layout notes
======================

The bias source and the hold are drawn as one cell, tick_core, by layout/tick_core.py. The script places
the kit's PCells from the SG13_dev library (nmosHV, pmosHV, rppd, rhigh, cmim and via_stack) and
draws the wires and ties with plain shapes. ``make layout`` writes build/gds/tick_core.gds, which is
never committed. Every size is in the tables at the top of the script and must agree with
spice/tick_core.spice, which LVS checks.

spice/tick_core.spice holds the devices of both blocks in one subcircuit, so an inner net has one
name in the schematic and in the extracted netlist (xcore.hold, xcore.pgate). signoff rewrites
xcore.xhold.hold into the extracted xcore.xhold_hold only in plain decks. In a command bench that
includes $SIGNOFF_NETLIST, v(xcore.xhold.hold) was not found on the extracted core (a probe deck on
an instantiating copy of the schematic, ``signoff sim`` at typical), while v(xcore.hold) reads the
held voltage in both.

.. image:: ../tick_core.png

The picture is drawn by layout/tick_core_png.py (``make layout-png``).

Ports
-----

==========  ==========================================================
Port        Function
==========  ==========================================================
vdd_bias    supply of the bias source
vdd_hold    supply of the switches' pull-up and the readout cascode gate
vss         ground and substrate, the only net on the substrate ties
enable      outer switch and bias enable
sample      inner switch and bias enable
vbias       bias output, brought out for the loop-gain bench
iring       cascoded readout drain
==========  ==========================================================

Every port is labelled on its Metal3 column at the top edge of the cell.

Floorplan
---------

The resistor array sits in the lower left. It holds 80 segments of 0.5 um poly at a pitch of
1.35 um: a dummy rppd, the 75 rppd segments of 100 um, the 3 rhigh segments of 44 um and a dummy
rhigh, all with b = 0. Metal1 joins the segments in series at alternate ends, and a Metal2 jumper
joins the last rppd segment to the first rhigh one (the tap). Both dummies have their ends on vss.
The pitch is set by the SalBlock spacing (Sal.b, 0.42 um). LVS merges the series segments and
compares them with the schematic's bent resistors within the tolerance that the bends allow.

The two 57.68 um plates of the hold, the 25.8 um plate of mid and the 8 um plate of arm lie over the
resistor array and the small devices on Metal5 and TopMetal1. Plates of different nets are 12 um
apart. A Metal5 strap along their upper edges joins the bottom plates to vss, and each top plate
reaches a landing above the array through a TopMetal1 tab.

The small devices are placed right of the resistor array in four tie rings: the NMOS switches, logic
and cascode in a substrate ring; the hold pull-up in an n-well on vdd_hold; the bias logic and
start-up PMOS in an n-well on vdd_bias; and the PMOS mirror in its own n-well and ring.

The matched NMOS array is on top, in a substrate ring with a tie bar between every two rows.

Wiring
------

Each row of transistors has its source and drain tracks below it and its gate tracks above it, one
Metal2 track a net. The source and drain strips of the PCells are extended down in Metal1 and
dropped onto the track of their net by a via, and each gate is brought up in poly to a contact on
the track of its net. Every track runs right to one Metal3 column for its net, beside the cell.
Drawn so, a row can carry any mix of nets, and a wrong net in the tables shows up only in LVS.

The hold node is shielded. In each row that holds it, its track is the outermost one, between two
vss tracks, the landings of its plates lie between a vss track and the landing of the bottom plates,
and its column is the last one, between the vss column and a vss shield column. The switched nets
(enable, sample, off) have their columns at the far side from vbias.

Matching
--------

The output diode (32 units of 8 um by 25 um), the readout (one such unit) and the second device of
the beta multiplier (48 units of 10.24 um by 8 um) are interleaved in five rows. Each row is
symmetric about the centre of the array, and the rows above the centre row repeat those below it,
so the diode, the readout and the second device share one centroid. The readout unit sits at the
centre of the middle row with diode units on both sides. Every row ends in dummies on vss, and the
middle row is padded with dummies to the length of the others.

==========  ============  =============  ======================================
Row         diode units   second units   order (D diode, K second, R readout)
==========  ============  =============  ======================================
1, 2, 4, 5  7             10             K D K D K K D K D K D K K D K D K
3           4             8              K D K K D K R K D K K D K
==========  ============  =============  ======================================

The PMOS mirror is drawn as two units of 10 um by 20 um for each device, in the order
p1 p2 p2 p1, with a dummy on vdd_bias at each end. All units of a row have the same orientation.
The matched array and the mirror each have their own guard ring.

Netlist in the whole timer
--------------------------

signoff/timer.toml simulates the core from build/extracted/tick_core_merged.spice, which ``make
core-netlist`` writes: ``signoff extract`` gives Magic's extraction, and tick/reduce.py merges the
units of each transistor that share gate, bulk, length and the pair of source and drain nets into
one instance with their widths and junction terms summed (121 transistors as 23). The dummies, whose
four pins sit on one rail, are left out, and every wiring capacitance is kept. signoff checks that the
merged netlist is an extraction of the cell and holds Magic's wiring. On copies of the held-period
deck at typical and code 13, the merged netlist took 183 s of CPU for 45 ms where Magic's took 292 s,
and the settled ring period was 2.47459 ms against 2.47423 ms (+0.015 %), both from the extraction
of commit f647009 run with ngspice alone.

Results
-------

``signoff run signoff/core.toml --only drc,lvs,pex,spec,faults -v -j 2`` on commit 7e12e92:

==================================  ==================================================
Check                               Result
==================================  ==================================================
drc                                 no violation (kit deck, one thread)
lvs                                 29 devices and 7 ports match
tick_core.area_um2                  69988 (337.8 um by 207.2 um)
tick_core.wiring_fF                 4136, of which 1481 fF from vbias to vss
faults                              readout_gate_on_mid caught by lvs
==================================  ==================================================

The bias_start row is judged on the extracted core alone, with the ring's input (two diode-connected
sg13_hv_pmos of 10 um by 20 um) as the load, in benches/core_start.sp. The pedestal bench
(benches/core_pedestal.sp, no row) opens the hold with sample and turns the bias off 0.5 ms later,
when mid is pulled to vdd and vbias is clamped to vss, and prints the step of the held voltage. The
extracted figures are from the run above and ``signoff sim signoff/core.toml pedestal --corner C``,
the schematic ones from the same with --schematic, all on commit 7e12e92.

================================  ========  ========  ========
Figure                            slow      typical   fast
================================  ========  ========  ========
bias_start.error_pct, extracted   0.0049    0.0020    0.00095
bias_start.error_pct, schematic   0.0053    0.0001    0.00002
readout (nA), extracted           0.2505    0.3090    0.4020
readout (nA), schematic           0.2492    0.3075    0.4002
pedestal.step_uv, extracted       -6.9      2.4       16.8
pedestal.step_uv, schematic       -0.1      -0.1      0.1
================================  ========  ========  ========

The readout current is 0.5 % higher on the extracted core, because the 75 straight rppd segments
have 0.7 % less effective length than the schematic's bent resistor.

Most of the 1481 fF from vbias to vss is not wiring. The kit's Magic rules give every transistor's
gate area 87 aF/um2 and its gate edge 45 aF/um to the substrate (allpoly holds the transistor
types), about 1.08 pF for the 10332 um2 of diode and second device gates, on top of the gate
capacitance of the model, which is near 47 pF there. The readout adds 20 fF to the hold node in the
same way. The Metal2 tracks of vbias make up the rest.

Failures met
------------

One 81.6 um hold plate
  MIM.g allows at most 5625 um2 for each MIM device. The hold is two plates of 57.68 um.

Via pads under minimum area
  The via_stack pads alone broke M1.d (0.09 um2) at every gate contact and M3.d and M4.d at the
  capacitor landings. Each is now covered by a larger pad.

Bottom plates on one Metal5 plane
  A plane over all capacitors broke Slt.c.M5 (no Metal5 wider than 30 um without slits outside the
  MIM). A 2 um strap along the upper edges now joins the bottom plates.

NMOS far from a substrate tie
  In a ring round the whole matched array, 33 places were more than 20 um from a tie (LU.b). A tie
  bar now runs between every two rows.

Resistor pitch
  At 1.1 um, the segments broke Sal.b, EXTB.b, EXTB.c and pSD.b. The pitch is 1.35 um.

Held node coupled to mid and vbias
  With the tracks and columns in the order of their names, the hold track and column ran beside
  those of mid, foot, iring and vbias, and the hold plate 3 um from the mid plate. Extracted, the
  hold had 25.9 fF to mid and 16 fF to vbias, and the held voltage stepped by 1594 uV when enable
  fell at typical (pedestal deck on the layout of commit 9c5ac35), about 4 % of the readout current.
  The hold wiring is now shielded by vss, plates of different nets are 12 um apart, and the step is
  2.4 uV.

Drawn resistor floating at turn-on
  While the foot is open, the 78 segments float, and in the core start-up bench ngspice stopped
  with a time step too small inside one segment at the turn-on. The benches of the drawn core set
  rshunt to 1e18 ohm (under 1 fA in all).

Operating point of the bias on the drawn core
  On the extracted core, the operating points of bias_loop and bias_tc at some corners and
  temperatures fall into a state with vbias at 13 to 28 mV after gmin and source stepping fail and
  ngspice's transient fallback ends. The schematic does the same once the output diode or the
  second device is split into its drawn units, so it comes from the Newton path and not from a
  layout fault. Which points fail changed with every nodeset and gmin tried.

Layout drawn in two copies at once
  The kit's PCell library writes each module to $TMPDIR/MODULE_pre.py, loads it and deletes it, so
  two KLayout runs on one TMPDIR can delete each other's file. In the CI run of commit 3f945e7 the
  builds of two planted faults drew tick_core together, and one stopped with FileNotFoundError for
  /tmp/via_stack_code_pre.py and "no PCell rppd"; with four copies of the project drawing at once,
  3 of 12 runs failed so. Each KLayout run of the Makefile now has a temporary folder of its own, and
  20 of 20 such runs passed with the same geometry (KLayout's LayoutDiff).
