Core layout
===========

The six leaf cells of the comparator core are drawn by one Magic Tcl script, ``layout/core.tcl``.
It places the kit's generated devices (sg13_hv and sg13_lv MOS, rppd, cap_cmim) and the kit's own
npn13G2 cell, and wires them on metal1 and metal2. Nothing is routed automatically. The level
shifter has no layout of its own, because its five instances are drawn flat inside the waveform
generator.

.. image:: core_layout.png
   :width: 100%

The plot is made by ``layout/plot.py`` (``make layout-plot``) from the built GDS. The input pair
and the npn latch are outlined in red on the comparator, at the bottom left.

Floorplan
---------

Every cell is built the same way:

- Devices stand in horizontal rows, one finger each, with drain and source strips left and right
  and the gate contact on top. Parallel fingers of one schematic device are separate devices,
  which LVS merges.
- Between two rows lies a channel of metal2 tracks at 0.6 um pitch. A drain or source is wired
  down on metal1 to its track in the channel below, and a gate up to its track in the channel
  above.
- A net has a metal1 spine at the cell's left edge, which joins its tracks, and its port label
  sits at the spine's foot on the bottom edge. The fast nets are wired locally instead (see
  Local wiring).
- A substrate tie column (p+ in an nMOS row, n+ in a pMOS row's well) stands at each end of a row
  and wherever the row has run 12 um from the last one.
- Resistors and MIM capacitors are placed above the rows, clear of every channel track. The MIM
  plates are brought down to metal1 by stepped via stacks outside the MIM.

Local wiring
------------

A spine at the edge and tracks that start there cost the small devices of the flip-flops and the
waveform generator most of their node capacitance. The nets a cell names with ``local`` get no
spine: each of their tracks starts 0.6 um left of the net's leftmost stub, and a metal3 riser
there joins the tracks through via2. A port label of such a net sits on its lowest track. Risers
that would come closer than 0.6 um to another riser over the same heights move left. A metal2
line outside the channels (``reach``) of a local net spans its first and last point and the
riser.

A net can also be anchored (``anchor``): its riser stands where the cell puts it, and each track
runs from its leftmost to its rightmost stub through the riser. The comparator anchors outp and
outn 1.2 um left and right of the rows' common centre, so that both outputs have tracks of the
same length on both sides of the riser.

The local nets are outp, outn, trimp, trimn, src and emit in the comparator, qp, qn, x1 and x2
in ff_sense, every inner net and output of ff_level, trk, rgn, cl, trkf and rgnf in the waveform
generator and u0 to u4 in the trim DAC.

A dot in a channel's list keeps its slot empty. The comparator uses empty slots beside the
outputs and trim nodes in place of ground shields, because a shield at 0.3 um spacing added
about 0.3 fF for every um of track.

Each cell's procedure opens with a table of its device sizes, one line a variant, with the
schematic devices it stands for. A resize on the schematic is an edit of that line.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows from the bottom
     - Size (um)
   * - hipsar_comparator
     - tail mirror, switches and trim resistors; input pair; npn latch; pMOS loads
     - 70 x 60
   * - hipsar_trim_dac
     - six rows of seven 20 um2 units; steering switches; dummy sink and reference copy; bit
       inverters on vddd; pMOS mirror on vdda
     - 175 x 94
   * - hipsar_ff_sense
     - nMOS tail, input and cross-coupled devices; pMOS loads and precharge
     - 27 x 28
   * - hipsar_ff_level
     - nMOS tail and inputs; pMOS pull-ups on vddd
     - 25 x 22
   * - hipsar_bias
     - diode and mirror nMOS with end dummies; pMOS diode; 38 um rppd and 18 um cap_cmim above
     - 76 x 57
   * - hipsar_wavegen
     - thin-oxide nMOS and pMOS on vddd; two thick-oxide nMOS rows; thick-oxide pMOS on vdda;
       the pMOS on the vreg and vtr wells; replica rppd and two 23 um cap_cmim above
     - 208 x 165

Matching
--------

- The input pair is one row of ten 10 um by 1 um devices, ``D A B B A B A A B D``. A (inp to
  outn) and B (inn to outp) have their centroids at the row's centre, and the dummies at the ends
  are tied to vss.
- The latch is one row of eight kit npn13G2 cells, ``A B B A A B B A``, at a 7.1 um pitch, which
  keeps their pSD 0.4 um apart. Their emitters share one metal2 line.
- The pMOS loads are four 3 um devices in one well, ``A B B A``, between the latch's middle
  collector stubs.
- In the comparator the input tracks and the spines lie between vss shields. The outputs and the
  trim nodes have an empty slot on either side instead. Both outputs rise on risers at the
  rows' centre, and the two sides' stubs alternate along the rows, so each output has tracks of
  the same length and the extracted outputs differ by less than 1 fF.
- In the trim DAC the 31 bit units, the half-range unit H, the seven reference units R and three
  dummies fill six rows of seven. Each group is point symmetric about the array's centre, and bit 0
  and H sit next to each other at the centre.
- In the flip-flops the two sides' nets take the outer spines and tracks, with quiet nets between
  them, so that qp and qn do not couple.

How to run
----------

.. code-block:: sh

   make layout                                          # build/layout/CELL.gds
   signoff run signoff/hipsar_core.toml --only drc,lvs,pex
   make check-layout                                    # own LU.b and wide-metal spacing
   make layout-plot                                     # doc/core_layout.png

Magic writes rppd without EXTBlock, so ``layout/mend_rppd.py`` draws it into the GDS that signoff
reads. A drawn cell is compared with its xschem netlist less the estimated wire loads (``Cw*``),
because extraction now gives the real ones (``build/layout/schematic/``).

Results
-------

From ``signoff run signoff/hipsar_core.toml --only drc,lvs,pex`` and ``make check-layout``:

.. list-table::
   :header-rows: 1

   * - Cell
     - KLayout DRC
     - netgen LVS
     - LU.b worst (um)
     - Wide-metal spacing
   * - hipsar_comparator
     - clean
     - match
     - 17.43
     - pass
   * - hipsar_trim_dac
     - clean
     - match
     - 5.73
     - pass
   * - hipsar_ff_sense
     - clean
     - match
     - 5.25
     - pass
   * - hipsar_ff_level
     - clean
     - match
     - 3.99
     - pass
   * - hipsar_bias
     - clean
     - match
     - 5.10
     - pass
   * - hipsar_wavegen
     - clean
     - match
     - 6.19
     - pass

Wiring capacitance
~~~~~~~~~~~~~~~~~~

Every capacitor of the extracted netlist that touches a net counts in full, to ground or
coupling (``layout/net_caps.py`` on ``build/extracted/CELL.spice`` from ``signoff extract``).
Before is the same cells on spines, after is with local wiring; the cell totals are the pex
figure CELL.wiring_fF. The bias has no local net; its total went from 56.2 to 48.8 fF with the
shorter filter resistor.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - Before (fF)
     - After (fF)
     - wiring_fF before
     - wiring_fF after
   * - hipsar_comparator
     - outp, outn
     - 73.0, 79.8
     - 52.5, 59.1
     - 351.8
     - 306.9
   * - hipsar_ff_sense
     - qp, qn, x1, x2
     - 21.3, 17.2, 22.6, 19.9
     - 14.6, 13.1, 8.2, 6.1
     - 110.5
     - 85.1
   * - hipsar_ff_level
     - qp, qn, ap, an, bp, bn
     - 12.9, 10.8, 23.0, 22.1, 19.2, 17.6
     - 7.2, 6.6, 11.8, 15.1, 10.7, 11.8
     - 97.3
     - 68.2
   * - hipsar_wavegen
     - trk, rgn, cl, trkf, rgnf
     - 71.8, 129.6, 62.5, 95.4, 107.5
     - 21.1, 56.4, 34.1, 51.5, 62.3
     - 2790.8
     - 2632.9
   * - hipsar_trim_dac
     - u0, u1, u2, u3, u4
     - 37.3, 47.0, 101.8, 164.7, 193.4
     - 24.6, 30.8, 72.1, 149.7, 178.1
     - 1267.5
     - 1215.1

The u nodes of the higher trim bits gain least, because their units are spread over all six rows
of the array and each row's track still crosses it.

In the third round the comparator's outputs rose on anchored risers at the rows' centre, with
empty slots instead of shields beside the outputs and trim nodes, and the trim nodes, src and
emit became local. The cell's wiring_fF went from 306.9 to 207.5 fF. Its schematic now carries
these loads as Cw1 to Cw4, with the 6 um loads and 48 uA tail that recovery needs with them:

.. list-table::
   :header-rows: 1

   * - Net
     - Second round (fF)
     - Third round (fF)
     - Schematic estimate (fF)
   * - outp, outn
     - 52.5, 59.1
     - 24.0, 24.7
     - 26 (Cw1, Cw2)
   * - emit
     - 19.8
     - 13.7
     - 14 (Cw3)
   * - src
     - 11.4
     - 4.3
     - 5 (Cw4)
   * - trimp, trimn
     - 29.8, 30.2
     - 11.7, 11.3
     - none

The planted fault ``pair_tie_missing`` leaves out the tie at the right end of the input pair row.
The own LU.b measure then finds N+ 37.95 um from a tie, and the ``faults`` check counts it caught.

Open points
-----------

Every cell is DRC clean and matches its schematic. In the third round the comparator was drawn
compactly and its schematic re-sized to carry the drawn wiring. We ran the recovery bench with
only the comparator extracted, the rest schematic (``signoff sim CONFIG recovery --corner X`` on
a copy of ``signoff/hipsar_core.toml`` whose other drawn cells have ``layout = ""``), and the
comparator's schematic with its wire estimates in the converter's configuration
(``signoff sim signoff/hipsar.toml recovery --corner X``, bias extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted comparator: errors
     - Setup margin (ps)
     - Schematic with Cw1 to Cw4: errors
     - Setup margin (ps)
   * - tt
     - 0
     - 889
     - 0
     - 943
   * - slow
     - 1
     - 562
     - 0
     - 654
   * - fast
     - 1
     - 987
     - 0
     - 1054

All three trip points are found at every corner. The misses at slow and fast were each the
first decision after park, at trim code 31 at slow and code 0 at fast. With the latch's
keep-alive switched off while parked (M10, a 1 um pMOS in the loads' well), the same runs give 0
errors and 904, 535 and 970 ps at tt, slow and fast, so the converter's configuration now
extracts the comparator as well as the bias. In the whole CI run the converter's recovery rows
were met there at every corner (0 errors; 904, 535 and 968 ps). See the design notes, Core
layout, third round.

With all six cells extracted (``signoff sim signoff/hipsar_core.toml recovery --corner tt``)
decp still never rises: 12 errors, no setup margin and no trip point. The flip-flops, the
waveform generator and the trim DAC fail when extracted alone, and were not changed in this
round.

Other points:

- The doubled tail doubles the mirror's gate load on nbias. With the extracted comparator at tt,
  V_tr and nbias still settle to 0.1 mV in 45 and 35 ns, as before the change.
- The comparator energy in the recovery bench rose from 2.65 to 2.87 pJ at tt on the schematic
  with the 48 uA tail; that row is a stretch row and was missed before.
- The level shifter has no layout of its own. Its instances are flat in the waveform generator.
- Antenna rules are not run, and there is no LEF abstract.
