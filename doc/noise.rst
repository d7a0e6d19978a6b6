Noise redesign
==============

The second revision lowers the DSB noise figure estimate from 28.5 dB to 19.60 dB at tt (``signoff sim signoff/cerqmix.toml noise --corner tt`` on the tree of commit a026ad8, with ifcore extracted from its layout and gilbert, bias and cmfb as schematic). With the constant-gm core on the IF pair's device, the trimmed lag and the 150 MHz mixer output pole, the signoff run of commit c2c5867 gives 19.73 dB, with a conversion gain of 9.23 dB at the same hold. The IF load is fixed at 10 kohm with 2 pF, and the total gain is held near 9 dB by the IF swing at P1dB, so the IF stage's noise can only fall relative to the signal current that reaches it. Its sinks and load carry a current I = 2 x n Vt / R for an R pair at x = gm R/2, and each device's noise current grows with I over its overdrive. Referred to the RF port, the IF stage's share therefore scales with x over R times the sinks' and load's overdrive, at a fixed total gain. The redesign moves along all three.

The design
----------

.. list-table::
   :header-rows: 1

   * - block
     - first design
     - second revision
   * - R of ifgm_r, C of ifgm_c
     - 5.6 kohm, 2.84 pF
     - 11.2 kohm, 1.42 pF
   * - IF pairs
     - 240 um, 0.58 mA, x = 35
     - 60 um, 0.10 mA, x = 12
   * - IF sinks (bottom device)
     - 300 um by 1 um, gm/I 14
     - 50 um by 4 um, gm/I 7.8
   * - pfet load
     - 1200 um by 2 um, 1.15 mA, 0.21 V overdrive
     - 100 um by 2 um, 0.19 mA, 0.28 V overdrive
   * - Gilbert tails
     - 0.62 mA
     - 1.25 mA
   * - RF pairs
     - 16 um
     - 32 um, the same current density
   * - load bleed
     - none
     - pfet sources at the mixer outputs, about 40 % of the quad's DC
   * - switches
     - 16 um
     - 32 um, the same current density
   * - VCMREF
     - VDD - 0.55 V
     - VDD - 0.48 V
   * - CMFB
     - 1:8 output mirror, 1.8 pF
     - output mirror at a quarter of the gm, 4 pF

Doubling R halves the IF stage's current at a fixed x, and the mixers' doubled tail current doubles their conversion gain, so the total gain stays near 9 dB. The bleed sources carry part of the quad's DC, so the mixer loads drop 0.375 V at tt, near the first design's 0.31 V, with twice the current through the switches. A smaller x lets the sinks run at a fifth of their first current. The phase lag of finite gm, atan(1/x), is then about 5 deg, and the lag network at ifgm_r's inputs is enlarged to cancel it. The sinks' bottom devices are long and at a larger overdrive, which lowers their gm, their 1/f noise and their mismatch at the cost of headroom at ss_hot_low. The pfet load is 12 times smaller, so the CMFB's loop gain is cut to a quarter and its compensation doubled to keep the phase margin above 45 deg.

Attempts
--------

The attempts below ran on the schematic blocks at tt with the noise bench and, where named, the p1db and pair benches, in scratch trees outside the project on sizes that were not committed. Supply current is the .op current with the switches held, not the irr bench's transient mean. A dash means the bench was not run for that attempt. The noise bench of these attempts took the conversion gain with the gates held at +-0.4 V while it held them at the LO's level for the noise, so each figure reads about 0.26 dB lower than the bench gives now (the drawn design read 19.34 dB that way at tt and reads 19.60 dB now).

.. list-table::
   :header-rows: 1

   * - attempt
     - change from the one before
     - NF, dB
     - largest contributors
     - Idd, mA
     - P1dB, dBm
     - pair phase, deg, and sink r_out
   * - 0, first design
     - 
     - 28.47
     - C sinks 40.8 %, R sinks 38.8 %, load 17.0 %
     - 3.90
     - -
     - -
   * - 1
     - IF pairs 120 um, sinks 60 um by 2 um at half the current, load 300 um
     - 23.22
     - C sinks 34.5 %, R sinks 31.3 %, load 22.3 %
     - 2.75
     - -
     - -
   * - 2
     - R doubled with C, trim bank and lag network halved, tails doubled, RF pairs 32 um, bleed into the RF pair drains
     - 21.05
     - C sinks 34.0 %, R sinks 30.9 %, load 22.0 %
     - 3.47
     - -
     - -
   * - 3
     - sinks 56 um by 4 um, x = 13.5
     - 20.07
     - C sinks 32.8 %, R sinks 29.0 %, load 21.7 %
     - 3.33
     - tt -15.94, ss_hot_low -14.44
     - -
   * - 4
     - sinks 45 um by 4 um, x = 11
     - 19.34
     - C sinks 31.7 %, R sinks 27.3 %, load 21.3 %
     - 3.30
     - ss_cold -18.00, ff_hot -17.65
     - tt 87.30, ss_hot_low 85.86, 435 kohm
   * - 5
     - tails three times the first, R tripled
     - 18.65
     - C sinks 31.6 %, R sinks 27.2 %, load 21.0 %
     - 4.43
     - -
     - -
   * - 6
     - attempt 4 with the bleed at the mixer outputs, VCMREF at VDD - 0.48 V
     - 19.42
     - C sinks 31.4 %, R sinks 27.0 %, load 20.9 %
     - 3.29
     - ss_cold -18.30, ff_hot -15.38
     - -
   * - 7
     - switches 32 um
     - 19.19
     - C sinks 31.5 %, R sinks 27.1 %, load 21.0 %
     - -
     - ss_cold -18.27
     - -
   * - 8
     - attempt 7 with the bleed back at the RF pair drains
     - 19.16
     - C sinks 31.9 %, R sinks 27.4 %, load 21.2 %
     - -
     - ss_cold -18.37, ff_hot -15.67
     - -
   * - 9, chosen
     - attempt 7 with a wider bleed source at 12 % less current, sinks 50 um by 4 um, fixed C and lag re-centred
     - 19.45
     - C sinks 32.3 %, R sinks 28.1 %, load 20.4 %
     - 3.32
     - ss_cold -17.47, ff_hot -14.71
     - tt 90.77, ss_cold 92.04, ff_hot 89.68, ss_hot_low 87.96, 266 kohm

