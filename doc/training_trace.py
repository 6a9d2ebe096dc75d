import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.train import STAGES, read_trace

STAGE_NAMES = {"trim": "detector offset", "run": "code, run taps", "ffe_off": "code, FFE off"}
TRACK_NAMES = ["plain, 1010", "swapped, 1010", "plain, 0101", "swapped, 0101"]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def plot(rows, path, title):
    figure, (setting_axis, read_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                                     gridspec_kw={"height_ratios": [3, 1]})

    # SETTINGS UNDER SEARCH
    for stage in STAGES:
        chosen = [row for row in rows if row["stage"] == stage]
        if not chosen:
            continue
        field = "trim" if stage == "trim" else "code"
        for track, (name, colour) in enumerate(zip(TRACK_NAMES, COLOURS)):
            points = [row for row in chosen if row["track"] == track]
            if not points:
                continue
            label = name if stage == "run" else None
            setting_axis.plot([row["read"] for row in points], [row[field] for row in points], "o-",
                              color=colour, markersize=3, linewidth=0.8, label=label)
        first = chosen[0]["read"]
        setting_axis.axvline(first - 0.5, color="0.6", linewidth=0.6, linestyle="--")
        setting_axis.text(first + 0.5, 0.97, STAGE_NAMES[stage], transform=setting_axis.get_xaxis_transform(),
                          fontsize=7, va="top")
    low, high = setting_axis.get_ylim()
    setting_axis.set_ylim(low, high + 0.15 * (high - low))
    setting_axis.set_ylabel("trim or DCC code")
    setting_axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.27, 0.62), ncol=2)
    setting_axis.grid(alpha=0.3)
    setting_axis.set_title(title, fontsize=9)

    # DETECTOR READS
    # The sign that the loop uses: the decision with the swap and the pattern phase taken out.
    for track, colour in enumerate(COLOURS):
        points = [row for row in rows if row["track"] == track]
        read_axis.plot([row["read"] for row in points], [row["positive"] for row in points], "o",
                       color=colour, markersize=3)
    read_axis.set_yticks([0, 1], ["low", "high"])
    read_axis.set_ylim(-0.4, 1.4)
    read_axis.set_ylabel("read", fontsize=8)
    read_axis.set_xlabel("detector read (loop step)")
    read_axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a DCC training trace of model.train")
    parser.add_argument("--trace", required=True, help="CSV written by model.train --trace")
    parser.add_argument("--png", required=True, help="picture to write")
    parser.add_argument("--title", default="DCC training on the model")
    args = parser.parse_args(argv)

    try:
        rows = read_trace(args.trace)
    except (OSError, ValueError) as error:
        print(f"training_trace: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"training_trace: {args.trace} holds no detector read", file=sys.stderr)
        return 1
    plot(rows, args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
