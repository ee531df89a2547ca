# -----------------------------------------------------------------------------
# test_frame_energy.py    Frame energy and the Liberty leakage reader
# -----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from tahsel import frame_energy
from tahsel.energy import EnergyError

SAMPLE = Path("tests/cases/leakage_sample.lib")
CELLS = {"sample__dfxtp_1": 256, "sample__mux4_1": 84}
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def test_cell_level_leakage_known_answer():
    leakage = frame_energy.read_leakage(SAMPLE, CELLS)
    assert leakage["sample__dfxtp_1"] == pytest.approx(0.01e-9)
    assert leakage["sample__mux4_1"] == pytest.approx(0.03e-9)


def test_table_leakage_sums_the_counts():
    total = frame_energy.table_leakage(SAMPLE, CELLS)
    assert total == pytest.approx((256 * 0.01 + 84 * 0.03) * 1e-9)


def test_unit_scales_the_figure(tmp_path):
    path = tmp_path / "pico.lib"
    path.write_text(SAMPLE.read_text().replace('"1nW"', '"1pW"'))
    assert frame_energy.read_leakage(path, CELLS)["sample__dfxtp_1"] == pytest.approx(0.01e-12)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(frame_energy.LibertyError, match="cannot read"):
        frame_energy.read_leakage(tmp_path / "none.lib", CELLS)


def test_missing_cell_fails():
    with pytest.raises(frame_energy.LibertyError, match="no cell sample__inv_1"):
        frame_energy.read_leakage(SAMPLE, {"sample__inv_1": 1})


@pytest.mark.parametrize("old,new,message", [
    ("cell_leakage_power : 0.0100;", "cell_leakage_power : 0.01x0;", "cell_leakage_power of"),
    ("cell_leakage_power : 0.0100;", "", "has no cell_leakage_power"),
    ('leakage_power_unit : "1nW";', "", "no leakage_power_unit"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1parsec";', "not known"),
    ("cell_leakage_power : 0.0300;\n    }\n}", "cell_leakage_power : 0.0300;\n", "not closed"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(frame_energy.LibertyError, match=message):
        frame_energy.read_leakage(path, CELLS)


def test_library_conditions_known_answer():
    assert frame_energy.library_conditions(SAMPLE) == (25.0, 1.8)


def test_library_without_conditions_fails(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text(SAMPLE.read_text().replace("nom_voltage", "voltage_map"))
    with pytest.raises(frame_energy.LibertyError, match="no nom_voltage"):
        frame_energy.library_conditions(path)


def test_kit_liberty_known_answer():
    # cell_leakage_power of dfxtp_1 in the kit's tt_025C_1v80 library, in nW
    path = KIT_LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    leakage = frame_energy.read_leakage(path, {"sky130_fd_sc_hd__dfxtp_1": 1})
    assert leakage["sky130_fd_sc_hd__dfxtp_1"] == pytest.approx(0.0084386350e-9)


# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------

def test_frame_known_answer():
    total, parts = frame_energy.frame(read_j=4e-12, wake_j=10e-12, standby_a=2e-9, vdd=1.8)
    awake = (2 + 2 * 64) * 20e-9
    assert parts["reads"] == pytest.approx(256e-12)
    assert parts["down"] == pytest.approx(2e-9 * 1.8 * (33e-3 - awake))
    assert total == pytest.approx(10e-12 + 256e-12 + 2e-9 * 1.8 * (33e-3 - awake))


@pytest.mark.parametrize("field", ["read_j", "wake_j", "standby_a", "vdd"])
def test_frame_rejects_a_figure_of_wrong_sign(field):
    figures = {"read_j": 4e-12, "wake_j": 10e-12, "standby_a": 2e-9, "vdd": 1.8}
    figures[field] = -figures[field]
    with pytest.raises(EnergyError, match="not a positive"):
        frame_energy.frame(**figures)


def test_frame_shorter_than_the_reads_fails():
    with pytest.raises(EnergyError, match="longer than"):
        frame_energy.frame(4e-12, 10e-12, 2e-9, 1.8, frame_s=1e-6)


def write_logs(folder, energy_text, powerdown_text):
    energy_log, powerdown_log = folder / "energy.log", folder / "powerdown.log"
    energy_log.write_text(energy_text)
    powerdown_log.write_text(powerdown_text)
    return energy_log, powerdown_log


def test_corner_from_logs(tmp_path):
    energy_log, powerdown_log = write_logs(
        tmp_path, "csbl_pj = 3\nsequencer_pj = 1\nwake_pj = 8\nsequencer_wake_pj = 2\nvdd_v = 1.8\n",
        "i_gated_na = 1.5\ni_standby_na = 2\nnote: i_standby_na leaves the sequencer out\n")
    figures, notes = frame_energy.corner_frame(energy_log, powerdown_log, SAMPLE, CELLS)
    awake = (2 + 2 * 64) * 20e-9
    assert figures["frame_nj"] == pytest.approx((10e-12 + 256e-12 + 2e-9 * 1.8 * (33e-3 - awake)) * 1e9)
    assert figures["table_frame_nj"] == pytest.approx((256 * 0.01 + 84 * 0.03) * 1e-9 * 33e-3 * 1e9)
    assert notes == ["note: i_standby_na leaves the sequencer out"]


def test_main_fails_on_a_liberty_without_the_table_cells(tmp_path, capsys):
    energy_log, powerdown_log = write_logs(tmp_path, "csbl_pj = 3\nsequencer_pj = 1\nwake_pj = 8\nsequencer_wake_pj = 2\nvdd_v = 1.8\n",
                                           "i_standby_na = 2\n")
    assert frame_energy.main([f"tt={energy_log},{powerdown_log},{SAMPLE}"]) == 1
    assert "no cell sky130_fd_sc_hd__dfxtp_1" in capsys.readouterr().err


def test_standby_figure_missing_fails(tmp_path):
    energy_log, powerdown_log = write_logs(tmp_path, "csbl_pj = 3\nsequencer_pj = 1\nwake_pj = 8\nsequencer_wake_pj = 2\nvdd_v = 1.8\n",
                                           "i_gated_na = 1.5\n")
    with pytest.raises(EnergyError, match="no figure i_standby_na"):
        frame_energy.corner_frame(energy_log, powerdown_log, SAMPLE)


def test_bad_argument_fails(capsys):
    assert frame_energy.main(["tt=only_one_path"]) == 1
    assert "is not CORNER=" in capsys.readouterr().err


def test_main_names_the_runs_it_read(tmp_path, capsys):
    energy_log, powerdown_log = write_logs(tmp_path, "csbl_pj = 3\nsequencer_pj = 1\nwake_pj = 8\nsequencer_wake_pj = 2\nvdd_v = 1.8\n",
                                           "i_standby_na = 2\n")
    liberty = KIT_LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert frame_energy.main([f"tt={energy_log},{powerdown_log},{liberty}"]) == 0
    out = capsys.readouterr().out
    assert f"energy from {energy_log}, standby from {powerdown_log}" in out
    assert "(25 C, 1.8 V)" in out
    assert "tt_frame_nj = " in out and "tt_table_frame_nj = " in out


def test_sequencer_figure_missing_fails(tmp_path):
    energy_log, powerdown_log = write_logs(tmp_path, "csbl_pj = 3\nwake_pj = 8\nsequencer_wake_pj = 2\nvdd_v = 1.8\n",
                                           "i_standby_na = 2\n")
    with pytest.raises(frame_energy.EnergyError, match="sequencer_pj"):
        frame_energy.corner_frame(energy_log, powerdown_log, SAMPLE, CELLS)
