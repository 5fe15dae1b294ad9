"""Liberty tables of the cells from ngspice runs on their extracted netlists, one session a corner."""

import itertools
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frond_keeper import short_name
from frond_keeper.bench import read_netlist
from frond_keeper.circuits import OUTPUTS, SUPPLIES, circuit as build_circuit, data_inputs
from frond_keeper.measure import MeasureError, crossing, integral
from frond_keeper.spice import Session, model_header
from frond_keeper.views.liberty import Arc, Cell, Leakage, Library, Pin, Power, Table, read_tables

# hd's indexes: input transitions in ns, and the constraint tables' transitions
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# seven loads from 0.5 fF to the cell's max_capacitance, in pF, spaced as hd spaces them
LOAD_LEAST = 0.0005
MAX_CAPACITANCE_PER_DRIVE = 0.13

# thresholds of sky130_fd_sc_hd
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


def ramp(slew):
    """The rail-to-rail time of a straight ramp whose transition between the slew thresholds,
    as Liberty indexes it, is `slew`."""
    return slew / (SLEW_HIGH - SLEW_LOW)


# a run's step limit is a fifth of its fastest ramp (plan section 6)
STEP_SHARE = 0.2

# The step limit also follows Z: a slow input ramp into a small load leaves Z's own edge of
# about 40 ps to steps of up to 300 ps, which moved its delay by 86 ps against a 1 ps run. An
# eighteenth of Z's edge, estimated from the load in ns, keeps each kind of table within a
# tenth of the arcs tolerance of a 1 ps run at its corner points; a quarter of it missed the
# arcs tolerance itself by 46 ps at the greatest load.
OUTPUT_EDGE_FIXED = 0.036
OUTPUT_EDGE_PER_PF = 8.0
OUTPUT_SHARE = 1 / 18

# A constraint run is judged by Z against a tenth of a rail, not by a crossing time, so its
# step may take a quarter of Z's edge. A test holds its searches to searches in 1 ps runs.
CONSTRAINT_OUTPUT_SHARE = 1 / 4

# the grid point at which states and pins are compared: the middle of both indexes
PROBE = (3, 3)

# The rows at which a data pin is also compared with a head's table, at the probe's load: the
# ends of the transition index. A mux's word-line and data devices sit at either end of a stack,
# so their delays grow differently with the input's transition, and pins that agree at the
# probe point can part by 7% at 1.5 ns.
ENDS = (0, len(SLEWS) - 1)

# constraint searches: resolution and the cap on runs of one search
RESOLUTION = 0.002
SEARCH_CAP = 14
FIRST_STEP = 0.05

# Z within this share of a rail counts as held there
HELD = 0.1

# A setup run judges Z over at least the read-port block's evaluation, half its 4 ns period, in
# ns. Near the setup, DYN hangs near half of VDD while the keeper that is turning on and the
# partly-on stacks balance, and Z goes on rising for up to 1.5 ns after CLK at ss.
EVALUATION = 2.0

# a cycle's settling time after an edge, in ns: a fixed part and a part per pF of load on
# each unit of drive, stretched at the slower corners by SETTLE_SCALE.
# Z must reach its rail before the next edge. At 12 ns per pF, dor8_1's Z stood short of VDD
# at 0.13 pF when CLK fell, and its CLK fall read 94 ps fast. Tests at tt and ss hold each
# figure at the greatest load to a run settled three times as long.
SETTLE_FIXED = 0.45
SETTLE_PER_PF = 40.0

# A data run starts from the operating point with CLK held high, as signoff's does, and its
# edge comes this long after the start, in ns. The delayed cells' keeper strengthens for
# about 2 ns after CLK rises, so an edge soon after a CLK rise read dor16_2's A1 to Z 16 ps
# fast, and a CLK rise and a wait before each edge made each run several times as long.
DATA_START = 0.1

# the arcs tolerance of signoff; the share of it within which a state or a constraint point is
# taken as confirmed, and the share within which another pin takes a data table's head's table
TOLERANCE_SHARE, TOLERANCE_PS = 0.05, 2.0
CONFIRM_SHARE = 0.1
PIN_SHARE = 0.25

CORNERS = {
    "tt_025C_1v80": ("tt", 1.80, 25.0),
    "ss_100C_1v60": ("ss", 1.60, 100.0),
    "ff_n40C_1v95": ("ff", 1.95, -40.0),
    "sf_025C_1v80": ("sf", 1.80, 25.0),
    "fs_025C_1v80": ("fs", 1.80, 25.0),
}

# each run stops this long past its last window, in ns
PAST = 0.05

# slots of the CLK and data waveforms in one run
SLOTS = len(SLEWS)
UNUSED = 1.0


class CharacterisationError(RuntimeError):
    pass


def loads(drive):
    """hd's seven load points from 0.5 fF to the max_capacitance of this drive, in pF."""
    top = MAX_CAPACITANCE_PER_DRIVE * drive
    ratio = (top / LOAD_LEAST) ** (1 / 6)
    return tuple(round(LOAD_LEAST * ratio ** k, 7) for k in range(7))


def output_step(load, share=OUTPUT_SHARE):
    """The step limit from Z's own edge at a load in pF, in ns."""
    return share * (OUTPUT_EDGE_FIXED + OUTPUT_EDGE_PER_PF * load)


def groups(load):
    """The transitions that share a run of CLK pulses at a load, for the CLK pin's energy: those
    whose fifth of a ramp is no shorter than the step limit from Z's edge, so that sharing costs
    no step. Each faster one runs alone."""
    output = output_step(load)
    shared = tuple(index for index, slew in enumerate(SLEWS) if STEP_SHARE * ramp(slew) >= output)
    return tuple((index,) for index in range(len(SLEWS)) if index not in shared) + ((shared,) if shared else ())


@dataclass(frozen=True)
class State:
    """Data inputs held at VDD, and those that carry the data waveform."""
    name: str
    held: tuple = ()
    driven: tuple = ()


