"""The interpolation audit's plots, from its points.tsv (one row per point
compared: cell, kind, class, arc, table, temperature, region, error, the
kit's error).  Usage: interpolation.py POINTS.tsv OUTDIR T0 T1.

Writes hist_class.png and hist_kind.png (the error's histogram per arc
class and per cell kind, by region), bands.png (the error's band against
temperature for every arc and table) and kit.png (LITHE's and the kit's
prediction error against temperature).  Errors in percent."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CLASSES = ["rise delay", "fall delay", "rise transition", "fall transition",
           "setup", "hold", "pulse width"]
KINDS = ["isolation", "always-on buffer/inverter", "latch", "other"]
REGIONS = ["interpolated", "extrapolated below", "extrapolated above",
           "models extrapolated"]
COLOURS = {"interpolated": "tab:green", "extrapolated below": "tab:blue",
           "extrapolated above": "tab:orange", "models extrapolated": "tab:red"}
TABLE_COLOURS = {"cell_rise": "tab:red", "cell_fall": "tab:blue",
                 "rise_transition": "tab:orange", "fall_transition": "tab:cyan",
                 "rise_constraint": "tab:purple", "fall_constraint": "tab:green"}
# no time stamp in the files: the same points give the same bytes
META = {"Software": None}


def read(path):
    """Every row of points.tsv; the corners' rows hold the kit's error
    alone (error empty)."""
    rows = []
    with open(path, newline="") as f:
        for r in csv.DictReader(f, delimiter="\t"):
            rows.append(r)
    if not any(r["error"] != "" for r in rows):
        sys.exit("interpolation.py: %s holds no point off the corners" % path)
    return rows


def histograms(rows, key, order, path, title):
    groups = [g for g in order if any(r[key] == g for r in rows)]
    groups += sorted({r[key] for r in rows} - set(groups))
    n = len(groups)
    cols = min(4, n)
    nrows = (n + cols - 1) // cols
    fig, axes = plt.subplots(nrows, cols, figsize=(3.4 * cols, 2.9 * nrows),
                             squeeze=False)
    rows = [r for r in rows if r["error"] != ""]
    values = {}
    for r in rows:
        values.setdefault((r[key], r["region"]), []).append(float(r["error"]) * 100)
    for ax, g in zip(axes.flat, groups):
        data, labels, colours = [], [], []
        for reg in REGIONS:
            v = np.array(values.get((g, reg), []))
            if v.size:
                data.append(v)
                labels.append("%s (%d)" % (reg, v.size))
                colours.append(COLOURS[reg])
        # the axis spans the middle 99% of the errors; the few beyond it
        # are counted into its end bins, and the title says how many
        every = np.concatenate(data)
        lo, hi = np.percentile(every, [0.5, 99.5])
        if hi - lo < 1e-9:
            lo, hi = lo - 0.5, hi + 0.5
        beyond = int(np.sum((every < lo) | (every > hi)))
        ax.hist([np.clip(d, lo, hi) for d in data], bins=np.linspace(lo, hi, 41),
                stacked=True, color=colours, label=labels)
        ax.axvline(0, color="k", lw=0.6)
        ax.set_title("%s\n%d beyond %.3g .. %.3g%%, in the end bins" % (g, beyond, lo, hi)
                     if beyond else g, fontsize=8)
        ax.set_xlabel("error (%)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    for ax in axes.flat[n:]:
        ax.axis("off")
    fig.suptitle(title + ": (predicted - direct) / max(|direct|, floor); below zero under-guardbands",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=72, metadata=META)
    plt.close(fig)


def models_from(rows):
    """The lowest temperature of the points where the models are
    extrapolated, or None."""
    ts = [float(r["temp"]) for r in rows if r["region"] == "models extrapolated"]
    return min(ts) if ts else None


def shade(ax, start):
    if start is not None:
        ax.axvspan(start, max(start, ax.get_xlim()[1]), color="0.9", zorder=0)


def bands(rows, path, t0, t1):
    arcs = {}
    for r in rows:
        if r["error"] == "":
            continue
        tabs = arcs.setdefault((r["cell"], r["arc"], r["when"]), {})
        band = tabs.setdefault(r["table"], {t0: [0.0, 0.0], t1: [0.0, 0.0]})
        t = float(r["temp"])
        e = float(r["error"]) * 100
        lo, hi = band.get(t, [e, e])
        band[t] = [min(lo, e), max(hi, e)]
    start = models_from(rows)
    n = len(arcs)
    cols = min(4, n)
    nrows = (n + cols - 1) // cols
    fig, axes = plt.subplots(nrows, cols, figsize=(3.2 * cols, 2.4 * nrows),
                             squeeze=False)
    for ax, ((cell, arc, when), tabs) in zip(axes.flat, arcs.items()):
        for tab, band in tabs.items():
            ts = sorted(band)
            ax.fill_between(ts, [band[t][0] for t in ts], [band[t][1] for t in ts],
                            alpha=0.35, color=TABLE_COLOURS.get(tab, "gray"),
                            label=tab, lw=0)
        ax.axhline(0, color="k", lw=0.5)
        shade(ax, start)
        ax.set_title("%s %s%s" % (cell.replace("sky130_fd_sc_hd__", ""), arc,
                                   " when " + when if when else ""), fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    for ax in axes.flat[n:]:
        ax.axis("off")
    fig.suptitle("error (%%) against temperature (C), the band over every entry; "
                 "corners %g and %g C; grey: models extrapolated" % (t0, t1), fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=72, metadata=META)
    plt.close(fig)


def kit(rows, path, t0, t1):
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for col, name, colour in (("error", "LITHE's corners", "tab:blue"),
                              ("kit_error", "the kit's corners", "tab:orange")):
        band = {}
        for r in rows:
            if r[col] == "":
                continue
            t = float(r["temp"])
            e = float(r[col]) * 100
            lo, hi = band.get(t, [e, e])
            band[t] = [min(lo, e), max(hi, e)]
        if col == "error":
            band[t0] = [0.0, 0.0]
            band[t1] = [0.0, 0.0]
        if not band:
            continue
        ts = sorted(band)
        ax.fill_between(ts, [band[t][0] for t in ts], [band[t][1] for t in ts],
                        alpha=0.35, color=colour, label=name, lw=0)
    ax.axhline(0, color="k", lw=0.5)
    shade(ax, models_from(rows))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("error (%)")
    ax.set_title("linear prediction from %g and %g C against LITHE's direct runs" % (t0, t1),
                 fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=72, metadata=META)
    plt.close(fig)


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: interpolation.py POINTS.tsv OUTDIR T0 T1")
    rows = read(argv[1])
    out = argv[2]
    t0, t1 = float(argv[3]), float(argv[4])
    histograms(rows, "class", CLASSES, out + "/hist_class.png", "per arc class")
    histograms(rows, "kind", KINDS, out + "/hist_kind.png", "per cell kind")
    bands(rows, out + "/bands.png", t0, t1)
    kit(rows, out + "/kit.png", t0, t1)


if __name__ == "__main__":
    main(sys.argv)
