import argparse
import io
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lofnoise import rf  # noqa: E402
from lofnoise.corners import locked_corners  # noqa: E402
from lofnoise.model import DieModel, ModelError  # noqa: E402
from lofnoise.ngspice import SimulationError  # noqa: E402
from lofnoise.trim import BIAS_DAC_LAW, MATCH_TOP_CODE  # noqa: E402
from lofnoise.views import (CODES, NOISE_FIGURE, NOISE_PARAMETERS, RESPONSE, RESPONSE_BAND, ViewError, codes,  # noqa: E402
                            read_codes, read_noise_figure, read_noise_parameters, read_response)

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
    montecarlo: Path            # dies.txt of make montecarlo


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


@plot("noise_parameters.png")
def noise_parameters(sources):
    tables, run = corner_tables(sources, NOISE_PARAMETERS, lambda path, band: read_noise_parameters(path))
    names = list(tables)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    positions = np.arange(len(names))
    fmin = [tables[name]["fmin_db"][0] for name in names]
    board = [tables[name]["nf_board_db"][0] for name in names]
    left.bar(positions - 0.2, fmin, 0.4, label="Fmin at the pads")
    left.bar(positions + 0.2, board, 0.4, label="NF through the board network")
    left.set_xticks(positions, names, fontsize=7)
    left.set_ylabel("dB", fontsize=8)
    left.legend(fontsize=6)
    left.tick_params(labelsize=7)
    left.set_title("Fmin and model noise figure", fontsize=9)
    for name in names:
        table = tables[name]
        right.plot(table["gopt_ms"][0], table["bopt_ms"][0], "o", label=f"{name}, Rn {table['rn_ohm'][0]:.0f} ohm")
    right.set_xlabel("Gopt (mS)", fontsize=8)
    right.set_ylabel("Bopt (mS)", fontsize=8)
    right.tick_params(labelsize=7)
    right.grid(True, linewidth=0.4)
    right.legend(fontsize=6)
    right.set_title("Yopt at the pads, differential", fontsize=9)
    caption = (f"Noise model at 1575 MHz at the trimmed match code, fitted by the model bench from .noise runs at four "
               f"source admittances (lna_core extracted), views run {run} (make views). No induced gate noise.")
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION_WIDTH), fontsize=5.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


def corner_models(sources):
    models = {}
    for corner in sources.corners:
        path = sources.views / corner.name / "model.json"
        try:
            models[corner.name] = DieModel.from_json(path.read_text())
        except OSError as error:
            raise InputError(f"can't read {path}: {error.strerror}") from None
        except ModelError as error:
            raise InputError(f"{path}: {error}") from None
    return models


@plot("match_frequency.png")
def match_frequency(sources):
    models = corner_models(sources)
    run = corner_tables(sources, NOISE_PARAMETERS, lambda path, band: read_noise_parameters(path))[1]
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    codes_swept = np.arange(MATCH_TOP_CODE + 1)
    for name, model in models.items():
        nominal = [model.resonance(int(code)) / 1e6 for code in codes_swept]
        line, = axes.plot(codes_swept, nominal, linewidth=1.2, label=name)
        short = [model.resonance(int(code), bond_scale=0.8) / 1e6 for code in codes_swept]
        long = [model.resonance(int(code), bond_scale=1.2) / 1e6 for code in codes_swept]
        axes.fill_between(codes_swept, short, long, color=line.get_color(), alpha=0.15, linewidth=0)
    axes.axhline(rf.CENTRE / 1e6, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Match code", fontsize=8)
    axes.set_ylabel("Input series resonance (MHz)", fontsize=8)
    axes.set_title("Match frequency against code, bond wires +-20% shaded", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=6.5)
    caption = ("Model, at each corner's model-trimmed bias code, from the model bench's fit of the die's input "
               f"(lna_core extracted), views run {run} (make views). Lg nominal; dashed: 1575 MHz.")
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION_WIDTH), fontsize=5.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


def montecarlo_dies(sources):
    path = sources.montecarlo
    if not path.is_file():
        raise InputError(f"{path} is missing; run make montecarlo")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise InputError(f"{path} holds no dies")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise InputError(f"{path}: a line with the wrong number of fields")
    columns = {}
    try:
        for index, name in enumerate(names):
            if name != "corner":
                columns[name] = np.array([float(row[index]) for row in rows])
    except ValueError:
        raise InputError(f"{path}: an unparsed value") from None
    for name in ("bias_code", "match_code", "error_before_mhz", "error_after_mhz"):
        if name not in columns:
            raise InputError(f"{path} has no column {name}")
    return columns, len(rows)


@plot("montecarlo_error.png")
def montecarlo_error(sources):
    columns, count = montecarlo_dies(sources)
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    bins = np.arange(-200, 205, 5)
    axes.hist(columns["error_before_mhz"], bins=bins, alpha=0.6, label="before trim, mc 8")
    axes.hist(columns["error_after_mhz"], bins=bins, alpha=0.8, label="after trim")
    axes.set_xlabel("Input resonance minus 1575 MHz (MHz)", fontsize=8)
    axes.set_ylabel("Dies", fontsize=8)
    axes.set_title("Match frequency error, Monte Carlo", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6.5)
    caption = (f"Model, {count:,} dies over the four corners, Lg +-5%, bond wires +-20%, iref +-15%, MIM spread and "
               "the kit's mismatch, make montecarlo (doc/montecarlo.rst).")
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION_WIDTH), fontsize=5.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


@plot("montecarlo_codes.png")
def montecarlo_codes(sources):
    columns, count = montecarlo_dies(sources)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    for axes, name, top, title in ((left, "bias_code", len(BIAS_DAC_LAW) - 1, "Bias code"),
                                   (right, "match_code", MATCH_TOP_CODE, "Match code")):
        counts = np.bincount(columns[name].astype(int), minlength=top + 1)
        axes.bar(np.arange(top + 1), counts, color="tab:blue")
        axes.set_title(f"{title} (ends: {counts[0]} and {counts[top]})", fontsize=8)
        axes.set_xlabel("Code", fontsize=8)
        axes.set_ylabel("Dies", fontsize=8)
        axes.tick_params(labelsize=7)
    caption = f"Model, {count:,} dies, codes chosen by the trim, make montecarlo (doc/montecarlo.rst)."
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION_WIDTH), fontsize=5.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return figure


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
    parser.add_argument("--montecarlo", default=str(ROOT / "build" / "montecarlo" / "dies.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    args = parser.parse_args(argv)
    try:
        sources = Sources(Path(args.views), tuple(locked_corners(LIMITS)), Path(args.montecarlo))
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
