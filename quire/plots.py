"""PNG plots of butterflies, Monte Carlo spreads and layouts."""

import math
from pathlib import Path

import numpy as np

from quire.pdk import QuireError


def _figure(width=6.0, height=6.0):
    # The Agg canvas is attached directly, so that no pyplot state or display backend is involved.
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(width, height), dpi=100)
    FigureCanvasAgg(figure)
    return figure


def _save(figure, path):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, format="png")
    except OSError as error:
        raise QuireError(f"can't write {path}: {error.strerror or error}") from None
    return path


def _curve(label, x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise QuireError(f"curve {label}: x and y are not two arrays of one length")
    if len(x) < 2:
        raise QuireError(f"curve {label}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise QuireError(f"curve {label}: holds a value that is not finite")
    return x, y


def butterfly_png(path, curves, squares, title, vdd=None):
    """Draw butterfly curves and their largest squares, in V, on equal axes from 0 to VDD.

    curves holds (label, x, y) or (label, x, y, colour) with x = q and y = qb; squares holds
    (x, y, side, label) with (x, y) the lower-left corner. VDD is the largest curve value unless given.
    """
    from matplotlib.patches import Rectangle

    if not curves:
        raise QuireError("a butterfly plot needs at least one curve")
    colours_given = [curve[3] if len(curve) > 3 else None for curve in curves]
    checked = [(label, *_curve(label, x, y)) for label, x, y, *_ in curves]
    if vdd is None:
        vdd = max(max(np.max(x), np.max(y)) for _, x, y in checked)
    if not (math.isfinite(vdd) and vdd > 0):
        raise QuireError(f"VDD {vdd} V is not a positive number")

    figure = _figure()
    axes = figure.add_subplot()
    for (label, x, y), colour in zip(checked, colours_given):
        axes.plot(x, y, label=label, color=colour)

    # Largest squares
    colours = ("tab:red", "tab:green", "tab:purple", "tab:brown")
    for index, square in enumerate(squares):
        try:
            x, y, side, label = square
            x, y, side = float(x), float(y), float(side)
        except (TypeError, ValueError):
            raise QuireError(f"square {index + 1} is not (x, y, side, label)") from None
        if not all(math.isfinite(value) for value in (x, y, side)) or side < 0:
            raise QuireError(f"square {label}: corner ({x}, {y}) or side {side} is not usable")
        colour = colours[index % len(colours)]
        axes.add_patch(Rectangle((x, y), side, side, fill=False, edgecolor=colour, linewidth=1.5,
                                 label=f"{label}, {side * 1e3:.1f} mV"))

    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize="small")
    return _save(figure, path)


def histogram_png(path, values, mean, sigma, limit, limit_label, title, xlabel, sigmas=4, unit="mV"):
    """Histogram of Monte Carlo samples with the mean, mean +- sigmas x sigma and one or more limit lines."""
    from matplotlib.ticker import MaxNLocator

    values = np.asarray(values, dtype=float)
    try:
        limits = np.atleast_1d(np.asarray(limit, dtype=float))
    except (TypeError, ValueError):
        raise QuireError(f"limit {limit!r} is not a number or a list of numbers") from None
    if values.ndim != 1 or len(values) < 2:
        raise QuireError("a histogram needs at least two samples")
    if limits.ndim != 1 or len(limits) < 1:
        raise QuireError("a histogram needs at least one limit")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(limits))
            and all(math.isfinite(value) for value in (mean, sigma))):
        raise QuireError("a histogram value is not finite")

    figure = _figure(7.0, 4.5)
    axes = figure.add_subplot()
    axes.hist(values, bins=min(30, max(5, len(values) // 4)), color="tab:blue", alpha=0.7,
              label=f"{len(values)} samples")
    axes.axvline(mean, color="black", linewidth=1.5, label=f"mean {mean:.1f} {unit}")
    low, high = mean - sigmas * sigma, mean + sigmas * sigma
    axes.axvline(low, color="black", linestyle="--", linewidth=1,
                 label=f"mean \u2212 {sigmas}\u03c3 {low:.1f} {unit}")
    axes.axvline(high, color="black", linestyle=":", linewidth=1,
                 label=f"mean + {sigmas}\u03c3 {high:.1f} {unit}")

    # Limits, one legend entry
    if len(limits) == 2 and limits[0] == -limits[1]:
        written = f"\u00b1{abs(limits[0]):g}"
    else:
        written = ", ".join(f"{value:g}" for value in limits)
    for index, value in enumerate(limits):
        axes.axvline(value, color="tab:red", linewidth=1.5,
                     label=f"{limit_label} {written} {unit}" if index == 0 else None)

    least = min(low, np.min(values), np.min(limits))
    greatest = max(high, np.max(values), np.max(limits))
    span = greatest - least
    margin = 0.05 * span if span > 0 else 1.0
    axes.set_xlim(least - margin, greatest + margin)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(title)
    axes.legend(loc="upper left", fontsize="small")
    return _save(figure, path)


def layout_png(gds, png, size=(640, 400)):
    """A KLayout screenshot of a GDS file in the kit's layer colours, every level of hierarchy shown."""
    import klayout.lay as lay

    from quire import pdk

    gds = Path(gds)
    if not gds.is_file():
        raise QuireError(f"no layout {gds}; run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk.tech_dir() / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)
    return Path(png)


def _finish(figure, axes, path, title, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best", fontsize="small")
    return _save(figure, path)


def traces_png(path, time, traces, title, marks=(), xlabel="time (ns)", ylabel="V"):
    """Waveforms against time, traces holding (label, values), with vertical marks of (time, label)."""
    time = np.asarray(time, dtype=float)
    if not traces:
        raise QuireError("a waveform plot needs at least one trace")
    checked = [(label, *_curve(label, time, values)) for label, values in traces]
    figure = _figure(7.0, 4.5)
    axes = figure.add_subplot()
    for label, x, y in checked:
        axes.plot(x, y, label=label)
    for at, label in marks:
        if not math.isfinite(float(at)):
            raise QuireError(f"mark {label} is not at a finite time")
        axes.axvline(float(at), color="black", linestyle="--", linewidth=1, label=label)
    return _finish(figure, axes, path, title, xlabel, ylabel)


def _spread(label, x, mean, low, high):
    x, mean, low, high = (np.asarray(values, dtype=float) for values in (x, mean, low, high))
    if not (x.ndim == 1 and len(x) == len(mean) == len(low) == len(high) >= 1) \
            or not all(np.all(np.isfinite(values)) for values in (x, mean, low, high)):
        raise QuireError(f"series {label}: x, mean, low and high are not finite arrays of one length")
    return x, mean, low, high


def spread_png(path, series, limits, title, xlabel, ylabel, band=None, log_x=True):
    """Mean with a low-to-high bar at each x, one series per (label, x, mean, low, high), limit lines,
    and one further series as a shaded band behind them."""
    if not series:
        raise QuireError("a spread plot needs at least one series")
    figure = _figure(7.0, 4.5)
    axes = figure.add_subplot()
    if band is not None:
        label, *values = band
        x, mean, low, high = _spread(label, *values)
        axes.fill_between(x, low, high, color="tab:gray", alpha=0.25, label=f"{label}, low to high")
        axes.plot(x, mean, color="tab:gray", label=f"{label}, mean")
    for label, *values in series:
        x, mean, low, high = _spread(label, *values)
        axes.errorbar(x, mean, yerr=[mean - low, high - mean], marker="o", capsize=4, label=label)
    for value in limits:
        axes.axhline(float(value), color="tab:red", linewidth=1.5)
    if log_x:
        axes.set_xscale("log")
    return _finish(figure, axes, path, title, xlabel, ylabel)
