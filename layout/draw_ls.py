# sylrosc level shifter layout
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_core import CUT, END, MIDDLE, box, label, implant, well, lvt, licons, mos, \
    poly_contact, mcon, via1, tap_row, picture  # noqa: E402

# Rows: ptap and vss, NMOS, five met1 tracks, PMOS, ntaps (rail well, then vdd well)
Y_NMOS = 0.76
Y_PMOS = 5.55
Y_NTAP = 6.74
TRACK = {"a": 3.15, "ab": 3.65, "x": 4.15, "x2": 4.65, "enb": 5.15}
Y_CLK, Y_EN, Y_READY = 2.0, 1.9, 2.5
WIDE = 0.5            # enb drains wide enough that their li clears the gate contacts
SHIFT = -0.1          # gate contacts moved toward the source, so the drain li clears them
RAIL_WELL = 1.8
VDD_WELL = 3.1        # 1.3 um of nwell spacing from the rail well
Y_H1 = Y_PMOS + 0.21  # h1 on met2 along the PMOS row, h2 above it
Y_H2 = 6.3


def low(y, w):
    return y + licons(w)[0] - CUT / 2 - 0.08


def high(y, w):
    return y + licons(w)[-1] + CUT / 2 + 0.08


def stub(cell, x, y1, y2):
    box(cell, "li", x - CUT / 2, min(y1, y2), x + CUT / 2, max(y1, y2))


def nmos(cell, x, w, lengths, regions):
    return mos(cell, "n", x, Y_NMOS, w, lengths, regions, implants=False)


def pmos(cell, x, w, lengths, regions):
    return mos(cell, "p", x, Y_PMOS, w, lengths, regions, implants=False)


def gate_up(cell, device, k, y, w, shift=0):
    """Poly from an NMOS gate up to a contact at y, shifted off the gate's centre."""
    g0, g1 = device.gates[k]
    box(cell, "poly", g0, Y_NMOS + w, g1, y)
    poly_contact(cell, (g0 + g1) / 2 + shift, y)
    return (g0 + g1) / 2 + shift


def gate_down(cell, device, k, y, shift=0):
    """Poly from a PMOS gate down to a contact at y, shifted off the gate's centre."""
    g0, g1 = device.gates[k]
    box(cell, "poly", g0, y, g1, Y_PMOS)
    poly_contact(cell, (g0 + g1) / 2 + shift, y)
    return (g0 + g1) / 2 + shift


def gate_through(cell, n, p, k):
    """One poly from an NMOS gate to the PMOS gate above it."""
    g0, g1 = n.gates[k]
    box(cell, "poly", g0, Y_NMOS + 0.42, g1, Y_PMOS)
    return (g0 + g1) / 2


def to_vss(cell, x, w):
    stub(cell, x, high(Y_NMOS, w), 0.29)


def to_top(cell, x, w):
    stub(cell, x, low(Y_PMOS, w), Y_NTAP + 0.12)


