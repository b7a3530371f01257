=============================
LNA design failures and fixes
=============================

Each note below is a failure met while the first cut was built, with its cause
and the fix. Figures come from the schematic, in ``signoff sim`` runs of the
named bench and corner.

1. Cell 1 load noise
====================

With a full PMOS load the noise figure was 5.88 dB at tt (noise bench). The
PMOS had been widened to keep VBP above the OTA's output floor at ss_cold, and
its transconductance reached 40 mS against the driver's 44 mS, so the load
made 28 % of the output noise and the driver 18 %. The load of cell 1 was
split: 10 PMOS fingers at VBP carry 1.5 mA, and an rppd of about 90 ohm from
VDD carries the rest, with a noise current of 4kT/R. The driver went to 80
fingers (8 mA). The noise figure became 4.3 dB at tt.

2. VBP below the OTA range
==========================

The first load, 8 fingers of 6 um for 24 driver fingers of 4 um, needed
VBP = 0.195 V at ss_cold, under the 0.25 V floor of the OTA output. The load
width was doubled (16 fingers in cells 2 to 4, 2 in the replica), which put
VBP at 0.32 V. The margin to the floor is 72 mV there, short of the 0.1 V
that the operating-point table asks for. This is listed in signoff/pending.

3. Band tilt of the first cells
===============================

With 4 um driver fingers (25 uA/um, fT near 26 GHz) S21 at tt fell from 27 dB
at 2.4 GHz to 18 dB at 5 GHz. The unit finger was halved to 2 um, which raised
VBN to 0.70 V and the drivers' fT to about 40 GHz, and the tilt fell to 4 dB.

4. OTA offset
=============

The first OTA left REP 15 to 25 mV above the VDD/2 reference (1.2 to 2.1 % of
VDD), because the mirror's VSG (0.91 V) was far from VDD - VBP, so the two
mirror halves ran at different VDS. The mirror was resized to 8/1 um, whose
VSG is close to VDD - VBP, and REP now sits within 0.21 % of VDD of VDD/2.

5. IIP3 on the transistors
==========================

The two-tone bench (twotone) gave -19.7 dBm at ss_cold with 22.5 dB of gain,
against -15 dBm. IM3 referred to the input grew at every cell, and the output
intercept stayed near +1 to +3 dBm whatever the drivers' overdrive or the
buffer's size. Four changes brought it to -14.97 dBm: cells 2 to 4 tie 12 of
their 16 load fingers to the drain above 8 MHz, so their gain is a ratio of
transconductances; the buffer sink is driven from cell 4's gate, which makes
the follower push-pull; cell 4 is two lna_cell instances; IBIAS is half
constant and half proportional to absolute temperature. The match was then
tuned again for S11 and the band edge. The figure was then 0.03 dB inside
the limit; the rebalanced cells of note 13 brought it to -14.77 dBm.

Two other fixes were tried and dropped. An AC-coupled 120 ohm rppd load on
cells 2 to 4 gave an output intercept 5.5 dB lower than the diode-tied load
(-21.9 dBm at 19.2 dB of gain). Source degeneration with a bypass capacitor in
cells 2 to 4 gave -17.5 dBm at 16.3 dB.

6. Noise output with spaces in names
====================================

The noise bench's data could not be read: the kit's rppd model (r3_cmc, a
Verilog-A device) names its noise sources with spaces (``nr1_body 1/f noise``),
so the header of ngspice's wrdata file has more words than columns. The reader
in rfmeas rejoins such names, and the noise module checks that the device
shares add up to the total within 1 %.

7. S-parameter sweep short of 20 GHz
====================================

``sp dec 20 1e8 2e10`` stops at 19.95 GHz in ngspice 45, so K and B1 could not
be judged up to 20 GHz and rfmeas refused the file. The bench sweeps
``sp lin 200 1e8 2e10``, which holds 1, 2.4, 5 and 20 GHz exactly.

8. Loop bench could not open the loop
=====================================

The OTA output, the VBP decoupling and the replica load gate are one node
inside lna_replica, and a deck cannot reach inside a subcircuit. The loop
bench holds copies of lna_core and lna_replica written by benches/make_loop.py,
in which the OTA output devices drive their own port. The bench's post step
fails when the copies no longer match spice/.

9. Enable settling
==================

The enable bench gave 1.5 to 2.3 us against 1 us. Below the corner of each
load filter the loads are current sources, so every drain has a gain of 7 to
9 at low frequency, and that gain multiplies the R_G times Cc constant of the
next gate to about 0.4 us. At enable each coupling capacitor has to take about
1 V through its 10 k, and D1 falls over 0.5 us behind the 12 pF series
capacitor of the match, which rang down the chain. Three changes brought the
settling to 0.27 to 0.48 us: in every cell an RC window of about 0.7 us ties
the driver gate to VBN and, in cells 2 to 4, the diode-load gate to VBP; VBN
comes from a four-finger diode fed with a cascoded 4.1 times copy of IBIAS
(0.34 kohm instead of 1.35 kohm); the OTA tail has four more fingers during
the first 0.25 us. The cost is 1.4 mW at tt and 0.17 dB of S21 at the slow
corners.

10. Operating point lost on mismatch draws
==========================================

With the cascoded bias copy, 2 to 6 of the 100 mismatch draws at ss_cold found
no operating point (gmin and source stepping both failed). The runs carry
rshunt=1e10, 10 Gohm from every node to ground, and every draw now converges.
The mismatch bench also stops on a draw whose replica is off mid-rail.

11. Leakage path when disabled
==============================

rshunt then showed a path that the simulator had hidden. Disabled, the
replica is off at both ends and REP floats; pulled low, it turned on the
start-up clamp from the lifted VBP to ground, and VBP sat 61 mV below VDD at
ss_cold. A PMOS now ties REP to VDD while ENI is low.

12. Start-up window after a short dropout
=========================================

The start-up timers of the cells and of the OTA tail emptied only through
their 300 k. With EN low for 200 ns the timers stayed past their trip points,
the windows did not open again, and settling took 1.73 us at tt. A first fix
gated the reset from VBP against VBN and ENI; it conducted at enable too, since
VBP is still high then, and shut every window at once (1.6 to 2.0 us). ENB is
now a port of the cells and of the replica, and an NMOS on ENB empties each
timer. Settling after the dropout is 0.25 to 0.44 us.

13. Cell 3 overloaded
=====================

With cell 4 built from two full cells, cell 3 drove two cell inputs and the
buffer sink gate and lost 2.1 dB at 5 GHz at tt (stages bench), while cell 2
gained 0.8 dB. lna_cell was halved to a 1.2 mA unit, and cells 2, 3 and 4 are
now two, three and three instances, the same current in all. Cell 3 gives
-0.36 dB at 5 GHz, and the margins of IIP3 and the noise figure grew by 0.2
and 0.09 dB at their worst corners.

14. Tail boost on the shared window
===================================

When the nine start-up timers of the cells were merged into one in lna_pdown,
the OTA tail boost was tried on the same window (SX) in place of its own
timer. Settling grew from 274 to 1299 ns at tt and from 250 to 811 ns at
ff_cold (ss_cold gave 428 ns, whose window is the longest). With five tail
fingers the OTA holds REP about 35 mV above its final value, and with the
boost ending together with the bypass the drains had to follow that step
through the slow gate and load filters. The boost keeps its own 0.25 us timer
in lna_replica, so REP is final long before XMGS and XMAS let go. The trial
figures come from the schematic, in ngspice runs of the enable bench's deck as
written by ``signoff sim``, with the trial replica in place.

15. Noise source at 317 K
=========================

The noise bench held its source resistor at ``temp=16.85``. ngspice 45 takes
a resistor's instance temperature as 300.15 K plus that value, at every
circuit temperature, so the source sat at 317 K and every noise figure read
0.25 to 0.28 dB low (4.38 against 4.63 dB at tt on the first cut). The source
and the load are now silent, the noise factor is F = 1 + inoise^2 / (4 k 290 K
Rs) with inoise referred to the source voltage, and the noisepad bench runs a
matched 6 dB pad of ideal resistors through the same measurement at every
corner against F = 1 + (L - 1) T / 290 K (row noise_pad).

