# ------------------------------------------------------------------------------
# fet_table.py   Y-parameters of the RF switch FET per micron
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
from multiprocessing import Pool

import numpy as np

import sizes

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"
WIDTHS = (20, 35, 60, 100, 160, 250, 400, 600)

# Sign-off corners and the crossings: process, temperature, supply, passives
CORNERS = {
    "tt":             ("tt", 27, 1.80, "nom"),
    "ss_hot":         ("ss", 95, 1.62, "high"),
    "ss_cold":        ("ss", -40, 1.62, "high"),
    "ff_hot":         ("ff", 95, 1.98, "low"),
    "ff_cold":        ("ff", -40, 1.98, "low"),
    "ff_hot_1v62":    ("ff", 95, 1.62, "low"),
    "ss_hot_rc_low":  ("ss", 95, 1.62, "low"),
    "ff_cold_rc_high": ("ff", -40, 1.98, "high"),
    "tt_rc_high":     ("tt", 27, 1.80, "high"),
    "tt_rc_low":      ("tt", 27, 1.80, "low"),
}

# The sign-off's own ngspice settings, so that the table matches its benches
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def header(process, passives, temp):
    """The models as the sign-off includes them, with passives at their own corner."""
    rescap = "typical" if passives == "nom" else passives
    return f"""* {process}, res and cap {passives}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {COMBINED}/continuous/parameters_fet_{process}.spice
.include {COMBINED}/continuous/parameters_res_{passives}.spice
.include {COMBINED}/continuous/parameters_cap_{passives}.spice
.include {COMBINED}/continuous/models_global.spice
.include {COMBINED}/continuous/models_fet.spice
.include {COMBINED}/continuous/models_diodes.spice
.include {COMBINED}/continuous/models_resistors.spice
.include {COMBINED}/continuous/models_capacitors.spice
.include {COMBINED}/corners/{process}.spice
.include {COMBINED}/rescap/res_{rescap}__cap_{rescap}.spice
.include {COMBINED}/rescap/res_{rescap}__cap_{rescap}__lin.spice
.temp {temp}
"""


def passives_deck(process, temp, passives):
    """Resistance of a 5.73 x 2 um and a 0.35 x 40 um res_high_po unit, and a 10 um MIM."""
    return f"""Passives at one corner
{header(process, passives, temp)}
v1 a 0 dc 0.01
xr1 a 0 0 sky130_fd_pr__res_high_po W=5.73 L=2 mult=1 m=1
v2 b 0 dc 0.01
xr2 b 0 0 sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
v3 c 0 dc 0 ac 1
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.control
op
let wide = 0.01 / (-i(v1))
let narrow = 0.01 / (-i(v2))
echo "passives $&wide $&narrow"
ac lin 1 3.5e9 3.5e9
let mim = imag(-i(v3)) / (2 * pi * 3.5e9)
echo "mim $&mim"
.endc
.end
"""


def deck(width, process, temp, vdd, passives):
    fingers = sizes.fingers(width)
    finger = width / fingers
    rg_length, _ = sizes.gate_resistor(width)
    rb_length, _ = sizes.body_resistor(width)
    area, perimeter, _, _ = sizes.well(width)
    return f"""RF switch FET, W = {width} um
{header(process, passives, temp)}
.options noopiter
vdd vdd 0 {vdd}
vg gate 0 0
xfet d g s b sky130_fd_pr__nfet_01v8 L=0.15 W={width} nf={fingers}
+ ad={int((fingers + 1) / 2) * finger * 0.29} as={int((fingers + 2) / 2) * finger * 0.29}
+ pd={2 * int((fingers + 1) / 2) * (finger + 0.29)} ps={2 * int((fingers + 2) / 2) * (finger + 0.29)}
+ nrd={0.29 / width} nrs={0.29 / width}
xrg gate g 0 sky130_fd_pr__res_high_po w=0.35 l={rg_length}
xrb b 0 0 sky130_fd_pr__res_high_po w=0.35 l={rb_length}
xwell b vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={area:.2f} perim={perimeter:.2f}
v1 d 0 dc 0 ac 1 portnum=1 z0=50
v2 s 0 dc 0 ac 1 portnum=2 z0=50
.control
set wr_singlescale
sp lin 11 3.3e9 3.8e9
wrdata off.txt S_1_1 S_2_1 S_1_2 S_2_2
alter vg dc={vdd}
sp lin 11 3.3e9 3.8e9
wrdata on.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""


def admittance(path, width):
    """Y per micron of width, shape (frequencies, 2, 2), from an S-parameter dump."""
    data = np.loadtxt(path)
    values = data[:, 1::2] + 1j * data[:, 2::2]
    table = []
    for row in values:
        s = np.array([[row[0], row[2]], [row[1], row[3]]])
        table.append((np.eye(2) - s) @ np.linalg.inv(np.eye(2) + s) / 50.0 / width)
    return data[:, 0], np.array(table)


def ngspice(folder, text, label):
    with open(os.path.join(folder, "deck.sp"), "w") as out:
        out.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    if run.returncode:
        raise RuntimeError(f"ngspice failed for {label}:\n{run.stdout[-1500:]}")
    return run.stdout


def one(job):
    corner, width = job
    process, temp, vdd, passives = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        if width is None:
            words = [line.split()[1:] for line in ngspice(folder, passives_deck(process, temp, passives),
                                                          corner).splitlines()
                     if line.startswith(("passives ", "mim "))]
            values = [float(word) for line in words for word in line]
            if len(values) != 3:
                raise RuntimeError(f"no passive values at {corner}")
            return corner, None, np.array(values)
        ngspice(folder, deck(width, process, temp, vdd, passives), f"W = {width} at {corner}")
        if not os.path.exists(os.path.join(folder, "on.txt")):
            raise RuntimeError(f"no on-state table for W = {width} at {corner}")
        freqs, off = admittance(os.path.join(folder, "off.txt"), width)
        _, on = admittance(os.path.join(folder, "on.txt"), width)
    return corner, width, freqs, on, off


def main(folder, jobs=4):
    os.makedirs(folder, exist_ok=True)
    jobs_list = [(corner, width) for corner in CORNERS for width in WIDTHS + (None,)]
    with Pool(jobs) as pool:
        results = pool.map(one, jobs_list)
    nominal = next(r[2] for r in results if r[0] == "tt" and r[1] is None)
    for corner in CORNERS:
        rows = sorted((r for r in results if r[0] == corner and r[1] is not None), key=lambda r: r[1])
        scale = next(r[2] for r in results if r[0] == corner and r[1] is None) / nominal
        np.savez(os.path.join(folder, f"fet_{corner}.npz"), freqs=rows[0][2], widths=np.array(WIDTHS, float),
                 on=np.array([r[3] for r in rows]), off=np.array([r[4] for r in rows]), passives=scale)
        print(corner, "res wide x{:.3f} narrow x{:.3f}, MIM x{:.3f}".format(*scale))
        ron = [1.0 / (-r[3][5, 0, 1] * r[1]).real for r in rows]
        print(corner, "Ron at 3.55 GHz:", " ".join(f"{w}um {x:.2f}" for w, x in zip(WIDTHS, ron)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/design")
