"""The specification benches in the run shape of commit e1dfa46 and in the new shape, side by
side on the extracted netlists, with every figure, its difference and each shape's cost."""

import multiprocessing
import os
import sys
import time
from pathlib import Path

from frond_keeper import full_name
from frond_keeper.bench import (EVALUATION, FIRST_CLOCK, LOAD_PER_DRIVE, NOISE_AMPLITUDE, NOISE_DELAY,
                                SECOND_CLOCK, SWEEP_STEP, Bench, Harness, cycle_figures, dc_margin, deck_text,
                                gated_copy, noise_figures, pulse_figure, read_netlist, transient_figures,
                                window_figures)
from frond_keeper.circuits import circuit as build_circuit
from frond_keeper.spice import Session, model_header

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "studies" / "bench_shapes"
REPORT = ROOT / "reports" / "bench_shapes.txt"
COMMAND = "studies/bench_shapes.py"

CELLS = ("dor4_1", "dor8_1", "dor16_2")
CORNERS = (("tt_025C_1v80", "tt", 1.80, 25), ("ss_100C_1v60", "ss", 1.60, 100))
SHAPES = ("old", "new")

# the run shape of commit e1dfa46: a 2 ps step, every instance of the transient in one
# deck, runs that end at 8 ns and at the end of the gated copy's window
OLD_STEP = 2e-12
OLD_STOP = SECOND_CLOCK + EVALUATION + 1e-9
OLD_GATED_STOP = FIRST_CLOCK + EVALUATION

# the bar of the bench-shapes repair
DELAY_PS = 0.5
DELAY_SHARE = 0.005
MARGIN_MV = 1.0
ENERGY_SHARE = 0.01
SPEED = 8

DELAYS = ("clk_z_one_ps", "clk_z_all_ps", "a_z_ps", "a_z_all_ps", "clk_fall_z_one_ps", "clk_fall_z_all_ps",
          "buffer_ps", "window_ps", "margin_ps")
MARGINS = ("ugdn_one_mv", "ugdn_all_mv", "ugdn_mv")
ENERGIES = ("energy_one_fj", "energy_all_fj", "energy_clk_one_fj", "energy_clk_all_fj")
UNBARRED = ("slowest_input", "contention_peak_ua", "contention_peak_all_ua", "contention_charge_fc",
            "contention_charge_all_fc", "contention_ratio", "pulse_dyn_end_pct")


class StudyError(RuntimeError):
    pass


class Cost:
    """Sessions, circuits, runs, time points and device-time of one shape's bench."""

    def __init__(self):
        self.sessions = self.circuits = self.runs = self.points = 0
        self.device_time = 0.0

    def add(self, session, elements):
        self.sessions += 1
        self.circuits += len(session.circuits)
        self.runs += session.runs
        self.points += session.points
        self.device_time += elements * session.simulated


def cell_elements(netlist):
    return sum(1 for line in netlist.lines if line[:1].isalpha())


def deck_elements(netlist, harnesses):
    """Elements of a deck: each harness's sources and load, and its instance's elements."""
    sources = sum(1 for harness in harnesses for line in harness.lines()[:-1] if line[:1].isalpha())
    return sources + len(harnesses) * cell_elements(netlist)


def setting(task):
    cell, (corner, process, vdd, temperature) = task[:2]
    circuit = build_circuit(cell)
    path = EXTRACTED / f"{full_name(cell)}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror}); run make library first") from None
    folder = WORK / cell / corner / task[2]
    folder.mkdir(parents=True, exist_ok=True)
    return circuit, read_netlist(text, circuit.name, str(path)), text, path, folder, model_header(
        process, temperature, vdd), vdd


