# gatesplit-driver

A linear differential PA driver for 802.11ah radios (755 to 928 MHz) in IHP
SG13G2. It takes 50 ohm single-ended at RFIN and delivers at least 13 dBm at
1 dB compression into 50 ohm at RFOUT, from 3.0 to 3.6 V over -40 to 85 C. The
output stage is a thick-oxide differential cascode whose common-gate device is
split into two cells, CG1 and CG2, with two gate biases. CG1 sits higher and
carries the idle current. As drive rises, the cascode node swings lower and CG2
turns on, so the gate-capacitance changes of the two cells pull the phase in
opposite directions. Each CG gate sits on a node of its own with a finite RF
ground, firm for CG1 and looser for CG2, so that the CG2 gates follow part of
their drain's swing. A TIE pin feeds both levels from the VCG1 tap. Each gate
keeps its own network, so the tied mode is a single-bias version of the same
cascode, and a conventional cascode with every CG gate on one bypassed node is
run apart as the reference (`make conventional`).

```
          balun_in        predriver                power_cell                balun_out
RFIN ---- k 0.75 ----+--- CS pair, tuned ---||---+-- CS + CG1 + CG2 ---+---- k 0.75 ---- RFOUT
RFIN_GND  Q 10       |    load, de-Q'd           |   differential       |    Q 10         RFOUT_GND
                     |                           |                      |    CT to VDDPA
                   IBPD                        IBCS                VCG1  VCG2
                     |                           |                   |     |
EN --------------- bias_ref: beta multiplier, start-up        cg_bias: self-biased ladder, TIE changeover
```

## Results

The datasheet, `doc/datasheet.md`, gives every row with its least, typical
and greatest value over the corners, the plots, the two-tone and OFDM records,
and what changed from the technique's original.

Every figure below comes from `signoff` runs of signoff/pa_driver.toml, and the
table is printed by `tools/readme_table.py` from two of them. The schematic
columns are `signoff sim signoff/pa_driver.toml drive band sparam startup
ringing quiescent model --schematic`, with every block simulated from its
schematic. The extracted columns are `signoff run signoff/pa_driver.toml`
(`make signoff`, the sign-off part of `.ci/run`), in which the power cell is its
drawn layout, extracted by Magic (capacitance only) with its fingers merged,
and the other five blocks are schematics. The power cell's schematic carries no
estimated wire loads, since its drawn wiring is extracted instead. The other
five blocks still carry them, in their own files and in `circuits/pa_driver.sp`.
Both runs were made on the circuits and benches of commit cc0333b (2026-12-24),
and the extracted run, the sign-off part of a clean-clone `.ci/run` of that
commit, ends SIGNOFF OPEN. The tt columns are
the typical corner (3.3 V, 27 C), and the worst columns are the worst of tt,
ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C). Every
row that misses stands in `signoff/pending` with its reason.

The status is the extracted run's. It says whether the figure comes from the
schematic, the extracted layout or the envelope model, and keeps signoff's own
word beside it where that differs. signoff calls every figure of
signoff/pa_driver.toml "schematic", because five of the six blocks are.

