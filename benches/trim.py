# --------------------------------------------------------------------------------------------------
# trim.py: command bench, trim search and residual on one sample
# --------------------------------------------------------------------------------------------------
# One ngspice process (one mismatch draw), DC ops, no load C (R7): 32 codes at 27 C (search), -40
# and 85 C (residual), 0.3 and 2.7 V (ends). Any bad reading voids the run: exit 1, no figure.

from __future__ import annotations

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapdrive import ngspice  # noqa: E402
from sapdrive.measure import MeasureError  # noqa: E402
from sapdrive.ngspice import check_temperatures, once, signoff_inputs  # noqa: E402
from sapdrive.trim import TrimError, search  # noqa: E402

# ---- conditions and bounds -----------------------------------------------------------------------
BITS            = 5
CODES           = range(1 << BITS)
MID_CODE        = 1 << (BITS - 1)       # code 16: no differential trim current
T_TRIM          = 27.0                  # C
V_MID, V_LOW, V_HIGH = 1.65, 0.3, 2.7   # V
# (label, temperature C, input V): the trim condition first, in the deck's order
CONDITIONS = (
    ("t27_v165",   T_TRIM,  V_MID),
    ("tm40_v165",  -40.0,   V_MID),
    ("t85_v165",   85.0,    V_MID),
    ("t27_v030",   T_TRIM,  V_LOW),
    ("t27_v270",   T_TRIM,  V_HIGH),
)
RAIL_GAP        = 0.3                   # V, gp and gn off their rails: the loop at rest
MAX_READING     = 0.25                  # V, catches only a stuck pin (ends reach ~110 mV)
MIN_VBN_SHIFT   = 1e-3                  # V, the bias diode must move between temperatures



# ---- the deck ------------------------------------------------------------------------------------
def reading_name(label: str, code: int, what: str = "off") -> str:
    return f"{what}_{label}_c{code:02d}"


def deck(header: Path, netlist: Path, macro: Path) -> tuple[str, list[float]]:
    """The deck text and the temperature of each operating point, in order."""
    lines = [
        "* trim: offset readings of sapdrive, all codes, for the trim search and residual",
        f".include {header}",
        f".include {netlist}",
        f".include {macro}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "* the bench bias: 1 uA into ibias, with compliance up to vdd",
        "Bib vdd ibias I=1u*(1-exp(-max(v(vdd)-v(ibias),0)/0.05))",
        "Ven en 0 {vdd}",
        "* trim code pins, t4 the MSB; set to 0 or vdd by alter below",
        "Vt4 t4 0 0",
        "Vt3 t3 0 0",
        "Vt2 t2 0 0",
        "Vt1 t1 0 0",
        "Vt0 t0 0 0",
        f"Vinp inp 0 {V_MID}",
        "* unity feedback (fb joined to out inside sapdrive), no load capacitor (R7)",
        "Xdut vdd vss ibias inp out en t4 t3 t2 t1 t0 sapdrive",
        ".option reltol=1e-4",
        ".control",
        f"option temp={T_TRIM:g}",
        "op",
        "let vd = v(vdd)",
        "print vd",
        "* a control variable, not a vector: it outlives 'destroy all'",
        "set vdval = $&vd",
    ]
    temps = [T_TRIM]
    for label, temp, vin in CONDITIONS:
        lines += [
            f"* condition {label}: {temp:g} C, inp {vin:g} V",
            f"option temp={temp:g}",
            f"alter vinp dc = {vin:g}",
        ]
        for code in CODES:
            for bit in range(BITS - 1, -1, -1):
                level = "$vdval" if (code >> bit) & 1 else "0"
                lines.append(f"alter vt{bit} dc = {level}")
            lines.append("op")
            temps.append(temp)
            # the reading, and the floor-held gates that show the loop is at rest
            for what, expr in (("off", "v(out) - v(inp)"), ("gp", "v(xdut.xcore.gp)"),
                               ("gn", "v(xdut.xcore.gn)")):
                name = reading_name(label, code, what)
                lines += [f"let {name} = {expr}", f"print {name}"]
            if code == 0:
                # temperature witness: the bias diode (1 uA) at this condition
                lines += [f"let vbn_{label} = v(xdut.xcore.vbn)", f"print vbn_{label}"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), temps


