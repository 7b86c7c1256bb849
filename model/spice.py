"""ngspice runs and raw files"""

import os
import re
import resource
import subprocess

import numpy as np

# ngspice reports these and still exits with 0
FAILURES = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix|"
                      r".*no convergence|.*gmin stepping failed|.*source stepping failed|"
                      r".*doanalyses:|.*fatal)", re.IGNORECASE)
# the operating point's first Newton attempt may meet a singular matrix; ngspice
# then steps gmin or the sources, and a completed stepping is a converged point
SINGULAR = re.compile(r".*singular matrix", re.IGNORECASE)
STEPPING = re.compile(r"note: starting .*stepping", re.IGNORECASE)
STEPPED = re.compile(r"note: .*stepping completed", re.IGNORECASE)


def problems_in(text):
    """The failure lines of a log, less a singular first attempt that stepping then solved."""
    lines = [line.strip() for line in text.splitlines()]
    problems = []
    for index, line in enumerate(lines):
        if not FAILURES.match(line):
            continue
        if SINGULAR.match(line) and recovered(lines[index + 1:]):
            continue
        problems.append(line)
    return problems


def recovered(after):
    """True if the lines after a singular matrix start a stepping that completes."""
    following = [line for line in after if line][:3]
    if not following or not STEPPING.match(following[0]):
        return False
    for line in after:
        if FAILURES.match(line):
            return False
        if STEPPED.match(line):
            return True
    return False


class SimulationError(RuntimeError):
    pass


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def start(folder, name, deck):
    """Write a deck and start ngspice on it in the background."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return name, process, log


def finish(folder, run, outputs=()):
    """Wait for a run and check its log and the files it must write."""
    name, process, log = run
    process.wait()
    log.close()
    with open(os.path.join(folder, name + ".log")) as handle:
        text = handle.read()
    problems = problems_in(text)
    if process.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {process.returncode}"
        raise SimulationError(f"{name}: {detail} (see {name}.log)")
    for output in outputs:
        path = os.path.join(folder, output)
        if not os.path.exists(path) or os.path.getsize(path) == 0:
            raise SimulationError(f"{name}: wrote no {output} (see {name}.log)")


def run_all(folder, decks, parallel=2):
    """Run decks (name -> (text, outputs)), two at a time."""
    pending = list(decks.items())
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name, (deck, outputs) = pending.pop(0)
            running.append((start(folder, name, deck), outputs))
        run, outputs = running.pop(0)
        finish(folder, run, outputs)


def read_raw(path):
    """Plots of an ASCII raw file: a list of dicts of vectors by lower-case name."""
    if not os.path.exists(path):
        raise SimulationError(f"no raw file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        index += 1
        while not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip().lower()] = value.strip()
            index += 1
        count = int(header["no. variables"])
        points = int(header["no. points"])
        complex_values = "complex" in header.get("flags", "")
        names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
        index += count + 1
        if not lines[index].startswith("Values:"):
            raise SimulationError(f"{path}: no values after the variables")
        index += 1
        tokens = []
        while len(tokens) < points * (count + 1) and index < len(lines):
            if lines[index].startswith("Title:"):
                break
            tokens += lines[index].split()
            index += 1
        # every point starts with its index
        table = np.array(tokens, dtype=object).reshape(points, count + 1)[:, 1:]
        if complex_values:
            data = np.array([[complex(*map(float, cell.split(","))) for cell in row]
                             for row in table])
        else:
            data = table.astype(float)
        plot = {name: data[:, k] for k, name in enumerate(names)}
        plot["plotname"] = header.get("plotname", "")
        plots.append(plot)
    if not plots:
        raise SimulationError(f"{path}: no plot")
    return plots
