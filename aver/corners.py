"""Corner netlists with shifted devices"""

import re
from pathlib import Path

from . import netlist, spice
from .shift import DEVICES, check, table_path

SUFFIX = "__shifted"
DEVICE_FILE = "shifted_devices.sp"
PARAMETERS = ("dvt", "mu")
SETTING = re.compile(r"^\+\s*(delvto|mulu0)\s*=\s*(\{.*\}|\S+)\s*$", re.IGNORECASE)


class CornerError(RuntimeError):
    pass


def shifted_name(device):
    return device + SUFFIX


def subcircuit_lines(files, device):
    """The lines of a device's subcircuit, from .subckt to .ends, and the file that
    defines it; it must be defined once in the corner's model files."""
    found = []
    for path in files:
        lines = Path(path).read_text().splitlines()
        for start, line in enumerate(lines):
            words = line.split()
            if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != device:
                continue
            end = next((number for number in range(start + 1, len(lines))
                        if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends"), None)
            if end is None:
                raise CornerError(f"{path}: {device} has no .ends")
            found.append((Path(path), lines[start:end + 1]))
    if len(found) != 1:
        raise CornerError(f"{device} is defined {len(found)} times in the model files {[str(p) for p in files]}")
    return found[0]


def active(line):
    return bool(line.strip()) and not line.lstrip().startswith("*")


def shifted_copy(lines, device):
    """A kit device subcircuit with dvt added to its delvto and mulu0 scaled by mu.

    Where the kit sets no delvto or mulu0, the copy sets delvto = dvt and mulu0 = mu,
    which are BSIM4's defaults of 0 and 1 plus the shift.
    """
    words = lines[0].split()
    body = [line for line in lines if active(line)]
    if any(re.search(rf"\b{name}\b", line, re.IGNORECASE) for line in body for name in PARAMETERS):
        raise CornerError(f"{device} already uses a parameter named {' or '.join(PARAMETERS)}")
    statements = [number for number, line in enumerate(lines) if active(line) and line.lstrip()[0] in "mM"]
    if len(statements) != 1:
        raise CornerError(f"{device}: {len(statements)} transistor statements, where one was expected")
    first = statements[0]
    if re.search(r"\b(delvto|mulu0)\b", lines[first], re.IGNORECASE):
        raise CornerError(f"{device}: delvto or mulu0 on the statement's first line, which the copy cannot read")

    # Find the statement's continuation lines, past comments
    last = first
    for number in range(first + 1, len(lines)):
        if not active(lines[number]):
            continue
        if not lines[number].lstrip().startswith("+"):
            break
        last = number
    copy = list(lines)
    found = {}
    for number in range(first + 1, last + 1):
        if not active(copy[number]) or not re.search(r"\b(delvto|mulu0)\b", copy[number], re.IGNORECASE):
            continue
        match = SETTING.match(copy[number].strip())
        if not match:
            raise CornerError(f"{device}: cannot read {copy[number].strip()!r}")
        name, value = match.group(1).lower(), match.group(2)
        expression = value[1:-1] if value.startswith("{") else value
        found[name] = number
        if name == "delvto":
            copy[number] = f"+ delvto = {{({expression})+dvt}}"
        else:
            copy[number] = f"+ mulu0 = {{({expression})*mu}}"

    # Set what the kit leaves at its default
    added = []
    if "delvto" not in found:
        added.append("+ delvto = {dvt}")
    if "mulu0" not in found:
        added.append("+ mulu0 = {mu}")
    copy[first + 1:first + 1] = added

    # Rename the copy and give it its parameters
    copy[0] = " ".join([words[0], shifted_name(device), *words[2:], "dvt=0", "mu=1"])
    copy[-1] = f".ends {shifted_name(device)}"
    return copy


def device_copies(process):
    """The shifted copies of every device that the cells use, from the corner's model files."""
    files = spice.model_files(process)
    lines = [f"* Shifted copies of the kit's {', '.join(DEVICES)} at process {process}",
             "* Each copy adds its dvt parameter to the kit's delvto and scales mulu0 by its mu parameter."]
    for device in DEVICES:
        path, original = subcircuit_lines(files, device)
        lines += ["", f"* {device}, from {path}", *shifted_copy(original, device)]
    return "\n".join(lines) + "\n"


def write_devices(process, folder):
    target = Path(folder) / DEVICE_FILE
    target.parent.mkdir(parents=True, exist_ok=True)
    text = device_copies(process)
    if not target.is_file() or target.read_text() != text:
        target.write_text(text)
    return target


def corner_netlist(source, cell, table, target, process):
    """Write a cell netlist whose transistors use the shifted copies with the table's shift.

    The table must match the source's transistors. The copies go to the same folder,
    which the netlist includes by a relative path.
    """
    source, target = Path(source), Path(target)
    check(table, netlist.read(source, cell))
    write_devices(process, target.parent)
    shifts = {entry.instance.lower(): entry for entry in table.entries}

    # Join continuation lines, so that each statement is one line
    statements = []
    for raw in source.read_text().splitlines():
        if raw.startswith("+") and statements:
            statements[-1] = statements[-1] + " " + raw[1:].strip()
        else:
            statements.append(raw)

    # Point each transistor of the cell at its copy
    years = f"{table.years:g} year{'' if table.years == 1 else 's'}"
    state = "fresh" if table.variant == "fresh" else f"{table.variant} after {years}"
    lines = [f"* {cell} from {source.name}, each transistor on its shifted copy, {state}",
             f'.include "{DEVICE_FILE}"']
    inside = False
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            entry = shifts[words[0].lower()]
            models = [number for number, word in enumerate(words) if word == entry.device]
            if len(models) != 1 or any(word.split("=")[0].lower() in PARAMETERS for word in words if "=" in word):
                raise CornerError(f"{source}: cannot point {words[0]} at its shifted copy")
            words[models[0]] = shifted_name(entry.device)
            statement = " ".join(words + [f"dvt={spice.number(entry.dvt)}", f"mu={spice.number(entry.mu)}"])
        lines.append(statement)
    text = "\n".join(lines) + "\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.is_file() or target.read_text() != text:
        target.write_text(text)

    # Read the written netlist back: every transistor on its copy with its shift
    written = netlist.read(target, cell)
    for device in written.devices:
        entry = shifts[device.name.lower()]
        if (device.model != shifted_name(entry.device) or float(device.parameters["dvt"]) != entry.dvt
                or float(device.parameters["mu"]) != entry.mu):
            raise CornerError(f"{target}: {device.name} does not carry its shift")
    return target


def generate(root, corner, cell, source, table):
    """Write a cell's shift table and netlist at a corner under build/, and return the netlist."""
    table.write(table_path(root, corner.name, cell))
    target = Path(root) / "build" / "netlists" / corner.name / f"{cell}.sp"
    return corner_netlist(source, cell, table, target, corner.process)
