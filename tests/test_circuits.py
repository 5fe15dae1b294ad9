import dataclasses
import re
from pathlib import Path

import pytest

from frond_keeper.circuits import (DELAYED_KEYS, NFET, PFET, PFET_HVT, CatalogueError, Circuit, circuit,
                                   fingers_for, keeper_ratio, keeper_width, load_catalogue, stage_nets)
from toml_text import toml_value

CASES = Path(__file__).parent / "cases" / "catalogue"

# the sizes of dor4_1, for catalogues built inside the tests
GOOD_ENTRY = {
    "style": "conventional",
    "kind": "or",
    "fan_in": 4,
    "drive": 1,
    "pulldown": [0.64, 0.15],
    "footer": [1.28, 0.15],
    "precharge": [0.84, 0.15],
    "keeper_ratio": 0.098,
    "keeper_length": 1.0,
    "inverter_p": [1.00, 0.15],
    "inverter_n": [0.42, 0.15],
}
# the sizes of dor8_1
DELAYED_ENTRY = {
    **GOOD_ENTRY,
    "style": "delayed",
    "fan_in": 8,
    "buffer_stages": 2,
    "buffer_stack": 1,
    "buffer_p": [0.42, 0.15],
    "buffer_n": [0.42, 0.15],
    "control_p": [0.42, 0.15],
    "control_n": [0.42, 0.15],
}
MISSING = object()

CONVENTIONAL = {
    "MP": (PFET, "DYN", "CLK", "VPWR", "VPB"),
    "MK": (PFET_HVT, "DYN", "Z", "VPWR", "VPB"),
    "MN0": (NFET, "DYN", "A0", "FOOT", "VNB"),
    "MN1": (NFET, "DYN", "A1", "FOOT", "VNB"),
    "MN2": (NFET, "DYN", "A2", "FOOT", "VNB"),
    "MN3": (NFET, "DYN", "A3", "FOOT", "VNB"),
    "MF": (NFET, "FOOT", "CLK", "VGND", "VNB"),
    "MZP": (PFET, "Z", "DYN", "VPWR", "VPB"),
    "MZN": (NFET, "Z", "DYN", "VGND", "VNB"),
}

DELAYED = {
    "MP": (PFET, "DYN", "CLK", "VPWR", "VPB"),
    "MK": (PFET_HVT, "DYN", "KB", "VPWR", "VPB"),
    "MN0": (NFET, "DYN", "A0", "FOOT", "VNB"),
    "MN1": (NFET, "DYN", "A1", "FOOT", "VNB"),
    "MN2": (NFET, "DYN", "A2", "FOOT", "VNB"),
    "MN3": (NFET, "DYN", "A3", "FOOT", "VNB"),
    "MN4": (NFET, "DYN", "A4", "FOOTU", "VNB"),
    "MN5": (NFET, "DYN", "A5", "FOOTU", "VNB"),
    "MN6": (NFET, "DYN", "A6", "FOOTU", "VNB"),
    "MN7": (NFET, "DYN", "A7", "FOOTU", "VNB"),
    "MF": (NFET, "FOOT", "CLK", "VGND", "VNB"),
    "MFU": (NFET, "FOOTU", "CLK", "VGND", "VNB"),
    "MZP": (PFET, "Z", "DYN", "VPWR", "VPB"),
    "MZN": (NFET, "Z", "DYN", "VGND", "VNB"),
    "MB1P": (PFET, "CLKB", "CLK", "VPWR", "VPB"),
    "MB1N": (NFET, "CLKB", "CLK", "VGND", "VNB"),
    "MB2P": (PFET, "CLKD", "CLKB", "VPWR", "VPB"),
    "MB2N": (NFET, "CLKD", "CLKB", "VGND", "VNB"),
    "M5": (PFET, "KB", "CLKD", "VPWR", "VPB"),
    "M8": (PFET, "KB", "DYN", "VPWR", "VPB"),
    "M6": (NFET, "KX", "CLKD", "VGND", "VNB"),
    "M7": (NFET, "KB", "DYN", "KX", "VNB"),
}


def write_catalogue(folder, cell="dortest_1", base=GOOD_ENTRY, **changes):
    entry = dict(base)
    for key, value in changes.items():
        if value is MISSING:
            entry.pop(key)
        else:
            entry[key] = value
    path = folder / "catalogue.toml"
    path.write_text(f"[{cell}]\n" + "\n".join(f"{key} = {toml_value(value)}" for key, value in entry.items()) + "\n")
    return path


