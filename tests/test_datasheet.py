"""Datasheet readers and tables"""

import shutil
from pathlib import Path

import pytest

from dualgain import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SPEC = CASES / "runs" / "dualgain" / "spec"


def test_lginl_points_read_packets_and_printed_signals():
    charges, signals, full_scale, inl = datasheet.lginl_points(SPEC / "lginl" / "tt")
    assert charges == [100000 * k for k in range(1, 11)]
    assert signals[0] == pytest.approx(0.1) and signals[4] == pytest.approx(0.502)
    assert full_scale == pytest.approx(1e6)
    assert inl == pytest.approx(0.1794)


def test_deviation_of_one_raised_point():
    # A 2 mV rise on point 5 of a 1 uV/e- line leaves (1 - leverage) of it in the residual.
    charges, signals, full_scale, _ = datasheet.lginl_points(SPEC / "lginl" / "tt")
    deviations = datasheet.deviations_pct(charges, signals, full_scale)
    leverage = 1 / 10 + (500000 - 550000) ** 2 / (1e10 * 82.5)
    slope = 1e-6 + 2e-3 * (500000 - 550000) / (1e10 * 82.5)
    assert deviations[4] == pytest.approx(100 * 2e-3 * (1 - leverage) / (slope * full_scale), rel=1e-4)
    assert max(abs(value) for value in deviations) == pytest.approx(deviations[4])
    assert deviations[0] < 0 and deviations[9] < 0


def test_lginl_with_a_garbled_signal_fails(tmp_path):
    folder = tmp_path / "lginl"
    shutil.copytree(SPEC / "lginl" / "tt", folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("lg3_mv = 300.000", "lg3_mv = 3OO.000"))
    with pytest.raises(datasheet.InputError, match="lg3_mv"):
        datasheet.lginl_points(folder)
    (folder / "inl_frames.sp").unlink()
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.lginl_points(folder)


def test_noise_parts_and_a_garbled_part():
    parts = datasheet.noise_parts(SPEC / "noise" / "tt")
    assert parts["column_e"] == 12.0 and parts["ktc_e"] == 5.0 and parts["sn_e"] == 0.0
    assert parts["hg_noise_e"] == pytest.approx(13.93)
    assert parts["hg_gain_uv"] == pytest.approx(24.438)
    with pytest.raises(datasheet.InputError, match="read_e"):
        datasheet.noise_parts(SPEC / "noise" / "ss")


def test_trim_points_and_a_failed_trim():
    points, code, figures = datasheet.trim_points(SPEC / "trim" / "tt_temp_27_vdd_1.8")
    assert points == [(10, 19.8641), (11, 20.0737), (16, 21.15469)]
    assert code == 11 and figures["ratio_err_pct"] == pytest.approx(0.3685)
    with pytest.raises(datasheet.InputError, match="ratio_mid"):
        datasheet.trim_points(SPEC / "trim" / "ss_temp_27_vdd_1.8")


def test_values_csv_and_a_garbled_value():
    entries = datasheet.values_csv(SPEC / "values.csv")
    assert entries[0]["row"] == "lg_inl" and entries[0]["value"] == pytest.approx(0.1415)
    assert entries[10]["where"] == "tt, sigma of 30 samples"
    with pytest.raises(datasheet.InputError, match="0.04.42"):
        datasheet.values_csv(CASES / "runs_garbled" / "dualgain" / "spec" / "values.csv")


def test_model_record_columns_and_garbled_records():
    data = datasheet.record(CASES / "hg_transfer.txt", ("charge_e", "out_v"))
    assert data["charge_e"] == [0, 10000, 20000, 40000]
    assert data["out_v"][3] == pytest.approx(0.40)
    with pytest.raises(datasheet.InputError, match="3 fields"):
        datasheet.record(CASES / "ratio_garbled.txt", ("code", "ratio"))
    with pytest.raises(datasheet.InputError, match="header"):
        datasheet.record(CASES / "record_no_header.txt", ("code", "ratio"))
    with pytest.raises(datasheet.InputError, match="no column ratio"):
        datasheet.record(CASES / "hg_transfer.txt", ("charge_e", "ratio"))
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.record(CASES / "lg_transfer.txt", ("charge_e", "out_v"))


def test_timing_dump_and_an_unknown_level():
    samples = datasheet.timing((CASES / "timing_short.txt").read_text())
    assert len(samples) == 6
    assert datasheet.start_tick(samples) == 352
    assert samples[4][1]["rst"] == 0 and samples[5][1]["b_lr"] == 1 and samples[5][1]["s_lr"] == 0
    with pytest.raises(datasheet.InputError, match="unknown level"):
        datasheet.timing((CASES / "timing_unknown.txt").read_text())


