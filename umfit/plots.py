from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .extract import group  # noqa: E402

COLOURS = {-40.0: "tab:blue", 27.0: "tab:green", 125.0: "tab:red"}
STYLES = {"short": "-", "long": "--"}


def colour(temperature):
    return COLOURS.get(temperature, "tab:gray")


def transfer_plot(path, items):
    """ID-VG of one device and corner on a log scale, both drain voltages, every geometry and temperature."""
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    first = items[0].sweep
    for item in sorted(items, key=lambda entry: (entry.sweep.geometry, entry.sweep.temperature)):
        sweep = item.sweep
        size = sweep.size_text
        for axis, current in zip(axes, (sweep.linear, sweep.saturation)):
            axis.semilogy(sweep.gate, np.abs(current), STYLES[sweep.geometry], color=colour(sweep.temperature),
                          linewidth=1, label=f"{size}, {sweep.temperature:g} C")
        if item.vth_line is not None and item.values["vth"] is not None:
            axes[0].plot(item.values["vth"], np.interp(item.values["vth"], sweep.gate, np.abs(sweep.linear)), "k|",
                         markersize=10)
        if item.slope_line is not None:
            window = sweep.gate[item.slope_line.start:item.slope_line.stop]
            axes[1].semilogy(window, 10 ** item.slope_line(window), "k-", linewidth=2.5, alpha=0.4)
    axes[0].set_title(f"VD = {first.device.linear:g} V (VTH marked)")
    axes[1].set_title(f"VD = {first.device.vdd:g} V (fitted decade shaded)")
    for axis in axes:
        axis.set_xlabel("|VG| (V)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("|ID| (A)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.suptitle(f"{first.device.model} at {first.process}")
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.12, top=0.86, wspace=0.22)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def arrhenius_plot(path, items):
    """Extrapolated leakage and slope factor against 1000/T, as in the report's Arrhenius plot."""
    figure, (leak_axis, slope_axis) = plt.subplots(1, 2, figsize=(10, 4.2))
    first = items[0].sweep
    by_geometry = {}
    for item in items:
        by_geometry.setdefault(item.sweep.geometry, []).append(item)
    for geometry, entries in sorted(by_geometry.items()):
        entries = sorted(entries, key=lambda entry: entry.sweep.temperature)
        inverse = np.array([1000.0 / (entry.sweep.temperature + 273.15) for entry in entries])
        size = entries[0].sweep.size_text
        for axis, name in ((leak_axis, "i_leak"), (slope_axis, "n")):
            values = np.array([np.nan if entry.values[name] is None else entry.values[name] for entry in entries])
            plot = axis.semilogy if name == "i_leak" else axis.plot
            plot(inverse, values, STYLES[geometry] + "o", label=size)
        simulated = np.array([np.nan if entry.values["i_zero"] is None else abs(entry.values["i_zero"])
                              for entry in entries])
        leak_axis.semilogy(inverse, simulated, "x", color="gray", label=f"{size}, simulated at VGS = 0")
    leak_axis.set_ylabel("I_leak at VGS = 0 (A)")
    slope_axis.set_ylabel("slope factor n")
    for axis in (leak_axis, slope_axis):
        axis.set_xlabel("1000/T (1/K)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"{first.device.model} at {first.process}")
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.12, top=0.86, wspace=0.22)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write_plots(folder, extractions):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    by_corner = {}
    for (name, _, process), items in group(extractions).items():
        by_corner.setdefault((name, process), []).extend(items)
    written = []
    for (name, process), items in sorted(by_corner.items()):
        for kind, draw in (("idvg", transfer_plot), ("arrhenius", arrhenius_plot)):
            path = folder / f"{kind}_{name}_{process}.png"
            draw(path, items)
            written.append(path)
    return written


CORNER_COLOURS = {"tt": "tab:green", "ff": "tab:blue", "ss": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}


