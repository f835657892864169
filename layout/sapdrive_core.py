# ==================================================================================================
# sapdrive_core.py: the drawn core (bias, input, select, output), written to build/gds
# ==================================================================================================
# Usage: python3 layout/sapdrive_core.py [OUT.gds]. Rows from the bottom (ROWS below), in stacks
# that share one tap ring (guard ring): the output N devices, the N pair and summing mirrors, the
# boost down and selector N devices; the P pair; the keep-alive and long N devices; the long P and
# bias P devices; the loads and selector P devices, the output P devices and the boost up; and at
# the top left the bias N and boost sense N devices, beside the four MIM capacitors. Each matched
# array has end dummies tied to its rail. Each row is routed over itself (layout/floorplan.py).
# Nets are the core's: the trim nodes xa, xb are the ports trima, trimb. Sizes:
# cells/sapdrive_*.spice; drawing rules: layout/draw.py.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Array, Group  # noqa: E402
from floorplan import Cap, build  # noqa: E402

PORTS = ["vdd", "vss", "ibias", "inp", "fb", "out", "en", "vbt", "trima", "trimb"]


# ---- pattern helpers -----------------------------------------------------------------------------
def alt(n, drain, src, first="d"):
    """n fingers of one device with alternating drain/source columns."""
    cols = [drain if (i % 2 == 0) == (first == "d") else src for i in range(n + 1)]
    return cols


def out_floor(nstrip, nf, rail, drain, rep_net):
    """nf fingers; the two middle fingers share the replica's drain column (rep_net)."""
    cols = [drain if i % 2 == 0 else rail for i in range(nf + 1)]
    mid = nf // 2
    assert mid % 2 == 0, "the middle column must be a drain"
    cols[mid] = rep_net
    return cols


# ---- output pull-down, floor and wide ------------------------------------------------------------
# MON1 150 + MRN 12 units of 0.42/1: 3 strips; two mirrored halves of 25 MON1 and 2 MRN fingers,
# MRN's inner fingers at the centre; the replica MBRN (md, 2 units) on the middle strip between.
mon1_half = ["vss", "gn", "vss"] + ["out", "vss"] * 12 + ["out"]       # from the centre out
mon1 = Array("n", 0.42, 1.0, 3, [
    (mon1_half[::-1], ["gn"] * 27),
    (["vss", "md", "vss"], ["gn"] * 2, (1, 1)),
    (mon1_half, ["gn"] * 27)], "MON1+MRN+MBRN", dummy="vss")
# MON2 40 + MDWN 5 units of 0.42/0.5: 5 strips x (4 + 1 + 4) fingers, MDWN in the middle.
mon2 = Array("n", 0.42, 0.5, 5, [
    (alt(4, "vss", "out"), ["gnw"] * 4),
    (["gnw", "vss"], ["gnw"]),
    (alt(4, "vss", "out"), ["gnw"] * 4)], "MON2+MDWN", dummy="vss")

# ---- output pull-up, floor and wide --------------------------------------------------------------
# MOP1 286 + MRP 26 units of 0.42/1: 13 strips; two mirrored halves of 11 MOP1 and 1 MRP fingers,
# MRP's at the centre; the replica MBRP (mu, 4 units) on the middle strip between them.
mop1_half = ["out" if i % 2 == 0 else "vdd" for i in range(12)] + ["gp"]   # from the edge in
mop1 = Array("p", 0.42, 1.0, 13, [
    (mop1_half, ["gp"] * 12),
    (["vdd", "mu", "vdd", "mu", "vdd"], ["gp"] * 4, (6, 1)),
    (mop1_half[::-1], ["gp"] * 12)], "MOP1+MRP+MBRP", dummy="vdd")
# MOP2 32 + MDWP 4 units of 0.42/0.5: 4 strips x (4 + 1 + 4) fingers, MDWP in the middle.
mop2 = Array("p", 0.42, 0.5, 4, [
    (alt(4, "vdd", "out"), ["gpw"] * 4),
    (["gpw", "vdd"], ["gpw"]),
    (alt(4, "vdd", "out"), ["gpw"] * 4)], "MOP2+MDWP", dummy="vdd")