| Row | Limit | Schematic tt | Schematic worst (corner) | Extracted tt | Extracted worst (corner) | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 13 dBm | 15.38 | 15.38 (tt) | 15.44 | 15.44 (tt) | met on the extracted layout (signoff: met on the schematic) |
| op1db | at least 13 dBm | 15.38 | 13.87 (ss_hot) | 15.44 | 13.97 (ss_hot) | met on the extracted layout (signoff: met on the schematic) |
| op1db_band | at least 13 dBm | 16.17 | 14.48 (ss_hot) | 15.9 | 13.88 (ss_hot) | met on the extracted layout (signoff: met on the schematic) |
| gain | at least 18 dB | 24.12 | 20.88 (ss_hot) | 21.76 | 18.36 (ss_hot) | met on the extracted layout (signoff: met on the schematic) |
| ampm | at most 3 deg | 0.9778 | 2.096 (ff_cold) | 0.6529 | 1.643 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| vds_peak | at most 5.3 V | not a tt row | 4.018 (ff_cold) | not a tt row | 3.652 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| im3 | at most -35 dBc | -37.95 | -36.13 (ff_cold) | -38.54 | -37.28 (ss_cold) | met on the model (signoff: met on the schematic) |
| model_p1db | at most 1 dB | 0.1391 | 0.1391 (tt) | 0.04541 | 0.06607 (ss_hot) | met on the model (signoff: met on the schematic) |
| k_factor | at least 1 | 307.9 | 209.6 (ff_cold) | 211.1 | 148.1 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| delta | at most 1 | 0.8285 | 0.8298 (ff_cold) | 0.8285 | 0.8298 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| startup_bias | at least 10 mA | 24.86 | 20.31 (ss_cold) | 24.86 | 20.31 (ss_cold) | met on the extracted layout (signoff: met on the schematic) |
| startup_time | at most 5 us | 0.3961 | 0.6403 (ss_cold) | 0.4064 | 0.6402 (ss_cold) | met on the extracted layout (signoff: met on the schematic) |
| undriven | at most 0.5 | 0.01895 | 0.04244 (ss_hot) | 0.02065 | 0.04539 (ss_hot) | met on the extracted layout (signoff: met on the schematic) |
| iq | at most 30 mA | 23.66 to 25.49 (20 samples) | 25.49 (tt sample 4) | 23.54 to 25.83 (20 samples) | 25.83 (tt sample 4) | met on the extracted layout (signoff: met on the schematic) |
| pae | at least 25 % | 24.15 | 24.15 (tt) | 24.59 | 24.59 (tt) | missed on the extracted layout (stretch, signoff: missed on the schematic) |
| ampm_split | at least 1.5 deg | 0.9974 | -1.034 (ss_cold) | 0.6012 | -0.4766 (ss_cold) | missed on the extracted layout (stretch, signoff: missed on the schematic) |
| tie_error | at most 10 mV | 0.001145 | 0.001443 (ff_cold) | 0.001145 | 0.001446 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| drive_settling_gain | at most 0.02 dB | 0.001378 | 0.001606 (ss_cold) | 0.0003938 | 0.001245 (ss_cold) | met on the extracted layout (signoff: met on the schematic) |
| drive_settling_phase | at most 0.1 deg | 0.01312 | 0.02869 (ff_cold) | 0.005621 | 0.01346 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| cm_resistance | at least 0 ohm | 0.1181 | 0.1163 (ff_cold) | 0.1181 | 0.1164 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| vcg1_drop | at least 0.45 and at most 0.75 V | 0.5574 | 0.4754 to 0.6416 | 0.5574 | 0.4754 to 0.6416 | met on the extracted layout (signoff: met on the schematic) |
| vcg2_drop | at least 0.7 and at most 1.1 V | 0.859 | 0.7318 to 0.9897 | 0.859 | 0.7318 to 0.9897 | met on the extracted layout (signoff: met on the schematic) |
| vcg_split | at least 0.2 V | 0.3015 | 0.2564 (ss_hot) | 0.3015 | 0.2564 (ss_hot) | met on the extracted layout (signoff: met on the schematic) |
| iq_supply | at least -3 and at most 3 % | 0.2949 | 0.06274 to 0.6849 | 0.2949 | 0.06275 to 0.6849 | met on the extracted layout (signoff: met on the schematic) |
| ringing_floor | at most 100 uV | 21.84 | 50.26 (ss_hot) | 23.93 | 53.73 (ss_hot) | met on the extracted layout (signoff: met on the schematic) |
| gate_resistance | at least 0 ohm | 13.07 | 11.66 (ff_cold) | 5.52 | 3.949 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| gate_resistance_tied | at least 0 ohm | 14.38 | 12.87 (ff_cold) | 7.772 | 7.045 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |
| cs_trough | at least 0.5 V | not a tt row | 0.4301 (ss_cold) | not a tt row | 0.4722 (ss_cold) | missed on the extracted layout (signoff: missed on the schematic) |
| vgd_peak | at most 3.9 V | 2.772 | 3.213 (ff_cold) | 2.816 | 2.967 (ff_cold) | met on the extracted layout (signoff: met on the schematic) |

The rows down to ampm_split are the specification's, and the rows from tie_error
on are the project's own. im3 and model_p1db are judged on the envelope model
(see Envelope model), whose table comes from the model bench's own sweep at the
same corner.

AM-PM is specified at 0.85 GHz, from -20 dBm input up to P1dB (see Benches
for P1dB). At 755 MHz it exceeds 3 degrees at tt, ss_cold and ff_cold (5.98,
3.92 and 9.76 degrees), and at 928 MHz it stays within 1.4 degrees (band's
`ampm_755_deg` and `ampm_928_deg`, the band post script run again on the
band records of the extracted run).

At 0.85 GHz AM-PM is met at every corner on the extracted cell: 0.65 degrees
at tt, 0.69 at ss_hot, 0.98 at ss_cold and 1.64 at ff_cold, so the 2-degree
goal holds at all four. Each CG gate sits on a node of its own with a finite
RF ground, firm for CG1 (3.3 pF behind 45 ohm) and looser for CG2 (1.35 pF
behind 70 ohm), and the chain's phase at ff_cold and ss_cold is a balance
between the cell's lag and the interstage's lead (Design notes, Swinging CG
gates). The drain MIMs of the plan were left out, since the CG's own Cgd
already couples the gate and a drain MIM made ss_cold worse. drive steps at
8 ps. At 4 ps AM-PM at ff_hot_3v0 moved by 0.006 degree and OP1dB by under
0.005 dB, far less than a tenth of their margins (Design notes, OP1dB at the
hot 3.0 V crossings).

