Design review
=============

The plan of halrail was reviewed before any design work by reading and hand calculation with the kit's model parameters, and read once more against the specification later. Each finding below is a failing case worked through the plan, with its severity, the fix that the design now carries, and the row or run that covers it. Rows are those of ``signoff/halrail.toml``, and figures come from the run named in the README unless a sweep is named. No limit was eased.

The design departs from the plan in one place that touches several findings. Both input pairs carry the whole input range at every corner, so no pair hands over inside the signal swing. The P pair is wide enough (W = 240 um at L = 0.15 um) that its forward bias at 0.15 V input stays under 0.4 V even at the slow, cold corner, and the N pair's forward bias is bounded by its gates at ``vdd``. Only one diversion is built, the P tail to the N pair below the input range, and it is gated by the P pair's forward bias itself.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A gain budget of 70 dB at mid-supply and 62 dB at the ends is an 8 dB spread against 6 dB. A factor of two in transconductance and a cascode current that moves with the tail split add up to more than that.
     - Breaks ``gain_spread``
     - No handover in the input range, so the summed bulk transconductance moves only with the pairs' bulk factors, which move in opposite directions. The N tail is constant over the range, so the cascode current is too. The output devices sit in weak inversion, and the bottom sinks keep 67 mV or more over their saturation voltage.
     - ``gain`` and ``gain_spread`` at every corner (spread 2.1 dB to 4.7 dB). First-stage gain against common mode, ``make sweep-stage1`` (``doc/sweep_stage1.md``).
   * - R2
     - At tt the P pair's forward-bias bound lies at about 0.25 V, inside the 0.2 V to 1.0 V swing. A handover there moves the offset by 4 mV to 5 mV sigma, and 2 mV is already -55 dBc.
     - Breaks ``thd_mismatch`` by more than 10 dB
     - No handover inside the input range at any corner. The tail switch's transistors see the P forward bias as their source-gate voltage and take under 1 % of the tail inside the swing.
     - ``thd_mismatch`` at tt (-61.6 dBc worst of 20). Offset against common mode over 20 samples, ``make sweep-offset`` (``doc/sweep_offset.md``).
   * - R3
     - A transconductance dip of two with 2 pF of Miller capacitance at the high capacitor corner gives 1.1 MHz to 1.4 MHz.
     - Breaks ``ugb``
     - Miller capacitor of 2.2 pF (MIM) for 8 uA tails, summed transconductance that stays within the pairs' bulk factors.
     - ``ugb`` at the three common-mode points at every corner (2.09 MHz worst, at ss_cold), and ``ugb_core`` on the drawn core.
   * - R4
     - The sampling gate's RC was counted as one time constant. At 20 kohm and 5.7 pF, settling to 0.1 % through it takes 0.79 us.
     - Breaks ``model_settling``, costs ``settling`` margin
     - The gate has 3.6 kohm at mid-supply at ss_cold (nfet 60 um and pfet 120 um at L = 0.35 um), and settling is judged at ``cs``. The model's third pole is the gate's transfer from ``out`` to ``cs`` in the buffer at the same corner, fitted at seven input levels (7.8 MHz at mid-supply at ss_cold).
     - ``settling`` at every corner (0.59 us worst, at ss_cold) and ``model_settling`` at every corner (3.6 % worst, at ss_cold).
   * - R5
     - Two 1:1 diverting mirrors, each feeding the other pair's tail, form a current loop with a gain of one when both divert at power-up.
     - Risk to function and start-up
     - Only the P-side diversion is built, and its handed current is capped by a fixed 3 uA feed. The N pair's forward bias stays under 0.4 V over the whole input range without one (332 mV worst, ss_cold, at VDD - 0.15 V in ``doc/sweep_range.md``), so no loop exists.
     - ``startup`` powers up with the input at 0.15 V, mid-supply and VDD - 0.15 V. ``follow`` opens with a full-range step.
   * - R6
     - A DC servo from ``out`` to ``inn`` holds ``inn`` at AC ground, so ``out`` loses the ``inn`` well's capacitance, and phase margin reads 7 to 20 degrees high.
     - ``phase_margin`` can pass while the follower has less
     - The loop gain of the closed follower is taken at the break between ``out`` and ``inn`` (see R15). The input wells' junctions are the kit's diodes at the top level (see R16).
     - ``openloop`` for ``gain``, ``ugb`` and ``phase_margin``.
   * - R7
     - The bottom stack was budgeted at one current, while the plan's tail split swings it 4:1, which needs ``o1`` at 0.35 V or more at ss.
     - Costs headroom, risks ``gain`` at a common-mode end
     - The sink current is constant over the range. Every device of the bottom stack keeps 67 mV or more over its saturation voltage at 0.15 V, mid-supply and VDD - 0.15 V at every corner (``doc/margins.md``).
     - ``gain`` at 0.15 V and VDD - 0.15 V at ss_cold (67.7 dB worst).
   * - R8
     - The forward bias needs the pairs' common-source nodes, and an unlabelled or missing probe keeps an old value. Without junction areas the input current reads zero.
     - ``forward_bias`` and ``input_current`` can't run reliably
     - ``tp`` and ``tn`` are ports of ``halrail_inpair`` and named at the top level. Every MOS carries ``as ad ps pd``. A missing node is an ngspice error, which voids the run.
     - ``forward_bias`` and ``input_current``.
   * - R9
     - With 10 uA top sources, one N device that takes a 12 uA N tail during a step cuts off its cascode.
     - Costs settling margin
     - Each top source carries 10 uA, a 6 uA floor plus half the 8 uA N tail, so a cascode keeps 2 uA when one N device takes the whole tail. A 4 uA floor was tried and gave 0.8 us settling (``doc/failures.md``).
     - ``settling`` at every corner.
   * - R10
     - Bulk drive divides the pairs' transconductance by about four, so 150 nV/rtHz at 1 kHz needs thousands of um2 of gate and would cost phase margin.
     - Stretch row likely out of reach
     - Noise is an estimate and is not traded against phase margin.
     - ``noise`` (stretch), 516 to 687 nV/rtHz, listed in ``signoff/pending``.
   * - R11
     - The CI time closes only if the THD run has a fixed length and step.
     - Risk to the 30-minute CI budget
     - THD runs one period to settle and four to measure at a 0.2 us step.
     - Time of each CI step, printed by ``.ci/run``.
   * - R12
     - At ss_cold the plan puts both handovers inside the 0.15 V to 0.95 V swing. Half the difference of the pairs' random offsets, about 3 mV sigma, gives -53.6 dBc, and the locked mismatch row samples only the typical corner.
     - Breaks ``thd_mismatch`` at ss_cold
     - No handover inside the swing at any corner (see R2). The mismatch runs are added at both extreme corners.
     - ``thd_mismatch_ss_cold`` (-59.9 dBc worst of 20) and ``thd_mismatch_ff_hot`` (-63.6 dBc). Offset step over the swing at every corner, ``make sweep-offset``.
   * - R13
     - The start-up row times the output to its own final value, so a follower that powers up stuck at a rail reads near zero and passes.
     - ``startup`` shows start-up for a buffer that doesn't start
     - An output that ends more than 50 mV from its input counts as not started and reports the whole run after the ramp (55.5 us). The untrimmed offset stays within 16 mV (mean and 3 sigma).
     - ``startup`` at every corner, and the planted fault ``swapped_fold``, whose follower latches at a rail.
   * - R14
     - A full copy of the N tail in each top source, with the N tail swinging from 12 uA to 0, makes the cascode current vary almost 2:1 and moves the gain by about 5 dB.
     - Breaks ``gain_spread``
     - The N tail is constant over the input range, so each top source carries a constant 10 uA, a floor plus half of it, and the cascode current stays within 1.2 % of its mid-supply value (``doc/sweep_stage1.md``).
     - Cascode current against common mode, ``make sweep-stage1``.
   * - R15
     - A single voltage injection at ``inn`` ignores the current that the ``inn`` well draws from ``out``. It read the phase margin 1.2 to 1.6 degrees high and the unity-gain frequency 1 % low, left a floor near -22 dB above 10 MHz, and gave a false second crossing near 200 MHz at ss_cold.
     - ``phase_margin`` can pass with less than 55 degrees
     - The loop gain is measured by double injection at the same break, a voltage and then a current, joined by Middlebrook's formula in ``measure/loop.py``. The gain margin is printed beside the phase margin.
     - ``openloop`` for ``gain``, ``ugb`` and ``phase_margin`` at every corner, on the extracted core. Tests of ``measure/loop.py`` on a three-pole loop behind a 10 kohm, 1 pF divider, where the voltage ratio alone reads the margin more than 3 degrees high.
   * - R16
     - The input wells were linear capacitors (60 fF and 35 fF) on a wrong diagnosis. The kit's ``pw2dn`` card loses its terminal current in rounding when its anode is off ground, and a DC sweep after a transient gives the kit's well diodes a false reverse current. The first cut's values were also off the kit's (44.4 fF for each n-well at 0.6 V of reverse bias).
     - ``input_current`` meaningless, input capacitance wrong
     - The extracted input pair carries the wells' area capacitance. The top level adds their side walls and leakage from copies of the kit's ``pd2nw`` and ``pw2dn`` cards with the area capacitance removed, sized from the drawn wells, and the ``pw2dn`` copy also without its series resistance. The ``follow`` testbench resets before its input-current sweep. ``doc/failures.md`` records the cause.
     - ``well_junctions`` row (current lost between a junction's terminals at most 1 pA, where the kit's card loses 15 uA) and ``input_current`` at 70 C.
   * - R17
     - At ff_hot the bottom sinks of the summing stage kept 33 mV to 36 mV over their saturation voltage, and set the weakest gain. The tail switch's common-gate device ``xmswc`` sat in triode at every input level.
     - Costs ``gain`` at ff, risks ``gain_spread``
     - The ``nc`` diode is 3 um long instead of 2 um, which gives the sinks 67 mV or more over their saturation voltage (``doc/margins.md``). ``xmswc`` needs less while the switch is off. The sinks under it ask more than the feed (a quarter unit when this was found, three eighths since R22), so the diode above it starves and ``xmswc`` drops into triode, which is what holds the handed current at zero. ``xmswc`` is saturated where the switch hands a current that matters, and the margins page gives its margin beside the handed current.
     - ``margins`` testbench (vds - vdsat of each signal-path device at 0 V, 0.15 V, mid-supply and VDD - 0.15 V), ``make sweep-margins`` (``doc/margins.md``)
   * - R18
     - The sweep script parsed the logs and decks of signoff's runs, which are no interface of the tool.
     - A sweep can read a stale or misparsed figure
     - The sweeps read ``spec/values.csv`` that ``signoff sim`` leaves, through stretch rows of a configuration written into ``build/``.
     - ``make sweep-stage1``, ``make sweep-offset``
   * - R19
     - The noise row's pending reason named bulk drive only.
     - The reason does not tell where the noise comes from
     - At tt ``.noise`` puts 84 % of the 1 kHz noise in the flicker noise of the N pair, 8 % in the bottom sinks and 5 % in the P pair. The row stays an estimate, and no phase margin is traded for it.
     - ``noise`` (stretch), listed in ``signoff/pending``
   * - R20
     - A model with two poles matched at the loop's crossover rings more than the transistors, because the loop's higher poles slow the start of a step without that ringing. Its slew limit on the first state made the output lag by the slew rate over the second pole, about 145 mV, and overshoot after a large rising step.
     - Breaks ``model_settling`` (26 % at ss_cold)
     - The two poles and a delay are fitted to the follower's response up to twice the unity-gain frequency, and the second pole follows the output pfet's current, so a falling output is held to the sink's slew rate (``doc/failures.md``).
     - ``model_settling`` at every corner. Tests of the fit on known two-pole loops and of the model's step against the two-pole formula (``tests/test_model.py``).
   * - R21
     - A slip that halves the output stage's current (a second diode in the sink mirror) lowers the second pole and the phase margin, and a model fitted to that circuit still agrees with it.
     - ``model_settling`` cannot catch it
     - The planted fault ``half_sink`` is aimed at ``phase_margin``. Since the output stage is drawn, the patch turns the end dummy of the sink row into the second diode and enters it in the schematic, so LVS still matches. Under it the phase margin falls to 45.5 degrees at tt, and the model testbench fits the sink's slew rate at 1.36 V/us instead of 2.27 V/us and the second pole at 2.4 MHz to 3.5 MHz instead of 5.6 MHz to 8.2 MHz, and still agrees within 14.8 % (``signoff sim`` of ``openloop`` and ``model`` at tt on a clone of commit b78744d with the patch applied, and on the clone without it).
     - ``[[fault]]`` ``half_sink`` in ``signoff/halrail.toml``

