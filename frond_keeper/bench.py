"""The specification bench of one cell, run by signoff once per corner."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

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
STOP = SECOND_CLOCK + EVALUATION + 1e-9
MAX_STEP = 2e-12
SWEEP_STEP = 5e-3

# delayed cells
WINDOW_FRACTION = 0.1
NOISE_AMPLITUDE = 0.5
NOISE_WIDTH = 1e-9
NOISE_DELAY = 50e-12

# Z may stand at most this share of VDD at the first point of the noise sweep
START_LIMIT = 0.1

KEEPER_MODEL = PFET_HVT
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


@dataclass
class Instance:
    tag: str
    cell: str
    inputs: dict


class Deck:
    """A deck of the bench: its instances, every source and the saved vectors.

    Each run takes a deck of only the instances that it reads, since ngspice's time grows with
    the devices of an extracted netlist; the instances do not touch one another.
    """

    def __init__(self, circuit, netlist, header, netlist_line, only=None):
        self.circuit = circuit
        self.netlist = netlist
        self.inputs = [port for port in circuit.ports if port.startswith("A")]
        self.delayed = circuit.params.style == "delayed"
        self.load = LOAD_PER_DRIVE * circuit.params.drive
        self.header = header
        self.netlist_line = netlist_line
        self.only = only
        self.instances = []
        self.lines = []
        self.saved = []

        # one instance per single input, and one for the all-ones read
        for index, name in enumerate(self.inputs):
            self._instance(f"s{index}", netlist.name, {name: "swept"})
        self._instance("all", netlist.name, {name: "swept" for name in self.inputs})

        # the output-gated copy, and the copy that takes the noise pulse
        if self.delayed:
            self._instance("gated", f"{netlist.name}__gated",
                           {name: f"gate{index}" for index, name in enumerate(self.inputs)})
            self._instance("noise", netlist.name, {name: "noise" for name in self.inputs})

    def _instance(self, tag, cell, inputs):
        if self.only is not None and tag not in self.only:
            return
        self.instances.append(Instance(tag, cell, inputs))
        nodes = {"CLK": f"clk_{tag}", "Z": f"z_{tag}", "VPWR": f"vpwr_{tag}", "VGND": "0",
                 "VPB": f"vpwr_{tag}", "VNB": "0"}
        lines = [f"vpwr_{tag} vpwr_{tag} 0 {{vdd}}",
                 f"vclk_{tag} clk_{tag} mclk_{tag} {clock_wave((FIRST_CLOCK, SECOND_CLOCK))}",
                 f"eclk_{tag} mclk_{tag} 0 hold 0 1",
                 f"cz_{tag} z_{tag} 0 {self.load:g}"]
        for name in self.inputs:
            drive = inputs.get(name)
            node = f"{name.lower()}_{tag}"
            if drive is None:
                nodes[name] = "0"
            elif drive == "swept":
                # the data waveform in transients, the sweep source in DC; a single input
                # takes the sweep only when its gain parameter is set
                gain = "1" if len(inputs) > 1 else f"{{swept_{tag}}}"
                nodes[name] = node
                lines += [f"va_{tag}_{name.lower()} {node} m{node} {data_wave()}",
                          f"ea_{tag}_{name.lower()} m{node} 0 sweep 0 {gain}"]
                self.saved.append(f"v({node})")
            elif drive.startswith("gate"):
                nodes[name] = node
                lines.append(f"va_{tag}_{name.lower()} {node} 0 {data_wave('{' + drive + '}')}")
                self.saved.append(f"v({node})")
            else:
                nodes[name] = "noise"
        missing = [port for port in self.netlist.ports if port.upper() not in {key.upper() for key in nodes}]
        if missing:
            raise BenchError(f"{self.netlist.name}: the bench does not know how to drive ports {missing}")
        connections = {key.upper(): value for key, value in nodes.items()}
        lines.append(f"x{tag} {' '.join(connections[port.upper()] for port in self.netlist.ports)} {cell}")
        self.lines += lines
        self.saved += [f"v(z_{tag})", f"v(clk_{tag})", f"v(x{tag}.dyn)", f"i(vpwr_{tag})", f"i(vclk_{tag})",
                       KEEPER_CURRENT.format(instance=f"x{tag}", device=self.netlist.keeper.lower())]
        if self.delayed:
            self.saved.append(f"v(x{tag}.clkd)")

    def text(self):
        lines = [f"* bench of {self.netlist.name}", *self.header, self.netlist_line]
        if any(instance.tag == "gated" for instance in self.instances):
            lines += gated_copy(self.netlist)
        parameters = {"clock_held": 0, "noise_amplitude": 0, "pulse_at": 0}
        parameters.update({f"swept_s{index}": 0 for index in range(len(self.inputs))})
        if self.delayed:
            parameters.update({f"gate{index}": 0 for index in range(len(self.inputs))})
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
        lines += ["vsweep sweep 0 dc 0", "vhold hold 0 {clock_held}",
                  f"vnoise noise 0 dc 0 pulse(0 {{noise_amplitude}} {{pulse_at}} {_ps(EDGE)} {_ps(EDGE)} "
                  f"{_ps(NOISE_WIDTH - EDGE)} 1)"]
        lines += self.lines

        # every instance starts precharged, in DC as in transients (design review R2)
        nodeset = []
        for instance in self.instances:
            nodeset += [f"v(x{instance.tag}.dyn)={{vdd}}", f"v(z_{instance.tag})=0"]
        lines.append(".nodeset " + " ".join(nodeset))
        saved = ["v(sweep)", *(["v(noise)"] if self.delayed else []), *self.saved]
        lines.append(".save " + " ".join(saved))
        lines.append(".end")
        return "\n".join(lines) + "\n"


class Bench:
    """Runs the deck of one cell at one corner and works out every figure."""

    def __init__(self, circuit, netlist_text, header, netlist_line, vdd, folder, name, where="netlist"):
        self.circuit = circuit
        self.vdd = vdd
        self.netlist = read_netlist(netlist_text, circuit.name, where)
        self.header, self.netlist_line = header, netlist_line
        self.folder, self.name = folder, name
        transient = [f"s{index}" for index in range(circuit.params.fan_in)] + ["all"]
        self.deck = Deck(circuit, self.netlist, header, netlist_line, only=transient)
        self.session = Session(self.deck.text(), folder, name)
        self.sweep_session = None
        self.delayed_session = None
        self.figures = {}
        self.slowest = None
        self.one = None

    # reading one instance

    def _keeper(self, waves, tag):
        return waves[KEEPER_CURRENT.format(instance=f"x{tag}", device=self.netlist.keeper.lower())]

    def _cycle(self, waves, tag):
        """Every figure of one instance's two clock cycles, in seconds, amperes, coulombs and joules."""
        time, half = waves.time, self.vdd / 2
        z, clock = waves.voltage(f"z_{tag}"), waves.voltage(f"clk_{tag}")
        rise = crossing(time, clock, half, "rise", name=f"clk_{tag}")
        fall = crossing(time, clock, half, "fall", after=rise, name=f"clk_{tag}")
        figures = {
            "clk_z": crossing(time, z, half, "rise", after=rise, name=f"z_{tag}") - rise,
            "clk_fall_z": crossing(time, z, half, "fall", after=fall, name=f"z_{tag}") - fall,
        }

        # data rising during the second evaluation
        second = crossing(time, clock, half, "rise", after=fall, name=f"clk_{tag}")
        instance = next(item for item in self.deck.instances if item.tag == tag)
        driven = [name for name in self.deck.inputs if name in instance.inputs]
        data = [crossing(time, waves.voltage(f"{name.lower()}_{tag}"), half, "rise", after=second,
                         name=f"{name}_{tag}") for name in driven]
        figures["a_z"] = crossing(time, z, half, "rise", after=max(data), name=f"z_{tag}") - min(data)

        # keeper current over the first evaluation
        figures["peak_time"], figures["peak"], figures["charge"] = contention(
            time, self._keeper(waves, tag), rise, fall, f"keeper of x{tag}")

        # energy of one cycle from the start of the data edge, and of CLK's high phase
        start = FIRST_CLOCK - DATA_LEAD - EDGE / 2
        figures["energy"] = supply_energy(time, waves.current(f"vpwr_{tag}"), self.vdd, start,
                                          start + PERIOD, f"vpwr_{tag}")
        clock_current = waves.current(f"vclk_{tag}")
        figures["energy_clk"] = supply_energy(time, clock_current, self.vdd, rise - EDGE / 2,
                                              fall - EDGE / 2, f"vclk_{tag}")
        if self.deck.delayed:
            figures["buffer"] = delay(time, clock, waves.voltage(f"x{tag}.clkd"), trigger_level=half,
                                      target_level=half, trigger_edge="rise", target_edge="rise",
                                      names=(f"clk_{tag}", f"x{tag}.clkd"))
        return figures

    # the runs

    def transients(self):
        waves = self.session.tran(MAX_STEP, STOP, MAX_STEP)
        singles = [self._cycle(waves, f"s{index}") for index in range(len(self.deck.inputs))]
        every = self._cycle(waves, "all")
        slowest = slowest_input([figures["clk_z"] for figures in singles])
        one = singles[slowest]
        self.slowest = slowest
        self.one = one
        add = self.figures.__setitem__
        add("slowest_input", slowest)
        add("clk_z_one_ps", one["clk_z"] * 1e12)
        add("clk_z_all_ps", every["clk_z"] * 1e12)
        add("a_z_ps", max(figures["a_z"] for figures in singles) * 1e12)
        add("a_z_all_ps", every["a_z"] * 1e12)
        add("clk_fall_z_one_ps", one["clk_fall_z"] * 1e12)
        add("clk_fall_z_all_ps", every["clk_fall_z"] * 1e12)
        add("contention_peak_ua", one["peak"] * 1e6)
        add("contention_peak_all_ua", every["peak"] * 1e6)
        add("contention_charge_fc", one["charge"] * 1e15)
        add("contention_charge_all_fc", every["charge"] * 1e15)
        add("energy_one_fj", one["energy"] * 1e15)
        add("energy_all_fj", every["energy"] * 1e15)
        add("energy_clk_one_fj", one["energy_clk"] * 1e15)
        add("energy_clk_all_fj", every["energy_clk"] * 1e15)
        if self.deck.delayed:
            add("buffer_ps", one["buffer"] * 1e12)

    def noise_margin(self):
        """The DC margin with the slowest single input swept and with every input swept."""
        if self.slowest is None:
            raise BenchError(f"{self.netlist.name}: the noise sweep needs the slowest input, "
                             f"which the transients find")

        # CLK held high through a source that stands at 0 V in transients
        if self.sweep_session is None:
            self.sweep_deck = Deck(self.circuit, self.netlist, self.header, self.netlist_line,
                                   only=[f"s{self.slowest}", "all"])
            self.sweep_session = Session(self.sweep_deck.text(), self.folder, f"{self.name}_sweep")
        session = self.sweep_session
        single = f"swept_s{self.slowest}"
        session.alter(clock_held=self.vdd, **{single: 1})
        sweep = session.dc("vsweep", 0, self.vdd, SWEEP_STEP)
        session.alter(clock_held=0, **{single: 0})

        swept = sweep.voltage("sweep")
        one = dc_margin(swept, sweep.voltage(f"z_s{self.slowest}"), self.vdd, f"s{self.slowest}")
        every = dc_margin(swept, sweep.voltage("z_all"), self.vdd, "all")
        self.figures["ugdn_one_mv"] = one * 1e3
        self.figures["ugdn_all_mv"] = every * 1e3
        self.figures["ugdn_mv"] = min(one, every) * 1e3

    def delayed(self):
        """Window and contention ratio on the output-gated copy, then the noise pulse."""
        if self.delayed_session is None:
            deck = Deck(self.circuit, self.netlist, self.header, self.netlist_line, only=["gated", "noise"])
            self.delayed_session = Session(deck.text(), self.folder, f"{self.name}_delayed")
        session = self.delayed_session
        session.alter(**{f"gate{self.slowest}": self.vdd})
        waves = session.tran(MAX_STEP, FIRST_CLOCK + EVALUATION, MAX_STEP)
        time, half = waves.time, self.vdd / 2
        rise = crossing(time, waves.voltage("clk_gated"), half, "rise", name="clk_gated")
        end = rise + EVALUATION
        keeper = self._keeper(waves, "gated")
        at, highest = peak(time, keeper, start=rise, end=end, name="keeper of xgated")
        if highest <= 0:
            raise BenchError(f"{self.netlist.name}: the output-gated keeper carries no current")
        window = crossing(time, keeper, WINDOW_FRACTION * highest, "fall", after=at,
                          name="keeper of xgated") - rise
        self.figures["window_ps"] = window * 1e12
        self.figures["margin_ps"] = (window - self.one["buffer"]) * 1e12
        self.figures["contention_ratio"] = self.one["peak"] / highest

        # noise pulse after the window
        session.alter(noise_amplitude=NOISE_AMPLITUDE, pulse_at=FIRST_CLOCK + window + NOISE_DELAY)
        waves = session.tran(MAX_STEP, FIRST_CLOCK + EVALUATION, MAX_STEP)
        rise = crossing(waves.time, waves.voltage("clk_noise"), half, "rise", name="clk_noise")
        end = rise + EVALUATION - EDGE / 2
        dynamic = value_at(waves.time, waves.voltage("xnoise.dyn"), end, name="dyn of xnoise")
        self.figures["pulse_dyn_end_pct"] = dynamic / self.vdd * 100

    def run(self):
        self.transients()
        self.noise_margin()
        if self.deck.delayed:
            self.delayed()
        sessions = (self.session, self.sweep_session, self.delayed_session)
        self.figures["runs"] = sum(session.runs for session in sessions if session is not None)
        return self.figures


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


def dc_margin(swept, output, vdd, tag):
    """Unity-gain noise margin of one instance, which must start precharged."""
    if len(swept) < 2 or len(output) != len(swept):
        raise BenchError(f"instance x{tag}: the noise sweep gave {len(output)} points of Z against "
                         f"{len(swept)} of the input")
    if output[0] > START_LIMIT * vdd:
        raise BenchError(f"instance x{tag}: Z is at {output[0]:.3f} V at the first point of the noise "
                         f"sweep, above {START_LIMIT:.0%} of VDD, so the sweep did not start from the "
                         f"precharged state")
    return unity_gain_point(swept, output, name=f"Z of x{tag}")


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
