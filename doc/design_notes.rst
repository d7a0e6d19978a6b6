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

IF sink cascodes out of saturation at ss_hot_low
------------------------------------------------

At ss_hot_low (ss devices, 1.62 V, 85 C, res and cap low) the pair bench on the schematic of commit 5bf5c38 (``signoff sim signoff/cerqmix.toml pair --corner ss_hot_low``) gave a phase of 69.3 degrees and a sink output resistance of 5.4 kohm, and the trim search railed at code 15. The irr bench gave 13.2 dB there. The constant-gm bias raises every current as R falls and as the heat lowers the mobility, so each sink carried 0.98 mA. The mixer loads dropped 0.45 V and the IF pair took 0.69 V of VGS, which left the sink 0.48 V. The bias held the bottom device near 0.30 V at every corner, so the cascode kept 0.18 V against a saturation voltage of 0.25 V (scratch .op of the pair bench's circuit at ss_hot_low).

The fix works on both the headroom and its split.

* The cascode gate now comes from a replica of the IF pair source in the bias block. Seven mixer load units on a VBT mirror give the mixer output level, an nfet_01v8_lvt at the pair's current density hangs from it with its drain 0.55 V below VDD, and a divider across its source sets the sink's inner node near 0.45 of the pair source voltage. Each sink device then keeps its share of the headroom at every corner, and the bottom device gets the surplus where there is one.
* The cascode is 150 um by 0.5 um and the bottom device 300 um by 1 um. The wider devices lower the saturation voltages to about 0.16 V at ss_hot_low, and the longer bottom device raises its r_o.
* The sink current is 0.58 mA at tt (VBN diode 25 um by 1 um), which keeps x = gm R/2 between 33 and 36 at the four corners (scratch .op).
* The mixer loads are 15 % lower (0.99 kohm), which lifts the pair sources by 0.06 V at ss_hot_low. The RF pair is 24 um wide instead of 16 um, which wins back most of the gain at the same load drop.

The irr, pair and other benches in ``signoff run signoff/cerqmix.toml`` on the schematic of commit 689e840 gave the figures below. That run took ifcore from its schematic with wire-load estimates, not from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase (deg)
     - sink_rout_kohm
     - IRR (dB)
     - Gain (dB)
   * - tt
     - 90.97
     - 284
     - 38.5
     - 9.8
   * - ss_cold
     - 91.50
     - 315
     - 31.9
     - 8.7
   * - ff_hot
     - 90.69
     - 248
     - 40.6
     - 9.4
   * - ss_hot_low
     - 89.10
     - 81
     - 32.8
     - 11.0

Note that sink_rout_kohm drives one sink alone, whose cascode gate shares VBC with the four sinks of ifcore, so the figure includes the impedance of VBC at 10 MHz. In the pair's differential operation that impedance does not act. A scratch .ac sweep of one sink with an ideal cascode gate at ss_hot_low peaked at 160 kohm, which is the better measure of what the C path sees. The review's 0.5 Mohm target is still unmet at ss_hot_low.

The attempts below were run with ``signoff sim`` of the pair bench at ss_hot_low on the schematic, with copies of the circuit files changed as listed, and were not kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Phase (deg)
     - sink_rout_kohm
     - Why it fell short
   * - both sink devices 150 um by 0.5 um, bias unchanged
     - 75.2
     - 8.5
     - the bias still held the bottom device near 0.36 V, so the cascode kept 0.12 V against 0.20 V
   * - as above, cascode gate from the pair-source replica less a fixed drop of 0.21 V
     - 86.5
     - 23.7
     - the cascode stayed near its edge at ss_hot_low, and at ss_cold the fixed drop left it 0.15 V, so r_out there fell to 97 kohm
   * - as above, 0.57 mA and a divider across the replica source
     - 84.8
     - 23.7
     - the replica read the pair source 0.05 V high at ss_hot_low, because its drain sat 0.3 V higher than the pair's and most of its current came from the divider
   * - as above, most of the replica's current from a VBN mirror
     - 87.1
     - 38.0
     - the replica still read the pair source 0.04 V high, and with 0.49 V of headroom even the best split gave only 75 kohm in a scratch sweep
   * - bottom and cascode both 300 um by 1 um, mixer loads 15 % lower
     - 85.6
     - 45.8
     - the 0.5 um replica diode does not follow a 1 um cascode's VGS, so the inner node sat 0.08 V high, and the wide cascode doubles the diffusion on the pair sources
   * - cascode 150 um by 0.5 um, bottom 300 um by 1 um, mixer loads 15 % lower (kept)
     - 88.9
     - 74.7
     - met, before the LO bias and resistor changes below

LO switch gates above their rating
----------------------------------

At ff_hot the irr bench (``signoff sim signoff/cerqmix.toml irr --corner ff_hot`` on the schematic of commit 5bf5c38, with the gates recorded from t = 0) read 2.43 V on the switch gates at the first LO edge and 2.01 V over the last 200 ns, against the 1.95 V terminal limit of nfet_01v8. At ss_hot_low the first edge reached 2.17 V. VBLO sat 0.25 V above VBRF across a resistor whose drop grows with the reference current, which gave 1.58 V at ff_hot. The capacitive divider passed 0.43 of the pin step. The first edge after a static pin lifts a gate by the whole divided step, so the peak is VBLO plus 0.43 VDD.

VBLO is now the gate of a diode-connected switch replica at the density of a balanced quad, whose source sits on a resistor that gives 0.45 V at tt, the tail's VDS and 0.2 V for the RF pair. VBLO then follows the switches' VGS and no more. The divider passes 0.27 of the pin step. The irr bench now prints ``lo_gate_max_v`` over both whole transients, and the project's row ``lo_gate_rating`` holds it to 1.95 V. In the signoff run above it read 1.88 V at ff_hot, 1.80 V at ss_hot_low, 1.74 V at tt and 1.63 V at ss_cold. The smaller swing costs about 0.2 dB of gain, which scratch irr runs with the old divider showed at tt (8.89 against 8.70 dB, before the RF pair was widened) and at ss_cold (7.86 against 7.68 dB).

The attempts below were run with ``signoff sim`` of the irr bench at ff_hot on the schematic, with copies of the circuit files.

.. list-table::
   :header-rows: 1

   * - Change
     - lo_gate_max_v
     - model_error_db
     - Why it fell short
   * - VBLO from the switch replica on 0.53 V, divider 0.245
     - 1.94
     - 2.16
     - 10 mV from the limit, and the model row missed
   * - tail VDS 0.26 V, replica on 0.45 V, divider 0.29
     - 1.93
     - 2.00
     - model row at its limit
   * - divider 0.27
     - 1.88
     - 2.03
     - model row missed
   * - mixer load MIM 13 um by 13 um
     - 1.88
     - 1.80
     - little margin on the model row
   * - mixer load MIM 15 um by 15 um, output pole near 260 MHz (kept)
     - 1.88
     - 1.42
     - met

The model error grew once the loads were cut, because the mixer output pole rose to about 360 MHz. A lower pole brought it back, while moving the hold of the held-switch runs from 0.4 V to 0.2 V changed the model's figure by under 0.1 dB (scratch held-switch runs at ff_hot). This points to LO-rate products at the IF pair inputs, which the held-switch .ac does not see. With IRR near 41 dB at ff_hot, a residual of about 0.2 % already reads as 2 dB.

Gilbert gate ladder starved at low supply
-----------------------------------------

The old ladder fed VBLO, VBRF and the tail reference from one 25 uA pfet whose drain sat at VBLO. At ss_hot_low that was 1.47 V on a 1.62 V supply, so the pfet had 0.15 V and the ladder ran below its current (scratch .op of the pair bench's circuit at ss_hot_low). The RF gate bias and the LO gate bias now have a pfet each. VBLO's pfet keeps 0.25 V at ss_hot_low, and the tail sits at 0.30 V there against a saturation voltage of 0.23 V.

Poly resistor widths
--------------------

res_high_po was drawn at widths of 1, 2 and 0.5 um, which the kit's LVS does not recognise as its characterised devices. Every poly resistor now uses a kit width. R, the lag network and the bias's tracking resistor moved together to 1.41 um, so that they still track. A 1.41 um res_high_po measures about 278 ohm plus 230.3 ohm/um times l at tt and 27 C (scratch .op).

.. list-table::
   :header-rows: 1

   * - Resistor
     - Width (um)
     - Length (um)
     - Value at tt, 27 C
   * - R halves (ifgm_r)
     - 1.41
     - 10.95
     - 2.80 kohm
   * - lag resistors (ifgm_r)
     - 1.41
     - 5.31
     - 1.50 kohm
   * - bias gm units, four in parallel
     - 1.41
     - 23.1
     - 5.60 kohm
   * - mixer loads and their replica units
     - 2.85
     - 7.46
     - 0.99 kohm
   * - LO gate bias
     - 0.69
     - 42.9
     - 20.7 kohm
   * - CMFB sense
     - 0.69
     - 220.4
     - 104 kohm
   * - VCMREF
     - 1.41
     - 275.5
     - 63.7 kohm
   * - other bias resistors
     - 1.41
     - as listed in the schematic
     - value beside each

The RF gate bias resistors were already at 0.35 um. Every row was checked again in the signoff run above.

Trim range off centre on the extracted core
-------------------------------------------

The extracted core carries about 180 fF between SAC and SBC from the MIM array's busses, its own bottom-plate parasitics on every trim node and Magic's extra plate capacitance, so the fixed part grew. With the trim unit at 11.66 um and the C halves at 20.89 um, the pair bench on the extracted core chose code 4 at tt, 11 with res and cap low and 0 (railed) with res and cap high, whatever the process (``signoff sim benches/crossings.toml pair`` at the four corners and 22 crossings, extracted core, tree of commit 689e840 with the first layout). The code depends on the passives' corner alone, and low against high spans about 11.6 steps, which leaves no room for two steps of margin at each rail in 15 steps.

The LSB is now 0.058 C0 (trim unit 12.77 um) and each C half is three units of 10.14 um, as drawn. The same run on commit 29c878a chose 3 with res and cap high, 7 at tt and 12 with res and cap low, at every corner and crossing, three steps from each rail. The larger step costs up to 2.9 % of gain ratio before the temperature drift. In ``signoff sim signoff/cerqmix.toml irr`` on that commit the lowest IRR of the four corners was 34.5 dB at ss_cold.

Pair phase not centred
----------------------

With the lag MIM at 6.2 um the pair bench on the extracted core of commit 29c878a gave 88.75 to 92.02 degrees over the four corners and 22 crossings, 90.4 in the middle, so the lag at the R pair's input was a little too large. A 5.48 um lag MIM moved every figure down by about 0.6 degrees (88.29 to 91.26). The lag MIM is now 5.77 um, which gives 88.47 to 91.55 degrees in the same run on commit 3fdcc52, 1.55 degrees at worst from 90 on either side. The spread of 3.1 degrees comes from the passives' corner and temperature, because the lag network and the C path do not move together at the source nodes.

Lag network on the untrimmed RC
-------------------------------

The lag network at ifgm_r's inputs cancels the C path's deficit, mostly atan(1/x), which does not depend on RC. Its single MIM followed the untrimmed RC product, so at 27 C the passives alone moved the pair phase to 89.7, 90.8 and 92.4 deg with res and cap low, typical and high (review P1). The lag MIM is now six fixed units and a lag bank on TRIM3..TRIM0 in the C path's fixed-to-step proportion, each unit with its own switch as in the C bank, so that the lag follows the trimmed RC. The trimmed C grows with the code, and the C path's deficit with it, so the lag must grow in the same ratio. The lag resistors are 1.31 kohm instead of 3.0 kohm, which lets the lag MIM be large beside the gates' parasitics and lowers their noise. The lag's time constant also holds the mixers' output resistance, about 1 kohm, in series with the lag resistors.

The C bank's step is now 0.047 C0, so the passives' corners use codes 2 to 13 with at least one step kept from each rail, and the fixed C puts tt on code 6. Each attempt below was run with ``signoff sim`` of the pair bench at the five locked corners, in the order tt, ss_cold, ff_hot, ss_hot_low and sf_cold_high. Attempts 1 to 3 were working trees before commit 6c0d2aa, and the schematic runs used a scratch copy of signoff/cerqmix_core.toml without the layout, with the core's wire-load estimates.

.. list-table::
   :header-rows: 1

   * - attempt
     - C step, fixed C unit, lag unit, fixed lag unit, lag resistors
     - netlist
     - codes
     - pair phase (deg)
   * - 1
     - 0.051 C0 (8.34 um), 6.8 um, 2.73 um, 2.73 um, 3.0 kohm
     - schematic
     - 8, 4, 14, 14, 4
     - 90.22, 90.28, 90.16, 88.30, 90.95
   * - 2
     - 0.044 C0 (7.72 um), 7.59 um, 4.0 um, 4.43 um, 1.33 kohm
     - schematic
     - 7, 2, 14, 15, 2
     - 90.96, 90.89, 90.98, 89.36, 91.53
   * - 3
     - 0.049 C0 (8.18 um), 7.44 um, 3.74 um, 4.25 um, 1.33 kohm
     - schematic
     - 7, 3, 13, 13, 3
     - 90.40, 90.51, 90.30, 88.58, 91.18
   * - 3
     - the same
     - extracted
     - 6, 1, 12, 12, 1
     - 91.18, 91.55, 90.81, 89.09, 92.22
   * - 4 (commit 6c0d2aa)
     - 0.043 C0 (7.67 um), 7.61 um, 3.5 um, 3.87 um, 1.33 kohm
     - extracted
     - 6, 1, 13, 14, 1
     - 90.48, 90.65, 90.28, 88.53, 91.33
   * - 5 (commit cf17d64)
     - 0.043 C0 (7.67 um), 7.61 um, 3.6 um, 3.93 um, 1.33 kohm
     - extracted
     - 6, 1, 13, 14, 1
     - 90.65, 90.80, 90.46, 88.72, 91.48
   * - 6 (commit a848c29)
     - 0.043 C0 (7.67 um), 7.61 um, 3.6 um, 3.93 um, 1.31 kohm
     - extracted
     - 6, 1, 13, 14, 1
     - 90.55, 90.70, 90.30, 89.00, 91.29
   * - 7
     - 0.047 C0 (8.13 um), 7.36 um, 3.81 um, 3.82 um, 1.31 kohm
     - extracted
     - 6, 2, 12, 13, 2
     - 90.56, 90.70, 90.31, 89.02, 91.30
   * - 8
     - 0.047 C0 (8.13 um), 7.28 um, 3.81 um, 3.79 um, 1.31 kohm
     - extracted
     - 6, 2, 13, 13, 2
     - 90.56, 90.71, 90.30, 89.02, 91.30

Attempt 1 used only codes 4 to 14, and ss_hot_low lay 1.70 deg from 90. In attempt 2 the lag step was too large for the mixers' resistance in series, so at tt the phase error grew by 0.92 deg from code 0 to code 15, and ss_hot_low railed at code 15. Attempt 3 held the phase within 0.14 deg over the codes on the schematic, but the extraction added about 0.8 deg of lag from the lag array's wiring and moved every code down by one, and sf_cold_high came to 92.22 deg. In the irr bench on the schematic of attempt 3, sf_cold_high gave 28.83 dB at code 2, where a step was 6.8 % of the gain ratio.

Attempt 4 met the five corners, but the pair bench at the 22 crossings gave 88.36 deg at fs, 1.62 V, 85 C, res and cap low (``signoff sim benches/crossings.toml pair``, extracted core, commit 6c0d2aa). A larger fixed lag alone, 3.97 um units in a working tree after that commit, moved the code-1 corners more than the code-14 ones and gave 88.47 to 91.52 deg. Attempt 5 takes 0.7 fF more for each lag step and 4 fF less for the fixed lag, which also flattens the phase over the codes at tt on the extracted core. The same run on commit cf17d64 gave 88.54 deg (fs, 1.62 V, 85 C, res and cap low) to 91.48 deg (sf_cold_high) over the five corners and the 22 crossings, with codes 1 to 14 and none railed. The irr bench on the same commit (``signoff sim signoff/cerqmix.toml irr``, extracted core, schematic blocks) gave 39.46, 34.29, 37.78, 33.13 and 31.38 dB at the five corners.

At the twelve crossings with res and cap moved apart, taken from the list on main at commit 356608d into a scratch configuration, the pair bench gave 89.17 to 91.16 deg on codes 6 and 7 (commit cf17d64, extracted core). The irr bench gave 31.38 dB or more at the twelve crossings with res and cap both high or both low, and 32.75 to 40.31 dB at the three crossings with res and cap apart whose pair ratio lay farthest from 1. The model bench at sf_cold_high on the same commit gave 31.02 dB, 29.21 dB with 1 deg of LO quadrature error, and 29.06 dB at the worst of 30 mismatch samples, with the paths 4.05 % and 2.18 deg apart, the mixers included.

In attempt 5 the margin to 90 +- 1.5 deg was under 0.05 deg at both ends. Attempt 6 follows the merge of the constant-gm core built from the IF pair's device and the Gilbert loads' 150 MHz pole, with which x lies between 11.1 and 12.3 at every point of the pair bench. On that tree the pair bench gave 88.67 to 91.41 deg over the locked corners and 34 crossings with the lag resistors unchanged, and 0.1 um shorter lag resistors moved every figure down by 0.06 to 0.07 deg. On commit a848c29 the pair bench gave 88.61 deg (fs, 1.62 V, 85 C, res and cap low) to 91.34 deg (ff, 1.98 V, -40 C, res and cap high) over the five corners and the 34 crossings of benches/crossings.toml, on codes 1 to 14 with none railed, and the irr bench gave 39.29, 34.59, 37.29, 32.97 and 32.10 dB at the five corners. At the six crossings where the pair's phase or ratio lay farthest out, the irr bench gave 31.04 dB (ff, 1.62 V, 85 C, res high and cap low) to 42.75 dB. The model bench at sf_cold_high on the same commit gave 31.90 dB, 29.92 dB with 1 deg of LO quadrature error and 29.09 dB at the worst of 30 mismatch samples, with the paths 3.69 % and 1.96 deg apart. The low end sits at 1.62 V and 85 C with res and cap low, where the sinks' output resistance falls to 257 to 327 kohm and lags the C path by about 1 deg. The cold corners with res and cap high sit at code 1 and about 0.7 deg above tt.

Attempt 6 spanned 0.63 C0 with its 15 steps, short of the 0.70 C0 that ``tests/test_trim_bank.py`` asks of the bank, which leaves room for the switches' parasitics and the MIM's mismatch beyond the passives' corners. Attempt 7 takes the step to 0.047 C0 (a span of 1002 fF against 995 fF) and the lag step in the same ratio, and takes from both fixed parts what the six lower codes gained, so that the value at code 6 is unchanged. The passives' corners now use codes 2 to 13. The pair bench gave the figures in the table on the extracted core (``signoff sim signoff/cerqmix_core.toml pair``, working tree after commit 548380e), and 88.62 deg (fs, 1.62 V, 85 C, res and cap low) to 91.35 deg (ff, 1.98 V, -40 C, res and cap high) over the 34 crossings (``signoff sim benches/crossings.toml pair``), with codes 2 to 13 and none railed. The step in gain ratio grew from 4.3 % to 4.7 %, so the image rejection that half a step of gain ratio allows alone falls from 39.4 dB to 38.6 dB.

Attempt 7 missed the image rejection that the design holds at every crossing, 30 dB, at the five crossings at 85 C with res and cap high, 29.42 dB at worst (ff, 1.98 V, 85 C), and the worst of 30 mismatch samples of the model there read 28.72 dB (``make crossings`` and ``signoff sim benches/crossings.toml model --samples 30`` on commit a6c5270). At 27 C the high passives sat on code 2 with the ratio 2.4 % high, half a step, and res_high_po rises about 3.4 % from 27 C to 85 C (tc1 of 514 ppm/K) while the MIM has no temperature coefficient in the kit, so the ratio reached 5.6 % at 85 C. With the 0.043 C0 step of attempt 6 the same crossings landed on code 1 and gave 33.09 to 35.64 dB (``signoff sim benches/crossings.toml irr`` on commit a848c29), which shows that the position of a corner inside its step, and not the step, set the figure. Attempt 8 lowers the fixed C by about 1 % of C0, and the fixed lag with it, so that tt sits 0.8 % low on code 6 and the high passives 1.4 % high on code 2 at 27 C. On a scratch tree of attempt 8 the irr bench gave 31.16 to 32.65 dB at the five hot crossings with res and cap high, 38.18 to 40.03 dB at the four cold crossings with res and cap low, and 39.32, 37.44, 32.46, 34.66 and 34.04 dB at tt, ss_cold, ff_hot, ss_hot_low and sf_cold_high. ``make crossings`` on commit 7f4fabf, which holds attempt 8, gave 31.16 dB at the lowest of the 34 crossings and 29.59 dB at the worst of 30 mismatch samples there (``doc/crossings.rst``).

Note that the passives of a real part fall anywhere between the kit's corners, so a part can still land at the edge of a step. Half a step, 2.35 %, and the drift to 85 C, 3.4 %, then give about 5.7 % of gain ratio, which alone limits the image rejection to about 30.8 dB before the phase error and the mixers' mismatch, and the 29.42 dB of attempt 7 is what such a part reads at ff, 1.98 V, 85 C. A smaller step would need a fifth trim bit, and a smaller drift a resistor whose RC drifts less than res_high_po's.

LO gate peak between the corners
--------------------------------

The first ``make crossings`` on the extracted core (tree of commit baebd25) met every row at 22 crossings but one. With ss devices at 1.98 V, 85 C and res and cap low the LO switch gates peaked at 1.973 V, above the 1.95 V limit, while the four locked corners gave 1.88 V at most. The first edge after a static pin lifts a gate by the divider's ratio times VDD, and VBLO is highest with slow devices in the heat with low res, where the switch replica's VGS and its resistor's drop are both largest. No locked corner has slow devices at the top of the supply.

The divider now passes 0.23 of the pin step (series MIM 9 um instead of 10 um). ``signoff sim benches/crossings.toml irr`` at that crossing then gave 1.895 V, and at ff devices, 1.62 V, 85 C, res and cap high the gain fell from 6.70 to 6.56 dB against the 6 dB row. The project's row ``lo_gate_rating`` now runs at 1.98 V at every corner, so the case stays in the signoff run.

Held-switch leak in the mismatch samples
----------------------------------------

The held-switch runs muted the path not being measured by holding its quad balanced at 0 V. Both RF pairs stay driven, and a quad's threshold mismatch against a 0.4 V hold lets about 2 % of that path through, 90 degrees away from the path being measured. Each mismatch sample's trim search and model then carried a phase error that real switching does not have. The model bench over the 30 samples at tt on the extracted core of commit da7fc7e gave a worst IRR of 33.43 dB, with the phase error at the chosen code between -1.88 and +0.61 degrees at 27 C.

Each path's gain is now half the difference of its quad held at +0.4 V and at -0.4 V, with the other quad at +0.4 V in both runs. The other path's output is the same in both runs and cancels. The same run gave a worst IRR of 36.30 dB, the phase error at the chosen code lay between -0.63 and -0.47 degrees, and the spread that is left comes from the trim step, whose gain ratio lands within 2.9 % of unity.

Noise bench referred to the gates
---------------------------------

The noise bench referred the source noise to the RF pair gates and left out the input coupling, whose gain is 0.962 at 915 MHz, so its figure was 0.34 dB optimistic (28.01 dB against 28.35 dB at tt, ``signoff sim signoff/cerqmix.toml noise`` on the extracted core of commit da7fc7e). The bench now refers the source to the EMF of the RF port through an .ac of the input at 915 and 895 MHz, like the model's noise estimate, and the two agree within 0.001 dB at the four corners. The estimate counts the RF pairs' flicker noise at 10 MHz, which is 12 to 15 % of the output noise with the quads held. A switching quad moves it away from the IF, so the held-switch figure is pessimistic by about 0.6 dB. That noise is now left out (note ``RF pair flicker counted at the IF``).

RF pair flicker counted at the IF
---------------------------------

The held-switch .noise counted the RF pairs' and the Gilbert tails' 1/f noise at 10 MHz, 14.0 % of the output noise at tt. A switching quad chops that noise up to LO +- IF, so it never reaches the IF, and it was most of what the mixers gave there. The mixers alone gave 20.4 dB in the signoff run of d116568, and 11.4 dB without that noise and at the gate level below. The gates were also held at +-0.4 V about VBLO, twice what the divided LO gives them, so the RF pairs sat at 0.50 V of VDS instead of 0.34 V.

The noise bench and the model's noise now leave out those 1/f generators and no others, and fail when a listing lacks one of them. The gates are held at the LO's own level, the divider's ratio from an .ac of the LO pins times VDD/2, which is 0.204 V at tt. The estimate moved from 28.35 to 27.69 dB at tt (``signoff sim`` of the noise bench on the extracted core, tree of 33ec1a9), and the four IF sinks now give 80 % of the output noise.

Image tone ringing at the start of the irr record
-------------------------------------------------

Shortening the irr transients showed that the image run's IF rings for about 100 ns after the LO and RF start, longer than the wanted run. With the 200 ns window opened 50 ns after the start the IRR read 1.23 dB high at tt, and at 90 ns still 0.15 dB low (irr bench on the extracted core, tree of 37212bf). The window now opens at 120 ns, where IRR lies within 0.03 dB and gain within 0.01 dB of the old 200 ns settling, at tt and ss_hot_low, with a 20 ps maximum step. The run is 320 ns instead of 400 ns, and ``idd_ma`` is a time average over the window, because a plain mean of the samples read 0.6 % high and moved with the step.

Mixer compression at ss_cold
----------------------------

Once the p1db bench ran at every corner, ss_cold missed the -18 dBm limit at -18.08 dBm (p1db bench on the extracted core, tree of 0ed690a), while tt gave -15.56, ff_hot -16.67 and ss_hot_low -14.75 dBm. Scratch transients at ss_cold with the mixer outputs saved, on the extracted core and schematic blocks of commit 0ed690a, showed that the Gilbert cells compress, not the IF stage: at -18 dBm the mixers' 10 MHz output was 0.94 dB down and the IF 1.02 dB. Raising VBLO by 50 mV or the LO divider to 0.27 moved neither, so neither the RF pairs' drain headroom nor the switches' steering was the cause. The constant-gm bias holds the RF pairs' gm but gives them 30 % less current at ss_cold, so their overdrive, and with it their input range, is smallest there.

The RF pairs are now 16 um wide instead of 24 um, with the VBRF replica narrowed to the same density. In the scratch runs 20 um bought 0.07 dB of compression at -18 dBm for 0.08 dB of gain, and 16 um 0.27 dB for 1.0 dB. The p1db bench at ss_cold then gave -16.74 dBm with a small-signal gain of 7.28 dB, and the irr bench at tt 8.55 dB of gain against 9.39 dB before (``signoff sim`` on the extracted core, commit 4c1accb). The lower mixer gain raises the noise figure estimate by about as much, which the noise redesign has to win back.

Model bench time-outs under load
--------------------------------

With the crossing and p1db work running beside it, ``signoff sim signoff/cerqmix.toml model --corner tt`` ran its 30 mismatch samples eight at a time and 8 of them passed signoff's 5 minute limit, so row irr_model_mismatch had no value there (tree of 214203b). The samples took 31 CPU minutes in all when they were rerun on a quieter machine, about one minute each, but eight at a time beside other runs a sample can take several times that, so the bench now has 10 minutes. The same samples then all ran, and in the CI run of commit 46b7941 every sample gave its value.

Quad starved by the drain bleed at ss_cold
------------------------------------------

With the RF pairs at twice the first current and 47 % of it bled into their drains, P1dB at ss_cold was -18.00 to -18.37 dBm, and the mixers compressed by 0.9 dB at -18 dBm while the IF stage compressed by less than 0.2 dB (scratch transients of the p1db decks with the mixer outputs recorded, schematic blocks, attempts 4 and 8 of `doc/noise.rst`). The quad's DC at ss_cold fell below the peak RF current, so the switches cut off on the peaks. The bleed now feeds the mixer outputs, so the quad carries the whole RF pair current, and its sources are wide enough to keep 0.12 V of VDS,sat, because the loads drop only 0.26 V at ss_cold.

CMFB phase margin with the smaller load
---------------------------------------

The 100 um pfet load has a twelfth of the first load's gate capacitance, and the common-mode loop's unity-gain frequency rose from about 3 MHz to 19 MHz at ff_hot. The phase margin fell to 14 deg there and to 30 deg at tt (cmfb bench on the schematic blocks, attempt 9 of `doc/noise.rst` before the fix). The CMFB output mirrors are now 4 um long, which cuts the loop gm to about a quarter, and the compensation MIM is 4 pF instead of 1.8 pF. The schematic then gave 52 deg at ff_hot and 70 deg at tt. With the extracted core in the loop, the cerqmix run of commit 2ab5b87 gave 62.9 deg at ff_hot and 74.0 deg at tt.

Trim railed at ss_cold on the redrawn core
------------------------------------------

The first extraction of the core drawn for the noise redesign trimmed at code 3 at tt and railed at code 0 at ss_cold (pair bench on the extracted core, ``signoff sim signoff/cerqmix_core.toml pair``, tree of 0c6b316 with the bias of 65147d1). The SAC and SBC busses run side by side in every channel of the MIM array and add 117 fF between the C pair's sources, with about 50 fF from each to VSS, while the core's wire-load estimate had 15 fF to VSS and no coupling. The six fixed C units are now 6.5 um instead of 7.9 um, the estimate in circuits/wires.sp carries the extracted coupling, and the lag MIM grew from 6.7 to 6.9 um to centre the phase. The cerqmix_core run of commit 2ab5b87 then trimmed at codes 7, 3, 12 and 12 at tt, ss_cold, ff_hot and ss_hot_low, with the pair phase between 87.96 and 92.12 deg.

IF dead for tens of microseconds after power-up
-----------------------------------------------

Review case N2 was measured before the fix with a whole-circuit transient at ss_cold (code 3, VDD ramped from 0 V in 1 us, LO pins static, RF off, the extracted core with the schematic blocks of commit 88d8c0e, a scratch deck that was not kept). The reference was up by 1.5 us, but VCTRL, which the 4 pF MIM to VDD had carried up with the supply, came down at about 20 mV/us, the CMFB's output current of about 0.15 uA into some 8 pF. The IF outputs and the pair sources sat at VSS with the sinks in triode, and the IF common mode came within 10 mV of its final value only 80.5 us after VDD reached 90 %. A linear fix cannot meet 10 us, because the loop's unity-gain frequency is set by the CMFB's gm times the gain from VCTRL to the IF common mode, which is large because the loads' gm works into the 52 kohm of the sense resistors, so a faster slew at the same gm needs an input range of several volts.

The CMFB now has a start-up boost, which pulls VCTRL down at 8 uA (tt) while the sensed common mode is below about 0.5 V, and EN low presets VCTRL at VDD with the outputs at VSS, so a wake from EN starts where a power-up does. The power bench gave wake-up times of 1.68 to 4.50 us and power-up times of 1.87 to 5.16 us over the four corners, and the CMFB phase margin stayed at 62.0 deg or more (``signoff sim`` of the power and cmfb benches, tree of b3f04ac, extracted core).

Start-up clamp short of the load's operating point
--------------------------------------------------

The first start-up aid was a pfet clamp from VCTRL to an 8 uA sink with its gate on the sensed common mode, which holds VCTRL below the common mode plus one pfet threshold. It was meant to release by itself as the outputs rose. With the outputs at VSS it stopped VCTRL near 0.8 V at tt, but the 100 um loads need VCTRL at 0.43 V to carry the sinks' 385 uA, and with VCTRL above that the sinks in triode held the outputs down. The wake-up took 21.7 us at tt (``signoff sim`` of the power bench on the working tree just before commit 076e0f9). The clamp was replaced by the boost, whose inverter decides on the common mode alone and whose pull-down has no floor.

Replica switch in the cascode bias
----------------------------------

The first cut opened the cascode replica with EN low through an nfet in series with the replica pair's drain. That drain sits at 1.23 V at tt, so the switch's gate drive was small and it dropped 334 mV, which took the replica pair's VDS away (scratch .op of the cmfb bench's deck at tt, tree of 44e7429). The switch now sits at the foot of the divider, at VSS, where it drops 6 mV, and VBC moved by 4 mV from the design without EN (the same .op, tree of b3f04ac, against commit 88d8c0e).

Latch-up spacing in the Gilbert bleed pair
------------------------------------------

The first draft of ``layout/gilbert.py`` drew xbp and xbn as one row of 16 fingers of 37.5 um each, with n-taps only in the columns at the row ends and in a row above it. Magic's full rules found 28 points of p-diffusion farther than 15 um from an n-tap (LU.3), all in the middle of the row (``signoff run signoff/cerqmix_gilbert.toml --only drc`` on the draft, before commit 4901708). The bleed pair is now three rows of 16 fingers of 12.5 um, each row ABBA with its own n-tap row, so no diffusion is more than 13 um from a tap. The total width and length of each device are unchanged, and the extracted gain moved by less than 0.01 dB in a scratch run of the schematic with nf=48.

The same draft ran the tail's source bus at the level that ``devices.pair`` gives a second source net. At 5 um fingers that level lies above the source strips' met1, and KLayout found 80 vias without a met1 enclosure (via.4a). The tail now passes its own bus levels.

Bleed reference finger width
----------------------------

The first drawn cell split xnb into two fingers of 2.2 um. At tt the extracted cell's outputs sat at 1.405 V against 1.425 V in the schematic. A scratch run of the schematic with nf=2 on xnb gave 1.403 V, so the narrower fingers carry less current, and the six-times mirror of the bleed pfets gives that deficit to the loads (``signoff sim signoff/cerqmix_gilbert.toml gilbert_gain --corner tt``, tree of c550994, against the same bench with ``--schematic``). xnb is drawn as one finger of 4.4 um, as the schematic gives it, and the extracted outputs now sit at 1.428 V at tt.

First drawings of the CMFB and the bias
---------------------------------------

The first CMFB layout passed LVS but failed both DRC decks (``signoff run signoff/cerqmix_cmfb.toml --only drc,lvs`` on the tree of d4c14f7 before it was committed). The met3 tracks ended 0.16 um past the outer via2, which left 0.06 um of met3 round the cut where 0.065 um is needed, so every track now runs on 0.2 um past its last stub. The n-taps and the 0.42 um pfets had wells only 0.77 um and 0.78 um across, below the 0.84 um minimum, so each n-tap and each pfet part now gets a well 0.25 um wider than the diffusion. The lvt loads stood more than 15 um from the nearest n-tap (latch-up rule LU.3), so n-taps now stand between the pfet groups. The met4 trunks began right of the device rows, and the plate net's trunk came within 0.4 um of the 45 um MIM's top plate, which the wide-metal spacing forbids, so the trunks now start right of the MIM row as well. In the bias a p-tap stood 0.375 um from the psdm of the gm resistor's array, against 0.38 um, and that tap now keeps a 1 um gap.

On the extracted CMFB the loop's phase margin at ff_hot is 54.4 deg against 62.0 deg with the schematic CMFB (``signoff run signoff/cerqmix_cmfb.toml`` on commit 9899695, against the cerqmix run of commit bcd5ac7, both with the extracted core). With the CMFB's extracted capacitances taken out of a copy of the bench's ff_hot netlist (``signoff sim`` of the cmfb_drawn bench on commit 5b162f6, the same layout), the margin came back to 62.4 deg, and taking out only those on dn, the node between xpbo and xnd that carries 0.5 uA, gave back 6 deg. Of these, 11.7 fF couples dn to dead, whose tracks and trunks run side by side. Widening the track pitch from 0.7 to 1.0 um and the trunk pitch from 1.0 to 1.5 um gave 54.3 deg (``signoff sim`` of the cmfb_drawn bench at ff_hot), because the longer wires added as much capacitance to VSS as they took from the coupling, so that change was undone. The row then held with 9.4 deg to spare, and with the constant-gm core on the IF pair's device it reads 65.8 deg at ff_hot (``signoff run signoff/cerqmix_cmfb.toml`` of commit c2c5867).

Model distance with the LO switching
------------------------------------

The held-switch model's distance from the transistors grew in the cold and with slow LO edges. The irr bench now records both mixers' differential outputs and splits the distance in two. The IF-band phasors of the mixer outputs are solved for each path's drive through the held responses of both mixer nodes, so the cross terms are taken out. Each drive over the model's (2/pi) times the RF input at the quad's LO phase is that path's switching factor. The held core driven by these drives gives ``irr_switched_db``, and its distance from the model is ``model_switching_error_db``. What stays between it and the transient is the core in operation, ``model_core_error_db``.

In every run the quads pass 0.85 to 0.97 of the square wave's fundamental, but the two paths' factors stay within 0.12 % and 0.17 deg of each other, so the switching moves the IRR by 0.63 dB at most. Most of the distance is the core, which adds about 0.05 mV at the IF in both sideband runs at tt (0.2 % of the wanted tone and 10 % of the image) and about 0.13 mV with 250 ps edges.

The figures below come from ``signoff sim signoff/cerqmix.toml irr --corner CORNER`` on the tree of dev/benches at 11ff7b8 and from ``signoff sim benches/crossings.toml irr`` at the crossings on the tree at a986b83, with ifcore extracted and the other blocks as schematic. The crossings are the eight cold points with the highest IRR in the last ``make crossings`` or with res and cap apart. The distance is the absolute value, and the two parts are signed, the transient's IRR less the model's.

.. list-table::
   :header-rows: 1

   * - Run
     - IRR (dB)
     - model (dB)
     - model_error_db
     - switching part (dB)
     - core part (dB)
   * - tt
     - 35.129
     - 34.576
     - 0.553
     - 0.151
     - 0.410
   * - ss_cold
     - 32.128
     - 31.634
     - 0.494
     - 0.077
     - 0.424
   * - ff_hot
     - 34.098
     - 33.955
     - 0.143
     - 0.121
     - 0.025
   * - ss_hot_low
     - 32.407
     - 32.835
     - 0.428
     - -0.101
     - -0.341
   * - sf_cold_high
     - 29.696
     - 29.327
     - 0.368
     - 0.046
     - 0.328
   * - tt, LO edges 150 ps
     - 35.947
     - 34.576
     - 1.371
     - 0.400
     - 0.980
   * - tt, LO edges 250 ps
     - 36.348
     - 34.576
     - 1.771
     - 0.626
     - 1.154
   * - x_ss_1v62_cold_low
     - 37.323
     - 37.905
     - 0.581
     - -0.096
     - -0.485
   * - x_ff_1v98_cold_low
     - 39.078
     - 38.540
     - 0.538
     - -0.026
     - 0.567
   * - x_ff_1v98_cold_reshigh_caplow
     - 32.080
     - 31.663
     - 0.417
     - 0.023
     - 0.402
   * - x_ff_1v62_cold_reslow_caphigh
     - 32.639
     - 32.245
     - 0.394
     - 0.019
     - 0.380
   * - x_ss_1v98_cold_reslow_caphigh
     - 30.479
     - 30.166
     - 0.313
     - 0.011
     - 0.304
   * - x_sf_1v98_cold_reshigh_caplow
     - 30.917
     - 30.632
     - 0.286
     - 0.018
     - 0.272
   * - x_ff_1v62_cold_low
     - 41.387
     - 41.599
     - 0.212
     - -0.099
     - -0.111
   * - x_tt_1v98_cold_low
     - 37.349
     - 37.175
     - 0.174
     - -0.034
     - 0.210

The two parts add to the signed distance within 0.015 dB, the rest being the difference between the composed blocks and the whole held circuit. The core's share takes the sign of the corner's own phase error, so it widens the distance at ss_hot_low and narrows it at ff_hot.

The core's share comes from the C pair. Scratch runs of the whole circuit with the quads held at tt (tree of 11ff7b8) drove tones into the mixer outputs. A 10 MHz test current into the I mixer's outputs kept the same transfer to the IF within 0.007 % with 4.6 mV of common mode at 1810 MHz added on every mixer output. With 2.1 mV differential at 1820 MHz on the C pair's inputs and that common mode, 36 uV reached the IF at 10 MHz, while the same tone on the R path's inputs gave 0.009 uV. In operation the mixer outputs carry the products that the 260 MHz output pole lets through, 3.9 mV at 1820 MHz and 1.2 mV at 1800 MHz differentially at tt, about 12 % of the IF content, and the crossovers put 7.3 mV of common mode at 1810 MHz on them with 250 ps edges (a scratch copy of the wanted transient that recorded the common mode). The C pair's gates sit on the mixer outputs, while the R pair's sit behind the lag network, which passes 0.24 mV of the 1820 MHz product. The common mode at the C pair's gates against its sources, which the trim bank's capacitance holds to 0.88 mV, moves the pair's gm at twice the LO, and that gm mixes the products down to the IF. Slower edges lengthen the crossovers and raise the common mode, so the share grows with them. A model fed by held-switch runs has no common mode from switching quads, so this term was not brought into the model.

Two more scratch runs at tt with 250 ps edges changed the mixer loads in copies of the bench's decks (tree of 11ff7b8, trim code 7 kept):

.. list-table::
   :header-rows: 1

   * - Mixer loads
     - model_error_db
   * - as drawn, 0.46 pF MIM from each output to VDD, pole near 260 MHz
     - 1.77
   * - 0.24 pF MIM across each mixer's outputs added, differential pole about halved
     - 1.16
   * - MIM 21 um by 21 um from each output to VDD, differential and common-mode pole near 150 MHz
     - 1.02

Both the differential products and the common mode take a share, so the pole that has to move is the single-ended one of the mixer loads, from 260 MHz to about 150 MHz. A low-pass at the C pair's inputs alone would do the same for the C path but would add phase to it, which the lag and the trim would have to be re-centred for. The mixer loads were changed to the 21 um MIMs, with the figures below.

The load MIMs xclp and xcln are now 21 um by 21 um, 0.90 pF each, which puts the pole of each mixer output to VDD near 150 MHz. The drawn cell is 6 um taller and passes DRC in both decks, LVS, extraction, its planted fault and its extracted held-switch gain row at the five corners, lowest 14.56 dB at ff_hot against 14.25 dB (``signoff run signoff/cerqmix_gilbert.toml`` on the tree of dev/gilbert at 23c47eb).

The table compares ``signoff sim signoff/cerqmix.toml irr --corner CORNER`` on the tree of dev/gilbert at 23c47eb with the same bench on the tree of 356608d, ifcore extracted and the other blocks as schematic. The trim search chose the same code at every corner.

.. list-table::
   :header-rows: 1

   * - Run
     - IRR before (dB)
     - IRR (dB)
     - model (dB)
     - model_error_db before
     - model_error_db
     - switching part (dB)
     - core part (dB)
     - gain_db before
     - gain_db
   * - tt
     - 35.129
     - 34.755
     - 34.482
     - 0.553
     - 0.273
     - 0.111
     - 0.167
     - 9.299
     - 9.283
   * - ss_cold
     - 32.128
     - 32.012
     - 31.763
     - 0.494
     - 0.249
     - 0.064
     - 0.188
     - 8.058
     - 8.034
   * - ff_hot
     - 34.098
     - 34.01
     - 33.898
     - 0.143
     - 0.112
     - 0.065
     - 0.049
     - 9.401
     - 9.39
   * - ss_hot_low
     - 32.407
     - 32.636
     - 32.781
     - 0.428
     - 0.145
     - -0.087
     - -0.072
     - 9.462
     - 9.451
   * - sf_cold_high
     - 29.696
     - 29.605
     - 29.425
     - 0.368
     - 0.18
     - 0.038
     - 0.145
     - 8.478
     - 8.453
   * - tt, LO edges 150 ps
     - 35.947
     - 35.206
     - 34.482
     - 1.371
     - 0.724
     - 0.302
     - 0.427
     - 8.888
     - 8.87
   * - tt, LO edges 250 ps
     - 36.348
     - 35.498
     - 34.482
     - 1.771
     - 1.016
     - 0.482
     - 0.539
     - 8.346
     - 8.326

The distance fell to 1.02 dB with 250 ps edges and to 0.28 dB or less at the five corners with the bench's own edges. The core's part fell the most, to less than half with both slow edges. The transistors' figure moved toward the model, not the other way round. At tt the IRR fell by 0.37 dB to 34.76 dB while the model's figure fell by 0.09 dB, so the stretch row ``irr_stretch`` (35 dB at tt), which the transistors met by 0.13 dB through the distance alone, is now missed by 0.25 dB. The lowest IRR is 29.61 dB at sf_cold_high, 0.09 dB below the figure before, against 28 dB.

The pole is common to both paths and adds about 3.7 deg of lag to each at 10 MHz, so the gain row fell by 0.016 dB at tt and by 0.024 dB at ss_cold, its lowest corner, to 8.03 dB against 6 dB. The rows that the loads also bear on still hold, all on the tree at 23c47eb:

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Before (356608d)
     - After
     - Limit
   * - irr_band
     - ``signoff sim signoff/cerqmix.toml model --corner tt``
     - 27.65 dB
     - 27.59 dB
     - at least 23 dB
   * - irr_band
     - same at ss_cold
     - 26.90 dB
     - 26.99 dB
     - at least 23 dB
   * - irr_model_mismatch, lowest of 30 samples
     - same at ss_cold
     - 30.10 dB
     - 30.20 dB
     - at least 28 dB
   * - p1db
     - ``signoff sim signoff/cerqmix.toml p1db --corner ss_cold``
     -
     - -16.99 dBm
     - at least -18 dBm
   * - wake_us
     - ``signoff sim signoff/cerqmix.toml power --corner ss_cold``
     -
     - 4.50 us
     - at most 10 us
   * - powerup_us
     - same
     -
     - 5.16 us
     - at most 10 us
   * - pair_phase_extracted
     - ``signoff sim signoff/cerqmix_core.toml pair --corner tt``
     - 90.796 deg
     - 90.792 deg
     - 87 to 93 deg

Constant-gm core on the IF pair's device
----------------------------------------

The first constant-gm core was built from nfet_01v8 at L 0.5, at a gm/I near 13, while the IF pair is nfet_01v8_lvt at L 0.15 near 22, so x = gm R/2 of one pair device did not follow the core over corners (review case P1). The pair bench now prints x from the operating point, as pair_x. On the tree of 80bcc4f with the pair bench of commit 3ca76ff, ``signoff sim signoff/cerqmix_core.toml pair`` (extracted core, schematic bias) gave 12.07, 11.27, 12.60, 11.62 and 12.62 at tt, ss_cold, ff_hot, ss_hot_low and sf_cold_high.

The core is now the pair's own device at its current density, 1.67 uA/um: xmn1 is 30 um at 50 uA, xmn2 four such units, and the gm-setting resistor five units of R's half in parallel, R / 10. The short lvt devices have little r_o, so both core branches are cascoded, and the pfet mirrors are lvt at L 4, which leaves xpg 74 mV above its saturation voltage at ss_hot_low (scratch .op of the pair bench's deck). In the runs of the first form the core held gm Rs of xmn1 between 1.117 and 1.148, and the pair's gm/I stayed 3.8 to 5.6 % above xmn1's, the pair's sources sitting 0.55 V above the body. Four forms of the VBN reference were tried with the pair bench on the extracted core, the second and third on scratch copies of the tree.

.. list-table::
   :header-rows: 1

   * - VBN reference
     - x at tt, ss_cold, ff_hot, ss_hot_low, sf_cold_high
     - Result
   * - half a sink, cascoded by VBC like the sinks (commit 3ca76ff)
     - 12.20, 11.48, 12.37, 11.73, 12.32
     - the IF common mode took 11.86 us to settle after EN at ss_cold and 10.04 us at sf_cold_high, against 10 us (power bench)
   * - the same cascode with its gate on the core's cascode gate vc
     - 21.1 at ss_cold, 17.9 at ff_hot
     - the diode's bottom device fell into triode and VBN rose, so the sinks carried far too much
   * - the cascode biased by its own current through 7.8 kohm of res_high_po
     - 12.05, 11.38, 12.19, 11.21, 12.30
     - wake-up 5.14 us at ss_cold, but a wider spread than the plain diode
   * - plain diode, as before (kept, commit 807ec6f)
     - 11.99, 11.22, 12.18, 11.27, 12.17
     - wake-up 4.84 us at ss_cold and 4.92 us at sf_cold_high

With the VBC cascode, VBC rose at 1.3 V/us from xpc's 3.3 uA at ss_cold, while VBN rose at about 3.7 V/us. Until VBC was up the cascode stayed off, and VBN overshot to 1.59 V. The CMFB tail and boost on VBN then drove VCTRL down to 0.10 V, and the outputs went to 1.53 V, from where the CMFB's small output current took about 10 us to bring VCTRL back to 0.23 V (scratch transient of the power bench's wake deck at ss_cold with VBN, VBC and VCTRL saved). The plain diode has no such state.

The x spread at the five corners is 0.96 with the kept reference, against 1.35 before. With the temperature moved to -40 and 85 C (``--at temp=-40,85``, same bench), x was 11.85 and 12.03 at tt against 12.35 and 11.87 before, and 11.22 and 11.50 at ss_cold's process, supply and passives against 11.27 and 11.02. The two ss corners are lowest. At ss_hot_low the sinks' bottom devices sit about 10 mV above their saturation voltage (scratch .op with the first reference in the table), so their current falls short of the plain diode's, which carries a VDS of 0.85 V.

With EN low the supply current at ff_hot is now 0.235 uA (power bench, schematic bias, tree of 807ec6f), against 2.9 nA in the cerqmix run of commit bcd5ac7, and at most 7.1 nA at the other corners. The lvt pfet mirrors, with their gates at VDD, leak 0.22 uA of it (scratch .op of the bias alone at ff_hot with EN low). The row allows 2 uA.

The first drawing of the new core failed the latch-up rule LU.2 at two points of the replica row, where the VBN diode's fingers stood more than 15 um from a p-tap once xnm was put beside them (``signoff run signoff/cerqmix_bias.toml --only drc,lvs``, before commit ce901fd). xnm now stands past the row's middle tap.
