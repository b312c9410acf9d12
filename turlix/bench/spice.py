import os
import pathlib
import re
import resource
import subprocess

# warnings that gmin or source stepping recovers from are left to the figures
FAILURES = re.compile(r"^\s*error\b|abort|interrupted|too small|no such vector|can't find|could not find",
                      re.IGNORECASE)


# the CPU time of a bench command, which make ledger reads from its run folder
CPU_RECORD = "cpu.txt"


class SimulationError(Exception):
    pass


def record_cpu(directory):
    """CPU seconds of this process and of every child that it waited for, ngspice and posts included."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    (pathlib.Path(directory) / CPU_RECORD).write_text(f"{seconds:.3f}\n")
    return seconds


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
