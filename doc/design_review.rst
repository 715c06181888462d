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
     - not built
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
