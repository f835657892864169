# --------------------------------------------------------------------------------------------------
# floor_post.py: rest currents of MOP1 and MON1, in uA
# --------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sapdrive import measure, post  # noqa: E402

# ---- as printed by floor.sp ----------------------------------------------------------------------
MOP1 = "@m.xdut.xcore.xp_out_gp_vdd_0p42_1.msky130_fd_pr__pfet_g5v0d10v5[id]"
MON1 = "@m.xdut.xcore.xn_out_gn_vss_0p42_1.msky130_fd_pr__nfet_g5v0d10v5[id]"


# ---- figures -------------------------------------------------------------------------------------
def figures(folder, log):
    ip = abs(measure.read_value(log, MOP1))
    i_n = abs(measure.read_value(log, MON1))
    print(f"ip_ua = {ip * 1e6:.4f}")
    print(f"in_ua = {i_n * 1e6:.4f}")


if __name__ == "__main__":
    post.run("floor", figures)
