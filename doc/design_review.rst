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
