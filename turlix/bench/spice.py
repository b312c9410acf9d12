import os
import re
import subprocess

# warnings that gmin or source stepping recovers from are left to the figures
FAILURES = re.compile(r"^\s*error\b|abort|interrupted|too small|no such vector|can't find|could not find",
                      re.IGNORECASE)


class SimulationError(Exception):
    pass


def run(deck, log_name="deck.log"):
    """ngspice in batch mode on a deck in its own folder; the log, or SimulationError."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / log_name).write_text(log)
    if result.returncode:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}")
    for line in log.splitlines():
        if FAILURES.search(line):
            raise SimulationError(f"ngspice on {deck}: {line.strip()}")
    return log
