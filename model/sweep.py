import argparse
import json
import os
import sys

CORNERS = ("tt", "ss", "ff")
ROWS = {1e6: 1.0, 1e7: 0.4}  # the specification's jitter tolerance rows, UIpp


def read(path):
    """Frequencies and tolerances of one corner's jitter run, in ascending frequency."""
    if not os.path.isfile(path):
        raise ValueError("jitter run %s is missing" % path)
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except json.JSONDecodeError as problem:
        raise ValueError("jitter run %s is not valid JSON: %s" % (path, problem))
    if not isinstance(tree, dict) or not tree.get("lock") or not isinstance(tree.get("sweeps"), list) \
            or not tree["sweeps"]:
        raise ValueError("jitter run %s holds no locked sweep" % path)
    points = []
    for sweep in tree["sweeps"]:
        try:
            hz, uipp, limit = float(sweep["hz"]), float(sweep["jtol_uipp"]), bool(sweep["at_limit"])
        except (KeyError, TypeError, ValueError):
            raise ValueError("jitter run %s: a sweep lacks its frequency, tolerance or limit flag" % path)
        if hz <= 0 or uipp < 0:
            raise ValueError("jitter run %s: %g UIpp at %g Hz" % (path, uipp, hz))
        points.append((hz, uipp, limit))
    return sorted(points)


def table(curves):
    """Markdown table, a row per frequency and a column per corner, in UIpp.

    A tolerance that reached the top of the search reads "at least".
    """
    frequencies = sorted({hz for points in curves.values() for hz, _, _ in points})
    lines = ["| Frequency | " + " | ".join(curves) + " |", "|---" * (len(curves) + 1) + "|"]
    for hz in frequencies:
        cells = []
        for points in curves.values():
            found = [(uipp, limit) for point_hz, uipp, limit in points if point_hz == hz]
            cells.append("" if not found else ("at least %.2f" if found[0][1] else "%.2f") % found[0][0])
        lines.append("| %g MHz | %s |" % (hz / 1e6, " | ".join(cells)))
    return "\n".join(lines)


def plot(curves, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib import ticker

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, points in curves.items():
        axes.plot([hz / 1e6 for hz, _, _ in points], [uipp for _, uipp, _ in points], marker="o", label=corner)
    axes.plot([hz / 1e6 for hz in ROWS], list(ROWS.values()), linestyle="none", marker="x", color="black",
              markersize=9, label="required")
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: "%g" % value))
        axis.set_minor_formatter(ticker.NullFormatter())
    axes.set_yticks([0.2, 0.5, 1, 2, 5, 10])
    axes.set_xlabel("jitter frequency (MHz)")
    axes.set_ylabel("tolerated jitter (UIpp)")
    axes.set_title(label, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter tolerance curves of the jitter runs of each corner")
    parser.add_argument("folder", help="folder holding jtol_<corner>.json")
    parser.add_argument("png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--label", default="model with rx_logic, long channel, 1e-12 eye")
    args = parser.parse_args(argv)
    try:
        curves = {}
        for corner in args.corners.split(","):
            curves[corner] = read(os.path.join(args.folder, "jtol_%s.json" % corner))
        text = table(curves)
        plot(curves, args.png, args.label)
    except ValueError as problem:
        print("sweep: error: %s" % problem, file=sys.stderr)
        return 1
    with open(os.path.join(args.folder, "jtol_table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
