# -----------------------------------------------------------------------------
# test_model_records.py    Spreads and run reading of the model records
# -----------------------------------------------------------------------------

import pytest

from tahsel import model_records
from tahsel.model_records import RecordError


def write_samples(folder, name, values, log="run.log"):
    for index, value in enumerate(values, 1):
        sample = folder / f"slow_sample_{index}"
        sample.mkdir(parents=True)
        (sample / log).write_text(f"some line\n{name} = {value}\nrow text = 7 mV\n")


def test_figures_keep_numbers_only():
    found = model_records.figures("offset_mv = 4.2\nrow x = met\none_margin_sigmas = 72.7\n")
    assert found == {"offset_mv": 4.2, "one_margin_sigmas": 72.7}


def test_spread_of_known_samples(tmp_path):
    write_samples(tmp_path, "offset_mv", [1.0, 3.0, 5.0, 7.0])
    (tmp_path / "slow").mkdir()
    (tmp_path / "slow" / "run.log").write_text("offset_mv = 100\n")
    values = model_records.collect(tmp_path, "offset_mv", ("run.log",))
    assert sorted(values) == [1.0, 3.0, 5.0, 7.0]
    assert model_records.sample_sigma(values) == pytest.approx(2.5819889)
    assert model_records.sample_sigma([2.0, 4.0]) == pytest.approx(2 ** 0.5)


def test_sample_missing_its_figure_fails(tmp_path):
    write_samples(tmp_path, "offset_mv", [1.0, 3.0])
    (tmp_path / "slow_sample_2" / "run.log").write_text("error: step 2 decided nothing\n")
    with pytest.raises(RecordError, match="gives no offset_mv"):
        model_records.collect(tmp_path, "offset_mv", ("run.log",))


def test_no_runs_or_one_sample_fails(tmp_path):
    with pytest.raises(RecordError):
        model_records.collect(tmp_path, "offset_mv")
    with pytest.raises(RecordError):
        model_records.sample_sigma([1.0])


def test_unfinished_model_run_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "slow"
    run.mkdir(parents=True)
    (run / "command.log").write_text("cap_min_ff = 31.3\nerror: share: ngspice exit status 1\n")
    with pytest.raises(RecordError, match="did not finish"):
        model_records.model_run(tmp_path)
    (run / "command.log").write_text("cap_min_ff = 31.3\nshare0_ns = 8.8\nsense_error_mv = 4.0\n")
    parameters, found = model_records.model_run(tmp_path)
    assert parameters == run / "model_params.txt"
    assert found["share0_ns"] == pytest.approx(8.8)


def test_margin_needs_every_run(tmp_path):
    with pytest.raises(RecordError):
        model_records.margin(tmp_path)


def test_bad_arguments_fail():
    assert model_records.main(["nokit", "build"]) == 2
    assert model_records.main(["margin"]) == 2
