import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

RESPONSE = "response.txt"
NOISE_FIGURE = "noise_figure.txt"
NOISE_PARAMETERS = "noise_parameters.txt"
NOISE_PARAMETER_COLUMNS = ("frequency_hz", "fmin_db", "rn_ohm", "gopt_ms", "bopt_ms", "zopt_real_ohm", "zopt_imag_ohm",
                           "nf_board_db")
CODES = "codes.txt"
SPARAMETERS = "lofnoise_lna.s4p"

RESPONSE_COLUMNS = ("frequency_hz", "gain_db", "sdd11_db")
NOISE_COLUMNS = ("frequency_hz", "nf_db")
RESPONSE_BAND = (1.2e9, 2.0e9)     # Hz, swept by response.txt and noise_figure.txt
REQUIRED = ("corner", "bias_code", "match_code", "netlist", "run")
BIAS_CODES = range(8)
MATCH_CODES = range(16)

SETTING = re.compile(r"^#\s*([a-z_]+)\s*=\s*(.*?)\s*$")


class ViewError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    settings: dict
    notes: list
    columns: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.columns[name]


# WRITERS

def write_table(path, columns, settings, notes=()):
    """A whitespace table under '# name = value' settings and '# ' notes, one row a frequency."""
    path = Path(path)
    names = list(columns)
    data = [np.asarray(columns[name], dtype=float) for name in names]
    if len({values.size for values in data}) != 1:
        raise ViewError(f"the columns of {path.name} differ in length")
    missing = [key for key in REQUIRED if key not in settings]
    if missing:
        raise ViewError(f"{path.name} would lack the settings {', '.join(missing)}")
    lines = [f"# {name} = {value}" for name, value in settings.items()]
    for note in notes:
        if "\n" in note:
            raise ViewError(f"a note must be one line: {note!r}")
        lines.append(f"# {note}")
    lines.append(" ".join(names))
    for row in zip(*data):
        lines.append(" ".join(f"{value:.6e}" if name == "frequency_hz" else f"{value:.4f}"
                              for name, value in zip(names, row)))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_codes(path, bias_code, match_code, notes=()):
    lines = [f"# {note}" for note in notes]
    lines += [f"bias_code = {bias_code}", f"match_code = {match_code}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# READERS

def read_table(path, columns, band=None, min_rows=2):
    """A table written by write_table, with exactly these columns and a strictly rising
    frequency; band (low, high) in Hz must lie inside the sweep."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    settings, notes, header, rows = {}, [], None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            if header is not None:
                raise ViewError(f"{path}:{number}: comment line among the data")
            match = SETTING.match(stripped)
            if match:
                settings[match.group(1)] = match.group(2)
            else:
                notes.append(stripped.lstrip("#").strip())
            continue
        if header is None:
            header = tuple(stripped.split())
            if header != tuple(columns):
                raise ViewError(f"{path}:{number}: columns {' '.join(header)}, expected {' '.join(columns)}")
            continue
        fields = stripped.split()
        try:
            values = [float(text) for text in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(np.isfinite(values)):
            raise ViewError(f"{path}:{number}: unparsed line {stripped!r}")
        rows.append(values)

    if header is None:
        raise ViewError(f"{path} has no column line")
    if len(rows) < min_rows:
        raise ViewError(f"{path} holds {len(rows)} data rows, at least {min_rows} are needed")
    missing = [key for key in REQUIRED if key not in settings]
    if missing:
        raise ViewError(f"{path} lacks the settings {', '.join(missing)}")
    codes(settings, path)

    data = np.array(rows)
    table = Table(path, settings, notes, {name: data[:, index] for index, name in enumerate(columns)})
    frequency = table["frequency_hz"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ViewError(f"{path}: frequency must be positive and rise strictly")
    if band is not None and (frequency[0] > band[0] or frequency[-1] < band[1]):
        raise ViewError(f"{path} covers {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                        f"not {band[0]:.6g} to {band[1]:.6g} Hz")
    return table


def read_response(path, band=None):
    return read_table(path, RESPONSE_COLUMNS, band)


def read_noise_figure(path, band=None):
    table = read_table(path, NOISE_COLUMNS, band)
    if np.any(table["nf_db"] < 0):
        raise ViewError(f"{path}: a noise figure below 0 dB")
    return table


def read_noise_parameters(path):
    """One row at 1575 MHz, the only frequency that the model fits."""
    table = read_table(path, NOISE_PARAMETER_COLUMNS, min_rows=1)
    if len(table["frequency_hz"]) != 1 or np.any(table["rn_ohm"] <= 0) or np.any(table["gopt_ms"] <= 0):
        raise ViewError(f"{path}: expected one row with positive Rn and Gopt")
    return table


def codes(settings, path):
    """bias_code and match_code of a settings table, each an integer in its range."""
    found = []
    for name, allowed in (("bias_code", BIAS_CODES), ("match_code", MATCH_CODES)):
        text = settings.get(name)
        if text is None or not re.fullmatch(r"\d+", text.strip()) or int(text) not in allowed:
            raise ViewError(f"{path}: {name} = {text!r} is not a code from {allowed.start} to {allowed.stop - 1}")
        found.append(int(text))
    return tuple(found)


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    settings = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, equals, value = stripped.partition("=")
        name = name.strip()
        if not equals or name not in ("bias_code", "match_code") or name in settings:
            raise ViewError(f"{path}:{number}: unparsed line {stripped!r}")
        settings[name] = value.strip()
    return codes(settings, path)
