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

The figures below are `signoff run signoff/lna.toml` at 7e32642
(2026-12-25): lna_top with the drawn lna_core's RC extraction, its wiring's
resistance and capacitance, and the off-core match as schematic. Every
signal-path device uses the kit's RF transistor model, and the noise figure
is taken against a silent 290 K source. The model rows come from the
Verilog-A model (model/lna.va), fitted at each corner by the model bench in
the same run (doc/datasheet.rst, section 11). Each is the worst of the four
corners (tt; ss at 1.08 V and -40 C; ss at 1.08 V and 85 C; ff at 1.32 V and
-40 C). doc/datasheet.rst has every corner. doc/results.md gives every row
of this run by corner and keeps two earlier runs: the C-only extraction in
the CI run of b1a08ca, and a schematic run of an earlier design
(2026-12-24).

| Figure | Limit | Worst corner, RC extraction |
|---|---|---|
| S21, lowest from 1 to 5 GHz | >= 12 dB | 9.89 dB, ss_cold, missed at three corners (12.61 dB at tt) |
| Tone gain at 2.4 GHz, whole chain in a transient | >= 12 dB | 19.63 dB, ss_hot (21.31 dB at tt) |
| Noise figure at 2.4 GHz | <= 5.5 dB | 5.64 dB, ss_hot, missed (4.65 dB at tt) |
| Noise figure at 2.4 GHz, stretch, tt | <= 4.5 dB | 4.65 dB, missed |
| S11, highest from 1 to 5 GHz | <= -7 dB | -5.32 dB, tt, missed at every corner |
| S11 with margin (own row) | <= -8 dB | -5.32 dB, tt, missed |
| Noise figure at 1.575 GHz, GNSS L1 (own row) | <= 5.5 dB | 5.99 dB, ss_hot, missed (5.04 dB at tt) |
| Noise figure at 1.2 GHz (printed, stretch) | <= 5.5 dB | 6.26 dB, ss_hot, missed (5.32 dB at tt) |
| K, lowest from 0.1 to 20 GHz | > 1 | 3.62, ff_cold |
| B1, lowest from 0.1 to 20 GHz | > 0 | 0.379, ff_cold |
| Mismatch yield of S21 >= 12 dB at 2.4 GHz | >= 95 of 100 | 100 of 100, lowest 20.46 dB, ss_cold |
| IIP3 at 2.4 GHz, on the model | >= -15 dBm | model: -18.65 dBm, ss_cold, missed |
| Model S21 against the extracted chain at 2.4 GHz | <= 1 dB | model: 0.30 dB, tt |
| Model IIP3 against the extracted transistors (own row) | <= 1 dB | model: 0.24 dB, ss_cold |
| IIP3 at 2.4 GHz, two tones on the transistors | >= -15 dBm | -18.89 dBm, ss_cold, missed |
| Supply power | <= 28 mW | 26.7 mW, tt |
| Replica loop phase margin (schematic copy) | >= 50 deg | 88.7 deg, ff_cold |
| Enable settling to 1 % of VDD | <= 1000 ns | 742 ns, ss_cold |
| The same after a 200 ns dropout of EN | <= 1000 ns | 600 ns, ss_cold |
| VBP above the OTA's output floor (own row) | >= 0.1 V | 0.109 V, ss_hot |
| OTA tail, pair and mirrors above saturation (own row, schematic copy) | >= 0 V | 0.030 V, ss_hot |

The specification's S21, noise figure and S11 rows are missed on the RC
extraction, as is IIP3, and every miss stands in
[signoff/pending](signoff/pending) with its figure. The wiring's resistance
costs the chain about 3 dB of S21 at 5 GHz, where S21 is lowest, and
0.6 to 1.2 dB at 2.4 GHz (doc/rc.md), and it lowers the core's input
resistance in the middle of the band, so that a passive match reaches -7 dB
of S11 only by spending noise figure and gain that already miss
(doc/failures.rst, note 48). The match was refitted to the RC extraction
with the noise figure held, and IIP3 is analysed in note 18. The
capacitance-only extraction, on which these rows were judged before, gave a
lowest S21 of 12.86 dB, a noise figure of 4.91 dB and S11 of -8.59 dB at
worst (CI run of b1a08ca); it leaves out the drawn wiring's resistance, so
those are not figures of the drawn chip.

