#!/usr/bin/env python3
"""Divider cosimulation"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.fit import RecordError  # noqa: E402
from sbq.ngspice import bench_deck, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/clkdiv/results/sky130hd/sbq_clkdiv/base/6_final.v"
TEMPLATE = ROOT / "benches/divider_cosim.sp"
OUTPUT = ROOT / "build/divider_cosim"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "PDK_ROOT is unset"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
IVERILOG = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

MCLK_PERIOD = 15.625e-6
CODES = [1, 7]
CLOCK_TOLERANCE = 1e-9

# Supplies of the buffer cell by pin name
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Lines of each phase, with the level that asserts each
PHASES = {
    "p1": [("p1", True), ("p1b", False), ("p1e", True), ("p1eb", False)],
    "p2": [("p2", True), ("p2b", False), ("p2e", True), ("p2eb", False)],
}

# An ngspice run that can't load or match the Icarus program still exits 0
COSIM_FAILURES = re.compile(r"Unable to open|mismatched XSPICE/co-simulator", re.IGNORECASE)

INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*;", re.MULTILINE)


def instances(text):
    """Cell, name, pins and text span of every cell instance in a gate-level netlist."""
    return [{"cell": match.group(1), "name": match.group(2).strip(), "pins": dict(PIN.findall(match.group(3))),
             "span": match.span()} for match in INSTANCE.finditer(text)]


def output_buffer(text, port):
    """The one-input cell that drives port, with its input pin and net."""
    drivers = [item for item in instances(text) if port in item["pins"].values()]
    if len(drivers) != 1:
        raise RecordError(f"{len(drivers)} cells connect to port {port}, expected exactly one")
    buffer = drivers[0]
    inputs = [pin for pin, net in buffer["pins"].items() if net != port]
    if len(buffer["pins"]) != 2 or len(inputs) != 1:
        raise RecordError(f"{buffer['name']} ({buffer['cell']}) on {port} is not a buffer: {buffer['pins']}")
    return dict(buffer, net=buffer["pins"][inputs[0]])


def ports(text):
    """Direction, name and bits (most significant first) of each port declaration."""
    declared = []
    for direction, high, low, name in DECLARATION.findall(text):
        if high:
            step = -1 if int(high) >= int(low) else 1
            bits = [f"{name}{index}" for index in range(int(high), int(low) + step, step)]
        else:
            bits = [name]
        declared.append((direction, name, bits))
    return declared


def spice_pins(cell):
    """Port order of cell in the kit's transistor netlists."""
    library = CELLS / "spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", library.read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{cell} is not in {library}")
    return match.group(1).split()


