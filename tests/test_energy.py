# -----------------------------------------------------------------------------
# test_energy.py    Energy per read and block shares from waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from tahsel import energy, stimulus
from tahsel.contents import read_contents
from tahsel.rawfile import RawFileError
from tahsel.waves import WaveError

VDD = 1.8
VDDG = 1.75
STEP = 0.1e-9
STOP = 740e-9
READS = 16

# block currents in amperes, constant through the run
BRANCH_CURRENTS = {"vphase": 40e-6, "vdecoder": 8e-6, "vselect": 1e-6, "vshare": 12e-6,
                   "vreference": 10e-6, "vsense": 6e-6, "vlatch": 2e-6}
DRIVER = 3e-6
HEADER_OWN = 5e-6
FULL = {"vcontrol_full": 7e-6, "vdecoder_full": 8e-6, "vcolumn_full": 9e-6}
FULL_DRIVER = 2e-6


SEQUENCER = 3e-6        # sequencer supply current (A)

def steps(time, points):
    """A logic level that starts low and takes each (time, level) in turn."""
    value = np.zeros_like(time)
    for at, level in points:
        value = np.where(time >= at, level, value)
    return value


def waveforms(flipped=(), supply_scale=1.0, rail_extra=0.0):
    """Vectors of an ideal energy run: constant block currents and correct reads."""
    words = read_contents(energy.CONTENTS)
    time = np.arange(0, STOP + STEP / 2, STEP)
    clock = np.zeros_like(time)
    index = 0
    while stimulus.edge(index) < STOP:
        high = (time >= stimulus.edge(index)) & (time < stimulus.edge(index) + stimulus.PERIOD / 2)
        clock[high] = VDD
        index += 1

    reads, _ = stimulus.plan()
    vectors = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD),
               "v(vddg)": np.full_like(time, VDDG), "v(vddf)": np.full_like(time, VDD),
               "v(vddgf)": np.full_like(time, VDDG)}
    for prefix in ("dout", "doutf"):
        for group in range(4):
            changes = []
            for number, read in enumerate(reads[:READS]):
                bit = (words[read.word] >> group) & 1
                if (number, group, prefix) in flipped:
                    bit ^= 1
                changes.append((stimulus.edge(read.sense_edge) + 2e-9, VDD * bit))
            vectors[f"v({prefix}{group})"] = steps(time, changes)

    rail = sum(BRANCH_CURRENTS.values())
    for name, current in BRANCH_CURRENTS.items():
        vectors[f"i({name})"] = np.full_like(time, current)
    vectors["i(vrail)"] = np.full_like(time, rail + rail_extra)
    header_pin = (rail * VDDG + HEADER_OWN * VDD) / VDD
    vectors["i(vheader)"] = np.full_like(time, header_pin)
    vectors["i(vdriver)"] = np.full_like(time, DRIVER)
    vectors["i(vsupply)"] = np.full_like(time, -(header_pin + DRIVER) * supply_scale)
    full_rail = sum(FULL.values())
    for name, current in FULL.items():
        vectors[f"i({name})"] = np.full_like(time, current)
    vectors["i(vrail_full)"] = np.full_like(time, full_rail)
    vectors["i(vfull)"] = np.full_like(time, -(full_rail * VDDG / VDD + 1e-6 + FULL_DRIVER))
    vectors["i(vsequencer)"] = np.full_like(time, -SEQUENCER)
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    header = ["Title: energy", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + rows.astype("<f8").tobytes())


@pytest.fixture
def run(tmp_path):
    def make(**options):
        write_raw(tmp_path / "energy.raw", waveforms(**options))
        return tmp_path
    return make


