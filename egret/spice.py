# ------------------------------------------------------------------------------
# spice.py         ngspice runs on the kit's models
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str


CORNERS = (
    Corner("tt_025C_1v80", "tt", 1.80, 25, "typical"),
    Corner("ss_100C_1v60", "ss", 1.60, 100, "high"),
    Corner("ff_n40C_1v95", "ff", 1.95, -40, "low"),
)

OPTIONS = ".option gmin=1e-15 abstol=1e-15"
MODEL_NAMES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8",
               "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt"}


class SimulationError(RuntimeError):
    pass


def models(process):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.exists():
        raise SimulationError(f"no kit models at {path}")
    return f".lib {path} {process}"


def launch(deck, folder, name="run"):
    """Run one deck in batch mode on one thread and return its output; only a
    non-zero exit fails here, so the caller judges the lines."""
    if OPTIONS not in deck:
        raise SimulationError(f"every deck carries '{OPTIONS}'")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}: {_tail(output)}")
    return output


def run(deck, folder, name="run"):
    """Run one deck in batch mode on one thread; return its standard output.

    A non-zero exit, an error line or a missing output fails the run."""
    output = launch(deck, folder, name)
    path = pathlib.Path(folder) / f"{name}.sp"
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "could not find a valid modelname" in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {path}")
        if "dsub is negative" in lowered:
            raise SimulationError(f"the model stopped: '{line.strip()}' on {path}")
    return output


def values(output, names):
    """Values printed as 'name = number'; every name must appear exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
        if len(matches) != 1:
            raise SimulationError(f"expected one value of {name}, found {len(matches)}")
        found[name] = float(matches[0])
    return found


def _tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])