IBCS, which sets the class-AB cell's idle current, is 140 uA at tt and follows
the reference less than a plain copy would. A share of it follows Vth/R, so
it reads 127 uA at ss_cold and 159 uA at the fast-hot 3.0 V crossing, where a
plain copy of the beta multiplier gave 104 and 191 uA. At 3.0 V and 85 C the
cell compresses early when it idles high, and at the cold corners its cascode
node runs out of headroom when it idles low (Design notes, OP1dB at the hot
3.0 V crossings). OP1dB is 15.44 dBm at tt, 13.97 dBm at ss_hot at 0.85 GHz
and 13.88 dBm at its worse band edge. `signoff/crossings.toml` gives 13.41
dBm at 0.85 GHz and 13.27 dBm at the band edge at ff_hot_3v0, 13.70 and 13.71
dBm at tt_hot_3v0, and AM-PM of at most 2.25 degrees at its three crossings.
`make crossings-drive` covers the other six crossings of process, supply and
temperature (see the datasheet). Small-signal gain at the worse band edge is
18.36 dB at ss_hot.

On the schematics alone, without the drawn wiring, AM-PM reads 2.10 degrees
at ff_cold. The drawn cell's wiring capacitance on the gate nodes and the
cascode node moves the balance, and the extracted figure is the one that is
signed off.

Two aims are not reached. The trough rule (row cs_trough, at least 0.5 V on
the cascode node at P1dB at the 3.0 V corners) holds at ss_hot (0.55 V) but
reads 0.47 V at ss_cold, where the CS now sits 0.03 V above its own saturation
voltage at the current peak. And at ss_cold the tied mode beats the split one
(0.50 against 0.98 degrees), so ampm_split is negative there (-0.48 degrees).
Both stand in `signoff/pending`.

PAE at P1dB at tt is 24.6%, so the PAE stretch goal of 25% is missed and
stands in `signoff/pending`. The peak gate-drain voltage is 2.97 V at ff_cold
(CG2), 3.56 V 3 dB beyond P1dB, against the kit's 3.3 V oxide rating (row
vgd_peak, at most 3.9 V).

Every figure of this section is from `signoff run` of signoff/pa_driver.toml
and signoff/crossings.toml at commit b5cf432 unless it names another run.

The output is not matched. The drains see the balun's flat 200 ohm through a
cascode whose own output impedance is far higher, so RFOUT looks into the next
stage close to a current source, and S22 is
between -0.8 dB (ff_cold) and -1.1 dB (ss_hot) at its
worst in the band (`make touchstone` on the circuits of commit b5cf432). The next stage must present 50 ohm, because a mismatched load
moves P1dB and gain.

The power cell's own configuration, `signoff/power_cell.toml`, runs DRC, LVS
and extraction on the drawn cell, checks that LVS catches the planted layout
fault, and holds cell_gain to at least 11.1 dB at every corner. In the same
sign-off run it gives SIGNOFF PASS, with cell_gain at 11.38 dB at
its worst corner (ss_hot) on the extracted cell. signoff does not run the kit's
antenna or density rules (see Layout).

![Gain and AM-PM against output power, drive at tt](doc/drive_tt.png)

The plot is drawn by `tools/plot_drive.py` (`make drive-png`) from
the drive run at tt of `signoff run signoff/pa_driver.toml` at
commit b5cf432 (`make drive-png` after `make signoff`).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 ohm, DC isolated | RF input |
| RFIN_GND | ground | 0 V | return of the input balun's primary, apart from VSS on chip |
| RFOUT | output | into 50 ohm, DC isolated | RF output, not matched (see Results) |
| RFOUT_GND | ground | 0 V | return of the output balun's secondary, apart from VSS on chip |
| VDD | supply | 3.0 to 3.6 V | pre-driver and bias |
| VDDPA | supply | same as VDD | output stage, through the output balun's centre tap |
| VSS | ground | 0 V | core ground |
| EN | input | 0 or VDD | high turns the amplifier on; low turns every bias branch off and holds VCG1 and VCG2 at VDD |
| TIE | input | 0 or VDD | high feeds VCG2 from the VCG1 tap, so all four CG gate nodes sit at the VCG1 level; low splits them |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, and
`circuits/pa_driver.sp` wires them with the supply decoupling and estimated wire
loads. The power cell is drawn, and every bench simulates its extracted layout
in place of its schematic (see Layout). Every multi-finger RF device (the power
cell's CS, CG1, CG2, compensation pmos and replica, the pre-driver's pair and
cascode) is written as one finger with `m` equal to its finger count and the
drawn junction areas per finger. Written as one instance with `ng` set, the
kit's wrapper would give it 35 ohm of gate resistance, scale its bulk
resistance up and drop its gate fringe (Design notes, Per-finger devices). The
kit has no inductor model, so `models/magnetics.lib` holds one lumped model for
every winding (series L and R for Q = 10 at 0.85 GHz, oxide C and substrate R,
k = 0.75 between windings). A centre-tapped winding is two halves
coupled by 0.5, each coupled to the other winding by 0.65.