16. DC model on the signal path
===============================

The first cut ran its drivers, loads, follower and sink on the DC-fitted
model. With the kit's RF model (rfmode=1), cell 1 as sixteen instances of
five fingers and no other change, the first cut gave the figures below (sparam
and noise decks, schematic, noise against the silent 290 K source).

.. list-table::
   :header-rows: 1

   * - Figure
     - DC model, tt / ss_hot
     - RF model, tt / ss_hot
   * - S21, lowest from 1 to 5 GHz (dB)
     - 14.95 / 12.78
     - 13.04 / 10.89
   * - S21 at 2.4 GHz (dB)
     - 18.34 / 16.42
     - 19.77 / 17.74
   * - NF at 2.4 GHz (dB)
     - 4.63 / 5.64
     - 5.18 / 6.22

The RF model's gate charge slowed every cell, and its gate resistance and
channel noise raised the noise figure over the limit. The chain was
re-centred on the RF model, as note 17 gives.

17. Re-centring on the RF model
===============================

The steps below were taken in order, each on top of the one before, on scratch
copies of the schematic. The figures come from one deck that ran the sparam
and noise benches' circuits together at each corner (``signoff sim``), except
the last row's.

.. list-table::
   :header-rows: 1

   * - Step
     - S21 lowest, tt / ss_hot (dB)
     - S21 at 2.4 GHz, ss_cold (dB)
     - NF, tt / ss_hot (dB)
     - S11 worst (dB)
   * - RF model on the signal path (note 16)
     - 13.04 / 10.89
     - 19.14
     - 5.18 / 6.22
     - -8.40
   * - 400 ohm of rppd between CPA and the diode-load gate in cells 2 to 4
     - 16.87 / 14.91
     - 21.14
     - 5.38 / 6.46
     - -8.32
   * - Cell 1's PMOS at 3 mA with its gate AC-coupled to the input, XRL
       120 ohm, R1 80 ohm, L1 6 nH, L2 1.3 nH
     - 15.00 / 13.29
     - 23.66
     - 4.07 / 4.91
     - -5.66
   * - Shunt feedback of 0.4 to 1.5 kohm around cell 1, with the later
       cells' loads diode-tied
     - 12.09 to 14.80 / 11.53 to 13.88
     - not run
     - 4.80 to 7.28 / 5.70 to 8.19
     - -6.91 to -7.88 (tt and ss_hot)
   * - No feedback; cell 2 on a split load, cells 3 and 4 diode-loaded with
       800 ohm of peaking; the match refitted with its shunt branch on the gate
     - 16.89 / 15.11
     - 21.66
     - 4.34 / 5.29
     - -8.17
   * - IBIAS proportional to absolute temperature (100 uA at 27 C) in place of
       half constant and half proportional (slow corners only)
     - not run / 15.66
     - 20.90
     - not run / 5.24
     - -8.03 (slow corners)
   * - Peaking of 800 ohm in cell 2 and 600 ohm in cells 3 and 4; cell 1's
       PMOS as four instances; the match refitted; cell 1's gate resistor of
       note 20 (the design, ``signoff run signoff/lna.toml`` on a clean clone)
     - 17.35 / 16.17
     - 21.00
     - 4.24 / 5.11
     - -8.17

The feedback steps were dropped: the feedback resistor took the input's real
part, but cells 2 and 3 then carried up to 37 % of the noise and the noise
figure rose by 0.6 to 3 dB. Without the PMOS's gate on the input, the noise
figure at ss_hot stayed at 6.2 to 6.5 dB whatever the match. The match values
come from a fit of its five elements, with Q = 10 inductors, to the core's
S-parameters at the four corners (S11 at most -8 dB, the noise figure from
each element's noise and the core's scaled by the gate voltage, S21 lowest
and its spread); the fitted match was then checked in the full decks. The
gain spread (S21 at 2.4 GHz at ss_cold less the lowest S21 at ss_hot) came
from 10.4 dB to 4.8 dB, short of its 4 dB target: at ss_cold, S21 at 2.4 GHz
still sits 6.0 dB over its value at 5 GHz, because the slow cells lose
bandwidth faster than the peaking of cells 3 and 4 restores it.

18. IIP3 on the transistors
===========================

After the re-centring the two-tone bench gives an IIP3 of -18.72 dBm at
ss_cold and -16.89 dBm at ss_hot against -15 dBm (``signoff run
signoff/lna.toml`` on a clean clone), where the first cut had given
-14.77 dBm. The output intercept is +1.8 dBm at ss_cold, short of its +4 dBm
target. Taking the intercept at every stage's node in the same transient, on
the design before its last match refit (-18.86 dBm), showed where the
third-order products arise, as an input-referred intercept that falls stage
by stage (ss_cold): -8.1 dBm at the gate of cell 1, -10.6 at
D1, -13.6 at D2, -16.9 at D3 and -18.8 dBm at D4. Cells 3 and 4 make two
thirds of the products, with an input intercept near +6.5 dBm each, and the
gate node and cell 1 make a sixth. The PMOS of cell 1, with its gate on the
input, is the cause of the front-end part: without it the intercept at D1 was
6.6 dB higher, but the noise figure at ss_hot was 6.3 dB. Three attempts were
made on scratch copies, each measured with the twotone bench at ss_cold; each
has its record, with what was changed, its figures and why it fell short:
doc/iip3_attempts/output_stages.rst (the buffer's current, cell 4's
instances and split loads on cells 3 and 4), doc/iip3_attempts/overdrive.rst
(higher overdrive in cells 3 and 4) and doc/iip3_attempts/front_end.rst (a
divided drive of the PMOS gate, a lower-Q match and less peaking in cell 2).
The best of them gave -15.9 dBm with the noise figure over its limit, and
-17.6 dBm within it.

The intercept is the output intercept of about +2 dBm less the gain at
2.4 GHz and ss_cold, 20.5 dB, which the lowest S21 of 15.0 dB at the band
edge and the 6 dB that the chain stands above it at 2.4 GHz fix. Reaching
-15 dBm would need 3.7 dB less gain at 2.4 GHz with the band edge held, or a
more linear front end that keeps the PMOS's share of the noise figure, and
neither was found within the noise limit. The rows iip3_transistors (own) and iip3 (on the model) stand in
signoff/pending with this analysis.

19. Power bench stopped at its first step
=========================================

With the RF model on the signal path the power bench stopped at 1 ps with
'timestep too small' at the supply feed node (fdd), from an enabled
operating point. A first step of 2 ps with a 0.1 ns limit runs through.

20. Enable settling after the match was refitted
================================================

With the match's shunt branch on the gate, RFG carries 41 pF (C1 and C2) to
VSS and RFIN, and cell 1's gate resistor of 10 k gave it a time constant of
0.4 us. VBN was still creeping by 7 mV when the start-up window closed, RFG
followed it slowly and D1, at a gain of about three, left its 1 % band only
1.14 us after enable at ss_hot (enable row of ``signoff run
signoff/lna.toml`` on a clean clone). The gate resistor is now 5 k. Settling is 0.47 to 0.72 us, and the noise figure at
ss_hot rose by 0.03 dB.

21. Planted OTA fault no longer caught
======================================

After the re-centring, the planted fault ota_inputs_swapped left the tone
row at 21.9 dB at tt, and signoff reported it as not caught. The tone bench
starts from an operating point, and Newton's method found the loop's unstable
balance, where REP sits at VDD/2; 16 ns of transient is far too short for a
loop of some 40 MHz to leave it. From the disabled state the enable bench
shows the fault plainly: VBP runs to 0.78 V, REP and every cell drain fall to
8 mV, and rep_err_pct is -49 % at tt. The replica's final value after enable
is now a row (replica_mid, within 1 % of VDD of VDD/2), and the fault is
aimed at it.

22. VBP margin
==============

