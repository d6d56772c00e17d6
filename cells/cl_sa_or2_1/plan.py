# cl_sa_or2_1 placement and wiring plan: legs and precharge, amplifier in two mirror halves, NAND latch

from clsense import layers
from clsense.layout import CONTACT, POLY_AROUND_CONTACT, box

PAD = CONTACT / 2 + POLY_AROUND_CONTACT

SITES = 33

# The amplifier's halves mirror each other about the keeper: LATCH, IN, TAIL finger, then the
# keeper between two diffusion breaks, and the same columns in reverse order on the right.
N_ROW = ("clk_b XN_CLKINV VSS XN_VG VG XN_LEGB BL XN_LEGA VG XN_REF BL_N - "
         "out1 XN_LATCH1 x1 XN_IN1 tail XN_TAILa VSS | x1 XN_KEEP x2 | VSS XN_TAILb tail XN_IN2 x2 XN_LATCH2 out2 | "
         "VSS XN_RESETL n_stack XN_NHOLD y_n | VSS XN_SET y_stack XN_YHOLD Y")
P_ROW = ("clk_b XP_CLKINV VDD - VDD XP_PREBL BL XP_EQ BL_N XP_PREBLN VDD XP_VGCAP VDD | "
         "VDD XP_LATCH1 out1 XP_RESET1 VDD XP_RESET3 x1 - x2 XP_RESET4 VDD XP_RESET2 out2 XP_LATCH2 VDD "
         "XP_RESETL y_n XP_NHOLD VDD XP_SET Y XP_YHOLD VDD")
SPLIT = ["XN_LEGB", "XN_LEGA", "XN_REF", "XN_IN1", "XN_IN2"]
BARE = ["n_stack", "y_stack"]

# Column indices
CAPACITOR = 5
LATCH1, IN1, TAILA, KEEPER, TAILB, IN2, LATCH2 = range(6, 13)
RESETL = 13

# The reference leg is lifted so that its contact clears the VG lane, and the keeper so that its
# contacts clear the tail's lane, both under the NMOS strip.
LANE_LIFT = 0.30

# Room added to the least pitches, by the index of the column on the left
ROOM = {
    0: 0.03,    # the CLK gate line clear of XN_VG's wider diffusion
    1: 0.03,    # the clk_b gate line clear of LEGB's wider diffusion
    3: 0.03,    # LEGA's diffusion clear of the lifted REF's gate
    4: 0.60,    # BL's jumper contact beside the capacitor's gate, and out1's stub to match out2
    6: 0.06,    # IN1's diffusion clear of LATCH1's gate line, and out2's contact clear of IN1's gate
    7: 0.03,    # IN1's diffusion clear of TAILa's gate line, and RESET1's gate clear of RESET3's diffusion
    10: 0.03,   # IN2's diffusion clear of TAILb's gate line, and RESET2's gate clear of RESET4's diffusion
    11: 0.06,   # LATCH2's gate line clear of IN2's diffusion
    15: 0.07,   # y_n's contacts on YHOLD clear of SET's gate
}
# out1's riser between the MOS capacitor and LATCH1
RISER_LEFT = 0.72
RISER_RIGHT = 0.71
# From each TAIL finger to the keeper: the tail's drop to the lane, the x jumper and out2's step
TAIL_TO_KEEPER = 1.93
TAIL_DROP = 0.65

# Channel heights of the legs
CLOCK_BAR = 1.21
CLK_PIN = 1.69
LEGS = 1.32
REF = 1.80
BL_JUMPER = 2.20
BL_N_CROSSING = 2.22

# BL's jumper steps down this far right of BL_N's contact and ends further on
BL_STEP = 0.26
BL_OFFSET = 0.45
BL_END = 2.06
# The MOS capacitor's gate comes down to the VG lane on a line of least width, which leaves room
# for BL's jumper contact beside it.
CAPACITOR_LINE = 0.13

# Channel tracks of the amplifier. tail runs lowest, over the TAIL fingers' VSS contacts; x1 and
# x2 above it, then four tracks for the bit-lines and the outputs. Left of the axis the
# tracks carry BL_N, out2, BL and out1; right of it BL_N, out1 and out2, so that each output has
# the other's place in the other half.
TAIL = 1.02
X = 1.36
TRACKS = (1.70, 2.04, 2.38, 2.72)
BL_N, LOW, BL, HIGH = TRACKS
# SAE's bar over the PMOS strip is kept thinner than the long RESET1 and RESET2 gates, so that it
# clears the x jumpers' upper pads. Its contacts, and how far down their Metal1 reaches
SAE_BAR = 0.13
SAE_CONTACT = 3.30
SAE_LOW = 2.98
# The outputs change places about the axis: out1 steps down on a short poly jumper left of the
# keeper's gate, out2 rises over it on a poly jumper right of the keeper's gate, and out1 then
# drops to out2's former track.
STEP = 0.80
OUT1_DROP = 1.25
# The x jumpers' upper contacts, above the top track
X_HIGH = 3.06
KEEPER_VDD = 3.06

