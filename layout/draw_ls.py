# sylrosc level shifter layout
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_core import CUT, ENDCAP, box, label, implant, well, lvt, licons, poly_contact, mcon, \
    tap_row, picture  # noqa: E402

# Rows: ptap and vss, NMOS, met1 tracks (one a net, a at the bottom), PMOS, ntaps (rail, vdd)
# Nets that switch in opposite senses (x and x2, x and xb, h1 and h2) are not neighbours.
TRACKS = ["a", "x2", "en", "ab", "x", "ready", "xd", "pok", "xb", "h1", "qb", "rdyv", "h2", "gate", "clk",
          "lp"]
Y_NMOS = 0.76
Y_TRACK = 3.15
PITCH = 0.5
Y_PMOS = Y_TRACK + PITCH * (len(TRACKS) - 1) + 0.4
Y_NTAP = Y_PMOS + 1.19
SD = 0.29             # source or drain column, one licon
GATE = 0.45           # least gate column: a gate contact's li clears the next column's li by 0.17
GAP = 0.27            # diffusion spacing between blocks
POLY = 0.35           # poly from a gate to its contact, narrow for a small load on the net
WELL_GAP = 1.63       # rail pdiff to vdd pdiff: nwell enclosure, 1.27 nwell spacing, enclosure
MARGIN = 0.2

# Blocks of aligned NMOS and PMOS strips, left to right: columns alternate source or drain and
# gate, None where a row has no device. A net that is on no track stays inside its strip.
BLOCKS = [
    # rail inverter XMIN, XMIP, in the rail well
    dict(n=["vss", "a", "ab"], p=["rail", "a", "ab"], wn=0.42, wp=0.84, ln=0.35, lp=1.0),
    # pull-down XMN1 under XMP1, and the clamp XMCL
    dict(n=["vss", "a", "x", None, None], p=["h1", "x2", "x", "rdyv", "vdd"], wn=2.0, wp=0.42,
         ln=0.35, lp=1.0),
    # pull-down XMN2 under XMP2, in the same orientation
    dict(n=["vss", "ab", "x2"], p=["h2", "x", "x2"], wn=2.0, wp=0.42, ln=0.35, lp=1.0),
    # buffer of x: xb (XMBN, XMBP) and xd (XMDN, XMDP)
    dict(n=["xb", "x", "vss", "xb", "xd"], p=["xb", "x", "vdd", "xb", "xd"], wn=0.42, wp=0.42,
         ln=0.35, lp=[2.0, 1.0]),
    # inverter gate (XMGN, XMGP)
    dict(n=["vss", "qb", "gate"], p=["vdd", "qb", "gate"], wn=0.42, wp=0.42, ln=0.35, lp=2.0),
    # clk = NOR(xd, qb): XMO3, XMO4 under XMO1, XMO2
    dict(n=["vss", "xd", "clk", "qb", "vss"], p=["vdd", "xd", "o1", "qb", "clk"], wn=0.42, wp=0.42,
         ln=0.35, lp=1.0),
    # gate latch: XMNC-XMNP under XMLC-XMLP, keeper XMKN, XMKB under XMKP, XMKC
    dict(n=["qb", "xd", "ln1", "en", "ln2", "ready", "ln3", "pok", "vss", "gate", "kn1", "x2", "qb"],
         p=["qb", "xb", "lp", "en", "vdd", "ready", "lp", "pok", "vdd", "gate", "kp", "xd", "qb"],
         wn=0.42, wp=0.42, ln=0.35, lp=[0.35, 1, 1, 1, 1, 0.35]),
]

# Headers XMH1, XMH2: 8 um long, drawn upright after the pull-down pairs with one poly gate on vss
HEADERS_AFTER = 2
L_HEADER = 8.0
W_HEADER = 0.42


def track(net):
    return Y_TRACK + PITCH * TRACKS.index(net)


def low(y, w):
    return y + licons(w)[0] - CUT / 2 - 0.08


def high(y, w):
    return y + licons(w)[-1] + CUT / 2 + 0.08


def stub(cell, x, y1, y2):
    box(cell, "li", x - CUT / 2, min(y1, y2), x + CUT / 2, max(y1, y2))


