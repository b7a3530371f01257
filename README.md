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

The figures below come from `signoff run signoff/lna.toml` of 2026-12-24 on
a clean clone, on the schematic, with the kit's RF transistor model on every
signal-path device and the noise figure taken against a silent 290 K source.
No layout is drawn yet, so none is from an extracted netlist, and the model
is not built yet. Each is the worst of the four corners (tt; ss at 1.08 V and
-40 C; ss at 1.08 V and 85 C; ff at 1.32 V and -40 C). doc/results.md has
every corner and doc/sparam.png the S-parameters.

| Figure | Limit | Schematic, worst corner | Corner |
|---|---|---|---|
| S21, lowest from 1 to 5 GHz | >= 12 dB | 15.03 dB | ss_cold |
| Tone gain at 2.4 GHz, whole chain in a transient | >= 12 dB | 20.80 dB (21.93 dB at tt) | ff_cold |
| Noise figure at 2.4 GHz | <= 5.5 dB | 5.11 dB (4.24 dB at tt) | ss_hot |
| S11, highest from 1 to 5 GHz | <= -7 dB | -8.17 dB | ss_hot |
| K, lowest from 0.1 to 20 GHz | > 1 | 18.5 | tt |
| B1, lowest from 0.1 to 20 GHz | > 0 | 0.325 | ff_cold |
| Mismatch yield of S21 >= 12 dB at 2.4 GHz | >= 95 of 100 | 100 of 100, lowest 20.04 dB | ss_cold |
| IIP3 at 2.4 GHz, two tones on the transistors | >= -15 dBm | -18.72 dBm, missed | ss_cold |
| Supply power | <= 28 mW | 27.0 mW | tt |
| Replica loop phase margin | >= 50 deg | 62.6 deg | ff_cold |
| Enable settling to 1 % of VDD | <= 1000 ns | 715 ns | ss_cold |
| The same after a 200 ns dropout of EN | <= 1000 ns | 568 ns | ss_cold |

Every row of the specification that has a bench is met on the schematic but
IIP3. The chain now runs on the kit's RF model (rfmode=1), whose gate charge,
gate resistance and channel noise cost the first cut 1.9 dB of S21 and 0.6 dB
of noise figure; the re-centred chain has 3.0 dB of S21 margin and 0.39 dB of
noise-figure margin, but its IIP3 on the transistors is 3.7 dB short, and
doc/failures.rst (note 18) gives the analysis and three attempts. The IIP3
row of the specification is judged on the model, which is not built yet; the
transistor figure is held to the same limit by a row of the project's own.
That row, the VBP margin and the OTA tail's saturation stand in
[signoff/pending](signoff/pending) with their reasons, and so does every part
of the specification not built yet (the drawn and extracted core, the
Verilog-A model, two of the planted faults).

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
SG13G2 under `$PDK_ROOT/ihp-sg13g2`, GNU make and Python 3.11 with the
packages in requirements.txt (numpy, scikit-rf and pytest). `make plots`
installs matplotlib from doc/requirements.txt first, and `make probe` needs
`$PYTHON_EXE`, a Python with the klayout module.

## Use

Two commands do all of the set-up and the checking:

- `make sim` runs the chain at tt (S-parameters, noise, the 2.4 GHz tone, the
  stage gains, power and the operating point) and prints the figures.
- `make test` is what CI runs: the pytest tests of the measurement package,
  then `signoff run` on every configuration in signoff/, then the pending list.

Other make targets record longer runs: `make temps` (S21 at tt from -40 to
85 C), `make crossings` (the corner crossings in benches/crossings.toml,
recorded in doc/crossings.md), `make twotone` (IIP3 on the transistors at
every corner), `make plots` and `make probe` (three RF devices drawn,
extracted and compared with the schematic, doc/probe.rst).

## Tree

The files are laid out as below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| benches/ | ngspice testbenches, one a bench; chain.toml lists them for signoff/lna.toml and crossings.toml (make crossings); benches/make_loop.py writes the opened loop copy in benches/loop.sp |
| rfmeas/ | S-parameter, noise figure, tone and IIP3 measurements (numpy and scikit-rf) |
| tests/ | pytest tests of rfmeas, with typed cases in tests/cases and the planted faults in tests/faults |
| signoff/ | lna.toml, the locked limits copy lna.limits.toml, and pending |
| layout/ | the drawn RF device probes (probe.py, probe.toml, probe_compare.py) |
| doc/ | datasheet, design review, design failure notes, results, crossings and plots |