| Block | Contents |
|---|---|
| balun_in | 12 nH to 22 nH centre-tapped transformer, series and shunt MIM tuning, secondary tuned below the tank |
| predriver | 150 um CS pair at 5 mA per side under a 150 um cascode, 38 nH tank with 1.9 kohm shunts, 6.1 pF coupling, replica gate bias from IBPD, cascode gate on two diodes fed from IBCAS |
| power_cell | 639 um CS, CG1 and CG2 of 480 um each at L = 0.6 um, each CG gate on its own node fed through 5 kohm (CG1 with 3.3 pF behind 45 ohm to VSS, CG2 with 1.35 pF behind 70 ohm), class-AB replica at 1/45 fed from IBCS through 3 kohm, a 350 um pmos on each CS gate on a Vtn + Vtp stack fed from ICOMP |
| balun_out | 27.1 nH centre-tapped primary to 8.4 nH secondary, a series LC trap at 1.7 GHz on each drain with 1 kohm across its inductor, flat 200 ohm differential at the drains |
| bias_ref | cascoded beta multiplier (50 uA, 2.64 kohm rppd), start-up, EN power-down, cascoded pmos mirrors of 200 uA (IBPD, less a sink that follows VDD), 140 uA at tt (IBCS, with a share that follows Vth/R, 127 uA at ss_cold to 159 uA at ff_hot_3v0) and 10 uA (ICOMP, IBCAS) |
| cg_bias | ladder from VDD into a diode-connected nmos with an EN switch, VCG1 near VDD - 0.56 V and VCG2 near VDD - 0.86 V at tt, 1 kohm and a damped 10 pF at each output, TIE changeover |

`doc/design_review.rst` keeps the findings of the four design reviews, what was
built for each and the bench or run that covers it, and `doc/design_notes.rst`
the failures met while building.

## Layout

The power cell and its bias devices are drawn by `layout/power_cell.py`, a
klayout.db script that places the kit's PCells (library SG13_dev) one at a time
and draws the wiring as straight stripes. `make layout` writes the GDS to
`build/gds/`, extracts it with `signoff extract` and merges the extracted fingers
(below). The GDS is never committed.

![The drawn power cell](doc/power_cell_layout.png)

The picture is drawn by `tools/plot_layout.py` (`make layout-png`) from the GDS
of `make layout`. The cell is 203 um by 186 um (37,731 um2, the area figure of
`signoff run signoff/power_cell.toml` at commit 2529201). The CG gate networks'
MIMs take most of the 13,000 um2 added since the networks came in.