def or_candidates(inputs):
    """Single inputs, pairs within and across the halves, and all-ones (plan section 6)."""
    half = len(inputs) // 2
    singles = [State(name, held=(name,)) for name in inputs]
    pairs = [(inputs[0], inputs[1]), (inputs[half - 2], inputs[half - 1])]
    if half < len(inputs):
        pairs += [(inputs[0], inputs[half]), (inputs[half - 1], inputs[-1])]
    pairs = [State(f"{a}&{b}", held=(a, b)) for a, b in dict.fromkeys(pairs) if a != b]
    return singles + pairs + [State("all", held=tuple(inputs))]


def mux_words(inputs):
    selects = [name for name in inputs if name.startswith("S")]
    data = [name for name in inputs if name.startswith("D")]
    return selects, data


def mux_candidates(inputs):
    """Each word selected with the other words' D high and with them low; pairs of selects are
    not legal in a one-hot read."""
    selects, data = mux_words(inputs)
    states = []
    for word, (select, value) in enumerate(zip(selects, data)):
        others = tuple(d for d in data if d != value)
        states.append(State(f"{select}&{value}, other D high", held=(select, value, *others)))
        states.append(State(f"{select}&{value}, other D low", held=(select, value)))
    return states


def within(value, share=CONFIRM_SHARE):
    """A share of the arcs tolerance about a delay or transition in ns, a tenth unless given."""
    return share * max(TOLERANCE_SHARE * abs(value), TOLERANCE_PS * 1e-3)


def one_path(state, kind):
    """Whether a state has one data path on, the states of the minimum-delay file."""
    if kind == "mux":
        return True
    return len(state.held) == 1


def slowest(values, names):
    """Index of the greatest value, the first of equal ones."""
    if not values or len(values) != len(names):
        raise CharacterisationError(f"no values to choose among ({len(values)} for {len(names)} states)")
    return int(np.argmax(values))


def fastest(values, names):
    if not values or len(values) != len(names):
        raise CharacterisationError(f"no values to choose among ({len(values)} for {len(names)} states)")
    return int(np.argmin(values))


def _slots(prefix, count):
    """PWL points of `count` pulses whose start, edge and high time are parameters."""
    points = ["0 0"]
    for k in range(1, count + 1):
        start, edge, high = f"{prefix}r{k}", f"{prefix}s{k}", f"{prefix}h{k}"
        points += [f"{{{start}}} 0", f"{{{start}+{edge}}} {{vdd}}", f"{{{start}+{edge}+{high}}} {{vdd}}",
                   f"{{{start}+2*{edge}+{high}}} 0"]
    return "pwl(" + " ".join(points) + ")"


class Fixture:
    """One instance of a cell with CLK and a data waveform as parameterised pulses, each data
    input on the data waveform or held at VDD by its own parameters, and a load."""

    def __init__(self, netlist, inputs):
        self.netlist = netlist
        self.inputs = list(inputs)
        known = {"CLK", *OUTPUTS, *SUPPLIES, *self.inputs}
        unknown = [port for port in netlist.ports if port.upper() not in known]
        if unknown:
            raise CharacterisationError(f"{netlist.name}: the characteriser does not know ports {unknown}")

    def node(self, name):
        return name.lower()

    def parameters(self):
        names = {"cload": 1e-15, "clock_dc": 0, "data_high": 0}
        for prefix in ("c", "d"):
            for k in range(1, SLOTS + 1):
                names.update({f"{prefix}r{k}": UNUSED * k, f"{prefix}s{k}": 1e-11, f"{prefix}h{k}": 1e-10})
        for index in range(len(self.inputs)):
            names.update({f"drive{index}": 0, f"held{index}": 0})
        return names

    def deck(self, title, header, netlist_line):
        lines = [title, *header, netlist_line,
                 ".param " + " ".join(f"{name}={value:g}" for name, value in self.parameters().items()),
                 "vpwr vpwr 0 {vdd}",
                 f"vclk clk mclk {_slots('c', SLOTS)}",
                 "eclk mclk 0 hold 0 1",
                 "vhold hold 0 {vdd*clock_dc}",
                 f"vpulse pulse 0 {_slots('d', SLOTS)}",
                 "edata data level pulse 0 {1-2*data_high}",
                 "vlevel level 0 {vdd*data_high}",
                 "cz z 0 {cload}"]
        for index, name in enumerate(self.inputs):
            node = self.node(name)
            lines += [f"e{node} {node} h{node} data 0 {{drive{index}}}",
                      f"vh{node} h{node} 0 {{vdd*held{index}}}"]
        connections = {"CLK": "clk", "Z": "z", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0",
                       **{name: self.node(name) for name in self.inputs}}
        lines.append(f"xcell {' '.join(connections[port.upper()] for port in self.netlist.ports)} "
                     f"{self.netlist.name}")
        lines.append(".nodeset v(xcell.dyn)={vdd} v(z)=0")
        saved = ["v(clk)", "v(data)", "v(z)", "i(vpwr)", "i(vclk)",
                 *(f"i(vh{self.node(name)})" for name in self.inputs), *(f"v({self.node(name)})" for name in self.inputs)]
        lines += [".save " + " ".join(saved), ".end"]
        return "\n".join(lines) + "\n"

    def settings(self, load, clock=(), data=(), held=(), driven=(), clock_dc=0, data_high=0):
        """Every parameter: pulses as (start, edge, high) in ns, the load in pF. With data_high the
        data waveform starts at VDD and each pulse takes it low."""
        for name in (*held, *driven):
            if name not in self.inputs:
                raise CharacterisationError(f"{self.netlist.name} has no data input {name}")
        if set(held) & set(driven):
            raise CharacterisationError(f"{self.netlist.name}: inputs {sorted(set(held) & set(driven))} are "
                                        f"held and driven at once")
        values = {"cload": load * 1e-12, "clock_dc": clock_dc, "data_high": data_high}
        for prefix, pulses in (("c", clock), ("d", data)):
            if len(pulses) > SLOTS:
                raise CharacterisationError(f"{len(pulses)} pulses of one waveform, where a run holds {SLOTS}")
            for k in range(1, SLOTS + 1):
                start, edge, high = pulses[k - 1] if k <= len(pulses) else (UNUSED * 1e9 * k, 0.01, 0.1)
                values.update({f"{prefix}r{k}": start * 1e-9, f"{prefix}s{k}": edge * 1e-9,
                               f"{prefix}h{k}": high * 1e-9})
        for index, name in enumerate(self.inputs):
            values[f"drive{index}"] = 1 if name in driven else 0
            values[f"held{index}"] = 1 if name in held else 0
        return values


