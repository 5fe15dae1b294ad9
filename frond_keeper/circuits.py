"""Parameter sets of the catalogue turned into sized circuits."""

import math
import tomllib
from dataclasses import dataclass, field
from importlib import resources

from frond_keeper import full_name
from frond_keeper.template import GRID, NFET_FINGER_MAX, PFET_FINGER_MAX, snap

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
MODELS = (NFET, PFET, PFET_HVT)
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
OUTPUTS = ("Z",)
STYLES = ("conventional", "delayed")
KINDS = ("or", "mux")
SIZE_KEYS = ("pulldown", "footer", "precharge", "inverter_p", "inverter_n")
ENTRY_KEYS = {"style", "kind", "fan_in", "drive", "central", "keeper_ratio",
              "keeper_length", *SIZE_KEYS}
DELAYED_SIZE_KEYS = ("buffer_p", "buffer_n", "control_p", "control_n")
DELAYED_KEYS = {"buffer_stages", "buffer_stack", *DELAYED_SIZE_KEYS}

# the delay buffer is built from minimum-length devices only (plan section 3)
BUFFER_LENGTH = 0.15


class CatalogueError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)

    @property
    def is_pfet(self):
        return self.model != NFET


@dataclass(frozen=True)
class Params:
    style: str
    kind: str
    fan_in: int
    drive: int
    keeper_ratio: float
    keeper_length: float
    pulldown: tuple
    footer: tuple
    precharge: tuple
    inverter_p: tuple
    inverter_n: tuple
    central: bool = False
    buffer_stages: int = None
    buffer_stack: int = None
    buffer_p: tuple = None
    buffer_n: tuple = None
    control_p: tuple = None
    control_n: tuple = None


@dataclass
class Circuit:
    name: str
    params: Params
    ports: list
    devices: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in found:
                    found.append(net)
        return found


def port_direction(port):
    """Direction of a port as the LEF and the Verilog state it."""
    if port in SUPPLIES:
        return "inout"
    if port in OUTPUTS:
        return "output"
    return "input"


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def _pair(entry, key, cell):
    value = entry.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(_is_number(v) and v > 0 for v in value)):
        raise CatalogueError(f"catalogue cell {cell}: {key} must be [width, length] in um, got {value!r}")
    if not all(_on_grid(v) for v in value):
        raise CatalogueError(f"catalogue cell {cell}: {key} {value!r} is off the {GRID} um grid")
    return (float(value[0]), float(value[1]))


def _delayed_params(entry, cell):
    """The delay buffer and keeper control of a delayed entry, checked."""
    stages = entry["buffer_stages"]
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 2 or stages % 2:
        # an odd count would give CLKD the opposite sense of CLK
        raise CatalogueError(f"catalogue cell {cell}: buffer_stages must be an even whole number "
                             f"of at least 2, got {stages!r}")
    stack = entry["buffer_stack"]
    if not isinstance(stack, int) or isinstance(stack, bool) or stack < 1:
        raise CatalogueError(f"catalogue cell {cell}: buffer_stack must be a whole number of at least 1, "
                             f"got {stack!r}")
    sizes = {key: _pair(entry, key, cell) for key in DELAYED_SIZE_KEYS}
    for key in ("buffer_p", "buffer_n"):
        if abs(sizes[key][1] - BUFFER_LENGTH) > 1e-9:
            raise CatalogueError(f"catalogue cell {cell}: {key} length must be {BUFFER_LENGTH} um, "
                                 f"the minimum, got {entry[key][1]!r}")
    return {"buffer_stages": stages, "buffer_stack": stack, **sizes}


def footer_half(params, cell="this cell"):
    """Width of each of the two footers of a delayed cell, one under each half of the network."""
    half = params.footer[0] / 2
    if not _on_grid(half):
        raise CatalogueError(f"catalogue cell {cell}: footer width {params.footer[0]} um does not "
                             f"halve on the {GRID} um grid")
    return snap(half)


