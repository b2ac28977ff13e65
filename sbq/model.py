"""Parameters of the real-number model and its runs in Icarus."""

import re
import shutil
import subprocess
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .fit import RecordError
from .record import read_wrdata, vector

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "sbq_biquad.sv"
TESTBENCH = ROOT / "model" / "sbq_biquad_tb.sv"

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Capacitors of each array, by the names of their port pairs
ARRAYS = {"sbq_cap_int1": ("ca", "cc", "cg"), "sbq_cap_int2": ("cb", "cd", "cf", "ci")}

# Numerator of the specification's H(z), 0.1219 (z - 1)(z + 1)
NUMERATOR_GAIN = 0.1219

# Longest Icarus run before it counts as hung
RUN_LIMIT = 600

# Frequency at which the open-loop decks probe the OTA's input capacitance, near the closed-loop bandwidth in p1
INPUT_HZ = 1e5


@dataclass(frozen=True)
class Capacitors:
    """Capacitor ratios of the two integrators.

    c, g are CC and Cg over CA; d, f, i are CD, CF and Ci over CB; p1, p2 are the
    fixed capacitance at each virtual ground (top-plate wire loads, and the OTA's
    input where the caller adds it), over CA and CB.
    """

    c: float
    g: float
    d: float
    f: float
    i: float
    p1: float
    p2: float


@dataclass(frozen=True)
class Amplifier:
    """DC gain, 0 dB crossing and the unity-gain frequency of the -20 dB/decade part (gm1 / 2 pi Cm)."""

    gain: float
    gbw_hz: float
    unity_hz: float


