# ------------------------------------------------------------------------------
# fet_table.py   Y-parameters of the RF switch FET per micron
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
from multiprocessing import Pool

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "xschem", "gen"))
import schematic  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
WIDTHS = (20, 35, 60, 100, 160, 250, 400)
CORNERS = {"tt": ("tt", 27, 1.80), "ss_hot": ("ss", 95, 1.62), "ff_cold": ("ff", -40, 1.98)}

# The sign-off's own ngspice settings, so that the table matches its benches
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def deck(width, process, temp, vdd):
    fingers = max(1, round(width / 5.0))
    finger = width / fingers
    rg_length, _ = schematic.gate_resistor(width)
    rb_length, _ = schematic.body_resistor(width)
    area, perimeter, _ = schematic.well(width, fingers)
    return f"""RF switch FET, W = {width} um
.lib {LIBRARY} {process}
.temp {temp}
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


def one(job):
    corner, width = job
    process, temp, vdd = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "fet.sp"), "w") as out:
            out.write(deck(width, process, temp, vdd))
        with open(os.path.join(folder, ".spiceinit"), "w") as out:
            out.write(SPICEINIT)
        run = subprocess.run(["ngspice", "-b", "fet.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        if run.returncode or not os.path.exists(os.path.join(folder, "on.txt")):
            raise RuntimeError(f"ngspice failed for W = {width} at {corner}:\n{run.stdout[-1500:]}")
        freqs, off = admittance(os.path.join(folder, "off.txt"), width)
        _, on = admittance(os.path.join(folder, "on.txt"), width)
    return corner, width, freqs, on, off


def main(folder, jobs=4):
    os.makedirs(folder, exist_ok=True)
    with Pool(jobs) as pool:
        results = pool.map(one, [(corner, width) for corner in CORNERS for width in WIDTHS])
    for corner in CORNERS:
        rows = sorted((r for r in results if r[0] == corner), key=lambda r: r[1])
        np.savez(os.path.join(folder, f"fet_{corner}.npz"), freqs=rows[0][2], widths=np.array(WIDTHS, float),
                 on=np.array([r[3] for r in rows]), off=np.array([r[4] for r in rows]))
        ron = [1.0 / (-r[3][5, 0, 1] * r[1]).real for r in rows]
        print(corner, "Ron at 3.55 GHz:", " ".join(f"{w}um {x:.2f}" for w, x in zip(WIDTHS, ron)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/design")
