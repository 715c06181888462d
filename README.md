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

All figures are from the schematic (xschem netlists with the kit's pre-layout junction estimates
and estimated wire loads); nothing is drawn or extracted yet. They come from one whole `.ci/run`
on a clean clone with an empty HOME, which ran `signoff run signoff/hipsar.toml` on the first-cut
comparator core and ended SIGNOFF OPEN: every miss stands in `signoff/pending`. Offset rows are
the worst of 20 mismatch samples a corner, ripple rows the worst of 5. At slow the offset, ripple
and linearity benches give no figure, because the core misses recovery there: its decisions do
not change sign over the offset and ripple inputs, and the converter reads code 0 at every
linearity input.

| row | limit | tt | slow | fast | status |
| --- | --- | --- | --- | --- | --- |
| recovery.errors | 0 | 0 | 18 | 0 | open at slow |
| recovery.setup_margin_ps | >= 400 | 607 | 0 | 846 | open at slow |
| recovery.vce_max_v | <= 1.5 | 0.85 | 0.90 | 0.80 | met |
| recovery.energy_pj (stretch, whole core) | <= 0.6 | 1.71 | 1.52 | 2.13 | unmet, stretch |
| offset.after_trim_mv | <= 1.95 | 5.88 | no figure | 3.63 | open |
| offset.before_trim_mv (reported) | | 7.5 |  | 7.5 | |
| ripple.shift_mv | <= 1.0 | 0.25 | no figure | 0.25 | open at slow |
| converter_sine.max_error_lsb (16 of 17 codes) | <= 1.0 | 0.18 | | | met |
| linearity.max_error_lsb | <= 1.0 | 0.00 | no figure | 0.62 | open at slow |
| power.total_mw | <= 0.8 | 0.58 | | | met |
| model, logic bench and flow rows | | | | | not built |

At tt the sine bench read 17 codes with a fitted amplitude of 113.8 LSB (-1 dBFS is 114.1 LSB),
so vrefp = 0.59 V gives the 1 V full scale. Power splits into 348 uW from vdda (the 10 uA bias
current is drawn from vdda in the bench), 230 uW from vddd and 3 uW from the references; the clock
source's own 8 uW into the logic's clock pins is not counted. The energy figure counts the whole
core, because the core has one pair of supply pins, so it overstates the comparator's own share.

A third version of the waveform generator passed recovery at every corner but left the first
decision after park stale, which broke the converter (34.7 LSB on the sine at tt, schematic, in
the whole CI run made with it). It was reverted; the design notes give the details.

The whole `.ci/run` took 72 minutes (4318 s) on 8 cores and 388 CPU minutes, most of it in the
linearity and converter benches and the 60 offset runs; the unit tests (108, 23 minutes of
gate-level logic simulation) ran beside the sign-off. Since then the converter decks keep the
default reltol after a start-up at 1e-4, the trim search converts once a trial in one session,
the logic checks run in Icarus, and the power deck stops after three conversions. The benches
timed one at a time at tt on a shared machine:

| item | CPU minutes | before |
| --- | --- | --- |
| converter_sine | 16.7 | 29.9 |
| linearity (17-trial search, then four sessions of three inputs) | 32.9 | |
| power (0.597 mW) | 10.2 | 28 |
| unit tests (191; the one gate-level ngspice conversion at slow takes 14.4 of them) | 14.8 | 21 |

A whole run has not been timed since. `make converter` took 13 minutes on a clean build.

## Blocks

| block | source | what it is |
| --- | --- | --- |
| hipsar_level_shifter | cells/ (xschem) | cross-coupled vddd to vdda shifter |
| hipsar_dac_switch | cells/ | vrefp and vrefn switches of one group, sized by `scale` |
| hipsar_sample_switch | cells/ | sg13_hv transmission gate with a switched well |
| hipsar_comparator | cells/ | nMOS input pair, four npn13G2 a side, pMOS variable loads |
| hipsar_wavegen | cells/ | clock shift, delay line, phase logic, cl driver, replica levels |
| hipsar_ff_sense, hipsar_ff_level | cells/ | current-starved dynamic flip-flops on vdda and vddd |
| hipsar_trim_dac | cells/ | 5-bit offset-binary current steering, on only in track |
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
  the whole converter at typical on the sine bench.
- `make test` runs the unit tests and `signoff run` on each configuration in `signoff/`.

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
| signoff/ | configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases) and fault patches (tests/faults) |
| doc/ | design review table and design notes |