At the slow corners VBP sits 89 mV (ss_cold) and 61 mV (ss_hot) above the
0.25 V floor of the OTA's output range, short of the 0.1 V of the plan,
because the loads need 0.73 to 0.76 V of VSG there. A trial on a scratch copy
widened every load finger from 6 to 8 um, in the cells and in the replica
alike. VBP then kept 121 and 107 mV of margin, but the lowest S21 fell from
15.03 to 13.32 dB (ss_cold), the noise figure at ss_hot rose from 5.11 to
5.33 dB, and S11 rose to -7.54 dB at ff_cold, which would need the match
refitted (sparam and noise decks and the bias bench, ``signoff sim``). The
noise-figure margin was judged worth more than the 0.1 V of the plan, so the
fingers stay at 6 um and the row stands in signoff/pending. The OTA tail,
one unit finger from VBN, also stays below its saturation voltage at three
corners; a wider pair, which would raise the tail node, cost phase margin on
the first cut (49 degrees at ff_cold).

23. Targets of the re-centring
==============================

The re-centring aimed at the targets below, which leave room for the layout
and the model inside the specification's limits. Figures are from ``signoff
run signoff/lna.toml`` of 2026-12-24 on a clean clone; the best figures seen
on the way come from the scratch runs of notes 17, 18 and 22.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - Design
     - Best seen, and at what cost
   * - S21, lowest from 1 to 5 GHz
     - >= 13 dB
     - 15.03 dB, met
     -
   * - NF at 2.4 GHz, ss_hot
     - <= 5.0 dB
     - 5.11 dB, missed
     - 4.95 dB with S11 at -7.42 dB (cell 1's PMOS split, match not refitted)
   * - NF at 2.4 GHz, tt
     - <= 4.5 dB
     - 4.24 dB, met
     -
   * - S11, 1 to 5 GHz
     - <= -8 dB
     - -8.17 dB, met
     -
   * - S21 at 2.4 GHz, ss_cold, less the lowest S21 at ss_hot
     - <= 4 dB
     - 4.83 dB, missed
     - the design's, among the decks that were run
   * - Output intercept at ss_cold
     - >= +4 dBm
     - +1.8 dBm, missed
     - +4.9 dBm with the buffer at 7 mA, at -18.7 dBm of IIP3 (note 18)
   * - IIP3 on the transistors, ss_cold and ss_hot
     - >= -14 dBm
     - -18.72 and -16.89 dBm, missed
     - -15.9 dBm with the noise figure over its limit (note 18)
   * - Supply power at tt
     - <= 27 mW
     - 27.0 mW, met
     -

The noise figure, the spread and the intercept pull against one another
through the gain at 2.4 GHz: less gain there lowers the spread and raises
IIP3, and costs noise figure, as the steps of notes 17, 18 and 22 show.

24. Drawn shapes off the grid
=============================

The first drawing of the core failed the kit deck's off-grid check. Shape
edges were computed from the PCells' boxes and from half widths, and some of
them fell between the points of the kit's 5 nm grid. Every coordinate that
layout/lna_core.py draws or places now passes through its grid() function,
and the kit deck finds no off-grid edge (drc check of ``signoff run
signoff/lna_core.toml``).

25. DRC errors of the first drawing
===================================

The kit deck flagged four more kinds of error on the first drawing, each fixed
in the script and checked by the drc item of ``signoff run
signoff/lna_core.toml``:

- a Metal1 notch where the guard ring's four tap PCells meet; Metal1 bands now
  run over the whole of each side of the ring;
- a gap between a device's tap and its source bar narrower than the Metal1
  space; where source and bulk are one net, a Metal1 band now joins the two;
- the Metal2 and Metal3 end-of-line enclosure of Via2 on the supplies' three
  cuts; each vertical now runs 0.15 um beyond its outer cuts;
- the Metal1 minimum area (M1.d) of small landing pads; pads now enclose their
  cuts by 0.05 um or more at 0.70 um square.

26. LVS without the blocks' subcircuits
=======================================

The drawn core is one flat cell, but the schematic of lna_core is a
hierarchy. LVS could not be run until every block under lna_core was listed in
the configuration's library with an empty layout, so that signoff reads its
subcircuit from spice/ and flattens the schematic. It then matched uniquely:
129 devices and 58 nets (lvs item of ``signoff run signoff/lna_core.toml``).

27. RF model lost on unnamed nets
=================================

The extracted netlist first gave rfmode=1 to fewer fingers than the
schematic's RF instances hold: fingers on the local nets of the repeated cells
(the load gate of each cell, for one), which had no name in the layout, came
out without it. Each such net now
carries a text label with its flat schematic name (xcell2a_pga and the like),
and the extraction gives rfmode=1 to 340 fingers: 100 in cell 1, 20 in each of
the eight instances of cells 2 to 4 and 80 in the buffer, as the schematic has.
The labels also let the benches probe the replica's output as
v(xdut.xcore.xrep_rep) on the extracted core.

28. MIM capacitors over the kit's largest plate
===============================================

The supply decoupling (XCDD), the output decoupling (XCDO), the replica's
capacitor (XCP) and the buffer's coupling capacitor (XCO) were each larger than
the kit's largest MIM plate (MIM.g, 5625 um^2). Each is now split into equal
parallel plates in the schematic and in the drawing, XCDD into four of
70.7 um, XCDO into two of 63.2 um, XCP into two of 57.7 um and XCO into two of
63.2 um, so that LVS compares one drawn device with one schematic instance.

29. Simulation time of the extracted core
=========================================

The extracted core is a matrix of 15648 equations: each of its 340 RF
fingers is one instance of the kit's NQS transistor model, where the schematic
had one instance for each multi-finger device. With ngspice's default Sparse
1.3 solver the core bench took 155 s at tt, 152 s of it in reordering the
matrix for the AC point, and the sparam bench 2.5 to 5.5 minutes a corner.
The option klu in [spice] of both configurations selects KLU: the core bench
then takes 9 s and prints the same gain to six digits (22.5071 dB), the
sparam bench 14 s at tt with the same figures to four digits, and a mismatch
sample about 23 s at ss_cold (``signoff sim`` of the core, sparam and
mismatch benches, extracted).

The two-tone bench still took longer than the 20 minutes it was given: at
ss_cold on the extracted core it had not finished after 20 minutes at a
largest step of 2 ps. At 5 ps it took 8.4 minutes (on two threads) and gave
-19.46 dBm. On the schematic at ss_cold the two steps gave -18.159 and
-18.162 dBm, and 8 ps gave -18.167 dBm (ngspice runs of the bench's deck at
each step, measured with rfmeas.iip3), so the bench now steps at 5 ps and
has 30 minutes.

30. Benches that probed the extracted name only
===============================================

With the replica's output probed as v(xdut.xcore.xrep_rep), the flat name of
note 27, the power, enable, bias and mismatch benches failed on the schematic
(``signoff sim signoff/lna.toml ... --schematic``: no such vector), where the
net was xdut.xcore.xrep.rep, so the schematic figures that the datasheet
shows beside the extracted ones could not be made. REP is now a port of
lna_replica, tied in lna_core to a net named XREP_REP, the same name as the
drawn label; the benches probe one name on both views, and both runs give
their figures (bias bench at tt: drain_rep 0.0104 % on the schematic,
0.0304 % extracted).

31. Block decks that left out the later stages
==============================================

The model's first block decks loaded each cell with the next two stages
alone. At tt the gain from RFG to G2 was then 14.83 dB, where a deck of the
whole chain built from the same blocks gave 13.71 dB and the extracted chain
13.50 dB. The later stages feed back to the earlier ones through the shared
VDD, whose on-core decoupling has 5 ohm of damping in series, and through
VBN and VBP. Each block deck now holds every
stage after the one it measures, so that this feedback is in the fit, and
the model then gave 23.46 dB of S21 at 2.4 GHz at tt against 22.68 dB on the
extracted chain (model bench, ``signoff sim`` of a scratch copy of the
configuration at tt). What remains is the supply ripple that the earlier
stages make and the later stages see, which no block deck driven at its own
input holds.

32. Wiring capacitance taken to ground
======================================

The block decks first put the whole extracted capacitance of each net to
ground. The load gate of every cell (PGA) is tied to the drain above 8 MHz
through RPK and CPA, and capacitance from PGA to ground weakens that tie, so
the cells gained more than on the extracted core; RFG to D1 (14 fF) and other
couplings lost their Miller effect. The decks now keep each extracted
capacitor between its two nets: inside each instance's copy of its cell where
the other end is one of its own nets or ports, at the top of the deck between
two of its nets, and to ground only where the other end is not in the deck.

33. Run time of the model bench
===============================

The single tones of the cubic fit ran 20 ns at 2 ps a step, about 4 minutes
each on decks that hold every later stage, so eight tones took half an hour
at one corner. At 5 ps over 10 ns, measured over the last 12 periods, cell
1's gain at tt moved by 1e-4 and a tone took about a minute. The transistors'
two-tone run at the slow corners is started first and runs beside the fit.
The noise deck of the fit needs ``.options sparse``, because ngspice 45 does
not run .noise with KLU.

34. The model's IIP3 at ss_cold
===============================

The model bench of 2026-12-24 (``signoff sim signoff/lna.toml model``, all
four corners, extracted core) gave the model's IIP3 1.20 dB above the
transistors' two-tone figure at ss_cold (-18.26 against -19.45 dBm), over the
1 dB of the row model_iip3, and 0.08 dB at ss_hot; the model's S21 at 2.4 GHz
was within 0.78 to 0.81 dB of the extracted chain at every corner. The cubic
terms come from the compression of one tone at one and two times the swing of
each stage in the chain. Two tones 10 MHz apart also move VDD, VBN and VBP at
10 MHz through the damped decoupling and the bias filters, and that envelope
remixes into the third-order products; one tone makes no such envelope, so
the fit would miss it. That cause is the likely one, and not yet shown: this
is the first fit, and the row stays in signoff/pending with this figure.

35. Two drawings at once
========================

The first clean-clone run with two planted faults that both rebuild the core
(``build = "make layout"``) failed the fault check: signoff built them in
parallel, and the kit's PyCell library, which writes each preprocessed module
to one fixed name in the temporary folder and deletes it after loading,
deleted a file that the other drawing still needed (FileNotFoundError for
via_stack_code_pre.py, build.log of ota_inputs_swapped). Its spec check had
passed with every row met but the listed ones. layout/lna_core.py now gives
the library a temporary folder of its own for each run; two ``make layout``
at once then both wrote the core, and the clean-clone run of 9934500 caught
both planted faults (faults 2 of 2, 612 s).

36. The model's IIP3 at ss_cold, second fit
===========================================

The cause that note 34 named was not the one. Re-fitting the stored single
tones of that run (the ss_cold folder of the model bench of 2026-12-24) with
complex gains, output phasor over input phasor, showed the gap. Cell 1's gain
turns by 0.76 degrees between 8 and 16 mV at its gate, and its magnitude
rises a little: the fit of magnitudes read that as an expansion, a3/a1 =
+30 per V^2, which cancelled part of the compression of the later cells. In
complex form its ratio (a3 + j b3)/a1 is 29 - 91j per V^2, mostly in
quadrature, and a quadrature term adds in power to the others instead of
cancelling them. That re-fit put the model at -18.52 dBm, 0.93 dB from the
transistors.

Two more gaps were in the drive of the tone decks. Each cell's tones came
from an ideal source at its gate, so its gate never saw the source impedance
that it has in the chain (the match before cell 1, the PMOS load of the
previous cell before the others), nor the previous block's second harmonic.
Cell 1 driven through the match gives 48 - 86j per V^2, cell 4 driven by
cell 3 gives -3.6 - 3.3j against -2.8 - 1.3j from an ideal source. And the
match had no cubic term, though cell 1's gate hangs on it: -2.6 - 27j per V^2
from RFIN to RFG.

The fix: model/lna.va has a quadrature cubic term b3 for every stage,
(b3/w3) d(x^3)/dt with w3 at 2.4 GHz; the fit takes complex gains; and each
stage's tones come from the deck that starts one stage upstream (the match's
own deck for the match and cell 1). tests/test_fit.py gives a block of known
a3 and b3 back, and shows that magnitudes alone lose b3. The model bench at
ss_cold (``signoff sim signoff/lna.toml model --corner ss_cold``, 2026-12-24,
run folder build/signoff/m5) gave the model -20.00 dBm against the extracted
transistors' -19.45 dBm, 0.54 dB apart, within the 1 dB of model_iip3. Its
S21 stayed 0.78 dB from the extracted chain.
The two tones of each deck and the .noise run now go beside the other runs;
the bench took 10.7 minutes at ss_hot, where the transistors' two tones set
its length, and 5.7 minutes at tt (the same ``signoff sim`` at those corners,
run folders build/signoff/m6 and m7), against 18 minutes at ss_cold before.
At ss_hot the model gave -17.83 dBm against the transistors' -17.69 dBm.

