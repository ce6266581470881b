import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet" / "run"
WAKEUP = RUN / "spec" / "wakeup" / "tt" / "wakeup_wave.txt"
POR_FAST = RUN / "spec" / "por_fast" / "tt" / "por_fast_wave.txt"
CORNERS = ["tt", "ss_cold"]


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_wrdata_columns_in_order():
    waves = datasheet_plots.read_wrdata(POR_FAST, datasheet_plots.POR_VECTORS)
    assert waves["time"].tolist() == pytest.approx([0.0, 1e-6, 4e-6, 25e-6, 40e-6])
    assert waves["v(vdd)"].tolist() == pytest.approx([0.0, 1.8, 1.8, 0.7, 1.8])
    assert waves["v(por_n)"].tolist() == pytest.approx([0.0, 0.01, 1.79, 0.0, 1.78])


def test_por_time_in_ms_and_us():
    slow, fast = datasheet_plots.read_run([RUN], CORNERS)["por"]
    assert slow["time"].tolist() == pytest.approx([0.0, 0.5, 0.8, 1.2])
    assert slow["por_n"][2] == pytest.approx(1.43)
    assert fast["time"].tolist() == pytest.approx([0.0, 1.0, 4.0, 25.0, 40.0])
    assert fast["vdd"][3] == pytest.approx(0.7)


def test_wakeup_signals_and_supply_current():
    wakeup = datasheet_plots.read_wakeup(WAKEUP)
    assert wakeup["time_us"].tolist() == pytest.approx([0, 1, 2, 3, 4, 5, 6, 7])
    assert wakeup["vdd"][2] == pytest.approx(1.78)
    assert wakeup["pd"][0] == pytest.approx(1.79)
    assert wakeup["en"].tolist() == pytest.approx([0, 0, 1.77, 1.77, 1.77, 1.77, 0, 0])
    assert wakeup["sel0"].tolist() == pytest.approx([0, 0, 0, 1.76, 0, 0, 0, 0])
    assert wakeup["sel15"].tolist() == pytest.approx([0, 0, 0, 0, 1.75, 0, 0, 0])
    assert wakeup["sae"].tolist() == pytest.approx([0, 0, 0, 0, 1.74, 0, 0, 0])
    assert wakeup["ready"][-1] == pytest.approx(1.73)

    # current drawn from the supply is positive
    assert wakeup["supply_ua"].tolist() == pytest.approx([1, 2, 150, 250, 260, 240, 3, 1])


def test_wakeup_edges():
    wakeup = datasheet_plots.read_wakeup(WAKEUP)
    assert wakeup["pd_fall_us"] == pytest.approx(1 + 0.89 / 1.79)
    assert wakeup["ready_rise_us"] == pytest.approx(5.75)


def test_crossing_takes_the_first_edge_after_a_time():
    time = np.arange(6.0)
    wave = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert datasheet_plots.crossing(time, wave, 0.5, rising=True) == pytest.approx(0.5)
    assert datasheet_plots.crossing(time, wave, 0.5, rising=True, after=2.0) == pytest.approx(3.5)
    assert datasheet_plots.crossing(time, wave, 0.5, rising=False) == pytest.approx(1.5)
    assert datasheet_plots.crossing(time, wave, 0.5, rising=False, after=2.0) is None


def test_mean_between_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0])
    assert datasheet_plots.mean_between(time, wave, 0.5, 2.5) == pytest.approx(1.75)
    assert datasheet_plots.mean_between(time, wave, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        datasheet_plots.mean_between(time, wave, 2.5, 4.0)


def test_wakeup_without_ready_fails(tmp_path):
    rows = [line.split() for line in WAKEUP.read_text().splitlines()]
    path = tmp_path / "wave.txt"
    path.write_text("".join(" ".join(row[:13] + ["0.0"] + row[14:]) + "\n" for row in rows))
    with pytest.raises(ValueError, match="READY never rises"):
        datasheet_plots.read_wakeup(path)


def test_wrdata_wrong_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(line.rsplit(None, 1)[0] + "\n" for line in WAKEUP.read_text().splitlines()))
    with pytest.raises(ValueError, match="15 columns, expected 16"):
        datasheet_plots.read_wakeup(path)


