Design notes
============

Each note is a failure met while building the circuit, with its cause and the
change that answered it. Figures come from the runs named beside them, on the
schematic unless a note says that the power cell was drawn and extracted. Every
figure that does not say it is of the present circuit was taken before the
multi-finger devices were written per finger (Per-finger devices), so it
carries the kit's per-instance gate resistance, bulk resistance and fringe.
Every phase and two-tone figure before the note Integration step and the
measured phase was taken at a step ceiling near 25 ps, which flattered the
phase at low drive. A name in code type without a path is a unit bench in
``benches/unit``, run with ``make unit``. The others are benches of
``signoff/pa_driver.toml``.

Pre-driver gain short with the first shunt
------------------------------------------

The first pre-driver peaked at 12 dB from gate to tank instead of 14 dB. The
power cell gate seen through 6 pF, the CS output resistance and the inductor loss
already load each tank side to about 340 ohm, so the first 330 ohm shunt halved
the load. The CS pair grew to 110 um and the shunt rose to 1.9 kohm per side,
which gives about 290 ohm loaded (Q near 2.2) and 14.2 dB in
``benches/unit/predriver_ac.sp`` at tt with a 500 um gate load. The pair is now
150 um under a cascode (Gain after the compensation).

Replicas read high by channel-length modulation
-----------------------------------------------

Both replicas sit at their own gate voltage while the devices they copy sit near
2 V higher on the drain, so a geometric 1/25 replica gave 5.7 mA per pre-driver
side (``predriver_ac`` at tt) and a 1/50 replica gave 7.7 mA per power-cell side
(``power_cell_drive`` at tt). The pre-driver replica first went to 5.7 um
(about 1/19) for 5.0 mA per side. Since the pre-driver got its cascode, which
holds the pair's drains near the replica's own level (Supply rejection of the
idle current), the replica is 6 um, the geometric 1/25 of the 150 um pair. The
power-cell replica went to 2 x 7.1 um (N = 45, 6.9 mA per side in
``power_cell_drive``), then to 15 um (N = 43) for the reason in the band-edge
note below, and is now 14 um in two fingers of 7 um (N = 46), which gives the
CS 7% more idle current (Power-cell levers at ff_cold).

Power cell gain short at 500 um
-------------------------------

At 7 mA a 500 um CS gave 46 mS and 12.95 dB from gate to drain
(``power_cell_drive`` at tt). The CS is 639 um
(90 fingers of 7.1 um), for 13.5 dB in ``benches/unit/power_cell_drive.sp`` at tt.
The wider gate pulled the pre-driver tank low in the whole circuit (gate-to-tank
gain 13.4, 12.6 and 11.1 dB at 755, 850 and 928 MHz in sparam at tt), so the
tank trim capacitor went from 0.25 to 0.12 pF. sparam at tt then gives a lowest
in-band S21 of 21.5 dB.

Second harmonic at the drains
-----------------------------

