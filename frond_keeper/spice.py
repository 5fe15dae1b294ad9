"""ngspice sessions on the shared library, one corner each."""

import ctypes
import ctypes.util
import itertools
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

# every line ngspice prints in a run that went well; any other line fails the run
KNOWN_LINES = [re.compile(pattern) for pattern in (
    r"$",
    r"Note: Compatibility modes selected: ",
    r"Circuit: ",
    r"option SCALE: Scale is set to 1e-06 for instance and model parameters$",
    r"Reset re-loads circuit ",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+$",
    r"Using (SPARSE 1\.3|KLU) as Direct Linear Solver$",
    r"Initial Transient Solution$",
    r"-+$",
    r"-+\s+-+$",
    r"Node\s+Voltage$",
    r"Source\s+Current$",
    r"\S+\s+[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$",
    r"Reference value\s*:\s*\S+$",
    r"No\. of Data Rows\s*:\s*\d+$",
)]
# convergence aids that ngspice reports on standard error and that end well; one that
# fails prints a further line, which fails the run
KNOWN_NOTES = [re.compile(pattern) for pattern in (
    r"Note: Starting dynamic gmin stepping$",
    r"Note: Dynamic gmin stepping completed$",
)]
MEASURED = re.compile(r"(\w+)\s*=\s*(\S+)")
# a row of setcirc's listing: the current circuit's row starts with the word Current
CIRCUIT_LINE = re.compile(r"(Current\s+)?(\d+)\s+(\*.*)$")

_sessions = itertools.count(1)


class SimulationError(RuntimeError):
    pass


def _number(value):
    """A number as ngspice reads it, with every digit of a double."""
    return repr(float(value))


def _split(line):
    """Stream and text of a printed line. The progress line of a run comes with no
    stream's name and ends in a carriage return; it counts as standard output."""
    stream, _, text = line.partition(" ")
    if stream not in ("stdout", "stderr"):
        return "stdout", line.strip()
    return stream, text.strip()


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


