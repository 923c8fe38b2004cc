"""Results of ngspice decks that one sign-off run simulates more than once.

Benches model, loop and budget measure the same blocks at the same corner with the same decks
(the tuning staircases of the searched bands, the comparator, the divider, the pump table and
more). With FC_SIM_CACHE naming a folder, the first run of a deck leaves its log and the files
its wrdata lines write there, and a later run of the same deck in another folder takes copies.

Two decks are the same when their text is, once the run folder's path is taken out and each
included file is replaced by its contents without comment lines (the cell netlists differ only
in their title comment between benches). Other files are named by path: the kit's model files,
and what the included files include in turn. A deck that writes anything but wrdata files, or
writes outside its folder, is never shared. `make signoff` empties the folder before it runs, so
nothing outlives one sign-off run; without FC_SIM_CACHE every deck runs.
"""

import hashlib
import os
import re
import shutil

INCLUDE_LINE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)(.*)$", re.IGNORECASE)
WRDATA_WORD = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)
OTHER_WRITES = re.compile(r"^\s*(write|wrs2p|hardcopy|snsave|fprint)\b|>", re.IGNORECASE)
NOTE = "frond-clock cache: this log and the deck's wrdata files are copies from {folder}"


def folder():
    """The cache folder of this sign-off run, or None."""
    path = os.environ.get("FC_SIM_CACHE", "")
    return os.path.abspath(path) if path else None


def _contents(path):
    with open(path) as handle:
        lines = [line.rstrip() for line in handle if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def _control_lines(deck):
    """The lines between .control and .endc, where ngspice's own commands stand."""
    lines, inside = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            lines.append(line)
    return lines


def outputs(deck, run_folder):
    """The files a deck's wrdata lines write, relative to its folder; None if the deck writes
    anything else, or writes outside the folder."""
    run_folder = os.path.abspath(run_folder)
    found = []
    for line in _control_lines(deck):
        match = WRDATA_WORD.match(line)
        if match:
            path = os.path.normpath(os.path.join(run_folder, match.group(1)))
            if os.path.dirname(path) != run_folder:
                return None
            found.append(os.path.basename(path))
        elif OTHER_WRITES.search(line):
            return None
    return found


def key(deck, run_folder):
    """The deck's identity across run folders; None if an included file is missing."""
    run_folder = os.path.abspath(run_folder)
    lines = []
    for line in deck.splitlines()[1:]:           # the title line names the corner and bench
        match = INCLUDE_LINE.match(line)
        if match:
            path = os.path.join(run_folder, match.group(2))
            if not os.path.isfile(path):
                return None
            line = f"{match.group(1)}@{_contents(path)}{match.group(3)}"
        lines.append(line.replace(run_folder, "@FOLDER@"))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def fetch(deck, run_folder):
    """Copy a stored run of the same deck into run_folder and return its log, or None."""
    cache, found = folder(), outputs(deck, run_folder)
    identity = key(deck, run_folder) if cache and found is not None else None
    if identity is None:
        return None
    stored = os.path.join(cache, identity)
    if not os.path.isfile(os.path.join(stored, "log")):
        return None
    for name in found:
        shutil.copyfile(os.path.join(stored, name), os.path.join(run_folder, name))
    with open(os.path.join(stored, "log")) as handle:
        log = handle.read()
    with open(os.path.join(stored, "folder")) as handle:
        origin = handle.read().strip()
    return log + NOTE.format(folder=origin) + "\n"


def store(deck, run_folder, log):
    """Keep a finished run's log and wrdata files for later runs of the same deck."""
    cache, found = folder(), outputs(deck, run_folder)
    identity = key(deck, run_folder) if cache and found is not None else None
    if identity is None:
        return
    stored = os.path.join(cache, identity)
    if os.path.isdir(stored):
        return
    os.makedirs(cache, exist_ok=True)
    staging = f"{stored}.{os.getpid()}.{id(log)}"
    os.makedirs(staging)
    for name in found:
        shutil.copyfile(os.path.join(run_folder, name), os.path.join(staging, name))
    with open(os.path.join(staging, "folder"), "w") as handle:
        handle.write(os.path.abspath(run_folder) + "\n")
    with open(os.path.join(staging, "log"), "w") as handle:
        handle.write(log)
    try:
        os.rename(staging, stored)               # a run that finished first keeps its copy
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
