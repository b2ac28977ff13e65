import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("divider_cosim", ROOT / "scripts" / "divider_cosim.py")
divider_cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_cosim)

NETLIST = """module top (y,
    a,
    b);
 output y;
 input a;
 input [1:0] b;

 wire n1;
 sky130_fd_sc_hd__and2_1 _1_ (.A(a),
    .B(b[0]),
    .X(n1));
 sky130_fd_sc_hd__clkbuf_1 output3 (.A(n1),
    .X(y));
endmodule
"""


def test_output_buffer_is_the_cell_on_the_port():
    buffer = divider_cosim.output_buffer(NETLIST, "y")
    assert (buffer["cell"], buffer["name"], buffer["net"]) == ("sky130_fd_sc_hd__clkbuf_1", "output3", "n1")


def test_a_gate_on_the_port_is_refused():
    gate = "module top (y, a, b);\n sky130_fd_sc_hd__and2_1 _1_ (.A(a),\n    .B(b),\n    .X(y));\nendmodule\n"
    with pytest.raises(RecordError, match="not a buffer"):
        divider_cosim.output_buffer(gate, "y")


def test_vector_bits_come_most_significant_first():
    assert divider_cosim.ports(NETLIST) == [("output", "y", ["y"]), ("input", "a", ["a"]),
                                             ("input", "b", ["b1", "b0"])]


def test_pulses_are_timed_at_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert divider_cosim.pulses(time, values, 0.5, 0.0).tolist() == [[1.5, 3.5]]
