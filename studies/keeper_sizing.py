"""Sizing study of the delayed keeper of dor8_1, dor16_2 and dmux8_1, on schematics with wiring loads."""

import dataclasses
import itertools
import multiprocessing
import os
import sys
from pathlib import Path

from frond_keeper.bench import Bench
from frond_keeper.circuits import build, load_catalogue
from frond_keeper.spice import model_header
from frond_keeper.views.cdl import cdl_text

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "frond_keeper__dor4_1.spice"
WORK = ROOT / "build" / "studies" / "keeper_sizing"
REPORT = ROOT / "reports" / "keeper_sizing.txt"
COMMAND = "studies/keeper_sizing.py"

CELLS = ("dor8_1", "dor16_2", "dmux8_1")
CORNERS = (("tt", 1.80, 25), ("ss", 1.60, 100), ("ff", 1.95, -40), ("sf", 1.80, 25), ("fs", 1.80, 25))
STAGES = (2, 4)
STACKS = (1, 2, 3)
# A mux branch is two stacked devices, so a keeper of 0.42 um, the hvt pfet's least, at
# 1.0 um already has a ratio of 0.194 against it; the mux sweep starts there.
RATIOS = {"or": (0.098, 0.125, 0.15, 0.2), "mux": (0.2, 0.25, 0.3, 0.4)}

# the specification's limits, and how each figure's slack is scaled to compare them
LIMITS = {
    "margin_ps": ("min", 0),
    "contention_ratio": ("max", 0.5),
    "ugdn_mv": ("min", 500),
    "pulse_dyn_end_pct": ("min", 90),
}

# Slacks this close count as equal, and the least CLK-to-Z delay picks among them. It is
# the resolution that the sweep's 5 mV step gives against the 500 mV limit.
SLACK_TOLERANCE = 0.01

# dor4_1's extraction holds four inputs on DYN and an output of drive 1
EXTRACTED_FAN_IN = 4


class StudyError(RuntimeError):
    pass


def net_capacitance(text, net):
    """Capacitance of one extracted net, its pieces and couplings counted to ground."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        ends = [word.lower() for word in words[1:3]]
        if any(end == net or end.startswith(net + "__") for end in ends):
            total += float(words[3])
    if total <= 0:
        raise StudyError(f"{EXTRACTED} holds no capacitance on net {net}")
    return total


def wiring_loads():
    """DYN and Z wiring capacitance of dor4_1's extraction, in farads."""
    try:
        text = EXTRACTED.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {EXTRACTED} ({error.strerror}); run make library first") from None
    return net_capacitance(text, "dyn"), net_capacitance(text, "z")


def candidates(cell, catalogue):
    params = catalogue[cell]
    for stages, stack, ratio in itertools.product(STAGES, STACKS, RATIOS[params.kind]):
        yield dataclasses.replace(params, buffer_stages=stages, buffer_stack=stack, keeper_ratio=ratio)


def label(params):
    return f"{params.buffer_stages}x{params.buffer_stack} k{params.keeper_ratio:g}"


def netlist_with_wiring(circuit, dynamic, output):
    """The cell's CDL with its wiring loads on DYN and Z, scaled from dor4_1."""
    scale_dynamic = circuit.params.fan_in / EXTRACTED_FAN_IN
    lines = cdl_text(circuit, COMMAND).splitlines()
    end = next(index for index, line in enumerate(lines) if line.upper().startswith(".ENDS"))
    lines[end:end] = [f"CWDYN DYN VGND {dynamic * scale_dynamic:.4g}",
                      f"CWZ Z VGND {output * circuit.params.drive:.4g}"]
    return "\n".join(lines) + "\n"


def run_one(task):
    cell, params, corner, loads = task
    process, vdd, temperature = corner
    circuit = build(cell, params)
    folder = WORK / cell / label(params).replace(" ", "_") / process
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.cdl"
    netlist.write_text(netlist_with_wiring(circuit, *loads))
    bench = Bench(circuit, netlist.read_text(), model_header(process, temperature, vdd),
                  f".include {netlist}", vdd, folder, cell, where=str(netlist))
    return cell, label(params), process, bench.run()


def slack(figures):
    """Least scaled slack of one corner's figures against the four limits."""
    found = {
        "margin_ps": figures["margin_ps"] / figures["window_ps"],
        "contention_ratio": 1 - figures["contention_ratio"] / 0.5,
        "ugdn_mv": figures["ugdn_mv"] / 500 - 1,
        "pulse_dyn_end_pct": (figures["pulse_dyn_end_pct"] - 90) / 10,
    }
    return min(found.values())


def meets(figures):
    for name, (sense, limit) in LIMITS.items():
        value = figures[name]
        if (sense == "min" and value < limit) or (sense == "max" and value > limit):
            return False
    return True


