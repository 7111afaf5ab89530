"""Helpers the benches share: failing with the reason, the signoff environment, one ngspice run.

Plain functions; each takes the bench's name, which starts every message ("ring bench: ...").
A bench imports this file from its own folder (python3 bench/ring.py puts bench/ on the path).
"""
import os
import subprocess
import sys

# A log line that marks a failed simulation, matched in lower case. Lines that start with one
# of FAILED_START (leading blanks ignored), or that hold one of FAILED_ANY anywhere.
FAILED_START = ("error", "fatal")
FAILED_ANY = ("singular matrix", "timestep too small", "simulation(s) aborted",
              "transient op failed", "transient solution failed", "dc solution failed",
              "doanalyses: ")


def fail(bench, msg):
    """Print "<bench> bench: msg" on stderr and exit with status 1."""
    print("%s bench: %s" % (bench, msg), file=sys.stderr)
    sys.exit(1)


def env(bench, name):
    """The value of environment variable name (a SIGNOFF_* variable); fail when unset or empty."""
    v = os.environ.get(name)
    if not v:
        fail(bench, "environment variable %s is not set (run it through signoff)" % name)
    return v


def failed_lines(log):
    """The lines of an ngspice log that mark a failed simulation (see FAILED_START, FAILED_ANY)."""
    bad = []
    for line in log.splitlines():
        s = line.strip().lower()
        if s.startswith(FAILED_START) or any(k in s for k in FAILED_ANY):
            bad.append(line.strip())
    return bad


def ngspice(bench, folder, name, deck):
    """Write deck (the text) to folder/name.sp, run `ngspice -b` on it in folder, write its
    stdout then its stderr to folder/name.log, and return that text. Fail, with the exit
    status and the first three failure lines, when ngspice exits non-zero or its log holds a
    line of failed_lines()."""
    path = os.path.abspath(os.path.join(folder, name + ".sp"))
    log = os.path.abspath(os.path.join(folder, name + ".log"))
    with open(path, "w") as fh:
        fh.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                       errors="replace")
    text = r.stdout + r.stderr
    with open(log, "w") as fh:
        fh.write(text)
    bad = failed_lines(text)
    if r.returncode != 0 or bad:
        fail(bench, "ngspice failed on %s.sp (exit %d)%s; see %s"
             % (name, r.returncode, (": " + "; ".join(bad[:3])) if bad else "", log))
    return text
