# ==============================================================================
# bench.py  model bench: block fits, model figures, agreement
# ==============================================================================
"""Fit the chain model from block simulations and print its figures.

Run by signoff as the command of the model bench, once a corner, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Prints iip3_dbm and
s21_2g4_db of the model, s21_err_db against the extracted chain, and at the
slow corners the transistors' two-tone IIP3 and the model's distance from it.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, fit, simulate  # noqa: E402
from rfmeas import iip3, tone, wrdata  # noqa: E402

F0        = 2.4e9
PIN_DBM   = -35.0
RSOURCE   = 50.0
BOLTZMANN = 1.380649e-23

# the slow corners, where the specification sets IIP3
TRANSISTOR_CORNERS = {"ss_cold", "ss_hot"}

AC_SWEEP   = "ac lin 57 0.4e9 6.0e9"
# 12 whole periods after 5 ns at 5 ps a step: against 2 ps over 20 ns, cell 1's
# gain at tt moved by 1e-4 and the run took a quarter of the time
TONE_TRAN  = "tran 5p 10n 0 5p"
TONE_START = 5e-9


class BenchError(Exception):
    """A block or chain simulation that gives no figure."""


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    log = open(folder / "deck.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT, text=True)


def finish(process, folder, output):
    returncode = process.wait(timeout=1700)
    text = (folder / "deck.log").read_text()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if returncode != 0 or errors:
        tail = "; ".join(errors[:3]) or f"exit status {returncode}"
        raise BenchError(f"{folder.name}: ngspice failed: {tail}")
    return folder / output


def stop(processes):
    """Kill every run of PROCESSES that is still going."""
    for process in processes:
        if process.poll() is None:
            process.kill()


def run(folder, text, output):
    return finish(start(folder, text), folder, output)


def control(*lines):
    # ngspice ran the kit's models on two threads a run here. Beside the other
    # runs of signoff one thread does the same work in about a third less CPU
    # time.
    return "\n".join([".control", "pre_set num_threads=1", "set wr_vecnames",
                      "set wr_singlescale", *lines, ".endc"])


def phasors(path, nodes):
    table = wrdata.read(path)
    return table.scale, {node: table.vector(f"v({node})") for node in nodes}


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

class Blocks:
    """The block decks of one corner and their measurements."""

    def __init__(self, folder, header, netlist_text):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.library = self.folder / "blocks.spice"
        self.library.write_text(blocks.core_library(netlist_text))

    def deck(self, name, drive, analysis):
        return blocks.deck(name, self.header, self.library, drive, analysis)

    def ac(self, name, extra="", nodes=()):
        saved = " ".join(f"v({node})" for node in nodes)
        analysis = extra + "\n" + control(AC_SWEEP, f"wrdata ac.dat {saved}")
        deck = self.deck(name, blocks.drive_lines(name), analysis)
        path = run(self.folder / f"{name}_ac", deck, "ac.dat")
        return phasors(path, nodes)

    def tones(self, name, amplitudes, nodes):
        """Phasors of NODES for a tone of each amplitude, the runs side by side."""
        saved = " ".join(f"v({node})" for node in nodes)
        analysis = control(TONE_TRAN, f"linearize {saved}", f"wrdata tran.dat {saved}")
        started = []
        for index, amplitude in enumerate(amplitudes, start=1):
            deck = self.deck(name, blocks.drive_lines(name, amplitude), analysis)
            folder = self.folder / f"{name}_tone{index}"
            started.append((start(folder, deck), folder))
        try:
            paths = [finish(process, folder, "tran.dat") for process, folder in started]
        finally:
            stop(process for process, _ in started)
        return [self.read_tone(path, nodes) for path in paths]

    def start_noise(self):
        """The .noise run of the match and cell 1, started at once."""
        # ngspice 45 refuses .noise with KLU, and Sparse 1.3 with its default
        # pivot threshold spent minutes ordering the RC core's complex matrix
        # (as in benches/noise.sp), so pivrel is 1e-9.
        analysis = ".options sparse pivrel=1e-9\n" + control(
            f"noise v(g2) VS lin 2 1e6 {F0:g} 1", "setplot noise1",
            "wrdata noise.dat inoise_spectrum")
        deck = self.deck("match", blocks.drive_lines("match"), analysis)
        return start(self.folder / "match_noise", deck)

    def finish_noise(self, process):
        """Input-referred noise voltage of the match deck at F0 (V/sqrt(Hz))."""
        path = finish(process, self.folder / "match_noise", "noise.dat")
        table = wrdata.read(path, complex_pairs=False)
        return float(wrdata.interpolate(table.scale, table.vector("inoise_spectrum"),
                                        F0, str(path)))

    @staticmethod
    def read_tone(path, nodes):
        table = wrdata.read(path)
        found = {}
        for node in nodes:
            time, values, step = tone.node_signal(table, f"v({node})")
            found[node] = tone.tone_phasor(time, values, step, F0, TONE_START, str(path))
        return found


def output_impedance(bench):
    """RFOUT's impedance with the input source off, the 50 ohm load taken out."""
    analysis = ("IOUT    0     rfout dc 0 ac 1\n"
                + control(AC_SWEEP, "wrdata zout.dat v(rfout)"))
    deck = bench.deck("cell4", blocks.drive_lines("cell4", ac=0), analysis)
    path = run(bench.folder / "cell4_zout", deck, "zout.dat")
    freqs, found = phasors(path, ("rfout",))
    return freqs, 1.0 / (1.0 / found["rfout"] - 1.0 / RSOURCE)


