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
