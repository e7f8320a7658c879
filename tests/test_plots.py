import json

import pytest

from tick import plots

from test_model import flat

# the flat set of the model's tests, with 1 fA discharging the hold
PARAMETERS = flat(leakage=[1e-15, 0.0, 0.0])

LOGS = {
    "tempco": "code = 14\nperiod_0c_ms = 10.07\nperiod_27c_ms = 10.09\nperiod_50c_ms = 10.11\nperiod_70c_ms = 10.02\n",
    "line": "code = 14\nperiod_low_ms = 10.06\nperiod_high_ms = 10.09\n",
    "trim": "trim_clamped = 0\ncode = 14\ncentre_period_ms = 9.898\nperiod_ms = 10.094\n",
    "hold": "code = 25\nopening_ms = 43.9\nperiod_first_ms = 9.8928\nperiod_last_ms = 9.8805\n",
}


def signoff_run(folder, logs=LOGS):
    for corner in plots.CORNERS:
        for bench, text in logs.items():
            if bench == "hold" and corner != plots.HOLD_CORNER:
                continue
            log = folder / "spec" / bench / corner / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(text)
    return folder


def model_runs(folder, parameters=PARAMETERS):
    for corner in plots.CORNERS:
        path = folder / corner / "spec" / "model" / corner / "model_parameters.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(parameters))
    return folder


def test_bench_figures(tmp_path):
    signoff_run(tmp_path)
    figures = plots.bench_figures(tmp_path, "trim", "slow", ["code", "period_ms"])
    assert figures == {"code": 14.0, "period_ms": 10.094}


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.bench_figures(tmp_path, "trim", "slow", ["code"])


def test_garbled_figure_fails(tmp_path):
    signoff_run(tmp_path, {**LOGS, "line": "code = 14\nperiod_low_ms = 1O.06\nperiod_high_ms = 10.09\n"})
    with pytest.raises(plots.PlotError):
        plots.load(model_runs(tmp_path / "model"), tmp_path)


def test_missing_figure_fails(tmp_path):
    signoff_run(tmp_path, {**LOGS, "trim": "code = 14\nperiod_ms = 10.094\n"})
    with pytest.raises(plots.PlotError):
        plots.load(model_runs(tmp_path / "model"), tmp_path)


def test_parameters_file_must_be_single(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.parameters_file(tmp_path, "slow")
    model_runs(tmp_path)
    extra = tmp_path / "slow" / "again" / "model_parameters.json"
    extra.parent.mkdir()
    extra.write_text(json.dumps(PARAMETERS))
    with pytest.raises(plots.PlotError):
        plots.parameters_file(tmp_path, "slow")


def test_garbled_parameters_fail(tmp_path):
    signoff_run(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.load(model_runs(tmp_path / "model", {**PARAMETERS, "c0_over_cu": "37.6"}), tmp_path)


def test_load_keeps_corner_conditions(tmp_path):
    corners = plots.load(model_runs(tmp_path / "model"), signoff_run(tmp_path))
    assert [(corner.name, corner.temp, corner.vdd) for corner in corners] == [
        ("slow", 0.0, 1.08), ("typical", 27.0, 1.2), ("fast", 70.0, 1.32)]
    assert corners[2].hold["period_last_ms"] == 9.8805
    assert corners[0].hold == {}


def test_model_period_in_ms(tmp_path):
    corners = plots.load(model_runs(tmp_path / "model"), signoff_run(tmp_path))
    expected = 1e3 * 4 * 0.75e-12 / (10.778e-9 / 32)
    assert plots.period_ms(corners[1], 13, 27.0, 1.2) == pytest.approx(expected, rel=1e-3)

    # leakage discharges the hold, so the period grows across it
    assert plots.period_ms(corners[1], 13, 27.0, 1.2, 0.25) > plots.period_ms(corners[1], 13, 27.0, 1.2)


def test_draw_writes_four_plots(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = plots.load(model_runs(tmp_path / "model"), signoff_run(tmp_path))
    plots.draw(corners, tmp_path / "out", pyplot)
    names = sorted(path.name for path in (tmp_path / "out").glob("*.png"))
    assert names == ["hold_drift.png", "period_code.png", "period_supply.png", "period_temperature.png"]
