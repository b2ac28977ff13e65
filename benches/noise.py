"""Output noise from 0 to fs/2, estimated from .noise and kT/C."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import FS  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.model import (capacitor_areas, capacitor_ratios, input_capacitance, mim_constants,  # noqa: E402
                       with_ota_input)
from sbq.ngspice import ROOT, bench_deck, log_figures, run_sparse  # noqa: E402
from sbq.noise import (Charges, feedback_factors, output_noise, read_input_noise, resistor_ratio,  # noqa: E402
                       sample_variance, wire_load)

OTA_DECK = ROOT / "benches" / "noise_ota.sp"
RESISTOR_DECK = ROOT / "benches" / "noise_resistors.sp"
BIQUAD = ROOT / "cells" / "sbq_biquad.spice"

# Sides of the two MIM units in the OTA deck
SMALL_UM = 10.0
LARGE_UM = 20.0

# Accepted spread of a kit resistor's noise around 4kTR, as a ratio of densities in V^2/Hz
RESISTOR_RATIO_LOW = 0.8
RESISTOR_RATIO_HIGH = 1.25

# Farthest the servoed OTA output may sit from agnd
SERVO_LIMIT = 0.05


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    agnd = float(os.environ["SIGNOFF_VAGND"])
    try:
        # check that the kit's poly resistors make thermal noise
        print("noise: poly resistors against 4kTR", flush=True)
        log = run_sparse(bench_deck(RESISTOR_DECK, header, netlist, {}), folder, "noise_resistors")
        values = log_figures(log, ["r_high", "r_narrow", "density_high", "density_narrow"])
        ratios = {kind: resistor_ratio(values[f"density_{kind}"], values[f"r_{kind}"], temperature)
                  for kind in ("high", "narrow")}
        for kind, ratio in ratios.items():
            print(f"noise: {kind} poly resistor, {values[f'r_{kind}'] / 1e3:.2f} kOhm, noise {ratio:.4f} of 4kTR",
                  flush=True)
        worst = max(ratios.values(), key=lambda ratio: abs(np.log(ratio)))

        # measure the OTA's input noise, its unity-gain frequency and the MIM units
        print("noise: OTA open-loop AC and .noise", flush=True)
        log = run_sparse(bench_deck(OTA_DECK, header, netlist, {}), folder, "noise_ota")
        values = log_figures(log, ["gbw_hz", "gain_db", "c_small", "c_large", "c_input", "vout_op"])
        if abs(values["vout_op"] - agnd) > SERVO_LIMIT:
            raise RecordError(f"OTA output at {values['vout_op']:.4f} V, the servo did not hold it at {agnd} V")
        ota = read_input_noise(folder / "ota_noise.dat")
        flicker, wideband = np.sqrt(ota.on([1e3, 1e5]))
        print(f"noise: OTA gain {values['gain_db']:.1f} dB, unity gain at {values['gbw_hz'] / 1e6:.4f} MHz,"
              f" output at {values['vout_op']:.4f} V", flush=True)
        print(f"noise: OTA input noise {flicker * 1e9:.1f} nV/rtHz at 1 kHz, {wideband * 1e9:.1f} nV/rtHz at 100 kHz",
              flush=True)

        # find the capacitor ratios and values at this corner
        dw, per_area = mim_constants(values["c_small"], values["c_large"], SMALL_UM, LARGE_UM)
        text = Path(netlist).read_text()
        areas, _ = capacitor_areas(text, dw)
        farad = {name: area * per_area for name, area in areas.items()}

        # Count the OTA's input capacitance at each virtual ground, because it lowers the feedback factor
        input_farad = input_capacitance(values["c_input"])
        capacitors = with_ota_input(capacitor_ratios(text, dw, per_area), input_farad, farad["ca"], farad["cb"])
        held = farad["cg"] + farad["ci"] + wire_load(BIQUAD.read_text(), "sbq_biquad", "vh")
        charges = Charges(farad["ca"], farad["cb"], farad["cc"], farad["cd"], farad["cf"], held)
        b1, b2 = feedback_factors(capacitors)
        print(f"noise: MIM dw {dw * 1e3:.1f} nm, {per_area * 1e15:.4f} fF/um2; CA {charges.ca * 1e12:.3f} pF,"
              f" CB {charges.cb * 1e12:.3f} pF, vh holds {held * 1e12:.3f} pF, OTA input {input_farad * 1e12:.3f} pF",
              flush=True)
        print(f"noise: c {capacitors.c:.5f}, g {capacitors.g:.5f}, d {capacitors.d:.5f}, f {capacitors.f:.5f},"
              f" i {capacitors.i:.5f}, feedback {b1:.4f} (OTA1) and {b2:.4f} (OTA2)", flush=True)
        for name, feedback in (("OTA1", b1), ("OTA2", b2)):
            sigma = np.sqrt(sample_variance(ota, feedback, values["gbw_hz"], FS))
            print(f"noise: {name} wideband sample {sigma * 1e6:.1f} uV rms", flush=True)

        # pass every source through the charge equations
        powers = output_noise(capacitors, charges, temperature, ota, ota, values["gbw_hz"], values["gbw_hz"], FS)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    ktc = sum(power for name, power in powers.items() if name.startswith("ktc_"))
    total = sum(powers.values())
    print("noise: this is an estimate, because ngspice has no periodic noise analysis, so the OTA's .noise"
          " and the kT/C of each switched capacitor are passed through the charge equations")
    print(f"vout_uvrms = {np.sqrt(total) * 1e6:.2f}")
    print(f"ktc_uvrms = {np.sqrt(ktc) * 1e6:.2f}")
    for name, power in powers.items():
        print(f"{name}_uvrms = {np.sqrt(power) * 1e6:.2f}")
    print(f"ota_1k_nv = {flicker * 1e9:.2f}")
    print(f"ota_100k_nv = {wideband * 1e9:.2f}")
    print(f"ota_gbw_mhz = {values['gbw_hz'] / 1e6:.4f}")
    print(f"resistor_noise_ratio = {worst:.4f}")
    if not RESISTOR_RATIO_LOW <= worst <= RESISTOR_RATIO_HIGH:
        print(f"noise: poly resistor noise is {worst:.3f} of 4kTR, outside {RESISTOR_RATIO_LOW} to"
              f" {RESISTOR_RATIO_HIGH}, so .noise misses part of the OTA's noise", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