def built(folder, cell="dortest_1", base=GOOD_ENTRY, **changes):
    return circuit(cell, load_catalogue(write_catalogue(folder, cell, base, **changes)))


def delayed(folder, **changes):
    return built(folder, base=DELAYED_ENTRY, **changes)


def terminals(result):
    return {device.name: (device.model, device.drain, device.gate, device.source, device.bulk)
            for device in result.devices}


def switch_levels(devices, known):
    """Logic level of each net that the devices drive from the known ones, at switch level.

    A device conducts when its gate is known and on. A net joined through conducting devices
    to VPWR alone is 1, to VGND alone is 0; a net joined to both is a fight and fails.
    """
    levels = {"VPWR": 1, "VGND": 0, **known}
    while True:
        on = [device for device in devices if levels.get(device.gate) == (0 if device.is_pfet else 1)]
        groups = {}
        for device in on:
            merged = groups.get(device.drain, {device.drain}) | groups.get(device.source, {device.source})
            for net in merged:
                groups[net] = merged
        found = {}
        for net, group in groups.items():
            rails = {levels[other] for other in group if other in ("VPWR", "VGND")}
            assert len(rails) < 2, f"{net} joins VPWR and VGND"
            if net not in levels and rails:
                found[net] = rails.pop()
        if not found:
            return levels
        levels.update(found)


def test_dor4_1_devices_and_terminals():
    result = circuit("dor4_1")
    assert result.name == "frond_keeper__dor4_1"
    assert {device.name: (device.model, device.drain, device.gate, device.source, device.bulk)
            for device in result.devices} == CONVENTIONAL
    assert [device.name for device in result.devices] == list(CONVENTIONAL)


def test_dor4_1_ports_in_order():
    result = circuit("dor4_1")
    assert result.ports == ["CLK", "A0", "A1", "A2", "A3", "Z", "VPWR", "VGND", "VPB", "VNB"]
    assert set(result.nets()) == set(result.ports) | {"DYN", "FOOT"}


@pytest.mark.parametrize("cell", ["dor4_1", "dor8_1", "dor16_2"])
def test_keeper_is_the_only_hvt_device(cell):
    result = circuit(cell)
    assert [device.name for device in result.devices if device.model == PFET_HVT] == ["MK"]
    for device in result.devices:
        assert device.bulk == ("VPB" if device.is_pfet else "VNB"), device.name


def test_dor4_1_parameters_as_the_plan_states():
    params = load_catalogue()["dor4_1"]
    assert (params.style, params.kind, params.fan_in, params.drive, params.central) == (
        "conventional", "or", 4, 1, True)


def test_dor4_1_sizes_as_the_catalogue_states():
    result = circuit("dor4_1")
    sizes = {device.name: (device.width, device.length, device.fingers) for device in result.devices}
    assert sizes == {
        "MP": (0.84, 0.15, 1),
        "MK": (0.42, 1.0, 1),
        "MN0": (0.64, 0.15, 1),
        "MN1": (0.64, 0.15, 1),
        "MN2": (0.64, 0.15, 1),
        "MN3": (0.64, 0.15, 1),
        "MF": (1.28, 0.15, 2),
        "MZP": (1.00, 0.15, 1),
        "MZN": (0.42, 0.15, 1),
    }
    assert result.device("MF").finger_width == 0.64


def test_drive_scales_the_output_inverter(tmp_path):
    result = built(tmp_path, drive=2)
    assert (result.device("MZP").width, result.device("MZP").fingers) == (2.00, 2)
    assert (result.device("MZN").width, result.device("MZN").fingers) == (0.84, 2)
    assert result.device("MP").width == 0.84


@pytest.mark.parametrize("size, key, fingers", [
    (0.65, "footer", 1), (0.66, "footer", 2), (1.30, "footer", 2), (1.305, "footer", 3),
    (1.00, "precharge", 1), (1.01, "precharge", 2)])
def test_fingers_at_and_past_the_limit(tmp_path, size, key, fingers):
    device = {"footer": "MF", "precharge": "MP"}[key]
    assert built(tmp_path, **{key: [size, 0.15]}).device(device).fingers == fingers


