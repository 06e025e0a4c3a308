#!/usr/bin/env python3
# ---------------------------------------------------------------
# test_mux_spice.py: types out the mapped test mux
# ---------------------------------------------------------------
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
NETLIST = os.path.join(ROOT, "build/flow/results/sky130hd/ninecell_test/base/1_2_yosys.v")
OUTPUT = os.path.join(ROOT, "spice/test_mux.spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = os.path.join(KIT, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_SPICE = os.path.join(KIT, "spice/sky130_fd_sc_hd.spice")
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

# Clock tree synthesis puts one root buffer on CLK_CORE (flow.py checks it)
CLOCK_ROOT = "sky130_fd_sc_hd__clkbuf_4"
RULE = "* " + "-" * 63

# ---------------------------------------------------------------
# Mux bits in port order
# ---------------------------------------------------------------
BITS = [("CEN", "CEN", "CEN_CORE", "CEN", "CEN_CORE"),
        ("WEN", "WEN", "WEN_CORE", "WEN", "WEN_CORE")]
BITS += [(f"A{i}", f"A[{i}]", f"A_CORE[{i}]", f"A{i}", f"A{i}_CORE") for i in range(4)]
BITS += [(f"D{i}", f"D[{i}]", f"D_CORE[{i}]", f"D{i}", f"D{i}_CORE") for i in range(16)]
CLOCK = ("CLK", "CLK", "CLK_CORE", "CLK", "CLK_CORE")
GROUPS = [("Clock leg", [CLOCK]), ("Control", BITS[:2]), ("Address", BITS[2:6]), ("Data", BITS[6:])]


def subckt_ports():
    names = [bit[0] for bit in BITS]
    return (["TM", "CLK"] + names + [f"T_{name}" for name in names]
            + ["CLK_CORE"] + [bit[4] for bit in BITS] + ["VDD", "VSS"])


# ---------------------------------------------------------------
# Kit views
# ---------------------------------------------------------------
def liberty_cells(masters, path=LIBERTY):
    cells, name, pin = {}, None, None
    with open(path) as handle:
        for line in handle:
            found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
            if found:
                name = found.group(1) if found.group(1) in masters else None
                if name:
                    cells[name] = {"outputs": set(), "sequential": False}
                continue
            if name is None:
                continue
            if re.match(r'\s*(ff|latch|statetable)\s*\(', line):
                cells[name]["sequential"] = True
            found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
            if found:
                pin = found.group(1)
            elif re.match(r'\s*direction\s*:\s*"?output"?', line) and pin:
                cells[name]["outputs"].add(pin)
    missing = set(masters) - set(cells)
    if missing:
        sys.exit(f"test_mux_spice: no Liberty view of {', '.join(sorted(missing))}")
    return cells


def spice_ports(masters, path=CELL_SPICE):
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in masters:
                ports[words[1]] = words[2:]
    missing = set(masters) - set(ports)
    if missing:
        sys.exit(f"test_mux_spice: no SPICE view of {', '.join(sorted(missing))}")
    return ports


# ---------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------
def net_name(text):
    return re.sub(r"\s+\[", "[", text.strip()).rstrip()


def read_netlist(path):
    with open(path) as handle:
        text = re.sub(r"\(\*.*?\*\)", "", handle.read(), flags=re.S)
    instances = []
    pattern = r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);"
    for master, name, body in re.findall(pattern, text, flags=re.S | re.M):
        pins = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        instances.append({"name": name.strip(), "master": master, "pins": pins})
    return instances


def mux_cone(instances, cells):
    driver = {}
    for instance in instances:
        for pin in cells[instance["master"]]["outputs"]:
            if pin in instance["pins"]:
                driver[instance["pins"][pin]] = instance
    cone, leaves = {}, {}
    for bit in [CLOCK] + BITS:
        leaves[bit[0]] = set()
        stack, seen = [bit[2]], set()
        while stack:
            net = stack.pop()
            if net in seen:
                continue
            seen.add(net)
            instance = driver.get(net)
            if instance is None or cells[instance["master"]]["sequential"]:
                leaves[bit[0]].add(net)
                continue
            cone.setdefault(instance["name"], set()).add(bit[0])
            outputs = cells[instance["master"]]["outputs"]
            stack += [net for pin, net in instance["pins"].items() if pin not in outputs]
    return cone, leaves


