import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sedge import ROOT

LIMITS = ROOT / "signoff/sedge.limits.toml"
MOS_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"

# lines that Magic writes in an extracted cell
EXTRACTED_LINE = re.compile(r"(\*.*|\.subckt\s.*|\.ends\b.*|[XxCcRr]\S*\s.*)", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path: Path = LIMITS, names=None):
    """The corners of the locked limits, in their order, or the ones named."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path.name}: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpiceError(f"{path.name}: corners must be [[corner]] tables")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path.name}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    if not corners:
        raise SpiceError(f"{path.name}: no [[corner]]")
    if names is None:
        return corners
    known = {corner.name: corner for corner in corners}
    missing = [name for name in names if name not in known]
    if missing:
        raise SpiceError(f"no corner {', '.join(missing)} in {path.name}; it has {', '.join(known)}")
    return [known[name] for name in names]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def models(corner: Corner, root: Path | None = None):
    """The kit's MOS corner library and its section for the corner, and the PSP model."""
    root = Path(root or pdk_root())
    library, osdi = root / MOS_LIBRARY, root / OSDI
    for path in (library, osdi):
        if not path.is_file():
            raise SpiceError(f"missing model file {path}")
    section = f"mos_{corner.process}"
    sections = re.findall(r"^\.lib\s+(\S+)", library.read_text(), re.IGNORECASE | re.MULTILINE)
    if section.lower() not in (name.lower() for name in sections):
        raise SpiceError(f"corner {corner.name}: the kit's {library.name} has no section {section}")
    return library, section, osdi


def read_extracted(path: Path, name: str, ports: list):
    """Checks an extracted cell netlist: one subcircuit of the cell with its ports in order."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no extracted netlist {path} (signoff extract signoff/sedge.toml {name})")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text:
            continue
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        if not EXTRACTED_LINE.fullmatch(text):
            raise SpiceError(f"{path.name}:{number}: line not understood: {text[:60]!r}")
        lines.append((number, text))
    heads = [text.split() for _, text in lines if text.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1] != name:
        raise SpiceError(f"{path.name}: one .subckt {name} is expected")
    if heads[0][2:] != list(ports):
        raise SpiceError(f"{path.name}: ports {heads[0][2:]} differ from the schematic's {list(ports)}")
    if not any(text.lower().startswith(".ends") for _, text in lines):
        raise SpiceError(f"{path.name}: no .ends")
    if not any(text[0] in "Xx" for _, text in lines):
        raise SpiceError(f"{path.name}: no device")
    return path


def spiceinit(osdi: Path):
    return f"set num_threads=1\nosdi '{osdi}'\n"


def run(deck: str, folder: Path, osdi: Path):
    """Runs one deck in its own folder with one thread; returns {tag: {name: value}}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) and not re.search(r"measure|no such variable", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {first}")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "sedge":
            tag, key = words[1], words[2]
            if len(words) != 4:
                raise SpiceError(f"{folder}: measurement {tag} {key} did not resolve")
            try:
                value = float(words[3])
            except ValueError:
                raise SpiceError(f"{folder}: measurement {tag} {key} printed {words[3]!r}") from None
            found.setdefault(tag, {})[key] = value
    return found
