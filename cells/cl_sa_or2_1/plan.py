# cl_sa_or2_1 placement and wiring plan: legs and precharge, input pair, amplifier latch, NAND latch

from clsense.layout import CONTACT, POLY_AROUND_CONTACT, POLY_SPACE

SITES = 30

N_ROW = ("clk_b XN_CLKINV VSS XN_VG VG XN_LEGB BL XN_LEGA VG XN_REF BL_N - VSS XN_TAIL tail | "
         "x1 XN_IN1 tail XN_IN2 x2 XN_KEEP x1 XN_LATCH1 out1 - - - out2 XN_LATCH2 x2 | "
         "VSS XN_RESETL n_stack XN_NHOLD y_n | VSS XN_SET y_stack XN_YHOLD Y")
P_ROW = ("clk_b XP_CLKINV VDD - VDD XP_PREBL BL XP_EQ BL_N XP_PREBLN VDD XP_VGCAP VDD - - - VDD XP_RESET4 x2 | "
         "VDD XP_RESET3 x1 | VDD XP_RESET1 out1 XP_LATCH1 VDD XP_LATCH2 out2 XP_RESET2 VDD | "
         "VDD XP_RESETL y_n XP_NHOLD VDD XP_SET Y XP_YHOLD VDD")
SPLIT = ["XN_LEGB", "XN_LEGA", "XN_REF", "XN_IN2", "XN_KEEP", "XN_LATCH1", "XN_LATCH2"]
BARE = ["n_stack", "y_stack"]

# The narrow reference leg and the keeper are lifted so that their contacts clear the Metal1
# lane under the strip.
LANE_LIFT = 0.30
# PMOS gates under a poly bar above the strip
BAR_DROP = 0.23

# Room added to the least pitches, by the index of the column on the left
ROOM = {
    0: 0.07,    # the clk_b contact clear of the CLK gate line
    1: 0.07,    # B_N's contact clear of the clk_b gate line
    3: 0.14,    # A's contact clear of REF's gate line
    4: 0.67,    # BL's jumper contact between BL_N and the MOS capacitor's gate
    5: 0.33,    # the MOS capacitor's gate down to the lane, clear of the tail's diffusion
    8: 0.22,    # x2's jumper clear of the keeper's gate
    16: 0.07,   # y_n's contacts on YHOLD clear of SET's gate
}
# The latch columns, by the index of the first
LATCH = 10

# Channel heights of the legs
CLOCK_BAR = 1.21
CLK_PIN = 1.69
LEGS = 1.32
REF = 1.80
BL_JUMPER = 2.20
BL_N_CROSSING = 2.22
BL_N_EXIT = 1.60

# BL's jumper steps down this far right of BL_N's riser and ends further on, and BL_N rises
# to the input pair beyond that
BL_STEP = 0.26
BL_OFFSET = 0.45
BL_END = 2.00
BL_N_RISE = 0.84

# Channel heights of the input pair and keeper
SAE_PIN = 1.60
X2_LOW = 1.60
X1 = 1.94
X2_HIGH = 2.28
BL_N = 2.28
BL = 2.62
KEEPER = 2.28

# A gate contact moved sideways over a region that keeps out of the channel
CONTACT_SHIFT = 0.185

# The Metal1 lane under the NMOS strip, for VG, tail and x2, far enough from the VSS rail for
# the space of long parallel lines (M1.e)
LANE = 0.52
LANE_REACH = 0.94

# Channel heights of the latches. The NAND latch takes y_n low and Y above it on either side,
# with out2 between.
BRIDGES = 1.45
Y_N_LOW = 1.20
Y_LOW = 1.54
OUT2 = 1.88
LATCH_OUT2 = 1.75
OUT1 = 2.23
Y_N_HIGH = 2.22
Y_HIGH = 2.56


