# lwt_gm layout

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from devices import (TRACK_PITCH, TRACK_W, Drawing, Island, Row, mcons, mim, res_high_po,  # noqa: E402
                     via1, via23, via34)

ROW_GAP = 1500
PORTS = ["inp", "inn", "outp", "outn", "cmsp", "cmsn", "vcm", "itune", "ibias", "vdd", "vss"]


def dummies(columns, gates):
    """Add a dummy finger at each end of an island, every terminal on the end column's net."""
    return [columns[0]] + columns + [columns[-1]], [columns[0]] + gates + [columns[-1]]


def quad_island(source, drain_a, drain_b):
    """Four fingers of each quad device about one source, A B B A."""
    columns, gates = [source], []
    for device in "ABBA":
        drain, gate = (drain_a, "g1") if device == "A" else (drain_b, "g2")
        columns += [drain, source]
        gates += [gate, gate]
    return Island(50, 0.5, *dummies(columns, gates))


def amplifier_rows(k, vp, vm, out):
    """The core amplifier k: its nfet row and its pfet row."""
    f1, f2, ts, od, p1, p2 = (f"a{k}_{name}" for name in ("f1", "f2", "ts", "od", "p1", "p2"))

    # input pair, A B B A three times about the tail node
    columns, gates = [f1], []
    for device in "ABBA" * 3:
        gate, far = (vp, f1) if device == "A" else (vm, f2)
        if columns[-1] == ts:
            columns.append(far)
        else:
            columns.append(ts)
        gates.append(gate)
    pair = Island(12, 1, *dummies(columns, gates))
    nrow = Row("nfet", [
        pair,
        Island(4, 2, ["vss", ts] * 5 + ["vss"], ["vtn"] * 10),
        Island(4, 4, [p1, "vss", p2], [od, od]),
        Island(5, 0.5, [od, p1], ["vcn"]),
        Island(5, 0.5, [p2, out], ["vcn"]),
    ], up=[vp, vm, f1, f2, "vtn", od, "vcn", out], body="vss")

    # fold sources, three islands of A B B A A B B A (each within reach of a
    # tap), and cascodes
    folds = [Island(3, 3, [f1, "vdd", f2, "vdd"] * 2 + [f1], ["vpf"] * 8) for _ in range(3)]
    prow = Row("pfet", folds + [
        Island(12, 0.5, [od, f1], ["vcp"]),
        Island(12, 0.5, [f2, out], ["vcp"]),
    ], up=["vpf", "vcp", od, out, f1, f2], body="vdd")
    return nrow, prow


