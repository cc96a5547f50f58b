# gatesplit-driver datasheet

gatesplit-driver is a linear differential PA driver for 802.11ah radios in IHP
SG13G2, for the 755 to 928 MHz band. It takes 50 ohm single-ended at RFIN and
delivers at least 13 dBm at 1 dB compression into 50 ohm at RFOUT, from a single
3.0 to 3.6 V supply over -40 to 85 C. Both baluns, the bias reference and the
cascode gate biases are on chip, so the integrator supplies only VDD, VDDPA,
ground and two static logic pins.

The output stage is a thick-oxide differential cascode whose common-gate device
is split into two cells, CG1 and CG2, with their own gate biases. CG1 sits
higher and carries the current at low drive. As drive rises the cascode node
swings lower and CG2 turns on, so the input-capacitance changes of the two cells
have opposite sign and partly cancel in the output phase. The TIE pin joins both
gates to one level, which turns the stage into a conventional cascode.

## Block diagram

```
          balun_in        predriver                power_cell                balun_out
RFIN ---- k 0.75 ----+--- CS pair, tuned ---||---+-- CS + CG1 + CG2 ---+---- k 0.75 ---- RFOUT
RFIN_GND  Q 10       |    load, de-Q'd           |   differential       |    Q 10         RFOUT_GND
                     |                           |                      |    CT to VDDPA
                   IBPD                        IBCS                VCG1  VCG2
                     |                           |                   |     |
EN --------------- bias_ref: beta multiplier, start-up        cg_bias: self-biased ladder, TIE changeover
```

| Block | Function |
|---|---|
| balun_in | lumped transformer (k = 0.75, Q = 10), 50 ohm to the pre-driver gates, gate bias through its centre tap |
| predriver | cascoded CS pair, 5 mA a side, with a tuned centre-tapped tank and MIM coupling to the power cell |
| power_cell | 639 um CS pair under CG1 and CG2 cells of 480 um each (L = 0.6 um), class-AB replica bias, a pmos on each CS gate against its capacitance change. Drawn, common-centroid |
| balun_out | lumped transformer (k = 0.75, Q = 10), a flat 200 ohm differential at the drains, VDDPA through its centre tap, second-harmonic traps |
| bias_ref | cascoded beta multiplier with start-up and power-down, mirrors for the pre-driver, the power cell and its compensation |
| cg_bias | self-biased resistor ladder that sets VCG1 and VCG2 from VDD, TIE changeover |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 ohm, DC isolated | RF input |
| RFIN_GND | ground | 0 V | return of the input balun's primary, kept apart from VSS on chip |
| RFOUT | output | 50 ohm, DC isolated | RF output |
| RFOUT_GND | ground | 0 V | return of the output balun's secondary, kept apart from VSS on chip |
| VDD | supply | 3.0 to 3.6 V | pre-driver and bias |
| VDDPA | supply | same as VDD | output stage, through the output balun's centre tap |
| VSS | ground | 0 V | core ground |
| EN | input | 0 or VDD | high turns the amplifier on; low turns every bias branch off and holds VCG1 and VCG2 at VDD |
| TIE | input | 0 or VDD | low splits the CG biases (normal use); high feeds VCG2 from the VCG1 tap |

EN and TIE are static CMOS inputs on the VDD rail. EN may follow VDD at power-up,
since the reference starts by itself.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDPA | 3.0 | 3.3 | 3.6 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| Frequency | 755 | 850 | 928 | MHz |
| Source and load impedance | | 50 | | ohm |
| Supply ramp (EN following VDD) | 1 us | | 1 ms | |

Every figure below was simulated at four corners: tt (typical process, 3.3 V,
27 C), ss_hot (slow, 3.0 V, 85 C), ss_cold (slow, 3.0 V, -40 C) and ff_cold
(fast, 3.6 V, -40 C), with the kit's corner models for resistors and capacitors
(worst case at the slow corners, best case at the fast one). The board around the
die is part of every bench: each supply and ground pin has a 1 nH, 0.1 ohm bond
wire, and EN and TIE come through 1 kohm.

## Performance

FIGURES

## Curves

CURVES

## Linearity records

RECORDS

## Layout

![The drawn power cell](power_cell_layout.png)

LAYOUT

## Changes from the original power cell

The split cascode comes from the adaptive power cell as Ko and Nam used it in a
watt-level PA (J. Ko and S. Nam, "A 0.4-1.2 GHz Reconfigurable CMOS Power
Amplifier for 802.11ah/af Applications", IEICE Transactions on Electronics,
2019, Section 2). Their cell is in a 180 nm RF CMOS process with a 3.0 V drain
supply, draws about 430 mA idle and delivers a saturated output above 25.6 dBm
into a switchable transformer. Its CG gates sit at fixed biases of 2.36 V and
2.06 V, and the split improves the simulated AM-PM by 0.3 degree at 0.85 GHz.
What changed here, and why:

| Aspect | Original | Here | Why |
|---|---|---|---|
| Process and device | 180 nm RF CMOS | IHP SG13G2, thick-oxide sg13_hv nmos for the CS and both CG cells (L = 0.45 um and 0.6 um) | this is the kit of the radio; the whole stack must stand the 3.6 V supply, and the CS node reaches about 2 V when the CS is nearly off |
| Supply | 3.0 V | 3.0 to 3.6 V | a single battery-class supply for the whole driver |
| Stress | not reported | every stacked device's peak vds below the kit's 5.3 V at 3.6 V, and the CG gate biases follow VDD (VDD - 0.56 V and VDD - 0.86 V at tt) | a fixed gate bias would let the gate-drain voltage grow with the supply |
| Output level | above 25.6 dBm saturated, about 10 ohm load | P1dB of at least 13 dBm, a flat 200 ohm differential at the drains | a driver needs about 12 dB less power, so the load rises and the devices and idle current shrink (639 um CS, about 14 mA in the cell, 25 mA in all) |
| Matching | switchable transformer for two bands | fixed lumped baluns at input and output (k = 0.75, Q = 10), no switches | one band, 755 to 928 MHz; switched output matching for 470 to 698 MHz is left for later |
| Bias | fixed CG gate voltages | on chip: a beta-multiplier reference with start-up and power-down, and a ladder that makes both CG biases from VDD, with a TIE changeover | the integrator gets a driver with no analog bias pins |
| What the split is tuned against | the CG cells' own capacitance change in the watt-level cell | the whole chain's phase at every corner, including the pre-driver tank and the CS gate capacitance (cancelled by a pmos on each gate), with the tied cascode as the reference | at a driver's level the interstage's phase change is as large as the cell's, so the split alone cannot hold AM-PM |

## Open items

PENDING
