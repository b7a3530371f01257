============================================
lna_top: 1 to 5 GHz replica-biased LNA
============================================

IHP SG13G2, one 1.2 V supply. The figures in this datasheet are of the
extracted layout unless marked otherwise: lna_top with the drawn lna_core
from its RC extraction (wiring resistance and capacitance), every RF finger
simulated on its own, and the off-core match as schematic. Each figure is named beside the ``signoff`` run
that made it. The bias bench's device margins and the loop bench use a
schematic copy of lna_core, as sections 4 and 9 say. The IIP3 row of the
specification and the model's agreement come from the behavioural model
(model/lna.va), fitted at each corner from block simulations (section 11).

1. Design
=========

The LNA amplifies 1 to 5 GHz from a 50 ohm source into a 50 ohm load. The
input match (lna_match) is off the core and holds two inductors with a Q of 10
at 2.4 GHz, two MIM capacitors and one rppd resistor. The core (lna_core) holds
four common-source cells without inductors, a source-follower buffer, the
bias reference, the replica-bias loop and the power-down switches with the
start-up timer.

The parts of lna_match are listed below. They were fitted to the RC
extraction of the core at the four corners, with the noise figure held
(doc/match_fit.md).

.. list-table::
   :header-rows: 1

   * - Element
     - Part
     - Value
   * - C1, series, RFIN side
     - cap_cmim, 128.0 um square
     - 24.6 pF
   * - L2, series, RFG side
     - inductor, Q = 10 at 2.4 GHz
     - 1.35 nH
   * - C2, shunt at RFG
     - cap_cmim, 87.1 um square
     - 11.4 pF
   * - L1, in series with C2
     - inductor, Q = 10 at 2.4 GHz
     - 6.25 nH
   * - R1, in series with L1 to VSS
     - rppd, 10 um by 2.650 um
     - 75.8 ohm

Each cell has an sg13_lv_nmos driver whose gate sits at VBN through its own
rppd, and a PMOS load whose gate sits at VBP through its own rppd and
cap_cmim filter. Cells are coupled through cap_cmim capacitors, so each
cell's offset stays local. The replica-bias loop sets VBP: a replica of
cell 2 scaled by 1/8 in unit fingers, with a 10.8 k shunt from VDD to its
output, compares its output with an rppd VDD/2 reference in a
five-transistor OTA, which drives VBP until the replica output sits at
VDD/2. Every cell then runs at the replica's operating point. The OTA's pair
(10u/0.5u a side) and its 16u/1u mirror run on a 50 uA tail of sixteen
4u/0.5u fingers at low current density. The tail has its own leg, one VBN
unit finger into a 2:1 PMOS mirror and a sixteen-finger diode, so that the
tail and the pair both stay saturated with VBP near the OTA's output floor
at ss_hot. Every transistor whose gate or drain carries the signal uses the
kit's RF model (rfmode=1), in instances of three to twelve fingers, and
the layout draws each finger as one device.

Cell 1 (lna_cell_in) carries 8 mA in sixteen driver instances. Its load is
twenty PMOS fingers at VBP in four instances (3 mA), whose gates are also
AC-coupled to the input, so both devices amplify, and an rppd of about
120 ohm from VDD for the other 5 mA, whose noise current is 4kT/R. The PMOS
gates sit 13 % below VBP, on a divider of 20 k from VBP and 139 k to ENB,
because the shunted loads of the later cells set VBP for a lower VSG than
this load needs. Its drain follows no loop and moves with the rppd corner,
VDD and temperature.

Cells 2 to 4 are built from 1.2 mA units whose loads are eight PMOS fingers
of 7 um, with a 2.7 k rppd from VDD to the drain beside them that carries a
fifth of the unit's current. The loads then run at a lower VSG, and VBP sits
at least 0.1 V above the OTA's output floor. In cell 2 (two instances of
lna_cell_split) five fingers are tied to the drain above 8 MHz and three stay
current sources, so its gain is 3 to 4 dB and the later cells add little
noise. In cells 3 and 4 (three instances each of lna_cell) all eight are
tied, so their gain is near 0 dB at 1 GHz. In every unit an rppd between
the tie capacitor and the load gate (800 ohm in cell 2, 600 ohm in cells 3
and 4) makes the load inductive at the top of the band and lifts the gain
there. The gain of these cells is a ratio of transconductances, which
follows process and temperature much less than gm times ro would.

The buffer (lna_buffer) is an NMOS source follower on its own supply pin
VDDO. Its sink is mirrored from VBN, and its gate is AC-coupled to the gate of
cell 4, which is in antiphase with the follower's input, so the sink pulls
as the follower lets go.

The bias reference (lna_bias) feeds a four-finger bias diode with a cascoded
copy of IBIAS, 4.1 times the bench current, so VBN has a source impedance of
0.34 kohm and every unit finger still carries one IBIAS. At enable one RC
timer in lna_pdown opens a window, during which a switch in every cell ties
the driver gate to VBN and, in cells 2 to 4, another ties the diode-load gate
to VBP, so the coupling and load capacitors are charged before the drains
take over. The window closes after the bias has settled, and at the slow
corner at -40 C it stays open beyond 1 us after EN. The gain is lower until
it closes. At ss_cold on the RC extraction, SY rises 1.07 us after EN. A
2.4 GHz tone of 1 mV amplitude in the 50 ohm source, whose settled gain of
20.88 dB agrees with S21 there, comes out 4.5 dB under that 0.48 to 0.53 us
after EN, 2.3 to 2.4 dB under it 0.78 to 1.03 us after EN, and within
0.01 dB of it from 1.18 us on (copies of the enable bench's deck from
``signoff sim`` at 312cfe4, with SY saved and, in the second, the tone
added). The OTA tail has four more fingers for the first 0.25 us after
enable, on a timer of its own. Both timers' switches are off once their
windows have closed, and ENB empties both timers while the IP is disabled,
so each enable opens a full window.

