Design review
=============

The plan of the channel was reviewed before design work by reading the requirements and the plan
and working concrete cases through it by hand, with no simulation. Every finding below was fixed in
the plan with no limit eased. Later changes to the architecture are added at the end of the table.
"Now" in the last column names a bench that exists and runs in CI at every corner where the row has
corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Jitter at 10 ke- at ss_cold. With VTH at the trip level both Traff followers are off, so the
       comparison node is 10 MOhm to 1 GOhm on about 15 fF, with its pole near 100 kHz. Noise over
       slope there reads 245 ps to 2.5 ns, and a 10 uV residual of the trip search moves it several
       times.
     - The followers carry a standing current (about 0.2 uA each), which keeps the node below
       100 kOhm with its pole above the CSA's bandwidth. The 40 ps jitter budget is taken at that node.
     - Now: the jitter bench fails when ``.ac`` from CSAOUT to the node falls by 3 dB before
       100 MHz, or when moving VTH by 0.1 mV moves the figure by more than 10 %. It prints the
       CSAOUT estimate beside it.
   * - R2
     - high
     - Test-mode burst. The capture flop was cleared at the start of each pulse, which is when the
       hit arrives, so no later edge sets the flag and 0 or 1 of 4 hits is counted.
     - The flop is cleared in the non-injecting half and released two clocks before the injecting
       edge. The synchronized flag is counted once per pulse at clock 62, and ``rst_n`` clears the
       flop too.
     - Now: the logic bench (hits 0.1 ns and 24 ns after the edge, a 5 ns hit, a hit in the other
       half, none of which fails), the planted early end of the burst counter, which fails it, and
       the test_mode_burst row, 4 of 4 at every corner through d_cosim.
   * - R3
     - high
     - Start-up at ss_cold with a 100 us ramp. A bias stuck at zero settles at about 1 pA and
       passes a test that only asks for 90 % of its final value. A bench started from a failed
       operating point, or a search that ends at the sweep edge, can pass the same way.
     - Started means every bias current lies within 0.7 to 1.3 times its design value at the
       corner, holds for 10 us, and the start-up injector is off. Every bench prints the reference
       current and fails outside that window, and every search fails without a crossing.
     - Now: the startup bench, the reference check in every bench, the measurement tests of a
       dead bias and a missing crossing, and the planted fault of a disconnected start-up device,
       which fails bias_startup.
   * - R4
     - high
     - ENC at tt. The bias branch's noise, mirrored about 40 times into the CSA's 20 uA source,
       puts about 6e-16 V2/Hz at the input against 3.3e-17 from the input transistor, and ENC rises
       from about 100 to 236 e-.
     - Each pixel filters the gates of its current sources locally (corner 100 to 300 kHz), which
       also isolates the pixels of a later island.
     - Now: the enc bench prints the share of the main devices. The startup bench runs with the
       filters in place.
   * - R5
     - high
     - Planted 1:2 slip of the Krummenacher leakage mirror. The baseline moves by about 1 ke- and
       ToT at 10 ke- grows by 45 %, but every bench re-trims and a model fitted to the CSA's own
       pulse follows the fault, so no row fails.
     - The model holds the leakage and takes IK from a DC simulation of the bias branch that sets
       the Krummenacher tail, not from the CSA's pulse.
     - Now: the model bench takes IK from the VBK diode of the bias at DC and prints the baseline
       shift. The planted 1:2 mirror moves the transistors' ToT at 10 ke- by about 42 % while the
       model's stays, so model_tot_agreement reads 28 to 31 % under it.
   * - R6
     - medium
     - Model agreement at ss_cold. The Krummenacher knee 2nUT is 57 mV at -20 C, so a fixed 67 mV
       makes the model's ToT 5.4 % long.
     - The knee is fitted at each corner from a DC sweep of the discharge current.
     - Now: the model bench prints the fitted knee (55 mV at ss_cold, 68 mV at tt, 79 mV at
       ff_hot).
   * - R7
     - medium
     - ToT linearity against the walk budget. A 2 ke- hit loses the whole walk from its ToT, so
       nonlinearity is about 1.8 % plus 0.18 % per ns of walk and the ToT row fails while the walk
       row passes.
     - Walk budget 8 ns, never above 12 ns; ToT budget 1.8 % plus 0.18 %/ns of walk.
     - Now: the tot and walk benches at every corner.
   * - R8
     - medium
     - Test mode after a calibration step. With the injection plate idling on VINJ, stepping VINJ
       from 0.64 V to 0 injects 20 ke- into every pixel, and its ToT swallows the first pulse of
       the next burst.
     - The plate idles on VSS. The rising INJECT moves it to VINJ (hole-like charge, ignored) and
       the falling INJECT injects.
     - Now: the channel bench fires one injection through the strobe buffer and counts hole-like
       hits apart. The testmode bench steps VINJ 25 ns before the burst and counts 4 of 4 at
       every corner.
   * - R9
     - medium
     - Pile-up at ss_cold. A 29 ke- hit keeps the Krummenacher pair switched for about 700 ns and
       the leakage-compensation node drifts, leaving the baseline 0.44 ke- low for 4 us, so a
       1.3 ke- hit 1 us later is lost.
     - Compensation time constant of at least 15 us, by dividing its transconductance.
     - Now: the threshold bench fires 1.5 and 0.5 ke- hits 1 us after a 29 ke- hit (rows
       pileup_fires and pileup_quiet).
   * - R10
     - high
     - Retriggering on the trailing edge. A 10 ke- hit with the threshold at 1 ke- falls through
       the threshold at about 0.64 mV/ns, with about 3 mV rms of noise, so it spends about 10 ns
       within one sigma while the discriminator passes 100 MHz. With no hysteresis OUT can drop and
       rise again, which splits the ToT and gives false ToA edges. Transients are noiseless, so
       no row saw it.
     - The discriminator has about 12 mV of input-referred hysteresis, switched by its own output
       state and applied after the comparison node, and trip levels are searched in the firing
       direction.
     - Now: the retrigger bench fires three 10 ke- hits with series noise behind the sensor, sized
       so that CSAOUT carries the integrated ``.noise`` figure, and the rows retrigger_single and
       retrigger_fires count extra and missing OUT edges. The threshold and dispersion searches
       ramp VTH in the firing direction.
   * - R11
     - high
     - 10 ke- at tt on the first cut. The decision pair on diode loads moved about 20 mV and the
       current-mode second stage slewed for 6 ns, so DISC fell 11 ns after CSAOUT crossed VTH, a
       1.5 ke- hit fired 20 to 40 ns late, and 1 us after a 29 ke- hit it was lost at ss_cold.
     - The decision compares mirrored copies of both followers' drain currents (R17). Budgets of
       3 ns at 10 ke- at tt and 15 ns for a 1.5 ke- hit at every corner.
     - Now: the channel bench prints ``disc_delay_ns``, the threshold bench ``toa_1p5ke_ns``, and
       pileup_fires runs and is met at every corner. On the extracted third design (clean-clone
       run named in the README) the delay is 4.53 ns at tt, so that budget is still missed
       (pending), and the 1.5 ke- hit arrives in 9.2 to 14.6 ns, within its 15 ns.
   * - R12
     - high
     - Jitter at 10 ke-. CSAOUT rose in 7.5 ns with its loop crossing over at 34 MHz and about
       70 fF on it, so CSAOUT alone gave about 100 ps.
     - CSAOUT at most 30 fF (the input pair is 2 um2 a side), crossover at 80 MHz or more with
       60 deg, at least 50 mV/ns at the 1 ke- crossing. The CSA gained an input cascode and a
       3 uA fold.
     - Now: the channel bench prints ``csa_rise_ns`` and ``csa_slope_mv_per_ns``, the loop bench
       ``unity_gain_mhz``, the jitter bench ``csaout_jitter_ps``.
   * - R13
     - high
     - Dispersion at ss_cold. The DAC unit came from VBN by a fixed ratio while the tail followed
       VBP, so the LSB was 26 e- there and 31 codes could not cover 654 e- of untrimmed spread.
     - The unit comes from a stack of the tail's own VBP units; the untrimmed spread was split by
       block with mismatch confined to one block at a time (design notes); the LSB covers
       +-3.5 sigma at the corner with the smallest LSB.
     - Now: the dispersion bench prints ``lsb_e`` and ``untrimmed_e``; dispersion_trimmed at
       every corner.
   * - R14
     - high
     - The jitter row was never measured: inside the hysteresis band the noise point landed in
       the fired state, and at ss_cold the solver stopped on the trip ramp.
     - The noise point is held unfired by a ``.nodeset`` of every node voltage from the last
       point of a DC sweep that ends unfired, written by a first run of the bench.
     - Now: the jitter bench is a command bench that does both runs; the row is measured at all
       three corners in CI.
   * - R15
     - high
     - A VDD step at idle acted like about 40 e- of charge per mV, so a few tens of mV on the
       supply fired the discriminator at the 1 ke- threshold.
     - Input cascode, local filters on every bias gate of the CSA, and the Krummenacher pair's
       wells on a quiet replica of its tail.
     - Now: the supply bench and the rows supply_coupling (at most 5 e-/mV) and
       supply_step_quiet.
   * - R16
     - low
     - The loop bench repeated the pixel and channel netlists, which drift apart once a block is
       drawn or resized.
     - The CSA's gate is a port of ``pixel`` and ``channel``, tied to IN in the bench frame.
     - Now: the loop bench instantiates the same ``channel`` as every other bench.
   * - R17
     - high
     - A decision stage on the followers' gate node trips at its own Vgs, which moves about
       120 mV over supply and 90 mV over temperature, while that node moves only 16 mV for a
       1.5 ke- hit.
     - The decision node takes the copy of the NMOS follower's current against the copy of the
       PMOS follower's, which cross exactly at zero OTA current.
     - Now: the threshold bench prints the followers' currents at the trip; the threshold rows
       run at every corner and at the crossings.
   * - R18
     - high
     - Trim at full scale, ss_cold. With the DAC following the tail and the folded sinks VBN,
       code 31 could leave the trimmed branch with 10 to 27 % of its design current.
     - VBP and VBN currents track within 10 % (the bias's cascode sources on resistors and its
       diode-side cascodes removed); the DAC sinks from a folded node, so the loaded branch grows.
     - Now: the dispersion bench prints the branch current at codes -31 and +31 against its
       design value.
   * - R19
     - medium
     - Jitter split. At 120 e- ENC CSAOUT carries about 3.2 mV, so over a 45 mV/ns floor CSAOUT
       alone reads 71 ps.
     - CSAOUT noise at most 3 mV and slope at least 50 mV/ns at every corner; comparison node at
       most 80 ps.
     - Now: the jitter bench prints ``jitter_ps`` and ``csaout_jitter_ps`` at every corner.
   * - R20
     - medium
     - The inverter and the followers form a loop around the comparison node once the followers
       carry a standing current. With a starved inverter the damping can fall to 0.26 (29 deg)
       at 245 MHz, which a 100 MHz gain check does not see.
     - A Tian probe between the loop amplifier's output (FB_OUT) and the followers' gates (FB_IN),
       both brought out of the discriminator and tied in the bench frame.
     - Now: the comparator loop bench at the unfired balance, held by a nodeset of every node,
       and the row comparator_phase_margin (at least 45 deg), met at every corner and crossing
       since the comparison node sits lower (112 to 145 deg extracted).
   * - R21
     - high
     - At a true 1 ke- threshold, 13 to 20 mV of hysteresis let pixels go on the flat tail and
       refire.
     - VTH at the 50 % point in every bench, hysteresis about 10 mV.
     - Now: rows single_pulse and release_clear.
   * - R22
     - medium
     - Review of that change. release_clear passes a sample that lets go 0.2 ke- (4.7 to 5.4 mV)
       above the baseline, and runs only at the three corners, while the hot crossings let go
       lowest.
     - The line stays at 0.2 ke-. The old design gave one pulse a hit down to a release 1.3 mV
       above the baseline and refired at 0.7 mV, and met the ToT row at 4.0 and 5.3 mV. The
       dispersion bench was run with 30 samples at ss and ff, 1.08 V, 70 C.
     - Now: release_clear at every corner. Once, outside CI: the dispersion bench at both hot
       crossings (design notes).
   * - R23
     - medium
     - Review of that change. 8 to 12 mV of hysteresis is about 3 sigma of CSAOUT's noise, so a
       noisy release can refire, and noiseless transients cannot show it.
     - R26.
     - The retrigger rows at every corner. Outside CI: ``make release-noise``.
   * - R24
     - low
     - Review of that change. The testmode bench's nine trial slots lengthen its one transient,
       while its 10 ke- count does not depend on where in the bracket VTH lies.
     - Kept, so that every bench and the datasheet set the threshold the same way. The bench
       takes about 50 s a corner against 38 s.
     - Now: the testmode bench at every corner, within 0.05 mV of the channel bench's threshold.
   * - R25
     - low
     - Review of that change. CSAOUT carries 3.2 to 3.7 mV at tt and ff_hot against the 3 mV
       budget.
     - None: the budget was missed before this change and stands in the pending list.
     - The enc bench prints ``csaout_noise_mv`` at every corner.
   * - R26
     - high
     - A noisy 2 ke- release at ff_hot lingers at decision while DISC's edge kicks the OTA, and
       refires (2 of 72 hits).
     - Hysteresis sourced into decision through a switch on DISC, no switching edge on the OTA.
     - The retrigger rows at every corner. Outside CI: ``make release-noise``.
