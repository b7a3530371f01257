=====================================
LNA design review: findings and fixes
=====================================

The plan was reviewed before the first cut, and a second reading of the plan
and the specification added three cases. Each finding below is given with its
failing case, its severity, the fix and the test or run that covers it. The
result column gives the figure of the named run at the corner where it is
worst, from the schematic unless it says extracted (lna_top with the drawn
lna_core extracted, in ``signoff run signoff/lna.toml`` in the CI run of
c8dbade on a clean clone, 2026-12-25). Runs are ``signoff sim
signoff/lna.toml BENCH`` or ``signoff run signoff/lna.toml``.

1. Findings on the plan
=======================

The table lists the ten findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R1
     - serious
     - Noise budget without the PMOS load's channel noise and with a channel
       noise factor of 0.5 gave 5.6 to 5.7 dB at tt.
     - Cell 1 load split into 10 PMOS fingers at VBP and an rppd from VDD, so
       the load's noise is that of a 90 ohm resistor plus 1.5 mA of PMOS.
       The noise factor of one driver is measured, and every device's share
       is printed.
     - noise bench, every corner; devnoise bench (rppd against 4kTR, gamma)
     - NF 4.69 dB at ss_hot, 3.87 dB at tt, extracted; rppd noise 1.000 of
       4kTR; gamma 0.80 to 0.86
   * - R2
     - serious
     - A PMOS-input OTA cannot reach the VBP that ff_cold needs, and REP
       drifts 0.04 to 0.17 V off mid-rail.
     - NMOS-input 5T OTA, long pair, PMOS mirror sized near VDD - VBP, tail
       from VBN; REP on the diode side against an rppd VDD/2 reference.
     - enable bench (rep_err_pct, vbp_margin_v), every corner
     - REP within 0.21 % of VDD of VDD/2; VBP margin 61 mV at ss_hot,
       extracted, short of the 0.1 V of the plan (listed)
   * - R3
     - serious
     - Coupling capacitors of 8 times the next input lose 4.1 dB in four
       dividers.
     - Cc of 4 pF into cells 2 and 3 (42 and 28 times their inputs), 6 pF
       into cell 4 and the buffer sink (25 times) and 6 pF into the buffer;
       bottom plates carried as wire loads on the drain side.
     - stages bench at tt
     - dividers -0.23, -0.34, -0.48 and -0.14 dB at 2.4 GHz
   * - R4
     - serious
     - An L-C break at the OTA output moves the VBP load to the source side
       and reads 0 to 30 degrees for a loop of about 70.
     - Tian's two injections at the OTA output through a 0 V probe, with the
       whole VBP line in place, in generated copies of lna_core and
       lna_replica; cross-checked against a small current step into VBP.
     - loop bench, every corner; vbpstep bench
     - PM 65 degrees at ff_cold, 75 to 87 elsewhere; the step overshoots by
       11 % at ff_cold (about 57 degrees for a two-pole loop) and not at the
       other corners
   * - R5
     - serious
     - At a fixed IBIAS the gain moves by several dB over temperature, so S21
       at ss_hot and IIP3 at ss_cold fail together.
     - Gain of cells 2 to 4 set by a ratio of transconductances; IBIAS half
       constant and half proportional to absolute temperature (100 uA at
       27 C); the match lifts the band edge.
     - sparam at tt at -40, 27 and 85 C; gain_spread_db goal; twotone
       bench (iip3_transistors row)
     - S21 at 2.4 GHz 18.1, 18.3 and 17.3 dB at -40, 27 and 85 C on the
       first cut; spread 6.11 dB extracted (goal gain_spread_db); IIP3
       -19.60 dBm at ss_cold extracted, not met (note 18)
   * - R6
     - moderate
     - A follower sized for -3 dB presents 0.3 to 0.8 pF to cell 4.
     - The buffer is push-pull: its sink is driven from cell 4's gate, which
       gives -0.89 dB into 50 ohm with a 160 um follower.
     - stages bench (buffer into 50 ohm, cell 4 loaded by the buffer)
     - buffer -0.89 dB, cell 4 +2.20 dB at 2.4 GHz, tt
   * - R7
     - moderate
     - The buffer's signal current returns through cell 1's load on a shared
       VDD, and 40 pF of decoupling peaks near 0.8 GHz.
     - Own VDDO pin; both supplies fed through 1 nH and 0.5 ohm in every RF
       bench; 30 pF on VDD and 12 pF on VDDO, each in series with 5 ohm.
     - sparam (K, B1 from 0.1 to 20 GHz); enable (ripple at RFOUT)
     - K at least 86.3, B1 at least 0.226; ripple below 1 uV
   * - R8
     - moderate
     - The divider stayed on when disabled and the lifted VBP fed back
       through the OTA.
     - Divider cut at its foot by ENI; OTA tail from VBN; disabled power
       printed with IBIAS flowing.
     - power bench (pdis_mw)
     - 0.12 mW disabled at tt, 0.4 to 0.6 us after EN falls
   * - R9
     - moderate
     - A model fitted to the chain's own S21 would print only its residual.
     - Each stage is fitted from its own block deck (model/blocks.py); no
       fit sees the chain's S21, which is only the reference of s21_err_db.
     - model bench (model_s21 row)
     - model S21 within 0.75 to 0.78 dB of the extracted chain at 2.4 GHz
       at every corner
   * - R10
     - moderate
     - The loop's speed was overstated.
     - VBP decoupling of 10 pF with a 100 uA tail; the crossover is printed.
     - loop bench (ugb_hz)
     - 26 to 67 MHz, above the 4 to 8 MHz of the plan because the replica and
       OTA reach 2.5 mS; the phase margin holds

