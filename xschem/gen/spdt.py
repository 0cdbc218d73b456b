# ------------------------------------------------------------------------------
# spdt.py   Generator of the series-shunt SPDT schematic
# ------------------------------------------------------------------------------

import sys

from schematic import Sheet, rf_fet

SERIES_WIDTH = 400
SHUNT_WIDTH = 120

SERIES_NOTE = "W 400: Ron 2.25 ohm at tt, 4.5 ohm for the stack of two"
SHUNT_NOTE = "W 120: Ron 7.5 ohm at tt. The 15 ohm arm keeps\nthe off port 35 dB down at every corner"


def stack(sheet, title, x, y, width, top, bottom, control, tag, note):
    sheet.text(f"---- {title} ----", x - 400, y - 150, 0.4)
    for index, (drain, source) in enumerate([(top, f"{tag}_mid"), (f"{tag}_mid", bottom)], start=1):
        rf_fet(sheet, x, y + 300 * (index - 1), width, drain, control, source, f"{tag}{index}", note)


def main(path):
    sheet = Sheet("spdt", "Series-shunt SPDT T/R switch", "xschem/gen/spdt.py")
    sheet.ports(["com", "tx", "rx", "tx_on", "rx_on", "vdd", "vss"])
    sheet.text("Every FET has a p-well of its own. A shared well per stack gave\n"
               "6 dB less isolation, because the body couples COM to the off port.", -300, -1700, 0.3)

    stack(sheet, "TX series", 0, -1300, SERIES_WIDTH, "com", "tx", "tx_on", "tx_series", SERIES_NOTE)
    stack(sheet, "RX series", 1600, -1300, SERIES_WIDTH, "com", "rx", "rx_on", "rx_series", SERIES_NOTE)
    stack(sheet, "TX shunt", 0, -500, SHUNT_WIDTH, "tx", "vss", "rx_on", "tx_shunt", SHUNT_NOTE)
    stack(sheet, "RX shunt", 1600, -500, SHUNT_WIDTH, "rx", "vss", "tx_on", "rx_shunt", SHUNT_NOTE)

    sheet.text("---- Wire load ----", -400, 250, 0.4)
    for index, net in enumerate(["com", "tx", "rx"]):
        sheet.wire_load(-300 + 600 * index, 400, net, 15e-15, "100 um of 4 um met3, rounded up")
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