With one tuning capacitor across the drains, the second harmonic at each drain
reached 1.6 V, more than the fundamental, and the core P1dB was 13.1 dBm with 10
degrees of AM-PM (``power_cell_drive`` at tt, before the fix). The lumped transformer model has uncoupled halves in its
centre-tapped winding, so the even-mode current sees about 13.5 nH per side,
near +j500 ohm at 1.7 GHz. A capacitor from each drain to VSS kept the
differential tuning and brought the harmonic to 0.29 V. That fix belonged to
the uncoupled model. Once the model coupled the halves, as a drawn winding
does, the same capacitors put the common mode on the second harmonic, and the
tuning moved across the drains with a trap on each drain (Coupled winding
halves and the drains' second harmonic).

Band-edge P1dB at ss_hot
------------------------

With the power-cell replica at 1/45 (6.9 mA per side), band at ss_hot gave
12.96 dBm at 755 MHz, just under the 13 dBm row. Per-stage gains showed a soft
compression of the power cell from the lowest levels, not a clipped pre-driver.
Drain and secondary tuning, wider CG cells and higher VCG taps each moved it by
0.07 dB or less. A wider replica, which moves the CS deeper into class AB, raised
it but cost gain, AM-PM and peak Vds (band and sparam at ss_hot, drive at tt and
ff_cold, each run with ``signoff sim`` on the edited circuit):

.. list-table::
   :header-rows: 1

   * - Replica
     - band, 755 MHz at ss_hot (dBm)
     - sparam gain at ss_hot (dB)
     - drive AM-PM at tt (deg)
     - drive vds_peak at ff_cold (V)
   * - 14.2 um (1/45)
     - 12.96
     - 18.98
     - 7.8
     - 5.07
   * - 15 um (1/43)
     - 13.07
     - 18.77
     - 8.3
     - 5.18
   * - 16 um (1/40)
     - 13.33
     - 18.52
     - 8.9
     - 5.28

We took 15 um, which met the P1dB, gain and stress rows with small margins
and left AM-PM on the pending list. The AM-PM column was taken at the 25 ps
step. The replica is now 14 um (Replicas read high by channel-length
modulation).

Cascode width against AM-PM
---------------------------

With CG1 and CG2 together twice the CS width (640 + 640 um), the power cell alone
showed 4.2 degrees of AM-PM at tt (``power_cell_drive``, 1/45 replica, as every
figure in this note). At 1.5 times (480 + 480 um) it shows 2.9
degrees split against 4.6 degrees tied, at the price of the CS drain falling to
0.45 V at the P1dB current peak. Raising the VCG taps made AM-PM worse (5.7
degrees at VDD - 0.4 V and VDD - 0.7 V), and lowering them costs cascode Vds at
ff_cold, so the taps stayed near VDD - 0.6 V and VDD - 0.9 V. The built ladder
gives VDD - 0.56 V and VDD - 0.86 V at tt. ``power_cell_drive`` steps at about
25 ps, so these phases share the error of the Integration step note.

CG bias ladder against the corners
----------------------------------

The first ladder hung from VDD with its current mirrored from the beta
multiplier, so each tap drop was that current times an rppd, which goes as
1/(mobility x R). We built both ladders beside the same reference and ran them at
three corners (operating point, 2 pF loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mirrored ladder, VDD - VCG1 / VDD - VCG2 (V)
     - Self-biased ladder (V)
   * - tt
     - 0.644 / 0.969
     - 0.598 / 0.900
   * - ss_hot
     - 0.693 / 1.042
     - 0.510 / 0.767
   * - ss_cold
     - 0.496 / 0.747
     - 0.515 / 0.775

The mirrored drops spread 1.40:1 between ss_hot and ss_cold, less than the 2:1
worked by hand but still enough to squeeze the CS drain at ss_hot. The built
ladder sets its own current from VDD through rppd into a diode-connected nmos,
with the EN switch in series, so its drops follow the resistor ratio and
VDD - Vgs. Its spread between those corners is 0.99:1. The drops are not
ratiometric to VDD alone. At ff_cold (3.6 V) VCG1 was 2.91 V on this ladder,
against the 3.0 V that the stress estimate assumed. Its resistors were trimmed
later (Crossings outside the corners).

Slow TIE changeover
-------------------

The first transmission gates made the TIE step slow in ``cg_bias_op``, because
the nmos has under 1 V of gate drive at the taps. The pmos is 16 um and the nmos 4 um. The taps still
have about 1 kohm of source impedance behind the 1 kohm feed, so the VCG nodes
settle with 20 to 35 ns rather than the 10 ns first aimed for. The drive bench's
settling figures (``settle_db``, ``settle_deg``) stay far inside their rows.

CG gate nodes with a negative real part
---------------------------------------

sparam's common-mode check read -0.8 ohm at VCG1 between 0.82 and 1.02 GHz at
ss_cold, against a bare 10 pF bypass. A few ohms of rppd in series with each
bypass capacitor make both gate nodes passive (about +4 ohm at worst) without
moving the gain. The VDDPA centre tap then read about -0.7 ohm near 0.9 GHz.
That belonged to the uncoupled magnetics model, and with the halves coupled its
lowest real part is positive at every corner (Coupled winding halves and the
drains' second harmonic). The project's row cm_resistance holds all three
nodes above zero.

Ringing bench read bias settling as growth
------------------------------------------

The first ringing bench switched TIE 130 ns before its second kick, and VCG2 was
still settling, so the pre-kick window read 3 mV of movement and a growth of 30.
Each mode now runs from its own operating point, and a straight line is taken off
the pre-kick window before its peak is read. The case is kept in
``tests/test_ringing.py``.

Drive bench CPU time
--------------------

Two sweeps of 36 levels took 10 CPU minutes at tt on this machine (248,000
time points), so the sweep was cut to 26 levels of 50 ns, from -20 to +1 dBm.
It now has 32 levels of 50 ns: 2 dB steps from -20 to -10 dBm, 1 dB to -8 dBm
and 0.5 dB steps from -7.5 dBm through compression to +4 dBm, at an 8 ps step.
The model bench runs its own sweep of 19 levels of 50 ns from -34 to -1 dBm
(Model fault void at ss_hot).

AM-PM of the whole chain
------------------------

On the first cut the power cell alone met its AM-PM share, but the whole
circuit did not. The drive bench at tt of that sign-off run read 8.3 degrees
split and 6.3 degrees tied. Splitting the phase per stage, in a drive run at tt before the last tank
and replica trims (6.9 degrees split, 4.9 tied), shows why: the pre-driver, from
gate to tank, gains about +9 degrees up to P1dB, while the power cell, from gate
to drain, goes to -4 degrees split and -6 degrees tied. The split pushes the power cell's phase turn later, so
it cancels less of the pre-driver's early rise. Short sweeps of the whole circuit
at tt gave the figures below. They were run on edited copies of the drive deck
(13 levels of 30 ns, split only) and not by a bench of the project, so they
compare the changes with each other rather than with the drive row.

.. list-table::
   :header-rows: 1

   * - Change
     - AM-PM (deg)
     - P1dB (dBm)
   * - none
     - 7.9
     - 16.8
   * - power cell at 9 mA per side
     - 5.3
     - 15.9
   * - pre-driver at 7 mA per side
     - 7.7
     - 16.6
   * - 4 pF coupling
     - 7.3
     - 16.5
   * - pmos capacitors (300 um) at the CS gates, wells held at 1.9 V by an ideal source
     - 5.7
     - 17.6

None reaches 3 degrees, and the larger class-A current breaks the quiescent
budget. These runs were on the first cut at the 25 ps step, and are superseded
with the other attempts (Attempts on the AM-PM row).

Supply current along the 1 ms ramp at ff_cold
---------------------------------------------

On the first cut, startup missed its 5 us settling row only on the 1 ms ramp
at ff_cold (23.6 us), and not because the bias starts slowly. The supply current keeps following VDD
after it passes 90%, and at ff_cold it grows 10.6% from 3.24 to 3.6 V, so it
enters the 5% band only once VDD is near 3.33 V. Operating points of the whole
circuit at those two supplies split the change: the reference grows 3.5%
(an uncascoded beta multiplier), and the pre-driver and power-cell CS devices
add channel-length modulation on top, because their drains follow VDD while
their replicas do not. We tried three changes on edited copies of the circuit
(operating points at ff_cold, not a bench of the project):

.. list-table::
   :header-rows: 1

   * - Change
     - Total current, 3.24 to 3.6 V
   * - none
     - +10.6%
   * - pre-driver pair and replica at L = 0.8 um
     - +8.4%
   * - pre-driver pair and replica at L = 1 um
     - +8.0%
   * - beta multiplier and its mirrors at twice L
     - +9.0%
   * - both of the last two
     - +6.3%

None reaches 5%, since the power cell's own 6% remains. The note on supply
rejection below gives the fix.

CS gate capacitance against swing
---------------------------------

The interstage's phase follows the large-signal capacitance of the power
cell's CS gates, so we measure it in ``power_cell_cin``. The bench drives both
gates through the 6.1 pF coupling caps at 0.85 GHz in 15 steps up to about
0.85 V peak per side, with the drains on balun_out, and reads the current into
each gate node through a 0 V source. C_eff is the imaginary part of the
fundamental current over the fundamental voltage, divided by 2 pi f, from the
last 8 periods of each step. The node also carries the 1.5 kohm feed, which
shows in the conductance. With about 290 ohm per side in the tank, 11 fF is
one degree. IBCS is a bench source of 140 uA, as in ``power_cell_drive``.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_eff at 0.04 V (fF)
     - Lowest C_eff up to 0.69 V (fF)
     - Largest change (fF)
     - Conductance at 0.04 V (mS)
   * - tt
     - 1168
     - 1095 at 0.68 V
     - -73
     - 2.09
   * - ss_hot
     - 1123
     - 1030 at 0.69 V
     - -93
     - 1.97
   * - ss_cold
     - 1180
     - 1074 at 0.69 V
     - -106
     - 2.05
   * - ff_cold
     - 1223
     - 1170 at 0.70 V
     - -53
     - 2.24

Most of the fall happens between 0.17 and 0.43 V. Beyond that the CS drain
node gives some of it back. With the drains held at their DC level (an edited
copy of the bench) the fall is smooth at every corner, 97 to 128 fF at 0.69 V,
so the drain node returns about 41 fF at tt, 4 at ss_hot, 13 at ss_cold and 75
at ff_cold. With IBCS from bias_ref, which gives 100 uA at ss_cold, the fall
there grows to 125 fF.

The figures above are of the first-cut cell (1.5 kohm gate feeds, no
compensation). The candidate below was run from a separate include file, and
the built compensation now sits inside the power cell, so ``power_cell_cin``
measures the compensated gate. With the built 350 um pmos on its stack, fed
from the reference's ICOMP, C_eff starts at 1461 fF at tt and rises by 78 fF up
to 0.85 V, and at ss_cold starts at 1452 fF and rises by 61 fF (``make unit
UNIT=power_cell_cin`` at both, 2026-12-22). The gate is therefore
overcompensated by this bench's measure, while the whole chain's interstage
moved 0.99 degrees at tt in the sign-off run of that day (25 ps step). We sized
on the chain, since the pre-driver's own phase and the tank's loading are not in
this bench.

The candidate puts a 200 um pmos
(40 fingers of 5 um, L = 0.5 um) on each gate, with source, drain and well on
VCOMP. VCOMP comes from a pmos diode stacked on an nmos diode (40 um each, L =
0.5 um) under 5 kohm of rppd, fed with one more 10 uA finger of the reference's
pmos pair and bypassed by 4 pF. A deck beside ``power_cell_cin`` ran it with
the real reference:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias current (uA)
     - VCOMP (V)
     - Added C_eff at 0.04 V (fF)
     - Largest change up to 0.69 V (fF)
     - Spread up to 0.69 V (fF)
   * - tt
     - 10.1
     - 1.338
     - 196
     - +17.8
     - 22.2
   * - ss_hot
     - 10.0
     - 1.352
     - 190
     - -19.8
     - 30.3
   * - ss_cold
     - 7.2
     - 1.528
     - 181
     - -20.8
     - 32.2
   * - ff_cold
     - 10.3
     - 1.319
     - 210
     - +61.2
     - 61.2

It also adds 0.24 to 0.28 mS per gate. The pmos's capacitance rises
earlier and more gently than the CS's falls, which leaves a bump near 0.2 V and
a dip near 0.42 V at every corner, so about 20 fF remains even where the
strength is right. At ff_cold the drain node's return makes the same pmos far
too strong, and no well bias helps, because every pmos that cancels the fall
at 0.3 V inverts fully at the bottom of a larger swing. On edited copies of
the bench with the pmos width changed:

.. list-table::
   :header-rows: 1

   * - pmos per gate
     - tt (fF)
     - ss_hot (fF)
     - ss_cold (fF)
     - ff_cold (fF)
   * - 120 um
     - 33.8
     - 49.9
     - 52.4
     - 22.6
   * - 160 um
     - 19.8
     - 35.4
     - 37.1
     - 41.1
   * - 200 um
     - 17.8
     - 19.8
     - 20.8
     - 61.2

The slow corners want about 200 um and ff_cold about 100 um. An nmos gate cap
that inverts on the top of the swing (source and drain near 0.3 V from an ideal
source) did no better, 16 fF at tt and 32 fF at best at ff_cold, since the
effective capacitance weighs both halves of the swing alike. No
pmos size meets 11 fF at every corner.

Short sweeps on edited copies
-----------------------------

The notes below compare circuit variants with short sweeps rather than the
sign-off bench. Each is ``drive`` run by ``signoff sim`` on an edited copy of
the circuits, with 14 levels of 30 ns (-20, -14, -10, -8, -6 dBm, then 1 dB steps
to +3 dBm), split then tied, at the drive bench's step of that time, 25 ps.
They rank variants against each other and are not figures of record.

Coupled winding halves and the drains' second harmonic
------------------------------------------------------

``models/magnetics.lib`` now couples the two halves of every centre-tapped
winding by 0.5, and each half to the other winding by 0.65, so that the whole
winding still sees k = 0.75. Each half's series R comes from the whole
winding's Q of 10. The halves of the output balun's primary then leave only
about 4.5 nH of common mode per drain. With the first cut's capacitor from
each drain to VSS, that common mode resonates near the second harmonic.

.. list-table::
   :header-rows: 1

   * - Drain tuning (short sweep at tt)
     - Second harmonic per drain at P1dB (V)
     - P1dB (dBm)
     - Cell phase at P1dB (deg)
   * - a capacitor from each drain to VSS, as in the first cut
     - 0.67
     - 14.3
     - -6.5
   * - 0.67 pF across the drains
     - 0.50
     - 15.9
     - -12.2
   * - across the drains, with a series LC trap at 1.7 GHz on each drain
     - 0.034
     - 16.5
     - -6.5

Across the drains, the common mode still sees about j60 ohm at 1.7 GHz
(``balun_out_z`` at tt), and 6 to 7 mA of class-AB current per side puts half a
volt on each drain. The traps (10 nH, the least that keeps their 0.85 GHz
share under the 1.34 pF each side needs, and 0.88 pF) bring the common mode to
5 to 30 ohm from 1.51 to 1.86 GHz, and take over most of the differential
tuning. The output balun's loss at 850 MHz rises from 1.35 to 1.47 dB
(``balun_out_z`` at tt). The centre tap no longer shows a negative real part:
its lowest real part is +0.12 ohm at every corner (sparam on the copy that
became the final circuit), so the first cut's -0.74 ohm belonged to the
uncoupled model and we did not look for another loop.

Interstage common mode at the second harmonic
---------------------------------------------

The coupled halves move the pre-driver tank's common mode near 1.5 GHz as
well. At P1dB the tank carried 0.12 V of second harmonic in common mode, and
the power cell's gates 0.10 V beside a 0.6 V fundamental. An ideal tail current
under the pre-driver pair (a test only) left it at 0.126 V, so the pre-driver
is not its source. The CS gates' own nonlinear capacitance is. Series LC traps
on the CS gates cut it to 34 mV and the interstage phase from 9.8 to 6.2
degrees, but took 1.8 dB of gain at ss_hot (sparam on the copy), so they were
dropped in favour of the gate compensation below, which removes the source.

AM-PM stage by stage
--------------------

``drive`` now prints the phase and gain change of each stage up to P1dB, split
and tied: the interstage (RFIN to the CS gates), the pre-driver (RFIN to its
tank), the coupling (tank to CS gates), the power cell (CS gates to drains),
and inside the cell the CS (gates to CS drains) and the cascode (CS drains to
drains). It also prints the second harmonic at each drain and in the tank's
common mode. With the new magnetics and the drain traps but no gate
compensation, the short sweep at tt gave +9.8 degrees in the interstage and
-6.5 in the cell, and at ff_cold +7.9 and -9.3.

To see inside the cell we saved the channel currents of the CS and CG devices
on a copy and split the cell's phase at P1dB into the CS current against its
gate voltage, the CG current against the CS current, and the drain voltage
against the CG current:

.. list-table::
   :header-rows: 1

   * - Short sweep, split
     - CS current (deg)
     - CG transfer (deg)
     - Drain load (deg)
     - Cell (deg)
   * - tt, no gate compensation, gate traps
     - -2.9
     - -0.8
     - -1.6
     - -5.3
   * - ff_cold, no gate compensation, gate traps
     - -3.1
     - -2.1
     - -2.4
     - -7.6
   * - ff_cold, gate compensation
     - -0.2
     - -2.1
     - -2.5
     - -4.8

The CS term comes from the second and third harmonics on the gates (37 mV
and 29 mV at P1dB at tt), which the compensation removes. The other two grow
only in the last 2 dB before P1dB, where the drains reach the knee and the CG
devices enter triode at the bottom of the swing. Tied, the CG transfer is
about 1.3 degrees worse at tt, which is the share the split buys.

Gate-capacitance compensation
-----------------------------

A pmos on each CS gate, with source, drain and well on a bias near Vtn + \|Vtp\|,
inverts on the low part of the swing, so its capacitance grows as the CS's
falls. Sized on the whole chain rather than on ``power_cell_cin`` alone:

.. list-table::
   :header-rows: 1

   * - pmos per gate, bias
     - Chain AM-PM, short sweep at tt (deg)
     - Interstage (deg)
     - Cell at P1dB (deg)
   * - none
     - 5.1
     - 9.8
     - -6.5
   * - 150 um, 1.4 V ideal source
     - 4.3
     - 7.0
     - -4.4
   * - 300 um, 1.4 V ideal source
     - 3.3
     - 3.2
     - -2.5
   * - 450 um, 1.4 V ideal source
     - 2.2
     - 1.3
     - -1.2
   * - 450 um, tracking stack fed from the reference
     - 4.2
     - 2.1
     - -2.4
   * - 350 um, tracking stack fed from the reference
     - 2.0
     - 1.1
     - -3.0

The bias is a pmos diode on an nmos diode under 5 kohm, fed with one more
10 uA finger of the reference's pmos mirror and bypassed by 4 pF, all inside
the power cell. The last two rows of the table above use it, and the rows
above them the pre-driver of the first cut. It sits 0.47 V above the CS gates at tt, 0.42 V at ss_hot,
0.51 V at ff_cold and 0.62 V at ss_cold (an operating point of the cell with
the reference). At ss_cold it is too high, so the pmos is already partly
inverted at idle and compensates too little. Two other feeds did worse there:
50 mV more on every corner raised the interstage at ss_cold from 3.7 to 7.7
degrees, and a plain 47 kohm from the CS gate bias (0.36 V above the gates at
ss_cold, 0.52 V at ss_hot) gave 6.0 degrees at ss_cold and 3.3 at ss_hot. We
kept the stack. The 350 um pmos adds about 0.35 pF and a loss of about 0.5 mS
to each gate. The 450 um one cost 2.9 dB of gain at ss_hot until the pre-driver
bought it back.

Gain after the compensation
---------------------------

sparam at ss_hot on the copies, lowest S21 from 755 to 928 MHz:

.. list-table::
   :header-rows: 1

   * - Change
     - S21 (dB)
   * - drain traps, no gate compensation
     - 18.2
   * - with the 450 um compensation
     - 15.4
   * - no tank shunt resistors, 3 kohm gate feeds, 40 nH tank
     - 18.3
   * - the same and a 150 um pre-driver pair at the same current, 38 nH tank
     - 19.8

The 3 kohm feeds load the tank half as much as 1.5 kohm did and still settle
the gate bias in about 22 ns. A 12 pF coupling capacitor gained 0.8 dB in the
divider but lost as much in the tank, which then sees more gate capacitance.

Power-cell levers at ff_cold
----------------------------

With the interstage flat, ff_cold is left with the cell's own phase drop near
P1dB. Short sweeps at ff_cold on the compensated chain:

.. list-table::
   :header-rows: 1

   * - Change
     - Chain AM-PM (deg)
     - Cell at P1dB (deg)
     - Peak Vds (V)
   * - none (350 um compensation fed from the reference)
     - 3.6
     - -5.2
     - 5.05
   * - VCG gap 0.25 V instead of 0.36 V (a)
     - 4.9
     - -5.2
     - 5.35
   * - CG1 320 um, CG2 640 um, gap 1.5 times wider
     - 3.4
     - -5.6
     - 5.34
   * - CS idle current up 15% (a)
     - 4.6
     - -4.5
     - 5.04
   * - VCG1 0.15 V higher (a)
     - 5.2
     - -5.4
     - 4.81
   * - VCG1 0.2 V lower
     - 2.6
     - -4.7
     - 5.55
   * - VCG1 0.1 V lower
     - 3.3
     - -5.2
     - 5.11
   * - VCG1 0.1 V lower and CS idle up 7%
     - 3.1
     - -4.6
     - 5.16
   * - CG at L = 0.45 um (a)
     - 5.8
     - -5.9
     - 4.89
   * - CG at 360 + 360 um (a)
     - 4.1
     - -5.0
     - 5.78
   * - drain load 175 ohm instead of 200 ohm (a)
     - 4.7
     - -6.1
     - 5.49

The rows marked (a) were run on the 450 um compensation with an ideal 10 uA
feed, the others on the built 350 um one. Lowering VCG1 keeps the CG devices out of triode longer and
is the only lever that moves the chain, but it raises the CG drain-source peak
towards the 5.3 V row, and 0.1 V lower already takes VDD - VCG1 to 0.79 V and
VDD - VCG2 to 1.14 V at ff_cold, past the project's rows vcg1_drop and
vcg2_drop, which hold the CS headroom. The built circuit keeps the ladder and
takes 7% more CS current.

ss_cold and the reference current
---------------------------------

At ss_cold the constant-gm reference gives 0.72 times its tt current, so the
CS idles near 5 mA per side and the cell runs deep in class AB. Its phase
then rises about 2 degrees at -14 to -10 dBm while the gain expands 0.5 dB,
and with the weak compensation there the chain reaches 4.8 degrees. With 36%
more CS current at ss_cold alone (a narrower replica on a copy) the chain gave
3.5 degrees (on the 450 um compensation with an ideal feed, where it had read
5.8). More current at every corner breaks the quiescent row at tt, and a
reference with a flatter temperature response would cost gain at ss_hot, which
has about 1.5 dB of margin over its row. The ampm row stays on the pending list at ss_cold.

Supply rejection of the idle current
------------------------------------

startup counts its settling from VDD at 90%, so on the 1 ms ramp the idle
current must already be near its final value while VDD is 9.5% low. The
quiescent bench also runs at 90.5% of the corner's supply and prints the change
as ``iq_supply_pct``, which the project's row iq_supply holds within 3%. We
cascoded the beta multiplier and its output mirrors, which took the
reference's own slope from about +3% to under 0.3%. Then we added a sink on
IBPD that takes a current following VDD (VDD through 122 kohm into an nmos
diode, 10 uA a finger at tt). The figures are from quiescent at each corner
with ``signoff sim``, on the first-cut pre-driver and power cell, the first
three rows on copies with the earlier bias_ref:

.. list-table::
   :header-rows: 1

   * - Bias
     - tt (%)
     - ss_hot (%)
     - ss_cold (%)
     - ff_cold (%)
   * - first cut
     - 6.39
     - 4.99
     - 6.93
     - 9.16
   * - cascoded reference and mirrors, no sink
     - 3.94
     - 2.58
     - 3.93
     - 6.61
   * - sinks of 10 fingers on IBPD and 5 on IBCS
     - -0.29
     - -0.75
     - -0.86
     - 1.18
   * - sink of 16 fingers on IBPD only
     - 0.60
     - -0.10
     - 0.09
     - 2.03

A sink follows VDD while its mirror follows the reference, so a sink on IBCS
lowers the power cell's idle current at ff_cold and raises it at ss_hot, which
cost vds_peak at ff_cold (5.52 V) and band-edge P1dB at ss_hot (12.90 dBm) on
the first-cut cell. That is why IBCS has no sink. We measured how far one sink
finger moves ``iq_supply_pct`` with DC sweeps of the whole circuit on edited
copies:

.. list-table::
   :header-rows: 1

   * - Sink finger on
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IBPD
     - -0.21
     - -0.15
     - -0.24
     - -0.32
   * - IBCS
     - -0.42
     - -0.31
     - -0.48
     - -0.57

The 16-finger IBPD sink then cost the chain's AM-PM at ff_cold. At 3.6 V it
takes the pre-driver well below its tt current, and the short sweep at ff_cold
read 6.9 degrees against 4.6 with no sink (where ``iq_supply_pct`` read 7.4%).
The pre-driver now has a thick-oxide cascode whose gate sits on two diodes fed
with 10 uA from the reference (about 1.7 V at tt), so the pair's drains no
longer follow VDD and the replica sees the same drain voltage as the pair. Its
own channel-length modulation gone, an 8-finger sink is enough, and quiescent
on the copy read 0.27, 0.14, 0.28 and 0.58% at tt, ss_hot, ss_cold and
ff_cold. The ladder in cg_bias follows VDD by 13% by design, but it draws only
0.4 to 0.64 mA, about 0.3% of the change.

Cascode biases fed from the loop
--------------------------------

The first cascoded reference fed its cascode gates from copies of the loop's
own current. Its operating point at ss_cold (an edited copy, not a project
bench) settled with ng high, the nmos cascodes off and no current flowing, so
the start-up, which watches ng, stayed off. Pulling pg down instead of
injecting into ng only found another dead state, with the pmos cascodes off.
The cascode gates are now fed from the supply-sensing branch, which needs no
start-up, and the loop keeps its start-up as it was.

Start-up without the leak
-------------------------

The 250 kohm leak on ng is gone. It existed only to make a dead start-up
visible, and it took about 8% of the reference current. The source resistor
went from 19.9 to 20.09 um (2.643 kohm with its heads), for 50.0 uA at tt
(``iref_ua`` 50.01, quiescent at tt, ``signoff sim``). The planted start-up
fault, which fires only on a fast EN edge, self-starts at tt and ss_hot (6.8
and 2.8 us on the 1 us ramp). It stays at 0.43 mA on every start at ss_cold and
at 0.69 mA after the 1 us ramp at ff_cold, so startup_bias catches it (the
fault run of ``signoff run`` on the cascoded reference, before the pre-driver
cascode). With the leak gone, a zero-current .nodeset no longer holds the
operating point: gmin stepping climbed back to the running point at every
corner even with the fault patched in (quiescent on patched copies,
``signoff sim``). The void-run test therefore holds the loop at zero through
the operating point with .ic.

Attempts on the AM-PM row
-------------------------

Four attempts were made on the ampm row, each with its own note above. Every
one was judged on drive or its short sweeps at the 25 ps step, which hid about
3 degrees at low drive (Integration step and the measured phase), and on the
per-instance devices. They are superseded, and their figures and conclusions
do not carry over to the present circuit.

1. Gate-capacitance compensation (Gate-capacitance compensation): pmos sizes
   from 150 to 600 um, on an ideal bias, a tracking stack, a stack with a
   larger resistor and a plain resistor from the gate bias. The built 350 um
   device holds the interstage within 1.4 degrees at every corner but ss_cold.
2. The power cell's levers at ff_cold (Power-cell levers at ff_cold): VCG gap,
   CG2 share, CS idle current, VCG1 level, CG length and width, and drain
   load. Only a lower VCG1 brought the chain under 3 degrees there (2.6 on a
   short sweep), at the cost of vds_peak and the project's VCG rows.
3. More CS current at ss_cold (ss_cold and the reference current): 36% more
   brought the chain from 5.8 to 3.5 degrees on a short sweep, but the
   constant-gm reference cannot give it at ss_cold alone.
4. The pre-driver cascode (Supply rejection of the idle current), which gave
   back the pre-driver current that the 16-finger supply trim took at ff_cold.
   Short sweeps at ff_cold read 6.9 degrees with that trim, 4.6 with no trim
   and 4.7 with the cascode and an 8-finger trim, before the last tank and
   ladder changes.

At 8 ps most of the chain's AM-PM sits in the power cell, from CS gate to
drain. The next design change, the swinging CG gates, is aimed at it (Design
review, fourth review). On the present circuit the row reads
3.62 degrees at ff_cold against its 3-degree limit, with 2.15 at
tt, 1.16 at ss_hot and 1.25 at ss_cold. The cell takes 4.74 degrees at ff_cold
and the interstage 1.12 (``signoff run`` at commit c2faea3).

Ringing bench restarted from zero in the tied run
-------------------------------------------------

With the cascoded reference and the compensation stack, the ringing bench's
tied run at tt started from a bad operating point: both drains at -0.09 V at
t = 0 and 340 mA of supply current 20 ns later, so the bias was still settling
at the kick and the drain mean read a growth of 17.8 (ringing at tt, ``signoff
sim``). An ``op`` after the same ``alter`` of TIE gave the right point, so only
the transient's own operating point went astray. The tied run now sets TIE
through a parameter and resets the circuit before its transient, and reads
0.0003. The bias nodes of the reference, pre-driver, power cell and their
stacks also got ``.nodeset`` values near their tt levels.

Crossings outside the corners
-----------------------------

The four corners pair slow transistors with slow passives and fast with fast,
each at one supply. The specification's ranges also allow slow and cold at
3.6 V (ss_cold_3v6), fast and hot at 3.0 V (ff_hot_3v0), and each transistor
corner with the other's passives (ss_hot_bcs, ff_cold_wcs). They are defined in
``benches/crossings.toml``, and ``make unit`` takes them as corners.
``make crossings`` (outside CI) runs each block's shortest unit bench at the
four corners and the four crossings, and then the whole chain's sparam on a
copy of the configuration that takes the crossings as corners. The pre-driver
and power-cell benches run on fixed bias. The pre-driver gets IBPD from a
200 uA source and IBCAS from a 10 uA source, and the power cell gets IBCS from
a 140 uA source with VCG1 and VCG2 held 0.6 V and 0.9 V below VDD. Apart from
ICOMP in ``power_cell_cin``, only the chain takes its bias from the reference
and the ladder. The table comes from one run of
``make crossings`` on 2026-12-22, on the schematic of commit 28e49b1 (21 CPU
minutes in all). That run ended with an error, because sparam missed two
rows at ss_hot_bcs, which the first case below mends. The table keeps the
figures of that run.

.. list-table::
   :header-rows: 1

   * - Case
     - bias_ref settling, 1 us ramp / restart (us)
     - Iref / IBCS / IBPD (uA)
     - VDD - VCG1 / VDD - VCG2 (V)
     - Tank centre (MHz)
     - RFIN to CS gates at 755 / 850 / 928 MHz (dB)
     - Cell idle (mA)
     - C_eff at 0.04 V / spread up to 0.7 V (fF)
     - balun_out flatness / loss (dB)
     - Chain lowest S21 (dB) / idle (mA)
   * - tt
     - 0.02 / 0.27
     - 49.8 / 140 / 201
     - 0.540 / 0.842
     - 901
     - 9.30 / 11.97 / 12.17
     - 14.17
     - 1461 / 78
     - 0.51 / 1.47
     - 21.14 / 24.9
   * - ss_hot
     - 0.14 / 0.34
     - 57.3 / 145 / 228
     - 0.460 / 0.717
     - 898
     - 8.49 / 11.05 / 11.09
     - 13.26
     - 1407 / 52
     - 1.06 / 1.50
     - 19.39 / 25.6
   * - ss_cold
     - 0.14 / 0.28
     - 40.4 / 104 / 147
     - 0.465 / 0.725
     - 886
     - 11.30 / 13.77 / 13.49
     - 13.29
     - 1452 / 61
     - 1.07 / 1.50
     - 21.43 / 18.3
   * - ff_cold
     - 0.00 / 0.21
     - 43.0 / 135 / 171
     - 0.622 / 0.971
     - 904
     - 10.21 / 12.95 / 13.27
     - 15.42
     - 1534 / 124
     - 0.64 / 1.45
     - 22.92 / 24.5
   * - ss_cold_3v6
     - 0.01 / 0.23
     - 40.4 / 104 / 129
     - 0.605 / 0.942
     - 890
     - 11.24 / 13.73 / 13.56
     - 14.57
     - 1438 / 72
     - 1.06 / 1.50
     - 21.38 / 18.5
   * - ff_hot_3v0
     - 0.02 / 0.29
     - 61.7 / 191 / 303
     - 0.476 / 0.742
     - 912
     - 7.04 / 9.81 / 10.32
     - 13.84
     - 1511 / 71
     - 0.64 / 1.45
     - 20.03 / 33.7
   * - ss_hot_bcs
     - 0.11 / 0.31
     - 66.2 / 204 / 334
     - 0.446 / 0.695
     - 927
     - 6.65 / 9.55 / 10.40
     - 13.26
     - 1434 / 56
     - 0.64 / 1.45
     - 19.54 / 35.9
   * - ff_cold_wcs
     - 0.00 / 0.22
     - 38.0 / 98 / 114
     - 0.633 / 0.987
     - 873
     - 12.14 / 14.33 / 13.70
     - 15.42
     - 1512 / 105
     - 1.06 / 1.50
     - 22.27 / 17.8

Every block starts and finishes its bench at every crossing. The reference
starts on both ramps and after the EN restart, settles before VDD reaches 90%
on the 1 ms ramp, and draws 2 to 4 nA while disabled. cg_bias keeps vcg_split
at 0.249 V or more everywhere, with a tie error under 0.1 uV in its own bench.
power_cell_drive finishes both sweeps everywhere with the idle current of
``power_cell_cin``. It prints no gain or phase, so the cell's own AM-PM at the
crossings is not given here. The chain meets S21, K, delta, common-mode
resistance, tie error and vcg_split at every crossing, and vcg1_drop and
vcg2_drop everywhere but ss_hot_bcs. balun_out only follows the capacitor
corner.

These cases leave a row's range or the range seen at the corners:

- At ss_hot_bcs cg_bias misses vcg1_drop and vcg2_drop. VDD - VCG1 is 0.446 V
  and VDD - VCG2 is 0.695 V (0.447 V and 0.696 V in the chain), against
  minimums of 0.45 V and 0.7 V. The taps divide what the bottom switch and
  diode leave of VDD. On bcs rppd at 3.0 V the ladder carries 0.45 mA instead
  of ss_hot's 0.38 mA, and the slow, hot diode and its switch then take 1.236 V
  instead of 1.176 V, which removes 3% from both drops (an ``op`` of the
  ``cg_bias_op`` deck at both, by hand on 2026-12-22). The 16.5 um top resistor
  had already moved every drop about 10% below the first 0.6 V and 0.9 V, which
  left ss_hot 10 mV above vcg1_drop. We mended it after this run: the top
  resistor is now 17 um (and the bottom one 39.5 um), which gives 0.459 V and
  0.708 V at ss_hot_bcs and 0.474 V and 0.731 V at ss_hot (``make unit
  UNIT=cg_bias_op`` at both on 2026-12-22), and costs a little of the CG
  drain-source margin at ff_cold, which the vds_peak row holds. At the other end ff_cold_wcs gives
  0.633 V and 0.987 V, above ff_cold's 0.622 V and 0.971 V but well inside the
  rows, since its fast diode carries the low current of wcs rppd. VCG1 reaches
  2.995 V at ss_cold_3v6, the highest level seen (2.978 V at ff_cold).
- The reference current spreads more than twice as wide. IBCS runs from 98 uA
  (ff_cold_wcs) to 204 uA (ss_hot_bcs) against 104 to 145 uA at the corners.
  The beta multiplier gives a current near 1/(mobility x R^2), which rises with
  temperature and falls with the rppd sheet resistance. No corner puts heat
  with bcs rppd (ss_hot has wcs), while ff_hot_3v0 and ss_hot_bcs do, so both
  terms raise the current there. ff_cold_wcs puts cold with wcs rppd as ss_cold
  does, on fast devices, and lands a little lower. IBPD leaves the corner range
  at every crossing (114 to 334 uA against 147 to 228 uA). Its mirror gives
  twice IBCS (28 fingers against 14), less the supply-trim sink. The sink takes
  about 62 uA at 3.0 V on wcs rppd and 100 uA at 3.6 V on bcs, but near 80 uA
  at all four crossings, where the supply and the sheet resistance offset each
  other in the 122 kohm sense resistor. Taking a nearly fixed current from
  twice IBCS stretches IBPD's relative spread, from 1.16 times IBCS at
  ff_cold_wcs to 1.63 times at ss_hot_bcs. IBCAS is one finger beside IBCS's
  14, so it follows IBCS at 7 to 15 uA, while the pre-driver benches feed a
  fixed 10 uA. In the chain the idle current reaches 33.7 mA at ff_hot_3v0 and
  35.9 mA at ss_hot_bcs, against 25.6 mA at most at the corners, and falls to
  17.8 mA at ff_cold_wcs (18.3 mA at ss_cold). The iq row (30 mA) is stated at
  tt only, so no row misses, but the supply current and dissipation at the hot
  crossings are a third to 40% above any corner. Holding them would need a
  reference that depends less on the rppd sheet resistance, and we list the
  case here rather than change the reference. Note that Iref is printed as
  v(rs) over the nominal 2.643 kohm, so it reads about 10% high on wcs
  resistors and 10% low on bcs. IBCS is the truer measure.
- With bcs passives on hot transistors the pre-driver tank moves up to 927 MHz
  at ss_hot_bcs and 912 MHz at ff_hot_3v0 (886 to 904 MHz at the corners), and
  the gain from RFIN to the CS gates falls under the lowest corner at every
  frequency. At 755 MHz it reads 6.65 dB at ss_hot_bcs and 7.04 dB at
  ff_hot_3v0, 1.8 dB and 1.5 dB under ss_hot. Two copies of the ss_hot_bcs deck
  of ``predriver_ac``, each with one of the two passive corners set back to wcs
  (by hand on 2026-12-22), split the 1.8 dB. The bcs MIM alone raises the tank
  to 927 MHz and costs 0.9 dB at 755 MHz, a third of it in the coupling caps,
  which lose about 2.0 dB against the gate instead of 1.7 dB. The bcs rppd
  alone leaves the tank in place and costs about 1 dB across the band, because
  the resistors that load the signal path drop with it (the tank's 1.9 kohm
  shunts, the 210 ohm input shunt and the cell's 3 kohm gate feeds). At the
  corners bcs passives always come with cold, fast transistors, whose higher
  gain covers the loss and whose larger gate capacitance (C_eff 1534 fF at
  ff_cold against 1434 fF at ss_hot_bcs) pulls the tank back down. In the chain
  the higher IBPD and IBCS make up the level (lowest S21 19.54 dB at ss_hot_bcs
  and 20.03 dB at ff_hot_3v0, above ss_hot's 19.39 dB), but the gain across the
  band tilts by 4.29 dB and 3.92 dB, against 2.43 to 3.85 dB at the corners.
  ff_cold_wcs goes the other way. Its wcs MIM and fast, cold gates take the
  tank down to 873 MHz, and the gain reads 12.14 / 14.33 / 13.70 dB, above
  every corner, while the chain's tilt is the flattest seen (2.1 dB). The gain
  at ss_cold_3v6 stays inside the corners except at 928 MHz, where it is
  0.07 dB above ss_cold.

We also ran the band bench at ss_hot, ss_hot_bcs and ff_hot_3v0 on the same
copy of the configuration, on 2026-12-22 on the same schematic (31 CPU minutes
for the three). Each run was
``signoff sim signoff/pa_driver.toml band --corner CORNER -j 1`` in
``build/crossings/chain`` with its own ``--out``. Note that ``.venv/bin`` must
come first on PATH, as make sets it, because the post script imports
``padriver``.

.. list-table::
   :header-rows: 1

   * - Case
     - OP1dB at 755 / 928 MHz (dBm)
     - Small-signal gain at 755 / 928 MHz (dB)
     - CS gate swing at P1dB, 755 / 928 MHz (V)
     - Pre-driver least current at P1dB, 755 / 928 MHz (mA)
   * - ss_hot
     - 15.06 / 15.55
     - 19.50 / 20.71
     - 0.63 / 0.74
     - 2.4 / 2.8
   * - ss_hot_bcs
     - 14.39 / 14.35
     - 19.67 / 23.55
     - 0.51 / 0.48
     - 4.9 / 5.9
   * - ff_hot_3v0
     - 14.79 / 14.30
     - 20.18 / 23.53
     - 0.52 / 0.45
     - 4.1 / 5.1

The op1db_band row (13 dBm) holds at both crossings, with 14.35 dBm at
ss_hot_bcs and 14.30 dBm at ff_hot_3v0, both at 928 MHz, against 15.06 dBm at
ss_hot (at 755 MHz). At 928 MHz the chain compresses at a gate swing of about
0.46 V against 0.74 V at ss_hot, while the pre-driver still keeps 5 to 6 mA in
each device, so the compression is most likely the power cell's. We think the
cell, idling at about 1.4 times its ss_hot current, loses the class-AB gain
expansion that holds P1dB up at ss_hot.

The pre-driver also runs nearer cut-off on the low IBPD of ff_cold_wcs.
``predriver_swing`` with the reference's current
(``make unit UNIT=predriver_swing CORNER=ff_cold_wcs PARAMS=ibpd=114u``, and
171u at ff_cold, on 2026-12-22 on the same schematic, under a CPU minute) idles
each device at 2.9 mA instead of 4.3 mA. At a 0.70 V peak gate swing it leaves
at least 0.52 mA in each device against 1.17 mA at ff_cold (interpolated
between the bench's levels). That is still class A near the P1dB swing, so we
keep no row for it. The devices come within about 0.1 mA of cut-off only at a
0.99 V peak swing.

Drawing the power cell
----------------------

The cell is drawn by ``layout/power_cell.py`` and checked by
``signoff run signoff/power_cell.toml``. Each check below was run on the GDS of
the script as it stood, and each fix was checked by the next run.

*First DRC run* (the twelve slices alone). Three rules failed. TGO.e: every unit
had its own thick-oxide marker, 1.25 um from its neighbour's, under the 0.86 um
merge distance. One marker now covers the whole nmos array. LU.b: the CG2 row
was more than 20 um from any substrate tie, since the only ties were the ring.
A tie stripe now runs between every two slices, so no nmos is more than 7 um
from one. TM1.b: each slice's VSS stack had its own TopMetal1 piece, 0.85 um
from the next, under the 1.64 um space. One TopMetal1 bus now spans the row.

*Second DRC run* (with the compensation pmos, the bias stack and the ring).
TGO.e again between the pmos units, 0.2 um apart, now under one marker a pair.
LU.b at the nmos diode of the compensation bias, more than 20 um from the ring, now with a
tie stripe beside it. TV1.d at the ICOMP stack, whose TopMetal1 was 0.8 um tall
and could not enclose a TopVia1 by 0.42 um on both sides. The stack is 1.4 um
tall now.

*First LVS run.* The layout had one sg13_hv_nmos and one sg13_hv_pmos fewer
than the schematic, and the nets cstack and cmid were missing. The Metal1 bars
that join the diodes' sources ran under every strip, drains too, so both diodes
were shorted and netgen dropped them as dummies. The bars now sit 0.3 um below
the fingers and only the source strips reach down to them. The next run
matched.

*The cascode node.* The first floorplan kept each slice's CS drain and CG
sources local to the slice, which is what the current needs. netgen merges
parallel devices but not parallel series stacks, so six separate cascodes a
side would not match the schematic's one. A Metal5 bus for each side now joins
the six csd lines. It first ran along the top of the CS row, next to the VSS
stacks, and Magic gave csdp 206 fF to VSS against 193 fF for csdn. Moved into
the CG1 row, where both buses cross the same lines, the two read 194.0 and
194.7 fF.

*The TopMetal2 VSS plane.* Its two strips are wider than 5 um and run side by
side for more than 50 um between the plane's arms, so the kit's TM2.bR asks
5.0 um between them, and they stand 5.0 um apart. The kit's deck does not
report this rule, so the space is measured by hand (README, Layout).

*Finger by finger.* Magic writes one MOS line a finger (550 for this cell) and
gives a junction shared by two fingers to one of them, with as = 0 on the other.
The kit's subcircuit computes the areas from w and ng whenever as is zero, so
every shared junction is counted twice. sparam at tt on that netlist gave k_min
= -3796, with the output reflection reaching 1.08 at 3 GHz, and a pre-driver
stage gain of 19.55 dB at 850 MHz against 15.15 dB on the schematic. The run
took 39 CPU seconds against 5 on the schematic. ``tools/merge_fingers.py``
then joined the fingers into one device each, with ng and the summed areas,
and on that netlist the same run gave k_min = 365.7 and a pre-driver stage gain
of 16.08 dB in 13 CPU seconds (sparam at tt, 2026-12-22, csd buses in their
first place). It now writes one finger with m and the mean areas of the drawn
fingers (Per-finger devices).

*What extraction moved.* Magic's devices carry ``pre_layout=0``, with which
the kit's models leave out the overlap and fringe capacitance that an
extraction is expected to add, and the merged netlist kept it until the
per-finger change, which sets ``pre_layout=1``. The comparison below is of that
earlier form, at the 25 ps step. Magic puts 523 and 530 fF on the two
cascode nodes, 316 and 323 fF on the drains and 205 and 210 fF on the gates,
against the schematic's estimated 30 fF, 50 fF and none. drive at tt moved as
follows (schematic: the sign-off run of 2026-12-22 with the estimated wire
loads; extracted: ``signoff sim ... drive --corner tt`` on the drawn cell, the
same day):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - op1db_dbm
     - 16.62
     - 15.94
   * - gain_db
     - 24.21
     - 25.25
   * - ampm_deg (tied)
     - 2.76 (4.01)
     - 2.03 (2.83)
   * - pae_pct
     - 28.07
     - 26.34
   * - ampm_interstage_deg
     - 0.99
     - 1.84
   * - ampm_cell_deg
     - 3.49
     - 3.97
   * - gain_cell_cg_p1db_db
     - -0.24
     - -0.88
   * - vds_peak_v
     - 4.39
     - 3.84

The gain rose in the pre-driver stage, by 0.6 to 0.9 dB across the band
(sparam at tt, 16.08 against 15.15 dB at 850 MHz). On the schematic,
``pre_layout=0`` alone lowers that stage to 14.83 dB at 850 MHz and raises it to
15.91 dB at 928 MHz, a tank tuned higher, so the rise comes with the extracted
gate capacitance and not with the device change. We have not split it further.
With more gain the chain reaches the cell's compression at a smaller gate swing
(0.55 V against 0.61 V), and the cell's cascode transfer compresses sooner,
which costs 0.7 dB of P1dB and 1.7 points of PAE and lowers the peak drain
voltage. The extra drain capacitance suggested retuning the 0.1 pF across the
drains. With it at 0.05 pF, drive at tt gave 16.05 dBm, 2.52 degrees and 26.75%,
and without it 16.2 dBm, 3.19 degrees and 27.26% (``signoff sim`` on edited
copies, same day). AM-PM is the row still open, so the 0.1 pF stays.

*Quiescent at 90.5% of the supply.* The first whole run on the extracted cell
voided mismatch sample 4 of the iq row (tt). The bench solved a fresh operating
point after altering the supplies to 90.5%, and that solution put the drains
near 46 V and the pre-driver tank near 59 V, with the supplies sourcing 0.23 A.
No DC state of the circuit can hold volts across an inductor, so this was a
false solution. The transient that followed swung the CS gates to -53 V and left
the cell off. The bench now steps the supplies and EN from 100% to 90.5% within
one transient (ramp of 50 ns at 300 ns) and reads the current over the last
100 ns of 950 ns at the low supply, by which time it has settled to 0.1 uA
(quiescent at tt on the schematic: 24.815 mA from 1000 ns on). All 20 samples
then ran (22.56 to 25.95 mA, ``signoff sim ... quiescent --samples 20`` at tt,
extracted cell). On the schematic the stepped bench reads iq_supply = 0.26% at
tt against 0.31% from the separate operating point.

*The void-run test case.* With the estimated wire loads gone from the power
cell's schematic, the operating point of ``tests/cases/bias_zero.inc``, which
held only the beta multiplier's nodes at zero current, was released into a live
bias at tt, and both void-run tests saw 24.88 mA. The case now also holds the
mirror outputs and their cascode nodes at zero current, and both tests void
their runs again (pytest, 2026-12-22).


Integration step and the measured phase
---------------------------------------

The first two-tone run on the transistors (tt, power cell extracted, tones of
-22.3 dBm each, total output 10 dB below P1dB) gave -50.3 dBc of IM3 with the
drive bench's 25 ps step ceiling and -42.1 dBc with 8 ps. 4 ps gave -42.1 dBc
again, so 8 ps had converged and 25 ps had not. Resampling the 8 ps output onto
the 25 ps time grid gave -42.0 dBc, so the error was in the simulation and not
in the demodulation.

The same held for the CW sweep. A model-bench sweep at tt read the output phase
at -20 dBm as -134.3 degrees with 25 ps and -130.9 with 8 ps (-130.6 with 4 ps),
while the phase near P1dB moved by less than 1 degree. At low drive ngspice runs
at the ceiling (23 ps on average), where gear's phase error across the high-Q
windings is a few degrees. As drive rises the truncation-error control shortens
the step, the error shrinks, and the difference reads as AM-PM. The gain was
unaffected (within 0.02 dB, so P1dB moved by 0.02 dB).

The drive, band and model benches now step at 8 ps, which costs drive 11% more
CPU (814 s at tt against 732 s on the extracted cell). The AM-PM that 8 ps
shows is larger than the figures that the earlier notes give, which were all
measured at 25 ps: 5.0 degrees at tt and 7.6 at ff_cold on the extracted cell
(``signoff sim ... drive`` on a copy with the 8 ps step, 2026-12-22), against
2.0 and 4.9 at 25 ps. Most of it is now in the power cell (4.7 and 7.5 degrees
from CS gate to drain, with the CS part alone at -8.7 and -9.0 and the cascode
part at +4.0 and +1.5), while the interstage stays within 1.4 and 0.8
degrees. The stage figures and the attempts in the notes above
(Gate-capacitance compensation, Power-cell levers at ff_cold, ss_cold and the
reference current, Attempts on the AM-PM row) were therefore judged with a
phase error that flattered the low levels, and they are superseded.

On the per-finger netlist we halved the ceiling again: drive at tt at 4 ps
against the 8 ps run of ``signoff run`` at commit c2faea3 moved AM-PM by
0.014 degree (2.145 to 2.131), OP1dB by 0.01 dB, the peak Vds by 0.014 V, the
CG1 triode share by 0.0007 and each channel stage of the cell by under
0.01 degree, each under a tenth of its row's margin.

Envelope model: polynomial against table
----------------------------------------

The first model was an odd polynomial in the envelope, fitted by least squares
to a sweep from -20 to -3 dBm. At tt (8 ps, extracted cell) its IM3 was -54.7
dBc for order 4, against -42.1 dBc from the two tones on the transistors. The
two tones sit at -22.3 dBm each, so the envelope stays below -16 dBm, where the
gain is nearly flat but its phase already falls by about 1 degree per 10 uW of
input. A polynomial over the whole sweep takes its slope there from the levels
near compression. A sweep from -34 dBm showed the slope (phase -129.8 degrees at
-34 dBm, -130.9 at -20), and on it orders 3 to 6 gave -47.3 to -42.7 dBc, still
hanging on the order. The model is now the table itself, a monotone cubic in
input power between levels. With hand-written slopes it gave -42.3 dBc against
the transistors' -42.1 (``make twotone``, 2026-12-22). The cubic now comes from
scipy's PCHIP, whose slopes differ only at the first and last levels, and
``make twotone`` on the present circuit gives
-38.29 dBc on the transistors against -38.47 from the model at
tt, and -37.61 against the same -38.47 with the tones 10 MHz apart (``make
twotone`` and ``make twotone TWOTONE_SPACING=10e6`` on the circuits of commit
c2faea3).

Model fault void at ss_hot
--------------------------

The model's fault halves IBCS. Its first run in ``signoff run`` (commit
a3be9f5) failed the fault check: at tt IM3 went to -31.4 dBc, but at ss_hot the
gain first expanded and had fallen only 0.45 dB below its -20 dBm value by the
sweep's last level, -3 dBm, so the bench voided the run and the row gave no
value. Faults with IBCS at 8/14 and with other slips (the ICOMP mirror lost,
IBPD short by its trim fingers, a longer top resistor in the VCG ladder) either voided the
same way or left IM3 inside -35 dBc. The model sweep now runs to -1 dBm, about
6 dB past the slowest corner's P1dB, and the halved IBCS then gives -32.4 dBc
at ss_hot and -26.6 dBc at ss_cold, with every run measured (model bench on
edited copies, 2026-12-22). The design's own figures did not move.

Per-finger devices
------------------

The kit's MOS wrappers pass ``ng`` to the PSP model as its finger count and
add the model's gate offset resistance once per instance, 35 ohm on
sg13_hv_nmos and 15 ohm on sg13_hv_pmos, whatever ``ng`` is. They scale the
bulk and well resistances and the gate fringe by ``ng`` as well. Every
multi-finger device was written as one instance with ``ng`` equal to its
finger count, so each carried three errors at once. The 639 um CS, for
example, had 35 ohm in series with its gate where its drawn fingers give under
1 ohm, 282 ohm to its bulk where 90 fingers in parallel give about 3 ohm, and
almost none of the gate fringe that 90 single fingers carry, about 77 fF on
each of Cgs and Cgd.

Every multi-finger RF device is now one finger with ``m`` equal to its finger
count and the junction areas and perimeters of one drawn finger: the CS, CG1,
CG2, compensation pmos and replica of the power cell, and the pre-driver's pair
and cascode. The pre-driver is not drawn yet, so its per-finger junctions are
the kit's own formula for a 30-finger device with shared diffusions, divided
by 30. The kit's subcircuits take ``m`` as a parameter of their own, and
the mismatch wrapper scales its sigma with m w l, so each device keeps its
whole mismatch. ``tools/merge_fingers.py`` writes the extracted cell in the
same form under the schematic's device names and sets ``pre_layout=1``, so
that the model keeps its own fringe. Magic's gate-to-contact coupling stays in
the netlist beside it, which counts that part of the fringe twice. Bias devices
with a few fingers (the reference, the ladder, the compensation bias diodes)
keep ``ng`` in the schematics; the merge writes every drawn device with ``m``.

The change moves the chain as follows (sparam's split run on scratch copies of
the extracted chain at commit c2faea3, each effect alone on the per-finger
netlist beside the two whole forms):

.. list-table::
   :header-rows: 1

   * - Netlist, tt / ff_cold
     - Lowest K, 0.1 to 6 GHz
     - Pre-driver, gate to tank at 850 MHz (dB)
     - Cell, CS gate to drain at 850 MHz (deg)
   * - per finger, as built
     - 169 / 106
     - 19.2 / 20.7
     - 156.5 / 167.0
   * - per instance (``ng``)
     - 469 / 278
     - 16.4 / 17.5
     - 152.0 / 161.7
   * - per finger, with 35 ohm (nmos) or 15 ohm (pmos) in series with each gate
     - 340 / 231
     - 15.8 / 17.1
     - 139.5 / 149.0
   * - per finger, bulk through 282 ohm (CS), 200 ohm (CG) or 400 ohm (pre-driver)
     - 98 / 49
     - 19.3 / 20.9
     - 156.2 / 166.6
   * - per finger, without the fringe (``pre_layout=0``)
     - -87 / -14
     - 20.0 / 20.8
     - 164.0 / 174.5

The gate resistance accounts for nearly all of the pre-driver's 2.8 to 3.3 dB,
and the three effects do not add: the gate resistance alone turns the cell's
phase by 17 degrees, the whole per-instance form by 4.5. The unit bench
``power_cell_cap`` (``make unit UNIT=power_cell_cap``, tt, commit c2faea3)
measures the extracted cell's gate capacitances at 850 MHz against the kit's
device alone at the same bias:

.. list-table::
   :header-rows: 1

   * - Capacitance (fF)
     - Extracted cell
     - Kit, ``pre_layout=1``
     - Kit, ``pre_layout=0``
   * - CS gate-drain
     - 251
     - 227
     - 125
   * - CS gate-source and bulk
     - 813
     - 696
     - 597
   * - CG1 gate-drain
     - 179
     - 169
     - 92
   * - CG1 gate-source
     - 918
     - 913
     - 834

The extracted cell's devices carry ``pre_layout=1``, so the cell reads the
kit's value plus Magic's wiring between the same nets (24, 117, 10 and 5 fF),
most of it the input bus over the VSS bus. With ``pre_layout=0``, as Magic's own
netlist has it, the CS would lose about 100 fF of gate-drain capacitance,
which Magic's gate-to-contact coupling gives back only in part.

Stability on the per-finger netlist
-----------------------------------

With every CG gate of a polarity on one node, the per-finger chain had K below
1 from 2.52 to 2.65 GHz at tt (lowest -57 at 2.58 GHz, with ``|S22|`` just over
1), from 2.41 to 2.60 GHz at ss_hot and from 2.44 to 2.56 GHz at ss_cold, and
stayed above 1 at ff_cold (88.5). The per-instance netlist read K of 387 at tt.
Each device form was swapped in alone on a scratch copy of the extracted chain
at tt (sparam's split run, at commit 6da1646):

.. list-table::
   :header-rows: 1

   * - Copy of the per-finger chain
     - Lowest K, 0.1 to 6 GHz
   * - as it is
     - -57 at 2.58 GHz
   * - every RF device per instance
     - 387
   * - power cell per instance
     - 361
   * - pre-driver per instance
     - -57
   * - CG devices per instance
     - 175
   * - CS devices per instance
     - 2.9
   * - CG: 35 ohm in series with each gate, nothing else
     - 165
   * - CG: 200 ohm from the bulk to VSS, nothing else
     - 433
   * - CG: pre_layout=0 (no fringe), nothing else
     - -993
   * - CS: 38 ohm in series with each gate, nothing else
     - -22
   * - CS: 282 ohm from the bulk to VSS, nothing else
     - 133

So the loop is in the cascode, and the gate fringe is not part of it. The
drain of each side sees the CG with a capacitive source (the cascode node) and
about 225 fF from drain to cascode node, which Magic finds between the CG
units' interleaved source and drain strips. Such a common-gate stage presents a
negative resistance at its drain, about -gm / (w^2 Cds Cs) in series, the
Colpitts mechanism. Removing the ports from the chain at tt and looking into the
drains, the CG devices alone read -90 - j320 ohm differential at 2.6 GHz, and
the balun's own network passes that to RFOUT only near 2.5 GHz. The kit's 35 ohm
per-instance gate resistance, or its 282 ohm bulk resistance on the cascode
node's junctions, had been damping it. Taking the 225 fF down to 10 fF on the
copy gave K of 1492, but the drawn wiring cannot lose it: the Metal5 bus we
first suspected carried only about 25 fF, and removing it left 498 fF on each
cascode node.

Each side's CG1 and CG2 gates now sit on their own node, fed from VCG1 or VCG2
through rppd, so the differential mode no longer sees a hard ground at the
gate. We first tried ideal resistors on scratch copies of the layout with the
gate buses still shared (sparam, split, lowest K from 0.1 to 6 GHz):

.. list-table::
   :header-rows: 1

   * - Gate feed (ohm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - none (one node)
     - -33
     - -136
     - -41
     - 76
   * - 5
     - 74
     - -1.5
     -
     -
   * - 10
     - 196
     - 151
     -
     -
   * - 20
     - 300
     - 429
     - 348
     - 212
   * - 30
     - 208
     - 322
     - 254
     - 130

The feed was then drawn, with the buses split per side, and checked against
the model's fringe, since the gate-drain fringe of the CG carries part of the
damping (the drain couples through it into the feed). With the CG at
``pre_layout=0`` the copies read:

.. list-table::
   :header-rows: 1

   * - Drawn feed, CG fringe
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 20 ohm, with
     - 287
     - 401
     - 318
     - 210
   * - 20 ohm, without
     - -241
     - -383
     - -224
     - -81
   * - 33 ohm, with (as built)
     - 169
     - 260
     - 195
     - 106
   * - 33 ohm, without
     - 59
     - 5.7
     - 95
     - 121
   * - 46 ohm, with
     - 90
     - 159
     - 112
     - 45

Too much feed fails the other way: 55 ohm took K below 1 at 0.80 GHz at
ff_cold, in the band. The feed is 33 ohm (rppd 6 by 0.5 um), which holds K
with the fringe as modelled and without it. The per-instance form of the same
chain also stays stable (lowest K 469 at tt, 734 at ss_hot, 591 at ss_cold and
278 at ff_cold). A series RC across the drains (150 ohm with 0.2 to 0.4 pF)
held K as well but cost 0.7 to 1.9 dB of S21, so it was not used. The figures
of this note are from scratch copies of sparam's deck at commits 6da1646 (one
gate node) and c2faea3 (as built).

PAE and OP1dB after the per-finger change
-----------------------------------------

With the per-finger devices OP1dB at tt fell from 15.92 to 14.91 dBm and PAE
from 26.3% to 23.1%, below its stretch goal (``signoff run`` at commit
c2faea3 against the clean-clone run at 2e160f9). At P1dB the chain's 1 dB of
compression now splits into 0.57 dB in the pre-driver stage (RFIN to tank)
and 0.42 dB in the cell. Inside the pre-driver stage the pre-driver's channel
current follows the source within 0.05 dB (``gain_predriver_gm_p1db_db``,
-0.045), while the tank's voltage against that current falls 0.53 dB and turns
0.9 degree (``gain_predriver_load_p1db_db``, -0.526), so it is the tank's load
that changes with drive, not the devices. drive prints both stages; these
figures are its post script run again on the drive record of the same
sign-off run.

Three changes were run as drive at tt on scratch copies of the chain at commit
c2faea3:

.. list-table::
   :header-rows: 1

   * - Copy
     - OP1dB (dBm)
     - PAE (%)
     - Pre-driver stage at P1dB (dB)
     - AM-PM split / tied (deg)
   * - as built
     - 14.91
     - 23.1
     - -0.57
     - 2.15 / 2.97
   * - compensation pmos 250 um a gate instead of 350
     - 15.03
     - 23.5
     - -0.59
     - 1.21 / 2.36
   * - tank shunts 1.3 kohm instead of 1.9
     - 14.89
     - 23.0
     - -0.56
     - 2.58 / 3.43
   * - both
     - 14.93
     - 23.2
     - -0.58
     - 1.75 / 2.87

None moves the pre-driver stage's compression, so the tank's load does not
change through the compensation pmos or the tank's own Q. PAE stays on the
pending list. The smaller compensation pmos flattened AM-PM at tt, because the
interstage now rises 2.9 degrees against the cell's 4.1 degree fall, which the
swinging-gate work can weigh at every corner.

Swinging CG gates
-----------------

Each CG device now has a gate node of its own (cg1p, cg1n, cg2p, cg2n), fed
from its level behind the TIE changeover through 5 kohm and grounded for RF by
a MIM behind a series rppd. We sized the networks with short sweeps on copies
of the circuits of commit 09b9a12 with the extracted cell of commit 7ebf86c,
its 33 ohm feeds replaced by the networks written into the merged netlist by
hand: drive through ``signoff sim`` with 19 levels of 50 ns a sweep (-20 to 0
dBm, 0.5 dB steps from -9 dBm), split then tied, at the bench's 8 ps step. The
figures below are AM-PM of the whole chain in degrees, and rank variants
against each other. Every copy has the 0.1 pF across the drains removed.

.. list-table::
   :header-rows: 1

   * - Copy (CG1 ground / CG2 ground, drain MIM)
     - ff_cold
     - ss_cold
     - tt
     - ss_hot
     - cs_vds_min at ss_cold (V)
   * - 1.35 pF / 1.35 pF, both behind 20 ohm, 0.05 pF from the drain
     - 1.47
     - 6.60
     - 1.90
     - 1.95
     - 0.22
   * - the same without drain MIM
     - 1.41
     - 5.28
     -
     -
     - 0.22
   * - the same with 0.027 pF from the drain
     - 1.35
     - 6.02
     -
     -
     - 0.22
   * - 2.7 pF / 2.7 pF behind 20 ohm
     - 3.52
     - 3.14
     -
     -
     - 0.27
   * - 4 pF / 4 pF behind 20 ohm
     - 4.17
     - 2.36
     -
     -
     - 0.30
   * - 1.35 pF / 1.35 pF behind 70 ohm
     - 1.29
     - 5.45
     -
     -
     - 0.24
   * - 4 pF / 1.35 pF, both behind 70 ohm
     - 2.44
     - 2.10
     - 0.78
     - 0.85
     - 0.36
   * - 1.35 pF / 4 pF behind 70 ohm
     - 1.37
     - 4.77
     -
     -
     - 0.25
   * - 2 pF / 1.35 pF behind 70 ohm
     - 1.28
     - 4.07
     -
     -
     - 0.28
   * - 4 pF behind 20 ohm / 1.35 pF behind 70 ohm
     - 4.03
     - 2.08
     -
     -
     - 0.29
   * - CG1 on VCG1 through 33 ohm as before / 1.35 pF behind 70 ohm
     - 4.84
     - 1.02
     -
     -
     - 0.49
   * - 3 pF / 1.35 pF behind 70 ohm
     - 2.04
     - 2.68
     -
     - 0.72
     - 0.32

A drain MIM adds nothing. At the trough the CG is in triode and its own Cgd
already couples the gate to the drain, so the 0.05 pF MIM made ss_cold worse
and left ff_cold alone. The built cell has none.

The networks move the phase through two effects with opposite corners. A gate
that follows its drain lets the cascode node follow it too, which raises the
CS gate's Miller capacitance at small signal and lets it fall as the cell
compresses. The interstage then leads by 3 to 4 degrees at P1dB, which
cancels the cell's lag at ff_cold (-5 degrees, nearly all of it the CS
channel current against its gate). At ss_cold the same dip takes the CS below
its saturation voltage on the current peak. The CG current then leads the CS
current by 3.5 degrees and the cell's phase turns positive, adding to the
interstage instead of cancelling it. A firm CG1 ground holds the cascode node
at the peak, while a loose CG2 ground keeps part of the swing. The series
resistance matters as much as the capacitance, since 4 pF behind 20 ohm lost
ff_cold (4.03 degrees) where 4 pF behind 70 ohm held it (2.44).

Three other effects decided the final sizes. With 4 pF on CG1 OP1dB at ss_hot
fell to 13.27 dBm and 12.71 dBm at 928 MHz, below the specification's 13 dBm
(``band`` at ss_hot on the same copy), so CG1's ground had to be looser. With
3 pF the band edge read 13.05 dBm. Every CG1 ground from 3 to 4 pF behind 70
ohm gave the CG1 gate node a negative real part near 3.1 GHz (-7.9 ohm at tt,
sparam's ``gate_rmin_ohm``). The admittance of everything else on the node,
found by taking the network's own from the measured impedance, has a sharp
negative lobe there (-28 mS at 3.2 GHz at tt). With the output balun's
second-harmonic traps removed the lobe went (+2.0 ohm), so it is the trap's
10 nH resonating with the drain's own capacitance, seen through the CG's Cgd.
A 500 ohm rppd across each trap inductor gave +6.2 ohm but cost 0.15 dB of
band-edge OP1dB at ss_hot (12.90 dBm), through 0.13 V of second harmonic back
on the drain. A second branch on the CG1 gate (1.45 pF behind 15 ohm) gave
+0.4 ohm and 13.84 dBm at the band edge, but 3.52 degrees at ff_cold.

The built networks sit between these. CG1 has 3.3 pF behind 45 ohm, CG2 1.35
pF behind 70 ohm, and each trap inductor 1 kohm across it. The short sweeps
gave 2.41 degrees at ff_cold and 2.59 at ss_cold, 13.51 dBm at 928 MHz at
ss_hot, and +5.4 ohm as the least real part into a gate node at tt. The copy
with the CG1 ground alone (no trap damping) gave 2.83 at ff_cold, so the
damping also helps the phase there.

Other levers that were run and not kept:

* A 33 ohm stopper between a 4 pF CG1 network and the CG1 gates. It held the
  network node's real part positive (+9.9 ohm) and gave 1.40 degrees at
  ff_cold and 2.59 at ss_cold, but OP1dB at ss_hot fell to 12.09 dBm and K at
  tt fell from 89 to 3.1, with S22 at 0.998 near 0.77 GHz.
* The pre-driver tank retuned upwards (trim removed, and trim removed with 36
  nH). Gain rose about 2 dB, but the tank's load compressed more (-0.58 and
  -0.71 dB at P1dB at ss_cold) and OP1dB at the band edge at ss_hot fell to
  12.94 and 12.72 dBm.
* 20% more pre-driver current (replica 5 um). The band edge at ss_hot moved
  from 13.05 to 13.07 dBm, so the pre-driver's current is not what limits it.
* The 0.1 pF across the drains kept. The band edge at ss_hot fell from 13.05
  to 12.81 dBm.
* A ladder that holds VDD - VCG2 independently of the supply (a pmos diode
  of w=180u l=2u across the VCG2 drop, with the VCG1 tap from a 3.5 and 1.7
  kohm string across it and 5.7 kohm to the EN switch, in place of the nmos
  diode). Its drops moved by 31 mV or less from 3.0 to 3.6 V at every corner
  and crossing (before, 140 and 220 mV), and on the schematic it brought
  ``vgd_peak_v`` at ff_cold from 4.14 to 3.64 V. The pmos threshold sets the
  drop, so at the 3.0 V corners both levels sat 50 to 80 mV lower than the
  ladder's (VCG1 drop 0.558 V at ss_cold against 0.479 V), which takes the
  same amount from the cascode node at the current peak, where ss_cold is
  already short. The built cell holds ``vgd_peak_v`` under 3.9 V at ff_cold
  with the ladder as it was (3.44 V on the short sweep), so the ladder was kept
  and VDD - VCG2 still follows the supply (0.99 V at ff_cold).

On the drawn cell (``signoff run signoff/pa_driver.toml`` at commit 2529201,
the networks drawn and extracted) AM-PM reads 0.73 degrees at tt, 0.77 at
ss_hot, 2.62 at ss_cold and 2.54 at ff_cold, and the band edge at ss_hot 13.51
dBm. The short sweeps of the same networks gave 2.59 and 2.41 at ss_cold and
ff_cold, so they rank the variants within about 0.1 degree of the full bench.

At a 4 ps step ceiling (drive at ss_cold and ff_cold on an edited copy, against
the 8 ps run on the extraction before the band moved up 0.1 um for a TopMetal1
space, commit 2f6b00b) AM-PM moved from 2.617 to 2.611 degrees at ss_cold and
from 2.534 to 2.540 at ff_cold, against a tenth of their margins of 0.038 and
0.047. OP1dB moved by 0.01 dB, the drain peak by 0.01 V, the gate-drain peak by
0.012 V and ``cs_vds_min_v`` by 0.003 V. The present drive post script, run
again on both records, moves ``cs_headroom_p1db_v`` by 0.003 V at ss_cold and
0.004 V at ff_cold, and ``drain_peak_p1db_v`` by 0.01 V (6.42 V against the
12 V junction rating at ff_cold).

Drawn at 3.3 pF, the CG1 MIM left its top plate 1.595 um from the TopMetal1 of
the output bus, under the 1.64 um space (DRC TM1.b at both ends of the cell),
since the script had been checked at the ends of its size range only. The
network band now starts 0.1 um higher (commit 2529201), and DRC, LVS and the
layout fault pass.

The trough rule
~~~~~~~~~~~~~~~

The cascode node at P1dB at the 3.0 V corners should stay at or above the CS
saturation voltage plus 0.05 V, about 0.5 V (row cs_trough). It holds at
ss_hot and not at ss_cold. At ss_cold the drain bottoms near 0.6 V at P1dB even
with every CG gate held (0.49 V on the node with the earlier 33 ohm feeds to
VCG1, whose drop already sits near its 0.45 V floor there), and PSP's own
saturation voltage of the CS at that instant is 0.46 to 0.49 V. Every network
that flattens ff_cold takes 0.15 to 0.3 V more from the node at ss_cold. The
CS headroom against its own saturation voltage (``cs_headroom_p1db_v``) and its
share of the period in triode (``cs_triode_share_p1db``) are printed beside
``cs_vds_min_v``. A gate level that rises with the CG threshold at cold would
give the node its headroom back. More idle current at cold does too, and the
IBCS of OP1dB at the hot 3.0 V crossings raised the node at ss_cold to
0.47 V.

Crossings and the conventional cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings-drive`` ran drive at the two crossings that bound the trough
(commit 2529201). At ss_cold_3v6 AM-PM reads 2.17 degrees and the cascode node
0.38 V at P1dB. At ff_hot_3v0 AM-PM reads 3.43 degrees, over the limit, with
the node at 0.67 V. There the interstage lags by 1.07 degrees at P1dB, while it
leads at every sign-off corner, and the cell turns -2.36 degrees, so nothing
cancels. It stood in ``signoff/pending`` as a listed miss, with P1dB then
taken against the -20 dBm gain, until the change in OP1dB at the hot 3.0 V
crossings, after which ``signoff/crossings.toml`` reads 2.25 degrees there.

``make conventional`` (every CG gate on VCG1 through 33 ohm, drive at tt on the
schematics) reads 5.18 degrees split and 4.90 tied, with OP1dB 14.96 dBm,
against 1.54 and 2.76 degrees and 15.98 dBm for the built networks on the same
schematics. ``make conventional`` exits non-zero, as ``signoff sim`` does,
because that copy misses the ampm row.


OP1dB at the hot 3.0 V crossings
--------------------------------

drive, band and the model bench had taken P1dB 1 dB below the gain at their
first level, -20 dBm. At 0.85 GHz the chain's gain there already sits 0.15 to
0.4 dB below small signal, so OP1dB read 0.25 to 0.8 dB high. With -40 and
-35 dBm ahead of the sweep (commit 9ebf48f) the new crossings configuration
read 12.91 and 12.85 dBm at 0.85 GHz at tt_hot_3v0 and ff_hot_3v0, 12.77 and
12.71 dBm at 928 MHz, and AM-PM 3.01 degrees at ff_hot_3v6 (``signoff run
signoff/crossings.toml`` on that commit). At the signoff corners ss_hot still
met its 13 dBm, with 13.31 and 13.21 dBm.

Stage by stage
~~~~~~~~~~~~~~

drive at tt_hot_3v0 splits the 1 dB at P1dB into -0.49 dB in the interstage
and -0.51 dB in the cell. In the interstage the pre-driver's channel current
follows the source within 0.06 dB, and the tank's voltage against it falls
0.40 dB (``gain_predriver_load_p1db_db``). Taking the admittance of each
branch from the tank and gate phasors of that run (6.14 pF coupling), the
tank's conductance per side rises from 1.667 to 1.733 mS at P1dB, and all of
the rise is in the branch into the CS gate (0.288 to 0.363 mS), while its
capacitance stays within 0.03 pF. The CS gate's conductance comes through its
Cgd, about 0.29 pF, from the cascode node, which swings 1.47 times the gate
at 175 degrees at small signal and 1.38 times at 171 degrees at P1dB. The
growing lag adds the conductance. In the cell the CS channel current against
its gate falls 0.43 dB (``gain_channel_cs_p1db_db``) with the CS out of
triode, and the CG devices and the drain follow it.

The cell's compression tracks its idle current. The power cell idles at
13.95 mA at tt, 13.64 mA at ss_hot, 15.69 mA at tt_hot_3v0 and 18.31 mA at
ff_hot_3v0 (VDDPA current of the quiescent bench), because IBCS is a copy of
the beta multiplier's current, which goes as 1/(mu R^2): 140, 145, 165 and
191 uA at those four. ss_hot meets the row with the least current of the four
hot cases.

Attempts
~~~~~~~~

Each was run on a copy of the circuits of commit 9ebf48f with the extracted
cell, as a scratch bench through ``signoff sim``: CW at 0.85 GHz, 755 MHz and
928 MHz in one transient, split, 30 levels a sweep (-40, -35, -20, -17 and
-15 dBm, then 0.5 dB steps from -14 to -2 dBm), 50 ns a level at the 8 ps
step, with P1dB against the -40 dBm gain. The figures rank the copies. The
unmodified copy read 12.90 and 12.77 dBm (0.85 GHz and 928 MHz) at tt_hot_3v0
and 12.76 and 12.70 dBm at ff_hot_3v0.

.. list-table::
   :header-rows: 1

   * - Copy
     - tt_hot_3v0, 0.85 GHz / 928 MHz (dBm)
     - ff_hot_3v0, 0.85 GHz / 928 MHz (dBm)
     - AM-PM at ff_hot_3v0 (deg)
     - What else it cost
   * - IBCS 130 uA (13 mirror fingers)
     - 13.33 / 13.27
     - 12.98 / 12.81
     - 2.73
     - cell_gain 11.02 dB at ss_hot with 130 uA in its unit bench, under 11.1
   * - IBCS 120 uA
     - 13.87 / 13.91
     - 13.27 / 13.10
     - 2.41
     - sparam gain at ss_hot 18.04 dB
   * - IBCS 135 uA
     - 13.09 / 12.99
     - 12.89 / 12.73
     -
     -
   * - output balun secondary 9.3 nH instead of 8.4 (about 10% less drain load)
     - 13.19 / 13.03
     - 12.97 / 12.79
     - 2.66
     - cell_gain 10.61 dB at ss_hot
   * - 0.25 pF from each CS gate to the other side's cascode node
     - 12.73 / 11.88
     - 13.05 / 12.48
     - 4.28
     - interstage compression at ff_hot_3v0 0.13 dB less, but the tank lost
       its tuning and AM-PM 3.43 degrees at tt_hot_3v0
   * - VCG1 and VCG2 0.05 V higher (top ladder resistor 15.5 um)
     - 12.90 / 12.81
     - 12.80 / 12.68
     - 3.11
     -
   * - VCG1 and VCG2 0.05 V lower (18.5 um)
     - 12.90 / 12.71
     - 12.87 / 12.71
     - 2.89
     -
   * - IBCS with a Vth/R share (first cut of the built leg)
     - 13.70 / 13.70
     - 13.41 / 13.26
     - 2.25
     - sparam gain at ss_hot 18.36 dB

Less idle current is the lever, but IBCS at tt is the cell's design bias,
which its own unit bench holds at 140 uA, and below 135 uA cell_gain misses
its 11.1 dB. Less drain load costs cell_gain as much. The neutralising
capacitors answer the interstage's cause, but they take the Miller
capacitance that the tank's tuning and the chain's AM-PM balance rest on.
The VCG levels move the headroom between CS and CG without gain. At ss_cold,
on the same scratch bench, IBCS 160 uA raised ``cs_vds_min_v`` from 0.33 to
0.44 V and cut AM-PM from 2.27 to 1.34 degrees, and 120 uA did the reverse,
so the cold corners want more idle current, not less.

Two changes of the reference itself were tried on operating points alone.
Half of the beta multiplier's rppd as rsil (+3100 ppm/K) flattened the
temperature coefficient, but rsil's wider corner spread made IBCS 124 uA at
ss_hot and 174 uA at ff_hot_3v0. A degenerated IBCS mirror copies 1/(mu R^2)
as well, and moved nothing.

Built: IBCS keeps 140 uA at tt and takes a share that follows Vth/R. A wide
nmos diode in weak inversion takes 60 uA from the loop less what 22 kohm
draws at its 0.73 V, and three times its current is sunk from a 220 uA copy.
IBCS then reads 127 uA at ss_cold, 134 uA at ss_hot, 145 uA at tt_hot_3v0 and
159 uA at ff_hot_3v0. The first cut of the leg took 180 uA from pg directly,
and its gate load slowed the loop's start with the planted start-up fault so
much that tt started inside the bench's final window and voided the run. The
leg now takes a third of that from pg and gains three in its nmos mirror.

On the built circuit (``signoff run`` of signoff/pa_driver.toml and
signoff/crossings.toml at commit b5cf432) OP1dB is 13.41 dBm at 0.85 GHz and
13.27 dBm at 928 MHz at ff_hot_3v0, 13.70 and 13.71 dBm at tt_hot_3v0, and
13.97 and 13.88 dBm at ss_hot. AM-PM is 2.25 degrees at ff_hot_3v0, 2.15 at
ff_hot_3v6, 0.98 at tt_hot_3v0 and at most 1.64 at the four corners. The small-signal gain at
ss_hot's band edge fell from 18.71 to 18.36 dB, cell_gain did not move, and
``cs_vds_min_v`` at ss_cold rose from 0.33 V (the scratch bench with a plain
copy) to 0.47 V. ``ampm_gain_deg`` at ss_cold reads -0.48 degrees (-0.97 at
commit 2529201, with the -20 dBm reference). Both faults are still caught.
``make crossings-drive`` on the same circuit gives at least 14.20 dBm and at
most 1.44 degrees at the other six crossings (datasheet, Crossings).

At a 4 ps step ceiling (drive and band at ff_hot_3v0 on an edited copy of
commit b5cf432) OP1dB moved by under 0.005 dB at 0.85 GHz and 928 MHz, against
a tenth of the 0.27 dB margin, and AM-PM from 2.248 to 2.254 degrees, against
a tenth of 0.75.

