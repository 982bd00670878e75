import re
from dataclasses import dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    cell: str
    name: str
    model: str
    width: float
    length: float
    fingers: int
    where: str


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: unparsed value '{text}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
            continue
        lines.append((number, text.strip()))
    return lines


def parse(path, models):
    models = {model.lower() for model in models}
    cell = None
    devices = []
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.lower().replace(" = ", "=").split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {cell}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            cell = tokens[1]
            continue
        if keyword == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            cell = None
            continue
        if not keyword.startswith("x"):
            continue
        if not any(model in token for token in tokens[1:] for model in models):
            continue
        if cell is None:
            raise NetlistError(f"{where}: {keyword} outside any .subckt")
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1] not in models:
            raise NetlistError(f"{where}: unparsed device line '{text}'")
        if len(positional) != 5:
            raise NetlistError(f"{where}: {keyword} needs d g s b nodes, got {len(positional) - 1}")
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: {keyword} has no {key}=")
        if "m" in parameters and value(parameters["m"], where) != 1:
            raise NetlistError(f"{where}: {keyword} has m={parameters['m']}, draw the width instead")
        devices.append(Mos(
            cell=cell,
            name=keyword,
            model=positional[-1],
            width=value(parameters["w"], where) * 1e6,
            length=value(parameters["l"], where) * 1e6,
            fingers=int(value(parameters.get("ng", "1"), where)),
            where=where,
        ))
    if cell is not None:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    return devices