def mux_cells(netlist=NETLIST):
    instances = read_netlist(netlist)
    masters = {instance["master"] for instance in instances}
    cells = liberty_cells(masters)
    cone, leaves = mux_cone(instances, cells)
    return [instance for instance in instances if instance["name"] in cone], cone, leaves


# ---------------------------------------------------------------
# Node names
# ---------------------------------------------------------------
def node_names(leaves):
    nodes = {"TM": "TM", "CLK": "CLK", "CLK_CORE": "CLK_CORE"}
    registers = {}
    if leaves["CLK"] - {"TM", "CLK"}:
        sys.exit("test_mux_spice: the clock leg depends on more than TM and CLK")
    for name, pin, core, port, core_port in BITS:
        nodes[pin] = port
        nodes[core] = core_port
        for net in sorted(leaves[name] - {"TM", pin}):
            if net in nodes and net not in registers:
                sys.exit(f"test_mux_spice: {core} depends on the pin {net}")
            registers.setdefault(net, []).append(name)
    for net, names in registers.items():
        nodes[net] = f"T_{names[0]}"
    return nodes, registers


def node(net, nodes):
    if net in nodes:
        return nodes[net]
    return "n" + re.sub(r"\W+", "_", net).strip("_")


# ---------------------------------------------------------------
# Deck
# ---------------------------------------------------------------
def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 78:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    return lines + [line]


def deck(netlist=NETLIST):
    instances, cone, leaves = mux_cells(netlist)
    nodes, registers = node_names(leaves)
    ports = spice_ports({instance["master"] for instance in instances})
    open_ports = [f"T_{name}" for names in registers.values() for name in names[1:]]

    lines = [RULE, "* test_mux.spice: mapped test mux, generated by flow/test_mux_spice.py", RULE,
             "* Typed out from the mux cells of the Yosys netlist of ninecell_test (make synth).",
             "* The bench includes the kit's sky130_fd_sc_hd cells."]
    for net, names in registers.items():
        if len(names) > 1:
            lines.append(f"* The engine drives {names[0]} to {names[-1]} from one register ({net.lstrip(chr(92))}),")
            lines.append(f"* so only T_{names[0]} is connected inside.")
    if any(not (leaves[bit[0]] - {"TM", bit[1]}) for bit in BITS):
        sys.exit("test_mux_spice: a mux bit has no engine register")
    lines += [""] + wrap(subckt_ports(), ".subckt test_mux")

    shared = [instance for instance in instances if len(cone[instance["name"]]) > 1]
    rows = [("Shared select and engine gates", shared)]
    for label, bits in GROUPS:
        members = []
        for bit in bits:
            members += [instance for instance in instances if cone[instance["name"]] == {bit[0]}]
        rows.append((label, members))

    for label, members in rows:
        if not members:
            continue
        table = []
        for instance in members:
            connections = []
            for port in ports[instance["master"]]:
                if port in SUPPLIES:
                    connections.append(SUPPLIES[port])
                else:
                    connections.append(node(instance["pins"][port], nodes))
            table.append(["X" + re.sub(r"\W+", "_", instance["name"])] + connections + [instance["master"]])
        width = max(len(row) for row in table)
        table = [row[:-1] + [""] * (width - len(row)) + row[-1:] for row in table]
        columns = [max(len(row[i]) for row in table) for i in range(width)]
        lines += ["", f"* {label}"]
        for row in table:
            lines.append(" ".join(row[i].ljust(columns[i]) for i in range(width)).rstrip())
    lines += ["", "* Engine clock tree root, the load that the tree adds to the clock leg",
              f"Xclock_root CLK_CORE VSS VSS VDD VDD nclock_root {CLOCK_ROOT}"]
    lines += ["", ".ends test_mux"]
    return "\n".join(lines) + "\n", open_ports


def main():
    parser = argparse.ArgumentParser(description="Type out spice/test_mux.spice from the mapped netlist")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("-o", "--output", default=OUTPUT)
    args = parser.parse_args()
    if not os.path.exists(args.netlist):
        sys.exit(f"test_mux_spice: {args.netlist} is missing (make synth)")
    text, _ = deck(args.netlist)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
