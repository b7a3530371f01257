=============================
IIP3 attempt 3: the front end
=============================

The record of one of the three attempts at the specification's IIP3 of
-15 dBm at 2.4 GHz (row iip3 of signoff/lna.limits.toml). The analysis that
led to it is doc/failures.rst note 18. Each trial was made on a scratch copy
of the design before its last match refit, and measured with the twotone
bench at ss_cold on the transistors, on the C-only extraction of lna_core.

What was changed
================

The gate node and cell 1 make a sixth of the products, and the PMOS of
cell 1, whose gate is on the input, is their cause. Three trials aimed at
the front end and at the gain in front of cells 3 and 4:

- a smaller coupling capacitor to the gate of cell 1's PMOS, so that the
  PMOS sees a divided drive;
- a lower-Q input match, with R1 of 17 ohm;
- less peaking in cell 2, for less gain ahead of cells 3 and 4.

Figures at ss_cold
==================

- Divided drive of the PMOS gate: IIP3 moved by less than 0.6 dB.
- Lower-Q match with R1 of 17 ohm: IIP3 moved by less than 0.6 dB.
- Less peaking in cell 2: IIP3 of -17.6 dBm, with the lowest S21 at
  13.3 dB.

Why it fell short
=================

The gate node and cell 1 make only a sixth of the products, so the divided
drive and the lower-Q match moved IIP3 by little. The analysis of note 18
found that without the PMOS on the input the intercept at D1 was 6.6 dB
higher, but the noise figure at ss_hot was then 6.3 dB, over its limit. Less
peaking in cell 2 lowered the gain ahead of cells 3 and 4 and gave the best
figure of the attempt, -17.6 dBm, still 2.6 dB short, with the lowest S21
down to 13.3 dB.
