import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such (command|vector)|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find", re.I | re.M)

# Sections of the kit's corner files that a standalone run loads at tt
TYPICAL = (("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"))


class SimulationError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no ngspice models under {folder}")
    return folder


def header_path(folder):
    """The model header of the corner that signoff set, or a typical one written into the folder."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    models = kit_models() / "models"
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in TYPICAL]
    lines += [".option seed=1 method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2"]
    path = Path(folder, "header.spice").resolve()
    path.write_text("\n".join(lines) + "\n")
    return path


def environment(folder):
    """Signoff's start-up file where it set one, else a start-up file that loads the kit's OSDI models."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        osdi = sorted((kit_models() / "osdi").glob("*.osdi"))
        lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
        Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OPENBLAS_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, checked against the names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = [word.lower() for word in lines[0]]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise SimulationError(f"{path} has no column {missing[0]} (header: {' '.join(lines[0])})")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path} is not a table of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return [data[:, header.index(name)] for name in wanted]


def floor_to(value, digits):
    """The value cut (never rounded up) to a number of decimals."""
    scale = 10 ** digits
    return math.floor(value * scale) / scale
