Power-down and start-up
=======================

cerqmix has a static enable pin, EN, active high. You drive it to 0 V or to VDD; a floating EN is not supported. With EN high the IP runs exactly as without the pin. With EN low every bias current is off and the IP draws only leakage.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - EN
     - input
     - static enable, 0 V or VDD, active high; draws no current

The top-level port order is ``VDD VSS EN RFP RFN LOIP LOIN LOQP LOQN IFP IFN TRIM3 TRIM2 TRIM1 TRIM0``.

Off state
---------

The bias block and the CMFB each have a minimum-size inverter on EN. With EN low the bias holds the constant-gm core at zero current (its pfet gate at VDD, its nfet gate at VSS), keeps the start-up branch off, pulls VBN, VBT and VBC to VSS and opens the cascode replica's branch. Every mirror, the Gilbert tails and bleeds, the IF sinks and the CMFB tail then carry no current, and VCMREF rises to VDD with its branch off. The CMFB holds VCTRL at VDD, so the pfet loads are off, and pulls IFP and IFN to VSS through two small nfets. The IF pins therefore sit at 0 V with EN low, at no current. The IF is held low rather than high because the common-mode loop then wakes from the same state as after a supply ramp, so one start-up path serves both.

The trim pins and EN drive gates only, so they draw no current in either state.

Start-up of the IF common mode
------------------------------

After VDD or EN rises, the IF starts dead: VCTRL is near VDD, the loads are off, and the IF outputs and pair sources are near VSS with the sinks in triode. The CMFB's output current is a fraction of a uA, because its gm is set for the loop's phase margin, and in the first design it slewed VCTRL at about 20 mV/us from this state at ss_cold. A start-up boost in the CMFB now takes over while the sensed common mode is below about 0.5 V. An inverter on the sense node turns on a switch that pulls VCTRL down at a current mirrored from VBN (8 uA at tt), about 1 V/us on the 4 pF compensation MIM and the load gates. Once the outputs rise past the inverter's threshold, the boost turns off and the loop settles on its own. In operation the common mode is about 1.0 V or more (1.011 V at sf, 1.62 V, 85 C with res low, the lowest that the design review's runs of commit 864c777 found), so the boost stays off and the loop's small-signal behaviour is that of the design without it. Note that the common mode overshoots by 0.16 to 0.36 V over the corners before the loop pulls it back, because the boost turns off only after VCTRL has passed its final value.

Results
-------

The power bench (``benches/power.py``) runs the whole circuit from VDD at 0 V with the LO pins static, the RF port terminated and trim code 7. In one run VDD ramps up in 1 us with EN low, the off current is averaged from 15 to 20 us, and EN rises at 20 us. In the other, VDD ramps up in 1 us with EN tied to VDD. Each settling time runs until the IF common mode stays within 10 mV and the IF sinks' current (the sum of the extracted sink devices' drain currents) within 1 % of their values at the end of the 40 us record. The bench leaves ``wake.txt`` and ``powerup.txt`` of both against time in its run folder.

The figures below come from ``signoff run signoff/cerqmix.toml`` of commit c2c5867 in a fresh clone (power and cmfb benches), with the extracted IF core and the other blocks as schematic. With EN low the lvt pfet mirrors of the bias leak 0.22 uA of the 0.235 uA at ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_low
     - sf_cold_high
   * - supply current with EN low (idd_off), nA
     - <= 2000
     - 1.6
     - 0.31
     - 235
     - 7.1
     - 0.39
   * - wake-up from EN (wake_us), us
     - <= 10
     - 3.08
     - 4.72
     - 1.90
     - 2.46
     - 4.35
   * - power-up from a 1 us VDD ramp (powerup_us), us
     - <= 10
     - 2.92
     - 5.11
     - 2.05
     - 2.05
     - 5.07
   * - CMFB phase margin, deg
     - >= 45
     - 77.4
     - 83.8
     - 72.1
     - 78.4
     - 81.1

.. image:: wake_up.png

The plot is written by ``doc/plots.py`` from the power bench's run folder.

Wake-up with the LO and RF running
----------------------------------

The wake_tone bench (``benches/wake_tone.py``) checks that the IP downconverts normally once woken. EN rises at t = 0 with the LO static, the LO and a 915 MHz tone at -40 dBm start at 10 us, twice the slowest wake-up above, and the wanted IF amplitude is taken over the last 400 ns of a 10.52 us run. The bench compares it with a transient of its own at the same code, which starts from an operating point with EN high, as the irr bench's does. Both runs take steps of up to 1 ns, which keeps the static part cheap, while the LO's edges hold the steps under 100 ps once it runs. The row ``wake_tone_gain`` holds the difference (``if_difference_db``) within 1 dB at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - IF after EN, mV
     - IF from the operating point, mV
     - difference, dB
     - CPU time, min
   * - tt
     - 25.798
     - 25.833
     - -0.012
     - 2.1
   * - ss_cold
     - 22.387
     - 22.433
     - -0.018
     - 2.1

The figures come from ``signoff sim signoff/cerqmix.toml wake_tone --corner CORNER`` on the tree of commit b829f74, with the extracted core and the other blocks as schematic. The CPU time is the user time of the whole bench, trim search included. With 1 ns steps the reference reads 0.8 % below the irr bench's 26.037 mV at tt, which takes 20 ps steps throughout.