The sweep of the fitted model over the band (doc/plots.py, parameters of the
clean-clone CI run of 605047c) then stalled at 4 GHz at ss_cold, timestep too
small at cell 4's nonlinearity, where the bare d/dt of x^3 was taken. Cell
4's stage has a zero and no pole, so its output held the second derivative
of that cube, and the buffer's stage took the derivative of that again. The
derivative now goes
through a pole at 1 THz, (x^3 - c)/tau with c = x^3/(1 + s tau), 0.14
degrees at 2.4 GHz. The sweep ran at every corner and frequency, within
0.01 dB of that run at 2.4 GHz, and tests/test_model.py runs the fitted
ss_cold parameters (tests/cases/model_fitted_ss_cold.json) at 4 GHz.

37. VBP margin and OTA tail, further trials
===========================================

Both rows of note 22 come from one headroom. The pair's inputs sit at VDD/2,
0.54 V at the slow corners, so TAIL is only about 0.1 V above ground, while
the unit tail finger from VBN needs 0.26 to 0.30 V of VDS at ss_hot. A tail
of lower density needs about 0.14 V, but the pair then needs about 0.15 V of
its own, so the output device XMIN stays saturated only with VBP at 0.35 V
or more, and VBP is set by the VSG that the loads need. The two rows can only
be met together. Ten trials were run on schematic copies of the tree at
605047c (``signoff sim signoff/lna.toml BENCH --corner X --schematic``,
2026-12-24). Their margins are listed below in mV, at tt, ss_cold and ss_hot.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change
     - vbp_margin
     - ota_saturation
     - Outcome
   * - A1
     - OTA alone: a 16-finger tail from a local leg of low density (one VBN
       finger into a PMOS mirror into a 16-finger diode), pair 40u/1u
     - 258, 89, 62
     - 101, 70, -55
     - tail saturated, but XMIN drops out at ss_hot with VBP still at 0.31 V
   * - A2
     - loads alone: an rppd from VDD to every drain (6 k in the replica,
       1.5 k in each cell instance), cell 1 with 30 load fingers
     - 311, 138, 105
     - -29, -75, -125
     - VBP met, the OTA not
   * - A3
     - A2 with the OTA of A1 at 25 uA a side
     - 312, 140, 107
     - 136, 99, -32
     - XMIN out of saturation at ss_hot, tail starved to 28 uA
   * - A4
     - A3 with a 20u/0.5u pair and the leg mirror at 3/4
     - 311, 139, 106
     - 126, 49, 17
     - both met, but S11 -6.75 dB at ss_hot, over -7 dB, from cell 1's
       extra load fingers on the input
   * - A5, A6
     - A4 with cell 1 as drawn; A6 with a 16u/0.5u pair
     - 312, 139, 106
     - 126, 49, 17 (A6: 113, 39, 28)
     - both met, but cell 1's drain window fell to 0.106 V at ss_hot and
       the gain at 2.4 GHz rose 1.9 dB at ss_cold
   * - A7
     - A5 with 139 k from cell 1's load gate to ground, 13 % below VBP
     - 310, 138, 105
     - 129, 52, 15
     - every row met, but IIP3 on the transistors -20.03 dBm at ss_cold
       against -18.16 dBm, from 2.3 dB more gain
   * - A9
     - A7 with 7 um load fingers and shunts of 10.8 k (replica) and 2.7 k
       (each cell 2 to 4 instance)
     - 305, 130, 108
     - 129, 51, 18
     - every row met
   * - A10
     - A9 with 7.5 um fingers and shunts of 13.5 k and 3.4 k
     - 308, 132, 114
     - 129, 52, 24
     - every row met

