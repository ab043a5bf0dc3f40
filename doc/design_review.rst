.. ==============================================================================
.. design_review.rst : review findings, fixes and the runs that cover them
.. ==============================================================================

=================================
mikrosar design review
=================================

1 Scope
=======

The plan of the converter was reviewed before design work by reading and hand
calculation, and the cases found are kept below with the fix that the design
carries. Findings 10 to 12 and 15 were found later in this project's own
simulations, findings 13 and 14 come from a second reading of the plan, and
findings 16 to 22 from a review of the first cut on transistors, which read
its netlists, benches and sign-off results and ran short simulations where a
case needed showing. Finding 23 was found by the model's agreement bench and a
hand run of the converter deck at ss_cold, with the comparator extracted.
Findings 24 to 32 come from a review of the landed converter (its netlists,
the extracted comparator and a whole sign-off run) and of the revised plan,
which splits the MSB group for one redundant decision and tracks for three
cycles instead of four. Findings 33 to 37 come from a review of the
redundant conversion as landed (its netlists, sequencer, model and mid-scale
run, a converter transient at ss_cold, a hold deck at ff, 1.08 V, 125 C,
and .ci/run on the distribution's own Python). Findings 38 to 42 come from a
review, by reading and hand calculation, of the plan's work beyond the
specification: the arrays and samplers drawn, a bootstrapped-sampler mode
and a 12-bit study. The
figures in findings 1 to 9, 13 and 14 are hand estimates made from the plan,
with nothing simulated; the figures in findings 10 to 12 and 15 are from the
schematic runs named in each row, since no layout is drawn. Severity follows
the first review: fatal stops a binding row at some corner, serious gives a
false figure or a wrong code, moderate costs rule compliance or CI time.
Figures in findings 16 to 22 name their runs, and those marked extracted
were simulated with the drawn comparator's capacitance.

2 Findings
==========

The table gives each failing case, its severity, the fix or the reason for
none, the run or test that covers it, and where it stands now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - At ss_cold and 1.08 V a transmission gate small enough for the 5 %
       top-plate parasitic has its nMOS off near mid-range and its pMOS off
       near 0.5 V. The even part of its time constant moves by about 0.8 ns
       over the input, HD3 lands near -50 dBc and the model's SNDR near 49 dB
       against the 56 dB row.
     - fatal
     - None inside the specification, which fixes a plain transmission gate
       and leaves the bootstrapped sampler to later work. Three attempts on
       the gate are to be recorded (longer channels, n-well tied to the
       input, a width ratio that flattens the even part) are recorded in
       doc/sampler_attempts.md, and the gate kept is finding 16's.
     - Row sampler_thd at every corner, model row sndr
     - met at the locked corners (model SNDR 57.14 dB worst, ss_hot),
       missed at one crossing, listed
   * - 2
     - Model agreement with mismatch samples. ngspice draws mismatch in
       netlist order, so block decks and the converter deck get unrelated
       draws under one seed and the agreement row could never pass.
     - fatal
     - The agreement row runs without mismatch at each corner, with the
       model's noise off.
     - Row model_agreement
     - met at every corner with 1 LSB and no margin (finding 23)
   * - 3
     - A test tone at -0.5 dBFS of the nominal 1.0 V range with a 5 %
       parasitic leaves 3 mV of headroom, so a sample with 8 mV of offset
       clips.
     - serious
     - The tone is set against the converter's own range at that corner,
       the parasitic is held to 5 %, and the outer DC inputs are at
       +/-0.448 V.
     - Model bench, converter bench
     - fixed, the tone is set against the model's own range
   * - 4
     - At the fast corner, 125 C and 1.08 V, the sampler pMOS leaks in hold
       near the top of the range, about 2.4 LSB over a conversion on one
       side only.
     - serious
     - Each top plate carries an equal always-off gate from the other side's
       input, so leakage and feedthrough appear on both plates.
     - cells/sampler.sp, crossing run at fast, 125 C, 1.08 V
     - fixed in the circuit, crossing run listed
   * - 5
     - A delay bench started from the DC operating point finds the NOR SR
       latch at its metastable point. The first crossing comes early and a
       constant input never flips the latch again.
     - serious
     - Each timed decision follows a large opposite input that presets the
       latch. Only flipping decisions are timed, from the comparator's clk
       port, the worse polarity is printed and a missing edge fails.
     - Bench comparator_delay, tests/test_delay.py
     - fixed
   * - 6
     - A coherent tone in bin 511 of 1024 folds HD2 and HD3 next to DC and
       the tone, where a routine that drops neighbouring bins discards them.
     - serious
     - 4096 samples, tone in bin 1993, rectangular window, only DC and the
       tone bin left out.
     - Spectrum tests with a planted -50 dBc HD3 and a harmonic folded past
       Nyquist (tests/test_spectrum.py)
     - fixed, used by the sampler row and the model's SNDR
   * - 7
     - A drawn comparator judged only in the configuration of kind models
       gets no DRC or LVS, and its delay row passes on the schematic.
     - serious
     - The comparator cell takes a layout key naming the GDS that a
       configuration of kind analog holds to DRC, LVS and one delay row.
       Until then the extracted delay is listed as open.
     - signoff/comparator.toml (DRC, LVS, delay row and a planted layout
       fault), the comparator's layout key in signoff/mikrosar.toml
     - fixed
   * - 8
     - A unit capacitor of 1.14 um square (1.2996 um2) breaks MIM.f.
     - moderate
     - 1.15 um square, 2.17 fF, 1.11 pF a side.
     - cells/dac_array.py, DRC of the drawn array
     - fixed in the netlist, DRC listed
   * - 9
     - An offset ramp of 400 decisions costs about 80 CPU minutes in CI,
       and planted faults rerun their rows at every corner.
     - moderate
     - Offset by bisection in a .control loop (14 decisions). The circuit
       fault aims at the comparator delay.
     - CI run time in the closing record
     - fixed
   * - 10
     - With the input pair at 2.4 um2 and the other comparator devices near
       minimum size, the offset sigma was 6.81 mV at ss_cold and 0.5 V. The
       switching transistors, control pair, reset devices and latch each
       added as much as the input pair (comparator_offset bench, 20
       samples, schematic).
     - fatal
     - Every device that carries the decision was enlarged
       (doc/failures/comparator_offset_small_devices.md).
     - Row comparator_offset_sigma, 20 samples at every corner and common
       mode
     - fixed
   * - 11
     - At 0.75 V common mode both first-stage nodes stall near 0.4 V, the
       second stage decides first, and its kickback through the reset
       devices drives the first stage the other way. The decision reverses
       late, and at ss_hot the offset sigma read 8.39 mV (comparator_offset
       bench, 0.75 V, 20 samples, schematic).
     - fatal
     - A stronger control pair, a pair of kickback neutralisers and
       shorter switching transistors, which cut off before the stall
       (doc/failures/comparator_kickback_flip.md).
     - Row comparator_offset_sigma at ss_hot and 0.75 V
     - fixed
   * - 12
     - The top-plate parasitic is above the plan's 5 %. A hand AC run at tt
       on the schematics, with the comparator's first input pair of
       12 um2, gave 25 fF for each of the two sampler gates on a plate,
       26 fF (clock low) to 49 fF (clock high, 0.75 V) for the comparator
       input and 15 fF of estimated wiring, 8 to 10 % of the 1.11 pF array.
       The converter bench with that input pair (schematic) gave a gain
       error of 10.6 % at tt and 12.5 % at ff_cold, where the +/-0.448 V
       inputs reached the ends of the code range in every mismatch sample.
     - serious
     - The input pair was cut to 4 um2 (finding 15), which brought the gain
       error to 7.6 to 10.2 % over the corners (whole sign-off run named in
       the README, schematic). The samplers' share was not changed,
       because narrower gates track worse at ss_cold (finding 1).
     - Converter bench, gain error at every corner
     - still open, listed
   * - 13
     - No row saw DAC settling at the large steps. A driver pMOS slewing at
       20 uA at ss_cold would leave the top plate 35 LSB short when the
       second decision fires, while all eight DC inputs stay far from that
       threshold.
     - serious
     - The dac_settling bench drives one side's array with the real drivers
       and a 10 ohm reference and reads every bit step 6 ns after its
       driver edge, at every corner. The converter_steps bench converts
       eight inputs either side of the second decision's thresholds. The
       model is to take the measured step errors when it is built.
     - Rows dac_settle_error, dac_reset_error and converter_steps_jump
     - fixed; the steps bench found finding 15, and the model takes each
       step's residual at the decision instant
   * - 14
     - The DAC switches after a rising clk edge and the comparator fires
       after the next falling edge, 7.14 ns later. The sequencer's
       clk-to-dac delay less its comp_clk delay is unconstrained, and the
       converter bench uses d_cosim delays of tens of picoseconds, so a slow
       routed sequencer could eat the drivers' 6 ns unseen.
     - serious
     - The sequencer flow must constrain every dac output against comp_clk
       so that 6 ns remain for settling, and time cmp from the falling
       edge with the comparator's delay. The converter's bridges then
       carry the routed netlist's delays of the slow corner
       (cells/sequencer_timing.sp, written by the flow script).
     - Sequencer flow rows (0.59 ns of setup slack on that check at the
       slow corner), converter bench with routed delays
     - fixed
   * - 15
     - At ss_cold the comparator's input pair, turning on at the start of a
       decision, draws about 30 fC from each floating top plate. The side
       whose plates are held at vref by weak driver pMOS falls further, so
       the second decision saw -8.8 mV as +3.8 mV (hand run of the
       converter_steps deck at ss_cold) and the codes across its threshold
       were 4.6 LSB off a straight line (converter_steps row in the first
       whole sign-off run); both on the schematic.
     - serious
     - Input pair cut from 12 um2 to 4 um2 at a higher W/L, so the delay
       still holds, and the driver pMOS widened to 4 um a finger
       (doc/failures/converter_threshold_kickback.md).
     - Row converter_steps_jump at every corner
     - fixed
   * - 16
     - The first cut's sampler tracking a full-scale 2.433 MHz sine read
       -54.7 dBc THD at tt and -50.9 dBc at ss_cold against the budget's
       -66 dBc, so the SNDR row would sit near 50 dB at ss_cold. No row
       looked at the sampler.
     - fatal
     - The sampler bench judges held samples of both samplers on their
       arrays, read when the first decision fires. Both bodies of the gate
       follow the input while tracking (the pMOS n-well, and the nMOS in
       the kit's isolated p-well) and return to the rails in hold, with
       the nMOS at 3/0.7 um and the pMOS at 13/0.5 um. The three attempts
       are in doc/sampler_attempts.md.
     - Row sampler_thd at every corner, crossing runs
     - met at the four corners, missed at fs, 1.08 V, -40 C, listed
   * - 17
     - Decision 0 is taken near 0.75 V common mode and the later ones near
       0.5 V, and per sample the offset moved by 1.35 to 1.85 mV sigma
       between the two, which opens and closes codes at mid-scale. No row
       saw it.
     - serious
     - The comparator_offset_shift bench bisects both levels on one
       sample's draws. Mismatch on one group of devices at a time put the
       shift on the switching pair, which saturates at 0.75 V (2.41 mV
       alone at ss_cold). Larger switching pairs brought it only to
       1.60 mV and cost up to 0.24 ns, so it is not mended
       (doc/failures/comparator_offset_shift.md).
     - Row comparator_offset_shift, 20 samples at every corner; the
       model takes the offset at both common modes, and its DNL reaches
       3.75 LSB at codes 511 and 512 while the SNDR row holds
     - missed, listed
   * - 18
     - The converter's gain error of 7.6 to 10.2 % was put down to the
       top-plate parasitic alone, but the MSB step on the plate gives 4.4
       to 5.2 % and the sampler's charge-injection pedestal the rest, with
       a cubic term near -64.5 dBc at ff_cold.
     - serious
     - The sampler row reads held samples, so the pedestal's cubic term
       counts in its THD, and its gain is printed (pedestal_gain_pct). The
       isolated p-well makes the nMOS channel charge linear in the input.
       The pending list and the README carry the split.
     - Row sampler_thd, figure sampler.pedestal_gain_pct
     - cubic term within the row, gain reported
   * - 19
     - converter_steps fitted one line through two mirror-image clusters,
       so a jump of e LSB at the second decision's threshold read about
       e/2 and a 1.9 LSB jump passed its 1 LSB row.
     - moderate
     - measure/steps.py fits one slope with a level of its own in each
       segment that the first two decisions leave, and reads each jump as
       the difference of the levels across its threshold. With four codes
       a side, quantisation alone can move the reading by up to about
       1 LSB (1.0 LSB at ss_hot with steps of 8, 9 and 9 codes).
     - tests/test_steps.py (a planted 1 LSB jump reads 1 LSB), row
       converter_steps_jump
     - fixed
   * - 20
     - Fast, 1.08 V, 125 C is inside the operating range but not a locked
       corner, and 20 samples there gave an offset sigma of 4.04 mV at
       0.75 V, the worst of any corner.
     - moderate
     - The corner ff_hot_low is the project's own in
       signoff/mikrosar.toml, and the offset row runs there with 20
       samples. The other blocks ran there as crossings
       (doc/crossings.md).
     - Row comparator_offset_sigma_ff_hot_low
     - fixed
   * - 21
     - The comparator against the same cell without its control and
       switching transistors: 1.25 against 0.95 ns at tt, 1.76 against
       1.53 ns at ss_hot, and about 420 against 240 fJ a decision. The
       technique cost delay, energy and offset as sized.
     - serious
     - Six sizes of the control and switching pairs were tried
       (doc/comparator_attempts.md). Those faster than the twin miss the
       5 mV offset row at 0.75 V or stand within a few tenths of a
       millivolt of it, so the control pair was only shortened to
       0.3 um. The twin is now drawn by the comparator's own layout
       script without those pairs (cells/comparator_twin.sp), and the
       comparator_twin bench simulates both from their own extractions.
     - Row comparator_twin_margin at ss_hot and ss_cold
     - missed, listed: -0.016 ns at ss_hot and -0.128 ns at ss_cold,
       422.6 against 310.5 fJ a decision at ss_hot (drawn twin,
       whole sign-off run at ccf7532)
   * - 22
     - analog_power left out vddd, which feeds the kit cells that charge
       the gates of the 18 DAC drivers, the comparator clock and the
       samplers (11.8 uW at fast, 1.08 V, 125 C).
     - moderate
     - The converter's post adds the power of vddd, which feeds only the
       interface cells, to analog_power and prints it apart as
       interface_power_uw.
     - tests/test_converter.py, row analog_power
     - fixed
   * - 23
     - The model's codes differed from the transistor converter's by 2 LSB
       at ss_cold (+0.448 V gave 1005 on transistors and 1003 in the
       model). In reset the comparator's input-pair sources follow the
       higher top plate but cannot follow it down, so every fall of the
       higher plate costs both plates charge at the next evaluation, and
       the bit steps measured with the comparator in reset miss it.
     - serious
     - The model takes a kickback term from the fall of the higher plate,
       with one coefficient for the plate that led and one for the other,
       measured by the plates deck with the comparator deciding
       (doc/failures/model_kickback.md, doc/model_attempts.md).
     - Row model_agreement at every corner
     - fixed, 1 LSB at every corner with no margin
   * - 24
     - The comparator's offset moves with common mode between decision 0
       (0.75 V) and the later decisions (0.5 V), and the model's DNL by
       code density reached 3.75 LSB (INL 3.45 LSB) at codes 511 and 512
       at ss_cold, with codes missing at mid-scale in several samples.
       Six comparator sizes could not bring the shift below 1.2 mV sigma
       (finding 17).
     - serious
     - One redundant decision. The MSB group of 256 units is wired as 240
       and 16 units, and the 16 switches again after the 16-unit group, so
       a wrong decision 0 is corrected within 31.5 LSB and a wrong decision
       1 to 4 within 15.5 LSB. The conversion takes 11 decisions in cycles
       3 to 13 and tracks in cycles 0 to 2.
     - Own gating row model_dnl (at most 1 LSB, every corner, 5 samples);
       the transistor run across decision 0's threshold
       (doc/converter_midscale.md)
     - fixed: model DNL 0.35 to 0.70 LSB with no missing code
       over 5 samples at the four corners (whole sign-off run at
       c519e5f), and every code present across decision 0's threshold in
       all ten transistor samples with inputs 0.4 LSB apart (make
       midscale, finding 33)
   * - 25
     - ff_cold, mismatch sample 5: +0.448 V converts to code 1023 and the
       INL row has no value. The gain error is 7.4 to 10.1 %, and with
       vref at 0.5 V and top-plate sampling the range can only shrink from
       1.0 V peak-to-peak.
     - serious
     - The gain error is budgeted at 7 % or less (4 % of top-plate
       parasitic, 3 % of pedestal gain). Three recorded attempts
       (doc/range_attempts.md) took the array to a 1.6 um unit (2.10 pF
       a side) with the drivers widened with it, the sampler gate to
       short channels, and its signal and replica devices to two fingers
       with the plate on the shared drain.
     - converter_inl_corners; row converter_gain_error_max at every
       corner with 5 samples
     - fixed: gain error 4.94 to 6.81 %, parasitic 3.6 to 4.5 %, pedestal
       gain 0.9 to 2.0 %, outer codes 17 to 25 and 996 to 1004 at
       ff_cold (whole sign-off run at ccf7532, with 32 fF of estimated
       wiring, finding 40, and the comparator's input widened for noise,
       which takes the parasitic past its 4 % share at tt and ff_cold)
   * - 26
     - The extracted comparator gives both kickback neutralisers a source
       junction of 7.93 um2 and 75.8 um against the drawn 0.51 um2 and
       3.68 um, which costs about 0.12 ns at ss_hot and most of the margin
       against the conventional twin.
     - serious
     - Magic merges both diffusions of a device whose drain and source
       are one net into one terminal and writes the node's Metal1 area
       as its junction, because the kit's extraction technology gives
       diffusion no resistance class
       (doc/failures/comparator_neutraliser_junction.md). Each
       neutraliser is now one 3 um finger with its source on the latch
       node and its drain on a node of its own, and the input pair's end
       dummies are poly stripes. No extracted device has a junction larger than its drawn
       diffusion.
     - comparator_delay, comparator_delay_drawn, comparator_twin
     - fixed: extracted delay 1.930 ns at ss_hot and 1.995 ns at
       ss_cold (own row at most 2.1 ns, whole sign-off run at ccf7532);
       the comparator still trails its drawn twin (finding 21)
   * - 27
     - The error budget did not sum. With a 0.43 V tone the allowance at
       56 dB is 482 uV, kT/C is 2kT/C (99 uV), and the first cut totals
       454 uV (56.5 dB). The stretch needs the comparator's noise at
       140 uV or less.
     - serious
     - The budget table is corrected, and the comparator's noise is the
       term that holds the stretch.
     - Rows sndr and sndr_stretch
     - met: the comparator was resized on its extracted layout to a
       noise estimate of 190 to 191 uV at ss_hot and 0.5 V (285 to
       290 uV before), and sndr and sndr_stretch read 58.79 dB at
       worst, at ss_hot, although the estimate stays above the budget's
       140 uV (whole sign-off run at ccf7532, model)
   * - 28
     - No row saw a corrected decision. With every error off the patterns
       that the redundancy corrects never occur, so an adder that keeps d0
       as the top code bit passes every ideal conversion and gives code 5
       for +5.5 LSB when decision 0 is wrong.
     - serious
     - The sequencer's bench forces decisions 0 to 4 wrong within their
       redundancy and checks for the ideal code, with one forced miss at
       decision 5 that must change it. The adder slip is planted as
       tests/faults/sequencer_adder_slip.patch.
     - Row sequencer_bench_failures and its planted fault (68 failures
       with the slip, 0 without, `signoff sim` on a patched copy,
       2026-12-26)
     - fixed
   * - 29
     - Three tracking cycles were seen by no row, because dac_settling,
       sampler, characterise_plates and characterise_comparator all fixed
       four periods. The driver pMOS has 0.5 V of gate drive to return
       the largest group to vref.
     - serious
     - Every deck takes its tracking window from one parameter of three
       periods, and the reset case of dac_settling starts from 511 units
       of one side grounded, driven by the converter's boundary cells.
     - Rows dac_reset_error, sampler_thd and model_agreement
     - fixed: settle and reset errors at most 0.029 LSB, sampler
       THD at most -67.2 dBc, agreement within 1 LSB at every corner
   * - 30
     - CI took 37.7 minutes and 195 CPU minutes in a whole run against 35
       and 200, and a transistor mid-scale row would add at least ten
       converter transients.
     - moderate
     - One converter transient at ss_cold was timed (3.65 CPU minutes;
       about 2 on the machine of the run at c519e5f),
       the sampler-width fault was aimed at a nominal SNDR row at tt
       instead of the 20-run SNDR row, and the mid-scale run is a recorded
       make target.
     - CI time in the closing note of the run
     - trimmed (the SNDR fault reruns one model run instead of 20):
       the whole run at c519e5f took 25.5 minutes and 178.4 CPU
       minutes. A 50 ps step in place of 10 ps halved the offset decks'
       time but moved the offsets at 0.75 V by up to 0.12 mV (5 samples
       at ss_cold), so the 10 ps step stays
   * - 31
     - The model dropped a late decision when comp_clk fell, but the
       sequencer captures at the rising edge of clk a few hundred
       picoseconds earlier, and the comparator's noise was characterised
       at 0.5 V common mode only, while decision 0 is taken at 0.75 V.
     - moderate
     - The deadline is the capture edge, and the noise is characterised at
       both common modes and interpolated like the offset.
     - Rows model and model_agreement
     - fixed, agreement within 1 LSB at every corner
   * - 32
     - The comparator's second-stage reset, control and latch pairs are
       drawn ABAB, with centroids one finger pitch apart, so a linear
       gradient gives a systematic offset.
     - moderate
     - Common-centroid ABBA for every matched pair.
     - comparator_offset
     - fixed: the input, switching and control pairs are ABBA BAAB and
       the reset and both latch pairs cross-coupled quads over two rows,
       every centroid exact, with the right half the mirror image of the
       left (doc/layout.md); systematic offset -0.03 and -0.13 mV at
       0.5 and 0.75 V, ss_hot, extracted (`signoff sim` at 38538dd);
       offset sigma at most 2.95 mV over 20 samples at every corner
       (whole sign-off run at ccf7532)
   * - 33
     - The transistor run across decision 0's threshold could not see a
       missing code. Its inputs were 1/1024 V apart while the converter's
       own LSB is 7.5 % smaller at the slow corners, so a 2-code step was
       expected about once in eight, and codes 508 509 510 511 512 514 515
       516 517, exactly what a converter without code 513 gives, were
       recorded as a pass. The post had no limit, so a 5-code gap passed
       as well.
     - serious
     - The deck converts 21 inputs 0.4 LSB apart, from 4 LSB below to
       4 LSB above the sample's own threshold, and the post prints
       missing_codes and fails when it is above 0, which fails make
       midscale. Tests feed it a converter of gain 1.075 with every code
       present and with one code removed, in rising and falling order.
     - make midscale, recorded in doc/converter_midscale.md;
       tests/test_midscale.py
     - fixed: no missing code and no step above 1 code in the five
       samples at ss_hot and at ss_cold (make midscale at 112e953,
       52.2 CPU minutes, and again on a clean clone of e1a8f8a after
       the range work, 56.5 CPU minutes, with two full-scale
       conversions first, doc/failures/midscale_stale_codes.md). The
       run stays a make target outside CI, listed
       (converter_midscale_row)
   * - 34
     - The model applied the plate's still droop rate over the whole
       conversion, -0.62 LSB by decision 10 at ff, 1.08 V, 125 C with
       0.965 V a side, while in a conversion the higher plate falls below
       its input at the first group's step, about 15 ns after sampling.
       The documents still asked for the 1.7 LSB of a static hand run.
     - moderate
     - The plates deck has kick frames a side from 1.0 V over 0.5 V and
       from 0.965 V over 0.535 V, with the comparator deciding on the
       plates, and fits each frame's droop rate beside the kickback
       coefficient. The model switches each plate to its side's stepped
       rate at the side's first step. The documents quote the stepped
       figure.
     - Row sndr_ff_hot_low; tests/test_characterise.py
     - droop fixed: -0.09 to -0.11 LSB at 1.0 V and -0.03 to -0.05 LSB at
       0.965 V by decision 10, stepped plates rising at +2.76 to
       +2.82 mV/us (model bench at ff_hot_low, 3e24898). The kickback
       coefficient, no longer absorbing a wrong droop, rose from 0.166 %
       to 0.256 % in sample 2, whose SNDR fell from 56.05 to 55.94 dB:
       sndr_ff_hot_low missed then; met at 56.63 to 57.05 dB since the
       array doubled (whole sign-off run at 9bc77a6,
       doc/failures/model_sndr_ff_hot_low.md)
   * - 35
     - The threshold-step row watched decision 1, which has 15.5 LSB of
       correction behind it, so a plate still moving or kickback there
       could not open a code. Decision 5 is the first with no redundancy
       behind it.
     - moderate
     - converter_steps converts eight inputs, two below and two above
       each of decision 5's thresholds at +/-32 codes, inside decision 4's
       and decision 3's thresholds, and the post reads decisions 0 to 5
       from the b9 to b4 drivers, requires decisions 0 to 4 to agree
       within each side and fits the jump where decision 5 goes high.
       The rounding of the codes moves a jump by at most 0.46 LSB for
       gains of 0.98 to 1.14 and offsets within 3 LSB (tests/test_steps.py).
     - Row converter_steps_jump at every corner; a copy of the tree with
       one of b4's 16 units tied to vref read 2.013 LSB at tt (hand run
       of `signoff sim` on that copy, 2026-12-26)
     - fixed: 0.013, 0.129, 0.258 and 0.285 LSB at tt, ss_hot, ss_cold
       and ff_cold (`signoff sim signoff/mikrosar.toml converter_steps
       --corner CORNER --samples 0` at aa1baa6, 2026-12-26, schematic with
       the extracted comparator)
   * - 36
     - The model gave the comparator the whole low phase, 7.14 ns, before
       the capture edge, while on transistors comp_clk reaches the
       comparator through the routed gate and its buffer about 0.5 ns
       late at ss_cold.
     - minor
     - Each decision is due the routed comp_clk rise delay (0.416 ns,
       from cells/sequencer_timing.sp at the slow corner, used at every
       corner) plus the buffer delay read by the plates deck at the run's
       corner, plus the comparator's delay.
     - Rows sndr and model_agreement; tests/test_model.py
     - fixed: buffer 0.092 to 0.097 ns at ff_hot_low and 0.130 to
       0.137 ns at ss_hot (model bench at 3e24898)
   * - 37
     - On the distribution's own Python (Debian 13, Python 3.13, PEP 668)
       .ci/run stopped in its first second, because pip refuses to
       install pytest into an externally managed interpreter.
     - serious
     - make test runs the tests on the python3 first on PATH. Where pip is
       refused, tests/interpreter.sh puts pytest into a virtual
       environment of that interpreter under build/venv, which keeps its
       numpy and klayout, and .ci/run installs python3-venv with apt-get
       where ensurepip is missing.
     - .ci/run from a clean clone with PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin
       and an empty HOME
     - fixed
   * - 38
     - A second configuration for the bootstrapped mode that includes the
       locked rows runs every locked bench again, about 125 CPU minutes
       on top of the 174 of a whole run, so CI would take about 290 CPU
       minutes against 200.
     - serious
     - The mode's whole sign-off is to be a recorded make target with a
       configuration outside signoff/, and CI is to carry only the mode's
       own sampler bench and one nominal model run.
     - CI time in each closing note; make boot, not yet written
     - open, the mode is not built
   * - 39
     - The sampler holds the kit's isolbox, which Magic cannot extract, so
       a drawn sampler with a layout key fails every bench that holds it,
       and one n-well for all its bodies would short the input-following
       well to the isolbox ring and the replica at vdd.
     - serious
     - The build is to write the sampler's extracted netlist (Magic's
       capacitance with the isolbox added), and the sampler is to be
       drawn with three wells.
     - The sampler's configuration of kind analog, not yet written
     - open, the sampler is not drawn
   * - 40
     - The drawn array's own top-plate parasitic comes to about 29 fF in
       an estimate from the kit's coefficients at a 3.5 um pitch, before
       the exit route, against the 15 fF that the converter estimated, which hides
       about 1.3 % of gain error at ff_cold.
     - serious
     - The wiring estimate is 32 fF a side in cells/mikrosar.sp and in
       every bench that stands in for the converter's front end, and the
       unit capacitor was chosen with it (1.6 um, doc/range_attempts.md).
       The array's own row from a one-column extraction waits for the
       drawn array.
     - Row converter_gain_error_max; the array's row, not yet written
     - estimate raised; the array is not drawn
   * - 41
     - A bootstrapped gate at 1.0 V input and 1.32 V supply sits near
       2.2 V while tracking, so an uncascoded discharge path sees 2.2 V,
       and after power-up the empty boost capacitor samples through an
       open switch while valid is raised.
     - serious
     - Every path from a boosted node is to carry a cascode with its gate
       at vdd, with an own row on the largest terminal-pair voltage, and
       valid is to stay low for the first conversion after reset.
     - Own voltage row and power-up run, not yet written
     - open, the mode is not built
   * - 42
     - The mode's row of 58 dB at every corner cannot be met at the
       comparator's present noise, so as a binding row it would block
       every release.
     - serious
     - 56 dB is to bind the mode, as the locked row does, and 58 dB is to
       be its stretch.
     - sndr in the mode's configuration, not yet written
     - open, the mode is not built
   * - 43
     - The documents gave 1.0 V peak-to-peak as the range the codes reach,
       SNDR rows without their level, and the offset sigma of 20 extracted
       draws without its basis.
     - serious
     - Each is now stated.
     - no run, documents only
     - fixed
