# sylrosc core layout: stage and ring
import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
}

# sky130 rules used below (um)
CUT = 0.17            # licon and mcon
VIA = 0.15
END = 0.29            # diffusion from gate to the strip's end, one licon
MIDDLE = 0.28         # diffusion between two gates, one licon
ENDCAP = 0.13
PAD = 0.32            # met1 or met2 pad around one mcon or via

Mos = namedtuple("Mos", "sd gates y1 y2 x1 x2")


# Primitives: plain shapes in um, one call a device or a contact (layout/draw_ls.py uses them too)

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer + ".label"])).insert(db.DText(text, x, y))


def implant(cell, kind, x1, y1, x2, y2):
    box(cell, "nsdm" if kind == "n" else "psdm", x1, y1, x2, y2)


def well(cell, x1, y1, x2, y2):
    box(cell, "nwell", x1, y1, x2, y2)


def lvt(cell, x1, y1, x2, y2):
    box(cell, "lvtn", x1, y1, x2, y2)


def licons(w):
    """Centres, from the diffusion's lower edge, of the licon column that fits in width w."""
    count = max(1, int((w - CUT - 0.12) / 0.34 + 1e-9) + 1)
    first = (w - CUT - 0.34 * (count - 1)) / 2 + CUT / 2
    return [first + 0.34 * k for k in range(count)]


def mos(cell, kind, x, y, w, lengths, regions=None, implants=True):
    """Series gates on one diffusion strip, lower left corner at (x, y), gates vertical.

    regions: the source and drain lengths along the strip (default END, MIDDLE..., END), each with
    one licon column and an li pad. Returns the pads' centres (sd), the gates' spans and the strip.
    Devices of one kind closer than 0.63 um need one implant over both: implants=False, implant()."""
    regions = regions or [END] + [MIDDLE] * (len(lengths) - 1) + [END]
    sd, gates, at = [], [], x
    column = licons(w)
    for k, region in enumerate(regions):
        centre = at + region / 2
        sd.append(centre)
        for dy in column:
            box(cell, "licon", centre - CUT / 2, y + dy - CUT / 2, centre + CUT / 2, y + dy + CUT / 2)
        box(cell, "li", centre - CUT / 2, y + column[0] - CUT / 2 - 0.08, centre + CUT / 2, y + column[-1] + CUT / 2 + 0.08)
        at += region
        if k < len(lengths):
            gates.append((at, at + lengths[k]))
            box(cell, "poly", at, y - ENDCAP, at + lengths[k], y + w + ENDCAP)
            at += lengths[k]
    box(cell, "diff", x, y, at, y + w)
    if implants:
        implant(cell, kind, x - 0.125, y - 0.125, at + 0.125, y + w + 0.125)
        lvt(cell, min(g[0] for g in gates) - 0.18, y - 0.18, max(g[1] for g in gates) + 0.18, y + w + 0.18)
    return Mos(sd, gates, y, y + w, x, at)


