# cl_satim_1 placement and wiring plan
# The dummy legs are counted in the schematic, so the study's variants take this plan too.

import math

# The strip of the leg and the dummy legs is lifted, so that the dummy gates reach VSS on a
# bar under it.
LIFT = 0.11
PITCH = 0.51
# The REF contact sits between the detector's gate and the leg's, so their pitch is wider.
REFERENCE_PITCH = 0.58
LEFT = 0.11
DIFFUSION_END = 0.405

# Channel heights
LEGS = 1.40
DETECTOR = 1.74
REFERENCE = 2.23
SAE_GATES = 1.45


def dummies(subcircuit):
    names = [name for name in subcircuit.devices if name.startswith("XN_DUMMY")]
    return sorted(names, key=lambda name: int(name.removeprefix("XN_DUMMY")))


def sites(subcircuit, row):
    columns = 3 + len(dummies(subcircuit))
    width = 2 * LEFT + 2 * DIFFUSION_END + sum(pitches(columns))
    return math.ceil(round(width / row["site"]["width"], 6))


def pitches(columns):
    return [PITCH, REFERENCE_PITCH] + [PITCH] * (columns - 3)


def rows(cell):
    legs = dummies(cell.subcircuit)
    n_row = ["VSS XN_SAE2 SAE XN_SAE1 VSS XN_LEG rbl"]
    p_row = ["VDD XP_SAE2 SAE XP_SAE1 VDD XP_PRE rbl"]
    for index, name in enumerate(legs):
        n_row.append(f"{name} {'VSS' if index % 2 == 0 else 'rbl'}")
        p_row.append("- -")
    return " ".join(n_row), " ".join(p_row)


def draw(cell):
    legs = dummies(cell.subcircuit)
    n_row, p_row = rows(cell)
    cell.place(n_row, p_row, pitches=pitches(3 + len(legs)), left=LEFT,
               lift=LIFT, lifted=("XN_LEG", legs[-1] if legs else "XN_LEG"))

    # SAE through the detector's output region
    cell.through(1, "SAE")
    cell.pin("SAE", cell.contact_x("n", 1), 1.70)

    # rbl from the leg and the precharge device, and every dummy's drain
    cell.through(3, "rbl")
    drains = [index for index in range(3, 4 + len(legs)) if (index - 3) % 2 == 0]
    if len(drains) > 1:
        for index in drains[1:]:
            cell.extend("n", index, LEGS)
        cell.wire("rbl", LEGS, cell.contact_x("n", 3), cell.contact_x("n", drains[-1]))

    # rbl on both detector gates
    detector = cell.gate("XN_SAE1", DETECTOR, dx=0.185)
    cell.wire("rbl", DETECTOR, detector, cell.contact_x("n", 3))
    cell.bridge("XN_SAE2", "XN_SAE1", SAE_GATES)

    # REF on the leg and the precharge device
    reference = cell.gate("XN_LEG", REFERENCE, dx=-0.185)
    cell.metal1("REF", reference - 0.13, REFERENCE - 0.23, reference + 0.13, REFERENCE + 0.27)
    cell.pin("REF", reference, REFERENCE)

    # dummy gates to VSS under the strip
    if legs:
        grounds = [index for index in range(4, 4 + len(legs)) if (index - 4) % 2 == 0]
        cell.tie_below(legs[0], legs[-1], cell.contact_x("n", grounds[-1]))
