import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

EXTRACTED = "* The cells of bench trim\n* bias_core, extracted by Magic\n.subckt bias_core vdd vss pb a ag x tap\n"
SCHEMATIC = "* The cells of bench trim\n* bias_core\n.subckt bias_core vdd vss pb a ag x tap\n"


def trim_run(folder, corner, log, cells=EXTRACTED, suffix="_temp_27_vdd_3.3"):
    run = folder / "trim" / f"{corner}{suffix}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    (run / "cells.spice").write_text(cells)
    return run


def trim_log(codes=range(64)):
    return "err_pct = 0.1\n" + "".join(f"mean_ua_code{code:02d} = {5 * 1.022 ** code:.5f}\n" for code in codes)


# RUN FOLDERS

def test_corner_run_skips_samples_and_other_corners(tmp_path):
    run = trim_run(tmp_path, "slow_cold", trim_log())
    trim_run(tmp_path, "slow_cold", trim_log(), suffix="_temp_27_vdd_3.3_sample_1")
    trim_run(tmp_path, "cold_high", trim_log())
    assert plots.corner_run([tmp_path], "trim", "slow_cold") == run


def test_corner_run_missing_fails(tmp_path):
    trim_run(tmp_path, "tt", trim_log())
    with pytest.raises(plots.PlotError, match="0 runs at fast_hot"):
        plots.corner_run([tmp_path], "trim", "fast_hot")
    with pytest.raises(plots.PlotError, match="no runs of bench loop"):
        plots.corner_run([tmp_path], "loop", "tt")


def test_later_folders_serve_benches_the_first_lacks(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    run = trim_run(second, "tt", trim_log())
    assert plots.corner_run([first, second], "trim", "tt") == run


@pytest.mark.parametrize("cells, view", [(EXTRACTED, "core extracted"), (SCHEMATIC, "schematic")])
def test_core_view(tmp_path, cells, view):
    assert plots.core_view(trim_run(tmp_path, "tt", trim_log(), cells)) == view


def test_core_view_unknown_fails(tmp_path):
    run = trim_run(tmp_path, "tt", trim_log(), cells="* The cells of bench trim\n")
    with pytest.raises(plots.PlotError, match="cells.spice"):
        plots.core_view(run)


def test_caption_names_each_corner_where_views_differ(tmp_path):
    runs = {"tt": trim_run(tmp_path, "tt", trim_log()), "slow_cold": trim_run(tmp_path, "slow_cold", trim_log(), SCHEMATIC)}
    assert plots.caption("trim", runs) == "bench trim at tt (core extracted), slow_cold (schematic)"
    assert plots.caption("trim", {"tt": runs["tt"]}) == "bench trim at tt, core extracted"


# INPUTS

def test_tempco_points_known_answer(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("best_code = 18\npoint 0/-40/3 mean 7.0 uA\n"
                    + "".join(f"point 18/{temp}/{vdd} mean {10 + temp / 1000 + vdd / 100:.5f} uA\n"
                              for temp in (-40, 27, 85) for vdd in (3, 3.3, 3.6)))
    code, temps, supplies, points = plots.tempco_points(path)
    assert (code, temps, supplies) == (18, [-40, 27, 85], [3, 3.3, 3.6])
    assert points[85, 3.0] == pytest.approx(10.115)


@pytest.mark.parametrize("text", ["point 18/-40/3 mean 7.0 uA\n", "best_code = 18\npoint 18/-40/3 mean 7.0 uA\n",
                                  "best_code = 18\npoint 18/-40/3 mean 7.0 uA\npoint 18/85/3 mean 7.x uA\n"])
def test_tempco_points_garbled_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.tempco_points(path)


def test_trim_plot_size(tmp_path):
    for corner in ("tt", "fast_hot"):
        trim_run(tmp_path, corner, trim_log())
    figure, name, text = plots.plot_trim([tmp_path], ["tt", "fast_hot"])
    plots.save(figure, tmp_path / name, text)
    height, width = matplotlib.image.imread(tmp_path / "plot_trim.png").shape[:2]
    assert (width, height) == (800, 500)


def test_trim_plot_missing_code_fails(tmp_path):
    run = trim_run(tmp_path, "tt", trim_log(range(63)))
    with pytest.raises(plots.PlotError, match=str(run / "command.log")):
        plots.plot_trim([tmp_path], ["tt"])


def test_missing_runs_fail_with_the_folder(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--output", str(tmp_path)]) == 1
    assert str(tmp_path) in capsys.readouterr().err


def test_a_bad_input_writes_no_plot(tmp_path):
    trim_run(tmp_path, "tt", trim_log())
    assert plots.main([str(tmp_path), "--output", str(tmp_path), "--corners", "tt"]) == 1
    assert not list(tmp_path.glob("*.png"))


# STRIKE WAVEFORM

def strike_job(run, job, circuit, charge, gains):
    # one job of the strike campaign: the partner's share first, then pb's, as the drawn plan writes them
    place = run / "strike_core" / f"job{job:02d}"
    place.mkdir(parents=True)
    lines = [f"* strike: {len(gains)} strikes of {charge:g} pC on {circuit}", "* STRIKES"]
    for index in range(len(gains)):
        lines += [f"gstrike{index}_0 vdd xdut.xcore.xsnacc_c pulse 0 0", f"gstrike{index}_1 vdd xdut.pb pulse 0 0"]
    for index, (partner, core) in enumerate(gains):
        lines += [f"alter gstrike{index}_0 gain = {partner:.9e}", f"alter gstrike{index}_1 gain = {core:.9e}"]
    (place / "strikes.sp").write_text("\n".join(lines) + "\n")
    return place


def test_strike_file_takes_the_order_with_70_percent_on_pb(tmp_path):
    place = strike_job(tmp_path, 0, "welmir", 0.21, [(7e-4, 3e-4), (3e-4, 7e-4)])
    strike_job(tmp_path, 1, "welmir", 0.41, [(3e-4, 7e-4)])
    strike_job(tmp_path, 2, "bare", 0.21, [(7e-4, 3e-4)])
    assert plots.strike_file(tmp_path, "welmir") == place / "strike1.txt"
    with pytest.raises(plots.PlotError):
        plots.strike_file(tmp_path, "bare")


def test_strike_file_with_two_candidates_fails(tmp_path):
    strike_job(tmp_path, 0, "welmir", 0.21, [(3e-4, 7e-4), (3e-4, 7e-4)])
    with pytest.raises(plots.PlotError):
        plots.strike_file(tmp_path, "welmir")


def test_dose_trim_plot_pairs_each_dose_corner_with_its_locked_corner(tmp_path):
    locked, dosed = tmp_path / "welmir", tmp_path / "dose"
    for corner in ("fast_hot", "slow_cold"):
        trim_run(locked, corner, trim_log())
    for corner in ("tid_fast_hot", "tid_slow_cold"):
        trim_run(dosed, corner, trim_log())
    figure, name, text = plots.plot_dose_trim([locked], [dosed])
    assert name == "plot_trim_dose.png" and "tid_fast_hot" in text and "fast_hot" in text


def test_dose_trim_plot_without_its_runs_fails(tmp_path):
    trim_run(tmp_path, "fast_hot", trim_log())
    trim_run(tmp_path, "slow_cold", trim_log())
    with pytest.raises(plots.PlotError):
        plots.plot_dose_trim([tmp_path], [tmp_path])
