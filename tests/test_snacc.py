import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import drains  # noqa: E402
import measure  # noqa: E402
import snacc_deck  # noqa: E402
import snacc_post  # noqa: E402
import strike  # noqa: E402

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).resolve().parents[1] / "benches" / "snacc.sp"
DRAWINGS = {"new": CASES / "drains_new_drawing.txt", "old": CASES / "drains_old_drawing.txt"}
WAVES = CASES / "snacc_orders.wrdata"
STRIKES = CASES / "snacc_orders.txt"


def figures():
    time, gates = snacc_post.source_gate(WAVES)
    rows, notes = snacc_post.figures(time, gates, snacc_post.read_strikes(STRIKES))
    return dict(rows), notes


# KNOWN ANSWERS
# The case holds triangles of source-gate deviation (1 ns up, 9 ns down) on a 1.0 V quiet value, so
# the time outside 10% is 10 ns * (1 - 0.1 V / peak). Peaks in mV, hardened / disabled:
#   0.21 pC  mp4 core 80/160, partner 120/60    mn2 core 150/250, partner 130/90
#   0.41 pC  mp4 core 90/95,  partner 50/40     mn2 core 200/300, partner 240/100

def test_peaks_of_each_order_and_copy():
    found, _ = figures()
    assert found["mp4_core_hardened_peak_mv"] == pytest.approx(80, rel=1e-6)
    assert found["mp4_core_disabled_peak_mv"] == pytest.approx(160, rel=1e-6)
    assert found["mp4_partner_hardened_peak_mv"] == pytest.approx(120, rel=1e-6)
    assert found["mn2_partner_disabled_peak_mv"] == pytest.approx(90, rel=1e-6)
    assert found["mn2_partner_hardened_peak041_mv"] == pytest.approx(240, rel=1e-6)


def test_time_outside_the_band():
    found, _ = figures()
    assert found["mp4_core_hardened_outside_ns"] == 0
    assert found["mp4_core_disabled_outside_ns"] == pytest.approx(3.75, rel=1e-6)
    assert found["mp4_partner_hardened_outside_ns"] == pytest.approx(10 / 6, rel=1e-6)
    assert found["mn2_core_disabled_outside041_ns"] == pytest.approx(20 / 3, rel=1e-6)


def test_pair_ratio_is_the_worse_order_over_the_worse_order():
    found, _ = figures()
    # neither order alone: mp4 reads 0.5 centred on pb and 2.0 centred on the partner
    assert found["mp4_peak_ratio"] == pytest.approx(0.75, rel=1e-6)
    assert found["mn2_peak_ratio"] == pytest.approx(0.6, rel=1e-6)
    assert found["mp4_time_ratio"] == pytest.approx((10 / 6) / 3.75, rel=1e-6)
    assert found["mn2_time_ratio"] == pytest.approx((10 / 3) / 6, rel=1e-6)
    # mn2 at 0.41 pC: the hardened worst is the partner order, the disabled worst the core order
    assert found["mn2_peak_ratio041"] == pytest.approx(0.8, rel=1e-6)
    assert found["mn2_time_ratio041"] == pytest.approx((35 / 6) / (20 / 3), rel=1e-6)


def test_no_one_order_ratio_is_printed():
    found, _ = figures()
    assert not [name for name in found if "ratio" in name and ("_core_" in name or "_partner_" in name)]


def test_worst_is_the_largest_pair_ratio():
    found, notes = figures()
    assert found["peak_ratio"] == pytest.approx(0.75, rel=1e-6)
    assert found["time_ratio"] == pytest.approx(5 / 9, rel=1e-6)
    assert found["peak_ratio041"] == pytest.approx(90 / 95, rel=1e-6)
    assert found["time_ratio041"] == pytest.approx(0.875, rel=1e-6)
    assert "worst peak_ratio: mp4" in notes and "worst time_ratio: mn2" in notes


