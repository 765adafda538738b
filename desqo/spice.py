# ==============================================================================
# spice.py  ngspice runs for the command benches
# ==============================================================================

import hashlib
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "analog" / "desqo.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines of an ngspice log that void its results
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|"
                   r".*measure.*failed|.*unable to open|.*could not find a valid modelname)")


class SpiceError(RuntimeError):
    pass


@dataclass
class Setting:
    """What signoff tells a command bench about its corner."""

    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SpiceError(f"{missing} is not set; run this through signoff") from None


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def kit_cells(names, netlist_text):
    """The kit standard cells among names that the netlist does not define yet, as SPICE text."""
    text, found = KIT_CELLS.read_text(), []
    for name in names:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist_text):
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise SpiceError(f"the kit has no cell {name}")
        found.append(match[0])
    return "\n\n".join(found)


def preamble(setting, *, kit=("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"), top=True, cells=None):
    """The lines that load a corner's models, the cells (signoff's, or the file cells) and the top level."""
    cells = cells or setting.netlist
    netlist = cells.read_text()
    lines = [f'.include "{setting.header}"', f'.include "{cells}"']
    if top:
        kit = tuple(kit) + tuple(sorted(set(re.findall(r"(?m)^x\S+\s.*?\s(sky130_fd_sc_hd__\w+)\s*$", TOP.read_text()))))
    extra = kit_cells(dict.fromkeys(kit), netlist)

    # Decks that run side by side in one folder can need different kit cells, so each set
    # gets its own file, named by its content and swapped in whole.
    if extra:
        text = extra + "\n"
        path = setting.folder / f"kit_cells_{hashlib.sha1(text.encode()).hexdigest()[:10]}.spice"
        if not path.is_file() or path.read_text() != text:
            partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
            partial.write_text(text)
            os.replace(partial, path)
        lines.append(f'.include "{path}"')
    if top:
        lines.append(f'.include "{TOP}"')
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    """A finished run; cpu_seconds and points are None where the log does not give them.

    cpu_seconds is the analysis time that ngspice reports, and process_seconds the CPU time of
    the whole ngspice process, model loading included.
    """

    log: str
    cpu_seconds: float
    points: int
    process_seconds: float = None


def run(setting, name, title, body):
    """Run one deck in batch and return its log. Any error line, or a missing result, raises."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text("\n".join([title, *body, ".end", ""]))
    environment = os.environ | {"OMP_NUM_THREADS": "1"}

    # The child is reaped with wait4 for its own CPU time, which stays right when several
    # runs go side by side from threads of one process.
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice stopped with code {process.returncode}; see {log}")
    if bad := FATAL.search(text):
        raise SpiceError(f"ngspice reported '{bad[0].strip()}'; see {log}")
    cpu = re.search(r"(?m)^Total analysis time \(seconds\) = *(\S+)", text)
    points = re.search(r"(?m)^No\. of Data Rows : *(\d+)", text)
    return Run(text, float(cpu[1]) if cpu else None, int(points[1]) if points else None,
               usage.ru_utime + usage.ru_stime)


def values(log, names):
    """The numbers that a deck printed as NAME = VALUE, for each of names."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
        if not matches:
            raise SpiceError(f"the run printed no value of {name}")
        found[name] = float(matches[-1])
    return found
