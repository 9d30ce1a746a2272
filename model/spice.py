"""Running the model's ngspice decks. Any sign of a failed simulation raises SimulationFailed: a non-zero
exit, a line that reports an error, an abort or a step too small, or an output file the deck did not write.
Reading the files is benches/measure.py's (read_table, read_pairs), which raise on a missing or garbled file."""

import os
import re
import subprocess

FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence", re.IGNORECASE)


class SimulationFailed(Exception):
    """An ngspice run that did not finish cleanly, or left an output out."""


def failures(log):
    """The lines of an ngspice log that report a failure."""
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def run(deck, outputs=()):
    """Run ngspice in batch mode on a deck, in the deck's folder; its log goes beside it (NAME.log).
    outputs: files the deck must have written there."""
    folder, name = os.path.split(os.path.abspath(deck))
    log_path = os.path.join(folder, os.path.splitext(name)[0] + ".log")
    for output in outputs:
        # A file of an earlier run in the same folder must not pass for this run's.
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exited with {done.returncode} (log {log_path})")
    bad = failures(text)
    if bad:
        raise SimulationFailed(f"{name}: {bad[0]} (log {log_path})")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise SimulationFailed(f"{name}: wrote no {output} (log {log_path})")
    return text
