# -----------------------------------------------------------------------------
# test_read_post.py    Read bench figures on known waveforms
# -----------------------------------------------------------------------------

import pytest

from synthetic import NAMES, waveforms, write_raw
from tahsel import read_post, stimulus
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
    assert result["ref_error_pct"] == pytest.approx(0, abs=0.01)
    assert result["pre_pulses"] == result["reads_started"] == 66
    assert result["sae_pulses"] == result["reads"] == 65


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
    return stimulus.plan()[0][index].word


def _one_reads():
    """(read index, group) of every 1 read before the power-down, in order."""
    return [(index, group) for index in range(64) for group in range(4) if (WORDS[_word(index)] >> group) & 1]


def _zero_reads():
    return [(index, group) for index in range(64) for group in range(4) if not (WORDS[_word(index)] >> group) & 1]


def test_reference_error_known_answer(tmp_path):
    first = _one_reads()[3]
    result = figures(tmp_path, references={first: 0.459, _zero_reads()[0]: 0.2})
    assert result["ref_error_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_reference_error_in_both_orders(tmp_path, swap):
    early, late = _one_reads()[5], _one_reads()[-5]
    if swap:
        early, late = late, early
    result = figures(tmp_path, references={early: 0.459, late: 0.4365})
    assert result["ref_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_reference_error_needs_the_reference(tmp_path):
    rows = waveforms(WORDS)
    keep = [index for index, name in enumerate(NAMES) if name != "v(xdut.xg2.cs0r)"]
    write_raw(tmp_path / "read.raw", rows[:, keep], [NAMES[index] for index in keep])
    with pytest.raises(WaveError, match="cs0r"):
        read_post.measure(tmp_path, PATTERN)


def test_wake_counts_to_the_edge_after_valid_data(tmp_path):
    assert figures(tmp_path, delays={0: 19e-9})["wake_clocks"] == 4
    with pytest.raises(WaveError, match="first read after the wake edge"):
        figures(tmp_path, delays={0: 21e-9})


@pytest.mark.parametrize("wake", [0, 1])
def test_dout_high_before_the_first_read_fails(tmp_path, wake):
    reads, wakes = stimulus.plan()
    release = stimulus.edge(wakes[wake].wake_edge + 1) + 1.3e-9
    sense = stimulus.edge(wakes[wake].first_read.sense_edge)
    with pytest.raises(WaveError, match="DOUT2 is not low"):
        figures(tmp_path, high=[(2, release, sense + 3e-9)])


def test_dout_left_high_through_power_down_fails(tmp_path):
    # The last read before PD (word 63) leaves DOUT1 and DOUT2 high.
    with pytest.raises(WaveError, match="DOUT1 is not low from the wake edge to the first read after the wake edge "
                                        "at 2730.0 ns"):
        figures(tmp_path, cleared=False)


def test_first_read_after_wake_without_a_one_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stimulus, "SECOND_WORD", 21)
    with pytest.raises(WaveError, match="holds no 1"):
        figures(tmp_path)


def test_read_cut_by_power_down_is_not_counted(tmp_path, monkeypatch):
    # Word 1 holds 0xF, so the cut read would show four wrong bits if counted.
    monkeypatch.setattr(stimulus, "INTERRUPTED_WORD", 1)
    result = figures(tmp_path)
    assert result["errors"] == 0 and result["reads"] == 65


def test_wrong_read_after_the_cut_read_fails(tmp_path):
    with pytest.raises(WaveError, match="first read after the wake edge at 2730.0 ns is wrong"):
        figures(tmp_path, flipped={(65, 1)})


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