2. Ports
========

The ports of lna_top are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - RFIN
     - in
     - 0 V DC, from 50 ohm; DC-blocked in lna_match
   * - RFOUT
     - out
     - 0 V DC, into 50 ohm; DC-blocked in lna_buffer
   * - EN
     - in
     - CMOS, high enables; rises after VDD and VDDO have settled
   * - IBIAS
     - in
     - sunk near 0.36 V at tt; proportional to absolute temperature,
       100 uA at 27 C
   * - VDD
     - supply
     - 1.08 to 1.32 V; cells, bias and replica
   * - VDDO
     - supply
     - equal to VDD; the buffer alone
   * - VSS
     - ground
     - the substrate; an ideal ground in every bench (section 3)

The blocks are leaf subcircuits, one a file, with the ports below. ENB (EN
inverted), SX and SY (the start-up window), INB (the gate of cell 4) and REP
(the replica output, a probe point) are the additions to the plan.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - lna_match
     - RFIN RFG VSS
   * - lna_cell_in
     - G D VBN VBP ENB SY VDD VSS
   * - lna_cell_split
     - G D VBN VBP SX SY VDD VSS
   * - lna_cell
     - G D VBN VBP SX SY VDD VSS
   * - lna_buffer
     - IN INB OUT VBN VDDO VSS
   * - lna_bias
     - IBIAS VBN VDD VSS
   * - lna_replica
     - VBN VBP ENI ENB VDD VSS REP
   * - lna_pdown
     - EN ENI ENB SX SY VBN VBP VDD VSS
   * - lna_core
     - RFG RFOUT EN IBIAS VDD VDDO VSS
   * - lna_top
     - RFIN RFOUT EN IBIAS VDD VDDO VSS

IBIAS is proportional to absolute temperature, so each driver's current rises
with temperature as its mobility falls. Against the earlier law of half
constant and half proportional current it cut the spread between the gain at
2.4 GHz at ss_cold and the lowest gain at ss_hot from 6.6 to 5.2 dB, with the
noise figure at ss_hot 0.05 dB lower (doc/failures.rst, note 17).

3. Operating conditions
=======================

The IP is specified and simulated over the conditions below. Each figure of
this datasheet names its corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD and VDDO
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

IBIAS is 100 uA at 27 C and proportional to absolute temperature (78 uA at
-40 C, 119 uA at 85 C), sunk into the IP from a source that the benches model
as an ideal current in parallel with 1 Mohm. Both supplies are fed through
1 nH and 0.5 ohm in every bench. The source and load are 50 ohm.

VSS is an ideal ground in every bench. The stability figures need a ground
of negligible inductance, and a bonded ground of a few wires makes the chain
conditionally stable (0.3 nH is about three 1 nH wires in parallel). With an
inductor between VSS and the bench's ground, the lowest K from 0.1 to 20 GHz
at tt falls from 3.64 to 1.46 with 0.1 nH, to 0.63 at 2.8 GHz with 0.3 nH
and to 0.30 at 2.5 GHz with 0.5 nH (copies of the sparam bench's deck from
``signoff sim`` at 312cfe4 with the inductor added, on the RC extraction; K
is Rollett's factor of their S-parameters, which gives 3.64 for the
unchanged deck as the sparam row does; no other corner was run). The lowest
S21 from 1 to 5 GHz falls with them, from 12.55 dB to 11.85, 10.66 and 9.75
dB.

4. Operating point
==================

The values below are the final values of the enable bench and the figures of
the bias bench at each corner, from ``signoff run signoff/lna.toml`` at
7e32642 (2026-12-25), on the extracted core. The bias bench starts the
extracted core enabled (doc/failures.rst, note 47) and reads its figures
after 2 us. It reads the saturation margins of cell 1 and of the OTA and the
rppd currents from a schematic copy of lna_core on its own identical supply,
because the extracted devices have no schematic names.

.. list-table::
   :header-rows: 1

   * - Node or figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - VBN (V)
     - 0.700
     - 0.745
     - 0.757
     - 0.645
   * - VBP (V)
     - 0.555
     - 0.381
     - 0.359
     - 0.754
   * - REP - VDD/2 (% of VDD)
     - 0.37
     - 0.09
     - -0.37
     - 0.77
   * - D1 - REP (mV)
     - 37
     - 59
     - -100
     - 210
   * - Cells 2 to 4 drains from REP (% of VDD)
     - 0.47
     - 0.53
     - 0.30
     - 0.75
   * - Cell 1 driver and load above saturation (V), schematic copy
     - 0.265
     - 0.256
     - 0.183
     - 0.179
   * - VBP margin to the OTA range (V)
     - 0.305
     - 0.131
     - 0.109
     - 0.408
   * - OTA tail above saturation (V), schematic copy
     - 0.126
     - 0.045
     - 0.041
     - 0.220
   * - OTA tail, pair, mirror and tail leg, least above saturation (V),
       schematic copy
     - 0.126
     - 0.045
     - 0.030
     - 0.220
   * - Largest rppd current over the kit's Imax (XRL of cell 1), schematic
       copy
     - 0.57
     - 0.45
     - 0.61
     - 0.49

