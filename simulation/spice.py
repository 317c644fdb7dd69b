import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The kit is found through PDK_ROOT alone, so the project runs wherever the kit is installed.
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi '{OSDI}/psp103.osdi'
osdi '{OSDI}/r3_cmc.osdi'
"""

SECTIONS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"),
}


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def from_env(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SimulationError(f"sign-off variable {missing} is not set") from None

    def nominal(self):
        """The same silicon at 1.2 V and 25 C, where a die is trimmed once."""
        return Corner(f"{self.process}_nominal", self.process, 1.2, 25.0)


def header(corner, signoff_header=None):
    """Model lines for a corner.

    The sign-off header is used as it is when it belongs to this corner; a run at another
    supply or temperature of the same process keeps its model sections and replaces .temp and vdd.
    """
    if signoff_header:
        text = Path(signoff_header).read_text()
        if not re.search(r"^\.temp\s", text, re.M) or not re.search(r"^\.param\s+vdd\s*=", text, re.M):
            raise SimulationError(f"{signoff_header} has no .temp or vdd line")
        text = re.sub(r"^\.temp\s.*$", f".temp {corner.temp:g}", text, flags=re.M)
        return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={corner.vdd:g}", text, flags=re.M)
    if corner.process not in SECTIONS:
        raise SimulationError(f"no model sections for process {corner.process!r}")
    mos, res, cap, hbt, dio = SECTIONS[corner.process]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def cells_netlist(names, signoff_netlist=None):
    """The leaf cells, from sign-off's netlist when it gives one, else from cells/."""
    if signoff_netlist:
        return Path(signoff_netlist).read_text()
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale letters (1.5f, 2meg, 3e-15); trailing unit letters are ignored."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def subcircuit(netlist, cell):
    """The text of subcircuit `cell`, from its .subckt line to its .ends line."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist, re.S | re.M | re.I)
    if not found:
        raise SimulationError(f"the netlist holds no subcircuit {cell}")
    return found.group(0)


def transistors_on(text, drain, gate, source):
    """Names of the transistor instances in `text` on these nets, drain and source either way round.
    An extracted netlist renumbers its devices and gives each finger its own line, so a device of the
    schematic is found by its nets."""
    names = []
    for line in text.splitlines():
        fields = line.split()
        if (len(fields) > 4 and fields[0][0] in "xXmM" and fields[2] == gate
                and {fields[1], fields[3]} == {drain, source}):
            names.append(fields[0])
    if not names:
        raise SimulationError(f"no transistor has drain {drain}, gate {gate} and source {source}")
    return names


def wiring_ff(netlist, cell):
    """Total of the plain capacitors inside subcircuit `cell`, in fF. Extraction writes the wiring
    as such capacitors, and the schematics carry their estimated loads as cparasitic instances, so
    a schematic cell gives zero."""
    total = 0.0
    for line in subcircuit(netlist, cell).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC":
            if len(fields) < 4:
                raise SimulationError(f"capacitor line without a value in {cell}: {line}")
            total += spice_number(fields[3])
    return total * 1e15


def run(deck_text, folder, name, minutes=60):
    """Runs one ngspice deck in batch mode and returns its output.

    Any error line, a non-zero exit or a time-out raises, so a failed simulation never
    reads as a result.
    """
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck_text)
    return batch(folder, name, minutes)


def batch(folder, name, minutes):
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|Error|ERROR)\b", line) or "singular matrix" in line
           or "Timestep too small" in line or "could not find a valid modelname" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {'; '.join(bad[:3])}")
    return log


def read_table(path, columns):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(names) != len(columns) + 1 or data.shape[1] != len(names) or len(data) < 2:
        raise SimulationError(f"{path}: columns {names} for vectors {columns}")
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, index + 1]
    return table


def measures(log, names):
    """Values of .meas or echo lines 'name = value' in a log; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not match:
            raise SimulationError(f"measure {name} is missing from the log")
        found[name] = float(match.group(1))
    return found
