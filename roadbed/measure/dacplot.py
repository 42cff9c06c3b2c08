# ============================================================================
# dacplot.py    DNL and INL over code for the dac6 datasheet
# ============================================================================
"""Usage: python -m roadbed.measure.dacplot FOLDER OUTPUT.png [--dnl-limit 0.5] [--inl-limit 1.0] [--title T]

FOLDER is the static bench folder of a mismatch run, such as
build/signoff/dac6.sim.static/spec/static. Its tt folder (tt or tt_vdd_V)
and every sample folder (*_sample_SEED) hold linearity.dat, written by the
static bench's post. The plot shows tt and the worst sample, the one whose
DNL or INL comes nearest its limit, or furthest past it. It also prints the
sigma of the DNL at the major carries (codes 8, 16, ... 56) over the samples.
"""

import argparse
import math
import sys
from pathlib import Path

from ..errors import RoadbedError
from .posts import reading

COLUMNS = ("code", "iout", "dnl", "inl")


class PlotError(RoadbedError):
    """A run folder or data file that the plot cannot use."""


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def read_linearity(path):
    """{column: [values]} of one linearity.dat, read as the static post reads its own tables."""
    data = reading.read_table(Path(path), COLUMNS[0], COLUMNS[1:])
    if len(data["code"]) < 2:
        raise PlotError(f"{path} holds fewer than two codes")
    return data


def score(data, dnl_limit, inl_limit):
    """How near a run comes to its limits: the larger of max|DNL| / dnl_limit and max|INL| / inl_limit."""
    return max(max(abs(value) for value in data["dnl"]) / dnl_limit,
               max(abs(value) for value in data["inl"]) / inl_limit)


def worst(runs, dnl_limit, inl_limit):
    """The name of the run with the highest score; the first of equal ones."""
    if not runs:
        raise PlotError("there is no sample run to pick the worst from")
    names = sorted(runs)
    return max(names, key=lambda name: (score(runs[name], dnl_limit, inl_limit), -names.index(name)))


def carry_sigma(runs, step=8):
    """Sample standard deviation of the DNL at the major carries (codes step, 2 step, ...) of every run, and their count."""
    values = [data["dnl"][code] for data in runs.values() for code in range(step, len(data["dnl"]), step)]
    if len(values) < 2:
        raise PlotError(f"{len(values)} carry codes found; the spread needs at least 2")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), len(values)


def folders(folder):
    """The tt run folder and the sample folders of a static bench folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder} is not a folder")
    typical = [path for path in folder.iterdir() if path.name == "tt" or path.name.startswith("tt_vdd_")]
    typical = [path for path in typical if "_sample_" not in path.name]
    if len(typical) != 1:
        raise PlotError(f"{folder} holds {len(typical)} tt run folders, not one")
    samples = sorted(path for path in folder.iterdir() if "_sample_" in path.name)
    if not samples:
        raise PlotError(f"{folder} holds no sample folder")
    return typical[0], samples


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(folder, output, dnl_limit, inl_limit, title="dac6, end-point LSB"):
    """Writes the PNG; returns the name of the worst sample and the carry DNL sigma with its count."""
    typical, samples = folders(folder)
    runs = {path.name: read_linearity(path / "linearity.dat") for path in samples}
    chosen = worst(runs, dnl_limit, inl_limit)
    carries = carry_sigma(runs)
    shown = {f"tt, no mismatch": read_linearity(typical / "linearity.dat"),
             f"worst of {len(runs)} samples ({chosen.rsplit('_', 1)[1]})": runs[chosen]}

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for label, data in shown.items():
        upper.step(data["code"], data["dnl"], where="mid", label=label)
        lower.plot(data["code"], data["inl"], marker=".", markersize=3, label=label)
    for axes, limit, name in ((upper, dnl_limit, "DNL (LSB)"), (lower, inl_limit, "INL (LSB)")):
        axes.axhline(limit, color="k", linewidth=0.5)
        axes.axhline(-limit, color="k", linewidth=0.5)
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.3)
    lower.set_xlabel("code")
    upper.legend(fontsize=8)
    upper.set_title(title)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90, metadata={"Software": None})
    pyplot.close(figure)
    return chosen, carries


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m roadbed.measure.dacplot", description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--dnl-limit", type=float, default=0.5)
    parser.add_argument("--inl-limit", type=float, default=1.0)
    parser.add_argument("--title", default="dac6, end-point LSB")
    args = parser.parse_args(argv)
    if not (args.dnl_limit > 0 and args.inl_limit > 0):
        print("dacplot: the limits must be positive", file=sys.stderr)
        return 1
    try:
        chosen, (sigma, count) = plot(args.folder, args.output, args.dnl_limit, args.inl_limit, args.title)
    except RoadbedError as fault:
        print(f"dacplot: {fault}", file=sys.stderr)
        return 1
    print(f"dacplot: wrote {args.output}; worst sample {chosen}")
    print(f"dacplot: DNL at the major carries has a sigma of {sigma:.4f} LSB over {count} carries")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
