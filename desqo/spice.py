# ==============================================================================
# spice.py  ngspice runs for the command benches
# ==============================================================================

import fcntl
import hashlib
import os
import re
import subprocess
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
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


# A MOS device as Magic extracts it: a subcircuit call with its four nets, the model, W, L and
# the junction geometry, and nothing else
MOS_LINE = re.compile(r"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)((?:\s+\w+=\S+)*)\s*$")
MOS_GEOMETRY = ("ad", "as", "pd", "ps")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix, as Magic writes 2.3203k."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise SpiceError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SPICE_SCALE.get(found[2], 1.0)


def drawn_cells(config=ROOT / "signoff" / "desqo.toml"):
    """The cells that signoff extracts from a layout, as the sign-off configuration names them."""
    with open(config, "rb") as file:
        return {entry["name"].lower() for entry in tomllib.load(file).get("cell", []) if "layout" in entry}


def merge_parallel(text, cells):
    """The netlist with the parallel MOS fingers of the subcircuits named in cells as one device each.

    Devices in Magic's extracted form of one model, W and L on the same four nets, drain and
    source in either order, become one device with m (and the kit's mult) set to their count,
    whose junction areas and perimeters are the fingers' mean, so that the sums are unchanged.
    The circuit's equations stay the same, and the fingers of a drawn block cost one device
    evaluation instead of one each. Every other line stays as it is: other subcircuits, devices
    with any other parameter, and a line continued on the next.
    """
    lines, groups, inside = [], None, False
    given = text.splitlines()
    for index, line in enumerate(given):
        if opened := re.match(r"(?i)^\.subckt\s+(\S+)", line):
            if inside:
                raise SpiceError("a subcircuit is defined inside another one")
            inside, groups = True, {} if opened[1].lower() in cells else None
        elif inside and re.match(r"(?i)^\.ends\b", line):
            inside, groups = False, None
        continued = index + 1 < len(given) and given[index + 1].startswith("+")
        found = MOS_LINE.match(line) if groups is not None and not continued else None
        values = dict(re.findall(r"(\w+)=(\S+)", found[7])) if found else {}
        if not found or set(values) != {"w", "l", *MOS_GEOMETRY} or len(values) != len(found[7].split()):
            lines.append(line)
            continue
        name, drain, gate, source, body, model = found.groups()[:6]
        finger = {key: spice_number(values[key]) for key in MOS_GEOMETRY} | {"line": line}
        if source < drain:
            drain, source = source, drain
            finger["ad"], finger["as"], finger["pd"], finger["ps"] = finger["as"], finger["ad"], finger["ps"], finger["pd"]
        key = (drain, gate, source, body, model, values["w"], values["l"])
        if key not in groups:
            # the first finger's place in the listing holds the group
            groups[key] = []
            lines.append(groups[key])
        groups[key].append(finger)
    if inside:
        raise SpiceError("the netlist ends inside a subcircuit")
    return "\n".join(entry if isinstance(entry, str) else merged_line(entry) for entry in lines) + "\n"


def merged_line(fingers):
    """One finger's line as given, or the device that stands for several."""
    if len(fingers) == 1:
        return fingers[0]["line"]
    words = fingers[0]["line"].split()
    drain, source = sorted([words[1], words[3]])
    mean = {key: sum(finger[key] for finger in fingers) / len(fingers) for key in MOS_GEOMETRY}
    values = dict(re.findall(r"(\w+)=(\S+)", fingers[0]["line"]))
    geometry = " ".join(f"{key}={mean[key]:.9g}" for key in MOS_GEOMETRY)
    return (f"{words[0]} {drain} {words[2]} {source} {words[4]} {words[5]} {geometry} w={values['w']} l={values['l']} "
            f"mult={len(fingers)} m={len(fingers)}")


def without_mismatch(setting):
    """Whether the corner's header turns the kit's mismatch off, as every run at a corner does.

    With mismatch each finger draws its own offset, so the fingers are not merged then.
    """
    switch = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", setting.header.read_text())
    if len(switch) != 1:
        raise SpiceError(f"{setting.header} sets MC_MM_SWITCH {len(switch)} times, not once")
    return spice_number(switch[0]) == 0


def folder_file(setting, stem, text):
    """text in a file of the run's folder named by its content, swapped in whole.

    Decks that run side by side in one folder can need different files, so each text gets its
    own name.
    """
    path = setting.folder / f"{stem}_{hashlib.sha1(text.encode()).hexdigest()[:10]}.spice"
    if not path.is_file() or path.read_text() != text:
        partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def cells_file(setting, text, stem="cells"):
    """The file that a deck includes for the cells text: the drawn cells' fingers merged at a corner."""
    return folder_file(setting, stem, merge_parallel(text, drawn_cells()) if without_mismatch(setting) else text)


