# ngspice runs of the command benches

import subprocess
from pathlib import Path

import numpy as np

SIMULATOR = ("ngspice", "-b")


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name, simulator=SIMULATOR, on_line=None):
    """Write folder/name.cir, run it there and keep its log as folder/name.log."""
    folder = Path(folder).resolve()
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    lines = []
    try:
        with subprocess.Popen([*simulator, str(deck)], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                lines.append(line)
                if on_line is not None:
                    on_line(line)
            returncode = process.wait()
    except OSError as error:
        raise SimulationError(f"ngspice did not run: {error}") from None
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    return returncode, log


def check_log(returncode, log, marker=None, runs=None):
    """Fail on a bad exit, an empty log or a reported error, and on fewer than runs lines starting marker."""
    if returncode != 0:
        raise SimulationError(f"ngspice exited with status {returncode}")
    if not log.strip():
        raise SimulationError("ngspice wrote an empty log")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "abort" in lowered or ("meas" in lowered and "failed" in lowered):
            raise SimulationError(f"ngspice reported: {line.strip()}")
    if marker is not None:
        swept = sum(1 for line in log.splitlines() if line.startswith(marker))
        if swept != runs:
            raise SimulationError(f"ngspice finished {swept} of {runs} sweeps")


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    if not rows:
        raise SimulationError(f"{path.name} is empty")
    names = [name.lower() for name in rows[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SimulationError(f"{path.name} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numeric") from None
    if len(values) < 2:
        raise SimulationError(f"{path.name} holds {len(values)} points")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return {name: table[:, names.index(name.lower())] for name in columns}
