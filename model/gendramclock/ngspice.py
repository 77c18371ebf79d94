# ----------------------------------------------------------------------
# ngspice.py   Runs a bench deck in its own folder
# ----------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def spiceinit_text():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def corner_from_environment():
    """Corner settings that signoff passes to a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise SimulationError("bench needs " + ", ".join(missing) + " from signoff")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dvdd": float(os.environ["SIGNOFF_DVDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "res": os.environ.get("SIGNOFF_RES") or "typ",
    }


def run(deck_text, folder, name):
    """Write the deck into folder, run ngspice in batch mode there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail} (see {log})")
    return text
