Design review
=============

The plan was reviewed twice before and during the first build, by reading the
requirements and the plan alone. Each finding below is a failing case worked by
hand, the change that answers it, and the bench or test that now shows it. A run
named here is a bench of ``signoff/pa_driver.toml`` unless stated otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 250 um CS at 7 mA gives about 35 mS, so the power cell reaches only
       about 11 dB into 100 ohm per side and S21 drops near 17 dB at the band
       edges.
     - serious
     - CS of 500 um at the same current, 6 pF coupling, and every stage gain
       given as a voltage gain between named nodes.
     - sparam prints ``pd_gain_*``, ``coupling_*`` and ``pc_gain_*`` at 755,
       850 and 928 MHz.
   * - 2
     - Sized on the fundamental alone, the cascode lets the CS drain fall to
       about 0.45 V at the 40 mA class-AB peak, so the CS enters triode and
       compresses early.
     - serious
     - Cascode sized on the 40 mA peak, CG1 plus CG2 twice the CS width, VCG
       levels set against the CS drain at the peak.
     - drive prints ``cs_vds_min_v`` and ``cs_vds_min_tied_v`` at P1dB.
   * - 3
     - Raising the drain load to recover band-edge gain costs P1dB, down to
       about 13 dBm at RFOUT at ss_hot.
     - serious
     - balun_out keeps a flat resistive 200 ohm, and the gain tilt is taken in
       the small-signal stages (tank centred between 837 and 865 MHz, input
       balun stagger-tuned).
     - band at every corner, and the unit bench ``balun_out_z``
       (``make unit UNIT=balun_out_z``) printing the differential drain
       impedance at 755, 850 and 928 MHz.
   * - 4
     - A symmetric circuit kicked only in the common mode never shows a
       differential oscillation, and coarse gear steps damp one that exists.
     - serious
     - The ringing bench kicks one drain and VDDPA from the settled bias, split
       and tied, with trapezoidal steps of 20 ps. A common-mode impedance check
       sits beside K and delta, and the on-chip decoupling is damped.
     - ringing at every corner, ``tests/test_ringing.py``, and sparam's
       ``cm_rmin_ohm``.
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
       zero-current ``.nodeset`` to copies of quiescent and drive, and both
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
       fail ``startup_bias``.
   * - 8
     - With 50 ns bias time constants, a 30 ns drive level is measured while
       the CG gate charge is still moving.
     - serious
     - Bias feeds cut to about 10 ns, 50 ns levels, and a settling figure from
       the last two groups of 4 periods of each level.
     - drive prints ``settle_db`` and ``settle_deg``, held by rows of the
       project's own. ``make drive-long`` ran drive at tt with 250 ns levels
       once, outside CI, and the README keeps its figures beside the 50 ns run
       (within 0.01 dB and 0.04 degree).
   * - 9
     - An 8 to 15 nH tank at 4 mA clips near 0.47 V on the power cell gate,
       about 11 dBm at RFOUT.
     - serious
     - Tank near 25 nH and 1.4 pF per side, 6 pF coupling, 10 mA pre-driver.
     - drive prints ``pd_imin_ma`` and ``cs_gate_swing_v`` at P1dB, and band
       the same at each edge.
   * - 10
     - The gain budget ignored ss_hot and the capacitor corners, landing S21
       near 18 dB.
     - serious
     - Gain table aims near 24 dB at tt, with the tank centred so that the
       capacitor corners move it to either side of the band.
     - the locked gain row at every corner, and sparam's stage gains.
   * - 11
     - At ff_cold the CG2 gate-drain voltage reaches about 4 V, and with EN
       low the CG gates fell to VSS under a 3.6 V drain.
     - minor
     - CG devices at L = 0.6 um, VCG taps follow VDD, and EN low holds them at
       VDD.
     - drive prints ``vds_*`` and ``vgd_*`` of every stacked device at P1dB and
       3 dB beyond, and startup prints ``vcg1_off_v`` and ``vcg2_off_v``.
   * - 12
     - Joining the two taps through their resistors leaves the tied gates
       0.15 V below VCG1.
     - minor
     - TIE is a changeover that feeds VCG2's resistor from the VCG1 tap.
     - sparam prints ``vcg_tie_error_mv``, held under 10 mV by a row of the
       project's own.
   * - 13
     - With 1.4 dB in the output balun and the larger pre-driver, PAE at P1dB
       is near 23%, not 25%.
     - minor
     - The estimate was corrected to 22 to 25%.
     - the pae stretch row.
   * - 14
     - A layout fault reruns its row on a fresh extraction, which the CPU
       budget left out.
     - minor
     - Added to the CPU table.
     - the recorded CPU time of a whole CI run. The layout fault, drawn
       since, is judged by LVS alone and took 8 s of the 111 CPU minutes of
       ``.ci/run`` on a clean clone of commit 3a73e42 (README, CPU time).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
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
       the project's row ``ringing_floor`` on ringing's ``ring_late_uv``.
   * - R2
     - With the ladder current mirrored from the constant-gm reference, the
       tap drops go as 1/(mobility x R) and vary almost 2:1 between ss_cold
       and ss_hot.
     - serious
     - The ladder sets its own current from VDD into a diode-connected nmos,
       with an EN switch in series, so the drops follow resistor ratios and
       VDD. The IBCG branch is gone from bias_ref and cg_bias.
     - the project's rows ``vcg1_drop``, ``vcg2_drop`` and ``vcg_split`` on
       sparam at every corner, and the comparison in the design notes.

