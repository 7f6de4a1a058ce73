"""One ngspice batch run with the kit's OSDI device loaded, failing loudly."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"\berror\b|aborted|interrupted|too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice exited non-zero or its log reports a failure."""


def run(deck: str, folder: Path, name: str) -> str:
    """Write folder/name.sp, run it in folder and return the log, also kept as folder/name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return run_file(path, folder, name)


def run_file(deck: Path, folder: Path, name: str) -> str:
    """Run a deck where it lies, from folder, so its relative includes find both the project and
    the files written into folder; the log is kept as folder/name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SimulationError(f"{name}: no deck {deck}")

    # The signoff header includes the model cards but does not load the OSDI device
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, {bad[:3]}; see {folder / name}.log")
    return log
