"""Datasheet curves: the model at each corner, with the whole-timer points of a signoff run.

Generates doc/period_temperature.png, doc/period_supply.png, doc/period_code.png and
doc/hold_drift.png (make datasheet-plots).
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from tick import model

CORNERS = {"slow": (0.0, 1.08), "typical": (27.0, 1.2), "fast": (70.0, 1.32)}
COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}
HOLD_CORNER = "fast"


class PlotError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    parameters: dict
    tempco: dict
    line: dict
    trim: dict
    hold: dict


def parameters_file(folder, corner):
    """The one model_parameters.json that the model bench left for a corner under folder."""
    found = sorted((Path(folder) / corner).glob("**/model_parameters.json"))
    if len(found) != 1:
        raise PlotError(f"{len(found)} model parameter files for {corner} under {folder}")
    return found[0]


def bench_figures(signoff, bench, corner, names):
    """Figures printed by one command bench run of a signoff run folder (build/signoff/NAME)."""
    log = Path(signoff) / "spec" / bench / corner / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error}") from error
    try:
        return model.read_figures(text, names)
    except model.ModelError as error:
        raise PlotError(f"{log}: {error}") from error


def load(model_folder, signoff):
    corners = []
    for name, (temp, vdd) in CORNERS.items():
        try:
            parameters = model.read_parameters(parameters_file(model_folder, name))
        except model.ModelError as error:
            raise PlotError(str(error)) from error
        tempco = bench_figures(signoff, "tempco", name, ["code", "period_0c_ms", "period_27c_ms", "period_50c_ms",
                                                          "period_70c_ms"])
        line = bench_figures(signoff, "line", name, ["code", "period_low_ms", "period_high_ms"])
        trim = bench_figures(signoff, "trim", name, ["code", "centre_period_ms", "period_ms"])
        hold = (bench_figures(signoff, "hold", name, ["code", "opening_ms", "period_first_ms", "period_last_ms"])
                if name == HOLD_CORNER else {})
        corners.append(Corner(name, temp, vdd, parameters, tempco, line, trim, hold))
    return corners


def period_ms(corner, code, temp, vdd, hold_time=0.0):
    return 1e3 * model.tick_period(corner.parameters, int(code), temp, vdd, hold_time)


def _axes(pyplot, xlabel, ylabel):
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def _save(figure, axes, path):
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(path)


def draw(corners, out, pyplot):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # period against temperature at each corner's supply and its trimmed code
    figure, axes = _axes(pyplot, "temperature (C)", "tick period (ms)")
    temps = [float(temp) for temp in range(0, 71, 5)]
    for corner in corners:
        code = corner.tempco["code"]
        axes.plot(temps, [period_ms(corner, code, temp, corner.vdd) for temp in temps], color=COLOURS[corner.name],
                  label=f"{corner.name}, {corner.vdd:g} V, code {code:g}, model")
        points = [(temp, corner.tempco[f"period_{temp}c_ms"]) for temp in (0, 27, 50, 70)]
        axes.plot(*zip(*points), "o", color=COLOURS[corner.name], markersize=4)
    axes.plot([], [], "o", color="grey", markersize=4, label="transistors, extracted core")
    _save(figure, axes, out / "period_temperature.png")

    # period against supply at each corner's temperature
    figure, axes = _axes(pyplot, "supply through 10 kohm (V)", "tick period (ms)")
    supplies = [round(1.08 + 0.02 * step, 2) for step in range(13)]
    for corner in corners:
        code = corner.line["code"]
        axes.plot(supplies, [period_ms(corner, code, corner.temp, vdd) for vdd in supplies],
                  color=COLOURS[corner.name], label=f"{corner.name}, {corner.temp:g} C, code {code:g}, model")
        axes.plot([1.08, 1.32], [corner.line["period_low_ms"], corner.line["period_high_ms"]], "o",
                  color=COLOURS[corner.name], markersize=4)
    axes.plot([], [], "o", color="grey", markersize=4, label="transistors, extracted core")
    _save(figure, axes, out / "period_supply.png")

    # period against trim code at 27 C and 1.2 V
    figure, axes = _axes(pyplot, "trim code", "tick period (ms)")
    codes = list(range(model.LAST_CODE + 1))
    for corner in corners:
        axes.plot(codes, [period_ms(corner, code, 27.0, 1.2) for code in codes], color=COLOURS[corner.name],
                  label=f"{corner.name} process, model")
        axes.plot([model.MEASURE_CODE, corner.trim["code"]],
                  [corner.trim["centre_period_ms"], corner.trim["period_ms"]], "o", color=COLOURS[corner.name],
                  markersize=4)
    axes.axhline(10.0, color="black", linewidth=0.6)
    axes.plot([], [], "o", color="grey", markersize=4, label="transistors, extracted core")
    _save(figure, axes, out / "period_code.png")

    # change of the period across one hold, at each corner's temperature and supply
    figure, axes = _axes(pyplot, "time after the hold opens (ms)", "period change (%)")
    times = [10.0 * step for step in range(26)]
    for corner in corners:
        code = corner.tempco["code"]
        start = period_ms(corner, code, corner.temp, corner.vdd)
        axes.plot(times, [100 * (period_ms(corner, code, corner.temp, corner.vdd, time / 1e3) / start - 1)
                          for time in times],
                  color=COLOURS[corner.name], label=f"{corner.name}, {corner.temp:g} C, {corner.vdd:g} V, model")
        if corner.hold:
            first, last = corner.hold["period_first_ms"], corner.hold["period_last_ms"]
            # the hold is 98 ring periods, 24.5 tick periods, and the bench's first and last whole
            # periods are drawn at their middles, about half a period and 23.5 periods in
            axes.plot([0.5 * first, 23.5 * first], [0.0, 100 * (last / first - 1)], "o",
                      color=COLOURS[corner.name], markersize=4, label=f"{corner.name}, transistors, extracted core")
    _save(figure, axes, out / "hold_drift.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the model bench and a signoff run")
    parser.add_argument("model", help="folder with one signoff sim of the model bench for each corner")
    parser.add_argument("signoff", help="signoff run folder of the timer configuration, build/signoff/timer")
    parser.add_argument("out", help="where the PNG files go")
    arguments = parser.parse_args(argv)
    try:
        corners = load(arguments.model, arguments.signoff)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    draw(corners, arguments.out, pyplot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