A8 was a partial run between A7 and A9. A9 meets both rows at every corner
on the schematic, with 408 and 214 mV at ff_cold, a loop phase margin of 83
to 93 degrees and enable settling of 788 ns at ss_cold. It costs 0.5 dB of
IIP3 at ss_cold (-18.66 against -18.16 dBm on the transistors; ss_hot gains
0.3 dB, -15.98 against -16.27 dBm), 0.64 dB of the lowest S21 (15.71 against
16.35 dB at ss_hot) and 0.36 mW (27.36 mW at tt), and it leaves the noise
figure at 5.05 dB at ss_hot. A10 loses 0.18 dB of IIP3 but 1.2 dB of the
lowest S21 and 0.08 dB of noise figure. The margins at ss_hot are thin, 8 mV
over the VBP limit and 18 mV of saturation, and the 0.5 um pair has a quarter
of the gate area, so about twice the offset. Neither trial is built: it would
redraw the replica, the OTA and every cell load in the core, and every figure
of the datasheet would have to be taken again on the extracted core. Both
rows stay in signoff/pending with A9 as the candidate.

38. Run time of CI
==================

The clean-clone CI run of 605047c took 38 minutes, 1876 s of it in the spec
check of signoff/lna.toml. Three causes were found in its run folders.
ngspice ran the kit's models on two threads a run, so eight runs at once
asked for sixteen cores: one mismatch sample took 24 s on two threads and
30 s on one, 46 against 30 s of CPU. The power bench stepped at 0.1 ns at
most through a microsecond with no RF on the chain, ten minutes a run. The
tone bench stepped at 2 ps. Every bench and block deck now sets one thread
(``pre_set num_threads=1``), the power bench steps at 2 ns at most and the
tone bench at 5 ps, with the figures of their own comments. The clean-clone
run of 5a28e35 took 36 minutes, 1721 s in the spec check and 369 s in the
fault check, with every figure as before within 0.005 dB. The model bench is
now the longest part: signoff starts it after the 100 mismatch samples, and
at the slow corners the transistors' two tones of 110 ns set its length of
about 19 minutes beside the other runs. CI still runs over its aim of 30
minutes.

39. Wiring resistance of the first drawing
==========================================

The first drawing carried its supplies on 2 um Metal3 tracks up to 1093 um
long, dropped every terminal on a 0.3 um Metal2 riser through one to three
cuts, and ran the chain nets on 0.5 um tracks. Its C-only extraction hides all
of that. With ``parasitics = "rc"`` the core alone gave 10.63 dB at 2.4 GHz
and 0.60 dB at 5 GHz at tt, against 22.51 dB C-only, and the supply bench
found VSS 161 mV above its port and VDD 110 mV under it at a device
(``signoff sim signoff/lna_core.toml core`` and ``supply`` at tt). The bias
diode's ground was far from the drivers', so VBN rose with it.

The supplies now run on TopMetal2. The bias row is drawn mirrored, so both
rows face one 28 um VSS strap between them, and each row has its VDD strap
(VDDO over the buffer) over its channel. Every device whose source is a
supply drops it through a stack under the device: a 3.2 um Metal1 to Metal5
pad with a full cut array at each level, then TopVia1 and TopVia2 arrays to
the strap. XRL takes its VDD end the same way. The follower drains take VDDO
straight up. The Metal3 supply tracks, which still feed taps, capacitor
plates and small devices, are tied to their straps at three places a row.
The bias row's VDD is fed from the signal row's strap by a TopMetal1 strap
at the left end. The chain tracks are 3 um wide and doubled on Metal4, and
every capacitor plate drops on a 5 um strap with cut arrays. The core alone
now gives 21.28 dB at 2.4 GHz and 11.73 dB at 5 GHz at tt on the RC
extraction, with VSS 2.8 mV above its port and VDD 7.7 mV under it. The
wider tracks and stacks cost 0.8 dB of C-only gain at 2.4 GHz (21.71 against
22.51 dB).

40. Cut arrays off the space rule
=================================

The first cut arrays failed TV1.b: rows of TopVia1 0.415 um apart against
0.42 um. Each cut centre had been snapped to the 5 nm grid on its own, so
rounding took 5 nm out of some spaces. The script now snaps the first cut and
places the others whole grid steps apart. The same run found Via3 stitches
of the Metal4 chain tracks 0.2 um from the four cuts of a capacitor stack
(V3.b); the stitches now keep clear of every stack. Both from the drc item of
``signoff run signoff/lna_core.toml --only drc,lvs``.

41. VDDO tied to VDD
====================

LVS found two rppd ends on VDD that belong to VDDO. The signal row's VDDO
track had been tied up into TopMetal2 at the free place nearest its
resistor, which lay under the VDD strap, not the VDDO strap. The VDDO tie is
now placed under the VDDO strap, at or beyond the first follower drain.

42. XRL over the rppd current limit
===================================

XRL, 4 um wide, carried 4.98 mA at tt (bias bench on the schematic copy)
and 6.21 mA at ff, 1.32 V and 85 C (``signoff sim benches/crossings.toml
bias --corner ff_hot_high``), 1.04 and 1.29 times the 1.2 mA per um of the
kit's rppd PCell. It is now 7 um wide and 2.765 um long, the same
resistance, in the schematic and in the drawing. The currents bench of
``make rules`` gives it 6.36 mA at ff_hot_high, 0.76 of its limit.

43. Core gain at 5 GHz on the RC extraction
===========================================

After note 39 the RC extraction still costs the core 0.43 dB at 2.4 GHz and
1.34 dB at 5 GHz at tt, 0.49 and 1.56 dB at ss_hot, and 0.15 and 1.16 dB at
ff_cold, against 0.5 dB (``signoff sim`` of the core bench with
``parasitics`` "rc" and "c" on the same drawing). Four attempts were made on
the drawing, each judged by both extractions at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - C-only, 2.4 and 5 GHz
     - RC, 2.4 and 5 GHz
     - Outcome
   * - Ports at the left end of the straps (first version of note 39)
     - 21.71, 13.07 dB
     - 21.12, 11.33 dB
     - replaced
   * - VSS and VDD ports at the middle of the chain's stacks
     - 21.71, 13.07 dB
     - 21.28, 11.73 dB
     - kept
   * - Metal2 to Metal5 of every stack carried to its landing, three times
       the Via2 to Via4 cuts
     - 21.70, 12.99 dB
     - 21.30, 11.66 dB
     - no gain, reverted
   * - A cut row along each chain gate bar under a Metal2 bar, and drain cuts
       along whole fingers into a Metal2 plate
     - 21.37, 12.31 dB
     - 20.98, 11.02 dB
     - the plates' capacitance costs more than their resistance saves,
       reverted; the gate rows alone gave 21.61, 12.87 and 20.99, 11.03 dB
   * - Two cuts on each chain gate and 1.5 um drain risers
     - 21.31, 12.26 dB
     - 20.97, 11.00 dB
     - reverted

Shorting groups of resistors in the RC netlist of the kept drawing and
rerunning the core bench at tt shows where the rest goes. Every resistor
shorted gives 21.58 and 13.05 dB, the C-only figure. The resistors of VSS
alone give 0.47 dB of the 1.32 dB at 5 GHz, and of these the ones in the
device rows (contacts, source fingers and bars) give 0.47 dB and the stacks
and strap under them 0.11 dB. Each chain net gives 0.03 to 0.14 dB. Those
per-finger contacts, at 17 ohm a cut in the kit's extraction deck, sit inside
the kit's PCells, and the schematic and the C-only extraction carry none of
them. Every change that lowered the wiring's resistance further added
capacitance on the drains and gates that cost more at 5 GHz. The row
core_gain_5g, whose limit is 0.5 dB under the C-only 5 GHz gain of the worst
corner (11.69 dB at ss_hot), is met at tt and missed at ss_hot (10.13 dB) and
ff_cold (10.66 dB); it stands in signoff/pending with these figures.

