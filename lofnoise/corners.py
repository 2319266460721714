import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lofnoise.ngspice import SimulationError, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lna_core", "lna_bias", "lna_tank", "lna_buffer", "lna_decap")
EXTRACTED_CORE = ROOT / "build" / "extracted" / "lna_core.spice"
PASSIVES = ("typ", "low", "high")
TIMEOUT_S = 1800


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str        # res and cap together, as the kit's rescap files pair them
    iref: float


def locked_corners(path):
    """The corners of a limits file, in its order."""
    try:
        locked = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"can't read the corners of {path}: {error}") from None
    corners = []
    for entry in locked.get("corner", []):
        name = entry.get("name", "?")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res != cap or res not in PASSIVES:
            raise SimulationError(f"corner {name} in {path}: res {res} and cap {cap} must be one of {PASSIVES} together")
        iref = entry.get("params", {}).get("iref")
        if iref is None or "process" not in entry or "vdd" not in entry or "temp" not in entry:
            raise SimulationError(f"corner {name} in {path} lacks its process, vdd, temp or iref")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), res, float(iref)))
    if not corners:
        raise SimulationError(f"{path} holds no corners")
    return corners


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"{combined} is not there")
    return combined


# HEADER
# The same includes as the sign-off tool's header for a corner, with the rescap pair chosen freely.

def header(corner, combined):
    continuous = combined / "continuous"
    corners = combined / "corners"
    rescap = combined / "rescap"
    parameters = "nom" if corner.passives == "typ" else corner.passives
    pair = "typical" if corner.passives == "typ" else corner.passives
    files = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{parameters}.spice",
        continuous / f"parameters_cap_{parameters}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        corners / f"{corner.process}.spice",
        corners / corner.process / "specialized_cells.spice",
        rescap / f"res_{pair}__cap_{pair}.spice",
        rescap / f"res_{pair}__cap_{pair}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError("kit files missing: " + ", ".join(missing))
    lines = [f"* {corner.name}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".param iref={corner.iref:g}"]
    return "\n".join(lines) + "\n"


def cells_netlist():
    """The drawn core as extracted, the other leaves as schematics."""
    if not EXTRACTED_CORE.is_file():
        raise SimulationError(f"{EXTRACTED_CORE.relative_to(ROOT)} is missing; run make layout and "
                              "signoff extract signoff/lna.toml lna_core first")
    parts = [EXTRACTED_CORE.read_text()]
    parts += [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS if cell != "lna_core"]
    return "\n".join(parts) + "\n"


# RUNS

def prepare(corner, folder, combined):
    """A run folder with the corner's header, the cells and ngspice's settings; returns the
    SIGNOFF_* environment that a command bench reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner, combined))
    cells_path = folder / "cells.spice"
    cells_path.write_text(cells_netlist())
    write_spiceinit(folder, kit=True)
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_path),
                SIGNOFF_NETLIST=str(cells_path), SIGNOFF_CORNER=corner.name,
                SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}",
                SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_SEED="", SIGNOFF_IREF=f"{corner.iref:g}")


def run(argv, folder, environment, what, cwd=None, timeout=TIMEOUT_S):
    """One process with its output kept in folder/WHAT.log; returns its stdout lines and all its lines."""
    folder = Path(folder)
    try:
        completed = subprocess.run(argv, cwd=cwd or folder, env=environment, stdin=subprocess.DEVNULL,
                                   capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{what} did not finish within {timeout} s") from None
    output = completed.stdout + completed.stderr
    (folder / f"{what}.log").write_text(output)
    if completed.returncode != 0:
        raise SimulationError(f"{what} exited with {completed.returncode}: " + " | ".join(output.splitlines()[-3:]))
    return completed.stdout.splitlines(), output.splitlines()
