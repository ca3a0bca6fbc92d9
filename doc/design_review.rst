=============
Design review
=============

1 Review
========

The plan for pocsteer (pocsteer architecture) and the locked specification
table were put to independent reviews before any design work. Each review
looked for one kind of failure across the whole design (ordinary operation,
limits and mode changes, or budgets), and one more read the same material
with no set kind. Concrete cases were worked with hand calculation and
single-device simulations on the kit's models, and only faults shown by a
failing case were reported. Every finding was fixed in the plan, and no limit
of the specification was eased.

A second review later read the plan. Its two cases were found by
reading only, and nothing was simulated for them. Both hold against the plan
and both concern parts that are not built yet, so each fix is a rule for its
part, and the case stays on the pending list until that part exists.

A serious finding would have failed the block, a binding row, a check or CI.
A minor finding would have failed nothing binding. Section numbers in the
tables refer to the pocsteer architecture. The covering test or run arrives
with a step of the order of work (pocsteer architecture, section 9), listed
below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Parts
   * - 1
     - Package, CI and the prims configuration, with the unit array cs31 and
       its guard ring, the guard-ring primitive and the switch pair sw1
   * - 2
     - Cascode mirror, rppd loads, dac5 logic cells
   * - 3
     - dac5 schematic, static and counter benches, measurement library
   * - 4
     - dac5 layout, signed off on the extracted netlist, with its faults
   * - 5
     - Powerup and sine benches, crossing study, long Monte Carlo
   * - 6
     - Symbol, LEF, Verilog-A model, datasheet
   * - 7
     - LDO schematic and benches

2 Findings
==========

