# gm3_core layout: the gm3 transconductor array (gm_array7) with C2, drawn
# with IHP SG13G2's own PCells (library SG13_dev: nmos, pmos, rppd, cmim).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gm3_core.py
#   (or: make layout)  ->  build/gds/gm3_core.gds
#
# Floor plan (x across, y up; the n side is the mirror image of the p side
# about x = 0):
#   enb | PSW tp P | out | NB nap NA sp NSW vss | en | vss NSW sp NA nap NB | out | P tp PSW | enb
#   \____ n side, n-well ____/ \________ NMOS, one p-tap ring _________/ \___ p side, n-well ___/
# Each unit of one side is one row: NSW - NA - NB in series from vss to out,
# P - PSW from out to vddt. The long devices of all rows share one gate poly
# slab (NA, NB and P each, per side), which is the input. 127 rows per side,
# one per unit, in a one-dimensional common centroid by bit about the middle
# row; one dummy row (every terminal on its rail) at each end of the array.
# Every unit of a bit joins its bit's switch node, stack node and PMOS source
# node (vertical Metal2 tracks, one per bit), so that each bit is the
# schematic's one instance with m = units (netgen merges parallel devices,
# not series stacks with private nodes).
# C2: per side NCAP cap_cmim behind one rppd, in a common-centroid bank of
# 2 rows x NCAP above the array (lower row p n n p p n ..., upper row the
# complement); bottom plates (Metal5) on vss, top plates (TopMetal1) on the
# rppd.
import os
import pya

# ---- Sizes of C2 (the schematic's values; another study may change them) ----
CAP_W = 47.6      # um, cap_cmim side (square)
NCAP = 4          # cap_cmim per side, in a bank of 2 rows x NCAP columns (NCAP even, >= 2)
RPPD_W = 1.0      # um
RPPD_L = 11.5     # um

# ---- Array ----------------------------------------------------------------
BITS = 7
PITCH = 1.2       # row pitch, um
GY = 0.68         # height of a switch's gate contact and its Metal1 bar (0.3 tall) above the row
OUT = os.environ.get("GM3_CORE_GDS", "build/gds/gm3_core.gds")


def bit_of_row():
    """Bit of each of the 127 rows of one side: one-dimensional common centroid.

    The middle row (63) is bit 0; rows 63 - j and 63 + j (j = 1..63) form a
    pair of bit 6 - (number of trailing zeros of j): j odd -> bit 6 (32
    pairs), j = 2 mod 4 -> bit 5 (16), ... j = 32 -> bit 1 (1 pair). Every
    bit's centroid is the middle row and each bit is spread over the array.
    """
    bits = [None] * 127
    bits[63] = 0
    for j in range(1, 64):
        tz = (j & -j).bit_length() - 1
        bits[63 - j] = bits[63 + j] = 6 - tz
    return bits


ROWBITS = bit_of_row()
for _b in range(BITS):
    assert ROWBITS.count(_b) == 2 ** _b, (_b, ROWBITS.count(_b))

# ---- Layout database ------------------------------------------------------
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("gm3_core")

L = {name: ly.layer(num, dt) for name, (num, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}.items()}


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def sq(layer, x, y, a):
    box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def label(layer, text, x, y):
    top.shapes(L[layer + ".label"]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"PCell {name} of SG13_dev not found (KLAYOUT_PATH?)")
        PCELLS[key] = cell
    return PCELLS[key]


def place(cell, x, y, mirror=False):
    """Place a PCell with its origin at (x, y); mirror flips it about its own y axis."""
    t = pya.Trans(pya.Trans.M90, um(x), um(y)) if mirror else pya.Trans(um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), t))


def via1(x, y):
    sq("Via1", x, y, 0.19)


def via_stack(x, y, upto):
    """Vias from Metal1 at (x, y) up to Metal `upto` (2..5) with 0.5 um pads."""
    for n in range(1, upto + 1):
        sq(f"Metal{n}", x, y, 0.5)
        if n < upto:
            sq("Via1" if n == 1 else f"Via{n}", x, y, 0.19)


NM_SW = pcell("nmos", w="0.3u", l="0.13u", ng="1")
NM_L = pcell("nmos", w="0.15u", l="10u", ng="1")
PM_L = pcell("pmos", w="0.6u", l="10u", ng="1")
PM_SW = pcell("pmos", w="0.3u", l="0.13u", ng="1")

