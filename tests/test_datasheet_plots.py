import importlib.util
import pathlib

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture(scope="module")
def record_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    plots.ideal_record(folder, draws=3)
    return folder / "model_record.npz"


def test_stand_in_record_reads_back(record_path):
    record = plots.read_record(record_path)
    assert record["dnl"].shape == (3, 1022)
    assert np.all(np.abs(record["dnl_worst"]) < 0.9)
    assert np.all(record["sndr_db"] > 55)
    assert "not the model" in plots.model_source(record)


@pytest.mark.parametrize("change", ["drop sndr_db", "short dnl", "nan inl"])
def test_garbled_record_fails(record_path, tmp_path, change):
    with np.load(record_path) as archive:
        record = {key: archive[key] for key in archive.files}
    if change == "drop sndr_db":
        del record["sndr_db"]
    elif change == "short dnl":
        record["dnl"] = record["dnl"][:, :-1]
    else:
        record["inl"][1, 5] = np.nan
    path = tmp_path / "model_record.npz"
    np.savez(path, **record)
    with pytest.raises(plots.PlotError):
        plots.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_record(tmp_path / "model_record.npz")


def test_run_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_ns_cm350_uv100 = 3.5\nnoise_uv = 80\n delay_ns_cm500_uv1000 = 2.2\n")
    assert plots.figures(log, r"delay_ns_cm\d+_uv\d+") == {"delay_ns_cm350_uv100": 3.5,
                                                         "delay_ns_cm500_uv1000": 2.2}
    log.write_text("delay_ns_cm350_uv100 = fast\n")
    with pytest.raises(plots.PlotError):
        plots.figures(log, r"delay_ns_cm\d+_uv\d+")


def test_one_finished_run_folder_is_needed(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "model", "sndr_db")
    typical = tmp_path / "spec" / "model" / "typical"
    typical.mkdir(parents=True)
    (typical / "command.log").write_text("model: the simulation stopped\n")
    with pytest.raises(plots.PlotError, match="did not go through"):
        plots.run_folder(tmp_path, "model", "sndr_db")
    (typical / "command.log").write_text("sndr_db = 60.1\n")
    assert plots.run_folder(tmp_path, "model", "sndr_db") == typical
    (tmp_path / "spec" / "model" / "slow").mkdir()
    with pytest.raises(plots.PlotError, match="not one"):
        plots.run_folder(tmp_path, "model", "sndr_db")
