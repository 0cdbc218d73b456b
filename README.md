# Minstep

Minstep is a 5-bit digital step attenuator with 0.5 dB steps and a series-shunt SPDT transmit/receive switch, for one element of a 3.3 to 3.8 GHz phased-array transceiver. It is built from SKY130 nfet_01v8 switches, the kit's res_high_po resistors and cap_mim_m3_1 capacitors, and runs from one supply of 1.62 to 1.98 V. Each bit carries a phase-correction capacitor across its shunt resistor, which cancels the phase lead of the bypass switch's off capacitance, so insertion phase holds over the 32 states without calibration. Always-on FETs in each bit's series arm (the whole arm in the T bits) make the attenuating loss track the bypass switch across process and temperature.

State changes are glitch-safe. Each bit's driver attenuates at once and bypasses only after a delay that tracks the gates, and a pulse after each driver edge closes small switches across the gate resistors, so a major carry gives no gain burst and every change settles quickly. The T/R switch's driver is break-before-make. A control port of synthesised logic, placed and routed by the kit's stock OpenROAD flow, takes the state from parallel pins, directly or latched, or from an addressed 16-bit serial word on a bus shared by the elements of an array, and holds a safe state from power-up.

```
      rst_n  ps  le  clk  si  a0..a2  d0..d4  tx_en  p0..p4
        |    |   |    |   |     |       |       |      |
      +-----------------------------------------------------+
      |                    control port                     |--> phase_state
      +-----------------------------------------------------+
        att_state[0]  [3]     [1]     [4]     [2]    tx_mode
           |          |       |       |       |         |
         [drv]      [drv]   [drv]   [drv]   [drv]   [bbm drv]
           |          |       |       |       |         |
 RFC -+--[0.5 T]---[4 pi]--[1 T]--[8 pi]--[2 T]-+- COM --[ SPDT ]-+-- TX
      |                                          |                 +-- RX
    [Lrfc]            atten_core               [Lcom]      tr_switch
      |                                          |
     vss                                        vss
```

## 1 Ports

The top level is the subcircuit minstep_top in spice/minstep_top.spice. It holds the control port (rtl/control.sv) and the path minstep of spice/minstep.spice, whose state pins the port drives.

| Port | Kind | Function |
|---|---|---|
| rfc | RF, 50 ohm, 0 V DC | beamformer side |
| tx | RF, 50 ohm, 0 V DC | to the power amplifier |
| rx | RF, 50 ohm, 0 V DC | from the low-noise amplifier |
| rst_n | CMOS input | 0 forces the power-up state: attenuation state 31, RX, phase state 0 |
| ps | CMOS input | 0 parallel, 1 serial |
| le | CMOS input | parallel: the state follows the pins while le is 1 and holds while it is 0; serial: its rising edge takes a word |
| clk, si | CMOS input | serial clock, up to 50 MHz, and data, sampled on the rising edge of clk |
| a0 to a2 | CMOS input | chip address, strapped |
| d0 to d4 | CMOS input | parallel state, attenuation = 0.5 dB x (16 d4 + 8 d3 + 4 d2 + 2 d1 + d0) |
| tx_en | CMOS input | parallel T/R mode, 1 connects RFC to TX, 0 connects RFC to RX |
| p0 to p4 | CMOS input | parallel phase state, held for the phase shifter |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

A serial word is 16 bits, LSB first: the attenuation state in bits 0 to 4, tx_en in bit 5, the phase state in bits 6 to 10, the address in bits 11 to 13 and 0 in bits 14 and 15. The rising edge of le takes it only when exactly 16 clock edges came since le fell, the address matches a0 to a2 and the top bits are 0, and any other word changes nothing. doc/datasheet.rst (section 4) gives the modes, the power-up state and the timing.

The RF ports must be AC coupled outside, because the shunt inductors hold the RF path at 0 V DC. tx_en should change with RF off. The T/R switch's driver is break-before-make, so a PA tone at TX that is still on during an edge reaches RX at no more than the leak given in section 2.

## 2 Results

