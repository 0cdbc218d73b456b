# Minstep

Minstep is a 5-bit digital step attenuator with 0.5 dB steps and a series-shunt SPDT transmit/receive switch, for one element of a 3.3 to 3.8 GHz phased-array transceiver. It is built from SKY130 nfet_01v8 switches, the kit's res_high_po resistors and cap_mim_m3_1 capacitors, and runs from one supply of 1.62 to 1.98 V. Each bit carries a phase-correction capacitor across its shunt resistor, which cancels the phase lead of the bypass switch's off capacitance, so insertion phase holds over the 32 states without calibration. Always-on FETs in series with each bit's R1 make the attenuating loss track the bypass switch across process and temperature.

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

The table below is from `signoff run signoff/minstep.toml` on commit 254f6dd (signoff 1.6c, 2026-12-20). Every figure is the worst over the five corners (tt; ss at 1.62 V, -40 and 95 C with passives high; ff at 1.98 V, -40 and 95 C with passives low), over 3.3 to 3.8 GHz, on the schematic with wire loads estimated from a floorplan of the core. The four rows that the specification takes extracted still come from the schematic, because the attenuator core is not drawn whole yet (one bit, bit_pi8, is drawn and matches its schematic, see doc/layout_notes.rst).

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| RMS phase error, 32 states | at most 3 deg | 1.09 deg | ff_cold | met, schematic |
| RMS amplitude error, 32 states | at most 0.4 dB | 0.095 dB | ff_cold | met, schematic |
| Reference-state insertion loss | at most 8 dB | 4.66 dB | ss_hot | met, schematic |
| Return loss, every state | at least 10 dB | 12.54 dB | ss_hot | met, schematic |
| Isolation of the off SPDT arm | at least 25 dB | 35.1 dB | ss_hot | met, schematic |
| Input P1dB, reference state | at least +5 dBm | above +17 dBm | every corner | met, schematic; a lower bound, the top of the sweep, with at most 0.64 dB of compression there (ss_hot) |
| Static supply power, tt 1.8 V 27 C | at most 2 uW | 0.019 uW | tt | met, schematic |
| Smallest step under mismatch, 20 samples | above 0 dB | 0.448 dB | tt | met, schematic |
| Whole circuit in transient, tt | at most 0.4 dB | 0.015 dB | tt | met, schematic |
| Whole circuit in transient, every corner | at most 0.4 dB | 0.070 dB | ff_cold | met, schematic |
| Model against transistors | at most 0.2 dB | none | | open: the model is not built yet |
| IIP3 (stretch) | at least +15 dBm | +30.4 dBm | ss_hot | met, schematic |
| Settling (stretch) | at most 20 ns | 9.75 ns | ss_hot | met, schematic |
| Mean 15 to 16 step, 20 samples (printed only) | above 0 dB | 0.500 dB | tt | met, schematic |
| Core alone, RMS amplitude error (atten_core) | at most 0.4 dB | 0.190 dB | ss_hot | open until drawn; schematic, `signoff run signoff/atten_core.toml` on the same commit |

At tt the reference-state loss is 3.79 dB, the RMS amplitude error 0.039 dB and the RMS phase error 0.53 deg. Both series FETs of the SPDT conduct for 4.1 to 4.4 ns after a tx_en edge, and on the change from state 16 to 15 the gain rises up to 1.74 dB above its final value for about 2 ns (settling bench, every corner). The crossings of process, supply, temperature and passives hold every row, as recorded in doc/design_notes.rst.

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the build machines, together with ngspice, xschem and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items in signoff/pending, which CI prints.

Two commands set up a fresh machine and run the work. Both install the Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | netlists the schematics with xschem and runs `signoff run signoff/minstep.toml` (the main job) |
| `make test` | runs the product tests of the measurement scripts with pytest |

One bench at one corner runs with `make sim BENCH=sparams CORNER=tt`. CI runs .ci/run, which calls `make test` and then `signoff run` on every configuration in signoff/. Two more targets serve the design and are not part of CI. `make fit` prints fitted sizes from the nodal model, and `make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives (runs/crossings.toml).

Every leaf is netlisted twice. build/xschem/ holds the simulation netlists, with the estimated wire loads and the well diodes. build/lvs/ holds the same schematics with those elements dropped (xschem's lvs_ignore), for comparison with the drawing.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (bits, SPDT, driver), edited in xschem |
| design/ | the sizes, the floorplan's wire loads, the nodal model of the chain and the fit (`make fit`) |
| runs/ | configurations of the design runs outside CI (crossings, branch resistance) |
| spice/ | hand-written levels above the leaves (atten_core, minstep) and the inductor model ind_q15 |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement scripts that turn bench output into figures |
| tests/ | product tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design notes |

scikit-rf reads the Touchstone files of the S-parameter bench.