def params_from_entry(cell, entry):
    """Check one catalogue entry and return its parameter set."""
    unknown = set(entry) - ENTRY_KEYS - DELAYED_KEYS
    if unknown:
        raise CatalogueError(f"catalogue cell {cell}: unknown keys {sorted(unknown)}")
    missing = ENTRY_KEYS - {"central"} - set(entry)
    if missing:
        raise CatalogueError(f"catalogue cell {cell}: missing keys {sorted(missing)}")
    if entry["style"] not in STYLES:
        raise CatalogueError(f"catalogue cell {cell}: style {entry['style']!r} is not one of {STYLES}")
    if entry["kind"] not in KINDS:
        raise CatalogueError(f"catalogue cell {cell}: kind {entry['kind']!r} is not one of {KINDS}")
    delayed = entry["style"] == "delayed"
    if delayed:
        missing = DELAYED_KEYS - set(entry)
        if missing:
            raise CatalogueError(f"catalogue cell {cell}: missing keys {sorted(missing)} of the delayed style")
    else:
        stray = DELAYED_KEYS & set(entry)
        if stray:
            raise CatalogueError(f"catalogue cell {cell}: keys {sorted(stray)} belong to the delayed style, "
                                 f"not the {entry['style']} one")
    fan_in, drive = entry["fan_in"], entry["drive"]
    if not isinstance(fan_in, int) or isinstance(fan_in, bool) or fan_in < 2:
        raise CatalogueError(f"catalogue cell {cell}: fan_in must be a whole number of at least 2, got {fan_in!r}")
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise CatalogueError(f"catalogue cell {cell}: drive must be a whole number of at least 1, got {drive!r}")
    ratio, length = entry["keeper_ratio"], entry["keeper_length"]
    if not _is_number(ratio) or not 0 < ratio < 1:
        raise CatalogueError(f"catalogue cell {cell}: keeper_ratio must lie between 0 and 1, got {ratio!r}")
    if not _is_number(length) or length < 0.15:
        raise CatalogueError(f"catalogue cell {cell}: keeper_length must be at least 0.15 um, got {length!r}")
    if not _on_grid(length):
        raise CatalogueError(f"catalogue cell {cell}: keeper_length {length!r} is off the {GRID} um grid")
    central = entry.get("central", False)
    if not isinstance(central, bool):
        raise CatalogueError(f"catalogue cell {cell}: central must be true or false, got {central!r}")
    sizes = {key: _pair(entry, key, cell) for key in SIZE_KEYS}
    if delayed:
        sizes.update(_delayed_params(entry, cell))
    params = Params(style=entry["style"], kind=entry["kind"], fan_in=fan_in, drive=drive,
                    keeper_ratio=float(ratio), keeper_length=float(length), central=central, **sizes)
    keeper_width(params, cell)

    # every device must split into equal fingers on the grid
    footer = footer_half(params, cell) if delayed else sizes["footer"][0]
    widths = [("pulldown", sizes["pulldown"][0], NFET_FINGER_MAX), ("footer", footer, NFET_FINGER_MAX),
              ("precharge", sizes["precharge"][0], PFET_FINGER_MAX),
              ("inverter_p", sizes["inverter_p"][0] * drive, PFET_FINGER_MAX),
              ("inverter_n", sizes["inverter_n"][0] * drive, NFET_FINGER_MAX)]
    if delayed:
        widths += [(key, sizes[key][0], PFET_FINGER_MAX if key.endswith("_p") else NFET_FINGER_MAX)
                   for key in DELAYED_SIZE_KEYS]
    for key, width, limit in widths:
        _fingers_or_fail(width, limit, f"catalogue cell {cell}: {key}")
    return params


def load_catalogue(path=None):
    """Every cell of the catalogue, by short name, as a parameter set."""
    if path is None:
        text = resources.files("frond_keeper").joinpath("catalogue.toml").read_text()
        where = "frond_keeper/catalogue.toml"
    else:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise CatalogueError(f"cannot read catalogue {path}: {error.strerror}") from error
        where = str(path)
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CatalogueError(f"{where} is not valid TOML: {error}") from error
    cells = {}
    for cell, entry in table.items():
        if not isinstance(entry, dict):
            raise CatalogueError(f"{where}: {cell} is not a table of cell parameters")
        cells[cell] = params_from_entry(cell, entry)
    return cells


def fingers_for(width, limit):
    return max(1, math.ceil(round(width / limit, 6)))


def _fingers_or_fail(width, limit, where):
    """Finger count of a device, which must split into equal fingers on the grid."""
    fingers = fingers_for(width, limit)
    if not _on_grid(width / fingers):
        raise CatalogueError(f"{where}: {width} um does not split into {fingers} equal fingers "
                             f"on the {GRID} um grid")
    return fingers


def keeper_width(params, cell="this cell"):
    """Keeper width from the keeper ratio against one pull-down branch."""
    branch_width, branch_length = params.pulldown
    branch = branch_width / branch_length
    if params.kind == "mux":
        # two equal devices in series count as one of twice the length
        branch = branch / 2
    width = snap(params.keeper_ratio * branch * params.keeper_length)
    if width < 0.42:
        raise CatalogueError(f"catalogue cell {cell}: keeper width {width} um is below the 0.42 um "
                             f"the hvt pfet needs")
    return width


def keeper_ratio(circuit):
    """(W/L) of the keeper over (W/L) of one pull-down branch, read from the devices."""
    keeper = circuit.device("MK")
    branch = circuit.device("MS0" if circuit.params.kind == "mux" else "MN0")
    ratio = (keeper.width / keeper.length) / (branch.width / branch.length)
    if circuit.params.kind == "mux":
        ratio *= 2
    return ratio


def _device(name, model, drain, gate, source, size, drive=1):
    width, length = size
    width = snap(width * drive)
    limit = PFET_FINGER_MAX if model != NFET else NFET_FINGER_MAX
    bulk = "VNB" if model == NFET else "VPB"
    fingers = _fingers_or_fail(width, limit, f"device {name}")
    return Device(name, model, drain, gate, source, bulk, width, length, fingers)


