Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was taken.
Figures are from the schematic unless stated.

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