def old_shape(circuit, netlist, path, folder, header, vdd):
    """The bench of e1dfa46, with each noise sweep on a deck of its own instance."""
    cost = Cost()
    load = LOAD_PER_DRIVE * circuit.params.drive
    delayed = circuit.params.style == "delayed"
    inputs = Harness(netlist, load, delayed).inputs
    line = f".include {path}"

    # one transient of an instance per single input and one for the all-ones read
    singles = [Harness(netlist, load, delayed, suffix=f"_s{index}", preset={"driven": [name]})
               for index, name in enumerate(inputs)]
    every = Harness(netlist, load, delayed, suffix="_all", preset={"driven": inputs})
    session = Session(deck_text(f"* old transient of {netlist.name}", header, line, [*singles, every]),
                      folder, "transient")
    waves = session.tran(OLD_STEP, OLD_STOP, OLD_STEP)
    cost.add(session, deck_elements(netlist, [*singles, every]))
    one = [cycle_figures(waves, harness, [name], vdd) for harness, name in zip(singles, inputs)]
    figures = transient_figures(one, cycle_figures(waves, every, inputs, vdd))
    slowest = figures["slowest_input"]

    # the whole noise sweep, one instance a deck
    margins = []
    for tag, swept in (("one", [inputs[slowest]]), ("all", inputs)):
        harness = Harness(netlist, load, delayed, preset={"swept": swept, "clock_held": vdd})
        session = Session(deck_text(f"* old sweep of {netlist.name}", header, line, [harness]), folder,
                          f"sweep_{tag}")
        waves = session.dc("vsweep", 0, vdd, SWEEP_STEP)
        cost.add(session, deck_elements(netlist, [harness]))
        margins.append(dc_margin(waves.voltage("sweep"), waves.voltage("z"), vdd, f"{netlist.name} {tag}"))
    figures.update(noise_figures(*margins))

    # the gated copy and the noise pulse in one deck
    if delayed:
        gated = Harness(netlist, load, delayed, cell=f"{netlist.name}__gated", suffix="_gated",
                        preset={"driven": [inputs[slowest]]})
        noise = Harness(netlist, load, delayed, suffix="_noise", preset={"swept": inputs})
        session = Session(deck_text(f"* old delayed runs of {netlist.name}", header, line, [gated, noise],
                                    gated_copy(netlist)), folder, "delayed")
        waves = session.tran(OLD_STEP, OLD_GATED_STOP, OLD_STEP)
        window = window_figures(waves, gated, vdd, one[slowest]["buffer"], one[slowest]["peak"])
        figures.update(window)
        session.alter(**noise.settings(swept=inputs, noise_amplitude=NOISE_AMPLITUDE,
                                       pulse_at=FIRST_CLOCK + window["window_ps"] * 1e-12 + NOISE_DELAY))
        waves = session.tran(OLD_STEP, OLD_GATED_STOP, OLD_STEP)
        figures["pulse_dyn_end_pct"] = pulse_figure(waves, noise, vdd)
        cost.add(session, deck_elements(netlist, [gated, noise]))
    figures["runs"] = cost.runs
    return figures, cost


def new_shape(circuit, netlist, text, path, folder, header, vdd):
    bench = Bench(circuit, text, header, f".include {path}", vdd, folder, "bench", where=str(path))
    figures = bench.run()
    cost = Cost()
    cost.add(bench.session, deck_elements(netlist, [bench.harness]))
    return figures, cost


def shared_sweep(circuit, netlist, path, folder, header, vdd, slowest):
    """e1dfa46's noise sweep, whose one source fed the slowest input's instance and the all-ones
    one; the all-ones instance's sweep node follows the other's through an ideal amplifier."""
    load = LOAD_PER_DRIVE * circuit.params.drive
    delayed = circuit.params.style == "delayed"
    inputs = Harness(netlist, load, delayed).inputs
    single = Harness(netlist, load, delayed, suffix="_one", preset={"swept": [inputs[slowest]], "clock_held": vdd})
    every = Harness(netlist, load, delayed, suffix="_all", preset={"swept": inputs, "clock_held": vdd})
    lines = deck_text(f"* shared sweep of {netlist.name}", header, f".include {path}", [single, every]).splitlines()
    lines = [f"esweep_all sweep_all 0 sweep_one 0 1" if line.startswith("vsweep_all ") else line
             for line in lines]
    session = Session("\n".join(lines), folder, "shared_sweep")
    waves = session.dc("vsweep_one", 0, vdd, SWEEP_STEP)
    swept = waves.voltage("sweep_one")
    return (dc_margin(swept, waves.voltage("z_one"), vdd, f"{netlist.name} one, shared") * 1e3,
            dc_margin(swept, waves.voltage("z_all"), vdd, f"{netlist.name} all, shared") * 1e3)


def run_one(task):
    cell, corner, shape = task[:3]
    circuit, netlist, text, path, folder, header, vdd = setting(task)
    started, used = time.perf_counter(), time.process_time()
    if shape == "old":
        figures, cost = old_shape(circuit, netlist, path, folder, header, vdd)
    elif shape == "new":
        figures, cost = new_shape(circuit, netlist, text, path, folder, header, vdd)
    else:
        return cell, corner[0], shape, shared_sweep(circuit, netlist, path, folder, header, vdd, task[3]), None
    return cell, corner[0], shape, figures, (cost, time.perf_counter() - started, time.process_time() - used)


def bar(name, old, new):
    """The bar of one figure as text and whether the new shape meets it; None where there is none."""
    difference = new - old
    if name in DELAYS:
        return f"{DELAY_PS} ps or {DELAY_SHARE:.1%}", (abs(difference) <= DELAY_PS
                                                      or abs(difference) <= DELAY_SHARE * abs(old))
    if name in MARGINS:
        return f"{MARGIN_MV} mV", abs(difference) <= MARGIN_MV
    if name in ENERGIES:
        return f"{ENERGY_SHARE:.0%}", abs(difference) <= ENERGY_SHARE * abs(old)
    if name in UNBARRED:
        return "none", None
    raise StudyError(f"figure {name} has no place in the study's bar")


