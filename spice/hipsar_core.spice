.subckt hipsar_core inp inn clk park trim[4] trim[3] trim[2] trim[1] trim[0] ibias decp decn vdda vddd vss
xbias ibias nbias pbias vdda vss hipsar_bias
xwave clk park cl trk rgn strobe nbias vdda vddd vss hipsar_wavegen
xcomp inp inn outp outn cl trk rgn trimp trimn nbias vdda vss hipsar_comparator
xtrim trim[4] trim[3] trim[2] trim[1] trim[0] trk trimp trimn nbias vdda vddd vss hipsar_trim_dac

* ff_sense outputs are active low, ff_level restores them to vddd
xsense outp outn strobe senp senn nbias vdda vss hipsar_ff_sense
xlevel senp senn strobe decp decn nbias vdda vddd vss hipsar_ff_level
.ends
