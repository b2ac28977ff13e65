# sbq_int1 layout

import sys

from layout_ota import DEVICES as OTA_DEVICES, build_ota
from layout_tiles import ArrayPlan, IntegratorPlan, write_layout

# Read the map north row first, columns west to east: A = CA, C and c = CC (full and small
# unit), G and g = Cg (full and small unit), D = dummy. A ring of dummies surrounds it.
ARRANGEMENT = [
    "D C A D A C D",
    "C A C A C A C",
    "A C G c G C A",
    "C A C A C A C",
    "D C A g A C D",
]

# The straps stay 3.6 um off the column centre, so that they pass under the small CC unit's plates.
ARRAY = ArrayPlan(
    name="sbq_cap_int1",
    arrangement=ARRANGEMENT,
    letters={"A": "ca", "C": "cc", "G": "cg"},
    top_track={"ca": 3.2, "cc": -3.2, "cg": 0.0},
    bottom_track={"ca": -3.6, "cc": 0.0, "cg": 3.6},
    bus_offset={"ca": 4.0, "cc": 0.0, "cg": -4.0},
    pin_column={"ca": 0, "cc": 0, "cg": 0},
    buses={"cc": 1.77, "ca": 5.37},
    bus_of={"ca": "ca", "cg": "ca", "cc": "cc"},
)

# The signal-plate switches sit at the west end. The reset switch has v1 on its west pin, so
# that its v1 riser stays west of the vg track.
PLAN = IntegratorPlan(
    name="sbq_int1",
    tracks=["v1", "cc_signal", "vout", "agnd", "cc_ground", "vg"],
    switches=[
        ("cc_signal", "vout", "p2", "p2b"),
        ("cc_signal", "agnd", "p1", "p1b"),
        ("v1", "vg", "rs", "rsb"),
        ("vg", "cc_ground", "p1e", "p1eb"),
        ("cc_ground", "agnd", "p2e", "p2eb"),
    ],
    switch_x=120.0,
    pads={"ca_bottom": "v1", "cc_bottom": "cc_signal", "cg_bottom": "vh"},
    joins={"vg": "ca", "cc_ground": "cc"},
    ota={"out": "v1", "inn": "vg", "inp": "agnd"},
    ports=("v1", "vout", "agnd"),
    noisy=("v1", "vout", "cc_signal"),
    inputs=("vout",),
)


if __name__ == "__main__":
    sys.exit(write_layout(PLAN, ARRAY, build_ota, OTA_DEVICES))
