# stagecascade-lna

A 1 to 5 GHz receive LNA on IHP SG13G2 for the GNSS L-band and 2.4 GHz
receivers of a wireless microcontroller, from one 1.2 V supply. It is an
inductor-minimised cascade: an off-core match of two inductors, two capacitors
and one resistor, four common-source cells without inductors, and a push-pull
source-follower buffer into 50 ohm. A replica cell and a five-transistor OTA
set the gate voltage of every PMOS load so that the replica's output sits at
VDD/2, so every cell runs at the replica's operating point at every corner.
Cell 1 drives its PMOS load from the input as well, so both devices amplify
for the noise. Cell 2 (two instances of lna_cell_split) ties five of its
eight load fingers to the drain above 8 MHz, and cells 3 and 4 (three
instances each of lna_cell) tie all eight, each through an rppd that peaks
the gain at the band edge. Their gain is a ratio of transconductances that
tracks over process and temperature.

```
 RFIN --[lna_match]-- RFG --[lna_cell_in]--Cc--[lna_cell_split x2]--Cc--[lna_cell x3]--Cc--[lna_cell x3]--Cc--[lna_buffer]-- RFOUT
  50 ohm  2L 2C 1R   (off core)   |                  |                     |                 |  G4 (antiphase) --^   VDDO
                                  +---- VBN to every driver gate, each through its own R_G -----------------------+
                                  +---- VBP to every PMOS load, each through its own RC --------------------------+
 IBIAS --[lna_bias]-- VBN     [lna_replica]: replica cell, VDD/2 reference, 5T OTA -- VBP     EN --[lna_pdown]: switches, start-up window
```

## Results

The extracted column is `signoff run signoff/lna.toml` in the CI run of
c8dbade on a clean clone: lna_top with the drawn lna_core's C-only extraction
and the off-core match as schematic. The schematic column is `signoff sim
signoff/lna.toml` with every bench and `--schematic`, run on 2026-12-24
with XRL then 4 um wide.
Both use the kit's RF transistor model on every signal-path device and take
the noise figure against a silent 290 K source. The model rows come from the
Verilog-A model (model/lna.va), fitted at each corner by the model bench in
the same `signoff run` (doc/datasheet.rst, section 11). Each is the worst of
the four corners (tt; ss at 1.08 V and -40 C; ss at 1.08 V and 85 C; ff at
1.32 V and -40 C). doc/results.md has every corner of both runs.

| Figure | Limit | Extracted, worst corner | Schematic, worst corner |
|---|---|---|---|
| S21, lowest from 1 to 5 GHz | >= 12 dB | 14.37 dB, ss_cold | 16.35 dB, ss_hot |
| Tone gain at 2.4 GHz, whole chain in a transient | >= 12 dB | 21.49 dB, ff_cold (22.88 dB at tt) | 20.75 dB, ss_hot (21.86 dB at tt) |
| Noise figure at 2.4 GHz | <= 5.5 dB | 4.69 dB, ss_hot (3.87 dB at tt) | 5.05 dB, ss_hot (4.19 dB at tt) |
| S11, highest from 1 to 5 GHz | <= -7 dB | -7.60 dB, ss_hot | -7.48 dB, tt |
| K, lowest from 0.1 to 20 GHz | > 1 | 17.8, tt | 14.6, tt |
| B1, lowest from 0.1 to 20 GHz | > 0 | 0.325, ff_cold | 0.325, ff_cold |
| Mismatch yield of S21 >= 12 dB at 2.4 GHz | >= 95 of 100 | 100 of 100, lowest 20.95 dB, ss_cold | 100 of 100, lowest 20.19 dB, ss_cold |
| IIP3 at 2.4 GHz, on the model | >= -15 dBm | model: -20.12 dBm, ss_cold, missed | |
| Model S21 against the extracted chain at 2.4 GHz | <= 1 dB | model: 0.78 dB, ff_cold | |
| Model IIP3 against the extracted transistors (own row) | <= 1 dB | model: 0.51 dB, ss_cold | |
| IIP3 at 2.4 GHz, two tones on the transistors | >= -15 dBm | -19.60 dBm, ss_cold, missed | -18.16 dBm, ss_cold, missed |
| Supply power | <= 28 mW | 27.1 mW, tt | 27.0 mW, tt |
| Replica loop phase margin (schematic copy in both) | >= 50 deg | 63.1 deg, ff_cold | 63.1 deg, ff_cold |
| Enable settling to 1 % of VDD | <= 1000 ns | 712 ns, ss_cold | 714 ns, ss_cold |
| The same after a 200 ns dropout of EN | <= 1000 ns | 564 ns, ss_cold | 567 ns, ss_cold |