def stage_nets(stages):
    """Input and output net of each delay-buffer stage, from CLK to CLKD."""
    outputs = ["CLKB", *(f"CLKB{stage}" for stage in range(2, stages)), "CLKD"]
    return list(zip(["CLK", *outputs[:-1]], outputs))


def _buffer(params):
    """The delay buffer: inverters of stacked minimum-length devices, CLK to CLKD."""
    stack = params.buffer_stack
    devices = []
    for stage, (stage_input, output) in enumerate(stage_nets(params.buffer_stages), start=1):
        if stack == 1:
            devices += [_device(f"MB{stage}P", PFET, output, stage_input, "VPWR", params.buffer_p),
                        _device(f"MB{stage}N", NFET, output, stage_input, "VGND", params.buffer_n)]
            continue

        # pfets counted from VPWR, nfets counted from the output
        inner_p = [f"B{stage}P{j}" for j in range(1, stack)]
        inner_n = [f"B{stage}N{j}" for j in range(1, stack)]
        p_nets = ["VPWR", *inner_p, output]
        n_nets = [output, *inner_n, "VGND"]
        devices += [_device(f"MB{stage}P{j}", PFET, p_nets[j], stage_input, p_nets[j - 1], params.buffer_p)
                    for j in range(1, stack + 1)]
        devices += [_device(f"MB{stage}N{j}", NFET, n_nets[j - 1], stage_input, n_nets[j], params.buffer_n)
                    for j in range(1, stack + 1)]
    return devices


def data_inputs(params):
    """The data ports of a cell: A0 ... An-1 of an OR, S0 ... Sn-1 and D0 ... Dn-1 of a mux."""
    if params.kind == "mux":
        return [f"S{i}" for i in range(params.fan_in)] + [f"D{i}" for i in range(params.fan_in)]
    return [f"A{i}" for i in range(params.fan_in)]


def _pulldown(params, foot):
    """The pull-down branches, each an input device or, in a mux, a word-line device over a data
    device; foot(i) names the source net of branch i."""
    if params.kind == "mux":
        devices = []
        for i in range(params.fan_in):
            devices += [_device(f"MS{i}", NFET, "DYN", f"S{i}", f"SD{i}", params.pulldown),
                        _device(f"MD{i}", NFET, f"SD{i}", f"D{i}", foot(i), params.pulldown)]
        return devices
    return [_device(f"MN{i}", NFET, "DYN", f"A{i}", foot(i), params.pulldown) for i in range(params.fan_in)]


def build(cell, params):
    """The sized circuit of one cell."""
    delayed = params.style == "delayed"
    if params.kind == "mux" and not delayed:
        raise CatalogueError(f"{cell}: the mux cells use the delayed keeper, not the {params.style} one")
    inputs = data_inputs(params)
    ports = ["CLK", *inputs, *OUTPUTS, *SUPPLIES]
    keeper = (keeper_width(params, cell), params.keeper_length)
    devices = [
        _device("MP", PFET, "DYN", "CLK", "VPWR", params.precharge),
        _device("MK", PFET_HVT, "DYN", "KB" if delayed else "Z", "VPWR", keeper),
    ]

    # pull-down network and footer; a delayed cell gives each half of the network its own footer
    if delayed:
        half = math.ceil(params.fan_in / 2)
        footer = (footer_half(params, cell), params.footer[1])
        devices += _pulldown(params, lambda i: "FOOT" if i < half else "FOOTU")
        devices += [_device("MF", NFET, "FOOT", "CLK", "VGND", footer),
                    _device("MFU", NFET, "FOOTU", "CLK", "VGND", footer)]
    else:
        devices += _pulldown(params, lambda i: "FOOT")
        devices.append(_device("MF", NFET, "FOOT", "CLK", "VGND", params.footer))

    devices += [
        _device("MZP", PFET, "Z", "DYN", "VPWR", params.inverter_p, params.drive),
        _device("MZN", NFET, "Z", "DYN", "VGND", params.inverter_n, params.drive),
    ]

    # delay buffer and keeper control, KB = NAND(CLKD, DYN)
    if delayed:
        devices += _buffer(params)
        devices += [
            _device("M5", PFET, "KB", "CLKD", "VPWR", params.control_p),
            _device("M8", PFET, "KB", "DYN", "VPWR", params.control_p),
            _device("M6", NFET, "KX", "CLKD", "VGND", params.control_n),
            _device("M7", NFET, "KB", "DYN", "KX", params.control_n),
        ]
    return Circuit(full_name(cell), params, ports, devices)


def circuit(cell, catalogue=None):
    catalogue = load_catalogue() if catalogue is None else catalogue
    if cell not in catalogue:
        raise CatalogueError(f"{cell} is not in the catalogue (cells: {', '.join(sorted(catalogue))})")
    return build(cell, catalogue[cell])