def test_worst_does_not_depend_on_the_order_of_strikes(tmp_path):
    lines = STRIKES.read_text().split("\n")
    time, gates = snacc_post.source_gate(WAVES)
    reordered = tmp_path / "strikes.txt"
    # the same onsets under swapped names keep the figures and move the worst pair
    reordered.write_text("\n".join(line.replace("mp4", "tmp").replace("mn2", "mp4").replace("tmp", "mn2")
                                   for line in lines))
    rows, notes = snacc_post.figures(time, gates, snacc_post.read_strikes(reordered))
    found = dict(rows)
    assert found["peak_ratio"] == pytest.approx(0.75, rel=1e-6)
    assert found["time_ratio041"] == pytest.approx(0.875, rel=1e-6)
    assert "worst peak_ratio: mn2" in notes and "worst time_ratio: mp4" in notes


def test_swapped_orders_give_the_same_ratios(tmp_path):
    lines = STRIKES.read_text().split("\n")
    time, gates = snacc_post.source_gate(WAVES)
    swapped = tmp_path / "strikes.txt"
    swapped.write_text("\n".join(line.replace("core", "tmp").replace("partner", "core").replace("tmp", "partner")
                                  for line in lines))
    found = dict(snacc_post.figures(time, gates, snacc_post.read_strikes(swapped))[0])
    assert found["mp4_partner_hardened_peak_mv"] == pytest.approx(80, rel=1e-6)
    assert found["mp4_peak_ratio"] == pytest.approx(0.75, rel=1e-6)
    assert found["time_ratio041"] == pytest.approx(0.875, rel=1e-6)


# ZERO TIMES

def test_both_inside_the_band_is_a_ratio_of_0_with_a_note():
    found, notes = figures()
    assert found["mp4_time_ratio041"] == 0
    assert any("mp4 at 0.41 pC: both copies stay inside the band" in note for note in notes)


def test_only_the_hardened_copy_outside_fails():
    ratio, note = snacc_post.time_ratio(2.0, 0.0)
    assert ratio == snacc_post.WORSE and ratio > 0.35
    assert "only the hardened copy" in note
    assert snacc_post.time_ratio(0.0, 0.0)[0] == 0
    assert snacc_post.time_ratio(1.0, 4.0) == (0.25, None)


# BAD INPUT

def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = snacc_post.main()
    return code, capsys.readouterr()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(WAVES, tmp_path / "snacc.txt")
    shutil.copy(STRIKES, tmp_path / "strikes.txt")
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert re.search(r"(?m)^peak_ratio = 0\.75$", printed.out)
    assert re.search(r"(?m)^time_ratio041 = 0\.875$", printed.out)
    assert re.search(r"(?m)^mn2_partner_hardened_peak041_mv = 240$", printed.out)


@pytest.mark.parametrize("missing", ["snacc.txt", "strikes.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, missing):
    shutil.copy(WAVES, tmp_path / "snacc.txt")
    shutil.copy(STRIKES, tmp_path / "strikes.txt")
    (tmp_path / missing).unlink()
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1 and "peak_ratio" not in printed.out


@pytest.mark.parametrize("text", ["", "mp4 core 0.21\n", "mp4 core 0.3 2E-06\n", "mp4 core 0.21 soon\n",
                                  "mp4 0.21 2E-06\n", "mp4 across 0.21 2E-06\n",
                                  "mp4 core 0.21 4E-06\nmn2 core 0.21 2E-06\n",
                                  "mp4 core 0.21 2E-06\nmp4 core 0.21 4E-06\n"])
def test_garbled_strikes_fail(tmp_path, text):
    path = tmp_path / "strikes.txt"
    path.write_text(text)
    with pytest.raises(snacc_post.BenchError):
        snacc_post.read_strikes(path)


def test_a_charge_missing_from_the_list_fails(tmp_path):
    path = tmp_path / "strikes.txt"
    path.write_text("".join(line + "\n" for line in STRIKES.read_text().split("\n")[:4]))
    time, gates = snacc_post.source_gate(WAVES)
    with pytest.raises(snacc_post.BenchError):
        snacc_post.figures(time, gates, snacc_post.read_strikes(path))


def test_a_pair_struck_in_one_order_fails(tmp_path):
    path = tmp_path / "strikes.txt"
    path.write_text(STRIKES.read_text().replace("mp4 partner 0.41", "mp4 core 0.21"))
    time, gates = snacc_post.source_gate(WAVES)
    with pytest.raises(snacc_post.BenchError):
        snacc_post.figures(time, gates, snacc_post.read_strikes(path))
    path.write_text(STRIKES.read_text().replace("mp4 partner 0.41", "mp4 core 0.41").replace(
        "mp4 core 0.41 1.0", "mp4 partner 0.41 1.0").replace("mn2 partner 0.21", "mn2 core 0.21").replace(
        "mn2 core 0.21 6", "mn2 partner 0.21 6"))
    snacc_post.figures(time, gates, snacc_post.read_strikes(path))  # both orders, swapped in time


def test_wrong_number_of_vectors_fails(tmp_path):
    path = tmp_path / "snacc.txt"
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in WAVES.read_text().split("\n") if line))
    with pytest.raises(snacc_post.BenchError):
        snacc_post.source_gate(path)


