# --------------------------------------------------------------------------------------------------
# sweep.py: block run of finding R10, swept capacitance on the core's high-impedance nodes
# --------------------------------------------------------------------------------------------------
# At each corner: the nodes' own capacitance (bench nodecap, unchanged cells), then copies of the
# cells with 0, 25 and 50 % of it added on every node at once, and settle and loop on each copy.
# Prints one table; exit 1 if any case gave no figure. Generated files stay in build/sweep/.
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sapdrive import blockrun, nodes  # noqa: E402

# ---- the cases -----------------------------------------------------------------------------------
CONFIG   = "signoff/sweep.toml"
CORNERS  = ("ff_cold", "ss_cold")
PERCENTS = (0, 25, 50)
CLOADS   = ("150p", "1n")
VOUTS    = ("0.3", "1.65", "2.7")
SETTLE_ROW = {"150p": "settle_150p", "1n": "settle_1n"}      # locked rows, by load
PM_ROW   = "phase_margin"
OVER_ROW = "overshoot_full"                                   # the project's row (R12)
OUT      = Path("build/sweep")


# ---- steps ---------------------------------------------------------------------------------------
def own_capacitance(corner):
    """{label: farads} at the corner, or the reason there is none."""
    nodes.write_copies(ROOT / "cells", ROOT / OUT / corner / "0", {})
    out = OUT / "runs" / f"{corner}_nodecap"
    runs, log = blockrun.sim(CONFIG, ["nodecap"], [corner], out, defines=[("case", f"{corner}/0")])
    figures = runs.get(("nodecap", corner, ()), {})
    caps = {label: figures.get(f"c_{label}_ff") for label, _, _ in nodes.NODES}
    if None in caps.values():
        return None, blockrun.reason(out, "nodecap", corner, (), log)
    return {label: c * 1e-15 for label, c in caps.items()}, None


def cases(corner, pct):
    """{(bench, cload, vout): figures or a reason} of one copy."""
    out = {}
    for bench, at in (("settle", [("cload", ",".join(CLOADS))]),
                      ("loop", [("cload", ",".join(CLOADS)), ("vout", ",".join(VOUTS))])):
        folder = OUT / "runs" / f"{corner}_{pct}_{bench}"
        runs, log = blockrun.sim(CONFIG, [bench], [corner], folder, at=at,
                                 defines=[("case", f"{corner}/{pct}")])
        for cload in CLOADS:
            for vout in (VOUTS if bench == "loop" else (None,)):
                params = (("cload", cload),) + ((("vout", vout),) if vout else ())
                figures = runs.get((bench, corner, params), {})
                want = "pm_deg" if bench == "loop" else "ts_us"
                out[(bench, cload, vout)] = (figures if want in figures else
                                             blockrun.reason(folder, bench, corner, params, log))
    return out


# ---- the table -----------------------------------------------------------------------------------
def cell(result, name, bounds):
    if isinstance(result, str):
        return "FAIL: no figure"
    return f"{result[name]:.2f} ({blockrun.judge(result[name], bounds)})"


def main():
    start = time.monotonic()
    pm = blockrun.limit(PM_ROW)
    over = blockrun.limit(OVER_ROW, ROOT / "signoff" / "sapdrive.toml")
    caps, rows, notes, failed = {}, [], [], 0
    for corner in CORNERS:
        caps[corner], why = own_capacitance(corner)
        if caps[corner] is None:
            failed += 1
            notes.append(f"{corner}: own capacitance not measured, no case run: {why}")
            rows += [f"| {p} | {corner} | {c} | FAIL: not run | FAIL: not run | "
                     + " | ".join("FAIL: not run" for _ in VOUTS) + " |"
                     for p in PERCENTS for c in CLOADS]
            continue
        for pct in PERCENTS:
            added = {label: pct / 100 * c for label, c in caps[corner].items()}
            nodes.write_copies(ROOT / "cells", ROOT / OUT / corner / str(pct), added)
            result = cases(corner, pct)
            for cload in CLOADS:
                ts = blockrun.limit(SETTLE_ROW[cload])
                settle = result[("settle", cload, None)]
                loops = [result[("loop", cload, v)] for v in VOUTS]
                for key, r in [(("settle", cload, None), settle)] + [
                        (("loop", cload, v), result[("loop", cload, v)]) for v in VOUTS]:
                    if isinstance(r, str):
                        failed += 1
                        notes.append(f"{pct} %, {corner}, {cload}, {key[0]}"
                                     + (f" at {key[2]} V" if key[2] else "") + f": {r}")
                rows.append(f"| {pct} | {corner} | {cload} | {cell(settle, 'ts_us', ts)} | "
                            f"{cell(settle, 'overshoot_mv', over)} | "
                            + " | ".join(cell(r, "pm_deg", pm) for r in loops) + " |")

    lines = ["Own capacitance of each node at the loop bench's rest point (1.65 V), fF:", "",
             "| node | block | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for label, block, net in nodes.NODES:
        lines.append(f"| {label} | {block} | " + " | ".join(
            f"{caps[c][label] * 1e15:.1f}" if caps[c] else "FAIL" for c in CORNERS) + " |")
    lines += ["", f"Settle and loop with the added capacitance on every node at once "
              f"(limits: ts {blockrun.bound_text(blockrun.limit('settle_150p'))} at 150 pF, "
              f"{blockrun.bound_text(blockrun.limit('settle_1n'))} at 1 nF; overshoot "
              f"{blockrun.bound_text(over)}; pm {blockrun.bound_text(pm)}):", "",
              "| pct | corner | cload | ts_us | overshoot_mv | "
              + " | ".join(f"pm_deg {v} V" for v in VOUTS) + " |",
              "|---|---|---|---|---|" + "---|" * len(VOUTS)] + rows
    if notes:
        lines += ["", "Cases with no figure:"] + [f"- {n}" for n in notes]
    lines += ["", f"sweep: {time.monotonic() - start:.0f} s; runs in {OUT}/runs"]
    text = "\n".join(lines)
    (ROOT / OUT / "table.md").write_text(text + "\n")
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
