# ----------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs for the command benches
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

# ngspice can report an error and still exit 0
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doanalyses:", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def check_log(path):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise SimulationError(f"{path}:{number}: ngspice reports: {line.strip()}")


def run_deck(folder, deck):
    """Run deck (a file in folder) with ngspice -b in folder, logging to its stem's .log.

    Under signoff, SPICE_USERINIT_DIR points ngspice at the sign-off's own
    settings, so these runs share the mode of its benches.
    """
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT, check=False)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    if result.returncode != 0:
        raise SimulationError(f"{folder / deck}: ngspice exited with {result.returncode}, see {log}")
    check_log(log)
    return log
