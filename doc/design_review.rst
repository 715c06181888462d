Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with a case that fails.
A second reading of the plan and the specification added R1 to R4.
The table gives the fix that was taken and the test or run that now covers each case.
"Open" means that the covering run exists but the row is not met yet, and "not built" means that
the part that carries the fix does not exist yet. Both stand in ``signoff/pending``. Every status
comes from the schematic run of ``signoff/hipsar.toml`` listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The sampling switches opened at the edge that ended a regeneration. Outputs 0.5 V apart
       kicked the top plates through the input pair's Cgd by 1 to 4 LSB with the sign of the input.
     - serious
     - The comparator is parked while sample is high (cl at 0 V, tail off the input pair), and the
       switches open from that state.
     - linearity (codes at +-0.5 and +-1.5 LSB about mid-scale, every corner), conversion_typical
     - conversion_typical met at tt (0.18 LSB); linearity open
   * - DR2
     - Both flip-flops took one strobe, so ff_level resolved on its own offset or gave decp one
       strobe late.
     - serious
     - ff_level follows the monotonic outputs of ff_sense and does not regenerate on its own.
     - recovery (errors, setup_margin_ps), every corner
     - met at tt, slow and fast (0 errors)
   * - DR3
     - A strobe at clk falling plus T/4 left 0.74 ns for both flip-flops at slow, less than the kit
       flip-flop's setup with a slow data edge.
     - serious
     - The strobe is clk falling plus t1, and decp must be valid 400 ps before the edge.
     - recovery.setup_margin_ps >= 400 ps, every corner
     - met at tt, slow and fast (823, 438 and 1070 ps)
   * - DR4
     - The strobe ended in the next track phase, and ff_sense's precharge kicked a tracking output
       by up to 1.1 mV input-referred, with the sign of the previous decision.
     - serious
     - The flip-flops precharge at clk rising plus t1, inside the reset that ends at t2, both taps
       from one delay line.
     - recovery errors after 128-LSB decisions, every corner
     - met at tt, slow and fast
   * - DR5
     - The trim current flowed in every phase, so its weight and temperature law changed in
       regeneration, and at end codes it took more than I_Lmin from one output.
     - serious
     - The trim current flows only while trk is high. I_L is set above I_Lmin plus the largest
       trim current. The step is sized from its measured weight.
     - offset with 20 samples at every corner; recovery at trim codes 0, 16 and 31
     - recovery met at codes 0, 16 and 31 at tt, slow and fast; offset open
   * - DR6
     - With two npn13G2 a side the latch gave 1.75 mV of offset, and its drift over temperature
       broke the 1.95 mV budget.
     - serious
     - Four or more repeated npn13G2 a side. The search applies half a step of known input, so
       its residual is half a step. The budget carries the drift of the offset and of the trim.
     - offset.after_trim_mv over 20 samples at tt, slow and fast, offset.before_trim_mv recorded
     - open: up to 5.9 mV after trim at tt
   * - DR7
     - Averaged over a square ripple, a symmetric offset response cancels, so an averaged figure
       does not bound the error.
     - serious
     - Decisions are binned by ripple level and the figure is the larger distance of either bin
       from the clean offset.
     - ripple.shift_mv over 5 samples at every corner
     - met at tt and fast (0.25 mV at most), no figure at slow (open)
   * - DR8
     - At cap bcs the full scale fell to about 0.98 V, so a 0 dBFS sine clipped and +-0.5 V inputs
       saturated.
     - serious
     - The model sine is -0.5 dBFS and the transistor sine -1 dBFS. DC inputs lie inside the
       smallest full scale (+-115.5 LSB at most).
     - linearity at fast; model.sndr_db
     - linearity 0.62 LSB at fast and 0.00 LSB at tt on the schematic (whole CI run); no figure
       at slow, where the core misses recovery (open)
   * - DR9
     - The SAR logic at 150 uW was below what the kit's flip-flops draw at 200 MHz.
     - minor
     - The logic is budgeted at 250 uW with the output and DAC-control registers clock-gated.
     - power.total_mw with the logic as kit cells
     - met, 0.58 mW at tt
   * - DR10
     - The comparator energy held only at 1.8 V, and the waveform generator's budget did not
       cover its switched nodes.
     - minor
     - The energy figure counts every supply into the comparator, the waveform generator and the
       trim DAC, and the phase logic runs on vddd.
     - recovery.energy_pj, every corner (stretch row)
     - unmet stretch row (1.52 to 2.13 pJ for the whole core)
   * - DR11
     - The first code appears one conversion after reset, so 0.8 us gave 15 codes instead of 16.
     - minor
     - The sine run lasts 0.87 us and prints its number of codes.
     - converter_sine.codes
     - fixed
   * - R1
     - Rows that the specification sets on extracted transistors (offset after trim, ripple,
       setup margin, VCE, energy, delay agreement) were judged only on the schematic, so a layout
       that couples vdda unevenly into the outputs would pass.
     - serious
     - The drawn core's configuration will carry these rows and run them on its extracted
       netlist, with the transistor delay for the model comparison taken from it.
     - hipsar_core configuration with the layout
     - open: all six leaf cells drawn, DRC and LVS clean; the extracted core gives 12 wrong
       decisions at every corner, so hipsar.toml extracts only the bias
   * - R2
     - No figure bounded the logic's clock-to-output delay inside the 0.8 ns in which the DAC must
       switch, nor the hold of decp after the edge.
     - serious
     - The logic's share is 0.3 ns from clk to up_p, up_n and sample, insertion included, and
       decp must hold 0.3 ns past the edge. The cosimulation uses these delays, and the flow will
       constrain them.
     - converter benches with the cosimulation delays; the flow's output constraints
     - not built (flow)
   * - R3
     - The only named linearity inputs were about mid-scale, where the critical decision comes
       before any DAC step, so a slow 64-unit group would pass.
     - serious
     - The twelve inputs include code centres 1.5 LSB either side of the 63/64 and 191/192
       transitions, at every corner.
     - linearity
     - fixed
   * - R4
     - The trim is searched at 1.25 V common mode, but the comparator's common mode rises to
       about 1.5 V by b0, which can add 0.5 mV of offset that no bench measured.
     - serious
     - The offset bench measures the trimmed offset at 1.25 V and at 1.5 V and reports the
       larger magnitude.
     - offset.after_trim_mv
     - fixed

