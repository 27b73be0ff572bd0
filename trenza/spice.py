import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such vector|"
                        r"could not find a valid modelname|undefined parameter|unknown subckt|too (?:few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+(\w+)", re.I)
VALUE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"


class SpiceError(RuntimeError):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path):
    """The [[corner]] entries of a sign-off limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not TOML ({error})") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: a [[corner]] needs name, process, vdd and temp") from None
    if not corners:
        raise SpiceError(f"{path}: no [[corner]]")
    return corners


def kit_models(process, root=None):
    """The cards of one process section of the kit's combined model library, with whole paths.

    ngspice loads these includes in about a sixth of the time that .lib takes."""
    root = Path(root or os.environ.get("PDK_ROOT") or "")
    library = root / COMBINED
    if not library.is_file():
        raise SpiceError(f"{library}: no sky130A combined model library (is PDK_ROOT set?)")
    return list(_section(library, process))


def _section(library, process):
    found = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text())
    if not found:
        raise SpiceError(f"{library}: no section {process}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_header(corner, root=None):
    return [*kit_models(corner.process, root), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


# RUNS
def run(text, folder, stem, timeout=None):
    """Run one deck in batch in its own folder, with one thread, and return ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads its start-up file from SPICE_USERINIT_DIR, so every run gets one thread and the kit's
    # compatibility mode, under signoff and in the tests alike.
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    path = folder / f"{stem}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=environment, stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {path} within {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {path}")
    return output


def read_log(text, wanted, may_fail=(), source="log", done=None):
    """Values of the named vectors and measures. A measure in may_fail is absent where it failed."""
    failed = set()
    may_fail = {name.lower() for name in may_fail}
    for line in text.splitlines():
        measure = FAILED_MEASURE.match(line)
        if measure and measure[1].lower() in may_fail:
            failed.add(measure[1].lower())
        elif ERROR_LINE.search(line):
            raise SpiceError(f"{source}: ngspice reported '{line.strip()[:160]}'")
    if done and done not in text:
        raise SpiceError(f"{source}: the deck did not run to its end")

    values = {}
    names = {name.lower() for name in wanted} | may_fail
    for line in text.splitlines():
        found = VALUE_LINE.match(line)
        if found and found[1].lower() in names:
            if not re.fullmatch(NUMBER, found[2]):
                raise SpiceError(f"{source}: {found[1]} = {found[2]!r} is not a number")
            values[found[1].lower()] = float(found[2])
    missing = [name for name in wanted if name.lower() not in values]
    missing += [name for name in may_fail if name not in values and name not in failed]
    if missing:
        raise SpiceError(f"{source}: no value for {', '.join(missing[:5])}" + " and more" * (len(missing) > 5))
    return values
