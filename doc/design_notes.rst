Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was taken.
Figures are from the schematic unless stated. Each comes from a ``signoff sim`` run of the bench
that measures it (recovery, offset, ripple, converter_sine, linearity or power) at the corner
given, or from the whole CI run where the note says so.

Level shifter
-------------

- With 0.5 um cross-coupled pMOS the shifter's out rose in 0.71 ns at slow, because the rising
  side waits for the falling side and then charges through a weak pMOS. The pMOS went to 1 um and
  the pull-downs to 4 um (0.68 ns), and every user builds its fast path from the falling edge of
  outb (0.22 ns at slow).

DAC and sampling switches
-------------------------

- A NOR-based non-overlap with series hv pMOS switched the 64 group in 0.88 ns at slow. One
  inverter from outb now drives the vrefp gate, and the vrefn gate is pulled down from ctl.
- The kit buffer slowed on 50 fF of hv gates, and hv nMOS gated from vddd give only 24 uA/um at
  slow, so the delay stayed near 0.9 ns. A two-stage lv buffer on vddd inside the switch and a
  pull-down in parallel with the shifter's own brought it to 0.72 ns from the logic's buffer input.
  The 0.5 ns share of the switch is still missed by about 0.2 ns; settling at 2.3 ns is 0.003 LSB.
- The rising edge made before it broke, by 60 to 140 ps. The vrefn gate is now pulled down from
  the buffered ctl with larger minimum widths, which leaves a 40 to 130 ps gap at slow.
- In period 0 the bottom plates fell 3.9 ns after ctl at slow, because the shifter's 1 um pull-up
  charged the large vrefp driver gate. An outb pull-up in series with the shifter's out clears it
  in 2.5 ns, inside the two sampling periods.
- Two overlapping instances in a drafted schematic merged nets and shorted vddd. The instances
  were moved apart and the netlist checked.
- With its well at vdda, a 10 um sampling pMOS had 31 kOhm at 1.0 V at slow. Its well now follows
  the input while sampling and returns to vdda while holding, and a 48 um device gives 673 Ohm.
- A time constant read on the top plate came out as 0.011 ns at fast, because the top overshoots
  while the other groups recover. It is read on the switched group's bottom plate.
- .meas results in the netlist part are not visible to .control arithmetic, and DC sweep vectors
  are lost after reset. Every measure is in .control and echoed right after its analysis.

Comparator core
---------------

- Loads of 12 um by 0.45 um sat near saturation in track, with a small-signal load of about
  22 kOhm and a 1 ns time constant, so the gain was set by timing. They went to 4 um by 0.45 um
  with V_tr set lower.
- Loads of 3 um by 0.6 um reset too slowly (about 0.3 ns), and the half-LSB decision after an
  overdrive came out wrong. The wider load fixed it.
- With V_reg near the load threshold (I_L close to zero) both outputs collapsed in regeneration.
  The V_reg replica now sets I_L to about half the tail current.
- The level shifter's slow rising edge (about 1 ns loaded) made trk and the reset late. The clk
  edges now reach vdda as pulses through two shifters that set and reset trk and rgn, with a weak
  keeper.
- A NAND latch on vdda took about 0.4 ns an edge with loaded hv gates and was replaced by direct
  pulse drivers.
- With its body on vdda, the pMOS of the V_reg switch could not pass V_reg, and cl stayed near
  V_tr in regeneration. The switches are transmission gates with the pMOS body on their own level.
- The reset pull-down overlapped the V_reg switch and pulled V_reg from 0.95 to 0.78 V. The
  pull-down now waits for the switch's gate through a series device.
- The starved delay line gave slow ramps and charge bursts into lv gates. It is starved on the
  nMOS side only, with small devices, which still leaves about 42 uA of crowbar current on vddd.
- At code 0 with trk low the trim DAC's buses floated and there was no operating point. A trkb
  nMOS holds them at 0 V.
- The first trim step was 0.93 mV. The unit length went from 2 to 2.4 um (0.86 mV at tt).
- ff_sense with a 20 to 60 uA tail took 0.7 ns to resolve. Its tail is about 100 uA now, which
  costs power.
- At slow the operating point of the parked input pair has no solution without
  ``.options rshunt=1e10``, so every deck of the core and the converter sets it.
- ngspice's control language rejects ``!=`` and ``v(data[7])``. Benches use ``<>`` and bus-free
  node names in the deck.

The core fails at slow (1.7 V, -40 C, ss, vddd 1.08 V). The hv nMOS of the clock level shifter
gives 29 uA/um with a 1.08 V gate, against 157 uA/um with 1.8 V, so clk reaches trk and rgn about
1.1 ns late. The track window shrinks to 0.35 to 0.6 ns, the strobe comes 1.41 ns after clk
falls, and decp crosses at 4.79 ns against the 4.6 ns needed. In the whole CI run the converter
read code 0 at all twelve linearity inputs at slow, and the offset and ripple benches saw no
change of sign, so those rows have no figure there.

- Attempt 1 gated the clock pulse with park in a 3-input NOR and cleared rgn from the vddd pulse
  with a 6 um hv nMOS. Everything got later, because three series lv pMOS drove an hv gate and the
  larger gates loaded the starved taps.
- Attempt 2 used a 2-input NAND for park and 8 uA of starving. Slow timing improved (decp at
  4.54 ns), but recovery failed at every corner (12, 6 and 3 errors at slow, tt and fast), most
  likely because the strobe came within 0.2 to 0.3 ns of the start of regeneration and cl floated
  between reset and track. Both attempts were reverted.
- Attempt 3 passed the recovery bench at every corner but broke the converter, and was reverted
  (details below).
- Attempt 3 in detail: the three clock-path shifters inside the waveform generator
  were cascoded (a 3 um thin-oxide nMOS under a 12 um hv nMOS whose gate sits at vddd), so their
  input load was small and the wide cascode pulled down in 0.20 to 0.25 ns at slow. The delay line
  had ten stages with one small gate a tap, track was the NAND of the last tap and not-park, and
  the strobe followed rgn. The recovery bench passed at all corners (418 ps of setup margin at
  slow), but in the whole converter the sine bench gave 34.7 LSB of error and linearity about
  90 LSB at every corner. The cause: while park is high rgn stays high, so the strobe stays high
  and ff_sense keeps the last decision. Park falls 0.3 ns after the edge that starts period 2, too
  late for the set pulse of that edge, so the first period after park has no reset of the
  flip-flops and b7 is the stale decision of the previous conversion. The recovery bench never
  parks the core, so it could not see this. The core went back to the first cut, which converts
  correctly at typical and fails recovery at slow. A fourth attempt must let the edge that ends
  park reset the flip-flops, and the recovery bench should park the core as the converter does.

Failures met on the way to attempt 3:

- A cascode under the shared level shifter gave no more drive per um than the old pull-down,
  because the cascode's gate is also at vddd. The gain came from the small input and the wide
  cascode, but the cell's slower rising edge cost the sampling switch settling (0.0026 to
  0.0033 LSB), so the cascoded shifter stays inside the waveform generator only.
- With lightly loaded taps the set pulse lasted 0.2 ns and did not flip trk and rgn. It ends on
  the fourth tap now.
- The reset pulse ended on a starved falling tap and lasted 1.5 ns at slow, fighting the next
  set. It ends on the rising fifth tap.
- A 6 uA starved strobe delay followed by three hv inverters took 1.1 ns at tt, because hv
  inverters respond late to a slow ramp. It is 24 uA with one inverter.
- The longer track window raised the trim step to about 1.0 mV and moved the end-code trip points
  outside the recovery staircase. The unit length went to 3 um (0.83 mV).
- A 0.3 ns reset left about 1 mV of hysteresis with the sign of the previous decision. The reset
  now ends on the tenth tap.
- ff_level's first inverter trips near 0.45 V at slow whatever its sizing, because the hv pMOS is
  weak there, so sizing gave little. The stronger clock shifters brought the margin to 418 ps.