def tap(cell, x, y, pins):
    """An li pad and mcon on a track, where the net's met1 line picks it up."""
    stub(cell, x, y - 0.165, y + 0.165)
    mcon(cell, x, y)
    pins.setdefault(TRACKS[round((y - Y_TRACK) / PITCH)], []).append(x)


def strip(cell, columns, x0, widths, y, w, lengths):
    """Diffusion, licons and gates of one row of a block; returns each column's centre."""
    centres, at = [], x0
    for width in widths:
        centres.append(at + width / 2)
        at += width
    present = [k for k, net in enumerate(columns) if net is not None]
    if not present:
        return centres
    first, last = present[0], present[-1]
    left = centres[first] - widths[first] / 2
    right = centres[last] + widths[last] / 2
    box(cell, "diff", left, y, right, y + w)
    for k in present:
        if k % 2 == 0:
            for dy in licons(w):
                box(cell, "licon", centres[k] - CUT / 2, y + dy - CUT / 2,
                    centres[k] + CUT / 2, y + dy + CUT / 2)
            stub(cell, centres[k], low(y, w), high(y, w))
        else:
            half = lengths[k // 2] / 2
            box(cell, "poly", centres[k] - half, y - ENDCAP, centres[k] + half, y + w + ENDCAP)
    return centres


def draw_block(cell, block, x0, pins):
    n, p = block["n"], block["p"]
    wn, wp = block["wn"], block["wp"]
    gates = len(p) // 2
    ln, lp = block["ln"], block["lp"]
    ln = ln if isinstance(ln, list) else [ln] * gates
    lp = lp if isinstance(lp, list) else [lp] * gates
    widths = [SD if k % 2 == 0 else max(GATE, ln[k // 2], lp[k // 2]) for k in range(len(p))]
    centres = strip(cell, n, x0, widths, Y_NMOS, wn, ln)
    strip(cell, p, x0, widths, Y_PMOS, wp, lp)
    n_top, p_bottom = Y_NMOS + wn, Y_PMOS

    for k, x in enumerate(centres):
        nn, pn = n[k], p[k]
        if k % 2 == 0:
            # Join a source or drain to its tap row, its track, or straight across to the PMOS
            if nn == "vss":
                stub(cell, x, low(Y_NMOS, wn), 0.29)
            if pn in ("vdd", "rail"):
                stub(cell, x, high(Y_PMOS, wp), Y_NTAP + 0.12)
            if nn == pn and nn in TRACKS:
                stub(cell, x, low(Y_NMOS, wn), high(Y_PMOS, wp))
                tap(cell, x, track(nn), pins)
                continue
            if nn in TRACKS:
                stub(cell, x, low(Y_NMOS, wn), track(nn))
                tap(cell, x, track(nn), pins)
            if pn in TRACKS:
                stub(cell, x, high(Y_PMOS, wp), track(pn))
                tap(cell, x, track(pn), pins)
            continue

        # Take a gate to its track: one poly across when both rows share the net
        if nn is not None and nn == pn:
            box(cell, "poly", x - POLY / 2, n_top, x + POLY / 2, p_bottom)
            poly_contact(cell, x, track(nn))
            tap(cell, x, track(nn), pins)
            continue
        if nn is not None and pn is not None and track(nn) >= track(pn):
            raise ValueError(f"gate column {k}: track {nn} must lie below track {pn}")
        if nn is not None:
            box(cell, "poly", x - POLY / 2, n_top, x + POLY / 2, track(nn))
            poly_contact(cell, x, track(nn))
            tap(cell, x, track(nn), pins)
        if pn is not None:
            box(cell, "poly", x - POLY / 2, track(pn), x + POLY / 2, p_bottom)
            poly_contact(cell, x, track(pn))
            tap(cell, x, track(pn), pins)
        if nn is not None and pn is not None and track(pn) - track(nn) < 1.5 * PITCH:
            # Merge the two contacts' npc, closer than its spacing
            box(cell, "npc", x - 0.185, track(nn) - 0.185, x + 0.185, track(pn) + 0.185)
    right = x0 + sum(widths)
    return right


def draw_headers(cell, x0, pins):
    """Two upright headers, h at the bottom, vdd at the top, one poly gate tied to vss."""
    top = Y_PMOS + W_HEADER
    bottom = top - (SD + L_HEADER + SD)
    xs = [x0, x0 + W_HEADER + 0.5]
    for net, x in zip(("h1", "h2"), xs):
        box(cell, "diff", x, bottom, x + W_HEADER, top)
        centre = x + W_HEADER / 2
        for y in (bottom + SD / 2, top - SD / 2):
            box(cell, "licon", centre - CUT / 2, y - CUT / 2, centre + CUT / 2, y + CUT / 2)
        stub(cell, centre, top - SD / 2 - 0.165, Y_NTAP + 0.12)
        stub(cell, centre, bottom + SD / 2 - 0.165, track(net))
        tap(cell, centre, track(net), pins)
    gate_x = xs[1] + W_HEADER + 0.75
    y_gate = (bottom + top) / 2
    box(cell, "poly", xs[0] - ENDCAP, bottom + SD, xs[1] + W_HEADER + ENDCAP, top - SD)
    box(cell, "poly", xs[1] + W_HEADER, y_gate - 0.2, gate_x, y_gate + 0.2)
    poly_contact(cell, gate_x, y_gate)
    stub(cell, gate_x, y_gate, 0.29)
    implant(cell, "p", xs[0] - 0.125, bottom - 0.125, xs[1] + W_HEADER + 0.125, top + 0.125)
    well(cell, xs[0] - 0.18, bottom - 0.18, xs[1] + W_HEADER + 0.18, Y_PMOS)
    return gate_x + CUT / 2 + 0.08, bottom


def draw(cell):
    pins = {}

    # Place the blocks, the rail well's first, and the headers with 0.34 um from nwell to ndiff
    x = MARGIN
    rights = []
    for k, block in enumerate(BLOCKS):
        right = draw_block(cell, block, x, pins)
        rights.append(right)
        x = right + (WELL_GAP if k == 0 else GAP)
        if k == HEADERS_AFTER:
            header_left = right + 0.34 + 0.18 + 0.1
            gate_right, _ = draw_headers(cell, header_left, pins)
            x = gate_right + 0.2
            n_split = (right + 0.125, x - 0.125)
    rail_well = rights[0] + 0.18
    vdd_well = rights[0] + WELL_GAP - 0.18
    width = rights[-1] + MARGIN

    # Route the tracks: one met1 line a net
    for net, xs in pins.items():
        y = track(net)
        box(cell, "met1", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    # Add taps, wells and implants
    tap_row(cell, "p", 0, width, 0)
    tap_row(cell, "n", 0, rail_well, Y_NTAP)
    tap_row(cell, "n", vdd_well, width, Y_NTAP)
    well(cell, 0, Y_PMOS - 0.18, rail_well, Y_NTAP + 0.59)
    well(cell, vdd_well, Y_PMOS - 0.18, width, Y_NTAP + 0.59)
    implant(cell, "n", 0, Y_NMOS - 0.175, n_split[0], Y_NMOS + 2.0 + 0.125)
    implant(cell, "n", n_split[1], Y_NMOS - 0.175, width, Y_NMOS + 2.0 + 0.125)
    implant(cell, "p", 0, Y_PMOS - 0.125, width, Y_NTAP - 0.175)
    lvt(cell, 0, Y_NMOS - 0.18, width, Y_PMOS + 0.84 + 0.18)

    # Label the ports on met1
    for net in ("a", "en", "pok", "ready", "rdyv", "clk", "gate"):
        label(cell, "met1", net, min(pins[net]), track(net))
    label(cell, "met1", "vss", width / 2, 0.2)
    label(cell, "met1", "rail", rail_well / 2, Y_NTAP + 0.2)
    label(cell, "met1", "vdd", (vdd_well + width) / 2, Y_NTAP + 0.2)


def main():
    parser = argparse.ArgumentParser(description="Draw sylrosc_ls")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS file")
    parser.add_argument("--png", help="folder for layout_ls.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell("sylrosc_ls"))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "sylrosc_ls.gds"
    layout.write(str(path))
    size = layout.top_cell().dbbox()
    print(f"wrote {path}: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2")
    if args.png:
        png = Path(args.png) / "layout_ls.png"
        picture(layout, png, 1200, 560)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
