# -----------------------------------------------------------------------------
# test_column_bench.py    Column bench timing, sense delay and group load
# -----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from tahsel import stimulus
from tahsel.contents import read_contents

DECK = Path("benches/column.sp")
LOAD = Path("netlist/group_load.spice")
READS = "abcd"


def measures(text):
    """Every .meas line of a deck by name, with its text in lower case."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".meas":
            found[fields[2].lower()] = line.lower()
    return found


def setting(line, key):
    match = re.search(rf"\b{key}\s*=\s*(\S+)", line)
    assert match, (key, line)
    return match.group(1)


def nanoseconds(value):
    assert value.endswith("n"), value
    return float(value[:-1])


def column_values():
    words = read_contents("tests/cases/mixed_pattern.hex")
    return [words[word] & 1 for word in stimulus.COLUMN_WORDS]


# -----------------------------------------------------------------------------
# Sample times against the plan
# -----------------------------------------------------------------------------

def test_dout_is_sampled_just_before_the_next_edge():
    found = measures(DECK.read_text())
    for read, sense in zip(READS, stimulus.column_sense_edges()):
        expected = (stimulus.edge(sense + 1) - stimulus.COLUMN_SAMPLE_LEAD) * 1e9
        assert nanoseconds(setting(found[f"dout_{read}"], "at")) == pytest.approx(expected, abs=1e-6)


def test_sae_crossings_count_the_reads_in_order():
    found = measures(DECK.read_text())
    for index, read in enumerate(READS):
        for name in (f"gbl_{read}", f"ref_{read}"):
            assert "v(sae)" in found[name]
            assert int(setting(found[name], "rise")) == index + 1


def test_share_probes_sit_before_the_first_one_read_senses():
    found = measures(DECK.read_text())
    first_one = column_values().index(1)
    sense = stimulus.column_sense_edges()[first_one]
    expected = (stimulus.edge(sense) - stimulus.COLUMN_PROBE_LEAD) * 1e9
    probes = [f"{node}_{READS[first_one]}" for node in ("bl", "gbl_end", "cs0d", "dbl", "gblr", "cs0r")]
    for name in probes:
        assert nanoseconds(setting(found[name], "at")) == pytest.approx(expected, abs=1e-6)


def test_sense_delay_covers_every_read_from_its_edge_to_its_sample():
    found = measures(DECK.read_text())
    values = column_values()
    assert len(set(values)) == 2
    for index, (read, sense) in enumerate(zip(READS, stimulus.column_sense_edges())):
        assert "v(clk)" in found[f"clk_{read}"]
        assert int(setting(found[f"clk_{read}"], "rise")) == sense + 1
        wrong = found[f"wrong_{read}"]
        assert ("v(dout0) < vdd/2" if values[index] else "v(dout0) > vdd/2") in wrong
        assert nanoseconds(setting(wrong, "from")) == pytest.approx(stimulus.edge(sense) * 1e9, abs=1e-6)
        expected = (stimulus.edge(sense + 1) - stimulus.COLUMN_SAMPLE_LEAD) * 1e9
        assert nanoseconds(setting(wrong, "to")) == pytest.approx(expected, abs=1e-6)
        assert f"t_sense_{read}" in found["t_sense_ns"]


# -----------------------------------------------------------------------------
# Sense delay measure on synthetic waveforms
# -----------------------------------------------------------------------------

def run_sense_measures(tmp_path, dout_points):
    """t_sense figures of the deck's own measures on a clock and a DOUT0 PWL."""
    lines = [line for name, line in measures(DECK.read_text()).items() if name.startswith(("clk_", "wrong_", "t_sense"))]
    period = stimulus.PERIOD * 1e9
    deck = [
        "synthetic sense delay",
        ".param vdd=1.5",
        f"Vclk CLK 0 PULSE(0 {{vdd}} {stimulus.edge(0) * 1e9 - 0.1}n 0.2n 0.2n {period / 2 - 0.2}n {period}n)",
        *([f"Vdout DOUT0 0 PWL({dout_points})"] if dout_points else []),
        ".tran 0.1n 212n",
        *lines,
        ".end",
    ]
    (tmp_path / "sense.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "sense.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(t_sense_\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def dout_wave(delays):
    """DOUT0 rising after reads a and c and falling after reads b and d, each the given delay after its sense edge."""
    points = ["0 0"]
    level = 0
    for sense, delay in zip(stimulus.column_sense_edges(), delays):
        cross = stimulus.edge(sense) * 1e9 + delay
        points.append(f"{cross - 0.1}n {'{vdd}' if level else 0}")
        level = 1 - level
        points.append(f"{cross + 0.1}n {'{vdd}' if level else 0}")
    return " ".join(points)


def test_sense_delay_known_answer(tmp_path):
    figures = run_sense_measures(tmp_path, dout_wave((3, 5, 4, 2)))
    for read, expected in zip(READS, (3, 5, 4, 2)):
        assert float(figures[f"t_sense_{read}"]) == pytest.approx(expected * 1e-9, abs=0.05e-9)
    assert float(figures["t_sense_ns"]) == pytest.approx(5, abs=0.05)


@pytest.mark.parametrize("delays", [(8, 2, 2, 2), (2, 8, 2, 2), (2, 2, 8, 2), (2, 2, 2, 8)])
def test_sense_delay_takes_the_worst_read(tmp_path, delays):
    figures = run_sense_measures(tmp_path, dout_wave(delays))
    assert float(figures["t_sense_ns"]) == pytest.approx(8, abs=0.05)


def test_dout_that_never_falls_counts_the_whole_clock(tmp_path):
    rise = stimulus.edge(stimulus.column_sense_edges()[0]) * 1e9 + 3
    figures = run_sense_measures(tmp_path, f"0 0 {rise - 0.1}n 0 {rise + 0.1}n {{vdd}}")
    assert float(figures["t_sense_a"]) == pytest.approx(3e-9, abs=0.05e-9)
    assert float(figures["t_sense_ns"]) == pytest.approx(19.9, abs=0.05)


def test_dout_that_never_rises_counts_the_whole_clock(tmp_path):
    figures = run_sense_measures(tmp_path, "0 0 1n 0")
    assert float(figures["t_sense_b"]) == pytest.approx(0, abs=0.05e-9)
    assert float(figures["t_sense_ns"]) == pytest.approx(19.9, abs=0.05)


def test_dout_that_turns_back_counts_its_wrong_time(tmp_path):
    sense = stimulus.edge(stimulus.column_sense_edges()[0]) * 1e9
    points = f"0 0 {sense + 1.9}n 0 {sense + 2.1}n {{vdd}} {sense + 5.9}n {{vdd}} {sense + 6.1}n 0 {sense + 7.9}n 0 {sense + 8.1}n {{vdd}}"
    figures = run_sense_measures(tmp_path, points)
    assert float(figures["t_sense_a"]) == pytest.approx(4e-9, abs=0.05e-9)


def test_missing_dout_gives_no_figure(tmp_path):
    figures = run_sense_measures(tmp_path, None)
    assert "t_sense_ns" not in figures or figures["t_sense_ns"] == "failed"


# -----------------------------------------------------------------------------
# Load of the groups left out of the bench
# -----------------------------------------------------------------------------

def test_every_load_device_has_its_junctions():
    devices = [line for line in LOAD.read_text().splitlines() if line.startswith("X")]
    assert len(devices) > 80
    for line in devices:
        assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line
