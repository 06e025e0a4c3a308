#!/usr/bin/env python3
# ---------------------------------------------------------------
# engine_spice.py: types out the routed March C- engine
# ---------------------------------------------------------------
import argparse
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
NETLIST = os.path.join(ROOT, "build/flow/results/sky130hd/march_cm/base/6_final.v")
OUTPUT = os.path.join(ROOT, "spice/march_cm_mapped.spice")
CONFIGURATION = os.path.join(ROOT, "signoff/ninecell.toml")
ENGINE_BENCHES = ("standby", "march_cm")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = os.path.join(KIT, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_SPICE = os.path.join(KIT, "spice/sky130_fd_sc_hd.spice")
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
RULE = "* " + "-" * 63

# Subcircuit ports, buses split bit by bit
PORTS = (["CLK", "RST_N"] + [f"Q[{bit}]" for bit in range(16)]
         + ["T_CEN", "T_WEN"] + [f"T_A[{bit}]" for bit in range(4)] + ["T_D", "BIST_DONE", "BIST_PASS"]
         + [f"BIST_FAIL_ADDR[{bit}]" for bit in range(4)] + ["VDD", "VSS"])


class NetlistError(Exception):
    pass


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
        raise NetlistError(f"no Liberty view of {', '.join(sorted(missing))}")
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
        raise NetlistError(f"no SPICE view of {', '.join(sorted(missing))}")
    return ports


# ---------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------
def net_name(text):
    return re.sub(r"\s+\[", "[", text.strip()).rstrip()


def read_netlist(path):
    """Instances of kit cells with their pin connections. Any statement
    other than a declaration or a kit cell stops the run."""
    with open(path) as handle:
        text = re.sub(r"\(\*.*?\*\)", "", handle.read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(r"\bmodule\s+march_cm\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if body is None:
        raise NetlistError(f"no module march_cm in {path}")

    instances = []
    for statement in body.group(2).split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        found = re.match(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*)\)$", statement, flags=re.S)
        if found is None:
            raise NetlistError(f"unread statement in {path}: {' '.join(statement.split())[:80]}")
        master, name, connections = found.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            if net.strip():
                pins[pin] = net_name(net)
        instances.append({"name": name.strip(), "master": master, "pins": pins})
    if not instances:
        raise NetlistError(f"no kit cell in {path}")
    return instances


# ---------------------------------------------------------------
# Node names
# ---------------------------------------------------------------
def port_node(port):
    return re.sub(r"\[(\d+)\]", r"\1", port)


def node(net):
    if net in PORTS:
        return port_node(net)
    return "n" + re.sub(r"\W+", "_", net.lstrip("\\")).strip("_")


def instance_name(name):
    return "X" + re.sub(r"\W+", "_", name.lstrip("\\")).strip("_")


# ---------------------------------------------------------------
# Deck
# ---------------------------------------------------------------
def group(instance, cells):
    if cells[instance["master"]]["sequential"]:
        return "Registers"
    if instance["master"].startswith("sky130_fd_sc_hd__clkbuf") and instance["name"].startswith("clkbuf_"):
        return "Clock tree"
    return "Logic and buffers"


def rows(instances, cells, ports):
    """Instance lines, in columns among the instances of one cell."""
    lines = []
    for master in sorted({instance["master"] for instance in instances}):
        lines += master_rows([i for i in instances if i["master"] == master], cells, ports)
    return lines


def master_rows(instances, cells, ports):
    table = []
    for instance in instances:
        connections = []
        for port in ports[instance["master"]]:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
            elif port in instance["pins"]:
                connections.append(node(instance["pins"][port]))
            elif port in cells[instance["master"]]["outputs"]:
                connections.append(node(f"{instance['name']}_{port}_open"))
            else:
                raise NetlistError(f"input {port} of {instance['name']} is not connected")
        table.append([instance_name(instance["name"])] + connections + [instance["master"]])
    columns = [max(len(row[i]) for row in table) for i in range(len(table[0]))]
    return [" ".join(word.ljust(width) for word, width in zip(row, columns)).rstrip() for row in table]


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
    instances = read_netlist(netlist)
    masters = {instance["master"] for instance in instances}
    cells = liberty_cells(masters)
    ports = spice_ports(masters)

    driven = {instance["pins"].get(pin) for instance in instances for pin in cells[instance["master"]]["outputs"]}
    used = {net for instance in instances for net in instance["pins"].values()}
    missing = [port for port in PORTS if port not in ("VDD", "VSS") and port not in used]
    if missing:
        raise NetlistError(f"ports {', '.join(missing)} reach no cell")
    undriven = sorted(net for net in used - driven if net not in PORTS)
    if undriven:
        raise NetlistError(f"nets {', '.join(undriven[:5])} have no driver")

    lines = [RULE, "* march_cm_mapped.spice: routed March C- engine, generated by flow/engine_spice.py", RULE,
             f"* Typed out from the routed netlist of march_cm (make flow), {len(instances)} kit cells.",
             "* The bench includes the kit's sky130_fd_sc_hd cells.", ""]
    lines += wrap([port_node(port) for port in PORTS], ".subckt march_cm_mapped")
    for label in ("Registers", "Clock tree", "Logic and buffers"):
        members = [instance for instance in instances if group(instance, cells) == label]
        if members:
            lines += ["", f"* {label}"] + rows(members, cells, ports)
    lines += ["", ".ends march_cm_mapped"]
    return "\n".join(lines) + "\n", sorted(masters)


# ---------------------------------------------------------------
# Sign-off configuration
# ---------------------------------------------------------------
def check_configuration(masters, path=CONFIGURATION):
    """Every kit cell of the engine must be simulated from the kit's layout,
    extracted, and listed by each bench that includes the engine. A kit cell
    with no entry would quietly fall back to the kit's schematic."""
    with open(path, "rb") as handle:
        configuration = tomllib.load(handle)
    entries = {entry.get("name"): entry for entry in configuration.get("cell", [])}
    plain = [master for master in masters if entries.get(master, {}).get("parasitics") != "c"]
    if plain:
        raise NetlistError(f"{', '.join(plain)} have no [[cell]] entry with parasitics = \"c\" in {path}")
    benches = {entry.get("name"): entry for entry in configuration.get("bench", [])}
    for name in ENGINE_BENCHES:
        listed = set(benches.get(name, {}).get("cell", []))
        if listed != set(masters):
            raise NetlistError(f"bench {name} of {path} lists other cells than the engine's")


def main():
    parser = argparse.ArgumentParser(description="Type out spice/march_cm_mapped.spice from the routed netlist")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("-o", "--output", default=OUTPUT)
    parser.add_argument("--masters", action="store_true", help="list the kit cells used")
    args = parser.parse_args()
    if not os.path.exists(args.netlist):
        sys.exit(f"engine_spice: {args.netlist} is missing (make flow)")
    try:
        text, masters = deck(args.netlist)
        if args.masters:
            print("\n".join(masters))
            return
        check_configuration(masters)
    except NetlistError as error:
        sys.exit(f"engine_spice: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