- The flip-flop precharge now ends 55 ps before track at tt and about 20 ps after track starts at
  fast, so the margin that DR4 asks for is thin. The recovery bench still passes at both.

SAR logic
---------

- A clock gate for each DAC group put 0.47 ns between clk and the DAC controls at tt. The DAC
  registers run on the free clock with an enable, and only the output register is gated.
- A buf_4 clock root added 0.11 ns at tt and 0.16 ns at slow. It was removed.
- One always block a bit of a vector output gave Verilator MULTIDRIVEN errors. The registers are
  grouped and assigned to the vector bits.
- ``ngspice vlnggen`` names its library ``.so`` for a SystemVerilog source and exits 0 when
  Verilator fails. The make rule checks for the file and renames it.
- ngspice does not expand ``$ROOT`` in an included file, the cosimulation library then fails to
  load, and ngspice still exits 0. Benches that run ngspice themselves inline the wrapper with the
  path filled in and treat "failed to load" as an error.
- With rst_n low from time zero and no clock edge, the gated output register stayed unknown in
  Icarus. The clock gate's enable is ``last || !rst_n``.

Converter
---------

- The first converter run lost 28 minutes of simulation to ``wrdata v(data[7])``, which the
  control language reads as an index. The data nodes in the decks have no brackets.
- The converter's operating point failed without ``rshunt`` (see the core).
- The array's top-plate attenuation came out at 0.85 in the converter, not the 0.94 of the DAC
  bench, because of the comparator's input capacitance. vrefp is 0.59 V for a 1 V full scale.

Offset and trim
---------------

- On the first-cut core the trimmed offset reached 5.9 mV at tt and 3.6 mV at fast over 20
  samples, against the 1.95 mV limit (the reverted third attempt gave 4.1 to 4.5 mV). Two effects add up. The offset moves by up to 1 mV between
  the 1.25 V and 1.5 V common mode of a conversion, and the sign-only search lands up to two codes
  away from the code that a staircase measurement would choose, which points at decision memory
  from one period to the next. The row stays open.
- A few mismatch samples had no initial operating point in the latch's npn13G2. Core and
  converter decks that fail so are run once more with gmin raised to 1e-10 S.
- Near its trip point the third attempt's core could leave decp and decn both high, or both low,
  at the next edge, because ff_sense let both outputs fall when its input was small. The benches read decp
  alone, as the SAR logic does.
- With one conversion a trial, the converter's trim search ended at code 8 on the nominal die,
  which needs about 16, and the codes read at trim codes 10 and 12 disagree with the trim step by
  about 5 mV. Each trial now converts twice and reads the second code only, as a tester would after
  a change of trim. That the first conversion after reset is the cause is likely but not confirmed.

- The first-cut trim DAC switched its units off outside track, so the units' drains discharged
  every period and the step from code 15 to 16 was 1.5 mV against 0.5 mV from 16 to 17. The units
  are now steered to a dummy node outside track and never switch off (cells/gen_trim_dac.py).
