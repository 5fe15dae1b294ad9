"""The read-port block's own checks: tap distances from the routed DEF, and its timing report."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# a cell's every point within this distance of a tap in each row it spans, in um
TAP_REACH = 15.0
ROW_HEIGHT = 2.72
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# cells with no diffusion, which need no tap
UNTAPPED = re.compile(r"sky130_fd_sc_hd__fill_\d+$|sky130_ef_sc_hd__fill_\d+$")

COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)\s+(.*?);$")
ROW = re.compile(r"^ROW\s+\S+\s+unithd\s+-?\d+\s+(-?\d+)\s+(N|FS)\s", re.M)
PLACEMENT = re.compile(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# where make block leaves the routed slice, from the project's root
BUILD = Path("build") / "block"


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    cell: str
    x: float
    y: float
    width: float
    height: float


def lef_sizes(paths):
    """Width and height of each macro of the LEF files, in um."""
    sizes = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BlockError(f"cannot read {path}: {error.strerror}") from None
        macro = None
        for line in text.splitlines():
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro is not None:
                if len(words) != 5 or words[2] != "BY":
                    raise BlockError(f"{path}: garbled SIZE line of {macro}: {line.strip()}")
                sizes[macro] = (float(words[1]), float(words[3]))
                macro = None
    return sizes


def read_def(path, sizes):
    """The placed components of a DEF, with their sizes from the LEF files, and the orientation
    of each hd row by its index from the bottom."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not units or not section:
        raise BlockError(f"{path} has no UNITS or no COMPONENTS section")
    scale = int(units.group(1))

    # a component may run over several lines, up to its semicolon
    statements = " ".join(section.group(2).split()).replace(" ;", ";").split(";")
    placed = []
    for statement in (item.strip() for item in statements):
        if not statement:
            continue
        match = COMPONENT.match(statement + ";")
        position = PLACEMENT.search(statement)
        if not match or not position:
            raise BlockError(f"{path}: a component this reader does not know: {statement}")
        name, cell = match.group(1), match.group(2)
        if cell not in sizes:
            raise BlockError(f"{path}: component {name} is a {cell}, which no LEF given describes")
        width, height = sizes[cell]
        placed.append(Placed(name, cell, int(position.group(1)) / scale, int(position.group(2)) / scale, width,
                             height))
    if len(placed) != int(section.group(1)):
        raise BlockError(f"{path}: COMPONENTS says {section.group(1)} and holds {len(placed)}")
    rows = {round(int(y) / scale / ROW_HEIGHT): orient for y, orient in ROW.findall(text)}
    if not rows:
        raise BlockError(f"{path} has no row of the unithd site")
    return placed, rows


def reach(cell, tap):
    """The distance from the cell's farthest point to the tap, along the row, in um to the nm."""
    return round(max(tap.x - cell.x, (cell.x + cell.width) - (tap.x + tap.width), 0.0), 3)


def wells(row, rows):
    """The rows whose taps serve a row's n-well and its p-well. An N row has its n-well at the
    top, shared with the row above, and an FS row at the bottom, shared with the row below."""
    if row not in rows:
        raise BlockError(f"a cell stands in hd row {row}, which the DEF does not define")
    up = 1 if rows[row] == "N" else -1
    return (row, row + up), (row, row - up)


def tap_distances(placed, rows):
    """For each tapped cell and each hd row it spans, the reach of the nearest tap of its n-well
    or of its p-well, whichever is farther; a well with no tap reaches infinitely far."""
    taps = {}
    for each in placed:
        if each.cell == TAP:
            taps.setdefault(round(each.y / ROW_HEIGHT), []).append(each)
    found = []
    for each in placed:
        if each.cell == TAP or UNTAPPED.match(each.cell):
            continue
        first = round(each.y / ROW_HEIGHT)
        for row in range(first, first + max(1, round(each.height / ROW_HEIGHT))):
            distance = max(min((reach(each, tap) for near in well for tap in taps.get(near, ())),
                               default=float("inf")) for well in wells(row, rows))
            found.append((each.name, each.cell, row, distance))
    return found


def check_taps(def_path, lef_paths, stream=None):
    """Fails, naming each, on a cell that lies past TAP_REACH from every tap of a row it spans."""
    stream = stream or sys.stdout
    distances = tap_distances(*read_def(def_path, lef_sizes(lef_paths)))
    if not distances:
        raise BlockError(f"{def_path} places no cell that needs a tap")
    far = [item for item in distances if item[3] > TAP_REACH]
    worst = max(distances, key=lambda item: item[3])
    for name, cell, row, distance in far:
        print(f"{name} ({cell}) in row {row}: {distance:.2f} um from its nearest tap, past {TAP_REACH:g} um",
              file=stream)
    print(f"taps: {len(distances) - len(far)} of {len(distances)} cell rows within {TAP_REACH:g} um of a tap; "
          f"farthest {worst[0]} ({worst[1]}) at {worst[3]:.2f} um", file=stream)
    return not far


def route_passes(log):
    """The detailed router's optimisation passes, from the route stage's log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {log}: {error.strerror}") from None
    passes = re.findall(r"\[INFO DRT-0195\] Start \d+\w* (?:optimization|guides tiles) iteration", text)
    final = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not passes or not final:
        raise BlockError(f"{log} shows no pass of the detailed router")
    return len(passes), int(final[-1])


def timing(corner, root, hd_lib):
    """The text that block/timing.tcl prints at one corner."""
    if not shutil.which("sta"):
        raise BlockError("OpenSTA (sta) is not on PATH")
    run = subprocess.run(["sta", "-no_splash", "-exit", str(root / "block" / "timing.tcl")], cwd=root,
                         env={**os.environ, "CORNER": corner, "HD_LIB": str(hd_lib)}, capture_output=True,
                         text=True)
    text = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^(Warning|Error)", text, re.M):
        raise BlockError(f"OpenSTA at {corner} failed or warned:\n{text}")
    return text


def hd_lib(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def hd_lefs():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef"
    return [folder / "sky130_fd_sc_hd.lef", folder / "sky130_ef_sc_hd.lef"]


def timing_report(root, command):
    """reports/block_timing.txt's text: the router's passes, then OpenSTA at each corner."""
    passes, violations = route_passes(root / BUILD / "5_2_route.log")
    lines = [f"# generated by {command}; do not edit",
             "# the read-port slice, central variant, as routed by make block",
             f"detailed routing: {passes} passes, {violations} violations after the last, seed 1"]
    for corner in CORNERS:
        text = timing(corner, root, hd_lib(corner))
        check_slacks(text, corner)
        lines += ["", text.rstrip()]
    return "\n".join(lines) + "\n"


SLACK = re.compile(r"^(\S+)\s+(max|min)\s+(-?\d+\.\d+|no path)\b", re.M)


def check_slacks(text, corner):
    """Fails on a path group or a domino cell whose worst path misses the period, or that no
    constrained path reaches."""
    found = SLACK.findall(text)
    if not found:
        raise BlockError(f"OpenSTA printed no slack at {corner}")
    missed = [f"{name} {delay} {slack}" for name, delay, slack in found if slack == "no path" or float(slack) < 0]
    if missed:
        raise BlockError(f"at {corner}: {', '.join(missed)}")