def test_wrdata_swapped_time_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [line.split() for line in POR_FAST.read_text().splitlines()]
    path.write_text("".join(f"{r[0]} {r[1]} {r[3]} {r[2]}\n" for r in rows))
    with pytest.raises(ValueError, match="time column"):
        datasheet_plots.read_wrdata(path, datasheet_plots.POR_VECTORS)


def test_wrdata_garbled_or_empty_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0 0.0 0.0\n 1e-6 1.8 1e-6 nan\n")
    with pytest.raises(ValueError, match="not finite"):
        datasheet_plots.read_wrdata(garbled, datasheet_plots.POR_VECTORS)
    garbled.write_text(" 0.0 0.0 0.0 0.0\n 1e-6 1.8 1e-6 x\n")
    with pytest.raises(ValueError, match="not a number"):
        datasheet_plots.read_wrdata(garbled, datasheet_plots.POR_VECTORS)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="0 data rows"):
        datasheet_plots.read_wrdata(empty, datasheet_plots.POR_VECTORS)
    with pytest.raises(ValueError, match="cannot read"):
        datasheet_plots.read_wrdata(tmp_path / "missing.txt", datasheet_plots.POR_VECTORS)


def test_figures_skip_meas_lines():
    log = RUN / "spec" / "marginal" / "tt_sample_2" / "run.log"
    assert datasheet_plots.read_figures(log, ["margin_mv"]) == {"margin_mv": pytest.approx(736.3629)}
    with pytest.raises(ValueError, match="no value for dv_500k_c3_mv"):
        datasheet_plots.read_figures(log, ["dv_500k_c3_mv"])


def test_figures_printed_twice_or_garbled_fail(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("margin_mv = 5.4e+02\nmargin_mv = 5.5e+02\n")
    with pytest.raises(ValueError, match="more than once"):
        datasheet_plots.read_figures(path, ["margin_mv"])
    path.write_text("margin_mv = 5.4e+0x2\n")
    with pytest.raises(ValueError, match="not a number"):
        datasheet_plots.read_figures(path, ["margin_mv"])
    path.write_text("margin_mv = nan\n")
    with pytest.raises(ValueError, match="nan"):
        datasheet_plots.read_figures(path, ["margin_mv"])


def test_margin_by_corner_and_sample():
    margins = datasheet_plots.read_margin([RUN], CORNERS)
    assert list(margins) == CORNERS
    assert margins["tt"] == pytest.approx([751.974, 736.3629])
    assert margins["ss_cold"] == pytest.approx([573.0109, 586.5851])


def test_least_margin_in_either_order():
    assert datasheet_plots.least_margin({"tt": [751.9, 736.3], "ss_cold": [573.0, 586.5]}) == (573.0, "ss_cold", 1)
    assert datasheet_plots.least_margin({"ss_cold": [586.5, 573.0], "tt": [736.3, 751.9]}) == (573.0, "ss_cold", 2)
    assert datasheet_plots.least_margin({"tt": [512.0], "ff_hot": [640.0]}) == (512.0, "tt", 1)


def test_margin_missing_corner_fails():
    with pytest.raises(ValueError, match="no marginal mismatch sample at ff_hot"):
        datasheet_plots.read_margin([RUN], ["tt", "ff_hot"])


def test_margin_lost_sample_fails(tmp_path):
    run = copy_run(tmp_path)
    marginal = run / "spec" / "marginal"
    shutil.copytree(marginal / "tt_sample_2", marginal / "tt_sample_4")
    with pytest.raises(ValueError, match=r"samples of tt are \[1, 2, 4\], with a gap"):
        datasheet_plots.read_margin([run], CORNERS)

    shutil.rmtree(marginal / "tt_sample_4")
    shutil.rmtree(marginal / "tt_sample_1")
    with pytest.raises(ValueError, match="sense_margin lists 2 samples at tt, the logs 1"):
        datasheet_plots.read_margin([run], CORNERS)

    (run / "spec" / "values.csv").unlink()
    with pytest.raises(ValueError, match="unequal sample counts"):
        datasheet_plots.read_margin([run], CORNERS)


def test_margin_of_another_draw(tmp_path):
    # signoff run --seed 3 numbers the samples from 30001
    run = copy_run(tmp_path)
    marginal = run / "spec" / "marginal"
    for corner in CORNERS:
        for number in (2, 1):
            (marginal / f"{corner}_sample_{number}").rename(marginal / f"{corner}_sample_{30000 + number}")
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace(" sample ", " sample 3000"))
    margins = datasheet_plots.read_margin([run], CORNERS)
    assert margins["ss_cold"] == pytest.approx([573.0109, 586.5851])


