# --------------------------------------------------------------------------------------------------
# nodes.py: the core's high-impedance nodes, found in the cells, and copies with swept capacitance
# --------------------------------------------------------------------------------------------------
# Finding R10: each node gets 0, 25 and 50 % of its own capacitance, to vss, in the block that
# holds it. A node is named by its block and its net there; its flattened name is found in the
# loop bench's wiring (Xcore sapdrive_core, Xtrim sapdrive_trim at the top).
import re
import shutil
from pathlib import Path

from .measure import MeasureError

# ---- the nodes: (label, block, net in that block) ------------------------------------------------
NODES = (
    ("gp",   "sapdrive_select", "gp"),      # gate of MOP1, floor replica MRP
    ("gn",   "sapdrive_select", "gn"),      # gate of MON1, floor replica MRN
    ("gpw",  "sapdrive_select", "gpw"),     # gate of MOP2 and the boost replicas
    ("gnw",  "sapdrive_select", "gnw"),     # gate of MON2 and the boost replicas
    ("r",    "sapdrive_select", "r"),       # splitter node of the floor paths
    ("hb",   "sapdrive_select", "hb"),      # splitter bias, MKP's gate
    ("lb",   "sapdrive_select", "lb"),      # splitter bias, MKN's gate
    ("na",   "sapdrive_input",  "na"),      # summing node A
    ("nb",   "sapdrive_input",  "nb"),      # summing node B
    ("pb",   "sapdrive_input",  "pb"),      # pull-up reference of the selectors
    ("xa",   "sapdrive_input",  "xa"),      # N pair load A (trim sinks here)
    ("xb",   "sapdrive_input",  "xb"),      # N pair load B (trim sinks here)
    ("ibn",  "sapdrive_input",  "ibn"),     # N tail, boost input
    ("ibp",  "sapdrive_input",  "ibp"),     # P tail, boost input
)

# the loop bench's top: instance, block, nets in port order
TOP = (
    ("xcore", "sapdrive_core", "vdd vss ibias inp fb out en vbt trima trimb".split()),
    ("xtrim", "sapdrive_trim", "vdd vss vbt t4 t3 t2 t1 t0 trima trimb".split()),
)


# ---- reading subcircuits -------------------------------------------------------------------------
def logical_lines(text):
    """SPICE lines with continuations joined, comments ($ and *) dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subckts(text):
    """{name: (ports, [(instance, block, nets)], {nets on any line})} of every .subckt."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [], set(words[2:]))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xmcrlvib":
            nodes = [w for w in words[1:] if "=" not in w]
            if words[0][0] == "x":
                found[current][1].append((words[0], nodes[-1], nodes[:-1]))
                found[current][2].update(nodes[:-1])
            else:
                found[current][2].update(nodes[:2])
    return found


# ---- flattened names -----------------------------------------------------------------------------
def flat_name(cells, block, net):
    """ngspice's flattened name of net in block, in the loop bench's wiring; exactly one
    instance of block must exist."""
    found = []                                 # (path, block, nets at the instance, parent)

    def walk(path, name, nets, parent):
        found.append((path, name, nets, parent))
        here = len(found) - 1
        for inst, child, child_nets in cells.get(name, ((), (), ()))[1]:
            walk(path + [inst], child, child_nets, here)

    for inst, name, nets in TOP:
        walk([inst], name, nets, None)
    hits = [i for i, f in enumerate(found) if f[1] == block]
    if len(hits) != 1:
        raise MeasureError(f"{block}: {len(hits)} instances in the loop bench's wiring, not one")
    if net not in cells[block][2]:
        raise MeasureError(f"{block} has no net {net}")
    at = hits[0]
    while at is not None:
        path, name, nets, parent = found[at]
        ports = cells[name][0]
        if net not in ports:
            return ".".join(path + [net])
        if len(nets) != len(ports):
            raise MeasureError(f"{'.'.join(path)}: {len(nets)} nets, {name} has {len(ports)} ports")
        net, at = nets[ports.index(net)], parent
    return net                                 # a net of the bench's top


# ---- copies of the cells with added capacitance --------------------------------------------------
def write_copies(source, target, added):
    """Copy every cells/*.spice into target; added = {label: farads} puts one capacitor
    Csweep_<label> from the node to vss before its block's .ends."""
    target.mkdir(parents=True, exist_ok=True)
    for old in target.glob("*.spice"):
        old.unlink()
    for cell in sorted(source.glob("*.spice")):
        shutil.copyfile(cell, target / cell.name)
    byblock = {}
    for label, block, net in NODES:
        if added.get(label, 0.0) > 0.0:
            byblock.setdefault(block, []).append(
                f"Csweep_{label:<4} {net:<4} vss  {added[label] * 1e15:.3f}f  $ R10 sweep")
    for block, caps in byblock.items():
        path = target / f"{block}.spice"
        text = path.read_text()
        ports, _, nets = subckts(text)[block]
        if "vss" not in ports:
            raise MeasureError(f"{block} has no port vss")
        end = re.compile(r"^\.ends\b.*$", re.IGNORECASE | re.MULTILINE)
        ends = [m for m in end.finditer(text)]
        if len(ends) != 1:
            raise MeasureError(f"{path}: {len(ends)} .ends lines, expected one")
        at = ends[0].start()
        path.write_text(text[:at] + "\n".join(caps) + "\n" + text[at:])