# ---- run and figures -----------------------------------------------------------------------------
def run() -> dict:
    run_dir, header, netlist, vdd = signoff_inputs()
    macro = (Path.cwd() / "cells" / "sapdrive.spice").resolve()
    if not macro.is_file():
        raise MeasureError(f"{macro}: no such file")

    text, temps = deck(header, netlist, macro)
    t0 = time.monotonic()
    log_text = ngspice.run(run_dir, "trim", text)
    elapsed = time.monotonic() - t0
    check_temperatures(log_text, temps)

    vd = once(log_text, "vd")
    if abs(vd - vdd) > 1e-9 * max(1.0, vdd):
        raise MeasureError(f"the deck's supply is {vd} V, SIGNOFF_VDD is {vdd} V")

    vbn = {label: once(log_text, f"vbn_{label}") for label, _, _ in CONDITIONS}
    cold, mid, hot = vbn["tm40_v165"], vbn["t27_v165"], vbn["t85_v165"]
    if min(abs(cold - mid), abs(hot - mid), abs(hot - cold)) < MIN_VBN_SHIFT:
        raise MeasureError(
            f"vbn is {cold:.6f}, {mid:.6f}, {hot:.6f} V at -40, 27, 85 C: the temperature "
            f"change did not reach the models"
        )

    off: dict[str, dict[int, float]] = {}
    for label, _, _ in CONDITIONS:
        off[label] = {}
        for code in CODES:
            name = reading_name(label, code)
            value = once(log_text, name)
            if abs(value) > MAX_READING:
                raise MeasureError(
                    f"{name} = {1e3 * value:+.3f} mV is beyond +-{1e3 * MAX_READING:g} mV: "
                    f"the loop does not track its input"
                )
            for gate in ("gp", "gn"):
                gname = reading_name(label, code, gate)
                vg = once(log_text, gname)
                if not RAIL_GAP <= vg <= vd - RAIL_GAP:
                    raise MeasureError(
                        f"{gname} = {vg:.4f} V is within {RAIL_GAP} V of a rail: the loop "
                        f"is not at rest, so {name} is void"
                    )
            off[label][code] = value

    at_trim = off["t27_v165"]

    def read(code: int) -> float:
        if code not in at_trim:
            raise MeasureError(f"no reading at code {code}")
        return at_trim[code]

    trim = search(read, bits=BITS)
    code = trim.code
    residual = max(abs(off[label][code]) for label in ("tm40_v165", "t27_v165", "t85_v165"))
    steps = [abs(at_trim[c + 1] - at_trim[c]) for c in range(len(CODES) - 1)]
    figures = {
        "pretrim_mv": 1e3 * at_trim[MID_CODE],
        "residual_mv": 1e3 * residual,
        "post_low_mv": 1e3 * off["t27_v030"][code],
        "post_high_mv": 1e3 * off["t27_v270"][code],
        "trim_code": code,
        "trim_step_mv": 1e3 * sum(steps) / len(steps),
        "trim_offset_mv": 1e3 * trim.offset,
        "trim_cold_mv": 1e3 * off["tm40_v165"][code],
        "trim_hot_mv": 1e3 * off["t85_v165"][code],
        "trim_polarity": trim.polarity,
        "trim_reads": len(trim.readings),
    }
    # the run time goes to stderr: stdout holds only figures that a rerun repeats
    print(f"trim: ngspice took {elapsed:.1f} s for {len(temps)} operating points",
          file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def main() -> int:
    try:
        figures = run()
    except (MeasureError, TrimError, OSError, ValueError) as exc:
        print(f"trim: no figures: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