def rows():
    """Every row of the cell, bottom to top, with what is drawn beside it."""
    # common-mode branch capacitor, four fingers of 42.5 x 20 um, a tap between
    # each two so that no diffusion lies 15 um from one
    cap = Row("nfet", [Island(42.5, 20, ["vss"] * 2, ["tc"]) for _ in range(4)], up=["tc"], body="vss",
              extra_down=["t"], reach_left=6)

    # CMFB sense pairs and their tails
    sense = Row("nfet", [
        Island(10, 1, ["outp", "ta", "d2", "ta", "outn"], ["cmsp", "vcm", "vcm", "cmsp"]),
        Island(18.75, 0.5, ["ta", "vss", "tb"], ["itune", "itune"]),
        Island(10, 1, ["outp", "tb", "d2", "tb", "outn"], ["cmsn", "vcm", "vcm", "cmsn"]),
    ], up=["cmsp", "cmsn", "vcm", "itune", "outp", "outn", "d2"], body="vss")

    # CMFB-driven output sources and D2 (lvt), in two islands of A B B A so
    # that no diffusion lies 15 um from a tap
    outputs = ["outp", "vdd", "outn", "vdd", "outp"]
    driven = Row("pfet_lvt", [
        Island(22, 3, outputs, ["d2"] * 4),
        Island(22, 3, outputs, ["d2"] * 4),
        Island(16.15, 3, ["d2", "vdd", "d2"], ["d2"] * 2),
    ], up=["outp", "outn", "d2"], body="vdd")

    # fixed output sources
    fixed = Row("pfet", [Island(36, 2, outputs, ["vbp"] * 4)], up=["outp", "outn", "vbp"], body="vdd")

    # nfet bias lines
    nbias = Row("nfet", [
        Island(2, 1, ["ibias", "vss", "vpb"], ["ibias", "ibias"]),
        Island(3, 0.5, ["vcas", "vc1", "vss"], ["vcas", "vc1"]),
        Island(4.3, 2, ["vpf", "vss"], ["itune"]),
        Island(0.5, 1.4, ["vss", "vpf"], ["ibias"]),
        Island(4, 2, ["vtn", "vss"], ["vtn"]),
        Island(1.87, 0.5, ["vcp", "vss"], ["itune"]),
        Island(0.57, 1, ["vss", "vcp"], ["ibias"]),
        Island(0.5, 11, ["vss", "vn1"], ["vcn"]),
        Island(0.71, 0.5, ["vn1", "vcn"], ["vcn"]),
    ], up=["ibias", "vpb", "vcas", "vc1", "vpf", "itune", "vtn", "vcp", "vcn"], body="vss")

    # pfet bias lines
    pbias = Row("pfet", [
        Island(10, 1, ["vpb", "vdd", "vcas"], ["vpb"] * 2),
        Island(0.5, 3, ["vdd", "vp1"], ["vcp"]),
        Island(1.71, 0.5, ["vp1", "vcp"], ["vcp"]),
        Island(3, 3, ["vf1", "vdd", "vt1"], ["vpf"] * 2),
        Island(3, 3, ["vdd", "vcn"], ["vpf"]),
        Island(1.71, 0.5, ["vf1", "vpf"], ["vcp"]),
        Island(1.71, 0.5, ["vt1", "vtn"], ["vcp"]),
        Island(13.6, 2, ["vdd", "vbp"], ["vbp"]),
    ], up=["vpb", "vcas", "vcn", "vp1", "vcp", "vpf", "vtn", "vbp"], body="vdd")

    # quad tail and the I_t lines
    tail_columns = ["vss", "s2"] * 4 + ["vss"]
    mtail = Row("nfet", [
        Island(28.625, 0.5, tail_columns, ["itune"] * 8),
        Island(12, 0.5, ["itune", "vss", "vbp"], ["itune", "itune"]),
        Island(1.8, 0.5, ["s1", "vss"], ["vdd"]),
    ], up=["s2", "itune", "vbp", "s1", "vdd"], body="vss")

    # triode pair tail
    ptail = Row("pfet", [Island(43.75, 1, ["vdd", "t"] * 4 + ["vdd"], ["vpb"] * 8)], up=["t", "vpb"], body="vdd")

    amp2n, amp2p = amplifier_rows(2, "x2", "inn", "g2")
    amp1n, amp1p = amplifier_rows(1, "x1", "inp", "g1")

    # triode pair, A B B A about t
    triode = Row("pfet_lvt", [Island(7, 1.5, *dummies(
        ["x1", "t", "x2", "t", "x1"], ["vss"] * 4))], up=["x1", "x2", "vss"], body="t")

    # quad cascodes, MC1 MC3 MC4 MC2
    cascodes = Row("nfet", [Island(30, 0.5, [c, x, c], ["vcas"] * 2)
                            for c, x in (("c1", "x1"), ("c3", "outp"), ("c4", "outn"), ("c2", "x2"))],
                   up=["vcas", "x1", "x2", "outp", "outn"], body="vss")

    # the quad, pair 1 at the ends and pair 2 in the middle
    quad = Row("nfet", [quad_island("s1", "c1", "c2"), quad_island("s2", "c3", "c4"),
                        quad_island("s2", "c3", "c4"), quad_island("s1", "c1", "c2")],
               up=["g1", "g2", "c1", "c2", "c3", "c4"], body="vss")

    return [cap, nbias, pbias, mtail, ptail, sense, driven, fixed, cascodes, triode,
            amp1n, amp1p, amp2p, amp2n, quad]


# met3 tracks, left to right: outputs at one end, the quad's gates at the other;
# each signal pair has a quiet track between its halves
TRACKS = ["outp", "cmsp", "vcm", "cmsn", "outn", "d2", "vbp", "vpb", "vcp", "vcn", "vtn", "vpf", "vcas",
          "ibias", "itune", "s1", "s2", "c3", "c4", "c1", "c2",
          "a2_f1", "a2_f2", "a2_od", "a1_f1", "a1_f2", "a1_od",
          "vp1", "g1", "x1", "inp", "tc", "inn", "x2", "g2", "t"]