def linear_fits(bench):
    """Linear parameters of every stage and of the two ports."""
    stages, drive_gain = {}, {}

    # match and input port
    freqs, match = bench.ac("match", nodes=("src", "rfin", "rfg"))
    z_in = match["rfin"] / ((match["src"] - match["rfin"]) / RSOURCE)
    stages["match"] = fit.pole_zero(freqs, match["rfg"] / match["rfin"], F0, label="match")
    rin, cin, lin = fit.shunt(fit.at(freqs, z_in, F0, "input"), F0)

    # cells 1 to 3, each into the next gate
    for name in ("cell1", "cell2", "cell3"):
        _, first, last = next(stage for stage in blocks.STAGES if stage[0] == name)
        freqs, cell = bench.ac(name, nodes=("src", first, last))
        stages[name] = fit.pole_zero(freqs, cell[last] / cell[first], F0, label=name)
        drive_gain[name] = abs(fit.at(freqs, cell[first] / cell["src"], F0, name))

    # cell 4, and the buffer into 50 ohm as an open-circuit voltage behind
    # the output impedance
    freqs, last = bench.ac("cell4", nodes=("src", "g4", "gb", "rfout"))
    stages["cell4"] = fit.pole_zero(freqs, last["gb"] / last["g4"], F0, label="cell4")
    drive_gain["cell4"] = abs(fit.at(freqs, last["g4"] / last["src"], F0, "cell4"))
    zfreqs, zout = output_impedance(bench)
    rout, cout, _ = fit.shunt(fit.at(zfreqs, zout, F0, "output"), F0)
    omega = 2j * math.pi * freqs
    open_circuit = last["rfout"] / last["gb"] * rout * (1 / rout + omega * cout + 1 / RSOURCE)
    stages["buffer"] = fit.pole_zero(freqs, open_circuit, F0, label="buffer")

    ports = {"rin": rin, "cin": cin, "lin": lin, "rout": rout, "cout": cout,
             "zin_f0": fit.at(freqs, z_in, F0, "input")}
    return stages, ports, drive_gain


def chain_amplitudes(stages, ports):
    """Peak amplitude of one -35 dBm tone at every stage input, in the chain."""
    amplitude = abs(source_amplitude() * input_divider(ports))
    found = {}
    for name, _, _ in blocks.STAGES:
        found[name] = amplitude
        a1, fp, fz = (stages[name][key] for key in ("a1", "fp", "fz"))
        amplitude *= abs(fit.stage_response(a1, fp, fz, [F0])[0])
    return found


def source_amplitude():
    """Open-circuit peak of one tone of PIN_DBM available from 50 ohm."""
    return 2 * math.sqrt(2 * RSOURCE * 10 ** (PIN_DBM / 10) * 1e-3)


def input_divider(ports):
    z_in = ports["zin_f0"]
    return z_in / (z_in + RSOURCE)


# The deck whose tones give each stage's cubic terms: the deck that starts one
# stage upstream, so that the stage is driven by the block before it and not by
# an ideal source. Its input then sees the source impedance that it sees in the
# chain, and the previous block's harmonics, as there. The match's own deck
# drives it from 50 ohm, as the chain does, and its cubic term is that of cell
# 1's gate at RFG behind the match (doc/failures.rst note 36).
TONE_DECKS = {
    "match":  "match",
    "cell1":  "match",
    "cell2":  "cell1",
    "cell3":  "cell2",
    "cell4":  "cell3",
    "buffer": "cell3",
}


def cubic_fits(bench, stages, drive_gain, amplitudes):
    """a3 and b3 of every stage, from tones at one and two chain swings.

    Each tone deck is driven so that its first stage sees the swing of a
    -35 dBm tone in the chain. The gains are complex (output phasor over input
    phasor), so the ratio (a3 + j b3) / a1 holds both the compression and the
    turn of the gain's phase with swing.
    """
    nodes = {name: (first, last) for name, first, last in blocks.STAGES}
    decks = {}
    for stage, deck in TONE_DECKS.items():
        decks.setdefault(deck, []).append(stage)

    result = {}
    for deck, measured in decks.items():
        if deck == "match":
            source = source_amplitude()
        else:
            source = amplitudes[deck] / drive_gain[deck]
        saved = list(dict.fromkeys(node for stage in measured for node in nodes[stage]))
        # the two runs go side by side (see main for the runs beside them)
        small, large = bench.tones(deck, (source, 2 * source), saved)
        for stage in measured:
            node_in, node_out = nodes[stage]
            result[stage] = fit.cubic_ratio(
                abs(small[node_in]), small[node_out] / small[node_in],
                abs(large[node_in]), large[node_out] / large[node_in], stage)
    for name, ratio in result.items():
        term = ratio * stages[name]["a1"]
        stages[name]["a3"] = term.real
        stages[name]["b3"] = term.imag
    return result