signoff checks the cell with the kit's DRC deck and with LVS. It does not run
the kit's antenna or density rules on this cell, so neither is checked in CI.
The deck runs TopMetal2's wide-line space rule, TM2.bR (5.0 um beside a line
wider than 5 um over a run of more than 50 um), but as this kit has it the rule
reports nothing even for two 25.6 um wide TopMetal2 rectangles 2.5 um apart
over 100 um (a two-shape test GDS, through the deck as signoff calls it and
through the kit's run_drc.py). The VSS plane's two TopMetal2 strips, 25.6 and
22.9 um wide, run side by side for 60 to 62 um between the plane's arms and
stand 5.0 um apart. That space was measured by hand on the GDS of commit
cc0333b with a KLayout DRC script that keeps, of `tm2.space(5.um, projection,
projection_limits(50.001.um, nil))`, the places touching
`tm2.sized(-2.5.um).sized(2.5.um)`, where `tm2` is `input(134, 0)`: it found
none. It is not checked in CI.
The kit's antenna deck was run by hand once on the GDS of commit a71b0c0, the
gate networks as drawn with CG1's MIM at 4 pF
(`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc`
with `run_mode=flat` and one thread) and found no violation in its 31 rules. It
was not run again after CG1's MIM shrank to 3.3 pF.
Its density deck, run the same way on the GDS of commit c2faea3, fails the minimum densities of Activ,
GatPoly and Metal1 to Metal5 (19.2% Activ against 35%, for example), as any
unfilled cell does, so fill is left to the chip that places the cell. signoff
runs density rules only on cells marked `density = true`, which this cell is
not.

The output devices sit in twelve vertical slices, six a side, in the order
P N N P P N | N P P N N P, so each side's centroid falls on the centre of the
array. Slices right of the centre are mirror images of those on the left. A
slice holds one CS unit (15 fingers of 7.1 um, L = 0.45 um) with a CG1 and a CG2
unit (8 fingers of 10 um each, L = 0.6 um) stacked above it. The replica's two
fingers sit in the centre column inside one six-finger diffusion like a CS
unit's, between two dummies on each side, with a dummy on each CG row above it.
Each nmos row ends in a dummy. Substrate-tie stripes run between the slices, so
no nmos is more than 7 um from a tie, and a guard ring, which is only a substrate
tie, closes the cell. Below the input buses, the four compensation pmos units
(35 fingers of 5 um each) are placed INP INN INN INP, with the two 3 kohm gate
feeds and the IBCS trunk in the gap between them. The two MIM capacitors and the
compensation bias stack take the lower part, and their bottom plates go straight
up to a TopMetal2 VSS plane that reaches the TopMetal1 VSS bus at both ends.

Each CG row has two gate buses, one for the P slices' units and one for the N
slices', on Metal2 and Metal3 under the gate bars. Each bus is one gate node,
and its network hangs at the end of the array on its own side: the N networks
at the left end, the P networks mirrored at the right. The 5 kohm feeds run up a
column at each end from VCG1 and VCG2, which run on Metal5 from edge to edge and
are labelled at both ends. The MIMs to VSS sit in a band above the output
buses, each with its series rppd beside it and its bottom plate strapped to a
TopMetal2 VSS strip along the top of the cell. The script reads the sizes of
the network devices from `circuits/power_cell.sp` when it draws, and
stops with the device's name when one is missing or outside the room kept for
it. Because the networks sit at the bus ends, the far slices see up to about
19 ohm of Metal2 and Metal3 bus (an estimate by hand, since the extraction is
capacitance only). The cascode node of each side is one net,
joined by a narrow Metal5 strap over the CS row, clear of the drain lines. The
P and N straps, gate buses and input and output buses swap tracks at the centre,
so that both sides see the same crossings.

Each wire carrying a side's output current is sized for the 40 mA class-AB peak
by the kit's DC current densities (1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5, 15 mA/um on TopMetal1, 0.4 mA a via and 1.4 mA a TopVia1):

| Net | Wire | Rating | Peak current |
|---|---|---|---|
| OUTP, OUTN | TopMetal1 bus, 4 um | 60 mA | 40 mA |
| VSS | TopMetal1 bus over the CS row, 4.25 um | 64 mA | 40 mA (both sides) |
| INP, INN | TopMetal1 bus, 4 um | 60 mA | gate charging current |
| drain, csd | Metal4 line in each slice, 3.5 um | 7 mA | 6.7 mA |
| drain stack | 12 TopVia1 a slice | 16.8 mA | 6.7 mA |
| CS finger | Metal1 0.3 um with Metal2 0.5 um | 1.3 mA | 0.83 mA |
| CG finger | Metal1 0.3 um with Metal2 0.6 um | 1.5 mA | 1.13 mA |

The split of the current comes from `power_cell_drive` at tt (schematic,
2026-12-22), which writes the three drain currents of one side. At 40 mA a side,
CG1 carries 27 mA and CG2 13 mA, and the two sides together peak at about the
same 40 mA, since one side is near cut-off while the other peaks.

Magic's extraction (capacitance only, `make layout` on the circuits of this
release, see Results) puts the
following wiring and junction capacitance on each net, summed over the
capacitors that touch it:

| Net | P side (fF) | N side (fF) |
|---|---|---|
| cascode node (csd) | 547 | 546 |
| drain (OUT) | 334 | 335 |
| CS gate (IN) | 210 | 210 |
| CG1 gate node | 167 | 167 |
| CG2 gate node | 164 | 164 |
| CG1 MIM node | 20 | 20 |
| CG2 MIM node | 17 | 17 |

Of each cascode node's 545 fF, 226 fF lies between the CG units' interleaved
source and drain strips, which is the drain-to-source capacitance behind the
CG gate feeds (Design notes, Stability on the per-finger netlist), and 192 fF
goes to VSS. The Metal5 bus that first joined the cascode nodes carried only
about 25 fF of it.

Magic writes one MOS line a finger, about 550 for this cell, and gives the
junction area of a diffusion shared by two fingers to one of them and zero to
the other. The kit's subcircuits read a zero area as "compute it from w and
ng", so the shared junctions are counted twice, and the chain's transients run
about eight times slower. `tools/merge_fingers.py` joins fingers with the same
terminals, model and size into one finger with `m` set to their count and the
mean junction areas, under the schematic's device names, which is the form the
schematics use. It sets `pre_layout=1`, so that the model keeps its own gate
fringe, and keeps every capacitor. signoff checks that the merged netlist still
matches the schematic (`extracted` in both configurations).

## Benches

