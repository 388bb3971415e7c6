#!/usr/bin/env python3
"""Structural Verilog of kit cells without supply pins, for the stock flow, which reads the cells from Liberty."""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from cell_netlist import KIT_BLACKBOX, NEGATIVE_PINS, POSITIVE_PINS, NetlistError, run_yosys


def strip_supplies(design, top, supplies):
    """The top module alone, its supplies dropped and their other uses turned into constants."""
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    positive, negative = supplies
    constants = {}
    for supply, value in ((positive, "1"), (negative, "0")):
        port = module["ports"].get(supply)
        if port is None:
            raise NetlistError(f"supply {supply} is not a port of {top}")
        constants.update({bit: value for bit in port["bits"]})

    cells = {}
    for name, cell in module["cells"].items():
        connections, directions = {}, {}
        for pin, bits in cell["connections"].items():
            if pin in POSITIVE_PINS + NEGATIVE_PINS:
                wanted = "1" if pin in POSITIVE_PINS else "0"
                if [constants.get(bit) for bit in bits] != [wanted]:
                    raise NetlistError(f"{name}.{pin} is not on its supply")
                continue
            if cell.get("port_directions", {}).get(pin) == "output" and any(bit in constants for bit in bits):
                raise NetlistError(f"{name}.{pin} drives a supply")
            connections[pin] = [constants.get(bit, bit) for bit in bits]
            if pin in cell.get("port_directions", {}):
                directions[pin] = cell["port_directions"][pin]
        attributes = {key: value for key, value in cell["attributes"].items() if key == "keep"}
        cells[name] = dict(cell, connections=connections, port_directions=directions, attributes=attributes)

    ports = {name: port for name, port in module["ports"].items() if name not in supplies}
    for name, port in ports.items():
        if any(bit in constants for bit in port["bits"]):
            raise NetlistError(f"port {name} is tied to a supply")
    netnames = {name: dict(net, attributes={}) for name, net in module["netnames"].items()
                if name not in supplies and not any(bit in constants for bit in net["bits"])}
    stripped = dict(module, ports=ports, cells=cells, netnames=netnames, attributes={})
    return {"creator": design.get("creator", ""), "modules": {top: stripped}}


def bit_names(module):
    """{bit: name} of a module's ports and public nets, with the ports' directions."""
    names, directions = {}, {}
    for kind in ("ports", "netnames"):
        for name, entry in module[kind].items():
            if entry.get("hide_name"):
                continue
            bits = entry["bits"]
            offset = module["netnames"].get(name, entry).get("offset", 0)
            indices = list(range(offset, offset + len(bits)))
            if module["netnames"].get(name, entry).get("upto"):
                indices.reverse()
            for bit, index in zip(bits, indices):
                if isinstance(bit, int) and bit not in names:
                    names[bit] = name if len(bits) == 1 and "offset" not in entry else f"{name}[{index}]"
                    if kind == "ports":
                        directions[bit] = entry["direction"]
    return names, directions


def cell_pins(design, top):
    """Lines of instance, cell, pin, net and the port on that net ('-' for none)."""
    module = design["modules"][top]
    names, directions = bit_names(module)
    lines = []
    for name, cell in sorted(module["cells"].items()):
        for pin, bits in sorted(cell["connections"].items()):
            if len(bits) != 1:
                raise NetlistError(f"{name}.{pin} takes {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                net, port = f"constant{bit}", "-"
            elif bit in names:
                net = names[bit]
                port = f"{directions[bit]}:{net}" if bit in directions else "-"
            else:
                net, port = f"net{bit}", "-"
            lines.append(f"{name} {cell['type']} {pin} {net} {port}")
    return "\n".join(lines) + "\n"


def write_verilog(design, output):
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder, "stripped.json")
        source.write_text(json.dumps(design))
        environment = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
        done = subprocess.run(["yosys", "-q", "-p", f"read_json {source}; write_verilog -noexpr {output}"],
                              capture_output=True, text=True, env=environment)
        if done.returncode != 0 or not output.exists():
            message = (done.stderr or done.stdout).strip().split("\n")
            raise NetlistError("yosys failed: " + " ".join(message[-3:]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--supplies", nargs=2, default=("VDDD", "VSS"), metavar=("POSITIVE", "NEGATIVE"))
    parser.add_argument("--blackbox", type=Path, default=KIT_BLACKBOX, help="Verilog blackboxes of the cells")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--pins", type=Path, help="also list every cell pin and its net here")
    arguments = parser.parse_args(argv)
    written = [path for path in (arguments.output, arguments.pins) if path]
    for path in written:
        path.unlink(missing_ok=True)
    try:
        for path in (arguments.blackbox, *arguments.sources):
            if not path.is_file():
                raise NetlistError(f"{path} does not exist")
        design = strip_supplies(run_yosys(arguments.sources, arguments.top, arguments.blackbox),
                                arguments.top, tuple(arguments.supplies))
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        write_verilog(design, arguments.output.resolve())
        if arguments.pins:
            arguments.pins.write_text(cell_pins(design, arguments.top))
    except NetlistError as error:
        for path in written:
            path.unlink(missing_ok=True)
        print(f"flow_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