def input_noise(bench, process, ports):
    """Series noise voltage at the model's input from the match and cell 1."""
    return bench.finish_noise(process) * abs(input_divider(ports))


# ------------------------------------------------------------------------------
# Chain references on the extracted core
# ------------------------------------------------------------------------------

TOP = """\
.subckt lna_top RFIN RFOUT EN IBIAS VDD VDDO VSS
XMATCH  RFIN  RFG   VSS   lna_match
XCORE   RFG   RFOUT EN    IBIAS VDD   VDDO  VSS   lna_core
.ends lna_top
XDUT    rfin  rfout en    ibias vdd   vddo  0     lna_top
"""


def chain_s21(folder, header, netlist):
    deck = "\n".join([
        "* model bench: S21 of the extracted chain at 2.4 GHz",
        f".include {header}", f".include {netlist}", blocks.BIAS, TOP,
        "VS      src   0     dc 0 ac 1", "RSRC    src   rfin  50", "RLOAD   rfout 0     50",
        control("ac lin 5 2.2e9 2.6e9", "wrdata chain.dat v(rfout) v(src)"), ".end", ""])
    path = run(folder / "chain_s21", deck, "chain.dat")
    freqs, found = phasors(path, ("rfout", "src"))
    return fit.at(freqs, 2 * found["rfout"] / found["src"], F0, "chain")


def chain_twotone(folder, header, netlist):
    """The twotone bench's circuit on the extracted chain, started at once."""
    amplitude = source_amplitude()
    deck = "\n".join([
        "* model bench: two-tone IIP3 of the extracted chain",
        f".include {header}", f".include {netlist}", blocks.BIAS, TOP,
        f"VS1     src   mid   dc 0 sin(0 {amplitude:.6g} 2.40e9)",
        f"VS2     mid   0     dc 0 sin(0 {amplitude:.6g} 2.41e9)",
        "RSRC    src   rfin  50", "RLOAD   rfout 0     50",
        ".options method=gear",
        control("save v(rfout)", "tran 5p 110n 0 5p", "linearize v(rfout)",
                "wrdata tran.dat v(rfout)"), ".end", ""])
    return start(folder / "chain_twotone", deck)


def chain_iip3(process, folder):
    path = finish(process, folder / "chain_twotone", "tran.dat")
    figures = iip3.measure_table(wrdata.read(path), "v(rfout)", 2.40e9, 2.41e9,
                                 PIN_DBM, 50.0, 10e-9)
    return figures["iip3_dbm"]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return text


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    bench = Blocks(folder, header, netlist.read_text())

    # The transistors' two tones take longest, and the .noise run of the
    # match deck holds the whole RC core: both run beside the fit, so that at
    # most four ngspice runs go at once (these two and a pair of tones).
    started = {"noise": bench.start_noise()}
    if corner in TRANSISTOR_CORNERS:
        started["twotone"] = chain_twotone(folder, header, netlist)

    try:
        figures = fitted_figures(bench, header, netlist, corner, started)
    finally:
        stop(started.values())
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def fitted_figures(bench, header, netlist, corner, started):
    folder = bench.folder
    stages, ports, drive_gain = linear_fits(bench)
    amplitudes = chain_amplitudes(stages, ports)
    cubic_fits(bench, stages, drive_gain, amplitudes)
    en = input_noise(bench, started["noise"], ports)

    params = {key: ports[key] for key in ("rin", "cin", "lin", "rout", "cout")}
    params["en"] = en
    params["stages"] = [{key: stages[name][key] for key in ("a1", "a3", "b3", "fp", "fz")}
                        for name, _, _ in blocks.STAGES]
    (folder / "model.json").write_text(json.dumps(
        {"corner": corner, "params": params, "amplitudes": amplitudes}, indent=2) + "\n")

    osdi = simulate.compile(folder / "lna.osdi")
    model_s21 = simulate.s21(params, osdi, np.array([F0]), folder / "model_ac")[0]
    model_iip3 = simulate.iip3_dbm(params, osdi, folder / "model_twotone")
    model_nf = simulate.nf_db(params, osdi, folder / "model_noise", F0)
    reference = chain_s21(folder, header, netlist)

    figures = {
        "iip3_dbm": model_iip3,
        "s21_2g4_db": 20 * math.log10(abs(model_s21)),
        "s21_err_db": abs(20 * math.log10(abs(model_s21) / abs(reference))),
        "chain_s21_2g4_db": 20 * math.log10(abs(reference)),
        "nf_2g4_db": model_nf,
    }
    if "twotone" in started:
        transistors = chain_iip3(started["twotone"], folder)
        figures["iip3_transistors_dbm"] = transistors
        figures["iip3_err_db"] = abs(model_iip3 - transistors)
    return figures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, fit.FitError, wrdata.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
