# gatesplit-driver datasheet

gatesplit-driver is a linear differential PA driver for 802.11ah radios in IHP
SG13G2, for the 755 to 928 MHz band. It takes 50 ohm single-ended at RFIN and
delivers at least 13 dBm at 1 dB compression into 50 ohm at RFOUT, from a single
3.0 to 3.6 V supply over -40 to 85 C. The bias reference and the cascode gate
biases are on chip, so the integrator supplies only VDD, VDDPA, ground and two
static logic pins. The two baluns belong to the IP as lumped transformer
models (k = 0.75, Q = 10) and are not drawn.

The output stage is a thick-oxide differential cascode whose common-gate device
is split into two cells, CG1 and CG2, with their own gate biases. CG1 sits
higher and carries the current at low drive. As drive rises the cascode node
swings lower and CG2 turns on, so the input-capacitance changes of the two cells
have opposite sign and partly cancel in the output phase. Each CG gate sits on a
node of its own with a finite RF ground, firm for CG1 and looser for CG2, so the
CG2 gates follow part of their drain's swing. The TIE pin feeds both gate levels
from the VCG1 tap. Every gate keeps its own network when tied, so tied mode is a
single-bias version of the same cascode, not a conventional one. The curves
below show a conventional cascode (every CG gate on one bypassed node) beside it
for reference.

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
| power_cell | 639 um CS pair under CG1 and CG2 cells of 480 um each (L = 0.6 um), each CG gate on its own node with a 5 kohm feed and an RF ground to VSS, class-AB replica bias, a pmos on each CS gate against its capacitance change. Drawn, common-centroid |
| balun_out | lumped transformer (k = 0.75, Q = 10), a flat 200 ohm differential at the drains, VDDPA through its centre tap, damped second-harmonic traps |
| bias_ref | cascoded beta multiplier with start-up and power-down, mirrors for the pre-driver, the power cell and its compensation |
| cg_bias | self-biased resistor ladder that sets VCG1 and VCG2 below VDD (drops that grow with the supply), TIE changeover |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 ohm, DC isolated | RF input |
| RFIN_GND | ground | 0 V | return of the input balun's primary, kept apart from VSS on chip |
| RFOUT | output | into 50 ohm, DC isolated | RF output, not matched (see Performance) |
| RFOUT_GND | ground | 0 V | return of the output balun's secondary, kept apart from VSS on chip |
| VDD | supply | 3.0 to 3.6 V | pre-driver and bias |
| VDDPA | supply | same as VDD | output stage, through the output balun's centre tap |
| VSS | ground | 0 V | core ground |
| EN | input | 0 or VDD | high turns the amplifier on; low turns every bias branch off and holds VCG1 and VCG2 at VDD |
| TIE | input | 0 or VDD | low splits the CG biases (normal use); high feeds VCG2 from the VCG1 tap, so all four CG gate nodes sit at the VCG1 level |

EN and TIE are static CMOS inputs on the VDD rail. EN may follow VDD at power-up,
since the reference starts by itself.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDPA | 3.0 | 3.3 | 3.6 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| Frequency | 755 | 850 | 928 | MHz |
| Source and load impedance | | 50 | | ohm |
| Supply ramp with EN following VDD (the two simulated) | 0.001 | | 1 | ms |

Every figure below was simulated at four corners: tt (typical process, 3.3 V,
27 C), ss_hot (slow, 3.0 V, 85 C), ss_cold (slow, 3.0 V, -40 C) and ff_cold
(fast, 3.6 V, -40 C), with the kit's corner models for resistors and capacitors
(worst case at the slow corners, best case at the fast one). The board around the
die is part of every bench: each supply and ground pin has a 1 nH, 0.1 ohm bond
wire, and EN and TIE come through 1 kohm. P1dB is the output power at which the
gain has fallen 1 dB below the small-signal gain, which every sweep takes at
-40 dBm input, and AM-PM is the largest phase change from -20 dBm input up to
P1dB. The crossings of the supply and temperature ranges beyond the four corners
are under Crossings.

## Performance