def test_source_of_each_kind_of_bench():
    assert datasheet.source(SPEC / "lginl") == "extracted core"
    assert datasheet.source(SPEC / "stab") == "schematic"
    assert datasheet.source(SPEC / "pdtb") == "bench model"
    with pytest.raises(datasheet.InputError):
        datasheet.source(SPEC / "trim" / "tt_temp_27_vdd_1.8")


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_of_an_upper_limit_in_both_orders(values):
    assert datasheet.worst(values, maximum=5.0) == 3.0
    assert datasheet.worst(values, minimum=0.0) == 1.0


@pytest.mark.parametrize("values", [[23.5, 17.0], [17.0, 23.5]])
def test_worst_of_a_window_is_the_least_margin(values):
    assert datasheet.worst(values, minimum=16.0, maximum=24.0) == 23.5


def test_place_text():
    assert datasheet.place("ff temp=-20 vdd=1.89") == "ff, -20 C, 1.89 V"
    assert datasheet.place("tt sample 26") == "tt, sample 26"
    assert datasheet.place("tt, sigma of 30 samples") == "tt, sigma of 30 samples"


def test_limit_text():
    assert datasheet.limit_text({"min": 500, "unit": "ke-"}) == "at least 500 ke-"
    assert datasheet.limit_text({"min": 16, "max": 24}) == "16 to 24"
    assert datasheet.limit_text({"max": 3.0, "unit": "mV", "statistic": "sigma"}) == "sigma at most 3 mV"


def spec(name, figure, **limits):
    return dict(name=name, figure=figure, config="dualgain", **limits)


def test_row_cells_take_the_worst_from_the_report():
    runs = datasheet.Runs(CASES / "runs")
    cells = datasheet.row_cells(spec("lg_inl", "lginl.inl_pct", max=1.0, unit="% FS"), runs, "abc1234")
    assert cells == ["lg_inl", "at most 1 % FS", "0.1415 % FS", "0.3767 % FS", "ff",
                     "extracted core", "lginl, abc1234"]
    cells = datasheet.row_cells(spec("ratio_held", "trim.ratio_err_pct", max=2.0, unit="%"), runs, "")
    assert cells[2] == "1.154 %" and cells[3] == "1.602 %" and cells[4] == "ff, -20 C, 1.89 V"
    cells = datasheet.row_cells(spec("function", "chain.ratio", min=16, max=24), runs, "")
    assert cells[2] == "19.48" and cells[3] == "23.5" and cells[4] == "ss"
    cells = datasheet.row_cells(spec("cds_offset_hg", "offset.hg_offset_mv", max=3.0, unit="mV"), runs, "")
    assert cells[3] == "3.5 mV (not met)" and cells[4] == "tt, sigma of 30 samples"


def test_row_cells_without_runs_say_not_run(capsys):
    runs = datasheet.Runs(CASES / "runs_garbled")
    cells = datasheet.row_cells(spec("lg_inl", "lginl.inl_pct", max=1.0), runs, "abc1234")
    assert cells[2:4] == [datasheet.NOT_RUN, datasheet.NOT_RUN]
    assert "0.04.42" in capsys.readouterr().err
    runs = datasheet.Runs(CASES / "runs")
    cells = datasheet.row_cells(spec("model_hg_gain", "model.cg_err_pct", max=3.0), runs, "")
    assert cells[2:6] == [datasheet.NOT_RUN, datasheet.NOT_RUN, "", "model"]


def test_whole_datasheet_from_small_runs(tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    status = datasheet.main(["--runs", str(CASES / "runs"), "--model", str(tmp_path / "model"),
                             "--doc", str(doc), "--label", "test run"])
    assert status == 0
    rows = (doc / "datasheet_rows.rst").read_text()
    assert rows.startswith(".. Generated by make datasheet")
    assert "not run" in rows and "0.3767 % FS" in rows
    assert "not run" in (doc / "datasheet_model.rst").read_text()
    noise = (doc / "datasheet_noise.rst").read_text()
    assert "13.93" in noise and "not run" in noise
    assert (doc / "datasheet_lg.png").stat().st_size < 80 * 1024
    assert "noise at ss" in capsys.readouterr().err


def test_rows_without_a_figure_are_named():
    rows = [["lg_inl", "", "", "0.3767 % FS"], ["model_hg_gain", "", "", datasheet.NOT_RUN],
            ["dynamic_range (stretch)", "", "", datasheet.NOT_RUN]]
    sentence = datasheet.not_run_sentence(rows)
    assert sentence == " The run holds no figure of ``model_hg_gain`` and ``dynamic_range``, so they are not run."
    assert datasheet.not_run_sentence(rows[:1]) == ""