def surrogate_plot(path, name, fits, checks, temperatures):
    """VTH, n and I_leak of one device against temperature: the surrogate as lines, training points as
    circles and the simulated validation points as crosses."""
    figures = (("vth", "VTH (V)", False), ("n", "slope factor n", False), ("i_leak", "I_leak at VGS = 0 (A)", True))
    geometries = sorted({fit.geometry for fit in fits}, key=lambda value: value != "short")
    figure, axes = plt.subplots(len(geometries), 3, figsize=(13, 3.6 * len(geometries)), squeeze=False)
    for row, geometry in zip(axes, geometries):
        for fit in (item for item in fits if item.geometry == geometry):
            model, colour = fit.models[name], CORNER_COLOURS.get(fit.process, "tab:gray")
            predicted = model.scalar_curves(temperatures)
            trained = sorted(fit.samples[name], key=lambda item: item.temperature)
            judged = sorted((item for item in checks if (item.device, item.geometry, item.process)
                             == (name, geometry, fit.process)), key=lambda item: item.temperature)
            for axis, (figure_name, label, logarithmic) in zip(row, figures):
                plot = axis.semilogy if logarithmic else axis.plot
                plot(temperatures, predicted[figure_name], "-", color=colour, linewidth=1, label=fit.process)
                plot([item.temperature for item in trained], [item.scalars[figure_name] for item in trained], "o",
                     color=colour, markersize=4)
                chosen = [item for item in judged if item.figure == figure_name]
                plot([item.temperature for item in chosen], [item.simulated for item in chosen], "x", color=colour,
                     markersize=6)
                axis.set_ylabel(label)
        for axis in row:
            axis.set_xlabel("temperature (C)")
            axis.grid(True, which="both", alpha=0.3)
        row[0].set_title(f"{geometry}: lines surrogate, circles trained, crosses validation", fontsize=9, loc="left")
    axes[0][2].legend(fontsize=7)
    figure.suptitle(f"sky130_fd_pr__{name}")
    figure.subplots_adjust(left=0.07, right=0.98, bottom=0.08, top=0.9, wspace=0.3, hspace=0.35)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write_surrogate_plots(folder, fits, checks, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temperatures = np.arange(-40.0, 125.5, 1.0)
    written = []
    for name in names:
        path = folder / f"surrogate_{name}.png"
        surrogate_plot(path, name, fits, checks, temperatures)
        written.append(path)
    return written


KIT_PANELS = (("delay rise", "delay fall"), ("slew rise", "slew fall"))


def kit_error_plot(path, item, corner):
    """Histograms of one cell's signed error against the kit's tables: delay and slew, rise and fall, on
    shared bins."""
    every = np.array([value for values in item.errors.values() for value in values])
    low, high = every.min(), every.max()
    # bins as wide as a 25th of the middle 90%, so that a long tail keeps the bulk resolved, at most 200
    spread = np.subtract(*np.percentile(every, [95, 5]))
    width = max(spread / 25, (high - low) / 200, 1e-3)
    bins = low + width * np.arange(int(np.ceil((high - low) / width)) + 2) - width / 2
    figure, axes = plt.subplots(2, 2, figsize=(10, 6.4), sharex=True)
    for row, kinds in zip(axes, KIT_PANELS):
        for axis, kind in zip(row, kinds):
            values = item.errors[kind]
            if values:
                axis.hist(values, bins=bins, color="tab:blue" if kind.startswith("delay") else "tab:orange")
                axis.set_title(f"{kind}: {len(values)} entries, median {item.median_signed(kind):+.2f}%", fontsize=9)
            else:
                axis.set_title(f"{kind}: no entries", fontsize=9)
            axis.axvline(0.0, color="k", linewidth=0.8)
            axis.grid(True, alpha=0.3)
        row[0].set_ylabel("entries")
    for axis in axes[1]:
        axis.set_xlabel("(umfit - kit) / kit (%)")
    figure.suptitle(f"{item.cell} at {corner}: median absolute error {item.median_abs:.2f}% over {item.count} entries")
    figure.subplots_adjust(left=0.08, right=0.98, bottom=0.1, top=0.88, wspace=0.18, hspace=0.3)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write_kit_error_plots(folder, found, corner):
    """build/plots/kit_error_CELL.png for every cell of found (report.kit_errors), CELL its short name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for item in found.values():
        path = folder / f"kit_error_{item.short}.png"
        kit_error_plot(path, item, corner)
        written.append(path)
    return written