Third review
------------

The third review read the plan's change after the first cut (the AM-PM budget,
supply rejection, the magnetics model and the order of work) against the
first cut's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The AM-PM budget gave 1.5 degrees to the interstage and 2 to the cell,
       3.5 in all before mismatch, and the split cell alone reached -6.5
       degrees at ff_cold, hidden by the interstage's rise.
     - serious
     - The chain is budgeted as a sum at each drive level (1 degree
       interstage, 1.5 cell, 0.5 reserve). The interstage got a pmos
       gate-capacitance compensation on a tracking bias, and the cell's
       levers (VCG gap, CG2 share, CS idle current, VCG1 level) were each
       tried at ff_cold.
     - drive prints ``ampm_interstage_deg``, ``ampm_predriver_deg``,
       ``ampm_coupling_deg``, ``ampm_cell_deg``, ``ampm_cell_cs_deg`` and
       ``ampm_cell_cg_deg``, split and tied, at every corner, and the design
       notes keep the lever table. The cell still misses its 1.5 degrees at
       ff_cold and the chain misses at ss_cold and ff_cold (pending list).
   * - 16
     - Coupled halves put the drains' common mode near 1.7 GHz against the
       per-drain capacitors, with 0.7 to 1.1 V of second harmonic per drain.
     - serious
     - The model couples the halves (0.5) and the other winding (0.65), the
       drain tuning moved across the drains, and a series LC trap at 1.7 GHz
       on each drain holds the common mode at 5 to 30 ohm over the second
       harmonic band. The pre-driver tank's common mode was checked too and is
       handled by the gate compensation.
     - drive prints ``h2_drp_p1db_v``, ``h2_drn_p1db_v`` and
       ``h2_tank_cm_p1db_v``; ``balun_out_z`` prints the common-mode
       impedance from 1.51 to 1.86 GHz; sparam's ``cm_rmin_ohm`` and the
       ringing bench rerun on the new model.
   * - 17
     - A replica under a copy of the cascode cannot reach the CS drain's
       voltage without an amplifier.
     - serious
     - No such replica. The reference and its mirrors are cascoded, the
       pre-driver gets a thick-oxide cascode on a supply-free gate bias, and
       IBPD loses a current that follows VDD, trimmed on the measured slope.
     - quiescent prints ``iq_supply_pct`` (the idle current at 90.5% and 100%
       of the corner's supply), held by the project's row ``iq_supply``, and
       startup at every corner.
   * - 18
     - Cancelling the interstage's rise adds gate capacitance and costs 0.4
       to 0.7 dB at the band edges, which only the pre-driver can buy back.
     - minor
     - The compensation cost more than estimated, 2.9 dB at ss_hot with a
       450 um pmos, because of its loss. The built 350 um device is paid for
       by a 150 um cascoded pre-driver pair at the same current and 3 kohm
       gate feeds, with gain to spare at ss_hot (19.4 dB).
     - sparam's ``gain_min_db`` and stage gains at every corner, and
       ``power_cell_cin`` (the CS gates' large-signal capacitance against
       swing).
   * - 19
     - The CPU budget seemed to leave out the extracted configuration.
     - minor (partly wrong)
     - The same configuration simulates the extracted cell in place of the
       schematic, so nothing is run twice. The extracted netlist's own cost
       is measured once the cell is drawn.
     - the README's CPU table. With the power cell drawn, drive at tt on the
       extracted cell took 732 CPU s against 646 on the schematic, once
       Magic's fingers are merged (39 against 13 CPU s for sparam unmerged),
       and the whole ``.ci/run`` on a clean clone of commit 3a73e42 took 111
       CPU minutes.