def test_ragged_waveform_fails():
    with pytest.raises(ValueError):
        snacc_post.source_gate(CASES / "ragged.wrdata")


def test_a_strike_that_missed_fails(tmp_path):
    path = tmp_path / "strikes.txt"
    path.write_text(STRIKES.read_text().replace("2.000000E-06", "1.000000E-06"))
    time, gates = snacc_post.source_gate(WAVES)
    flat = {copy: np.where(time < 2e-6 - 1e-12, gate, 1.0) for copy, gate in gates.items()}
    # pb moves nowhere between 1 us and 2 us once the first triangle is flattened
    with pytest.raises(snacc_post.BenchError, match="missed"):
        snacc_post.figures(time, flat, snacc_post.read_strikes(path))


def test_pb_not_recovered_fails():
    time, gates = snacc_post.source_gate(WAVES)
    gates["hardened"] = gates["hardened"] + np.where(time > 2e-6, 0.05, 0.0)
    with pytest.raises(snacc_post.BenchError, match="not recovered"):
        snacc_post.figures(time, gates, snacc_post.read_strikes(STRIKES))


def test_drifting_pb_before_a_strike_fails():
    time, gates = snacc_post.source_gate(WAVES)
    gates["disabled"] = gates["disabled"] + np.where((time > 1.5e-6) & (time < 2e-6), 0.01, 0.0)
    with pytest.raises(snacc_post.BenchError, match="drifts"):
        snacc_post.figures(time, gates, snacc_post.read_strikes(STRIKES))


def test_core_off_fails():
    time, gates = snacc_post.source_gate(WAVES)
    gates["hardened"] = np.zeros_like(time)
    with pytest.raises(snacc_post.BenchError, match="core is off"):
        snacc_post.figures(time, gates, snacc_post.read_strikes(STRIKES))


# UNFACED LENGTHS STRUCK WHOLE

def whole_strikes(tmp_path):
    """The case's strikes with mp4 at 0.21 pC struck whole twice, as two unfaced lengths."""
    path = tmp_path / "strikes.txt"
    path.write_text(STRIKES.read_text().replace("mp4 core 0.21", "unfaced_p_pb whole 0.21").replace(
        "mp4 partner 0.21", "unfaced_p_c whole 0.21"))
    return snacc_post.read_strikes(path)