def test_known_energies(run):
    figures = energy.measure(run())
    read_time = 2 * stimulus.PERIOD
    assert figures["reads"] == READS
    assert figures["csbl_errors"] == 0 and figures["full_swing_errors"] == 0
    rail = sum(BRANCH_CURRENTS.values())
    supply = VDDG * rail + VDD * (HEADER_OWN + DRIVER)
    assert figures["csbl_pj"] == pytest.approx(supply * read_time * 1e12, rel=1e-3)
    assert figures["phase_gen_pj"] == pytest.approx(VDDG * 40e-6 * read_time * 1e12, rel=1e-3)
    assert figures["share_reference_pj"] == pytest.approx(VDDG * 22e-6 * read_time * 1e12, rel=1e-3)
    assert figures["sense_latch_pj"] == pytest.approx((VDDG * 8e-6 + VDD * DRIVER) * read_time * 1e12, rel=1e-3)
    assert figures["header_array_pj"] == pytest.approx((VDD * HEADER_OWN + VDDG * 1e-6) * read_time * 1e12,
                                                       rel=1e-3)
    full = VDD * (sum(FULL.values()) * VDDG / VDD + 1e-6 + FULL_DRIVER)
    assert figures["full_swing_pj"] == pytest.approx(full * read_time * 1e12, rel=1e-3)
    assert figures["full_swing_column_pj"] == pytest.approx(VDDG * 9e-6 * read_time * 1e12, rel=1e-3)
    assert figures["sequencer_pj"] == pytest.approx(VDD * SEQUENCER * read_time * 1e12, rel=1e-3)
    assert abs(figures["block_sum_error_pct"]) < 1e-6
    assert figures["wake_pj"] == pytest.approx(supply * read_time * 1e12, rel=1e-3)
    assert figures["vdd_v"] == pytest.approx(VDD)


def test_first_sixteen_reads_hold_both_values_in_every_group():
    words = read_contents(energy.CONTENTS)
    reads, _ = stimulus.plan()
    for group in range(4):
        bits = {(words[read.word] >> group) & 1 for read in reads[:READS]}
        assert bits == {0, 1}


def test_supply_short_of_the_blocks_fails(run):
    with pytest.raises(energy.EnergyError, match="add up"):
        energy.measure(run(supply_scale=0.9))


def test_supply_of_wrong_sign_fails(run):
    with pytest.raises(energy.EnergyError, match="not a positive"):
        energy.measure(run(supply_scale=-1.0))


def test_rail_that_feeds_an_unmeasured_block_fails(run):
    with pytest.raises(energy.EnergyError, match="add up"):
        energy.measure(run(rail_extra=10e-6))


@pytest.mark.parametrize("prefix,figure", [("dout", "csbl_errors"), ("doutf", "full_swing_errors")])
def test_wrong_bit_is_counted_and_fails_the_run(run, prefix, figure, capsys):
    folder = run(flipped={(3, 2, prefix)})
    assert energy.measure(folder)[figure] == 1
    assert energy.main([str(folder)]) == 1
    assert "wrong bit" in capsys.readouterr().err


def test_clean_run_prints_figures_and_the_sequencer_note(run, capsys):
    assert energy.main([str(run())]) == 0
    out = capsys.readouterr().out
    assert "csbl_pj = " in out and "full_swing_pj = " in out
    assert "sequencer_pj = " in out and "in neither read figure" in out


def test_missing_run_fails(tmp_path):
    with pytest.raises(RawFileError):
        energy.measure(tmp_path)
    assert energy.main([str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    (tmp_path / "energy.raw").write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(RawFileError):
        energy.measure(tmp_path)


def test_missing_branch_fails(tmp_path):
    vectors = waveforms()
    del vectors["i(vshare)"]
    write_raw(tmp_path / "energy.raw", vectors)
    with pytest.raises(WaveError, match="vshare"):
        energy.measure(tmp_path)


def test_run_too_short_for_two_reads_fails(tmp_path):
    vectors = waveforms()
    keep = vectors["time"] < 140e-9
    write_raw(tmp_path / "energy.raw", {name: value[keep] for name, value in vectors.items()})
    with pytest.raises(energy.EnergyError, match="complete reads"):
        energy.measure(tmp_path)


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice banner\ncsbl_pj = 4.67\nnote: x = y\nwake_pj = 1.5e+01\n")
    assert energy.read_figures(log) == {"csbl_pj": 4.67, "wake_pj": 15.0}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("csbl_pj = 4.6.7\n")
    with pytest.raises(energy.EnergyError, match="not a number"):
        energy.read_figures(log)


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("nothing here\n")
    with pytest.raises(energy.EnergyError, match="no figures"):
        energy.read_figures(log)
    with pytest.raises(energy.EnergyError, match="cannot read"):
        energy.read_figures(tmp_path / "none.log")