@dataclass(frozen=True)
class ModelParameters:
    capacitors: Capacitors
    ota1: Amplifier
    ota2: Amplifier
    gap_s: float

    def plusargs(self, top: str = "sbq_biquad_tb") -> list:
        """Values for a testbench's parameters, as iverilog -P options."""
        values = dict(asdict(self.capacitors))
        values.update(gain1=self.ota1.gain, gbw1=self.ota1.gbw_hz, unity1=self.ota1.unity_hz,
                      gain2=self.ota2.gain, gbw2=self.ota2.gbw_hz, unity2=self.ota2.unity_hz,
                      gap=self.gap_s)
        return [f"-P{top}.{name.upper()}={value:.12g}" for name, value in values.items()]


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise RecordError(f"unparsed value {text!r}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def subcircuit(netlist: str, name: str):
    """Ports and body lines of one subcircuit, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped.split(";")[0].strip())
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            for end, body in enumerate(lines[index + 1:], start=index + 1):
                if body.lower().startswith(".ends"):
                    return [port.lower() for port in fields[2:]], lines[index + 1:end]
            raise RecordError(f"subcircuit {name} has no .ends")
    raise RecordError(f"netlist holds no subcircuit {name}")


def capacitor_areas(netlist: str, dw_um: float) -> tuple:
    """Each capacitor's MIM area (um2, as (w + dw)(l + dw)) and its top plate's fixed load (F)."""
    areas = {}
    loads = {}
    for cell, names in ARRAYS.items():
        ports, body = subcircuit(netlist, cell)
        for name in names:
            if f"{name}_top" not in ports or f"{name}_bottom" not in ports:
                raise RecordError(f"{cell} has no ports {name}_top and {name}_bottom")
            areas[name] = 0.0
            loads[name] = 0.0
        for line in body:
            fields = line.split()
            kind = fields[0][0].lower()
            nodes = [node.lower() for node in fields[1:3]]
            if kind == "x":
                if len(fields) < 4 or fields[3].lower() != MIM:
                    continue
                pair = {node.rsplit("_", 1)[0] for node in nodes}
                name = pair.pop() if len(pair) == 1 else None
                if name not in areas or nodes != [f"{name}_top", f"{name}_bottom"]:
                    raise RecordError(f"{cell}: unit {fields[0]} joins {nodes[0]} and {nodes[1]}")
                sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
                if "w" not in sizes or "l" not in sizes or "m" in sizes or "mult" in sizes:
                    raise RecordError(f"{cell}: unit {fields[0]} needs w and l and no multiplier")
                areas[name] += (spice_value(sizes["w"]) + dw_um) * (spice_value(sizes["l"]) + dw_um)
            elif kind == "c":
                top = [node for node in nodes if node.endswith("_top")]
                if len(fields) < 4 or len(top) != 1:
                    continue
                name = top[0][:-4]
                if name in loads:
                    loads[name] += spice_value(fields[3])
    empty = [name for name, area in areas.items() if area <= 0]
    if empty:
        raise RecordError(f"no MIM units in {', '.join(empty)}")
    return areas, loads


def capacitor_ratios(netlist: str, dw_um: float, farad_per_um2: float) -> Capacitors:
    """Ratios of the charge equations from the arrays of a netlist."""
    if not dw_um > -1 or not farad_per_um2 > 0:
        raise RecordError(f"MIM constants dw {dw_um} um, {farad_per_um2} F/um2 are not physical")
    areas, loads = capacitor_areas(netlist, dw_um)
    ca, cb = areas["ca"], areas["cb"]
    return Capacitors(
        c=areas["cc"] / ca, g=areas["cg"] / ca,
        d=areas["cd"] / cb, f=areas["cf"] / cb, i=areas["ci"] / cb,
        p1=(loads["ca"] + loads["cc"] + loads["cg"]) / (farad_per_um2 * ca),
        p2=(loads["cb"] + loads["cd"] + loads["cf"] + loads["ci"]) / (farad_per_um2 * cb),
    )


def with_ota_input(capacitors: Capacitors, input_farad: float, ca_farad: float, cb_farad: float) -> Capacitors:
    """Ratios with the OTA's input capacitance added to the fixed load at each virtual ground."""
    if not input_farad >= 0 or not ca_farad > 0 or not cb_farad > 0:
        raise RecordError(f"OTA input {input_farad:g} F against CA {ca_farad:g} F and CB {cb_farad:g} F is not physical")
    return replace(capacitors, p1=capacitors.p1 + input_farad / ca_farad,
                   p2=capacitors.p2 + input_farad / cb_farad)


def input_capacitance(current: float, frequency: float = INPUT_HZ) -> float:
    """Capacitance from the imaginary part of the AC current that a 1 V probe drives into the OTA's - input."""
    if not np.isfinite(current) or current == 0:
        raise RecordError(f"OTA input probe current {current!r} gives no capacitance")
    return abs(current) / (2 * np.pi * frequency)


def mim_constants(c_small: float, c_large: float, small_um: float, large_um: float) -> tuple:
    """dw (um) and capacitance per area (F/um2) from two square units measured at the corner."""
    if not (c_large > c_small > 0) or not large_um > small_um > 0:
        raise RecordError(f"unit capacitances {c_small:g} F and {c_large:g} F can't give the MIM constants")
    ratio = np.sqrt(c_large / c_small)
    dw = (large_um - ratio * small_um) / (ratio - 1)
    return float(dw), float(c_small / (small_um + dw) ** 2)


def ota_parameters(record: dict, name: str = "gain_db") -> Amplifier:
    """DC gain and unity-gain frequency from an open-loop AC record of frequency and gain in dB."""
    frequency = vector(record, "frequency")
    gain_db = vector(record, name)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("AC record needs rising positive frequencies")
    if gain_db[0] <= 0 or gain_db[-1] >= 0:
        raise RecordError(f"AC gain runs from {gain_db[0]:.1f} to {gain_db[-1]:.1f} dB and never crosses 0 dB")

    # Read the DC gain on the flat part, a decade below the first 3 dB of droop
    droop = np.nonzero(gain_db < gain_db[0] - 3)[0]
    if droop.size == 0 or frequency[droop[0]] < 10 * frequency[0]:
        raise RecordError("AC record starts above the OTA's dominant pole")
    flat = frequency <= frequency[droop[0]] / 10
    dc_db = float(np.median(gain_db[flat]))

    # Interpolate the first fall through 0 dB on a log scale
    below = np.nonzero(gain_db <= 0)[0][0]
    f_low, f_high = np.log10(frequency[below - 1]), np.log10(frequency[below])
    g_low, g_high = gain_db[below - 1], gain_db[below]
    unity = 10 ** (f_low + (0 - g_low) * (f_high - f_low) / (g_high - g_low))

    # Take gm1 / Cm from the integrating part, a decade clear of the dominant pole and of the crossing
    integrating = (frequency >= 10 * frequency[droop[0]]) & (frequency <= unity / 10)
    if np.count_nonzero(integrating) < 5:
        raise RecordError("AC record has no -20 dB/decade part a decade clear of its pole and crossing")
    products = frequency[integrating] * 10 ** (gain_db[integrating] / 20)
    spread = np.ptp(products) / np.median(products)
    if spread > 0.05:
        raise RecordError(f"gain-frequency product varies by {100 * spread:.1f} % over the -20 dB/decade part")
    return Amplifier(gain=float(10 ** (dc_db / 20)), gbw_hz=float(unity), unity_hz=float(np.median(products)))


def read_ota_record(path, name: str = "gain_db") -> Amplifier:
    return ota_parameters(read_wrdata(path), name)


def write_stimulus(path: Path, reset, vh, slope) -> None:
    reset = np.asarray(reset, dtype=int)
    vh = np.asarray(vh, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if reset.shape != vh.shape or slope.shape != vh.shape or reset.ndim != 1 or reset.size == 0:
        raise RecordError("stimulus needs one reset flag, input value and slope a period")
    path.write_text("".join(f"{flag} {value:.12e} {rate:.12e}\n" for flag, value, rate in zip(reset, vh, slope)))


def run_model(parameters: ModelParameters, reset, vh, slope, folder: Path, name: str = "model", model: Path = MODEL):
    """v1 and vout of the model, one sample a period, for input samples vh and slopes (V/s) at the end of p1."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / f"{name}_stimulus.txt"
    response = folder / f"{name}_response.txt"
    image = folder / f"{name}.vvp"
    write_stimulus(stimulus, reset, vh, slope)
    response.unlink(missing_ok=True)

    compile_command = ["iverilog", "-g2012", "-I", str(TESTBENCH.parent), "-o", str(image), "-s", "sbq_biquad_tb",
                       *parameters.plusargs(), str(model), str(TESTBENCH)]
    for command in (compile_command,
                    ["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+response={response}"]):
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=RUN_LIMIT)
        except subprocess.TimeoutExpired:
            raise RecordError(f"{command[0]} did not finish in {RUN_LIMIT} s") from None
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"error|fatal", log, re.IGNORECASE):
            raise RecordError(f"{command[0]} failed: {log.strip()[-400:]}")

    rows = []
    for number, line in enumerate(response.read_text().splitlines() if response.is_file() else [], start=1):
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{response}:{number}: unparsed line {line!r}") from None
        if len(fields) != 2:
            raise RecordError(f"{response}:{number}: {len(fields)} fields, expected 2")
    data = np.array(rows)
    if data.shape != (len(vh), 2) or not np.all(np.isfinite(data)):
        raise RecordError(f"model wrote {len(rows)} finite samples, expected {len(vh)}")
    return data[:, 0], data[:, 1]


def charge_matrix(capacitors: Capacitors, gain1: float, gain2: float) -> np.ndarray:
    """State matrix of (v1, vout) from one period to the next, with finite OTA gains and full settling."""
    k = capacitors
    scale1 = 1 + (1 + k.c + k.g + k.p1) / gain1
    a11 = (1 + (1 + k.g + k.p1) / gain1) / scale1
    a12 = k.c / scale1
    scale2 = (1 + k.f) + (1 + k.d + k.f + k.i + k.p2) / gain2
    hold2 = 1 + (1 + k.i + k.p2) / gain2
    return np.array([[a11, a12], [-k.d * a11 / scale2, (hold2 - k.d * a12) / scale2]])


def rebuilt_response(a1: float, a2: float, frequency, fs: float) -> np.ndarray:
    """|H(z)| of the specification's numerator over the denominator z^2 - a1 z - a2."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    return np.abs(NUMERATOR_GAIN * (z * z - 1) / (z * z - a1 * z - a2))
