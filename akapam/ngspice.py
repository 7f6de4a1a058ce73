"""One ngspice batch run with the kit's OSDI device loaded, failing loudly."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"\berror\b|aborted|interrupted|too small", re.IGNORECASE)

# Lines of `rusage all` that say where the time went. Its times are elapsed seconds, which a
# busy machine stretches, so CPU seconds come from the process itself (run_deck).
RUSAGE = re.compile(r"^(Total analysis time|Transient load time|Matrix factor time|Accepted timepoints|"
                    r"Rejected timepoints|Total iterations)(?: \(seconds\))? = (\S+)", re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice exited non-zero or its log reports a failure."""


def run(deck: str, folder: Path, name: str) -> str:
    """Write folder/name.sp, run it in folder and return the log, also kept as folder/name.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return run_deck(path, folder, name)[0]


def run_file(deck: Path, folder: Path, name: str) -> str:
    """Run a deck where it lies, from folder, and return its log."""
    return run_deck(deck, folder, name)[0]


def run_deck(path: Path, folder: Path, name: str) -> tuple[str, float]:
    """Run a deck file from folder, where its relative includes and outputs land; return the log
    (kept as folder/name.log) and the CPU seconds that ngspice used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = Path(path).resolve()
    if not path.is_file():
        raise SimulationError(f"{name}: no deck {path}")

    # The signoff header includes the model cards but does not load the OSDI device
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")

    # The run's own rusage from wait4, so that runs made side by side each count only their own time
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, {bad[:3]}; see {folder / name}.log")
    return log, cpu


def usage(log: str) -> str:
    """Where the run's `rusage all` report says the time went, in one line."""
    found = RUSAGE.findall(log)
    if not found:
        raise SimulationError("the log has no rusage report")
    return ", ".join(f"{name.lower()} {value}" for name, value in found)