Every bench is a plain ngspice deck in `benches/` with a Python post script, run
by `signoff` from `signoff/pa_driver.toml`. RF comes from a 50 ohm source into a
50 ohm load, EN and TIE come through 1 kohm, and every supply and ground pin has
its own bond wire (1 nH, 0.1 ohm, VSS as four). Every bench but startup starts
from a `.nodeset` at the bias's running point and voids its run when the idle
current is under 10 mA or the reference current under half of 50 uA.

| Bench | What it runs | Main figures |
|---|---|---|
| drive | CW at 0.85 GHz, 35 levels of 50 ns from -40 to +1 dBm (-40 and -35 dBm, 2 dB steps from -20 dBm, 0.5 dB steps from -13 dBm), split then tied, 8 ps step ceiling | op1db_dbm, gain_db, ampm_deg, ampm_tied_deg, the phase and gain change of each stage (interstage, pre-driver with its transconductance and tank load apart, coupling, cell, and the CS and cascode inside it), the cell's phase split by channel current (CS current against its gate, CG current against CS current, drain against CG current), second harmonic at each drain and in the tank's common mode, pae_pct, vds, vgd and vgs of each stacked device at P1dB and 3 dB beyond, the drain's peak against VSS (drain_peak_p1db_v), the CG devices' trough vds and share of the period in triode, cs_vds_min_v, the CS's least vds less its own saturation voltage and its share in triode (cs_headroom_p1db_v, cs_triode_share_p1db), pd_imin_ma |
| band | the same at 755 MHz, then 928 MHz, split | op1db_min_dbm |
| sparam | S-parameters 0.1 to 6 GHz split and tied (the rows judge 0.1 to 3 GHz), stage gains, common-mode impedance | gain_min_db, k_min, delta_max, k_min_6ghz, delta_max_6ghz, cm_rmin_ohm, gate_rmin_ohm (the least real part into any CG gate node, 0.1 to 6 GHz, split and tied), vcg_tie_error_mv (read on the four gate nodes) |
| startup | power-up with EN following VDD on 1 us and 1 ms ramps, then an EN restart | iq_min_ma, settle_max_us, ioff_ua |
| ringing | one drain and one CG gate node kicked by 200 ps pulses and VDDPA stepped 10 mV, split and tied, 10 ps steps, the four gate nodes watched | growth |
| quiescent | undriven current at the corner's supply, then with the supplies and EN stepped to 90.5% in the same run, 20 mismatch samples at tt | iq_ma, iq_supply_pct |
| model | a command bench (`benches/model.py`): CW at 0.85 GHz, 21 levels of 50 ns from -40 to -1 dBm, split, 8 ps step ceiling, then the envelope model taken from every other level | p1db_sweep_dbm, p1db_model_dbm, p1db_error_db, im3_dbc, and the model's gain and phase error at the levels it left out |

P1dB is the output power 1 dB below the small-signal gain, which drive, band
and model take at their first level, -40 dBm. The gain at -20 dBm already sits
0.15 to 0.4 dB below small signal at 0.85 GHz, so a sweep that started there
would read P1dB up to 0.8 dB high. `padriver.compression` extends the first two
levels to zero drive and refuses a sweep whose first level sits more than
0.02 dB from it. AM-PM is still taken from -20 dBm up to P1dB, as the
specification states.

`signoff/crossings.toml` runs drive and band on the same chain at three
crossings of the specification's ranges beyond the four corners: typical and
fast transistors at 3.0 V and 85 C, and fast at 3.6 V and 85 C. Its rows hold
OP1dB at 0.85 GHz and at both band edges, and AM-PM at 0.85 GHz, at all
three. `signoff/chain.inc` holds the cells and benches that both
configurations share.

A drive level lasts 50 ns, about two time constants of the 3 kohm gate feed
and five of the first cut's 1.5 kohm. To check that this is long enough,
`make drive-long` runs drive at tt with 250 ns levels beside the 50 ns run of
the same circuits, and the two must agree within 0.1 dB and 0.2 degree:


| Figure at tt | 50 ns levels | 250 ns levels |
|---|---|---|
| op1db_dbm | 14.91 | 14.92 |
| gain_db | 27.33 | 27.33 |
| ampm_deg | 2.145 | 2.235 |
| ampm_tied_deg | 2.970 | 3.196 |
| pae_pct | 23.12 | 23.12 |

The 50 ns run is drive at tt in `signoff run` at commit c2faea3, and the 250 ns
run is `make drive-long` on the same circuits, before the CG gate networks.
Everything agrees within 0.1 dB and 0.2 degree but the tied AM-PM, which moves
by 0.23 degree, so the tied figure and the ampm_split stretch row carry about
that much settling error. `make drive-long` was not run again on the gate
networks. Their 5 kohm feeds against the MIM and the gate (about 2.3 pF on CG2
and 4.2 pF on CG1) set time constants of about 12 and 21 ns, near the CS gate
feed's 22 ns, and the drive_settling rows still hold.
The target exits non-zero, as `signoff sim` does, when the ampm row misses.

