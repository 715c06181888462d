.subckt hipsar_core inp inn clk park trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn
+ vdda_cmp vddd_cmp vdda vddd vss

* COMPARATOR, WAVEFORM GENERATOR AND TRIM DAC
* These take their own supply pins, so that the comparator energy is measured on them alone.
xwave clk park cl trk rgn strobe dump nbias vdda_cmp vddd_cmp vss hipsar_wavegen
xcomp inp inn outp outn cl trk rgn dump trimp trimn nbias vdda_cmp vss hipsar_comparator
xtrim trim[4] trim[3] trim[2] trim[1] trim[0] trk trimp trimn nbias vdda_cmp vddd_cmp vss hipsar_trim_dac

* BIAS AND FLIP-FLOPS
xbias ibias nbias pbias vdda vss hipsar_bias
* ff_sense outputs are active low, ff_level restores them to vddd
xsense outp outn strobe senp senn nbias vdda vss hipsar_ff_sense
xlevel senp senn strobe decp decn nbias vdda vddd vss hipsar_ff_level
.ends
