# --------------------------------------------------------------------------------------------------
# headroom_post.py: least saturation margin of the boosted path (R2)
# --------------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as printed by headroom.sp -------------------------------------------------------------------
POINTS   = 5            # extra tail current 0, 5, .. 20 uA
OFF_ID   = 10e-9        # A, a device below this is off and left out
IDLE_ID  = 0.2e-6       # A, a pair below this is the idle one
GROUPS   = {"n": ("xin.xmn1", "xin.xmn2", "xin.xmtn", "xin.xmpl1", "xin.xmpl2", "xin.xmpc1",
                  "xin.xmpc2", "xout.xmfcn"),
            "p": ("xin.xmp1", "xin.xmp2", "xin.xmtp", "xout.xmfcp")}
ROW      = re.compile(r"^@m\.xcore\.(\S+)\.msky130_fd_pr__[np]fet_g5v0d10v5\[(vds|vdsat|id)\] = (\S+)$")


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    points, current = [], None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("iextra ="):
            current = {"iextra": measure.read_value(line, "iextra"), "devices": {}}
            points.append(current)
        elif (match := ROW.match(line)) and current is not None:
            current["devices"].setdefault(match[1], {})[match[2]] = float(match[3])
    if len(points) != POINTS:
        raise measure.MeasureError(f"expected {POINTS} points of the tail sweep, found {len(points)}")
    least = None
    for point in points:
        margins, devices = {}, point["devices"]
        for pair, members in GROUPS.items():
            if any(member not in devices or "id" not in devices[member] for member in members[:2]):
                raise measure.MeasureError(f"the readings of the {pair} pair are missing")
            if sum(abs(devices[member]["id"]) for member in members[:2]) < IDLE_ID:
                for member in members:
                    devices.pop(member, None)
        for name, values in devices.items():
            if name.startswith("xsel."):
                continue
            if set(values) != {"vds", "vdsat", "id"}:
                raise measure.MeasureError(f"{name}: incomplete readings {sorted(values)}")
            if abs(values["id"]) > OFF_ID:
                margins[name] = abs(values["vds"]) - abs(values["vdsat"])
        if not margins:
            raise measure.MeasureError("no device of the path carries current")
        name = min(margins, key=margins.get)
        tag = f"{point['iextra'] * 1e6:.0f}ua"
        print(f"margin_{tag}_mv = {margins[name] * 1e3:.1f}")
        print(f"# least at {tag}: {name}")
        if least is None or margins[name] < least[0]:
            least = (margins[name], name, tag)
    print(f"# least of all: {least[1]} at {least[2]} extra")
    print(f"margin_mv = {least[0] * 1e3:.1f}")


if __name__ == "__main__":
    post.run("headroom", figures)
