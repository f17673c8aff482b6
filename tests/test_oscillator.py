"""Tests of the ring decks: the gate load on vctrl, the limit run's presets and the sweep's time step."""
import re
from types import SimpleNamespace

import pytest

from ingra import oscillator
from ingra.measure import MeasureError

CELLS = """* ring and filter
.subckt ring vctrl b0 b1 b2 b3 b4 out vdd vss
Nfoot1 foot1 vctrl vss vss nmos_slvt l=40n nfin=60 $ footer
Nbleed foot1 vdd vss vss nmos_lvt l=40n nfin=18 $ bleed
Nhead head vctrl vdd vdd pmos_lvt
+ l=20n nfin=4 $ continued
.ends
.subckt filter cp vctrl mid hold wide preset trim vdd vss
Rzero cp mid {1k*res_scale}
Cfixed c1 vss {15p*cap_scale}
Cpole vctrl vss {0.1p*cap_scale}
Cw_mid mid vss {wire_cap}
.ends
"""


def run(tmp_path, text=CELLS):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return SimpleNamespace(netlist=path, vdd=0.7, includes=lambda: ".include cells.spice\n")


def test_gate_load_copies_each_gate_on_its_own_rail(tmp_path):
    lines = oscillator.gate_load(run(tmp_path), "ring", "vctrl", "vctrl")
    assert [line.split("$")[0].split() for line in lines] == [
        ["Nfoot1_copy", "0", "vctrl", "0", "0", "nmos_slvt", "l=40n", "nfin=60"],
        ["Nhead_copy", "vdd", "vctrl", "vdd", "vdd", "pmos_lvt", "l=20n", "nfin=4"]]


def test_gate_load_needs_a_gate_on_the_port(tmp_path):
    with pytest.raises(MeasureError):
        oscillator.gate_load(run(tmp_path), "ring", "b0", "vctrl")
    with pytest.raises(MeasureError):
        oscillator.gate_load(run(tmp_path, CELLS.replace("ring", "other")), "ring", "vctrl", "vctrl")


def test_limit_presets_every_filter_capacitor_and_the_follower_nodes(tmp_path):
    assert oscillator.limit_nodes(run(tmp_path)) == ["xfilter.c1", "vctrl", "mid", "hold"]


def test_sweep_keeps_its_fixed_step_unless_asked(tmp_path):
    fixed = oscillator.sweep_deck(run(tmp_path), "bands", [0, 1], [0.25, 0.45], False, 1.0)
    assert fixed.count(f"0 {oscillator.MAX_STEP:g} uic") == 2
    assert fixed.count("let end0 = 5.000e-11 + 10*period0") == 2
    assert "$&step" not in fixed


def test_sweep_takes_its_step_from_the_shortest_period(tmp_path):
    deck = oscillator.sweep_deck(run(tmp_path), "bands", [0, 1], [0.25, 0.45], False, 2.0, steps=80)
    assert deck.count("0 $&step uic") == 2
    assert "shortest/160 gt step" in deck
    assert re.search(r"if period1 lt shortest\n  let shortest = period1\nend", deck)
    # a band measured in part keeps the fixed step for the next
    assert deck.count("let measured = 0") == 1 + 2 * 2


def test_moduli_sequence_is_seeded_and_takes_every_modulus_after_the_lead():
    moduli = oscillator.moduli_sequence(11)
    assert moduli == oscillator.moduli_sequence(11)
    assert moduli != oscillator.moduli_sequence(12)
    assert moduli[:oscillator.LEAD_IN] == [11] * oscillator.LEAD_IN
    body = moduli[oscillator.LEAD_IN:]
    assert sorted(set(body)) == list(range(11, 32))
    assert len(body) == 22 and body.count(31) == 2 and body.count(11) == 1
    pairs = set(zip(body, body[1:]))
    assert (11, 31) in pairs and (31, 11) in pairs


def test_moduli_sequence_holds_the_integer_ratios_for_three_periods():
    moduli = oscillator.moduli_sequence(11, held=(15, 27, 28))
    body = moduli[oscillator.LEAD_IN:]
    for ratio in (15, 27, 28):
        first = body.index(ratio)
        assert body[first:first + oscillator.HOLD] == [ratio] * oscillator.HOLD
        assert body.count(ratio) == oscillator.HOLD
    assert [modulus for index, modulus in enumerate(body) if index == 0 or modulus != body[index - 1]] \
        == [modulus for modulus in oscillator.moduli_sequence(11)[oscillator.LEAD_IN:]]


def test_modulator_states_give_the_straps_of_each_modulus_and_raise_done_at_the_end():
    lines = oscillator.modulator_states([28, 11, 31]).splitlines()[1:]
    assert lines == ["0 0s 1s 1s 1s 0s 0s 0 -> 1", "0 0s 1s 1s 1s 0s 0s 1 -> 1",
                     "1 1s 0s 1s 0s 1s 0s 0 -> 2", "1 1s 0s 1s 0s 1s 0s 1 -> 2",
                     "2 1s 1s 1s 1s 1s 0s 0 -> 3", "2 1s 1s 1s 1s 1s 0s 1 -> 3",
                     "3 1s 1s 1s 1s 1s 0s 0 -> 4", "3 1s 1s 1s 1s 1s 0s 1 -> 4",
                     "4 1s 1s 1s 1s 1s 1s 0 -> 4", "4 1s 1s 1s 1s 1s 1s 1 -> 4"]
    with pytest.raises(MeasureError):
        oscillator.modulator_states([28, 10])


def test_fixture_with_states_drives_the_straps_from_fb(tmp_path):
    body = oscillator.fixture(run(tmp_path), 0, 0.7, states="moduli.states", f_ring=10e9)
    assert "Xcounter prescaled p0 p1 p2 p3 s0 mc fb vdd 0 counter" in body
    assert 'state_file="moduli.states"' in body
    assert "[fb 0] [fb_digital low_digital]" in body
    assert "[p0 p1 p2 p3 s0 done] modulator_drive" in body
    assert "clk_delay=6.88e-10" in body
    assert not any(line.startswith(("Vp0", "Vs0")) for line in body.splitlines())
