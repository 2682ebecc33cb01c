# =============================================================================
# decks.py  Bench deck replay and ngspice runs
# =============================================================================

import os
import re
import subprocess

from wordline import netlist
from wordline.figures import FigureError, parse_figures

# ngspice goes on after some failures, such as a d_cosim model whose file is
# missing, so the log is read for them as well as the exit status.
FAILURE = re.compile(r"^\s*error|unable to open|could not find|simulation interrupted",
                     re.MULTILINE | re.IGNORECASE)

PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


class DeckError(Exception):
    pass


# ---------------------------------------------------------------- deck text

def subcircuit_names(path):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    for line in netlist.logical_lines(netlist.read_text(path)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
    return names


def replay_deck(bench_deck, header, cells, root, pdk_root, cell_names=(), control=False):
    """A bench deck with the sign-off header and cells, its includes inlined
    and its control block only if asked for.

    The deck's own copies of the cells are dropped, as sign-off drops them
    from a plain deck, because a drawn cell's extracted netlist replaces its
    schematic and ngspice would keep only one of two definitions.
    """
    lines = netlist.expand(bench_deck, root, (pdk_root,))
    body, in_control, dropping = [], False, False
    for line in lines[1:]:
        words = line.strip().split()
        word = words[0].lower() if words else ""
        if dropping:
            dropping = word != ".ends"
            continue
        if word == ".subckt" and len(words) > 1 and words[1].lower() in cell_names:
            dropping = True
            continue
        if word == ".control" and not control:
            in_control = True
        if not in_control and word != ".end":
            body.append(line)
        if word == ".endc":
            in_control = False
    return [f"* replay of {os.path.basename(bench_deck)}",
            f".include {header}", f".include {cells}"] + body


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
    out, dropping, depth = [], False, 0
    for line in lines:
        stripped = line.strip()
        if dropping and stripped.startswith("+"):
            continue
        words = stripped.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        dropping = depth == 0 and word in names
        if not dropping:
            out.append(line)
    return out


# ---------------------------------------------------------------- runs

class Runner:
    """Writes decks into a bench run's folder with the sign-off header and
    netlist, and runs them through ngspice."""

    def __init__(self, header, cells, folder, root, pdk_root):
        self.header, self.cells, self.folder = header, cells, folder
        self.root, self.pdk_root = root, pdk_root
        self._cell_names = None

    @property
    def cell_names(self):
        if self._cell_names is None:
            self._cell_names = subcircuit_names(self.cells)
        return self._cell_names

    def lines(self, deck, control=True):
        """A bench deck of the project as a replay, the deck's own copies of
        the sign-off cells dropped."""
        return replay_deck(os.path.join(self.root, deck), self.header, self.cells, self.root,
                           self.pdk_root, self.cell_names, control)

    def write(self, name, lines):
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def simulate(self, name):
        """Run the folder's deck NAME.sp, and return its log's path and text."""
        deck_path = os.path.join(self.folder, f"{name}.sp")
        log_path = os.path.join(self.folder, f"{name}.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(log_path) as log:
            text = log.read()
        if result.returncode != 0 or FAILURE.search(text):
            raise DeckError(f"ngspice failed on {deck_path}; see {log_path}")
        return log_path, text

    def run(self, lines, name, expected):
        """Write and run a deck, and return the figures that it prints, each
        expected one present."""
        self.write(name, lines + [".end"])
        log_path, text = self.simulate(name)
        try:
            return parse_figures(text, log_path, expected)
        except FigureError as error:
            raise DeckError(str(error)) from error


def environment_runner():
    """A runner for the header, netlist and folder that sign-off gives a
    command bench."""
    try:
        return Runner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      os.environ["SIGNOFF_DIR"], os.getcwd(), os.environ.get("PDK_ROOT", ""))
    except KeyError as error:
        raise DeckError(f"{error.args[0]} is not set") from error