Review of the first converter and of the revised plan
-----------------------------------------------------

The first whole converter was simulated block by block at single corners (RV1 to RV13), and the
revised plan was read against its own budgets (PR1 to PR5). Statuses name the run that gives them.
"Schematic" figures come from ``signoff sim signoff/hipsar.toml BENCH --corner X --schematic``
runs of the bench named, "CI" from the whole ``.ci/run`` listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RV1
     - At slow, track started at 3.06 ns and regeneration at 3.36 ns, so no decision was valid at
       the edge (18 errors, 0 ps).
     - serious
     - Cascoded clock shifters, strobe from rgn, cl pulled down by the set pulse, a dump switch that
       keeps the tail current flowing while parked.
     - recovery at every corner
     - met in the CI run with the comparator and bias extracted (0 errors; 904, 535 and 968 ps at
       tt, slow and fast); fails at both crossings (doc/crossings.rst); the 550 ps
       design margin at slow is not reached, and track starts about 1.7 ns after clk there
   * - RV2
     - The third waveform generator left b7 stale after park.
     - serious
     - The edge that ends park gives a set pulse, and the strobe is held low while parked.
     - recovery, with park released 0.3 and 0.6 ns after an edge and a first decision of the other
       sign; converter_sine
     - met in the CI run (recovery at every corner); converter_sine 0.47 LSB at tt
   * - RV3
     - V_tr settled with a 35 ns time constant and nbias moved by 9 mV.
     - serious
     - Free-running cl phases through park, a dump switch for the tail, a 5 kOhm bias filter.
     - recovery.vtr_settle_ns, nbias_settle_ns, vtr_park_step_mv; offset
     - settling within 10 periods at every corner (20 to 50 ns, CI run); the V_tr step across
       park is 0.34 to 0.79 mV, above the 0.1 mV asked. It was not what moved the first decision
       after park: the latch's keep-alive was, and it now stops while parked (design notes)
   * - RV4
     - The trim DAC stepped 1.5 mV at the mid-code carry and 0.5 mV after it.
     - serious
     - Units steered to a dummy node outside track, steering switches in proportion to the group;
       the search takes a majority of settled decisions and checks the neighbouring code.
     - ``make trim-steps`` (20 samples at tt); tests/test_trim.py
     - open: steps 0.555 to 1.04 mV on the 18 samples that ran (limit 0.5 to 0.9 mV), two samples
       stopped on an ngspice time-step failure; on the nominal die every step lies within 0.94 to
       1.09 of the mean at tt, slow and fast (trim_dac bench, rows trim_step_low and
       trim_step_high, CI run)
   * - RV5
     - The offset moved by up to 1.25 mV between 1.25 and 1.5 V common mode.
     - serious
     - The offset bench reads the trimmed offset at both common modes and reports the larger.
     - offset
     - open: in the CI run the trimmed offset is met at tt (1.30 mV) and misses at slow and fast
       (2.84 and 3.38 mV), on the temperature drift from the trim conditions and the first
       decision after park at 85 C; the common-mode line of 0.25 mV is not met on every sample
       (settled offsets up to 1.12, 1.33 and 1.49 mV apart between 1.25 and 1.5 V at tt, slow
       and fast)
   * - RV6
     - The recovery bench drove the core from 100 Ohm with no capacitance.
     - serious
     - The bench samples each conversion's first level onto a floating 0.77 pF top plate.
     - recovery
     - fixed
   * - RV7
     - The setup margin took the first crossing, and the trim-bus fault was caught as an offset.
     - serious
     - Last crossing with the loser below threshold; trip points at codes 0, 31 and 16, the last on
       a staircase centred on the end codes' mean, which finds the mid-code trip only where the
       trim bus enters the DAC in its own order (own row trim_mid_code). The planted trim fault
       now swaps two unit groups inside the DAC and is caught by the short trim_dac bench.
     - recovery (row trim_mid_code); trim_dac (rows trim_step_low and trim_step_high, fault
       trim_units_swapped)
     - fixed (trips_found 3; with the bus reversed it read 2 in an earlier run; the swapped units
       read a step of -15 mean steps)
   * - RV8
     - The offset before trim was read on a staircase ending at 7.5 mV; unresolved levels counted
       as decisions.
     - serious
     - A range of +-12 mV, and unresolved levels counted and printed as errors.
     - offset.before_trim_mv, offset.unresolved_decisions
     - fixed
   * - RV9
     - Three gates between decp and the D pin, and a 0.3 ns clock-to-output budget that no tree
       could meet.
     - serious
     - One kit mux2 between decp and each D pin, after an inverter for up_p; a 0.6 ns clock-to-output budget with the
       tree; converter benches use the logic delay of their corner (tt 0.35, slow 0.6, fast
       0.25 ns at the pins).
     - flow setup slack (``signoff sim signoff/hipsar.toml flow``); tests/test_logic.py
       (cosimulation delay at each corner); linearity at slow
     - met: setup slack 0.017 ns at slow and 0.350 ns at fast; cosimulation delays met; linearity
       at slow open
   * - RV10
     - A clock-gated data register with 0.03 ns of hold slack and !rst_n in the gate's enable.
     - serious
     - An enable mux on the free clock; the bench drives rst_n from unknown to low at time zero.
     - logic bench and reset test (``signoff sim signoff/hipsar.toml logic``); flow hold slack
     - met: 0 failed checks and 0 unknown outputs on the RTL and the gate netlist; hold slack
       0.213 ns at fast
   * - RV11
     - Parked outputs 20 to 50 mV apart when the switches opened.
     - minor
     - Park takes the tail off the input pair and the latch (dump switch), cl keeps switching.
     - linearity at +-0.5 LSB about mid-scale; recovery after park
     - met: recovery, and linearity 0.84, 0.57 and 0.69 LSB at tt, slow and fast (CI run)
   * - RV12
     - Bias drawn from ground, and contending shifters took 0.62 pJ.
     - minor
     - Bias from vdda, and the comparator, waveform generator and trim DAC on their own supply pins.
     - recovery.energy_pj (row scope) beside energy_core_pj
     - bias and scope fixed; 2.5 to 3.5 pJ in the CI run (stretch row, 0.6 pJ), the shifters are
       still cross-coupled and the comparator's tail is now 48 uA
   * - RV13
     - The whole CI took 72 minutes on 8 cores.
     - serious
     - Icarus logic checks, one ngspice session a search, shorter decks.
     - CI wall and CPU minutes in the README
     - open: 43 minutes and 254 CPU minutes in the last whole CI run (38 and 218 before); the long
       converter runs start last, in the order of the locked rows
   * - RV14
     - Unresolved decisions left decp equal to decn; up_p from decn put codes 6.8 LSB off at fast.
     - serious
     - Every side and code bit follow decp.
     - logic bench; unresolved row
     - met: 0 failures; 0.796 LSB
   * - RV15
     - The documents blamed the drawn core's failure on the waveform generator alone and called
       offset at tt and ripple met, which fail with the drawn flip-flops and trim DAC.
     - minor
     - README and pending say so.
     - extracted-core row
     - open
   * - PR1
     - The converter benches alone cost about 195 CPU minutes.
     - serious
     - The converter runs twice as fast by iterations (1.79 times by CPU time), sessions for the
       searches, parallel input sessions, a 215 ns power deck.
     - CI wall and CPU minutes in the README
     - converter_sine 10 to 16 CPU minutes with xtrtol 7 (was 30), power 10 (was 28); whole CI
       open (RV13)
   * - PR2
     - With cl idle in park, the replica error returned on b7.
     - serious
     - cl keeps switching through park; the offset and ripple benches read the first decision after
       park.
     - recovery settling figures; offset
     - as RV3
   * - PR3
     - The offset lines summed to 2.14 mV at the lowest track gain.
     - serious
     - Track gain 1.6 to 1.8, a 0.7 mV step within 0.5 to 0.9 mV, a 0.25 mV common-mode line.
     - offset over 20 samples at every corner; trim step sweep
     - open: offset 1.30, 2.84 and 3.38 mV at tt, slow and fast (CI run); steps open (RV4)
   * - PR4
     - The wavegen line contradicted the energy split, and the figure counted the flip-flops.
     - minor
     - The figure counts the row's scope through separate supply pins.
     - recovery.energy_pj
     - scope fixed; figure unmet (RV12)
   * - PR5
     - The stock flow buffers every port: clk to up_p 0.62 to 0.69 ns derated, decp to D 0.71 ns.
     - serious
     - Unbuffered ports (DONT_BUFFER_PORTS = 1), with the DAC switch's input as output load and
       ff_level's output inverter as input driver.
     - flow setup and hold slack (``signoff sim signoff/hipsar.toml flow``)
     - met: setup 0.017 ns, hold 0.213 ns, worst of slow and fast; 0 route violations