@pytest.mark.parametrize("size, key", [(0.655, "footer"), (1.005, "precharge")])
def test_width_just_past_the_limit_that_splits_off_grid_fails(tmp_path, size, key):
    with pytest.raises(CatalogueError, match=f"catalogue cell dortest_1: {key}: .* equal fingers"):
        load_catalogue(write_catalogue(tmp_path, **{key: [size, 0.15]}))


@pytest.mark.parametrize("changes", [
    {"footer": [1.283, 0.15]}, {"pulldown": [0.64, 0.152]}, {"keeper_length": 1.002}])
def test_size_off_the_grid_fails(tmp_path, changes):
    with pytest.raises(CatalogueError, match="catalogue cell dortest_1: .*off the 0.005 um grid"):
        load_catalogue(write_catalogue(tmp_path, **changes))


def test_fingers_for():
    assert [fingers_for(width, 0.65) for width in (0.42, 0.65, 0.655, 1.3, 1.305)] == [1, 1, 2, 2, 3]
    assert [fingers_for(width, 1.00) for width in (1.00, 1.005, 2.00)] == [1, 2, 2]


@pytest.mark.parametrize("width", [1.28, 1.305, 0.655])
def test_fingers_add_up_to_the_device_width(tmp_path, width):
    # the layout draws each finger at finger_width, and the CDL states the whole width
    try:
        device = built(tmp_path, footer=[width, 0.15]).device("MF")
    except CatalogueError as error:
        assert "dortest_1" in str(error)
        return
    assert round(device.finger_width * device.fingers, 3) == device.width


def test_keeper_width_from_the_ratio():
    params = load_catalogue()["dor4_1"]

    # 0.098 * (0.64 / 0.15) * 1.0 = 0.418, which snaps to 0.42
    assert keeper_width(params) == 0.42
    assert keeper_ratio(circuit("dor4_1")) == pytest.approx((0.42 / 1.0) / (0.64 / 0.15))
    assert keeper_ratio(circuit("dor4_1")) == pytest.approx(0.098, abs=0.001)


def test_keeper_width_of_a_mux_branch():
    params = dataclasses.replace(load_catalogue()["dor4_1"], kind="mux", pulldown=(0.65, 0.15),
                                 keeper_ratio=0.2)

    # a branch of two stacked 0.65/0.15 devices counts as 0.65/0.30
    assert keeper_width(params) == 0.435
    dor4_1 = circuit("dor4_1")
    devices = [dataclasses.replace(dor4_1.device("MK"), width=0.435),
               dataclasses.replace(dor4_1.device("MN0"), name="MS0", width=0.65)]
    mux = Circuit("frond_keeper__dmuxtest_1", params, dor4_1.ports, devices)
    assert keeper_ratio(mux) == pytest.approx((0.435 / 1.0) / (0.65 / 0.30))


def test_keeper_just_under_the_least_width_fails(tmp_path):
    # 0.097 * (0.64 / 0.15) = 0.414, which snaps to 0.415
    with pytest.raises(CatalogueError, match="keeper width 0.415 um is below the 0.42 um") as caught:
        built(tmp_path, keeper_ratio=0.097)
    assert "dortest_1" in str(caught.value)
    assert built(tmp_path, keeper_ratio=0.098).device("MK").width == 0.42


def test_garbled_toml_fails_and_names_the_file():
    with pytest.raises(CatalogueError, match="garbled.toml is not valid TOML"):
        load_catalogue(CASES / "garbled.toml")


@pytest.mark.parametrize("changes, expected", [
    ({"footer": MISSING}, "missing keys ['footer']"),
    ({"keeper_ratio": MISSING, "drive": MISSING}, "missing keys ['drive', 'keeper_ratio']"),
    ({"keeper_width": 0.42}, "unknown keys ['keeper_width']"),
    ({"style": "static"}, "style 'static' is not one of"),
    ({"kind": "and"}, "kind 'and' is not one of"),
    ({"fan_in": 1}, "fan_in must be a whole number of at least 2, got 1"),
    ({"fan_in": 4.0}, "fan_in must be a whole number of at least 2, got 4.0"),
    ({"drive": 0}, "drive must be a whole number of at least 1, got 0"),
    ({"pulldown": [-0.64, 0.15]}, "pulldown must be [width, length] in um, got [-0.64, 0.15]"),
    ({"footer": [1.28, 0.0]}, "footer must be [width, length] in um, got [1.28, 0.0]"),
    ({"inverter_n": [0.0, 0.15]}, "inverter_n must be [width, length] in um"),
    ({"precharge": [0.84]}, "precharge must be [width, length] in um"),
    ({"keeper_ratio": 0}, "keeper_ratio must lie between 0 and 1, got 0"),
    ({"keeper_ratio": 1}, "keeper_ratio must lie between 0 and 1, got 1"),
    ({"keeper_length": 0.145}, "keeper_length must be at least 0.15 um, got 0.145"),
])
def test_garbled_entry_fails_and_names_the_cell(tmp_path, changes, expected):
    with pytest.raises(CatalogueError) as caught:
        load_catalogue(write_catalogue(tmp_path, **changes))
    assert "catalogue cell dortest_1: " in str(caught.value)
    assert expected in str(caught.value)


