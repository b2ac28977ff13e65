# sbq_int2 layout

import sys

from layout_ota import DEVICES as OTA_DEVICES, build_ota
from layout_tiles import ArrayPlan, IntegratorPlan, write_layout

# Read the map north row first, columns west to east: B = CB, C = CD, F = CF,
# I and i = Ci (full and small unit), D = dummy. A ring of dummies surrounds it.
ARRANGEMENT = [
    "D C B D B C D",
    "C B C B C C B",
    "B C C F C B C",
    "B C I B i C B",
    "D C B C B C D",
]

# CF leaves on met3 down the gap east of the centre column, so the other bottom plates take
# met2 straps and the top plates of Ci and CF join the CB and CD buses.
ARRAY = ArrayPlan(
    name="sbq_cap_int2",
    arrangement=ARRANGEMENT,
    letters={"B": "cb", "C": "cd", "F": "cf", "I": "ci"},
    top_track={"cb": 3.2, "cd": -3.2, "cf": 0.0, "ci": 0.0},
    bottom_track={"cb": -4.4, "cd": 0.0, "ci": 4.4},
    bus_offset={"cb": 4.0, "cd": 0.0, "ci": -4.0},
    pin_column={"cb": 0, "cd": 0, "ci": 1},
    buses={"cd": 1.77, "cb": 5.37},
    bus_of={"cb": "cb", "ci": "cb", "cd": "cd", "cf": "cd"},
    channel="cf",
)

# The v1 and signal-plate switches sit at the west end, away from the vg and shared_ground ones.
PLAN = IntegratorPlan(
    name="sbq_int2",
    tracks=["vout", "cd_signal", "cf_signal", "v1", "agnd", "shared_ground", "vg"],
    switches=[
        ("cd_signal", "v1", "p1", "p1b"),
        ("cd_signal", "agnd", "p2", "p2b"),
        ("cf_signal", "agnd", "p2", "p2b"),
        ("cf_signal", "vout", "p1", "p1b"),
        ("vout", "vg", "rs", "rsb"),
        ("shared_ground", "vg", "p1e", "p1eb"),
        ("shared_ground", "agnd", "p2e", "p2eb"),
    ],
    switch_x=120.0,
    pads={"cb_bottom": "vout", "cd_bottom": "cd_signal", "cf_bottom": "cf_signal", "ci_bottom": "vh"},
    joins={"vg": "cb", "shared_ground": "cd"},
    ota={"out": "vout", "inn": "vg", "inp": "agnd"},
    ports=("v1", "vout", "agnd"),
    noisy=("vout", "v1", "cd_signal", "cf_signal"),
    inputs=("v1",),
)


if __name__ == "__main__":
    sys.exit(write_layout(PLAN, ARRAY, build_ota, OTA_DEVICES))
