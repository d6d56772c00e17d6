# cl_drv_1 placement and wiring plan
SITES = 9

N_ROW = "clk_b XN_CLKINV VSS XN_XDATA X XN_XCLOCK VSS XN_NCLOCK X_N XN_NDATA VSS XN_DINV d_b"
P_ROW = "clk_b XP_CLKINV VDD XP_XDATA x_stack XP_XCLOCK X | X_N XP_NCLOCK xn_stack XP_NDATA VDD XP_DINV d_b"

# Channel heights. The outputs cross low, clk_b in the middle, d_b high on Metal2.
OUTPUTS = 1.20
CLOCK_BAR = 1.54
DATA = 1.72
DATA_BAR = 2.05


def draw(cell):
    cell.place(N_ROW, P_ROW, pitches=[0.58, 0.58, 1.02, 0.51, 0.51], left=0.155,
               bare=["x_stack", "xn_stack"])

    # outputs
    cell.extend("n", 2, OUTPUTS)
    cell.extend("p", 3, OUTPUTS, "X")
    cell.wire("X", OUTPUTS, cell.contact_x("n", 2), cell.contact_x("p", 3, "X"))
    cell.extend("n", 4, OUTPUTS)
    cell.extend("p", 3, OUTPUTS, "X_N")
    cell.wire("X_N", OUTPUTS, cell.contact_x("p", 3, "X_N"), cell.contact_x("n", 4))
    cell.pin("X", cell.contact_x("p", 3, "X"), OUTPUTS)
    cell.pin("X_N", cell.contact_x("n", 4), OUTPUTS)

    # CLK, with its contact moved off the clk_b strip
    clock = cell.gate("XN_CLKINV", OUTPUTS, dx=0.185)
    cell.metal1("CLK", clock - 0.13, 1.04, clock + 0.27, OUTPUTS + 0.08)
    cell.pin("CLK", clock, OUTPUTS)

    # clk_b to both NOR gates
    cell.through(0, "clk_b")
    clock_bar = cell.gate("XN_XCLOCK", CLOCK_BAR, dx=-0.185)
    cell.wire("clk_b", CLOCK_BAR, cell.contact_x("n", 0) - 0.13, clock_bar)
    cell.bridge("XN_XCLOCK", "XN_NCLOCK", CLOCK_BAR)

    # D on a thick bridge between its two gates
    cell.bridge("XN_NDATA", "XN_DINV", DATA, thick=True)
    data = cell.bridge_contact("XN_NDATA", "XN_DINV", DATA)
    cell.metal1("D", data - 0.13, OUTPUTS, data + 0.13, 2.30)
    cell.pin("D", data, DATA)

    # d_b over the outputs on Metal2
    cell.through(6, "d_b")
    data_bar = cell.gate("XN_XDATA", DATA_BAR, via=True)
    cell.metal2("d_b", DATA_BAR, data_bar, cell.contact_x("n", 6))