def draw(cell):
    xs = {net: [] for net in TRACK}

    # Draw the rail-domain inverter, XMIN under XMIP in the rail well
    xmin = nmos(cell, 0.4, 0.42, [0.35], [END, END])
    xmip = pmos(cell, 0.4, 0.84, [0.35], [END, END])
    a_x = gate_through(cell, xmin, xmip, 0) + SHIFT
    poly_contact(cell, a_x, TRACK["a"])
    xs["a"].append(a_x)
    stub(cell, xmin.sd[1], low(Y_NMOS, 0.42), high(Y_PMOS, 0.84))
    xs["ab"].append(xmin.sd[1])
    to_vss(cell, xmin.sd[0], 0.42)
    to_top(cell, xmip.sd[0], 0.84)

    # Place each pull-down under its cross-coupled PMOS on one drain column, both pairs in one
    # orientation
    x0 = VDD_WELL + 0.25
    pairs = []
    for n_gate, p_gate, drain in (("a", "x2", "x"), ("ab", "x", "x2")):
        pull = nmos(cell, x0, 2.0, [0.35], [END, END])
        cross = pmos(cell, x0, 0.42, [0.35], [END, END])
        centre = gate_up(cell, pull, 0, TRACK[n_gate], 2.0, SHIFT)
        gate_down(cell, cross, 0, TRACK[p_gate], SHIFT)
        xs[n_gate].append(centre)
        xs[p_gate].append(centre)

        # Merge the two contacts' npc, closer than its spacing
        box(cell, "npc", centre - 0.185, TRACK[n_gate] - 0.185, centre + 0.185, TRACK[p_gate] + 0.185)
        stub(cell, pull.sd[1], low(Y_NMOS, 2.0), high(Y_PMOS, 0.42))
        xs[drain].append(pull.sd[1])
        to_vss(cell, pull.sd[0], 2.0)
        pairs.append(cross)
        x0 = pull.x2 + 0.27

    # Draw the clamp XMCL: x2 | enb | vss
    xmcl = nmos(cell, x0, 0.42, [0.35], [END, END])
    xs["enb"].append(gate_up(cell, xmcl, 0, TRACK["enb"], 0.42))
    stub(cell, xmcl.sd[0], low(Y_NMOS, 0.42), TRACK["x2"])
    xs["x2"].append(xmcl.sd[0])
    to_vss(cell, xmcl.sd[1], 0.42)

    # Draw the output NOR: vdd | x | o1 | enb | clk over vss | x | clk | enb | vss
    x0 = xmcl.x2 + 0.27
    nor_p = pmos(cell, x0, 0.42, [0.35, 0.35], [END, MIDDLE, END])
    nor_n = nmos(cell, x0, 0.42, [0.35, 0.35], [END, MIDDLE, END])
    for k, net, shift in ((0, "x", SHIFT), (1, "enb", -0.05)):
        centre = gate_through(cell, nor_n, nor_p, k) + shift
        poly_contact(cell, centre, TRACK[net])
        xs[net].append(centre)
    to_top(cell, nor_p.sd[0], 0.42)
    to_vss(cell, nor_n.sd[0], 0.42)
    to_vss(cell, nor_n.sd[2], 0.42)
    stub(cell, nor_n.sd[1], low(Y_NMOS, 0.42), Y_CLK + CUT / 2)
    box(cell, "li", nor_n.sd[1] - CUT / 2, Y_CLK - CUT / 2, nor_p.sd[2] + CUT / 2, Y_CLK + CUT / 2)
    stub(cell, nor_p.sd[2], Y_CLK - CUT / 2, high(Y_PMOS, 0.42))
    clk = (round((nor_n.sd[1] + nor_p.sd[2]) / 2, 2), Y_CLK)
    mcon(cell, *clk)

    # Draw the NAND for enb: enb | en | vdd | ready | enb over enb | en | ens | ready | vss
    x0 = nor_p.x2 + 0.27
    nand_p = pmos(cell, x0, 0.42, [0.35, 0.35], [WIDE, MIDDLE, WIDE])
    nand_n = nmos(cell, x0, 0.42, [0.35, 0.35], [WIDE, MIDDLE, END])
    pins = {}
    for k, net, y in ((0, "en", Y_EN), (1, "ready", Y_READY)):
        centre = gate_through(cell, nand_n, nand_p, k)
        poly_contact(cell, centre, y)
        mcon(cell, centre, y)
        pins[net] = (centre, y)
    stub(cell, nand_n.sd[0], low(Y_NMOS, 0.42), high(Y_PMOS, 0.42))
    stub(cell, nand_p.sd[2], high(Y_PMOS, 0.42), TRACK["enb"])
    xs["enb"] += [nand_n.sd[0], nand_p.sd[2]]
    to_top(cell, nand_p.sd[1], 0.42)
    to_vss(cell, nand_n.sd[2], 0.42)

    # Draw the headers in one orientation, vdd | gate | h, each gate tied to vss by a poly finger
    x0 = nand_p.x2 + 0.27
    for cross, y in zip(pairs, (Y_H1, Y_H2)):
        header = pmos(cell, x0, 0.42, [8.0], [END, END])
        to_top(cell, header.sd[0], 0.42)
        finger = header.gates[0][0] + 2.0
        box(cell, "poly", finger, TRACK["a"], finger + 0.35, Y_PMOS)
        poly_contact(cell, finger + 0.175, TRACK["a"])
        stub(cell, finger + 0.175, TRACK["a"], 0.29)

        # Join h to the cross-coupled source on met2
        for x in (cross.sd[0], header.sd[1]):
            if y > Y_PMOS + 0.42:
                stub(cell, x, low(Y_PMOS, 0.42), y + 0.165)
                box(cell, "li", x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
            mcon(cell, x, y)
            via1(cell, x, y)
        box(cell, "met2", cross.sd[0], y - 0.1, header.sd[1], y + 0.1)
        x0 = header.x2 + 0.27

    # Route the tracks: one met1 line a net, an mcon at every terminal on it
    for net, y in TRACK.items():
        for x in xs[net]:
            box(cell, "li", x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
            mcon(cell, x, y)
        box(cell, "met1", min(xs[net]) - 0.16, y - 0.16, max(xs[net]) + 0.16, y + 0.16)

    # Add taps, wells and implants
    width = x0 - 0.27 + 0.25
    tap_row(cell, "p", 0, width, 0)
    tap_row(cell, "n", 0, RAIL_WELL, Y_NTAP)
    tap_row(cell, "n", VDD_WELL, width, Y_NTAP)
    well(cell, 0, Y_PMOS - 0.18, RAIL_WELL, Y_NTAP + 0.59)
    well(cell, VDD_WELL, Y_PMOS - 0.18, width, Y_NTAP + 0.59)
    implant(cell, "n", 0, Y_NMOS - 0.175, width, Y_NMOS + 2.0 + 0.125)
    implant(cell, "p", 0, Y_PMOS - 0.125, width, Y_NTAP - 0.175)
    lvt(cell, 0, Y_NMOS - 0.18, width, Y_PMOS + 0.84 + 0.18)

    # Label the ports on met1
    label(cell, "met1", "a", a_x, TRACK["a"])
    label(cell, "met1", "clk", *clk)
    for net, at in pins.items():
        label(cell, "met1", net, *at)
    label(cell, "met1", "vss", width / 2, 0.2)
    label(cell, "met1", "rail", RAIL_WELL / 2, Y_NTAP + 0.2)
    label(cell, "met1", "vdd", (VDD_WELL + width) / 2, Y_NTAP + 0.2)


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
        picture(layout, png, 1200, 340)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