def write_cosim(netlist, folder, port="clk_b"):
    """Writes the gates less the buffer on port for d_cosim, and a subcircuit around them.

    The subcircuit MODULE_cosim takes the module's input bits, its outputs and
    vdd and vss as nodes. It runs the gates in Icarus and drives port from the
    kit's transistor netlist of the buffer that the flow placed there. Its file
    and port list are returned.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    module = re.search(r"^\s*module\s+(\w+)", text, re.MULTILINE).group(1)
    top = f"{module}_cosim"
    buffer = output_buffer(text, port)
    inner = buffer["net"]
    print(f"divider_cosim: {port} leaves through {buffer['name']} ({buffer['cell']}) in transistors", flush=True)
    if not re.fullmatch(r"\w+", inner):
        raise RecordError(f"the net {inner} into {buffer['name']} can't become a port")

    # cut the buffer and make its input net the output
    start, end = buffer["span"]
    body = text[:start] + text[end:]
    body = re.sub(rf"^\s*wire\s+{inner}\s*;\n", "", body, flags=re.MULTILINE)
    body = re.sub(rf"^(\s*)output\s+{port}\s*;", rf"\1output {inner};", body, flags=re.MULTILINE)
    declared = ports(body)
    if any(direction == "inout" for direction, _, _ in declared):
        raise RecordError(f"{module} has an inout port, which d_cosim can't take")

    # list the inputs ahead of the outputs, as d_cosim takes them
    inputs = [bit for direction, _, bits in declared if direction == "input" for bit in bits]
    outputs = [bit for direction, _, bits in declared if direction == "output" for bit in bits]
    names = [name for direction, name, _ in declared if direction == "input"]
    names += [name for direction, name, _ in declared if direction == "output"]
    body = re.sub(r"^\s*module\s+\w+\s*\(.*?\)\s*;", f"module {top} ({', '.join(names)});", body,
                  count=1, flags=re.MULTILINE | re.DOTALL)
    source = folder / f"{top}.v"
    source.write_text("`timescale 1ns / 1ps\n" + body)

    # compile with the kit's cell models
    program = folder / f"{top}.vvp"
    command = IVERILOG + ["-s", top, "-o", str(program), str(source),
                          str(CELLS / "verilog/primitives.v"), str(CELLS / "verilog/sky130_fd_sc_hd.v")]
    print(f"divider_cosim: compiling {os.path.relpath(source)} with Icarus", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog exited {result.returncode}: {result.stderr.strip()[-400:]}")

    # bridge each bit and drive port from the transistor buffer
    analog = [port if bit == inner else bit for bit in outputs]
    pins = [buffer["pins"].get(pin, SUPPLIES.get(pin)) for pin in spice_pins(buffer["cell"])]
    if None in pins:
        raise RecordError(f"{buffer['cell']} has a pin that is neither in {buffer['name']} nor a supply")
    subcircuit = inputs + analog + ["vdd", "vss"]
    instance = "X" + re.sub(r"\W", "_", buffer["name"].lstrip("\\"))
    digital_inputs = " ".join(f"{bit}_d" for bit in inputs)
    digital_outputs = " ".join(f"{bit}_d" for bit in outputs)
    lines = [
        f"* {module} in Icarus with {buffer['cell']} on {port} in transistors",
        f".include {CELLS / 'spice/sky130_fd_sc_hd.spice'}",
        "",
        f".subckt {top} {' '.join(subcircuit)}",
        f"ainputs [{' '.join(inputs)}] [{digital_inputs}] {top}_inputs",
        f"agates [{digital_inputs}] [{digital_outputs}] {top}_gates",
        f"aoutputs [{digital_outputs}] [{' '.join(outputs)}] {top}_outputs",
        f"{instance} {' '.join(pins)} {buffer['cell']}",
        f".model {top}_inputs adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}",
        f".model {top}_gates d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"]",
        f".model {top}_outputs dac_bridge out_low=0 out_high={{vdd}}",
        f".ends {top}",
        "",
    ]
    path = folder / f"{top}.spice"
    path.write_text("\n".join(lines))
    return path, subcircuit


def write_header(folder):
    path = Path(folder) / "header.spice"
    path.write_text(f"* tt, 1.8 V, 27 C\n.lib {MODELS} tt\n.temp 27\n.param vdd=1.8\n.param vagnd=0.9\n")
    return path


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, values, level, after):
    """Rise and fall of each whole high pulse that rises after the given time."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = [(rise, falls[falls > rise][0]) for rise in rises[rises > after] if (falls > rise).any()]
    return np.array(found).reshape(-1, 2)


def gaps(ending, starting):
    """Time from each fall of one phase to the next rise of the other."""
    return np.array([rise - ending[ending[:, 1] < rise][-1, 1] for rise in starting[:, 0]
                     if (ending[:, 1] < rise).any()])


def line_gaps(time, waves, level, ending, starting, old, new):
    """Gap from the last line of phase old released to the first line of phase new asserted."""
    window = MCLK_PERIOD / 4
    found = []
    for rise in starting[:, 0]:
        before = ending[ending[:, 1] < rise]
        if not before.size:
            continue
        low, high = before[-1, 1] - window, rise + window
        edges = {}
        for phase, assert_edge in ((old, False), (new, True)):
            for line, active in PHASES[phase]:
                times = crossings(time, waves[line], level, active == assert_edge)
                times = times[(times > low) & (times < high)]
                if times.size != 1:
                    raise RecordError(f"{line} crossed {times.size} times in the hand-over at {rise * 1e6:.3f} us")
                edges[line] = times[0]
        released = max(edges[line] for line, _ in PHASES[old])
        asserted = min(edges[line] for line, _ in PHASES[new])
        found.append(asserted - released)
    return np.array(found)


