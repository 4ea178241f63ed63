"""Record of the residual bench over many mismatch samples: the offset left at the temperature and
supply ends after one trim at 27 C and 3.3 V, with every sample's figures and a plot."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ninecornercomp.figures import read_figures

ENDS = [("cold_low", -40, 2.2), ("cold_high", -40, 3.6), ("hot_low", 125, 2.2), ("hot_high", 125, 3.6)]
COLUMNS = ["untrimmed_offset_mv", "step_mv", "code"] + [f"residual_{name}_mv" for name, _, _ in ENDS]


class RecordError(Exception):
    pass


def sample_number(folder):
    found = re.search(r"_sample_(\d+)$", folder.name)
    if not found:
        raise RecordError(f"{folder}: not a sample's run folder")
    return int(found.group(1))


def read_samples(runs):
    """Figures of each sample's run folder under runs, by sample number. A run without a post log or
    without one of the figures is listed as failed, not dropped silently."""
    folders = sorted(runs.glob("*_sample_*"), key=sample_number)
    if not folders:
        raise RecordError(f"{runs}: no sample run folders")
    samples, failed = {}, []
    for folder in folders:
        log = folder / "post.log"
        try:
            figures = read_figures(log, RecordError)
        except RecordError:
            failed.append(sample_number(folder))
            continue
        missing = [column for column in COLUMNS if column not in figures]
        if missing:
            failed.append(sample_number(folder))
            continue
        samples[sample_number(folder)] = [figures[column] for column in COLUMNS]
    if not samples:
        raise RecordError(f"{runs}: no sample gave its figures")
    return samples, failed


def summary(samples, failed, command):
    values = np.array(list(samples.values()))
    lines = [f"# Written by python3 -m ninecornercomp.residual_record from {command}: {len(samples)} samples, "
             f"{len(failed)} without figures" + (f" (samples {', '.join(map(str, failed))})" if failed else ""),
             "figure                   mean_mv   sigma_mv  least_mv  greatest_mv"]
    for index, column in enumerate(COLUMNS):
        if column == "code":
            continue
        column_values = values[:, index]
        lines.append(f"{column:24s} {column_values.mean():8.4f} {column_values.std(ddof=1):9.4f} "
                     f"{column_values.min():9.4f} {column_values.max():11.4f}")
    codes = values[:, COLUMNS.index("code")]
    lines.append(f"codes from {int(codes.min())} to {int(codes.max())}")
    return "\n".join(lines) + "\n"


def plot(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = np.array(list(samples.values()))
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for supply, marker in ((2.2, "v"), (3.6, "^")):
        for name, temperature, end_supply in ENDS:
            if end_supply != supply:
                continue
            column = values[:, COLUMNS.index(f"residual_{name}_mv")]
            jitter = temperature + np.linspace(-4, 4, len(column)) + (3 if supply == 3.6 else -3)
            axes.plot(jitter, column, marker, markersize=3, alpha=0.6,
                      color="tab:blue" if supply == 2.2 else "tab:orange",
                      label=f"{supply:g} V" if temperature == -40 else None)
    untrimmed = values[:, COLUMNS.index("untrimmed_offset_mv")]
    axes.plot(27 + np.linspace(-4, 4, len(untrimmed)), untrimmed, "o", markersize=3, color="0.6",
              label="untrimmed, 27 C, 3.3 V")
    axes.axhline(0, color="0.3", linewidth=0.5)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("offset (mV)")
    axes.set_title(f"Offset after one trim at 27 C, 3.3 V, {len(values)} mismatch samples, tt")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m ninecornercomp.residual_record")
    arguments.add_argument("runs", type=Path, help="the residual bench's run folders (spec/residual of a signoff sim)")
    arguments.add_argument("--command", required=True, help="the command that made the runs, for the record")
    arguments.add_argument("--text", type=Path, required=True)
    arguments.add_argument("--csv", type=Path, required=True)
    arguments.add_argument("--plot", type=Path)
    options = arguments.parse_args(argv)
    try:
        samples, failed = read_samples(options.runs)
    except RecordError as error:
        print(f"residual_record: {error}", file=sys.stderr)
        return 1
    options.text.write_text(summary(samples, failed, options.command))
    with options.csv.open("w") as handle:
        handle.write("# Written by python3 -m ninecornercomp.residual_record\n")
        handle.write("sample," + ",".join(COLUMNS) + "\n")
        for number, row in samples.items():
            handle.write(f"{number}," + ",".join(f"{value:.6g}" for value in row) + "\n")
    if options.plot:
        plot(samples, options.plot)
    print(options.text.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
