"""Floorplan of the conventional domino OR: pull-down and footer below, output stage above."""

from dataclasses import dataclass, field

from frond_keeper import template as t
from frond_keeper.layout import frame, layers
from frond_keeper.layout.landing import pad_landings, reach, square
from frond_keeper.layout.rows import Gate, Row, Strip
from frond_keeper.rules import DrawValues
from frond_keeper.template import snap

# rules that set a row's pitch, in the order in which they fall back to the kit minimum
# when a row would otherwise need another site
PITCH_RULES = ("licon.11", "licon.5c", "poly.7", "poly.2", "li.3")


def input_pitch(rules):
    """Gate pitch of a pull-down row: its pads at poly.2 and its strips' li1 at li.3."""
    contact = rules.relaxed("licon.1")
    pad_width = contact + 2 * rules.relaxed("licon.8")
    wide_li = contact + 2 * rules.relaxed("li.5")
    return max(pad_width + rules.relaxed("poly.2"), wide_li + rules.relaxed("li.3"))


def nfet_anchor(rules, tallest, place):
    """Where an outer nfet row's diffusion starts, the rules that it then draws at the kit
    minimum, and the fallback log's lines for them.

    A row starts NFET_FROM_EDGE from the cell edge unless its tallest finger would then pass
    the top of the kit's nfet band, which lies more than nsd.5a inside the nsdm band. Such a
    row ends at the band's top and draws its poly end caps at the kit minimum of poly.8,
    which keeps them half of poly.2 from the edge.
    """
    anchor = min(t.NFET_FROM_EDGE, snap(t.NFET_BAND[1] - tallest))
    if anchor > t.NFET_FROM_EDGE - 1e-9:
        return anchor, [], []
    if anchor - rules.minimum("poly.8") < rules.minimum("poly.2") / 2 - 1e-9:
        raise ValueError(f"an nfet finger of {tallest} um leaves no room for its poly end cap "
                         f"between the nfet band and the cell edge")
    rule = rules["poly.8"]
    line = (f"poly.8 at the {place}: {rule.minimum:.3f} um instead of {rule.relaxed:.3f} um; "
            f"fingers of {tallest:.3f} um start {anchor:.3f} um from the cell edge to end at the nfet "
            f"band's top, and the end cap keeps half of poly.2 to the edge")
    return anchor, ["poly.8"], [line]


def contact_boxes(rules, x0, y0, count, horizontal):
    """Boxes of licons in a line from (x0, y0), along x or along y."""
    size, gap = rules.relaxed("licon.1"), rules.relaxed("licon.2")
    boxes = []
    for i in range(count):
        step = i * (size + gap)
        if horizontal:
            boxes.append((snap(x0 + step), snap(y0), snap(x0 + step + size), snap(y0 + size)))
        else:
            boxes.append((snap(x0), snap(y0 + step), snap(x0 + size), snap(y0 + step + size)))
    return boxes


def foot_strap(box, rules, strips):
    """Two mcons low on each FOOT strip and the met1 strap over them; returns the mcons' top.

    box(layer, x0, y0, x1, y1) draws one shape, so that a floorplan may mirror it.
    """
    r = rules.relaxed
    size, gap = r("ct.1"), r("ct.2")
    strap_y0 = snap(t.RAIL_HALF_WIDTH + r("m1.2"))
    mcon_y0 = snap(strap_y0 + r("m1.4"))
    mcon_top = snap(mcon_y0 + 2 * size + gap)
    for strip in strips:
        centre = snap(sum(strip.licon_span_x()) / 2)
        for i in range(2):
            y = snap(mcon_y0 + i * (size + gap))
            box(layers.MCON, centre - size / 2, y, centre + size / 2, y + size)
    first = sum(strips[0].licon_span_x()) / 2 - size / 2
    last = sum(strips[-1].licon_span_x()) / 2 + size / 2
    box(layers.MET1, snap(first - r("m1.5")), strap_y0, snap(last + r("m1.5")), snap(mcon_top + r("m1.4")))
    return mcon_top


@dataclass
class Drawn:
    width: float
    sites: int
    fallbacks: list = field(default_factory=list)


def _gate(circuit, name, finger=None):
    device = circuit.device(name)
    return Gate(finger or device.name, device.gate, device.finger_width, device.length, device.model)


