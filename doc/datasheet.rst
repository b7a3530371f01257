============================================
lna_top: 1 to 5 GHz replica-biased LNA
============================================

IHP SG13G2, one 1.2 V supply. The figures in this datasheet come from two
views of the same circuit, each named beside its figure with the ``signoff``
run that made it: the extracted layout (lna_top with the drawn lna_core's
C-only extraction, every RF finger simulated on its own, and the off-core
match as schematic), and the schematic (kit transistors with the RF model on
the signal path and junction areas, without wire loads since the core is
drawn). The IIP3 row of the specification and the model's agreement come from
the behavioural model (model/lna.va), fitted at each corner from block
simulations (section 11).

1. Design
=========

The LNA amplifies 1 to 5 GHz from a 50 ohm source into a 50 ohm load. The
input match (lna_match) is off the core and holds two inductors with a Q of 10
at 2.4 GHz, two MIM capacitors and one rppd resistor. The core (lna_core) holds
four common-source cells without inductors, a source-follower buffer, the
bias reference, the replica-bias loop and the power-down switches with the
start-up timer.

Each cell has an sg13_lv_nmos driver whose gate sits at VBN through its own
rppd, and a PMOS load whose gate sits at VBP through its own rppd and
cap_cmim filter. Cells are coupled through cap_cmim capacitors, so each
cell's offset stays local. The replica-bias loop sets VBP: a replica of
cell 2 scaled by 1/8 in unit fingers compares its output with an rppd VDD/2
reference in a five-transistor OTA, which drives VBP until the replica output
sits at VDD/2. Every cell then runs at the replica's operating point. The
OTA's pair (10u/0.5u a side) runs on a 50 uA tail of sixteen fingers at low
current density, which its own leg feeds from one VBN finger through a PMOS
mirror, so that the tail and the pair both stay saturated with VBP near the
OTA's output floor at ss_hot. Every
transistor whose gate or drain carries the signal uses the kit's RF model
(rfmode=1), in instances of five or ten fingers, and the layout draws
each finger as one device.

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
at least 0.1 V above the OTA's output floor. In cell 2 (two instances of lna_cell_split) five fingers are tied to the drain
above 8 MHz and three stay current sources, so its gain is 3 to 4 dB and the
later cells add little noise. In cells 3 and 4 (three instances each of
lna_cell) all eight are tied, so their gain is near 0 dB at 1 GHz. In every
unit an rppd between the tie capacitor and the load gate (800 ohm in cell 2,
600 ohm in cells 3 and 4) makes the load inductive at the top of the band and
lifts the gain there. The gain of these cells is a ratio of
transconductances, which follows process and temperature much less than
gm times ro would.

The buffer (lna_buffer) is an NMOS source follower on its own supply pin
VDDO. Its sink is mirrored from VBN, and its gate is AC-coupled to the gate of
cell 4, which is in antiphase with the follower's input, so the sink pulls
as the follower lets go.

The bias reference (lna_bias) feeds a four-finger bias diode with a cascoded
copy of IBIAS, 4.1 times the bench current, so VBN has a source impedance of
0.34 kohm and every unit finger still carries one IBIAS. At enable one RC
timer in lna_pdown opens a window of about 0.6 to 0.9 us, during which a switch
in every cell ties the driver gate to VBN and, in cells 2 to 4, another ties
the diode-load gate to VBP, so the coupling and load capacitors are charged
before the drains take over. The OTA tail has four more fingers for the first
0.25 us after enable, on a timer of its own. All of these are off in
operation, and ENB empties both timers while the IP is disabled, so each
enable opens a full window.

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
     - CMOS, high enables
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
     - the substrate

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
     - G D VBN VBP SY VDD VSS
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

4. Operating point
==================