def figures(time, waves, code):
    """Half periods and gaps of one run."""
    level = 0.5 * waves["vdd"].mean()
    half = (code + 1) * MCLK_PERIOD

    # check every half period of the divided clock
    clock = pulses(time, waves["clk_b"], level, 0.0)
    if len(clock) < 3:
        raise RecordError(f"code {code}: clk_b made {len(clock)} whole pulses")
    halves = np.concatenate([clock[:, 1] - clock[:, 0], clock[1:, 0] - clock[:-1, 1]])
    worst = np.abs(halves - half).max()
    if worst > CLOCK_TOLERANCE:
        raise RecordError(f"code {code}: a half period of clk_b is {worst * 1e9:.2f} ns off {half * 1e6:.3f} us")

    # time the phases after the first period
    start = clock[0, 1]
    p1 = pulses(time, waves["p1"], level, start)
    p2 = pulses(time, waves["p2"], level, start)
    for phase, found in (("p1", p1), ("p2", p2)):
        if len(found) < 3:
            raise RecordError(f"code {code}: {phase} made {len(found)} whole pulses after start-up")
    return {
        "clk_b": halves,
        "p1": p1[:, 1] - p1[:, 0],
        "p2": p2[:, 1] - p2[:, 0],
        "p1_to_p2": gaps(p1, p2),
        "p2_to_p1": gaps(p2, p1),
        "lines": np.concatenate([line_gaps(time, waves, level, p1, p2, "p1", "p2"),
                                 line_gaps(time, waves, level, p2, p1, "p2", "p1")]),
    }


def simulate(code, folder, header, netlist):
    """Figures and CPU time of the deck at one code."""
    deck = bench_deck(TEMPLATE, str(header), str(netlist), {".param div=": f".param div={code}"})
    print(f"divider_cosim: code {code}: simulating in {os.path.relpath(folder)}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(deck, folder, "divider_cosim")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    failure = COSIM_FAILURES.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:log.find("\n", failure.end())]
        raise RecordError(f"code {code}: d_cosim failed: {line.strip()}")
    path = folder / "divider_cosim.dat"
    if not path.is_file():
        raise RecordError(f"code {code}: ngspice wrote no {path.name}")
    data = np.genfromtxt(path, names=True)
    names = data.dtype.names
    return figures(data[names[0]], {name: data[name] for name in names[1:]}, code), cpu


def report(code, result, cpu):
    half = (code + 1) * MCLK_PERIOD
    prefix = f"divider_cosim: code {code}:"
    print(f"{prefix} clk_b half periods {result['clk_b'].mean() * 1e6:.5f} us over {len(result['clk_b'])}, "
          f"expected {half * 1e6:.3f} us", flush=True)
    for phase in ("p1", "p2"):
        high = result[phase]
        print(f"{prefix} {phase} high {high.mean() * 1e6:.5f} us over {len(high)} pulses, "
              f"spread {(high.max() - high.min()) * 1e9:.3f} ns, {(half - high.mean()) * 1e9:.2f} ns short "
              f"of the half period", flush=True)
    for name, label in (("p1_to_p2", "p1 falling to p2 rising"), ("p2_to_p1", "p2 falling to p1 rising"),
                        ("lines", "any p1 line to any p2 line")):
        print(f"{prefix} gap {label} {result[name].min() * 1e9:.3f} ns shortest, "
              f"{result[name].mean() * 1e9:.3f} ns mean over {len(result[name])} edges", flush=True)
    print(f"{prefix} CPU time {cpu:.1f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    arguments = parser.parse_args()
    if not (PDK_ROOT / "sky130A").is_dir():
        sys.exit(f"divider_cosim: no sky130A kit under {PDK_ROOT}")
    if not arguments.netlist.is_file():
        sys.exit(f"divider_cosim: {arguments.netlist} is missing, run the flow first")

    try:
        netlist, _ = write_cosim(arguments.netlist, OUTPUT)
        header = write_header(OUTPUT)
        for code in arguments.codes:
            result, cpu = simulate(code, OUTPUT / f"code{code}", header, netlist)
            report(code, result, cpu)
    except RecordError as error:
        sys.exit(f"divider_cosim: {error}")
    print("divider_cosim: done", flush=True)


if __name__ == "__main__":
    main()
