"""A whole die from the kit's process statistics: its global terms and its device mismatch.

The kit's statistical sections (mos_tt_stat, res_typ_stat, cap_typ_stat) draw every process
term as a gaussian per run but load the models without mismatch, and its mismatch sections
hold the process at typical. The library written here takes each statistical section and
swaps its model file for the mismatch one, so one run is one die with both.
"""
import os
import re
from pathlib import Path

SECTIONS = {
    "cornerMOSlv.lib": ("mos_tt_stat", {"sg13g2_moslv_mod.lib": ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]}),
    "cornerRES.lib": ("res_typ_stat", {"resistors_mod.lib": ["resistors_mod_mismatch.lib"]}),
    "cornerCAP.lib": ("cap_typ_stat", {"capacitors_mod.lib": ["capacitors_mod_mismatch.lib"]}),
}
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)


def models_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def section(text, name):
    """lines between .LIB name and its .ENDL"""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".lib" and words[1:2] == [name]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".endl":
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"no section {name}")


def statistical_library(folder=None):
    """the three statistical sections with mismatch, includes made absolute"""
    folder = Path(folder or models_dir())
    out = []
    for corner_file, (name, swaps) in SECTIONS.items():
        out.append(f"* {corner_file} {name}, with mismatch")
        for line in section((folder / corner_file).read_text(), name):
            words = line.split()
            if words[:1] and words[0].lower() == ".include":
                for include in swaps.get(words[1], [words[1]]):
                    out.append(f".include {folder / include}")
            else:
                out.append(line)
    return "\n".join(out) + "\n"


def die_header(header, library):
    """a sign-off header with its typical MOS lv, rhigh and cap_cmim sections replaced by the die's"""
    out, swapped = [], set()
    for line in header.splitlines():
        match = LIB_LINE.match(line.strip())
        name = Path(match.group(1)).name if match else None
        if name in SECTIONS:
            if not re.fullmatch(r"(mos_tt|res_typ|cap_typ)(_mismatch)?", match.group(2)):
                raise ValueError(f"a die is drawn around typical, not {match.group(2)}")
            if not swapped:
                out.append(f".include {library}")
            swapped.add(name)
            continue
        out.append(line)
    if swapped != set(SECTIONS):
        raise ValueError("header lacks " + ", ".join(sorted(set(SECTIONS) - swapped)))
    return "\n".join(out) + "\n"