VBP stays inside the OTA's output range (0.25 V to VDD - 0.15 V) with at
least 0.109 V to spare (ss_hot), and every device of the OTA and its tail
leg stays above its saturation voltage, by 0.030 V at least (the pair's
output side at ss_hot). The rows vbp_margin (0.1 V) and ota_saturation
(0 V) are therefore met at every corner. Cell 1's gate divider draws 3 to
5 uA from VBP (note 46), so the loop holds REP off VDD/2 by up to 0.77 % of
VDD (ff_cold), inside the 1 % of the row replica_mid. Cell 1's drain moves away
from the replica because part of its load is a resistor, and its driver and
load keep at least 0.179 V above their saturation voltages. At ss_cold
ngspice found the bias bench's operating point only by its transient op,
after gmin and source stepping had failed. The bench checks that every bias
node of both copies has settled in the last 100 ns and that both replicas
sit at mid-rail, so its figures are of a settled state (notes 47 and 49).

5. Performance
==============

The table gives the worst of the four corners (tt; ss at 1.08 V and -40 C; ss
at 1.08 V and 85 C; ff at 1.32 V and -40 C) on the RC extraction of the
drawn core, from ``signoff run signoff/lna.toml`` at 7e32642 (2026-12-25).
The model's rows are in section 11. doc/results.md gives every row of this
run by corner, and keeps the C-only extraction's CI run of b1a08ca and the
``--schematic`` run of 2026-12-24, which is of the earlier design before the
headroom change of doc/failures.rst note 46 and the match refits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted (RC), worst
     - Bench
   * - S21, 1 to 5 GHz
     - >= 12 dB
     - 9.89 dB, ss_cold (missed at ss_cold, ss_hot and ff_cold)
     - sparam
   * - Noise figure, 2.4 GHz
     - <= 5.5 dB
     - 5.64 dB, ss_hot (missed)
     - noise
   * - Noise figure, 1.575 GHz (row nf_gnss)
     - <= 5.5 dB
     - 5.99 dB, ss_hot (missed)
     - gnss
   * - Noise figure, 1.2 GHz (stretch row nf_1g2, printed)
     - <= 5.5 dB
     - 6.26 dB, ss_hot (missed)
     - gnss
   * - S11, 1 to 5 GHz
     - <= -7 dB
     - -5.32 dB, tt (missed at every corner)
     - sparam
   * - S11, 1 to 5 GHz, 1 dB kept for the inductors (row s11_margin)
     - <= -8 dB
     - -5.32 dB, tt (missed at every corner)
     - sparam
   * - K, 0.1 to 20 GHz
     - > 1
     - 3.62, ff_cold
     - sparam
   * - B1, 0.1 to 20 GHz
     - > 0
     - 0.379, ff_cold
     - sparam
   * - Yield of S21 >= 12 dB at 2.4 GHz, ss_cold
     - >= 95 of 100
     - 100 of 100, lowest 20.46 dB
     - mismatch
   * - IIP3, 2.4 GHz, model (section 11)
     - >= -15 dBm
     - model fitted on the extracted core: -18.65 dBm, ss_cold (missed)
     - model
   * - IIP3, 2.4 GHz, transistors
     - >= -15 dBm
     - -18.89 dBm, ss_cold (missed)
     - model (the twotone bench's circuit)
   * - Supply power
     - <= 28 mW
     - 26.7 mW, tt
     - power
   * - Disabled power, IBIAS flowing
     -
     - 0.12 mW, tt
     - power
   * - Tone gain, 2.4 GHz
     - >= 12 dB
     - 19.63 dB, ss_hot
     - tone
   * - Enable settling
     - <= 1000 ns
     - 742 ns, ss_cold
     - enable
   * - The same after a 200 ns dropout of EN
     - <= 1000 ns
     - 600 ns, ss_cold
     - enable, dropout=1

The RF figures at each corner are listed below, from the same run, on the
RC extraction. The noise figures at 1.575 and 1.2 GHz are those of the GNSS
L1 band and of the low end of the GNSS bands.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21, lowest 1 to 5 GHz (dB)
     - 12.61
     - 9.89
     - 11.04
     - 11.74
   * - S21 at 2.4 GHz (dB)
     - 21.31
     - 20.86
     - 19.65
     - 21.29
   * - S11, highest 1 to 5 GHz (dB)
     - -5.32
     - -6.69
     - -6.62
     - -5.47
   * - Noise figure at 2.4 GHz (dB)
     - 4.65
     - 4.19
     - 5.64
     - 3.94
   * - Noise figure at 1.575 GHz (dB)
     - 5.04
     - 4.43
     - 5.99
     - 4.35
   * - Noise figure at 1.2 GHz (dB)
     - 5.32
     - 4.64
     - 6.26
     - 4.67
   * - IIP3 on the transistors (dBm)
     - not run
     - -18.89
     - -16.43
     - not run

The lowest S21 lies at 5 GHz at every corner and misses 12 dB at all but
tt. The noise figures at 2.4 and 1.575 GHz miss 5.5 dB at ss_hot alone, and
S11 misses -7 dB at every corner, worst near 3 GHz. These misses stand in
signoff/pending under the rows s21, nf, nf_gnss, s11 and s11_margin, and
doc/failures.rst (note 48) gives the analysis of S11 and three attempts.
The stretch noise figure of 4.5 dB at tt is missed at 4.65 dB. IIP3 on the
transistors misses the specification's -15 dBm at both slow corners, and the
stretch IIP3 of -10 dBm at tt is missed too (-15.38 dBm on the model).
doc/failures.rst (note 18) gives the stage-by-stage analysis of IIP3, and
doc/iip3_attempts/ holds the records of its three attempts. The disabled
power is taken 0.4 to 0.6 us after EN falls.
The match fit's predictions (doc/match_fit.md, section 2) agree with
``signoff sim`` runs of the same commit to within 0.01 dB. Two extractions
of one GDS differ, because Magic's RC netlist of it is not the same from run
to run, and the figures of two runs differ by up to about 0.07 dB (the lowest
S21 at ss_cold read 9.83 dB in a ``signoff sim`` run and 9.89 dB here).

The capacitance-only extraction, on which these rows were judged before,
leaves out the wiring's resistance. The table compares it (the clean-clone
CI run of b1a08ca, with the match fitted to it) with the RC extraction and
the match refitted to it (this run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - C-only, b1a08ca
     - RC, 7e32642
     - Change
   * - S21, lowest 1 to 5 GHz (dB)
     - tt
     - 15.64
     - 12.61
     - -3.03
   * - S21, lowest 1 to 5 GHz (dB)
     - ss_cold
     - 12.86
     - 9.89
     - -2.97
   * - S21, lowest 1 to 5 GHz (dB)
     - ss_hot
     - 14.16
     - 11.04
     - -3.12
   * - S21, lowest 1 to 5 GHz (dB)
     - ff_cold
     - 14.65
     - 11.74
     - -2.91
   * - Noise figure at 2.4 GHz (dB)
     - ss_hot
     - 4.91
     - 5.64
     - +0.73
   * - Noise figure at 1.575 GHz (dB)
     - ss_hot
     - 5.37
     - 5.99
     - +0.62
   * - S11, highest 1 to 5 GHz (dB)
     - worst corner (ss_hot, tt)
     - -8.59
     - -5.32
     - +3.27
   * - IIP3 on the transistors (dBm)
     - ss_cold
     - -19.26
     - -18.89
     - +0.37
   * - K, lowest 0.1 to 20 GHz
     - worst corner (tt, ff_cold)
     - 21.2
     - 3.62
     -

With L1 and L2 each 5 % above or below their nominal values and a Q of 8 at
2.4 GHz (``make inductors`` at 4e9d85e, doc/inductors.md, tt and ss_hot), the
rows that hold at tt still hold there: the lowest S21 is 12.39 dB at worst
(L1 down, L2 up), the noise figure at 2.4 GHz 4.79 dB and at 1.575 GHz
5.13 dB. S11 ranges from -5.05 dB (L1 up, L2 down) to -5.92 dB at tt, against
-5.35 dB at nominal. At ss_hot the rows that miss at nominal miss in every
case, the noise figure at 2.4 GHz by up to 0.14 dB more than at nominal
(5.78 dB, L1 down, L2 up) and the lowest S21 by up to 0.15 dB more
(10.82 dB). doc/match_fit.md gives the same cases at all four corners as
predictions from the core's two-port and noise parameters.

Every crossing of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C that
the four corners leave out, and ff at -40 C with the passives at their high
corner and ss at 85 C with them at their low corner, was run once with each
block's shortest bench, on the RC extraction (``make crossings`` at 4e9d85e,
doc/crossings.md, exit status 1). The bias, loop and enable rows held at
every crossing, as did K (2.23 at worst), B1 (0.336) and the tone gain
(18.1 dB). The rows that miss at the four corners miss at the crossings too.
The lowest S21 is 9.58 dB at tt, 1.08 V and -40 C, lower than at ss_cold,
and 12 dB is met only at 1.32 V and 85 C and at ff, -40 C with the high
passives. S11 is -4.15 dB at ff, 1.32 V, -40 C with the high passives and
meets -7 dB only at ss, 85 C with the low passives (-7.24 dB). The noise
figure misses 5.5 dB at 1.08 V and 85 C with tt (5.58 dB), ff (5.54 dB) and
ss with the low passives (5.77 dB). At ff the match fit's cascade of the
RC extraction's two-port and noise data (doc/match_fit.md, a prediction)
gives 5.49 dB with the match fitted to the C-only extraction, and three refits
that held 5.5 dB there cost S11 or IIP3 more than a tenth and were left out
(doc/failures.rst note 51).