The table below is from `signoff run signoff/minstep.toml` in the CI run of commit b6a8b3d (signoff 1.6c, 2026-12-21), which ended in SIGNOFF PASS. Every figure is the worst over the five corners (tt; ss at 1.62 V, -40 and 95 C with passives high; ff at 1.98 V, -40 and 95 C with passives low), over 3.3 to 3.8 GHz. The attenuator core is simulated as drawn: Magic's capacitance extraction of atten_core, with a diode on each isolated well sized from the drawing (scripts/junctions.py) and each FET's fingers merged into one instance (scripts/fingers.py). The T/R switch is schematic, as the specification states. signoff labels these rows "met on the schematic", because it takes the project's extracted netlist (`netlist =`) as a schematic. doc/datasheet.rst gives the same figures with their conditions, and the model's curves.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| RMS phase error, 32 states | at most 3 deg | 1.88 deg | ff_hot | extracted core |
| RMS amplitude error, 32 states | at most 0.4 dB | 0.137 dB | ss_cold | extracted core |
| Reference-state insertion loss | at most 8 dB | 4.70 dB | ss_hot | extracted core |
| Return loss, every state | at least 10 dB | 11.31 dB | ss_hot | extracted core |
| Isolation of the off SPDT arm | at least 25 dB | 35.1 dB | ss_hot | schematic |
| Input P1dB, reference state | at least +5 dBm | +15.6 dBm | ss_hot | extracted core |
| Static supply power, tt 1.8 V 27 C | at most 2 uW | 0.086 uW | tt | extracted core |
| Smallest step under mismatch, 20 samples | above 0 dB | 0.374 dB | tt | extracted core |
| Whole circuit in transient through the control port, tt | at most 0.4 dB | 0.059 dB | tt | extracted core |
| Whole circuit in transient through the control port, every corner | at most 0.4 dB | 0.101 dB | ff_cold | extracted core |
| Model against transistors, 3.5 GHz | at most 0.2 dB | 0.0036 dB | ff_hot | model |
| Gain rise during a change of state, nine changes (project row) | at most 0.5 dB | 0.162 dB | ff_hot | extracted core |
| Gain rise on the carry from 16 to 15 (project row) | at most 0.5 dB | 0.0015 dB | ff_hot | extracted core |
| T/R leak during a tx_en edge (project row) | at most -20 dB | -27.8 dB | ff_cold | schematic T/R switch |
| T/R switching time (project row) | at most 20 ns | 14.0 ns | ss_hot | schematic T/R switch |
| Model's RMS phase error (project row) | at most 3 deg | 1.83 deg | ff_hot | model |
| Core alone with its junctions (project row) | at most 0.4 dB | 0.268 dB | ss_hot | extracted core |
| IIP3 (stretch) | at least +15 dBm | +29.4 dBm | ss_hot | extracted core |
| Settling, nine changes of state (stretch) | at most 20 ns | 13.4 ns | ss_hot | extracted core |
| Settling of the carry from 16 to 15 (printed only) | at most 20 ns | 12.7 ns | ss_hot | extracted core |
| Mean 15 to 16 step, 20 samples (printed only) | above 0 dB | 0.710 dB | tt | extracted core |
| Noise figure less available loss, RX mode (printed only) | at most 0.2 dB | 0.545 dB, unmet | ff_cold | extracted core |
| Control port: failed checks of its self-checking bench, 22 cases (project row) | at most 0 | 0 | | RTL and model |
| Control port: unknown outputs in and after reset (project row) | at most 0 | 0 | | RTL |
| Control port: set-up slack at 50 MHz (project row) | at least 0 ns | 0.000 ns | slow and fast | routed |
| Control port: hold slack (project row) | at least 0 ns | 0.21 ns | fast | routed |
| Control port: DRC, routing and LVS violations (project rows) | at most 0 | 0 | | routed |

The control port's rows run once, with no corner: the logic benches in Icarus, and the flow at its own Liberty corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C). Its set-up slack reads 0 because the paths into its state latch borrow time, which OpenSTA reports as 0 while the latch's closing edge is met, and every flip-flop has at least 6.05 ns of set-up slack at the slow corner. The flow's DRC deck checks the back-end layers only. Magic's full DRC of the routed GDS, run by hand, reports 54 licon.8a errors that no cell shows alone, which stay open in signoff/pending. Magic's extraction of the routed GDS stands in for the flow's own LVS, which fails as installed.