# Device footprints from the PCells (um): active length and contact centres.
SW_LEN, SW_C = 0.81, (0.15, 0.66)            # switch: contacts at 0.15 and 0.66
NL_LEN, NL_C = 10.74, (0.15, 10.59)          # W0.15/L10 nmos, poly 0.37..10.37
NL_POLY = (0.37, 10.37)
PL_LEN, PL_C = 10.68, (0.15, 10.53)          # W0.6/L10 pmos, poly 0.34..10.34
PL_POLY = (0.34, 10.34)
SW_POLY = (0.34, 0.47)

# x positions of one side (p side; the n side is x -> -x), um
TRK = 0.5                                    # Metal2 track pitch, tracks 0.22 wide
X_EN = [(k - 3) * TRK for k in range(BITS)]  # en tracks, shared by both sides
X_NSW = 2.0
X_SP = [3.1 + k * TRK for k in range(BITS)]
X_NA = 6.5
X_NAP = [17.6 + k * TRK for k in range(BITS)]
X_NB = 21.0
X_OUTLINE = 33.8                             # out Metal2 line (0.4 wide)
X_PTAP = (32.3, 33.3)                        # p-tap ring side
X_NWELL = (34.3, 57.5)
X_NTAP_L = (34.8, 35.8)
X_P = 36.6
X_TP = [47.6 + k * TRK for k in range(BITS)]
X_PSW = 51.0
X_ENB = [52.3 + k * TRK for k in range(BITS)]
X_NTAP_R = (56.0, 57.0)

NROW = 127
Y0 = 2.4                                      # first real row
YTOP = Y0 + (NROW - 1) * PITCH               # last real row
YD_BOT, YD_TOP = 0.0, YTOP + 2.4             # dummy rows
Y_BAND_BOT, Y_BAND_TOP = Y0 - 0.75, YTOP + 1.35   # slab contact rows
Y_RING_BOT = (-1.8, -0.8)
Y_RING_TOP = (YD_TOP + 1.6, YD_TOP + 2.6)
Y_TRK = (Y0 - 0.1, YTOP + 0.4)               # internal tracks span the real rows
Y_VDDT = -7.4                                # vddt strap (Metal3) under the enb straps


def row_y(i):
    return Y0 + i * PITCH


def side(s):
    """s = +1 (p side), -1 (n side). Returns helpers in that side's x."""
    def X(x):
        return s * x

    def sbox(layer, x1, y1, x2, y2):
        box(layer, X(x1), y1, X(x2), y2)

    def ssq(layer, x, y, a):
        sq(layer, X(x), y, a)

    def dev(cell, x, y):
        # p side: origin at x; n side: the mirrored device spans -x-length..-x
        if s > 0:
            place(cell, x, y)
        else:
            place(cell, -x, y, mirror=True)

    return X, sbox, ssq, dev


def gate_pad(sbox, ssq, xdev, y):
    """Poly pad and contact over a switch's gate (above its active); returns the contact centre x (side units)."""
    xc = xdev + (SW_POLY[0] + SW_POLY[1]) / 2
    sbox("GatPoly", xc - 0.17, y + 0.45, xc + 0.17, y + 0.83)
    ssq("Cont", xc, y + GY, 0.16)
    return xc