The values below are the final values of the enable bench and the figures of
the bias bench at each corner, from ``signoff run signoff/lna.toml`` in the CI
run of c8dbade on a clean clone (2026-12-25), on the extracted core. The bias
bench reads the saturation margins of cell 1 and of the OTA from a schematic
copy of lna_core on its own identical supply, because the extracted devices
have no schematic names; a C-only extraction moves no DC voltage.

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
     - 0.508
     - 0.339
     - 0.311
     - 0.705
   * - REP - VDD/2 (% of VDD)
     - 0.08
     - -0.18
     - -0.20
     - 0.07
   * - D1 - REP (mV)
     - 21
     - 65
     - -87
     - 166
   * - Cells 2 to 4 drains from REP (% of VDD)
     - 0.035
     - 0.041
     - 0.043
     - 0.035
   * - Cell 1 driver and load above saturation (V), schematic copy
     - 0.31
     - 0.27
     - 0.19
     - 0.27
   * - VBP margin to the OTA range (V)
     - 0.26
     - 0.089
     - 0.061
     - 0.46
   * - OTA tail above saturation (V), schematic copy
     - -0.031
     - -0.076
     - -0.127
     - 0.081
   * - Largest rppd current over the kit's Imax (XRL), schematic copy
     - 0.61
     - 0.46
     - 0.60
     - 0.57

VBP stays inside the OTA's output range (0.25 V to VDD - 0.15 V) at every
corner, but at the slow corners its margin to the floor is short of the 0.1 V
that the plan asks for, and the OTA tail, one unit finger from VBN, runs
below its saturation voltage at three corners. Both stand in signoff/pending.
A trial on schematic copies meets both at every corner, at a cost of 0.5 dB
of IIP3 at ss_cold and 0.64 dB of the lowest S21, and is not yet drawn into
the core (doc/failures.rst, note 37).
The loop still holds REP within 0.21 % of VDD of VDD/2. Cell 1's drain moves
away from the replica because part of its load is a resistor, and its driver
and load keep at least 0.19 V above their saturation voltages.

5. Performance
==============

The table gives the worst of the four corners (tt; ss at 1.08 V and -40 C; ss
at 1.08 V and 85 C; ff at 1.32 V and -40 C) on the extracted core, from
``signoff run signoff/lna.toml`` in the CI run of c8dbade on a clean clone
(2026-12-25), and on the schematic, from ``signoff sim signoff/lna.toml`` with
every bench and ``--schematic`` on 2026-12-24 (XRL then 4 um wide). The tables
by corner of both runs are doc/results.md, written by doc/results.py from
their values.csv. The model's rows are in section 11, and the curves over
frequency and temperature in section 6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted, worst
     - Schematic, worst
     - Bench
   * - S21, 1 to 5 GHz
     - >= 12 dB
     - 14.37 dB, ss_cold
     - 16.35 dB, ss_hot
     - sparam
   * - Noise figure, 2.4 GHz
     - <= 5.5 dB
     - 4.69 dB, ss_hot
     - 5.05 dB, ss_hot
     - noise
   * - S11, 1 to 5 GHz
     - <= -7 dB
     - -7.60 dB, ss_hot
     - -7.48 dB, tt
     - sparam
   * - K, 0.1 to 20 GHz
     - > 1
     - 17.8, tt
     - 14.6, tt
     - sparam
   * - B1, 0.1 to 20 GHz
     - > 0
     - 0.325, ff_cold
     - 0.325, ff_cold
     - sparam
   * - Yield of S21 >= 12 dB at 2.4 GHz, ss_cold
     - >= 95 of 100
     - 100 of 100, lowest 20.95 dB
     - 100 of 100, lowest 20.19 dB
     - mismatch
   * - IIP3, 2.4 GHz, model (section 11)
     - >= -15 dBm
     - model fitted on the extracted core: -20.12 dBm, ss_cold (missed)
     -
     - model
   * - IIP3, 2.4 GHz, transistors
     - >= -15 dBm
     - -19.60 dBm, ss_cold (missed)
     - -18.16 dBm, ss_cold (missed)
     - twotone
   * - Supply power
     - <= 28 mW
     - 27.1 mW, tt
     - 27.0 mW, tt
     - power
   * - Disabled power, IBIAS flowing
     -
     - 0.12 mW, tt
     - 0.12 mW, tt
     - power
   * - Tone gain, 2.4 GHz
     - >= 12 dB
     - 21.49 dB, ff_cold
     - 20.75 dB, ss_hot
     - tone
   * - Enable settling
     - <= 1000 ns
     - 712 ns, ss_cold
     - 714 ns, ss_cold
     - enable
   * - The same after a 200 ns dropout of EN
     - <= 1000 ns
     - 564 ns, ss_cold
     - 567 ns, ss_cold
     - enable, dropout=1

