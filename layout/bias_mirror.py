# Mirror array hard macro
from devices import SD, centre, mos, port, rect, ring, save, start, via, wire

# mirror rows, left to right, with the reference pair about ISNK's unit in the middle
ROW = ["dummy", "xm0", "xm1", "xm2", "xm3", "xmr0", "xms", "xmr1", "xm4", "xm5", "xm6", "xm7", "dummy"]
OUTPUT = {"xms": "ISNK", **{f"xm{k}": f"OUTI{k}" for k in range(8)}}
UNIT_W, UNIT_L = 10.8, 5.8
CASCODE_W, CASCODE_L = 6.0, 0.5

# floorplan in um: unit row from y = 0, cascode row above it, clamps left, cascode bias right
PITCH = 7.4
ROW2 = 12.4
ROW2_TOP = ROW2 + CASCODE_W
CLAMPS_X, BIAS_X = -3.2, 97.0
LEFT, RIGHT, BOTTOM, TOP = -5.5, 107.1, -1.2, 20.6

# met1 gate buses just above each row, over the gate contacts
IARR_BUS = (UNIT_W + 0.21, UNIT_W + 0.71)
ICAS_BUS = (ROW2_TOP + 0.21, ROW2_TOP + 0.71)
IARR_Y, ICAS_Y = sum(IARR_BUS) / 2, sum(ICAS_BUS) / 2


def draw_mirror():
    start("bias_mirror")
    sref = []

    # draw each unit with its cascode above its drain
    for column, name in enumerate(ROW):
        x = column * PITCH
        unit = mos(x, 0, UNIT_W, UNIT_L, gate="top")
        source, drain = unit["strips"]
        rect("met1", source[0], BOTTOM + 0.3, source[2], source[1])

        # Dummy cascodes take their gate bar below, so that the ICAS bus can pass over them.
        if name == "dummy":
            cascode = mos(drain[0], ROW2, CASCODE_W, CASCODE_L, gate="bottom")
            rect("met1", x, UNIT_W, cascode["strips"][1][2], ROW2)
            continue
        cascode = mos(drain[0], ROW2, CASCODE_W, CASCODE_L, gate="top")

        # join the unit's drain to the cascode's source on met2
        middle = centre(drain)[0]
        via(middle, UNIT_W - 0.4)
        via(middle, ROW2 + 0.4)
        wire("met2", middle, UNIT_W - 0.4, middle, ROW2 + 0.4)

        # take each output up to the top edge
        top_drain = centre(cascode["strips"][1])[0]
        if name in OUTPUT:
            via(top_drain, ROW2_TOP - 0.4)
            wire("met2", top_drain, ROW2_TOP - 0.4, top_drain, TOP - 0.15)
            port("met2", OUTPUT[name], top_drain - 0.15, TOP - 0.5, top_drain + 0.15, TOP)
            continue

        # return the reference cascodes' drains to IARR
        via(top_drain, ROW2 + 0.4)
        via(top_drain, IARR_Y)
        wire("met2", top_drain, IARR_Y, top_drain, ROW2 + 0.4)
        sref.append(middle)

    # Join the two reference drains (sref) below the vias of xms, whose drain runs up between them.
    for middle in sref:
        via(middle, UNIT_W - 1.2)
    wire("met2", sref[0], UNIT_W - 1.2, sref[1], UNIT_W - 1.2)

    # place the cascode bias, whose xcb drain is its own gate
    xcb = mos(BIAS_X, ROW2_TOP - 3.0, 3.0, CASCODE_L, gate="top")
    xmb = mos(BIAS_X + 2.0, ROW2_TOP - 1.6, 1.6, UNIT_L, gate="top", pad=2.0)
    rect("met1", xcb["strips"][0][0], ROW2_TOP, xcb["strips"][0][2], ICAS_BUS[0])
    rect("met1", xcb["strips"][1][0], ROW2_TOP - 1.4, xmb["strips"][0][2], ROW2_TOP - 1.0)
    rect("met1", xmb["strips"][1][0], ROW2_TOP, xmb["strips"][1][2], TOP - 0.8)

    # place the clamps xkc and xkl on one shared source
    clamps = mos(CLAMPS_X, 15.0, 1.0, CASCODE_L, fingers=2, gate="bottom")
    icas_drain, shared, iarr_drain = clamps["strips"]
    rect("met1", icas_drain[0], icas_drain[3], icas_drain[2], ICAS_BUS[0])
    gate = clamps["gate"]
    rect("met1", gate[0], 14.1, gate[2], gate[3])
    via(gate[0] + 0.4, 14.3)
    port("met2", "EN_B", LEFT, 14.15, gate[0] + 0.4, 14.45)
    via(centre(shared)[0], 15.5)
    via(LEFT + 0.8, 15.5)
    wire("met2", LEFT + 0.8, 15.5, centre(shared)[0], 15.5)

    # draw the gate buses and bring IARR and ICAS out to the left edge
    rect("met1", PITCH + SD, IARR_BUS[0], 11 * PITCH + SD + UNIT_L, IARR_BUS[1])
    rect("met1", CLAMPS_X, ICAS_BUS[0], xmb["gate"][2], ICAS_BUS[1])
    iarr_x = centre(iarr_drain)[0]
    via(iarr_x, 15.5)
    wire("met2", iarr_x, 15.5, iarr_x, IARR_Y)
    via(PITCH + 0.6, IARR_Y)
    wire("met2", iarr_x, IARR_Y, PITCH + 0.6, IARR_Y)
    port("met2", "IARR", LEFT, IARR_Y - 0.15, iarr_x, IARR_Y + 0.15)
    via(CLAMPS_X + 0.2, ICAS_Y)
    port("met2", "ICAS", LEFT, ICAS_Y - 0.15, CLAMPS_X + 0.2, ICAS_Y + 0.15)

    # close the substrate ring and label the ports that no device uses
    ring(LEFT + 0.5, BOTTOM, RIGHT, TOP - 0.5)
    port("met1", "VSS", LEFT + 0.5, 1.0, LEFT + 1.1, 3.0)
    port("met2", "VDD", LEFT, 4.0, LEFT + 1.5, 4.3)
    port("met2", "EN", LEFT, 6.0, LEFT + 1.5, 6.3)


if __name__ == "__main__":
    print("drawing bias_mirror")
    draw_mirror()
    save("bias_mirror")
