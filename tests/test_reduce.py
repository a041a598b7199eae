import pytest

from osatune import reduce

HEAD = "* cell, extracted by Magic\n.subckt cell VDD VSS A B G\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_with_swapped_drain():
    text = HEAD + (
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u\n"
        "X2 B G A VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=1u\n"
        "X3 A G B VSS sg13_lv_nmos ad=2p pd=3u as=2p ps=3u w=5u l=1u\n"
        "C1 A VSS 1f\n" + TAIL)
    out = reduce.reduce_text(text)
    [merged] = devices(out)
    assert merged[:6] == ["X1", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    values = params(merged)
    assert values["m"] == "3"
    assert reduce.number(values["ad"]) == pytest.approx((1 + 1 + 2) / 3 * 1e-12)
    assert reduce.number(values["as"]) == pytest.approx((3 + 3 + 2) / 3 * 1e-12)
    assert reduce.number(values["pd"]) == pytest.approx((2 + 2 + 3) / 3 * 1e-6)
    assert reduce.number(values["ps"]) == pytest.approx((4 + 4 + 3) / 3 * 1e-6)
    assert "C1 A VSS 1f" in out


def test_shorted_dummy_is_dropped_and_tied_dummy_kept():
    text = HEAD + (
        "X1 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=0.1n ps=1m w=5u l=1u\n"
        "X2 A VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=1u\n" + TAIL)
    names = [words[0] for words in devices(reduce.reduce_text(text))]
    assert names == ["X2"]


@pytest.mark.parametrize("second", [
    "X2 A B B VSS sg13_lv_nmos w=5u l=1u",
    "X2 A G VDD VSS sg13_lv_nmos w=5u l=1u",
    "X2 A G B VSS sg13_lv_nmos w=4u l=1u",
    "X2 A G B VSS sg13_lv_nmos w=5u l=2u",
    "X2 A G B VDD sg13_lv_pmos w=5u l=1u",
])
def test_unlike_devices_stay_apart(second):
    for first_line, second_line in [("X1 A G B VSS sg13_lv_nmos w=5u l=1u", second), (second.replace("X2", "X1"), "X2 A G B VSS sg13_lv_nmos w=5u l=1u")]:
        out = reduce.reduce_text(HEAD + first_line + "\n" + second_line + "\n" + TAIL)
        assert len(devices(out)) == 2
        assert all("m" not in params(words) for words in devices(out))


def test_garbled_lines_fail():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_text(HEAD + "X1 A G sg13_lv_nmos w=5u l=1u\n" + TAIL)
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_text(HEAD + "X1 A G B VSS sg13_lv_nmos w=5u l=1u ad=abc\nX2 A G B VSS sg13_lv_nmos w=5u l=1u\n" + TAIL)
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_text(HEAD + "X1 A G B VSS sg13_lv_nmos w=5u l=1u\n")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_text(HEAD + "X1 A G B VSS sg13_lv_nmos w=5u\n+ l=1u\n" + TAIL)


def test_missing_or_empty_source_fails(tmp_path):
    with pytest.raises(reduce.ReduceError):
        reduce.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(reduce.ReduceError):
        reduce.main([str(empty), "-o", str(tmp_path / "out.spice")])


def test_title_line_stays_first(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "X1 A G B VSS sg13_lv_nmos w=5u l=1u\nX2 A G B VSS sg13_lv_nmos w=5u l=1u\n" + TAIL)
    reduce.main([str(source), "-o", str(tmp_path / "out.spice")])
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[0] == "* cell, extracted by Magic"
    assert sum(line.startswith("X") for line in lines) == 1
