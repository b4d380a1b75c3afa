"""The model testbench: block runs at one corner, the model's parameters from them, and its figures.

Run by signoff as a command bench, from the project root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_TEMP set. Each ngspice run includes the header and the netlist that
signoff wrote for this corner, so the drawn cells run extracted. Figures are printed as
'name = value'; a failed simulation or a garbled result exits non-zero.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from altcor import model
from altcor.measure import MeasureError, fit_line, read_table, sample
from altcor.pattern import read_pixels, sample_times

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
GAIN_PATTERN = ROOT / "tests" / "cases" / "model_gain.csv"

LOW_FREQUENCY = 10e3         # where the closed-loop gain is read
NETWORK_FLAT = 1e6           # where |hold / pre| is flat, between the floating DC and the switch pole
CLAMP_LEVEL = 1.45           # vclamp, the hold level of a dark pixel
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BenchError(RuntimeError):
    pass


# DECKS

def compose_deck(bench, header, netlist):
    """A bench deck with the corner's header and cells included after its title line.

    Relative includes are taken from the benches folder, where the deck lives.
    """
    lines = (BENCHES / bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    resolved = []
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(BENCHES / match.group(1)).resolve()}"
        resolved.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", *resolved]) + "\n"


def run_ngspice(folder, name, deck, outputs):
    """Run one deck in batch, and insist on its output files."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|singular matrix|Timestep too small", text, re.MULTILINE | re.IGNORECASE)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if failed or missing:
        raise BenchError(f"{name}: ngspice failed (exit {status}, missing {missing}), see {log}")
    return text


# CAPACITORS

def read_subcircuits(netlist):
    """Each subcircuit's ports and instance lines, with continuation lines joined."""
    joined = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    cells, name = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            cells[name][1].append(words)
    return cells


