# ------------------------------------------------------------------------------
# sizes.py   Bit sizes, device formulas and floorplan wire loads
# ------------------------------------------------------------------------------

import math

# ------------------------------------------------------------------------------
# Sizes entered in the schematics
# ------------------------------------------------------------------------------

# A T bit has no R1 resistor. Its series arm is the always-on FET alone, so
# "always_on" is R1 there.
BITS = {
    "bit_pi8":  dict(kind="pi", step=8.0, series=100.0, always_on=31.2,  shunt=39.6,  r1=46.85, r2=103.7, cc=110.1e-15),
    "bit_pi4":  dict(kind="pi", step=4.0, series=131.0, always_on=65.0,  shunt=20.0,  r1=21.96, r2=196.4, cc=42.0e-15),
    "bit_t2":   dict(kind="t",  step=2.0, series=175.9, always_on=193.2, shunt=20.0,  r2=66.3,  cc=9.25e-15),
    "bit_t1":   dict(kind="t",  step=1.0, series=102.2, always_on=301.1, shunt=20.0,  r2=207.7, cc=78.8e-15),
    "bit_t0p5": dict(kind="t",  step=0.5, series=195.2, always_on=400.8, shunt=600.0, r2=451.5, cc=68.5e-15),
}

SPDT_SERIES = 400.0
SPDT_SHUNT = 120.0

# ------------------------------------------------------------------------------
# Kit devices at tt and 27 C
# ------------------------------------------------------------------------------

# res_high_po: head and per-um body resistance of each unit width
UNITS = {5.73: (72.76, 56.64), 2.85: (144.7, 113.6), 0.35: (915.0, 997.0)}
MIM_PER_UM2 = 2e-15
MIM_SIDE_MIN = 2.00           # the kit's Magic generator draws no smaller side
RON_UM = 900.0                # nfet_01v8 on-resistance, ohm um, at tt


def units(ohms):
    """Parallel res_high_po units for a value, heads included: (count, width, length, unit ohms).

    Two or more units keep each value's mismatch sigma near 1 %, and small values
    take as many 5.73 um units of at least 0.5 um as they need.
    """
    if ohms < 400:
        width = 5.73
        count = max(2, math.ceil(101.0 / ohms))
    else:
        width, count = 2.85, 1
    head, per_um = UNITS[width]
    length = round((ohms * count - head) / per_um, 3)
    return count, width, length, head + per_um * length


def mim_side(farads):
    """Square cap_mim_m3_1 side: 2 fF/um2 over the side plus 0.15 um."""
    return max(MIM_SIDE_MIN, round(math.sqrt(farads / MIM_PER_UM2) - 0.15, 2))


def mim_farads(side):
    return MIM_PER_UM2 * (side + 0.15) ** 2


def fingers(width):
    return max(1, round(width / 5.0))


def gate_resistor(width):
    """Rg of at least ten times the off-state Xgs at 3.3 GHz: (length, ohms).

    Cgs(off) is 0.25 fF/um in nfet_01v8 at L = 0.15, so 10 Xgs is 1.93 Mohm um / W
    at tt. 2.4 Mohm um / W keeps ten times at every corner, for a gate time
    constant of about 3.6 ns.
    """
    head, per_um = UNITS[0.35]
    length = max(1.0, math.ceil((2.4e6 / width - head) / per_um * 10) / 10)
    return length, head + per_um * length


def body_resistor(width):
    """Rb of at least ten times the drain and source junction reactance at 3.3 GHz: (length, ohms).

    Those junctions are about 0.2 fF/um each, so 10 Xj is 2.4 Mohm um / W, and
    40 um (40.8 kohm) is the floor, because a shorter Rb costs measurable loss.
    """
    head, per_um = UNITS[0.35]
    length = max(40.0, math.ceil((max(40.8e3, 2.4e6 / width) - head) / per_um))
    return length, head + per_um * length


def well(width):
    """Isolated p-well of one RF FET in deep n-well: (area um2, perimeter um, across, along).

    Rows of up to 40 fingers at 0.454 um pitch, and 1.5 um from the outer
    diffusion to the well edge on every side for the body tap and spacing.
    """
    count = fingers(width)
    rows = math.ceil(count / 40)
    across = min(count, 40) * 0.454 + 3.0
    along = rows * (width / count + 0.75) + 3.0
    return across * along, 2 * (across + along), across, along


# ------------------------------------------------------------------------------
# Wire loads from the floorplan of the core
# ------------------------------------------------------------------------------

# The core is one row of bits along a 10 um met5 line, RFC at the left. Each
# bit is a column whose length along the line is set by the wider of its two
# sides, with the 6 um that deep n-well needs between neighbours. A FET's drain and
# source are combed in met1 and met2 over the device and reach met5 through a
# via stack at each end of the comb. Capacitances are the sky130A extraction
# values over p-well: met5 6.3 aF/um2 and 38.9 aF/um of edge, met2 17.5 aF/um2
# and 37.8 aF/um, met1 25.8 aF/um2 and 40.6 aF/um.
LINE_WIDTH = 10.0
WELL_GAP = 6.0
MET5_AREA, MET5_EDGE = 6.32e-18, 38.85e-18
COMB_PER_UM = 0.02e-15        # met1 fingers and met2 collector, per um of FET width
VIA_STACK = 1.0e-15           # met1 to met5, one end of a comb
STRAP = 1.0e-15               # met1 strap to a resistor bank head or a MIM plate


# Drain to source coupling over each Ms, from the extraction of the drawn core
# (signoff extract of atten_core, capacitors between the line nodes). The
# generator's li and met1 finger stripes alone give about 0.15 fF per um.
MS_COUPLING = {"bit_t0p5": 41.7e-15, "bit_pi4": 28.5e-15, "bit_t1": 21.9e-15, "bit_pi8": 21.8e-15,
               "bit_t2": 37.5e-15}


def bank_width(ohms):
    """Across a bank of res_high_po units placed side by side at 1.4 um spacing, um."""
    count, width, _, _ = units(ohms)
    return count * (width + 1.4)


def bit_length(size):
    """Length of a bit's column along the RF line, um.

    Ms lies on one side of the line. The series arm lies on the other: the two
    always-on FETs of a T bit, or the R1 bank and its always-on FET of a pi bit.
    """
    arm = well(size["always_on"])[2] + WELL_GAP
    arm += arm if size["kind"] == "t" else bank_width(size["r1"])
    return max(well(size["series"])[2], arm) + WELL_GAP


def terminal_load(width):
    """Wiring on one RF terminal of a FET: its comb and two via stacks."""
    return COMB_PER_UM * width + 2 * VIA_STACK


def line_load(length):
    """A met5 line segment of this length."""
    return MET5_AREA * LINE_WIDTH * length + 2 * MET5_EDGE * length


def bit_loads(size):
    """Wiring inside one bit, on each of its nodes: the FET combs and straps that reach it."""
    series, always_on = terminal_load(size["series"]), terminal_load(size["always_on"])
    loads = {"out": series + always_on + STRAP, "arm": terminal_load(size["shunt"]) + 2 * STRAP}
    if size["kind"] == "pi":
        loads.update({"in": series + 2 * STRAP, "r1": always_on + STRAP})
    else:
        loads.update({"in": series + always_on, "out": series + always_on, "mid": 2 * always_on + STRAP})
    return loads


def node_loads(order, bits=BITS):
    """The met5 line on each node between bits (n1 to n4): half of each neighbouring segment."""
    lengths = [bit_length(bits[name]) for name in order]
    return [line_load(lengths[i] / 2 + lengths[i + 1] / 2) for i in range(len(order) - 1)]
