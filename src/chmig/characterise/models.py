import os
import re
from pathlib import Path


class ModelError(Exception):
    pass


LIB_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIB_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+\S+", re.IGNORECASE)

# the transistor part of a corner: its parameters, the global switches and the FET models
FET_FILES = re.compile(r"(^|/)(parameters_\w+|models_global|models_fet)\.spice$")
FET_DEVICES = re.compile(r"_[np]fet_")


def library_path(pdk_root=None, kit="sky130A"):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no combined model library")
    return path


def section(path, corner):
    """Lines of one .lib section of the combined library."""
    lines, inside, found = [], False, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        start = LIB_START.match(line)
        if start and not inside:
            inside = start.group(1) == corner
            found = found or inside
            continue
        if inside and LIB_END.match(line):
            return lines
        if inside:
            lines.append((number, line))
    if not found:
        raise ModelError(f"{path}: no .lib section '{corner}'")
    raise ModelError(f"{path}: .lib section '{corner}' has no .endl")


def fet_lines(corner, pdk_root=None, kit="sky130A"):
    """The .param and .include lines that load only the FET models of one corner.

    The files are the kit's own, named by absolute path, so that a bench loads in a
    fraction of a second where the whole section takes several seconds.
    """
    path = library_path(pdk_root, kit)
    base = path.parent
    lines = []
    devices = 0
    for number, line in section(path, corner):
        if PARAM.match(line):
            lines.append(line.strip())
            continue
        include = INCLUDE.match(line)
        if not include:
            continue
        target = (base / include.group(1)).resolve()
        if FET_FILES.search(include.group(1)):
            lines.append(f".include {target}")
        elif include.group(1).startswith("corners/") and include.group(1).endswith(f"{corner}.spice"):
            if not target.is_file():
                raise ModelError(f"{path}:{number}: section '{corner}' includes a missing file {target}")
            for inner in target.read_text().splitlines():
                found = INCLUDE.match(inner)
                if found and FET_DEVICES.search(found.group(1)):
                    lines.append(f".include {(target.parent / found.group(1)).resolve()}")
                    devices += 1
    if not any("models_fet.spice" in line for line in lines) or not devices:
        raise ModelError(f"{path}: section '{corner}' names no FET model files")
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise ModelError(f"{path}: section '{corner}' includes a missing file: {line}")
    return lines


def full_lines(corner, pdk_root=None, kit="sky130A"):
    return [f".lib {library_path(pdk_root, kit)} {corner}"]
