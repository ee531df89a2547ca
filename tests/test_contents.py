# -----------------------------------------------------------------------------
# test_contents.py    Contents file reader
# -----------------------------------------------------------------------------

import pytest

from tahsel.contents import ContentsError, cell, read_contents

PATTERN = "tests/cases/mixed_pattern.hex"


def test_mixed_pattern_reads_64_words():
    words = read_contents(PATTERN)
    assert len(words) == 64
    assert words[:4] == [0x0, 0xF, 0x3, 0x4]
    assert words[20:24] == [0, 0, 0, 0]


def test_cell_mapping():
    words = read_contents(PATTERN)
    # word 12 is row 3, column 0; only group 0 holds a 1 there
    assert [cell(words, group, 3, 0) for group in range(4)] == [1, 0, 0, 0]
    # word 2 = 0x3: groups 0 and 1 read 1 in row 0, column 2
    assert [cell(words, group, 0, 2) for group in range(4)] == [1, 1, 0, 0]


def test_pattern_gives_every_column_both_values():
    words = read_contents(PATTERN)
    for group in range(4):
        for column in range(4):
            stored = [cell(words, group, row, column) for row in range(16)]
            assert 0 < sum(stored) < 16
        assert sum(cell(words, group, row, 0) for row in range(16)) == 1
        assert sum(cell(words, group, row, 1) for row in range(16)) == 15
    assert all(word == 0 for word in words[20:24])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ContentsError, match="cannot read"):
        read_contents(tmp_path / "absent.hex")


def test_short_file_fails(tmp_path):
    path = tmp_path / "short.hex"
    path.write_text("0 1 2 3\n" * 15)
    with pytest.raises(ContentsError, match="60 words"):
        read_contents(path)


def test_long_file_fails(tmp_path):
    path = tmp_path / "long.hex"
    path.write_text("0 1 2 3\n" * 17)
    with pytest.raises(ContentsError, match="68 words"):
        read_contents(path)


@pytest.mark.parametrize("token", ["g", "10", "0x3", "-1"])
def test_garbled_word_fails(tmp_path, token):
    path = tmp_path / "garbled.hex"
    path.write_text("0 1 2 3\n" * 15 + f"0 1 2 {token}\n")
    with pytest.raises(ContentsError, match="not one hex digit"):
        read_contents(path)