2. Cases from the second reading
================================

The three cases below were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - C1
     - serious
     - Cells 2 to 4 with a PMOS current-source load have about 12 dB each, so
       the chain has about 40 dB and IIP3 near -30 dBm.
     - Each cell has three quarters of its load fingers tied to the drain above
       8 MHz, so the cell gain is a ratio of transconductances near 1 to
       2 dB. The suggested AC-coupled resistor load was simulated and gave
       an output intercept 5.5 dB lower than the diode-tied load. IIP3 is
       measured on the transistors now.
     - twotone bench at both slow corners (own row iip3_transistors)
     - -14.77 dBm at ss_cold on the first cut; -19.60 dBm extracted on the
       chain re-centred for the RF model, not met (note 18)
   * - C2
     - serious
     - Rows that must hold on the extracted transistors are judged on the
       schematic while signoff/lna.toml is of kind models.
     - The core is drawn (layout/lna_core.py), lna_core has its layout key
       in signoff/lna.toml, and every bench simulates lna_top with the
       C-only extraction of lna_core; the off-core match stays schematic.
       The model bench is not built yet.
     - every bench of signoff/lna.toml on the extracted core
     - closed for the transistor rows: ``signoff run signoff/lna.toml`` in
       the CI run of c8dbade meets S21 (14.37 dB), NF (4.69 dB), S11
       (-7.60 dB), K (17.8) and B1 (0.325) at their worst corners on the
       extracted core; the model rows run in the same run. That was the
       C-only extraction; the rows now run on the RC extraction (R30),
       where S21, NF and S11 are missed
   * - C3
     - moderate
     - A 6 dB spread between the cold gain at 2.4 GHz and the hot gain leaves
       10 dB at 5 GHz.
     - The spread is held to 8 dB by a goal on the cold gain at 2.4 GHz and
       the lowest hot gain from 1 to 5 GHz.
     - sparam at ss_cold and ss_hot (goal gain_spread_db)
     - 5.0 dB

3. Review of the changed plan
=============================

