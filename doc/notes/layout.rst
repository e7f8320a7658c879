tick_core layout notes
======================

tick_bias and tick_hold are drawn as one cell, tick_core, by layout/tick_core.py. The script places
the kit's PCells from the SG13_dev library (nmosHV, pmosHV, rppd, rhigh, cmim and via_stack) and
draws the wires and ties with plain shapes. ``make layout`` writes build/gds/tick_core.gds, which is
never committed. Every size is in the tables at the top of the script and must agree with
spice/tick_core.spice, which LVS checks.

spice/tick_core.spice repeats the devices of tick_bias and tick_hold rather than instantiating them,
so an inner net has one name in the schematic and in the extracted netlist (xcore.hold, xcore.pgate).
signoff rewrites xcore.xhold.hold into the extracted xcore.xhold_hold only in plain decks. In a
command bench that includes $SIGNOFF_NETLIST, v(xcore.xhold.hold) was not found on the extracted core
(probe experiment on an instantiating copy of the schematic, ``signoff sim`` at typical), while
v(xcore.hold) reads the held voltage in both. tests/test_core.py checks that tick_core.spice repeats
both blocks with the same sizes and nets.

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

The hold capacitor (two 57.68 um plates), the 25.8 um plate of mid and the 8 um plate of arm lie over
the resistor array on Metal5 and TopMetal1. A Metal5 strap along their upper edges joins the bottom
plates to vss, and each top plate reaches a landing above the array through a TopMetal1 tab.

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

Results
-------

``signoff run signoff/core.toml --only drc,lvs,pex,spec,faults -j 2`` on commit 670be9b:

==================================  ==================================================
Check                               Result
==================================  ==================================================
drc                                 no violation (kit deck, one thread)
lvs                                 29 devices and 7 ports match
tick_core.area_um2                  69242 (336.8 um by 205.6 um)
tick_core.wiring_fF                 4056, of which 1460 fF from vbias to vss
faults                              readout_gate_on_mid caught by lvs
==================================  ==================================================

The bias_start row, judged on the extracted core alone with the ring's input (two diode-connected
sg13_hv_pmos of 10 um by 20 um) as the load, benches/core_start.sp, same run:

================================  ========  ========  ========
Figure                            slow      typical   fast
================================  ========  ========  ========
bias_start.error_pct, extracted   0.034     0.0017    0.00095
bias_start.error_pct, schematic   0.0053    0.0001    0.00002
readout (nA), extracted           0.2505    0.3090    0.4020
readout (nA), schematic           0.2492    0.3075    0.4002
off current (pA), extracted       0.129     0.338     5.67
off current (pA), schematic       0.087     0.271     5.25
================================  ========  ========  ========

Most of the 1460 fF from vbias to vss is not wiring. The kit's Magic rules give every transistor's
gate area 87 aF/um2 and its gate edge 45 aF/um to the substrate (allpoly holds the transistor
types), about 1.08 pF for the 10332 um2 of diode and second device gates, on top of the gate
capacitance of the model, which is near 47 pF there. The readout adds 20 fF to the hold node in the
same way. The Metal2 tracks of vbias make up the rest.

The schematic row is ``signoff sim signoff/core.toml bias_start --corner C --schematic`` on the same
commit. The readout current is 0.5 % higher on the extracted core, because the 75 straight rppd
segments have 0.7 % less effective length than the schematic's bent resistor.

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

Drawn resistor floating at turn-on
  While the foot is open, the 78 segments float, and in the core start-up bench ngspice stopped
  with a time step too small inside one segment at the turn-on. The bench sets rshunt to 1e18 ohm
  (under 1 fA in all).

Operating point of the bias on the drawn core
  On the extracted core, the operating points of bias_loop and bias_tc at some corners and
  temperatures fall into the loop's zero-current state (vbias 13 to 28 mV) after gmin and source
  stepping fail, where the schematic converges. The schematic does the same once the output diode
  or the second device is split into its drawn units, so it comes from the Newton path and not from
  a layout fault. A nodeset on the resistor's source end (40 mV) brings bias_loop back at all three
  corners.
