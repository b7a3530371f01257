=================================================
IIP3 attempt 2: higher overdrive in cells 3 and 4
=================================================

The record of one of the three attempts at the specification's IIP3 of
-15 dBm at 2.4 GHz (row iip3 of signoff/lna.limits.toml). The analysis that
led to it is doc/failures.rst note 18. The trial was made on a scratch copy
of the design before its last match refit, and measured with the twotone
bench at ss_cold on the transistors, on the C-only extraction of lna_core.
The noise figure was taken at ss_hot.

What was changed
================

Cells 3 and 4 make two thirds of the products, with an input intercept near
+6.5 dBm each. A higher gate overdrive makes a common-source stage more
linear, so the two cells took their bias from a second bias diode of 1 um
fingers, which raised their overdrive.

Figures
=======

- The own intercept of cells 3 and 4 rose by about 2.5 dB.
- The chain gave an IIP3 of -15.9 dBm at ss_cold, at 18.3 dB of gain.
- The noise figure at 2.4 GHz at ss_hot was 5.67 dB, over the
  specification's 5.5 dB.
- Cell 2 then made a third of the products.

Why it fell short
=================

IIP3 came within 0.9 dB of its limit, but the chain's gain at 2.4 GHz fell
to 18.3 dB, against 20.5 dB for the design at ss_cold, and the noise figure
at ss_hot went over its limit. With cells 3 and 4 more linear, cell 2 made a
third of the products, so a further step would have had to make cell 2 more
linear too.
