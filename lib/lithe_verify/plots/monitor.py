"""The monitor's growth plot, from its growth.tsv (temperature, series,
growth as a fraction).  Usage: monitor.py GROWTH.tsv OUT.png FROM EXTRAP.

The ring's period and each path's delay per input edge against
temperature, as growth from FROM C in percent: transistor level solid,
OpenSTA dashed; the models' extrapolation (EXTRAP C and above) shaded."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# no time stamp in the file: the same figures give the same bytes
META = {"Software": None}


def main():
    path, out, t_from, t_ext = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
    series = {}
    with open(path, newline="") as f:
        for row in csv.DictReader(f, delimiter="\t"):
            series.setdefault(row["series"], []).append(
                (float(row["temperature"]), 100.0 * float(row["growth"])))
    if not series:
        sys.exit("monitor.py: no rows in " + path)
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    colours = {}
    palette = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]
    t_max = max(t for pts in series.values() for t, _ in pts)
    if t_max >= t_ext:
        ax.axvspan(t_ext, t_max, color="0.92", label="models extrapolated")
    for name in sorted(series):
        pts = sorted(series[name])
        t = np.array([p[0] for p in pts])
        g = np.array([p[1] for p in pts])
        base = name.split(" (")[0]
        if name.startswith("ring"):
            ax.plot(t, g, color="black", linewidth=2.5, marker="o", markersize=3, label=name)
            continue
        if base not in colours:
            colours[base] = palette[len(colours) % len(palette)]
        style = "--" if "OpenSTA" in name else "-"
        ax.plot(t, g, style, color=colours[base], marker="." if style == "-" else None, label=name)
    ax.axhline(0.0, color="0.5", linewidth=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("growth from %g C (%%)" % t_from)
    ax.set_title("Ring oscillator against the timed paths: delay growth with temperature")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    fig.savefig(out, metadata=META)


if __name__ == "__main__":
    main()