@pytest.mark.parametrize("changes", [
    {"drive": True}, {"keeper_length": True}, {"pulldown": [True, 0.15]}, {"central": "no"}])
def test_value_of_the_wrong_type_fails(tmp_path, changes):
    with pytest.raises(CatalogueError, match="catalogue cell dortest_1: "):
        load_catalogue(write_catalogue(tmp_path, **changes))


@pytest.mark.parametrize("changes", [
    {"fan_in": 2}, {"keeper_ratio": 0.999}, {"keeper_length": 0.15, "keeper_ratio": 0.7},
    {"central": False}])
def test_entry_just_inside_the_limits_loads(tmp_path, changes):
    assert "dortest_1" in load_catalogue(write_catalogue(tmp_path, **changes))


def test_entry_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "catalogue.toml"
    path.write_text('dortest_1 = "conventional"\n')
    with pytest.raises(CatalogueError, match="dortest_1 is not a table of cell parameters"):
        load_catalogue(path)


def test_unknown_cell_fails():
    with pytest.raises(CatalogueError, match=r"dor5_1 is not in the catalogue \(cells: dmux8_1, dor16_2, dor4_1, dor8_1\)"):
        circuit("dor5_1")
    with pytest.raises(KeyError, match="frond_keeper__dor4_1 has no device MX"):
        circuit("dor4_1").device("MX")


def test_missing_catalogue_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(CatalogueError, match=f"cannot read catalogue {re.escape(str(path))}: No such file"):
        load_catalogue(path)


def test_conventional_mux_fails():
    catalogue = load_catalogue(CASES / "later.toml")
    with pytest.raises(CatalogueError, match="dmux8_1: the mux cells use the delayed keeper, not the conventional one"):
        circuit("dmux8_1", catalogue)


def test_mux_of_sixteen_words_stacks_each_word():
    result = circuit("dmux16_1", load_catalogue(CASES / "later.toml"))
    assert result.ports == ["CLK", *(f"S{i}" for i in range(16)), *(f"D{i}" for i in range(16)), "Z",
                            "VPWR", "VGND", "VPB", "VNB"]
    for i in range(16):
        foot = "FOOT" if i < 8 else "FOOTU"
        word, data = result.device(f"MS{i}"), result.device(f"MD{i}")
        assert (word.drain, word.gate, word.source) == ("DYN", f"S{i}", f"SD{i}")
        assert (data.drain, data.gate, data.source) == (f"SD{i}", f"D{i}", foot)


# delayed keeper

def test_dor8_1_devices_and_terminals():
    result = circuit("dor8_1")
    assert result.name == "frond_keeper__dor8_1"
    assert terminals(result) == DELAYED
    assert [device.name for device in result.devices] == list(DELAYED)


def test_dor8_1_ports_and_inner_nets():
    result = circuit("dor8_1")
    assert result.ports == ["CLK", *(f"A{i}" for i in range(8)), "Z", "VPWR", "VGND", "VPB", "VNB"]
    assert set(result.nets()) == set(result.ports) | {"DYN", "FOOT", "FOOTU", "CLKB", "CLKD", "KB", "KX"}


def test_delayed_parameters_as_the_plan_states():
    catalogue = load_catalogue()
    assert list(catalogue) == ["dor4_1", "dor8_1", "dor16_2", "dmux8_1"]
    for cell, kind, fan_in, drive in (("dor8_1", "or", 8, 1), ("dor16_2", "or", 16, 2), ("dmux8_1", "mux", 8, 1)):
        params = catalogue[cell]
        assert (params.style, params.kind, params.fan_in, params.drive, params.central) == (
            "delayed", kind, fan_in, drive, True), cell
        assert (params.buffer_stages, params.buffer_stack, params.buffer_p, params.buffer_n,
                params.control_p, params.control_n) == (
            2, 1, (0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15)), cell
    dor4_1 = catalogue["dor4_1"]
    assert (dor4_1.buffer_stages, dor4_1.buffer_stack, dor4_1.buffer_p, dor4_1.buffer_n,
            dor4_1.control_p, dor4_1.control_n) == (None,) * 6


