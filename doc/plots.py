import argparse
import io
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise import rf  # noqa: E402
from lofnoise.corners import locked_corners  # noqa: E402
from lofnoise.ngspice import SimulationError  # noqa: E402
from lofnoise.views import (CODES, NOISE_FIGURE, RESPONSE, RESPONSE_BAND, ViewError, codes, read_codes,  # noqa: E402
                            read_noise_figure, read_response)

LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIZE_IN = (5, 3.5)
DPI = 100
MAX_BYTES = 100_000
CAPTION_WIDTH = 105            # characters a line at 5.5 pt across 5 in


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Sources:
    views: Path                 # make views output, one folder a corner
    corners: tuple              # every corner of the limits file


PLOTS = {}


def plot(name):
    def register(function):
        PLOTS[name] = function
        return function
    return register


# INPUTS

def corner_tables(sources, file_name, reader):
    """One table a corner, all from one views run and at the codes that codes.txt holds."""
    tables = {}
    for corner in sources.corners:
        folder = sources.views / corner.name
        try:
            table = reader(folder / file_name, band=RESPONSE_BAND)
            trimmed = read_codes(folder / CODES)
        except ViewError as error:
            raise InputError(str(error)) from None
        if table.settings["corner"] != corner.name:
            raise InputError(f"{table.path} holds corner {table.settings['corner']}, not {corner.name}")
        if codes(table.settings, table.path) != trimmed:
            raise InputError(f"{table.path} and {folder / CODES} hold different codes")
        tables[corner.name] = table
    runs = sorted({table.settings["run"] for table in tables.values()})
    if len(runs) != 1:
        raise InputError(f"the {file_name} files come from {len(runs)} views runs: {'; '.join(runs)}")
    return tables, runs[0]


def source_caption(run, extra=""):
    return (f"Transistors, lna_core extracted, other cells schematic, at the trimmed codes, views run {run} "
            f"(make views). Shaded: 1550 to 1600 MHz.{extra}")


# FIGURES

def frequency_figure(tables, column, label, title, caption):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.axvspan(rf.BAND[0] / 1e9, rf.BAND[1] / 1e9, color="0.9", zorder=0)
    for name, table in tables.items():
        bias_code, match_code = codes(table.settings, table.path)
        axes.plot(table["frequency_hz"] / 1e9, table[column], linewidth=1.2,
                  label=f"{name} (bc {bias_code}, mc {match_code})")
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel(label, fontsize=8)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=6.5, loc="best")
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION_WIDTH), fontsize=5.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


@plot("gain.png")
def gain(sources):
    tables, run = corner_tables(sources, RESPONSE, read_response)
    return frequency_figure(tables, "gain_db", "Gain (dB)", "Gain, gate pads to mixer gates, every corner",
                            source_caption(run))


@plot("sdd11.png")
def sdd11(sources):
    tables, run = corner_tables(sources, RESPONSE, read_response)
    return frequency_figure(tables, "sdd11_db", "Sdd11 (dB)", "Differential input match at the board ports, every corner",
                            source_caption(run))


@plot("noise_figure.png")
def noise_figure(sources):
    tables, run = corner_tables(sources, NOISE_FIGURE, read_noise_figure)
    return frequency_figure(tables, "nf_db", "Noise figure (dB)", "Noise figure, 100 ohm source, every corner",
                            source_caption(run, " ngspice has no induced gate noise."))


# OUTPUT

def render(sources):
    """Every plot as PNG bytes; any input fault stops all of them."""
    images = {}
    try:
        for name, function in PLOTS.items():
            figure = function(sources)
            buffer = io.BytesIO()
            figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
            plt.close(figure)
            if buffer.tell() > MAX_BYTES:
                raise InputError(f"{name} takes {buffer.tell()} bytes, over {MAX_BYTES}")
            images[name] = buffer.getvalue()
    finally:
        plt.close("all")
    return images


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the views of make views")
    parser.add_argument("--views", default=str(ROOT / "build" / "views"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    args = parser.parse_args(argv)
    try:
        sources = Sources(Path(args.views), tuple(locked_corners(LIMITS)))
        images = render(sources)
    except (InputError, SimulationError) as error:
        print(f"plots: {error}; no plot was written", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (out / name).write_bytes(image)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
