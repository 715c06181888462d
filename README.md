# Hipsar

Hipsar is an 8-bit, 20 MS/s successive-approximation ADC hard macro on IHP SG13G2 for the shared
pixel readout of a line-scan image sensor. A conversion takes ten periods of a 200 MHz clock: two
periods of top-plate sampling onto a 128-unit cap_cmim array a side, then eight decisions of a
BiCMOS latched comparator whose pMOS loads follow a three-level gate waveform (reset at 0 V, track
at V_tr for a gain of about 1.5, regenerate at V_reg). The DAC switches monotonically upward, the
comparator is parked while sampling, and a 5-bit current-steering trim DAC cancels its offset
after a production search. The SAR logic is SystemVerilog and runs inside ngspice through
d_cosim with Verilator.

```
 vinp ─[sample switch]─┬─ topp ─────┐
                       └─[cdac P]   │   ┌──────────────── comparator core ──────────────────┐
 vinn ─[sample switch]─┬─ topn ─────┼──►│ comparator ─► ff_sense ─► ff_level ─► decp/decn ───────► SAR logic
                       └─[cdac N]   │   │   ▲ cl trk rgn    ▲ strobe                         │       │
                          ▲ up_p/up_n   │ wavegen ◄─ clk, park    trim_dac ◄─ trim[4:0]      │       ├─► data[7:0] valid
                          └─────────────│ bias ◄─ ibias                                      │       └─► sample, up_p, up_n
                                        └────────────────────────────────────────────────────┘
```

## Results

The figures below come from the last whole `.ci/run` on a clean clone with an empty HOME (commit
df8e6ab), which ran `signoff run` on `signoff/hipsar.toml` and `signoff/hipsar_core.toml`. In
`hipsar.toml` the comparator and the bias are extracted from their layouts (Magic, capacitance
only) and every other cell is simulated from its schematic (xschem netlists with the kit's
pre-layout junction estimates and estimated wire loads). `hipsar_core.toml` runs the recovery
bench on the whole extracted core. Offset rows are the worst of 20 mismatch samples a corner,
ripple rows the worst of 5.

| row | limit | netlist | tt | slow | fast | status |
| --- | --- | --- | --- | --- | --- | --- |
| recovery.errors | 0 | comparator and bias extracted | 0 | 0 | 0 | met |
| recovery.setup_margin_ps | >= 400 | comparator and bias extracted | 904 | 535 | 968 | met |
| recovery.vce_max_v | <= 1.5 | comparator and bias extracted | 0.87 | 0.92 | 0.81 | met |
| recovery.energy_pj (stretch) | <= 0.6 | comparator and bias extracted | 2.94 | 2.46 | 3.51 | unmet, stretch |
| recovery.trips_found (own row) | >= 3 | comparator and bias extracted | 3 | 3 | 3 | met |
| recovery.errors, hipsar_core.toml | 0 | whole core extracted | 12 | 12 | 12 | open |
| offset.after_trim_mv | <= 1.95 | comparator and bias extracted | 1.30 (fails with the drawn trim DAC extracted) | 2.84 (19 of 20 ran) | 3.38 | open |
| offset.before_trim_mv (reported) | | comparator and bias extracted | 5.7 | 7.7 | 5.9 | |
| ripple.shift_mv | <= 1.0 | comparator and bias extracted | 0.05 | 0.05 | 0.05 | met; fails with the drawn flip-flops and trim DAC extracted |
| converter_sine.max_error_lsb | <= 1.0 | comparator and bias extracted | 0.47 | | | met |
| linearity.max_error_lsb | <= 1.0 | comparator and bias extracted | 0.84 | 0.57 | 0.69 | met |
| unresolved.max_error_lsb (own row) | <= 1.0 | comparator and bias extracted | | | 0.796 | met |
| power.total_mw | <= 0.8 | comparator and bias extracted | 0.867 | | | open |
| trim_dac.min_step_ratio, max_step_ratio (own rows) | >= 0.71, <= 1.29 | schematic | 0.96, 1.07 | 0.94, 1.09 | 0.98, 1.03 | met |
| logic.failures, logic.unknown_outputs (once) | 0, 0 | RTL and gate netlist in Icarus | 0, 0 | | | met |
| flow.route_violations (once) | 0 | OpenROAD flow | 0 | | | met |
| flow.setup_slack_ns, flow.hold_slack_ns (once) | >= 0 | OpenROAD flow, routed | | 0.017, 0.294 | 0.350, 0.213 | met |
| model rows | | | | | | not built |

The drawn comparator keeps recovery at every corner and runs extracted in `hipsar.toml`. The trimmed
offset is met at tt with the trim DAC's schematic. It fails at tt as well with the drawn trim DAC
extracted, whose step through the comparator is far smaller than the schematic's. At fast three
samples miss on the first decision after park, which moves away from the settled ones at 85 C, and
at slow three miss because the settled offset moves by up to 2.9 mV between the trim conditions
(27 C, 1.8 V) and the corner; slow sample 9 stopped on first decisions that crossed by 0.48 mV. The
power is 0.867 mW: the comparator's 48 uA tail and 6 um loads, which its drawn outputs need, and the
repaired SAR logic (217 uW). The flip-flops, the waveform generator and the trim DAC are drawn and
pass DRC and LVS, but stay schematic in `hipsar.toml`, because each fails when extracted: the
waveform generator stops, the flip-flops decide too late for the capture edge, and the trim DAC
moves the trip by far less per code than its schematic does (see `doc/design_notes.rst`, Core
layout). The ripple row, met here, fails with the drawn flip-flops and trim DAC extracted. The trim
steps over 20 samples (`make trim-steps`) and the crossings (`doc/crossings.rst`) are recorded
outside CI. Every open item stands in `signoff/pending` with its reason.