def test_dor8_1_sizes_as_the_catalogue_states():
    sizes = {device.name: (device.width, device.length, device.fingers) for device in circuit("dor8_1").devices}
    assert sizes == {
        "MP": (0.84, 0.15, 1),
        "MK": (0.855, 1.0, 1),
        **{f"MN{i}": (0.64, 0.15, 1) for i in range(8)},
        "MF": (0.64, 0.15, 1),
        "MFU": (0.64, 0.15, 1),
        "MZP": (1.00, 0.15, 1),
        "MZN": (0.42, 0.15, 1),
        **{name: (0.42, 0.15, 1) for name in ("MB1P", "MB1N", "MB2P", "MB2N", "M5", "M8", "M6", "M7")},
    }


def test_dor16_2_sizes_as_the_catalogue_states():
    result = circuit("dor16_2")
    sizes = {device.name: (device.width, device.length, device.fingers) for device in result.devices}
    assert sizes == {
        "MP": (1.68, 0.15, 2),
        "MK": (0.855, 1.0, 1),
        **{f"MN{i}": (0.64, 0.15, 1) for i in range(16)},
        "MF": (0.64, 0.15, 1),
        "MFU": (0.64, 0.15, 1),
        "MZP": (2.00, 0.15, 2),
        "MZN": (0.84, 0.15, 2),
        **{name: (0.42, 0.15, 1) for name in ("MB1P", "MB1N", "MB2P", "MB2N", "M5", "M8", "M6", "M7")},
    }
    assert [result.device(f"MN{i}").source for i in range(16)] == ["FOOT"] * 8 + ["FOOTU"] * 8
    assert result.device("MP").finger_width == 0.84


@pytest.mark.parametrize("fan_in, lower", [(2, 1), (5, 3), (8, 4), (9, 5)])
def test_each_half_of_the_network_has_its_footer(tmp_path, fan_in, lower):
    result = delayed(tmp_path, fan_in=fan_in)
    assert [result.device(f"MN{i}").source for i in range(fan_in)] == (
        ["FOOT"] * lower + ["FOOTU"] * (fan_in - lower))
    assert terminals(result)["MF"] == (NFET, "FOOT", "CLK", "VGND", "VNB")
    assert terminals(result)["MFU"] == (NFET, "FOOTU", "CLK", "VGND", "VNB")


@pytest.mark.parametrize("footer, half, fingers", [
    (1.28, 0.64, 1), (1.29, 0.645, 1), (1.30, 0.65, 1), (1.32, 0.66, 2), (0.84, 0.42, 1),
    # 1.34 does not split into three equal fingers on the grid, but each half of 0.67 splits into two
    (1.34, 0.67, 2)])
def test_footer_halves(tmp_path, footer, half, fingers):
    result = delayed(tmp_path, footer=[footer, 0.15])
    for name in ("MF", "MFU"):
        device = result.device(name)
        assert (device.width, device.length, device.fingers) == (half, 0.15, fingers), name
        assert round(device.finger_width * device.fingers, 3) == half
    assert round(result.device("MF").width + result.device("MFU").width, 3) == footer


def test_footer_whose_half_is_off_the_grid_fails(tmp_path):
    with pytest.raises(CatalogueError, match="catalogue cell dortest_1: footer width 1.285 um does not "
                                             "halve on the 0.005 um grid"):
        delayed(tmp_path, footer=[1.285, 0.15])


def test_footer_half_that_splits_off_the_grid_fails(tmp_path):
    # 1.31 halves to 0.655, just past one nfet finger, and 0.3275 is off the grid
    with pytest.raises(CatalogueError, match="catalogue cell dortest_1: footer: 0.655 um does not split "
                                             "into 2 equal fingers"):
        delayed(tmp_path, footer=[1.31, 0.15])


def test_conventional_footer_stays_whole(tmp_path):
    # half of 0.645 is off the grid, which matters only to a delayed cell
    assert built(tmp_path, footer=[0.645, 0.15]).device("MF").width == 0.645
    with pytest.raises(CatalogueError, match="footer width 0.645 um does not halve"):
        delayed(tmp_path, footer=[0.645, 0.15])