def draw(cell):
    pitches = cell.least_pitches(N_ROW, P_ROW, bare=BARE)
    for index, extra in ROOM.items():
        pitches[index] += extra
    pitches[LATCH:LATCH + 3] = latch_pitches(cell)
    cell.place(N_ROW, P_ROW, pitches=pitches, left=0.11, split=SPLIT, bare=BARE,
               lift={("XN_REF", "XN_REF"): LANE_LIFT, ("XN_KEEP", "XN_KEEP"): LANE_LIFT},
               drop={("XP_RESET1", "XP_RESET2"): BAR_DROP},
               single=["BL", "BL_N", "x1", "out1", "out2", "VDD"])
    legs(cell)
    input_pair(cell)
    latch(cell)
    output_latch(cell)


def latch_pitches(cell):
    """Each drain region of the latch's NMOS sits under the PMOS region of the same net, and the
    two PMOS gate contacts between them keep the poly space to the other gate."""
    devices = cell.subcircuit.devices
    nmos, reset, pmos = devices["XN_LATCH1"], devices["XP_RESET1"], devices["XP_LATCH1"]
    aligned = nmos.length + 2 * cell.contact_offset(nmos) + (pmos.length - reset.length) / 2
    between = CONTACT_SHIFT + CONTACT / 2 + POLY_AROUND_CONTACT + POLY_SPACE + pmos.length / 2
    return [aligned, max(between, pmos.length + 2 * cell.contact_offset(pmos)), aligned]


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
    clock_bar = cell.gate("XN_VG", CLOCK_BAR, dx=-CONTACT_SHIFT)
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
    cell.metal1("A", a - 0.13, LEGS - 0.08, a + 0.27, LEGS + 0.22)
    cell.pin("A", a, LEGS)
    ref = cell.gate("XN_REF", REF, dx=-CONTACT_SHIFT)
    cell.metal1("REF", ref - 0.31, REF - 0.08, ref + 0.13, REF + 0.16)
    cell.pin("REF", ref, REF)

    # VG on the lane from both leg regions to the MOS capacitor's gate
    capacitor = cell.gate("XP_VGCAP", LANE)
    lane(cell, "VG", [2, 4], [capacitor])

    # BL straight across, then under BL_N on a poly jumper to the input pair
    cell.through(3, "BL")
    # The jumper steps down past BL_N's drain, to keep its end contact under the MOS capacitor.
    bl = cell.contact_x("n", 5, "BL_N") + BL_OFFSET
    step = cell.contact_x("n", 5, "BL_N") + BL_STEP
    cell.jumper("BL", (cell.contact_x("n", 3), BL_JUMPER), (step, BL_JUMPER), (step, BL_END), (bl, BL_END))
    cell.metal1("BL", bl - 0.08, BL_END, bl + 0.08, BL + 0.08)

    # BL_N from the reference leg's drain up to the equaliser
    cell.extend("n", 5, BL_N_CROSSING)
    cell.extend("p", 4, BL_N_CROSSING)
    cell.wire("BL_N", BL_N_CROSSING, cell.contact_x("p", 4), cell.contact_x("n", 5))


