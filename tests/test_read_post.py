# -----------------------------------------------------------------------------
# test_read_post.py    Read bench figures on known waveforms
# -----------------------------------------------------------------------------

import pytest

from synthetic import NAMES, waveforms, write_raw
from tahsel import read_post
from tahsel.contents import read_contents
from tahsel.rawfile import RawFileError
from tahsel.waves import WaveError

PATTERN = "tests/cases/mixed_pattern.hex"
WORDS = read_contents(PATTERN)


def figures(tmp_path, **kwargs):
    write_raw(tmp_path / "read.raw", waveforms(WORDS, **kwargs))
    return read_post.measure(tmp_path, PATTERN)


def test_clean_read(tmp_path):
    result = figures(tmp_path)
    assert result["errors"] == 0
    assert result["t_sense_ns"] == pytest.approx(2.05, abs=0.02)
    assert result["margin_one_mv"] == pytest.approx(450, abs=1)
    assert result["margin_zero_mv"] == pytest.approx(430, abs=1)
    assert result["wake_clocks"] == 4
    assert result["power_uw"] == pytest.approx(180, rel=1e-3)
    assert result["pd_to_data_before_edge_ns"] == pytest.approx(5 + 60 + 2.05, abs=0.05)
    assert result["pd_to_data_after_edge_ns"] == pytest.approx(19 + 60 + 2.05, abs=0.05)
    assert result["gap_pre_share_ns"] == pytest.approx(1.0, abs=0.02)
    assert result["gap_share_split_ns"] == pytest.approx(0.8, abs=0.02)
    assert result["gap_split_sae_ns"] == pytest.approx(1.2, abs=0.02)
    assert result["pre_pulses"] == result["reads"] == 65


@pytest.mark.parametrize("slow_read", [3, 40])
def test_worst_sense_delay_wherever_it_lies(tmp_path, slow_read):
    result = figures(tmp_path, delays={slow_read: 6e-9, 10: 3e-9})
    assert result["t_sense_ns"] == pytest.approx(6.05, abs=0.02)


def test_wrong_bits_are_counted(tmp_path):
    result = figures(tmp_path, flipped={(5, 0), (5, 3), (30, 2)})
    assert result["errors"] == 3


@pytest.mark.parametrize("order", [((4, 1), (50, 2)), ((50, 2), (4, 1))])
def test_worst_margin_in_both_orders(tmp_path, order):
    ones = [(index, group) for index, group in order if (WORDS[_word(index)] >> group) & 1]
    zeros = [(index, group) for index, group in order if not (WORDS[_word(index)] >> group) & 1]
    margins = {pair: 0.2 for pair in ones} | {pair: 0.15 for pair in zeros}
    result = figures(tmp_path, margins=margins)
    if ones:
        assert result["margin_one_mv"] == pytest.approx(200, abs=1)
    if zeros:
        assert result["margin_zero_mv"] == pytest.approx(150, abs=1)


def _word(index):
    from tahsel import stimulus
    return stimulus.read_order()[index] if index < 64 else stimulus.SECOND_WORD


def test_wake_counts_to_the_edge_after_valid_data(tmp_path):
    assert figures(tmp_path, delays={0: 19e-9})["wake_clocks"] == 4
    with pytest.raises(WaveError, match="first read after the wake edge"):
        figures(tmp_path, delays={0: 21e-9})


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(RawFileError):
        read_post.measure(tmp_path, PATTERN)


def test_missing_vector_fails(tmp_path):
    rows = waveforms(WORDS)
    write_raw(tmp_path / "read.raw", rows[:, :-1], NAMES[:-1])
    with pytest.raises(WaveError, match="vsupply"):
        read_post.measure(tmp_path, PATTERN)


def test_no_sense_enable_fails(tmp_path):
    rows = waveforms(WORDS)
    rows[:, NAMES.index("v(xdut.sae)")] = 0
    write_raw(tmp_path / "read.raw", rows)
    with pytest.raises(WaveError, match="SAE"):
        read_post.measure(tmp_path, PATTERN)


def test_main_prints_figures_and_fails_cleanly(tmp_path, capsys):
    write_raw(tmp_path / "read.raw", waveforms(WORDS))
    assert read_post.main([str(tmp_path), PATTERN]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out and "t_sense_ns = " in out
    assert read_post.main([str(tmp_path / "none"), PATTERN]) == 1
