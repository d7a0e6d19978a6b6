Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by reading and arithmetic. A second reading of the plan added case S1. A review of the landed schematic, which ran its benches where the first three corners do not reach, added cases X1 to X5, a review of the landed design of commit f6fd310 added cases N1 to N4, and a review of the second revision (commit 864c777), which ran the benches at 64 points of process, supply, temperature and passives, added cases P1 to P5. Each finding below is kept with the failing case, its severity, the fix and the test or run that covers it. Numbers in the failing-case column are the reviewers' hand arithmetic from the kit's model files, not simulation results. Where a run is named, its figures are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With LOQ lagging LOI and the C path leading by 90 degrees, summing the two paths straight cancels 915 MHz and passes 895 MHz, so every IRR figure reads about -30 dB.
     - high
     - The C path's outputs are crossed inside ifcore (ifgm_c OUTP to IFN). Every IRR figure is signed, the 915 MHz run over the 895 MHz run.
     - irr bench at every corner; ``tests/test_irr.py`` (records in both orders and with the I/Q sign swapped read -30 dB); planted fault ``loq_swapped``, which must fail function_typical.
   * - R2
     - The sink output resistance across C adds atan((R/2)/r_out) of lag. A plain sink of 31 kohm gives 81 degrees and 22 dB of IRR at tt.
     - high
     - Cascoded sinks with r_out of at least 0.5 Mohm at every corner.
     - pair bench, ``sink_rout_kohm`` at every corner; row pair_phase.
   * - R3
     - The plan counted the degenerated pair's gain twice and left out the body effect, so the 6 dB gain row was marginal at ss_cold.
     - high
     - Gain recomputed as (Z_d/R) x/(1+x)/(1+gmb/gm) a path, with mixer loads near 1.1 kohm.
     - irr bench ``gain_db`` at every corner (row gain).
   * - R4
     - The R pair's source nodes carry 70 to 98 fF at drawn size, which adds 1.0 to 1.4 degrees of lead and pushes row 3 out at ss_cold.
     - high
     - A fixed lag at the R pair's inputs (poly resistor and MIM, which track R and C) cancels the fixed part. Source nodes are kept small.
     - pair bench ``phase_deg`` at every corner, on the schematic now and on the extracted ifcore once drawn.
   * - R5
     - At res and cap high the RC product rises 28 %, and switch parasitics rail the trim search at code 0, leaving A = 1.08 at 85 C.
     - medium
     - Fixed part 0.64 C0 including switch parasitics, 15 steps of 0.048 C0 (0.058 C0 and a smaller fixed part since X2). The search prints its code and ``trim_railed``.
     - ``trim_code`` and ``trim_railed`` from the irr and pair benches at every corner; the crossing run with passives high, ff devices, 85 C and 1.62 V (not yet run).
   * - R6
     - A DC-coupled rail-to-rail LO at ss_cold drops the common source near 0.2 V and puts the RF pair in triode for part of each period.
     - medium
     - The LO is AC-coupled through a capacitive divider and biased at VBLO. Since X4 the divider passes 0.23 of the pin step, so a gate swings about 0.41 V peak-to-peak at 1.8 V.
     - irr bench ``rf_vds_min_v`` at every corner.
   * - R7
     - Planted faults could not be caught: a schematic patch inside a drawn ifcore changes nothing simulated, and a swapped trim bit is absorbed by a search over all codes.
     - medium
     - The LOQ swap is planted at the top, which stays schematic. The trim bit swap is caught by the trim_bank step test. The layout fault is planted in the layout script.
     - ``[[fault]]`` entries in ``signoff/cerqmix.toml``; ``tests/test_trim_bank.py``; the layout fault ``msb_top_plate_open`` in ``signoff/cerqmix_core.toml``, which must fail LVS.
   * - R8
     - The sinks and pfet loads meet a Gm of about 0.2 mS, so the DSB noise figure is estimated at 21 to 27 dB against the 14 dB stretch row.
     - low
     - No fix. The estimate stands and the stretch row is expected to stay unmet.
     - noise bench at tt, with the largest contributors printed.
   * - R9
     - The worst-corner IRR budget reused the typical phase error.
     - low
     - Budget recomputed at the worst corner.
     - irr_10mhz at every corner.
   * - S1
     - ifgm_r as planned carries each device's 0.75 mA through an R/2 half to one tail. Each half drops 2.1 V, more than the supply, for any R at x = gm R/2 = 30.
     - high
     - ifgm_r has the whole R between its sources and a cascoded sink on each source, like ifgm_c (0.75 mA then, 0.58 mA since X1). No DC flows in R. Sink noise is now differential and is counted in the noise bench.
     - Row ``ifgm_r_no_dc_in_r`` of the project's configuration (pair bench, DC drop across either half of R, at most 50 mV, at every corner) and planted fault ``rpair_tail_through_r``, which puts one tail under R and read 735 mV there (signoff sim of the pair bench at tt on the schematic, with the patch applied to a copy of commit 602ee21). Now that ifcore is drawn and every bench simulates its extraction, the fault changes only the schematic, so it is planted in ``signoff/cerqmix_core.toml`` and must fail LVS; noise bench. Note that the planted case still biases, at about a third of the current, and still meets row 3, so row 3 alone would not catch it.
   * - X1
     - At 1.62 V, 85 C with res and cap low, the sink current rises to 0.98 mA while the mixer loads and the IF pair's VGS leave the sink 0.48 V. The bias held the bottom device near 0.30 V, so the cascode left saturation: on the schematic of commit b7e7f08 IRR read 13.2 dB and the pair 69.3 degrees with ss devices there, and 20.4 dB and 80.9 degrees with tt devices.
     - high
     - The cascode gate comes from a replica of the IF pair's source, whose voltage a divider splits between the two sink devices. The sink devices are wider (150 um by 0.5 um over 300 um by 1 um) at 0.58 mA, and the mixer loads are 15 % lower. The locked corner ss_hot_low holds the case.
     - irr and pair benches at ss_hot_low in every signoff run; ``make crossings`` (``doc/crossings.rst``). Note ``IF sink cascodes out of saturation at ss_hot_low`` in ``doc/design_notes.rst``.
   * - X2
     - The trim range was off centre: res and cap low chose code 14 and res and cap high 2 or 3 on the schematic, and once extracted the high side railed at 0.
     - medium
     - LSB 0.058 C0 and a smaller fixed part, settled on the extracted core: codes 3, 7 and 12 for passives high, typical and low at every corner and crossing.
     - ``trim_code`` and ``trim_railed`` of the irr and pair benches at every corner; ``doc/crossings.rst``. Note ``Trim range off centre on the extracted core``.
   * - X3
     - The pair's phase sat between 89.9 and 92.4 degrees over the corners and crossings, about 1 degree high on average.
     - medium
     - The lag MIM at the R pair's input is 5.77 um, settled on the extracted core: 88.47 to 91.55 degrees over the four corners and 22 crossings.
     - pair_phase and pair_phase_extracted at every corner; ``doc/crossings.rst``. Note ``Pair phase not centred``.
   * - X4
     - The LO switch gates peaked at 2.01 V in steady state and 2.43 V on the first LO edge at ff_hot, above the 1.95 V terminal limit of nfet_01v8.
     - high
     - VBLO comes from a diode-connected switch replica on the RF pair's needed drain voltage, and the capacitive divider passes 0.23 of the pin step (0.27 when first fixed, lowered after the crossing run found 1.97 V at ss, 1.98 V, 85 C).
     - Row ``lo_gate_rating`` of the project's configuration (``lo_gate`` bench, the highest switch gate voltage over 50 ns from static LO pins, at most 1.95 V, at 1.98 V at every corner); ``tests/test_gate_peak.py``; ``doc/crossings.rst``. The row read the irr bench's transients until the lo_gate bench took it over, and the two gave the same figure at tt, ff_hot and ss_hot_low (1.7379, 1.8034 and 1.8952 V, ``signoff sim`` of both benches at 1.98 V on the extracted core, tree of 37212bf).
   * - X5
     - res_high_po was used at 1, 2 and 0.5 um, widths that the kit's LVS does not recognise.
     - medium
     - Every poly resistor is at a kit width. R, the lag resistors and the bias's gm resistor moved together to 1.41 um.
     - LVS of the drawn core in ``signoff/cerqmix_core.toml`` (R and the lag resistors extract as res_high_po_1p41); every row rerun. Note ``Poly resistor widths``.
   * - X6
     - The held-switch runs muted the other path by holding its quad balanced at 0 V while both RF pairs were driven, so the switches' mismatch leaked the other path, 90 degrees away, into each held gain. The trim search and the model then saw about 1.7 degrees rms of phase error that real switching does not have.
     - medium
     - Differential holds: each path's gain is half of its quad held at +0.4 V minus its quad held at -0.4 V, with the other quad at +0.4 V in both runs, in the trim search, the model, the irr bench's held deck and the noise bench.
     - Row irr_model_mismatch (model bench, 30 samples at tt) and ``tests/test_held.py``. With ``signoff sim signoff/cerqmix.toml model --corner tt --samples 30`` on the extracted core of commit da7fc7e, the worst sample read 33.43 dB with the old holds (sigma 3.6 dB) and 36.30 dB with differential holds (sigma 2.1 dB), and the phase error at the chosen code fell from 0.66 to 0.04 degrees rms. Note ``Held-switch leak in the mismatch samples``.
   * - N1
     - The held-switch noise estimate counted the RF pairs' and tails' 1/f noise at 10 MHz, which a switching quad moves to LO +- IF, and held the switch gates at +-0.4 V about VBLO where the LO gives them about +-0.2 V, so the RF pairs sat at a VDS of 0.50 V instead of 0.34 V. The noise reason in the pending list also put twice the IF sink current past the 6.5 mA row, while the four sinks draw 2.29 mA.
     - medium
     - The noise bench and the model's noise leave those 1/f generators out of the IF-referred sum and hold the gates at VBLO plus or minus the divider's ratio times VDD/2, which an .ac of the LO pins measures in the same deck (0.204 V at tt). Every gain keeps the differential +-0.4 V holds of X6. The bench prints the figure with and without the generators, the mixers' share alone, the conversion gain and the three largest contributors.
     - Noise bench at tt: 27.69 dB DSB, 28.26 dB with the generators, 11.43 dB from the mixers alone, conversion gain 9.69 dB, the C path's sinks 40.8 %, the R path's sinks 38.8 % and the pfet load 16.8 % of the output noise, and the model's estimate within 0.001 dB (``signoff sim`` of the noise and model benches on the extracted core, tree of 33ec1a9). With the narrower RF pairs of N3 the signoff run of commit 46b7941 gave 28.46 dB, 29.03 dB with the generators and 11.93 dB from the mixers alone. ``tests/test_noise.py``; the pending row ``noise_figure_stretch``. Note ``RF pair flicker counted at the IF``.
   * - N2
     - At ss_cold a 1 us VDD ramp brings the reference up by 1.5 us, but the CMFB's output current of about 1 uA slews the load gates' 28 pF at about 40 mV/us, so the IF common mode comes within 10 mV of VCMREF only at 38 us. Every other transient starts from .op and the start-up row runs the bias alone.
     - medium-high
     - The CMFB has a start-up boost that pulls VCTRL down at a current from VBN while the sensed common mode is below about 0.5 V, and the static enable pin EN presets VCTRL at VDD with the IF outputs at VSS while it is low, so a wake from EN starts like a power-up. Before the fix a whole-circuit transient at ss_cold settled 80.5 us after VDD reached 90 % (note ``IF dead for tens of microseconds after power-up``).
     - Rows ``idd_off``, ``wake_us`` and ``powerup_us`` of the project's configuration (power bench, whole-circuit transients from VDD at 0 V, at every corner) and the planted fault ``startup_ungated``, which must fail idd_off. With ``signoff sim signoff/cerqmix.toml power`` on the tree of b3f04ac, extracted core, the wake-up took 1.68 to 4.50 us and the power-up 1.87 to 5.16 us, the longest at ss_cold, and the off current was at most 2.9 nA (ff_hot). ``doc/power.rst``; ``tests/test_power.py``.
   * - N3
     - P1dB ran at tt alone, and the IF output offset under mismatch, which each sink's mismatch current sets because 1/gm is much smaller than R, was never simulated.
     - medium (estimate)
     - The p1db bench runs at every corner (six 300 ns points a corner) under a row of the project's own, ``p1db_corners``. It found ss_cold short at -18.08 dBm, and the cause was the RF pairs' input range, not the output headroom, so the RF pairs are narrowed from 24 to 16 um (note ``Mixer compression at ss_cold``) and the output common mode is left where it is. The model bench prints the offset of each mismatch sample as the mean of the IF's DC over the four held states, in which the RF pairs' own offset cancels as switching chops it, and the row ``if_offset`` holds every sample of the 30 at tt to 40 mV, a tenth of the 401 mV peak differential IF amplitude at the 1 dB point at tt.
     - Rows ``p1db_corners`` (p1db bench at every corner) and ``if_offset`` (model bench, 30 samples at tt). On the extracted core, p1db read -16.74 dBm at ss_cold and -14.50 dBm at tt with the narrower RF pairs (``signoff sim``, commit 4c1accb), and the 30 offsets had an rms of 14.8 mV and a worst of 35.2 mV before the change (``signoff sim`` of the model bench, commit 214203b). In the signoff run of commit 46b7941, p1db read -16.74 to -13.45 dBm over the four corners and the worst offset 35.13 mV (sample 14). ``tests/test_compression.py``, ``tests/test_offset.py``.
   * - N4
     - Texts that no longer matched the design: the divider of 0.27 and 0.5 V peak-to-peak in rows R6 and X4 (0.23 since the crossing run), 0.22 V a side at 1.62 V beside the switches in ``circuits/gilbert.sp`` (about 0.19 V), the blank ``lo_gate_rating`` line in the datasheet's per-corner table, and the load finger comment in ``layout/devices.py``.
     - low
     - Each text corrected. The datasheet's per-corner table now looks up a row run at 1.98 V under its corner's label with that condition.
     - Reading of each text; ``tests/test_datasheet.py`` (a row run at 1.98 V fills its per-corner cells).
   * - P1
     - Image rejection had no budget left at the edges. At sf, 1.98 V, -40 C, res and cap high the pair's phase error was 3.3 deg, the model gave 29.3 dB, the worst of 30 mismatch samples 28.17 dB and 1 deg of LO quadrature error 26.7 dB. The lag network at ifgm_r's inputs followed the untrimmed RC while the deficit it cancels, atan(1/x), does not depend on RC, and the constant-gm core (nfet_01v8, L 0.5) was another device at another inversion level than the IF pair, so x ran from 10.8 to 13.3.
     - high
     - The lag MIM is six fixed units and a lag bank on TRIM3..TRIM0 in ifgm_r, each unit with its own switch, so that the lag follows the trimmed RC. The constant-gm core is the IF pair's nfet_01v8_lvt at L 0.15 and its current density, cascoded, with its resistor from units of R's half. The C bank's step is 0.047 C0, so the passives' corners use codes 2 to 13, and the fixed parts put tt on code 6 about 1 % low, which leaves room for R's rise to 85 C. A fifth locked corner, sf_cold_high, was added. Notes ``Lag network on the untrimmed RC`` and ``Constant-gm core on the IF pair's device``.
     - Rows ``pair_phase_budget`` (90 +- 1.5 deg, pair bench at every corner, in both configurations) and ``irr_lo_error_budget`` (model with 1 deg of LO quadrature error, at least 28 dB at every corner). In the signoff run of commit c2c5867 the lowest of the latter was 30.64 dB (ff_hot). ``make crossings`` on commit 7f4fabf (extracted core, ``doc/crossings.rst``) gave the pair 89.02 to 91.30 deg at the five corners and 88.63 to 91.35 deg at the 34 crossings, with codes 2 to 13 and none railed, x between 11.2 and 12.3, and IRR of 32.46 to 39.32 dB at the corners and 31.16 to 40.24 dB at the crossings. The 30 mismatch samples of the model at the lowest crossing (ff, 1.98 V, 85 C, res and cap high) gave 29.59 dB at worst. ``tests/test_trim_bank.py`` checks the lag bank's steps and that they follow the C bank's.
   * - P2
     - The noise estimate took the conversion gain at the +-0.4 V holds while the noise was taken with the gates at the LO's level, so the figure read 0.3 to 0.45 dB low.
     - medium
     - The noise bench and the model's estimate take the conversion gain with the gates held at the LO's level, as the noise, and print the gain at +-0.4 V beside it.
     - Noise bench at tt in the signoff run of commit c2c5867: 19.73 dB DSB on the gain at the LO's level, 9.23 dB, against 9.50 dB at +-0.4 V. The own row ``noise_figure_target`` (20 dB) is judged on that figure. ``tests/test_noise.py``; ``doc/noise.rst``.
   * - P3
     - The wake_tone bench could not run at ss_cold, because ngspice wrote two rows with the same time at the printed precision and the record reader stopped. It ran at tt alone and no row read it.
     - medium
     - Records are written with 15 digits, and the reader takes a time printed twice once while a time that goes back still fails. The bench compares the woken IF with a transient of its own from the operating point at the same code.
     - Row ``wake_tone_gain`` (within 1 dB) at every corner: -0.018 to -0.003 dB in the signoff run of commit c2c5867. ``tests/test_irr.py`` reads the repeated-time and backward-time cases in ``tests/cases/irr``. ``doc/power.rst``.
   * - P4
     - The model's distance from the transistors reached 1.99 dB of its 2 dB at a point off the corners and 1.5 dB at tt with slower LO edges. It grew in the cold and with slow edges.
     - medium
     - The irr bench records the mixer outputs and splits the distance into the quads' switching and the core in operation. Most of it was the C pair, whose gates sit on the mixer outputs, mixing the LO-rate products there down with the quads' crossover ripple, which a held-switch model cannot see. The mixer output pole moved from about 260 MHz to about 150 MHz (load MIMs 21 um square), which leaves less of those products at the C pair. Note ``Model distance with the LO switching``.
     - Row ``model_agreement`` at every corner and the ``model distance`` column of ``doc/crossings.rst``: at most 0.90 dB at the corners and 0.95 dB at the 34 crossings (``make crossings`` on commit 7f4fabf). With 250 ps LO edges at tt the distance fell from 1.77 dB to 1.02 dB (``signoff sim signoff/cerqmix.toml irr --corner tt --at lo_edge_ps=250`` on commits 356608d and 8219138). ``tests/test_operation.py``.
   * - P5
     - Texts that no longer matched the design: the IF common mode "1.05 V or more" in operation, the mixer loads' "0.31 V drop at 0.31 mA", "gm/I near 14 like the IF pair" in the bias and the crossing summary's lowest gain.
     - low
     - Each text corrected. The crossings move res and cap apart at twelve more points.
     - Reading of each text; ``doc/crossings.rst`` from ``make crossings`` on commit 7f4fabf, which lists the points with res and cap apart on their own (IRR at least 32.27 dB there).