Every row of the specification that has a bench is met on the extracted core
at every corner but IIP3. The drawn core gives about 1 dB more S21 at
2.4 GHz than the schematic (22.92 against 21.89 dB at tt, doc/datasheet.rst
section 7) and 0.3 to 0.4 dB less noise figure, because the extracted RF
fingers are simulated one by one with less gate resistance; its wiring
capacitance costs 0.4 to 2.6 dB of the lowest S21, which sits at 5 GHz
(2.6 dB at ss_cold, 14.37 against 17.00 dB), and 1.4 to 1.8 dB of IIP3 on the
transistors. IIP3 on the transistors is 4.6 dB short of the limit at ss_cold,
and doc/failures.rst (note 18) gives the analysis and three attempts. The
IIP3 row of the specification is judged on the model, which gives
-20.12 dBm at ss_cold; the transistor figure is held to the same limit by a
row of the project's own. The model's S21 is within 0.78 dB of the
extracted chain at every corner, and its IIP3 within 0.51 dB of the
transistors' at both slow corners. These rows are judged on the C-only extraction;
with the wiring's resistance extracted too, the chain's S21 falls a further
0.8 to 1.4 dB at 2.4 GHz and 2.7 to 3.1 dB at 5 GHz (doc/rc.md), a miss of the
plan's 0.5 dB budget that stands in signoff/pending with the core's own
5 GHz gain row. IIP3, the VBP margin and the OTA tail's saturation stand in
[signoff/pending](signoff/pending) with their reasons.

## Layout

lna_core is drawn by layout/lna_core.py, a script on klayout.db with the
kit's PCells, which writes build/layout/lna_core.gds (`make layout`; no GDS is
committed). The core is 1178.7 um by 266.6 um, 3.1424e5 um^2: the signal
chain runs in one row from RFG at the left to RFOUT at the right, with its
coupling capacitors above it, and the bias, replica, OTA and power-down
blocks lie in a second row drawn mirrored under it, with the supply
decoupling capacitors below them. The supplies run on TopMetal2: one VSS strap
between the two rows, which the bias diode shares with the drivers, and a VDD
strap over each row, with VDDO over the buffer. Every supply source drops into
its strap through a via stack under the device. `signoff run
signoff/lna_core.toml` in CI judges the core on its RC extraction: zero DRC
errors in the kit deck, an LVS match, the core's gain at 2.4 and 5 GHz, and
the largest supply drops at three corners. `make rules` measures the kit's
LU.b and wide-metal spacing rules (layout/rules.py) and the DC current density
of the supply wiring at ff, 1.32 V and 85 C (layout/density.py).
doc/datasheet.rst section 10 gives the wiring budgets and figures, and
doc/lna_core.png shows the drawing (`make picture`).

## Ports

The IP is delivered as lna_top with the ports below.

| Port  | Direction | Level |
|-------|-----------|-------|
| RFIN  | in        | 0 V DC, from a 50 ohm source |
| RFOUT | out       | 0 V DC, into a 50 ohm load |
| EN    | in        | CMOS, high enables |
| IBIAS | in        | sunk near 0.36 V; proportional to absolute temperature, 100 uA at 27 C |
| VDD   | supply    | 1.08 to 1.32 V, cells, bias and replica |
| VDDO  | supply    | equal to VDD, the buffer alone |
| VSS   | ground    | the substrate |

## Tools