Power-down and the drawn bias generator and output stage
---------------------------------------------------------

The power-down mode was reviewed with the plan's later additions before it was designed (M5 below), and the built buffer was read once more against its runs, which found R22 to R28. The wake-up current and the pull-off switches follow the plan's own budget (``pb`` holds about 17 pF of gate, which 1 uA alone slews 0.5 V in about 9 us).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M5
     - A sleeping buffer on a shared ``out`` still hangs its 2.2 pF Miller capacitor (behind 7 kohm), its ``inn`` wells and its output drains on the active buffer, 1 pF to 2.7 pF, which moves the output pole down by 15 % to 30 %. The phase margin at the worst crossing corner (57.7 degrees) falls under 55.
     - Breaks ``phase_margin`` of the active buffer
     - No shared output. Each buffer has its own sampling gate, and the datasheet says so. In power-down ``out`` is high impedance, with both output devices held off, and draws only leakage.
     - ``pd_out_leak`` (current into ``out`` held at 0.15 V and VDD - 0.15 V in power-down, at most 100 nA)
   * - R22
     - The layout drew the PMOS unit (W = 16 um) as two 8 um fingers and the NMOS unit (W = 2 um) as two 1 um fingers, where the schematic had one finger. LVS merges parallel fingers and can't see it. A drawn NMOS finger pair carries about 0.91 of the schematic unit's current, which used up the tail switch's quarter-unit dead band: a DC sweep of the follower at tt read 229 nA in the handed-current diode from 0.3 V to 1.05 V on the extracted core, against 5 nA on the schematic.
     - "Under 1 % of the tail inside the swing" and R17 held only on the schematic
     - Every unit in the schematics is now the drawn fingers (``xmtp1`` to ``xmtp16``, ``xmta1`` to ``xmta20`` and so on), and the bias generator and the output stage are drawn with the same fingers. Schematic and extracted core then agree within 1 nA on the handed current. The remaining 6 nA to 60 nA came from the ``hand`` diode's subthreshold current, so the dead-band sink is three eighths of a unit instead of a quarter (``doc/failures.md``).
     - ``make sweep-stage1`` and ``make sweep-margins`` on the extracted core (``doc/sweep_stage1.md``, ``doc/margins.md``)
   * - R23
     - On a 20 mV step at mid-supply at ss_cold the model settled to 0.1 % in 0.358 us and 0.375 us, where the transistors took 0.446 us and 0.451 us. The fitted delay sat on its 0 ns bound.
     - ``model_settling`` held while the model's small-signal step was 17 % to 20 % fast
     - The sampling gate puts a zero into the loop gain at its own pole, near the crossover at ss_cold. The fit and the model carry that zero, and the fit's grid search is followed by a bounded Levenberg-Marquardt polish (``doc/failures.md``).
     - ``model_small_step`` (20 mV step at mid-supply, at most 15 % at every corner). Tests of the zero and the polish in ``tests/test_model.py``.
   * - R24
     - Supply rejection had no testbench.
     - Unknown figure for a patch whose supply carries the ADC's and the radio's currents
     - Testbench ``psrr`` prints the rejection from ``vdd`` and from ``vss`` to ``cs`` at 100 Hz, 10 kHz and 1 MHz. Below about 10 kHz the rejection from ``vdd`` equals the first stage's gain (47.7 dB against a stage-1 gain of 47.94 dB at mid-supply at tt, ``doc/sweep_stage1.md``), because the output pfet's gate has to move with ``vdd`` to hold its current. No change of the output stage alone raises it, so none was made. A capacitor from ``o1`` to ``vdd`` would help at 1 MHz but lowers the output pole and costs phase margin.
     - ``psrr_vdd_100hz`` to ``psrr_vss_1mhz``, printed with no limit
   * - R25
     - With ``ibias`` open the buffer fails silently.
     - A wiring fault at the patch level goes unseen
     - The behaviour is measured and given in the datasheet. The wake-up branch then holds ``pb`` partly on, the supply current falls to 5 uA to 21 uA and the output no longer follows its input.
     - ``open_ibias_current`` and ``open_ibias_error``, printed with no limit (testbench ``openref``)
   * - R26
     - The forward-bias bound is a DC figure. During a 0.5 V falling step that ends at 0.15 V at ss_cold, the P pair's forward bias reaches about 478 mV for a few hundred nanoseconds.
     - The datasheet gave only the DC bound
     - The transient peak is measured with 2 ns steps and given beside the DC bound.
     - ``forward_bias_step`` and ``forward_bias_full_step``, printed with no limit (testbench ``stepbias``)
   * - R27
     - The documents said more than the runs: the crossing page's claim that every binding row holds there, figures named with a commit they did not come from, the verdict while a stretch row stood in ``signoff/pending``, the N pair's forward bias in R5, the offset step at tt and the offset sigma, and a noise breakdown with no run.
     - Figures a reader can't trace
     - Each figure in the README, the datasheet and the failure notes names the run that made it, the crossing page says which testbenches ran there and what did not, and the noise breakdown is gone.
     - Reading of the documents against the runs they name
   * - R28
     - The sweep scripts typed their pages' prose as Python strings and made up 45 % of the tree's lines.
     - The pages drift from the scripts and can't be edited
     - Each page keeps its own words. The scripts write only the tables between markers, each table headed by the run that made it.
     - ``make sweep-stage1``, ``make sweep-margins``, ``make crossings``
   * - R29
     - A power-down pull-off switch driven by the wrong polarity of ``en`` holds its node at the rail while the buffer runs.
     - Breaks the buffer after a wake-up
     - The rows ``wake`` and ``wake_sine`` time the output back to its input, and an output that ends more than 50 mV away counts as not woken.
     - ``[[fault]]`` ``pulldown_polarity`` in ``signoff/halrail.toml`` (aimed at ``wake``)
   * - R30
     - The pull-ups of ``pb``, ``pc`` and ``o1`` were gated by ``en`` itself and the pull-downs by ``enb``. On a 100 us ramp of ``en`` the pull-ups still conducted while the bias ran: the supply current peaked at 87 uA at ss_cold, and at ff_hot the output settled only once ``en`` reached 1.10 V.
     - Power-down and wake-up depend on the edge rate of ``en``
     - Three inverters buffer ``en``. The pull-ups, the wake-up enable and the phase driver take ``en_buf``, the pull-downs and the output header ``enb``, so the pull-ups and the pull-downs change at the first inverter's threshold. The output header still opens shortly before the phase driver opens the input switches. The datasheet gives 10 us as the slowest edge of ``en``.
     - ``wake_slow_en`` (10 us ramps of ``en``, at most 10 us at every corner) and ``slow_en_peak_current``, printed (testbench ``powerdown``)
   * - R31
     - With the sampling gate closed, ``out`` climbed 124 mV to 233 mV within 2 us of ``en`` falling, and on waking it dived 0.4 V to 0.75 V below its input. Pulling ``o1`` to ``vdd`` carries its 0.5 V to 0.8 V step through the Miller capacitor onto the floating ``out``, whatever the order of the pulls.
     - A held sample is lost at every power-down, and the wake-up starts far from the input
     - The output transistor's source goes through a header on ``enb`` and ``o1`` is left where it was. The sink's pull-down stays weak, so the sink fades after the header is off. The datasheet's sequence opens the sampling gate before ``en`` falls and closes it only after the wake-up time. Each input switch on ``inn`` has a dummy of its own size, driven by the opposite phase, so the chopper no longer kicks the floating ``out`` with its channel charge as it opens (``doc/failures.md``).
     - ``pd_entry_step`` (at most 50 mV at every corner), ``pd_drift`` and ``wake_dip``, printed (testbench ``powerdown``)
   * - R32
     - The output header and the dummies on ``inn`` each lowered the output pole, and ``make crossings`` read 54.8 degrees of phase margin at ss_rclow_1v1_70c, where the poly resistors are low and the nulling resistor's zero sits highest.
     - Breaks ``phase_margin`` away from the sign-off corners
     - The header is 80 um rather than 40 um, and the nulling resistor is 8 kohm rather than 7 kohm. A 9.1 kohm resistor gave more margin but moved the model's settling at ff_hot out of its band (``doc/failures.md``).
     - ``phase_margin`` at every corner, and ``make crossings`` (``doc/crossings.md``)

