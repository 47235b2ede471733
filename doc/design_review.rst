Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
A second reading of the plan and the specification added cases S1 to S4. A review of the first
cut by short runs added C1 to C6, a review of the plan changed after it added D1 to D4, and a
review of the finished macro added E1 to E12 and, with the plan's on-chip trim search, F1. Each
finding is kept here with the fix as built and the test or run that covers it. Figures come from
transistors at tt unless stated, with the capacitor array extracted from its layout and the other
blocks on the schematic, from the runs named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - A long Rf x Cf makes the error against the ideal response decay slowly, so a 128-LSB
       step misses 0.1% by 45 ns.
     - fatal
     - Rf 2.5 kOhm of res_high_po and Cf 1.2 pF of MIM: 3.00 ns at tt, 3.72 ns at ss and
       2.35 ns at ff (loop bench network).
     - settle bench at every corner, and in the crossings configuration at ff, 85 C, 1.62 V
       with res and cap high, where Rf x Cf is largest: 42.7 ns in the CI run.
   * - R2
     - A 50 deg margin rings, so a step reaches 0.1% late.
     - serious
     - Miller capacitor with nulling resistor, margin 65.9 deg at ss with the maximum load and
       the trim-mode switch in the network (CI run).
     - loop bench at every corner, with and without the load; settle bench.
   * - R3
     - One sample a period folds the replica's images onto the tone bin.
     - fatal
     - The tone bin integrates the piecewise-linear output over exactly 128 periods, which is
       the limit of an ever finer uniform resampling. No point sampling is used.
     - tests/test_measure.py: an analytic tone and an exact impulse replica through a one-pole
       filter cancel by over 80 dB, 1 ns of unmodelled delay costs the expected depth, and a
       swapped sign doubles the tone. On transistors the cancel bench prints cancel_shifted_db,
       the same window taken 2 ns later, beside cancel_db at every corner.
   * - R4
     - The model had no clock-to-charge delay d.
     - fatal
     - d is measured at each corner by the block run (clock at 50% to the charge centroid into a
       held virtual ground) and used by the model and the code computation.
     - array bench prints d_ns, d_up_ns and d_down_ns. tests/test_bench.py shows that codes
       computed without the delay lose the depth (under 45 dB). The model_match bench prints
       phase_err_zero_delay_deg, the model's phase with d forced to 0, beside phase_err_deg at
       every corner: 0.48, 0.91 and 0.34 deg against 0.012, 0.019 and 0.015 deg at tt, ss and
       ff in the CI run.
   * - R5
     - Trim words that accumulate every error carry the ratio error as a ramp and saturate.
     - serious
     - The mean transition error is taken out before the words are accumulated, with all words
       held at 32 while the levels are measured.
     - tests/test_measure.py (mean taken out, saturation both ways). `make model-inl-offsets`
       (model, 200 draws at tt): no word saturates with LSBN's total 1% low or high or the bridge
       3 sigma off. On the block run of the plate drivers and the alternating thermometer the
       DNL after trim is at most 0.455 LSB over every case, LSBN 1% low or high included; the run
       before them read 0.547 LSB at LSBN 1% high (design notes, Model linearity).
   * - R6
     - MIM corners scale the parts of LSBN apart, so the ratio leaves 1% at a corner.
     - serious
     - The kit's MIM edge bias moves the C/8 squares more than the units, and LSBN's wiring does
       not follow the MIM at all. The dummy is 11 units, 5 C/8 squares and one 16.8 um square,
       whose small edge share balances the two, sized from the extraction.
     - Row msb_lsb_ratio of signoff/cdac_array.toml on the extracted array alone, within 0.25%
       at every corner (-0.11, -0.10 and -0.00% on the P side). With the first dummy (21 units
       and 5 C/8) it read -0.09, +0.41 and -0.53% (design notes, Capacitor array layout).
   * - R7
     - Sampling the trim steps on the tail turns driver skew into DNL.
     - serious
     - Switch legs are S fingers of one width, so R_on x C matches within 4% from S = 1 to 16
       at every corner. The trim holds each step on Cf in trim mode and samples it 20 ns after
       the edge, so skew only moves the charge's arrival.
     - refsw3 bench, row switch_match. trim bench on three mismatch seeds at tt (README).
       `make -j2 trim-skew` on the alternating thermometer and the plate drivers: without
       mismatch the words are 31 and 32 from both readouts, and 100 ps on the LSB-bank drivers
       moves the trim-mode words by at most one code (the normal-mode words by two). These words
       come from the first cut of the normal-mode bench, with the trim-mode readout reworked from
       its waveforms on the second null step only (its entry left charge in the first); the
       target was not run again after that fix and LSB bit 3's driver change (design notes,
       Production trim). Before the thermometer change the words ran from 23 to 32 and moved by
       up to 4 codes.
   * - R8
     - A long tail makes the trim run past the CI aim.
     - serious
     - Rf x Cf of 3 ns: one step a period, the trim pass, a normal-mode cross-check and the
       recheck in one ngspice run.
     - CPU time of each bench in the README; CI wall time in the CI log.
   * - R9
     - Rf loads the second stage, and 70 dB is at risk at ff, 85 C.
     - serious
     - Second stage near 0.55 mA a side, cascoded first stage, cmfb biased from the ota
       (C3): 79.0 dB at ff, 72.6 dB at ff, 85 C, 1.62 V with low passives (CI run).
     - loop bench at every corner and in the crossings configuration.
   * - R10
     - At ss, 1.62 V, -40 C the VCM transmission gate and the LSBN reset work in subthreshold.
     - serious
     - lvt devices at L = 0.35 um on the park legs and the LSBN reset.
     - lsbrst bench prints the on-resistances (13.5 kOhm park, 9 kOhm reset at ss), the refsw3
       bench the park leg's at every corner (20.9 kOhm at ss). The array bench prints the first
       unit's charge error, the step one period after the park is left: -0.0009% at ss.
   * - S1
     - LSBN has no DC path in continuous reception and drifts to a rail over some 80 ms.
     - serious
     - A permanent bleed of two series long-channel lvt PMOS per side, gate and well on the
       middle node, from LSBN to VCM.
     - lsbrst bench at ff: 15.7 mV offset with 40 pA of leakage, charge loss 0.0067 LSB per
       period at LSBN. The ss operating point of that bench fails and is listed open. The
       faults group plants the bleed's gates on VSS (tests/faults/lsbn_bleed_gate.patch), which
       makes each bleed 0.7 to 0.9 MOhm. The block run then reads LSBN's relaxation into the LSB
       bits, and model_dnl reads 0.658 LSB against 0.157 LSB without the fault in the CI run,
       so the row catches it.
   * - S2
     - Cosimulated logic has no gate delay, so the phase rows miss it.
     - serious
     - Every plate line leaves its own dfrtp_1 through a NAND2 tied high and an inverter sized to
       its load, placed under its pin, and all plate flops share one clock buffer
       (flow/plates.tcl). The transients take each output's routed clock-to-output at the run's
       corner from flow/launch_delays.txt, in place of one 350 ps for all.
     - Flow bench (`make flow`): launch spread 0.067 ns at slow and 0.040 ns at fast, and 0.046,
       0.098 and 0.040 ns at the views nearest tt, ss and ff; it fails over 0.1 ns and when the
       committed table is stale. Block run: d 1.65, 3.16 and 1.16 ns at tt, ss and ff. Open: d
       at ss is over the plan's 3 ns (design notes, Logic and cosimulation).
   * - S3
     - Start-up can pass on the bias while the TIA is latched with both outputs low.
     - serious
     - Common-mode catch in the cmfb; start_us ends only when bias, input and output common
       mode have all settled.
     - startup bench on the whole TIA with Rf, Cf and Zmix, both ramps, every corner. With the
       catch disabled, ff ends latched (scratch run).
   * - S4
     - The TIA's load is never defined, so stability is signed off unloaded.
     - serious
     - The datasheet allows at most 2 pF to ground and at least 20 kOhm to VCM per output.
     - loop and cmfb benches print the worse of no load and maximum load; the macro benches
       carry the maximum load.
   * - C1
     - The TIA compresses the replica's charge steps: a 128-LSB step lost 1.03% of its output
       area against a small step at tt, about twice that at ss, from a weakly inverted input pair
       and plate edges of 0.4 ns.
     - fatal
     - A degenerated input pair with twice the tail current (ota). Plate edges of 3 ns were
       tried and dropped, because they cost 8 ns of settling at ss. The model scales each step
       by (1 - k n^2), with k and the LSB side's charge ratio fitted at the corner by the
       compression run.
     - linearity bench at every corner, rows charge_loss_typ, charge_loss and step_model of the
       project's own; cancel and model_match at every corner.
   * - C2
     - The trim's fixed-time sample reads the reference bounce of the LSB bank's step as a
       +42 to -41 LSB ramp, so every word saturates.
     - fatal
     - Trim mode (D1).
     - trim bench on three mismatch seeds; the nominal array and the 100 ps skew case.
   * - C3
     - The cmfb tail is biased by a resistor, so the output common mode drifts and the TIA
       fails at ff, 85 C, 1.62 V with low passives (61 dB, start-up stuck).
     - serious
     - The cmfb tails mirror the ota's own bias (VBN), centred on VCM.
     - crossings configuration (slow and cold with fast passives, fast and hot at 1.62 V with
       low and with high passives): loop, cmfb, startup, refsw3 and settle rows at the
       specification's limits, and the output common mode within 30 mV.
   * - C4
     - Runs started outside signoff lack ngbehavior=hsa and simulate another circuit.
     - serious
     - A stand-alone corner writes signoff's start-up file into its run folder.
     - tests/test_bench.py: a stand-alone run reads the file, a deck elsewhere does not.
   * - C5
     - The model's Rf, Cf, settling constant and DC gain were typed in and never used.
     - serious
     - Dropped until the model's response uses them. Every parameter the model reads comes from
       the block runs at the corner (charges, d, k_step, bank_ratio), and a missing one stops it.
     - tests/test_model.py; model_match at every corner.
   * - C6
     - Ideal control inputs, no plate-line wire estimate, trim switches off their R_on x C
       scaling, measurements without known-answer tests.
     - minor
     - Plate lines carry 20 fF each. Switch legs are fingers of one width, and the VREFN leg
       lengthens below S = 1. Known-answer tests of the block run's signs, the settling reference, the supply
       mean and the step windows. The array is drawn (layout/cdac_array.tcl): its own estimates
       are gone, every bench simulates its extraction, and the block run gives each unit its
       extracted wiring.
     - refsw3 bench (row switch_match, R_on x C spread over S = 1 to 16 within 10%, trim bits
       printed); pytest.
   * - D1
     - An area read of the trim is not the specification's sample, and a hold mode without a
       reset would clip and drift.
     - serious
     - Trim mode: Rf switched out at its summing-node end, Cf reset while CLK is low, the output
       sampled 20 ns after the edge less the reset level and the mean null step. The Rf switch
       is 3.6% of Rf at ss rather than 2%, because its gate area on the summing node cost
       settling.
     - trim bench on three mismatch seeds. The nominal array's trim (`make trim-nominal`) gives
       words 23 to 32, not 32 +- 1 (R7).
   * - D2
     - A model with the DC gain and one closed-loop time constant misplaces the phase at the
       tone by 0.3 to 0.5 deg.
     - serious
     - The model solves the summing node at the tone with A(s) = A0 / (1 + s A0 / wu), Rf, Cf,
       the node's capacitance and the mixer's impedance. model_match runs the loop deck at its
       corner for A0, the dominant pole's gain-bandwidth (|A| f at 1 MHz), Rf and Cf (the
       current reaching the held summing node) and the node's capacitance, and reads Zmix from
       the macro testbench. Rf || Cf alone is 0.30 deg off; the full equation is within 0.0013%
       and 0.0002 deg of the transistors' .ac at tt, ss and ff (design notes, The model's TIA).
     - model_match at every corner, which now holds the model's own output at the tone against
       the transistors' and prints the model's speed against theirs (model_speedup, 57000
       at tt in the CI run). Figures in the README's table of results.
   * - D3
     - Edges alone cannot cut the loss under 0.1% at ss without breaking settle, and a wider
       pair at equal GBW costs gain.
     - serious
     - The circuit to 0.25% at tt and 0.5% at every corner, the rest carried by the model's
       (1 - k n^2), agreeing within 0.1%.
     - linearity bench, both figures at every corner.
   * - D4
     - Nine long transients of about 40 CPU minutes are two waves past the 60-minute plan.
     - serious
     - Warm-up cut from 16 to 4 periods, shown from the output (the window's bin moves by under
       -110 dB of the tone once it starts 4 periods after reset). Each run's log holds
       ngspice's account of its time points and iterations. No solver setting passed the
       accuracy test. With the routed launch delays the plate buffers left the transients, and
       at tt under CI's load cancel takes 20, model_match 19 and trim 29 CPU minutes a seed;
       CI took 41 minutes (README). Open against the 30-minute aim.
     - CPU time of each bench printed as cpu_s; CI's wall time in the closing note.
   * - E1
     - Every plate line was an ideal delay into a bridge of zero output impedance, so d was the
       timer's number given to both sides of model_match, with no driver current or real edge.
     - serious
     - Each UP and DN line leaves the cosimulated register at the routed arrival at its NAND's
       input, then the routed NAND2 and inverter as kit transistors with their fingers merged
       (spice/plate_drivers.spice, 504 MOSFETs), and the line's routed wires. The timer's
       inputs, slews and wires are a generated table (flow/plate_drivers.txt). The drivers add
       about 30% to every transient that holds the logic (trim 4601 against 3529 CPU s side by
       side). benches/logic_drive.sp is gone.
     - drivers bench at every corner (row plate_launch_spread, 0.1 ns: 0.035, 0.092 and
       0.055 ns at tt, ss and ff, after LSB bit 3 moved to nand2_1 and inv_4; the first sizes
       read 0.138 ns at ss); array bench's d at every corner;
       model_match, cancel and power in the CI run (README).
   * - E2
     - msb_dnl is read by the trim-mode readout that set the words, which disagrees with the
       normal-mode integral by up to 2 codes.
     - serious
     - The row reads a normal-mode pass with the words loaded: each step's output area over
       the period less the mean area of two null periods. The old integral took one sample 1 ns
       before each edge as its baseline, where the bank step still rings at 3 to 6 uV, and that
       made most of the difference: reworked with null periods on the same waveforms it agrees
       with the trim-mode recheck without a trend (0.022 LSB rms). The bench reads both
       readouts before trim and loads the trim-mode words, which agree with the normal-mode
       ones within one code without mismatch and move less with driver skew (R7), and it prints
       INL before and after trim and the raw DNL of both.
     - trim bench on the three seeds in CI (README); `make -j2 trim-skew` and the offline
       rework of seed 7 (design notes, Production trim).
   * - E3
     - lsbrst's operating point failed at ss and its bench had no row.
     - serious
     - Built, then taken out again: a transient-settled bench with every fallback off, wider
       reset gates and a 16-device bleed met drift and settling rows at tt, ss and ff but not the
       drift at 1.62 V, 85 C, and its 8 fF on LSBN took step_model at tt past 0.1% (design notes,
       LSBN reset).
     - Listed in signoff/pending.
   * - E4
     - Levels 1 to 16 took the inner MSB rows, whose units carry 167 aF more wiring, and the
       wiring built an INL bow of 0.33 LSB.
     - serious
     - The layout script takes the thermometer units in groups of four common-centroid slots
       that alternate between inner and outer rows. The wiring's INL is 0.061 LSB (0.317
       before) and the ratio of the array alone did not move.
     - array bench (wiring_inl_lsb, wiring_dnl_lsb); `make trim-nominal` gives words 31 and 32
       (before the plate drivers); model_inl's INL before trim in the CI run (README).
   * - E5
     - Compression and d are fitted on steps of up to 128 LSB, while the tone's codes step by
       up to four times more at higher tones.
     - serious
     - Built and run, then taken out again because CI's run on this machine took too long: a
       compression run over 16 to 512 LSB with (1 - k2 n^2 - k4 n^4) held the model within
       0.031, 0.012 and 0.060% at tt, ss and ff, and the step's delay spread by at most
       0.046 ns over the sizes (design notes, Charge linearity). The macro keeps (1 - k n^2)
       fitted on 16 to 128 LSB.
     - Listed in signoff/pending.
   * - E6
     - The tone's codes reached 9 and 1017, outside the 10 to 1013 that tone_amplitude allows,
       and the code search clipped silently at the table's ends.
     - minor
     - compensated_codes fails outside 10 to 1013, and the cancel bench cuts the tone by the
       overshoot until its codes fit (bench.full_scale_codes, at most eight cuts).
     - tests/test_bench.py: a tone 1% too large fails, a compressing table is cut into the
       range; cancel bench prints code_min and code_max.
   * - E7
     - The tone frequency stood in three places that nothing tied.
     - minor
     - bench.TONE writes the tone's frequency into the macro testbench's sources, and the loop
       deck's .csparam must equal it or the model's benches stop.
     - tests/test_bench.py (the loop deck's frequency, a deck at another frequency, a missing or
       doubled line).
   * - E8
     - The other bins up to 10 MHz and the images at 20 MHz +- f were not stated.
     - minor
     - The cancel bench prints inband_residual_dbc (bins 1 to 63 but the tone, against the tone
       alone), inband_worst_dbc and the two images.
     - cancel bench at every corner; tests/test_measure.py (known tones and an image).
   * - E9
     - The datasheet's cancellation row had no conditions, and its trim procedure miscounted the
       bank's steps and left open the null steps, the recheck's LSB and the words' route.
     - minor
     - Datasheet rewritten to the bench as it runs.
     - Reading.
   * - E10
     - Long make targets were silent, matplotlib was installed on every run, a missing pytest
       showed after the whole sign-off, and a missing kit failed inside xschem.
     - minor
     - Every ngspice run prints a stage line with its CPU time, which `make sim` and `make
       settle` follow from signoff's log; tools, the kit and FLOW_HOME are checked first;
       Python packages are installed only where the import fails; `make test` runs pytest first.
     - `make settle CORNER=tt` (stage lines and the figures as they came), `make
       sim-prerequisites` with PATH cut to /usr/bin and /bin, `make build` with PDK_ROOT on a
       missing folder and `make test-prerequisites` without FLOW_HOME, each naming what is
       missing; pytest of run_deck.
   * - E11
     - cmfb, fbsw and lsbrst carry no wire loads, and the summing-node and reference routes
       belong to no level.
     - minor
     - Not built yet.
     - Listed in signoff/pending.
   * - E12
     - The model's comments on bank_ratio and q_trim and the crossed-cm reason did not follow
       the runs.
     - minor
     - Comments and the pending reason corrected. The crossed case at ff, high passives,
       1.98 V, -40 C reads +24.8 mV with signoff's start-up file; the +4.2 mV came from a deck
       run without ngbehavior=hsa.
     - Reading; loop bench at the crossed case (design notes, Amplifier).
   * - F1
     - The routed output cells with one device a finger would add 5216 MOSFETs and push CI near
       its limit.
     - serious
     - Fingers merged (m= and mult=), six devices a line, 504 in all.
     - CPU time of trim and cancel with the drivers in the closing note and the README.