The measurements (I/Q demodulation over whole periods, P1dB, AM-PM, PAE,
K and delta through scikit-rf, ringing growth, start-up settling) live in the
Python package `padriver/`, with tests in `tests/`.

The power cell has a configuration of its own, `signoff/power_cell.toml` of
kind analog, which runs DRC (the kit's KLayout deck), LVS (Magic and netgen) and
extraction on the drawn cell.
Its one row, cell_gain, is the small-signal voltage gain from the CS gates to
the drains at 0.85 GHz, from `benches/unit/power_cell_gain.sp`. That deck feeds
IBCS (140 uA) and ICOMP (10 uA) from the supply, holds VCG1 and VCG2 at the
levels cg_bias makes at tt through 1 kohm and 10 pF, and loads the drains with
balun_out into 50 ohm. It also prints the idle current per side (idle_ma).
The configuration's planted fault, `tests/faults/csd_line_unmirrored.patch`,
draws the right half's csd lines at the left half's x, where the mirrored slices
have their drain lines, and LVS must catch it.

A unit bench, `benches/unit/power_cell_cap.sp` (`make unit UNIT=power_cell_cap`),
prints the CS and CG gate capacitances of the extracted cell beside the kit's
device alone (Design notes, Per-finger devices).

## Envelope model

The envelope model in `padriver/envelope.py` is memoryless: an input envelope x
(in sqrt(mW)) gives the output envelope y = x G(|x|^2), where G is the complex
gain at input power P. The model bench's drive table gives G at each level, and
between levels G follows a monotone piecewise-cubic curve in P (scipy's PCHIP,
real and imaginary parts each). Below the first level it follows the first
interval's straight line, as a smooth characteristic does near zero drive, and
beyond the last level the model refuses. The model bench takes the table's every other
level, so its P1dB (1 dB below the small-signal gain of its first level) is compared with the
P1dB of all the levels, between the points that the model was given. Its IM3
is that of two tones 2 MHz apart whose total output is the sweep's P1dB less
10 dB, the worse product against the weaker tone.

We first fitted an odd polynomial in the envelope by least squares. Its IM3
moved with the polynomial's order and with the sweep's lowest level: -54.7 dBc
at tt for order 4 on a sweep from -20 dBm, and -47.3 to -42.7 dBc for orders 3
to 6 on one from -34 dBm (model bench at 8 ps on edited copies, power cell
extracted, 2026-12-22), against -42.2 dBc on the transistors. The tones sit at
-22 dBm each, where a polynomial's slope in P is set by the levels near
compression. The table keeps the local slope, and the sweep starts at -34 dBm
so that the slope at the tones' level is measured.
`make twotone` runs the same two tones on the transistors at tt and compares
(see the datasheet).

A drive level lasts 50 ns, and the bias settles within that (see Benches). The
slowest bias pole is the CS gate feed, 3 kohm against about 7.5 pF, near 7 MHz,
so the model holds for envelopes well below that, such as the 2 MHz tone
spacing and the 1 and 2 MHz 802.11ah channels. Two runs on the transistors at
tt bound it (circuits of commit c2faea3, before the CG gate networks, whose
feeds settle in about 12 and 21 ns). With 250 ns levels (`make
drive-long`) the split sweep moves by under 0.1 dB and 0.1 degree, so the
50 ns levels the table is built from are static. With two tones 10 MHz apart
(`make twotone TWOTONE_SPACING=10e6`) the two IM3 products part by 1.3 dB,
which is memory, and the worse one is 0.9 dB above the model's -38.47 dBc,
against 0.2 dB with 2 MHz spacing. We state the model for envelopes up to
2 MHz, and it is not checked beyond 10 MHz. The model's planted fault,
`tests/faults/ibcs_mirror_half.patch`, draws the IBCS mirror with 7 fingers in
place of 14. The power cell then idles at half its current, its gain expands
before it compresses, and the model's IM3 must miss its -35 dBc.

## Running it

The project needs ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off tool installed on
these machines. Set-up is two commands, which `make` runs by itself on a fresh
clone:

```
python3 -m venv .venv
.venv/bin/pip install -e ".[test]"
```

| Command | What it does |
|---|---|
| `make sim` | every bench at tt side by side, one ngspice each, then the results table |
| `make bench BENCH=drive CORNER=ss_hot` | one bench at one corner |
| `make test` | the test command: pytest, `signoff run` on every configuration in `signoff/`, then the pending list |
| `make layout` | draws the power cell, extracts it and merges its fingers (`build/gds/`, `build/extracted/`) |
| `make layout-png` | redraws `doc/power_cell_layout.png` from the GDS |
| `make drive-long` | drive at tt with 250 ns levels, outside CI |
| `make twotone` | two-tone IM3 at tt on the transistors beside the envelope model's, outside CI; `TWOTONE_SPACING=10e6` sets the tone spacing (`build/twotone_2e6/record.txt`) |
| `make ofdm` | 802.11ah OFDM in 1 and 2 MHz channels through the envelope model at the four corners, outside CI (`build/ofdm/record.md`, `doc/ofdm_spectrum.png`) |
| `make touchstone` | S-parameters of the sparam bench at the four corners, split and tied, as Touchstone files, outside CI (`build/touchstone/`) |
| `make sparams-png`, `make drive-png` | redraw the datasheet's S-parameter and drive plots from those runs |
| `make unit UNIT=balun_out_z CORNER=tt` | a block's unit bench from `benches/unit/` in plain ngspice (the pre-driver's take `PARAMS=ibpd=200u`), at a corner or at a crossing of `benches/crossings.toml` |
| `make crossings` | each block's shortest unit bench and the chain's sparam at the four corners and the crossings, outside CI (logs in `build/crossings/`) |
| `make crossings-drive` | drive and band at the six crossings of process, supply and temperature that neither configuration runs, outside CI (`build/crossings/CROSSING/drive.log`, `band.log`) |
| `make conventional CORNER=tt` | drive on a copy of the schematics rewritten as a conventional cascode by `tools/conventional.py`, outside CI; it exits non-zero, since that copy misses the ampm row |
| `make conventional-png` | draws `doc/drive_conventional.png` from that run beside the schematic run's drive at tt (`SCHEMATIC_RUNS`) |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which CI prints.

