"""Figure size, style and a small PNG writer for the datasheet plots."""

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from mtmeas.waveform import MeasurementError  # noqa: E402

COLOURS = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "slow_hot": "#d62728", "fast_cold": "#9467bd"}


def figure(width=6.4, height=3.6, columns=1):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(1, columns, figsize=(width, height), dpi=100)


def save(fig, path):
    """Write a palette PNG, which keeps a line plot to a few tens of kB."""
    buffer = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def run(main):
    """Exit non-zero with the reason when a plot's data cannot be read."""
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"no plot: {error}")
