"""ngspice runs for the command benches"""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_MARKS = ("error:", "unable to open", "simulation(s) aborted", "timestep too small", "could not find", "unknown subckt",
               "unknown model", "fatal")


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


def run(folder, name, deck, outputs=()):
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
    for mark in ERROR_MARKS:
        if mark in lowered:
            raise SimulationError(f"{name}: ngspice reported '{mark}', see {log_path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: no {output} was written, see {log_path}")
    return log_path