The noise row is unmet and listed in signoff/pending. The path is passive, so its noise figure is its available loss (3.54 dB at tt in state 0), but the kit's FET model makes less channel noise than a resistor of its on-resistance, and .noise reads up to 0.54 dB low (doc/design_notes.rst, section 1.20). signoff/pending also holds two limits of the sign-off tool, the well junctions that its extraction lacks (below) and the share of the cores that the settling benches take, since signoff does not tell a command bench how many corners run beside it.

Three more configurations sign off the drawn cells, and each ended in SIGNOFF PASS in the same CI run. `signoff run signoff/atten_core.toml` judges the drawn core: zero DRC errors in KLayout's and Magic's rules, an LVS match, and the core row (atten_core alone with its two shunt inductors between 50 ohm ports) at 0.194 dB of RMS amplitude error against 0.4 dB (ss_cold). `signoff run signoff/spdt.toml` judges the drawn T/R switch the same way, with its isolation at 28.9 dB (ss_hot) against 25 dB. Both simulate Magic's netlist, which has no well junctions, so the same benches also run with the junctions (the core row above, and the isolation row below). This limit of the tool stays listed in signoff/pending. `signoff run signoff/minstep_drawn.toml` runs the path's rows with both cells drawn and extracted with their junctions: RMS phase error 2.01 deg (ff_hot), RMS amplitude error 0.167 dB (ss_cold), insertion loss 4.80 dB (ss_hot), return loss 11.24 dB (ss_hot) and isolation 31.0 dB (ss_hot).

