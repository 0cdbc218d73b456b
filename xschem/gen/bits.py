# ------------------------------------------------------------------------------
# bits.py   Generator of the five attenuator bit schematics
# ------------------------------------------------------------------------------

import math
import sys

from schematic import Sheet, rf_fet

# res_high_po unit widths, with head and per-um body resistance at tt and 27 C
UNITS = {5.73: (72.76, 56.64), 2.85: (144.7, 113.6)}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

BITS = {
    "bit_pi8":  dict(kind="pi", step=8.0, series=194.4, always_on=31.8,  shunt=27.5,  r1=46.63, r2=101.53, cc=88.1e-15),
    "bit_pi4":  dict(kind="pi", step=4.0, series=393.0, always_on=79.8,  shunt=20.0,  r1=15.37, r2=148.39, cc=61.8e-15),
    "bit_t2":   dict(kind="t",  step=2.0, series=403.7, always_on=387.8, shunt=25.8,  r1=2.50,  r2=116.88, cc=23.5e-15),
    "bit_t1":   dict(kind="t",  step=1.0, series=182.9, always_on=326.1, shunt=20.0,  r1=2.53,  r2=414.51, cc=8.4e-15),
    "bit_t0p5": dict(kind="t",  step=0.5, series=122.7, always_on=544.3, shunt=212.2, r1=2.50,  r2=1997.2, cc=9.0e-15),
}

WIRE_LOAD = 3e-15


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
    return round(math.sqrt(farads / 2e-15) - 0.15, 2)


def resistor_bank(sheet, x, y, ohms, top, bottom, name):
    count, width, length, unit = units(ohms)
    for index in range(count):
        sheet.res_high_po(x + 120 * (index % 10), y + 200 * (index // 10), width, length, top, bottom)
    sheet.text(f"{name}: {count} x {unit:.1f} ohm in parallel, {unit / count:.2f} ohm", x, y - 100, 0.3)


def shunt_arm(sheet, x, y, size, node, tag):
    arm = f"{tag}_arm"
    resistor_bank(sheet, x, y, size["r2"], node, arm, "R2")
    sheet.mim(x - 200, y, mim_side(size["cc"]), node, arm,
              f"Cc {size['cc'] * 1e15:.1f} fF: cancels the lead of Ms(off) at 3.55 GHz")
    for index, (drain, source) in enumerate([(arm, f"{tag}_mid"), (f"{tag}_mid", "vss")]):
        rf_fet(sheet, x + 400, y + 500 + 300 * index, size["shunt"], drain, "att", source, f"{tag}{index + 1}",
               f"W {size['shunt']:g}, Ron {1800 / size['shunt']:.0f} ohm for the stack of two, off in the reference state")
    sheet.wire_load(x - 400, y, arm, WIRE_LOAD, "arm wiring, estimate")


def draw(name, size):
    sheet = Sheet(name, f"{size['step']:g} dB switched-{'pi' if size['kind'] == 'pi' else 'T'} attenuator bit",
                  "xschem/gen/bits.py")
    sheet.ports(["in", "out", "att", "att_b", "vdd", "vss"])
    sheet.text("Every size below was fitted with the whole chain at tt, ss_hot and ff_cold\n"
               "(fit of design/fit.py on FET tables taken without ngbehavior=hsa). Rerun on\n"
               "the sign-off's settings, the fit moves no size by more than 15 %, and the\n"
               "sparams bench favours the sizes kept here at ss_hot, because the fit holds\n"
               "resistors at their nominal corner. Ron is about 900 ohm um / W at tt.", -300, -1700, 0.3)

    sheet.text("---- Bypass ----", -400, -1350, 0.4)
    rf_fet(sheet, 0, -1200, size["series"], "in", "att_b", "out", "series",
           f"W {size['series']:g}, Ron {900 / size['series']:.1f} ohm: its Coff sets the phase lead that Cc cancels")

    sheet.text("---- Series arm ----", 1500, -1350, 0.4)
    always_on = (f"W {size['always_on']:g}, Ron {900 / size['always_on']:.1f} ohm: always on, so the attenuating\n"
                 "loss tracks the Ron of the bypass across corners")
    if size["kind"] == "pi":
        resistor_bank(sheet, 1600, -1200, size["r1"], "in", "r1_end", "R1")
        rf_fet(sheet, 3200, -1200, size["always_on"], "r1_end", "vdd", "out", "track", always_on)
        sheet.text("---- Shunt arm, in ----", -400, -650, 0.4)
        shunt_arm(sheet, 0, -500, size, "in", "shunt_in")
        sheet.text("---- Shunt arm, out ----", 2600, -650, 0.4)
        shunt_arm(sheet, 3000, -500, size, "out", "shunt_out")
    else:
        resistor_bank(sheet, 1600, -1200, size["r1"], "in", "r1_in", "R1, in")
        rf_fet(sheet, 3200, -1200, size["always_on"], "r1_in", "vdd", "mid", "track_in", always_on)
        rf_fet(sheet, 3200, -900, size["always_on"], "mid", "vdd", "r1_out", "track_out", always_on)
        resistor_bank(sheet, 4400, -1200, size["r1"], "r1_out", "out", "R1, out")
        sheet.text("---- Shunt arm ----", -400, -150, 0.4)
        shunt_arm(sheet, 0, 0, size, "mid", "shunt")
        sheet.wire_load(-400, -900, "mid", WIRE_LOAD, "mid node wiring, estimate")
    return sheet


def main(folder):
    for name, size in BITS.items():
        draw(name, size).write(f"{folder}/{name}.sch")


if __name__ == "__main__":
    main(sys.argv[1])
