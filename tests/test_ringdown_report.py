import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ringdown_report", ROOT / "scripts" / "ringdown_report.py")
ringdown_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ringdown_report)


def test_schematic_configuration_needs_no_layout():
    assert ringdown_report.layout_targets(ROOT / "signoff" / "shiftlessbiquad.toml") == []


def test_drawn_configuration_needs_its_gds_and_lvs_schematic():
    targets = ringdown_report.layout_targets(ROOT / "signoff" / "sbq_int2.toml")
    assert targets == ["build/gds/sbq_int2.gds", "build/lvs/sbq_int2.spice"]
