"""The specification bench of one cell, run by signoff once per corner."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from frond_keeper import short_name
from frond_keeper.circuits import PFET_HVT, CatalogueError, circuit as build_circuit
from frond_keeper.measure import (MeasureError, crossing, delay, integral, peak, unity_gain_point,
                                  value_at)
from frond_keeper.spice import Session, SimulationError

# bench conditions of plan section 7, in seconds, farads and volts
EDGE = 50e-12
PERIOD = 4e-9
EVALUATION = 2e-9
LOAD_PER_DRIVE = 9e-15
FIRST_CLOCK = 1e-9
SECOND_CLOCK = FIRST_CLOCK + PERIOD
DATA_LEAD = 500e-12
SWEEP_STEP = 5e-3

# run shapes of plan section 6: a step limit of a fifth of the fastest ramp, and each
# run stopped one edge past its last measurement window
MAX_STEP = EDGE / 5
DATA_WINDOW = 1e-9
STOP = SECOND_CLOCK + DATA_LEAD + DATA_WINDOW + EDGE
GATED_STOP = FIRST_CLOCK + EVALUATION + EDGE
PULSE_STOP = FIRST_CLOCK + EVALUATION - EDGE / 2 + EDGE

# a noise sweep stops at this share of VDD when its margin lies below it
SWEEP_SHARE = 0.6

# delayed cells
WINDOW_FRACTION = 0.1
NOISE_AMPLITUDE = 0.5
NOISE_WIDTH = 1e-9
NOISE_DELAY = 50e-12

# Z may stand at most this share of VDD at the first point of the noise sweep
START_LIMIT = 0.1

KEEPER_MODEL = PFET_HVT
SUPPLY_NODES = ("VPWR", "VGND", "VPB", "VNB")
KEEPER_CURRENT = "@m.{instance}.{device}.m" + KEEPER_MODEL + "[id]"


class BenchError(RuntimeError):
    pass


@dataclass
class Netlist:
    """The cell's subcircuit as the bench reads it."""
    name: str
    ports: list
    lines: list
    keeper: str


def read_netlist(text, cell, where="netlist"):
    """The cell's subcircuit and its keeper device, from an extracted or schematic netlist."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    body, ports, inside = [], None, False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise BenchError(f"{where} defines {cell} twice")
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise BenchError(f"{where} holds no subcircuit {cell}")
    if inside:
        raise BenchError(f"{where}: subcircuit {cell} has no .ends")
    keepers = [line.split()[0] for line in body
               if line.split()[0][0] in "xX" and KEEPER_MODEL.lower() in (word.lower() for word in line.split())]
    if len(keepers) != 1:
        raise BenchError(f"{where}: {cell} holds {len(keepers)} devices of {KEEPER_MODEL}, "
                         f"where the bench needs exactly one keeper")
    return Netlist(cell, ports, body, keepers[0])


def gated_copy(netlist):
    """The cell with its keeper's gate on Z, as a subcircuit of its own name."""
    output = next((port for port in netlist.ports if port.upper() == "Z"), None)
    if output is None:
        raise BenchError(f"{netlist.name} has no port Z")
    lines = [f".subckt {netlist.name}__gated {' '.join(netlist.ports)}"]
    for line in netlist.lines:
        words = line.split()
        if words[0] == netlist.keeper:
            words[2] = output
            line = " ".join(words)
        lines.append(line)
    lines.append(f".ends {netlist.name}__gated")
    return lines


def _ps(value):
    return f"{value * 1e12:.0f}p"