SETTLE_SCALE = {"tt": 1.0, "ss": 1.3, "ff": 0.8, "sf": 1.3, "fs": 1.3}


class Characteriser:
    """The tables of one cell in the corner's session; the cell enters as one circuit and
    every run sets its conditions with alterparam."""

    def __init__(self, session, circuit, netlist_text, header, netlist_line, corner, where, folder=None):
        if corner not in CORNERS:
            raise CharacterisationError(f"unknown corner {corner} (corners: {', '.join(CORNERS)})")
        self.corner = corner
        self.process, self.vdd, self.temperature = CORNERS[corner]
        self.circuit = circuit
        self.kind = circuit.params.kind
        self.netlist = read_netlist(netlist_text, circuit.name, where)
        self.inputs = data_inputs(circuit.params)
        self.fixture = Fixture(self.netlist, self.inputs)
        self.loads = loads(circuit.params.drive)
        self.elements = sum(1 for line in self.netlist.lines if line[:1].isalpha())
        self.scale = SETTLE_SCALE[self.process]
        self.title = f"* characterisation of {self.netlist.name}"
        deck = self.fixture.deck(self.title, header, netlist_line)

        # the corner's session starts with its first cell, and takes each later one as a circuit
        if session is None:
            session = Session(deck, folder, f"{corner}_{short_name(circuit.name)}")
        else:
            session.load(deck, f"{corner}_{short_name(circuit.name)}")
        self.session = session
        self.runs = 0
        self.device_time = 0.0
        self.notes = []

        # a fixed step limit in seconds, which the tests set to hold the runs' own limit to
        self.fine = None

    # runs

    def settle(self, load):
        return self.scale * (SETTLE_FIXED + SETTLE_PER_PF * load / self.circuit.params.drive)

    def run(self, load, stop, ramps, output_share=OUTPUT_SHARE, **settings):
        """One transient to `stop` ns with a step limit of a fifth of the fastest ramp, or less
        where a share of Z's own edge at this load is shorter."""
        step = self.fine or min(STEP_SHARE * min(ramps), output_step(load, output_share)) * 1e-9

        # A stop time a rounding error past ngspice's last step ends the run with "timestep too
        # small", so the stop is a whole number of steps of whole femtoseconds.
        step = round(step * 1e15) * 1e-15
        stop = math.ceil(round(stop * 1e-9 / step, 6)) * step
        self.session.alter(**self.fixture.settings(load, **settings))
        waves = self.session.tran(step, stop, step)
        self.runs += 1
        self.device_time += self.elements * stop
        return waves

    def _cross(self, waves, node, level, edge, after, what):
        try:
            return crossing(waves.time, waves.voltage(node), level * self.vdd, edge, after=after, name=node)
        except MeasureError as error:
            raise CharacterisationError(f"{self.netlist.name} at {self.corner}: {what}: {error}") from None

    def _energy(self, waves, start, end):
        """Energy from VPWR over [start, end] in seconds, in J."""
        return -self.vdd * integral(waves.time, waves.current("vpwr"), start=start, end=end, name="vpwr")

    def clock_pulses(self, load, slews):
        """CLK pulses, one at each slew, as (start, edge, high) in ns; the settling time; the stop.
        Z settles after each edge has ended, so a slow edge's own time counts toward none."""
        settle = self.settle(load)
        pulses, t = [], 0.3
        for slew in slews:
            edge = ramp(slew)
            pulses.append((t, edge, settle))
            t += 2 * edge + 2 * settle
        return pulses, settle, t + PAST

    def clock_energy(self, load, slews):
        """CLK pulses with every data input low, so Z stays low: the energy of each rise and fall."""
        pulses, settle, stop = self.clock_pulses(load, slews)
        waves = self.run(load, stop, slews, clock=pulses)
        if waves.voltage("z").max() > HELD * self.vdd:
            raise CharacterisationError(f"{self.netlist.name} at {self.corner}: Z moves with every data input low")
        return [{"rise_power": self._energy(waves, start * 1e-9, (start + edge + high) * 1e-9) * 1e12,
                 "fall_power": self._energy(waves, (start + edge + high) * 1e-9,
                                            (start + 2 * edge + 2 * settle) * 1e-9) * 1e12}
                for start, edge, high in pulses]

    def clock_run(self, state, load, slews):
        """CLK pulses at the slews given, the state's inputs held; each rise and fall of Z with its
        delay, transition and energy, in ns and pJ."""
        pulses, settle, stop = self.clock_pulses(load, slews)
        waves = self.run(load, stop, slews, clock=pulses, held=state.held, driven=state.driven)
        results = []
        for (start, edge, high), slew in zip(pulses, slews):
            rise, fall = (start + edge / 2) * 1e-9, (start + edge + high + edge / 2) * 1e-9
            fall_start, end = (start + edge + high) * 1e-9, (start + 2 * edge + 2 * settle) * 1e-9
            what = f"{state.name}, CLK at {slew} ns, {load} pF"

            # Z is read from the start of each CLK edge, since a slow edge may move it before 50%
            z_rise = self._cross(waves, "z", DELAY_LEVEL, "rise", start * 1e-9, what)
            z_fall = self._cross(waves, "z", DELAY_LEVEL, "fall", fall_start, what)
            if z_rise > fall_start or z_fall > end:
                raise CharacterisationError(f"{self.netlist.name} at {self.corner}: {what}: Z settles after its "
                                            f"window")
            rise_low = self._cross(waves, "z", SLEW_LOW, "rise", start * 1e-9, what)
            rise_high = self._cross(waves, "z", SLEW_HIGH, "rise", rise_low, what)
            fall_high = self._cross(waves, "z", SLEW_HIGH, "fall", fall_start, what)
            fall_low = self._cross(waves, "z", SLEW_LOW, "fall", fall_high, what)
            charge = load * 1e-12 * self.vdd ** 2
            results.append({
                "cell_rise": (z_rise - rise) * 1e9, "rise_transition": (rise_high - rise_low) * 1e9,
                "cell_fall": (z_fall - fall) * 1e9, "fall_transition": (fall_low - fall_high) * 1e9,
                "rise_power": (self._energy(waves, start * 1e-9, fall_start) - charge) * 1e12,
                "fall_power": self._energy(waves, fall_start, end) * 1e12,
            })
        return results

    def data_run(self, pin, state, load, slew):
        """CLK held high since the start and the pin rising at `slew` with the state's other inputs
        held: the rise of Z with its delay, transition and energy."""
        settle = self.settle(load)
        edge = ramp(slew)
        end = DATA_START + edge + settle
        waves = self.run(load, end + PAST, (slew,), data=[(DATA_START, edge, end)], held=state.held,
                         driven=(pin,), clock_dc=1)
        what = f"{pin} in {state.name}, at {slew} ns, {load} pF"
        if waves.voltage("z")[0] > HELD * self.vdd:
            raise CharacterisationError(f"{self.netlist.name} at {self.corner}: {what}: Z is not low with CLK "
                                        f"held high before the data edge")
        middle = (DATA_START + edge / 2) * 1e-9
        z_rise = self._cross(waves, "z", DELAY_LEVEL, "rise", DATA_START * 1e-9, what)
        if z_rise > end * 1e-9:
            raise CharacterisationError(f"{self.netlist.name} at {self.corner}: {what}: Z settles after its window")
        low = self._cross(waves, "z", SLEW_LOW, "rise", DATA_START * 1e-9, what)
        high = self._cross(waves, "z", SLEW_HIGH, "rise", low, what)
        charge = load * 1e-12 * self.vdd ** 2
        return {"cell_rise": (z_rise - middle) * 1e9, "rise_transition": (high - low) * 1e9,
                "rise_power": (self._energy(waves, DATA_START * 1e-9, end * 1e-9) - charge) * 1e12}

    def table(self, run, kinds, known=None):
        """7 by 7 tables over the transitions and loads, one run for each point, which starts from
        the operating point. Later pulses of one run read CLK rising to Z fast, by 3 to 7 ps on
        dor8_1 at 1.263 fF (reports/precharge_history.txt), since a precharge of a few ns
        leaves the network's inner nodes short of the charge of the operating point. A point
        whose result `known` holds, by row and column, is not run again."""
        known = {} if known is None else known
        values = {kind: [[None] * len(self.loads) for _ in SLEWS] for kind in kinds}
        for column, load in enumerate(self.loads):
            for row, slew in enumerate(SLEWS):
                result = known[row, column] if (row, column) in known else run(load, slew)
                for kind in kinds:
                    values[kind][row][column] = result[kind]
        return {kind: Table(SLEWS, self.loads, tuple(tuple(row) for row in rows)) for kind, rows in values.items()}

    # states and pins

    def candidates(self):
        return mux_candidates(self.inputs) if self.kind == "mux" else or_candidates(self.inputs)

    def clock_states(self):
        """The slowest state of each CLK table and the fastest for the minimum-delay file, each
        found at the probe point, with the spread between the candidates. A table takes the
        state of CLK rising to Z where that lies within a tenth of the arcs tolerance of the
        extreme, so that one set of runs serves both."""
        states = self.candidates()
        slew, load = SLEWS[PROBE[0]], self.loads[PROBE[1]]
        figures = [self.clock_run(state, load, [slew])[0] for state in states]
        names = [state.name for state in states]
        picks = {}
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "cell_fall_min"):
            table = kind.replace("_min", "")
            indexes = list(range(len(states)))
            if kind == "cell_fall_min":
                indexes = [index for index in indexes if one_path(states[index], self.kind)]
            values = [figures[index][table] for index in indexes]
            choose = fastest if kind == "cell_fall_min" else slowest
            extreme = indexes[choose(values, [names[index] for index in indexes])]
            picks[kind] = states[extreme]
            if kind != "cell_rise":
                shared = states.index(picks["cell_rise"])
                if abs(figures[shared][table] - figures[extreme][table]) <= within(figures[extreme][table]):
                    picks[kind] = picks["cell_rise"]
            self.notes.append(f"{kind}: {picks[kind].name} of {len(indexes)} states, spread "
                              f"{(max(values) - min(values)) * 1e3:.1f} ps")
        return picks

    def pin_states(self):
        """For each data pin, the state in which it moves Z: CLK high and, for an OR, every other
        input low; for a mux its partner held high and every other word's D high."""
        if self.kind != "mux":
            return {pin: State(f"{pin} alone") for pin in self.inputs}
        selects, data = mux_words(self.inputs)
        states = {}
        for select, value in zip(selects, data):
            others = tuple(d for d in data if d != value)
            states[select] = State(f"{select} with {value} high", held=(value, *others))
            states[value] = State(f"{value} with {select} high", held=(select, *others))
        return states

    def data_arcs(self):
        """Data pin to Z tables: the worst pin's at every point, and each other pin takes the table
        of the first head that it lies within a quarter of the arcs tolerance of, at the probe point
        and at both ends of the transition index. A pin that agrees with no head heads a table of
        its own."""
        states = self.pin_states()
        runs = {pin: {} for pin in self.inputs}

        def figures(pin, point):
            if point not in runs[pin]:
                runs[pin][point] = self.data_run(pin, states[pin], self.loads[point[1]], SLEWS[point[0]])
            return runs[pin][point]

        # the ends are run only for a pin that agrees with a head at the probe point
        points = (PROBE, *((row, PROBE[1]) for row in ENDS))

        def agrees(pin, head):
            return all(abs(figures(pin, point)[kind] - tables[head][kind].values[point[0]][point[1]])
                       <= within(tables[head][kind].values[point[0]][point[1]], PIN_SHARE)
                       for point in points for kind in ("cell_rise", "rise_transition"))

        order = sorted(self.inputs, key=lambda pin: (-figures(pin, PROBE)["cell_rise"], self.inputs.index(pin)))
        tables, heads = {}, []
        kinds = ("cell_rise", "rise_transition", "rise_power")
        for pin in order:
            head = next((head for head in heads if agrees(pin, head)), None)
            if head is None:
                heads.append(pin)
                tables[pin] = self.table(lambda load, slew, pin=pin: self.data_run(pin, states[pin], load, slew), kinds,
                                         known=runs[pin])
            else:
                tables[pin] = tables[head]
        self.notes.append(f"data arcs: worst pin {order[0]}, tables of their own for {', '.join(heads)}")
        return tables, order[0], states

    # constraints

    def setup_works(self, driven, held, related, constrained, value):
        """Z stays within a tenth of VDD of VGND over the evaluation when the driven inputs, high
        since the start, fall `value` ns before CLK rises."""
        settle = self.settle(LOAD_LEAST)
        clock_edge, data_edge = ramp(related), ramp(constrained)
        clock_start = 0.2 + max(value, 0) + data_edge
        middle = clock_start + clock_edge / 2
        fall_start = middle - value - data_edge / 2
        end = max(clock_start + clock_edge + settle, fall_start + data_edge + settle, middle + EVALUATION)
        clock = [(clock_start, clock_edge, end - clock_start - clock_edge + 0.1)]
        data = [(fall_start, data_edge, end - fall_start)]
        waves = self.run(LOAD_LEAST, end + PAST, (related, constrained), CONSTRAINT_OUTPUT_SHARE, clock=clock,
                         data=data, held=held, driven=driven, data_high=1)
        inside = waves.time >= middle * 1e-9
        return bool(waves.voltage("z")[inside].max() <= HELD * self.vdd)

    def hold_works(self, driven, held, related, constrained, value):
        """Z still reaches and holds nine tenths of VDD when the driven input, high since the
        start, falls `value` ns after CLK rises."""
        settle = self.settle(LOAD_LEAST)
        clock_edge, data_edge = ramp(related), ramp(constrained)
        clock_start = 0.2 + max(-value, 0) + data_edge
        middle = clock_start + clock_edge / 2
        fall_start = middle + value - data_edge / 2
        end = max(clock_start + clock_edge, fall_start + data_edge) + settle
        clock = [(clock_start, clock_edge, end - clock_start - clock_edge + 0.1)]
        data = [(fall_start, data_edge, end - fall_start)]
        waves = self.run(LOAD_LEAST, end + PAST, (related, constrained), CONSTRAINT_OUTPUT_SHARE, clock=clock,
                         data=data, held=held, driven=driven, data_high=1)
        z = waves.voltage("z")
        high = np.flatnonzero((waves.time >= middle * 1e-9) & (z >= (1 - HELD) * self.vdd))
        return bool(high.size and z[high[0]:].min() >= (1 - HELD) * self.vdd)

    def search(self, works, guess, what, step=FIRST_STEP, known=None):
        """The least value within RESOLUTION at which `works` holds, in at most SEARCH_CAP runs,
        from a bracket that doubles outward from the guess. `known` holds the verdicts of runs
        made already, by value, which the search reads and adds to."""
        known = {} if known is None else known
        runs = 0

        def test(value):
            nonlocal runs
            value = round(value, 4)
            if value not in known:
                if runs == SEARCH_CAP:
                    raise CharacterisationError(f"{self.netlist.name} at {self.corner}: the search of {what} "
                                                f"reached its cap of {SEARCH_CAP} runs without settling")
                runs += 1
                known[value] = works(value)
            return known[value]

        if test(guess):
            high, low = guess, guess - step
            while test(low):
                high, step = low, step * 2
                low = high - step
        else:
            low, high = guess, guess + step
            while not test(high):
                low, step = high, step * 2
                high = low + step
        while high - low > RESOLUTION + 1e-9:
            middle = round((low + high) / 2, 4)
            if test(middle):
                high = middle
            else:
                low = middle
        return round(high, 4)

    def confirm(self, point, predicted, what):
        """A predicted value confirmed by two runs, working there and disturbed RESOLUTION short of
        it, or else searched from it with the confirming runs' verdicts."""
        predicted = round(round(predicted / RESOLUTION) * RESOLUTION, 4)

        # a prediction that fails needs no second run
        known = {predicted: point(predicted)}
        if known[predicted]:
            known[round(predicted - RESOLUTION, 4)] = point(predicted - RESOLUTION)
        if known[predicted] and not known[round(predicted - RESOLUTION, 4)]:
            return predicted
        return self.search(point, predicted, what, step=4 * RESOLUTION, known=known)

    def shifted_table(self, works, shape, what, known=None):
        """A 3 by 3 table shaped as another: the middle point searched from the other's value, with
        the verdicts `known` there, and each other point predicted as the other's value moved by
        as much, then confirmed."""
        related = constrained = CONSTRAINT_SLEWS[1]
        middle = self.search(lambda value: works(related, constrained, value), shape.values[1][1],
                             f"{what} at ({related}, {constrained}) ns", step=4 * RESOLUTION, known=known)
        values = [[None] * 3 for _ in range(3)]
        values[1][1] = middle
        for row, column in itertools.product(range(3), range(3)):
            if (row, column) != (1, 1):
                related, constrained = CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]
                values[row][column] = self.confirm(
                    lambda value, related=related, constrained=constrained: works(related, constrained, value),
                    shape.values[row][column] + middle - shape.values[1][1],
                    f"{what} at ({related}, {constrained}) ns")
        return Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, tuple(tuple(row) for row in values))

    def constraint_table(self, works, guess, what):
        """A 3 by 3 table: the corners searched, each inner point predicted from them and confirmed
        by two runs, or searched from its prediction, with the confirming runs' verdicts, when that
        fails."""
        values = [[None] * 3 for _ in range(3)]
        for row, column in ((0, 0), (0, 2), (2, 0), (2, 2)):
            related, constrained = CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]

            # the later corners start from the first, the last from the plane through the other
            # three, with a narrower first step
            step = FIRST_STEP
            if (row, column) != (0, 0):
                guess, step = values[0][0], FIRST_STEP / 2
            if (row, column) == (2, 2):
                guess = values[0][2] + values[2][0] - values[0][0]
            values[row][column] = self.search(lambda value: works(related, constrained, value), guess,
                                              f"{what} at ({related}, {constrained}) ns", step=step)

        # Each edge's middle is predicted on the line between its corners, plus the bend that the
        # opposite edge showed once found, and the centre on the line between its row's ends,
        # plus the rows' bends. The tables are far from planar, and a plane through the corners
        # missed most inner points of dor4_1's tables.
        share = (CONSTRAINT_SLEWS[1] - CONSTRAINT_SLEWS[0]) / (CONSTRAINT_SLEWS[2] - CONSTRAINT_SLEWS[0])
        line = lambda first, last: first + (last - first) * share
        v = values
        predictions = (
            ((0, 1), lambda: line(v[0][0], v[0][2])),
            ((2, 1), lambda: line(v[2][0], v[2][2]) + v[0][1] - line(v[0][0], v[0][2])),
            ((1, 0), lambda: line(v[0][0], v[2][0])),
            ((1, 2), lambda: line(v[0][2], v[2][2]) + v[1][0] - line(v[0][0], v[2][0])),
            ((1, 1), lambda: line(v[1][0], v[1][2]) + line(v[0][1] - line(v[0][0], v[0][2]),
                                                           v[2][1] - line(v[2][0], v[2][2]))),
        )
        for (row, column), predict in predictions:
            related, constrained = CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]
            values[row][column] = self.confirm(
                lambda value, related=related, constrained=constrained: works(related, constrained, value),
                predict(), f"{what} at ({related}, {constrained}) ns")
        return Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, tuple(tuple(row) for row in values))

    def setup_cases(self):
        """The falling inputs of the setup search, as the cases searched at the middle point and
        those run at each point of the table. An OR has every input falling together. A mux takes
        the last-read word's S, the next word's D, and both (plan section 6), each with the other
        words' D high and with them low, and both with the next word in the same half as the last
        and in the other half, where its stack discharges DYN through a footer of its own. Every
        other pair of words across the halves, with the other D low, is run at each point."""
        if self.kind != "mux":
            return [("every input", tuple(self.inputs), ())], []
        selects, data = mux_words(self.inputs)
        other_half = len(selects) // 2
        searched = []
        for level in ("high", "low"):
            def others(*words):
                return tuple(d for index, d in enumerate(data) if index not in words) if level == "high" else ()
            searched += [(f"{selects[0]} falling, other D {level}", (selects[0],), (data[0], *others(0, 1))),
                         (f"{data[1]} falling, other D {level}", (data[1],), (selects[1], *others(0, 1)))]
            searched += [(f"{selects[0]} and {data[word]} falling, other D {level}", (selects[0], data[word]),
                          (data[0], selects[word], *others(0, word))) for word in (1, other_half)]
        screened = [(f"{selects[last]} and {data[following]} falling, other D low", (selects[last], data[following]),
                     (data[last], selects[following]))
                    for last, following in itertools.product(range(len(selects)), repeat=2)
                    if (last < other_half) != (following < other_half) and (last, following) != (0, other_half)]
        return searched, screened

    def setup_table(self):
        """The setup table of the worst searched case at the middle point, and every other case
        run once at each point of it where it was not searched. A case that is disturbed there is
        searched from that value, so each point holds the worst case's value."""
        searched, screened = self.setup_cases()
        if len(searched) == 1 and not screened:
            name, driven, held = searched[0]
            self.notes.append(f"setup: {name}")
            return self.constraint_table(lambda r, c, v: self.setup_works(driven, held, r, c, v), 0.0,
                                         f"setup of {name}")

        # the later cases start from the first case's value, with a narrower first step
        related = constrained = CONSTRAINT_SLEWS[1]
        found = []
        for case in searched:
            guess, step = (found[0], FIRST_STEP / 2) if found else (0.0, FIRST_STEP)
            found.append(self.search(lambda value, case=case: self.setup_works(case[1], case[2], related,
                                                                               constrained, value),
                                     guess, f"setup of {case[0]} at the middle point", step=step))
        worst = slowest(found, [case[0] for case in searched])
        table = self.constraint_table(
            lambda r, c, v: self.setup_works(searched[worst][1], searched[worst][2], r, c, v), 0.0,
            f"setup of {searched[worst][0]}")
        values = [list(row) for row in table.values]
        values[1][1] = max(values[1][1], *found)

        raised = []
        for index, (name, driven, held) in enumerate([*searched, *screened]):
            if index == worst:
                continue
            for row, column in itertools.product(range(3), range(3)):
                if (row, column) == (1, 1) and index < len(searched):
                    continue
                related, constrained = CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]

                def works(value, driven=driven, held=held, related=related, constrained=constrained):
                    return self.setup_works(driven, held, related, constrained, value)
                value = values[row][column]
                if not works(value):
                    values[row][column] = self.search(works, value, f"setup of {name} at ({related}, {constrained}) ns",
                                                      step=4 * RESOLUTION, known={value: False})
                    raised.append(f"{name} at ({related}, {constrained}) ns")
        self.notes.append(f"setup: {searched[worst][0]}, " + ", ".join(
            f"{case[0]} {value * 1e3:.0f} ps" for case, value in zip(searched, found)))
        self.notes.append("setup points raised by another case: " + (", ".join(raised) if raised else "none"))
        return Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, tuple(tuple(row) for row in values))

    def hold_table(self, pin, state):
        return self.constraint_table(lambda r, c, v: self.hold_works((pin,), state.held, r, c, v), 0.05,
                                     f"hold of {pin}")

    def hold_tables(self, worst, states):
        """The slowest pin's hold table, and for each other pin one run at the middle point of the
        longest hold table found so far, which confirms it. A pin that is disturbed there is
        searched on its own, each point from that table's value moved as much as its middle
        point, and its table is the one that later pins are confirmed against."""
        table = self.hold_table(worst, states[worst])
        related = constrained = CONSTRAINT_SLEWS[1]
        tables, own = {worst: table}, []
        for pin in self.inputs:
            if pin == worst:
                continue
            works = lambda r, c, v, pin=pin: self.hold_works((pin,), states[pin].held, r, c, v)
            if not works(related, constrained, table.values[1][1]):
                table = self.shifted_table(works, table, f"hold of {pin}", known={table.values[1][1]: False})
                own.append(pin)
            tables[pin] = table
        self.notes.append(f"hold: {worst}'s table, confirmed for every other pin"
                          + (f" but {', '.join(own)}, searched on {'its' if len(own) == 1 else 'their'} own"
                             if own else ""))
        return tables

    # static figures

    def leakage(self):
        """Leakage from VPWR in nW with CLK low, with CLK high and every input low, and with CLK
        high and one data path on."""
        first = self.candidates()[0]
        states = [("!CLK", 0, ()), (self.when(()), 1, ()), (self.when(first.held), 1, first.held)]
        found = []
        for when, clock, held in states:
            self.session.alter(**self.fixture.settings(LOAD_LEAST, held=held, clock_dc=clock))
            level = clock * self.vdd
            waves = self.session.dc("vhold", level, level, 1)
            self.runs += 1
            current = -float(waves.current("vpwr")[0])
            if not math.isfinite(current) or current <= 0:
                raise CharacterisationError(f"{self.netlist.name} at {self.corner}: leakage in {when} is {current} A")
            found.append(Leakage(when, current * self.vdd * 1e9))
        return found

    def when(self, held):
        return "&".join(["CLK", *(name if name in held else f"!{name}" for name in self.inputs)])

    def capacitance(self, pin):
        """Charge over swing of one input, CLK low and the others low, in pF."""
        edge, high = 0.05, 0.6
        pulse = [(0.2, edge, high)]
        if pin == "CLK":
            waves = self.run(LOAD_LEAST, 1.6, (edge,), clock=pulse)
            current = waves.current("vclk")
        else:
            waves = self.run(LOAD_LEAST, 1.6, (edge,), data=pulse, driven=(pin,))
            current = waves.current(f"vh{self.fixture.node(pin)}")
        rise = integral(waves.time, current, start=0.15e-9, end=0.55e-9, name=pin)
        fall = integral(waves.time, current, start=0.8e-9, end=1.4e-9, name=pin)
        return (abs(rise) + abs(fall)) / 2 / self.vdd * 1e12

    # the cell

    def cell(self, area):
        """The cell's Liberty data: the main file's and the minimum-delay file's."""
        picks = self.clock_states()
        clock = {}
        needed = {}
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "cell_fall_min"):
            needed.setdefault(picks[kind], []).append(kind)
        for state, kinds in needed.items():
            names = {kind.replace("_min", "") for kind in kinds} | {"rise_power", "fall_power"}
            tables = self.table(lambda load, slew, state=state: self.clock_run(state, load, [slew])[0], tuple(names))
            for kind in kinds:
                clock[kind] = tables[kind.replace("_min", "")]
            clock.setdefault("rise_power", tables["rise_power"])
            if "cell_fall" in kinds:
                clock["fall_power"] = tables["fall_power"]

        data, worst, states = self.data_arcs()
        setup = self.setup_table()
        hold = self.hold_tables(worst, states)

        energy = {}
        for group in groups(LOAD_LEAST):
            for index, result in zip(group, self.clock_energy(LOAD_LEAST, [SLEWS[i] for i in group])):
                energy[index] = result
        clock_power = Power("CLK", Table(SLEWS, (), tuple(energy[i]["rise_power"] for i in range(7))),
                            Table(SLEWS, (), tuple(energy[i]["fall_power"] for i in range(7))))

        function = ("CLK&(" + "|".join(f"({s}&{d})" for s, d in zip(*mux_words(self.inputs))) + ")"
                    if self.kind == "mux" else "CLK&(" + "|".join(self.inputs) + ")")
        inputs = [Pin(name, "input", capacitance=self.capacitance(name),
                      arcs=(Arc("CLK", "setup_rising", {"fall_constraint": setup}),
                            Arc("CLK", "hold_rising", {"fall_constraint": hold[name]})))
                  for name in self.inputs]
        clock_pin = Pin("CLK", "input", capacitance=self.capacitance("CLK"), clock=True, power=(clock_power,))
        leakage = tuple(self.leakage())

        def output(fall):
            arcs = [Arc("CLK", "rising_edge", {"cell_rise": clock["cell_rise"],
                                               "rise_transition": clock["rise_transition"]}),
                    Arc("CLK", "falling_edge", {"cell_fall": clock[fall], "fall_transition": clock["fall_transition"]})]
            arcs += [Arc(name, "combinational", {"cell_rise": data[name]["cell_rise"],
                                                 "rise_transition": data[name]["rise_transition"]},
                         timing_sense="positive_unate") for name in self.inputs]
            power = [Power("CLK", clock["rise_power"], clock["fall_power"])]
            power += [Power(name, data[name]["rise_power"]) for name in self.inputs]
            return Pin("Z", "output", function=function, max_capacitance=self.loads[-1], max_transition=SLEWS[-1],
                       arcs=tuple(arcs), power=tuple(power))

        main = Cell(self.netlist.name, area, (clock_pin, *inputs, output("cell_fall")), leakage)
        minimum = Cell(self.netlist.name, area, (clock_pin, *inputs, output("cell_fall_min")), leakage)
        return main, minimum


