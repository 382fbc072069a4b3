# ============================================================================
# test_merge_fingers.py: finger merge of extracted netlists
# ============================================================================
import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def mos_lines(text):
    return {words[0]: words for words in map(str.split, text.splitlines()) if len(words) > 5 and words[5] in merge_fingers.MOS_MODELS}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def value(words, name):
    return merge_fingers.number(parameters(words)[name])


def node_totals(text):
    """{(node, area or perimeter): total over every finger}, shorted dummies left out."""
    totals = Counter()
    for words in mos_lines(text).values():
        drain, source = words[1], words[3]
        if len(set(words[1:5])) == 1:
            continue
        count = value(words, "m") if "m" in parameters(words) else 1
        totals[drain, "area"] += count * value(words, "ad")
        totals[drain, "perimeter"] += count * value(words, "pd")
        totals[source, "area"] += count * value(words, "as")
        totals[source, "perimeter"] += count * value(words, "ps")
    return totals


@pytest.fixture(scope="module")
def merged():
    return merge_fingers.merge(CASE.read_text())


def test_counts(merged):
    text, before, after, dropped = merged
    assert (before, after, dropped) == (10, 5, 1)
    lines = mos_lines(text)
    assert {name: parameters(words)["m"] for name, words in lines.items()} == {"X0": "3", "X4": "1", "X6": "1", "X7": "2", "X9": "3"}


def test_fingers_of_both_orientations_keep_each_node_area(merged):
    words = mos_lines(merged[0])["X0"]
    assert words[1:6] == ["out", "in", "tail", "VSS", "sg13_lv_nmos"]
    # out: 1p, 1p and the 0.5p source of the finger drawn the other way round
    assert value(words, "ad") == pytest.approx(2.5e-12 / 3, rel=1e-7)
    assert value(words, "pd") == pytest.approx(10e-6 / 3, rel=1e-7)
    assert value(words, "as") == pytest.approx(7e-12 / 3, rel=1e-7)
    assert value(words, "ps") == pytest.approx(20e-6 / 3, rel=1e-7)

    pmos = mos_lines(merged[0])["X7"]
    assert pmos[1:4] == ["out", "bias", "VDD"]
    assert value(pmos, "ad") == pytest.approx(0.3e-12, rel=1e-7)
    assert value(pmos, "as") == pytest.approx(0.5e-12, rel=1e-7)


def test_fingers_given_with_m_count_as_that_many(merged):
    words = mos_lines(merged[0])["X9"]
    assert value(words, "ad") == pytest.approx(1.8e-12 / 3, rel=1e-7)
    assert value(words, "as") == pytest.approx(1e-12 / 3, rel=1e-7)


def test_every_node_keeps_its_junctions(merged):
    before, after = node_totals(CASE.read_text()), node_totals(merged[0])
    assert before.keys() == after.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-7), key


def test_shorted_dummy_dropped_and_tied_one_kept(merged):
    lines = mos_lines(merged[0])
    assert "X5" not in lines
    assert lines["X6"][1:5] == ["out", "out", "out", "VSS"]


def test_pre_layout_zero_on_every_mos(merged):
    for words in mos_lines(merged[0]).values():
        assert parameters(words)["pre_layout"] == "0"
        assert sum(word.startswith("pre_layout=") for word in words) == 1


def test_other_lines_pass_unchanged_in_order(merged):
    kept = [line for line in CASE.read_text().splitlines() if "sg13_lv_" not in line]
    assert [line for line in merged[0].splitlines() if "sg13_lv_" not in line] == kept


@pytest.mark.parametrize("line", [
    "X20 out in VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u",
    "X20 out in tail VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l",
    "X20 out in tail VSS sg13_lv_nmos ad=1p pd=4u as=2q ps=6u w=5u l=0.13u",
    "X20 out in tail VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u l=0.13u",
    "X20 out in tail VSS sg13_lv_nmos ad=1p w=5u l=0.13u w=6u",
    "X20 out in tail VSS sg13_lv_nmos w=5u l=0.13u m=0",
    "X20 out in tail VSS nmos_unknown w=5u l=0.13u",
    "M20 out in tail VSS sg13_lv_nmos w=5u l=0.13u",
    "D20 out VSS diode",
    ".include other.spice",
])
def test_garbled_line_fails(line):
    text = CASE.read_text().replace(".ends pair", f"{line}\n.ends pair")
    with pytest.raises(merge_fingers.MergeError, match="line 18"):
        merge_fingers.merge(text)


def test_continuation_of_a_mos_line_fails():
    text = CASE.read_text().replace("w=5u l=0.26u pre_layout=0", "w=5u l=0.26u\n+ pre_layout=0")
    with pytest.raises(merge_fingers.MergeError, match="continuation"):
        merge_fingers.merge(text)