44. Wide chain tracks cost the chain its lowest S21
===================================================

``make rc`` on the drawing of note 39 (commit a159222) gave a lowest S21 of
11.27 dB at ss_cold on the C-only extraction, under the 12 dB of the
specification, where the first drawing had given 15.05 dB; the S21 at 5 GHz
of the core alone, C-only, fell from 16.53 to 13.07 dB at tt. The 3 um chain
tracks doubled on Metal4, 0.5 um apart, and the 0.7 um risers with Via2
arrays put 30 to 70 % more capacitance on every chain net (RFG 143 against
103 fF, D1 192 against 134 fF, G4 156 against 90 fF, summed from the C-only
netlists of the two drawings), and the tracks' sidewalls doubled the coupling
between neighbouring chain nets, RFG to D1 26 against 14 fF, which is Miller
feedback across cell 1. Note 43 judged each change at tt on both extractions
of the core, but not the chain's lowest S21 at ss_cold.

Trials, each the core bench at tt with ``parasitics`` "c" and "rc" on the
same drawing:

.. list-table::
   :header-rows: 1

   * - Chain tracks
     - C-only, 2.4 and 5 GHz
     - RC, 2.4 and 5 GHz
   * - 3 um, doubled on Metal4, 0.5 um apart, 0.7 um risers (note 39)
     - 21.71, 13.07 dB
     - 21.28, 11.73 dB
   * - 1 um on Metal3 alone, 0.7 um risers
     - 22.10, 15.32 dB
     - 19.68, 11.66 dB
   * - the same, with SRC, SG and RFOUT at 3 um doubled
     - 22.27, 15.02 dB
     - 20.89, 12.34 dB
   * - the same, with 0.3 um risers
     - 22.48, 15.51 dB
     - 21.05, 12.74 dB
   * - 1.5 um, 1.5 um apart, 0.3 um risers
     - 22.73, 15.99 dB
     - 21.63, 13.80 dB
   * - 1.5 um, 3 um apart
     - 22.91, 15.98 dB
     - 21.88, 13.67 dB
   * - 1.5 um, 1.5 um apart, doubled on Metal4
     - 22.39, 15.06 dB
     - 21.63, 13.33 dB
   * - 1.5 um, 1.5 um apart, with a 1 um Metal2 landing and six Via2 cuts
       under each chain riser and two Via1 cuts on each chain gate
     - 22.71, 15.94 dB
     - 21.61, 13.87 dB

The chain tracks are now 1.5 um on Metal3 alone with 1.5 um after each, the
risers 0.3 um, and only the buffer's SRC, SG and RFOUT, which drive the 50 ohm
load, stay 3 um doubled on Metal4. The landings were not kept: 0.07 dB at 5 GHz
on the RC extraction for 0.06 dB of C-only gain. On the chain, the C-only
lowest S21 at ss_cold is 14.37 dB and the highest S11 -8.42 dB (``signoff sim
build/rc/lna_c.toml sparam --corner ss_cold``, from ``make rc``); doc/rc.md has
every corner. The wiring's resistance still costs the core 1.10 dB at 2.4 GHz
and 2.19 dB at 5 GHz at tt. Shorting groups of resistors in its RC netlist and
rerunning the core bench at tt, as in note 43, gives 15.95 dB at 5 GHz with
every resistor shorted, 15.74 dB with those inside each chain net, 14.28 dB
with those of VSS, and 13.94 to 14.19 dB with those of one chain net
(G4 14.19, D3 14.18, SRC 14.12, D1 14.05 dB): the rest of the loss is spread
over every chain net, most of it in resistors of 5 ohm or more, whose
shorting alone gives 15.46 dB; the extraction's reduced network does not say
which layer or cut each of them stands for.

45. The bias bench at ss_cold did not finish
============================================

In the clean-clone CI run of 3158656, ``signoff run signoff/lna.toml`` gave no
value for the five rows of the bias bench at ss_cold: ngspice had not
finished after 30 minutes, and the run ended in SIGNOFF FAIL. The same bench
took 1 to 3 minutes at the other three corners, and the enable bench, the
same start-up on the extracted core alone, finished at ss_cold. Its deck,
run alone from the run folder, still ran after 25 minutes.

Cause: the bench's schematic copy of the core (XSCH) started from EN low. At
the enable edge VBP was kicked to 1.15 V, above the 1.08 V supply, so every
PMOS load was off, and the replica's output and every cell drain fell to
near 0 V from 110 ns on (the copy alone, saved to 130 ns). In that deep
triode the internal NQS nodes of the RF model's drivers swing by 1.7 V in a
few ns, and the gear step shrank to 0.2 ps; the copy alone ran 100 ns in
13 s and did not reach 150 ns in 4 minutes. XRL's move to 7 um (note 42)
was the one change to the copy since the CI run of 5a28e35, whose bias
bench finished at ss_cold.

Trials, each the bench's deck of that run at ss_cold:

.. list-table::
   :header-rows: 1

   * - Trial
     - Outcome
   * - Step limit 0.5, 0.2 and 0.1 ns instead of 1 ns (the copy alone, to 300 ns)
     - none reached 300 ns in 5 minutes
   * - gear of order 1 (the copy alone, to 300 ns, and the whole deck)
     - neither finished in 5 minutes
   * - trapezoidal integration (the whole deck)
     - finished in 919 s; drain_rep 0.0414 %, d1_window 0.2685 V,
       vbp_margin 0.0888 V, ota_saturation -0.0760 V, rppd_current 0.4613;
       the same figures as gear to five digits at tt, ss_hot and ff_cold
   * - the copy's EN high from t = 0, gear (the whole deck)
     - finished in 112 s; drain_rep 0.0414 %, d1_window 0.2686 V,
       vbp_margin 0.0888 V, ota_saturation -0.0761 V, rppd_current 0.4614;
       at tt within 0.15 mV of the start-up run

The copy's EN is now high from the operating point on. The copy's state at
2 us is the same as after the start-up to within 0.15 mV; the bench checks
that every copy node has settled and that the copy's replica sits at
mid-rail, so a wrong operating point would fail it. The start-up itself
stays judged by the enable bench on the extracted core. The VBP kick above
VDD at the enable edge is a finding of the start-up that no row holds; it
was seen on the copy at ss_cold and not measured at other corners.

The logs of that CI run also hold ngspice's warning of a singular matrix at
the operating point, at an internal node of one extracted finger (X107 and
X571, NMOS source nodes; X122 and X544, PMOS noise nodes), in the bias and
enable benches at ss_cold, in two of the hundred mismatch samples and in the
power, sparam and tone benches at tt. In each of those runs ngspice went on
to gmin stepping, which completed, and the bench printed its figures; which
property of those fingers sets it off was not looked into.

46. Headroom of VBP and the OTA, as built
=========================================

Trial A9 of note 37 went into the schematic, the replica and the drawn core:
load fingers of 7 um with a 2.7 k rppd from VDD to the drain of every cell 2
to 4 instance and 10.8 k in the replica, a 139 k rppd that holds cell 1's
load gate 13 % below VBP, a tail of 16 fingers at low current density fed
from its own leg, and a 0.5 um pair. Three parts of A9 did not carry over as
trialled. The runs below are ``signoff sim signoff/lna.toml BENCH --corner X
--schematic`` on the tree of 9cf1590 with the change, 2026-12-25.

Cell 1's divider first went from PG to SX, which is low in operation. The
bias bench then failed at ss_cold: a cell 3 drain still moved by 2.6 mV in
the last 100 ns. SX falls when the start-up window closes, so PG stepped by
about 0.14 V, D1 with it, and the step went down the chain through the
coupling capacitors, whose gate bias settles with the cell gain multiplying
its time constant. The divider now goes to ENB, which is low while enabled
and high while disabled, so it neither steps at the window's close nor draws
current while disabled. Returned to VSS, as in A9, it would draw 7.5 uA
while disabled.

