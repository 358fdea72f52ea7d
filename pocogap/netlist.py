# ----------------------------------------------------------------------------
# netlist.py   SPICE subcircuits from the sized description
# ----------------------------------------------------------------------------

from pocogap.design import PINS, DesignError, series_nets, spice_length

HBT_PREFIX = {"A": "XQA", "B": "XQB", "D": "XQD"}


def _cell(description, name):
    try:
        return description["cells"][name]
    except (KeyError, TypeError):
        raise DesignError(f"the description holds no cell '{name}'") from None


# ============================================================================
# HBT array
# ============================================================================

def _hbt_lines(hbt):
    nets = hbt["nets"]
    device = hbt["device"]
    params = " ".join(f"{key}={value}" for key, value in sorted(hbt["params"].items()))
    counts = {letter: 0 for letter in HBT_PREFIX}
    lines = {letter: [] for letter in HBT_PREFIX}
    for row in hbt["rows"]:
        for letter in row:
            if letter not in HBT_PREFIX:
                raise DesignError(f"unknown HBT letter {letter!r} in the array")
            pins = nets[letter]
            name = f"{HBT_PREFIX[letter]}{counts[letter]}"
            counts[letter] += 1
            lines[letter].append(
                f"{name} {pins['C']} {pins['B']} {pins['E']} VSS {device} {params}")
    if not counts["A"] or not counts["B"]:
        raise DesignError("the HBT array holds no QA or no QB instance")
    return lines["A"] + lines["B"] + lines["D"]


# ============================================================================
# Resistor strings
# ============================================================================

def _resistor_lines(resistor):
    params = resistor["params"]
    values = (f"w={spice_length(params['w'])} l={spice_length(params['l'])} "
              f"b={params['b']}")
    device = resistor["device"]
    units = resistor["units"]
    lines = []
    for string in resistor["strings"]:
        name = string["name"]
        joints = series_nets(units, name, string["from"], string["to"])
        if not joints:
            raise DesignError(f"resistor string {name} has no unit section")
        for order, (_, start, end) in enumerate(joints):
            lines.append(f"X{name}_{order} {start} {end} VSS {device} {values}")
    known = {string["name"] for string in resistor["strings"]} | {"D"}
    for unit in units:
        if unit not in known:
            raise DesignError(f"unit section {unit!r} belongs to no resistor string")
    for index in range(units.count("D")):
        lines.append(f"XRD{index} VSS VSS VSS {device} {values}")
    return lines


# ============================================================================
# Full reference
# ============================================================================

PARAMETER_ORDER = ("w", "l", "ng")
LENGTHS = ("w", "l")


def _parameters(params, where):
    if not isinstance(params, dict) or any(not isinstance(value, str)
                                           for value in params.values()):
        raise DesignError(f"{where}: parameters must be PCell strings")
    keys = [key for key in PARAMETER_ORDER if key in params]
    keys += sorted(key for key in params if key not in PARAMETER_ORDER)
    return " ".join(f"{key}={spice_length(params[key]) if key in LENGTHS else params[key]}"
                    for key in keys)


def _count_of(group, key, where):
    value = group[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: {key} {value!r} must be a whole number of at least 1")
    return value


def _instance_lines(instances, description):
    lines = []
    for instance in instances:
        ports = _cell(description, instance["cell"])["ports"]
        nets = instance["nets"]
        missing = [port for port in ports if port not in nets]
        if missing or len(nets) != len(ports):
            raise DesignError(f"instance {instance['name']}: nets do not match the ports of "
                              f"{instance['cell']}")
        lines.append(f"{instance['name']} {' '.join(nets[port] for port in ports)} "
                     f"{instance['cell']}")
    return lines


def _device_lines(devices):
    lines = []
    for device in devices:
        name, model = device["name"], device["model"]
        if model not in PINS:
            raise DesignError(f"device {name}: model {model!r} is not a known kit device")
        nets = device["nets"]
        if sorted(nets) != sorted(PINS[model]):
            raise DesignError(f"device {name}: nets {sorted(nets)} are not the pins "
                              f"{', '.join(PINS[model])} of {model}")
        pins = " ".join(nets[pin] for pin in PINS[model])
        # the parts of a split device are drawn in parallel and merged by LVS
        lines.append(f"X{name} {pins} {model} {_parameters(device['params'], name)}")
    return lines


def _group_lines(resistor):
    params = resistor["params"]
    device = resistor["device"]
    lines = []
    for group in resistor["groups"]:
        name = group["name"]
        series = _count_of(group, "series", f"resistor group {name}")
        parallel = _count_of(group, "parallel", f"resistor group {name}")
        length = spice_length(group.get("l", params["l"]))
        values = f"w={spice_length(params['w'])} l={length} b={params['b']}"
        nets = [group["from"]] + [f"{name}_{rung}" for rung in range(1, series)] + [group["to"]]
        index = 0
        for rung in range(series):
            for _ in range(parallel):
                lines.append(f"X{name}_{index} {nets[rung]} {nets[rung + 1]} VSS {device} "
                             f"{values}")
                index += 1
    values = (f"w={spice_length(params['w'])} l={spice_length(params['l'])} "
              f"b={params['b']}")
    for name in resistor.get("dummies", []):
        lines.append(f"X{name} VSS VSS VSS {device} {values}")
    return lines


# ============================================================================
# Netlist
# ============================================================================

def _subckt(description, cell):
    body = _cell(description, cell)
    try:
        ports = " ".join(body["ports"])
        if "hbt" in body:
            lines = _hbt_lines(body["hbt"]) + _resistor_lines(body["resistor"])
        else:
            lines = (_instance_lines(body["instances"], description)
                     + _device_lines(body["devices"]) + _group_lines(body["resistor"]))
    except (KeyError, TypeError) as error:
        raise DesignError(f"cell {cell}: incomplete description ({error})") from None
    return [f".subckt {cell} {ports}"] + lines + [f".ends {cell}"]


def _used_cells(description, cell, seen):
    # subcircuits first, each once
    order = []
    try:
        names = [instance["cell"] for instance in _cell(description, cell).get("instances", [])]
    except (AttributeError, KeyError, TypeError) as error:
        raise DesignError(f"cell {cell}: incomplete description ({error})") from None
    for name in names:
        if name not in seen:
            seen.add(name)
            order += _used_cells(description, name, seen) + [name]
    return order


def write_netlist(description, cell="brokaw_core"):
    lines = [f"* {cell}   generated by pocogap netlist from the sized description"]
    for name in _used_cells(description, cell, {cell}):
        lines += _subckt(description, name) + [""]
    return "\n".join(lines + _subckt(description, cell) + [""])