6. Frequency and temperature
============================

The plots below are drawn by ``make touchstone`` and ``make plots``
(doc/plots.py) at 4c68edb, from ``signoff sim`` runs of the chain with the
RC extraction of the core and lna_match as schematic; the IIP3 plot is of
the model fitted at each corner. Each title names its run and the commit.
The plot files were kept out of git's check of changed files while they
were drawn, so the commit reads without "dirty"; no other file of the tree
changed. The ``signoff sim`` runs ended with exit status 1 where a row is
missed, as S11 is at every corner, and the model bench's rows that hold at
the slow corners alone were reported as not measured at tt and ff_cold; the
plots were drawn from the data that every corner wrote.

S21 peaks at 2.8 to 3.1 GHz (23.00 dB at 3.1 GHz at tt) and is lowest at the
5 GHz band edge at every corner, 9.83 dB at ss_cold. S11 is above -7 dB in
the middle of the band, from 2.5 to 3.5 GHz at tt and from 2.6 to 2.9 GHz at
ss_cold, with its highest value near 3 GHz, where S21 peaks, and under -7 dB
elsewhere from 1 to 5 GHz.

.. image:: sparam.png
   :width: 100%

.. image:: stability.png
   :width: 100%

The noise figure is lowest near 2.5 to 2.8 GHz (4.61 dB at tt, 5.62 dB at
ss_hot). At tt it is above 5.5 dB below 1.0 GHz and above 4.8 GHz, and at
ss_hot it is above 5.5 dB over the whole band (6.26 dB at 1.2 GHz, 6.90 dB
at 5 GHz); the specification holds the noise figure at 2.4 GHz only, and
the project's own row at 1.575 GHz.

.. image:: noise.png
   :width: 100%

At tt, S21 at 2.4 GHz is 20.95, 21.31 and 20.30 dB at -40, 27 and 85 C, the
lowest S21 from 1 to 5 GHz 10.62, 12.54 and 12.67 dB, and the noise figure
at 2.4 GHz 4.09, 4.65 and 5.33 dB.

