#!/usr/bin/env python3
"""Turn the Yosys JSON gate netlist of ctrl into one SPICE subcircuit on the kit's standard cells.

Usage: gates2spice.py NETLIST.json KIT_CELLS.spice OUT.spice [--top ruspeak_ctrl] [--subckt ctrl]
                      [--ports "pd trim0 ... vdd vss"] [--source TEXT]

Each instance's pins are put in the order of the kit cell's .subckt line; VDD and VSS go to the
subcircuit's vdd and vss. Bus bits become name+index (trim[1] -> trim1). The script stops with an
error on anything it cannot map: an unknown cell or pin, an unconnected pin, a constant driven
without a tie cell, or an output port wired straight to another port.
"""
import argparse
import json
import re
import sys

POWER = {"VDD": "vdd", "VSS": "vss"}


def kit_ports(path):
    """Port order of every .subckt in the kit's cell file (continuation lines joined)."""
    ports, lines = {}, []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            ports[tok[1]] = [t for t in tok[2:] if "=" not in t]
    return ports


def die(msg):
    sys.exit(f"gates2spice: {msg}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("kit_cells")
    ap.add_argument("out")
    ap.add_argument("--top", default="ruspeak_ctrl")
    ap.add_argument("--subckt", default="ctrl")
    ap.add_argument("--ports", default="", help="expected port order, checked, not reordered")
    ap.add_argument("--source", default="", help="generated-by text for the header")
    a = ap.parse_args()

    mod = json.load(open(a.netlist))["modules"].get(a.top)
    if mod is None:
        die(f"module {a.top} not in {a.netlist}")
    cells = kit_ports(a.kit_cells)

    # names of port bits: scalar ports keep their name, bus bits get the index appended
    name, port_dir, order = {}, {}, []
    for pname, p in mod["ports"].items():
        for i, bit in enumerate(p["bits"]):
            n = pname if len(p["bits"]) == 1 else f"{pname}{i}"
            if not isinstance(bit, int):
                die(f"port {n} is tied to constant {bit!r}")
            if bit in name:
                die(f"port {n} is wired straight to port {name[bit]}: a buffer cell is needed")
            name[bit], port_dir[n] = n, p["direction"]
            order.append(n)
    order += ["vdd", "vss"]
    if a.ports and a.ports.split() != order:
        die(f"port order {' '.join(order)} differs from the expected {a.ports}")

    # internal nets: public Yosys names where there are any, else n<bit>
    for nname, net in mod.get("netnames", {}).items():
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in name and not net.get("hide_name"):
                clean = re.sub(r"[^A-Za-z0-9_]", "_", nname.lstrip("\\"))
                name[bit] = clean if len(net["bits"]) == 1 else f"{clean}{i}"

    def net(bit):
        if not isinstance(bit, int):
            die(f"constant {bit!r} on a cell pin: map constants to the kit's tie cells")
        return name.setdefault(bit, f"n{bit}")

    drivers = {}
    body = []
    for cname, c in mod["cells"].items():
        ctype = c["type"]
        if ctype not in cells:
            die(f"cell {cname} of type {ctype} is not in {a.kit_cells}")
        conn, dirs = c["connections"], c.get("port_directions", {})
        for pin in conn:
            if pin not in cells[ctype]:
                die(f"pin {pin} of {ctype} not in the kit's subcircuit")
        nodes, outs = [], []
        for pin in cells[ctype]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            if pin not in conn or len(conn[pin]) != 1:
                die(f"pin {pin} of {cname} ({ctype}) is unconnected or not one bit")
            n = net(conn[pin][0])
            nodes.append(n)
            if dirs.get(pin) == "output":
                if n in drivers:
                    die(f"net {n} driven by {drivers[n]} and {cname}")
                drivers[n] = cname
                outs.append(n)
        if not outs:
            die(f"cell {cname} ({ctype}) has no output pin")
        body.append((outs[0], ctype, nodes))

    for n, d in port_dir.items():
        if d == "output" and n not in drivers:
            die(f"output {n} has no driving cell")
        if d == "input" and n in drivers:
            die(f"input {n} is driven by cell {drivers[n]}")

    counts = {}
    for _, ctype, _ in body:
        counts[ctype] = counts.get(ctype, 0) + 1
    with open(a.out, "w") as f:
        rule = "* " + "=" * 78 + "\n"
        f.write(rule + f"* {a.subckt}.spice  gate netlist of the control logic\n" + rule)
        f.write(f"* GENERATED FILE, DO NOT EDIT: {a.source or 'flow/gates2spice.py'}\n")
        f.write(f"* Built by flow/gates2spice.py from the Yosys netlist of module {a.top};\n")
        f.write("* change rtl/ruspeak_ctrl.sv or the flow, then rebuild with `make cells/ctrl.spice`.\n")
        f.write("* Instances of the IHP SG13G2 standard cells; the decks include the kit's cell file\n")
        f.write("* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice), which is not copied here.\n")
        f.write(f"* {len(body)} cells: " + ", ".join(f"{k} x{v}" for k, v in sorted(counts.items())) + "\n")
        bigger = sorted(k for k in counts if not k.endswith("_1"))
        if bigger:
            f.write("* Sizes: chosen by abc from the typical Liberty; above the smallest drive: "
                    + ", ".join(bigger) + "\n")
        else:
            f.write("* Sizes: every cell is the kit's smallest drive (_1), chosen by abc from the typical\n")
            f.write("* Liberty; ctrl is static (pins set once), so its outputs only charge the bias\n")
            f.write("* switch gates and speed is of no use.\n")
        f.write(f".subckt {a.subckt} {' '.join(order)}\n")
        for out, ctype, nodes in sorted(body, key=lambda b: b[0]):
            f.write(f"x{out} {' '.join(nodes)} {ctype}\n")
        f.write(f".ends {a.subckt}\n")


if __name__ == "__main__":
    main()