Attempt 1 showed that most of the sinks' noise was their own gm, which the first design's 300 um by 1 um device held at a gm/I of 14. Attempts 2 to 4 moved gain into the mixers. Attempt 5 was the quietest, but its mixers swing three times as far at P1dB and it draws 1.1 mA more, so it was not taken further.

Attempts 4, 6, 7 and 8 missed P1dB at ss_cold, each in the mixers, while the IF stage compressed by less than 0.2 dB (scratch transients of the p1db decks with the mixer outputs recorded). With the bleed at the RF pair drains, the quad's DC at ss_cold falls below the peak RF current at -18 dBm, so the switches cut off. With the bleed at the outputs, the first bleed sources had a VDS,sat of 0.27 V and ran out of room on the outputs' upswing at ss_cold, where the loads drop only 0.26 V. Attempt 9 uses bleed sources six times wider, at 0.12 V of VDS,sat, and about 12 % less bleed current.

Attempt 4 also missed at ff_hot. There the IF pairs' VDS was 0.25 V at rest and fell to 0.02 V at the peaks, because the mixers' larger swing reaches the pair sources. VCMREF moved 70 mV closer to VDD, which raised ff_hot to -15.38 dBm in attempt 6.

Final figures
-------------

Attempt 9 was then drawn. The extraction of the drawn core adds 117 fF between SAC and SBC, where their busses run side by side in each channel of the MIM array, and about 50 fF from each to VSS, which moved the trim code at tt from 6 to 3 and railed it at 0 at ss_cold (pair bench on the extracted core, scratch runs of ``signoff sim signoff/cerqmix_core.toml pair``). The six fixed C units went from 7.9 to 6.5 um and the lag MIM from 6.7 to 6.9 um, which centres the trim codes at 3 to 12 and the pair phase between 87.96 and 92.12 deg. The core's wire-load estimate in circuits/wires.sp, which only schematic runs of the core use, now carries the same coupling, so that the schematic trims at the extracted core's code at tt.

The noise figures, the contributors and the conversion gains come from ``signoff sim signoff/cerqmix.toml noise --corner tt`` on the tree of commit a026ad8, where the bench first took the conversion gain with the gates at the same hold as the noise. The other figures come from the two ``signoff run`` configurations on commit 2ab5b87, which the CI run of commit 1910f46 repeated with the same values: the cerqmix run (ifcore extracted, the other blocks as schematic with estimated wire loads) and, for the pair phase, the cerqmix_core run on the extracted core alone. Both ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DSB noise figure estimate, tt
     - 19.60 dB (own row noise_figure_target, at most 20 dB, met); 21.66 dB with the RF pairs' and tails' 1/f kept
   * - largest contributors, tt
     - C-path sinks 32.2 %, R-path sinks 28.1 %, pfet load 20.3 % of the output noise
   * - conversion gain in the noise bench, tt, from the EMF
     - 9.47 dB with the gates held at the LO's level (0.209 V), 9.74 dB held at +-0.4 V
   * - mixers alone, DSB
     - 10.22 dB
   * - P1dB, dBm
     - tt -15.09, ss_cold -17.05, ff_hot -14.66, ss_hot_low -13.33
   * - IRR at 10 MHz, dB
     - tt 35.13, ss_cold 32.13, ff_hot 34.10, ss_hot_low 32.57
   * - pair phase after trim, extracted core, deg
     - tt 90.80, ss_cold 92.12, ff_hot 89.83, ss_hot_low 87.96 (trim codes 7, 3, 12, 12)
   * - sink r_out at ss_hot_low
     - 245.6 kohm
   * - supply current, irr transient mean, tt
     - 3.32 mA
   * - CMFB phase margin, deg
     - tt 73.96, ss_cold 84.44, ff_hot 62.85, ss_hot_low 74.70

The noise is averaged over the four held states with each gate at the level that the LO gives it, and the conversion gain that refers it to the RF port is taken at the same hold. The switching quad spends part of each LO period between the states, so the irr bench's transient converts a little less than either hold, 9.30 dB over the RF pin voltage against 9.49 dB in the noise bench's held runs at tt. Referred through the transient's gain the figure would read about 19.8 dB. The model bench's own estimate (``nf_model_dsb_db``) composes the same held runs block by block and gave 19.60 dB at tt as well (``signoff sim signoff/cerqmix.toml model --corner tt``, same tree).

The 14 dB stretch row stays unmet. The remaining noise is the sinks' and the load's, in about the first design's proportions. A further halving of x or a further doubling of R and of the mixers' gain would each gain about 1.5 dB, but the first moves the pair phase outside 87 to 93 deg at ss_hot_low and ss_cold, and the second doubles the mixers' swing at P1dB, which the sinks' headroom at ss_hot_low does not allow.