The stretch noise figure of 4.5 dB at tt is met at 3.87 dB extracted and
4.19 dB on the schematic. IIP3 on the transistors is -19.60 dBm at ss_cold and
-18.05 dBm at ss_hot on the extracted core (-18.16 and -16.26 dBm on the
schematic). It misses the specification's -15 dBm, and the stretch IIP3 of
-10 dBm at tt is missed too; doc/failures.rst (note 18) gives the
stage-by-stage analysis and three attempts. The disabled power is taken 0.4
to 0.6 us after EN falls.

The drawn core changes the figures as follows. At 2.4 GHz it gives 0.8 to
1.0 dB more S21 than the schematic (22.92 against 21.89 dB at tt, 21.87
against 21.03 dB at ss_cold) and 0.3 to 0.4 dB less noise figure: the
extraction simulates every RF finger as its own device, with more gate
capacitance and less gate resistance than one multi-finger instance
(``signoff help drawn``). Its wiring capacitance lowers the top of the band:
S21 at 5 GHz is 16.99 against 19.59 dB at tt and 14.37 against 17.96 dB at
ss_cold, where the lowest S21 of the band sits. The gain from the source to
cell 4's output is 1.4 dB higher at tt (section 7), and the last cells set
the intercept, so IIP3 is 1.4 to 1.8 dB lower. Every row that the schematic
met is still met; the S21 row keeps 2.37 dB of margin at ss_cold. These
rows are judged on the C-only extraction; section 10.1 and doc/rc.md give the
chain on the RC extraction, where S21 at 5 GHz falls a further 2.7 to 3.1 dB.

The crossings that the four corners leave out were run once with each
block's shortest bench, on lna_top with the drawn core from its C-only
extraction (``make crossings`` on a clean clone at 483f619, doc/crossings.md,
SIGNOFF PASS): ff at 85 C with 1.08 and 1.32 V, ss at 85 C with 1.32 V, ff at
-40 C with the passives at their high corner and ss at 85 C with them at
their low corner. Every row held, the closest being S11 at -7.19 dB and the
noise figure at 4.79 dB (both ss, 85 C, low passives), B1 at 0.278 (ff, 85 C,
1.32 V) and the largest rppd current at 0.757 of the kit's limit (ff, 85 C,
1.32 V; XRL).

6. Frequency and temperature
============================

The plots below are drawn by ``make plots`` (doc/plots.py) from ``signoff
sim`` runs of the extracted core, and the IIP3 plot from the model fitted at
each corner; each plot's title names its run. The S-parameter, noise and
temperature runs were made on the tree of commit 71c51b2 with the plotting and
model files not yet committed ("dirty" in their titles). They show the first
drawing of the core: its supply wiring and chain tracks have been redrawn
since (doc/failures.rst notes 39 to 44) and XRL widened (note 42), and the
plots were not redrawn; every figure quoted in this section is read from those
runs of the first drawing. On them S21 peaks near 2.8 GHz and is lowest at the
5 GHz band edge at every corner, and S11 stays under -7 dB from 1 to 5 GHz;
the present drawing's figures at the band edges are those of section 5 and
doc/rc.md.

.. image:: sparam.png
   :width: 100%

.. image:: stability.png
   :width: 100%

The noise figure is lowest near 3.4 GHz. The specification holds it at
2.4 GHz, where it is 3.29 to 4.67 dB. At 1 GHz it is 5.63 to 7.26 dB, above
5.5 dB at every corner, and at ss_hot it is above 5.5 dB below about 1.7 GHz
and above about 5.5 GHz; the specification sets no noise limit there.

