"""Four-band floorplan of the delayed domino OR: one half of the pull-down network in each nfet band."""

from dataclasses import dataclass

from frond_keeper import template as t
from frond_keeper.layout import frame, layers
from frond_keeper.layout.domino import Drawn, contact_boxes, foot_strap, input_pitch, nfet_anchor
from frond_keeper.layout.landing import pad_landings, reach
from frond_keeper.layout.rows import Gate, Row, Strip
from frond_keeper.rules import DrawValues
from frond_keeper.template import snap


class Half:
    """Draws in the coordinates of the lower hd row; the upper half mirrors them about y = 2.72."""

    def __init__(self, canvas, upper):
        self.canvas = canvas
        self.upper = upper

    def y(self, value):
        return t.mirror(value) if self.upper else snap(value)

    def box(self, spec, x0, y0, x1, y1):
        return self.canvas.box(spec, x0, self.y(y0), x1, self.y(y1))

    def text(self, spec, string, x, y):
        self.canvas.text(spec, string, x, self.y(y))


@dataclass
class Pad:
    net: str
    x: float
    y0: float
    y1: float


def _gate(circuit, name, finger=None, device=None):
    device = circuit.device(device or name)
    return Gate(finger or name, device.gate, device.finger_width, device.length, device.model)


class DelayedFloorplan:
    """Pull-down halves at the left with the clock spine at their footers, keeper logic at the right.

    The lower half holds the delay buffer and the NAND that drives the keeper, the upper half
    the precharge device, the keeper and the output inverter.
    """

    def __init__(self, circuit, rules, canvas):
        self.circuit = circuit
        self.rules = rules
        self.canvas = canvas
        params = circuit.params
        if params.style != "delayed":
            raise ValueError(f"{circuit.name}: the four-band floorplan draws the delayed cells only")
        if params.fan_in % 4:
            # each half's row alternates FOOT and DYN strips, and a mux's words stand in mirrored
            # pairs about a DYN strip, so each half needs an even count of branches
            raise ValueError(f"{circuit.name}: the four-band floorplan wants a fan-in divisible by 4, "
                             f"not {params.fan_in}")
        if params.buffer_stages != 2 or params.buffer_stack != 1:
            raise ValueError(f"{circuit.name}: the four-band floorplan draws a buffer of two unstacked "
                             f"stages, not {params.buffer_stages} of {params.buffer_stack}")
        if params.drive not in (1, 2):
            raise ValueError(f"{circuit.name}: the four-band floorplan draws drive 1 or 2, not {params.drive}")
        for name in ("MF", "MFU", "MK", "MB1P", "MB1N", "MB2P", "MB2N", "M5", "M6", "M7", "M8"):
            if circuit.device(name).fingers != 1:
                raise ValueError(f"{circuit.name}: the four-band floorplan draws {name} in one finger")
        for name, allowed in (("MZP", (params.drive,)), ("MZN", (params.drive,)), ("MP", (1, 2))):
            if circuit.device(name).fingers not in allowed:
                raise ValueError(f"{circuit.name}: {name} has {circuit.device(name).fingers} fingers, "
                                 f"which the four-band floorplan does not draw")
        self.half = params.fan_in // 2
        self.lower = Half(canvas, upper=False)
        self.upper = Half(canvas, upper=True)
        self.poly_licons = {False: [], True: []}
        self.pin_tracks = {False: {}, True: {}}
        self.fallbacks = []

    def r(self, name):
        return self.rules.relaxed(name)

    # drawing helpers, in the coordinates of one half

    def li1(self, half, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        half.box(layers.LI1, *box)
        return box

    def poly_contacts(self, half, x0, y0, count, horizontal):
        """Licons on poly in a line, kept for the npc drawn over them at the end; returns their boxes."""
        boxes = contact_boxes(self.rules, x0, y0, count, horizontal)
        for box in boxes:
            half.box(layers.LICON, *box)
        self.poly_licons[half.upper].extend(boxes)
        return boxes

    def mcon_column(self, half, x_centre, y0):
        """Two mcons one above the other from y0, with their met1 landing; returns the landing."""
        size, gap = self.r("ct.1"), self.r("ct.2")
        x0 = snap(x_centre - size / 2)
        for i in range(2):
            y = snap(y0 + i * (size + gap))
            half.box(layers.MCON, x0, y, x0 + size, y + size)
        top = snap(y0 + 2 * size + gap)
        landing = (snap(x0 - self.r("m1.4")), snap(y0 - self.r("m1.5")),
                   snap(x0 + size + self.r("m1.4")), snap(top + self.r("m1.5")))
        half.box(layers.MET1, *landing)
        return landing

    def vertical_pad(self, half, net, x_centre, y0):
        """A poly pad with two licons one above the other from y0 (the lower licon's bottom)."""
        contact = self.r("licon.1")
        boxes = self.poly_contacts(half, snap(x_centre - contact / 2), y0, 2, horizontal=False)
        pad = (snap(x_centre - contact / 2 - self.r("licon.8")), snap(boxes[0][1] - self.r("licon.8a")),
               snap(x_centre + contact / 2 + self.r("licon.8")), snap(boxes[-1][3] + self.r("licon.8a")))
        half.box(layers.POLY, *pad)
        li = self.li1(half, snap(x_centre - contact / 2), pad[1], snap(x_centre + contact / 2), pad[3])
        return Pad(net, x_centre, li[1], li[3]), pad

    def stub(self, half, strip, bottom=None, top=None, wide=False, flush_top=False):
        """li1 over a strip's licons, narrow with li.5 at its ends unless told otherwise.

        flush_top ends it at the top licon, which it then covers li.5 wider, for drains whose
        licons come too near the middle rail for the usual end.
        """
        x0, x1 = strip.licon_span_x()
        y0, y1 = strip.licon_span_y()
        enclose = self.r("li.5")
        if flush_top:
            top_licon = max(strip.licons, key=lambda licon: licon[3])
            self.li1(half, x0 - enclose, top_licon[1], x1 + enclose, top_licon[3])
            low = y0 - enclose if bottom is None else min(y0 - enclose, bottom)
            return self.li1(half, x0, low, x1, y1)
        if wide:
            x0, x1 = x0 - enclose, x1 + enclose
            low, high = y0, y1
        else:
            low, high = y0 - enclose, y1 + enclose
        low = low if bottom is None else min(low, bottom)
        high = high if top is None else max(high, top)
        return self.li1(half, x0, low, x1, high)

    def row(self, items, band, place, anchor=None, name=None):
        """A row of the lower hd row's band ('n' or 'p'), placed so that its item at `place[0]` starts at `place[1]`."""
        name = name or f"{band} row"
        values, grows = self.rules, "up" if band == "n" else "down"
        if anchor is None and band == "n":
            tallest = max(item.width for item in items if isinstance(item, Gate))
            anchor, fixed, logged = nfet_anchor(self.rules, tallest, name)
            values = DrawValues(self.rules, fixed)
            self.fallbacks += logged
        elif anchor is None:
            anchor = t.BANDS["lower_pfet"].high
        built = Row(values, items, anchor, grows, name=name)
        device, x = place
        if device is None:
            return built.place(snap(x))
        return built.place(snap(x - built.offset_of(device)))

    # the floorplan

    def branches(self, words, foot):
        """The pull-down gates of one half from left to right, and the net of each strip between two.

        An OR's inputs alternate about DYN and FOOT strips. A mux's words stand in pairs, each
        stack's data device at a FOOT strip and its word-line device at the DYN strip that the
        pair shares, with the stack's inner node left uncontacted between them.
        """
        if self.circuit.params.kind == "mux":
            gates, nets = [], []
            for pair in range(0, len(words), 2):
                first, second = words[pair], words[pair + 1]
                gates += [f"MD{first}", f"MS{first}", f"MS{second}", f"MD{second}"]
                nets += [f"SD{first}", "DYN", f"SD{second}", foot]
            return gates, nets[:-1]
        gates = [f"MN{i}" for i in words]
        return gates, ["DYN" if index % 2 == 0 else foot for index in range(len(gates) - 1)]

    def pulldown_items(self, gates, nets, footer, foot):
        circuit = self.circuit
        contact = self.r("licon.1")
        length = circuit.device(gates[0]).length
        strip = snap(input_pitch(self.rules) - length)

        # the footer strip keeps the last input pad licon.9 clear of the precharge device on the spine
        end = self.r("licon.11") + contact + self.r("licon.5c")
        clearance = snap(contact / 2 + self.r("licon.9") + max(end, self.r("poly.7")) - length / 2)
        items = [Strip(foot, min_width=strip, licon_side="far")]
        for index, name in enumerate(gates):
            items.append(_gate(circuit, name))
            if index < len(nets):
                net = nets[index]
                items.append(Strip(net, min_width=strip, contacted=net in ("DYN", foot)))
        items += [Strip(foot, min_width=max(strip, clearance)), _gate(circuit, footer), Strip("VGND")]
        return items

    def build(self):
        circuit = self.circuit
        h = self.half
        lower_inputs, lower_nets = self.branches(range(h), "FOOT")
        upper_inputs, upper_nets = self.branches(range(h, 2 * h), "FOOTU")
        margin = snap(self.r("difftap.3") / 2)

        # pull-down halves, the same columns in both nfet bands
        lower_pd = self.row(self.pulldown_items(lower_inputs, lower_nets, "MF", "FOOT"), "n", (None, margin),
                            name="lower pull-down row")
        upper_pd = self.row(self.pulldown_items(upper_inputs, upper_nets, "MFU", "FOOTU"), "n", (None, margin),
                            name="upper pull-down row")
        spine = lower_pd.gate("MF")
        self.spine = (spine.x0, spine.x1)

        # the DYN riser right of the spine, clear of the footer's ground strip
        ground = lower_pd.strips[-1]
        riser_x0 = snap(ground.licon_span_x()[1] + self.r("li.3"))
        self.riser = (riser_x0, snap(riser_x0 + self.r("li.1")))

        # lower keeper logic: buffer island, then the NAND island past the keeper's poly finger
        # the first stage's drains take a licon by its gate, li.3 clear of the riser
        end = max(self.r("licon.11") + self.r("licon.1") + self.r("licon.5c"), self.r("poly.7"))
        island1_x = snap(max(ground.x1 + self.r("difftap.3"),
                             self.riser[1] + self.r("li.3") - (end - self.r("licon.11") - self.r("licon.1"))))

        # an output strip whose licon sits li.3 clear of the pad on the gate beside it
        gate_length = circuit.device("MB2N").length
        connector = snap(self.r("licon.5c") + self.r("licon.1") + self.r("li.3")
                         + self.r("licon.1") / 2 - gate_length / 2)
        n1 = [Strip("CLKB"), _gate(circuit, "MB1N"), Strip("VGND"), _gate(circuit, "MB2N"),
              Strip("CLKD", min_width=connector, licon_side="far")]
        p1 = [Strip("CLKB"), _gate(circuit, "MB1P"), Strip("VPWR"), _gate(circuit, "MB2P"),
              Strip("CLKD", min_width=connector, licon_side="far")]
        # the lower logic's pfets stand back from the rail, so that their gates' end caps keep poly.2
        # from those of the upper pfets across it
        rail_side = snap(t.mirror(t.BANDS["lower_pfet"].high) - 2 * self.r("poly.8") - self.r("poly.2"))
        self.p_anchor = min(t.BANDS["lower_pfet"].high, rail_side)
        self.n1 = self.row(n1, "n", (None, island1_x))
        self.p1 = self.row(p1, "p", (None, island1_x), anchor=self.p_anchor)

        # the finger's gap leaves the keeper's KB pad li.3 clear of the CLKD connector
        finger = circuit.device("MK")
        gap = snap(2 * max(self.r("poly.4") + self.r("poly.1a") / 2,
                           self.r("li.3") + self.r("licon.1") / 2 - self.r("licon.5c")))
        island2_x = snap(self.n1.x_range()[1] + gap)
        middle = snap(self.r("licon.1") + 2 * self.r("licon.8") + self.r("poly.2") - circuit.device("M6").length)
        n2 = [Strip("VGND"), _gate(circuit, "M6"), Strip("KX", min_width=middle), _gate(circuit, "M7"),
              Strip("KB", min_width=connector, licon_side="far")]
        p2 = [Strip("KB"), _gate(circuit, "M5"), Strip("VPWR", min_width=middle), _gate(circuit, "M8"),
              Strip("KB", min_width=connector, licon_side="far")]
        self.n2 = self.row(n2, "n", (None, island2_x))
        self.p2 = self.row(p2, "p", (None, island2_x), anchor=self.p_anchor)
        x_f = snap((self.n1.x_range()[1] + island2_x) / 2)
        self.finger = (snap(x_f - self.r("poly.1a") / 2), snap(x_f + self.r("poly.1a") / 2))

        # upper keeper logic: precharge on the spine, then keeper and inverter with the keeper over the finger
        drive = circuit.params.drive
        island_a = [Strip("VPWR"), _gate(circuit, "MP.0", device="MP"), Strip("DYN")]
        island_b = [Strip("DYN")]
        if circuit.device("MP").fingers == 2:
            island_b = [Strip("VPWR"), _gate(circuit, "MP.1", device="MP"), Strip("DYN")]
        island_b += [_gate(circuit, "MK"), Strip("VPWR")]
        inverter_n = [Strip("VGND")]
        for finger_index in range(drive):
            island_b.append(_gate(circuit, f"MZP.{finger_index}", device="MZP"))
            inverter_n.append(_gate(circuit, f"MZN.{finger_index}", device="MZN"))
            net = "Z" if finger_index % 2 == 0 else "VPWR"
            island_b.append(Strip(net))
            inverter_n.append(Strip("Z" if finger_index % 2 == 0 else "VGND"))
        self.pa = self.row(island_a, "p", ("MP.0", spine.x0))
        keeper_x0 = snap(x_f - finger.length / 2)
        self.pb = self.row(island_b, "p", ("MK", keeper_x0))
        self.nz = self.row(inverter_n, "n", ("MZN.0", self.pb.gate("MZP.0").x0))

        # the cell: a whole number of sites around every row
        right = max(row.x_range()[1] for row in (self.n2, self.p2, self.pb, self.nz))
        self.sites = t.sites_for(right + margin)
        self.width = t.cell_width(self.sites)
        for row in (lower_pd, upper_pd, self.n1, self.p1, self.n2, self.p2, self.pa, self.pb, self.nz):
            x0, x1 = row.x_range()
            if x0 < margin - 1e-9 or x1 > self.width - margin + 1e-9:
                raise ValueError(f"a row from {x0} to {x1} leaves less than half of difftap.3 to the cell side")
        if self.pa.x_range()[1] + self.r("difftap.3") > self.pb.x_range()[0] + 1e-9:
            raise ValueError("the precharge island and the keeper island overlap")

        self.lower_pd, self.upper_pd = lower_pd, upper_pd
        lower_pd.draw(self.lower)
        upper_pd.draw(self.upper)
        for row in (self.n1, self.p1, self.n2, self.p2):
            row.draw(self.lower)
        for row in (self.pa, self.pb, self.nz):
            row.draw(self.upper)

        self.lower_bus = self.draw_pulldown(self.lower, lower_pd, lower_inputs, "FOOT", clock_pad=True)
        self.upper_bus = self.draw_pulldown(self.upper, upper_pd, upper_inputs, "FOOTU", clock_pad=False)
        self.draw_spine(lower_pd, upper_pd)
        self.draw_lower_logic()
        self.draw_upper_logic()
        self.draw_riser()
        self.draw_npc()
        self.draw_frame()
        # no pitch rule falls back here, since none saves a site (doc: Circuits and layouts, Rule values)
        return Drawn(self.width, self.sites, self.fallbacks)

    def draw_pulldown(self, half, row, inputs, foot, clock_pad):
        """FOOT strap, DYN bus and input pads of one half; returns the bus as (x0, y0, x1, y1)."""
        r = self.r
        strips = row.strips
        foot_strips = [s for s in strips if s.strip.net == foot]
        dyn = [s for s in strips if s.strip.net == "DYN"]
        ground = strips[-1]

        # footer source down to the rail
        self.stub(half, ground, bottom=t.VGND_LOWER_Y)
        tops = [ground.licon_span_y()[1] + r("li.5")]

        # foot strips meet on a met1 strap low in the band
        clear = t.LI_RAIL_HALF_WIDTH + r("li.3")
        for strip in foot_strips + dyn:
            if strip.licon_span_y()[0] < clear - 1e-9:
                raise ValueError("a strip's licons sit within li.3 of the li1 rail of the row below")
        mcon_top = foot_strap(half.box, self.rules, foot_strips)
        for strip in foot_strips:
            self.stub(half, strip, top=max(mcon_top, strip.licon_span_y()[1]), wide=True)
            tops.append(max(mcon_top, strip.licon_span_y()[1]))
        middle = foot_strips[len(foot_strips) // 2]
        half.text(layers.LI1_LABEL, foot, snap(sum(middle.licon_span_x()) / 2), snap(sum(middle.licon_span_y()) / 2))

        # dynamic-node drains rise to a bus that runs over the spine to the riser
        bus_y0 = snap(max(tops) + r("li.3"))
        bus_y1 = snap(bus_y0 + r("li.1"))
        for strip in dyn:
            self.stub(half, strip, top=bus_y1, wide=True)
        bus = self.li1(half, dyn[0].licon_span_x()[0] - r("li.5"), bus_y0, self.riser[1], bus_y1)

        # input pads, two licons each, in one row above the bus
        pad_y0 = snap(bus_y1 + r("li.3"))
        pad_y1 = snap(pad_y0 + 2 * r("licon.8a") + 2 * r("licon.1") + r("licon.2"))
        gates = [row.gate(name) for name in inputs]
        nets = [g.gate.net for g in gates]
        if clock_pad:
            gates.append(row.gate(row.gates[-1].gate.device))
            nets.append("CLK")

        # each pad's li1 reaches a landing on an x track of its own, li.3 clear of its neighbours
        if half.upper:
            limit = snap(self.pa.strips[0].licon_span_x()[0] - r("li.3"))
        else:
            limit = snap(self.riser[0] - r("li.3"))
        fixed = [len(gates) - 1] if clock_pad else []
        moves, landings = pad_landings(self.rules, self.width, [g.centre for g in gates], gates[0].x1 - gates[0].x0,
                                       pad_y0, pad_y1, snap(r("li.3") / 2), limit, fixed=fixed)
        for gate, net, move, (x, y) in zip(gates, nets, moves, landings):
            pad, poly = self.vertical_pad(half, net, snap(gate.centre + move), snap(pad_y0 + r("licon.8a")))
            half.box(layers.POLY, gate.x0, gate.y1, gate.x1, poly[1])

            # a pad moved past the gate's edge takes that edge in, leaving no step in the poly
            half.box(layers.POLY, min(poly[0], gate.x0), poly[1], max(poly[2], gate.x1), poly[3])
            strip = (snap(pad.x - r("licon.1") / 2), pad.y0, snap(pad.x + r("licon.1") / 2), pad.y1)
            self.pin(half, net, [strip, self.li1(half, *reach(self.rules, pad.x, x, y))], (x, y))
        return bus

    def pin(self, half, net, boxes, landing):
        """A li1 pin over the boxes, labelled at its landing, on an x track that no other pin of
        its hd row takes."""
        x, y = landing
        row = self.pin_tracks[half.upper]
        if x in row:
            raise ValueError(f"the {net} pin takes x track {x}, which pin {row[x]} of its hd row takes")
        row[x] = net
        for box in boxes:
            half.box(layers.LI1_PIN, *box)
        self.canvas.text(layers.LI1_LABEL, net, x, half.y(y))

    def draw_spine(self, lower_pd, upper_pd):
        """One poly column from the lower footer through the precharge gate to the upper footer."""
        x0, x1 = self.spine
        bottom = lower_pd.gate("MF").y1
        top = t.mirror(upper_pd.gate("MFU").y1)
        self.canvas.box(layers.POLY, x0, bottom, x1, top)

    def draw_lower_logic(self):
        r, half = self.r, self.lower
        n1, p1, n2, p2 = self.n1, self.p1, self.n2, self.p2
        contact = r("licon.1")
        low_pad_y = snap(max(g.y1 for g in n1.gates + n2.gates) + r("licon.14"))
        high_pad_top = snap(min(g.y0 for g in p1.gates + p2.gates) - r("licon.9"))

        # the CLKB and CLKD wires run as low as the nfet drains' li1 allows
        stub_top = max(s.licon_span_y()[1] for s in n1.strips + n2.strips) + r("li.5")
        wire_y0 = snap(stub_top + r("li.3"))
        wire_y1 = snap(wire_y0 + r("li.1"))

        # gate columns from nfet to pfet
        columns = {}
        for nfet, pfet, row_n, row_p in (("MB1N", "MB1P", n1, p1), ("MB2N", "MB2P", n1, p1),
                                         ("M6", "M5", n2, p2), ("M7", "M8", n2, p2)):
            n, p = row_n.gate(nfet), row_p.gate(pfet)
            if abs(n.x0 - p.x0) > 1e-9 or abs(n.x1 - p.x1) > 1e-9:
                raise ValueError(f"{nfet} and {pfet} do not share a gate column")
            half.box(layers.POLY, n.x0, n.y1, n.x1, p.y0)
            columns[nfet] = n

        # clock bridge from the spine to the first buffer stage, above the footer's diffusion
        bridge_y0 = snap(self.lower_pd.gate("MF").y1 + r("poly.4"))
        bridge_y1 = snap(bridge_y0 + r("poly.1a"))
        half.box(layers.POLY, self.spine[0], bridge_y0, columns["MB1N"].x1, bridge_y1)

        # pads low in the middle: MB2 (CLKB), M6 and M5 (CLKD), M7 and M8 (DYN)
        pads = {}
        for name in ("MB2N", "M6", "M7"):
            pads[name], _ = self.vertical_pad(half, name, columns[name].centre, low_pad_y)

        # each buffer stage's drains joined on one column, then across to the next gate's pad
        wire = (wire_y0, wire_y1)
        self.output_to_pad(half, n1.strips[0], p1.strips[0], pads["MB2N"], wire, "CLKB")
        self.output_to_pad(half, n1.strips[-1], p1.strips[-1], pads["M6"], wire, "CLKD")

        # KB: the keeper's finger pad, high in the gap, joins the NAND's drains over its pads
        x_f = snap(sum(self.finger) / 2)
        kb_pad, kb_poly = self.vertical_pad(half, "KB", x_f, snap(high_pad_top - 2 * contact - r("licon.2")))
        if kb_pad.y0 < wire_y1 + r("li.3") - 1e-9:
            raise ValueError("the keeper's KB pad comes within li.3 of the CLKD wire beneath it")
        self.kb_pad_top = kb_poly[3]
        kb_y0 = snap(pads["M6"].y1 + r("li.3"))
        kb_y1 = snap(kb_y0 + r("li.1"))
        if kb_y1 > kb_pad.y1 + 1e-9 or kb_y0 < kb_pad.y0 - 1e-9:
            raise ValueError("the KB wire misses the keeper's pad")
        kb_left, kb_right = p2.strips[0], n2.strips[-1]
        self.stub(half, kb_left, bottom=kb_y0)
        x0, x1 = kb_right.licon_span_x()
        if (x0, x1) != p2.strips[-1].licon_span_x():
            raise ValueError("the NAND's output drains do not line up")
        self.li1(half, x0, kb_right.licon_span_y()[0] - r("li.5"), x1, p2.strips[-1].licon_span_y()[1] + r("li.5"))
        self.li1(half, kb_pad.x - contact / 2, kb_y0, x1, kb_y1)
        half.text(layers.LI1_LABEL, "KB", snap((x0 + x1) / 2), snap((kb_y0 + kb_y1) / 2))

        # supplies to the rails, KX left as a labelled stub
        for row, net in ((n1, "VGND"), (n2, "VGND")):
            for strip in row.strips:
                if strip.strip.net == net:
                    self.stub(half, strip, bottom=t.VGND_LOWER_Y)
        for row in (p1, p2):
            for strip in row.strips:
                if strip.strip.net == "VPWR":
                    self.stub(half, strip, top=t.VPWR_Y)
        kx = n2.strips[1]
        x0, x1 = kx.licon_span_x()
        y0, y1 = kx.licon_span_y()
        reach = snap(max(r("li.5"), (r("li.6") / (y1 - y0) - (x1 - x0)) / 2 + 0.005))
        box = self.li1(half, x0 - reach, y0, x1 + reach, y1)
        half.text(layers.LI1_LABEL, "KX", snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))

        # DYN reaches the NAND's pad on met1 from the riser
        riser_centre = snap(sum(self.riser) / 2)
        size, gap = r("ct.1"), r("ct.2")
        bus_y1 = self.lower_bus[3]
        riser_landing = self.mcon_column(half, riser_centre, snap(bus_y1 - 2 * size - gap))
        pad = pads["M7"]
        pad_landing = self.mcon_column(half, pad.x, snap((pad.y0 + pad.y1 - 2 * size - gap) / 2))
        self.riser_bottom = snap(bus_y1 - 2 * size - gap)
        strap_y1 = min(riser_landing[3], pad_landing[3])
        strap_y0 = snap(strap_y1 - (size + 2 * r("m1.4")))
        if strap_y0 < max(riser_landing[1], pad_landing[1]) - 1e-9:
            raise ValueError("the DYN landings share no height for their met1 strap")
        half.box(layers.MET1, riser_landing[0], strap_y0, pad_landing[2], strap_y1)

    def output_to_pad(self, half, n_strip, p_strip, pad, wire, net):
        """An inverter's two drains joined on one li1 column, with a wire at `wire` across to a pad."""
        x0, x1 = n_strip.licon_span_x()
        if (x0, x1) != p_strip.licon_span_x():
            raise ValueError(f"the drains of {net} do not line up")
        enclose = self.r("li.5")
        self.li1(half, x0, n_strip.licon_span_y()[0] - enclose, x1, p_strip.licon_span_y()[1] + enclose)
        self.li1(half, x0, wire[0], pad.x + self.r("licon.1") / 2, wire[1])
        half.text(layers.LI1_LABEL, net, snap((x0 + x1) / 2), snap(sum(wire) / 2))

    def draw_upper_logic(self):
        r, half = self.r, self.upper
        pa, pb, nz = self.pa, self.pb, self.nz
        contact = r("licon.1")
        drive = self.circuit.params.drive
        bus = self.upper_bus

        # DYN: the precharge drains come down to the bus, which goes on to the keeper's drain
        dyn_a = pa.strips[-1]
        dyn_b = [s for s in pb.strips if s.strip.net == "DYN"][0]
        stub = self.stub(half, dyn_a, bottom=bus[1], flush_top=True)

        # the drain's li1 and the riser beside it form one block, leaving no notch between them
        self.li1(half, stub[0], bus[1], self.riser[1], stub[3])
        inverter_y0 = snap(nz.gate("MZN.0").y1 + r("licon.14"))
        inverter_y1 = snap(inverter_y0 + contact)
        self.stub(half, dyn_b, bottom=inverter_y0, flush_top=True)
        self.li1(half, bus[0], bus[1], dyn_b.licon_span_x()[1], bus[3])

        # second precharge finger takes CLK from the spine
        if "MP.1" in [g.gate.device for g in pb.gates]:
            second = pb.gate("MP.1")
            bridge_y0 = snap(self.upper_pd.gate("MFU").y1 + r("poly.4"))
            half.box(layers.POLY, self.spine[0], bridge_y0, second.x1, snap(bridge_y0 + r("poly.1a")))
            half.box(layers.POLY, second.x0, bridge_y0, second.x1, second.y0)

        # inverter gate columns, the first fed by a pad that reaches back under the keeper
        first = pb.gate("MZP.0")
        for index in range(drive):
            p, n = pb.gate(f"MZP.{index}"), nz.gate(f"MZN.{index}")
            if abs(n.x0 - p.x0) > 1e-9:
                raise ValueError(f"MZN.{index} and MZP.{index} do not share a gate column")
            half.box(layers.POLY, n.x0, n.y1, n.x1, p.y0)
        # the pad's li1 ends li.3 short of the output drain's licon beside the gate
        pair = 2 * contact + r("licon.2")
        z_licon = [s for s in pb.strips if s.strip.net == "Z"][0].licon_span_x()[0]
        pad_x1 = snap(min(first.x1 - r("licon.8"), z_licon - r("li.3") - r("li.5")))
        boxes = self.poly_contacts(half, snap(pad_x1 - pair), inverter_y0, 2, horizontal=True)
        half.box(layers.POLY, boxes[0][0] - r("licon.8"), inverter_y0 - r("licon.8a"),
                 first.x1, inverter_y1 + r("licon.8a"))
        self.li1(half, dyn_b.licon_span_x()[0], inverter_y0, boxes[-1][2] + r("li.5"), inverter_y1)
        if drive == 2:
            second = pb.gate("MZP.1")
            bridge_y0 = snap(nz.gate("MZN.0").y1 + r("poly.4"))
            half.box(layers.POLY, first.x0, bridge_y0, second.x1, snap(bridge_y0 + r("poly.1a")))

        # output: drains joined on one column, with a tab out to an x track for the pin
        z_p = [s for s in pb.strips if s.strip.net == "Z"][0]
        z_n = [s for s in nz.strips if s.strip.net == "Z"][0]
        x0, x1 = z_p.licon_span_x()
        if (x0, x1) != z_n.licon_span_x():
            raise ValueError("the inverter's output drains do not line up")
        self.stub(half, z_p, bottom=z_n.licon_span_y()[0] - r("li.5"), flush_top=True)
        size = r("ct.1")
        covered = [x for x in t.track_xs(self.width) if x0 <= x - size / 2 + 1e-9 and x + size / 2 <= x1 + 1e-9]
        track = covered[0] if covered else min(x for x in t.track_xs(self.width) if x > x1)
        tab_y0 = snap(inverter_y0 - r("li.5"))
        tab_y1 = snap(min(s.licon_span_y()[0] for s in pb.strips) - r("li.5") - r("li.3"))
        ys = [y for y in t.track_ys() if tab_y0 <= y - size / 2 + 1e-9 and y + size / 2 <= tab_y1 + 1e-9]
        if not ys:
            raise ValueError(f"the output tab from y {tab_y0} to {tab_y1} holds no met1 y track with room "
                             f"for an mcon landing")
        tab = self.li1(half, x0, tab_y0, max(x1, snap(track + size / 2)), tab_y1)
        self.pin(half, "Z", [tab], (track, ys[0]))

        # supplies to the rails
        for row in (pa, pb):
            for strip in row.strips:
                if strip.strip.net == "VPWR":
                    self.stub(half, strip, top=t.VPWR_Y)
        for strip in nz.strips:
            if strip.strip.net == "VGND":
                self.stub(half, strip, bottom=t.VGND_LOWER_Y)

        # the keeper's gate runs down across the middle rail to its pad in the lower half
        keeper = pb.gate("MK")
        self.canvas.box(layers.POLY, self.finger[0], self.kb_pad_top, self.finger[1], t.mirror(keeper.y1))

    def draw_riser(self):
        """DYN from the lower bus through the break in the middle li1 rail to the upper bus."""
        x0, x1 = self.riser
        top = t.mirror(self.upper_bus[1])
        self.canvas.box(layers.LI1, x0, self.riser_bottom, x1, top)
        self.canvas.text(layers.LI1_LABEL, "DYN", snap((x0 + x1) / 2), t.VPWR_Y)

    def draw_npc(self):
        """npc over every licon on poly; boxes closer than npc.2 merge into one."""
        grow = self.r("licon.15")
        boxes = []
        for upper, licons in self.poly_licons.items():
            half = self.upper if upper else self.lower
            for x0, y0, x1, y1 in licons:
                ya, yb = sorted((half.y(y0), half.y(y1)))
                boxes.append((snap(x0 - grow), snap(ya - grow), snap(x1 + grow), snap(yb + grow)))
        merged = True
        while merged:
            merged = False
            for i, a in enumerate(boxes):
                for j in range(i + 1, len(boxes)):
                    b = boxes[j]
                    if max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) < self.r("npc.2") - 1e-9:
                        boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        for box in boxes:
            self.canvas.box(layers.NPC, *box)

    def draw_frame(self):
        keeper = self.pb.gate("MK")
        y0, y1 = sorted((t.mirror(keeper.y0), t.mirror(keeper.y1)))
        frame.draw_rails(self.canvas, self.width, self.rules, [self.riser])
        frame.draw_wells_and_implants(self.canvas, self.width, self.rules, (keeper.x0, y0, keeper.x1, y1))
