============================================
RF device probes: schematic against layout
============================================

Three small cells hold the RF transistors of the signal path, drawn with the
kit's PCells, so that the schematic's rfmode=1 instances can be compared with
the same devices after ``signoff extract``. Every probe and device figure
below is at tt, 1.2 V and 27 C, from the runs of 2026-12-24 named beside it.

1. Design
=========

layout/probe.py draws each device as one PCell (nmos, pmos, rppd, cmim) and
straps it: a poly bar joins the gate fingers above the device, a Metal1 bar
joins the sources below it, and a Metal2 bar joins the drains through Via1.
Substrate ties are ptap1 strips under the NMOS sources, and the well tie is
one ntap1 strip, 1 um high, under the PMOS of probe_cell in a common NWell.
The MIM capacitors of probe_cell are reached through via stacks to Metal5 and
TopMetal1. The schematics in layout/probe/ use rfmode=1 on every transistor.
layout/probe.toml lists the cells.

The cells are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
   * - probe_driver
     - G D VSS
     - one cell 1 driver unit, sg13_lv_nmos w=10u ng=5
   * - probe_cell
     - G D VBN VBP VDD VSS
     - one lna_cell without its start-up bypass: driver w=24u ng=12, diode
       load w=36u ng=6, current-source load w=18u ng=3, their rppd and
       cap_cmim
   * - probe_follower
     - IN SG SRC VDDO VSS
     - one follower unit w=40u ng=10 and one sink unit w=20u ng=10

The probe cell keeps the load split of the first lna_cell (six diode-tied and
three current-source fingers). The chain's lna_cell and lna_cell_split use the
same 6 um load fingers and 2 um driver fingers in other counts (eight tied, or
five and three), so the probe's figures a finger hold for them. All lengths
are 0.13 um. ``signoff run layout/probe.toml --only drc,lvs``
passes on the three cells (no DRC violation, every device and port matched).

2. The RF model on single devices
=================================

The rfdevices bench (``signoff sim signoff/lna.toml rfdevices --corner tt``)
drives each gate alone with the drain, source and bulk on ideal sources. Its
figures are single schematic devices on the kit's models, with rfmode 1 and 0.

.. list-table::
   :header-rows: 1

   * - Instance
     - Re(Zin), rfmode 1 (ohm)
     - Re(Zin), rfmode 0 (ohm)
     - Cgg, rfmode 1 (fF)
     - Cgg, rfmode 0 (fF)
   * - cell 1 driver unit
     - 54.69
     - 10.03
     - 14.71
     - 13.61
   * - lna_cell driver
     - 46.61
     - 4.18
     - 35.01
     - 31.54
   * - lna_cell diode-tied load, 48 um in 8 fingers
     - 30.28
     - 0.10
     - 59.16
     - 60.26
   * - lna_cell_split diode-tied load and cell 1 load unit, 30 um in 5
     - 34.91
     - 0.17
     - 38.08
     - 38.12
   * - current-source load
     - 43.01
     - 0.28
     - 24.02
     - 23.35
   * - follower unit
     - 44.87
     - 2.51
     - 50.31
     - 49.97
   * - sink unit
     - 47.75
     - 5.01
     - 29.31
     - 26.54

The RF model adds 30 to 45 ohm to every instance and 8 to 11 % of gate
capacitance to the NMOS of 2 um fingers, at most 3 % elsewhere.

3. Schematic against extracted
==============================

``make probe`` draws the cells, extracts them with ``signoff extract
layout/probe.toml`` and runs layout/probe_compare.py, which simulates
layout/probe/CELL.spice and build/extracted/CELL.spice with the kit's tt
models. The driving gate sees the drain and every other port on an ideal
source. The bias resistor of probe_cell carries the same AC drive at both
ends, so Re(Zin) is that of the gate and its wiring. The gain of probe_cell
is taken from G to D into 50 fF, with VBP set by a slow loop that holds D at
0.6 V, as the replica does in the chain.

.. list-table::
   :header-rows: 1

   * - Cell and figure
     - Schematic
     - Extracted
     - Change
   * - probe_driver, Re(Zin) at G
     - 54.69 ohm
     - 23.35 ohm
     - -57 %
   * - probe_driver, Cin at G
     - 14.71 fF
     - 14.27 fF
     - -3.0 %
   * - probe_cell, Re(Zin) at G
     - 42.10 ohm
     - 8.57 ohm
     - -80 %
   * - probe_cell, Cin at G
     - 36.92 fF
     - 36.90 fF
     - -0.1 %
   * - probe_cell, gain at 2.4 GHz
     - 2.25 dB
     - 2.30 dB
     - +0.05 dB
   * - probe_cell, gain at 5 GHz
     - 1.26 dB
     - 1.28 dB
     - +0.02 dB
   * - probe_cell, gain at 5 GHz into 60 fF
     - 1.09 dB
     - 1.09 dB
     - +0.01 dB
   * - probe_follower, Re(Zin) at IN
     - 44.87 ohm
     - 9.34 ohm
     - -79 %
   * - probe_follower, Cin at IN
     - 50.31 fF
     - 47.01 fF
     - -6.5 %
   * - probe_follower, Re(Zin) at SG
     - 47.75 ohm
     - 11.68 ohm
     - -76 %
   * - probe_follower, Cin at SG
     - 29.31 fF
     - 28.62 fF
     - -2.4 %

The extracted netlist gives every finger its own rfmode=1 instance, so the
40 ohm offset is divided by the number of fingers and the gate resistance
falls by a factor of 2.3 to 4.9. The gate capacitance does not rise. The
extracted devices carry pre_layout=0, which in the kit's NMOS parameters
lowers the charge-length offset dlq by 20 nm and the overlap lov from 29.4 to
20.4 nm (the PMOS figures are close). This outweighs the 40 nm that the RF
model adds to dlq for an instance of fewer than three fingers, and the 1 to
3 fF of drawn wiring.

4. Margin for S21
=================

The probes cost no S21: the extracted cell gains 0.02 dB at 5 GHz. The
extracted gate charge can still be up to 20 % higher than the schematic's once
the core's own wiring is drawn. From the probe_cell rows, 10 fF more load
(50 to 60 fF, about 20 % of the next stage's input) takes 0.18 dB off one
cell's gain at 5 GHz. Cells 1 to 4 each drive transistor gates, so 20 % more
charge on every gate would take about 0.7 dB (four times 0.18 dB) off S21 at
5 GHz. That figure is scaled from the probe_cell rows and is not a simulation
of the chain. At least 0.7 dB of S21 margin should therefore be held on the
schematic until the core is drawn and extracted. The re-centred chain, on the
RF model, meets S21 by 3.0 dB at ss_cold (``signoff run signoff/lna.toml`` of
2026-12-24 on a clean clone). The lower gate resistance after extraction adds
to the gain and costs none.

5. Limits
=========

The probes were compared at tt only. They hold a unit's own wiring but not the
core's straps between instances or the coupling capacitors, for which the
schematic's wire loads stand. Wire resistance is not extracted. A full
``signoff run layout/probe.toml`` fails its spec check, because the probe
configuration holds no specification row, so only drc and lvs are run on it.