The findings of the first review are listed below, serious ones first. A row
marked not built yet has no covering test or run until its step lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - R1
     - At power-up with VDDH and IBIAS present and VDDL at 0 V, the replica
       switch gated by VDDL is off, so IBIAS charges the reference node and
       VBN to 7.7 V to 21 V and overstresses every unit gate, unseen by the
       stress figure.
     - serious
     - The replica gate is driven from a 1.2 V level made from IBIAS in the
       VDDH domain, the stress figures read all terminals of all devices of
       their kind from the simulated netlist, and hv_stress and
       hv_stress_powerup (3.6 V) are binding rows (2.5, 5.3).
     - Powerup bench rows lv_stress_powerup and hv_stress_powerup at all
       corners, and the stress measurement test in which a missing device
       kind fails
     - Not built yet, steps 5 and 3
   * - R2
     - On the 1 LSB carry the settling interval began where the output left
       the old code's 0.5 LSB band, which is also where it enters the new
       one, so settle_ps read 0 ps and a step 277 ps late with tau = 400 ps
       passed.
     - serious
     - The interval begins at the output's first 0.1 LSB move after the
       sampling CLK edge, and the stretch row latency (clk_to_settle_ps)
       holds the stricter reading (2.8).
     - settle_ps measurement tests with first-order steps of S = 1 and
       S = 10 (test_first_order_settling), and a 1 LSB step with
       tau = 430 ps that exceeds the settling row's limit
       (test_slow_settling_breaks_the_limit)
     - 3
   * - R3
     - A centroid rule that spreads each group over both halves of all rows
       and columns cannot place the one-unit group, nor an eight-unit group
       on a 4 x 8 core, so the generator would refuse cs31 and dac5.
     - serious
     - Groups of two or more are placed in point-symmetric pairs, the
       one-unit group pairs with the spare dummy nearest the centre, and only
       an even group that cannot be paired is refused (3.1).
     - Placement tests of the groupings (16, 8, 4, 2, 1) and
       (8, 8, 8, 4, 2, 1), which must build, and the cs31 sign-off in the
       prims configuration
     - 1
   * - R4
     - The msb_seven_units patch regrouped the 31 units as
       (7, 8, 8, 4, 2, 1), which adds up to 30, so the generator refuses it
       and the fault stops at the build.
     - serious
     - The patch builds a 30-unit array with that grouping through the
       validated calls, so DNL(8) is -1 LSB, full scale is 3.10 mA and only
       the DNL rows fail (5.5).
     - dac5 fault msb_seven_units in sign-off
     - Not built yet, step 4
   * - R5
     - The Verilog-A model drove each output with code x LSB, so both legs
       carried the same current or OUTP fell with the code, and codes missed
       the transistor view by up to 15.5 LSB.
     - serious
     - OUTP sinks (31 - code) x LSB and OUTN sinks code x LSB from VTT
       through their loads, so OUTP rises with the code as in the transistor
       view (2.2, 6).
     - Code-by-code comparison of the model with the extracted view, and a
       test with the model's sense reversed that must fail
     - Not built yet, step 6
   * - R6
     - A 24 um x 1 um unit spreads by about 1.0 % over 200 seeds and by
       0.88 % to 1.19 % over blocks of 40, so unit_mismatch (at most 1 %)
       passes or fails with the seeds.
     - serious
     - The unit is 48 um x 2 um, about 0.5 %, at the same W/L and headroom,
       and the unit bench biases it from an ideal gate voltage (2.7).
     - prims sign-off row unit_mismatch, 40 samples, with the
       48 um x 2 um unit, and the 200-sample unit run of the primitives
       datasheet (section 6)
     - 1
   * - R7
     - The headroom table left out body effect. At mos_ss an idle switch
       drain reaches 1.57 V with VCAS = 2.0 V, and a diode-stack VCAS spreads
       from 1.77 V to 2.23 V, so lv_stress or the on switch's headroom fails.
     - serious
     - Headroom is derived with body effect, VCAS comes from a replica of the
       output branch, and a 5 uA keep-alive current on each cascode source
       holds the idle drain near VCAS - 0.75 V (2.5, 2.6).
     - Counter bench row lv_stress at all corners, and the crossing study
     - Not built yet, steps 3 and 5
   * - R8
     - The planned CI took over 100 minutes against 60, because the powerup
       bench ran over 2,000 clock cycles through a 1 us ramp and the fault
       line left out five rebuilds with their DRC and LVS.
     - serious
     - Clock and data are held while VDDL is 0, the ramps take 100 ns with 32
       cycles after them, the fault line is 10 minutes, and the dac5 lines
       are measured again on the first extracted netlist (5.8).
     - CI run time, printed by CI from the first landing
     - 1 (the dac5 lines are estimates until step 4)
   * - R9
     - The LDO amplifier drove the pass gate directly, with poles near
       0.27 MHz and between 1 MHz and 8 MHz and 3 to 23 degrees of phase
       margin, too slow for the 1 ns load step within 60 mV of droop.
     - serious
     - A low-impedance stage drives the pass gate so that the output pole is
       dominant, the compensation is named, the decoupling is sized from the
       droop budget, and the loadstep bench drives the rows' loads (7).
     - LDO stretch rows (vout, load_step, quiescent and the others), printed
       in CI
     - Not built yet, step 7
   * - M1
     - glitch_pvs placed the ideal step at the CLK edge, so a clean step
       100 ps late read 1.03 pV s against the 1.0 pV s limit.
     - minor
     - The ideal step is placed at the output's 50 % crossing (5.3).
     - glitch_pvs measurement test with a triangle of known area on a
       delayed step (test_glitch_reads_the_triangle)
     - 3
   * - M2
     - ifs_ma defined as the largest deviation from 3.2 mA fails the 2.88 mA
       minimum when printed as it stands.
     - minor
     - ifs_ma is the VTT current at the code farthest from 3.2 mA, and
       ifs_ma and clk_to_out_ps each gain a second source (5.3, 5.4).
     - ifs_ma against ngspice's meas avg of the VTT current over the same
       windows (test_ifs_against_ngspice_meas), and the clk_to_out_ps test
       with a delayed synthetic step (test_clk_to_out_at_the_midpoint)
     - 3
   * - M3
     - ``signoff sim`` empties build/signoff/NAME, so a design look or a long
       Monte Carlo would wipe the sign-off report that the datasheet reads.
     - minor
     - ``make signoff CORNER=...`` writes to build/look/ and ``make mc`` to
       build/mc/ (8).
     - A design look and a ``make mc`` run that must leave the sign-off
       report in place. The design look is tested
       (test_design_look_leaves_the_signoff_report). ``make mc`` is not
       built yet.
     - 3 (design look); 5 (``make mc``)
   * - M4
     - While dac5 has no layout its rows are items named ROW/schematic, which
       a pending row dac5:spec:ROW does not cover.
     - minor
     - A pending row for such an item is written dac5:spec:ROW/schematic,
       which the lock allows (5.6).
     - The dac5 sign-off on the schematic, in which every ROW/schematic item
       that the static and counter benches feed is met, so no such pending
       row is needed, and each ROW item stays open on dac5:spec:ROW for the
       extracted netlist (dac5 datasheet, section 5)
     - 3