.. image:: noise.png
   :width: 100%

At tt, S21 at 2.4 GHz is 21.49, 22.68 and 22.08 dB at -40, 27 and 85 C, and
the noise figure 3.41, 3.83 and 4.39 dB.

.. image:: temperature.png
   :width: 100%

The model's IIP3 changes by less than 1.6 dB from 1 to 5 GHz at every
corner. At ss_cold it stays between -20.04 and -19.81 dBm, and at tt it
falls from -18.16 to -19.70 dBm, because the quadrature terms grow with
frequency while every cubic term keeps its value fitted at 2.4 GHz. It stays
below the specification's -15 dBm everywhere. The plot sweeps the parameters
of each corner from the clean-clone CI run of 605047c through doc/plots.py,
on model/lna.va with the derivative pole of note 36, which that run did not
yet have. The run of 5a28e35 (section 11) fitted the same parameters with the
pole, and its IIP3 at 2.4 GHz is that of the plot within 0.01 dB.

.. image:: iip3.png
   :width: 100%

7. Gain by stage
================

Each stage is loaded by the next one. The figures are from the stages bench
at tt on the extracted core (``signoff sim signoff/lna.toml stages --corner
tt`` at c8dbade, 2026-12-25, the C-only extraction of the present drawing)
and on the schematic (the same bench in the ``--schematic`` run of section 5,
2026-12-24); the match gain is taken against VS/2.

.. list-table::
   :header-rows: 1

   * - Stage
     - Extracted, 2.4 GHz (dB)
     - Extracted, 5 GHz (dB)
     - Schematic, 2.4 GHz (dB)
     - Schematic, 5 GHz (dB)
   * - lna_match
     - 3.37
     - 0.67
     - 3.25
     - 0.43
   * - lna_cell_in
     - 13.61
     - 12.23
     - 13.74
     - 13.29
   * - coupling 1
     - -0.33
     - -0.29
     - -0.25
     - -0.23
   * - cell 2, two instances
     - 4.61
     - 2.37
     - 4.21
     - 3.60
   * - coupling 2
     - -0.44
     - -0.42
     - -0.33
     - -0.33
   * - cell 3, three instances, into cell 4 and the buffer sink
     - 1.51
     - 1.11
     - 0.88
     - 1.59
   * - coupling 3
     - -0.64
     - -0.65
     - -0.45
     - -0.46
   * - cell 4, three instances
     - 2.31
     - 3.67
     - 1.51
     - 2.94
   * - coupling 4
     - -0.15
     - -0.16
     - -0.12
     - -0.13
   * - lna_buffer into 50 ohm
     - -0.92
     - -1.55
     - -0.54
     - -1.10
   * - whole chain (S21)
     - 22.92
     - 16.99
     - 21.89
     - 19.59

The extracted cells 2 to 4 gain 0.4 to 0.8 dB more at 2.4 GHz than their
schematics; at 5 GHz cell 1 gains 1.1 dB less, cell 2 1.2 dB less, cell 3
0.5 dB less and cell 4 0.7 dB more, and the couplings lose 0.03 to 0.19 dB
more to the wiring capacitance of the gate nets.

Over temperature at tt, on the schematic with the estimated wire loads that
it had before the core was drawn (``make temps``, sparam bench at -40, 27 and
85 C, not rerun since), S21
at 2.4 GHz is 20.8, 22.0 and 21.4 dB, and the lowest S21 from 1 to 5 GHz is
15.5, 17.3 and 16.7 dB.

8. Noise
========

The noise figure is taken against a silent source resistor as
F = 1 + inoise^2 / (4 k 290 K Rs), and a matched 6 dB pad run through the same
bench and measurement reads its own F = 1 + (L - 1) T / 290 K within 2e-6 dB
at every corner (row noise_pad). At ss_hot the added noise divides as
follows on the schematic with the estimated wire loads that it had before
the core was drawn (noise bench of ``signoff sim signoff/lna.toml noise
--corner ss_hot``, 2026-12-24, shares summed by block from its noise.dat;
not rerun on the extracted core): cell 2
29 %, the cell 1 drivers 24 %, the match resistor 12 %, cell 1's PMOS load
11 %, cell 3 10 %, cell 4 4 %, the losses of L1 and L2 3 and 2 %, and cell 1's
rppd load 2 %. The channel-noise factor of one cell 1 driver, from a .noise
run of that device alone, is 0.80 to 0.86 (devnoise bench), and one 10 k rppd
makes its 4kTR in .noise within 0.01 %.