# The Metal1 lane under the NMOS strip, for VG and tail, far enough from the VSS rail for the
# space of long parallel lines (M1.e)
LANE = 0.52
LANE_REACH = 0.94

# Channel heights of the NAND latch: y_n low and Y above it on either side, with out2 between.
# out1's bar from LATCH2 to RESETL clears LATCH2's wide diffusion by running into the pad of
# LATCH2's gate contact, since the poly space leaves no room between the two.
BRIDGES = 1.75
Y_N_LOW = 1.20
Y_LOW = 1.54
OUT2 = 1.88
Y_N_HIGH = 2.22
Y_HIGH = 2.56

# A gate contact moved sideways over a region that keeps out of the channel
CONTACT_SHIFT = 0.185
# The A and REF pins stand one above the other. A's pad reaches left of its contact and REF's
# contact moves further left than the others, so that at every site offset each of the two keeps a
# Metal2 track of its own for the router.
A_PAD_LEFT = 0.195
REF_CONTACT_SHIFT = 0.255
# clk_b's contact moves less, so that its pad clears both the CLK gate line and LEGB's diffusion.
CLOCK_BAR_SHIFT = 0.10


def draw(cell):
    pitches = cell.least_pitches(N_ROW, P_ROW, bare=BARE)
    for index, extra in ROOM.items():
        pitches[index] += extra
    pitches[CAPACITOR] = max(pitches[CAPACITOR], RISER_LEFT + RISER_RIGHT)
    pitches[TAILA] = pitches[KEEPER] = max(pitches[TAILA], TAIL_TO_KEEPER)
    cell.place(N_ROW, P_ROW, pitches=pitches, left=0.11, split=SPLIT, bare=BARE,
               lift={("XN_REF", "XN_REF"): LANE_LIFT, ("XN_KEEP", "XN_KEEP"): LANE_LIFT},
               single=["BL", "BL_N", "out1", "out2", "VDD"], low=["x1", "x2"])
    legs(cell)
    amplifier(cell)
    output_latch(cell)


def lane(cell, net, regions, contacts=()):
    """Joins NMOS regions, and gate contacts already at its height, on the Metal1 lane under the strip."""
    xs = [cell.contact_x("n", index, net) for index in regions]
    for x in xs:
        cell.metal1(net, x - 0.13, LANE - 0.08, x + 0.13, LANE_REACH)
    xs += list(contacts)
    cell.wire(net, LANE, min(xs), max(xs))


def legs(cell):
    # clk_b from the left edge to the VG controller
    cell.through(0, "clk_b")
    clock_bar = cell.gate("XN_VG", CLOCK_BAR, dx=-CLOCK_BAR_SHIFT)
    cell.wire("clk_b", CLOCK_BAR, cell.contact_x("n", 0), clock_bar)

    # CLK on the inverter, and over the PMOS strip on the precharge gates
    clock = cell.gate("XN_CLKINV", CLK_PIN, dx=CONTACT_SHIFT)
    cell.metal1("CLK", clock - 0.13, CLK_PIN - 0.08, clock + 0.13, CLK_PIN + 0.32)
    cell.pin("CLK", clock, CLK_PIN)
    cell.bridge_above("XP_CLKINV", "XP_PREBLN")

    # the legs' pins, beside their VG regions
    b_n = cell.gate("XN_LEGB", LEGS, dx=-CONTACT_SHIFT)
    cell.metal1("B_N", b_n - 0.13, LEGS - 0.08, b_n + 0.13, LEGS + 0.32)
    cell.pin("B_N", b_n, LEGS)
    a = cell.gate("XN_LEGA", LEGS, dx=CONTACT_SHIFT)
    cell.metal1("A", a - A_PAD_LEFT, LEGS - 0.08, a + 0.155, LEGS + 0.22)
    cell.pin("A", a, LEGS)
    ref = cell.gate("XN_REF", REF, dx=-REF_CONTACT_SHIFT)
    cell.metal1("REF", ref - 0.31, REF - 0.08, ref + 0.20, REF + 0.16)
    cell.pin("REF", ref, REF)

    # VG on the lane from both leg regions to the MOS capacitor's gate
    capacitor = cell.gate("XP_VGCAP", LANE, line=CAPACITOR_LINE)
    lane(cell, "VG", [2, 4], [capacitor])

    # BL straight across, then under BL_N on a poly jumper, and up to its track
    cell.through(3, "BL")
    # The jumper steps down past BL_N's drain, to keep its end contact under the MOS capacitor.
    bl_n = cell.contact_x("n", 5, "BL_N")
    bl = bl_n + BL_OFFSET
    step = bl_n + BL_STEP
    cell.jumper("BL", (cell.contact_x("n", 3), BL_JUMPER), (step, BL_JUMPER), (step, BL_END), (bl, BL_END))
    cell.metal1("BL", bl - 0.13, BL_END, bl + 0.13, BL + 0.08)

    # BL_N from the reference leg's drain up to the equaliser, and out on its track
    cell.extend("n", 5, BL_N_CROSSING)
    cell.extend("p", 4, BL_N_CROSSING)
    cell.wire("BL_N", BL_N_CROSSING, cell.contact_x("p", 4), bl_n)


