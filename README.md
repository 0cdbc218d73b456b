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

The RF ports must be AC coupled outside, because the shunt inductors hold the RF path at 0 V DC. tx_en must change with RF off, because both series FETs of the SPDT conduct for a few nanoseconds after its edge.

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the build machines, together with ngspice, xschem and the SKY130 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the list of open items in signoff/pending, which CI prints.

Two commands set up a fresh machine and run the work. Both install the Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | generates the schematics, netlists them with xschem and runs `signoff run signoff/minstep.toml` (the main job) |
| `make test` | runs the product tests of the measurement scripts with pytest |

One bench at one corner runs with `make sim BENCH=sparams CORNER=tt`. CI runs .ci/run, which calls `make test` and then `signoff run` on every configuration in signoff/.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (bits, SPDT, driver), written by the generators in xschem/gen/ |
| design/ | the nodal model of the chain and the fit of bit sizes and inductors (`make fit`) |
| spice/ | hand-written levels above the leaves (atten_core, minstep) and the inductor model ind_q15 |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | measurement scripts that turn bench output into figures |
| tests/ | product tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design notes |

scikit-rf reads the Touchstone files of the S-parameter bench.
