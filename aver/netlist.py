"""Cell netlists: extraction and reading"""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


def read(path, cell):
    """The subcircuit of a cell: its port order and its transistors."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    inside = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = Subcircuit(cell, [word for word in words[2:] if "=" not in word], [])
        elif inside and keyword.startswith(".ends"):
            if not inside.devices:
                raise NetlistError(f"{path}:{number}: {cell} has no transistor")
            return inside
        elif inside and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 5:
                raise NetlistError(f"{path}:{number}: cannot read device {words[0]}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    parameters[name.lower()] = value
            inside.devices.append(Device(words[0], nets[-1], tuple(nets[:-1]), parameters))
    raise NetlistError(f"{path}: no complete subcircuit {cell}")


def extract(configuration, cell, folder):
    """Run `signoff extract` for one kit cell and return the netlist it writes."""
    if shutil.which("signoff") is None:
        raise NetlistError("signoff is not on PATH; it is needed to extract the kit's layout")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Keep signoff's logs beside the netlist, so that two extractions into different folders never share them
    # Run from the project's root, since signoff reads the configuration's includes from there
    configuration = Path(configuration).resolve()
    completed = subprocess.run(["signoff", "extract", str(configuration), cell, "--to", str(folder.resolve()),
                                "--out", str((folder / f"{cell}.extract").resolve())], capture_output=True, text=True,
                               cwd=configuration.parent.parent)
    written = folder / f"{cell}.spice"
    if completed.returncode != 0 or not written.is_file():
        raise NetlistError(f"signoff extract of {cell} failed: {completed.stdout}{completed.stderr}".strip())
    return written


def plain_netlist(source, cell, target):
    """Copy a cell's subcircuit from the kit's plain SPICE to its own file.

    The copy drops the '#' from the kit's internal node names, since wrnodev leaves
    such nodes out and a state's start lines would lack them.
    """
    source = Path(source)
    if not source.is_file():
        raise NetlistError(f"{source}: no such netlist")
    lines = []
    inside = False
    for raw in source.read_text().splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(raw.replace("#", ""))
            if words and words[0].lower().startswith(".ends"):
                break
    if not lines or not lines[-1].split()[0].lower().startswith(".ends"):
        raise NetlistError(f"{source}: no complete subcircuit {cell}")
    text = f"* {cell}, from the kit's plain SPICE with '#' dropped from its node names\n" + "\n".join(lines) + "\n"
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.is_file() or target.read_text() != text:
        target.write_text(text)
    read(target, cell)
    return target

