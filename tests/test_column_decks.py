# -----------------------------------------------------------------------------
# test_column_decks.py    Column benches of groups 1 to 3
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tahsel import column_decks, stimulus
from tahsel.contents import read_contents

PATTERN = "tests/cases/mixed_pattern.hex"


def test_group_zero_reads_the_words_of_the_hand_written_deck():
    column, one, zero = column_decks.column_reads(read_contents(PATTERN), 0)
    assert (one, zero, one, zero) == stimulus.COLUMN_WORDS
    assert column == 0


@pytest.mark.parametrize("group, one", [(1, 28), (2, 44), (3, 60)])
def test_each_group_reads_its_single_absent_cell(group, one):
    words = read_contents(PATTERN)
    column, found_one, zero = column_decks.column_reads(words, group)
    assert found_one == one
    assert (words[one] >> group) & 1 == 1 and (words[zero] >> group) & 1 == 0
    assert one & 3 == zero & 3 == column


def test_committed_decks_match_the_generator(tmp_path):
    (tmp_path / "column.sp").write_text(Path("benches/column.sp").read_text())
    column_decks.write(PATTERN, tmp_path)
    for group in column_decks.WRITTEN_GROUPS:
        for name in (f"column_g{group}.sp", f"column_stimulus_g{group}.spice"):
            assert (Path("benches") / name).read_text() == (tmp_path / name).read_text(), name


def test_deck_holds_only_its_own_group():
    text = Path("benches/column_g2.sp").read_text()
    assert "group_slice_g2" in text and "word_load_g2" in text
    assert "g0" not in text and "DOUT0" not in text


def test_contents_without_a_lone_absent_cell_stop(tmp_path):
    words = [0xF] * 64
    with pytest.raises(column_decks.DeckError):
        column_decks.column_reads(words, 1)


def test_changed_template_stops(tmp_path):
    (tmp_path / "column.sp").write_text("* Tahsel column bench\n.end\n")
    assert column_decks.main([PATTERN, str(tmp_path)]) == 1
    assert not (tmp_path / "column_g1.sp").exists()


def test_missing_template_stops(tmp_path):
    assert column_decks.main([PATTERN, str(tmp_path)]) == 1
