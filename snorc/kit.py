# Kit paths and corners

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class KitError(Exception):
    pass


KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    role: str


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.80, 25.0, "typical"),
        Corner("ss_n40C_1v60", "ss", 1.60, -40.0, "cold slow"),
        Corner("ss_100C_1v60", "ss", 1.60, 100.0, "hot slow"),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "cold fast"),
        Corner("ff_100C_1v95", "ff", 1.95, 100.0, "hot fast"),
    )
}
SHORT_NAMES = {"tt": "tt_025C_1v80"}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_kit(kit):
    if kit != KIT:
        raise KitError(f"kit {kit}: unknown, snorc knows {KIT} only")
    root = pdk_root() / KIT
    if not root.is_dir():
        raise KitError(f"kit {kit}: {root} is missing")
    return root


def corner(name):
    full = SHORT_NAMES.get(name, name)
    if full not in CORNERS:
        known = ", ".join(list(SHORT_NAMES) + list(CORNERS))
        raise KitError(f"corner {name}: unknown, use one of {known}")
    return CORNERS[full]


def full_cell_name(cell):
    cell = cell.strip()
    if not re.fullmatch(r"[A-Za-z0-9_]+", cell):
        raise KitError(f"cell {cell!r}: not a cell name")
    if not cell.startswith(LIBRARY + "__"):
        cell = f"{LIBRARY}__{cell}"
    return cell


def short_cell_name(cell):
    return cell.removeprefix(LIBRARY + "__")


def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: cell list is missing")
    cells = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            cells.append(full_cell_name(line))
    if not cells:
        raise KitError(f"{path}: names no cell")
    return cells


# Model files
MODEL_SETS = ("combined", "discrete")
DISCRETE_DEVICES = ("nfet_01v8", "pfet_01v8_hvt")


def models_dir(kit=KIT):
    return check_kit(kit) / "libs.tech" / "combined"


def check_model_set(models):
    if models not in MODEL_SETS:
        raise KitError(f"model set {models}: unknown, use one of {', '.join(MODEL_SETS)}")
    return models


def model_includes(corner_name, kit=KIT, models="combined"):
    """Model files of a corner, in the order that the kit's .lib section loads them."""
    process = corner(corner_name).process
    if check_model_set(models) == "discrete":
        paths = discrete_includes(process, kit)
    else:
        paths = combined_includes(process, kit)
    for path in paths:
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
    return paths


def combined_includes(process, kit=KIT):
    base = models_dir(kit)
    names = [
        f"continuous/parameters_fet_{process}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        # poly resistors of the tie cell conb_1
        "continuous/models_resistors.spice",
    ]
    paths = [base / name for name in names]

    # special FETs of the flops (sdfxtp_1 has sky130_fd_pr__special_nfet_01v8), as the kit's corner file loads them
    devices = check_kit(kit) / "libs.ref" / "sky130_fd_pr" / "spice"
    for device in ("special_nfet_01v8", "special_pfet_01v8_hvt"):
        paths.append(devices / f"sky130_fd_pr__{device}__{process}.pm3.spice")
        paths.append(devices / f"sky130_fd_pr__{device}__mismatch.corner.spice")
    return paths


def discrete_includes(process, kit=KIT):
    """Files of the cells' devices that libs.tech/ngspice/corners/PROCESS.spice includes, the file that `.lib PROCESS` loads."""
    corner_file = check_kit(kit) / "libs.tech" / "ngspice" / "corners" / f"{process}.spice"
    if not corner_file.is_file():
        raise KitError(f"model file {corner_file} is missing")
    names = re.findall(r'^\.include\s+"?([^"\s]+)"?', corner_file.read_text(), re.M)

    # The discrete corner has no special_nfet_01v8 file of its own: the nfet_01v8 file defines it as a plain
    # nfet_01v8, and the pfet_01v8_hvt file does the same for special_pfet_01v8_hvt.
    paths = []
    for device in DISCRETE_DEVICES:
        found = [name for name in names if Path(name).name.startswith(f"sky130_fd_pr__{device}__")]
        if not found:
            raise KitError(f"{corner_file}: includes no model file of {device}")
        paths += [Path(os.path.normpath(corner_file.parent / name)) for name in found]
    return paths


MODEL_PARAMS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
# the discrete .lib takes its scale from libs.tech/ngspice/all.spice, which this set does not include
DISCRETE_PARAMS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n.option scale=1.0u"


def model_header(corner_name, kit=KIT, models="combined"):
    lines = [DISCRETE_PARAMS if check_model_set(models) == "discrete" else MODEL_PARAMS]
    lines += [f".include {path}" for path in model_includes(corner_name, kit, models)]
    return "\n".join(lines)


# Kit views
def kit_spice(kit=KIT):
    path = check_kit(kit) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"kit netlist {path} is missing")
    return path


def kit_layout(cell, kit=KIT):
    path = check_kit(kit) / "libs.ref" / LIBRARY / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise KitError(f"cell {cell}: no layout {path}")
    return path