.. image:: temperature.png
   :width: 100%

The model's IIP3 changes by 3.0 dB at most from 1 to 5 GHz (ff_cold, from
-15.05 dBm at 1 GHz to -18.01 dBm at 4.5 GHz), because the quadrature terms
grow with frequency while every cubic term keeps its value fitted at
2.4 GHz. At ss_cold it falls from -18.32 to -19.23 dBm, and at ss_hot it
rises from -15.84 to -14.93 dBm, above -15 dBm from 4 GHz up; at tt it is
-14.15 dBm at 1 GHz. At 2.4 GHz it misses -15 dBm at every corner, -18.68 dBm
at ss_cold and -15.36 dBm at ss_hot in this run (section 11 gives the rows'
run). Away from 2.4 GHz the figure is a sketch.

.. image:: iip3.png
   :width: 100%

7. Gain by stage
================

The stages bench holds no row. The figures below are from the stages bench
at tt on the RC extraction (``signoff sim signoff/lna.toml stages --corner
tt`` on the tree of 7e32642, 2026-12-25). Each stage is loaded by the next
one, and the match gain is taken against VS/2.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2.4 GHz (dB)
     - 5 GHz (dB)
   * - lna_match
     - 3.51
     - -0.55
   * - lna_cell_in
     - 12.44
     - 12.12
   * - coupling 1
     - -0.68
     - -0.48
   * - cell 2, two instances
     - 4.89
     - 0.76
   * - coupling 2
     - -0.48
     - -0.52
   * - cell 3, three instances, into cell 4 and the buffer sink
     - 0.99
     - 1.06
   * - coupling 3
     - -0.81
     - -1.10
   * - cell 4, three instances
     - 3.29
     - 3.58
   * - coupling 4
     - -0.18
     - -0.20
   * - lna_buffer into 50 ohm
     - -1.66
     - -2.12
   * - whole chain (S21)
     - 21.31
     - 12.55

Cell 2's gain falls most towards 5 GHz, by 4.1 dB, and cell 1 and cell 4
hold theirs. Section 11 gives each stage's fitted gain a1 at 2.4 GHz from the
block simulations of the model bench.

Over temperature at tt, on the schematic of an earlier design with the
estimated wire loads that it had before the core was drawn (``make temps``,
sparam bench at -40, 27 and 85 C, not rerun since), S21 at 2.4 GHz is 20.8,
22.0 and 21.4 dB, and the lowest S21 from 1 to 5 GHz is 15.5, 17.3 and
16.7 dB.

8. Noise
========

The noise figure is taken against a silent source resistor as
F = 1 + inoise^2 / (4 k 290 K Rs), and a matched 6 dB pad run through the same
bench and measurement reads its own F = 1 + (L - 1) T / 290 K within 2e-6 dB
at every corner (row noise_pad). The noise bench prints the twelve largest
shares of the added noise by device, every extracted finger and resistor on
its own, and does not sum them by block. At ss_hot, where the noise figure is
highest, they are listed below (noise bench in ``signoff run
signoff/lna.toml`` at 7e32642, on the RC extraction, devices named from the
extracted netlist).

.. list-table::
   :header-rows: 1

   * - Device
     - Share at 2.4 GHz, ss_hot
   * - R1 of the match (schematic)
     - 14.19 %
   * - 800 ohm peaking rppd of cell 2, each of the two instances
     - 5.28 and 5.04 %
   * - Loss of L2 (schematic)
     - 1.89 %
   * - Loss of L1 (schematic)
     - 1.61 %
   * - Cell 1's rppd load (XRL)
     - 1.52 %
   * - Two wiring resistors of RFG, 1.6 and 2.2 ohm
     - 1.38 and 1.04 %
   * - 600 ohm peaking rppd of one cell 3 instance
     - 0.98 %
   * - A 7 um finger of cell 2's current-source load
     - 0.90 to 0.91 %

Every other device has 0.90 % or less, and the rest of the added noise is
spread over the fingers of the cells and the wiring's resistors, which the
extraction simulates one by one. The channel-noise factor of one cell 1 driver, from a .noise run of that
device alone, is 0.80 to 0.86 (devnoise bench), and one 10 k rppd makes its
4kTR in .noise within 0.003 % (row rppd_noise), both in the same run.

9. Bias, loop and enable
========================

EN rises after VDD and VDDO have settled. The settling figures hold from
that edge: the enable bench raises EN 20 ns into a run whose supplies are
settled from its operating point, and no bench ramps the supplies with EN
tied to VDD.

The replica loop crosses over at 17.8 to 41.5 MHz with 88.7 to 97.2 degrees
of phase margin and 34.2 to 39.4 dB of DC gain (loop bench, Tian's two
injections at the OTA output, on a generated schematic copy of lna_core, in
``signoff run signoff/lna.toml`` at 7e32642). On the RC extraction, after EN
rises, VBN, VBP, REP and the four cell outputs settle within 1 % of VDD in
479 to 742 ns, and in 413 to 600 ns when EN rises again after a 200 ns
dropout. REP then sits within 0.77 % of VDD of VDD/2 (row replica_mid), and
the idle ripple at RFOUT is at most 1.7 nV peak to peak (enable bench, same
run). These rows take VBN, VBP, REP and the drains, not the start-up window,
which at ss_cold closes after them (section 1). The vbpstep bench, the closed
loop's answer to a small current step into VBP, holds no row and has not been
run on the present design.

10. Drawn core
==============