def poly_contact(cell, x, y):
    """Licon on poly centred at (x, y): poly pad, npc and a vertical li pad."""
    half = CUT / 2
    box(cell, "licon", x - half, y - half, x + half, y + half)
    box(cell, "poly", x - half - 0.08, y - half - 0.05, x + half + 0.08, y + half + 0.05)
    box(cell, "npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    box(cell, "li", x - half, y - half - 0.08, x + half, y + half + 0.08)


def mcon(cell, x, y):
    """Mcon on li at (x, y) with its met1 pad."""
    box(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box(cell, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via1(cell, x, y):
    """Via from met1 to met2 at (x, y) with both pads."""
    box(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(cell, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def tap_row(cell, kind, x1, x2, y):
    """Tap strip 0.41 high from y (p: substrate, n: nwell), li and a met1 rail over it, from x1 to x2.

    The tap stops 0.2 short of each end (the nwell's overlap) and the rest runs to the ends, so that
    cells abut."""
    box(cell, "tap", x1 + 0.2, y, x2 - 0.2, y + 0.41)
    implant(cell, kind, x1, y - 0.125, x2, y + 0.535)
    box(cell, "li", x1, y + 0.12, x2, y + 0.29)
    box(cell, "met1", x1, y, x2, y + 0.41)
    at = x1 + 0.32
    while at + CUT <= x2 - 0.32:
        box(cell, "licon", at, y + 0.12, at + CUT, y + 0.29)
        if round((at - x1 - 0.32) / 0.34) % 2 == 0:
            box(cell, "mcon", at, y + 0.12, at + CUT, y + 0.29)
        at += 0.34


# Stage rows: ptap and vss, NMOS, the gate band, PMOS, ntap and rail
W = 0.42
Y_NMOS = 0.76
Y_BAND = 1.455
Y_PMOS = 1.775
Y_NTAP = 2.54
NM_ROUTE = (0.46, 0.63)
PM_ROUTE = (2.32, 2.49)
MARGIN = 0.2

# Gate lengths of cells/sylrosc_stage.spice
# The y poly crosses the band at the NMOS feedback gate's width, so the PMOS feedback gate must be
# at least as long, or that poly comes within 0.075 um of the PMOS diffusion.
L_NMOS = 2.2
L_NMOS_FEEDBACK = 3.0
L_PMOS = 0.46
L_PMOS_FEEDBACK = 3.0

# Place the pins from the lengths: a on the first input gate, y between the two straps
MN3_RIGHT = MARGIN + 3 * END + MIDDLE + 2 * L_NMOS + 0.27 + L_NMOS_FEEDBACK
STAGE_WIDTH = round(MN3_RIGHT + END + MARGIN, 3)
STAGE_A = 0.8
STAGE_Y = round(MN3_RIGHT - L_PMOS_FEEDBACK / 2, 3)
RUN_WIDTH = 2.64


def rows(cell, width):
    """Taps, rails, wells and implants across a cell of the row."""
    tap_row(cell, "p", 0, width, 0)
    tap_row(cell, "n", 0, width, Y_NTAP)
    implant(cell, "n", 0, Y_NMOS - 0.175, width, Y_NMOS + W + 0.125)
    implant(cell, "p", 0, Y_PMOS - 0.125, width, Y_NTAP - 0.175)
    lvt(cell, 0, Y_NMOS - 0.18, width, Y_PMOS + W + 0.18)
    well(cell, 0, Y_PMOS - 0.18, width, Y_NTAP + 0.59)


def li_down(cell, x, y_top, y_bottom):
    box(cell, "li", x - CUT / 2, y_bottom, x + CUT / 2, y_top)


def pad_low(y):
    return y + licons(W)[0] - CUT / 2 - 0.08


def pad_high(y):
    return y + licons(W)[-1] + CUT / 2 + 0.08


def draw_stage(cell, dummy=False):
    """The six devices of sylrosc_stage, pins a and y on met1 pads in the band (STAGE_A, STAGE_Y).

    A dummy has every terminal and gate on vss: LVS drops such shorted devices, so the schematic
    needs no dummy."""
    rows(cell, STAGE_WIDTH)
    x0 = MARGIN

    # NMOS: vss | MN2 a | nm | MN1 a | y, and nm | MN3 y | rail
    chain_n = mos(cell, "n", x0, Y_NMOS, W, [L_NMOS, L_NMOS], implants=False)
    mn3 = mos(cell, "n", chain_n.x2 + 0.27, Y_NMOS, W, [L_NMOS_FEEDBACK], implants=False)

    # PMOS: rail | MP2 a | pm | MP1 a | y under the NMOS gates, and vss | MP3 y | pm
    chain_p = mos(cell, "p", chain_n.gates[0][1] - L_PMOS - END, Y_PMOS, W, [L_PMOS, L_PMOS],
                  implants=False)
    mp3 = mos(cell, "p", mn3.gates[0][1] - L_PMOS_FEEDBACK - END, Y_PMOS, W, [L_PMOS_FEEDBACK],
              implants=False)

    # Join the input gates through the band
    n_top, p_bottom = Y_NMOS + W + ENDCAP, Y_PMOS - ENDCAP
    box(cell, "poly", chain_p.gates[0][0], Y_NMOS + W + 0.075, chain_p.gates[1][1], Y_PMOS - 0.075)
    a_x = STAGE_A
    box(cell, "poly", a_x - 0.165, n_top - 0.06, a_x + 0.165, Y_BAND + 0.135)
    poly_contact(cell, a_x, Y_BAND)

    # Join the feedback gates (MN3 and MP3, on y) through the band
    y_gate = mn3.gates[0]
    box(cell, "poly", y_gate[0], n_top - 0.06, y_gate[1], p_bottom + 0.1)
    y_x = (y_gate[0] + y_gate[1]) / 2
    poly_contact(cell, y_x, Y_BAND)

    # Route vss: MN2 to the ptap, MP3 down to the rail on met1
    n_low, n_high = pad_low(Y_NMOS), pad_high(Y_NMOS)
    p_low, p_high = pad_low(Y_PMOS), pad_high(Y_PMOS)
    li_down(cell, chain_n.sd[0], n_low, 0.29)
    mcon(cell, mp3.sd[0], Y_PMOS + W / 2)
    box(cell, "met1", mp3.sd[0] - PAD / 2, 0, mp3.sd[0] + PAD / 2, Y_PMOS + W / 2)

    # Route nm and pm below and above their rows
    nm_end = mn3.sd[1] if dummy else mn3.sd[0]
    box(cell, "li", chain_n.sd[1] - CUT / 2, NM_ROUTE[0], nm_end + CUT / 2, NM_ROUTE[1])
    for x in (chain_n.sd[1], mn3.sd[0]) + ((mn3.sd[1],) if dummy else ()):
        li_down(cell, x, n_low, NM_ROUTE[0])
    pm_start = chain_p.sd[0] if dummy else chain_p.sd[1]
    box(cell, "li", pm_start - CUT / 2, PM_ROUTE[0], mp3.sd[1] + CUT / 2, PM_ROUTE[1])
    for x in (chain_p.sd[1], mp3.sd[1]) + ((chain_p.sd[0], chain_p.sd[2]) if dummy else ()):
        li_down(cell, x, PM_ROUTE[1], p_high)

    # Route y: both drains and the feedback gates on the band's li
    y_out = STAGE_Y
    box(cell, "li", chain_p.sd[2] - CUT / 2, Y_BAND - CUT / 2, y_x + CUT / 2 + 0.08, Y_BAND + CUT / 2)
    li_down(cell, chain_p.sd[2], p_low, Y_BAND)
    li_down(cell, chain_n.sd[2], Y_BAND, n_high)
    mcon(cell, a_x, Y_BAND)
    mcon(cell, y_out, Y_BAND)

    if dummy:
        # Tie nm, y and a to vss
        li_down(cell, chain_n.sd[1] + 0.9, NM_ROUTE[0], 0.29)
        for x in (a_x, y_out):
            box(cell, "met1", x - PAD / 2, 0, x + PAD / 2, Y_BAND)
        return

    # Route rail: MP2 to the ntap, MN3 up to the rail on met1
    li_down(cell, chain_p.sd[0], Y_NTAP + 0.12, p_high)
    mcon(cell, mn3.sd[1], Y_NMOS + W / 2)
    box(cell, "met1", mn3.sd[1] - PAD / 2, Y_NMOS + W / 2, mn3.sd[1] + PAD / 2, Y_NTAP + 0.41)


def draw_run(cell):
    """Run inverter (XMIN, XMIP) and the clamp XMCL; returns where run and n1 are reached."""
    rows(cell, RUN_WIDTH)
    x0 = MARGIN
    wide = 0.4    # drain wide enough that runb's li clears the run contact

    # NMOS: vss | XMIN run | runb, and vss | XMCL runb | n1; PMOS: rail | XMIP run | runb
    xmin = mos(cell, "n", x0, Y_NMOS, W, [0.35], regions=[END, wide], implants=False)
    xmcl = mos(cell, "n", xmin.x2 + 0.27, Y_NMOS, W, [0.35], implants=False)
    xmip = mos(cell, "p", x0, Y_PMOS, W, [0.35], regions=[END, wide], implants=False)

    # Join run through the band; runb's contact on the clamp gate
    run_gate, clamp_gate = xmin.gates[0], xmcl.gates[0]
    box(cell, "poly", run_gate[0], Y_NMOS + W, run_gate[1], Y_PMOS)
    run_x = (run_gate[0] + run_gate[1]) / 2
    poly_contact(cell, run_x, Y_BAND)
    clamp_x = (clamp_gate[0] + clamp_gate[1]) / 2
    box(cell, "poly", clamp_gate[0], Y_NMOS + W, clamp_gate[1], Y_BAND + 0.135)
    poly_contact(cell, clamp_x, Y_BAND)
    box(cell, "npc", run_x - 0.185, Y_BAND - 0.185, clamp_x + 0.185, Y_BAND + 0.185)

    # Route runb: both drains to the clamp gate
    n_low, n_high = pad_low(Y_NMOS), pad_high(Y_NMOS)
    p_low, p_high = pad_low(Y_PMOS), pad_high(Y_PMOS)
    box(cell, "li", xmin.sd[1] - CUT / 2, n_low, xmin.sd[1] + CUT / 2, p_high)
    box(cell, "li", xmin.sd[1] - CUT / 2, Y_BAND - CUT / 2, clamp_x + CUT / 2 + 0.08, Y_BAND + CUT / 2)

    # Route vss, rail, run and n1
    li_down(cell, xmin.sd[0], n_low, 0.29)
    li_down(cell, xmcl.sd[0], n_low, 0.29)
    li_down(cell, xmip.sd[0], Y_NTAP + 0.12, p_high)
    mcon(cell, run_x, Y_BAND)
    mcon(cell, xmcl.sd[1], Y_NMOS + W / 2)
    via1(cell, xmcl.sd[1], Y_NMOS + W / 2)
    return (run_x, Y_BAND), (xmcl.sd[1], Y_NMOS + W / 2)


# The loop wire runs at minimum width over the field above the nwell, not over the rail: over
# met1 it put 16.7 fF on y and cost 8% of the frequency.
LOOP_TRACK = 3.47
WIRE = 0.14
N1_TRACK = Y_NMOS + W / 2


def draw_ring(layout, stage, dummy):
    """13 stages in a row between two dummies, run inverter and clamp at the left end."""
    ring = layout.create_cell("sylrosc_ring")
    run_cell = layout.create_cell("sylrosc_ring_run")
    run_pin, n1_pin = draw_run(run_cell)
    ring.insert(db.DCellInstArray(run_cell.cell_index(), db.DTrans(0, 0)))

    # Place the dummies and the stages
    left = [RUN_WIDTH + STAGE_WIDTH * k for k in range(15)]
    for k, x in enumerate(left):
        ring.insert(db.DCellInstArray((dummy if k in (0, 14) else stage).cell_index(), db.DTrans(x, 0)))
    stages = left[1:14]

    # Link each stage's output to the next stage's input on li
    for k in range(12):
        x1, x2 = stages[k] + STAGE_Y, stages[k + 1] + STAGE_A
        box(ring, "li", x1, Y_BAND - CUT / 2, x2, Y_BAND + CUT / 2)
        label(ring, "met1", f"n{k + 1}", x1, Y_BAND)

    # Close the loop on met2: stage 13's output to stage 1's input
    y_x, a_x = stages[12] + STAGE_Y, stages[0] + STAGE_A
    for x in (y_x, a_x):
        via1(ring, x, Y_BAND)
        box(ring, "met2", x - WIRE / 2, Y_BAND, x + WIRE / 2, LOOP_TRACK + WIRE / 2)
    box(ring, "met2", a_x - WIRE / 2, LOOP_TRACK - WIRE / 2, y_x + WIRE / 2, LOOP_TRACK + WIRE / 2)

    # Run the clamp's drain to n1 on met2
    n1_x = stages[0] + STAGE_Y
    via1(ring, n1_x, Y_BAND)
    box(ring, "met2", n1_pin[0], N1_TRACK - WIRE / 2, n1_x + WIRE / 2, N1_TRACK + WIRE / 2)
    box(ring, "met2", n1_x - WIRE / 2, N1_TRACK - WIRE / 2, n1_x + WIRE / 2, Y_BAND)

    # Label the ports
    width = left[-1] + STAGE_WIDTH
    label(ring, "met1", "vss", width / 2, 0.2)
    label(ring, "met1", "rail", width / 2, Y_NTAP + 0.2)
    label(ring, "met1", "run", *run_pin)
    label(ring, "met1", "y", y_x, Y_BAND)
    return ring


def stage_ports(cell):
    label(cell, "met1", "a", STAGE_A, Y_BAND)
    label(cell, "met1", "y", STAGE_Y, Y_BAND)
    label(cell, "met1", "vss", STAGE_WIDTH / 2, 0.2)
    label(cell, "met1", "rail", STAGE_WIDTH / 2, Y_NTAP + 0.2)


def build():
    """Two layouts: the stage alone, and the ring with its own copy of the stage."""
    stage_layout = db.Layout()
    stage_layout.dbu = 0.001
    draw_stage(stage_layout.create_cell("sylrosc_stage"))
    stage_ports(stage_layout.top_cell())

    ring_layout = db.Layout()
    ring_layout.dbu = 0.001
    stage = ring_layout.create_cell("sylrosc_stage")
    draw_stage(stage)
    dummy = ring_layout.create_cell("sylrosc_stage_dummy")
    draw_stage(dummy, dummy=True)
    draw_ring(ring_layout, stage, dummy)
    return {"sylrosc_stage": stage_layout, "sylrosc_ring": ring_layout}


def picture(layout, path, width, height):
    """A small PNG of one cell, in the kit's colours where its layer file is found."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    props = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(path), width, height, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="Draw sylrosc_stage and sylrosc_ring")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS files")
    parser.add_argument("--png", help="folder for layout_stage.png and layout_ring.png")
    args = parser.parse_args()

    # Write each cell's GDS, then its picture
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = {"sylrosc_stage": (900, 360), "sylrosc_ring": (2400, 110)}
    for name, layout in build().items():
        path = out / f"{name}.gds"
        layout.write(str(path))
        extent = layout.top_cell().dbbox()
        print(f"wrote {path}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.1f} um2")
        if args.png:
            png = Path(args.png) / f"layout_{name.removeprefix('sylrosc_')}.png"
            picture(layout, png, *sizes[name])
            print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
