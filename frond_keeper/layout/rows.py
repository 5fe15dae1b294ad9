"""Device rows: gates and the diffusion strips between them, packed along x."""

from dataclasses import dataclass, field

from frond_keeper.circuits import PFET_HVT
from frond_keeper.layout import layers
from frond_keeper.template import snap


@dataclass(frozen=True)
class Gate:
    device: str
    net: str
    width: float
    length: float
    model: str


@dataclass(frozen=True)
class Strip:
    net: str
    min_width: float = 0.0
    most_licons: int = 0
    licon_align: str = "centre"
    licon_side: str = "near"
    contacted: bool = True


@dataclass
class PlacedGate:
    gate: Gate
    x0: float
    x1: float
    y0: float
    y1: float

    @property
    def centre(self):
        return snap((self.x0 + self.x1) / 2)


@dataclass
class PlacedStrip:
    strip: Strip
    x0: float
    x1: float
    y0: float
    y1: float
    licons: list = field(default_factory=list)

    def licon_span_x(self):
        return (min(l[0] for l in self.licons), max(l[2] for l in self.licons))

    def licon_span_y(self):
        return (min(l[1] for l in self.licons), max(l[3] for l in self.licons))


class Row:
    """One row of devices in a band, aligned to `anchor` (the y of its rail-side diffusion edge)."""

    def __init__(self, rules, items, anchor, grows, name="row"):
        if grows not in ("up", "down"):
            raise ValueError(f"the {name} grows up or down from its anchor, not {grows}")
        if not items or not isinstance(items[0], Strip) or not isinstance(items[-1], Strip):
            raise ValueError(f"the {name} starts and ends with a diffusion strip")
        for first, second in zip(items, items[1:]):
            if type(first) is type(second):
                raise ValueError(f"strips and gates alternate in the {name}")

        # the least transistor the kit allows in a standard cell
        width, length = rules.relaxed("diff/tap.2"), rules.relaxed("poly.1a")
        for gate in items:
            if isinstance(gate, Gate) and gate.width < width - 1e-9:
                raise ValueError(f"{gate.device} in the {name} is {gate.width} um wide, "
                                 f"below diff/tap.2 ({width} um)")
            if isinstance(gate, Gate) and gate.length < length - 1e-9:
                raise ValueError(f"{gate.device} in the {name} is {gate.length} um long, "
                                 f"below poly.1a ({length} um)")
        self.name = name
        self.rules = rules
        self.items = items
        self.anchor = anchor
        self.grows = grows
        self.gates = []
        self.strips = []

    def span(self, width):
        if self.grows == "up":
            return (self.anchor, snap(self.anchor + width))
        return (snap(self.anchor - width), self.anchor)

    def _strip_width(self, index):
        rules = self.rules
        strip = self.items[index]
        left = self.items[index - 1] if index > 0 else None
        right = self.items[index + 1] if index + 1 < len(self.items) else None
        spacing = rules.relaxed("licon.11")
        contact = rules.relaxed("licon.1")
        overhang = rules.relaxed("poly.7")
        if left is None or right is None:
            width = max(spacing + contact + rules.relaxed("licon.5c"), overhang)
        else:
            width = max(2 * spacing + contact, overhang)
            hvt = [g.model == PFET_HVT for g in (left, right)]
            if hvt[0] != hvt[1]:
                width = max(width, rules.relaxed("hvtp.3") + rules.relaxed("hvtp.4") + 0.0)
            if abs(left.width - right.width) > 1e-9:
                width = max(width, rules.relaxed("poly.4") + rules.relaxed("licon.5a") + contact + spacing)
        return snap(max(width, strip.min_width))

    def length(self):
        total = 0.0
        for index, item in enumerate(self.items):
            total += item.length if isinstance(item, Gate) else self._strip_width(index)
        return snap(total)

    def offset_of(self, device):
        """x of a gate's left edge when the row starts at 0."""
        x = 0.0
        for index, item in enumerate(self.items):
            if isinstance(item, Gate) and item.device == device:
                return snap(x)
            x += item.length if isinstance(item, Gate) else self._strip_width(index)
        raise KeyError(device)

    def place(self, x_start):
        x = x_start
        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                y0, y1 = self.span(item.width)
                self.gates.append(PlacedGate(item, snap(x), snap(x + item.length), y0, y1))
                x = snap(x + item.length)
            else:
                width = self._strip_width(index)
                self.strips.append(PlacedStrip(item, snap(x), snap(x + width), 0, 0))
                x = snap(x + width)
        self._place_licons()
        return self

    def gate(self, device):
        for placed in self.gates:
            if placed.gate.device == device:
                return placed
        raise KeyError(device)

    def strip(self, index):
        return self.strips[index]

    def neighbours(self, index):
        """The gates on the left and right of strip `index` (None at a row end)."""
        left = self.gates[index - 1] if index > 0 else None
        right = self.gates[index] if index < len(self.gates) else None
        return left, right

    def _place_licons(self):
        rules = self.rules
        contact = rules.relaxed("licon.1")
        gap = rules.relaxed("licon.2")
        to_gate = rules.relaxed("licon.11")
        to_poly = rules.relaxed("poly.4")
        around = rules.relaxed("licon.5a")
        around_end = rules.relaxed("licon.5c")
        for index, placed in enumerate(self.strips):
            left, right = self.neighbours(index)
            widths = [g.gate.width for g in (left, right) if g]
            tall, short = max(widths), min(widths)
            placed.y0, placed.y1 = self.span(tall)
            placed.short = short

            # the inner node of a stack joins its two devices in the diffusion alone
            if not placed.strip.contacted:
                if left is None or right is None:
                    raise ValueError(f"strip {index} of the {self.name} ends the row, so it needs a licon")
                continue

            # the tall part stays clear of a shorter gate's end cap
            low = placed.x0 + (to_gate if left else around_end)
            high = placed.x1 - (to_gate if right else around_end)
            if left and right and left.gate.width != right.gate.width:
                if left.gate.width < tall:
                    low = max(low, placed.x0 + to_poly + around)
                else:
                    high = min(high, placed.x1 - to_poly - around)
            if high - low < contact - 1e-9:
                raise ValueError(f"strip {index} of the {self.name} holds no licon ({high - low:.3f} um)")
            x0 = snap((low + high - contact) / 2) if placed.strip.licon_align == "centre" else None

            # an end strip's licon sits by its gate, or at the far side when a wire rises from it
            far = placed.strip.licon_side == "far"
            if left is None:
                x0 = snap(low if far else high - contact)
            elif right is None:
                x0 = snap(high - contact if far else low)
            elif x0 is None:
                x0 = snap(low)

            bottom, top = placed.y0 + around, placed.y1 - around
            count = int((top - bottom + gap + 1e-9) // (contact + gap))
            if placed.strip.most_licons:
                count = min(count, placed.strip.most_licons)
            if count < 1:
                raise ValueError(f"strip {index} of the {self.name} is too short for a licon")
            block = count * contact + (count - 1) * gap
            align = placed.strip.licon_align
            if align == "low":
                y = bottom
            elif align == "high":
                y = top - block
            else:
                y = (bottom + top - block) / 2
            y = snap(y)
            placed.licons = [(x0, snap(y + i * (contact + gap)), snap(x0 + contact),
                              snap(y + i * (contact + gap) + contact)) for i in range(count)]

    def draw(self, canvas):
        """Diffusion, gate poly with end caps, and licons."""
        to_poly = self.rules.relaxed("poly.4")
        endcap = self.rules.relaxed("poly.8")
        for placed in self.gates:
            canvas.box(layers.DIFF, placed.x0, placed.y0, placed.x1, placed.y1)
            canvas.box(layers.POLY, placed.x0, placed.y0 - endcap, placed.x1, placed.y1 + endcap)
        for index, placed in enumerate(self.strips):
            left, right = self.neighbours(index)
            short_span = self.span(placed.short)
            canvas.box(layers.DIFF, placed.x0, short_span[0], placed.x1, short_span[1])
            if placed.short != max(g.gate.width for g in (left, right) if g):
                x0, x1 = placed.x0, placed.x1
                if left and left.gate.width == placed.short:
                    x0 = snap(x0 + to_poly)
                if right and right.gate.width == placed.short:
                    x1 = snap(x1 - to_poly)
                canvas.box(layers.DIFF, x0, placed.y0, x1, placed.y1)
            for licon in placed.licons:
                canvas.box(layers.LICON, *licon)

    def x_range(self):
        return (self.strips[0].x0, self.strips[-1].x1)
