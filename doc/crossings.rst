Crossings
=========

The sign-off corners pair slow transistors with a low supply and fast ones with a high supply.
The specification's ranges also allow the crossings below, which we run once outside CI with
``make crossings`` (``benches/sweeps.toml``, schematic netlists, nominal die, one ngspice thread a
run). Resistors, capacitors and the npn13G2 sit at the opposite extreme to the transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - Temperature
     - vddd
     - Passives and npn
   * - slow_cold_high
     - ss
     - 1.9 V
     - -40 C
     - 1.32 V
     - bcs
   * - fast_hot_low
     - ff
     - 1.7 V
     - 85 C
     - 1.08 V
     - wcs

Results
-------

Each block's shortest bench, from ``make crossings``. The trim-step bench ran on the core with the
dump switch. The recovery bench was run again alone (``signoff sim benches/sweeps.toml recovery
--corner NAME``) on the core with the keep-alive switch, 6 um loads, a 48 uA tail and the drawn
wire loads on the comparator's schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold_high
     - fast_hot_low
     - Result
   * - sample_settle
     - settle_error_lsb, ron_max_ohm
     - 0.0005 LSB, 653 Ohm
     - 0 LSB, 422 Ohm
     - pass
   * - dac_settle
     - settle_error_lsb, switch_delay_ns
     - 0.0015 LSB, 0.43 ns
     - 0.0018 LSB, 0.49 ns
     - pass
   * - trim_steps
     - min and max step (mean)
     - 0.682 to 0.791 mV (0.743)
     - 0.806 to 0.839 mV (0.829)
     - pass (0.5 to 0.9 mV)
   * - recovery
     - errors, setup_margin_ps
     - 1 error, 1111 ps (958 ps before)
     - 2 errors, 0 ps (4 errors before)
     - fail

Recovery fails at both crossings, so the core is not yet robust over the whole range that the
specification allows. Both crossings pair the clock path's vddd with the opposite speed of the hv
devices in the core: at fast_hot_low a 1.08 V vddd drives the clock shifters, and decp is not
valid at the edge; at slow_cold_high one half-LSB decision after an overdrive comes out wrong with
1111 ps of margin. The keep-alive switch and the larger loads and tail halved the misses at
fast_hot_low and left slow_cold_high as it was. The causes have not been analysed further.
Neither case has been mended yet, and both stand in ``signoff/pending`` (crossing-recovery). The
other figures of the recovery bench at the crossings were: VCE at most 0.93 V, V_tr settled in 35
and 50 ns, and the V_tr step across park 1.24 and 1.53 mV (slow_cold_high and fast_hot_low).