def preamble(setting, *, kit=("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"), top=True, cells=None):
    """The lines that load a corner's models, the cells (signoff's, or the file cells) and the top level."""
    netlist = (cells or setting.netlist).read_text()
    lines = [f'.include "{setting.header}"', f'.include "{cells_file(setting, netlist)}"']
    if top:
        kit = tuple(kit) + tuple(sorted(set(re.findall(r"(?m)^x\S+\s.*?\s(sky130_fd_sc_hd__\w+)\s*$", TOP.read_text()))))
    extra = kit_cells(dict.fromkeys(kit), netlist)
    if extra:
        lines.append(f'.include "{cells_file(setting, extra + chr(10), "kit_cells")}"')
    if top:
        lines.append(f'.include "{TOP}"')
    return lines


# ------------------------------------------------------------------------------
# Run slots
# ------------------------------------------------------------------------------

class MachineSlots:
    """At most count ngspice runs at once among every process of the machine that shares folder.

    Each slot is a file held with flock, which the kernel lets go when its holder ends, however
    it ends. A run asked for first holds a marker file the same way while it waits, and the
    other runs wait while a held one is there; runs of one kind take the slots in no set order.
    A marker that nobody holds is left by a run that ended while waiting, and is removed, so a
    process number used again by another process keeps no run waiting. A run that looked for
    markers just before one appeared may still take the next free slot.
    """

    MARKER = re.compile(r"first-\d+-\d+")

    def __init__(self, folder, count, poll_seconds=0.2):
        if not isinstance(count, int) or count < 1:
            raise SpiceError(f"a run limit of {count!r} slots")
        self.folder, self.count, self.poll = Path(folder), count, poll_seconds

    def first_waiting(self):
        """Whether a run asked for first is waiting; markers that nobody holds are removed."""
        for marker in self.folder.glob("first-*"):
            if not self.MARKER.fullmatch(marker.name):
                raise SpiceError(f"{marker} is not a waiting run's marker")
            try:
                descriptor = os.open(marker, os.O_RDONLY)
            except FileNotFoundError:
                continue
            try:
                try:
                    fcntl.flock(descriptor, fcntl.LOCK_SH | fcntl.LOCK_NB)
                except BlockingIOError:
                    return True
                # Removed only while the name still leads to the file found unheld
                try:
                    if os.stat(marker).st_ino == os.fstat(descriptor).st_ino:
                        marker.unlink()
                except FileNotFoundError:
                    pass
            finally:
                os.close(descriptor)
        return False

    def take(self):
        """A held slot's descriptor, or None when every slot is held."""
        for index in range(self.count):
            descriptor = os.open(self.folder / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(descriptor)
                continue
            return descriptor
        return None

    @contextmanager
    def held(self, first=False):
        """Waits for a slot and holds it for the body; yields the seconds waited."""
        self.folder.mkdir(parents=True, exist_ok=True)
        began = time.monotonic()
        name = f"first-{os.getpid()}-{threading.get_ident()}"
        marker, held_marker, descriptor = self.folder / name, None, None
        try:
            if first:
                # Locked under a name that others do not look at, then renamed, so that no
                # other process finds the marker before it is held
                hidden = self.folder / f".{name}"
                held_marker = os.open(hidden, os.O_RDWR | os.O_CREAT | os.O_TRUNC, 0o666)
                fcntl.flock(held_marker, fcntl.LOCK_EX)
                os.rename(hidden, marker)
            while descriptor is None:
                if first or not self.first_waiting():
                    descriptor = self.take()
                if descriptor is None:
                    time.sleep(self.poll)
        finally:
            if held_marker is not None:
                marker.unlink(missing_ok=True)
                (self.folder / f".{name}").unlink(missing_ok=True)
                os.close(held_marker)
        try:
            yield time.monotonic() - began
        finally:
            os.close(descriptor)


# The benches that signoff starts side by side each start runs of their own: in the sign-off
# run of 520baef the load reached 26 on 8 cores, where a run took 1.6 times the CPU time that
# it takes eight at a time (datasheet, section 8.2). So every run of the project takes one of
# these slots, one a core that this process may use, shared through a folder outside the
# project, which a planted fault's copy of the project also reaches.
MACHINE = MachineSlots(Path(tempfile.gettempdir()) / "desqo_run_slots", len(os.sched_getaffinity(0)))

# Whether this process's runs take a free slot ahead of other processes' runs. The loop bench
# sets it: its settling runs, and the check chain beside them, are the sign-off's longest path.
RUNS_AHEAD = False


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
    waited_seconds: float = 0.0


def run(setting, name, title, body):
    """Run one deck in batch and return its log. Any error line, or a missing result, raises.

    The run waits for a slot of MACHINE, ahead of other processes' runs if RUNS_AHEAD.
    """
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text("\n".join([title, *body, ".end", ""]))
    environment = os.environ | {"OMP_NUM_THREADS": "1"}

    # The child is reaped with wait4 for its own CPU time, which stays right when several
    # runs go side by side from threads of one process.
    with MACHINE.held(RUNS_AHEAD) as waited, open(log, "w") as output:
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
               usage.ru_utime + usage.ru_stime, waited)


def values(log, names):
    """The numbers that a deck printed as NAME = VALUE, for each of names."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
        if not matches:
            raise SpiceError(f"the run printed no value of {name}")
        found[name] = float(matches[-1])
    return found