The first cut departs from the plan in the cells' loads, the larger cell 4,
the push-pull buffer, the IBIAS law, the bias copy and the start-up windows.
These changes were reviewed against the specification and the plan by a
reviewer who had no part in them, with short simulations of its own. The
table gives its four findings; the cases that held are listed after it. The
fix of F3 follows the reviewer's suggestion and came after the review, so it
was checked by the benches named in its row but not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - F1
     - serious
     - EN low for 200 ns and high again: each start-up timer could only
       empty through its 300 k, so it was still past the trip point and the
       window stayed shut; settling took 1.73 us at tt and 2.08 us at
       ss_cold.
     - ENB is brought to every cell and to the replica, and an NMOS on it
       empties each timer within about 10 ns of EN falling.
     - own row reenable_settle (enable bench with dropout=1), every corner
     - 0.25 to 0.44 us
   * - F2
     - moderate
     - The noise figure at ss_hot had 0.05 dB of margin, and the schematic
       carries no resistance on RFG: 0.5 ohm in series with the cell 1 gate
       gave 5.49 dB and 1 ohm 5.52 dB. The kit's RF model of the driver
       (rfmode=1) gave 8.35 dB, which is not resolved. Both were measured
       before the cells were rebalanced (F3).
     - Not fixed. Listed in signoff/pending; the gate resistance of the
       drawn driver and the RFG line are to be carried into the noise bench
       with the layout.
     - noise bench at ss_hot
     - 5.37 dB after F3
   * - F3
     - moderate
     - Cell 3 drives two cells and the buffer sink: -2.1 dB at 5 GHz at tt
       and -2.6 dB at ss_hot, against +0.8 and +0.4 dB for cell 2, so S21 at
       ss_hot keeps only 0.8 dB of margin.
     - lna_cell is halved (1.2 mA); cells 2, 3 and 4 are two, three and three
       instances, the same 9.6 mA in all. Cell 3 then falls from 2.4 to 5 GHz
       no faster than cell 2, and the gain moved between stages gives IIP3
       and the noise figure 0.2 and 0.09 dB more margin.
     - stages and sparam benches at ss_hot; twotone and noise benches
     - cell 3 -0.36 dB at 5 GHz at tt; S21 12.78 dB at ss_hot
   * - F4
     - moderate
     - The OTA tail is out of saturation at every corner (77 uA instead of
       100 uA at tt) and at ss_hot XMIN is too, so the loop gain at DC is
       36 dB there against 45 dB at tt.
     - Not fixed. A wider pair lowered the phase margin at ff_cold to
       49 degrees and was dropped. Trial A9 of doc/failures.rst note 37 (a
       low-density tail from its own leg, a 0.5 um pair, shunted loads)
       meets the saturation and VBP rows on schematic copies at 0.5 dB of
       IIP3, and is not drawn yet. Listed in signoff/pending.
     - loop bench (loop_dc_db) at ss_hot
     - 36.1 dB; REP still within 0.19 % of VDD/2

The cases that held were: supply power (27.0 mW at tt) with both states
checked in the transient; the loop's phase margin at every corner; the small
step into VBP; enable from a long disable; S21, S11, K and B1 at every corner;
the mismatch yield; the tone gain; the headroom of cell 1's drain (0.45 V at
ss_hot), the buffer sink (0.38 V at ss_cold) and the cell drains (within 1 mV
of REP); the start-up switches and the clamp, which carry at most 2 pA in
operation; the bias diode's 0.33 kohm; and the CPU time of the longest deck
(twotone, 75 s).

4. Review of the first cut and of the revised plan
==================================================

