import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float
    passives: str  # high, low or nominal


CORNERS = {
    "ss_cold": Corner("ss", 1.62, -40.0, "high"),
    "ff_hot": Corner("ff", 1.98, 125.0, "low"),
}

VREF = 1.1

PASSIVE_NAMES = {
    "high": (("res_nom", "res_high"), ("cap_nom", "cap_high"),
             ("res_typical__cap_typical", "res_high__cap_high")),
    "low": (("res_nom", "res_low"), ("cap_nom", "cap_low"),
            ("res_typical__cap_typical", "res_low__cap_low")),
    "nominal": (),
}


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit library not found: {path}")
    return path


def read_section(path, name):
    lines = Path(path).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) == 2 and words[0].lower() == ".lib" \
                and words[1].lower() == name.lower():
            start = number + 1
        elif start is not None and words and words[0].lower() == ".endl":
            return lines[start:number]
    if start is None:
        raise KitError(f"section {name} not found in {path}")
    raise KitError(f"section {name} in {path} has no .endl")


def _unquote(text):
    return text.strip().strip("'\"")


def section_lines(name, path=None, depth=0):
    """Model lines of one .lib section, with its nested sections written out."""
    if depth > 8:
        raise KitError(f"sections nest too deep at {name}")
    path = Path(path) if path else library_path()
    folder = path.parent
    written = []
    for line in read_section(path, name):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".param":
            written.append(text)
        elif keyword == ".include":
            include = os.path.normpath(folder / _unquote(text[len(words[0]):]))
            written.append(f".include {include}")
        elif keyword == ".lib" and len(words) == 3:
            nested = Path(os.path.normpath(folder / _unquote(words[1])))
            written.extend(section_lines(words[2], nested, depth + 1))
        else:
            raise KitError(f"unexpected line in section {name} of {path}: {text}")
    return written


def swap_passives(lines, passives):
    swaps = PASSIVE_NAMES[passives]
    result = []
    for line in lines:
        if line.startswith(".include"):
            path = line.split(maxsplit=1)[1]
            name = os.path.basename(path)
            for old, new in swaps:
                if old in name:
                    name = name.replace(old, new)
            path = os.path.join(os.path.dirname(path), name)
            if not os.path.isfile(path):
                raise KitError(f"included model file not found: {path}")
            line = f".include {path}"
        result.append(line)

    # Each swap must have hit the section, or the corner would silently stay nominal.
    for old, _ in swaps:
        if not any(old in original for original in lines):
            raise KitError(f"no included file names {old}")
    return result


def model_lines(section, passives="nominal", path=None):
    return swap_passives(section_lines(section, path), passives)


def header_lines(corner_name, seed=1, path=None):
    if corner_name not in CORNERS:
        raise KitError(f"unknown corner {corner_name}")
    corner = CORNERS[corner_name]
    lines = model_lines(corner.section, corner.passives, path)
    lines += [
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param vref={VREF:g}",
        f".option seed={seed:d}",
    ]
    return lines


def mismatch_header_lines(seed, path=None):
    lines = model_lines("tt_mm", "nominal", path)
    switch = [line for line in lines if re.match(r"\.param\s+MC_MM_SWITCH\s*=\s*1\b", line)]
    if not switch:
        raise KitError("tt_mm section does not set MC_MM_SWITCH=1")
    return lines + [".temp 27", f".option seed={seed:d}"]