lna_core is drawn by layout/lna_core.py, a script on klayout.db that places
the kit's PCells one at a time and wires them; ``make layout`` writes
build/layout/lna_core.gds, and no GDS is committed. The core is 1224.8 um by
267.6 um, 3.2776e5 um^2 (figure lna_core.area_um2 of ``signoff run
signoff/lna_core.toml`` in the clean-clone CI run of b1a08ca). The signal
chain runs in one row from RFG at the left to RFOUT at the right, on 1.5 um
Metal3 tracks with 1.5 um after each (the buffer's SRC, SG and RFOUT on 3 um
Metal3 doubled on Metal4), with its coupling capacitors above it. The bias
reference, the replica with its OTA and the power-down switches lie in a
second row, drawn mirrored under the first, with the supply decoupling
capacitors below them. The replica's fingers have the width, length and
orientation of the cells' fingers, and the reference and its mirrors are unit
fingers of 4 um at 2 um. The OTA pair is four unit fingers of 5u/0.5u in the
order ABBA with a dummy at each end. Each half of the mid-rail divider is two
interleaved units in series, and a guard ring surrounds cell 1.
doc/lna_core.png shows the drawing of b1a08ca (``make picture`` in the clone
of the CI run of section 5).

.. image:: lna_core.png
   :width: 100%

10.1 Supply and ground
----------------------

The supplies run on TopMetal2. Both rows face one 28 um VSS strap between
them, so the bias diode, the replica and the OTA take their ground from the
strap that the drivers use. Each row has a 28 um VDD strap over its channel,
and the buffer has its own VDDO strap. Every device whose source is a supply
drops it through a stack under the device: a Metal1 to Metal5 pad with a full
cut array at each level, then TopVia1 and TopVia2 arrays into the strap. XRL
takes its VDD end the same way, and the follower drains take VDDO straight
up. The Metal3 supply tracks, which feed taps, capacitor plates, the load
shunts of cells 2 to 4 and small devices, are tied to their straps at three
places in each row, and the VDDO track at one. The VDD and VDDO ties are
4 um wide, with four TopVia1 and two TopVia2 cuts each, because the signal
row's VDD track carries the current of the load shunts (note 46). The bias
row's VDD strap is fed from the signal row's by a TopMetal1 strap at the left
end. The VSS and VDD ports are labelled on their straps at the middle of the
chain's stacks, VDDO at the right end of its strap. The straps stay at 28 um,
under the 30 um at which the kit asks for slits.

The table gives the wiring budgets with their figures, all of the extracted
layout on its RC extraction. Resistances come from ``make wiring`` at fff524d
(doc/wiring.md, tt). Drops come from the supply rows of ``signoff run
signoff/lna_core.toml`` in the clean-clone CI run of b1a08ca (2026-12-25),
and densities from ``make rules`` in the same CI run at ff, 1.32 V and 85 C,
the corner of highest current. The chain's gain comes from ``make rc`` at
4e9d85e (doc/rc.md, four corners). fff524d, b1a08ca and 4e9d85e hold the
same drawing, and the core's circuit is the same in all three.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Figure
   * - VSS rise, port to any device terminal, tt
     - 10 mV
     - 3.081 mV
   * - VDD and VDDO drop, port to any device terminal, tt
     - 10 mV
     - 8.532 mV and 3.886 mV
   * - VSS rise plus the larger drop, tt, ss_hot and ff_cold
     - 20 mV
     - 11.613, 10.832 and 12.975 mV
   * - Sources of cell 1's drivers to the VSS port
     - 0.5 ohm
     - 0.33 ohm
   * - Sources of each other cell's drivers to the VSS port
     - 1 ohm
     - 0.34 to 0.58 ohm
   * - Each chain net, its port or coupling plate to its devices
     - 1 ohm
     - 0.43 ohm (RFOUT) to 7.3 ohm (G2), RFG 3.4 ohm, missed on every net
       but RFOUT
   * - DC current density of every recorded supply wire and cut
     - the kit's LEF densities
     - 0.362 of its limit at most (TopVia1 of a VDD track tie in the signal
       row)
   * - Chain S21, RC less C-only extraction, 2.4 GHz
     - 0.5 dB
     - -0.63 (ss_cold) to -1.24 dB (ss_hot), -1.13 dB at tt, missed
   * - Chain S21, RC less C-only extraction, 5 GHz
     - 0.5 dB
     - -2.96 (ff_cold) to -3.15 dB (ss_hot), -3.07 dB at tt, missed

The chain nets and the chain's gain on the RC extraction miss their budgets.
The chain's rows are judged on the RC extraction, where S21 at 5 GHz, the
lowest of the band, is 12.54 dB at tt, 9.84 dB at ss_cold, 10.99 dB at
ss_hot and 11.67 dB at ff_cold in ``make rc`` (doc/rc.md), so the
specification's 12 dB is missed at ss_cold, ss_hot and ff_cold (section 5).
The C-only extraction, with the same match, gives 12.83 dB at ss_cold. The
noise figure at 2.4 GHz rises from 4.07 to 4.66 dB at tt and from 4.96 to
5.65 dB at ss_hot, over the 5.5 dB limit. Part of the
extra resistance sits in the contacts and poly of each finger inside the
kit's PCells, which neither the schematic nor the C-only extraction carries.
The rest is spread over every chain net, most of it in resistors of 5 ohm or
more. Every wider track, riser or gate cut that was tried cost more in
capacitance at 5 GHz than it saved (doc/failures.rst notes 43 and 44, with
the trials of track width and spacing in note 44). The misses stand in
signoff/pending (rc_chain_budget, rf_net_resistance, core_gain_5g, and the
rows s21 and nf).
The density check reads the supply wires and cuts that the drawing script
records in build/layout/lna_core.wires.json (straps, stacks, track ties and
the VDD crossing), confirms each against the GDS, and sums the DC currents of
the devices each one feeds, from a transient of the schematic at ff, 1.32 V
and 85 C (benches/currents.sp). The device rows' own source bars and fingers
are not in the record.

