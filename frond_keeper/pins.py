"""Signal pins of a LEF checked for an mcon landing on the hd track grid."""

import os
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

TECH_LEF = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
SUPPLY_USES = ("POWER", "GROUND")

# LEF blocks at the top of a file, each closed by END and its name, or by END and its
# keyword when it has no name (END UNITS)
BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE",
          "SPACING", "MACRO")

# the tech LEF sections that the grid is read from
LI1 = ("LAYER", "li1")
MET1 = ("LAYER", "met1")
VIA = ("VIA", "L1M1_PR")
VIARULE = ("VIARULE", "L1M1_PR")

# shapes of these kinds are not read, so a port or OBS holding one cannot be checked
UNREAD_SHAPES = ("POLYGON", "PATH", "VIA")


class PinError(ValueError):
    pass


def _lines(path):
    """Each line of a LEF file that holds a statement, as (line number, words), with ; a word of its own."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise PinError(f"{path} is not UTF-8 text: {error.reason}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if words:
            lines.append((number, words))
    return lines


def _nanometres(word, where):
    """A value in micrometres as a whole number of nanometres, read exactly."""
    try:
        value = Decimal(word)
    except InvalidOperation:
        raise PinError(f"{where}: {word!r} is not a number") from None
    if not value.is_finite():
        raise PinError(f"{where}: {word!r} is not a number")
    value *= 1000
    if value != value.to_integral_value():
        raise PinError(f"{where}: {word} um is not a whole number of nanometres")
    return int(value)


def _numbers(words, counts, where):
    """The numbers of a one-line statement such as PITCH or RECT, which must end in ;."""
    if words[-1] != ";" or ";" in words[:-1]:
        raise PinError(f"{where}: {' '.join(words)} is not one statement ending in ;")
    values = words[1:-1]
    if len(values) not in counts:
        wanted = " or ".join(str(count) for count in counts)
        raise PinError(f"{where}: {words[0]} holds {len(values)} numbers, not {wanted}: {' '.join(words)}")
    return [_nanometres(word, where) for word in values]


def _rect(words, where):
    # a RECT of a multiple-patterning layer names its mask first
    if len(words) > 2 and words[1] == "MASK":
        words = words[:1] + words[3:]
    x0, y0, x1, y1 = _numbers(words, (4,), where)
    return db.Box(x0, y0, x1, y1)


def _um(value):
    """Nanometres written as micrometres."""
    return f"{Decimal(value).scaleb(-3):.3f}"


@dataclass(frozen=True)
class Grid:
    """The hd track grid and the mcon square about a crossing, in nanometres."""
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int
    mcon: db.Box

    def crossings(self, box):
        """Every track crossing inside a box or on its edge."""
        xs = range(-((self.x_offset - box.left) // self.x_pitch), (box.right - self.x_offset) // self.x_pitch + 1)
        ys = range(-((self.y_offset - box.bottom) // self.y_pitch), (box.top - self.y_offset) // self.y_pitch + 1)
        for j in ys:
            for i in xs:
                yield self.x_offset + i * self.x_pitch, self.y_offset + j * self.y_pitch

    def square(self):
        width, height = self.mcon.width(), self.mcon.height()
        return f"{_um(width)} um" if width == height else f"{_um(width)} by {_um(height)} um"


def kit_tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PinError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root, *TECH_LEF)


def read_grid(path):
    """The li1 x tracks, the met1 y tracks and the mcon square of L1M1_PR, from a tech LEF."""
    sections = {LI1: {}, MET1: {}, VIA: {}, VIARULE: {}}
    seen = set()
    block = via_layer = None
    for number, words in _lines(path):
        where = f"{path} line {number}"
        if block is None:
            if words[0] in BLOCKS and ";" not in words:
                block = (words[0], words[1] if len(words) > 1 else words[0], number)
                seen.add(block[:2])
                via_layer = None
            continue
        keyword, name, _ = block
        if words == ["END", name]:
            block = None
            continue
        values = sections.get((keyword, name))
        if values is None:
            continue

        # a layer's direction and tracks
        if keyword == "LAYER" and words[0] in ("DIRECTION", "PITCH", "OFFSET"):
            if words[0] in values:
                raise PinError(f"{where}: a second {words[0]} in {keyword} {name}")
            if words[0] == "DIRECTION":
                if len(words) != 3 or words[2] != ";":
                    raise PinError(f"{where}: {' '.join(words)} is not DIRECTION and a direction ending in ;")
                values["DIRECTION"] = words[1]
            else:
                values[words[0]] = _numbers(words, (1, 2), where)

        # a via's cut
        elif keyword != "LAYER" and words[0] == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise PinError(f"{where}: {' '.join(words)} is not LAYER and a layer name ending in ;")
            via_layer = words[1]
        elif keyword != "LAYER" and words[0] == "RECT":
            box = _rect(words, where)
            if via_layer is None:
                raise PinError(f"{where}: RECT before any LAYER in {keyword} {name}")
            if via_layer == "mcon":
                if "mcon" in values:
                    raise PinError(f"{where}: a second mcon RECT in {keyword} {name}")
                values["mcon"] = box
    if block is not None:
        keyword, name, number = block
        raise PinError(f"{path} line {number}: {keyword} {name} has no END {name}")

    def value(section, key):
        if section not in seen:
            raise PinError(f"{path} has no {' '.join(section)}")
        if key not in sections[section]:
            raise PinError(f"{path}: {' '.join(section)} has no {key}")
        return sections[section][key]

    for section, direction in ((LI1, "VERTICAL"), (MET1, "HORIZONTAL")):
        if value(section, "DIRECTION") != direction:
            raise PinError(f"{path}: {' '.join(section)} runs {value(section, 'DIRECTION')}, "
                           f"and its tracks are read as {direction.lower()} ones")

    # li1 runs vertically, so its first value is x; a met1 pitch of one value is y, of two its second
    x_pitch, x_offset = value(LI1, "PITCH")[0], value(LI1, "OFFSET")[0]
    y_pitch, y_offset = value(MET1, "PITCH")[-1], value(MET1, "OFFSET")[-1]
    for name, pitch in (("li1", x_pitch), ("met1", y_pitch)):
        if pitch <= 0:
            raise PinError(f"{path}: LAYER {name} has a PITCH of {_um(pitch)}")

    # the via and the via rule must agree where both give the cut
    cuts = {section: sections[section]["mcon"] for section in (VIA, VIARULE) if "mcon" in sections[section]}
    if not cuts:
        raise PinError(f"{path}: neither VIA L1M1_PR nor VIARULE L1M1_PR has an mcon RECT")
    if len(cuts) == 2 and cuts[VIA] != cuts[VIARULE]:
        raise PinError(f"{path}: the mcon RECTs of VIA L1M1_PR ({cuts[VIA]}) and VIARULE L1M1_PR "
                       f"({cuts[VIARULE]}) differ")
    mcon = next(iter(cuts.values()))
    if mcon.area() == 0:
        raise PinError(f"{path}: the mcon RECT of L1M1_PR has no area")
    return Grid(x_offset, x_pitch, y_offset, y_pitch, mcon)


@dataclass(frozen=True)
class Pin:
    name: str
    use: str
    li1: tuple


@dataclass(frozen=True)
class Macro:
    name: str
    line: int
    pins: tuple
    met1: tuple


class _Open:
    """A MACRO, PIN, PORT or OBS being read."""

    def __init__(self, keyword, name, line, parent=None):
        self.keyword, self.name, self.line, self.parent = keyword, name, line, parent
        self.use = "SIGNAL"
        self.layer = None
        self.origin = (0, 0)
        self.pins = []
        self.li1 = []
        self.met1 = []

    def describe(self):
        if self.keyword in ("PORT", "OBS"):
            owner = f" of PIN {self.parent.name}" if self.keyword == "PORT" else ""
            return f"{self.keyword}{owner} at line {self.line}"
        return f"{self.keyword} {self.name} at line {self.line}"


def read_macros(path):
    """Every MACRO of a LEF file with its pins' li1 and all its met1, shifted by its ORIGIN."""
    macros = []
    current = None
    for number, words in _lines(path):
        where = f"{path} line {number}"
        keyword = words[0]
        if current is None:
            if keyword == "MACRO" and ";" not in words:
                if len(words) != 2:
                    raise PinError(f"{where}: {' '.join(words)} is not MACRO and a name")
                current = _Open("MACRO", words[1], number)
            continue

        # an END closes what is open, and nothing else
        closes = current.name if current.keyword in ("MACRO", "PIN") else None
        if keyword == "END":
            if words[1:] != ([closes] if closes else []):
                raise PinError(f"{where}: {' '.join(words)} does not close the {current.describe()}")
            if current.keyword == "MACRO":
                macros.append(_macro(current))
            elif current.keyword == "PIN":
                current.parent.pins.append(Pin(current.name, current.use, tuple(current.li1)))
            current = current.parent
            continue
        opens = {"MACRO": ("PIN", "OBS"), "PIN": ("PORT",)}.get(current.keyword, ())
        if keyword in ("MACRO", "PIN", "OBS", "PORT") and keyword not in opens:
            raise PinError(f"{where}: {keyword} inside the {current.describe()}, which has no END")

        if current.keyword == "MACRO":
            if keyword == "PIN":
                if len(words) != 2:
                    raise PinError(f"{where}: {' '.join(words)} is not PIN and a name")
                current = _Open("PIN", words[1], number, current)
            elif keyword == "OBS":
                current = _Open("OBS", None, number, current)
            elif keyword == "ORIGIN":
                current.origin = tuple(_numbers(words, (2,), where))
        elif current.keyword == "PIN":
            if keyword == "PORT":
                current = _Open("PORT", None, number, current)
            elif keyword == "USE":
                if len(words) != 3 or words[2] != ";":
                    raise PinError(f"{where}: {' '.join(words)} is not USE and a use ending in ;")
                current.use = words[1]
        else:
            _shape(current, words, where)
    if current is not None:
        raise PinError(f"{path}: the {current.describe()} has no END before the end of the file")
    if not macros:
        raise PinError(f"{path} holds no MACRO")
    return macros