9. Bias, loop and enable
========================

The replica loop crosses over at 26 to 64 MHz with 63 to 84 degrees of phase
margin and 34 to 48 dB of DC gain (loop bench, Tian's two injections at the
OTA output, on a generated schematic copy of lna_core in both runs of
section 5). On the extracted core, after EN rises, VBN, VBP, REP and the four
cell outputs settle within 1 % of VDD in 470 to 715 ns, and in 385 to 567 ns
when EN rises again after a 200 ns dropout; REP sits within 0.21 % of VDD of
VDD/2 (row replica_mid), and the idle ripple at RFOUT is below 1 uV (enable
bench, ``signoff run`` of section 5). The closed loop's answer to a small
current step into VBP moves VBP by 1.2 to 2.3 mV with -1.2 to 11.1 % of
overshoot (vbpstep bench, in the ``--schematic`` run of section 5; it holds no
row and CI does not run it).

10. Drawn core
==============

lna_core is drawn by layout/lna_core.py, a script on klayout.db that places
the kit's PCells one at a time and wires them; ``make layout`` writes
build/layout/lna_core.gds, and no GDS is committed. The core is 1178.7 um by
266.6 um, 3.1424e5 um^2 (figure lna_core.area_um2 of ``signoff run
signoff/lna_core.toml``). The signal chain runs in one row from RFG at the
left to RFOUT at the right, on 1.5 um Metal3 tracks with 1.5 um after each
(the buffer's SRC, SG and RFOUT on 3 um Metal3 doubled on Metal4), with its
coupling capacitors above it. The bias reference, the replica with its OTA
and the power-down switches lie in a second row, drawn mirrored under the
first, with the supply decoupling capacitors below them. The replica's
fingers have the width, length and orientation of the cells' fingers; the
reference and its mirrors are unit fingers of 4 um at 2 um; the OTA pair is
eight unit fingers in the order ABBAABBA with a dummy at each end; each half
of the mid-rail divider is two interleaved units in series; a guard ring
surrounds cell 1. doc/lna_core.png shows the drawing (``make picture``).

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
up. The Metal3 supply tracks, which feed taps, capacitor plates and small
devices, are tied to their straps at three places in each row, and the bias
row's VDD strap is fed from the signal row's by a TopMetal1 strap at the left
end. The VSS and VDD ports are labelled on their straps at the middle of the
chain's stacks, VDDO at the right end of its strap. The straps stay at 28 um,
under the 30 um at which the kit asks for slits.

The table gives the wiring budgets with their figures, from the RC extraction
of this drawing. Resistances come from ``make wiring`` on a clean clone at
483f619 (doc/wiring.md, tt), drops from the supply rows of ``signoff run
signoff/lna_core.toml`` in the clean-clone CI run of c8dbade (2026-12-25),
densities from ``make rules`` in the same CI run at ff, 1.32 V and 85 C, the
corner of highest current, and the chain's gain from ``make rc`` on a clean
clone at b9b01ec (doc/rc.md, four corners). The drawing has not changed
since b9b01ec. Every figure is of the extracted layout.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Figure
   * - VSS rise, port to any device terminal, tt
     - 10 mV
     - 2.82 mV
   * - VDD and VDDO drop, port to any device terminal, tt
     - 10 mV
     - 7.64 mV and 3.88 mV
   * - VSS rise plus the larger drop, tt, ss_hot and ff_cold
     - 20 mV
     - 10.46, 10.48 and 9.68 mV
   * - Sources of cell 1's drivers to the VSS port
     - 0.5 ohm
     - 0.30 ohm
   * - Sources of each other cell's drivers to the VSS port
     - 1 ohm
     - 0.34 to 0.57 ohm
   * - Each chain net, its port or coupling plate to its devices
     - 1 ohm
     - 0.42 ohm (RFOUT) to 7.3 ohm (G2); RFG 3.4 ohm; missed on every net
       but RFOUT
   * - DC current density of every recorded supply wire and cut
     - the kit's LEF densities
     - 0.231 of its limit at most (Via2 of a follower's VDDO stack)
   * - Chain S21, RC less C-only extraction, 2.4 GHz
     - 0.5 dB
     - -0.82 (ss_cold) to -1.41 dB (ss_hot), -1.28 dB at tt, missed
   * - Chain S21, RC less C-only extraction, 5 GHz
     - 0.5 dB
     - -2.68 (ff_cold) to -3.12 dB (ss_hot), -2.93 dB at tt, missed

The chain nets and the chain's gain on the RC extraction miss their budgets.
On the chain with the RC extraction, S21 at 5 GHz, the lowest of the band, is
14.05 dB at tt, 11.44 dB at ss_cold, 12.65 dB at ss_hot and 12.98 dB at ff_cold
(doc/rc.md), so the specification's 12 dB would be missed at ss_cold on this
extraction; the chain's rows are judged on the C-only extraction (kit notes,
section 3, item 10), where the lowest is 14.37 dB at ss_cold. The noise
figure at 2.4 GHz rises from 3.87 to 4.48 dB at tt and from 4.69 to 5.39 dB at
ss_hot. Part of the extra resistance sits in the contacts and poly of each
finger inside the kit's PCells, which neither the schematic nor the C-only
extraction carries; the rest is spread over every chain net, most of it in
resistors of 5 ohm or more. Every wider track, riser or gate cut that was
tried cost more in capacitance at 5 GHz than it saved (doc/failures.rst notes
43 and 44; note 44 has the trials of track width and spacing). The misses
stand in signoff/pending (rc_chain_budget, rf_net_resistance, core_gain_5g).
The density check reads the supply wires and cuts that the drawing script
records in build/layout/lna_core.wires.json (straps, stacks, track ties and
the VDD crossing), confirms each against the GDS, and sums the DC currents of
the devices each one feeds, from a transient of the schematic at ff, 1.32 V
and 85 C (benches/currents.sp). The device rows' own source bars and fingers
are not in the record.

10.2 Checks
-----------

The checks of the drawn core are listed below. Each is run by CI.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, the kit's deck
     - zero errors
     - ``signoff run signoff/lna_core.toml``, drc
   * - LVS against spice/lna_core.spice and its blocks
     - match
     - the same run, lvs
   * - Gain of the core alone at 2.4 GHz on the RC extraction (row core_gain)
     - 21.62 dB tt, 20.67 dB ss_hot, 20.55 dB ff_cold
     - the same run, spec
   * - Gain of the core alone at 5 GHz on the RC extraction (row core_gain_5g, at least 14.13 dB, 0.5 dB under the C-only 14.63 dB at ff_cold)
     - 13.81 dB tt, 12.16 dB ss_hot, 12.70 dB ff_cold, missed at every corner (signoff/pending)
     - the same run, spec
   * - Supply drops (rows supply_drop, vss_rise, vdd_drop, vddo_drop)
     - as in section 10.1
     - the same run, spec
   * - Planted layout fault load_filter_on_vbn (one cell's load filter resistor drawn to VBN)
     - caught by LVS
     - the same run, faults
   * - Planted layout fault bias_source_far (the bias diode's source on a 2 um Metal1 strap to the far end of its row)
     - caught by the row vss_rise (20.79 mV at tt)
     - the same run, faults
   * - LU.b and wide-metal spacing, the project's own measurement
     - no violation of either
     - ``make rules`` (layout/rules.py)
   * - DC current density of the supply wiring, the project's own measurement
     - no violation
     - ``make rules`` (layout/density.py)
   * - Planted circuit fault ota_inputs_swapped, patched into the schematic and the drawing script, the layout rebuilt
     - caught by the row replica_mid
     - ``signoff run signoff/lna.toml``, faults

The CI run of 3158656, on the same drawing, gave the core's gains within
0.013 dB of those above (13.80, 12.15 and 12.69 dB at 5 GHz); what sets that
difference between two extractions of one GDS was not looked into. The
chain's rows in signoff/lna.toml are judged on the C-only extraction.
``make rc`` runs the sparam, noise and tone benches on both extractions at
the four corners and records them in doc/rc.md. The kit deck's wide-space
checks were not compared with the project's own on a case where a wide line
lies beside another wide line; this stands in signoff/pending
(drc_wide_space_shielding). doc/failures.rst (notes 24 to 30 and 39 to 44)
records the layout's failures on the way, each with its cause and fix.

11. Behavioural model
=====================

model/lna.va is a Verilog-A model of lna_top, compiled with OpenVAF. Its
input is a shunt rin and cin, followed by a series noise voltage en. Six
stages follow, the match, the four cells and the buffer, each
u = a1 x + a3 x^3 + (b3/w3) d(x^3)/dt and y = (1 + s/wz) / (1 + s/wp) u,
with its pole and zero as an internal RC node. b3 is the part of the cubic
term in quadrature with the input at w3 = 2 pi 2.4 GHz: the turn of a stage's
gain phase as its swing grows (AM-PM), from its nonlinear capacitances. Its
derivative is taken through a pole at 1 THz, which turns it by 0.14 degrees
at 2.4 GHz, because a bare d/dt stalled the transient at 4 GHz
(doc/failures.rst, note 36). The buffer's output drives RFOUT through rout in parallel with cout. The model
bench (``python3 -m model.bench``, the command of the bench model in
signoff/lna.toml) fits it at each corner from block simulations. Each block
deck holds the schematic blocks split into their drawn fingers (as the
extraction has them), every extracted wiring capacitor of the drawn core
between its two nets, the bias blocks, and every stage after the one
measured, because the later stages feed back through VDD and the bias lines
(doc/failures.rst, note 31). An AC sweep from 0.4 to 6 GHz gives each
stage's a1, wp and wz (a Levy fit, with a1 scaled to the exact gain at
2.4 GHz), and the port admittances at 2.4 GHz give rin, cin, rout and cout.
A single 2.4 GHz tone at one and at two times the swing that each stage sees
in the chain at -35 dBm gives a3 and b3 from the complex gain, output phasor
over input phasor, at the two swings. Each stage's tones run in the deck that
starts one stage upstream, so that the stage is driven by the block before
it, as in the chain: the match and cell 1 in the match's deck from 50 ohm,
cell 2 in cell 1's deck, and so on to cell 4 and the buffer in cell 3's deck
(doc/failures.rst, note 36). A .noise run of the match and cell 1 gives en.
No fit sees the whole chain's S21. Away from 2.4 GHz the cubic terms keep
their fitted values, and the quadrature term grows with frequency as its
d/dt does, so the model's IIP3 over the band (section 6) is a sketch, fitted
at one frequency.

The fitted stage parameters at tt and ss_cold are listed below (model bench
in the clean-clone CI run of c8dbade, ``signoff run signoff/lna.toml``, on
2026-12-25, on the C-only extraction of the present drawing; model.json in
each corner's run folder). A negative fz is a right-half-plane zero and
fp = 0 means no pole below 10 THz.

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
     - 1.006
     - 1.76
     - -23.1
     - 20.6
     - -5.7
   * - tt
     - cell 1
     - -4.852
     - 47.7
     - -69.3
     - 7.0
     - -22.2
   * - tt
     - cell 2
     - -1.782
     - -3.77
     - 0.055
     - 5.9
     - -27.3
   * - tt
     - cell 3
     - -1.122
     - -2.42
     - -1.38
     - 13.0
     - -15.2
   * - tt
     - cell 4
     - -1.352
     - -2.44
     - -2.21
     - none
     - -12.0
   * - tt
     - buffer
     - 1.319
     - -0.346
     - 0.395
     - none
     - 11.7
   * - ss_cold
     - match
     - 1.008
     - -5.54
     - -28.2
     - 25.1
     - -5.8
   * - ss_cold
     - cell 1
     - -5.059
     - 41.4
     - -97.5
     - 5.4
     - -26.7
   * - ss_cold
     - cell 2
     - -1.766
     - -4.5
     - 0.404
     - 5.1
     - -26.9
   * - ss_cold
     - cell 3
     - -1.125
     - -3.72
     - -1.7
     - 9.7
     - -16.2
   * - ss_cold
     - cell 4
     - -1.330
     - -3.94
     - -3.27
     - 136.2
     - -10.7
   * - ss_cold
     - buffer
     - 1.327
     - -0.535
     - 0.569
     - none
     - 14.2

The ports at tt are rin = 112 ohm with cin = 0.35 pF, rout = 25.5 ohm with
cout = 0.73 pF, and en = 0.57 nV/sqrt(Hz). The agreement with the extracted
transistors is given below, from the same run. The model's noise figure holds
the match and cell 1 alone, so it reads 1.1 to 1.4 dB under the chain's.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 2.4 GHz, model (dB)
     - S21 at 2.4 GHz, extracted (dB)
     - IIP3, model (dBm)
     - IIP3, extracted transistors (dBm)
     - NF, model (dB)
   * - tt
     - 23.67
     - 22.92
     - -18.86
     - not run
     - 2.77
   * - ss_cold
     - 22.62
     - 21.87
     - -20.12
     - -19.60
     - 2.40
   * - ss_hot
     - 22.72
     - 21.97
     - -18.14
     - -18.05
     - 3.32
   * - ff_cold
     - 22.32
     - 21.54
     - -19.07
     - not run
     - 2.26

The model's S21 at 2.4 GHz is within 0.75 to 0.78 dB of the extracted
chain, inside the specification's 1 dB (row model_s21). Its IIP3 is 0.51 dB
below the transistors' at ss_cold and 0.10 dB below at ss_hot, inside the
project's own 1 dB (row model_iip3). The first fit, from the magnitudes of
tones driven by an ideal source at each stage, read 1.20 dB high at ss_cold
(doc/failures.rst, notes 34 and 36). The specification's IIP3 row, judged on
the model at both slow corners, is missed at -20.12 dBm, as it is on the
transistors. A planted circuit fault (coupling_digit_dropped, cell 2's
coupling capacitor drawn and netlisted at a tenth of its side) must drop the
model's gain at tt under 12 dB and is caught by the row model_gain.

12. Verification status
=======================

The checks that were run in the CI run of c8dbade on a clean clone with an
empty HOME (2026-12-25) are the pytest tests of rfmeas, layout/rules.py,
layout/density.py, the model runner and the model fit, ``make rules`` (LU.b,
wide-metal spacing and the DC current density at ff, 1.32 V and 85 C),
``signoff run signoff/lna_core.toml`` on the RC extraction (DRC, LVS,
extraction, the core's gain and supply rows at three corners, and the layout
faults load_filter_on_vbn and bias_source_far) and ``signoff run
signoff/lna.toml`` on the C-only extraction (every bench with a row at the
four corners, the model bench, the 100-sample mismatch run at ss_cold, and
the planted faults ota_inputs_swapped and coupling_digit_dropped). The
figures of sections 5, 10 and 11 come from the runs named there. ``make rc``
(doc/rc.md), ``make wiring`` (doc/wiring.md) and ``make crossings``
(doc/crossings.md) were run on clean clones of this drawing, outside CI, at
the commits their files name. The schematic figures come from ``signoff sim
... --schematic`` of 2026-12-24, outside CI, on the schematic as it was then,
with XRL 4 um wide. ``make temps`` and ``make probe`` were run before the core
was drawn and not since. IIP3 on the model and on the transistors, the VBP
margin, the OTA tail's saturation, the core's gain at 5 GHz on the RC
extraction and the wiring budgets of the chain nets and of the chain's RC
gain are met by no run and stand in signoff/pending. The IP holds no logic.
