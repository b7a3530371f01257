=================================
IIP3 attempt 1: the output stages
=================================

The record of one of the three attempts at the specification's IIP3 of
-15 dBm at 2.4 GHz (row iip3 of signoff/lna.limits.toml). The analysis that
led to it is doc/failures.rst note 18. Each trial was made on a scratch copy
of the design before its last match refit, and measured with the twotone
bench at ss_cold on the transistors, on the C-only extraction of lna_core.
The design itself then gave -18.86 dBm there.

What was changed
================

The stage-by-stage intercept put two thirds of the third-order products in
cells 3 and 4, which drive the buffer, so this attempt changed the last
stages, one trial at a time:

- the source-follower buffer at 7 mA in place of 4 mA;
- cell 4 drawn as four instances in parallel in place of one;
- cells 3 and 4 on split loads, a PMOS load with a 140 to 800 ohm peaking
  resistor, in place of their diode loads.

Figures at ss_cold
==================

- Buffer at 7 mA: the output intercept rose by 0.3 dB, at 3 mA more supply
  current.
- Cell 4 as four instances: no change of the intercept.
- Split loads with 140 to 800 ohm of peaking: output intercepts of +3.1 to
  +4.9 dBm and an IIP3 of -18.1 to -20.8 dBm, 0.5 to 1.4 dB below the
  diode loads.

Why it fell short
=================

None of the trials took IIP3 above -18.1 dBm. IIP3 is the output intercept
less the gain at 2.4 GHz. The stronger buffer moved the output intercept by
0.3 dB alone, so the buffer makes few of the products. The split loads
raised the output intercept, but raised the gain at 2.4 GHz by more, so
IIP3 fell.
