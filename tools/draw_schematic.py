#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_schematic.py    writes an xschem schematic from a device table
# ----------------------------------------------------------------------------
"""Usage: draw_schematic.py CELL.table OUT.sch

A table holds one port or device a line, with the reason for its size after
a semicolon. Each device pin gets a net label at its symbol's pin, so the
schematic reads as a labelled drawing and xschem netlists it as drawn.

    port  vdd   inout
    M1    nfet_01v8  d=outp g=outn s=tail b=vss  W=6 L=0.15 nf=6 ; cross pair
    X1    sky130_fd_sc_hd__dfrtp_1 clk=ref d=vdd reset_b=rst q=up VPWR=vdd ; ...
    C1    capa  p=outp m=vss  value=5f ; wire load estimate
"""

import os
import re
import sys

SHARE = "/usr/local/share/xschem/xschem_library/devices"
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A",
                   "libs.tech", "xschem")
PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMN = 360
ROW = 260
COLUMNS = 6
SUPPLY_ATTRIBUTES = {"VPWR", "VGND", "VPB", "VNB"}


def symbol_path(kind):
    if kind.startswith("sky130_fd_sc_hd__"):
        return "sky130_stdcells/" + kind[len("sky130_fd_sc_hd__"):] + ".sym"
    if os.path.exists(os.path.join(PDK, "sky130_fd_pr", kind + ".sym")):
        return "sky130_fd_pr/" + kind + ".sym"
    if os.path.exists(os.path.join(SHARE, kind + ".sym")):
        return kind + ".sym"
    raise SystemExit(f"draw_schematic: no symbol for {kind}")


def symbol_pins(path):
    full = os.path.join(PDK, path)
    if not os.path.exists(full):
        full = os.path.join(SHARE, path)
    pins = {}
    for line in open(full):
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if found:
            x1, y1, x2, y2 = (float(v) for v in found.groups()[:4])
            pins[found.group(5).lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def parse(table):
    ports, devices = [], []
    for number, raw in enumerate(open(table), 1):
        line, _, reason = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "port":
            if len(words) != 3 or words[2] not in PIN_SYMBOL:
                raise SystemExit(f"{table}:{number}: port NAME in|out|inout")
            ports.append((words[1], words[2]))
            continue
        if len(words) < 3:
            raise SystemExit(f"{table}:{number}: NAME KIND pin=net ...")
        fields = dict(word.split("=", 1) for word in words[2:])
        devices.append((words[0], words[1], fields, reason.strip(), number))
    return ports, devices


def quote(value):
    return value if re.fullmatch(r"[\w.+-]+", value) else '"' + value + '"'


def draw(table, out):
    ports, devices = parse(table)
    cell = os.path.splitext(os.path.basename(table))[0]
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{cell}: drawn by tools/draw_schematic.py from "
             f"xschem/{cell}.table, which is the source}} 0 -160 0 0 0.4 0.4 {{}}"]

    for index, (name, direction) in enumerate(ports):
        x, y = -400, index * 40
        lines.append(f"C {{{PIN_SYMBOL[direction]}}} {x} {y} 0 0 "
                     f"{{name=p{index} lab={name}}}")

    for index, (name, kind, fields, reason, number) in enumerate(devices):
        x = (index % COLUMNS) * COLUMN
        y = (index // COLUMNS) * ROW
        path = symbol_path(kind)
        pins = symbol_pins(path)
        nets = {k: v for k, v in fields.items() if k.lower() in pins
                and k not in SUPPLY_ATTRIBUTES}
        params = {k: v for k, v in fields.items() if k not in nets}
        missing = set(pins) - {k.lower() for k in nets}
        if missing:
            raise SystemExit(f"{table}:{number}: {name} leaves {sorted(missing)} open")
        attributes = [f"name={name}"]
        if not kind.startswith("sky130_fd_sc") and path.startswith("sky130_fd_pr"):
            attributes.append(f"model={kind}")
            attributes.append("spiceprefix=X")
        attributes += [f"{k}={quote(v)}" for k, v in params.items()]
        lines.append(f"C {{{path}}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        for pin, net in nets.items():
            px, py = pins[pin.lower()]
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 "
                         f"{{name=l{name}_{pin} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")

    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    draw(sys.argv[1], sys.argv[2])