Every row of the specification and every row of the project's own, with its
limit and its least, typical (tt) and greatest value over the four corners. The
iq row is 20 mismatch samples at tt, so its typical value is their median. Rows
from tie_error down are the project's own checks of the bias and of the
benches. Each row's full wording is its `about` line in
`signoff/pa_driver.limits.toml` (the specification's rows) or
`signoff/pa_driver.toml` (the project's own).

The schematic columns simulate every block from its schematic. The extracted
columns simulate the power cell from its drawn layout, extracted by Magic
(capacitance only), and the other five blocks from their schematics. The power
cell's schematic has no estimated wire loads, since its drawn wiring is
extracted instead, and the other five blocks carry them in their own files and
in `circuits/pa_driver.sp`. Both netlists write every multi-finger RF device as
one finger with m equal to its finger count (the extracted fingers are merged
that way), since the kit's wrapper would otherwise give a multi-finger instance
a single gate resistance of 35 ohm, a bulk resistance scaled up by its finger
count and no gate fringe.

Status is the extracted run's verdict with the source of its figure, the
extracted layout or the envelope model, whose table comes from a sweep of the
same run at the same corner. signoff's own word stands beside it, since signoff
calls every figure of this configuration "schematic" while five of the six
blocks are.

<!-- figures: generated by tools/datasheet_table.py, do not edit by hand -->

Schematic columns: signoff sim signoff/pa_driver.toml drive band sparam startup ringing quiescent model --schematic at commit cc0333b (2026-12-24). Extracted columns: signoff run signoff/pa_driver.toml at commit cc0333b (2026-12-24).

| Row | Limit | Unit | Schematic min | typ | max | Extracted min | typ | max | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ 13 | dBm | 15.38 | 15.38 | 15.38 | 15.44 | 15.44 | 15.44 | met on the extracted layout (signoff: met on the schematic) |
| op1db | ≥ 13 | dBm | 13.87 | 15.38 | 15.82 | 13.97 | 15.44 | 15.7 | met on the extracted layout (signoff: met on the schematic) |
| op1db_band | ≥ 13 | dBm | 14.48 | 16.17 | 16.24 | 13.88 | 15.9 | 15.99 | met on the extracted layout (signoff: met on the schematic) |
| gain | ≥ 18 | dB | 20.88 | 24.12 | 26.34 | 18.36 | 21.76 | 25.09 | met on the extracted layout (signoff: met on the schematic) |
| ampm | ≤ 3 | deg | 0.7424 | 0.9778 | 2.096 | 0.6529 | 0.6529 | 1.643 | met on the extracted layout (signoff: met on the schematic) |
| vds_peak | ≤ 5.3 | V | 4.018 |  | 4.018 | 3.652 |  | 3.652 | met on the extracted layout (signoff: met on the schematic) |
| im3 | ≤ -35 | dBc | -39.77 | -37.95 | -36.13 | -39.09 | -38.54 | -37.28 | met on the model (signoff: met on the schematic) |
| model_p1db | ≤ 1 | dB | 0.01823 | 0.1391 | 0.1391 | 0.004012 | 0.04541 | 0.06607 | met on the model (signoff: met on the schematic) |
| k_factor | ≥ 1 |  | 209.6 | 307.9 | 451 | 148.1 | 211.1 | 302.6 | met on the extracted layout (signoff: met on the schematic) |
| delta | ≤ 1 |  | 0.8272 | 0.8285 | 0.8298 | 0.8272 | 0.8285 | 0.8298 | met on the extracted layout (signoff: met on the schematic) |
| startup_bias | ≥ 10 | mA | 20.31 | 24.86 | 25.61 | 20.31 | 24.86 | 25.61 | met on the extracted layout (signoff: met on the schematic) |
| startup_time | ≤ 5 | us | 0.3105 | 0.3961 | 0.6403 | 0.3123 | 0.4064 | 0.6402 | met on the extracted layout (signoff: met on the schematic) |
| undriven | ≤ 0.5 |  | 0.006543 | 0.01895 | 0.04244 | 0.007311 | 0.02065 | 0.04539 | met on the extracted layout (signoff: met on the schematic) |
| iq | ≤ 30 | mA | 23.66 | 24.7 (median of 20) | 25.49 | 23.54 | 24.56 (median of 20) | 25.83 | met on the extracted layout (signoff: met on the schematic) |
| pae | ≥ 25 (stretch) | % | 24.15 | 24.15 | 24.15 | 24.59 | 24.59 | 24.59 | missed on the extracted layout (stretch, signoff: missed on the schematic) |
| ampm_split | ≥ 1.5 (stretch) | deg | -1.034 | 0.9974 | 0.9974 | -0.4766 | 0.6012 | 0.6012 | missed on the extracted layout (stretch, signoff: missed on the schematic) |
| tie_error | ≤ 10 | mV | 0.0009053 | 0.001145 | 0.001443 | 0.0009053 | 0.001145 | 0.001446 | met on the extracted layout (signoff: met on the schematic) |
| drive_settling_gain | ≤ 0.02 | dB | 0.001233 | 0.001378 | 0.001606 | 0.0003938 | 0.0003938 | 0.001245 | met on the extracted layout (signoff: met on the schematic) |
| drive_settling_phase | ≤ 0.1 | deg | 0.005832 | 0.01312 | 0.02869 | 0.003696 | 0.005621 | 0.01346 | met on the extracted layout (signoff: met on the schematic) |
| cm_resistance | ≥ 0 | ohm | 0.1163 | 0.1181 | 0.1202 | 0.1164 | 0.1181 | 0.1203 | met on the extracted layout (signoff: met on the schematic) |
| vcg1_drop | ≥ 0.45 and ≤ 0.75 | V | 0.4754 | 0.5574 | 0.6416 | 0.4754 | 0.5574 | 0.6416 | met on the extracted layout (signoff: met on the schematic) |
| vcg2_drop | ≥ 0.7 and ≤ 1.1 | V | 0.7318 | 0.859 | 0.9897 | 0.7318 | 0.859 | 0.9897 | met on the extracted layout (signoff: met on the schematic) |
| vcg_split | ≥ 0.2 | V | 0.2564 | 0.3015 | 0.3482 | 0.2564 | 0.3015 | 0.3482 | met on the extracted layout (signoff: met on the schematic) |
| iq_supply | ≥ -3 and ≤ 3 | % | 0.06274 | 0.2949 | 0.6849 | 0.06275 | 0.2949 | 0.6849 | met on the extracted layout (signoff: met on the schematic) |
| ringing_floor | ≤ 100 | uV | 6.773 | 21.84 | 50.26 | 7.702 | 23.93 | 53.73 | met on the extracted layout (signoff: met on the schematic) |
| gate_resistance | ≥ 0 | ohm | 11.66 | 13.07 | 14.94 | 3.949 | 5.52 | 7.639 | met on the extracted layout (signoff: met on the schematic) |
| gate_resistance_tied | ≥ 0 | ohm | 12.87 | 14.38 | 15.72 | 7.045 | 7.772 | 8.516 | met on the extracted layout (signoff: met on the schematic) |
| cs_trough | ≥ 0.5 | V | 0.4301 |  | 0.5322 | 0.4722 |  | 0.5503 | missed on the extracted layout (signoff: missed on the schematic) |
| vgd_peak | ≤ 3.9 | V | 2.292 | 2.772 | 3.213 | 2.316 | 2.816 | 2.967 | met on the extracted layout (signoff: met on the schematic) |

<!-- end of generated figures -->

AM-PM is specified at 0.85 GHz. At 755 MHz it exceeds 3 degrees at tt,
ss_cold and ff_cold (5.98, 3.92 and 9.76 degrees), and at 928 MHz it stays
within 1.4 degrees (the band post script run again on the band records of the
extracted run). At 0.85 GHz AM-PM meets its limit at every corner, 1.64
degrees at the worst (ff_cold), and its 2-degree goal at all four. PAE at P1dB
at tt reads 24.6%, so its 25% stretch goal is missed. The split's AM-PM gain
against the tied cascode, the other stretch goal (1.5 degrees), reads -0.48 at
ss_cold to 0.60 at tt, so tied beats split at ss_cold. The project's trough row
(cs_trough) is missed at ss_cold (see Open items).

The peak gate-drain voltage of any stacked device is 2.97 V at P1dB and 3.56 V
3 dB beyond it, both on CG2 at ff_cold, against the kit's 3.3 V rating of the
thick oxide (Vgs 3.3 V max at 27 C for L of 0.6 um or more). The CG devices'
drain-source peak is 3.65 V against the 5.3 V breakdown. The drains peak at
5.95 V against VSS at P1dB at ff_cold and 6.70 V 3 dB beyond
(`drain_peak_p1db_v` and `drain_peak_p1db3_v`), inside the 12 V rating of the
drain junction.

The class-AB cell's idle current is set by IBCS, 140 uA at tt, which takes a
share that follows Vth/R beside its copy of the reference, so it runs from
127 uA at ss_cold to 159 uA at the fast-hot 3.0 V crossing. A plain copy of
the beta multiplier ran 104 to 191 uA, and the cell then compressed below
13 dBm at 3.0 V and 85 C.

The output is not matched. The drains see the balun's 200 ohm through a
cascode whose own output impedance is far higher, so the driver looks into the
next stage close to an ideal current source, and S22 is
between -0.8 dB (ff_cold) and -1.1 dB (ss_hot) at its
worst in the band. The next stage must present 50 ohm, because a mismatched load moves
P1dB and gain.

### Crossings

`signoff/crossings.toml` holds OP1dB at 0.85 GHz and at both band edges and
AM-PM at 0.85 GHz at typical and fast transistors at 3.0 V and 85 C and at fast
transistors at 3.6 V and 85 C, in every `signoff run`. `make crossings-drive`
runs drive and band at the other six crossings of process, supply and
temperature, outside CI. Fast corners carry best-case passives, slow corners
worst-case ones, and typical ones typical passives.

| Crossing | Process, supply, temperature | OP1dB at 0.85 GHz (dBm) | OP1dB at 755 MHz (dBm) | OP1dB at 928 MHz (dBm) | AM-PM at 0.85 GHz (deg) | Run |
|---|---|---|---|---|---|---|
| tt_hot_3v0 | tt, 3.0 V, 85 C | 13.70 | 14.68 | 13.71 | 0.98 | signoff run signoff/crossings.toml |
| ff_hot_3v0 | ff, 3.0 V, 85 C | 13.41 | 14.60 | 13.27 | 2.25 | signoff run signoff/crossings.toml |
| ff_hot_3v6 | ff, 3.6 V, 85 C | 15.34 | 16.65 | 15.31 | 2.15 | signoff run signoff/crossings.toml |
| tt_cold_3v0 | tt, 3.0 V, -40 C | 14.89 | 16.00 | 15.53 | 0.45 | make crossings-drive |
| tt_cold_3v6 | tt, 3.6 V, -40 C | 16.39 | 17.76 | 17.08 | 0.61 | make crossings-drive |
| tt_hot_3v6 | tt, 3.6 V, 85 C | 15.92 | 16.88 | 16.15 | 0.83 | make crossings-drive |
| ss_cold_3v6 | ss, 3.6 V, -40 C | 17.12 | 17.68 | 17.83 | 1.00 | make crossings-drive |
| ss_hot_3v6 | ss, 3.6 V, 85 C | 16.47 | 16.91 | 16.58 | 1.09 | make crossings-drive |
| ff_cold_3v0 | ff, 3.0 V, -40 C | 14.20 | 15.86 | 14.54 | 1.44 | make crossings-drive |

Both runs are on the circuits of commit b5cf432, power cell extracted. The
lowest OP1dB is 13.27 dBm at 928 MHz at ff_hot_3v0, and the largest AM-PM
2.25 degrees there.

## Curves

![Gain and AM-PM against output power at tt, split and tied](drive_tt.png)

![Gain and AM-PM against output power at the four corners, split](drive_corners.png)

Both plots are drawn by `tools/plot_drive.py` (`make drive-png`) from the drive
bench (power cell extracted, CW at 0.85 GHz, 50 ns a level, 8 ps step) of
`signoff run signoff/pa_driver.toml` at commit b5cf432. The circles mark P1dB,
and the phase is drawn against its value at -20 dBm input. AM-PM is specified
at 0.85 GHz. At 755 MHz it exceeds 3 degrees at tt, ss_cold and ff_cold. At
0.85 GHz the phase changes up to P1dB by 0.65 degrees at tt, 0.69 at ss_hot,
0.98 at ss_cold and 1.64 at ff_cold.

![Gain and AM-PM at tt, split and tied, beside a conventional cascode, all blocks from schematics](drive_conventional.png)

The conventional cascode is the same chain with every CG gate network removed
and all four CG gates on VCG1 through 33 ohm, so they share one node bypassed
by 10 pF (`make conventional`, drive at tt on the schematics). It is drawn
beside the split and tied sweeps of the schematic run at the same corner
(`make conventional-png`), since the copy has no drawn layout. At tt its
AM-PM reads 4.15 degrees split and 4.07 tied, with OP1dB 14.44 dBm, against
0.98 and 1.98 degrees and 15.38 dBm for the built networks on the same
schematics (circuits of commit b5cf432).

![S-parameters at the four corners, split](sparams.png)

| Corner | S21 at 755 MHz (dB) | S21 at 850 MHz (dB) | S21 at 928 MHz (dB) | Worst S11 in band (dB) | Worst S22 in band (dB) | Largest S12 in band (dB) |
|---|---|---|---|---|---|---|
| tt | 25.9 | 26.4 | 21.8 | -13.6 | -0.9 | -92.6 |
| ss_hot | 23.9 | 23.3 | 18.4 | -11.7 | -1.1 | -91.9 |
| ss_cold | 27.5 | 26.3 | 21.2 | -11.8 | -0.9 | -92.8 |
| ff_cold | 27.8 | 29.3 | 25.1 | -16.1 | -0.8 | -93.4 |

The table is `make touchstone` on the circuits of commit b5cf432, split mode,
run on 2026-12-23. The gain falls by 3 to 5 dB from the band centre to
928 MHz, and the CG gate networks cost about 1 dB of it at 850 MHz against the
cell before them.

The S-parameters come from `make touchstone` (the sparam bench at each corner,
power cell extracted), which writes Touchstone files of the split and tied
modes to `build/touchstone/`. `tools/plot_sparams.py` draws the plot from them
(`make sparams-png`).

## Linearity records

Two records are too long for CI and are kept as make targets. The figures below
were run on 2026-12-23 on the circuits of commit b5cf432 (the power cell
extracted in its per-finger form, the other blocks schematics).

**Two tones on the transistors** (`make twotone`, tt). The target runs the
model bench at tt, sets the tone level at which the model's two tones give a
total output 10 dB below the sweep's P1dB, then runs the same two tones on the
transistors, recording 1 us once they have settled, at the same 8 ps step.
`make twotone TWOTONE_SPACING=10e6` repeats it with the tones 10 MHz apart.

| Figure at tt | Transistors, 2 MHz apart | Model |
|---|---|---|
| available power of each input tone | -23.61 dBm | -23.61 dBm |
| total output of both tones | 5.43 dBm | 5.43 dBm |
| IM3, worse product against the weaker tone | -38.39 dBc | -38.54 dBc |
| IM3, lower and upper product | -38.39 and -38.52 dBc | -38.54 dBc both |
| IM3 at the CS gates | -40.53 dBc | not modelled |

The model's IM3 agrees with the transistors' to within 0.15 dB at 2 MHz. The
10 MHz record was last run on the circuits of commit c2faea3, before the CG
gate networks, where the two products parted by 1.3 dB and the worse one sat
0.9 dB above the model's, which is memory that a memoryless model cannot show.
It was not run again on the networks. Less of the distortion is now at the CS
gates (-40.5 against -38.7 dBc before the networks), and the rest comes from
the cell.

**802.11ah OFDM through the model** (`make ofdm`, four corners). The target runs
the model bench at each corner and sends S1G data symbols through the model
taken from every level of its table: 1 MHz (24 data and 2 pilot subcarriers)
and 2 MHz (52 and 4) channels, 64-QAM with a fixed seed, 400 symbols with an
8 us guard interval, PAPR 10.3 and 10.7 dB. ACPR is the worse adjacent channel
one channel width away, and EVM is taken over the data subcarriers after one
best-fit complex gain. The source alone measures ACPR below -96 dBc and EVM
below -47 dB. The 2 MHz channel:

| Corner | Backoff from P1dB | Average output | ACPR | EVM |
|---|---|---|---|---|
| tt | 10 dB | 5.45 dBm | -42.3 dBc | -36.2 dB |
| tt | 6 dB | 9.45 dBm | -38.4 dBc | -32.0 dB |
| tt | 4 dB | 11.45 dBm | -33.0 dBc | -26.2 dB |
| ss_hot | 10 dB | 3.98 dBm | -42.3 dBc | -35.9 dB |
| ss_hot | 6 dB | 7.98 dBm | -38.1 dBc | -31.6 dB |
| ss_hot | 4 dB | 9.98 dBm | -33.2 dBc | -26.5 dB |
| ss_cold | 6 dB | 9.53 dBm | -38.2 dBc | -32.0 dB |
| ss_cold | 4 dB | 11.53 dBm | -32.1 dBc | -25.4 dB |
| ff_cold | 6 dB | 9.70 dBm | -37.9 dBc | -31.4 dB |
| ff_cold | 4 dB | 11.70 dBm | -33.4 dBc | -26.6 dB |

The 1 MHz channel gives the same ACPR and EVM within 0.2 dB at 6 dB of backoff.
The -25 dB EVM that 64-QAM at rate 3/4 needs in the HT and VHT PHYs, whose
modulation and coding schemes S1G reuses, is met down to about 4 dB of backoff
at every corner. Backoff is taken from the model's P1dB, 1 dB below its
small-signal gain. The sweep stops where the peak envelope would leave the
model's table (-1 dBm input), before 2 dB of backoff at ss_hot and ss_cold and
in the 2 MHz channel at tt. The whole record, with every backoff from 20 dB, is
`build/ofdm/record.md`.

![802.11ah OFDM output spectrum at tt, 6 dB below P1dB, envelope model](ofdm_spectrum.png)

## Layout

![The drawn power cell](power_cell_layout.png)

The power cell and its bias devices are drawn by `layout/power_cell.py`, a
klayout.db script, in 203 um by 186 um (37,731 um2). Twelve slices of CS, CG1
and CG2 units are placed P N N P P N | N P P N N P, so both sides share one
centroid, with the class-AB replica in the centre inside a diffusion shared with
dummies. Each side's CG1 and CG2 gates have a bus of their own, which is the
gate node, and its network (5 kohm feed from VCG1 or VCG2, MIM to VSS behind
its series rppd) hangs at the end of the array on its own side, mirrored P
against N. The MIMs to VSS take a band above the output buses, which is most of
the area. `signoff run
signoff/power_cell.toml` checks the cell against the kit's DRC deck and against
its schematic in LVS, and every bench of the extracted columns simulates
its extraction. signoff does not run the kit's antenna or density rules, so
neither is checked in CI. The deck's TopMetal2 wide-line space rule (TM2.bR,
5.0 um) reports nothing even on a plain test of two wide lines 2.5 um apart, so
the 5.0 um between the two strips of the VSS plane was measured by hand on the
GDS of commit cc0333b (README, Layout) and is not checked in CI. The kit's
antenna deck, run by hand once on the GDS of the networks as drawn (commit
a71b0c0, CG1's MIM at 4 pF), found no violation. Its density deck fails the
minimum densities of the unfilled cell, so fill is left to the chip.

The baluns, the pre-driver and the bias blocks are not drawn yet, so their
figures rest on schematics with estimated wire loads, and the magnetics on a
lumped model (Q = 10, k = 0.75).

## Changes from the original power cell

The split cascode comes from the adaptive power cell as Ko and Nam used it in
their reconfigurable PA (J. Ko and S. Nam, "A 0.4-1.2 GHz Reconfigurable CMOS
Power Amplifier for 802.11ah/af Applications", IEICE Transactions on
Electronics, vol. E102-C, no. 1, 2019, Section 2). They take the technique from
B. Kim, D.-H. Lee, S. Hong and M. Park, "A multi-band CMOS power amplifier
using reconfigurable adaptive power cell technique", IEEE Microwave and
Wireless Components Letters, vol. 26, no. 8, 2016. Their PA is in a 180 nm RF
CMOS process with a 3.0 V drain supply and draws about 430 mA idle in its
upper band. Into a switchable transformer that presents about 10 ohm, it
delivers a saturated output of at least 25.6 dBm (about 0.36 W) at 19.7% PAE
over 0.4 to 1.2 GHz, and 20.2 dBm average with 20 MHz LTE at -30 dBc ACLR. That
is a few hundred milliwatts, not a watt. Its CG gates sit at fixed biases of
2.36 V and 2.06 V, and in simulation the split improves AM-PM by 0.3 degree at
0.85 GHz. What changed here, and why:

| Aspect | Original | Here | Why |
|---|---|---|---|
| Process and device | 180 nm RF CMOS | IHP SG13G2, thick-oxide sg13_hv nmos for the CS and both CG cells (L = 0.45 um and 0.6 um) | this is the kit of the radio; the whole stack must stand the 3.6 V supply, and the CS node reaches about 2 V when the CS is nearly off |
| Supply | 3.0 V | 3.0 to 3.6 V | a single battery-class supply for the whole driver |
| Stress | not reported | every stacked device's peak vds below the kit's 5.3 V at 3.6 V, and the CG gate biases follow VDD (VDD - 0.56 V and VDD - 0.86 V at tt) | a fixed gate bias would let the gate-drain voltage grow with the supply |
| Output level | above 25.6 dBm saturated, about 10 ohm load | P1dB of at least 13 dBm, a flat 200 ohm differential at the drains | a driver needs about 12 dB less power, so the load rises and the devices and idle current shrink (639 um CS, about 14 mA in the cell, 25 mA in all) |
| Matching | switchable transformer for two bands | fixed lumped baluns at input and output (k = 0.75, Q = 10), no switches | one band, 755 to 928 MHz; switched output matching for 470 to 698 MHz is left for later |
| Bias | fixed CG gate voltages | on chip: a beta-multiplier reference with start-up and power-down, and a ladder that makes both CG biases from VDD, with a TIE changeover | the integrator gets a driver with no analog bias pins |
| What the split is tuned against | the CG cells' own capacitance change in the output stage | the whole chain's phase at every corner, including the pre-driver tank and the CS gate capacitance (cancelled by a pmos on each gate), with the tied cascode as the reference | before the gate compensation the pre-driver tank and the CS gates moved the phase more than the cascode did (Design notes, AM-PM of the whole chain), so the chain, not the cascode alone, sets AM-PM |

The split alone did not hold AM-PM in this driver. At the 8 ps step most of
the chain's phase change fell in the power cell, from CS gate to drain
(Design notes, Integration step and the measured phase). Giving every CG gate
a finite RF ground of its own, firm for CG1 and looser for CG2, closed it at
every corner (Design notes, Swinging CG gates). That is the stacked-FET
practice (S. Pornpromlikit et al., "A watt-level stacked-FET linear power
amplifier in silicon-on-insulator CMOS", IEEE Transactions on Microwave Theory
and Techniques, vol. 58, no. 1, 2010), used here on two cascode cells in
parallel rather than on a stack. The split's own gain against the tied
cascode stays small and changes sign at ss_cold, where tied beats split.

## Open items

These stand in `signoff/pending`, which CI prints after every sign-off run:

- The cascode node's least voltage at P1dB at ss_cold, 0.47 V against the
  project's 0.5 V trough rule (met at ss_hot, 0.55 V). The CS there sits
  0.03 V above its own saturation voltage at the current peak.
- The split's AM-PM gain against the tied cascode, a stretch goal of 1.5
  degrees, reads -0.48 at ss_cold to 0.60 at tt.
- PAE at P1dB at tt, a stretch goal of 25%, reads 24.6%.

VDD - VCG2 still follows the supply (0.73 V at 3.0 V, 0.99 V at 3.6 V). Small-signal gain at the
worse band edge is 18.4 dB at ss_hot, so the pre-driver's current was not cut.
The baluns, the pre-driver and the bias blocks are not drawn, and the low band
(470 to 698 MHz) with switched output matching is not built.