def test_an_unfaced_length_is_its_own_pair(tmp_path):
    time, gates = snacc_post.source_gate(WAVES)
    found = dict(snacc_post.figures(time, gates, whole_strikes(tmp_path))[0])
    assert found["unfaced_p_pb_peak_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert found["unfaced_p_c_peak_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert found["peak_ratio"] == pytest.approx(2.0, rel=1e-6)


def test_an_unfaced_length_that_moves_the_hardened_copy_alone_fails_the_ratio(tmp_path):
    time, gates = snacc_post.source_gate(WAVES)
    # the disabled copy holds c, so a strike on c alone leaves its pb still
    gates["disabled"] = np.where((time > 4e-6 - 1e-12) & (time < 6e-6 - 1e-12), 1.0, gates["disabled"])
    rows, notes = snacc_post.figures(time, gates, whole_strikes(tmp_path))
    found = dict(rows)
    assert found["unfaced_p_c_peak_ratio"] == snacc_post.WORSE
    assert found["peak_ratio"] == snacc_post.WORSE
    assert any("unfaced_p_c at 0.21 pC: only the hardened copy moves" in note for note in notes)


def test_an_unfaced_length_that_moves_neither_copy_fails(tmp_path):
    time, gates = snacc_post.source_gate(WAVES)
    still = (time > 4e-6 - 1e-12) & (time < 6e-6 - 1e-12)
    gates = {copy: np.where(still, 1.0, gate) for copy, gate in gates.items()}
    with pytest.raises(snacc_post.BenchError, match="missed"):
        snacc_post.figures(time, gates, whole_strikes(tmp_path))


def test_a_pair_struck_whole_and_split_fails(tmp_path):
    path = tmp_path / "strikes.txt"
    path.write_text(STRIKES.read_text().replace("mp4 core 0.21", "mp4 whole 0.21"))
    time, gates = snacc_post.source_gate(WAVES)
    with pytest.raises(snacc_post.BenchError, match="whole and split"):
        snacc_post.figures(time, gates, snacc_post.read_strikes(path))


# DECK
# The frame is benches/snacc.sp, and its strikes are written from the drain measure.

def deck_lines():
    return [line for line in DECK.read_text().split("\n") if line and not line.startswith("*")]


def parameters():
    found = {}
    for line in deck_lines():
        if line.startswith(".param"):
            found.update(dict(re.findall(r"(\w+)=(\S+)", line)))
    return found


def pulse_corners():
    text = DECK.read_text()
    body = re.search(r"pwl\((.*?)\)", text.replace("\n+", " "), re.S).group(1)
    values = [float(word.replace("p", "e-12")) if word.endswith("p") else float(word) for word in body.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pulse_carries_1_pc_in_ma():
    times, currents = pulse_corners()
    assert measure.integral(times, currents * 1e-3) == pytest.approx(1e-12, rel=1e-4)
    reference, shape = measure.double_exponential(1e-12, points=24)
    assert np.allclose(times, reference, rtol=1e-3)
    assert np.allclose(currents, shape * 1e3, rtol=1e-4, atol=1e-9)


def test_share_and_charges():
    found = parameters()
    assert float(found["share"]) == 0.7
    assert float(found["small"]) == 0.21 and float(found["large"]) == 0.41


def test_cancellation_is_disabled_on_the_second_copy_only():
    lines = deck_lines()
    assert "vdisable_c xcore_off.xsnacc.c 0 0" in lines
    assert "vdisable_d xcore_off.xsnacc.d vdd_off 0" in lines
    assert not any(line.startswith("v") and "xcore.xsnacc" in line for line in lines)


def test_the_frame_ends_with_the_measured_strikes():
    lines = deck_lines()
    assert lines[-2:] == [".include build/benches/snacc_strikes.sp", ".end"]


def strikes_of(drawing):
    text = snacc_deck.text(*strike.drawn_plan(drains.read_report(DRAWINGS[drawing].read_text())))
    return text, [line for line in text.split("\n") if line and not line.startswith("*")]


def strike_sources(lines):
    """{name: (from, to, control, gain expression)} of every strike transconductor."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("g"):
            found[words[0]] = (words[1], words[2], words[3], words[5])
    return found


NETS = {("pb", ""): "pb", ("pb", "_off"): "pb_off", ("c", ""): "xcore.xsnacc.c", ("c", "_off"): "xcore_off.xsnacc.c",
        ("d", ""): "xcore.xsnacc.d", ("d", "_off"): "xcore_off.xsnacc.d"}


def sense(kind, net, copy):
    """Holes from the well into a PMOS drain, electrons' charge from an NMOS drain to the substrate."""
    return ("vdd" + copy, NETS[net, copy]) if kind == "p" else (NETS[net, copy], "0")


@pytest.mark.parametrize("drawing", ["new", "old"])
def test_each_drawn_pair_is_struck_in_both_orders_in_its_own_sense_on_both_copies(drawing):
    _, lines = strikes_of(drawing)
    sources = strike_sources(lines)
    gains = {"core": ("{share*%s*1m}", "{(1-share)*%s*1m}"), "partner": ("{(1-share)*%s*1m}", "{share*%s*1m}")}
    for size in ("small", "large"):
        for pair, kind, partner in (("pb_c", "p", "c"), ("pb_d", "n", "d")):
            for order, (on_pb, on_partner) in gains.items():
                for copy in ("", "_off"):
                    struck = sources[f"g{pair}_{order}_{size}_pb{copy}"]
                    shared = sources[f"g{pair}_{order}_{size}_{partner}{copy}"]
                    assert struck[:2] == sense(kind, "pb", copy) and shared[:2] == sense(kind, partner, copy)
                    assert struck[3] == on_pb % size and shared[3] == on_partner % size
                    assert struck[2] == shared[2]


def test_the_new_drawing_strikes_faced_pairs_only():
    _, lines = strikes_of("new")
    sources = strike_sources(lines)
    assert len(sources) == 32
    assert not [name for name in sources if "unfaced" in name or "whole" in name]


def test_the_old_drawing_strikes_each_unfaced_length_whole():
    # W1: p+ and n+ on pb facing a dummy; W2: the partners' unfaced ends on c and on d
    _, lines = strikes_of("old")
    sources = strike_sources(lines)
    assert len(sources) == 32 + 4 * 2 * 2
    for size in ("small", "large"):
        for kind, net in (("p", "pb"), ("n", "pb"), ("p", "c"), ("n", "d")):
            for copy in ("", "_off"):
                found = sources[f"gunfaced_{kind}_{net}_whole_{size}_{net}{copy}"]
                assert found[:2] == sense(kind, net, copy)
                assert found[3] == "{%s*1m}" % size
                # nothing else is struck with it
                name = f"gunfaced_{kind}_{net}_whole_{size}_{net}"
                assert sorted(other for other, source in sources.items() if source[2] == found[2]) == [
                    name, name + "_off"]


@pytest.mark.parametrize("drawing", ["new", "old"])
def test_no_two_strikes_inject_on_the_same_nets_the_same_way(drawing):
    _, lines = strikes_of(drawing)
    strikes = {}
    for start, end, control, gain in strike_sources(lines).values():
        strikes.setdefault(control, set()).add((start, end, gain))
    assert len({frozenset(found) for found in strikes.values()}) == len(strikes)


@pytest.mark.parametrize("drawing", ["new", "old"])
def test_table_of_strikes_follows_the_onsets(drawing):
    text, lines = strikes_of(drawing)
    onsets = {int(index): expression for index, expression in
              re.findall(r"(?m)^xstrike(\d+) strike\d+ pulse onset=\{(.*?)\}$", text)}
    count = len(onsets)
    assert sorted(onsets) == list(range(count))
    assert all(onsets[index] == ("first" if index == 0 else f"first+{index}*spacing") for index in onsets)
    assert f"let stop = first + {count}*spacing" in lines
    table = re.findall(r'(?m)^let onset = (.*)\necho "(\w+) (\w+) \$&(small|large) \$&onset" >>? strikes.txt$', text)
    assert [onset for onset, *_ in table] == ["first"] + [f"first + {index}*spacing" for index in range(1, count)]
    struck = [re.search(rf"(?m)^g(\w+?)_(core|partner|whole)_(small|large)_\w+ \S+ \S+ strike{index} ", text).groups()
              for index in range(count)]
    assert [(pair, order, size) for _, pair, order, size in table] == struck


def test_table_is_read_back_by_the_measures(tmp_path):
    text, _ = strikes_of("old")
    rows = re.findall(r'(?m)^let onset = (.*)\necho "(\w+) (\w+) \$&(small|large) \$&onset"', text)
    spacing, first = 4e-6, 30e-6
    charges = {"small": 0.21, "large": 0.41}
    path = tmp_path / "strikes.txt"
    path.write_text("".join(f"{pair} {order} {charges[size]} {first + index * spacing:.6E}\n"
                            for index, (_, pair, order, size) in enumerate(rows)))
    strikes = snacc_post.read_strikes(path)
    assert {(pair, order) for pair, order, _, _ in strikes} == {
        ("pb_c", "core"), ("pb_c", "partner"), ("pb_d", "core"), ("pb_d", "partner"), ("unfaced_p_pb", "whole"),
        ("unfaced_n_pb", "whole"), ("unfaced_p_c", "whole"), ("unfaced_n_d", "whole")}


def test_nothing_to_strike_fails():
    with pytest.raises(ValueError):
        snacc_deck.text([], [])


def test_unreadable_layout_fails(tmp_path, capsys):
    assert snacc_deck.main([str(tmp_path / "none.gds"), str(tmp_path / "none.nets")]) == 1
    assert "snacc_deck:" in capsys.readouterr().err