class _DlInfo(ctypes.Structure):
    _fields_ = [("fname", ctypes.c_char_p), ("fbase", ctypes.c_void_p),
                ("sname", ctypes.c_char_p), ("saddr", ctypes.c_void_p)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def library_path():
    """Where the system's libngspice lies, found through the dynamic loader."""
    name = ctypes.util.find_library("ngspice")
    if name is None:
        raise SimulationError("libngspice is not installed: the loader finds no library ngspice")
    library = ctypes.CDLL(name)
    loader = ctypes.CDLL(None)
    info = _DlInfo()
    address = ctypes.cast(library.ngSpice_Init, ctypes.c_void_p)
    if not loader.dladdr(address, ctypes.byref(info)) or not info.fname:
        raise SimulationError(f"cannot tell where {name} was loaded from")
    return Path(os.fsdecode(info.fname)).resolve()


def model_header(process, temperature, vdd):
    """Model, temperature and supply lines of a standalone deck at one corner.

    The lines are those of the process's section of the kit's combined library, with
    include paths made absolute. ngspice reads the whole library for each .lib of it, so
    the section written out loads many times faster.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    library = Path(root) / MODELS
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the model library {library}: {error.strerror}") from None

    # the process's section
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            break
        elif inside and words[:1] == [".include"] and len(words) == 2:
            lines.append(f".include {library.parent / words[1]}")
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
        elif inside and words and not line.lstrip().startswith("*"):
            raise SimulationError(f"{library}: section {process} holds a line this reader does not "
                                  f"know: {line.strip()}")
    else:
        raise SimulationError(f"{library} has no complete section {process}")
    return lines + [f".temp {temperature:g}", f".param vdd={vdd:g}"]


class Waveforms:
    """The vectors of one finished run, copied out of ngspice."""

    def __init__(self, deck, analysis, vectors):
        self.deck = deck
        self.analysis = analysis
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise SimulationError(f"{self.deck}: the {self.analysis} run saved no vector {name} "
                                  f"(saved: {', '.join(sorted(self.vectors))})") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def voltage(self, node):
        return self[node]

    def current(self, source):
        return self[f"{source}#branch"]

    @property
    def time(self):
        return self["time"]


class Session:
    """One ngspice instance holding one or more circuits, each run again with other parameters.

    The library keeps its state in globals, so each session loads a copy of it of its
    own; a second session on the same file would share the first one's circuit.
    """

    def __init__(self, deck, folder, name):
        self.name = name
        self.folder = Path(folder)
        if any(character.isspace() for character in str(self.folder.resolve()) + name):
            raise SimulationError(f"session {name}: ngspice cannot source a deck from a path with a "
                                  f"space ({self.folder / name})")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = self.folder / f"{name}.log"
        self.log.write_text("")
        self.runs = 0
        self.points = 0
        self.simulated = 0.0
        self.stopped = None
        self.deck = None
        self._decks = {}
        self._title = None
        self._reset = []
        self._lines = []
        self._measurable = False

        # private copy of the library
        copy = self.folder / f"libngspice.{os.getpid()}.{next(_sessions)}.so"
        shutil.copyfile(library_path(), copy)
        self._library = ctypes.CDLL(str(copy), mode=ctypes.RTLD_LOCAL)

        # the loaded library stays mapped without its file
        copy.unlink()
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._callbacks = (_SEND_CHAR(self._receive), _SEND_STAT(self._status), _EXIT(self._exit))
        self._library.ngSpice_Init(*self._callbacks, None, None, None, None)

        # settings, then the first circuit
        for setting in SETTINGS:
            self._command(setting)
        self.load(deck, name)

    def load(self, deck, name):
        """Source one more deck as a circuit of the session, which becomes the current one.

        A circuit is known by its deck's title line, since ngspice numbers its circuits
        afresh at every reset. ngspice lists titles in lower case, so they compare so.
        """
        title = deck.splitlines()[0].strip().lower() if deck.strip() else ""
        if not title.startswith("*"):
            self._fail(f"deck {name} must start with a title line that begins with '*', got {title!r}")
        if title in self._decks:
            self._fail(f"deck {name} has the title {title!r} of a circuit that the session holds already")
        if name in (path.stem for path in self._decks.values()):
            self._fail(f"deck name {name!r} is taken in the session already")
        if any(character.isspace() for character in name):
            self._fail(f"deck name {name!r} holds a space")
        path = self.folder / f"{name}.sp"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        self.deck = path
        self._command(f"source {path}")
        self._decks[title] = path
        self._title = title
        self._measurable = False
        return title

    @property
    def circuits(self):
        """Titles of the session's circuits, in the order they were loaded."""
        return list(self._decks)

    def _listing(self):
        """ngspice's circuits, in its numbering, and the index of the current one."""
        printed = self._command("setcirc", allowed=lambda text: text == "List of circuits loaded:"
                                or CIRCUIT_LINE.match(text))
        titles, current = [], None
        for line in printed:
            match = CIRCUIT_LINE.match(line)
            if match is None:
                continue
            number = int(match.group(2))
            if number != len(titles) + 1:
                self._fail("setcirc listed its circuits out of order", line)
            if match.group(1):
                current = number
            titles.append(match.group(3).strip())
        if sorted(titles) != sorted(self.circuits) or current is None:
            self._fail(f"setcirc listed {titles} with current {current}, where the session holds "
                       f"{self.circuits}")
        return titles, current

    def select(self, title):
        """Make the circuit of this title the current one."""
        title = title.lower()
        if title not in self.circuits:
            self._fail(f"the session holds no circuit {title!r}")
        titles, current = self._listing()
        if titles[current - 1] != title:
            self._command(f"setcirc {titles.index(title) + 1}", allowed=lambda text: text == title)
            titles, current = self._listing()
            if titles[current - 1] != title:
                self._fail(f"setcirc did not make {title!r} the current circuit")
        self.deck = self._decks[title]
        self._title = title
        self._measurable = False

    @property
    def current(self):
        """Title of the current circuit."""
        titles, current = self._listing()
        return titles[current - 1]

    def _receive(self, text, ident, user):
        line = text.decode(errors="replace")
        self._lines.append(line)
        with open(self.log, "a") as log:
            log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.stopped = status
        return 0

    def _fail(self, reason, line=None):
        where = self.deck.name if self.deck is not None else f"session {self.name}"
        detail = f": {line}" if line else ""
        raise SimulationError(f"{where}: {reason}{detail} (log {self.log})")

    def _command(self, command, measured=False, allowed=None):
        """Send one command; any line that is not known from a good run, nor passed by
        `allowed`, fails it."""
        if self.stopped is not None:
            self._fail(f"ngspice stopped with status {self.stopped} and takes no more commands")
        start = len(self._lines)
        returned = self._library.ngSpice_Command(command.encode())
        printed = self._lines[start:]
        for line in printed:
            stream, text = _split(line)
            if stream == "stdout" and any(pattern.match(text) for pattern in KNOWN_LINES):
                continue
            if stream == "stdout" and measured and MEASURED.match(text):
                continue
            if stream == "stdout" and allowed is not None and allowed(text):
                continue
            if any(pattern.match(text) for pattern in KNOWN_NOTES):
                continue
            self._fail(f"'{command}' printed a line that a good run does not", text)
        if returned != 0 or self.stopped is not None:
            self._fail(f"'{command}' failed (ngspice returned {returned})")
        return [_split(line)[1] for line in printed]

    def alter(self, **values):
        """Set parameters of the deck and rebuild the circuit with them."""

        # every value checked before any is sent
        numbers = {}
        for name, value in values.items():
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            if isinstance(value, (bool, str)) or not math.isfinite(number):
                self._fail(f"parameter {name} must be a finite number, got {value!r}")
            numbers[name] = number

        # ngspice 45 keeps the deck of a reset circuit only until another circuit is reset
        if self._title in self._reset and self._reset[-1] != self._title:
            self._fail(f"circuit {self._title!r} was reset before circuit {self._reset[-1]!r}, so ngspice "
                       f"has dropped its deck and cannot alter it again; finish the runs of one circuit "
                       f"before altering another")

        for name, number in numbers.items():
            self._command(f"alterparam {name}={_number(number)}")
        self._command("reset")
        if self._title in self._reset:
            self._reset.remove(self._title)
        self._reset.append(self._title)
        self._measurable = False

    def _run(self, analysis, command):
        self._measurable = False
        self._command("destroy all")
        self.runs += 1
        printed = self._command(command)
        plot = self._library.ngSpice_CurPlot()
        plot = plot.decode() if plot else ""
        if not plot or plot == "const" or not any(line.startswith("No. of Data Rows") for line in printed):
            self._fail(f"'{command}' left no results")
        vectors = {}
        names = self._library.ngSpice_AllVecs(plot.encode())
        for index in itertools.count():
            if not names[index]:
                break
            name = names[index].decode()
            info = self._library.ngGet_Vec_Info(f"{plot}.{name}".encode())
            if not info or not info.contents.real or info.contents.length < 1:
                self._fail(f"'{command}' gave vector {name} with no real values")
            values = np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
            if not np.all(np.isfinite(values)):
                self._fail(f"'{command}' gave vector {name} with values that are not finite")
            vectors[name.lower()] = values

        # every vector of a run has the same length, the run's count of points
        self.points += len(values)
        self._measurable = analysis == "tran"
        return Waveforms(self.deck.name, analysis, vectors)

    def tran(self, step, stop, max_step=None):
        limit = f" 0 {_number(max_step)}" if max_step is not None else ""
        waves = self._run("tran", f"tran {_number(step)} {_number(stop)}{limit}")
        self.simulated += float(stop)
        return waves

    def dc(self, source, start, stop, step):
        return self._run("dc", f"dc {source} {_number(start)} {_number(stop)} {_number(step)}")

    def measure(self, name, condition):
        """One .meas of the last transient run, read back as a number."""
        if not self._measurable:
            self._fail(f"measurement {name} has no finished transient run to read")
        printed = self._command(f"meas tran {name} {condition}", measured=True)
        for line in printed:
            match = MEASURED.match(line)
            if match and match.group(1).lower() == name.lower():
                try:
                    value = float(match.group(2))
                except ValueError:
                    self._fail(f"measurement {name} is not a number", line)
                if not math.isfinite(value):
                    self._fail(f"measurement {name} is not finite", line)
                return value
        self._fail(f"measurement {name} printed no value")
