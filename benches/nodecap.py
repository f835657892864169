# --------------------------------------------------------------------------------------------------
# nodecap.py: command bench, each high-impedance node's own capacitance at the operating point
# --------------------------------------------------------------------------------------------------
# The loop bench's rest point (fb on out, inp vout, code 16). Pass 1: op, and every circuit node
# from ngspice. Pass 2: every node held to ground by 1 F (open at DC, so the point stays); for
# each swept node its hold is lifted and 1 A AC injected: Y = G + jwC with all neighbours held,
# so C = Im(1 / v) / w. Wire loads and junctions count, device-internal nodes (#) are left free.
# Any bad reading voids the run: exit 1, no figure.
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapdrive import nodes  # noqa: E402
from sapdrive.measure import MeasureError, check_log, read_value  # noqa: E402

# ---- conditions and bounds -----------------------------------------------------------------------
V_OUT           = 1.65      # V, the loop bench's mid level
C_LOAD          = "150p"    # the pin's load (held anyway)
F_MEAS          = 1e6       # Hz; quasi-static devices: any frequency gives the same C
C_HOLD          = 1.0       # F, an AC short to ground
OUT_INP_MAX     = 20e-3     # V, the pin follows the input
RAIL_GAP        = 0.2       # V, gp and gn off both rails: the loop at rest
C_MIN, C_MAX    = 1e-16, 1e-11   # F, a reading outside is garbled
NGSPICE_TIMEOUT = 300       # s

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


# ---- decks ---------------------------------------------------------------------------------------
def top(header, netlist):
    return [
        "* nodecap: the loop bench's rest point, fb joined to out",
        f".include {header}",
        f".include {netlist}",
        f".param vout={V_OUT}",
        "Vdd    vdd   0      {vdd}",
        "Vss    vss   0      0",
        "Bib    vdd   ibias  I=1u*(1-exp(-max(v(vdd)-v(ibias),0)/0.05))   $ 1 uA, to vdd",
        "Ven    en    0      {vdd}",
        "Vt4    t4    0      {vdd}                                           $ code 16",
        "Vt3    t3    0      0",
        "Vt2    t2    0      0",
        "Vt1    t1    0      0",
        "Vt0    t0    0      0",
        "Vin    inp   0      {vout}",
        "Xcore  vdd vss ibias inp out out en vbt trima trimb  sapdrive_core",
        "Xtrim  vdd vss vbt t4 t3 t2 t1 t0 trima trimb       sapdrive_trim",
        f"Cl     out   0      {C_LOAD}",
    ]


def pass1(header, netlist, swept):
    lines = top(header, netlist) + [
        ".control", "set filetype=ascii", "op", "write nodecap_op.raw",
        "let op_out_inp = v(out) - v(inp)", "print op_out_inp",
        "let op_vdd = v(vdd)", "print op_vdd",
    ]
    for label, name in swept:
        lines += [f"let op_{label} = v({name})", f"print op_{label}"]
    return "\n".join(lines + [".endc", ".end", ""])


def pass2(header, netlist, held, swept):
    lines = top(header, netlist)
    lines += [f"Ch{i:<4} {name:<24} 0  {C_HOLD:g}" for i, name in enumerate(held)]
    lines += [f"Ii_{label:<4} 0  {name:<24} DC 0 AC 1" for label, name in swept]
    lines += [".control", "op"]
    for label, name in swept:
        hold = f"ch{held.index(name)}"
        lines += [
            f"alter {hold} = 1e-24",
            f"ac lin 1 {F_MEAS:g} {F_MEAS:g}",
            f"let c_{label} = imag(1 / v({name})) / (2 * pi * {F_MEAS:g})",
            f"print c_{label}",
            f"alter {hold} = {C_HOLD:g}",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


# ---- running ngspice -----------------------------------------------------------------------------
def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "wb") as log:
        try:
            proc = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"],
                                  cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran over {NGSPICE_TIMEOUT} s; see {log_path}") from None
    text = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        raise MeasureError(f"ngspice exited with {proc.returncode}; see {log_path}")
    check_log(text)
    return text


def circuit_nodes(raw):
    """The node voltages of an ascii raw file, device-internal (#) nodes left out."""
    names, listing = [], False
    for line in raw.read_text(errors="replace").splitlines():
        if line.startswith("Variables:"):
            listing = True
        elif line.startswith("Values:"):
            break
        elif listing:
            words = line.split()
            if len(words) >= 3 and words[2] == "voltage":
                m = re.fullmatch(r"v\((.+)\)", words[1])
                if m and "#" not in m[1]:
                    names.append(m[1])
    if not names:
        raise MeasureError(f"{raw}: no node voltages")
    return names


# ---- the bench -----------------------------------------------------------------------------------
def env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"environment variable {name} is not set; run through signoff")
    return value


def run():
    folder = Path(env("SIGNOFF_DIR")).resolve()
    header = Path(env("SIGNOFF_HEADER")).resolve()
    netlist = Path(env("SIGNOFF_NETLIST")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = nodes.subckts(netlist.read_text(errors="replace"))
    swept = [(label, nodes.flat_name(cells, block, net)) for label, block, net in nodes.NODES]

    log = ngspice(folder, "nodecap_op", pass1(header, netlist, swept))
    if abs(read_value(log, "op_vdd") - vdd) > 1e-6:
        raise MeasureError(f"the deck ran at vdd {read_value(log, 'op_vdd')} V, not {vdd} V")
    error = read_value(log, "op_out_inp")
    if not abs(error) < OUT_INP_MAX:
        raise MeasureError(f"v(out) - v(inp) is {error * 1e3:+.2f} mV: the loop is not at rest")
    for label in ("gp", "gn"):
        v = read_value(log, f"op_{label}")
        if not RAIL_GAP <= v <= vdd - RAIL_GAP:
            raise MeasureError(f"v({label}) is {v:.3f} V: a railed gate, not the rest point")
    held = circuit_nodes(folder / "nodecap_op.raw")
    for label, name in swept:
        if name not in held:
            raise MeasureError(f"node {label} ({name}) is not among ngspice's nodes")

    log = ngspice(folder, "nodecap_ac", pass2(header, netlist, held, swept))
    for label, _ in swept:
        c = read_value(log, f"c_{label}")
        if not C_MIN < c < C_MAX:
            raise MeasureError(f"c_{label} = {c:g} F is outside {C_MIN:g}..{C_MAX:g} F")
        print(f"c_{label}_ff = {c * 1e15:.3f}")


if __name__ == "__main__":
    try:
        run()
    except MeasureError as error:
        print(f"nodecap: no figure: {error}")
        sys.exit(1)