class Floorplan:
    def __init__(self, circuit, rules, canvas, sites):
        self.circuit = circuit
        self.rules = rules
        self.canvas = canvas
        self.sites = sites
        self.width = t.cell_width(sites)
        self.li = []
        self.fallbacks = []

    def r(self, name):
        return self.rules.relaxed(name)

    def room(self):
        """Length a row may take: the cell less half of difftap.3 at each side."""
        return snap(self.width - self.r("difftap.3"))

    def fit_row(self, place, items, anchor, grows, order=PITCH_RULES, fixed=()):
        """A row at the relaxed values, or with the fewest pitch rules at the minimum that fit it.

        The rules in `fixed` are drawn at the kit minimum in any case.
        """
        def row(fallback):
            values = DrawValues(self.rules, list(fixed) + list(fallback))
            return Row(values, items(values), anchor, grows, place)

        def fits(drawn):
            return drawn.length() <= self.room() + 1e-9

        relaxed = row(())
        if fits(relaxed):
            return relaxed

        # one rule at a time, in order, until the row fits
        fallback = []
        for name in order:
            fallback.append(name)
            if fits(row(fallback)):
                break
        tight = row(fallback)
        if not fits(tight):
            raise ValueError(f"the {place} of {relaxed.length()} um does not fit {self.sites} sites, "
                             f"nor at the kit minimum ({tight.length()} um)")

        # keep only the rules whose fallback shortens the row
        for name in reversed(list(fallback)):
            rest = [other for other in fallback if other != name]
            if row(rest).length() <= tight.length() + 1e-9:
                fallback = rest
        tight = row(fallback)
        for name in fallback:
            rule = self.rules[name]
            self.fallbacks.append(
                f"{name} at the {place}: {rule.minimum:.3f} um instead of {rule.relaxed:.3f} um; "
                f"the row of {tight.length():.3f} um keeps the cell at {self.sites} sites, "
                f"where {relaxed.length():.3f} um would need {t.sites_for(relaxed.length() + self.r('difftap.3'))}")
        return tight

    def li1(self, x0, y0, x1, y1):
        self.li.append((snap(x0), snap(y0), snap(x1), snap(y1)))
        self.canvas.box(layers.LI1, x0, y0, x1, y1)

    def narrow_li(self, strip, bottom=None, top=None):
        """li1 the width of the licons, ending li.5 past them unless told otherwise."""
        x0, x1 = strip.licon_span_x()
        y0, y1 = strip.licon_span_y()
        enclose = self.r("li.5")
        self.li1(x0, y0 - enclose if bottom is None else bottom, x1, y1 + enclose if top is None else top)
        return (x0, x1)

    def wide_li(self, strip, bottom=None, top=None):
        """li1 li.5 wider than the licons on both sides, so its ends may sit flush with them."""
        x0, x1 = strip.licon_span_x()
        y0, y1 = strip.licon_span_y()
        enclose = self.r("li.5")
        self.li1(x0 - enclose, y0 if bottom is None else bottom, x1 + enclose, y1 if top is None else top)
        return (snap(x0 - enclose), snap(x1 + enclose))

    def poly_contacts(self, x0, y0, count, horizontal):
        """Licons on poly in a line; returns their boxes."""
        boxes = contact_boxes(self.rules, x0, y0, count, horizontal)
        for box in boxes:
            self.canvas.box(layers.LICON, *box)
        return boxes

    def npc_around(self, boxes):
        grow = self.r("licon.15")
        return (min(b[0] for b in boxes) - grow, min(b[1] for b in boxes) - grow,
                max(b[2] for b in boxes) + grow, max(b[3] for b in boxes) + grow)

    def pin(self, name, boxes, landing):
        """A li1 pin over the boxes, labelled at its landing."""
        for box in boxes:
            self.canvas.box(layers.LI1_PIN, *box)
        self.canvas.text(layers.LI1_LABEL, name, *landing)

    def build(self):
        circuit, r = self.circuit, self.r
        inputs = [p for p in circuit.ports if p.startswith("A")]
        fan_in = len(inputs)
        if fan_in != 4:
            raise ValueError(f"the conventional floorplan is drawn for fan-in 4, not {fan_in}")
        footer = circuit.device("MF")
        if footer.fingers != 2:
            raise ValueError("the conventional floorplan wants a footer of two fingers")
        for device in circuit.devices:
            if device is not footer and device.fingers != 1:
                raise ValueError(f"the conventional floorplan draws {device.name} in one finger, "
                                 f"not {device.fingers}")

        # lower nfet row, at the input pads' pitch
        def lower_items(values):
            strip = snap(input_pitch(values) - circuit.device("MN0").length)
            items = [Strip("VGND"), _gate(circuit, "MF", finger="MF.0"), Strip("FOOT", min_width=strip)]
            for i in range(fan_in):
                items.append(_gate(circuit, f"MN{i}"))
                if i < fan_in - 1:
                    items.append(Strip("DYN" if i % 2 == 0 else "FOOT", min_width=strip))
            return items + [Strip("FOOT", min_width=strip), _gate(circuit, "MF", finger="MF.1"), Strip("VGND")]

        tallest = max(item.width for item in lower_items(self.rules) if isinstance(item, Gate))
        anchor, fixed, logged = nfet_anchor(self.rules, tallest, "lower nfet row")
        lower = self.fit_row("lower nfet row", lower_items, anchor, "up", fixed=fixed)
        self.fallbacks += logged
        lower.place(snap((self.width - lower.length()) / 2))
        lower.draw(self.canvas)
        self.lower = lower

        # upper pfet row, precharge gate on the second footer finger's column
        items = [Strip("Z"), _gate(circuit, "MZP"), Strip("VPWR", most_licons=2, licon_align="low"),
                 _gate(circuit, "MK"), Strip("DYN", licon_align="low"), _gate(circuit, "MP"),
                 Strip("VPWR", licon_align="low")]
        upper_p = Row(self.rules, items, anchor=t.BANDS["upper_pfet"].low, grows="up", name="upper pfet row")
        clock_column = lower.gate("MF.1")
        upper_p.place(snap(clock_column.x0 - upper_p.offset_of("MP")))
        upper_p.draw(self.canvas)
        self.upper_p = upper_p

        # upper nfet row under the inverter's pfet
        items = [Strip("Z"), _gate(circuit, "MZN"), Strip("VGND")]
        tallest = circuit.device("MZN").finger_width
        anchor, fixed, logged = nfet_anchor(self.rules, tallest, "upper nfet row")
        upper_n = Row(DrawValues(self.rules, fixed), items, anchor=t.mirror(anchor), grows="down",
                      name="upper nfet row")
        self.fallbacks += logged
        upper_n.place(snap(upper_p.gate("MZP").x0 - upper_n.offset_of("MZN")))
        upper_n.draw(self.canvas)
        self.upper_n = upper_n

        for row in (lower, upper_p, upper_n):
            x0, x1 = row.x_range()
            if x0 < r("difftap.3") / 2 - 1e-9 or x1 > self.width - r("difftap.3") / 2 + 1e-9:
                raise ValueError(f"a row from {x0} to {x1} leaves less than half of difftap.3 to the side, "
                                 f"so {self.sites} sites are too few")

        self.draw_lower_wiring()
        self.draw_upper_wiring()
        self.draw_rails()
        self.draw_wells_and_implants()
        return Drawn(self.width, self.sites, self.fallbacks)

    def draw_lower_wiring(self):
        r, lower = self.r, self.lower
        strips = lower.strips
        foot = [s for s in strips if s.strip.net == "FOOT"]
        dyn = [s for s in strips if s.strip.net == "DYN"]
        ground = [strips[0], strips[-1]]

        # footer sources straight down to the rail
        tops = []
        for strip in ground:
            self.narrow_li(strip, bottom=t.VGND_LOWER_Y)
            tops.append(strip.licon_span_y()[1] + r("li.5"))

        # signal li1 keeps li.3 from the li1 rail of the row below, which straddles y = 0
        clear = t.LI_RAIL_HALF_WIDTH + r("li.3")
        for strip in foot + dyn:
            if strip.licon_span_y()[0] < clear - 1e-9:
                raise ValueError("a strip's licons sit within li.3 of the li1 rail of the row below")

        # foot strips meet on a met1 strap, since the drains lie between them
        mcon_top = foot_strap(self.canvas.box, self.rules, foot)
        for strip in foot:
            self.wide_li(strip, top=max(mcon_top, strip.licon_span_y()[1]))
            tops.append(max(mcon_top, strip.licon_span_y()[1]))
        middle = foot[len(foot) // 2]
        self.canvas.text(layers.LI1_LABEL, "FOOT", snap(sum(middle.licon_span_x()) / 2),
                         snap(sum(middle.licon_span_y()) / 2))

        # dynamic-node drains rise to a bus above the row
        bus_y0 = snap(max(tops) + r("li.3"))
        bus_y1 = snap(bus_y0 + r("li.1"))
        for strip in dyn:
            self.wide_li(strip, top=bus_y1)

        # input pads, two licons each, in a row above the bus, each moved to reach a landing
        pad_y0 = snap(bus_y1 + r("li.3"))
        pad_y1 = snap(pad_y0 + 2 * r("licon.8a") + 2 * r("licon.1") + r("licon.2"))
        contact, enclose = r("licon.1"), r("licon.8")
        gates = [gate for gate in lower.gates
                 if not gate.gate.device.startswith("MF") or gate.gate.device == "MF.0"]
        moves, landings = pad_landings(self.rules, self.width, [gate.centre for gate in gates],
                                       gates[0].x1 - gates[0].x0, pad_y0, pad_y1, snap(r("li.3") / 2),
                                       snap(self.width - r("li.3") / 2))
        pad_boxes, licons = [], []
        for gate, move, (x, y) in zip(gates, moves, landings):
            x0 = snap(gate.centre + move - contact / 2)
            boxes = self.poly_contacts(x0, snap(pad_y0 + r("licon.8a")), 2, horizontal=False)
            licons += boxes
            self.canvas.box(layers.POLY, min(x0 - enclose, gate.x0), pad_y0, max(x0 + contact + enclose, gate.x1),
                            pad_y1)
            self.canvas.box(layers.POLY, gate.x0, gate.y1, gate.x1, pad_y0)
            strip = (x0, pad_y0, snap(x0 + contact), pad_y1)
            landing = reach(self.rules, x0 + contact / 2, x, y)
            self.li1(*strip)
            self.li1(*landing)
            self.pin(gate.gate.net, [strip, landing], (x, y))
            pad_boxes += [strip, landing]
        self.pad_top = pad_y1
        self.canvas.box(layers.NPC, *self.npc_around(licons))

        # bus and its rise to the upper half, right of the last pad
        rise_x0 = snap(max(b[2] for b in pad_boxes) + r("li.3"))
        rise_x1 = snap(rise_x0 + r("li.1"))
        self.li1(dyn[0].licon_span_x()[0] - r("li.5"), bus_y0, rise_x1, bus_y1)
        self.canvas.text(layers.LI1_LABEL, "DYN", snap((dyn[0].licon_span_x()[1] + rise_x0) / 2),
                         snap((bus_y0 + bus_y1) / 2))
        self.rise = (rise_x0, rise_x1, bus_y0)

        # clock bridge above the pads joins both footer fingers
        bridge_y0 = snap(pad_y1 + r("poly.2"))
        bridge_y1 = snap(bridge_y0 + r("poly.1a"))
        first, second = lower.gate("MF.0"), lower.gate("MF.1")
        self.canvas.box(layers.POLY, first.x0, pad_y1, first.x1, bridge_y1)
        self.canvas.box(layers.POLY, first.x0, bridge_y0, second.x1, bridge_y1)
        precharge = self.upper_p.gate("MP")
        self.canvas.box(layers.POLY, second.x0, second.y1, second.x1, precharge.y0)

    def draw_upper_wiring(self):
        r, upper_p, upper_n = self.r, self.upper_p, self.upper_n
        rail_li_top = t.VPWR_Y + t.LI_RAIL_HALF_WIDTH
        z_strip, supply, dyn, precharge_supply = upper_p.strips
        z_lower, ground = upper_n.strips

        # output: both drains joined by one li1 column
        if z_strip.licon_span_y()[0] < rail_li_top + r("li.3") - 1e-9:
            raise ValueError("the output strip's licons sit too close to the VPWR rail")
        z_x0, z_x1 = self.wide_li(z_strip, top=z_lower.licon_span_y()[1] + r("li.5"))
        if not (z_x0 <= z_lower.licon_span_x()[0] and z_lower.licon_span_x()[1] <= z_x1):
            raise ValueError("the output strips of the inverter do not line up")

        # supplies down to the middle rail, ground up to the top rail
        supply_top = supply.licon_span_y()[1] + r("li.5")
        self.narrow_li(supply, bottom=t.VPWR_Y - t.LI_RAIL_HALF_WIDTH)
        self.narrow_li(precharge_supply, bottom=t.VPWR_Y - t.LI_RAIL_HALF_WIDTH)
        self.narrow_li(ground, top=t.VGND_UPPER_Y + t.LI_RAIL_HALF_WIDTH)

        # keeper gate contact on the output wire
        keeper = upper_p.gate("MK")
        wire_y0 = snap(supply_top + r("li.3"))
        contact, gap = r("licon.1"), r("licon.2")
        pair = 2 * contact + gap
        boxes = self.poly_contacts(snap(keeper.centre - pair / 2), wire_y0, 2, horizontal=True)
        wire_y1 = snap(wire_y0 + contact)
        keeper_top = snap(wire_y1 + r("licon.8a"))
        self.canvas.box(layers.POLY, keeper.x0, keeper.y1, keeper.x1, keeper_top)
        for box in boxes:
            self._clear_of_diffusion(box, upper_p)
        wire = (z_x0, wire_y0, snap(boxes[-1][2] + r("li.5")), wire_y1)
        self.li1(*wire)

        # the output's landing stands on the wire, as far up as its met1 y track needs
        size = r("ct.1")
        xs = [x for x in t.track_xs(self.width) if wire[0] <= x - size / 2 + 1e-9 and x + size / 2 <= wire[2] + 1e-9]
        y = min(t.track_ys(), key=lambda value: abs(value - (wire_y0 + wire_y1) / 2))
        landing = square(self.rules, xs[0], y) if xs else None
        if landing is None or landing[1] < wire_y0 - 1e-9:
            raise ValueError(f"the output wire {wire} holds no landing on an x track that reaches no lower "
                             f"than the wire")
        x = xs[0]
        self.li1(*landing)
        self.pin("Z", [wire, landing], (x, y))
        npc_boxes = list(boxes)

        # inverter gate contact, fed from the precharge drain
        inverter = upper_p.gate("MZP")
        dyn_y0 = snap(max(wire_y1 + r("li.3"), keeper_top + r("poly.2") + r("licon.8a")))
        dyn_x0 = snap(z_x1 + r("li.3") + r("li.5"))
        boxes = self.poly_contacts(dyn_x0, dyn_y0, 2, horizontal=True)
        for box in boxes:
            self._clear_of_diffusion(box, upper_n)
        self.canvas.box(layers.POLY, inverter.x0, dyn_y0 - r("licon.8a"),
                        boxes[-1][2] + r("licon.8"), dyn_y0 + contact + r("licon.8a"))
        self.canvas.box(layers.POLY, inverter.x0, inverter.y1, inverter.x1, upper_n.gate("MZN").y0)
        dyn_x1 = dyn.licon_span_x()[1]
        self.li1(dyn_x0 - r("li.5"), dyn_y0, dyn_x1, snap(dyn_y0 + contact))
        npc_boxes += boxes
        self.canvas.box(layers.NPC, *self.npc_around(npc_boxes))

        # precharge drain column joins the rise from below through the rail break
        rise_x0, rise_x1, rise_y0 = self.rise
        self.narrow_li(dyn, bottom=t.VPWR_Y - t.LI_RAIL_HALF_WIDTH, top=snap(dyn_y0 + contact))
        self.li1(rise_x0, rise_y0, rise_x1, t.VPWR_Y + t.LI_RAIL_HALF_WIDTH)
        self.middle_crossing = (min(rise_x0, dyn.licon_span_x()[0]), max(rise_x1, dyn.licon_span_x()[1]))

    def _clear_of_diffusion(self, box, row):
        """A licon on poly keeps licon.14 from every diffusion of the row."""
        gap = self.r("licon.14")
        for placed in list(row.gates) + list(row.strips):
            dx = max(placed.x0 - box[2], box[0] - placed.x1, 0)
            dy = max(placed.y0 - box[3], box[1] - placed.y1, 0)
            if (dx * dx + dy * dy) ** 0.5 < gap - 1e-9:
                raise ValueError(f"poly licon {box} lies within licon.14 of diffusion")

    def draw_rails(self):
        frame.draw_rails(self.canvas, self.width, self.rules, [self.middle_crossing])

    def draw_wells_and_implants(self):
        keeper = self.upper_p.gate("MK")
        frame.draw_wells_and_implants(self.canvas, self.width, self.rules,
                                      (keeper.x0, keeper.y0, keeper.x1, keeper.y1))