The first cut's netlists and benches were read again, with its benches rerun
at tt and ss_hot and an independent S-parameter and noise deck beside rfmeas,
and the revised plan was then read by a reviewer with no part in it. The
table gives their findings R11 to R20 with the fix and the result. Results
are from the schematic with the kit's RF model on the signal path, in
``signoff run signoff/lna.toml`` of 2026-12-24 at the corner named, unless the
row names another run. The figures of sections 1 to 3 are those of the first
cut and were not rerun on the re-centred chain, except where this table gives
a new one.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R11
     - serious
     - The noise bench's source resistor sat at 317 K, since ngspice 45
       reads an instance temp= as 300.15 K plus its value, so every noise
       figure read 0.25 to 0.28 dB low.
     - Silent source and load; F = 1 + inoise^2 / (4 k 290 K Rs) in
       rfmeas.noise; a matched 6 dB pad of ideal resistors through the same
       bench and measurement at every corner (doc/failures.rst, note 15).
     - own row noise_pad (noisepad bench), every corner; rfmeas tests
     - pad within 2e-6 dB of 1 + (L - 1) T / 290 K at every corner
   * - R12
     - serious
     - The signal path ran on the DC-fitted model; with the RF model the
       first cut gave S21 10.89 dB and NF 6.22 dB at ss_hot.
     - rfmode=1 on every driver, load, follower and sink, in instances of at
       most ten fingers; the chain re-centred (notes 16 and 17); the
       rfdevices bench prints each RF shape's gate resistance and
       capacitance.
     - sparam and noise rows, every corner; rfdevices bench at tt
     - S21 14.37 dB at ss_cold, NF 4.69 dB at ss_hot (3.87 dB at tt),
       extracted
   * - R13
     - moderate
     - IIP3 -14.77 dBm and power 27.0 mW left no room for the model's error
       or the re-centring.
     - Targets of -14 dBm on the transistors and 27 mW. Power is held; IIP3
       is not met (note 18).
     - iip3_transistors and power rows
     - 27.1 mW at tt; IIP3 -19.60 dBm at ss_cold extracted, listed in
       signoff/pending with its analysis
   * - R14
     - moderate
     - Nine start-up timers, about 70 devices, whose windows spread with
       mismatch.
     - One timer in lna_pdown drives SX and SY to every cell; the OTA tail
       boost keeps its own timer (note 14).
     - enable_settle and reenable_settle rows, every corner
     - 470 to 715 ns after enable, 386 to 568 ns after a dropout
   * - R15
     - moderate
     - ``make plots`` needed matplotlib, which nothing installed.
     - The target installs doc/requirements.txt first, and the README names
       it.
     - ``make plots`` on a clean clone
     - ran and wrote doc/sparam.png and doc/stability.png
   * - R16
     - serious
     - The extracted core is simulated finger by finger with the RF model,
       so the schematic is no bound on its gate charge or gate resistance.
     - One cell 1 driver unit, one cell and the follower with a sink unit
       drawn with the kit's PCells and extracted (doc/probe.rst); the S21
       margin is set at 0.7 dB or more.
     - ``make probe`` at tt
     - extracted Cin 0 to 7 % below the schematic's, gate resistance 57 to
       80 % lower; lowest S21 3.0 dB over its limit
   * - R17
     - serious
     - Once the drawn core is simulated, a fault that patches spice/ alone
       no longer reaches it, and block benches lose the wire loads.
     - Both planted circuit faults patch the schematic and the drawing script,
       and the core is drawn again before their rows run. The block decks
       take every extracted wiring capacitor of the drawn core.
     - faults ota_inputs_swapped and coupling_digit_dropped; model bench
     - both faults caught in ``signoff run signoff/lna.toml``
   * - R18
     - serious
     - The once-met s21 and nf rows must not drop into pending.
     - Both are met at every corner on the RF model; only the own row
       iip3_transistors is listed, with its analysis, three attempts and
       best figure.
     - signoff/pending
     - s21 and nf met at every corner
   * - R19
     - serious
     - A cubic term from cell 4 and the buffer alone reads IIP3 high.
     - The model has a cubic term for the match, every cell and the buffer,
       in phase (a3) and in quadrature (b3), each from the complex gain of a
       tone at one and two times the swing that stage sees in the chain,
       driven by the block before it (doc/failures.rst notes 34 and 36).
     - model bench; model_iip3 and iip3_transistors rows
     - model -20.12 dBm against -19.60 dBm on the extracted transistors at
       ss_cold (0.51 dB, met), -18.14 against -18.05 dBm at ss_hot, in the
       clean-clone CI run of c8dbade
   * - R20
     - serious
     - 13 dB at ss_hot with a 5 dB spread allows 18 dB at ss_cold, where a
       +3 dBm output intercept gives -15 dBm.
     - Targets of 4 dB of spread and +4 dBm of output intercept; every cell
       drain held near REP by a row; cell 1's drain by a window row.
     - goal gain_spread_db; twotone; drain_rep and d1_window rows (bias
       bench), every corner
     - extracted: spread 5.37 dB; output intercept +1.6 dBm at ss_cold
       (both short of their targets, notes 17 and 18); drains within
       0.034 % of VDD of REP; cell 1 window 0.168 V at ss_hot