The OTA's margins at ss_hot, tail and pair output device in mV:

.. list-table::
   :header-rows: 1

   * - Pair, 25 uA a side
     - Tail
     - XMIN
   * - 20u/0.5u (A9)
     - 72
     - 8
   * - 20u/1u
     - 73
     - -3
   * - 10u/0.5u (built)
     - 41
     - 29

The narrower pair runs at a higher VGS, which lowers TAIL and moves margin
from the tail to XMIN.

Cell 1's divider draws 3 to 5 uA from VBP, a fifth of one side's current, so
the loop holds REP off VDD/2. With the mirror of 8u/1u the replica_mid row
read 0.73 % at tt and 0.997 % at ff_cold against its 1 %. A 4u/1u mirror gave
1.37 % and a 16u/2u one 0.97 % at ff_cold. A 159 k rppd from DIO to ENB, which
draws as much from the other side, moved every corner by about -1 % and gave
-1.35 % at ss_hot, and was dropped. The mirror of 16u/1u is built: 0.35 % at
tt, 0.07 % at ss_cold, -0.38 % at ss_hot and 0.75 % at ff_cold on the
schematic, with a loop phase margin of 89 to 98 degrees.

The eight cell shunts draw from the signal row's VDD track, and their current
took the track's single-cut TopVia1 ties to 1.45 times the kit's density
(``make rules``). The VDD and VDDO ties are now 4 um wide, four TopVia1 and
two TopVia2 cuts each, and the highest item is 0.36 of its limit.

On the extracted core before the match was refitted (the same tree,
``signoff sim signoff/lna.toml BENCH --corner X``), vbp_margin was 109 mV at
ss_hot and 131 mV at ss_cold, ota_saturation 30 and 45 mV, the lowest S21
0.73 to 1.27 dB lower than in the CI run of c8dbade (13.18 dB at ss_cold),
the noise figure at ss_hot 4.72 dB (4.69 dB), IIP3 on the transistors at
ss_cold -19.72 dBm (-19.60 dBm), the supply power at tt 27.32 mW and enable
settling at ss_cold 771 ns. On the RC extraction the core's gain at 5 GHz at
tt fell from 13.81 to 12.49 dB, and the VDD drop at tt rose from 7.64 to
8.53 mV.

47. The bias bench at ss_cold found no operating point
======================================================

In the clean-clone CI run of 8227f31 the bias bench gave no value at
ss_cold: ngspice found no operating point with EN low, neither by Newton's
method nor by gmin stepping, source stepping or the transient op, and the
run ended in SIGNOFF FAIL. The enable bench, the same extracted core from EN
low without the schematic copy beside it, found its operating point at
ss_cold in the same run. The bench still ran with the match of e24dcb4 and
failed with the match of 953a1f0 and with the refitted one; the match holds
no DC path, so the values moved only the path that Newton's method took.

Trials on the run's deck at ss_cold (``ngspice -b`` in a copy of the run
folder): an iteration limit itl1 of 500 or 2000, 100 gmin steps and 100
source steps all failed; Sparse 1.3 in place of KLU found the operating
point by source stepping, but the transient then stopped after its first
point. With EN high from the operating point on, the deck ran in 69 s.

Fix: the extracted core in the bias bench now starts enabled, as its
schematic copy already did (note 45). Its figures are its settled state
after 2 us: at ss_cold, 0.5127 % for drain_rep and 0.1307 V for vbp_margin,
against 0.5177 % and 0.1308 V from EN low with the match of e24dcb4. The
start-up from EN low stays judged by the enable bench on the extracted core
at every corner.

In the CI run of b1a08ca the bias bench at ss_cold still found its operating
point only by ngspice's transient op, after Newton's method, gmin stepping and
source stepping had failed, and signoff noted that a node may float or be
unsettled. The bench then runs 2 us and checks that every bias node of both
copies moves by under 1 mV in the last 100 ns (8.3e-11 V in that run) and
that both replicas sit at mid-rail, so the figures are of a settled state.
Which node makes the operating point hard at ss_cold was not looked into.

48. S11 on the RC extraction
============================

The chain's rows were judged on the C-only extraction of lna_core, and the
match and the model were fitted to it. With the wiring's resistance
extracted as well, the match of 43612c7 gave S11 of -5.07 dB at tt, -6.38 dB
at ss_cold, -6.32 dB at ss_hot and -5.22 dB at ff_cold, against -7 dB, the
lowest S21 9.87 dB at ss_cold and the noise figure at 2.4 GHz 5.59 dB at
ss_hot (``signoff sim signoff/lna.toml BENCH --corner X`` on the tree of
d09ce0d with lna_core switched to ``parasitics = "rc"``). The core bench
(coresp) at tt shows why: seen from RFG, the RC core's input resistance is
6.3 ohm at 2.4 GHz and 3.1 ohm at 3 GHz, against 12.1 and 12.5 ohm on the
C-only extraction, and its reverse gain at 4 GHz is -42.7 dB against
-56.2 dB. This points to the wiring that cell 1 shares with the later
cells, which feeds their output back to its input, and the match had been
fitted to an input that the drawn wiring does not give.

The chain's configuration (benches/chain.toml), the match fit and the
model bench now use the RC extraction. The match was fitted to it three
times, each fit predicted by cascading the five elements with the RC core's
two-port and noise parameters at the four corners (doc/match_fit.py), with
the lowest S21, the noise figures and S21 at 2.4 GHz at ss_cold (for IIP3)
held to within 0.1 dB of the match of 43612c7 where that match missed them.
The earlier fit also held the own rows with the inductors 5 % off at a Q of
8, S11 under -8.25 dB and a gain spread of 7.7 dB; on the RC extraction the
match of 43612c7 already misses all three, so the fit now prints the
inductor cases and the spread (doc/match_fit.md) and holds neither. The
rows s11_margin and gain_spread_db themselves are unchanged and stand in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Highest S11, worst corner
     - Cost
     - Outcome
   * - The five elements refitted in the present arrangement for the
       lowest S11, every row the match moves held (doc/match_fit.md)
     - -5.35 dB at tt on the benches (-6.71, -6.63 and -5.47 dB at the
       other corners)
     - noise figure at ss_hot 5.65 dB, lowest S21 9.83 dB at ss_cold
     - kept
   * - Seven other arrangements of the same parts: the shunt branch at
       RFIN, R1 across L1 at RFG or at RFIN, a T with the shunt branch
       between C1 and L2, R1 in series with C1 and L2, and L2 ahead of C1;
       fitted in a cascade of the same core data by a script that was not
       kept, with looser bounds (noise figure at ss_hot up to 5.68 dB,
       lowest S21 down to 9.78 dB)
     - -4.89 dB at best (R1 across L1 at RFG); the others -3.2 dB or worse
     - as the bounds
     - no better, not kept
   * - The present arrangement fitted, by the same script, for S11 at
       -7.05 dB at every corner with the least noise figure at ss_hot
     - -7.05 dB
     - noise figure at ss_hot 5.79 dB, lowest S21 9.33 dB, S21 at tt down
       to 11.89 dB, S21 at 2.4 GHz at ss_cold 0.26 dB higher
     - worse than the 0.1 dB allowed, left out

With an input of a few ohms in the middle of the band, a passive match
reaches 50 ohm over 1 to 5 GHz only through loss in R1, and the loss adds
noise and takes gain. S11 of -7 dB costs 0.2 dB of noise figure at ss_hot
and 0.5 dB of the lowest S21, which both miss already. S11 therefore stands
unmet in signoff/pending with -5.35 dB at tt. The lever left is the core's
wiring, which sets the input resistance; it was not changed here.

The refit moved the other figures by at most 0.06 dB: the lowest S21 is
9.83 dB at ss_cold, the noise figure at 2.4 GHz 5.65 dB at ss_hot, and IIP3
on the transistors -18.90 dBm at ss_cold and -16.46 dBm at ss_hot against
-18.94 and -16.50 dBm with the match of 43612c7.