def amplifier(cell):
    left = cell.columns[LATCH1]
    axis = cell.columns[KEEPER]

    # out1 rises beside LATCH1 on a poly jumper under the bit-lines, crosses LATCH1's gate on
    # top and drops onto its PMOS drains; out2 mirrors it on the right in Metal1, since no
    # track passes there.
    riser = left - RISER_RIGHT
    out1_n = cell.contact_x("n", LATCH1, "out1")
    cell.extend("n", LATCH1, X, "out1")
    cell.wire("out1", X, riser, out1_n)
    cell.jumper("out1", (riser, X), (riser, HIGH))
    # out2 passes through the NAND latch on its way to SET, while out1 reaches RESETL on a short
    # poly bridge, so out1 gets a stub over the MOS capacitor and BL_N's precharge device to match.
    stub = cell.contact_x("p", 4) + 0.13 + 0.18
    cell.wire("out1", HIGH, stub, riser)
    cell.extend("p", IN1, HIGH, "out1")
    out2_n = cell.contact_x("n", RESETL, "out2")
    cell.extend("n", RESETL, HIGH, "out2")
    cell.extend("p", LATCH2, HIGH, "out2")

    # the cross-coupled gates, each reached over the region on the axis side
    out2_gate = cell.gate("XN_LATCH1", LOW, dx=CONTACT_SHIFT)
    out1_gate = cell.gate("XN_LATCH2", LOW, dx=-CONTACT_SHIFT)

    # x1 and x2 just above the tail, each from its LATCH region to the keeper, and up to its
    # reset device on a jumper under every track
    x_jumpers = []
    for side, (latch_region, keeper_region, tail_column, reset_region) in (
            ("x1", (IN1, KEEPER, TAILA, KEEPER)), ("x2", (LATCH2, TAILB, TAILB, TAILB))):
        sign = 1 if side == "x1" else -1
        jumper = cell.columns[tail_column] + sign * TAIL_DROP
        x_jumpers.append(jumper)
        cell.extend("n", latch_region, X, side)
        cell.extend("n", keeper_region, X, side)
        ends = [cell.contact_x("n", latch_region, side), cell.contact_x("n", keeper_region, side), jumper]
        cell.wire(side, X, min(ends), max(ends))
        cell.jumper(side, (jumper, X), (jumper, X_HIGH))
        reset = cell.contact_x("p", reset_region, side)
        cell.extend("p", reset_region, X_HIGH, side)
        cell.wire(side, X_HIGH, min(reset, jumper), max(reset, jumper))

    # tail over the TAIL fingers' VSS contacts, and under the keeper on the lane
    tail_left, tail_right = cell.contact_x("n", TAILA, "tail"), cell.contact_x("n", IN2, "tail")
    cell.extend("n", TAILA, TAIL)
    cell.extend("n", IN2, TAIL)
    for start, drop in ((tail_left, x_jumpers[0]), (tail_right, x_jumpers[1])):
        cell.wire("tail", TAIL, min(start, drop) - 0.08, max(start, drop) + 0.08)
        cell.metal1("tail", drop - 0.08, LANE - 0.08, drop + 0.08, TAIL)
    cell.wire("tail", LANE, x_jumpers[0] - 0.08, x_jumpers[1] + 0.08)

    # The keeper's gate reaches VDD through the empty PMOS column on a line only as wide as its
    # pad, which leaves room beside it for the outputs' steps.
    keeper = cell.gate("XN_KEEP", KEEPER_VDD, line=2 * PAD)
    cell.metal1("VDD", keeper - 0.13, KEEPER_VDD - 0.08, keeper + 0.13, cell.row["rails"]["vdd"]["lower_y"])

    # BL to IN1, BL_N to IN2 and on as far as out2's riser, as it comes from out1's on the left
    leg = cell.contact_x("n", 5, "BL_N")
    bl = cell.gate("XN_IN1", BL)
    cell.wire("BL", BL, leg + BL_OFFSET - 0.08, bl)
    cell.gate("XN_IN2", BL_N)
    cell.wire("BL_N", BL_N, leg - 0.13, out2_n - 0.39)

    # the outputs change places about the axis
    cell.wire("out1", HIGH, riser, axis - STEP)
    cell.jumper("out1", (axis - STEP, HIGH), (axis - STEP, BL))
    # The jumper's two pads are one track apart, so the notch between them is filled.
    cell.add_poly("out1", box(axis - STEP - PAD, BL, axis - STEP + PAD, HIGH), field=True)
    cell.wire("out1", BL, axis - STEP, axis + OUT1_DROP + 0.08)
    cell.metal1("out1", axis + OUT1_DROP - 0.08, LOW - 0.08, axis + OUT1_DROP + 0.08, BL + 0.08)
    cell.wire("out1", LOW, axis + OUT1_DROP - 0.08, out1_gate + 0.13)
    cell.wire("out2", LOW, out2_gate - 0.13, axis + STEP)
    cell.jumper("out2", (axis + STEP, LOW), (axis + STEP, HIGH))
    cell.wire("out2", HIGH, axis + STEP, out2_n)

    # SAE over the reset devices. Its pin sits on the bar over the empty PMOS column right of the
    # keeper's gate, and a matching pad on the left keeps the outputs' couplings to it equal.
    cell.bridge_above("XP_RESET1", "XP_RESET2", width=SAE_BAR)
    for side in (-1, 1):
        x = axis + side * STEP
        cell.add_poly("SAE", box(x - PAD, SAE_CONTACT - PAD, x + PAD, cell.row["taps"]["well"]["lower_y"] - 0.07),
                      field=True)
        cell.rect(layers.CONT, x - CONTACT / 2, SAE_CONTACT - CONTACT / 2, x + CONTACT / 2, SAE_CONTACT + CONTACT / 2)
        cell.metal1("SAE", x - 0.13, SAE_LOW, x + 0.13, SAE_CONTACT + 0.08)
    cell.pin("SAE", axis + STEP, SAE_CONTACT)