10.2 Checks
-----------

The checks of the drawn core are listed below, each with its result in the
clean-clone CI run of b1a08ca (2026-12-25) unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, the kit's deck
     - zero errors
     - ``signoff run signoff/lna_core.toml``, drc
   * - LVS against spice/lna_core.spice and its blocks
     - match, 181 devices and 7 ports
     - the same run, lvs
   * - Gain of the core alone at 2.4 GHz on the RC extraction (row core_gain)
     - 21.66 dB tt, 20.11 dB ss_hot, 21.48 dB ff_cold
     - the same run, spec
   * - Gain of the core alone at 5 GHz on the RC extraction (row core_gain_5g,
       at least 14.13 dB, 0.5 dB under the C-only 14.63 dB at ff_cold of the
       drawing before note 46)
     - 12.50 dB tt, 10.70 dB ss_hot, 11.61 dB ff_cold, missed at every corner
       (signoff/pending)
     - the same run, spec
   * - Supply drops (rows supply_drop, vss_rise, vdd_drop, vddo_drop)
     - as in section 10.1
     - the same run, spec
   * - Planted layout fault load_filter_on_vbn (one cell's load filter
       resistor drawn to VBN)
     - caught by LVS
     - the same run, faults
   * - Planted layout fault bias_source_far (the bias diode's source on a
       2 um Metal1 strap to the far end of its row)
     - caught by the row vss_rise (20.85 mV at tt)
     - the same run, faults
   * - LU.b and wide-metal spacing, the project's own measurement
     - no violation of either
     - ``make rules`` (layout/rules.py)
   * - DC current density of the supply wiring, the project's own measurement
     - no violation, 0.362 of the limit at most
     - ``make rules`` (layout/density.py)
   * - Planted circuit fault ota_inputs_swapped, patched into the schematic
       and the drawing script, the layout rebuilt
     - caught by the row replica_mid (-46.2 % at ss_hot)
     - ``signoff run signoff/lna.toml`` at 7e32642, faults

Before note 46 the core gave 13.81, 12.16 and 12.70 dB at 5 GHz on the RC
extraction (CI run of c8dbade), so the change of note 46 cost it 1.09 to
1.46 dB there. The chain's rows in signoff/lna.toml are judged on the RC
extraction. ``make rc`` runs the sparam, noise and tone benches on both
extractions at the four corners and records them in doc/rc.md. The kit
deck's wide-space checks were not compared with the project's own on a case
where a wide line lies beside another wide line, which stands in
signoff/pending (drc_wide_space_shielding). doc/failures.rst (notes 24 to
30, 39 to 44 and 46) records the layout's failures on the way, each with its
cause and fix.

11. Behavioural model
=====================

model/lna.va is a Verilog-A model of lna_top, compiled with OpenVAF. Its input
is a shunt rin and cin, followed by a series noise voltage en. Six stages
follow, the match, the four cells and the buffer, each u = a1 x + a3 x^3 +
(b3/w3) d(x^3)/dt and y = (1 + s/wz) / (1 + s/wp) u, with its pole and zero as
an internal RC node. b3 is the part of the cubic term in quadrature with the
input at w3 = 2 pi 2.4 GHz: the turn of a stage's gain phase as its swing
grows (AM-PM), from its nonlinear capacitances. Its derivative is taken
through a pole at 1 THz, which turns it by 0.14 degrees at 2.4 GHz, because a
bare d/dt stalled the transient at 4 GHz (doc/failures.rst, note 36). The
buffer's output drives RFOUT through rout in parallel with cout. The model
bench (``python3 -m model.bench``, the command of the bench model in
signoff/lna.toml) fits it at each corner from block simulations. Each block
deck holds the RC extraction of the drawn core, the match and the bias
sources of the chain, and forces the input of the stage that it measures
through 100 pF at the gate plate of the coupling capacitor that feeds it
(RFG for cell 1), with RFIN ended in 50 ohm. Every stage after the one
measured is thus present with its wiring, because the later stages feed back
through VDD and the bias lines (doc/failures.rst, notes 31 and 48). An AC sweep from 0.4 to 6 GHz gives each stage's
a1, wp and wz (a Levy fit, with a1 scaled to the exact gain at 2.4 GHz), and
the port admittances at 2.4 GHz give rin, cin, rout and cout. A single 2.4 GHz
tone at one and at two times the swing that each stage sees in the chain at
-35 dBm gives a3 and b3 from the complex gain, output phasor over input
phasor, at the two swings. Each stage's tones run in the deck that starts one
stage upstream, so that the stage is driven by the block before it, as in the
chain: the match and cell 1 in the match's deck from 50 ohm, cell 2 in cell
1's deck, and so on to cell 4 and the buffer in cell 3's deck
(doc/failures.rst, note 36). A .noise run of the match and cell 1 gives en. No
fit sees the whole chain's S21. Away from 2.4 GHz the cubic terms keep their
fitted values, and the quadrature term grows with frequency as its d/dt does,
so the model's IIP3 over the band (section 6) is a sketch, fitted at one
frequency.

