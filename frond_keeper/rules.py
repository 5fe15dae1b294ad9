"""The rule table: every rule the generator draws against, read once into frozen objects."""

import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from types import MappingProxyType

KINDS = ("width", "spacing", "enclosure", "extension", "area")
GRID = 0.005
FIELDS = ("name", "layers", "kind", "minimum", "margin", "relaxed", "source", "about")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layers: tuple
    kind: str
    minimum: float
    margin: float
    relaxed: float
    source: str
    about: str

    def value(self, fallback=False):
        return self.minimum if fallback else self.relaxed


class RuleTable:
    """Rules by the kit's rule name; lookups of an unknown name fail."""

    def __init__(self, rules, origin):
        self._rules = MappingProxyType(dict(rules))
        self.origin = origin

    def __getitem__(self, name):
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError(f"no rule {name!r} in the rule table {self.origin}") from None

    def __contains__(self, name):
        return name in self._rules

    def __iter__(self):
        return iter(self._rules.values())

    def __len__(self):
        return len(self._rules)

    def relaxed(self, name):
        return self[name].relaxed

    def minimum(self, name):
        return self[name].minimum


def _number(row, key, where):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{where}: {key} must be a number, got {value!r}")
    if value < 0:
        raise RuleError(f"{where}: {key} must not be negative, got {value!r}")
    return float(value)


def _on_grid(value):
    return math.isclose(round(value / GRID) * GRID, value, abs_tol=1e-9)


def parse_row(row, index, origin):
    where = f"{origin}, row {index + 1}"
    if not isinstance(row, dict):
        raise RuleError(f"{where}: a rule row must be a table")
    name = row.get("name")
    if isinstance(name, str) and name:
        where = f"{where} ({name})"
    missing = [key for key in FIELDS if key not in row]
    if missing:
        raise RuleError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(row) - set(FIELDS))
    if unknown:
        raise RuleError(f"{where}: unknown keys {', '.join(unknown)}")
    for key in ("name", "kind", "source", "about"):
        if not isinstance(row[key], str) or not row[key].strip():
            raise RuleError(f"{where}: {key} must be a non-empty string")
    if any(character.isspace() for character in row["name"]):
        raise RuleError(f"{where}: name {row['name']!r} must not hold spaces")
    if row["kind"] not in KINDS:
        raise RuleError(f"{where}: kind {row['kind']!r} is not one of {', '.join(KINDS)}")
    layers = row["layers"]
    if not isinstance(layers, list) or not layers or not all(isinstance(l, str) and l for l in layers):
        raise RuleError(f"{where}: layers must be a list of layer names")
    minimum = _number(row, "minimum", where)
    margin = _number(row, "margin", where)
    relaxed = _number(row, "relaxed", where)
    if relaxed < minimum:
        raise RuleError(f"{where}: relaxed value {relaxed} is below the kit minimum {minimum}")
    if not math.isclose(relaxed, minimum + margin, abs_tol=1e-9):
        raise RuleError(f"{where}: relaxed value {relaxed} is not the minimum {minimum} plus the margin {margin}")

    # areas are in square micrometres and need not lie on the grid
    if row["kind"] != "area":
        for key, value in (("minimum", minimum), ("margin", margin), ("relaxed", relaxed)):
            if not _on_grid(value):
                raise RuleError(f"{where}: {key} {value} is not on the {GRID} um grid")
    return Rule(row["name"], tuple(layers), row["kind"], minimum, margin, relaxed,
                row["source"], row["about"])


def parse(text, origin="rule table"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{origin} is not valid TOML: {error}") from error
    unknown = sorted(set(table) - {"rule"})
    if unknown:
        raise RuleError(f"{origin}: unknown top-level keys {', '.join(unknown)}")
    rows = table.get("rule")
    if not isinstance(rows, list) or not rows:
        raise RuleError(f"{origin} holds no [[rule]] rows")
    rules = {}
    first_row = {}
    for index, row in enumerate(rows):
        rule = parse_row(row, index, origin)
        if rule.name in rules:
            raise RuleError(f"{origin}: rule {rule.name} appears twice, in rows "
                            f"{first_row[rule.name] + 1} and {index + 1}")
        rules[rule.name] = rule
        first_row[rule.name] = index
    return RuleTable(rules, origin)


_cache = {}


def load_rules(path=None):
    """The rule table, from the package or from a file; read once per path."""
    key = str(path) if path else None
    if key in _cache:
        return _cache[key]
    if path is None:
        origin = "frond_keeper/rules/sky130.toml"
        try:
            text = resources.files("frond_keeper").joinpath("rules/sky130.toml").read_text(encoding="utf-8")
        except OSError as error:
            raise RuleError(f"cannot read the packaged rule table {origin}: {error.strerror}") from error
    else:
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise RuleError(f"cannot read rule table {path}: {error.strerror}") from error
        except UnicodeDecodeError as error:
            raise RuleError(f"rule table {path} is not UTF-8 text: {error.reason}") from error
        origin = str(path)
    table = parse(text, origin)
    _cache[key] = table
    return table


class DrawValues:
    """The values a generator draws at: relaxed, but the kit minimum for the named fallback rules."""

    def __init__(self, table, fallback=()):
        self.table = table
        self.fallback = frozenset(fallback)
        for name in self.fallback:
            table[name]

    def relaxed(self, name):
        rule = self.table[name]
        return rule.minimum if name in self.fallback else rule.relaxed

    def minimum(self, name):
        return self.table[name].minimum