5. Review of the drawn core
===========================

The drawn core's netlists, drawing script and plots were read, the stages
bench was run on the schematic at four corners, an operating point was taken
from a transient, and the same GDS was simulated with the wiring's resistance
extracted. A reviewer with no part in the revision then read the revised
plan, the kit notes and the netlists. The table gives findings R21 to R33.
Results are from the RC extraction of the drawn core (``signoff sim
signoff/lna_core.toml BENCH --corner X``, ``make rules``, ``make wiring`` and
``make rc`` on the drawing of this revision) unless the row names another
run. Rows whose work is not built yet say so, and their items stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R21
     - serious
     - Supplies on 2 um Metal3 tracks up to 1093 um long, 0.3 um risers with
       one to three cuts, 0.5 um chain tracks, and the bias diode's ground far
       from the drivers': with the resistance extracted the core gave
       10.63 dB at 2.4 GHz at tt against 22.51 dB C-only, VSS rose 161 mV.
     - TopMetal2 straps, a via stack under every supply source, the bias row
       mirrored so both rows share one VSS strap, capacitor plates on 5 um
       straps (failures notes 39 to 41); 1.5 um chain tracks 1.5 um apart,
       3 um doubled on Metal4 for the buffer's nets (note 44).
     - lna_core.toml on ``rc``: core_gain, core_gain_5g, supply_drop,
       vss_rise, vdd_drop, vddo_drop; planted fault bias_source_far;
       ``make rc``; ``make wiring``
     - CI run of b1a08ca (2026-12-25) on the RC extraction: core 21.66 dB
       at 2.4 GHz and 12.50 dB at 5 GHz at tt; VSS rise 3.08 mV, VDD drop
       8.53 mV, VDDO drop 3.89 mV at tt, supply_drop 11.61, 10.83 and
       12.97 mV at three corners; the fault caught (20.85 mV of VSS rise).
       ``make rc`` at fff524d: chain S21 on the RC extraction 0.63 to 1.23 dB
       under C-only at 2.4 GHz and 2.93 to 3.14 dB at 5 GHz; chain nets 3.4 to
       7.3 ohm, RFOUT 0.43 ohm (``make wiring`` at fff524d). Budgets missed,
       listed in signoff/pending (notes 43, 44)
   * - R22
     - serious
     - XRL, 4 um wide, carried 4.98 mA at tt, over the 4.8 mA of the kit's
       rppd PCell.
     - XRL 7 um wide at the same resistance; every rppd that carries DC held
       at 80 % of 1.2 mA per um.
     - rppd_current row (bias bench), every corner and the ff_hot_high
       crossing; currents bench of ``make rules``
     - 0.681 of its limit at ff, 1.32 V and 85 C (``make crossings`` at
       fff524d); 0.45 to 0.61 at the four corners (bias bench, CI run of
       b1a08ca)
   * - R23
     - serious
     - IIP3 -20.00 dBm at ss_cold on the model, -19.45 dBm on the extracted
       transistors (-19.81 and -19.26 dBm in the CI run of b1a08ca).
     - The locked iip3 row carries the three recorded attempts as out of
       reach and stays printed unmet. The low-gain setting is not built.
     - iip3 and iip3_transistors rows, printed
     - open: the low-gain setting is later work, listed in signoff/pending
   * - R24
     - moderate
     - VBP 61 mV over the OTA's floor at ss_hot, the OTA tail 31 to 127 mV
       out of saturation.
     - Trial A9 into the schematic, the replica and the drawing, with cell
       1's divider to ENB, a 10u/0.5u pair and a 16u/1u mirror (failures
       note 46).
     - vbp_margin and ota_saturation rows
     - closed: CI run of b1a08ca, vbp_margin 0.109 V (ss_hot) to 0.407 V,
       ota_saturation 0.030 V (ss_hot) to 0.220 V; the lowest S21 1.5 dB
       lower at ss_cold (12.86 dB), IIP3 on the transistors 0.3 dB higher
   * - R25
     - moderate
     - S11 within 0.4 to 0.6 dB of its limit; CI over 30 minutes.
     - An own S11 margin row with the match refitted to the extracted
       core (doc/match_fit.md); CI trimmed.
     - rows s11_margin and nf_gnss; ``make inductors``; the CI time in the
       README
     - closed on the C-only extraction, reopened by R30: CI run of
       b1a08ca, S11 -8.59 dB at worst (ss_hot), noise figure at 1.575 GHz
       5.37 dB at worst, at 2.4 GHz 4.91 dB at ss_hot;
       held with the inductors at 5 % and a Q of 8 (``make inductors`` at
       fff524d); the CI run took 22.2 minutes
   * - R26 to R28
     - serious
     - The low-gain setting's switch, its input match and its targets.
     - Series switch between two MIMs, switched MIM at G, the match fitted to
       both settings, own rows of the setting.
     - the low-gain rows
     - open: the setting is not built yet
   * - R29
     - serious
     - Via stacks sized by current density alone: cell 1's 8 mA through 20
       cuts a level is 3.3 ohm.
     - Full cut arrays under every device, sized by resistance, with the
       kit's DC densities checked as a floor.
     - ``make wiring``; density check of ``make rules`` at ff, 1.32 V and
       85 C
     - cell 1's drivers 0.33 ohm to the VSS port, cells 2 to 4 0.34 to
       0.58 ohm (``make wiring`` at fff524d); densest item 0.362 of its
       limit (TopVia1 of a VDD track tie, ``make rules`` in the CI run of
       b1a08ca)
   * - R30
     - serious
     - S11 -5.1 dB at tt on the RC extraction; match fitted C-only.
     - Chain rows, match and model moved onto the RC extraction (failures
       note 48).
     - sparam and model benches
     - open: -5.32 dB at tt (``signoff run signoff/lna.toml`` at 7e32642)
   * - R31
     - moderate
     - Datasheet gave a 0.6 to 0.9 us window; VSS, EN order unstated.
     - Datasheet sections 1, 3, 9 (failures note 50).
     - enable, sparam deck copies at 312cfe4
     - window 1.07 us, ss_cold; K 0.63, 0.3 nH in VSS, tt
   * - R32
     - minor
     - Locked iip3 row named its attempts as sentences, not records.
     - Lock copied; attempts written to doc/iip3_attempts/.
     - ``signoff lock``; the iip3 row of ``signoff run``
     - read as out of reach, pending: -18.68 dBm (model, ss_cold, CI run of 6809dcd)
   * - R33
     - moderate
     - NF 5.54 dB at ff, 1.08 V, 85 C, outside the fit.
     - Fit prints it; three refits left out (note 51).
     - ``make crossings`` at 4e9d85e, ee8776e; ``signoff run`` at 6df0e3e
     - pending: 5.54 dB, RC; best refit 5.47 dB