3 Cases from the second review
==============================

The second review reported two cases (S1, S2). The bias plan was changed to
fix S1, and the changed sections were given to one more independent review,
which worked DC simulations of single devices at the three corners and
reported two more serious faults (B1, B2). All four are serious and are listed
below. Each rule is applied when its part is built (the bias cell in step 2,
dac5 in steps 3 and 4, the powerup bench in step 5), and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - S1
     - Second review, case 1 (2.5, 2.6). A mirrored feed into the VCAS
       replica leaves VCAS set by the mismatch of two current sources, so a
       feed 1 % above the unit's 103 uA (1 uA into about 5 uS) lifts VCAS by
       0.2 V and the idle switch drain from 1.50 V to about 1.65 V, a 2 %
       excess exceeds the limit, and a shortfall starves the units.
     - serious
     - The replica cascode's source is held at the replica common-source node
       plus a drop of about 0.2 V by an amplifier driving a sink, and one
       source feeds it. The new binding rows full_scale_mismatch and
       lv_stress_mismatch hold both figures over the 40-run Monte Carlo.
     - The bias cell dac5_bias holds the replica cascode's source at the
       replica common-source node plus an rppd drop with an amplifier and a
       sink, fed by one source (dac5 own cells, section 1.2). Its bias bench
       on the extracted cell holds bias_unit_error, bias_on_vds,
       bias_idle_drain and bias_vcas_pm at every corner, and
       bias_unit_error_mismatch and bias_idle_drain_mismatch over 40
       samples (dac5 own cells, section 5). The dac5 rows
       full_scale_mismatch and lv_stress_mismatch stay open on their pending
       rows until dac5 exists.
     - 2 (bias cell); 3 and 4 (dac5 rows)
   * - S2
     - Second review, case 2 (5.2, 2.5). VDDL ramps straight after the
       100 ns VDDH and IBIAS ramp, when IBIAS has put about 10 pC into some
       13 pF of unit gates and VBN is still below about 1 V, so a replica
       gated by VDDL turns on before the node reaches 1.65 V and both stress
       rows pass, while in use a 10 us LDO ramp lets the node charge fully.
     - serious
     - After the VDDH ramp the bench holds VDDL at 0 until IBIAS, VBN, VCAS
       and the switch drains have settled, and the new binding row
       powerup_settled fails a bench that has not waited.
     - Powerup bench rows lv_stress_powerup, hv_stress_powerup and
       powerup_settled at every corner, held open by their pending rows
     - Not built yet, step 5
   * - B1
     - Review of the changed bias plan (2.5). The amplifier's inputs sit at
       0.61 V to 0.87 V, which an sg13_hv_nmos pair cannot take, and an
       sg13_lv amplifier is dead while VDDL is 0. The feed then charges VCAS
       to near VDDH, and idle switch drains reach 1.92 V at mos_ss to 2.68 V
       at mos_ff.
     - serious
     - The amplifier has an sg13_hv_pmos input pair, runs from VDDH and is
       biased from IBIAS. The VCAS replica switch is gated by VDDL, so VCAS
       sits at 1.3 V to 1.5 V while VDDL is 0. The feed is about 1.25 times
       the replica unit current.
     - The bias cell's amplifier has an sg13_hv_pmos input pair and runs
       from VDDH on currents mirrored from IBIAS (dac5 own cells, section
       1.2). Its bias_powerup bench holds VDDL at 0 for 4 us after the VDDH
       ramp: VCAS sits at 1.18 V to 1.50 V there, and the rows
       bias_powerup_lv_stress and bias_vcas_overshoot hold at every corner
       (dac5 own cells, section 5). The dac5 rows lv_stress_powerup and
       powerup_settled stay open on their pending rows until dac5 exists.
     - 2 (bias cell); 5 (dac5 rows)
   * - B2
     - Review of the changed bias plan (5.3). settled_mv as drift over the
       last 50 ns read 0 mV for a bench that raised VDDL together with VDDH,
       and passed a node with a 10 us time constant 190 mV from its final
       value.
     - serious
     - settled_mv is the largest distance of IBIAS, VBN, VCAS and the switch
       drains, at the end of the hold, from the DC operating point of the
       same netlist with VDDL at 0.
     - Row powerup_settled, and a measurement test with a bench that raises
       VDDL early
     - Not built yet, steps 3 and 5