def report(results, costs, shared, workers):
    lines = [
        f"# generated by {COMMAND}; do not edit",
        "# the benches' old run shape (commit e1dfa46) against the new one, on the extracted netlists",
        "",
        f"machine: {len(os.sched_getaffinity(0))} cores, each bench in a process of its own, at most {workers} "
        f"at a time",
        "old: one transient deck of an instance per single input and one for the all-ones read, 2 ps step, "
        "8 ns; each noise sweep on a deck of its own instance from 0 V to VDD; the gated copy and the noise "
        "pulse in one deck to 3 ns",
        "new: one session per cell and corner whose circuit holds one instance, conditions by alterparam, "
        "the gated copy a second circuit, 10 ps step, each run stopped 50 ps past its last window, "
        "noise sweeps to 60% of VDD when the margin lies below it",
        f"bar: delays within {DELAY_PS} ps or {DELAY_SHARE:.1%}, noise margins within {MARGIN_MV} mV, "
        f"energies within {ENERGY_SHARE:.0%}; the new shape at least {SPEED} times faster over the six benches",
        "device-time: elements of a deck times its simulated time, summed over the transients, "
        "in element-microseconds",
    ]
    misses, totals = [], {shape: 0.0 for shape in SHAPES}
    for cell in CELLS:
        for corner, *_ in CORNERS:
            old, new = results[cell, corner, "old"], results[cell, corner, "new"]
            lines += ["", f"{cell} {corner}",
                      f"{'figure':<26} {'old':>12} {'new':>12} {'new - old':>12}  {'bar':<15} meets"]
            for name in old:
                if name == "runs":
                    continue
                if name not in new:
                    raise StudyError(f"{cell} {corner}: the new shape printed no {name}")
                text, meets = bar(name, old[name], new[name])
                verdict = "-" if meets is None else ("yes" if meets else "no")
                if meets is False:
                    misses.append(f"{cell} {corner} {name}")
                lines.append(f"{name:<26} {old[name]:>12.6g} {new[name]:>12.6g} {new[name] - old[name]:>12.4g}  "
                             f"{text:<15} {verdict}")
            lines += ["", f"{'shape':<6} {'sessions':>8} {'circuits':>8} {'runs':>5} {'points':>8} "
                          f"{'device_time':>12} {'time_s':>8} {'cpu_s':>8}"]
            for shape in SHAPES:
                cost, elapsed, used = costs[cell, corner, shape]
                totals[shape] += elapsed
                lines.append(f"{shape:<6} {cost.sessions:>8} {cost.circuits:>8} {cost.runs:>5} {cost.points:>8} "
                             f"{cost.device_time * 1e6:>12.1f} {elapsed:>8.1f} {used:>8.1f}")
            speed = costs[cell, corner, "old"][1] / costs[cell, corner, "new"][1]
            lines.append(f"new shape {speed:.1f} times faster")
            one, every = shared[cell, corner]
            lines.append(f"shared sweep of e1dfa46: ugdn_one_mv {one:.1f}, ugdn_all_mv {every:.1f} "
                         f"(one instance a sweep: {old['ugdn_one_mv']:.1f}, {old['ugdn_all_mv']:.1f})")
    speed = totals["old"] / totals["new"]
    if speed < SPEED:
        misses.append(f"speed {speed:.1f} against {SPEED}")
    lines += ["", f"all six benches: old {totals['old']:.1f} s, new {totals['new']:.1f} s, "
                  f"new shape {speed:.1f} times faster",
              f"bar: {'met' if not misses else 'missed by ' + ', '.join(misses)}"]
    return "\n".join(lines) + "\n", misses


def main():
    tasks = [(cell, corner, shape) for cell in CELLS for corner in CORNERS for shape in SHAPES]

    # one process per bench, so that each ngspice copy is unloaded with it
    workers = max(1, min(len(tasks), len(os.sched_getaffinity(0)) - 1))
    with multiprocessing.get_context("spawn").Pool(workers, maxtasksperchild=1) as pool:
        finished = pool.map(run_one, tasks, chunksize=1)
        results = {(cell, corner, shape): figures for cell, corner, shape, figures, _ in finished}
        costs = {(cell, corner, shape): cost for cell, corner, shape, _, cost in finished}

        # the shared sweep of e1dfa46 on the same slowest input, untimed
        shared_tasks = [(cell, corner, "shared", results[cell, corner[0], "old"]["slowest_input"])
                        for cell in CELLS for corner in CORNERS]
        shared = {(cell, corner): margins
                  for cell, corner, _, margins, _ in pool.map(run_one, shared_tasks, chunksize=1)}

    text, misses = report(results, costs, shared, workers)
    REPORT.write_text(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
