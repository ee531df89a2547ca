# -----------------------------------------------------------------------------
# test_array.py    Array and group slice generation
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from tahsel import array
from tahsel.contents import ContentsError, cell, read_contents

PATTERN = "tests/cases/mixed_pattern.hex"


def test_slice_programs_each_cell():
    words = read_contents(PATTERN)
    text = array.array_slice(words, 0, "mixed_pattern.hex")
    present = re.findall(r"^XM(\d+)_(\d) BL(\d) WL(\d+) VSS VSS sky130_fd_pr__nfet_01v8", text, re.M)
    absent = re.findall(r"^XD(\d+)_(\d) VSS BL(\d) sky130_fd_pr__diode_pw2nd_05v5", text, re.M)
    assert len(present) + len(absent) == 64
    # group 0, column 0 holds its single absent cell in row 3
    assert ("3", "0", "0") in absent
    assert all(row == wl and column == bl for row, column, bl, wl in present)
    assert len([cell for cell in absent if cell[1] == "1"]) == 15


def test_every_transistor_has_junctions():
    words = read_contents(PATTERN)
    for line in array.array_slice(words, 2, "x").splitlines():
        if line.startswith("XM"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))


def test_committed_netlists_match_the_generator(tmp_path):
    array.write(PATTERN, tmp_path)
    for generated in sorted(tmp_path.iterdir()):
        assert (Path("netlist") / generated.name).read_text() == generated.read_text(), generated.name


def test_group_slice_names_its_own_array():
    text = array.group_slice(3, "x")
    assert "array_slice_g3" in text and "array_slice_g0" not in text
    assert text.count(".subckt group_slice_g3 ") == 1


def test_bad_contents_stop_generation(tmp_path):
    bad = tmp_path / "bad.hex"
    bad.write_text("0 1 2\n")
    with pytest.raises(ContentsError):
        array.write(bad, tmp_path / "out")
    assert array.main([str(bad), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "array_slice_g0.spice").exists()


def test_word_load_copies_the_present_cells_of_the_other_groups():
    words = read_contents(PATTERN)
    for group in (0, 2):
        text = array.word_load(words, group, "x")
        for row in (0, 5, 15):
            gates = re.findall(rf"^XMW{row}_(\d)_(\d) VSS WL{row} VSS VSS sky130_fd_pr__nfet_01v8 ", text, re.M)
            expected = [(str(other), str(column)) for other in range(4) if other != group
                        for column in range(4) if not cell(words, other, row, column)]
            assert gates == expected
            assert all(f" {key}=" in line for line in text.splitlines() if line.startswith("XMW")
                       for key in ("ad", "as", "pd", "ps"))


def test_word_load_wire_is_three_groups():
    per_group = float(dict(array.WIRE_LOADS)["WL0"][:-1])
    text = array.word_load(read_contents(PATTERN), 1, "x")
    values = re.findall(r"^CwireWL\d+\s+WL\d+\s+VSS\s+(\S+)f$", text, re.MULTILINE)
    assert len(values) == array.ROWS
    assert all(float(value) == 3 * per_group for value in values)