4 Review of the layout step
===========================

Before the layout step (step 4), the floorplan, the CI budget and the faults
of that step were put to one more independent review, which measured the
built cs31seg and rl50 layouts and worked the budgets by hand (Design review
of the plan, section 5). Its findings on the array's outline (L2) and on the
enclosure check (L3) are listed below. L3 is serious, since it would have
failed a check, and L2 is minor.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - L2
     - The first CI budget took fewer fingers as a lever. A unit of two
       24 um fingers turns the 216 um x 65 um array into about
       120 um x 173 um, so half of the switch row under the 227 um logic
       has no segment bus beneath it and two common-source wires grow by
       50 um to 100 um.
     - minor
     - The array keeps its signed-off fingering and outline, which the
       floorplan rests on (2.10), and the budget is closed by the other
       levers (5.8).
     - The array instance in dac5's layout has the outline of cs31seg
       drawn alone, 215.8 um x 64.8 um
       (test_array_keeps_its_signed_off_outline), and the drawn block
       passes DRC and LVS (dac5 datasheet, section 1.7)
     - 4
   * - L3
     - Review of the layout step (3.5). dac5's loads stand in a ptap ring,
       so ``make enclosure BLOCK=dac5`` checks a cell with rppd bodies and
       no transistor. A check that takes only Activ under GatPoly as devices
       finds none in it and fails every clean build, so a build with the
       ring_removed fault planted cannot be told from a clean one.
     - serious
     - A cell with no transistor has its resistor bodies checked as its
       devices: a closed ring of the required kind must enclose them, with
       no gap, at no less than the ring spacing. Magic draws no GatPoly
       under the PolyRes marker (128/0) of an rppd body, so a body is the
       area under that marker. A cell with a transistor is checked on its
       device Activ alone, as before, and a cell with neither fails.
     - Enclosure tests on rl50 as the loads generator draws it: in its own
       ptap ring it passes, without a ring it fails, and with a ring drawn
       1.000 um and 0.995 um from its bodies against its 1.0 um spacing it
       passes and fails (test_loads_in_their_ptap_ring_pass,
       test_loads_with_ring_removed_fail, test_loads_ring_at_spacing_passes,
       test_loads_ring_just_inside_spacing_fails). ``make enclosure
       BLOCK=dac5`` lists dac5_loads among the ringed cells and passes it
       with a space of 1.200 um. The dac5 fault ring_removed, which removes
       the unit array's ring, is caught on dac5's own array, which the
       check reads from the block's GDS (``signoff run signoff/dac5.toml
       --only faults`` at ecd5842).
     - 4

5 Points found sound
====================

The reviews also worked through points of the plan that they found sound
(Design review of the plan, section 3). Those that a step of this project
measures again are listed below with the run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Point
     - Covered by
     - Step
   * - The rppd load stays within 40 ohm to 60 ohm over the corners
     - Load bench on the extracted rl50 and row load_resistance at all
       three corners in the prims sign-off: 46.167 ohm at mos_ff to
       54.356 ohm at mos_ss (Primitives, section 8.2)
     - 2
