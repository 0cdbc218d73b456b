# ------------------------------------------------------------------------------
# driver.py   Generator of the gate driver schematic
# ------------------------------------------------------------------------------

import sys

from schematic import Sheet

NMOS_NOTE = "W 6 nf 2: 153 ohm on at tt. A 3 pF gate load behind 1 kohm\nsettles 1.5 ns later than from an ideal edge"
PMOS_NOTE = "W 18 nf 4: 212 ohm on at tt. The same load\nsettles 2.3 ns later than from an ideal edge"


def main(path):
    sheet = Sheet("driver", "Complementary gate drive for one control pin", "xschem/gen/driver.py")
    sheet.ports(["in", "att", "att_b", "vdd", "vss"])

    sheet.text("---- First inverter ----", -300, -560, 0.4)
    sheet.mos("pfet", -200, -400, 18, 4, "att_b", "in", "vdd", "vdd", PMOS_NOTE)
    sheet.mos("nfet", -200, -200, 6, 2, "att_b", "in", "vss", "vss", NMOS_NOTE)

    sheet.text("---- Second inverter ----", 500, -560, 0.4)
    sheet.mos("pfet", 600, -400, 18, 4, "att", "att_b", "vdd", "vdd", PMOS_NOTE)
    sheet.mos("nfet", 600, -200, 6, 2, "att", "att_b", "vss", "vss", NMOS_NOTE)
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
