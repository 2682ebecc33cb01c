# =============================================================================
# decks.py  Block runs of the model bench through ngspice
# =============================================================================

import os
import re
import subprocess

from wordline.figures import FigureError, parse_figures
from wordline.stress import FAILURE, replay_deck, subcircuit_names

PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


class DeckError(Exception):
    pass


def set_params(lines, values):
    """The deck's lines with the named .param lines given new values.

    Every name must be a .param of the deck, so a misspelt setting fails
    instead of leaving the deck's default in force.
    """
    missing = set(values)
    out = []
    for line in lines:
        match = PARAM.match(line.strip())
        if match and match.group(1) in values:
            name = match.group(1)
            line = f".param {name} = {values[name]}"
            missing.discard(name)
        out.append(line)
    if missing:
        raise DeckError(f"deck has no .param {', '.join(sorted(missing))}")
    return out


def drop_instances(lines, names):
    """The deck's lines without the named top-level instances and their
    continuation lines."""
    names = {name.lower() for name in names}
    out, dropping = [], False
    for line in lines:
        stripped = line.strip()
        if dropping and stripped.startswith("+"):
            continue
        words = stripped.split()
        dropping = bool(words) and words[0].lower() in names
        if not dropping:
            out.append(line)
    return out


class Runner:
    """Writes and runs decks in the bench's folder with the sign-off header
    and netlist, the deck's own copies of the cells dropped."""

    def __init__(self, header, cells, folder, root, pdk_root):
        self.header, self.cells, self.folder = header, cells, folder
        self.root, self.pdk_root = root, pdk_root
        self.names = subcircuit_names(cells)

    def lines(self, deck):
        path = os.path.join(self.root, deck)
        return replay_deck(path, self.header, self.cells, self.root, self.pdk_root,
                           self.names, control=True)

    def run(self, lines, name, expected):
        deck_path = os.path.join(self.folder, f"{name}.sp")
        log_path = os.path.join(self.folder, f"{name}.log")
        with open(deck_path, "w") as handle:
            handle.write("\n".join(lines + [".end"]) + "\n")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(log_path) as log:
            text = log.read()
        if result.returncode != 0 or FAILURE.search(text):
            raise DeckError(f"ngspice failed on {deck_path}; see {log_path}")
        try:
            return parse_figures(text, log_path, expected)
        except FigureError as error:
            raise DeckError(str(error)) from error