def clock_wave(times):
    """PWL points of CLK high over [rise, rise + EVALUATION] for each rise, 50% at the times given."""
    points = [("0", "0")]
    for rise in times:
        for at, level in ((rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                          (rise + EVALUATION - EDGE / 2, "{vdd}"), (rise + EVALUATION + EDGE / 2, "0")):
            points.append((_ps(at), level))
    return "pwl(" + " ".join(f"{at} {level}" for at, level in points) + ")"


def data_wave(amplitude="{vdd}"):
    """A data input high for both cycles: before CLK in the first, during evaluation in the second."""
    points = [("0", "0")]
    for rise, fall in ((FIRST_CLOCK - DATA_LEAD, FIRST_CLOCK + EVALUATION + DATA_LEAD),
                       (SECOND_CLOCK + DATA_LEAD, SECOND_CLOCK + EVALUATION + DATA_LEAD)):
        for at, level in ((rise - EDGE / 2, "0"), (rise + EDGE / 2, amplitude),
                          (fall - EDGE / 2, amplitude), (fall + EDGE / 2, "0")):
            points.append((_ps(at), level))
    return "pwl(" + " ".join(f"{at} {level}" for at, level in points) + ")"


@dataclass(frozen=True)
class Case:
    """The data inputs of one run on the data waveform, on the sweep source and held at VDD."""
    driven: tuple = ()
    swept: tuple = ()
    held: tuple = ()

    def settings(self):
        return {"driven": list(self.driven), "swept": list(self.swept), "held": list(self.held)}


@dataclass(frozen=True)
class Cases:
    """The runs of one kind of cell and the printed figures that they make.

    The all-ones read and the noise sweeps may depend on which single read is the slowest,
    so they are given as functions of its index. The noise and pulse functions take the
    sweeps' margins and the pulses' DYN in the order of their cases.
    """
    singles: tuple
    every: Callable
    sweeps: Callable
    pulses: tuple
    noise: Callable
    pulse: Callable


class Harness:
    """One instance of a cell with its own supply, clock, inputs, load and parameters.

    Every input is the sum of a data waveform scaled by its drive parameter and the sweep
    source scaled by its swept parameter, and in a mux a DC level at VDD scaled by its held
    parameter. The sweep source is the DC sweep in a DC run and the noise pulse in a
    transient, and CLK holds high in DC through a source that stands at 0 V in transients.
    So one instance serves every run of the bench, and `alterparam` chooses what drives it.
    A suffix keeps the names of several harnesses in one deck apart, and a preset gives the
    parameters' values in the deck.
    """

    def __init__(self, netlist, load, delayed, cell=None, suffix="", preset=None, kind="or"):
        if kind not in KINDS:
            raise BenchError(f"{netlist.name}: the bench knows no cell kind {kind!r}")
        self.netlist = netlist
        self.cell = cell or netlist.name
        self.kind = kind
        self.inputs = [port for port in netlist.ports if KINDS[kind].ports.match(port)]
        self.holds = KINDS[kind].holds
        self.load = load
        self.delayed = delayed
        self.suffix = suffix
        self.preset = preset or {}
        self.instance = f"xcell{suffix}"
        known = {"CLK", "Z", *SUPPLY_NODES, *(name.upper() for name in self.inputs)}
        unknown = [port for port in netlist.ports if port.upper() not in known]
        if unknown:
            raise BenchError(f"{netlist.name}: the bench does not know how to drive ports {unknown}")

    def node(self, name):
        return f"{name.lower()}{self.suffix}"

    def parameter(self, name):
        return f"{name}{self.suffix}"

    def settings(self, driven=(), swept=(), held=(), clock_held=0, noise_amplitude=0, pulse_at=0):
        """Every parameter of the harness, so that no run inherits another's conditions."""
        for name in (*driven, *swept, *held):
            if name not in self.inputs:
                raise BenchError(f"{self.netlist.name} has no data input {name}")
        if held and not self.holds:
            raise BenchError(f"{self.netlist.name}: the bench holds no input of {self.kind} cells at VDD")

        # a held input on a waveform too would stand above VDD
        twice = sorted(set(held) & {*driven, *swept}, key=self.inputs.index)
        if twice:
            raise BenchError(f"{self.netlist.name}: inputs {twice} are held at VDD and on a waveform at once")

        values = {"clock_held": clock_held, "noise_amplitude": noise_amplitude, "pulse_at": pulse_at}
        for index, name in enumerate(self.inputs):
            values[f"drive{index}"] = 1 if name in driven else 0
            values[f"swept{index}"] = 1 if name in swept else 0
            if self.holds:
                values[f"held{index}"] = 1 if name in held else 0
        return {self.parameter(name): value for name, value in values.items()}

    def lines(self):
        node, parameter = self.node, self.parameter
        values = self.settings(**self.preset)
        lines = [".param " + " ".join(f"{name}={value:g}" for name, value in values.items()),
                 f"vsweep{self.suffix} {node('sweep')} 0 dc 0 pulse(0 {{{parameter('noise_amplitude')}}} "
                 f"{{{parameter('pulse_at')}}} {_ps(EDGE)} {_ps(EDGE)} {_ps(NOISE_WIDTH - EDGE)} 1)",
                 f"vhold{self.suffix} {node('hold')} 0 {{{parameter('clock_held')}}}",
                 f"vpwr{self.suffix} {node('vpwr')} 0 {{vdd}}",
                 f"vclk{self.suffix} {node('clk')} {node('mclk')} {clock_wave((FIRST_CLOCK, SECOND_CLOCK))}",
                 f"eclk{self.suffix} {node('mclk')} 0 {node('hold')} 0 1",
                 f"cz{self.suffix} {node('z')} 0 {self.load:g}"]
        for index, name in enumerate(self.inputs):
            data = node(name)
            swept = f"m{data}"
            lines.append(f"v{data} {data} m{data} {data_wave('{vdd*' + parameter(f'drive{index}') + '}')}")
            if self.holds:
                swept = f"h{data}"
                lines.append(f"vh{data} m{data} {swept} {{vdd*{parameter(f'held{index}')}}}")
            lines.append(f"e{data} {swept} 0 {node('sweep')} 0 {{{parameter(f'swept{index}')}}}")
        connections = {"CLK": node("clk"), "Z": node("z"), "VPWR": node("vpwr"), "VPB": node("vpwr"),
                       "VGND": "0", "VNB": "0", **{name.upper(): node(name) for name in self.inputs}}
        lines.append(f"{self.instance} {' '.join(connections[port.upper()] for port in self.netlist.ports)} "
                     f"{self.cell}")
        return lines

    def nodeset(self):
        """The precharged state, DYN at VDD and Z at 0 V (design review R2)."""
        return [f"v({self.instance}.dyn)={{vdd}}", f"v({self.node('z')})=0"]

    def keeper_current(self):
        return KEEPER_CURRENT.format(instance=self.instance, device=self.netlist.keeper.lower())

    def saved(self):
        vectors = [f"v({self.node(name)})" for name in ("sweep", "clk", "z", *self.inputs)]
        vectors += [f"v({self.instance}.dyn)", f"i(vpwr{self.suffix})", f"i(vclk{self.suffix})",
                    self.keeper_current()]
        if self.delayed:
            vectors.append(f"v({self.instance}.clkd)")
        return vectors


def deck_text(title, header, netlist_line, harnesses, subcircuits=()):
    """A deck of the harnesses given, each instance starting precharged."""
    lines = [title, *header, netlist_line, *subcircuits]
    for harness in harnesses:
        lines += harness.lines()
    lines.append(".nodeset " + " ".join(value for harness in harnesses for value in harness.nodeset()))
    lines.append(".save " + " ".join(vector for harness in harnesses for vector in harness.saved()))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def cycle_figures(waves, harness, driven, vdd):
    """Every figure of one instance's two clock cycles, in seconds, amperes, coulombs and joules."""
    time, half = waves.time, vdd / 2
    node = harness.node
    z, clock = waves.voltage(node("z")), waves.voltage(node("clk"))
    rise = crossing(time, clock, half, "rise", name=node("clk"))
    fall = crossing(time, clock, half, "fall", after=rise, name=node("clk"))
    figures = {
        "clk_z": crossing(time, z, half, "rise", after=rise, name=node("z")) - rise,
        "clk_fall_z": crossing(time, z, half, "fall", after=fall, name=node("z")) - fall,
    }

    # data rising during the second evaluation
    second = crossing(time, clock, half, "rise", after=fall, name=node("clk"))
    data = [crossing(time, waves.voltage(node(name)), half, "rise", after=second, name=node(name))
            for name in driven]
    if not data:
        raise BenchError(f"{harness.netlist.name}: a transient needs at least one data input driven")
    figures["a_z"] = crossing(time, z, half, "rise", after=max(data), name=node("z")) - min(data)

    # keeper current over the first evaluation
    keeper = waves[harness.keeper_current()]
    figures["peak_time"], figures["peak"], figures["charge"] = contention(
        time, keeper, rise, fall, f"keeper of {harness.instance}")

    # energy of one cycle from the start of the data edge, and of CLK's high phase
    start = FIRST_CLOCK - DATA_LEAD - EDGE / 2
    source = f"vpwr{harness.suffix}"
    figures["energy"] = supply_energy(time, waves.current(source), vdd, start, start + PERIOD, source)
    source = f"vclk{harness.suffix}"
    figures["energy_clk"] = supply_energy(time, waves.current(source), vdd, rise - EDGE / 2,
                                          fall - EDGE / 2, source)
    if harness.delayed:
        figures["buffer"] = delay(time, clock, waves.voltage(f"{harness.instance}.clkd"), trigger_level=half,
                                  target_level=half, trigger_edge="rise", target_edge="rise",
                                  names=(node("clk"), f"{harness.instance}.clkd"))
    return figures


def transient_figures(singles, every):
    """The printed figures of the single reads, in input or word order, and of the all-ones read."""
    slowest = slowest_input([figures["clk_z"] for figures in singles])
    one = singles[slowest]
    figures = {
        "slowest_input": slowest,
        "clk_z_one_ps": one["clk_z"] * 1e12,
        "clk_z_all_ps": every["clk_z"] * 1e12,
        "a_z_ps": max(figures["a_z"] for figures in singles) * 1e12,
        "a_z_all_ps": every["a_z"] * 1e12,
        "clk_fall_z_one_ps": one["clk_fall_z"] * 1e12,
        "clk_fall_z_all_ps": every["clk_fall_z"] * 1e12,
        "contention_peak_ua": one["peak"] * 1e6,
        "contention_peak_all_ua": every["peak"] * 1e6,
        "contention_charge_fc": one["charge"] * 1e15,
        "contention_charge_all_fc": every["charge"] * 1e15,
        "energy_one_fj": one["energy"] * 1e15,
        "energy_all_fj": every["energy"] * 1e15,
        "energy_clk_one_fj": one["energy_clk"] * 1e15,
        "energy_clk_all_fj": every["energy_clk"] * 1e15,
    }
    if "buffer" in one:
        figures["buffer_ps"] = one["buffer"] * 1e12
    return figures


def noise_figures(one, every):
    """The noise margins of the slowest input and of every input swept, in volts, and the lower."""
    return {"ugdn_one_mv": one * 1e3, "ugdn_all_mv": every * 1e3, "ugdn_mv": min(one, every) * 1e3}


def mux_noise_figures(every, stored):
    """The noise margins of a mux with every input swept and with stored ones, in volts, and the
    lower (design review S3)."""
    return {"ugdn_all_mv": every * 1e3, "ugdn_stored_mv": stored * 1e3, "ugdn_mv": min(every, stored) * 1e3}


def or_pulse_figures(every):
    return {"pulse_dyn_end_pct": every}


def mux_pulse_figures(every, stored):
    """DYN at the end of evaluation after the pulse on every input and on the word lines over
    stored ones, and the lower (design review S3)."""
    return {"pulse_all_pct": every, "pulse_stored_pct": stored, "pulse_dyn_end_pct": min(every, stored)}


def window_figures(waves, harness, vdd, buffer, one_peak):
    """Window, margin and contention ratio from a run of the output-gated copy."""
    time, half = waves.time, vdd / 2
    rise = crossing(time, waves.voltage(harness.node("clk")), half, "rise", name=harness.node("clk"))
    keeper, name = waves[harness.keeper_current()], f"keeper of {harness.instance}"
    at, highest = peak(time, keeper, start=rise, end=rise + EVALUATION, name=name)
    if highest <= 0:
        raise BenchError(f"{harness.netlist.name}: the output-gated keeper carries no current")
    window = crossing(time, keeper, WINDOW_FRACTION * highest, "fall", after=at, name=name) - rise
    return {"window_ps": window * 1e12, "margin_ps": (window - buffer) * 1e12,
            "contention_ratio": one_peak / highest}


def pulse_figure(waves, harness, vdd):
    """DYN at the start of CLK's falling edge after the noise pulse, in percent of VDD."""
    clock = harness.node("clk")
    rise = crossing(waves.time, waves.voltage(clock), vdd / 2, "rise", name=clock)
    end = rise + EVALUATION - EDGE / 2
    dynamic = value_at(waves.time, waves.voltage(f"{harness.instance}.dyn"), end,
                       name=f"dyn of {harness.instance}")
    return dynamic / vdd * 100


class Bench:
    """The runs of one cell at one corner, in one engine session.

    The session holds the cell's circuit, one instance in its harness, and for a delayed
    cell a second circuit with the output-gated copy. Every run on the cell's circuit sets
    its conditions with `alterparam`, and the cell's kind gives the runs' cases.
    """

    def __init__(self, circuit, netlist_text, header, netlist_line, vdd, folder, name, where="netlist"):
        self.vdd = vdd
        self.netlist = read_netlist(netlist_text, circuit.name, where)
        self.kind = circuit.params.kind
        self.delayed_style = circuit.params.style == "delayed"
        self.load = LOAD_PER_DRIVE * circuit.params.drive
        self.harness = Harness(self.netlist, self.load, self.delayed_style, kind=self.kind)
        self.cases = KINDS[self.kind].cases(self.inputs)
        self.header, self.netlist_line = header, netlist_line
        self.name = name
        self.title = f"* bench of {self.netlist.name}"
        self.gated_title = f"* bench of {self.netlist.name}, keeper gated from Z"
        self.session = Session(deck_text(self.title, header, netlist_line, [self.harness]), folder, name)
        self.figures = {}
        self.slowest = None
        self.one = None

    @property
    def inputs(self):
        return self.harness.inputs

    def _run_on(self, title, harness, **settings):
        self.session.select(title)
        self.session.alter(**harness.settings(**settings))

    def _named(self, names):
        if list(names) == self.inputs:
            return "every input"
        return " ".join(names)

    # the runs

    def _cycle(self, case):
        self._run_on(self.title, self.harness, **case.settings())
        waves = self.session.tran(MAX_STEP, STOP, MAX_STEP)
        return cycle_figures(waves, self.harness, case.driven, self.vdd)

    def transients(self):
        """One transient for each single read and one for the all-ones read."""
        singles = [self._cycle(case) for case in self.cases.singles]
        slowest = slowest_input([figures["clk_z"] for figures in singles])
        every = self._cycle(self.cases.every(slowest))
        self.figures.update(transient_figures(singles, every))
        self.slowest = self.figures["slowest_input"]
        self.one = singles[self.slowest]

    def sweep(self, swept, held=()):
        """Noise margin with the inputs given on the DC source, those held at VDD, and CLK held high."""
        self._run_on(self.title, self.harness, swept=swept, held=held, clock_held=self.vdd)
        case = f"{self.netlist.name} with {self._named(swept)} swept"
        if held:
            case += f" and {self._named(held)} at VDD"

        # the sweep stops short of VDD when the margin lies below that
        waves = self.session.dc("vsweep", 0, SWEEP_SHARE * self.vdd, SWEEP_STEP)
        try:
            return dc_margin(waves.voltage("sweep"), waves.voltage("z"), self.vdd, case)
        except MeasureError:
            waves = self.session.dc("vsweep", 0, self.vdd, SWEEP_STEP)
            return dc_margin(waves.voltage("sweep"), waves.voltage("z"), self.vdd, case)

    def noise_margin(self):
        """The DC margin of each of the kind's noise cases, and the lower."""
        if self.slowest is None:
            raise BenchError(f"{self.netlist.name}: the noise sweep needs the slowest input, "
                             f"which the transients find")
        margins = [self.sweep(case.swept, case.held) for case in self.cases.sweeps(self.slowest)]
        self.figures.update(self.cases.noise(*margins))

    def delayed(self):
        """Window and contention ratio on the output-gated copy, then the noise pulses."""
        if self.one is None:
            raise BenchError(f"{self.netlist.name}: the output-gated run needs the slowest input, "
                             f"which the transients find")

        # The copy enters in the slowest read's state and is never altered: ngspice cannot
        # alter the cell's circuit again once another circuit has been reset after it.
        gated = Harness(self.netlist, self.load, self.delayed_style, cell=f"{self.netlist.name}__gated",
                        preset=self.cases.singles[self.slowest].settings(), kind=self.kind)
        deck = deck_text(self.gated_title, self.header, self.netlist_line, [gated], gated_copy(self.netlist))
        self.session.load(deck, f"{self.name}_gated")
        waves = self.session.tran(MAX_STEP, GATED_STOP, MAX_STEP)
        window = window_figures(waves, gated, self.vdd, self.one["buffer"], self.one["peak"])
        self.figures.update(window)

        # noise pulse after the window
        pulse_at = FIRST_CLOCK + window["window_ps"] * 1e-12 + NOISE_DELAY
        ends = []
        for case in self.cases.pulses:
            self._run_on(self.title, self.harness, **case.settings(), noise_amplitude=NOISE_AMPLITUDE,
                         pulse_at=pulse_at)
            waves = self.session.tran(MAX_STEP, PULSE_STOP, MAX_STEP)
            ends.append(pulse_figure(waves, self.harness, self.vdd))
        self.figures.update(self.cases.pulse(*ends))

    def run(self):
        self.transients()
        self.noise_margin()
        if self.delayed_style:
            self.delayed()
        self.figures["runs"] = self.session.runs
        return self.figures


def or_cases(inputs):
    """Each input read alone and all of them together; the noise sweeps take the slowest
    input alone and every input, the pulse every input."""
    inputs = tuple(inputs)
    return Cases(singles=tuple(Case(driven=(name,)) for name in inputs),
                 every=lambda slowest: Case(driven=inputs),
                 sweeps=lambda slowest: (Case(swept=(inputs[slowest],)), Case(swept=inputs)),
                 pulses=(Case(swept=inputs),),
                 noise=noise_figures, pulse=or_pulse_figures)


def mux_cases(inputs):
    """Each word read alone in the slowest state that a one-hot read allows, the all-ones read,
    and the noise sweeps and pulses with every input on the source and with stored ones."""
    selects, data = words(inputs)

    # Every other word has its D high and its S low, so its stack hangs its inner node on
    # FOOT (plan section 3, design review R3).
    singles = tuple(Case(driven=(data[word],), held=(selects[word], *data[:word], *data[word + 1:]))
                    for word in range(len(data)))

    # One-hot word lines read all ones with every D high and one S high. With the slowest
    # word's S, that is the slowest word's own state, each D on the data waveform.
    def every(slowest):
        return Case(driven=data, held=(selects[slowest],))

    # stored ones: every D at VDD and the word lines on the source
    noise = (Case(swept=tuple(inputs)), Case(swept=selects, held=data))
    return Cases(singles=singles, every=every, sweeps=lambda slowest: noise, pulses=noise,
                 noise=mux_noise_figures, pulse=mux_pulse_figures)


def words(inputs):
    """Word lines S0 ... Sn-1 and data inputs D0 ... Dn-1 of a mux, each in word order."""
    found = {"S": {}, "D": {}}
    for name in inputs:
        match = re.fullmatch(r"([SD])(\d+)", name, re.IGNORECASE)
        if match is None:
            raise BenchError(f"mux input {name} is neither a word line S<i> nor a data input D<i>")
        found[match.group(1).upper()][int(match.group(2))] = name
    count = len(found["S"])
    if count == 0 or any(sorted(found[letter]) != list(range(count)) for letter in found):
        raise BenchError(f"a mux needs word lines S0 ... Sn-1 and data inputs D0 ... Dn-1 in pairs, "
                         f"got {list(inputs)}")
    return tuple(found["S"][word] for word in range(count)), tuple(found["D"][word] for word in range(count))


@dataclass(frozen=True)
class Kind:
    """A kind of cell: its data ports by name, whether its runs hold inputs at VDD, and its cases."""
    ports: re.Pattern
    holds: bool
    cases: Callable


KINDS = {"or": Kind(re.compile(r"A\d+$", re.IGNORECASE), False, or_cases),
         "mux": Kind(re.compile(r"[SD]\d+$", re.IGNORECASE), True, mux_cases)}


def slowest_input(delays):
    """Index of the greatest delay; the first of equal ones."""
    if not delays:
        raise BenchError("no single-input delay to choose the slowest input from")
    return int(np.argmax(delays))


def contention(time, current, start, end, name):
    """Time and value of the keeper's peak current over [start, end], and its charge there."""
    at, highest = peak(time, current, start=start, end=end, name=name)
    return at, highest, integral(time, current, start=start, end=end, name=name)


def supply_energy(time, current, vdd, start, end, source):
    """Energy that a source at vdd gives over [start, end]; ngspice counts a source's
    current positive into its positive terminal, so a source that delivers reads negative."""
    return -vdd * integral(time, current, start=start, end=end, name=source)


def dc_margin(swept, output, vdd, case):
    """Unity-gain noise margin of one sweep, which must start precharged."""
    if len(swept) < 2 or len(output) != len(swept):
        raise BenchError(f"{case}: the noise sweep gave {len(output)} points of Z against "
                         f"{len(swept)} of the input")
    if output[0] > START_LIMIT * vdd:
        raise BenchError(f"{case}: Z is at {output[0]:.3f} V at the first point of the noise "
                         f"sweep, above {START_LIMIT:.0%} of VDD, so the sweep did not start from the "
                         f"precharged state")
    return unity_gain_point(swept, output, name=f"Z of {case}")


def print_figures(figures, stream=None):
    stream = sys.stdout if stream is None else stream
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=stream)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m frond_keeper.bench CELL", file=sys.stderr)
        return 2
    cell = short_name(argv[0])
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")}
    except KeyError as error:
        print(f"bench {cell}: {error.args[0]} is not set; signoff sets it for a bench command", file=sys.stderr)
        return 2
    try:
        circuit = build_circuit(cell)
        netlist = Path(environment["NETLIST"])
        bench = Bench(circuit, netlist.read_text(), [f".include {environment['HEADER']}"],
                      f".include {netlist}", float(environment["VDD"]), environment["DIR"],
                      f"{cell}_{environment['CORNER']}", where=str(netlist))
        print_figures(bench.run())
    except (BenchError, SimulationError, MeasureError, CatalogueError, OSError, ValueError) as error:
        print(f"bench {cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