The fitted stage parameters at tt and ss_cold are listed below (model bench
in ``signoff run signoff/lna.toml`` at 7e32642, 2026-12-25, on the RC
extraction; model.json in each corner's run folder). A negative fz is a
right-half-plane zero, and an fp of "none" means no pole below 10 THz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage
     - a1 (V/V)
     - a3/a1 (1/V^2)
     - b3/a1 (1/V^2)
     - fp (GHz)
     - fz (GHz)
   * - tt
     - match
     - 1.095
     - 44.7
     - -27
     - 11.5
     - -6.9
   * - tt
     - cell 1
     - -3.928
     - 185
     - -23.8
     - 7.9
     - -10.1
   * - tt
     - cell 2
     - -1.923
     - -2.64
     - -1.25
     - 4.2
     - -28.3
   * - tt
     - cell 3
     - -1.009
     - -1.73
     - -0.784
     - 10.4
     - -16.7
   * - tt
     - cell 4
     - -1.386
     - -2.68
     - -3.18
     - 21.0
     - -11.0
   * - tt
     - buffer
     - 1.326
     - -0.26
     - 0.555
     - none
     - 17.2
   * - ss_cold
     - match
     - 1.113
     - 49.9
     - -61.8
     - 13.7
     - -7.1
   * - ss_cold
     - cell 1
     - -4.366
     - 228
     - -109
     - 5.7
     - -11.8
   * - ss_cold
     - cell 2
     - -1.911
     - -3.96
     - -2.15
     - 3.7
     - -27.6
   * - ss_cold
     - cell 3
     - -1.023
     - -2.57
     - -1.29
     - 7.9
     - -17.7
   * - ss_cold
     - cell 4
     - -1.405
     - -4.01
     - -4.88
     - 14.0
     - -11.1
   * - ss_cold
     - buffer
     - 1.323
     - -0.542
     - 0.798
     - none
     - 18.8

The ports at tt are rin = 108.1 ohm with cin = 0.53 pF, rout = 30.1 ohm
with cout = 0.47 pF, and en = 0.68 nV/sqrt(Hz). The agreement with the
extracted transistors is given below, from the same run. The model's noise
figure holds the match and cell 1 alone, so it reads 0.9 to 1.4 dB under the
chain's.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 2.4 GHz, model (dB)
     - S21 at 2.4 GHz, extracted RC (dB)
     - IIP3, model (dBm)
     - IIP3, extracted transistors (dBm)
     - NF, model (dB)
   * - tt
     - 21.00
     - 21.31
     - -15.38
     - not run
     - 3.64
   * - ss_cold
     - 20.60
     - 20.86
     - -18.65
     - -18.89
     - 3.10
   * - ss_hot
     - 19.35
     - 19.65
     - -15.33
     - -16.43
     - 4.21
   * - ff_cold
     - 21.02
     - 21.29
     - -17.35
     - not run
     - 3.04

The model's S21 at 2.4 GHz is within 0.26 to 0.30 dB of the chain on the RC
extraction, inside the specification's 1 dB (row model_s21). The block decks
put cell 3 about 0.3 dB low, because part of the signal reaches G4 past the
G3 plate through shared wiring (doc/failures.rst, note 48). Its IIP3 is
0.24 dB above the transistors' at ss_cold, inside the project's own 1 dB
(row model_iip3), and 1.1 dB above at ss_hot, where no row holds it. The
first fit, from the magnitudes of tones driven by an ideal source at each
stage, read 1.20 dB high at ss_cold (doc/failures.rst, notes 34 and 36). The
specification's IIP3 row, judged on the model at both slow corners, is
missed at -18.65 dBm (ss_cold) and -15.33 dBm (ss_hot), as it is on the
transistors. A planted circuit fault (coupling_digit_dropped, cell 2's
coupling capacitor drawn and netlisted at a tenth of its side) must drop the
model's gain at tt under 12 dB, and it is caught by the row model_gain
(7.87 dB in the same run).

12. Verification status
=======================

The figures of sections 4, 5, 8, 9 and 11 come from ``signoff run
signoff/lna.toml`` at 7e32642 (2026-12-25), in the working tree with only
documents changed beside it: every bench with a row at the four corners on
the RC extraction of the core, the model bench, the 100-sample mismatch run
at ss_cold, and the planted faults ota_inputs_swapped and
coupling_digit_dropped, both caught. It ended in SIGNOFF FAIL before the
misses were listed in signoff/pending. The figures of section 10 and the
checks of the drawn core come from ``signoff run signoff/lna_core.toml`` in
the clean-clone CI run of b1a08ca, whose drawing and core netlists are
those of 7e32642. The README gives the outcome and time of the last
clean-clone CI run.

``make crossings`` (doc/crossings.md), ``make inductors`` (doc/inductors.md)
and ``make rc`` (doc/rc.md) ran at 4e9d85e, which holds the circuit and
drawing of 7e32642, outside CI. The match fit (doc/match_fit.md) read core
runs made on the same core. ``make wiring`` (doc/wiring.md) ran at fff524d
on the same drawing. The plots of section 6 come from ``make touchstone``
and ``make plots`` at 4c68edb. The start-up window and a tone through it
(section 1) and K with an inductor in VSS (section 3) come from copies of
the enable deck at ss_cold and the sparam deck at tt from ``signoff sim`` at
312cfe4, run outside CI. The vbpstep bench and the two-tone run at tt
and ff_cold were not run on the present design, and ``make temps`` and
``make probe`` were run before the core was drawn and not since.

IIP3 on the model and on the transistors, S21, the noise figure at 2.4 and
1.575 GHz and S11 on the RC extraction, the core's gain at 5 GHz, and the
wiring budgets of the chain nets and of the chain's RC gain are met by no
run and stand in signoff/pending. The three recorded attempts at IIP3, which
the locked row names, are in doc/iip3_attempts/. The stretch rows nf_stretch
(4.65 dB at tt), nf_1g2 (6.26 dB at ss_hot) and iip3_stretch (-15.38 dBm at
tt) are printed as missed. The IP holds no logic.