# ---- boost diodes and their 40 x copies (issue 13) -----------------------------------------------
# MBPU (ibp) and MBQU (fu), 80 units each of 0.42/1, gate bu: 10 strips, two halves of
# A B A B (4 fingers each a half); the diode MBDU (2 units) on one strip at the centre.
bst_half = ["ibp", "vdd", "fu", "vdd", "ibp", "vdd", "fu", "vdd", "ibp"]
bup = Array("p", 0.42, 1.0, 10, [
    (bst_half, ["bu"] * 8),
    (["vdd", "bu", "vdd"], ["bu"] * 2, (4, 1)),
    (bst_half, ["bu"] * 8)], "MBPU/MBQU+MBDU", dummy="vdd")
# MBND (ibn) and MBOD (fd), gate bd, the diode MBDD: the NMOS mirror image.
bdn_half = ["ibn", "vss", "fd", "vss", "ibn", "vss", "fd", "vss", "ibn"]
bdn = Array("n", 0.42, 1.0, 10, [
    (bdn_half, ["bd"] * 8),
    (["vss", "bd", "vss"], ["bd"] * 2, (4, 1)),
    (bdn_half, ["bd"] * 8)], "MBND/MBOD+MBDD", dummy="vss")

# ---- boost sense mirrors -------------------------------------------------------------------------
# NMOS 1/4: MBXD (bd) and MBSU (mu diode) | MBCU (bu, source lu) and its cap MBLU (vbn) | MBXD.
sen = Array("n", 1.0, 4.0, 1, [
    (["bd", "vss", "mu"], ["mu", "mu"]),
    (["bu", "lu", "vss"], ["mu", "vbn"]),
    (["vss", "bd"], ["mu"])], "MBXD MBSU|MBCU MBLU|MBXD", dummy="vss")
# PMOS 2/4: MBXU (bu) and MBSD (md diode) | MBCD (bd, source ld) | MBXU.
sep = Array("p", 2.0, 4.0, 1, [
    (["bu", "vdd", "md"], ["md", "md"]),
    (["bd", "ld"], ["md"]),
    (["vdd", "bu"], ["md"])], "MBXU MBSD|MBCD|MBXU", dummy="vdd")

# ---- N input pair --------------------------------------------------------------------------------
# MN1 (inp, xa) and MN2 (fb, xb): 4 fingers of 10/2.5 each, A B B A A B B A on the common tail.
mn = Array("n", 10, 2.5, 1, [(["trima", "ibn", "trimb", "ibn", "trima", "ibn", "trimb", "ibn", "trima"],
                             ["inp", "fb", "fb", "inp", "inp", "fb", "fb", "inp"])],
           "MN1/MN2", dummy="vss")

# ---- P input pair (own well on ibp), MWDA --------------------------------------------------------
# MP1 (inp, nb) and MP2 (fb, na): 4 fingers of 7.5/5 each, A B B A A B B A.
mp = Array("p", 7.5, 5.0, 1, [(["nb", "ibp", "na", "ibp", "nb", "ibp", "na", "ibp", "nb"],
                               ["inp", "fb", "fb", "inp", "inp", "fb", "fb", "inp"])],
           "MP1/MP2", dummy="ibp")
mwda = Array("n", 7.25, 2.5, 1, [(["gnw", "vss", "gnw"], ["na", "na"])], "MWDA", dummy="vss")

# ---- loads and their copies; summing diodes and their copies -------------------------------------
# MPL1 (xa) / MPC1 (na) and MPL2 (xb) / MPC2 (nb): 4 fingers of 10/2 each, islands
# [A C C A] [B D D B] [B D D B] [A C C A].
iA = (["trima", "vdd", "na", "vdd", "trima"], ["trima"] * 4)
iB = (["trimb", "vdd", "nb", "vdd", "trimb"], ["trimb"] * 4)
loads = Array("p", 10, 2.0, 1, [iA, iB, iB, iA], "MPL/MPC", dummy="vdd")
# na, nb group, 10/2.5: MWUA (gpw) | MNDA A B B A MNDB | MNCB (pb); MSA's 5 fingers split 2 + 3.
summ = Array("n", 10, 2.5, 1, [
    (["r", "vss", "r"], ["na", "na"]),
    (["gpw", "vss", "na", "vss", "nb", "vss", "nb", "vss", "na", "vss", "pb"],
     ["na", "na", "na", "nb", "nb", "nb", "nb", "na", "na", "nb"]),
    (["r", "vss", "r", "vss"], ["na", "na", "na"])], "MSA|MWUA MNDA MNDB MNCB|MSA", dummy="vss")

