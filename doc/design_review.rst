Design review
=============

The architecture was reviewed four times, each time by reading the
requirements and the architecture alone, with no simulation. Each finding
below is a failing case worked by hand, what was built to answer it, and the
bench, test or run that shows it on the present circuit, whose multi-finger RF
devices are written as one finger with ``m`` (Design notes, Per-finger
devices). A bench named here is one of ``signoff/pa_driver.toml`` unless stated
otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - As built
     - Covered by
   * - 1
     - A 250 um CS at 7 mA gives about 35 mS, so the power cell reaches only
       about 11 dB into 100 ohm per side and S21 drops near 17 dB at the band
       edges.
     - serious
     - A 639 um CS (90 fingers of 7.1 um) at about 7 mA a side, 6.1 pF
       coupling, and every stage gain given as a voltage gain between named
       nodes.
     - sparam prints ``pd_gain_*``, ``coupling_*`` and ``pc_gain_*`` at 755,
       850 and 928 MHz, and ``signoff/power_cell.toml`` holds the cell's own
       gain in its row cell_gain.
   * - 2
     - Sized on the fundamental alone, the cascode lets the CS drain fall to
       about 0.45 V at the 40 mA class-AB peak, so the CS enters triode and
       compresses early.
     - serious
     - First built as asked, with CG1 plus CG2 twice the CS width. Changed
       later to 1.5 times (CG1 and CG2 of 480 um each at L = 0.6 um), because
       the wider cascode cost the cell AM-PM (Design notes, Cascode width
       against AM-PM). The CS drain then sits closer to its saturation voltage
       at the peak, and the VCG taps (about VDD - 0.56 V and VDD - 0.86 V at
       tt) are set against it.
     - drive prints ``cs_vds_min_v`` and ``cs_vds_min_tied_v`` at P1dB,
       0.72 and 0.85 V at ss_hot and 0.49 and 0.74 V at ss_cold
       (``signoff run`` at commit c2faea3).
   * - 3
     - Raising the drain load to recover band-edge gain costs P1dB, down to
       about 13 dBm at RFOUT at ss_hot.
     - serious
     - balun_out keeps a flat resistive 200 ohm differential at the drains,
       and the gain tilt is taken in the small-signal stages (the pre-driver
       tank, and the input balun's secondary tuned a little below it).
     - band at every corner, and the unit bench ``balun_out_z``
       (``make unit UNIT=balun_out_z``) printing the differential drain
       impedance at 755, 850 and 928 MHz.
   * - 4
     - A symmetric circuit kicked only in the common mode never shows a
       differential oscillation, and coarse gear steps damp one that exists.
     - serious
     - The ringing bench kicks one drain with a 200 ps pulse and steps VDDPA
       by 10 mV from the settled bias, split and tied, with trapezoidal steps
       of 20 ps. A common-mode impedance check sits beside K and delta, and
       the on-chip decoupling is damped (5 ohm on VDD, 3 ohm on VDDPA).
     - ringing at every corner (rows undriven and ringing_floor),
       ``tests/test_ringing.py``, and sparam's ``cm_rmin_ohm`` (row
       cm_resistance).
   * - 5
     - A failed operating point can leave the beta multiplier at zero, so the
       quiescent row reads leakage and passes, and drive takes its reference
       gain on a rising bias.
     - serious
     - Every bench but startup starts from a ``.nodeset`` at the running point
       and an idle lead-in, and its post script voids the run when the idle
       current is under 10 mA or the reference current under half its design
       value.
     - ``tests/test_void_runs.py`` applies the start-up fault and a
       zero-current operating point to copies of quiescent and drive, and both
       runs must be voided.
   * - 6
     - With both RF returns on the VSS bond wire, the output current puts
       about 0.2 V in series with the input, so K falls near 0.9 and the gain
       ripples by several dB.
     - serious
     - RFIN_GND and RFOUT_GND are pins of their own, and every bench gives
       every supply and ground pin its own bond wire.
     - sparam prints ``k_min`` and ``gain_ripple_db``, and drive runs with the
       same wires.
   * - 7
     - With EN tied to VDD, a start-up that fires only on the EN edge leaves
       the loop at zero and no bench sees it.
     - serious
     - startup powers up with EN following VDD on a 1 us and a 1 ms ramp, then
       restarts from EN.
     - startup at every corner, and the planted start-up fault, which must
       fail startup_bias.
   * - 8
     - With 50 ns bias time constants, a 30 ns drive level is measured while
       the CG gate charge is still moving.
     - serious
     - First built as asked: 1 kohm behind each VCG capacitor, 1.5 kohm CS
       gate feeds, 50 ns levels and a settling figure from the last two groups
       of 4 periods of each level. Changed later: the CS gate feeds are
       3 kohm (about 22 ns against 7.5 pF), which halves their load on the
       pre-driver tank (Design notes, Gain after the compensation), and the VCG
       nodes settle in 20 to 35 ns (Design notes, Slow TIE changeover). A
       50 ns level is now about two time constants of the gate feed.
     - drive prints ``settle_db`` and ``settle_deg``, held by the rows
       drive_settling_gain and drive_settling_phase. ``make drive-long`` runs
       drive at tt with 250 ns levels outside CI,
       which at commit c2faea3 agrees with the 50 ns run within 0.01 dB of
       OP1dB and 0.09 degree of AM-PM split, and 0.23 degree tied.
   * - 9
     - An 8 to 15 nH tank at 4 mA clips near 0.47 V on the power cell gate,
       about 11 dBm at RFOUT.
     - serious
     - A cascoded CS pair at 5 mA a side under a 38 nH centre-tapped tank with
       0.12 pF trim and 1.9 kohm shunts, and 6.1 pF coupling.
     - drive prints ``pd_imin_ma`` and ``cs_gate_swing_v`` at P1dB, and band
       the same at each edge.
   * - 10
     - The gain budget ignored ss_hot and the capacitor corners, landing S21
       near 18 dB.
     - serious
     - The stages were sized for about 24 dB at tt, counting the losses at
       ss_hot and at the capacitor corners.
     - the gain row at every corner, and sparam's stage gains.
   * - 11
     - At ff_cold the CG2 gate-drain voltage reaches about 4 V, and with EN
       low the CG gates fell to VSS under a 3.6 V drain.
     - minor
     - CG devices at L = 0.6 um, VCG taps that follow VDD, and EN low holds
       both at VDD.
     - drive prints ``vds_*`` and ``vgd_*`` of every stacked device at P1dB and
       3 dB beyond, and startup prints ``vcg1_off_v`` and ``vcg2_off_v``.
   * - 12
     - Joining the two taps through their resistors leaves the tied gates
       0.15 V below VCG1.
     - minor
     - TIE is a changeover that feeds VCG2's resistor from the VCG1 tap.
     - sparam prints ``vcg_tie_error_mv``, held under 10 mV by the row
       tie_error.
   * - 13
     - With 1.4 dB in the output balun and the larger pre-driver, PAE at P1dB
       is near 23%, not 25%.
     - minor
     - No circuit change. The estimate was corrected to 22 to 25%.
     - the pae stretch row.
   * - 14
     - A layout fault reruns its row on a fresh extraction, which the CPU
       estimate left out.
     - minor
     - The layout fault, drawn since, is judged by LVS alone, so it reruns no
       bench.
     - the CPU time of a whole CI run, the layout fault 8 s
       of wall time, and the clean-clone ``.ci/run`` at commit 2ef2829
       131 CPU minutes and 20 minutes 21 seconds.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - As built
     - Covered by
   * - R1
     - Growth as late peak over early peak passes a slowly growing or small
       oscillation, because the early peak is the well-damped kick response.
       A 1 mV mode growing fourfold in 400 ns under a 10 mV kick reads 0.4,
       and a steady 4 mV oscillation present before the kick passes too.
     - serious
     - The early window opens 100 ns after the kick, when the damped response
       has died, and both windows are taken about the node's final mean.
       Oscillation above a 100 uV floor before the kick counts as growth of at
       least 1.
     - ``tests/test_ringing.py`` (the slow mode under a large kick, a steady
       oscillation, noise below the floor, bias drift before the kick), and
       the row ringing_floor on ringing's ``ring_late_uv``.
   * - R2
     - With the ladder current mirrored from the constant-gm reference, the
       tap drops go as 1/(mobility x R) and vary almost 2:1 between ss_cold
       and ss_hot.
     - serious
     - The ladder sets its own current from VDD into a diode-connected nmos,
       with an EN switch in series, so the drops follow resistor ratios and
       VDD.
     - the rows vcg1_drop, vcg2_drop and vcg_split on sparam at every corner,
       and the comparison in the design notes.

