"""Write the sequencer's synthesised gate netlist as a SPICE subcircuit on the kit's standard cells.

Usage: python3 flow/netlist_to_spice.py NETLIST.v CELLS.spice SUBCKT > OUT.spice

NETLIST.v is Yosys's flat gate netlist of reetia_seq (the flow's synthesis, `make netlist`); CELLS.spice is the kit's
sg13g2_stdcell SPICE, read only for each cell's pin order. The subcircuit's pins are vdd vss and the module's ports in
their declared order; every instance becomes one call of its kit cell, with VDD and VSS on vdd and vss. Stops with an
error on anything it does not know (a cell that the kit's SPICE lacks, a constant, a pin left out).
"""
import re
import sys


def fail(msg):
    sys.exit(f"netlist_to_spice: {msg}")


def pin_orders(cells_spice):
    orders = {}
    with open(cells_spice) as f:
        for line in f:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def net_name(ident, ports):
    """A Verilog net (plain, escaped or one bit of a bus) as a SPICE node name."""
    ident = ident.strip().lstrip("\\").strip()
    if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ]+", ident):
        fail(f"constant {ident} in the netlist (the flow ties constants with tie cells)")
    node = re.sub(r"[^A-Za-z0-9_]", "_", ident)
    return node if ident in ports else "n" + node


def main():
    if len(sys.argv) != 4:
        fail("usage: netlist_to_spice.py NETLIST.v CELLS.spice SUBCKT")
    netlist, cells_spice, subckt = sys.argv[1:]
    orders = pin_orders(cells_spice)
    src = open(netlist).read()
    src = re.sub(r"\(\*.*?\*\)", " ", src, flags=re.S)          # attributes
    src = re.sub(r"/\*.*?\*/", " ", src, flags=re.S)            # block comments
    src = re.sub(r"//[^\n]*", " ", src)                          # line comments
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", src, flags=re.S)
    if len(modules) != 1:
        fail(f"{len(modules)} modules in {netlist}; the flow's netlist is flat (one)")
    name, port_list, body = modules[0]
    ports = [p.strip().lstrip("\\").strip() for p in port_list.split(",")]
    statements = [s.strip() for s in body.split(";") if s.strip()]

    alias = {}  # assign a = b: both ends one node

    def node(ident):
        n = net_name(ident, ports)
        while n in alias:
            n = alias[n]
        return n

    lines = []
    for st in statements:
        head = st.split()[0]
        if head in ("input", "output", "wire", "inout"):
            if head == "inout":
                fail(f"inout port in {st}")
            continue
        if head == "assign":
            m = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", st, flags=re.S)
            if not m:
                fail(f"unread statement: {st}")
            a, b = node(m.group(1)), node(m.group(2))
            if a == b:
                continue
            if a in ports and b in ports:
                fail(f"two ports joined by {st}: a subcircuit can't short its pins")
            if b in ports:  # the node keeps the port's name
                a, b = b, a
            alias[b] = a
            continue
        m = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", st, flags=re.S)
        if not m:
            fail(f"unread statement: {st}")
        cell, inst, conns = m.group(1), m.group(2).lstrip("\\"), m.group(3)
        if cell not in orders:
            fail(f"cell {cell} (instance {inst}) is not in {cells_spice}")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", conns.strip(), flags=re.S))
        lines.append((cell, inst, pins))

    out = []
    for cell, inst, pins in lines:
        nodes = []
        for pin in orders[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
            else:
                fail(f"pin {pin} of {inst} ({cell}) is not connected")
        extra = set(pins) - set(orders[cell])
        if extra:
            fail(f"{inst} ({cell}) connects pins the kit's cell lacks: {sorted(extra)}")
        inst_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        out.append(f"{inst_name} {' '.join(nodes)} {cell}")

    counts = {}
    for cell, _, _ in lines:
        counts[cell] = counts.get(cell, 0) + 1
    print(f"* {subckt}: the gate netlist of {name}, written by flow/netlist_to_spice.py from the flow's synthesis")
    print(f"* (`make netlist`); generated, not edited. {len(lines)} kit cells:")
    for c, n in sorted(counts.items()):
        print(f"*   {n} {c}")
    print(f"* Pins: vdd vss {' '.join(ports)}")
    print(f".subckt {subckt} vdd vss {' '.join(ports)}")
    print("\n".join(out))
    print(f".ends {subckt}")


if __name__ == "__main__":
    main()
