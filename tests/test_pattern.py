"""quire.pattern: the six patterns, the cycle limit and the committed files."""

import pytest

from quire import pattern, pdk
from quire.pdk import QuireError


def words(name, rows=8, cols=8):
    return [cycle.word for cycle in pattern.cycles(name, rows, cols)]


def test_checker_and_inverse_checker_differ_in_every_bit():
    for checker, inverse in zip(words("checker"), words("inverse_checker")):
        assert all(a != b for a, b in zip(checker, inverse))


def test_every_pattern_writes_each_row_both_ways():
    for name in pattern.NAMES:
        cycles = pattern.cycles(name, 4, 3)
        assert [cycle.row for cycle in cycles] == [0, 1, 2, 3, 0, 1, 2, 3]
        for first, second in zip(cycles[:4], cycles[4:]):
            assert all(a + b == 1 for a, b in zip(first.bits, second.bits))


def test_patterns_by_their_names():
    assert words("solid0", 2, 4) == ["0000", "0000", "1111", "1111"]
    assert words("solid1", 2, 4)[:2] == ["1111", "1111"]
    assert words("row_stripe", 2, 4)[:2] == ["0000", "1111"]
    assert words("column_stripe", 2, 4)[:2] == ["1010", "1010"]
    # Column 0 is the last digit
    assert words("checker", 2, 3)[:2] == ["010", "101"]


def test_a_pattern_longer_than_the_limit_is_cut_and_says_so():
    kept, note = pattern.cut(pattern.cycles("checker", 8, 8), 5)
    assert len(kept) == 5
    assert "16 cycles" in note and "first 5" in note
    kept, note = pattern.cut(pattern.cycles("checker", 8, 8), 16)
    assert len(kept) == 16 and note is None
    kept, note = pattern.cut(pattern.cycles("checker", 8, 8), 17)
    assert len(kept) == 16 and note is None


@pytest.mark.parametrize("limit", [0, -1, 2.5, True, "16"])
def test_a_bad_cycle_limit_is_refused(limit):
    with pytest.raises(QuireError, match="cycle limit"):
        pattern.cut(pattern.cycles("checker", 2, 2), limit)


@pytest.mark.parametrize("rows, cols", [(17, 8), (8, 17), (0, 8), (8, 0)])
def test_sizes_outside_one_to_sixteen_are_refused(rows, cols):
    with pytest.raises(QuireError, match="1 to 16"):
        pattern.cycles("checker", rows, cols)


def test_an_unknown_pattern_is_refused():
    with pytest.raises(QuireError, match="unknown pattern 'march'"):
        pattern.cycles("march", 8, 8)


def test_first_bits_are_those_of_the_first_pass():
    cycles = pattern.cycles("checker", 2, 2)
    assert pattern.first_bits(cycles, 2, 2) == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert pattern.first_bits(cycles[:1], 2, 2) == {(0, 0): 0, (0, 1): 1}


@pytest.mark.parametrize("name", pattern.NAMES)
def test_committed_files_are_the_scripts_output(name):
    path = pdk.PACKAGE / pattern.FOLDER / f"{name}_8x8.txt"
    assert path.read_text() == pattern.text(name, 8, 8)
    read_name, rows, cols, cycles = pattern.read(path)
    assert (read_name, rows, cols) == (name, 8, 8)
    assert cycles == pattern.cycles(name, 8, 8)


@pytest.mark.parametrize("text, words_said", [
    ("", "line 1"),
    ("# checker, 2 rows x 2 columns\n0 0 10\n1 1 0x\n", "line 3"),
    ("# checker, 2 rows x 2 columns\n0 0 10\n2 1 01\n", "cycle 2 where cycle 1"),
    ("# checker, 2 rows x 2 columns\n0 2 10\n", "row 2"),
    ("# checker, 2 rows x 2 columns\n0 0 101\n", "3 bits"),
    ("# checker, 2 rows x 2 columns\n", "no cycle"),
])
def test_a_garbled_pattern_file_is_refused(tmp_path, text, words_said):
    path = tmp_path / "pattern.txt"
    path.write_text(text)
    with pytest.raises(QuireError, match=words_said):
        pattern.read(path)


def test_a_missing_pattern_file_is_refused(tmp_path):
    with pytest.raises(QuireError, match="can't read"):
        pattern.read(tmp_path / "none.txt")
