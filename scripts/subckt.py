"""Instances of a subcircuit in a SPICE netlist, and parameters of the kit's model files."""
import re
from pathlib import Path

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
TOKEN = re.compile(r"""(\S+?=(?:'[^']*'|\{[^}]*\}|"[^"]*"|\S+))|(\S+)""")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (1.5p, 2meg); anything else is an error."""
    text = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix) and NUMBER.match(text[:-len(suffix)]):
            return float(text[:-len(suffix)]) * SUFFIX[suffix]
    if NUMBER.match(text):
        return float(text)
    raise NetlistError(f"'{text}' is not a number")


def lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("the netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def instances(text, name):
    """[{name, nets, model, params}] of the subcircuit name, from the text of a netlist.

    An X line's model is its last word before the first key=value, its nets the words between;
    a C or R line has two nets and a value. Keys are lower case, values stay text."""
    found, inside, body = False, False, []
    for line in lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found, inside = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")

    result = []
    for line in body:
        tokens = [keyed or plain for keyed, plain in TOKEN.findall(line)]
        plain = [token for token in tokens if "=" not in token]
        params = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = value.strip("'\"{}")
        kind = plain[0][0].lower()
        if kind == "x":
            if len(plain) < 3:
                raise NetlistError(f"instance line '{line}' has no nets or no model")
            result.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1], "params": params})
        elif kind in "cr":
            if len(plain) != 4:
                raise NetlistError(f"element line '{line}' is not NAME NET NET VALUE")
            result.append({"name": plain[0], "nets": plain[1:3], "model": kind, "params": {"value": plain[3]}})
        elif not line.startswith("."):
            raise NetlistError(f"element '{plain[0]}' of {name} is of a kind that is not read")
    return result


def size(instance, key, default=None):
    """A numeric parameter of an instance; a missing one takes default, or is an error."""
    value = instance["params"].get(key)
    if value is None:
        if default is None:
            raise NetlistError(f"{instance['name']} has no {key}")
        return default
    return number(value)


def copies(instance):
    """Parallel copies that share one mismatch draw: m times mult."""
    return size(instance, "m", 1.0) * size(instance, "mult", 1.0)


def kit_parameters(header):
    """{name: value} of the plain numeric .param entries in the files that a signoff header includes."""
    values = {}
    paths = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            paths.append(Path(words[1].strip("'\"")))
    if not paths:
        raise NetlistError(f"{header} includes no file")
    assignment = re.compile(r"^\s*\+?\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$")
    for path in paths:
        for line in path.read_text(errors="replace").splitlines():
            match = assignment.match(line)
            if match and NUMBER.match(match.group(2)):
                values[match.group(1).lower()] = float(match.group(2))
    return values