RAIL_W = 3000


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    d = Drawing(layout, "lwt_gm")
    stack = rows()

    # tracks to the right of the widest row, then vdd and vss rails
    spine = max(row.width for row in stack) + 2000
    track_x = {net: spine + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
    track_x["vdd"] = spine + len(TRACKS) * TRACK_PITCH + RAIL_W / 2
    track_x["vss"] = track_x["vdd"] + RAIL_W + 1000
    bus_end = {net: x + 200 for net, x in track_x.items()}
    reach = {net: [] for net in track_x}

    # rows, bottom to top
    y = 0
    for row in stack:
        missing = [net for net in row.nets if net not in track_x and sum(net in r.nets for r in stack) > 1]
        assert not missing, f"no track for {missing}"
        y0 = y - row.bottom
        ends = {net: bus_end.get(net, row.width) for net in row.nets}
        for net, bus in row.draw(d, 0, y0, ends).items():
            if net in track_x:
                reach[net].append(bus)
                if net in ("vdd", "vss"):
                    d.box("met2", track_x[net] - RAIL_W / 2, bus - 150, track_x[net] + RAIL_W / 2, bus + 150)
                    for x in (track_x[net] - 800, track_x[net], track_x[net] + 800):
                        via23(d, x, bus)
                else:
                    via23(d, track_x[net], bus)
        if row is stack[0]:
            cap_row, cap_y0 = row, y0
        y = y0 + row.top + ROW_GAP
    top = y

    # common-mode branch resistor, left of the capacitor row
    pads = res_high_po(d, -4500, cap_y0 + 2000, 2, 7.5)
    for pad, net in zip(pads, ("t", "tc")):
        x = (pad[0] + pad[2]) / 2
        centres = mcons(d, x, pad[1] + 100, pad[3] - 100)
        bus = cap_y0 + cap_row.bus_y(net)
        if bus > pad[3]:
            d.box("met1", x - 130, centres[0] - 145, x + 130, bus + 160)
        else:
            d.box("met1", x - 130, bus - 160, x + 130, centres[-1] + 145)
        via1(d, x, bus)

    # MIM column right of the rails
    mims = [("XCG2", "g2", "vss", 44), ("XCF2", "inp", "g2", 25.5), ("XCF1", "inn", "g1", 25.5), ("XCG1", "g1", "vss", 44)]
    x_mim = track_x["vss"] + RAIL_W / 2 + 4000
    y_mim = top - sum(round(size * 1000) + 5000 for *_, size in mims)
    for name, top_net, bottom_net, size in mims:
        plate, upper = mim(d, x_mim, y_mim, size, size)
        link_top = y_mim + size * 500
        if bottom_net == "vss":
            # bottom plate joined to the vss rail
            d.box("met3", track_x["vss"], plate[1], plate[0] + 10, plate[1] + 4000)
        else:
            # bottom plate from its track on met4, landed left of capm
            yb = y_mim + 3000
            via34(d, track_x[bottom_net], yb)
            d.box("met4", track_x[bottom_net] - 170, yb - 250, x_mim - 600, yb + 250)
            d.box("met3", plate[0] - 1500, plate[1], plate[0] + 10, plate[3])
            via34(d, x_mim - 900, yb)
            reach[bottom_net].append(yb)
        # top plate from its track on met4
        via34(d, track_x[top_net], link_top)
        d.box("met4", track_x[top_net] - 170, link_top - 500, upper[0] + 10, link_top + 500)
        reach[top_net].append(link_top)
        y_mim += round(size * 1000) + 5000

    # met3 tracks and rails, with the port labels at the top
    top = max(top, y_mim)
    for net, x in track_x.items():
        if not reach[net]:
            continue
        half = RAIL_W / 2 if net in ("vdd", "vss") else TRACK_W / 2
        low = min(reach[net]) - 170
        high = top if net in ("vdd", "vss") else max(max(reach[net]) + 170, low + 800)
        if net in ("vdd", "vss"):
            low = -2000
        d.box("met3", x - half, low, x + half, high)
        if net in PORTS:
            d.pin("met3", net, x - half, high - 340, x + half, high)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    box = d.cell.dbbox()
    print(f"lwt_gm: {box.width():.1f} x {box.height():.1f} um, written to {path}")


if __name__ == "__main__":
    draw(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lwt_gm.gds"))
