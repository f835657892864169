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
# the extracted core's device names (layout/merge_units.py): MN1, MN2, MTN, MPL1, MPL2, MPC1, MPC2,
# the boost's outputs MBGU, MBND; MP1, MP2, MTP, MBGD, MBPU; the selector copies MSA, MWUA, MWDA,
# MSB, MWUB, MWDB are left out
GROUPS   = {"n": ("xn_ibn_inp_trima_10_2p5", "xn_ibn_fb_trimb_10_2p5", "xn_ibn_vbn_vss_1p5_4",
                  "xp_trima_trima_vdd_10_2", "xp_trimb_trimb_vdd_10_2", "xp_na_trima_vdd_10_2",
                  "xp_nb_trimb_vdd_10_2", "xn_ibn_xout_fu_vss_4_1",
                  "xn_ibn_xout_bd_vss_0p42_1"),
            "p": ("xp_ibp_inp_nb_7p5_5", "xp_ibp_fb_na_7p5_5", "xp_ibp_vbp_vdd_4_4",
                  "xp_ibp_xout_fd_vdd_4_1", "xp_ibp_xout_bu_vdd_0p42_1")}
SELECT   = ("xn_vss_na_xsel_r_10_2p5", "xn_gpw_na_vss_10_2p5", "xn_gnw_na_vss_7p25_2p5",
            "xp_vdd_pb_xsel_c_5_3", "xp_gpw_pb_vdd_7_3", "xp_gnw_pb_vdd_5_3")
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
            if name in SELECT:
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