def lef_area(path):
    """Width times height from a LEF's SIZE line, in um2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY":
                raise CharacterisationError(f"{path}: garbled SIZE line: {line.strip()}")
            return round(float(words[1]) * float(words[3]), 4)
    raise CharacterisationError(f"{path} has no SIZE line")


def characterise(corner, cells, paths, stream=sys.stdout, costs=None):
    """Both Liberty libraries of one corner, each cell in turn in one session; costs, when
    given, gains the runs, device-time in element-seconds and seconds of each cell."""
    costs = [] if costs is None else costs
    if corner not in CORNERS:
        raise CharacterisationError(f"unknown corner {corner} (corners: {', '.join(CORNERS)})")
    process, vdd, temperature = CORNERS[corner]
    header = model_header(process, temperature, vdd)
    folder = paths.root / "build" / "char" / corner
    session, main, minimum = None, [], []
    for cell in cells:
        circuit = build_circuit(short_name(cell))
        netlist = paths.extracted(short_name(cell))
        try:
            text = netlist.read_text()
        except OSError as error:
            raise CharacterisationError(f"cannot read the extracted netlist {netlist} ({error.strerror}); "
                                        f"signoff extract writes it") from None
        started = time.perf_counter()
        characteriser = Characteriser(session, circuit, text, header, f".include {netlist}", corner, str(netlist),
                                      folder)
        session = characteriser.session
        first, second = characteriser.cell(lef_area(paths.built("lef", short_name(cell))))
        main.append(first)
        minimum.append(second)
        elapsed = time.perf_counter() - started
        for note in characteriser.notes:
            print(f"{short_name(cell)} {corner}: {note}", file=stream)
        print(f"{short_name(cell)} {corner}: {characteriser.runs} runs, device-time "
              f"{characteriser.device_time * 1e6:.1f} element-us, {elapsed:.1f} s, "
              f"{elapsed / max(characteriser.runs, 1):.2f} s a run", file=stream)
        costs.append((short_name(cell), characteriser.runs, characteriser.device_time, elapsed))
    # OpenSTA warns when a second library of the same name is read, as the minimum-delay file is
    # beside the main one with read_liberty -min
    return [Library(name, corner, 1.0, vdd, temperature, tuple(cells))
            for name, cells in (("frond_keeper", main), ("frond_keeper_min", minimum))]


# the own check of the constraints, which signoff does not simulate for a precharged cell
SHORT = 0.3


@dataclass(frozen=True)
class ConstraintCheck:
    cell: str
    kind: str
    case: str
    value: float
    works: bool
    disturbed: bool

    def text(self):
        verdict = "passes" if self.works and self.disturbed else "FAILS"
        return (f"{self.cell} {self.kind} of {self.case} at the middle point, {self.value * 1e3:.1f} ps: works "
                f"{'yes' if self.works else 'no'}, disturbed {SHORT:.0%} short "
                f"{'yes' if self.disturbed else 'no'}; {verdict}")


def short_of(value):
    """The value 30% short of a constraint, that is with 30% of its size less time to spare."""
    return round(value - SHORT * abs(value), 4)


def check_constraints(characteriser, tables):
    """At the middle point of each table: the cell works at the setup and the hold, and is
    disturbed 30% short of them. tables maps setup to the Liberty's Table, and hold to each
    checked pin's Table."""
    related = constrained = CONSTRAINT_SLEWS[1]
    name = short_name(characteriser.netlist.name)
    checks = []
    value = tables["setup"].values[1][1]
    cases = [case for group in characteriser.setup_cases() for case in group]
    works = all(characteriser.setup_works(case[1], case[2], related, constrained, value) for case in cases)
    disturbed = any(not characteriser.setup_works(case[1], case[2], related, constrained, short_of(value))
                    for case in cases)
    checks.append(ConstraintCheck(name, "setup", cases[0][0] if len(cases) == 1 else f"its {len(cases)} cases",
                                  value, works, disturbed))
    pins = characteriser.pin_states()
    for pin, table in tables["hold"].items():
        state, value = pins[pin], table.values[1][1]
        works = characteriser.hold_works((pin,), state.held, related, constrained, value)
        disturbed = not characteriser.hold_works((pin,), state.held, related, constrained, short_of(value))
        checks.append(ConstraintCheck(name, "hold", pin, value, works, disturbed))
    return checks