The clean-clone CI run of 91134bf, with an empty HOME and CI=true, took
36.2 minutes (07:39:38 to 08:15:52 UTC, 2026-12-26) and ended with rc 0,
458 pytest tests passed, both configurations in SIGNOFF OPEN and every
failing row on the pending list; the IIP3 row is read as unmet and out of
reach, with its three records. Its figures of S21, the noise figure, S11 and
IIP3 differ from those above by 0.07 dB at most (the lowest S21 read
9.83 dB at ss_cold and 12.54 dB at tt, IIP3 on the model -18.68 dBm at
ss_cold), because Magic's RC netlist of one GDS is not the same from run to
run. After that run, only this paragraph changed.

## Layout

lna_core is drawn by layout/lna_core.py, a script on klayout.db with the
kit's PCells, which writes build/layout/lna_core.gds (`make layout`; no GDS is
committed). The core is 1224.8 um by 267.6 um, 3.2776e5 um^2: the signal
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
| EN    | in        | CMOS, high enables; rises after VDD and VDDO have settled |
| IBIAS | in        | sunk near 0.36 V; proportional to absolute temperature, 100 uA at 27 C |
| VDD   | supply    | 1.08 to 1.32 V, cells, bias and replica |
| VDDO  | supply    | equal to VDD, the buffer alone |
| VSS   | ground    | the substrate; an ideal ground in every bench, and K needs one of negligible inductance (doc/datasheet.rst, section 3) |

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
  with the RC extraction of the drawn core and lna_match as schematic.
  It exits non-zero, with the bench's output and the ends of its logs, when
  a bench fails or prints no figures, and after the table when a row that
  is not a stretch row is missed, as s11 and s11_margin are at present. On
  8 cores it took 88 s with the core already drawn, in the work tree of
  4e9d85e with documents and the runner changed; the tone bench's 16 ns
  transient takes most of it (85 s).
- `make test` is what CI runs: the pytest tests of the measurement package and
  of the layout scripts, the drawing of the core (`make layout`), the
  project's own LU.b, wide-metal spacing and current density checks on it
  (`make rules`, which simulates the device currents at ff, 1.32 V and 85 C
  first), then
  `signoff run` on signoff/lna_core.toml and signoff/lna.toml, then the
  pending list.

Other make targets record longer runs: `make inductors` (the match with L1
and L2 moved by 5 % each way and a Q of 8, recorded in doc/inductors.md),
`python3 doc/match_fit.py` (the fit of the match to the core's RC
extraction, recorded in doc/match_fit.md), `make temps` (S21 at tt from -40 to
85 C), `make crossings` (the corner crossings in benches/crossings.toml,
recorded in doc/crossings.md), `make twotone` (IIP3 on the transistors at
every corner), `make touchstone` (build/touchstone/lna_top_CORNER.s2p, the
extracted chain's S-parameters at each corner), `make plots` (doc/sparam.png,
doc/stability.png, doc/noise.png, doc/temperature.png and doc/iip3.png),
`make picture` (doc/lna_core.png), `make rc` (S21, noise figure and tone
gain on the RC extraction, which the rows judge, and on the C-only one,
recorded in doc/rc.md;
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
| doc/ | datasheet, design review, design failure notes, results by corner (results.py writes results.md from runs' values.csv and appends results_earlier.md, kept by hand), crossings, the RC extraction table (rc.py writes rc.md), the match fit (match_fit.py writes match_fit.md), the inductor tolerance (inductors.py writes inductors.md), the records of the three IIP3 attempts (iip3_attempts/) and plots |