def clamp_and_hold_units(netlist, cell="cds"):
    """MIM instance sizes of the cds cell: those from x to pre (Cc) and from hold to vss (Ch).

    The drawn cell is flat; the schematic holds its units in the clamp and sample subcircuits, so
    their nets are followed down through every instance.
    """
    cells = read_subcircuits(netlist)
    if cell not in cells:
        raise BenchError(f"{netlist}: no cell {cell}")
    units = {"clamp": [], "hold": []}

    def walk(name, nets, path):
        for words in cells[name][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            if MIM in words:
                ends = {nets.get(node, f"{path}/{node}") for node in words[1:words.index(MIM)]}
                sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
                if ends == {"x", "pre"}:
                    units["clamp"].append(sizes)
                elif ends == {"hold", "vss"}:
                    units["hold"].append(sizes)
            elif nodes and nodes[-1] in cells:
                ports = cells[nodes[-1]][0]
                inner = {port: nets.get(node, f"{path}/{node}") for port, node in zip(ports, nodes[:-1])}
                walk(nodes[-1], inner, f"{path}/{words[0]}")

    walk(cell, {port: port for port in cells[cell][0]}, cell)
    if not units["clamp"] or not units["hold"]:
        raise BenchError(f"{netlist}: no Cc or Ch units in cell {cell}")
    return units


def capacitor_deck(units, header):
    lines = ["ALTCOR model, Cc and Ch at this corner", f".include {header}"]
    for name, sizes in units.items():
        lines.append(f"v{name} {name} 0 dc 0 ac 1")
        for index, size in enumerate(sizes):
            lines.append(f"x{name}{index} {name} 0 {MIM} w={size['w']} l={size['l']}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in units:
        lines += [f"let {name}_f = abs(imag(i(v{name}))) / (2*pi*1e6)", f"echo \"capacitance {name} $&{name}_f\""]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_capacitances(text):
    values = dict(re.findall(r"^capacitance (\w+) (\S+)$", text, re.MULTILINE))
    try:
        return float(values["clamp"]), float(values["hold"])
    except (KeyError, ValueError):
        raise BenchError("the capacitor run printed no Cc or Ch") from None


# NOISE AND RESPONSE

def read_noise(folder):
    """Frequency, closed-loop response from the input pin to pre, output density at pre, |hold / pre|."""
    response = read_table(folder / "model_response.txt", ["frequency", "response_re", "response_im", "network"])
    noise = read_table(folder / "model_noise.txt", ["frequency", "output_density"])
    if response["frequency"].shape != noise["frequency"].shape or not np.allclose(response["frequency"], noise["frequency"], rtol=1e-6):
        raise BenchError("the .ac and .noise sweeps are not on one grid")
    closed = response["response_re"] + 1j * response["response_im"]
    return noise["frequency"], closed, noise["output_density"], response["network"]


def gain_and_f0(frequency, closed):
    """Low-frequency gain and the first -3 dB crossing above it, interpolated in log frequency."""
    magnitude = np.abs(closed)
    gain = float(np.interp(math.log(LOW_FREQUENCY), np.log(frequency), magnitude))
    above = np.nonzero((frequency > LOW_FREQUENCY) & (magnitude < gain / math.sqrt(2)))[0]
    if not above.size:
        raise BenchError("the closed-loop response never falls 3 dB")
    index = above[0]
    level = gain / math.sqrt(2)
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    f0 = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    return gain, f0


def division(frequency, network):
    """k, the flat |hold / pre| in the sample state with the follower and its next stage on hold."""
    return float(np.interp(math.log(NETWORK_FLAT), np.log(frequency), network))


# FOLLOWER

def follower_transfer(folder, clamp_level=CLAMP_LEVEL):
    """Gain from a line through out against hold, and out at the dark hold level."""
    table = read_table(folder / "model_follower.txt", ["sweep", "hold", "output"])
    gain, intercept, _ = fit_line(table["hold"], table["output"])
    if not table["hold"].min() <= clamp_level <= table["hold"].max():
        raise BenchError(f"the follower sweep does not reach the clamp level {clamp_level} V")
    return gain, gain * clamp_level + intercept


# CHANNEL TRANSIENT

def channel_gain(folder, pattern=GAIN_PATTERN):
    """The transistors' CDS gain: minus the slope of the sampled out against the pixels' signals."""
    pixels = read_pixels(pattern)
    table = read_table(folder / "model_channel.txt", ["time", "output"])
    output = sample(table["time"], table["output"], sample_times(len(pixels)))
    slope, _, _ = fit_line([pixel.signal for pixel in pixels], output)
    return -slope


# PARAMETERS FOR THE RECORDS

def save_parameters(path, channel, channel_gain):
    """The model's parameters with their spectra, for the records made outside CI."""
    values = {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in vars(channel).items()}
    values["channel_gain"] = channel_gain
    path.write_text(json.dumps(values))


def load_channel(path):
    values = json.loads(Path(path).read_text())
    values.pop("channel_gain", None)
    for name in ("frequency", "output_density", "network"):
        values[name] = np.array(values[name])
    return model.Channel(**values)


# BENCH

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"])


def measure():
    folder, header, netlist, temperature = environment()
    folder.mkdir(parents=True, exist_ok=True)

    units = clamp_and_hold_units(netlist)
    deck = capacitor_deck(units, header)
    clamp_capacitance, hold_capacitance = read_capacitances(run_ngspice(folder, "model_capacitors", deck, []))

    run_ngspice(folder, "model_noise", compose_deck("model_noise.spice", header, netlist), ["model_response.txt", "model_noise.txt"])
    frequency, closed, output_density, network = read_noise(folder)
    gain, f0 = gain_and_f0(frequency, closed)
    k = division(frequency, network)

    run_ngspice(folder, "model_follower", compose_deck("model_follower.spice", header, netlist), ["model_follower.txt"])
    follower_gain, dark_out = follower_transfer(folder)

    run_ngspice(folder, "model_channel", compose_deck("model_channel.spice", header, netlist), ["model_channel.txt"])
    transistors = channel_gain(folder)

    channel = model.Channel(gain=gain, f0=f0, k=k, follower_gain=follower_gain, dark_out=dark_out,
                            clamp_capacitance=clamp_capacitance, hold_capacitance=hold_capacitance,
                            temperature=temperature, frequency=frequency, output_density=output_density,
                            network=network / k)
    noise = channel.noise()
    tail_variance, tail_slope = model.tail(frequency, channel.input_density, f0)
    save_parameters(folder / "model_parameters.json", channel, transistors)
    return {
        "noise_uv": 1e6 * noise,
        "tail_pct": 100 * tail_variance / channel.amplifier(),
        "tail_slope": tail_slope,
        "noise_hold_uv": 1e6 * channel.noise_at_hold(),
        "share_above_3f0_pct": 100 * channel.share_above(3 * f0),
        "ktc_uv": 1e6 * math.sqrt(channel.ktc()),
        "frame_noise_uv": 1e6 * channel.frame_noise(),
        "dr_db": channel.dynamic_range(),
        "gain_error_pct": 100 * abs(channel.cds_gain - transistors) / transistors,
        "model_cds_gain": channel.cds_gain,
        "channel_cds_gain": transistors,
        "f0_mhz": f0 / 1e6,
        "preamp_gain": gain,
        "k": k,
        "follower_gain": follower_gain,
        "dark_out_v": dark_out,
        "cc_pf": 1e12 * clamp_capacitance,
        "ch_pf": 1e12 * hold_capacitance,
        "cx_pf": 1e12 * channel.cross_capacitance,
        "density_10m_nv": 1e9 * math.sqrt(float(model.log_interpolate(10e6, frequency, channel.input_density))),
        "sweep_end_ghz": frequency[-1] / 1e9,
    }


def main():
    try:
        figures = measure()
    except (BenchError, MeasureError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
