"""Error histograms."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

BINS = 24
STYLES = ("-", "--", "-.", ":")


class HistogramError(RuntimeError):
    """A histogram whose counts do not hold every case."""


def histogram_counts(errors, bins=BINS):
    """Bin edges and {method: counts} over one set of edges that spans every method's errors; each method's counts
    add up to its number of errors."""
    everything = [error for values in errors.values() for error in values]
    if not everything:
        raise HistogramError("no error to draw")
    edges = np.histogram_bin_edges(everything, bins=bins)
    counts = {}
    for method, values in errors.items():
        counts[method] = np.histogram(values, bins=edges)[0]
        if int(counts[method].sum()) != len(values):
            raise HistogramError(f"{method}: {int(counts[method].sum())} counts for {len(values)} errors")
    return edges, counts


def draw_histograms(path, title, panels, bins=BINS):
    """One figure with a panel for each quantity, every method's errors in each; panels maps a quantity to
    {method: errors}. Returns {quantity: {method: counts}}."""
    figure, axes = plt.subplots(2, (len(panels) + 1) // 2, figsize=(12, 8), squeeze=False)
    found = {}
    for axis, (quantity, errors) in zip(axes.flat, panels.items()):
        edges, counts = histogram_counts(errors, bins)

        # Dash every other method, because prima's counts lie on dmp_ceff_elmore's
        for k, (method, values) in enumerate(counts.items()):
            axis.stairs(values, edges, label=method, linestyle=STYLES[k % len(STYLES)], linewidth=1.5)
        axis.set_title(quantity.replace("_", " "))
        axis.set_xlabel("error (%)")
        axis.set_ylabel("cases")
        axis.legend(fontsize="small")
        found[quantity] = counts
    for axis in list(axes.flat)[len(panels):]:
        axis.set_visible(False)
    figure.suptitle(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return found


def write_histograms(rows, folder):
    """A PNG for each corner, driver and layer of the comparison's rows; returns {path: {quantity: {method: counts}}}."""
    from ixlo.report.compare import METHODS, QUANTITIES, groups

    written = {}
    for (corner, cell, layer), chosen in groups(rows, ("corner", "driver", "layer")).items():
        panels = {}
        for quantity in QUANTITIES:
            picked = [row for row in chosen if row["quantity"] == quantity]
            panels[quantity] = {method: [float(row[f"{method}_error_pct"]) for row in picked] for method in METHODS}
        path = folder / f"{corner}_{cell}_{layer}.png"
        written[path] = draw_histograms(path, f"{cell} on {layer} at {corner}: error against ngspice", panels)
    return written
