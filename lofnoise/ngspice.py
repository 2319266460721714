import os
import queue
import re
import shutil
import signal
import subprocess
import threading
from pathlib import Path

import numpy as np

NGSPICE = "ngspice"

# Every run gets these, so wrdata files always carry a header and one scale column
RUN_SETTINGS = (
    "set num_threads=1",
    "set wr_vecnames",
    "set wr_singlescale",
)

# Settings the sign-off tool uses with the SKY130 models
KIT_SETTINGS = (
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

ERROR_PATTERN = re.compile(
    r"^\s*error\b|\berror:|\bfailed\b|\bfatal\b|no such command|no such vector"
    r"|warning from checkvalid|not available or has zero length|command .* skipped"
    r"|simulation not started|no job .* defined|singular matrix|timestep too small"
    r"|simulation\(s\) aborted|could not find|unable to find|unknown subckt"
    r"|unknown model|undefined",
    re.IGNORECASE,
)

PROMPT = re.compile(r"^ngspice \d+ -> ?")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w#().:\[\]+-]*)\s*=\s*(\S+)(.*)$")
WRDATA_COMMAND = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment(name):
    """A SIGNOFF_* setting that a bench cannot run without."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def error_lines(lines, tolerate=()):
    """Lines that report an error, less those matching a tolerated pattern."""
    tolerated = [re.compile(pattern, re.IGNORECASE) for pattern in tolerate]
    return [
        line.strip()
        for line in lines
        if ERROR_PATTERN.search(line) and not any(pattern.search(line) for pattern in tolerated)
    ]


def write_spiceinit(workdir, kit=False):
    settings = RUN_SETTINGS + (KIT_SETTINGS if kit else ())
    path = Path(workdir) / ".spiceinit"
    path.write_text("\n".join(settings) + "\n")
    return path


def ngspice_path():
    found = shutil.which(NGSPICE)
    if found is None:
        raise SimulationError(f"{NGSPICE} is not on PATH")
    return found


# OUTPUT PARSING

def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under the same name, real then
    imaginary. With names given, the vectors after the scale are keyed by
    those names in order; otherwise by the header's names.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"output file {path} was not written")
    text = path.read_text().splitlines()
    if not text or not text[0].strip():
        raise SimulationError(f"output file {path} is empty")

    header = text[0].split()
    if any(_is_number(token) for token in header):
        raise SimulationError(f"output file {path} has no vector names in its first line")

    rows = []
    for number, line in enumerate(text[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header) or not all(_is_number(field) for field in fields):
            raise SimulationError(f"{path}:{number}: unparsed line {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SimulationError(f"output file {path} holds no data rows")
    data = np.array(rows)

    # The scale is always one column, even where the plot holds it as complex
    vectors = {header[0]: data[:, 0]}
    columns = [(name, tuple(index + 1 for index in cols)) for name, cols in _column_groups(header[1:])]
    if names is not None:
        if len(names) != len(columns):
            raise SimulationError(
                f"output file {path} holds {len(columns)} vectors, {len(names)} were asked for"
            )
        columns = [(name, cols) for name, (_, cols) in zip(names, columns)]
    for name, cols in columns:
        if len(cols) == 2:
            vectors[name] = data[:, cols[0]] + 1j * data[:, cols[1]]
        else:
            vectors[name] = data[:, cols[0]]
    return vectors


def record_constant(vectors, name, path):
    """The one value of a column that a deck writes as a constant beside its record."""
    if name not in vectors:
        raise SimulationError(f"{path.name} has no {name} column")
    values = np.real(vectors[name])
    if np.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise SimulationError(f"{path.name}: {name} is not constant")
    return float(values[0])


def largest_contributors(contributions, total, count=5):
    """The count largest devices' shares of the output noise power, in percent, from the
    onoise lines of a noise summary (devices print as onoise.NAME, resistors as onoise_NAME)."""
    # a device's own line is its whole noise; lines below it (.id, .rd, ...) are its parts
    devices = {name: value for name, value in contributions.items()
               if not name.rsplit(".", 1)[-1] in ("id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg",
                                                   "rbpb", "rbpd", "rbps", "rbdb", "rbsb")}
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(name[len("onoise") + 1:], 100 * value**2 / total**2) for name, value in ranked]


def _column_groups(header):
    groups = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            groups.append((name, (index, index + 1)))
            index += 2
        else:
            groups.append((name, (index,)))
            index += 1
    return groups


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def printed_values(lines):
    """Scalars from "name = value" lines (print and .meas output)."""
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match is None:
            continue
        name, value, _ = match.groups()
        if not _is_number(value):
            raise SimulationError(f"unparsed value line {line.strip()!r}")
        values[name] = float(value)
    return values


# BATCH RUN

def run_batch(deck, workdir, kit=False, timeout=600.0, tolerate=()):
    """Run one deck in batch mode and return its wrdata vectors and printed scalars.

    deck is the deck's text or a path to it. Every wrdata file named in the
    deck is read from workdir, and must be written by this run. tolerate holds
    regular expressions for message lines that are known not to be errors.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir, kit=kit)

    if isinstance(deck, os.PathLike) or "\n" not in deck:
        deck_path = Path(deck).resolve()
        if not deck_path.is_file():
            raise SimulationError(f"deck {deck_path} does not exist")
        text = deck_path.read_text()
    else:
        text = deck
        deck_path = workdir / "deck.sp"
        deck_path.write_text(text)

    outputs = [workdir / name for name in WRDATA_COMMAND.findall(text)]
    for output in outputs:
        output.unlink(missing_ok=True)

    try:
        completed = subprocess.run(
            [ngspice_path(), "-b", str(deck_path)],
            cwd=workdir,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice did not finish {deck_path.name} within {timeout} s") from exc

    log = workdir / (deck_path.stem + ".log")
    log.write_text(completed.stdout + completed.stderr)
    lines = (completed.stdout + "\n" + completed.stderr).splitlines()

    errors = error_lines(lines, tolerate)
    if errors:
        raise SimulationError(f"ngspice reported errors in {deck_path.name}: " + " | ".join(errors[:5]))
    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with code {completed.returncode} on {deck_path.name}")

    results = {}
    for output in outputs:
        for name, vector in read_wrdata(output).items():
            _merge(results, name, vector, output)
    for name, value in printed_values(completed.stdout.splitlines()).items():
        _merge(results, name, value, "printed output")
    return results


def _merge(results, name, value, source):
    if name in results and not np.array_equal(np.asarray(results[name]), np.asarray(value)):
        raise SimulationError(f"vector {name} from {source} differs from an earlier one of that name")
    results[name] = value


# INTERACTIVE SESSION

class Session:
    """One ngspice process holding one netlist, driven through its stdin.

    Every command is followed by an echoed marker, and its output is read up
    to that marker. Any error line in the output raises SimulationError.
    """

    def __init__(self, deck_path, workdir, kit=False, timeout=600.0, tolerate=()):
        self.deck_path = Path(deck_path).resolve()
        self.workdir = Path(workdir)
        self.timeout = timeout
        self.tolerate = tuple(tolerate)
        self.transcript = []
        self._count = 0
        if not self.deck_path.is_file():
            raise SimulationError(f"deck {self.deck_path} does not exist")
        self.workdir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.workdir, kit=kit)

        self._process = subprocess.Popen(
            [ngspice_path(), "-p", str(self.deck_path)],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            start_new_session=True,
        )
        self._lines = queue.Queue()
        self._reader = threading.Thread(target=self._read_output, daemon=True)
        self._reader.start()

        try:
            # The first exchange also collects the messages from loading the deck
            self.command("set noaskquit")
            for setting in RUN_SETTINGS:
                self.command(setting)
        except SimulationError:
            self._kill()
            raise

    def _read_output(self):
        for line in self._process.stdout:
            self._lines.put(line)
        self._lines.put(None)

    def command(self, text, timeout=None):
        """Send one command line and return its output lines."""
        if "\n" in text:
            raise ValueError("a Session command must be a single line")
        if self._process.poll() is not None:
            raise SimulationError(f"ngspice has exited (code {self._process.returncode})")
        self._count += 1
        marker = f"@@lofnoise_sync_{self._count}@@"
        try:
            self._process.stdin.write(f"{text}\necho {marker}\n")
            self._process.stdin.flush()
        except BrokenPipeError as exc:
            self._kill()
            raise SimulationError(f"ngspice closed its input before {text!r}") from exc

        output = self._collect(marker, text, self.timeout if timeout is None else timeout)
        self.transcript.append((text, output))
        errors = error_lines(output, self.tolerate)
        if errors:
            raise SimulationError(f"ngspice reported errors after {text!r}: " + " | ".join(errors[:5]))
        return output

    def _collect(self, marker, text, timeout):
        output = []
        while True:
            try:
                line = self._lines.get(timeout=timeout)
            except queue.Empty:
                self._kill()
                raise SimulationError(f"no answer from ngspice within {timeout} s after {text!r}") from None
            if line is None:
                self._kill()
                raise SimulationError(f"ngspice exited during {text!r}: " + " | ".join(output[-5:]))
            line = line.rstrip("\n")
            if line.strip() == marker:
                return output
            echoed = PROMPT.sub("", line)
            if echoed != line and echoed.strip() in (text.strip(), f"echo {marker}", ""):
                continue
            output.append(echoed)

    def alter(self, **parameters):
        """Set top-level parameters and reload the circuit."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    def run(self, analysis, timeout=None):
        """Run one analysis and return the name of the plot it leaves current."""
        self.command(analysis, timeout=timeout)
        return self.current_plot()

    def noise(self, analysis, names=("inoise_spectrum", "onoise_spectrum"), timeout=None):
        """Run a noise analysis and return vectors of its spectral-density plot.

        A noise run leaves its integrated plot current, so the spectra are read
        from the first plot that the run created.
        """
        before = set(self.plots())
        self.command(analysis, timeout=timeout)
        created = [plot for plot in self.plots() if plot not in before]
        if len(created) != 2:
            raise SimulationError(f"{analysis!r} created plots {created}, expected two")
        return self.vectors(names, plot=created[0])

    def noise_summary(self, analysis, timeout=None):
        """Every printed value of a noise analysis run with a summary point: onoise_spectrum and
        each element's share, in V/sqrt(Hz).

        With a summary point the run makes one spectral plot, which also holds every device's
        share; noise() expects the two plots of a run without one.
        """
        before = set(self.plots())
        self.command(analysis, timeout=timeout)
        created = [plot for plot in self.plots() if plot not in before]
        if len(created) != 1:
            raise SimulationError(f"the noise run made plots {created}, expected one")
        self.command(f"setplot {created[0]}")
        values = {}
        for line in self.command("print all"):
            name, equals, value = line.partition("=")
            if equals:
                values[name.strip()] = float(value.split(",")[0])
        if "onoise_spectrum" not in values:
            raise SimulationError("the noise run gave no onoise_spectrum")
        return values

    def plots(self):
        output = [line for line in self.command("echo $plots") if line.strip()]
        if len(output) != 1:
            raise SimulationError(f"unexpected answer to echo $plots: {output}")
        return output[0].split()

    def current_plot(self):
        output = [line for line in self.command("echo $curplot") if line.strip()]
        if len(output) != 1:
            raise SimulationError(f"unexpected answer to echo $curplot: {output}")
        return output[0].strip()

    def vectors(self, names, plot=None):
        """Vectors of the current plot (or of plot), with its scale, via wrdata."""
        names = list(names)
        if not names:
            raise ValueError("no vector names given")
        if len(set(names)) != len(names):
            raise ValueError(f"vector names repeat: {names}")
        if plot is not None:
            self.command(f"setplot {plot}")
        output = self.workdir / f"session_{self._count + 1}.dat"
        output.unlink(missing_ok=True)
        self.command(f"wrdata {output} {' '.join(names)}")
        vectors = read_wrdata(output, names)
        output.unlink()
        return vectors

    def value(self, expression):
        """One real scalar through print."""
        values = printed_values(self.command(f"print {expression}"))
        if len(values) != 1:
            raise SimulationError(f"print {expression} gave {len(values)} values")
        return next(iter(values.values()))

    def expression_value(self, expression):
        """One real scalar of any expression; print names its line after the expression, which
        value() can't read when it starts with @, so it goes through a vector."""
        self.command(f"let lofnoise_value = {expression}")
        return self.value("lofnoise_value")

    def close(self):
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.flush()
                self._process.stdin.close()
                self._process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self._kill()
        self._reader.join(timeout=5)

    def _kill(self):
        # ngspice leads its own process group, so this also ends any shell it started.
        # The group is signalled only before ngspice is reaped, while its id is still ours.
        if self._process.returncode is None:
            try:
                os.killpg(self._process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        self._process.wait(timeout=30)

    def __enter__(self):
        return self

    def __exit__(self, *exc_info):
        self.close()
        return False
