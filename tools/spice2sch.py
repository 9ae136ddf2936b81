#!/usr/bin/env python3
"""Draw an xschem leaf schematic from a first-cut SPICE subcircuit.

Each device is placed on a grid with net labels on its pins, and the text after
';' on a device line is written beside it as the device's sizing reason.
"""
import re
import sys
from pathlib import Path

DEVICE_SYMBOLS = {
    "nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt", "pmos_slvt",
}

# pin offsets of the symbols used, in xschem coordinates
MOS_PINS = [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)]
TWO_PINS = [("p", 0, -30), ("m", 0, 30)]

COLUMN_PITCH = 520
ROW_PITCH = 140
COLUMNS = 4


def parse(text):
    name, ports, devices = None, [], []
    for raw in text.splitlines():
        line, _, reason = raw.partition(";")
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "NnCcRr":
            devices.append((words, reason.strip()))
        else:
            raise ValueError(f"cannot draw line: {raw}")
    if name is None:
        raise ValueError("no .subckt line")
    return name, ports, devices


def label(net, x, y, number):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{number} lab={net}}}"


def draw(name, ports, devices):
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-400} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    labels = 0
    for index, (words, reason) in enumerate(devices):
        x = (index % COLUMNS) * COLUMN_PITCH
        y = (index // COLUMNS) * ROW_PITCH
        kind = words[0][0].upper()
        if kind == "N":
            nets, model = words[1:5], words[5]
            if model not in DEVICE_SYMBOLS:
                raise ValueError(f"unknown device {model}")
            params = dict(w.split("=", 1) for w in words[6:])
            out.append(f"C {{devices/{model}.sym}} {x} {y} 0 0 "
                       f"{{name={words[0]} l={params.get('l', '20n')} nfin={params['nfin']}}}")
            pins = MOS_PINS
        else:
            nets, value = words[1:3], " ".join(words[3:])
            value = value.replace("{", "\\{").replace("}", "\\}")
            symbol = "capa.sym" if kind == "C" else "res.sym"
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={words[0]} value={value} m=1}}")
            pins = TWO_PINS
        for (_, dx, dy), net in zip(pins, nets):
            labels += 1
            out.append(label(net, x + dx, y + dy, labels))
        if reason:
            out.append(f"T {{{reason}}} {x + 120} {y - 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    name, ports, devices = parse(source.read_text())
    target.write_text(draw(name, ports, devices))


if __name__ == "__main__":
    main()
