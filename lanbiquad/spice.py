# ==============================================================================
# spice.py   batch ngspice runs and their printed figures
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from lanbiquad import KIT, kit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)

# A hung run fails and is never a pass. Every deck of the project takes seconds.
TIMEOUT = 300


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_figures(text, names):
    """Read every `name = value` line, then demand each of names."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"unparsed result line: {line!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"result is not a finite number: {line!r}")
        if name in figures:
            raise SimulationError(f"figure {name} printed twice")
        figures[name] = number

    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"missing figure(s): {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(deck, folder, includes=()):
    """Run deck in folder beside its includes, with the kit's .spiceinit, and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in (Path(deck), *map(Path, includes)):
        if not source.is_file():
            raise SimulationError(f"missing input file {source}")
        if source.resolve() != (folder / source.name).resolve():
            shutil.copy(source, folder / source.name)
    try:
        spiceinit = kit.spiceinit()
    except kit.KitError as error:
        raise SimulationError(f"no kit .spiceinit ({error})") from None
    shutil.copy(spiceinit, folder / ".spiceinit")

    # One thread per run, so that parallel workers do not oversubscribe
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", Path(deck).name],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except OSError as error:
        raise SimulationError(f"cannot start ngspice ({error})") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {Path(deck).name} in {TIMEOUT} s") from None

    log = folder / (Path(deck).stem + ".log")
    log.write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        if ERROR.search(line):
            raise SimulationError(f"ngspice error: {line.strip()!r}, see {log}")
    return result.stdout


def run_deck(deck, folder, includes=(), names=()):
    """Run deck and return its figures, each of names among them."""
    return parse_figures(run(deck, folder, includes), names)
