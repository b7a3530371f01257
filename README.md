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

The figures below are `signoff run signoff/lna.toml` in the CI run of
b1a08ca on a clean clone with an empty HOME (2026-12-25): lna_top with the
drawn lna_core's C-only extraction and the off-core match as schematic. Every
signal-path device uses the kit's RF transistor model, and the noise figure
is taken against a silent 290 K source. The model rows come from the
Verilog-A model (model/lna.va), fitted at each corner by the model bench in
the same run (doc/datasheet.rst, section 11). Each is the worst of the four
corners (tt; ss at 1.08 V and -40 C; ss at 1.08 V and 85 C; ff at 1.32 V and
-40 C). doc/results.md has every corner, and also a schematic run of an
earlier design (2026-12-24).

| Figure | Limit | Worst corner, extracted core |
|---|---|---|
| S21, lowest from 1 to 5 GHz | >= 12 dB | 12.86 dB, ss_cold (15.64 dB at tt) |
| Tone gain at 2.4 GHz, whole chain in a transient | >= 12 dB | 20.88 dB, ss_hot (22.42 dB at tt) |
| Noise figure at 2.4 GHz | <= 5.5 dB | 4.91 dB, ss_hot (4.02 dB at tt) |
| S11, highest from 1 to 5 GHz | <= -7 dB | -8.59 dB, ss_hot |
| S11 with margin (own row) | <= -8 dB | -8.59 dB, ss_hot |
| Noise figure at 1.575 GHz, GNSS L1 (own row) | <= 5.5 dB | 5.37 dB, ss_hot (4.51 dB at tt) |
| Noise figure at 1.2 GHz (printed, stretch) | <= 5.5 dB | 5.63 dB, ss_hot, missed (4.79 dB at tt) |
| K, lowest from 0.1 to 20 GHz | > 1 | 21.2, tt |
| B1, lowest from 0.1 to 20 GHz | > 0 | 0.322, ff_cold |
| Mismatch yield of S21 >= 12 dB at 2.4 GHz | >= 95 of 100 | 100 of 100, lowest 21.00 dB, ss_cold |
| IIP3 at 2.4 GHz, on the model | >= -15 dBm | model: -19.81 dBm, ss_cold, missed |
| Model S21 against the extracted chain at 2.4 GHz | <= 1 dB | model: 0.74 dB, ss_hot |
| Model IIP3 against the extracted transistors (own row) | <= 1 dB | model: 0.55 dB, ss_cold |
| IIP3 at 2.4 GHz, two tones on the transistors | >= -15 dBm | -19.26 dBm, ss_cold, missed |
| Supply power | <= 28 mW | 27.3 mW, tt |
| Replica loop phase margin (schematic copy) | >= 50 deg | 88.7 deg, ff_cold |
| Enable settling to 1 % of VDD | <= 1000 ns | 746 ns, ss_cold |
| The same after a 200 ns dropout of EN | <= 1000 ns | 565 ns, ss_cold |
| VBP above the OTA's output floor (own row) | >= 0.1 V | 0.109 V, ss_hot |
| OTA tail, pair and mirrors above saturation (own row, schematic copy) | >= 0 V | 0.030 V, ss_hot |

Every row of the specification that has a bench is met on the extracted core
at every corner but IIP3, which is 4.3 dB short on the transistors at ss_cold;
doc/failures.rst (note 18) gives the analysis and three attempts. The IIP3 row
of the specification is judged on the model, and the transistor figure is
held to the same limit by a row of the project's own. The loads of cells 2 to
4 run with a shunt beside them so that VBP keeps 0.1 V above the OTA's floor
(note 46), and the match was refitted for the S11 margin and the GNSS band.
Against the CI run of c8dbade, before both changes, the lowest S21 fell by
1.0 to 1.6 dB (1.51 dB at ss_cold, from 14.37 dB) and the noise figure at
2.4 GHz rose by 0.06 to 0.22 dB, while IIP3 on the transistors rose by 0.3
to 0.8 dB. The match holds these rows with its inductors 5 % off in either
direction and a Q of 8 (doc/inductors.md, tt and ss_hot). These rows are
judged on the C-only extraction; with the wiring's resistance extracted too,
the chain's S21 falls a further 0.6 to 1.2 dB at 2.4 GHz and 2.9 to 3.1 dB at
5 GHz (doc/rc.md), so its lowest S21 is 9.87 dB at ss_cold and its noise
figure 5.58 dB at ss_hot on that extraction. That miss of the plan's 0.5 dB
budget stands in [signoff/pending](signoff/pending) with the core's own 5 GHz
gain row and IIP3.

The CI run took 22.2 minutes on 8 cores (08:22:48 to 08:44:58 UTC), with
`signoff run signoff/lna.toml` the longest part (965 s in its spec check).
The clean-clone CI run of 7661b4a, which changed only documents, plots
and comments since b1a08ca, took 26.8 minutes (09:10:43 to 09:37:32 UTC) and
ended with rc 0 and both configurations in SIGNOFF OPEN. Its values.csv of
signoff/lna.toml equals that of b1a08ca, and the core's RC gains differ from
it by 0.013 dB at most, as two extractions of one GDS did before.
The last clean-clone CI run, of dd93bef (comments of the replica and the
planted fault's patch changed since 7661b4a), took 27.1 minutes (09:40:53
to 10:07:59 UTC) and ended with rc 0, both configurations in SIGNOFF OPEN.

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