The model's block decks held the schematic blocks with the extracted
capacitors alone, so on the RC extraction the model stood 1.66 dB above the
chain at ss_cold. Each block deck now holds the whole RC core and forces its
stage's input at the gate plate of the coupling capacitor that feeds it, and
the model is within 0.25 to 0.30 dB of the chain (section 11 of the
datasheet). Cell 3 reads about 0.3 dB low in its own deck, because some of
cells 1 and 2's signal reaches G4 past the G3 plate through shared wiring.

49. Sparse ordering and the bias bench on the RC extraction
===========================================================

ngspice 45 runs no .noise with KLU, so the noise decks use Sparse 1.3. On
the RC extraction the noise bench took 9.4 minutes at tt, and an AC run of
one point with Sparse took 8 minutes whatever its frequency (1 Hz, 1 kHz,
1 MHz or 100 MHz), against 11 s with KLU. Almost all of it is the first
ordering of the complex matrix, in Sparse's search for pivots that pass its
relative threshold. With ``pivrel=1e-9`` the same deck ran in 19 s and gave
the same input noise at 2.4 GHz to 9 digits, and three AC points agreed with
the default threshold to 8 digits (pivrel 1e-5 took as long as the default).
The chain's noise decks, the match fit's corenoise bench and the model's
match noise run now set it.

The bias bench at ss_cold on the RC extraction found no operating point:
KLU reported a singular matrix at a piece of D3, and gmin stepping, source
stepping and the transient op failed. With Sparse and its default threshold
the run had not finished after 11 minutes. With ``.options sparse
pivrel=1e-9`` it finished in 4 minutes at each corner, with drain_rep at
0.53 % and vbp_margin at 0.131 V at ss_cold. There it found the operating
point by dynamic gmin stepping in one run and only by the transient op in
``signoff run signoff/lna.toml`` at 7e32642, whose extraction of the same GDS
differed (Magic's RC netlists of one GDS held 9997, 10002 and 10020 lines in
three runs). The bench's settling and mid-rail checks held in both.

50. Start-up window, ground and order of EN on the extracted core
=================================================================

The datasheet gave the start-up window as about 0.6 to 0.9 us, and the
comment in lna_pdown as 0.64 to 0.86 us from the enable bench on the
schematic (ss_hot to ss_cold), and the datasheet said that the switches
are off in operation. The figure was not taken again when the rows moved onto the RC
extraction. A copy of the enable bench's deck from ``signoff sim`` at
312cfe4, ss_cold, with SY saved, shows SY rising 1.07 us after EN, while the
bias nodes and drains settle in 742 ns, so the enable rows hold with the
window still open. With a 2.4 GHz tone added to the same deck, the output is
2.3 to 2.4 dB under its settled level 0.78 to 1.03 us after EN and within
0.01 dB of it from 1.18 us on. The schematic was not run again and the
difference from its figure was not analysed; the circuit is unchanged. The
fix is to the datasheet (sections 1 and 9) and the comment: the window
closes after the bias has settled, and at the slow corner at -40 C it stays
open beyond 1 us after EN.

Every bench grounds VSS ideally, and the datasheet did not say so. Copies
of the sparam bench's deck at tt with an inductor between VSS and the
bench's ground give a lowest K of 1.46 with 0.1 nH, 0.63 with 0.3 nH and
0.30 with 0.5 nH, against 3.64 with none. Section 3 now states that the
stability figures need a ground of negligible inductance. The enable bench
raises EN on settled supplies, and section 9 now says that EN rises after
VDD and VDDO have settled; no run ramps the supplies with EN tied to VDD.

51. Noise figure at ff, 1.08 V, 85 C after the refit of the match
=================================================================

``make crossings`` at 4e9d85e gave a noise figure at 2.4 GHz of 5.54 dB at
ff, 1.08 V and 85 C with the bcs passives (ff_hot_low), against 5.5 dB. The
refit of lna_match to the RC extraction (note 48) held the noise figure at
the four corners of the limits file alone, so its trade of noise figure for
S11 took this crossing over the limit unseen, and the documents folded the
figure into the listed miss of the nf row. doc/match_fit.py now runs the
coresp and corenoise benches of benches/crossings.toml at ff_hot_low as well
and prints the crossing in its record. With the present match its cascade
gives 5.54 dB there, as the crossing run did, and 5.49 dB with the reference
match, the C-only fit of 43612c7 (doc/match_fit.md). Every bench figure
of this note is from lna_top with the RC extraction of the drawn lna_core
and lna_match as schematic, or from the model where it says so; a figure
marked predicted is the fit's cascade of that extraction's two-port and
noise data.

Three refits held the crossing, each judged against the present match's
listed misses (S11 -5.32 dB at tt, lowest S21 9.89 dB at ss_cold, noise
figure 5.64 dB at ss_hot, IIP3 at ss_cold -18.65 dBm on the model and
-18.89 dBm on the transistors, ``signoff run signoff/lna.toml`` at 7e32642);
a refit that worsens one of them by more than a tenth is left out. The fit
weighs a held row at 100 times the square of its slip, so a slip of 0.01 dB
costs only 0.01 dB of S11, and rounds the parts after fitting; the second
and third fits judged the rounded parts with a weight of 1e4, so that the
rows held as bounds.

.. list-table::
   :header-rows: 1

   * - Fit
     - NF at ff_hot_low
     - Highest S11, tt
     - Listed misses against the present match
     - Outcome
   * - The crossing held at 5.45 dB, weight 100
     - 5.47 dB, predicted
     - -5.33 dB, predicted
     - S21 at 2.4 GHz at ss_cold +0.10 dB, past its bound, and the lowest
       S21 at ff_cold 0.03 dB under its bound (predicted)
     - left out: on the third fit's benches IIP3 fell 1.6 to 1.9 times as
       fast as this S21 rose, so it would lose 0.16 dB or more
   * - The rows held as bounds, the crossing at 5.45 dB
     - 5.45 dB, predicted
     - -5.18 dB, predicted, 0.16 dB above the present match's -5.34 dB
     - S11 worse by more than a tenth
     - left out
   * - As the second, the crossing at 5.47 dB (0.03 dB of room): C1
       22.2 pF, L2 1.4 nH, C2 13.7 pF, L1 6.4 nH, R1 72.5 ohm
     - 5.47 dB (``make crossings`` at ee8776e)
     - -5.27 dB
     - IIP3 -18.81 dBm on the model and -19.02 dBm on the transistors, 0.16
       and 0.13 dB lower; lowest S21 9.84 dB, noise figure at ss_hot
       5.60 dB, S11 0.05 dB higher (``signoff run signoff/lna.toml`` at
       6df0e3e)
     - left out: IIP3 worse by more than a tenth

The fit holds S21 at 2.4 GHz at ss_cold in place of IIP3. In the third fit
it rose 0.08 dB on the bench (20.94 against 20.86 dB), while IIP3 fell by
0.13 to 0.16 dB; why IIP3 falls faster than S21 rises was not analysed. In
the cascade with the second fit's method, holding the crossing at 5.49 dB
raised that S21 by 0.05 dB and S11 by 0.06 dB, with 0.01 dB left for the
step from the fit to the bench; no fourth refit was made. lna_match is left as it was, the fit holds no row at
the crossing, and with the crossing out it gives back the present match. The
crossing stands under lna:spec:nf in signoff/pending with 5.54 dB; the best
figure of the three refits is 5.47 dB, from the third.

With the third fit's match, ``make crossings`` at ee8776e gave no phase
margin at ff, 1.08 V, -40 C with the bcs passives: KLU met a singular matrix
at a cell 4 driver of the loop bench's opened schematic copy, and gmin
stepping, source stepping and the transient op failed. A copy of that run's
deck with the present match's five values converged on KLU (92.63 deg), and
the same deck with ``.options sparse`` converged in 4 s with 92.63 deg. With
the match left as it was the loop bench is unchanged; another set of match
values may meet the same singular matrix on KLU.
