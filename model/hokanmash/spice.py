# ============================================================================
# spice.py  decks of the command benches and their ngspice runs
# ============================================================================

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The same start-up settings as signoff's own deck runs
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench in its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name    = environ["SIGNOFF_CORNER"]
            self.header  = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder  = Path(environ["SIGNOFF_DIR"])
            self.vdd     = float(environ["SIGNOFF_VDD"])
            self.temp    = float(environ["SIGNOFF_TEMP"])
            self.vcm     = float(environ["SIGNOFF_VCM"])
            self.vrefp   = float(environ["SIGNOFF_VREFP"])
            self.vrefn   = float(environ["SIGNOFF_VREFN"])
        except KeyError as error:
            raise SimulationError(f"signoff did not set {error.args[0]}") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")

    @property
    def vref(self):
        return self.vrefp - self.vrefn


def compose(corner, body, name, parents=("int2",), stimulus=None):
    """Deck `name`.spice in its own folder: the body's title, the corner's
    header and cells, the parents from ip/, then the rest of the body."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / body).read_text().splitlines()
    # The body's own includes are found beside it, except the stimulus
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] != "stimulus.spice":
            lines[index] = f".include {(ROOT / body).parent / fields[1]}"
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {ROOT / 'ip' / (parent + '.spice')}" for parent in parents]
    deck = [lines[0], ""] + includes + lines[1:]
    (folder / f"{name}.spice").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    if stimulus is not None:
        (folder / "stimulus.spice").write_text(stimulus)
    return folder / f"{name}.spice"


def run(deck, timeout_s):
    """ngspice in batch mode in the deck's folder. Raises on any failure."""
    folder = deck.parent
    log = folder / (deck.stem + ".log")
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {timeout_s} s") from None
    except OSError as error:
        raise SimulationError(f"ngspice did not start: {error}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered:
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return text


def pwl(values, times, edge):
    """PWL points that hold each value from its time, with linear edges."""
    points = []
    previous = None
    for value, time in zip(values, times):
        if previous is None:
            points.append((0.0, value))
        elif value != previous:
            points.append((time, previous))
            points.append((time + edge, value))
        previous = value
    text = [f"{time:.6g} {value:.9g}" for time, value in points]
    return "\n+ ".join(" ".join(text[i:i + 6]) for i in range(0, len(text), 6))