## CPU time

CPU seconds of single bench runs on this machine (8 cores, one ngspice thread a
run), on the circuits of commit c2faea3 (2026-12-22):

| Run | CPU (s) |
|---|---|
| drive at ff_cold, extracted cell, 8 ps (two sweeps of 32 levels), `/usr/bin/time` | 797 |
| `make drive-long` (drive at tt with 250 ns levels) | 3,358 |
| the schematic run of the Results (seven benches, four corners, 20 quiescent samples) | 6,198 (18 min 10 s of wall time) |
| `make signoff` (both configurations, faults included) | 8,410 (23 min 55 s of wall time, with the two make targets above and two `make twotone` runs on the machine at the same time) |

Drive at ff_cold took 912 CPU seconds on the per-instance netlist at commit
2e160f9, so the per-finger form costs nothing. The 8 ps step costs drive about
11% more than 25 ps, because near compression ngspice already stepped at about
16 ps. Magic's netlist, one device a finger, made sparam 39 CPU seconds against
13 for the merged one, so the merge is what keeps the extracted chain near the
schematic's cost.

The whole of `.ci/run` on a clean clone of commit 2e160f9, with a read-only
copy of the shared documents beside it and an empty HOME, took 21 minutes 14
seconds of wall time and 135 CPU minutes (8,082 s user and system) on this
machine, and exited 0. That holds apt, the virtual environment, pytest (163
tests, with the two void-run simulations), drawing and extracting the power
cell, `signoff run` of signoff/pa_driver.toml on the extracted cell (four
corners, 20 quiescent samples, the start-up fault and the model fault at every
corner; spec 911 s and faults 200 s of wall time), `signoff run` of
signoff/power_cell.toml and the pending list. The model bench and its fault at
four corners take about 22 CPU minutes of it, and the 8 ps step in drive and
band adds about 10. The last run at the 25 ps step
(commit e1c9875, no model bench) took 18 minutes 26 seconds and 120 CPU minutes.
On a 2-core machine the run would take a little over an hour, inside CI's 120
minutes but over the specification's 30-minute aim. On the per-finger netlist the whole `.ci/run` on a
clean clone of commit 2ef2829 (read-only copy of the shared documents beside it,
empty HOME) exited 0 in 20 minutes 21 seconds of wall time and 131 CPU minutes
(7,889 s user and system), with 202 tests passed, pa_driver SIGNOFF OPEN (only
ampm open) and power_cell SIGNOFF PASS, and it repeated the extracted table
above exactly.

With the CG gate networks, the whole `.ci/run` on a clean clone of commit
c17d520 (read-only copy of the shared documents beside it, empty HOME) exited 0
in 20 minutes 25 seconds of wall time and 130 CPU minutes (7,820 s user and
system), with 229 tests passed, pa_driver SIGNOFF OPEN (cs_trough open, with the
stretch row and the crossing miss on the pending list) and power_cell SIGNOFF
PASS, and it repeated the extracted table of Results exactly. The per-bench
figures of the table above were not measured again, since every other run of
this change shared the machine with others.