def _shape(current, words, where):
    """A statement of a PORT or OBS."""
    keyword = words[0]
    if keyword == "LAYER":
        if ";" not in words or len(words) < 3:
            raise PinError(f"{where}: {' '.join(words)} is not LAYER and a layer name ending in ;")
        current.layer = words[1]
    elif keyword == "RECT":
        box = _rect(words, where)
        if current.layer is None:
            raise PinError(f"{where}: RECT before any LAYER in the {current.describe()}")
        owner = current.parent.name if current.keyword == "PORT" else "OBS"
        macro = current.parent.parent if current.keyword == "PORT" else current.parent
        if current.layer == "li1" and current.keyword == "PORT":
            current.parent.li1.append(box)
        if current.layer == "met1":
            macro.met1.append((owner, box))
    elif keyword in UNREAD_SHAPES:
        raise PinError(f"{where}: the pin check reads RECT shapes only, and this is a {keyword}")


def _macro(current):
    dx, dy = current.origin
    pins = tuple(Pin(pin.name, pin.use, tuple(box.moved(dx, dy) for box in pin.li1))
                 for pin in current.pins)
    met1 = tuple((owner, box.moved(dx, dy)) for owner, box in current.met1)
    return Macro(current.name, current.line, pins, met1)


@dataclass(frozen=True)
class Miss:
    cell: str
    pin: str
    crossing: tuple
    stick_out: int
    under: str
    square: str

    def line(self):
        head = f"{self.cell} {self.pin}: no mcon landing on an hd track crossing"
        if self.crossing is None:
            return f"{head}; the pin has no li1 shape"
        x, y = (_um(value) for value in self.crossing)
        if self.stick_out == 0:
            return (f"{head}; nearest crossing ({x}, {y}) holds the {self.square} mcon square "
                    f"but lies under met1 of {self.under}")
        return (f"{head}; nearest crossing ({x}, {y}), where the {self.square} mcon square "
                f"sticks out of the pin's li1 by {_um(self.stick_out)} um")