def test_four_stages_of_single_devices(tmp_path):
    result = delayed(tmp_path, buffer_stages=4)
    buffer = {name: nets for name, nets in terminals(result).items() if name.startswith("MB")}
    assert buffer == {
        "MB1P": (PFET, "CLKB", "CLK", "VPWR", "VPB"),
        "MB1N": (NFET, "CLKB", "CLK", "VGND", "VNB"),
        "MB2P": (PFET, "CLKB2", "CLKB", "VPWR", "VPB"),
        "MB2N": (NFET, "CLKB2", "CLKB", "VGND", "VNB"),
        "MB3P": (PFET, "CLKB3", "CLKB2", "VPWR", "VPB"),
        "MB3N": (NFET, "CLKB3", "CLKB2", "VGND", "VNB"),
        "MB4P": (PFET, "CLKD", "CLKB3", "VPWR", "VPB"),
        "MB4N": (NFET, "CLKD", "CLKB3", "VGND", "VNB"),
    }
    assert list(buffer) == [device.name for device in result.devices if device.name.startswith("MB")]


def test_two_stages_of_stacks_of_three(tmp_path):
    result = delayed(tmp_path, buffer_stack=3)
    buffer = {name: nets for name, nets in terminals(result).items() if name.startswith("MB")}
    assert buffer == {
        "MB1P1": (PFET, "B1P1", "CLK", "VPWR", "VPB"),
        "MB1P2": (PFET, "B1P2", "CLK", "B1P1", "VPB"),
        "MB1P3": (PFET, "CLKB", "CLK", "B1P2", "VPB"),
        "MB1N1": (NFET, "CLKB", "CLK", "B1N1", "VNB"),
        "MB1N2": (NFET, "B1N1", "CLK", "B1N2", "VNB"),
        "MB1N3": (NFET, "B1N2", "CLK", "VGND", "VNB"),
        "MB2P1": (PFET, "B2P1", "CLKB", "VPWR", "VPB"),
        "MB2P2": (PFET, "B2P2", "CLKB", "B2P1", "VPB"),
        "MB2P3": (PFET, "CLKD", "CLKB", "B2P2", "VPB"),
        "MB2N1": (NFET, "CLKD", "CLKB", "B2N1", "VNB"),
        "MB2N2": (NFET, "B2N1", "CLKB", "B2N2", "VNB"),
        "MB2N3": (NFET, "B2N2", "CLKB", "VGND", "VNB"),
    }
    assert list(buffer) == [device.name for device in result.devices if device.name.startswith("MB")]
    for device in result.devices:
        if device.name.startswith("MB"):
            assert (device.width, device.length) == (0.42, 0.15), device.name


def test_four_stages_of_stacks_of_three_names(tmp_path):
    result = delayed(tmp_path, buffer_stages=4, buffer_stack=3)
    names = [device.name for device in result.devices if device.name.startswith("MB")]
    assert names == [f"MB{stage}{side}{j}" for stage in range(1, 5) for side in "PN" for j in (1, 2, 3)]
    inner = {net for net in result.nets() if net.startswith("B") and net[1].isdigit()}
    assert inner == {f"B{stage}{side}{j}" for stage in range(1, 5) for side in "PN" for j in (1, 2)}


def test_stage_nets():
    assert stage_nets(2) == [("CLK", "CLKB"), ("CLKB", "CLKD")]
    assert stage_nets(4) == [("CLK", "CLKB"), ("CLKB", "CLKB2"), ("CLKB2", "CLKB3"), ("CLKB3", "CLKD")]


@pytest.mark.parametrize("stages, stack", [(2, 1), (2, 3), (4, 1), (4, 3)])
def test_buffer_chain_inverts_at_each_stage_and_delivers_clk(tmp_path, stages, stack):
    result = delayed(tmp_path, buffer_stages=stages, buffer_stack=stack)
    buffer = [device for device in result.devices if device.name.startswith("MB")]
    assert len(buffer) == 2 * stages * stack
    for clk in (0, 1):
        levels = switch_levels(buffer, {"CLK": clk})
        assert levels["CLKD"] == clk
        for stage, (stage_input, output) in enumerate(stage_nets(stages), start=1):
            assert levels[output] == 1 - levels[stage_input], (clk, stage)


