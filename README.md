# Minstep

Minstep is a 5-bit digital step attenuator with 0.5 dB steps and a series-shunt SPDT transmit/receive switch, for one element of a 3.3 to 3.8 GHz phased-array transceiver. It is built from SKY130 nfet_01v8 switches, the kit's res_high_po resistors and cap_mim_m3_1 capacitors, and runs from one supply of 1.62 to 1.98 V. Each bit carries a phase-correction capacitor across its shunt resistor, which cancels the phase lead of the bypass switch's off capacitance, so insertion phase holds over the 32 states without calibration. Always-on FETs in each bit's series arm (the whole arm in the T bits) make the attenuating loss track the bypass switch across process and temperature.

```
         d0      d3      d1      d4      d2                tx_en
          |       |       |       |       |                  |
       [drv]   [drv]   [drv]   [drv]   [drv]               [drv]
          |       |       |       |       |                  |
 RFC -+-[0.5 T]-[4 pi]--[1 T]--[8 pi]--[2 T]-+- COM --[ SPDT ]-+-- TX
      |                                      |                 +-- RX
    [Lrfc]          atten_core             [Lcom]
      |                                      |
     vss                                    vss
```

## 1 Ports

The top level is the subcircuit minstep in spice/minstep.spice.

| Port | Kind | Function |
|---|---|---|
| rfc | RF, 50 ohm, 0 V DC | beamformer side |
| tx | RF, 50 ohm, 0 V DC | to the power amplifier |
| rx | RF, 50 ohm, 0 V DC | from the low-noise amplifier |
| d0 to d4 | CMOS input | state, attenuation = 0.5 dB x (16 d4 + 8 d3 + 4 d2 + 2 d1 + d0) |
| tx_en | CMOS input | 1 connects RFC to TX, 0 connects RFC to RX |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

The RF ports must be AC coupled outside, because the shunt inductors hold the RF path at 0 V DC. tx_en must change with RF off, because both series FETs of the SPDT conduct for about 4 ns after its edge.

## 2 Results

The table below is from `signoff run signoff/minstep.toml` on commit 2a12f02 (signoff 1.6c, 2026-12-20), which ended in SIGNOFF PASS. Every figure is the worst over the five corners (tt; ss at 1.62 V, -40 and 95 C with passives high; ff at 1.98 V, -40 and 95 C with passives low), over 3.3 to 3.8 GHz. The attenuator core is simulated as drawn: Magic's capacitance extraction of atten_core, with a pw2dn diode on each isolated body sized from its drawn well (scripts/junctions.py) and each FET's fingers merged into one instance (scripts/fingers.py). The SPDT and its driver are schematic. signoff labels these rows "met on the schematic", because it takes the project's extracted netlist (`netlist =`) as a schematic. doc/datasheet.rst gives the same figures with their conditions, and the model's curves.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| RMS phase error, 32 states | at most 3 deg | 1.67 deg | ff_hot | extracted core |
| RMS amplitude error, 32 states | at most 0.4 dB | 0.132 dB | ss_cold | extracted core |
| Reference-state insertion loss | at most 8 dB | 4.64 dB | ss_hot | extracted core |
| Return loss, every state | at least 10 dB | 11.82 dB | ss_hot | extracted core |
| Isolation of the off SPDT arm | at least 25 dB | 35.1 dB | ss_hot | schematic |
| Input P1dB, reference state | at least +5 dBm | above +17 dBm | every corner | extracted core; a lower bound, the top of the sweep, with at most 0.56 dB of compression there (ss_hot) |
| Static supply power, tt 1.8 V 27 C | at most 2 uW | 0.020 uW | tt | extracted core |
| Smallest step under mismatch, 20 samples | above 0 dB | 0.377 dB | tt | extracted core |
| Whole circuit in transient, tt | at most 0.4 dB | 0.066 dB | tt | extracted core |
| Whole circuit in transient, every corner | at most 0.4 dB | 0.095 dB | ss_hot | extracted core |
| Model against transistors, 3.5 GHz | at most 0.2 dB | 0.0039 dB | ff_hot | model |
| Model's RMS phase error (project row) | at most 3 deg | 1.62 deg | ff_hot | model |
| Core alone with its junctions (project row) | at most 0.4 dB | 0.225 dB | ss_hot | extracted core |
| IIP3 (stretch) | at least +15 dBm | +30.3 dBm | ss_hot | extracted core |
| Settling (stretch) | at most 20 ns | 14.7 ns | ss_hot | extracted core |
| Mean 15 to 16 step, 20 samples (printed only) | above 0 dB | 0.660 dB | tt | extracted core |