def input_pair(cell):
    # BL_N leaves the legs low, rises beside BL's jumper and lands on IN2
    bl_n = cell.gate("XN_IN2", BL_N, dx=-CONTACT_SHIFT)
    rise = cell.contact_x("n", 5, "BL_N") + BL_N_RISE
    cell.wire("BL_N", BL_N_EXIT, cell.contact_x("n", 5, "BL_N"), rise + 0.08)
    cell.metal1("BL_N", rise - 0.08, BL_N_EXIT - 0.08, rise + 0.08, BL_N + 0.08)
    cell.wire("BL_N", BL_N, rise - 0.08, bl_n)

    # BL over everything to IN1, whose contact leans left to keep its poly clear of IN2's
    bl = cell.gate("XN_IN1", BL, dx=-0.03)
    cell.wire("BL", BL, cell.contact_x("n", 5, "BL_N") + BL_OFFSET, bl)

    # SAE: the tail's gate runs up to the bar over the reset devices, and takes the pin
    cell.bridge_above("XN_TAIL", "XP_RESET2")
    cell.bridge_above("XP_RESET1", "XP_RESET2")
    sae = cell.gate("XN_TAIL", SAE_PIN, dx=CONTACT_SHIFT)
    cell.metal1("SAE", sae - 0.13, SAE_PIN - 0.08, sae + 0.13, SAE_PIN + 0.42)
    cell.pin("SAE", sae, SAE_PIN)

    # tail on the lane from the tail device to the input pair
    lane(cell, "tail", [7, 8])

    # x1 from IN1 across to the keeper and LATCH1, and up to RESET3
    cell.extend("n", 7, X1, "x1")
    cell.extend("n", 10, X1)
    cell.extend("p", 10, X1, "x1")
    cell.wire("x1", X1, cell.contact_x("n", 7, "x1"), cell.contact_x("n", 10))

    # x2 on the lane to LATCH2, and up to RESET4 on a jumper under x1
    lane(cell, "x2", [9, 14])
    x2 = cell.contact_x("n", 9)
    cell.extend("n", 9, X2_LOW)
    cell.jumper("x2", (x2, X2_LOW), (x2, X2_HIGH))
    cell.extend("p", 9, X2_HIGH, "x2")
    cell.wire("x2", X2_HIGH, cell.contact_x("p", 9, "x2"), x2)

    # the keeper's gate on VDD from RESET3's source
    vdd = cell.contact_x("p", 9, "VDD")
    cell.extend("p", 9, KEEPER, "VDD")
    cell.gate("XN_KEEP", KEEPER, dx=vdd - cell.x("XN_KEEP"))


def latch(cell):
    # out1 and out2 straight across
    cell.through(11, "out1")
    cell.through(13, "out2")

    # each output on the gate of the other side: out2 on LATCH1's PMOS, whose gate joins the
    # NMOS under out1, and out1 on LATCH2's PMOS, joined under out2 to LATCH2 and RESETL
    cell.bridge("XN_LATCH1", "XP_LATCH1", BRIDGES)
    cell.bridge("XP_LATCH2", "XN_LATCH2", BRIDGES)
    cell.bridge("XN_LATCH2", "XN_RESETL", BRIDGES)
    out2 = cell.gate("XP_LATCH1", LATCH_OUT2, dx=CONTACT_SHIFT)
    out1 = cell.gate("XP_LATCH2", OUT1, dx=-CONTACT_SHIFT)
    cell.wire("out1", OUT1, cell.contact_x("n", 11), out1)
    cell.wire("out2", LATCH_OUT2, out2, cell.contact_x("n", 13))


def output_latch(cell):
    # out2 on SET
    set_gate = cell.gate("XN_SET", OUT2, dx=-CONTACT_SHIFT)
    cell.wire("out2", OUT2, cell.contact_x("n", 13), set_gate)

    # The NMOS and PMOS drains of y_n, and those of Y, meet only through the gate line of the
    # latch device they drive, which carries each net across the other's wires.

    # y_n from NHOLD's drains to YHOLD's gate, low and high
    cell.extend("n", 16, Y_N_LOW, "y_n")
    low = cell.gate("XN_YHOLD", Y_N_LOW, dx=-CONTACT_SHIFT)
    cell.wire("y_n", Y_N_LOW, cell.contact_x("n", 16, "y_n"), low)
    cell.extend("p", 15, Y_N_HIGH)
    high = cell.gate("XN_YHOLD", Y_N_HIGH, dx=-CONTACT_SHIFT)
    cell.wire("y_n", Y_N_HIGH, cell.contact_x("p", 15), high)

    # Y from SET and YHOLD's drains to NHOLD's gate, low and high, and the pin
    cell.extend("n", 18, Y_LOW)
    low = cell.gate("XN_NHOLD", Y_LOW, dx=CONTACT_SHIFT)
    cell.wire("Y", Y_LOW, low, cell.contact_x("n", 18))
    cell.extend("p", 17, Y_HIGH)
    high = cell.gate("XN_NHOLD", Y_HIGH, dx=CONTACT_SHIFT)
    cell.wire("Y", Y_HIGH, high, cell.contact_x("p", 17))
    cell.pin("Y", cell.contact_x("n", 18), Y_LOW)