def pick(results):
    """The passing candidate with the most slack, then the least worst CLK-to-Z delay."""
    scored = []
    for name, corners in results.items():
        if all(meets(figures) for figures in corners.values()):
            least = min(slack(figures) for figures in corners.values())
            delay = max(figures["clk_z_one_ps"] for figures in corners.values())
            scored.append((least, delay, name))
    if not scored:
        return None
    best = max(least for least, _, _ in scored)
    close = [item for item in scored if item[0] >= best - SLACK_TOLERANCE]
    return min(close, key=lambda item: (item[1], item[2]))[2]


def report(results, picks, loads, runs):
    dynamic, output = loads
    lines = [
        f"# generated by {COMMAND}; do not edit",
        "# schematic figures of the delayed keeper's sizing study; the extracted figures come with the cells",
        "",
        f"wiring loads from {EXTRACTED.relative_to(ROOT)}: DYN {dynamic * 1e15:.2f} fF at 4 inputs, "
        f"Z {output * 1e15:.2f} fF at drive 1",
        "DYN load scaled by fan-in over 4, Z load by drive, both to ground",
        f"corners: {', '.join(f'{process} {vdd:.2f} V {temperature} C' for process, vdd, temperature in CORNERS)}",
        f"ngspice runs: {runs}",
        "",
        "candidate: buffer stages x stack depth, keeper ratio; worst figure over the five corners",
        "slack: the least over the corners of margin_ps / window_ps, 1 - contention_ratio / 0.5,",
        "ugdn_mv / 500 - 1 and (pulse_dyn_end_pct - 90) / 10",
        f"pick: of the candidates that meet every limit at every corner, those within {SLACK_TOLERANCE} of "
        f"the greatest slack, then the least worst clk_z_one_ps",
    ]
    for cell in CELLS:
        lines += ["", f"{cell}",
                  f"{'candidate':<14} {'margin_ps':>10} {'ratio':>8} {'ugdn_mv':>8} {'pulse_pct':>9} "
                  f"{'buffer_ps':>10} {'clk_z_ps':>9} {'slack':>7}  meets"]
        for name, corners in results[cell].items():
            values = corners.values()
            least = min(slack(figures) for figures in values)
            lines.append(
                f"{name:<14} {min(f['margin_ps'] for f in values):>10.1f} "
                f"{max(f['contention_ratio'] for f in values):>8.3f} "
                f"{min(f['ugdn_mv'] for f in values):>8.1f} "
                f"{min(f['pulse_dyn_end_pct'] for f in values):>9.2f} "
                f"{max(f['buffer_ps'] for f in values):>10.1f} "
                f"{max(f['clk_z_one_ps'] for f in values):>9.1f} {least:>7.3f}  "
                f"{'yes' if all(meets(f) for f in values) else 'no'}")
        chosen = picks[cell]
        lines.append(f"picked: {chosen if chosen else 'none meets every limit at every corner'}")
        if chosen:
            lines.append(f"{'corner':<8} {'buffer_ps':>10} {'window_ps':>10} {'margin_ps':>10} {'ratio':>8} "
                         f"{'ugdn_mv':>8} {'pulse_pct':>9} {'clk_z_ps':>9}")
            for process, figures in results[cell][chosen].items():
                lines.append(f"{process:<8} {figures['buffer_ps']:>10.1f} {figures['window_ps']:>10.1f} "
                             f"{figures['margin_ps']:>10.1f} {figures['contention_ratio']:>8.3f} "
                             f"{figures['ugdn_mv']:>8.1f} {figures['pulse_dyn_end_pct']:>9.2f} "
                             f"{figures['clk_z_one_ps']:>9.1f}")
    return "\n".join(lines) + "\n"


def main():
    loads = wiring_loads()
    catalogue = load_catalogue()
    tasks = [(cell, params, corner, loads) for cell in CELLS for params in candidates(cell, catalogue)
             for corner in CORNERS]

    # one process per bench, so that each ngspice copy is unloaded with it
    workers = max(1, min(len(tasks), (os.cpu_count() or 2) - 1))
    with multiprocessing.get_context("spawn").Pool(workers, maxtasksperchild=1) as pool:
        finished = pool.map(run_one, tasks, chunksize=1)

    results = {cell: {} for cell in CELLS}
    runs = 0
    for cell, name, process, figures in finished:
        results[cell].setdefault(name, {})[process] = figures
        runs += figures["runs"]
    picks = {cell: pick(results[cell]) for cell in CELLS}
    REPORT.write_text(report(results, picks, loads, runs))
    print(REPORT.read_text(), end="")
    return 0 if all(picks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