The same runs planted five faults in copies of the project, and each was caught: the SPDT's TX shunt gates on the wrong control (whole circuit at tt), the 8 dB bit drawn and netlisted without its phase-correction capacitors (the model's RMS phase error), a ground via left out of the drawn core (LVS), the 8 dB bit's driver drawn and netlisted without its bypass delay (the glitch row of the carry from 16 to 15, the only change that shows it), and the control port's address compare dropped, so that every chip takes every word (the port's self-checking bench).

At tt the reference-state loss is 3.61 dB, the RMS amplitude error 0.101 dB and the RMS phase error 1.11 deg. Each change of state settles within 13.4 ns, and the gain never rises more than 0.16 dB above both of its end states (it rose 2.3 dB on the change from 16 to 15 before the drivers became glitch-safe). While a bit waits for its bypass delay the gain dips toward the union of the two states, on the carries between 15 and 16 by up to 7.9 dB under the lower end gain for up to 9.1 ns (datasheet, section 6.1). The T/R switch's driver is break-before-make, and the series arms never conduct together. `make crossings` ran in full on the circuits as they stand (commit 208e25b), and every row held at every crossing of process, supply, temperature and passives (doc/design_notes.rst, section 2).

CI runs on clean clones with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run` under `time`). On commit b6a8b3d, with the control port in, it passed in 2761 s of wall time and spent 85.8 CPU minutes (5034.3 s user and 114.5 s system), within the 90 that let it land on a machine of two cores. The same benches less two small cuts (a shorter function run and an LVS extraction without parasitics, about 3 CPU minutes together) had spent 96.2 and 97.4 CPU minutes on commits f82a533 and a9a12d0, so most of the difference is this machine's own variation, about 10 % from one hour to the next, and the margin under 90 is not assured. Before the port, commit c1473b7 took 80.4 CPU minutes and commit a243b81 88.0. Unpinned on all eight cores of this machine, CI on commit 6e05e35, which changes only documents and the list of open items from b6a8b3d, passed in 1539 s and spent 127.7 CPU minutes (7499.8 s user and 163.0 s system), since eight busy cores slow each other; the two-core figure is the one that decides whether a run lands. doc/design_notes.rst, sections 4 and 5.4, gives the CPU of every bench and the cuts tried.

## 3 Layout

atten_core is drawn by mag/atten_core.tcl, a Magic script that places the kit's device generators and wires them (`make layout`). It measures 453.8 by 143.9 um, 65359 um2 (atten_core.area_um2). The T/R switch is drawn by mag/tr_switch.tcl with the same procedures, as one cell tr_switch of 282.9 by 56.1 um, 15877 um2 (tr_switch.area_um2). The pictures below are made by `make layout-png`.

![atten_core](doc/atten_core_layout.png)

![tr_switch](doc/tr_switch_layout.png)

![control port](doc/control_layout.png)

The control port is placed and routed by `make flow` in a die of 80 by 80 um, 203 cells of sky130_fd_sc_hd without fill. The bits lie from RFC (west) to COM (east) in the order 0.5, 4, 1, 8 and 2 dB along a met5 line. Under each bit a row holds the speed-up switches across its gate resistors, and the drivers lie in one row below. Every RF FET sits in its own p-well inside deep n-well, ringed by n-well tied to vdd. In tr_switch the eight FETs lie in one row under the line, with COM in the middle, and the break-before-make driver lies below them. doc/layout_notes.rst gives the drawn figures, the wiring and the traps met.

## 4 Use

The project needs the sign-off command `signoff`, which is installed on the build machines, together with ngspice (with its d_cosim bridge to Icarus, ivlng), xschem, Magic, netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items in signoff/pending, which CI prints.

Two commands set up a fresh machine and run the work. Both install the Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | netlists the schematics with xschem, draws and extracts the core and the T/R switch, and runs `signoff run signoff/minstep.toml` (the main job) |
| `make test` | runs the product tests of the measurement scripts and of the model with pytest |

One bench at one corner runs with `make sim BENCH=sparams CORNER=tt`. `make flow` places and routes the control port with the kit's stock OpenROAD flow into build/flow and compares the routed layout with its netlist (Magic and netgen), which the flow bench of signoff/minstep.toml also runs. CI runs .ci/run, which calls `make test` and then `signoff run` on every configuration in signoff/. Three more targets serve the design and are not part of CI. `make fit` prints fitted sizes from the nodal model, `make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (runs/crossings.toml), and `make branch-run` puts the wiring resistance of the drawn bits into their netlists and runs the sparams bench without and with it (runs/branch_*.toml).

The real-number model, model/minstep.sv, runs in Icarus Verilog with one parameter set per corner from model/params/, and model/minstep_top.sv puts the control port's RTL in front of it, so that a channel simulation writes states as the chip takes them. doc/datasheet.rst (section 8) gives their ports and use. Two targets renew what is committed from it. `make model` runs the model bench at the five corners and copies the parameter set that each run wrote into model/params/, and `make datasheet` runs the model over every state, mode and corner and draws the datasheet's plots in doc/. The model bench in CI makes its own parameter sets and never reads the committed ones.

Every leaf is netlisted twice. build/xschem/ holds the simulation netlists, with the estimated wire loads and the well diodes. build/lvs/ holds the same schematics with those elements dropped (xschem's lvs_ignore), for comparison with the drawing. `make netlist` also extracts the drawn core and the drawn T/R switch and writes build/junctions/atten_core.spice and build/junctions/tr_switch.spice, the netlists with well junctions that signoff/minstep.toml and signoff/minstep_drawn.toml simulate. runs/schematic.toml simulates the path with every cell as schematic, for design runs. Its transient benches are copies that `make schematic-benches` writes into build/schematic/benches, with an include that sets the series resistance of the schematic's own well diodes.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (bits, bit driver, SPDT, T/R driver), edited in xschem |
| design/ | the sizes, the floorplan's wire loads, the nodal model of the chain and the fit (`make fit`) |
| runs/ | configurations of the design runs outside CI (crossings, branch resistance, the schematic path) |
| spice/ | hand-written levels above the leaves (atten_core, tr_switch, minstep, and minstep_top with the control port) and the inductor model ind_q15 |
| rtl/ | the control port (SystemVerilog), its self-checking testbench and its reset test |
| flow/ | settings, constraints and hooks of the stock OpenROAD flow for the control port, and its LVS scripts |
| mag/ | the Magic scripts that draw the core and the T/R switch, and the study of one switch FET |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement scripts, and the scripts that turn the extraction into the simulated netlist |
| tests/ | product tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (whole path, drawn core, drawn T/R switch, path with both drawn), the locked limits and the open items |
| model/ | the real-number SystemVerilog model, the model behind the control port, its sweep testbench and its parameter sets (`make model`) |
| doc/ | datasheet and its plots (`make datasheet`), design review, design notes, layout notes and the layout pictures |

scikit-rf reads the Touchstone files of the S-parameter bench, the klayout package reads the drawn wells from the GDS, and matplotlib draws the datasheet's plots.