def check_library(corner, cells, paths, lib, stream=sys.stdout):
    """The own constraint check of each cell against a Liberty file; returns the checks."""
    process, vdd, temperature = CORNERS[corner]
    header = model_header(process, temperature, vdd)
    libraries = read_tables(lib)
    folder = paths.root / "build" / "char" / f"{corner}_check"
    session, checks = None, []
    for cell in cells:
        circuit = build_circuit(short_name(cell))
        if circuit.name not in libraries:
            raise CharacterisationError(f"{lib} holds no cell {circuit.name}")
        timing = libraries[circuit.name]
        netlist = paths.extracted(short_name(cell))
        try:
            text = netlist.read_text()
        except OSError as error:
            raise CharacterisationError(f"cannot read the extracted netlist {netlist} ({error.strerror})") from None
        characteriser = Characteriser(session, circuit, text, header, f".include {netlist}", corner, str(netlist),
                                      folder)
        session = characteriser.session
        inputs = characteriser.inputs

        # every pin takes the same setup table, so the first pin gives it, and the first and last
        # data pins, one in each half, are checked for hold
        try:
            tables = {"setup": timing[inputs[0], "CLK", "setup_rising"]["fall_constraint"],
                      "hold": {pin: timing[pin, "CLK", "hold_rising"]["fall_constraint"]
                               for pin in (inputs[0], inputs[-1])}}
        except KeyError as error:
            raise CharacterisationError(f"{lib}: {circuit.name} has no constraint {error}") from None
        for check in check_constraints(characteriser, tables):
            print(check.text(), file=stream)
            checks.append(check)
    return checks