The chopped mode
----------------

The chopped mode was reviewed twice before it was designed: with power-down and the whole macro (M1 to M5) and once more with the whole macro and the logic it rests on (M6 to M10). M5 stands in the table above, and M9 and M10 belong to the whole macro, which is not built yet. The rows below are those of ``signoff/halrail.toml``, with figures from the run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Middle switches sized by the folding nodes' pole alone may reach 65 kohm. Each carries its cascode's 6 uA, 2 uA to 10 uA in a step, and at ss_cold the top sources have 0.15 V to 0.19 V across them and the bottom sinks 69 mV of margin, so even 5 kohm pushes them toward triode.
     - Breaks ``gain`` in both modes
     - The middle switches are sized by their drop first: pfet_01v8_lvt W = 40 um, L = 0.35 um at the top (0.34 kohm at ss, 0 C) and nfet_01v8_lvt W = 6 um, L = 0.15 um at the bottom (0.44 kohm). They take 1.7 mV and 2.3 mV at the standing 5.2 uA.
     - ``make sweep-margins`` with the switches in (``doc/margins.md``), ``gain`` and ``gain_spread`` in phase A and ``gain_phase_b`` and ``gain_spread_phase_b`` in phase B (testbench ``phaseb``, the logic's register held in phase B by the testbench)
   * - M2
     - In .op, .ac, .dc and .noise the logic's state is unknown, and a phase driver at its threshold would leave both input switches half on and short ``inp`` to ``inn``.
     - Every small-signal row measured on the wrong circuit
     - ``halrail_phase`` holds phase A whenever the ``chop`` pin is low, whatever ``request`` is, from a NAND that a fully-on pfet holds high. The small-signal testbenches hold ``chop`` low.
     - ``phase_hold`` (testbench ``phasecell``, with ``request`` toggling and at mid-supply while ``chop`` is low), and every small-signal row of the specification with the choppers in the path
   * - M3
     - With ``chop`` taken only at the end of phase B, a logic parked in phase A never starts chopping, while the reset test still passes.
     - The chopped mode never starts
     - ``halrail_ctrl`` takes ``chop`` at every rising clock while parked and at the end of each phase B while chopping.
     - ``ctrl_bench`` (start within two clocks of ``chop`` rising, stop only in phase A, exact 50 % duty), ``[[fault]]`` ``ctrl_late_chop`` planting this slip
   * - M4
     - The follower lags a 2 kHz sine by about 0.4 mV and carries an untrimmed offset, so "back within 1 mV of the input" after a mode change fails on a working buffer.
     - The project's own row fails on a working buffer
     - The error 10 us after each change of ``chop`` is compared with an unchopped reference run, or its two-phase mean with a chopped reference run, at the same sampling instants of the same sine.
     - ``mode_change`` at every corner (testbench ``modechange``)
   * - M6
     - ``chop`` falls in phase A. The switches return to phase A at once, but the logic completes its pair and holds its register in phase B for one more clock, so a ``ph`` taken from the register would make the ADC average two phase-A samples. A stopped clock would leave it wrong for as long as it stays stopped.
     - The chopped offset that the ADC sees is lost after every mode change
     - ``ph`` is driven by ``halrail_phase`` from the input switches' own phase-B gates. An interrupted pair shows as a phase B shorter than one clock period, which the datasheet tells the ADC's controller to discard.
     - ``ph_pin`` (every sampling instant of the ``modechange`` run, with ``chop`` falling once in phase A and once in phase B and the clock stopped in phase B), ``phase_pin_errors`` (testbench ``phasecell``)
   * - M7
     - With ``en`` low and ``clk`` running, four flip-flops held in reset still toggle their clock inverters, 12 nA to 30 nA at tt against 5 nA for the whole sleeping buffer.
     - Breaks ``pd_current_tt`` once the logic is on transistors
     - ``clk`` is gated by a plain AND with ``en`` ahead of every flip-flop, whose output and inner node stand still while ``en`` is low. The synchroniser takes the short first pulse when ``en`` rises.
     - ``ctrl_bench`` (the gated clock does not move while ``en`` is low), and ``ctrl_sleep_current`` on the flow's netlist on transistors with ``clk`` running at 440 kHz (at most 1 nA at tt). In a copy of that testbench at tt with the AND gate's ``en`` input tied high, run once outside CI, the sleeping logic drew 56.6 nA.
   * - M8
     - At ss_cold the top sources have about 59 mV of margin and the bottom sinks 69 mV. Middle switches of 2 kohm leave 39 mV to 49 mV at 10 uA, and each thermal voltage lost costs the summing stage's output conductance a factor of e.
     - Costs gain in both modes
     - The switches of M1 take 3.3 mV (top) and 4.4 mV (bottom) at 10 uA, where the plan allowed 0.9 kohm and 1.9 kohm. At ss_cold the margin sweep reads 54 mV or more on every top source and 74 mV or more on every bottom sink at the standing current.
     - ``make sweep-margins`` (``doc/margins.md``), ``gain`` and ``gain_phase_b`` at every corner