The drawn core alone is signed off by `signoff run signoff/atten_core.toml`, which ended in SIGNOFF PASS on commit 2a12f02: zero DRC errors in KLayout's and Magic's rules, an LVS match, and the core row (atten_core alone with its two shunt inductors between 50 ohm ports, 32 states) at 0.207 dB of RMS amplitude error against 0.4 dB (worst at ss_cold). That configuration simulates Magic's netlist, which has no p-well to deep n-well junction, so the same bench also runs with the junctions in signoff/minstep.toml (the project row above). This limit of the tool stays listed in signoff/pending.

The same runs planted three faults in copies of the project, and each was caught: the SPDT's TX shunt gates on the wrong control (whole circuit at tt), the 8 dB bit drawn and netlisted without its phase-correction capacitors (the model's RMS phase error, 3.63 deg at ff_hot), and a ground via left out of the drawn core (LVS).

At tt the reference-state loss is 3.56 dB, the RMS amplitude error 0.099 dB and the RMS phase error 0.92 deg. Both series FETs of the SPDT conduct for 4.1 to 4.4 ns after a tx_en edge, and on the change from state 16 to 15 the gain rises up to 2.3 dB above its final value for about 2 ns (settling bench, every corner). The crossings of process, supply, temperature and passives hold every row, and the wiring resistance of the drawing, counted with every contact, adds 1.0 dB of loss at tt and still holds every row, as doc/design_notes.rst records. The last full CI run, on a clean clone of commit 9b0fb6c with an empty HOME, passed in 838 s of wall time on 8 cores, with both configurations at SIGNOFF PASS.

## 3 Layout

atten_core is drawn by mag/atten_core.tcl, a Magic script that places the kit's device generators and wires them (`make layout`). It measures 428.1 by 108.9 um, 46623 um2 (atten_core.area_um2). The picture below is made by `make layout-png`.

![atten_core](doc/atten_core_layout.png)

The bits lie from RFC (west) to COM (east) in the order 0.5, 4, 1, 8 and 2 dB along a met5 line, with their drivers in one row below. Every RF FET sits in its own p-well inside deep n-well, ringed by n-well tied to vdd. doc/layout_notes.rst gives the drawn figures, the wiring and the traps met.

## 4 Use

The project needs the sign-off command `signoff`, which is installed on the build machines, together with ngspice, xschem, Magic, netgen, Icarus Verilog, Verilator and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items in signoff/pending, which CI prints.

Two commands set up a fresh machine and run the work. Both install the Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | netlists the schematics with xschem, draws and extracts the core, and runs `signoff run signoff/minstep.toml` (the main job) |
| `make test` | runs the product tests of the measurement scripts and of the model with pytest |

One bench at one corner runs with `make sim BENCH=sparams CORNER=tt`. CI runs .ci/run, which calls `make test` and then `signoff run` on every configuration in signoff/. Three more targets serve the design and are not part of CI. `make fit` prints fitted sizes from the nodal model, `make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (runs/crossings.toml), and `make branch-run` puts the wiring resistance of the drawn bits into their netlists and runs the sparams bench without and with it (runs/branch_*.toml).

The real-number model, model/minstep.sv, runs in Icarus Verilog with one parameter set per corner from model/params/, and doc/datasheet.rst (section 7) gives its ports and use. Two targets renew what is committed from it. `make model` runs the model bench at the five corners and copies the parameter set that each run wrote into model/params/, and `make datasheet` runs the model over every state, mode and corner and draws the datasheet's plots in doc/. The model bench in CI makes its own parameter sets and never reads the committed ones.

Every leaf is netlisted twice. build/xschem/ holds the simulation netlists, with the estimated wire loads and the well diodes. build/lvs/ holds the same schematics with those elements dropped (xschem's lvs_ignore), for comparison with the drawing. `make netlist` also extracts the drawn core and writes build/junctions/atten_core.spice, the netlist that signoff/minstep.toml simulates.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (bits, SPDT, driver), edited in xschem |
| design/ | the sizes, the floorplan's wire loads, the nodal model of the chain and the fit (`make fit`) |
| runs/ | configurations of the design runs outside CI (crossings, branch resistance) |
| spice/ | hand-written levels above the leaves (atten_core, minstep) and the inductor model ind_q15 |
| mag/ | the Magic script that draws the core, and the study of one switch FET |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement scripts, and the scripts that turn the extraction into the simulated netlist |
| tests/ | product tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (whole path and drawn core), the locked limits and the open items |
| model/ | the real-number SystemVerilog model, its sweep testbench and its parameter sets (`make model`) |
| doc/ | datasheet and its plots (`make datasheet`), design review, design notes, layout notes and the layout picture |

scikit-rf reads the Touchstone files of the S-parameter bench, the klayout package reads the drawn wells from the GDS, and matplotlib draws the datasheet's plots.
