"""Tests of the register writes of the fractional loop run."""
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


class Setup:
    vdd = 0.7


def high_nodes(lines):
    """Bus nodes driven high at each write edge, from the alter lines."""
    edges = {}
    for line in lines:
        found = re.match(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line)
        if found:
            for edge in re.findall(r"\$&bus_high(\d+) ", found.group(2)):
                edges.setdefault(int(edge), set()).add(found.group(1))
    return edges


def word(nodes, prefix, width):
    return sum(1 << k for k in range(width) if f"{prefix}{k}" in nodes)


def test_each_write_drives_its_address_and_data():
    lines = loop_bench.bus_lines(Setup(), loop_bench.FRAC_WRITES)
    edges = high_nodes(lines)
    assert sorted(edges) == [edge for edge, _, _ in loop_bench.FRAC_WRITES]
    for edge, address, data in loop_bench.FRAC_WRITES:
        assert "bus_write" in edges[edge]
        assert word(edges[edge], "bus_address", 3) == address
        assert word(edges[edge], "bus_write_data", 8) == data


def test_the_word_is_27_37():
    low, high = (data for _, address, data in loop_bench.FRAC_WRITES
                 if address in (loop_bench.ADDRESS_FRAC_LOW, loop_bench.ADDRESS_FRAC_HIGH))
    assert high * 256 + low == 24248
    assert loop_bench.FRAC_RATIO == 27


def test_words_are_set_and_cleared_within_their_cycle():
    lines = loop_bench.bus_lines(Setup(), loop_bench.FRAC_WRITES)
    for edge, _, _ in loop_bench.FRAC_WRITES:
        assert f"let bus_set{edge} = rise{edge - 1} + 5.000000e-10" in lines
        assert f"let bus_clear{edge} = rise{edge - 1} + 2.500000e-09" in lines


def test_the_model_takes_the_same_words():
    option = loop_bench.bus_option(loop_bench.FRAC_WRITES)
    assert option == "+writes=2:5:184,3:6:94,6:0:13"


def test_no_writes_leave_the_bus_alone():
    assert loop_bench.bus_lines(Setup(), ()) == []
