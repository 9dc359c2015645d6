import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DECK = ROOT / "benches" / "shifter_strike.sp"
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
STRIKE = re.compile(r"^xstrike\d+ (\S+) (\S+) strike onset=(\S+)$", re.MULTILINE)


def number(word):
    match = re.fullmatch(r"([-+0-9.e]+?)([munp]?)", word)
    return float(match[1]) * SCALES[match[2]]


def deck_text():
    return DECK.read_text()


def pulse():
    """Times from the onset and currents of the deck's strike source."""
    text = deck_text().replace("\n+", " ")
    source = re.search(r"^istrike from to pwl\((.*)\)$", text, re.MULTILINE)[1]
    words = source.split()
    times = [0.0 if word == "{onset}" else number(word[len("{onset+"):-1]) for word in words[0::2]]
    return np.array(times), np.array([number(word) for word in words[1::2]])


def strikes():
    return [(source, sink, number(onset)) for source, sink, onset in STRIKE.findall(deck_text())]


# PULSE

def test_pulse_carries_its_charge():
    times, currents = pulse()
    assert measure.integral(times, currents) == pytest.approx(0.41e-12, rel=1e-3)


def test_pulse_is_the_strike_bench_shape():
    times, currents = pulse()
    expected_times, expected_currents = measure.double_exponential(0.41e-12, points=len(times) - 1)
    assert times == pytest.approx(expected_times, rel=1e-3)
    assert currents == pytest.approx(expected_currents, rel=1e-3, abs=1e-9)


# PLAN

OUTS = ["g0", "g1", "g2b", "g3b", "g4b", "g5"]  # shifters 2, 3 and 4 drive their pairs crossed
OUTBS = ["g0b", "g1b", "g2", "g3", "g4", "g5b"]
EDGE = 19e-6  # every input rises here


def high_before_edge():
    """Each struck node and whether it sits high while the inputs are low."""
    found = {}
    for shifter in range(6):
        found |= {f"xtrim.{OUTS[shifter]}": False, f"xtrim.{OUTBS[shifter]}": True, f"xtrim.xshift{shifter}.inb": True}
    return found


def test_every_node_of_every_shifter_is_struck_in_both_input_states():
    nodes = set(high_before_edge())
    for low in (True, False):
        struck = {node for source, sink, onset in strikes() if (onset < EDGE) == low
                  for node in (source, sink) if node in nodes}
        assert struck == nodes


def test_strikes_pull_each_node_away_from_its_state():
    states = high_before_edge()
    for source, sink, onset in strikes():
        node = source if source in states else sink
        high = states[node] == (onset < EDGE)
        if high:
            assert (source, sink) == (node, "vss")
        else:
            assert sink == node and source == ("vddd" if node.endswith("inb") else "vdd")


def test_strikes_leave_room_for_the_recovery_window():
    onsets = sorted({onset for _, _, onset in strikes()})
    listed = [number(word) for word in re.search(r"^compose onsets values (.*)$", deck_text(), re.MULTILINE)[1].split()]
    end = number(re.search(r"^tran 1n (\S+)$", deck_text(), re.MULTILINE)[1])
    assert listed == onsets
    assert all(later - earlier >= 2.9e-6 for earlier, later in zip(onsets, onsets[1:] + [end]))
    assert all(not onset < EDGE < onset + 2.9e-6 for onset in onsets)


def shifter_of(node):
    name = node.split(".")[1]
    return int(name[len("xshift"):]) if name.startswith("xshift") else (OUTS + OUTBS).index(name) % 6


def test_each_onset_strikes_one_node_of_every_shifter():
    states = high_before_edge()
    for onset in {onset for _, _, onset in strikes()}:
        struck = [node for source, sink, at in strikes() if at == onset for node in (source, sink) if node in states]
        assert sorted(shifter_of(node) for node in struck) == list(range(6))