- With that DAC the steps at the bit-3 carries (7 to 8, 15 to 16, 23 to 24) were 16% above the
  mean on the nominal die and up to 27% on a mismatch sample, because the steering switches were
  0.5, 0.5, 1, 1 and 2 um wide for groups of 1 to 16 units, so each group's node carried another
  capacitance per unit into the buses at the start of track. The switches are now 0.3, 0.6, 1.2,
  2.4 and 4.8 um, and the largest nominal step error is 7% (DAC charge per code from
  ``benches/trim_steps.py``'s deck, tt, schematic). A lower dummy level changed nothing.
- One mismatch sample of the DAC deck had no initial operating point. The deck sets
  ``rshunt=1e10`` as the core decks do.
- On the fourth core the trip point at trim code 0 still moves by 0.1 to 0.2 mV from one settled
  period to the next after park, because V_tr steps by about 1 mV across park and the trim current
  is largest there. Two frames then split their settled decisions, and the bisection stopped with
  no majority. Such frames are now read by the majority of their resolved decisions, and a tie by
  the later period.
- A sample of the offset bench cost about 150 s at tt in one ngspice session (about 30 frames of
  five periods, 0.13 s a simulated ns, most of it in device evaluation: 1631 equations). A looser
  ``reltol=2e-3`` made the latch's npn13G2 fail with a time step too small, so the tolerances stay
  at the defaults and the readings take coarser resolutions where the figure allows: 0.2 mV in the
  search's comparison of two codes, 0.15 mV after trim and 0.8 mV before trim.

- In the whole CI run on the core with the dump switch (schematic, 20 samples a corner), the
  trimmed offset of the settled decisions stayed within 1.57, 1.89 and 1.49 mV at tt, slow and
  fast, but the first decision after park tripped up to 2.6 mV away from them, so the row reads
  2.10, 3.28 and 2.13 mV. The search trims the settled decisions, and V_tr still steps by 0.7 to
  1.4 mV across park, which changes the track gain for the first decision. Not mended yet: the
  replica must hold V_tr across park to 0.1 mV, or the search must trim the first decision.
- Ten of the 60 offset samples and four of the five ripple samples at slow stopped with
  "timestep too small" in the latch's npn13G2 (VBIC model). gmin=1e-10 and cshunt=1e-17 were
  each tried on the ripple bench at slow without success, and a looser reltol fails sooner.
- The first decision after park tripped up to 1.5 mV away from the settled ones, by an amount
  that changed sign from one mismatch sample to the next. While parked, the 0.5 uA keep-alive
  held emit one VBE below the reset outputs (1.21 V at tt), so the latch npn13G2 still conducted
  when the first track began; after a decision emit starts track at about 1.33 V with the latch
  off. Holding emit at 1.35 V through park with an ideal switch cut the gap at tt sample 8 from
  1.05 to 0.31 mV, and holding src at 0.56 V as well to 0.19 mV. The keep-alive now runs through a
  1 um pMOS (M10) whose gate is dump, so it stops while parked: the gap came to 0.13 mV at tt
  sample 8, 0.19 mV at slow sample 5 and 0.19 mV at fast sample 7 at trim code 16, and 0 at tt
  sample 1 at code 11 (schematic, 0.1 mV bisection in the offset bench's session). The V_tr
  step across park did not cause the gap: it grew to 1.0 to 1.9 mV with the change. Recovery
  still passes on the schematic (0 errors; 816, 533 and 1031 ps of margin at tt, slow and fast),
  and three offset samples at slow that way read at most 1.49 mV, with the first decision within
  0.24 mV of the settled ones.
- With the two trip points that close, the first decisions of neighbouring frames were no longer
  monotonic within 0.06 mV, since a decision leans towards the ones before it (see Core bench
  time). The core sessions now take the middle of such a crossing as the trip. At slow, with the
  48 uA tail, four of 20 samples crossed by 0.3 mV, so a crossing of up to twice the 0.2 mV lean
  is taken, and a wider one fails the sample.
- The "timestep too small" failures in the latch's npn13G2 are numerical accidents of one
  trajectory. The failing frame of slow sample 3 failed again when replayed alone, at the same
  time point and with itl4=100, but passed with TMAX 90 or 50 ps, reltol 3e-4, abstol 1e-14, or
  self-heating off. A core session that meets one now starts again on another trajectory, replays
  its frames and goes on.
- With the comparator extracted, every ripple sample at tt met such a stop, always about 3.24 ns
  after an edge, where rgn hands the tail to the latch, and two of five stopped again on the 90 ps
  retry. A replayed tt session stopped with a 100 ps TMAX and with trap, and passed with 90 ps,
  50 ps and reltol 3e-4; 50 ps cost the same CPU time as 100 ps (137 and 131 s). The core sessions
  now run at a 50 ps TMAX, and retry at 90 ps and then at 50 ps with reltol 3e-4 before a sample
  fails.
- In the whole CI run with the comparator extracted (48 uA tail, 6 um loads, keep-alive switch),
  no core session met a time-step stop, and the ripple row was met at every corner (at most 0.1
  mV). The trimmed offset was met at tt (1.35 mV over 20 samples) but not at slow (2.84 mV) or
  fast (3.37 mV). At fast, four samples missed on the first decision after park, which tripped up
  to 2.2 mV from the settled ones again. On fast sample 9 (85 C), emit rises to 1.46 V while
  parked, against 1.40 V 1 ns into a settled period, and src to 0.72 V against 0.59 V, since the
  pair's subthreshold current lifts it further when hot; the earlier holds of emit and src with
  ideal switches point to src as the next level to define while parked. At slow, four samples missed on
  the settled decisions, which moved by up to 2.9 mV between the trim conditions (27 C, 1.8 V)
  and -40 C, 1.7 V; slow sample 10 trimmed to -0.03 mV read 2.84 mV at the corner. One slow sample
  stopped on first decisions that crossed by 0.55 mV. Not mended yet: src and emit need defined
  levels while parked, and the drift of the resized comparator needs its cause found.
- The same run read the converter's power at 0.849 mW (limit 0.8 mW): the comparator's 48 uA tail
  and 6 um loads added 56 uW to vdda. The row stands in signoff/pending.
- In that run the linearity runs, listed after offset, ripple and the sine bench, started 25
  minutes into the spec check and took 13 to 16 minutes at the run's load, so they set its end.
  Listing the longest single runs (linearity, sine, power) first would shorten the wall time; it
  has not been tried.

Fourth waveform generator
-------------------------

The fourth version keeps the cascoded clock shifters of the third. Free-running internal phases
(trkf, rgnf) switch cl in every period, park included, while trk, rgn and the strobe are gated by
park. Park takes the tail off the input pair and the latch. The figures below are from
``signoff sim signoff/hipsar.toml recovery`` at the corner named.

- As first committed it gave 9 recovery errors at tt, with trip points of 30 mV at code 0 and none
  found at code 31. The recovery bench stepped the bottom plates 0.2 ns after the edge that ends
  park, while the sampling switches were still closed, so the first decision after park saw almost
  no input. The bench now samples each conversion's first level onto the top plates while parked
  and moves the bottom plates only by the difference from it, as the converter does.
- With that bench the first decision after a park released 0.6 ns after the edge came out wrong at
  code 31 (tt) or unresolved (fast). With the tail switched off, the tail mirror's drain fell to
  0 V, its gate capacitance kicked nbias by about 6 mV and V_tr by 7 to 11 mV, and the first
  decision after park was taken with another gain and latch strength. Park now steers the tail to
  vdda through a 4 um switch (dump). The V_tr step across park fell to 0.8 to 1.5 mV, and recovery
  passes at every corner (436 ps of margin at slow).
- The strobe delay is set by the latch, not by the flip-flops. At slow, 36 uA of starving in place
  of 24 uA cut the margin from 394 to 330 ps, and 16 uA gave 365 ps with one error, because
  ff_sense resolves later when the latch has less output at the strobe. It stays at 24 uA.
- A pMOS half on the V_reg switch, so that cl reaches V_reg sooner at slow, cut the margin there
  from 436 to 358 ps. It was taken out.
- A faster clk-fall path (4 um NOR pull-ups, a 32 um cascode) made rgn earlier but also ended
  track earlier, since trk falls on the same pulse. At slow cl does not reach V_tr before the end
  of track, so the gain fell and two half-LSB decisions came out wrong. It was taken out.
- nbias moved by about 0.4 mV between periods with 128-LSB and half-LSB inputs, because the tail
  node follows the input. Comparing the first conversion with a later one of another input pattern
  read this as slow settling (60 to 95 ns). The bench now repeats the first conversion's input in
  the second and reads settling against it (35 ns at tt).
- Track from the fourth tap in place of the sixth, so that track starts before 1.5 ns at slow,
  gave one error at slow and ten at fast. At fast the reset became too short for the outputs and
  the flip-flop precharge, and the trip points moved to 18 and 0 mV. It was taken out, and track
  still starts about 1.7 ns after clk at slow.

Core layout
-----------

Figures in this section are from the extracted cells (Magic, capacitance only) unless stated.

- A Tcl error in the layout script left the previous run's GDS in place, and the make rule took
  it for new. The rule now deletes Magic's GDS before each run.
- The new trim DAC array first held 3, 7, 20 and 6 units of bits 2, 3, 4 and the reference,
  written as six rows of seven instead of seven rows of six. LVS found the widths; the array was
  laid out again from its point-symmetric half.
- The unit array's 21.6 um wide units left N+ far from the tie columns placed every sixth device.
  Tie columns now go in wherever a row has run 12 um from the last one (LU.b).
- The bias capacitor's TopMetal1 pad enclosed TopVia1 by 0.19 um on one side (TV1.d, 0.42 um).
  The pad is centred on the via.
- In the waveform generator the two top rows start with the same device, so a drain stub of the
  upper row came 0.115 um from a gate stub of the lower one in their shared channel (M1.b).
  Devices and ties now step right until their stubs clear the gate stubs below.
- The comparator's schematic holds the estimated wire loads Cw1 to Cw4, which LVS refuses as
  ideal elements. Drawn cells are compared with the xschem netlist less its ``Cw*`` lines.
- With every spine the full cell height and every track as long as its channel, the extracted
  outputs of the comparator carried 79 fF each against the 3 fF estimate. Spines now end at
  their net's highest track and tracks at their net's last stub, which brought the outputs to
  65 to 72 fF. With only the comparator extracted, recovery
  at tt gave 15 wrong decisions and 130 ps of setup margin, against 12 and 608 ps on the
  schematic in the same bench.
- Extracted flip-flops never set decp in the recovery bench at tt, either of them alone. Their
  0.5 to 2 um devices see 10 to 20 fF of wiring on every node, and in the first cut qp and qn
  shared 11 fF through adjacent spines. The two sides now take the outer spines and tracks, which
  removed that coupling but not the failure. The flip-flops need sizes that carry this wiring,
  or a tighter layout than the spine-and-channel plan, and stay schematic in the converter's
  configuration until then.
- With the trim DAC extracted beside the comparator and bias, every decision of the recovery
  bench at tt had one sign, although the units match by LVS. The unit drain nodes u2 to u4 carry
  100 to 185 fF of track, and the charge they give to trimp or trimn when the buses change over is
  a likely cause, not confirmed. The trim DAC stays schematic in the converter's configuration.
- The extracted waveform generator drew 105 uA from vddd against 45 uA on the schematic, and
  decp never rose. Its delay line and phase gates are 0.3 to 2 um devices whose nodes carry tens
  of fF of spine and track, so their edges slow down and the gates conduct through longer
  transitions. It needs local wiring and stays schematic in the converter's configuration.

- With the 20 kOhm bias filter, nbias and the mirror gates on it (about 1.1 pF) had a time
  constant near 25 ns, so at fast nbias and V_tr were still 0.13 to 0.15 mV from their final
  values ten periods after the clock started. The filter is 5 kOhm now, and both settle to
  0.1 mV within 15 to 30 ns at every corner, with no change to recovery.

Recovery figures of this version (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - errors
     - 0
     - 0
     - 0
   * - setup_margin_ps
     - 823
     - 438
     - 1070
   * - vce_max_v
     - 0.85
     - 0.91
     - 0.80
   * - energy_pj (row scope, whole core)
     - 2.65 (2.80)
     - 2.24 (2.36)
     - 3.18 (3.36)
   * - trip0, trip16, trip31 (mV)
     - 12, 0, -11
     - 14, 0, -14
     - 10, 0, -10
   * - vtr_settle_ns, nbias_settle_ns
     - 25, 15
     - 25, 15
     - 20, 30
   * - vtr_park_step_mv
     - 1.2
     - 0.7
     - 1.4
   * - decp_hold_ps
     - 2347
     - 3201
     - 1970

The slow margin misses the 550 ps that the logic's input constraint of 4.45 ns assumes, although
it meets the 400 ps limit. Track starts about 1.7 ns after clk at slow, later than the 1.5 ns
planned, and the energy is about 2.5 times the plan's 1.05 pJ, because the shifters are still
cross-coupled and the drivers were not resized.

In the whole converter at tt (``signoff sim signoff/hipsar.toml converter_sine --corner tt``) this
version read 17 codes with an amplitude of 112.8 LSB and 0.94 LSB of largest error, against
0.18 LSB for the first cut and 34.7 LSB for the third version. The first decision after park is
no longer stale, but the margin to the 1 LSB row is small and the cause of the larger error is not
known yet. Linearity, offset and ripple have not been run with this version.

Simulation time
---------------

The converter decks cost most of CI. We profiled 110 ns of the sine deck at tt on one ngspice
thread with ``rusage all``. The converter has 4341 equations and 659 MOS devices (294 in the two
DACs, 225 in the core, 104 in the logic's kit buffers, 36 in the sampling switches) beside 259
cap_cmim units, each with its own 55 mOhm node. Loading the devices took 85% of the time, the
factorization 8% and the solution 4%, so the time follows the number of Newton iterations.

.. list-table:: 110 ns of the sine deck at tt
   :header-rows: 1

   * - setting
     - iterations
     - accepted and rejected points
     - time (s)
   * - gear, reltol 1e-4 (as before)
     - 54,698
     - 11,469 and 4,189
     - 186
   * - gear, reltol 3e-4
     - 37,419
     - 8,247 and 2,410
     - 141 (machine shared)
   * - gear, default reltol 1e-3
     - 25,218
     - 6,384 and 720
     - 88
   * - default reltol, TMAX 100 ps
     - 25,351
     - 4,805 and 1,964
     -
   * - default reltol, trtol 7 or maxord 3
     - 25,218
     - 6,384 and 720
     -
   * - default reltol, trap
     - 21,937
     - 5,989 and 168
     -
   * - default reltol, KLU
     - 25,105
     - 6,384 and 747
     - factor and solve 8.4 against 10.3

- The step is held by the truncation error, not by TMAX, so the decks keep a 20 ps TMAX. Trap
  saves 13% but stays out, because gear is what keeps the kit's MOS models from stopping with
  'timestep too small'. At slow the default reltol ran 110 ns without that error.
- At the default reltol the sine deck's first two codes, taken while the bias and V_tr settle
  after reset, read one LSB lower (230 and 50 for 231 and 51), and max_error_lsb went from 0.666 to
  0.414. The other 14 codes did not move. 3e-4 kept both codes. The deck now runs its first
  60 ns at 1e-4 and the rest at the default, which keeps all 16 codes and 0.666 LSB. A switch at
  30 ns also kept the first two codes, in a 122 ns run, but has not had a whole run.
- The whole sine deck at tt took 1794 s of CPU before and 1002 s after (775 s at the default
  reltol throughout). The machine was shared, so counted iterations compare better: about 409,000
  before and 203,000 after, from the 110 ns runs and a 122 ns run with the start-up.
- The power deck reads the same figure from three conversions as from five: per conversion
  0.600, 0.604, 0.588, 0.595 and 0.600 mW at the default reltol, 0.597 mW over the first three and
  over all five. It stops at 215 ns.
- The converter sessions read a code 2 ns after valid rises, while the next conversion samples,
  and set the next trial's trim code and input right then. A trial is one conversion, also when
  the input changes. The code used to be read after valid fell, which left no sampling time and
  made every change of input cost a conversion.
- A session's time limit held for each line of the answer, not the whole answer, so a transient
  that kept printing progress never timed out. The limit now holds for the whole answer.
- The unit tests took 14.8 CPU minutes at the last count, of which 14.4 went to the one
  gate-level conversion in ngspice at slow (6409 points at a 10 ps TMAX). The Icarus checks on
  the RTL and the gate netlist and the three cosimulation delay runs take about half a minute.
  The gate-level run is the next thing to shorten.
- The power deck took 10.2 CPU minutes at tt (0.597 mW), against 28 before.
- Linearity at tt searched trim code 16 in 17 trials (residual -0.059 mV) and read codes 13 63
  66 95 126 127 128 129 160 189 192 242 (0.459 LSB) in 32.9 CPU minutes, without the start-up at
  1e-4, which adds about a minute a session. The former PWL decks, which change the input before
  sampling starts and read after valid falls, gave the same twelve codes at trim code 16.

Core layout, second round
-------------------------

- The fourth waveform generator, the comparator's dump switch, the wider trim steering switches,
  the larger ff_sense tail and precharge devices, the two-chain ff_level and the 9.6 um bias
  filter were drawn from the size tables. Devices over 4 um are split into 4 um fingers, and the
  trim DAC's 2.4 and 4.8 um switches into two and four 1.2 um ones, so that no row grows taller
  than its neighbours. All six cells are DRC clean and match by LVS.
- The first local risers never stopped moving: a riser moved to 0.6 um left of another was found
  again at a distance that rounds just under 0.6 um. The test now allows 0.59 um.
- A 0.19 um via2 square gave Magic no cut, so every local riser was open; it is drawn 0.3 um
  square as via1 is.
- Local wiring (tracks from the net's leftmost stub, a metal3 riser, no spine) cut the fast nets
  by 30 to 70 %: trk from 72 to 21 fF, rgn from 130 to 56 fF, x1 and x2 from 23 and 20 to 8 and
  6 fF, the comparator outputs from 73 and 80 to 52 and 59 fF. u3 and u4 gained least, 165 and 193
  to 150 and 178 fF, because their units sit in every row of the array.
- With local wiring the extracted comparator alone still gave 7 wrong decisions and no setup
  margin in the recovery bench at tt, where the schematic makes none; its outputs carry 52 and
  59 fF. The bias alone gave 0 and 767 ps. The converter's configuration keeps the layout key of
  the bias only.

Core bench time
---------------

We profiled the core decks at tt with ``rusage all``. Forty periods (eight frames of five) took
24,900 Newton iterations on 4,860 accepted and 1,230 rejected time points, and device evaluation
took 89% of the time. A parked period costs as much as a deciding one (110 to 130 points each),
because cl keeps switching through park, so the time follows the number of simulated periods.

- A TMAX of 300 ps instead of 100 ps, ``itl4=40`` and ``maxord=3`` each left the iterations
  within 1%: the step is held by the truncation error.
- ``chgtol=3e-14`` saved 28% of the iterations, ``1e-13`` 42% and ``trtol=20`` 29%, but each
  moved the settled trip up by about 0.1 mV. Tighter settings (``reltol=3e-4``, ``trtol=3``)
  moved it down by up to 0.05 mV, so the defaults already carry that much integration error, and
  they stay.
- Park is a dc source that the bench switches 0.275 ns after an edge, through 1 kOhm and 25 fF
  (about the 50 ps edge of the former pulse source), so that a frame can have any length.
- One warm-up frame (25 ns) instead of two: V_tr and nbias settle within 15 to 30 ns in the
  recovery bench, and the first recorded settled decision comes at 40 ns.
- A frame that only refines the first decision after park now ends with it (three periods
  instead of five), and first decisions already read in the trip's frames are not read again.
  After trim, the first decision's bracket is 0.6 mV either side of the settled trip moved by the
  die's last distance between the two, instead of a reach that doubles from 2.4 mV.
- A bisection stops when its bracket is the resolution wide but for rounding. Before, 2.4 mV at
  0.15 mV sometimes took a fifth step.
- An unresolved first decision (0.76 V, 0.03 mV from the trip) stopped a sample. It now counts
  as unresolved, and a frame a quarter of the resolution away answers for it.
- The ripple staircase has seven levels 0.1 mV apart around the clean trip instead of thirteen,
  and twelve settled decisions a frame instead of seven, which leaves 24 to 28 decisions a ripple
  level. A level whose decisions do not change sign still widens its side.

Settled decisions near the trip follow the decisions before them. On tt sample 2 at trim code 14
(settled trip about -0.19 mV), with the first decision of each frame set apart from the settled
ones:

.. list-table:: Decisions of one frame (first, then two settled)
   :header-rows: 1

   * - settled input (mV)
     - first at the same input
     - first 2 mV higher
     - first 2 mV lower
   * - -0.05
     - 1, 1 1
     - 1, 1 1
     - 0, 0 0
   * - -0.15
     - 1, 1 1
     - 1, 1 1
     - 0, 0 0
   * - -0.25
     - 0, 0 0
     - 1, 1 1
     - 0, 0 0
   * - -0.35
     - 0, 0 0
     - 1, 1 0
     - 0, 0 0

- The lean is about 0.15 mV either way, and it crosses park: at -0.2 mV a frame read 1 1 1
  after a frame at +2 mV and 1 0 0 after one at -2 mV. Within a conversion-long frame, inputs of
  -0.05 and -0.25 mV between steps of ±1.2 mV repeated the decision before them. The cause is
  not found. Attempt 3's 0.3 ns reset left about 1 mV of such hysteresis, so the reset and the
  latch's recovery come first.
- We first bisected the settled decisions inside a frame (a new input every two periods, the
  first decision's bisection in the same frames, and the search's trials at one code in one
  frame). It took up to 40% fewer periods at tt, but the settled offset after trim at 1.5 V on
  sample 2 read -0.075 mV against 0.225 mV, because the settled pair then followed a first
  decision at another input. A new input each period for the ripple levels moved their trip
  points by up to 0.32 mV, because the decision before belonged to the other level. Both went
  back: every settled reading again comes from a frame whose first decision has the same input.
  With the lean below a tenth of the 0.15 mV resolution, the in-frame bisection would be valid.

The readings before and after these changes, on the schematic core with the extracted bias. The
machine was shared (load 6 to 8 on 8 threads), so we count simulated periods, which the Newton
iterations follow to within 2% (about 530 a period at slow); the CPU times are those of
``/usr/bin/time`` around ``signoff sim`` and vary with the load by about 20%.

.. list-table:: Offset bench, trim code and offsets in mV (before, after)
   :header-rows: 1

   * - sample
     - trim code
     - before trim, settled and first
     - 1.25 V settled and first
     - 1.50 V settled and first
     - after_trim_mv
     - periods
   * - tt 1
     - 11, 11
     - 4.125 2.625, 4.125 2.625
     - -0.225 -1.637, -0.225 -1.650
     - 0.975 -1.494, 0.975 -1.533
     - 1.637, 1.650
     - 220, 184
   * - tt 2
     - 14, 14
     - 1.875 1.875, 1.875 1.875
     - 0.225 0.225, 0.225 0.225
     - 0.225 0.225, 0.225 0.225
     - 0.225, 0.225
     - 140, 135
   * - slow 2
     - 14, 14
     - 1.125 1.125, 1.125 1.125
     - -0.412 -0.338, -0.338 -0.338
     - -0.338 -0.338, -0.338 -0.375
     - 0.412, 0.375
     - 170, 121
   * - fast 1
     - 11, 11
     - 3.375 1.875, 3.375 1.875
     - -0.638 -0.825, -0.638 -0.825
     - 0.525 -0.868, 0.525 -0.830
     - 0.868, 0.830
     - 200, 133
   * - fast 2
     - 14, 14
     - 1.875 1.875, 1.875 1.875
     - 0.525 0.674, 0.525 0.750
     - 0.225 0.319, 0.225 0.319
     - 0.674, 0.750
     - 200, 127

.. list-table:: Ripple bench at tt, offsets in mV (before, after)
   :header-rows: 1

   * - sample
     - clean, settled and first
     - low level
     - high level
     - shift_mv
     - periods
   * - 1
     - -0.263 -1.681, -0.263 -1.714
     - -0.212, -0.163
     - -0.312, -0.263
     - 0.050, 0.100
     - 305, 228
   * - 2
     - 0.188 0.263, 0.188 0.263
     - 0.237, 0.138
     - 0.237, 0.138
     - 0.050, 0.050
     - 235, 195

- Every figure stays within its resolution. The trim code, the residual and the readings before
  trim did not move; the first decision after trim moved by up to 0.08 mV, the settled ones on
  slow sample 2 by 0.07 mV, and the ripple levels by 0.05 and 0.1 mV. Four samples read one
  more unresolved decision, because their frames put other inputs near the trip.
- CPU for two samples at tt: offset 333 s before and 313 s after, ripple 490 s and 345 s.
- Slow sample 1 stopped with a time step too small in the latch's npn13G2 before and after, at
  124 and 184 ns.
- The offset bench still takes 0.89 of its periods at tt, 0.71 at slow and 0.65 at fast, and the
  ripple bench 0.78 at tt, far short of the 150-minute aim. Each settled trial costs a five-period frame, and
  the production search alone takes 13 or 14 of them. The next step is the latch's lean, which
  would let a frame carry several settled trials.

Core layout, third round
------------------------

This is the third recorded attempt at an extracted comparator that keeps recovery. Figures are
from the recovery bench with only the comparator extracted, the rest schematic, unless stated.

- The outputs carried 52.5 and 59.1 fF, and the 6.6 fF between them alone gave the comparator
  about +8 mV of offset: trip points of 18 and above -3 mV at trim codes 0 and 31, so the code 31
  staircase never crossed (7 errors at tt). The schematic with 52 and 59 fF on Cw1 and Cw2 gave
  the same 7 errors and the same trips, so wiring, not the devices, set the offset. Most of it
  was sidewall to the vss shields 0.3 um away (about 0.3 fF a um of track) and track from a
  riser at the cell's left edge. The output risers now stand 2.4 um apart at the rows' centre and
  the tracks have empty slots beside them: 24.0 and 24.7 fF, of which about 4 fF lies between the
  two. The trim nodes, src and emit are wired locally and went from 30, 11.4 and 19.8 fF to 11.5,
  4.3 and 13.7 fF.
- With 30 fF on each output (Cw1 and Cw2) the schematic still gave 3 to 5 errors at tt, always
  the -0.5 LSB decision after a +128 LSB one. The previous decision's 0.8 V split was still about
  70 mV when track began, because cl is at 0 V for only about 0.4 ns and the 4 um loads reset
  with a 0.25 ns time constant, and the rest decayed with r_L C of about 0.33 ns in track. The
  loads are 6 um now, and the tail 48 uA instead of 24 uA, so that the track gain stays near 1.6.
  The schematic with Cw1 and Cw2 at 30 fF, Cw3 at 20 fF and Cw4 at 12 fF then gave 0 errors at tt
  (855 ps) and slow (636 ps), and 1 error at fast. With the estimates at what the drawn cell
  carries (26 fF on each output, 14 fF on emit, 5 fF on src) the schematic keeps recovery at every
  corner in the converter's configuration: 0 errors and 943, 654 and 1054 ps at tt, slow and fast.
- Tried and dropped: a second tail for regeneration only (8 errors, trips 6 mV higher); pull-ups
  to vdda and equalizers between the outputs made of pMOS in series on trk and rgn. trk is high in
  reset as well as in track, so these conduct only while parked and in the gap between
  regeneration and reset, and they add drain capacitance: the pull-ups gave 6 and 8 errors, and a
  one-path equalizer, whose middle node followed outn in track and was emptied onto outp in
  regeneration, turned every staircase decision negative. No gate of the cell is low in reset
  alone except cl, so the loads are the only reset devices.
- Extracted with these sizes and the first compact layout (trim nodes on spines), the comparator
  kept recovery at tt (0 errors, 871 ps) but missed at slow (1 error, 543 ps) and fast (2 errors,
  0 ps). With the trim nodes local it gives 0 errors and 889 ps at tt, 1 error and 987 ps at
  fast, and 1 error and 562 ps at slow. The misses we read are first decisions after park at an end trim code,
  0 at fast and 31 at slow. On the extracted netlist at fast, 8 um loads with a 64 uA tail, 8 um
  steering switches, or a two-path equalizer each moved the misses between decisions without
  removing them, so the next step is the circuit's margin on the first decision after park, not
  the wiring. The comparator keeps its schematic in the converter's configuration.
- With the output risers 3 um apart, the tt run printed 0 errors with every decision right, but
  ngspice stopped at 465 ns, with the clock stopped, on the npn13G2 time-step failure already seen
  on the ripple and offset benches, and the run was void. The risers are 2.4 um apart now, where
  the same run completes.
- Merged with the keep-alive switch (Offset and trim), which stops the latch conducting while
  parked, the extracted comparator keeps recovery at every corner: 0 errors and 904, 535 and
  970 ps at tt, slow and fast (the recovery deck with only the comparator extracted), and 0 errors
  and 904 ps at tt in the converter's configuration. The first decision after park was the one
  that missed, and its start no longer depends on how long the core was parked. The comparator
  now runs extracted in the converter's configuration. The flip-flops, the waveform generator
  and the trim DAC still miss recovery when extracted and stay schematic there.

Converter bench time
--------------------

We timed the linearity and recovery benches with ``/usr/bin/time`` around ``signoff sim
signoff/hipsar.toml BENCH --corner X``. Other jobs kept the machine at a load of 1 to 7 on 8 cores,
so the CPU minutes below run high against an idle machine.

Linearity
~~~~~~~~~

- A session's start-up (operating point, reset and the first conversion, which is not read; 62 ns)
  took 15,900 Newton iterations at the default reltol against 13,600 for one conversion, and
  roughly twice that at 1e-4. The bench paid it five times at 1e-4: the search session and four
  input sessions of three inputs.
- The input sessions now run beside the search from the start and convert at the mid code. The
  nominal die trims to the mid code, so their codes stand; any other code makes them convert
  their inputs again. At tt, whose conditions are the search's, one input session takes nine
  inputs and the search session the last three after its search. At slow and fast one input
  session takes all twelve.
- The input sessions start at the default reltol, since their first conversion is not read. The
  search session runs its first 30 ns at 1e-4, where it ran 62 ns before; its first trial decides
  the trim code's MSB 0.4 mV from the trip point, and every trial read the same code as before at
  every corner.
- The search found code 16 at every corner, and the twelve codes did not move. The seventeen
  conversions (five trials and twelve inputs) now take most of the time, so a further cut needs
  fewer Newton iterations a conversion.
- Two input sessions of six at fast took 8.4 minutes of wall time against 12.3 for one, but 24.4
  CPU minutes against 18.5. That is more than their second start-up, so three sessions at once
  meet more contention on a shared machine. We keep one.

.. list-table:: Linearity
   :header-rows: 1

   * - corner
     - codes
     - max_error_lsb
     - CPU (min)
     - wall (min)
   * - tt, before
     - 13 63 66 96 126 127 128 129 160 189 192 242
     - 0.719
     - 33.1
     - 15.3
   * - tt
     - 13 63 66 96 126 127 128 129 160 189 192 242
     - 0.719
     - 18.1
     - 9.4
   * - slow
     - 15 63 67 96 126 127 128 129 159 188 191 240
     - 0.701
     - 15.5
     - 10.1
   * - fast
     - 10 61 64 95 126 127 128 129 160 191 194 245
     - 0.563
     - 18.5
     - 12.3

Recovery
~~~~~~~~

- The deck runs seven conversions instead of nine. The code-0 staircase is conversion 1 alone (3 to
  17 mV) and the code-31 staircase one conversion (-17 to -3 mV). The halves beyond 17 mV were never
  crossed, since the trip points lie at 10 to 14 mV either side at every corner. A trip point
  outside the range leaves trips_found below 3 and counts errors.
- Park still ends 0.3 ns after the edge in two of the alternating conversions and 0.6 ns in the
  third, the clock still stops high and then low, and every conversion still samples its first
  level onto a floating top plate.
- The default reltol, throughout or after the two settling conversions, took 131 s at slow, and
  with a 50 ps TMAX as well 133 s at tt. Both moved vtr_park_step, by 0.03 and 0.08 mV at tt and slow and by
  0.12 mV with the 50 ps TMAX; trtol 20 at reltol 1e-4 moved it as much. The step follows the
  time step near the edges, so the deck keeps reltol 1e-4 and 20 ps throughout.
- Switching reltol to 1e-4 only across each park window moved vtr_park_step to 0.37 mV and
  vtr_settle_ns from 25 to 30 ns, because each switch disturbs V_tr.
- On the extracted core (``hipsar_core.toml``) at tt the nine conversions found no trip point
  either (12 errors, trips_found 0), and the seven gave the same figures to 0.1% in 178 s against 242 s.

.. list-table:: Recovery, nine conversions against seven
   :header-rows: 1

   * - figure
     - tt, nine
     - tt, seven
     - slow, nine
     - slow, seven
   * - errors, trips_found
     - 0, 3
     - 0, 3
     - 0, 3
     - 0, 3
   * - setup_margin_ps
     - 767.1
     - 767.5
     - 456.2
     - 456.2
   * - vce_max_v
     - 0.8506
     - 0.8506
     - 0.9100
     - 0.9100
   * - energy_pj (whole core)
     - 2.652 (2.799)
     - 2.652 (2.799)
     - 2.234 (2.355)
     - 2.234 (2.355)
   * - trip0, trip16, trip31 (mV)
     - 12, 0, -10
     - 12, 0, -10
     - 14, 0, -14
     - 14, 0, -14
   * - vtr_settle_ns, nbias_settle_ns
     - 25, 15
     - 25, 15
     - 25, 15
     - 25, 15
   * - vtr_park_step_mv
     - 1.153
     - 1.150
     - 0.720
     - 0.713
   * - decp_hold_ps
     - 2346.5
     - 2346.6
     - 3200.9
     - 3200.9
   * - CPU (s)
     - 291
     - 188 to 208
     - 270
     - 162 to 194

The figures stay within 1 ps, 0.1% and 0.01 mV of their values before, and the trip points,
settling times and every decision of the seven conversions are the same. The slow figures before
come from the same deck run in ngspice directly. Repeated runs took 10 to 20% less CPU time as the
machine's load fell.

Bench time, third round
-----------------------

The whole CI run of the drawn comparator took 312 CPU minutes, 156 of them in the 60 offset runs,
46 in the 15 ripple runs and 64 in linearity. Figures here are from ``signoff sim`` on samples 1 and
2 (comparator and bias extracted, the rest schematic), with ``/usr/bin/time`` around it; other
jobs kept 3 to 7 of the 8 cores busy.

- A core deck costs 0.14 to 0.16 s of CPU a simulated ns alone. Eight copies at once took 1.2 to
  1.4 times as long each (60 ns: 12.7 s alone, 15.5 to 17.3 s among eight), so a run at eight jobs
  pays that on every bench. Device evaluation is 65% of the time (PSP103 and its pow and log
  calls), and merging the trim DAC's 44 unit devices into multiplied ones saved 3%.
- 53% of the time points lie at the 50 ps TMAX. With reltol 2e-3 a TMAX of 200 or 400 ps looked
  twice as fast, but the transient had stopped on a time step too small at 53 and 118 ns.
- ``reltol=2e-3`` (the default is 1e-3) gave the same trim codes and readings at tt and fast and
  readings within one 0.15 mV step at slow, for 24% less CPU at tt. It stopped no session in six
  samples, where an older core had met time-step stops with it; a stop now replays the session at
  the default reltol, then at 90 ps and then at reltol 3e-4. ``reltol=3e-3`` and trap moved the
  first decision after trim by 0.15 mV and saved no more.
- The tester's neighbour check bisects only the found code's trip, over a step and a half, and
  converts the neighbour once, at the opposite of that trip, where the trip lies beyond half a
  step. The search took 9 trials instead of 13, and 8 with the shorter reach.
- At tt the search runs at the corner's conditions, so its trials at the found code give the
  settled bracket after trim. Before trim, the bracket lies 1.6 mV either side of where the found
  code's trip and the step put the mid code's trip, and widens if it must. The MSB is decided on
  the held input, so the first decision after park is read at 1.25 V only, and 1.5 V on settled
  decisions, 1.2 mV either side of the 1.25 V trip.
- A sample took 480 ns of simulation at tt instead of 730, and 625 instead of 865 at slow; the
  readings moved by at most one resolution step (the 1.5 V settled trip by 0.05 mV, before trim by
  one 0.8 mV step where its bracket moved).
- The settled bisection inside a frame was tried again, on the production search's neighbour
  trips, the 1.5 V reading and the ripple levels: the 1.5 V trip moved from 0.713 to 0.460 mV and
  the ripple bench's clean trip by 0.15 mV, so its shift read 0.2 mV against 0.05 mV. It went back,
  as in the second round.
- In a session at reltol 2e-3, a ``stop when time = t`` was now and then passed over, and the
  transient ran on until the session's time-out: once at tt (to 750 ns) and once on fast sample 15
  of the whole CI run (to 4 us, "no answer from ngspice in 600 s"). The core and converter
  sessions now stop on ``time > t``, at the first time point past t, and delete the stops before
  each new one, since a stop on ``>`` would hold again at once. Twelve frames gave the same
  periods and stops as before.
- The nominal die trims to code 18 at every corner, so linearity's input sessions convert at 18
  from the start instead of the mid code, which they converted before and then again at 18.
  Their first read conversion then follows the start-up directly, and at slow it read code 12 for
  the -115.5 LSB input (0.641 LSB), with xtrtol and without, against 11 when read after a whole
  round of inputs. The input sessions now start at reltol 1e-4 for 30 ns, as the search does, and
  read 11 again (0.567 LSB, ``signoff sim signoff/hipsar.toml linearity --corner slow``, schematic
  with the comparator and bias extracted).
- The planted trim-bus fault cost three recovery runs (8 CPU minutes). A short bench now runs the
  trim DAC alone at each corner (19 s for three) and judges every step against the mean step, and
  its fault swaps the unit groups of bits 3 and 4, a slip in the schematic. The trim bus's order
  into the core stays guarded by the recovery bench's mid-code trip (row trim_mid_code).
- Listing the converter benches first in ``signoff/hipsar.toml`` did not change the order of the
  runs: the sign-off starts them in the order of the locked rows that name them (recovery, offset
  and ripple before converter_sine, linearity and power), so the long converter runs still start
  last.

Extracted waveform generator
----------------------------

With all six drawn cells extracted (``signoff/hipsar_core.toml``), recovery reads 12 errors at
every corner because decp and decn never rise. Replaying the tt run with the generator's nets saved
shows why: clk and park reach the generator, but cl, rgn and strobe never move, and trk rises once
and stays high. The delay chain's taps (dl1 to dl6) carry 57 to 63 fF each in the extracted
netlist, and the shifters' nodes (prise, pfall, setb, resb, trwb, parkv, nparkv) 55 to 124 fF,
where the starved 0.3 um inverters were sized for a few fF of local wiring. Their delays grow
about tenfold, the chain no longer completes within a period, and 12 fF from clk to dl1 lifts dl1
to 1.45 V, above vddd. The drawing routes every net of the cell on long spines; the chain and the
shifters need local wiring, or taps sized for the wire they drive, before the generator can run
extracted. Until then it stays schematic in ``signoff/hipsar.toml``.

Extracted flip-flops and trim DAC
---------------------------------

The waveform generator is not the drawn core's only failure. We ran the converter's core benches
on a copy of ``signoff/hipsar.toml`` that extracts every drawn cell but the waveform generator
(comparator, bias, flip-flops and trim DAC from their layouts):

- The extracted flip-flops make their decisions too late for the logic's capture edge. At slow
  each decision comes a whole period late.
- The extracted trim DAC moves the comparator's trip by far less per code than its schematic. At
  tt over 20 samples, with the trim code from ``model/trim.py``, its whole range no longer covers
  the untrimmed offset: two samples end at code 31 and miss the 1.95 mV offset row.
- With the 50 mVpp, 37 MHz square ripple (1 ns edges) on vdda, wrong decisions were held 1 mV
  beyond their clean trips at tt and at fast, so the ripple row fails there. The same run without
  the ripple decided each of them right.

The offset row at tt and the ripple row are therefore met only with the flip-flops and the trim
DAC from their schematics, as CI runs them. Both cells need sizes that carry their drawn wiring,
or a tighter drawing, before they can run extracted.

Converter bench time, second round
----------------------------------

- The logic's d_cosim instance makes ngspice cut trtol to 1 for every analysis ("Reducing trtol to
  1 for xspice 'A' devices"), which the deck's ``.options trtol`` does not override; the control
  variable ``xtrtol`` does. With ``set xtrtol=7`` the sine deck at tt gave the same 16 codes and
  0.468 LSB in 798 s of CPU against 880 to 986 s, on 21% fewer time points. A 50 or 100 ps step
  with it cut the CPU to 546 and 458 s but moved one code from 123 to 124 (0.517 LSB), so the
  converter decks keep their 20 ps step and take ``xtrtol=7``: the sine and power decks and the
  linearity sessions.
- ``reltol=2e-3`` after the sine deck's start-up gave the same codes and saved nothing (986 s).

SAR logic and its flow
----------------------

- The first flow run missed setup at slow by 0.144 ns on clk to sample. The sample register
  resets to 1, which synthesis builds from a resetting flip-flop with an inverter after it
  (0.07 ns), and the tree of sg13g2_buf_4 took 0.31 ns in two levels. Sample now comes from the
  inverted output of an sg13g2_dfrbp_1, and the tree uses sg13g2_buf_8 and sg13g2_buf_16
  (0.23 ns). The worst path is now clk to up_n at slow, 0.58 ns against the 0.6 ns budget.
- The constraints carry the 5% derates and no clock uncertainty, because the timing table's
  0.6 ns already counts the whole clock tree at the slow library. The first run also had 50 ps of
  uncertainty, which the budget does not include.
- Icarus 13 reports unknown bits with ``$isunknown`` in some concatenations of known signals, so
  the first logic bench counted every period as a failure and fed the comparator model an unknown
  decision. The bench tests for unknowns with a reduction xor instead.
- To keep one mux2 between a decision and its register, up_p took decn and up_n took decp, with
  the code bit from up_n. When a residue falls in the core's unresolved window, decp and decn are
  still equal at the capture edge, so the group raised both sides or neither while the code
  recorded decp. The same residue then met the next decisions, which put codes 7.8 LSB off the
  line at a b3 trip and would cost 128 LSB at the MSB (see Unresolved decisions). Both sides and the code bit now
  follow decp, up_p through one inverter, and decn is not read. The decision paths had 0.29 ns of
  setup slack at slow, so the inverter needed no other change. The worst path stays clk to up_n.
- With the inverter the flow's repair left two or three DAC registers as dfrbpq_1, whose clk to
  up_n then met the 0.6 ns budget by 3 ps, or missed it by 2 ps with a 0.03 to 0.1 ns repair
  margin. The fourteen DAC registers are now sg13g2_dfrbpq_2 cells in the RTL, which the repair
  had chosen for all of them before.

Unresolved decisions
--------------------

Near a trip the comparator core may not have resolved by the capture edge, and the flip-flops
then leave decp and decn at the same level. We found the window with the converter at fast
(``make unresolved-window``, with ``WINDOW_STAIRCASE`` set for the coarser steps: comparator and
bias extracted, the rest schematic, trim code 18, the logic before the fix above). Staircases of 1/4, 1/32 and 1/256 LSB about the 71/72 transition,
whose decision is b3, gave:

.. list-table:: Codes about the b3 trip at fast, logic with up_p from decn
   :header-rows: 1

   * - input (LSB)
     - codes
   * - -53.75 and below
     - 71 and lower, in order
   * - -53.5273
     - 71
   * - -53.5234 to -53.5039
     - 79, 78, 78, 78, 78, 78
   * - -53.5 to -53.4766
     - 76
   * - -53.4727 and above
     - 72
   * - -53.5312, first after the -115.5 LSB end
     - 79 (71 after a near input)

- The window is 0.05 LSB (0.2 mV) wide. A conversion that follows the -115.5 LSB end samples its
  input a few hundredths of an LSB higher, so the bench's window inputs follow one near them.
- ``signoff sim signoff/hipsar.toml unresolved --corner fast`` with the old logic read 78, 76 and
  76 for the three window inputs, with decp and decn both at 1.32 V at the b3 edge: 6.80 LSB from
  the endpoint-fit line. With the fix the same run reads 72 for each, 0.796 LSB, with both still
  high at that edge. The row holds at fast only, because the window moves with the corner.
- The window moves with anything that changes the core's offset or timing, so the bench's inputs
  must be placed again after such a change. The bench prints how many of them left b3 unresolved.

Power
-----

With the comparator at a 48 uA tail and 6 um loads, the power deck read 0.849 mW at tt (analog
646 uW, logic 199 uW, references 3.6 uW) against the 0.8 mW limit. We aim for 0.78 mW, to leave
room for mismatch.

Where the current goes
~~~~~~~~~~~~~~~~~~~~~~

We ran a copy of the power deck at tt with a 0 V source in series with each block's supply pins,
and one on each device of the waveform generator, averaged over the deck's three conversions
(65 to 215 ns). The shares add up to the deck's own figures.

.. list-table:: Converter power at tt by block, before the changes below
   :header-rows: 1

   * - block
     - supply
     - current (uA)
     - power (uW)
   * - waveform generator
     - vdda
     - 247.6
     - 445.7
   * - of which the four clock shifters
     - vdda
     - 111.5
     - 200.7
   * - of which the phase logic and drivers
     - vdda
     - 80.4
     - 144.7
   * - of which the V_tr replica
     - vdda
     - 38.5
     - 69.3
   * - of which the strobe delay and the V_reg replica
     - vdda
     - 17.1
     - 30.9
   * - comparator
     - vdda
     - 43.5
     - 78.2
   * - DAC switches
     - vdda
     - 20.6
     - 37.2
   * - trim DAC
     - vdda
     - 11.8
     - 21.2
   * - sampling switches
     - vdda
     - 11.5
     - 20.8
   * - ibias pin
     - vdda
     - 10.0
     - 18.0
   * - ff_sense and ff_level
     - vdda
     - 12.1
     - 21.7
   * - bias
     - vdda
     - 2.0
     - 3.7
   * - SAR logic
     - vddd
     - 130.9
     - 157.0
   * - waveform generator (delay line, pulse gates, shifter inputs)
     - vddd
     - 20.3
     - 24.3
   * - DAC switches, ff_level and sampling switches
     - vddd
     - 14.9
     - 17.9

- The waveform generator took 446 uW of vdda, three times its 150 uW budget, and most of it is
  charge into hv gates and cascode drains at the full 1.8 V swing: resb alone carries about
  90 fF and draws 33 uA through its 1.3 um pull-up.
- The inner node of each pulse shifter (prv, pfv, trwv) drives one gate, yet drew 6 to 18 uA.
  At the end of a pulse the loaded output rises through a 1.3 um pMOS for 1 to 2 ns, and all that
  time the inner node's 1.3 um pMOS stays fully on against the pull-down.
- The V_tr replica drew its own 24 uA plus about 14 uA of cl's charge.
- The ru node between the rgn pull-up and the park device, 16 um of drain and source, was
  charged and emptied every period, since the park device sat beside rgn.

The attempts below were sized on a core deck (the core alone with the converter's park pattern,
100 ns, the supply into the comparator, waveform generator and trim DAC, 302 uA at tt before),
then checked with the recovery bench and the power deck.

- Inner shifter loads of 0.5 um instead of 1.3 um and inner cascodes of 4 um instead of 12 um:
  280 uA on the core deck. The pulses end earlier, so track starts at 1.21 ns at slow instead of
  1.25 ns, and the other edges stay within 5 ps.
- A 12 uA V_tr replica in place of 24 uA saves 12 uA. Halving the pMOS with it lowered V_tr by
  52 mV, because cl's charge is then half the replica's current. A 5.2 um pMOS keeps V_tr within
  6 mV (0.826 against 0.832 V at tt, 0.657 against 0.653 V at slow). The rppd drop is a few mV
  and changed V_tr by less than 1 mV, so it stays as drawn.
- With the 12 uA replica the V_tr step across park in the recovery bench grew from 0.36 to
  1.17 mV at tt and from 0.79 to 1.90 mV at slow, since cl loads V_tr differently while parked and
  a weaker replica moves further. On the core deck the step at slow follows the replica current:
  0.36 mV with 24 uA, 0.84 mV with 16 uA and 1.29 mV with 12 uA. We took 16 uA with a 6.2 um pMOS
  (V_tr 4 mV above the 24 uA replica's at tt, within 8 mV at slow), which costs 4 uA back.
- Park on top of the rgn pull-up, so that ru stays at vdda outside park: about 258 uA with both
  devices still 16 um. rgn then rose 64 ps earlier at slow while trk fell at the same time, 185 ps
  before it instead of 135 ps, which most likely let the trim current into regeneration for
  longer. The code-0 trip left the recovery staircase, and recovery at slow gave 8 errors with one
  trip point found; the same with the 24 uA replica, so the replica was not the cause. With 12 um
  devices rgn rises 0.29 ns after resb at slow, the overlap is 145 ps, and recovery passes (255 uA
  at tt).
- The same order on the trk pull-up saved 3 uA more but made trk rise 80 ps later at slow, so it
  was not kept.

Results
~~~~~~~

With these changes the power deck read 0.771 mW at tt (``signoff sim signoff/hipsar.toml power --corner tt``:
analog 568.3 uW, logic 199.2 uW, references 3.6 uW), against 0.849 mW before and 0.764 mW with
the 12 uA replica. On the core deck the supply into the comparator, waveform generator and trim
DAC fell from 302 to 259 uA at tt: the shifters from 111.7 to 85.0 uA, the phase logic from 80.7
to 72.2 uA (the rgn pull-up from 21.4 to 13.5 uA) and the V_tr replica from 38.5 to 30.4 uA.

.. list-table:: Recovery, comparator and bias extracted (before, after)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - errors, trips_found
     - 0 3, 0 3
     - 0 3, 0 3
     - 0 3, 0 3
   * - setup_margin_ps
     - 903.6, 927.6
     - 534.8, 569.8
     - 967.6, 1035.1
   * - vce_max_v
     - 0.869, 0.869
     - 0.923, 0.923
     - 0.815, 0.814
   * - energy_pj
     - 2.94, 2.55
     - 2.46, 2.12
     - 3.51, 3.03
   * - trip0, trip16, trip31 (mV)
     - 12 2 -8, 12 2 -8
     - 16 2 -12, 16 2 -12
     - 12 2 -8, 12 2 -8
   * - vtr_settle_ns
     - 30, 40
     - 50, 50
     - 20, 35
   * - vtr_park_step_mv
     - 0.36, 0.81
     - 0.79, 1.48
     - 0.34, 0.74

- The slow margin then met the 550 ps that the logic's input constraint assumes: decp comes
  35 ps earlier there.
- The V_tr step across park is still about twice what it was. It is no row, but the first
  decision after park at slow and fast is still to be read on 20 samples.
- The offset bench on two samples at tt (``--samples 2``) reads the same before and after: trim
  code 18 on both, 0.825 and 0.713 mV after trim. At slow the two samples read 0.525 mV on both,
  with the 12 uA and with the 16 uA replica, against 0.525 and 0.412 mV before: on the second
  sample the settled and the first decisions at 1.25 V moved by 0.15 mV, one step of the bench's
  resolution.

- The whole CI run with these changes (commit 2f1de0e) read 1.14 LSB on the sine bench at tt
  against 0.468 before (limit 1.0): its first code, taken while V_tr still settles, came out one
  LSB high (235 for 234). The same deck on the commit before the change read 0.468 LSB, and with
  the change but without xtrtol 1.14 LSB, so the slower settling of the 16 uA replica (40 ns
  against 30 ns at tt) is the cause. The waveform generator went back to its previous sizes, and
  the converter to 0.849 mW; the replica needs its current back, or the savings must come from the
  shifters alone.