def test_switch_levels_finds_a_fight():
    # a sanity check of the helper: a pfet and an nfet both on, driving one net
    fight = [dataclasses.replace(circuit("dor8_1").device("MB1P"), gate="LOW"),
             dataclasses.replace(circuit("dor8_1").device("MB1N"), gate="HIGH")]
    with pytest.raises(AssertionError, match="joins VPWR and VGND"):
        switch_levels(fight, {"LOW": 0, "HIGH": 1})


def test_kb_is_nand_of_clkd_and_dyn():
    result = circuit("dor8_1")

    # M5 and M8 in parallel from VPWR, M7 over M6 in series to VGND
    pull_up = {(result.device(name).drain, result.device(name).source) for name in ("M5", "M8")}
    assert pull_up == {("KB", "VPWR")}
    assert (result.device("M7").drain, result.device("M7").source) == ("KB", "KX")
    assert (result.device("M6").drain, result.device("M6").source) == ("KX", "VGND")
    assert [device.name for device in result.devices if "KX" in (device.drain, device.source)] == ["M6", "M7"]
    assert result.device("MK").gate == "KB"

    control = [result.device(name) for name in ("M5", "M8", "M6", "M7")]
    for clkd in (0, 1):
        for dyn in (0, 1):
            levels = switch_levels(control, {"CLKD": clkd, "DYN": dyn})
            assert levels["KB"] == 1 - (clkd & dyn), (clkd, dyn)


@pytest.mark.parametrize("changes, expected", [
    ({"buffer_stages": 3}, "buffer_stages must be an even whole number of at least 2, got 3"),
    ({"buffer_stages": 1}, "buffer_stages must be an even whole number of at least 2, got 1"),
    ({"buffer_stages": 0}, "buffer_stages must be an even whole number of at least 2, got 0"),
    ({"buffer_stages": -2}, "buffer_stages must be an even whole number of at least 2, got -2"),
    ({"buffer_stages": 2.0}, "buffer_stages must be an even whole number of at least 2, got 2.0"),
    ({"buffer_stages": True}, "buffer_stages must be an even whole number of at least 2, got True"),
    ({"buffer_stages": "2"}, "buffer_stages must be an even whole number of at least 2, got '2'"),
    ({"buffer_stack": 0}, "buffer_stack must be a whole number of at least 1, got 0"),
    ({"buffer_stack": 1.0}, "buffer_stack must be a whole number of at least 1, got 1.0"),
    ({"buffer_p": [0.42, 0.155]}, "buffer_p length must be 0.15 um, the minimum, got 0.155"),
    ({"buffer_n": [0.42, 0.155]}, "buffer_n length must be 0.15 um, the minimum, got 0.155"),
    ({"buffer_n": [0.42, 0.145]}, "buffer_n length must be 0.15 um, the minimum, got 0.145"),
    ({"buffer_p": [0.42, 1.0]}, "buffer_p length must be 0.15 um, the minimum, got 1.0"),
    ({"buffer_p": [0.423, 0.15]}, "buffer_p [0.423, 0.15] is off the 0.005 um grid"),
    ({"buffer_p": [1.005, 0.15]}, "buffer_p: 1.005 um does not split into 2 equal fingers"),
    ({"buffer_n": [0.655, 0.15]}, "buffer_n: 0.655 um does not split into 2 equal fingers"),
    ({"buffer_n": "0.42"}, "buffer_n must be [width, length] in um, got '0.42'"),
    ({"control_p": [0.42, 0.152]}, "control_p [0.42, 0.152] is off the 0.005 um grid"),
    ({"control_p": [1.005, 0.15]}, "control_p: 1.005 um does not split into 2 equal fingers"),
    ({"control_n": [0.0, 0.15]}, "control_n must be [width, length] in um, got [0.0, 0.15]"),
    ({"control_n": [0.42]}, "control_n must be [width, length] in um, got [0.42]"),
    ({"control_n": [0.655, 0.15]}, "control_n: 0.655 um does not split into 2 equal fingers"),
])
def test_garbled_delayed_entry_fails_and_names_the_cell(tmp_path, changes, expected):
    with pytest.raises(CatalogueError) as caught:
        load_catalogue(write_catalogue(tmp_path, base=DELAYED_ENTRY, **changes))
    assert "catalogue cell dortest_1: " in str(caught.value)
    assert expected in str(caught.value)