def test_margin_log_without_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "marginal" / "ss_cold_sample_2" / "run.log"
    log.write_text(log.read_text().replace("margin_mv", "margin"))
    with pytest.raises(ValueError, match="no value for margin_mv"):
        datasheet_plots.read_margin([run], CORNERS)


def test_margin_values_csv_must_agree(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace("586.5851", "573.0109"))
    with pytest.raises(ValueError, match="ss_cold sample 2"):
        datasheet_plots.read_margin([run], CORNERS)

    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "ss_cold sample 2" not in line))
    with pytest.raises(ValueError, match="1 samples at ss_cold"):
        datasheet_plots.read_margin([run], CORNERS)


def test_trip_from_command_logs():
    trips = datasheet_plots.read_trip([RUN], CORNERS)
    assert trips["tt"] == pytest.approx({"model": 44.3349, "blank": 43.2489, "programmed": 43.5871})
    assert trips["ss_cold"] == pytest.approx({"model": 47.1025, "blank": 45.8133, "programmed": 46.4417})


def test_trip_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="spec/model/ff_hot/command.log"):
        datasheet_plots.read_trip([RUN], ["ff_hot"])
    run = copy_run(tmp_path)
    log = run / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("transistor_trip_programmed_kohm = 46.4417\n", ""))
    with pytest.raises(ValueError, match="transistor_trip_programmed_kohm"):
        datasheet_plots.read_trip([run], CORNERS)


def test_files_found_across_run_folders(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "model")
    trips = datasheet_plots.read_trip([run, RUN], CORNERS)
    assert trips["tt"]["model"] == pytest.approx(44.3349)


def test_verdict(tmp_path):
    assert datasheet_plots.read_verdict(RUN) == "SIGNOFF OPEN"
    assert datasheet_plots.read_verdict(tmp_path) is None
    (tmp_path / "report.json").write_text("{\"name\": \"gibor\"}")
    with pytest.raises(ValueError, match="no verdict"):
        datasheet_plots.read_verdict(tmp_path)


def test_plots_drawn_from_the_cases(tmp_path):
    from PIL import Image

    assert datasheet_plots.main([str(RUN), str(tmp_path), "--corners", "tt,ss_cold"]) == 0
    for name in ["wakeup", "margin", "trip", "por"]:
        path = tmp_path / f"{name}.png"
        assert path.stat().st_size > 0
        with Image.open(path) as image:
            assert image.width == 640
            assert image.text["Software"] == "scripts/datasheet_plots.py"
            assert "SIGNOFF OPEN" in image.text["Description"]


def test_missing_input_writes_no_plot(tmp_path, capsys):
    run = copy_run(tmp_path)
    (run / "spec" / "por_fast" / "tt" / "por_fast_wave.txt").unlink()
    out = tmp_path / "plots"
    assert datasheet_plots.main([str(run), str(out), "--corners", "tt,ss_cold"]) == 1
    assert "por_fast_wave.txt" in capsys.readouterr().err
    assert not out.exists()
