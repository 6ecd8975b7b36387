# ============================================================================
#  ngspice.py              model decks, ngspice runs and their tables
# ============================================================================
"""Assemble a project deck for a command bench, run it and read what it wrote."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Lines of an ngspice log that void a run even when it exits with status 0
FAILURES = ("simulation(s) aborted", "simulation interrupted", "timestep too small",
            "no such vector", "not available or has zero length", "operating point failed",
            "could not be simulated")


class SimulationError(RuntimeError):
    """A model simulation failed, or its output is missing or garbled."""


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def inline(path, root=ROOT, title=True):
    """Lines of a deck with every project-relative .include written in place."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    text = []
    for line in lines[1:] if title else lines:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            # project-relative, or relative to the deck's own folder
            target = root / match.group(1)
            if not target.is_file():
                target = path.parent / match.group(1)
            text += inline(target, root, title=False)
        else:
            text.append(line)
    return text


def assemble(deck, header, netlist, root=ROOT):
    """Deck text with the corner's header and the cells' netlist after its title."""
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    title = deck.read_text().splitlines()[0]
    for part in (header, netlist):
        if not Path(part).is_file():
            raise SimulationError(f"{part}: no such file")
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(lines + inline(deck, root)) + "\n"


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run(text, folder, name, done, timeout=600):
    """Run a deck in folder, and return its log and the figures it echoed.

    done, unless None, is a figure that the deck echoes as its last step, so
    a deck that stopped half way fails even if ngspice exits cleanly.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: no result within {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with status {result.returncode} (see {log})")
    return check_log(output, name, done)


def check_log(output, name, done):
    """Figures of a log, after checking it for failures and its closing figure."""
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("osdi(debug)"):
            continue
        if lowered.lstrip().startswith("error") or any(failure in lowered for failure in FAILURES):
            raise SimulationError(f"{name}: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            # an unparsed value stays as NaN, so using it fails
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    if done is not None and figures.get(done) != 1.0:
        raise SimulationError(f"{name}: the deck did not reach its end ({done} missing)")
    return figures


# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

def read_columns(path, columns, scale="frequency"):
    """Scale and named columns of a wrdata table written with wr_vecnames and
    wr_singlescale."""
    try:
        table = read_table(path, [scale, *columns])
    except WaveformError as error:
        raise SimulationError(str(error)) from None
    if len(table[scale]) < 2:
        raise SimulationError(f"{path}: empty table")
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise SimulationError(f"{path}: NaN or infinite value")
    if np.any(np.diff(table[scale]) <= 0):
        raise SimulationError(f"{path}: {scale} does not rise")
    return table


def read_phasors(path, names):
    """Frequency and complex phasors of a table holding NAME_re and NAME_im columns."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_columns(path, columns)
    frequency = table["frequency"]
    phasors = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    return frequency, phasors


def read_spectrum(path, name):
    """Frequency and one noise density column (V/rtHz)."""
    table = read_columns(path, [name])
    density = table[name]
    if np.any(density < 0):
        raise SimulationError(f"{path}: negative noise density")
    return table["frequency"], density


def read_raw(path):
    """Vectors of a real ASCII raw file that ngspice's write left, as (name, values) pairs.

    Names may repeat: the kit's resistor model names some noise parts alike.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            header[line] = number
        elif ":" in line and "Variables:" not in header:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_at, values_at = header["Variables:"], header["Values:"]
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None
    if header.get("Flags") != "real":
        raise SimulationError(f"{path}: flags '{header.get('Flags')}', only real data is read")

    names = []
    for line in lines[names_at + 1:names_at + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise SimulationError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1])

    tokens = " ".join(lines[values_at + 1:]).split()
    if points < 2 or len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SimulationError(f"{path}: point numbers out of order")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: NaN or infinite value")
    return [(name, table[:, index + 1]) for index, name in enumerate(names)]
