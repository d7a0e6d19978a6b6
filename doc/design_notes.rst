Design notes
============

Each note records a failure met while the first cut was brought up, with its cause and the fix. Every figure is from the schematic, and each note names the run behind it. Scratch runs were made on single blocks outside the project and were not kept.

Gilbert tail in triode
----------------------

With the RF gates biased at 0.95 V the RF pair needs a VGS of 0.83 V at its current, so the tail node sat at 0.12 V, below the tail's VDS,sat of 0.17 V. The tail carried 0.52 mA instead of 0.7 mA and the Gilbert cell's conversion gain fell to 6.3 dB (scratch transient of the Gilbert cell alone at tt with ideal bias sources). The gate bias was raised to about 1.20 V for the RF gates and 1.45 V for the LO gates, which puts the tail at 0.31 V.

Gate bias tracking the wrong way
--------------------------------

The first bias block made VBRF from a 5 um by 0.5 um diode plus a resistor drop. Because the reference current falls at ss_cold and the resistor rises, that ladder gave 1.09 V at ss_cold where the RF pair needs about 1.25 V, and 1.31 V at ff_hot where it needs about 1.15 V (hand calculation from the bias block's own corner runs). VBRF is now the gate of a diode-connected replica of the RF pair at the pair's own current density, sitting on a res_high_po that stands for the tail's VDS, so it follows the pair's VGS at every corner. In the signoff run of commit 7007a6e the irr bench printed rf_vds_min_v of 0.35 V at tt, 0.30 V at ss_cold and 0.42 V at ff_hot.

ifgm_r could not carry its current through R
--------------------------------------------

The plan split R into two halves from each source to one tail. Each half would drop 0.75 mA times 2.8 kohm, 2.1 V, more than the supply. R now sits whole between the two sources and each source has its own cascoded sink (the ``ifsink`` cell), exactly as in ifgm_c. No DC flows in R. The sinks' noise now reaches the output differentially, and the noise bench at tt in the signoff run of commit 7007a6e shows the four sink devices as the largest contributors, together about 70 % of the output noise.

IF pair headroom at ss_cold
---------------------------

At ss, 1.62 V and -40 C the IF pair's gates sit near 1.2 V. With nfet_01v8 the sources fell to 0.31 to 0.41 V in scratch .op runs of the pair with ideal bias, which leaves no room for a cascoded sink. The pair uses nfet_01v8_lvt, 240 um wide, which holds the sources near 0.49 V at ss_cold. The wide pair raises x = gm R/2 to about 43 at tt and the source node capacitance to about 120 fF a node (scratch .op and .ac of the pair at tt). The fixed lag network at ifgm_r's inputs cancels the fixed part of the resulting lead, and row 3 holds at every corner in the signoff run of commit 7007a6e.

Resistor choice
---------------

The rdrift bench compares res_high_po and res_generic_po of equal value. At tt it printed an RC drift from 27 C of -2.5 % at -40 C and +3.0 % at 85 C for res_high_po, against -5.6 % and +5.5 % for res_generic_po (signoff sim of the rdrift bench on the schematic, commit 55eaab6). MIM has no temperature coefficient in the kit. res_high_po is used for R and for the bias resistor, because its drift after the 27 C trim is about half as large.

Sink output resistance below the review target
----------------------------------------------

The cascoded sinks (two nfet_01v8 of 75 um by 0.5 um) give 83 to 195 kohm in the pair bench of the signoff run of commit 7007a6e, against the review's target of 0.5 Mohm. The bottom device's r_o at a VDS of 0.3 V is only a few kohm at this length. Row 3 still holds at every corner because the lag network absorbs the fixed part, but the spread of the sink's r_out over corners eats into the phase margin of the row. Two attempts were run with signoff sim on the tree of commit 602ee21, the pair bench at all three corners and the irr bench at ff_hot, and then undone.

.. list-table::
   :header-rows: 1

   * - Sink
     - r_out tt, ss_cold, ff_hot (kohm)
     - Result
   * - 75 um by 0.5 um under a 75 um by 0.5 um cascode (kept)
     - 137, 195, 83
     - row 3 at 91.1, 92.0 and 90.2 degrees
   * - bottom device 150 um by 1 um, VBN diode and CMFB tail lengthened to match
     - 183, 268, 99
     - IRR at ff_hot fell from 36.3 to 34.9 dB (irr bench) and row 3 at ss_cold moved to 92.2 degrees, so the change was undone
   * - both devices 150 um by 1 um
     - 157, 222, 94
     - the longer cascode loses more gm than its r_o gains

The bottom device sits only about 0.13 V above its saturation voltage, so its r_o stays low whatever its length. A regulated cascode, or more VDS on the bottom device where ss_cold leaves room, is the next step. This stands in ``signoff/pending``.
