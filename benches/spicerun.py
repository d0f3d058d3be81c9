"""ngspice runs for the command benches: retries after a timestep too small, and CPU time."""

import pathlib
import re
import resource
import subprocess

FAILURES = re.compile(r"timestep too small|simulation interrupted|error on line|fatal", re.IGNORECASE)
ERROR_LINE = re.compile(r"^(Error|ERROR)", re.MULTILINE)
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)
# a deck that ends its transient with 'stop when' echoes this line once its condition holds at
# the end; ngspice then reports the transient as interrupted, which is no failure
STOPPED = re.compile(r"^analysis stopped by the deck$", re.MULTILINE)
INTERRUPTED = re.compile(r"^tran simulation interrupted$", re.MULTILINE | re.IGNORECASE)


class SpiceError(Exception):
    pass


def failure(returncode, text):
    """What makes a run worthless, or None when it ran through."""
    if returncode != 0:
        return f"exit {returncode}"
    if STOPPED.search(text):
        text = INTERRUPTED.sub("", text)
    match = FAILURES.search(text) or ERROR_LINE.search(text)
    return match[0].lower() if match else None


def run(folder, name, deck, attempts):
    """Run deck(settings) in folder for each settings of attempts in turn, and return the log text."""
    return run_counted(folder, name, deck, attempts)[0]


def run_counted(folder, name, deck, attempts):
    """Run deck(settings) in folder for each settings of attempts in turn; return the log text and
    the number (from 1) of the attempt that ran through.

    Attempt 1 is NAME.sp with NAME.log, attempt n is NAME_n.sp. Only a timestep too small
    goes on to the next settings; any other failure, or the last attempt failing, raises SpiceError.
    """
    folder = pathlib.Path(folder)
    for number, settings in enumerate(attempts, 1):
        stem = name if number == 1 else f"{name}_{number}"
        (folder / f"{stem}.sp").write_text(deck(settings))

        # ngspice's own output is kept apart, so that a retried stop is not read as the bench's failure
        result = subprocess.run(["ngspice", "-b", "-o", f"{stem}.log", f"{stem}.sp"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        (folder / f"{stem}.out").write_text(result.stdout)
        log_path = folder / f"{stem}.log"
        log = log_path.read_text(errors="replace") if log_path.is_file() else ""
        problem = failure(result.returncode, log + "\n" + result.stdout)
        if problem is None:
            print(f"{name}: attempt {number} of {len(attempts)} ran through with {settings}")
            return log, number

        if not TIMESTEP.search(log + result.stdout) or number == len(attempts):
            raise SpiceError(f"{stem}.sp failed ({problem}), see {log_path}")
        print(f"{name}: attempt {number} with {settings} stopped on a small timestep, next {attempts[number]}")
    raise SpiceError(f"{name}: no attempts given")


def level_includes(root, netlist_text, levels):
    """.include lines for the schematic levels (spice/NAME.spice) that the netlist does not define."""
    listed = netlist_text.lower()
    return "".join(f".include {root / 'spice' / (level + '.spice')}\n" for level in levels
                   if f".subckt {level} " not in listed)


def print_cpu():
    """Print cpu_s, the user and system CPU time of the child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