def output_latch(cell):
    # out1 on RESETL through LATCH2's gate line
    cell.bridge("XN_LATCH2", "XN_RESETL", BRIDGES)

    # out2 from its riser to SET
    set_gate = cell.gate("XN_SET", OUT2, dx=-CONTACT_SHIFT)
    cell.wire("out2", OUT2, cell.contact_x("n", RESETL, "out2"), set_gate)

    # The NMOS and PMOS drains of y_n, and those of Y, meet only through the gate line of the
    # latch device they drive, which carries each net across the other's wires.

    # y_n from NHOLD's drains to YHOLD's gate, low and high
    cell.extend("n", 15, Y_N_LOW, "y_n")
    low = cell.gate("XN_YHOLD", Y_N_LOW, dx=-CONTACT_SHIFT)
    cell.wire("y_n", Y_N_LOW, cell.contact_x("n", 15, "y_n"), low)
    cell.extend("p", 14, Y_N_HIGH)
    high = cell.gate("XN_YHOLD", Y_N_HIGH, dx=-CONTACT_SHIFT)
    cell.wire("y_n", Y_N_HIGH, cell.contact_x("p", 14), high)

    # Y from SET and YHOLD's drains to NHOLD's gate, low and high, and the pin
    cell.extend("n", 17, Y_LOW)
    low = cell.gate("XN_NHOLD", Y_LOW, dx=CONTACT_SHIFT)
    cell.wire("Y", Y_LOW, low, cell.contact_x("n", 17))
    cell.extend("p", 16, Y_HIGH)
    high = cell.gate("XN_NHOLD", Y_HIGH, dx=CONTACT_SHIFT)
    cell.wire("Y", Y_HIGH, high, cell.contact_x("p", 16))
    cell.pin("Y", cell.contact_x("n", 17), Y_LOW)
