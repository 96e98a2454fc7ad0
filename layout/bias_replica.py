# Replica hard macro
from devices import BAR, BAR_GAP, IMPLANT, SD, centre, fingers, port, rect, res_high_po, ring, save, start, via, wire

# PA finger
FINGER_W, FINGER_L = 2.0, 0.15

# resistor row, left to right, with R_S between the two R_REF units
RESISTORS = ["dummy", "xrref1", "xrsense", "xrref2", "dummy"]
RES_W, RES_L = 4.0, 25.5
RES_PITCH = RES_W + 0.4 + 0.84

# floorplan in um: fingers from y = 2.2, resistor bodies from y = 7.8, ring outside
FINGERS_Y = 2.2
RES_Y = 7.8
RES_X = 0.6 + 1.2 + RES_W / 2
RIGHT = RES_X + 4 * RES_PITCH + RES_W / 2 + 1.2 + 0.6
TOP = RES_Y + RES_L + 2.28 + 1.0 + 0.6

# heights of the met2 runs to the left edge
GATE_Y = FINGERS_Y - BAR_GAP - BAR / 2
SOURCE_Y = FINGERS_Y + 0.6
SENSE_Y = 4.9
REFMID_Y = RES_Y - 1.0


def draw_replica():
    start("bias_replica")
    columns = [RES_X + index * RES_PITCH for index in range(len(RESISTORS))]

    # Draw the fingers upright, gates along y and the bar below, with the drain shared in the
    # middle. Draw the PA the same way, because the models do not see orientation and silicon does.
    middle = columns[2]
    x = middle - SD / 2 - FINGER_L - SD
    (source0, drain, source1), gate = fingers(x, FINGERS_Y, 2, FINGER_W, FINGER_L)

    # The dummies stand on diffusions of their own, because the outer strips are SOURCE and
    # not VSS. Tie every terminal of each to the ring, and close the implant over the gaps.
    dummies = (x - 0.3 - 2 * SD - FINGER_L, source1[2] + 0.3)
    for left in dummies:
        fingers(left, FINGERS_Y, 1, FINGER_W, FINGER_L)
        rect("met1", left, 0.3, left + 2 * SD + FINGER_L, FINGERS_Y + FINGER_W)
    rect("nsdm", dummies[0] - IMPLANT, FINGERS_Y - IMPLANT, dummies[1] + 2 * SD + FINGER_L + IMPLANT,
         FINGERS_Y + FINGER_W + IMPLANT)

    # draw the resistors and tie both ends of each dummy to the ring
    ends = {}
    for name, column in zip(RESISTORS, columns):
        ends.setdefault(name, []).append(res_high_po(column, RES_Y, RES_W, RES_L))
    for bottom, top in ends["dummy"]:
        side = (0.3, bottom[0]) if bottom[0] < middle else (bottom[2], RIGHT - 0.3)
        for end in (bottom, top):
            height = centre(end)[1]
            rect("met1", side[0], height - 0.5, side[1], height + 0.5)
    (ref1_bottom, ref1_top), = ends["xrref1"]
    (sense_bottom, sense_top), = ends["xrsense"]
    (ref2_bottom, ref2_top), = ends["xrref2"]

    # join R_REF's units under R_S on met2
    via(centre(ref1_bottom)[0], REFMID_Y)
    via(centre(ref2_bottom)[0], REFMID_Y)
    wire("met2", centre(ref1_bottom)[0], REFMID_Y, centre(ref2_bottom)[0], REFMID_Y)

    # join the tops of R_S and the first R_REF unit, and take VDD and REFN to the top edge
    vdd_y = centre(sense_top)[1]
    rect("met1", ref1_top[2], vdd_y - 0.5, sense_top[0], vdd_y + 0.5)
    vdd_x = (ref1_top[2] + sense_top[0]) / 2
    via(vdd_x, vdd_y)
    wire("met2", vdd_x, vdd_y, vdd_x, TOP - 0.15)
    port("met2", "VDD", vdd_x - 0.15, TOP - 0.5, vdd_x + 0.15, TOP)
    refn_x = centre(ref2_top)[0]
    via(refn_x, vdd_y)
    wire("met2", refn_x, vdd_y, refn_x, TOP - 0.15)
    port("met2", "REFN", refn_x - 0.15, TOP - 0.5, refn_x + 0.15, TOP)

    # run the drain up to R_S and out to the left edge
    rect("met1", drain[0], drain[3], drain[2], sense_bottom[1])
    via(middle, SENSE_Y)
    wire("met2", 0.15, SENSE_Y, middle, SENSE_Y)
    port("met2", "SENSE", 0, SENSE_Y - 0.15, 1.0, SENSE_Y + 0.15)

    # The via sits on the bare 0.29 um strip, which encloses it by 0.07 um. A landing of its
    # own would come within 0.135 um of the drain strip.
    for strip in (source0, source1):
        rect("via", centre(strip)[0] - 0.075, SOURCE_Y - 0.075, centre(strip)[0] + 0.075, SOURCE_Y + 0.075)
    rect("met2", 0, SOURCE_Y - 0.15, centre(source1)[0] + 0.25, SOURCE_Y + 0.15)
    port("met2", "SOURCE", 0, SOURCE_Y - 0.15, 1.0, SOURCE_Y + 0.15)

    # take the gate bar out to the left edge
    via(centre(gate)[0], GATE_Y)
    wire("met2", 0.15, GATE_Y, centre(gate)[0], GATE_Y)
    port("met2", "GATE", 0, GATE_Y - 0.15, 1.0, GATE_Y + 0.15)

    # close the substrate ring
    ring(0, 0, RIGHT, TOP)
    port("met1", "VSS", 0, 10.0, 0.6, 12.0)


if __name__ == "__main__":
    print("drawing bias_replica")
    draw_replica()
    save("bias_replica")