@dataclass(frozen=True)
class Result:
    cell: str
    pins: tuple
    misses: tuple

    def text(self):
        lines = [miss.line() for miss in self.misses]
        held = len(self.pins) - len(self.misses)
        lines.append(f"{self.cell}: {held} of {len(self.pins)} signal pins hold an mcon landing "
                     f"on an hd track crossing")
        return "\n".join(lines) + "\n"


def _stick_out(square, boxes):
    """How far the square reaches past the union of the boxes, as the least growth of them that covers it."""
    def covered(growth):
        grown = db.Region()
        for box in boxes:
            grown.insert(box.enlarged(growth, growth))
        return (db.Region(square) - grown).is_empty()

    if covered(0):
        return 0
    low, high = 0, max(square.width(), square.height())
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def _miss(macro, pin, grid):
    """None when the pin holds a landing, or the miss at its nearest crossing."""
    if not pin.li1:
        return Miss(macro.name, pin.name, None, None, None, grid.square())

    # an mcon under another net's met1 would join the pin to it, so it is no landing
    others = [(owner, box) for owner, box in macro.met1 if owner != pin.name]
    reach = db.Region()
    for box in pin.li1:
        reach.insert(box)

    # crossings within a pitch of the pin, among which is the nearest
    nearest = None
    for x, y in grid.crossings(reach.bbox().enlarged(grid.x_pitch, grid.y_pitch)):
        square = grid.mcon.moved(x, y)
        stick_out = _stick_out(square, pin.li1)
        under = next((owner for owner, box in others if box.overlaps(square)), None)
        if stick_out == 0 and under is None:
            return None
        key = (stick_out, under is not None, y, x)
        if nearest is None or key < nearest[0]:
            nearest = (key, Miss(macro.name, pin.name, (x, y), stick_out, under, grid.square()))
    return nearest[1]


def check_macro(macro, grid, path):
    signals = [pin for pin in macro.pins if pin.use not in SUPPLY_USES]
    if not signals:
        raise PinError(f"{path} line {macro.line}: MACRO {macro.name} has no signal pin")
    misses = tuple(miss for miss in (_miss(macro, pin, grid) for pin in signals) if miss is not None)
    return Result(macro.name, tuple(pin.name for pin in signals), misses)


def check_lef(path, grid, names=None):
    """The check of each named MACRO of a LEF file, or of every one."""
    macros = read_macros(path)
    if names is not None:
        found = {macro.name: macro for macro in macros}
        missing = [name for name in names if name not in found]
        if missing:
            raise PinError(f"{path} holds no MACRO {', '.join(missing)}")
        macros = [found[name] for name in names]
    return [check_macro(macro, grid, path) for macro in macros]
