"""Phase margin of each OTA in its integrator, clocks held in p1 and in p2."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.fit import RecordError  # noqa: E402
from sbq.ngspice import ROOT, run  # noqa: E402

# Clock levels as (p1, p1e, p2, p2e); complements follow
PHASES = {"p1": (1, 1, 0, 0), "p2": (0, 0, 1, 1)}
CONFIGURATIONS = [("ota1", "p1"), ("ota1", "p2"), ("ota2", "p1"), ("ota2", "p2")]

# DC path across each integrating capacitor, bench only: its pole sits near 30 Hz
DC_PATH = "1g"


def probed(cell: str) -> str:
    """The integrator subcircuit with a Tian probe at its OTA output and a DC path across it."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    pattern = re.compile(r"^(xota\s+\S+\s+)(\S+)\s+(\S+)(.*)$", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise RecordError(f"{cell}: no xota line")
    inverting, output = match.group(2), match.group(3)
    probe = "\n".join([
        f"{match.group(1)}{inverting} ota_drive{match.group(4)}",
        f"vprobe {output} ota_drive dc 0 ac {{va}}",
        f"iprobe 0 {output} dc 0 ac {{ia}}",
        f"rdc {inverting} {output} {DC_PATH}",
    ])
    text = pattern.sub(lambda _: probe, text, count=1)
    header = re.compile(rf"^\.subckt\s+{cell}\s+(.*)$", re.MULTILINE)
    if not header.search(text):
        raise RecordError(f"{cell}: no .subckt line")
    text = header.sub(lambda m: f".subckt {cell}_probed {m.group(1)} va=0 ia=0", text, count=1)
    return re.sub(rf"^\.ends\s+{cell}\s*$", f".ends {cell}_probed", text, flags=re.MULTILINE)


def configuration(name: str, ota: str, phase: str) -> str:
    p1, p1e, p2, p2e = PHASES[phase]
    level = {1: "{vdd}", 0: "0"}
    lines = [f"* {ota} with clocks held in {phase}"]
    for line, value in [("p1", p1), ("p1e", p1e), ("p2", p2), ("p2e", p2e), ("rs", 0)]:
        lines.append(f"v{name}_{line} {name}_{line} 0 {level[value]}")
        lines.append(f"v{name}_{line}b {name}_{line}b 0 {level[1 - value]}")
    clocks = " ".join(f"{name}_{line}" for line in ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "rs", "rsb"])
    probe1 = "va={va} ia={ia}" if ota == "ota1" else ""
    probe2 = "va={va} ia={ia}" if ota == "ota2" else ""
    lines += [
        f"rin{name} in_source {name}_vin 1k",
        f"x{name}h {name}_vin {name}_vh {name}_p1 {name}_p1b vdd 0 sbq_tgate",
        f"x{name}i1 {name}_vh {name}_vout {name}_v1 agnd {clocks} vbn vbnc vdd 0 sbq_int1_probed {probe1}",
        f"x{name}i2 {name}_vh {name}_v1 {name}_vout agnd {clocks} vbn vbnc vdd 0 sbq_int2_probed {probe2}",
        f"c{name}l {name}_vout 0 2p",
    ]
    return "\n".join(lines)


def deck(header: str, netlist: str) -> str:
    names = [f"{ota}{phase}" for ota, phase in CONFIGURATIONS]
    node = {"ota1": "v1", "ota2": "vout"}
    body = [
        "sbq stability bench",
        f".include {header}",
        f".include {netlist}",
        probed("sbq_int1"),
        probed("sbq_int2"),
        ".param va=1 ia=0",
        "vsupply vdd 0 {vdd}",
        "vground agnd_source 0 {vagnd}",
        "rground agnd_source agnd 1k",
        "vinput in_source 0 {vagnd}",
        "bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)",
        "xbias ibias 0 vbn vbnc vdd 0 sbq_bias",
    ]
    for (ota, phase), name in zip(CONFIGURATIONS, names):
        body.append(configuration(name, ota, phase))
    control = [".control", "op"]
    for (ota, phase), name in zip(CONFIGURATIONS, names):
        sub = "i1" if ota == "ota1" else "i2"
        control.append(f"let op_{name} = v({name}_{node[ota]})")
        control.append(f"echo \"op_{name}_v = $&op_{name}\"")
    control += ["ac dec 40 10 100meg"]
    for (ota, phase), name in zip(CONFIGURATIONS, names):
        sub = "i1" if ota == "ota1" else "i2"
        control += [f"let v1_{name} = v({name}_{node[ota]})",
                    f"let i1_{name} = i(v.x{name}{sub}.vprobe)"]
    control += ["alterparam va=0", "alterparam ia=1", "reset", "ac dec 40 10 100meg"]
    for (ota, phase), name in zip(CONFIGURATIONS, names):
        sub = "i1" if ota == "ota1" else "i2"
        control += [
            f"let v2_{name} = v({name}_{node[ota]})",
            f"let i2_{name} = i(v.x{name}{sub}.vprobe)",
            f"let t_{name} = -1/(1-1/(2*(ac1.i1_{name}*v2_{name} - ac1.v1_{name}*i2_{name})"
            f" + ac1.v1_{name} + i2_{name}))",
            f"let mag_{name} = mag(t_{name})",
            f"let phase_{name} = cph(t_{name})*180/pi",
            f"meas ac dc_{name} find vdb(t_{name}) at=10",
            f"meas ac fu_{name} when mag_{name}=1 fall=1",
            f"meas ac ph_{name} find phase_{name} when mag_{name}=1 fall=1",
            f"let pm_{name} = 180 + ph_{name}",
            f"echo \"pm_{name} = $&pm_{name}\"",
            f"echo \"fu_{name} = $&fu_{name}\"",
            f"echo \"loop_dc_db_{name} = $&dc_{name}\"",
        ]
    vectors = " ".join(f"mag_{name} phase_{name}" for name in names)
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata loopgain.dat {vectors}", ".endc", ".end", ""]
    return "\n".join(body + control)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]), folder, "stability")
        figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE))
        lines = []
        for ota, phase in CONFIGURATIONS:
            name = f"{ota}{phase}"
            for key in (f"pm_{name}", f"fu_{name}", f"loop_dc_db_{name}", f"op_{name}_v"):
                if key not in figures:
                    raise RecordError(f"stability: {key} missing from the log")
                float(figures[key])
            lines.append(f"{name}: pm {float(figures[f'pm_{name}']):.2f} deg at {float(figures[f'fu_{name}']):.4g} Hz,"
                         f" loop gain {float(figures[f'loop_dc_db_{name}']):.1f} dB at 10 Hz,"
                         f" output at {float(figures[f'op_{name}_v']):.4f} V")
    except (RecordError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"stability: {line}")
    for ota, phase in CONFIGURATIONS:
        name = f"{ota}{phase}"
        print(f"pm_{ota}_{phase}_deg = {float(figures[f'pm_{name}']):.3f}")
        print(f"vout_{ota}_{phase}_op = {float(figures[f'op_{name}_v']):.4f}")
        print(f"fu_{ota}_{phase}_khz = {float(figures[f'fu_{name}']) / 1e3:.3f}")
    for ota, phase in CONFIGURATIONS:
        print(f"pm_deg = {float(figures[f'pm_ota{ota[-1]}{phase}']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