def draw_side(s, name):
    X, sbox, ssq, dev = side(s)
    out, inp = ("outp", "inp") if s > 0 else ("outn", "inn")
    ys = [(YD_BOT, None)] + [(row_y(i), ROWBITS[i]) for i in range(NROW)] + [(YD_TOP, None)]
    for y, bit in ys:
        dummy = bit is None
        dev(NM_SW, X_NSW, y)
        dev(NM_L, X_NA, y)
        dev(NM_L, X_NB, y)
        dev(PM_L, X_P, y)
        dev(PM_SW, X_PSW, y)
        # NSW gate: pad and a Metal1 bar to the en track (dummy: to vss line)
        xg = gate_pad(sbox, ssq, X_NSW, y)
        x_vss = X_NSW + SW_C[0]
        if dummy:
            sbox("Metal1", x_vss - 0.15, y + GY - 0.15, xg + 0.13, y + GY + 0.15)
            ssq("Via1", x_vss, y + GY, 0.19)
        # PSW gate
        xgp = gate_pad(sbox, ssq, X_PSW, y)
        x_vddt = X_PSW + SW_C[1]
        if dummy:
            sbox("Metal1", xgp - 0.13, y + GY - 0.15, x_vddt + 0.15, y + GY + 0.15)
            ssq("Via1", x_vddt, y + GY, 0.19)
        else:
            sbox("Metal1", xgp - 0.13, y + GY - 0.15, X_ENB[bit] + 0.15, y + GY + 0.15)
            ssq("Via1", X_ENB[bit], y + GY, 0.19)
        # NSW source on the vss line; PSW source on the vddt line (Metal1
        # pads of 0.3 x 0.32 um: the PCells' own are under the minimum area)
        for xc in (x_vss, x_vddt):
            sbox("Metal1", xc - 0.15, y, xc + 0.15, y + 0.32)
            ssq("Via1", xc, y + 0.16, 0.19)
        # sp: NSW drain to NA source; nap: NA drain to NB source; tp: P source to PSW drain
        sbox("Metal1", X_NSW + SW_C[1] - 0.08, y + 0.02, X_NA + NL_C[0] + 0.08, y + 0.28)
        sbox("Metal1", X_NA + NL_C[1] - 0.08, y + 0.02, X_NB + NL_C[0] + 0.08, y + 0.28)
        sbox("Metal1", X_P + PL_C[1] - 0.08, y + 0.02, X_PSW + SW_C[0] + 0.08, y + 0.28)
        if dummy:
            # every terminal of the dummy row on its rail: Metal1 over each
            # long device, its gate poly extended away from the array and contacted
            up = y > YTOP
            for x0, poly, ln, act_h in ((X_NA, NL_POLY, NL_LEN, (0.075, 0.225)), (X_NB, NL_POLY, NL_LEN, (0.075, 0.225)),
                                        (X_P, PL_POLY, PL_LEN, (0.0, 0.6))):
                if up:
                    py1, py2, cy = y + act_h[1] + 0.1, y + act_h[1] + 0.5, y + act_h[1] + 0.3
                else:
                    py1, py2, cy = y + act_h[0] - 0.5, y + act_h[0] - 0.1, y + act_h[0] - 0.3
                sbox("GatPoly", x0 + poly[0], py1, x0 + poly[1], py2)
                for k in range(9):
                    ssq("Cont", x0 + poly[0] + 0.6 + k * 1.1, cy, 0.16)
                sbox("Metal1", x0 + 0.07, min(py1 + 0.05, y + 0.02), x0 + ln - 0.07, max(py2 - 0.05, y + 0.28 if ln != PL_LEN else y + 0.6))
            # switch drains on their sources
            sbox("Metal1", X_NSW + 0.07, y, X_NSW + SW_LEN - 0.07, y + 0.3)
            sbox("Metal1", X_PSW + 0.07, y, X_PSW + SW_LEN - 0.07, y + 0.3)
        else:
            # bit tracks
            ssq("Via1", X_SP[bit], y + 0.15, 0.19)
            ssq("Via1", X_NAP[bit], y + 0.15, 0.19)
            ssq("Via1", X_TP[bit], y + 0.15, 0.19)
            # out: NB drain and P drain through a Metal2 bar across the rings
            xa, xb = X_NB + NL_C[1], X_P + PL_C[0]
            sbox("Metal1", xa - 0.15, y, xa + 0.15, y + 0.32)
            sbox("Metal1", xb - 0.15, y, xb + 0.15, y + 0.6)
            ssq("Via1", xa, y + 0.15, 0.19)
            ssq("Via1", xb, y + 0.15, 0.19)
            sbox("Metal2", xa - 0.15, y + 0.0, xb + 0.15, y + 0.3)
    # gate slabs: the rows' gate poly joined, contacted at both ends
    for x0, poly in ((X_NA, NL_POLY), (X_NB, NL_POLY), (X_P, PL_POLY)):
        sbox("GatPoly", x0 + poly[0], Y_BAND_BOT - 0.2, x0 + poly[1], Y_BAND_TOP + 0.2)
        for yb in (Y_BAND_BOT, Y_BAND_TOP):
            for k in range(9):
                ssq("Cont", x0 + poly[0] + 0.6 + k * 1.1, yb, 0.16)
            sbox("Metal1", x0 + poly[0] + 0.45, yb - 0.15, x0 + poly[1] - 0.45, yb + 0.15)
            for k in range(4):
                xv = x0 + poly[0] + 1.5 + k * 2.3
                ssq("Via1", xv, yb, 0.19)
                ssq("Metal2", xv, yb, 0.4)
                ssq("Via2", xv, yb, 0.19)
    for yb in (Y_BAND_BOT, Y_BAND_TOP):
        sbox("Metal3", X_NA + NL_POLY[0] + 1.2, yb - 0.25, X_P + PL_POLY[1] - 1.0, yb + 0.25)
    label("Metal3", inp, X(X_P + 5), Y_BAND_BOT)
    # vertical Metal2 lines
    for xs in (X_SP, X_NAP, X_TP):
        for xt in xs:
            sbox("Metal2", xt - 0.11, Y_TRK[0], xt + 0.11, Y_TRK[1])
    x_vss = X_NSW + SW_C[0]
    sbox("Metal2", x_vss - 0.15, Y_RING_BOT[0] + 0.2, x_vss + 0.15, YD_TOP + 0.8)
    ssq("Via1", x_vss, sum(Y_RING_BOT) / 2, 0.19)
    x_vddt = X_PSW + SW_C[1]
    sbox("Metal2", x_vddt - 0.15, Y_VDDT - 0.3, x_vddt + 0.15, YD_TOP + 0.8)
    ssq("Via1", x_vddt, sum(Y_RING_BOT) / 2, 0.19)
    ssq("Via2", x_vddt, Y_VDDT, 0.19)
    sbox("Metal2", X_OUTLINE - 0.2, Y_TRK[0], X_OUTLINE + 0.2, Y_RING_TOP[1] + 3.9)
    label("Metal2", out, X(X_OUTLINE), row_y(NROW // 2) + 0.15)
    # enb tracks down to their straps
    for k, xt in enumerate(X_ENB):
        ys = strap_y(k)
        sbox("Metal2", xt - 0.11, ys - 0.2, xt + 0.11, Y_TRK[1] + 0.6)
        ssq("Via2", xt, ys, 0.19)
    # one pSD over all rows' PMOS (the PCells' own pieces are 0.3 um apart)
    sbox("pSD", X_P - 0.18, YD_BOT - 0.6, X_PSW + SW_LEN + 0.18, YD_TOP + 1.2)
    # n-well and its tap ring
    sbox("NWell", X_NWELL[0], Y_RING_BOT[0] - 0.5, X_NWELL[1], Y_RING_TOP[1] + 0.5)
    ring(sbox, ssq, X_NTAP_L[0], X_NTAP_R[1], psd=False)


def strap_y(k):
    return -3.0 - 0.6 * k


def ring(sbox, ssq, x1, x2, psd):
    """A tap ring 1 um wide from x1 to x2 (side units) around the array rows."""
    w = 1.0
    y1, y2 = Y_RING_BOT[0], Y_RING_TOP[1]
    for (a, b, c, d) in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
        sbox("Activ", a, b, c, d)
        sbox("Metal1", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
        if psd:
            sbox("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        # contacts every 1 um along the side's centre line, clear of the corners
        if c - a > d - b:
            n = int((c - a - 1.0) / 1.0) + 1
            for k in range(n):
                ssq("Cont", a + 0.5 + k * 1.0, (b + d) / 2, 0.16)
        else:
            n = int((d - b - 3.0) / 1.0) + 1
            for k in range(n):
                ssq("Cont", (a + c) / 2, b + 1.5 + k * 1.0, 0.16)


def draw_middle():
    """en tracks (shared by both sides), the NSW gate bars, the p-tap ring, straps and labels."""
    ys = [row_y(i) for i in range(NROW)]
    xg = X_NSW + (SW_POLY[0] + SW_POLY[1]) / 2
    for i, y in enumerate(ys):
        bit = ROWBITS[i]
        box("Metal1", -xg - 0.13, y + GY - 0.15, xg + 0.13, y + GY + 0.15)
        sq("Via1", X_EN[bit], y + GY, 0.19)
    for k, xt in enumerate(X_EN):
        box("Metal2", xt - 0.11, -4.2 - 0.6 * k, xt + 0.11, Y_TRK[1] + 0.6)
        label("Metal2", f"c{k}", xt, -4.0 - 0.6 * k)
    # a p-tap column down the middle (no NMOS is more than 20 um from a tie,
    # LU.b), joined to the ring; contacted between the en bars
    box("Activ", -0.3, Y_RING_BOT[0], 0.3, Y_RING_TOP[1])
    box("pSD", -0.4, Y_RING_BOT[0] - 0.1, 0.4, Y_RING_TOP[1] + 0.1)
    for y in [row_y(i) for i in range(NROW - 1)]:
        sq("Cont", 0.0, y + 1.28, 0.16)
        box("Metal1", -0.18, y + 1.13, 0.18, y + 1.43)
    # the p-tap ring around both sides' NMOS
    ring(lambda l, a, b, c, d: box(l, a, b, c, d), lambda l, x, y, a: sq(l, x, y, a), -X_PTAP[1], X_PTAP[1], psd=True)
    label("Metal1", "vss", 0.0, sum(Y_RING_BOT) / 2)
    # enb straps (Metal3) joining both sides' enb tracks, and the vddt strap
    for k in range(BITS):
        ys = strap_y(k)
        box("Metal3", -X_ENB[k] - 0.25, ys - 0.18, X_ENB[k] + 0.25, ys + 0.18)
        label("Metal3", f"cb{k}", X_ENB[k], ys)
    x_vddt = X_PSW + SW_C[1]
    box("Metal3", -x_vddt - 0.25, Y_VDDT - 0.2, x_vddt + 0.25, Y_VDDT + 0.2)
    label("Metal3", "vddt", x_vddt, Y_VDDT)


draw_side(+1, "p")
draw_side(-1, "n")
draw_middle()

# ---- C2: rppd and the cap_cmim bank ----------------------------------------
RES = pcell("rppd", w=f"{RPPD_W}u", l=f"{RPPD_L}u", b="0")
CAP = pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_W}u")
assert NCAP >= 2 and NCAP % 2 == 0, "the common-centroid bank takes an even number of cap_cmim a side"

y_res = Y_RING_TOP[1] + 4.0                  # rppd origin (its body starts here)
y_res_top = y_res + RPPD_L + 0.28            # centre of its far contact pad
GAP_X = 2.0                                  # between MIMs of a row
GAP_Y = 7.0                                  # between the rows: the n/p middle corridor
SLOT_H = 3.5                                 # slot in the vss plane under the p corridor (2.0 wide): set by
                                             # Magic's extraction at NCAP 4 (r2p - r2n 0.01 fF); set again for another NCAP
SLOT_LINK = 2.0                              # the plane's halves join left of cols[0] + SLOT_LINK
cols = [(c - NCAP / 2) * (CAP_W + GAP_X) + GAP_X / 2 for c in range(NCAP)]   # left edges of the MIMs
# which side each cap belongs to: row 0 (lower) p n n p p n ..., row 1 (upper) the complement
OWN = {(r, c): "pn"[(c % 4 in (1, 2)) ^ r] for r in (0, 1) for c in range(NCAP)}
# bottom edge of the lower row (MIM): the n corridor under the bank must clear
# the top of the p rppd's TopMetal1 column where it reaches over x = X_OUTLINE
x_n_low = max(cols[c] for (r, c), o in OWN.items() if (r, o) == (0, "n")) + CAP_W / 2 + 3
y_bank = y_res_top + (8.0 if x_n_low < X_OUTLINE - 1.2 - 1.7 else 12.0)
rows = [y_bank, y_bank + CAP_W + GAP_Y]
for (r, c), _ in OWN.items():
    place(CAP, cols[c], rows[r])
# bottom plates: one Metal5 plane on vss, with a slot under the p side's
# top-plate corridor between the rows (TopMetal1, 2 um wide, below): over
# the plane that corridor gave the p plates 17.6 fF more wire capacitance to
# vss than the n plates, whose corridors run outside the bank; the slot
# balances the two sides. The rows' halves join at the left end.
x_lo, x_hi = cols[0] - 0.6, cols[-1] + CAP_W + 0.6
y_slot = rows[0] + CAP_W + GAP_Y / 2         # the p corridor's centre line (y_mid below)
box("Metal5", x_lo, rows[0] - 0.6, x_hi, y_slot - SLOT_H / 2)
box("Metal5", x_lo, y_slot + SLOT_H / 2, x_hi, rows[1] + CAP_W + 0.6)
box("Metal5", x_lo, y_slot - SLOT_H / 2, cols[0] + SLOT_LINK, y_slot + SLOT_H / 2)
# its tie to the p-tap ring's top side at x = 0 (a Metal5 leg and a via stack)
ytie = sum(Y_RING_TOP) / 2
box("Metal5", -1.0, ytie - 0.25, 1.0, rows[0] - 0.6)
via_stack(0.0, ytie, 5)
# top plates (TopMetal1): the p side through a corridor between the rows,
# the n side through corridors below and above the bank joined on the left
TM = 2.0
y_mid = rows[0] + CAP_W + GAP_Y / 2
y_low = rows[0] - 5.0
y_up = rows[1] + CAP_W + 3.5
x_left = x_lo - 4.0
x_right = x_hi + 4.0
# p: middle corridor with stubs to its caps, a right corridor down to the rppd
box("TopMetal1", cols[0], y_mid - TM / 2, x_right, y_mid + TM / 2)
for (r, c), o in OWN.items():
    xc = cols[c] + CAP_W / 2
    if o == "p":
        if r == 0:
            box("TopMetal1", xc - 3, rows[0] + CAP_W - 1.0, xc + 3, y_mid)
        else:
            box("TopMetal1", xc - 3, y_mid, xc + 3, rows[1] + 1.0)
    else:
        if r == 0:
            box("TopMetal1", xc - 3, y_low, xc + 3, rows[0] + 1.0)
        else:
            box("TopMetal1", xc - 3, rows[1] + CAP_W - 1.0, xc + 3, y_up)
box("TopMetal1", x_right - TM, y_low - 4.0 - TM, x_right, y_mid + TM / 2)
# n: lower corridor (under row 0, stubs up to its row-0 caps), upper corridor, left corridor
box("TopMetal1", x_left, y_low - TM / 2, x_n_low, y_low + TM / 2)
box("TopMetal1", x_left, y_up - TM / 2, max(cols[c] for (r, c), o in OWN.items() if (r, o) == (1, "n")) + CAP_W / 2 + 3, y_up + TM / 2)
box("TopMetal1", x_left, y_low - TM / 2, x_left + TM, y_up + TM / 2)
# p's return under the bank, below the n corridor
box("TopMetal1", X_OUTLINE - TM / 2, y_low - 4.0 - TM, x_right, y_low - 4.0)


def res_to_plate(s, ytm):
    """rppd of side s: its near end on the out line, its far end up to TopMetal1 at height ytm."""
    x = s * X_OUTLINE - RPPD_W / 2
    place(RES, x, y_res)
    xc = s * X_OUTLINE
    # near pad (Metal1, y_res - 0.43 .. - 0.13) onto the out Metal2 line
    sq("Via1", xc, y_res - 0.28, 0.19)
    box("Metal2", xc - 0.25, y_res - 0.5, xc + 0.25, y_res - 0.05)
    # far pad up to TopMetal1 through Metal2..5, TopVia1
    yf = y_res_top
    box("Metal1", xc - 0.25, yf - 0.15, xc + 0.25, yf + 1.2)
    via_stack(xc, yf + 0.9, 5)
    box("Metal5", xc - 0.6, yf + 0.3, xc + 0.6, yf + 1.5)
    sq("TopVia1", xc, yf + 0.9, 0.42)
    box("TopMetal1", xc - 1.2, min(yf - 0.3, ytm - 1.0), xc + 1.2, max(yf + 2.1, ytm + 1.0))


res_to_plate(+1, y_low - 4.0 - TM / 2)
res_to_plate(-1, y_low)

# ---- Write ----------------------------------------------------------------
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"gm3_core: wrote {OUT}, bbox {top.dbbox()}")
