Design review findings
======================

The plan was reviewed before any circuit was designed, and again later from the
specification and the plan alone. Each finding below is a concrete case that
broke the plan, the fix that was taken, and the test or run that now covers it.
Severity is serious where a binding row would fail, moderate where a bench or a
fault would give a wrong answer, and a note otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim from single coarse codes. At tt with +1 mV untrimmed offset the old
       trim points (±0.75 pF) both land on one exponent-2 code, so the trim sees
       no offset and -0.1 pF ends 1.16 finest steps off.
     - serious
     - Trim points in the finest segment (±0.2 pF fine, ±0.8 pF coarse), each
       the mean of four conversions staggered by -3/8, -1/8, +1/8 and +3/8 of
       the finest step.
     - ``tests/test_decoder.py`` trims an ideal quantiser with +1 mV offset and
       holds every judged point within one step. Rows transfer_fine and
       transfer_coarse.
   * - R2
     - The input common mode follows the signal, because the charge reaches
       one input only. At slow_cold and -4 pF coarse both inputs fall by about
       0.10 V, the tail leaves saturation and settling misses 0.5 mV.
     - serious
     - VCM raised to 0.62 V, the input pair in weak inversion, the tail held in
       saturation down to 0.52 V of input common mode.
     - settling_coarse at slow_cold with the -FS step.
   * - R3
     - The noise frozen on the input node at the end of reset was missing. At
       slow_hot it reaches the output multiplied by C_in/Cf.
     - serious
     - The budget carries the reset term and a noise factor of 3. The noise
       bench adds a .noise of the reset configuration, in the state at the end
       of the reset, of the charge held on each input node over C_in, scaled
       by C_in/Cf.
     - noise_fine at tt and slow_hot; ``tests/test_noise.py`` checks the sum
       against known terms and fails on a doubled or lost term.
   * - R4
     - At fast_cold and cap bcs the ±0.9 pF points exceed the DAC's reach
       with a 0.5 V reference.
     - serious
     - Vref 0.6 V (REFP 0.92 V, REFN 0.32 V), top-plate parasitic budget
       0.15 pF against 2.56 pF.
     - transfer_fine and transfer_coarse at fast_cold.
   * - R5
     - With a switched-capacitor CMFB the .op has no defined common mode, so
       Tian's loop gain and .noise are taken at a railed output.
     - moderate
     - The precharge switch holds the CMFB node in the linear benches, and the
       bench sets the precharge level until the output common mode sits at
       VCM.
     - The stability and noise benches print the operating point's common
       modes and refuse an output common mode more than 20 mV from VCM.
   * - R6
     - The reset switch target came from a pole that does not exist, because
       Cf bridges the switch.
     - moderate
     - The switch is sized to empty 14.4 pF within the reset (Ron under
       4 kOhm at slow_cold). Each judged point follows a conversion of the
       other sign.
     - The sweep order in ``benches/sweep_fine.sp`` and
       ``benches/sweep_coarse.sp``; the cmfb_polarity fault.
   * - R7
     - A planted cascode-bias fault moved the settle figure by microvolts only.
     - moderate
     - Replaced by tail_mirror_ratio, the OTA at a quarter of its current.
     - Not built yet (listed in ``signoff/pending``).
   * - R8
     - A range change just before a conversion made the word decode with the
       wrong gain.
     - moderate
     - CODE[10] holds the range of the reported conversion.
     - ``tests/test_ctrl.py`` (range change in the Icarus testbench) and
       ``tests/test_decoder.py`` (range bit).
   * - R9
     - VALID pulsed only on a change, so equal words at rest were lost.
     - moderate
     - VALID pulses once per conversion.
     - ``tests/test_ctrl.py`` counts one pulse every 16 clocks.
   * - R10
     - A 10 pF cap_cmim exceeds the kit's largest single device.
     - note
     - The dummy sensor is built from 5 pF units, the same in schematic and
       layout.
     - ``analog/ca_network.spice`` and the lvs check of ca_network.
   * - S1
     - In the margin and noise benches the CMFB node is held, so a 2% source
       mismatch can rail the outputs and give a high margin and low noise.
     - serious
     - Both benches set the precharge level until the output common mode is at
       VCM and fail beyond 20 mV.
     - stability and noise benches; ``tests/test_noise.py`` refuses a log with
       a common-mode error over 20 mV.
   * - S2
     - A signed start-up figure passes when the common-mode loop latches low.
     - serious
     - cm_error_mv is the absolute difference from VCM.
     - ``benches/startup.sp``; the cmfb_polarity fault.
   * - T1
     - The common-mode loop gain with the CMFB node held at a fixed level
       through 1 Gohm. A 1% sink mismatch into about 1 Mohm moves the output
       common mode by a volt, so the margin belongs to a railed amplifier.
     - serious
     - The loop-gain run bisects the CMFB level until the output common mode
       sits at VCM and is void beyond 20 mV.
     - pm_common_mode at every corner, with the common modes that
       ``benches/stability.sp`` prints beside it.
   * - T2
     - The model had no charge-to-code gain at the corner. At fast_cold, cap
       bcs, +0.9 pF gives 0.50 V on a Cf of 3.24 pF against a DAC reach of
       0.6 V x 0.939, mantissa 113 in exponent 2. With the OTA's gain but
       nominal Cf and C_T the model converts 0.45 V against 0.567 V and gives
       mantissa 101, 12 steps off.
     - serious
     - The model bench measures the whole gain chain at its corner (output
       volts per femtofarad with the sampling DAC as load, and one DAC step
       of each reference pair at the comparator input) and gives it to the
       model.
     - model_agreement at every corner.
   * - T3
     - The CI budget left out the fault reruns, the configuration of the drawn
       core and the doubling from eight runs sharing the cores, so a whole run
       would reach 23 to 30 minutes before the build and the tests.
     - moderate
     - One budget for the whole CI run, from which a conversion must come down
       to 8 s of CPU alone at tt.
     - The sweeps print conversion_cpu_s, and the README gives it from the run
       that made its table.
   * - T4
     - No check showed the model following a circuit fault. The tail fault
       reran the settle bench alone, and a model with a typed-in settling
       time constant passes every row, because sampling falls about seven
       time constants after the step even at a quarter of the tail current.
     - moderate
     - The model bench prints its fitted tau_ns, the project's row
       model_settling_tau holds it at 29 ns or less, and a second fault entry
       with the tail patch names that row.
     - The faults check on tail_mirror_ratio (settling_coarse and
       model_settling_tau).
   * - T5
     - A rule that every slip in a drawn cell patches the schematic and the
       layout alike would let LVS match on feedback_unit_missing, so that
       fault could not be caught.
     - moderate
     - A circuit slip in a drawn cell patches both files and a layout slip
       patches the layout script alone.
     - The faults check on feedback_unit_missing (lvs of ca_network) and
       cmfb_polarity (startup).
   * - D1
     - The common-mode margin came from the overshoot of a -9 mV transient
       step: 19.9 degrees at slow_cold with 57% overshoot, and 76.3 degrees by
       definition wherever there was no overshoot.
     - serious
     - pm_cm_deg is the loop gain of the common-mode loop in amplify, with the
       transient step kept as a printed cross-check.
     - pm_common_mode at every corner; the explanation of the overshoot in
       ``doc/design_notes.md``.
   * - D2
     - At slow_cold the inputs' common mode at the end of reset falls from
       746 mV to 615 mV over five conversions, and the dummy against the
       sensor turns the residue into a differential error of 1.4 to 1.7 steps
       at ±0.1 pF.
     - serious
     - A reset of the input nodes that completes within the reset at every
       corner, without relying on the dummy matching the sensor.
     - transfer_fine and transfer_coarse at slow_cold.
   * - D3
     - At fast_cold the coarse points in exponents 1 and 2 miss by 0.95 to
       1.17 steps while the exponent-0 points, where the trim sits, stay
       within 0.56, which is a ratio error between the reference pairs.
     - serious
     - Each reference pair's step at the comparator input is measured and the
       ratios made exact to a small fraction of a step.
     - transfer_coarse at fast_cold.
   * - D4
     - The README's results table was typed in and disagreed with the run that
       landed (0.50 mV against 0.113 mV for coarse settling at slow_cold).
     - moderate
     - The table is written by ``doc/results_table.py`` from the run's
       values and names that run.
     - ``tests/test_results_table.py``.
   * - D5
     - The bench sensor's dC part comes from a controlled source, so each
       stator drove 9 pF instead of 10 pF and the driver's edges read about
       10% optimistic.
     - moderate
     - 1 pF more from each stator to ground, 20 pF kept at the proof mass.
     - ``benches/converter_fixture.inc``; every converter row.
   * - D6
     - 18 s of CPU a conversion alone at tt and 27 minutes of CI with only the
       schematic rows.
     - moderate
     - Simulator settings that keep the transfer figures within 0.1 step.
     - conversion_cpu_s in the sweeps and the README.
   * - D7
     - On the extracted core the operating points that hold a node through
       1 Gohm fell back to ngspice's transient op: the stability bench ran out
       of its 30 minutes at slow_cold and took 27 minutes at tt, and the noise
       bench's reset state ended 20.6 mV from VCM at tt, which voids the row.
     - moderate
     - A DC servo behind the 1 Gohm path, with a 1 F pole that keeps it out of
       every AC and noise run, sets the CMFB or precharge level in one
       operating point.
     - pm_common_mode at every corner and noise_fine at tt and slow_hot, on
       the extracted core.
   * - D8
     - The CMFB's bias replica copied one folding-source unit into one sink
       unit, which missed the OTA's sink gate voltage by -17.7 mV with fast
       transistors, hot, at 1.08 V, so start-up read 23.5 mV there.
     - serious
     - A half-circuit replica at 19 : 11 : 8 folding-source, tail and sink
       units, with half an input device at VCM, so the tail is copied at its
       own Vds.
     - startup at the four corners, and startup_crossings in
       ``signoff/crossings.toml`` at the three crossings.
   * - D9
     - The stability and noise benches' operating points left each sampling
       switch's boosted gate near VDD, 0.41 V above the outputs at slow_hot,
       so the loop was measured with the DAC half cut off: the fine loop
       crossed over at 6.2 MHz there while a transient kick settled with
       35 ns.
     - serious
     - Each gate is held 0.9 VDD above its boot capacitor's lower plate by a
       source that follows it in AC, as in tracking. The noise bench releases
       it for the reset run.
     - pm_reset, pm_fine, pm_coarse, pm_common_mode and noise_fine at every
       corner, and model_settling_tau, whose 34.8 ns at slow_hot the loop's
       crossover now agrees with.
   * - D10
     - Magic writes one transistor a finger, so the extracted ota_fc held 278
       instances for the schematic's 11 and a fine conversion took 32 s of
       CPU at tt.
     - moderate
     - layout/merge_fingers.py merges parallel fingers with m and keeps every
       capacitor; signoff takes the merged netlists as the project's own
       extraction after matching them against the schematics.
     - pex and lvs in ``signoff/ca_core.toml``; the same sweep words merged
       and unmerged (design notes, Merged extracted netlists).
   * - D11
     - The comparator's cascode bias resistor left VCAS 0.21 V below VDD at
       slow_hot, so the preamplifier pair ran in triode at 74 mV of Vds and
       its gain fell from 7.3 to 3.7, which lifted its noise to 87 uV and kept
       noise_fine at 0.505 fF.
     - serious
     - A 21 kOhm cascode bias resistor in place of 36 kOhm keeps VCAS 0.12 V
       below VDD, with 0.14 V across the pair at slow_hot and 0.27 V across
       the cascodes at fast_cold.
     - noise_fine at tt and slow_hot.
   * - D12
     - The CMFB replica in the bias cell copied half an OTA side and drew
       95 uA, so the OTA's own current could not grow within the 0.8 mW row
       and the fine loop settled with 34.8 ns at slow_hot against the plan's
       29 ns.
     - serious
     - A quarter-side replica at 11 : 7 : 4 units frees 40 uA. The OTA takes
       it as 44 folding-source and 56 tail units with a 400 um input pair, and
       the cascode branch keeps its 80 uA.
     - model_settling_tau and power at tt, and the tail_mirror_ratio_model
       fault, whose row now passes without the fault.
   * - D13
     - At coarse full scale the input common mode falls to 0.53 V, where the
       range switch sits in its slow_cold dead zone, so the range capacitor
       settled through it and the -FS step read 0.58 mV at 250 ns once the OTA
       was faster. The old design passed only because its recovery crossed
       zero near 250 ns.
     - serious
     - Range switches four times wider (32 um NMOS, 64 um PMOS).
     - settling_coarse at every corner.
   * - D14
     - At ff, 85 C and 1.08 V the PMOS cascodes kept 0.069 V at full swing,
       so the fine output was 0.89% compressed and the fine sweep missed by
       1.34 steps there. The cascode gate's diode (2.4 um / 1 um) gave the hot
       corners' headroom to the folding sources.
     - moderate
     - A 1 um / 0.3 um diode and a replica sink without its 17% excess, so the
       cascodes keep 0.090 V there while the sources keep 0.09 V at slow_cold.
     - transfer_fine_fast_hot_low and function_fast_hot_low in
       ``signoff/crossings.toml``, and transfer_fine and model_settling_tau at
       every corner.
   * - U1
     - The wake bench started from an operating point, where d_cosim's
       outputs are 0. RST and PD were then low, the ladder closed and about
       85 µW flowed on REFP and REFN against a 2 µW row, which a supply
       check at t = 0 with IBIAS off could not see. Several nodes also
       float while asleep.
     - serious
     - The sleep and wake benches start with uic from the board levels with
       RST_N and EN low, so the control resets into sleep, and average power
       only after 5 µs of sleep. The floating nodes are named, and the wake
       sequence sets each again before the first word.
     - The sleep and wake benches' uic start, and their checks that PD is
       high and every bias line sits at its tie in both power windows.
   * - U2
     - A planted sleep-tie slip on VBP or VBPC adds nanoamperes only,
       because every branch keeps another tied gate in series, so it could
       not fail a 2 µW row at any corner.
     - serious
     - The slip leaves out the tie of VBCMP, the line that carries IBIAS
       into every mirror, and sleep power is also taken with 10 µA into
       IBIAS.
     - The fault sleep_tie_missing on the row sleep_power.
   * - U3
     - The ladder-ratio row measured against REFP - REFN at the pins, so a
       20 Ω sleep switch alone read 0.23% against 0.2% at tt although it
       moves only the gain. The rppd segments' mismatch, about 0.8% at
       3 sigma (estimate), had no budget.
     - serious
     - The row takes the pairs against T8 - T0 on the ladder side of the
       switch, the switch and that port are drawn into ref_ladder from the
       start, and the segments grow to about 200 µm² each (420 µm² once
       measured, see L1).
     - The row ladder_ratio in ``signoff/sar_core.toml`` on the extracted
       ladder, 3 sigma of 30 samples at tt.
   * - U4
     - The wake energy stopped at the first VALID. VALID rises on the edge
       that starts the next conversion, so a host that drops EN on VALID
       pays for one more conversion, about 10 µW at one word a millisecond
       where the row would have read 7.2 µW.
     - serious
     - After a wake the control sleeps right after the first word if EN has
       fallen, so a two-clock EN pulse gives exactly one word, and the
       energy is integrated from the EN edge until PD rises again.
     - wake_energy_nj and power_1ks_uw of the wake bench, integrated from
       the EN edge until PD rises, and the logic bench's case of two-clock
       EN pulses.
   * - U5
     - RST_N while asleep with CLK stopped. A reset that clears PD draws
       85 µW to 0.6 mW and never sleeps again without a clock, and one that
       sets PD starts every locked bench W clocks late, so the sweeps lose
       their last trim word.
     - serious
     - RST_N sets PD from the EN pin, and the locked benches tie EN high
       through their sources.
     - The logic bench's cases of RST_N while asleep with EN low and with EN
       high.
   * - E1
     - A fine conversion took 13.5 s of CPU at tt with the charge amplifier
       extracted, as much as the first converter's 13.3 s, while the next
       steps add cells, benches and faults and the landing limit of
       120 minutes holds on 2 cores too. The tail fault on the model's time
       constant reran the whole model bench, with its ten-conversion
       transistor run, at four corners.
     - moderate
     - The time constant's row moves to a model_fit bench of the amplifier
       run alone, and .ci/run prints the CPU-minutes of the whole run beside
       its wall time.
     - The CPU-minutes line at the end of every .ci/run, and the model_fit
       bench with the tail_mirror_ratio_model fault on
       model_settling_tau.
   * - E2
     - make model on a clean clone ran 10^5 conversions a point for 313 s of
       Icarus and then stopped with "No module named 'matplotlib'", and make
       datasheet needs the same package.
     - moderate
     - Every make target that runs Python installs the packages it imports
       (numpy, matplotlib and pytest) where they are missing, and .ci/run
       installs matplotlib too.
     - The make targets' install step, and ``tests/test_curves.py``, which
       draws one plot with matplotlib so that a missing package fails in CI.
   * - E3
     - The fine points sit at 42.67, 106.67, 106.67 and 96.0 steps of their
       own segments, so the transfer row samples one place within a step.
       Conversions at other capacitances, run outside the project, stayed
       within one step at every corner in both ranges.
     - note
     - The datasheet's transfer curve names the points it shows and where
       they sit within a step.
     - The caption that ``doc/datasheet.py`` writes, and
       ``tests/test_datasheet.py`` and ``tests/test_curves.py`` on the
       points' places.
   * - E4
     - disagreement_steps is a count of codes, 0 at tt and fast_cold and 1
       at the slow corners, so it cannot tell a model 0.1 step off from one
       0.9 step off.
     - note
     - Print the difference of the sampled voltages, model against
       transistors, in steps beside disagreement_steps.
     - The model bench prints sampled_difference_steps, the largest
       difference of the sampled voltage, model against the transistors'
       top plates as the comparator's connecting signal rises after the
       sampling edge, in pair steps of each point's segment. ``tests/test_model_bench.py`` reads known top-plate
       steps and compares known levels.
   * - E5
     - The noise-floor picture's caption and two paragraphs of the
       datasheet named a folder of the machine that made them, and the
       design notes' long-record table came from typed-in parameters.
     - note
     - ``model/records.py`` and ``doc/datasheet.py`` name the run and never
       a folder outside the project. The table was written again from
       ``make model`` with the model bench's fitted tt parameters.
     - ``tests/test_records.py`` on the captions, and the table in the
       design notes, section Datasheet and long records.
   * - L1
     - The ladder's segments at the plan's estimate of about 200 µm². In
       mismatch runs of the ratio row (30 samples at tt, schematic) 151 µm²
       gave -0.243% and 269 µm² 0.178% at 3 sigma against 0.2%, and a sigma
       from 30 samples carries about 13% of its own error.
     - serious
     - Segments of 10 x 42.08 µm (421 µm²), 0.141% on the schematic, with
       the same 1.1 kΩ each.
     - The row ladder_ratio on the extracted ladder.
   * - L2
     - The comparator's first drawing put each pair's nets side by side and
       every trunk on one side. The latch nodes were loaded unequally
       (12.7 fF against 1.8 fF) and the extracted comparator had -27 mV of
       offset without mismatch. A sigma row cannot see a systematic offset.
     - serious
     - Both halves of every row mirrored, one side's nets running up and
       the other's down between VSS tracks, the halves flipped every other
       channel. 0.85 mV remains.
     - offset_fine at the top level, whose 3 sigma includes the mean, and
       comparator_offset, whose mean the sign-off table prints beside the
       sigma.
   * - L3
     - The boot capacitor of 216 fF was sized without the drawn gate and BT
       wiring, about 17 fF. With it the held linearity read 0.305 mV at
       fast_cold against 0.29 mV.
     - serious
     - A 384 fF boot capacitor, about 1.0 V of boost on the extracted cell
       at tt.
     - The row sampling_linearity at the four corners.
   * - L4
     - The extracted DAC carries 1,833 coupling capacitors. They fill in
       Sparse 1.3's factors, which took three times as long, and a fine
       conversion at tt took about a third more CPU.
     - moderate
     - The converter and sleep fixtures solve with KLU, which gave the same
       words at tt, slow_cold and fast_cold. On the schematic netlist KLU
       took 2.7 times the iterations at tt, so ``make crossings`` and
       ``make leakage``, which run schematics outside CI, take longer.
     - conversion_cpu_s of the sweeps in every run, and the side-by-side
       runs in the design notes, section Layout of the SAR core.
   * - L5
     - One decoder serves both sides of the DAC, so the plan's banks of
       switches and decoders below each array would draw every decoder
       twice or run its outputs across the axis.
     - note
     - The switches sit in bit order below each array, the seven decoders
       and the three selectors in one row below both, in bit order with
       the selectors on the axis.
     - LVS of cdac, and the row dac_dnl.

   * - L6
     - The drawn ca_core held ota_fc and ca_network unwired, with no port
       labels, and no check judged it.
     - moderate
     - Tracks below both cells join the shared nets; ports are labelled.
     - DRC and LVS of ca_core in signoff/ca_core.toml.
   * - L7
     - Read as written, the datasheet let a user keep the first word after
       power-up and trim at one corner only; either can miss transfer error.
     - serious
     - Drop the first word; Results trims at the sweep's corner.
     - Datasheet text only.
