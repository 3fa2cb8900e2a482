import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from jacora import spice  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
RATIO_ROWS = {                      # row, label
    "qcrit_ratio": "transistors, strike on q",
    "qcrit_ratio_nq": "transistors, strike on nq",
    "model_ratio_q": "model, strike on q",
    "model_ratio_nq": "model, strike on nq",
}
RATIO_LIMIT = 1.3
DPI = 110


class FigureError(ValueError):
    pass


def row_values(path):
    """Figure of every row at every corner from a signoff values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise FigureError(f"{path}: unreadable record {record}") from None
    return values


def ratio_plot(values, output):
    rows = [row for row in RATIO_ROWS if row in values]
    if "qcrit_ratio" not in rows:
        raise FigureError("the run has no qcrit_ratio row")
    figure, axes = plt.subplots(figsize=(6.0, 3.0))
    width = 0.8 / len(rows)
    for index, row in enumerate(rows):
        missing = [corner for corner in CORNERS if corner not in values[row]]
        if missing:
            raise FigureError(f"{row} has no figure at {', '.join(missing)}")
        positions = [corner + (index - (len(rows) - 1) / 2) * width for corner in range(len(CORNERS))]
        axes.bar(positions, [values[row][corner] for corner in CORNERS], width, label=RATIO_ROWS[row])
    axes.axhline(RATIO_LIMIT, color="black", linewidth=1, linestyle="--", label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("Qcrit ratio")
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.set_ylim(0, 1.25 * max(max(values[row].values()) for row in rows))
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def butterfly_plot(folder, output):
    forced, read = spice.read_table(folder / "snm_forward.dat", ["v(xdut.q)", "v(xdut.nq)"])
    back_forced, back_read = spice.read_table(folder / "snm_backward.dat", ["v(xmirror.nq)", "v(xmirror.q)"])
    figure, axes = plt.subplots(figsize=(3.4, 3.4))
    axes.plot(forced, read, label="nq against q")
    axes.plot(back_read, back_forced, label="q against nq")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("nq (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


WAVE_PANELS = [
    ("clock and lines", ["v(clk)", "v(wwl)", "v(cd)", "v(rwl)", "v(sae)"]),
    ("latch and plates", ["v(xdut.q)", "v(xdut.nq)", "v(xdut.qc)", "v(xdut.nqc)"]),
    ("read bitlines", ["v(rbl)", "v(rblb)"]),
    ("output", ["v(q)"]),
]


def write_read_plot(path, output):
    names = ["time"] + [name for _, group in WAVE_PANELS for name in group]
    columns = dict(zip(names, spice.read_table(path, names)))
    time_ns = columns["time"] * 1e9
    figure, panels = plt.subplots(len(WAVE_PANELS), 1, sharex=True, figsize=(6.0, 5.5))
    for axes, (title, group) in zip(panels, WAVE_PANELS):
        for name in group:
            axes.plot(time_ns, columns[name], linewidth=1, label=name[2:-1])
        axes.set_ylabel("V")
        axes.set_title(title, fontsize=8, loc="left")
        axes.legend(fontsize=6, loc="right", ncol=len(group))
    panels[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m jacora.figures SIGNOFF_OUTPUT_FOLDER DOC_FOLDER")
    run, doc = Path(argv[1]), Path(argv[2])
    try:
        ratio_plot(row_values(run / "spec" / "values.csv"), doc / "qcrit_ratio.png")
        butterfly_plot(run / "spec" / "snm" / "tt", doc / "snm_butterfly.png")
        write_read_plot(run / "spec" / "read_margin" / "tt" / "read_margin.dat", doc / "write_read.png")
    except (OSError, ValueError) as error:
        sys.exit(f"figures: {error}")


if __name__ == "__main__":
    main(sys.argv)
