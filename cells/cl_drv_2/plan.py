# cl_drv_2 placement and wiring plan
SITES = 12

N_ROW = ("clk_b XN_CLKINV VSS XN_XDATA1 X XN_XCLOCK1 VSS XN_XCLOCK2 X XN_XDATA2 VSS "
         "XN_NDATA1 X_N XN_NCLOCK1 VSS XN_NCLOCK2 X_N XN_NDATA2 VSS XN_DINV d_b")
P_ROW = ("clk_b XP_CLKINV VDD XP_XDATA1 x_stack1 XP_XCLOCK1 X XP_XCLOCK2 x_stack2 XP_XDATA2 VDD "
         "XP_NDATA1 xn_stack1 XP_NCLOCK1 X_N XP_NCLOCK2 xn_stack2 XP_NDATA2 VDD XP_DINV d_b")

# Channel heights. Each NOR output is a Metal1 wall across the channel, so clk_b, D and d_b
# cross the cell on Metal2 at three heights.
CLOCK_BAR = 1.20
OUTPUTS = 1.62
DATA = 1.68
CLOCK = 1.69
DATA_BAR = 2.22



def draw(cell):
    cell.place(N_ROW, P_ROW, pitches=[0.58, 0.51, 0.51, 0.51, 0.58, 0.51, 0.51, 0.51, 0.51],
               left=0.11, bare=["x_stack1", "x_stack2", "xn_stack1", "xn_stack2"])

    # outputs
    for net, low, high in (("X", 2, 4), ("X_N", 6, 8)):
        cell.extend("n", low, OUTPUTS)
        cell.extend("n", high, OUTPUTS)
        cell.extend("p", low + 1, OUTPUTS, net)
        cell.wire(net, OUTPUTS, cell.contact_x("n", low), cell.contact_x("n", high))
        cell.pin(net, cell.contact_x("p", low + 1, net), OUTPUTS)

    # CLK, with its contact moved off the clk_b strip
    clock = cell.gate("XN_CLKINV", CLOCK, dx=0.185)
    cell.metal1("CLK", clock - 0.13, 1.10, clock + 0.13, 1.80)
    cell.pin("CLK", clock, CLOCK)

    # clk_b under the outputs on Metal2
    cell.through(0, "clk_b")
    bars = []
    for first, second in (("XN_XCLOCK1", "XN_XCLOCK2"), ("XN_NCLOCK1", "XN_NCLOCK2")):
        cell.bridge(first, second, CLOCK_BAR, thick=True)
        bar = cell.bridge_contact(first, second, CLOCK_BAR, via=True)
        bars.append(bar)
    cell.metal2("clk_b", CLOCK_BAR, cell.contact_x("n", 0), bars[0])
    cell.metal2("clk_b", CLOCK_BAR, bars[0], bars[1])

    # D from the data inverter bridge across the X_N output
    cell.bridge("XN_NDATA2", "XN_DINV", DATA, thick=True)
    data = cell.bridge_contact("XN_NDATA2", "XN_DINV", DATA)
    cell.metal1("D", data - 0.13, 1.10, data + 0.13, 2.30)
    cell.pin("D", data, DATA)
    data_left = cell.gate("XN_NDATA1", DATA, dx=-0.185)
    # This pad stays at strip width to hold 0.18 um from the X_N strip, and its height gives
    # it the Metal1 area.
    cell.metal1("D", data_left - 0.13, DATA - 0.175, data_left + 0.13, DATA + 0.175)
    cell.metal2("D", DATA, data_left, data)

    # d_b over both outputs on Metal2
    # The first pad moves right to keep its poly clear of the wide clock inverter PMOS.
    cell.through(10, "d_b")
    data_bar_left = cell.gate("XN_XDATA1", DATA_BAR, dx=0.06, via=True)
    data_bar_right = cell.gate("XN_XDATA2", DATA_BAR, via=True)
    cell.metal2("d_b", DATA_BAR, data_bar_left, data_bar_right)
    cell.metal2("d_b", DATA_BAR, data_bar_right, cell.contact_x("n", 10))
