# ------------------------------------------------------------------------------
# nodal.py   Small-signal nodal model of the Minstep chain
# ------------------------------------------------------------------------------

import numpy as np

import sizes

Z0 = 50.0
Q = 15.0
Q_FREQ = 3.55e9

# RFC to COM, with the state bit that drives each
ORDER = (("bit_t0p5", 0), ("bit_pi4", 3), ("bit_t1", 1), ("bit_pi8", 4), ("bit_t2", 2))
PORT_LOAD = 15e-15
POLY_CAP = 0.106e-15          # res_high_po body and heads to substrate, F/um2


class Tables:
    """Y per micron of the RF switch FET at one corner, interpolated in log W."""

    def __init__(self, path):
        data = np.load(path)
        self.freqs = data["freqs"]
        self.log_widths = np.log(data["widths"])
        self.on, self.off = data["on"], data["off"]
        self.res_scale, _, self.cap_scale = data["passives"]

    def fet(self, width, on):
        table = self.on if on else self.off
        x = np.clip(np.log(width), self.log_widths[0], self.log_widths[-1])
        i = min(max(np.searchsorted(self.log_widths, x) - 1, 0), len(self.log_widths) - 2)
        a = (x - self.log_widths[i]) / (self.log_widths[i + 1] - self.log_widths[i])
        return width * ((1 - a) * table[i] + a * table[i + 1])


class Net:
    def __init__(self, tables, ports):
        self.tables, self.omega = tables, 2 * np.pi * tables.freqs
        self.nodes, self.ports, self.elements = list(ports), list(ports), []

    def node(self, name):
        if name == "0":
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def two_port(self, a, b, y):
        self.elements.append(((self.node(a), self.node(b)), y))

    def admittance(self, a, b, y):
        self.two_port(a, b, np.array([[y, -y], [-y, y]]).transpose(2, 0, 1))

    def resistor(self, a, b, ohms):
        self.admittance(a, b, np.full(len(self.omega), 1.0 / ohms, complex))

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.omega * farads)

    def inductor(self, a, b, henries):
        self.admittance(a, b, 1.0 / (Q_FREQ * 2 * np.pi * henries / Q + 1j * self.omega * henries))

    def res_high_po(self, a, b, ohms):
        """A bank of units as sizes.units() gives it, with its poly capacitance split over both ends."""
        count, width, length, unit = sizes.units(ohms)
        cap = count * POLY_CAP * (width + 0.01) * (length + 2.08)
        self.resistor(a, b, self.tables.res_scale * unit / count)
        self.capacitor(a, "0", cap / 2)
        self.capacitor(b, "0", cap / 2)

    def mim(self, a, b, farads):
        self.capacitor(a, b, self.tables.cap_scale * sizes.mim_farads(sizes.mim_side(farads)))

    def fet(self, drain, source, width, on):
        self.two_port(drain, source, self.tables.fet(width, on))

    def stack(self, top, bottom, width, on, tag):
        self.fet(top, tag, width, on)
        self.fet(tag, bottom, width, on)

    def s(self):
        """S-parameters at the ports, the other nodes eliminated."""
        count = len(self.nodes)
        y = np.zeros((len(self.omega), count, count), complex)
        for (a, b), block in self.elements:
            for i, row in enumerate((a, b)):
                for j, column in enumerate((a, b)):
                    if row is not None and column is not None:
                        y[:, row, column] += block[:, i, j]
        p = len(self.ports)
        reduced = y[:, :p, :p] - y[:, :p, p:] @ np.linalg.solve(y[:, p:, p:], y[:, p:, :p])
        eye = np.eye(p)
        return (eye - Z0 * reduced) @ np.linalg.inv(eye + Z0 * reduced)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def bit(net, a, b, size, attenuating, tag):
    """One bit as its schematic has it, with the wiring of the floorplan."""
    loads = sizes.bit_loads(size)
    net.fet(a, b, size["series"], not attenuating)
    net.capacitor(a, b, sizes.MS_COUPLING[tag])
    net.capacitor(a, "0", loads["in"])
    net.capacitor(b, "0", loads["out"])
    if size["kind"] == "pi":
        net.res_high_po(a, tag + "r1", size["r1"])
        net.fet(tag + "r1", b, size["always_on"], True)
        net.capacitor(tag + "r1", "0", loads["r1"])
        arms = [(a, tag + "arm_in"), (b, tag + "arm_out")]
    else:
        mid = tag + "mid"
        net.fet(a, mid, size["always_on"], True)
        net.fet(mid, b, size["always_on"], True)
        net.capacitor(mid, "0", loads["mid"])
        arms = [(mid, tag + "arm")]
    for node, arm in arms:
        net.res_high_po(node, arm, size["r2"])
        net.mim(node, arm, size["cc"])
        net.capacitor(arm, "0", loads["arm"])
        net.stack(arm, "0", size["shunt"], attenuating, arm + "_mid")


def chain(tables, bit_sizes, state, transmit, inductors):
    """Three-port S (RFC, TX, RX) of the whole circuit in one state and mode."""
    net = Net(tables, ["rfc", "tx", "rx"])
    nodes = ["rfc", "n1", "n2", "n3", "n4", "com"]
    for index, (name, pin) in enumerate(ORDER):
        bit(net, nodes[index], nodes[index + 1], bit_sizes[name], bool(state >> pin & 1), name)
    for node, load in zip(nodes[1:5], sizes.node_loads([name for name, _ in ORDER], bit_sizes)):
        net.capacitor(node, "0", load)
    net.inductor("rfc", "0", inductors[0])
    net.inductor("com", "0", inductors[1])
    for node in ("com", "tx", "rx"):
        net.capacitor(node, "0", PORT_LOAD)
    net.stack("com", "tx", sizes.SPDT_SERIES, transmit, "tx_series")
    net.stack("com", "rx", sizes.SPDT_SERIES, not transmit, "rx_series")
    net.stack("tx", "0", sizes.SPDT_SHUNT, not transmit, "tx_shunt")
    net.stack("rx", "0", sizes.SPDT_SHUNT, transmit, "rx_shunt")
    return net.s()


def figures(tables, bit_sizes, inductors, transmit=True):
    """Relative attenuation and phase of every state, and the S-parameters, in one mode."""
    port = 1 if transmit else 2
    s = np.array([chain(tables, bit_sizes, state, transmit, inductors)[:, [0, port]][:, :, [0, port]] for state in range(32)])
    gain = s[:, :, 1, 0]
    atten = 20 * np.log10(np.abs(gain[0])) - 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.angle(gain / gain[0]))
    return atten, phase, s
