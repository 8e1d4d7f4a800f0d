import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


class SpiceError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "COIL_RS", "HEADER", "NETLIST", "DIR")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SpiceError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    settings = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["coil_rs"] = float(settings["coil_rs"])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


def run(deck, folder, name, timeout=3600):
    """Run one ngspice deck in batch mode in its own folder and return its log.

    A non-zero exit, a missing log or an error line in the log raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi, root=ROOT))
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{folder / name}.sp failed (exit {result.returncode}): " + "; ".join(bad[:3]))
    return text


def measures(log):
    """Values of 'name = number' lines in an ngspice log."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip()
        token = parts[1].split()
        if not key.isidentifier() or not token:
            continue
        try:
            values[key] = float(token[0])
        except ValueError:
            continue
    return values