def kit_gds(kit=KIT):
    path = check_kit(kit) / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"
    if not path.is_file():
        raise KitError(f"kit GDS {path} is missing")
    return path


def kit_liberty(corner_name, kit=KIT):
    name = corner(corner_name).name
    path = check_kit(kit) / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{name}.lib"
    if not path.is_file():
        raise KitError(f"corner {name}: kit Liberty {path} is missing")
    return path


def kit_subckt(cell, kit=KIT):
    """Port list and device lines of one cell in the kit's SPICE netlist."""
    text = kit_spice(kit).read_text()
    match = re.search(rf"^\.subckt {re.escape(cell)} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell}: not in the kit netlist")
    ports = match.group(1).split()
    devices = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return ports, devices


def write_plain_netlist(cell, folder, kit=KIT):
    """One cell's subcircuit from the kit's SPICE netlist in a file of its own, device lines unchanged."""
    ports, devices = kit_subckt(cell, kit)
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"* {cell} from {kit_spice(kit)}, as the kit writes it", f".subckt {cell} {' '.join(ports)}"]
    path.write_text("\n".join(lines + devices + [".ends"]) + "\n")
    return path


# Kit Liberty
def _group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise KitError("unbalanced braces in the kit Liberty")


@dataclass
class KitLibrary:
    corner: Corner
    path: Path
    header_text: str
    attributes: dict
    driver_slews: np.ndarray
    driver_times: np.ndarray
    driver_voltages: np.ndarray
    templates: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    def threshold(self, name):
        return float(self.attributes[name])


_NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)
_TEXT_ATTRIBUTES = (
    "time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
    "delay_model", "default_operating_conditions",
)


def _unquote(value):
    return str(value).strip().strip('"')


def read_kit_liberty(corner_name, cells=(), kit=KIT):
    """Header, templates, driver waveform and named cells of the kit's Liberty, through liberty-parser."""
    from liberty.parser import parse_liberty

    path = kit_liberty(corner_name, kit)
    text = path.read_text()
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first_cell:
        raise KitError(f"{path}: no cell group")
    header_text = text[: first_cell.start()]
    cell_texts = []
    for cell in cells:
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
        if not match:
            raise KitError(f"cell {cell}: not in {path.name}")
        cell_texts.append(text[match.start(): _group_end(text, match.start())])
    library = parse_liberty(header_text + "\n".join(cell_texts) + "\n}\n")

    attributes = {}
    for name in _NUMBER_ATTRIBUTES:
        if library.get(name) is None:
            raise KitError(f"{path.name}: header has no {name}")
        attributes[name] = float(library[name])
    for name in _TEXT_ATTRIBUTES:
        if library.get(name) is None:
            raise KitError(f"{path.name}: header has no {name}")
        attributes[name] = _unquote(library[name])
    load_unit = library["capacitive_load_unit"]
    attributes["capacitive_load_unit"] = (float(load_unit[0]), _unquote(load_unit[1]))
    conditions = library.get_group("operating_conditions", attributes["default_operating_conditions"])
    attributes["voltage"] = float(conditions["voltage"])
    attributes["temperature"] = float(conditions["temperature"])

    # check units and conditions
    expected = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": (1.0, "pf")}
    for name, value in expected.items():
        if attributes[name] != value:
            raise KitError(f"{path.name}: {name} is {attributes[name]}, snorc writes {value}")
    this = corner(corner_name)
    if abs(attributes["voltage"] - this.vdd) > 1e-9 or abs(attributes["temperature"] - this.temp) > 1e-9:
        raise KitError(f"{path.name}: conditions {attributes['voltage']} V {attributes['temperature']} C differ from corner {this.name}")

    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise KitError(f"{path.name}: expected one normalized_driver_waveform, found {len(waveforms)}")
    waveform = waveforms[0]
    slews = np.asarray(waveform.get_array("index_1")).ravel()
    voltages = np.asarray(waveform.get_array("index_2")).ravel()
    times = np.asarray(waveform.get_array("values"))
    if times.shape != (len(slews), len(voltages)):
        raise KitError(f"{path.name}: driver waveform table is {times.shape}")

    templates = {}
    for group_name in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(group_name):
            templates[_unquote(group.args[0])] = group

    result = KitLibrary(this, path, header_text, attributes, slews, times, voltages, templates)
    for group in library.get_groups("cell"):
        result.cells[_unquote(group.args[0])] = group
    return result


def kit_area(cell, kit=KIT):
    """Cell area (um2) from the SIZE of its LEF macro."""
    path = check_kit(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"kit LEF {path} is missing")
    text = path.read_text()
    start = re.search(rf"^MACRO {re.escape(cell)}\s*$", text, re.M)
    end = re.search(rf"^END {re.escape(cell)}\s*$", text, re.M)
    match = start and end and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text[start.end(): end.start()], re.M)
    if not match:
        raise KitError(f"cell {cell}: no SIZE in {path.name}")
    return float(match.group(1)) * float(match.group(2))