The project needs the machine's sign-off command `signoff` (read
`signoff help`). It is the project's sign-off: only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure stands
in signoff/pending. It also needs ngspice 45 with the OSDI models of IHP
SG13G2 under `$PDK_ROOT/ihp-sg13g2`, OpenVAF (`openvaf`, which compiles the
behavioural model model/lna.va), GNU make and Python 3.11 with the
packages in requirements.txt (numpy, scikit-rf, pytest, and klayout, whose
klayout.db module draws and checks the core with the kit's PCells under
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`). `make plots` installs matplotlib
from doc/requirements.txt first, and `make probe` needs `$PYTHON_EXE`, a
Python with the klayout module.

## Use

Two commands do all of the set-up and the checking:

- `make sim` installs the Python packages of requirements.txt, draws the core
  (`make layout`) and runs the sparam, noise, tone, stages and power benches
  at tt side by side, one ngspice thread each, every one in its own folder
  under build/sim. It prints a table of the rows that hold at tt with the
  figure, limit and verdict that `signoff sim` printed for each, on lna_top
  with the C-only extraction of the drawn core and lna_match as schematic.
  It exits non-zero, with the bench's output and the ends of its logs, when
  a bench fails or prints no figures, and when a row that is not a stretch
  row is missed. On 8 cores it took 81 s at 393e431 with the core already
  drawn, and 82 s at 9eca76b on a fresh clone with an empty HOME; the tone
  bench's 16 ns transient takes most of it (66 to 82 s).
- `make test` is what CI runs: the pytest tests of the measurement package and
  of the layout scripts, the drawing of the core (`make layout`), the
  project's own LU.b, wide-metal spacing and current density checks on it
  (`make rules`, which simulates the device currents at ff, 1.32 V and 85 C
  first), then
  `signoff run` on signoff/lna_core.toml and signoff/lna.toml, then the
  pending list.

Other make targets record longer runs: `make inductors` (the match with L1
and L2 moved by 5 % each way and a Q of 8, recorded in doc/inductors.md),
`python3 doc/match_fit.py` (the fit of the match to the extracted core,
recorded in doc/match_fit.md), `make temps` (S21 at tt from -40 to
85 C), `make crossings` (the corner crossings in benches/crossings.toml,
recorded in doc/crossings.md), `make twotone` (IIP3 on the transistors at
every corner), `make touchstone` (build/touchstone/lna_top_CORNER.s2p, the
extracted chain's S-parameters at each corner), `make plots` (doc/sparam.png,
doc/stability.png, doc/noise.png, doc/temperature.png and doc/iip3.png),
`make picture` (doc/lna_core.png), `make rc` (S21, noise figure and tone
gain on the C-only and RC extractions of the core, recorded in doc/rc.md;
CORNERS limits the corners and JOBS sets how many runs go at once, 8 by
default), `make wiring` (the resistance of the core's supply and chain wiring
from its RC extraction at tt, recorded in doc/wiring.md) and
`make probe` (three RF devices drawn, extracted and compared with the
schematic, doc/probe.rst).

## Tree

The files are laid out as below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| benches/ | ngspice testbenches, one a bench; chain.toml lists them for signoff/lna.toml and crossings.toml (make crossings); benches/make_loop.py writes the opened loop copy in benches/loop.sp, benches/make_rc.py the configurations of make rc under build/rc, and benches/sim.py runs make sim |
| model/ | the behavioural model lna.va (Verilog-A), its block decks and fit (blocks.py, fit.py), the model bench (bench.py) and its ngspice runner (simulate.py) |
| rfmeas/ | S-parameter, noise figure, tone and IIP3 measurements (numpy and scikit-rf) |
| tests/ | pytest tests of rfmeas, layout/rules.py, the model and its fit, and of make rc's configurations and table, with typed cases in tests/cases and the planted faults in tests/faults |
| signoff/ | lna.toml (lna_top, kind models), lna_core.toml (the drawn core, kind analog), the locked limits copy lna.limits.toml, and pending |
| layout/ | lna_core.py (the drawing of lna_core and its record of supply wires), rules.py (own LU.b and wide-metal spacing checks), density.py (own DC current density check), wiring.py (wiring resistances), picture.py (doc/lna_core.png), and the drawn RF device probes (probe.py, probe.toml, probe_compare.py) |
| doc/ | datasheet, design review, design failure notes, results, crossings, the RC extraction table (rc.py writes rc.md), the match fit (match_fit.py writes match_fit.md), the inductor tolerance (inductors.py writes inductors.md) and plots |