# ---- selector devices ----------------------------------------------------------------------------
# pb group, 5/3: MWDB | MSB x2 ; MPDB ; MSB x3.
pbg = Array("p", 5, 3.0, 1, [
    (["gnw", "vdd", "c", "vdd"], ["pb", "pb", "pb"]),
    (["pb", "vdd"], ["pb"]),
    (["vdd", "c", "vdd", "c"], ["pb", "pb", "pb"])], "MWDB MSB|MPDB|MSB", dummy="vdd")
mwub = Array("p", 7, 3.0, 1, [(["gpw", "vdd"], ["pb"])], "MWUB", dummy="vdd")
msbc = Array("p", 6.25, 0.5, 1, [(["r", "c", "r", "c", "r"], ["pbc"] * 4)], "MSBC")
# splitter MKN (gn, r, lb) and its replica MHP (lb, mb, lb): 8/1
mkn = Array("p", 8, 1.0, 1, [(["gn", "r"], ["lb"]), (["mb", "lb"], ["lb"])], "MKN|MHP", dummy="vdd")
# N-to-P tail mirror MPSD (sn) and MPSC (ibp), P tail MTP: 4/4
p44 = Array("p", 4, 4.0, 1, [(["sn", "vdd", "ibp", "vdd"], ["sn", "sn", "vbp"])], "MPSD MPSC MTP")
# P tail switch MSWP; the boost's P-tail mirror MBFD (fd diode) and MBGD (ibp): 4/1
mswp = Array("p", 4, 1.0, 1, [(["sp", "ibp"], ["vrp"]), (["fd", "vdd", "ibp"], ["fd", "fd"])],
             "MSWP|MBFD MBGD")
# splitter MKP (gp, r, hb) and its replica MHN (hb, mb, hb); N tail switch MSWN; the boost's N-tail
# mirror MBFU (fu diode) and MBGU (ibn): 4/1
mkp = Array("n", 4, 1.0, 1, [(["gp", "r"], ["hb"]), (["mb", "hb"], ["hb"]), (["sn", "ibn"], ["vrn"]),
                             (["fu", "vss", "ibn"], ["fu", "fu"])], "MKP|MHN|MSWN|MBFU MBGU", dummy="vss")

# ---- bias and long devices -----------------------------------------------------------------------
nb1 = [
    Array("n", 0.42, 0.5, 1, [(["vbn", "vss", "gn"], ["enb", "enb"]), (["vbt", "vss", "gnw"], ["enb", "enb"]),
                              (["vss", "bd"], ["enb"])], "OFN OFNN|OFT OFNW|OFBD"),
    Array("n", 1.0, 0.5, 1, [(["enb", "vss"], ["en"])], "IN"),
    Array("n", 2.0, 0.5, 1, [(["ibias", "vbn"], ["en"])], "SW"),
    Array("n", 2.0, 4.0, 1, [(["vbn", "vss", "sp"], ["vbn", "sp"])], "MB1 NSD"),
    Array("n", 1.5, 4.0, 1, [(["ibn", "vss"], ["vbn"])], "MTN"),
    Array("n", 1.05, 4.25, 1, [(["vbp", "vss", "ibn"], ["vbn", "sp"])], "MB2 NSC"),
    Array("n", 2.0, 3.8, 1, [(["vbt", "vss"], ["vbt"])], "MB5"),
]
nb1_extra = [
    Array("n", 0.5, 10.0, 1, [(["vrp", "vss"], ["vbn"])], "RFPB"),
    Array("n", 0.42, 10.0, 1, [(["gp", "sf", "vss"], ["vbn", "vbn"])], "FP FP2"),
]
nb2 = [
    Array("n", 0.42, 20.0, 1, [(["vss", "trima", "vss"], ["vbn"] * 2)], "MKA"),
    Array("n", 0.42, 20.0, 1, [(["vss", "trimb", "vss"], ["vbn"] * 2)], "MKB"),
]
nb3 = [
    Array("n", 0.42, 20.0, 1, [(["vrn", "vss", "pbc"], ["vrn", "vbn"]), (["mu", "vss"], ["vbn"])],
          "RFN CBS|MBTU"),
    Array("n", 1.0, 20.0, 1, [(["lb", "vss"], ["vbn"])], "HL"),
]
pb1 = [
    Array("p", 0.42, 0.5, 1, [(["vbp", "vdd", "gp"], ["en", "en"]), (["gpw", "vdd", "bu"], ["en", "en"])],
          "OFP OFPO|OFPW OFBU"),
    Array("p", 1.0, 0.5, 1, [(["enb", "vdd"], ["en"])], "IP"),
    Array("p", 2.25, 4.3, 1, [(["vbp", "vdd", "ld"], ["vbp", "vbp"])], "MB3 MBLD"),
    Array("p", 0.84, 3.2, 1, [(["n1", "vdd"], ["n1"])], "CB1"),
    Array("p", 1.0, 0.65, 1, [(["pbc", "n1"], ["pbc"])], "CB2"),
]
pb2 = [
    Array("p", 0.42, 20.0, 1, [(["vrp", "vdd", "hb"], ["vrp", "vbp"])], "RFP HS"),
    Array("p", 0.6, 20.0, 1, [(["gn", "vdd", "md"], ["vbp", "vbp"])], "FN MBTD"),
    Array("p", 1.2, 8.5, 1, [(["vrn", "vdd", "vbt"], ["vbp", "vbp"])], "RFNB MB4"),
]

