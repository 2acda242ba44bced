"""ngspice runs for the command benches"""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_MARKS = ("error:", "unable to open", "simulation(s) aborted", "timestep too small", "could not find", "unknown subckt",
               "unknown model", "fatal")
# How ngspice reached an operating point, best first
STARTS = ("direct", "gmin", "source", "fallback", "failed")
# Every bench must reach its operating point directly or by gmin stepping. Source stepping
# left decision latches set or halfway, and the transient fallback ends where a transient
# looked settled, which is no DC solution.
ACCEPTED_STARTS = ("direct", "gmin")
# What the op grid counts as reached
GRID_STARTS = ACCEPTED_STARTS
# Log lines that open a stage of the search, and those that end it
STAGE_MARKS = (
    ("starting dynamic gmin stepping", "gmin"),
    ("starting true gmin stepping", "gmin"),
    ("starting spice3 gmin stepping", "gmin"),
    ("starting source stepping", "source"),
    ("transient op started", "fallback"),
)
END_MARKS = (
    ("gmin stepping completed", "gmin"),
    ("source stepping completed", "source"),
    ("transient op finished successfully", "fallback"),
    ("transient op failed", "failed"),
)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class Environment:
    """The corner, sample and files that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temperature = float(environ["SIGNOFF_TEMP"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.pdk_root = pathlib.Path(environ.get("PDK_ROOT", "/opt/pdk"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def write_spiceinit(self):
        """Load the kit's compiled models and let decks find the project's files."""
        osdi = self.pdk_root / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for name in OSDI:
            if not (osdi / name).is_file():
                raise SimulationError(f"{osdi / name} is missing")
            lines.append(f"osdi {osdi / name}")
        lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def link(self, source, name):
        """Link a built file into the run folder under a lower-case name."""
        source = ROOT / source
        if not source.is_file():
            raise SimulationError(f"{source} is missing: run make first")
        target = self.folder / name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(source)


def start_kind(log_text):
    """The worst way in which the operating points of one ngspice log were reached.

    A direct solution prints nothing. A search that starts a stage and never reports its end
    counts as failed.
    """
    worst = 0
    stage = None
    for line in log_text.lower().splitlines():
        for mark, kind in END_MARKS:
            if mark in line:
                if stage is None and kind != "failed":
                    raise SimulationError(f"'{line.strip()}' without the start of its stage")
                worst = max(worst, STARTS.index(kind))
                stage = None
                break
        else:
            for mark, kind in STAGE_MARKS:
                if mark in line:
                    stage = kind
                    break
    if stage is not None:
        worst = max(worst, STARTS.index("failed"))
    return STARTS[worst]


def check_start(name, log_path, accepted=ACCEPTED_STARTS):
    """Fail a run whose operating point needed the transient fallback or was not found."""
    kind = start_kind(pathlib.Path(log_path).read_text(errors="replace"))
    if kind not in accepted:
        raise SimulationError(f"{name}: operating point reached by {kind} ({', '.join(accepted)} accepted), "
                              f"see {log_path}")
    return kind


def run(folder, name, deck, outputs=(), accepted=ACCEPTED_STARTS):
    """Run one deck in batch mode and fail on any sign of a broken run."""
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    lowered = (result.stdout + result.stderr).lower()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    check_start(name, log_path, accepted)
    for mark in ERROR_MARKS:
        if mark in lowered:
            raise SimulationError(f"{name}: ngspice reported '{mark}', see {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: no {output} was written, see {log_path}")
    return log_path