Third review
------------

The third review read the change after the first cut (the AM-PM budget,
supply rejection, the magnetics model and the order of work) against the
first cut's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - As built
     - Covered by
   * - 15
     - The AM-PM budget gave 1.5 degrees to the interstage and 2 to the cell,
       3.5 in all before mismatch, and the split cell alone reached -6.5
       degrees at ff_cold, hidden by the interstage's rise.
     - serious
     - The chain is budgeted as a sum at each drive level (1 degree
       interstage, 1.5 cell, 0.5 reserve). The interstage has a 350 um pmos
       gate-capacitance compensation on a tracking bias. The cell's levers were
       tried on short sweeps at a 25 ps step, which hid about 3 degrees at low
       drive, so those attempts are superseded (Design notes, Integration step
       and the measured phase). The cell's own AM-PM is the subject of the
       fourth review.
     - drive prints ``ampm_interstage_deg``, ``ampm_predriver_deg``,
       ``ampm_coupling_deg``, ``ampm_cell_deg``, ``ampm_cell_cs_deg`` and
       ``ampm_cell_cg_deg``, split and tied, at every corner. The ampm row is
       on the pending list, 3.62 degrees at ff_cold against 3, with 2.15 at tt, 1.16 at ss_hot and
       1.25 at ss_cold; the cell takes 4.74 degrees at ff_cold and the
       interstage 1.12 (``signoff run`` at commit c2faea3).
   * - 16
     - Coupled halves put the drains' common mode near 1.7 GHz against the
       per-drain capacitors, with 0.7 to 1.1 V of second harmonic per drain.
     - serious
     - The model couples the halves (0.5) and the other winding (0.65), the
       drain tuning sits across the drains, and a series LC trap at 1.7 GHz on
       each drain holds the common mode at 5 to 30 ohm over the second
       harmonic band. The pre-driver tank's common mode is handled by the gate
       compensation.
     - drive prints ``h2_drp_p1db_v``, ``h2_drn_p1db_v`` and
       ``h2_tank_cm_p1db_v``, ``balun_out_z`` prints the common-mode
       impedance from 1.51 to 1.86 GHz, and sparam's ``cm_rmin_ohm`` and the
       ringing bench run on the coupled model.
   * - 17
     - A replica under a copy of the cascode cannot reach the CS drain's
       voltage without an amplifier.
     - serious
     - No such replica. The reference and its mirrors are cascoded, the
       pre-driver has a thick-oxide cascode on a supply-free gate bias, and
       IBPD loses a current that follows VDD (an 8-finger sink, trimmed on the
       measured slope).
     - quiescent prints ``iq_supply_pct`` (the idle current at 90.5% and 100%
       of the corner's supply), held by the row iq_supply, and startup at
       every corner.
   * - 18
     - Cancelling the interstage's rise adds gate capacitance and costs 0.4
       to 0.7 dB at the band edges, which only the pre-driver can buy back.
     - minor
     - The compensation cost more than estimated, 2.9 dB at ss_hot with a
       450 um pmos. The built 350 um device is paid for by a 150 um cascoded
       pre-driver pair at the same current and 3 kohm gate feeds.
     - sparam's ``gain_min_db`` and stage gains at every corner,
       19.41 dB at 928 MHz at ss_hot (``signoff
       run`` at commit c2faea3),
       and ``power_cell_cin`` (the CS gates' large-signal capacitance against
       swing).
   * - 19
     - The CPU estimate seemed to leave out the extracted configuration.
     - minor (partly wrong)
     - The same configuration simulates the extracted cell in place of the
       schematic, so nothing is run twice. Magic's fingers are merged, which
       keeps the extracted chain near the schematic's cost.
     - the README's CPU table, drive at
       ff_cold 797 CPU seconds (commit c2faea3) and the clean-clone
       ``.ci/run`` at commit 2ef2829 131 CPU minutes.

Fourth review
-------------

The fourth review read the change that follows the drawn power cell: every
multi-finger RF device written per finger, and a finite RF ground on each CG
gate of its own, so that the gate follows part of its drain swing (the
swinging CG gates). Both are built, drawn and extracted. The figures below come
from ``signoff run signoff/pa_driver.toml`` at commit 2f6b00b unless they name
another run (Design notes, Swinging CG gates).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - At ss_cold the drain bottoms just as the class-AB current peaks, and the
       gate coupling (about a quarter of the swing) pulls the CG gate and the
       cascode node down by about 0.45 V. The CS then falls below its
       saturation voltage (about 0.47 V at the 45 mA peak) on every peak, so
       the interstage rises and OP1dB falls.
     - serious
     - Sized on the rule, which is met at ss_hot and not at ss_cold. Every
       network that flattened ff_cold took 0.15 to 0.3 V from the node at
       ss_cold, and the earlier cell with every gate held read 0.49 V there.
       CG1 got the firmest ground that the band-edge OP1dB at ss_hot allows
       (3.3 pF behind 45 ohm), CG2 a looser one (1.35 pF behind 70 ohm), and
       no drain MIM, since the CG's own Cgd already couples the gate. AM-PM
       was not bought with CS current. A gate level that rises with the CG
       threshold at cold is the next lever.
     - Row cs_trough on drive's ``cs_vds_min_v`` at ss_hot and ss_cold: 0.539
       V at ss_hot, 0.295 V at ss_cold (pending), with the CS 0.19 V below
       its own saturation voltage (``cs_headroom_p1db_v``). drive at the
       ss_cold_3v6 and ff_hot_3v0 crossings (``make crossings-drive``, Design
       notes, Swinging CG gates).
   * - 21
     - At the drain peak the CG is cut off and only its overlap and the drain
       MIM couple to the gate, about 0.08 of the swing, so the swinging gate
       does not relieve CG2's gate-drain voltage, which stays above the kit's
       3.3 V oxide rating at ff_cold. About 0.5 pF from the drain would be
       needed to reach 3.6 V, which breaks finding 20.
     - serious
     - A ladder that holds VDD - VCG2 within 31 mV from 3.0 to 3.6 V was
       built on a branch and run, and not kept. Its pmos threshold put both
       levels 50 to 80 mV lower at the 3.0 V corners, which ss_cold's trough
       cannot spare, while the built cell already holds the peak Vgd at 3.34 V
       at ff_cold with the ladder as it was (VDD - VCG2 still 0.99 V there).
       The datasheet states the peak against the 3.3 V rating and the drain
       peak against the 12 V junction rating.
     - Row vgd_peak on drive's ``vgd_peak_v`` at every corner (at most 3.9 V):
       3.34 V at ff_cold on CG2, 3.86 V 3 dB beyond P1dB.
   * - 22
     - With the swinging gates, OP1dB at ss_hot falls about 1.1 dB to near
       13.5 dBm, and the extra CS current that restores the cell's phase puts
       the worst quiescent sample near 28.8 mA. Pre-driver gain cannot buy
       OP1dB, which is set in the power cell.
     - serious
     - OP1dB at the band edges at ss_hot is 13.51 dBm, held inside the cell
       by the CG1 ground and 1 kohm across each trap inductor, and AM-PM took
       no CS current. The worst quiescent sample is 25.8 mA. The per-finger
       gain surplus was not spent on less pre-driver current: S21 at the
       worst band edge is 18.7 dB at ss_hot, under the 20 dB the plan kept,
       and 20% more pre-driver current moved the band edge by 0.02 dB only.
     - band at ss_hot (13.51 dBm at 928 MHz), quiescent with 20 samples (25.8
       mA worst), sparam's ``gain_min_db``, ``pd_imin_ma`` at every corner.
   * - 23
     - TIE moves only the DC fed to CG2's gate nodes, so with swinging gates
       the tied mode keeps all four gate networks and is no longer a
       conventional cascode. Feeds taken ahead of the changeover would let
       TIE move nothing while the tie error at the VCG2 pin still passed.
     - serious
     - Built: the feeds hang behind the changeover, the tie error is read on
       the four gate nodes, and ``make conventional`` runs the chain once as a
       conventional cascode (every CG gate on VCG1 through 33 ohm) outside CI,
       drawn beside the split and tied curves in the datasheet. Split loses to
       tied at ss_cold (2.62 against 1.64 degrees), so that part is not met.
     - drive's ``ampm_deg``, ``ampm_tied_deg`` and ``ampm_gain_deg`` (-0.97 at
       ss_cold to 0.88 at tt, stretch row pending), sparam's tie error on the
       gate nodes (0.0013 mV at worst).
   * - 24
     - Without the LVS-only cascode-node bus, each slice keeps its own
       cascode net and the merge joins fingers only within a slice (43
       instances in the cell instead of 13), which puts drive at ff_cold near
       1300 CPU seconds and CI near 170 CPU minutes.
     - serious
     - Built: the bus is gone, and a narrow Metal5 strap over the CS row,
       clear of the drain lines, keeps one cascode net a side, so the merged
       cell stays at 13 MOS devices, each one line with ``m``. The bus itself
       carried only about 25 fF, and removing it left 498 fF on each cascode
       node, most of it in the CG units' own interleaved strips.
     - drive at ff_cold took 797 CPU seconds on the drawn cell
       at commit c2faea3 (912 before the change), and the clean-clone
       ``.ci/run`` at commit 2ef2829 131 CPU minutes and 20 minutes 21
       seconds, inside 150 and 25. With the gate networks (17 passives in the
       cell against 9) the clean-clone ``.ci/run`` at commit c17d520 took 130
       CPU minutes and 20 minutes 25 seconds
   * - 25
     - A CG gate whose source sits on the capacitive cascode node presents a
       negative conductance (about -0.6 mS at 0.85 GHz and -5 mS at 6 GHz),
       which a 5 kohm feed cannot cancel, so each swinging gate node would
       fail a positive-real-part check.
     - minor
     - Built, with a twist. The series rppd alone did not hold the CG1 node
       positive. Its negative lobe near 3.1 GHz is the trap's 10 nH
       resonating with the drain's own capacitance, seen through the CG's
       Cgd, and went away with the traps removed. 1 kohm across each trap
       inductor damps it, and the CG1 ground sits behind 45 ohm and CG2's
       behind 70 ohm.
     - Rows gate_resistance and gate_resistance_tied on sparam's real part
       into each gate node, 0.1 to 6 GHz: at least 4.1 ohm (ff_cold). The
       ringing bench kicks cg1n and watches all four nodes, split and tied.
   * - 26
     - Besides the gate resistance, the kit's wrapper scales the bulk and
       well resistances and the gate fringe by ``ng``, so one 90-finger CS
       instance had 35 ohm at its gate, 282 ohm to its bulk and no fringe.
       The changes that the per-finger form brought on a copy (K below 1 near
       2.5 to 3 GHz at tt, more pre-driver gain, the cell's small-signal
       phase) belong to all three.
     - minor
     - Built: every multi-finger RF device is one finger with ``m`` and its
       drawn junctions per finger, in the schematics and in the merged
       extraction, which keeps ``pre_layout=1`` (Design notes, Per-finger
       devices). Told apart on scratch copies, the CG's gate and bulk
       resistances had each been damping a negative drain conductance above
       2 GHz, while the fringe was not part of the loop. A 33 ohm feed on each
       side's CG gates held K then (Design notes, Stability on the per-finger
       netlist), and each CG gate's own network holds it now.
     - sparam's ``k_min`` and ``k_min_6ghz`` at every corner in CI (at least
       162 at ff_cold at commit 2529201), and scratch copies of sparam's deck
       at tt and ff_cold on both forms at commit c2faea3, with the 33 ohm
       feeds, recorded outside CI (lowest K to 6 GHz 169 and 106 per finger,
       469 and 278 per instance). The per-instance form was not run again on
       the gate networks.
   * - 27
     - P1dB referred to the -20 dBm gain read high; tt and ff at 3.0 V, 85 C
       miss 13 dBm.
     - minor
     - Sweeps start at -40 dBm; IBCS follows Vth/R in part.
     - signoff/crossings.toml rows; ``make crossings-drive``.