The whole `.ci/run` took 43 minutes (2569 s for `make test`) on 8 cores and 254 CPU minutes (user
15160 s plus sys 95 s), against 38 and 218 in the run before, so it still misses the 30-minute aim
and the 200 CPU-minute ceiling. The sign-off runs at most six benches at once. Both
configurations ended SIGNOFF OPEN, with the planted trim DAC, SAR logic and layout faults caught,
and the 340 unit tests and the own layout rules passed.

## Blocks

| block | source | what it is |
| --- | --- | --- |
| hipsar_level_shifter | cells/ (xschem) | cross-coupled vddd to vdda shifter |
| hipsar_dac_switch | cells/ | vrefp and vrefn switches of one group, sized by `scale` |
| hipsar_sample_switch | cells/ | sg13_hv transmission gate with a switched well |
| hipsar_comparator | cells/ | nMOS input pair, four npn13G2 a side, pMOS variable loads, tail dump switch and a latch keep-alive that stops while parked |
| hipsar_wavegen | cells/ | clock shift, delay line, phase logic, cl driver, replica levels |
| hipsar_ff_sense, hipsar_ff_level | cells/ | current-starved dynamic flip-flops on vdda and vddd |
| hipsar_trim_dac | cells/ (generated by gen_trim_dac.py) | 5-bit offset-binary current steering into the outputs in track and into a dummy node outside it |
| hipsar_bias | cells/ | mirror references from the 10 uA ibias pin |
| hipsar_cdac | spice/ (generated by gen_cdac.py) | 64, 32, 16, 8, 4, 2, 1 and 1 dummy units |
| hipsar_core, hipsar | spice/ (hand-written) | comparator core and whole converter |
| hipsar_sar | rtl/ | sequencer, bit registers, DAC controls, output register |

## Pins

| pin | level | note |
| --- | --- | --- |
| vdda | 1.8 V (1.7 to 1.9) | analog, sg13_hv devices only |
| vddd | 1.2 V (1.08 to 1.32) | logic, ff_level outputs, level shifter inputs |
| vss | 0 V | one ground for both domains |
| vinp, vinn | common mode 1.25 V | 1 V differential full scale, 3.9 mV LSB |
| vrefp, vrefn | 0.59 V and 0 V | vrefp sets a 1 V differential full scale at typical (top-plate attenuation 0.85) |
| ibias | 10 uA into the pin | every bias of the macro is a copy of it |
| clk | vddd, 200 MHz | feeds the waveform generator and the logic |
| rst_n | vddd, active low | |
| trim[4:0] | vddd, offset binary | set by the tester after the trim search (`model/trim.py`) |
| data[7:0], valid | vddd | valid is high for one period when data changes |

## Use

The PDK tools (ngspice, xschem, Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD) and the
project's sign-off command `signoff` must be on the PATH, with `PDK_ROOT` pointing at the kit.
Two commands do all the set-up on a fresh machine:

- `make converter` builds every netlist, the cosimulation library and the gate netlist, and runs
  the whole converter at typical on the sine bench. It prints each step; the sine bench takes
  about 10 to 16 minutes on one core and prints its figures only when ngspice has finished.
- `make test` runs the unit tests, the own layout rule script and `signoff run` on each
  configuration in `signoff/`.

`signoff` is the project's sign-off tool and is needed for both commands. Sweeps too long for CI
are make targets whose results are recorded: `make trim-steps` (every trim step on 20 mismatch
samples at tt, in `doc/design_notes.rst`), `make crossings` (each block's shortest bench at the
crossings of the specification's ranges, in `doc/crossings.rst`) and `make unresolved-window` (a
staircase of 1/256 LSB at fast that places the unresolved bench's inputs where the core leaves the
b3 decision unresolved, in `doc/design_notes.rst`). `make layout` draws the core's
leaf cells into `build/layout/`, and `make layout-plot` renders `doc/core_layout.png`.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which CI prints.

The offset trim that a tester runs is `model/trim.py`. It asks for a trim code and half a trim
step of input on standard output, reads back a line of output codes, and prints `trim_code = N`.

## Layout of the project

| folder | contents |
| --- | --- |
| cells/ | xschem leaf cells and symbols |
| spice/ | hand-written levels above the cells, and the DAC array generator |
| rtl/ | SAR logic, synthesis script and gate-netlist converter |
| benches/ | ngspice decks, command benches and the measurements they use |
| model/ | trim procedure (the error and noise model is not built yet) |
| layout/ | Magic Tcl script of the core's leaf cells, own LU.b and wide-metal spacing rules, plot script |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases) and fault patches (tests/faults) |
| doc/ | design review table, design notes, layout notes, crossings and the layout plot |
