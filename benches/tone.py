"""Gain at the fitted pole frequency for a 50 mV tone."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import FS, PERIOD, LEAST_PHASE, ringdown_samples  # noqa: E402
from sbq.figures import gain_db  # noqa: E402
from sbq.fit import RecordError, fit_ringdown, fit_tone  # noqa: E402
from sbq.ngspice import ROOT, bench_deck, run  # noqa: E402
from sbq.record import read_wrdata, sample_in_phase  # noqa: E402

TEMPLATE = ROOT / "benches" / "ringdown.sp"
AMPLITUDE = 0.05
RINGDOWN_PERIODS = 24
TONE_START = 3
TONE_PERIODS = 64


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        # fit the poles from a short ring-down
        print(f"tone: ring-down of {RINGDOWN_PERIODS} periods", flush=True)
        deck = bench_deck(TEMPLATE, header, netlist,
                          {".param stop=": f".param stop={{{7 + RINGDOWN_PERIODS + 0.1}*period}}"})
        run(deck, folder, "tone_ringdown")
        poles = fit_ringdown(ringdown_samples(read_wrdata(folder / "ringdown.dat")), FS)
        print(f"tone: fitted f0 {poles.f0_hz:.3f} Hz, Q {poles.q:.3f}", flush=True)

        # play the tone at the fitted f0
        source = f"vinput in_source 0 sin({{vagnd}} {AMPLITUDE} {poles.f0_hz:.6f} {TONE_START * PERIOD:.9g} 0)"
        stop = f".param stop={{{TONE_START + TONE_PERIODS + 0.1}*period}}"
        deck = bench_deck(TEMPLATE, header, netlist, {".param stop=": stop, "vinput ": source})
        deck = deck.replace("ringdown.dat", "tone.dat")
        run(deck, folder, "tone")
        record = read_wrdata(folder / "tone.dat")
        _, samples = sample_in_phase(record, "v(vout)", "v(xdut.p2)", after=TONE_START * PERIOD,
                                     least_width=LEAST_PHASE)
        if len(samples) < TONE_PERIODS - 1:
            raise RecordError(f"tone record holds {len(samples)} periods, expected {TONE_PERIODS}")
        tone = fit_tone(samples, FS, poles.f0_hz, poles.pole)
    except RecordError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    print(f"f0_hz = {poles.f0_hz:.4f}")
    print(f"amplitude_mv = {1e3 * tone.amplitude:.3f}")
    print(f"residual_uv = {1e6 * tone.residual_rms:.2f}")
    print(f"gain_db = {gain_db(tone.amplitude, AMPLITUDE):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
