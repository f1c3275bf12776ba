# ============================================================================
# spice_run.py  block decks run inside a sign-off command bench
# ============================================================================

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
COSIM_IMAGE = ROOT / "build" / "cosim" / "rect_cal_cosim.vvp"
MODEL_OSDI = ROOT / "build" / "model" / "pirogue_rect.osdi"

# Cells come from the sign-off netlist, so the decks' own copies are dropped.
CELL_INCLUDE = re.compile(r"^\s*\.include\s+(\S*build/(xschem|extracted)/\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass
class Corner:
    """The corner of a command bench run, from the variables signoff sets."""
    name: str
    folder: Path
    header: Path
    netlist: Path
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        try:
            corner = cls(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]),
                         Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
            corner.params = {"vpk": float(os.environ["SIGNOFF_VPK"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
                             "temp": float(os.environ["SIGNOFF_TEMP"])}
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"not run by signoff with a corner: {error}") from None
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file from signoff")
        return corner


def flatten(deck, dropped=()):
    """Lines of a deck with its includes inlined, less models and cell netlists."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    lines = []
    for line in deck.read_text().split("\n"):
        if LIBRARY.match(line) or CELL_INCLUDE.match(line):
            continue
        found = INCLUDE.match(line)
        if found:
            included = (deck.parent / found.group(1)).resolve()
            if included.name not in dropped:
                lines += flatten(included, dropped)
            continue
        lines.append(line)
    return lines


def compose(deck, corner, name, overrides=None, extra=(), dropped=()):
    """A runnable deck in the run folder: header, cells, the deck, then parameters.

    The parameters go last, since the deck's own .param lines would
    otherwise override the corner's.
    """
    body = flatten(deck, dropped)
    title, body = body[0], body[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    params = {"vpk": corner.params["vpk"], "vdd": corner.params["vdd"], **(overrides or {})}
    text = [title, f".include {corner.header}", f".include {corner.netlist}", *extra, *body,
            *(f".param {key}={value}" for key, value in params.items()), ".end", ""]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(text).replace("$ROOT/build/cosim/rect_cal_cosim.vvp", "./rect_cal_cosim.vvp"))
    return path


def prepare(corner, model=False):
    """Links and start-up files that the decks need in the run folder."""
    if not COSIM_IMAGE.is_file():
        raise MeasurementError(f"{COSIM_IMAGE}: no image of rect_cal; run make netlists")
    link = corner.folder / "rect_cal_cosim.vvp"
    if not link.exists():
        link.symlink_to(COSIM_IMAGE)
    if model:
        if not MODEL_OSDI.is_file():
            raise MeasurementError(f"{MODEL_OSDI}: no compiled model; run make model")
        (corner.folder / ".spiceinit").write_text(f"osdi {MODEL_OSDI}\n")


def simulate(deck, folder):
    """Run ngspice on one deck; any error line or a failed exit fails the run."""
    log = Path(folder) / (Path(deck).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(Path(folder) / "cpu_seconds.txt", "a") as record:
        record.write(f"{Path(deck).stem} {seconds:.1f}\n")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if line.strip().startswith("Error")]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise MeasurementError(f"{Path(deck).name}: {reason} (see {log})")
    return text


def run_deck(deck, corner, name, overrides, written, extra=(), dropped=()):
    """Compose and run one deck in the run folder; its log, and the table
    that it writes as written kept under the run's own name."""
    log = simulate(compose(deck, corner, name, overrides, extra, dropped), corner.folder)
    table = corner.folder / f"{name}.txt"
    (corner.folder / written).replace(table)
    return log, table


def figures(text, names):
    """The named 'name = number' lines of a log; every name must be there."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)} in the log")
    return {name: found[name] for name in names}