# ---- rows, bottom to top; JOINS below puts rows in stacks of one tap ring --------------------------
ofn, inv, sw, mb1, mtn, mb2, mb5 = nb1
rfpb, fp = nb1_extra
rfn, hl = nb3
ofp, ip, mb3, cb1, cb2 = pb1
rfp, fn, rfnb = pb2
ROWS = [
    [Group("n", [mon1], "vss", "output N")],
    [Group("n", [mn, summ], "vss", "N pair, summing")],
    [Group("n", [bdn, mwda, mkp, mon2, rfpb], "vss", "boost down, select N")],
    [Group("p", [mp], "ibp", "P pair"), Group("p", [mwub, mkn, msbc], "vdd", "select P2")],
    [Group("n", nb2, "vss", "keep-alive")],
    [Group("n", [rfn, hl], "vss", "long N")],
    [Group("p", [rfp, fn], "vdd", "long P")],
    [Group("p", [sep, rfnb, mb3, p44, ofp, ip, cb1, cb2], "vdd", "bias P, boost sense P")],
    [Group("p", [loads, pbg, mswp], "vdd", "loads, select P")],
    [Group("p", [mop1, bup, mop2], "vdd", "output P, boost up")],
    [Group("n", [sw, mb1, mb2, mb5], "vss", "bias N mirrors")],
    [Group("n", [sen], "vss", "boost sense N")],
    [Group("n", [inv, mtn, fp, ofn], "vss", "enable inverter, N tail, floor shunt FP, off switches")],
]

# ---- MIM capacitors (0.2 pF 10 x 10 um; XCSU 0.3 pF 12.25 x 12.25) right of the top rows ------
# (tag, top plate, bottom plate, W, L, the row of their tracks, column), as
# cells/sapdrive_output.spice writes them
CAPS = [
    Cap("XCSU", "lu", "out", 12.25, 12.25, 9, 0),
    Cap("XCSD", "ld", "out", 10.0, 10.0, 9, 1),
    Cap("XCBU", "bu", "vdd", 10.0, 10.0, 9, 2),
    Cap("XCBD", "bd", "vss", 10.0, 10.0, 9, 3),
]
WIDE = ["vdd", "vss", "out"]          # columns 1.3 um wide; tracks 0.96 um in the rows of WIDE_ROWS
WIDE_ROWS = [0, 2, 9]                 # the output devices MON1, MON2, MOP1 and MOP2
JOINS = [1, 2, 5, 7, 9, 11, 12]       # rows in the ring of the row below (taps within 15 um)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sapdrive_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    b, notes = build("sapdrive_core", ROWS, PORTS, out, caps=CAPS, wide=WIDE, wide_rows=WIDE_ROWS, joins=JOINS)
    print(f"sapdrive_core: {b.width():.1f} x {b.height():.1f} um = {b.width() * b.height():.0f} um2 -> {out}")
    if os.environ.get("FLOORPLAN"):
        print("\n".join("  " + n for n in notes))
