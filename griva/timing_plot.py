"""Timing plot of the driver under griva_ctrl from one cosim run: python3 -m griva.timing_plot RAW PNG LABEL."""

import io
import sys
from pathlib import Path

import numpy as np

from griva.rawfile import read_raw

TRACES = (("v(vout)", "vout (V)"), ("v(g4)", "g4 (V)"), ("v(pd)", "pd (V)"), ("v(ready)", "ready (V)"))


def plot(raw, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_raw(raw)
    missing = [name for name, _ in TRACES if name not in data]
    if missing:
        raise ValueError(f"{raw} holds no {', '.join(missing)}")
    time = np.real(data["time"]) * 1e6
    figure, axes = plt.subplots(len(TRACES), 1, figsize=(6.4, 6.0), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1, 1]})
    for axis, (name, title) in zip(axes, TRACES):
        axis.plot(time, np.real(data[name]), linewidth=0.8)
        axis.set_ylabel(title)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    return stream.getvalue()


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 3:
        print("usage: python3 -m griva.timing_plot RAW PNG LABEL", file=sys.stderr)
        return 2
    raw, png, label = arguments
    try:
        image = plot(Path(raw), label)
    except (OSError, ValueError) as error:
        print(f"griva.timing_plot: {error}", file=sys.stderr)
        return 1
    Path(png).write_bytes(image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