@pytest.mark.parametrize("changes, device, expected", [
    ({"buffer_stages": 2}, "MB2P", (0.42, 0.15, 1)),
    ({"buffer_stages": 4}, "MB4N", (0.42, 0.15, 1)),
    ({"buffer_stack": 1}, "MB1P", (0.42, 0.15, 1)),
    ({"buffer_stack": 2}, "MB1P2", (0.42, 0.15, 1)),
    ({"buffer_p": [0.42, 0.15]}, "MB1P", (0.42, 0.15, 1)),
    ({"buffer_p": [1.00, 0.15]}, "MB2P", (1.00, 0.15, 1)),
    ({"buffer_p": [1.01, 0.15]}, "MB2P", (1.01, 0.15, 2)),
    ({"buffer_n": [0.65, 0.15]}, "MB1N", (0.65, 0.15, 1)),
    ({"buffer_n": [0.66, 0.15]}, "MB1N", (0.66, 0.15, 2)),
    ({"control_p": [1.00, 0.15]}, "M8", (1.00, 0.15, 1)),
    ({"control_n": [0.66, 0.15]}, "M7", (0.66, 0.15, 2)),
    # only the buffer is held to the minimum length
    ({"control_n": [0.42, 0.5]}, "M6", (0.42, 0.5, 1)),
])
def test_delayed_entry_just_inside_the_limits_loads(tmp_path, changes, device, expected):
    found = delayed(tmp_path, **changes).device(device)
    assert (found.width, found.length, found.fingers) == expected


@pytest.mark.parametrize("key", sorted(DELAYED_KEYS))
def test_delayed_key_on_a_conventional_entry_fails(tmp_path, key):
    with pytest.raises(CatalogueError) as caught:
        load_catalogue(write_catalogue(tmp_path, **{key: DELAYED_ENTRY[key]}))
    assert str(caught.value) == (f"catalogue cell dortest_1: keys ['{key}'] belong to the delayed style, "
                                 f"not the conventional one")


@pytest.mark.parametrize("key", sorted(DELAYED_KEYS))
def test_each_missing_delayed_key_fails(tmp_path, key):
    with pytest.raises(CatalogueError) as caught:
        load_catalogue(write_catalogue(tmp_path, base=DELAYED_ENTRY, **{key: MISSING}))
    assert str(caught.value) == f"catalogue cell dortest_1: missing keys ['{key}'] of the delayed style"


def test_delayed_entry_with_an_unknown_key_fails(tmp_path):
    with pytest.raises(CatalogueError, match=r"catalogue cell dortest_1: unknown keys \['buffer_length'\]"):
        load_catalogue(write_catalogue(tmp_path, base=DELAYED_ENTRY, buffer_length=0.15))


def test_garbled_delayed_toml_fails_and_names_the_file():
    with pytest.raises(CatalogueError, match="garbled_delayed.toml is not valid TOML"):
        load_catalogue(CASES / "garbled_delayed.toml")


def test_keeper_width_of_a_delayed_cell():
    # the keeper ratio counts against one pull-down branch as in the conventional style:
    # 0.2 * (0.64 / 0.15) * 1.0 = 0.853, which snaps to 0.855
    assert circuit("dor8_1").device("MK").width == 0.855
    assert keeper_ratio(circuit("dor16_2")) == pytest.approx((0.855 / 1.0) / (0.64 / 0.15))
    assert keeper_ratio(circuit("dor16_2")) == pytest.approx(0.2, abs=0.001)

def test_dmux8_1_stacks_and_keeper():
    result = circuit("dmux8_1")
    assert result.ports == ["CLK", *(f"S{i}" for i in range(8)), *(f"D{i}" for i in range(8)), "Z",
                            "VPWR", "VGND", "VPB", "VNB"]
    assert set(result.nets()) == set(result.ports) | {"DYN", "FOOT", "FOOTU", "CLKB", "CLKD", "KB", "KX",
                                                     *(f"SD{i}" for i in range(8))}
    for i in range(8):
        assert (result.device(f"MS{i}").width, result.device(f"MD{i}").width) == (0.65, 0.65)

    # a branch of two stacked 0.65/0.15 devices counts as 0.65/0.30, and each half's footer
    # is the widest that one finger holds
    assert result.device("MK").width == 0.865
    assert keeper_ratio(result) == pytest.approx(0.4, abs=0.001)
    assert (result.device("MF").width, result.device("MFU").width) == (0.65, 0.65)
