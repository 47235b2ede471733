# Design notes

Each entry is a failure met while building the macro, with its cause, the fix and the run
that showed it. Runs named `signoff sim` use signoff/hebsplit.toml unless a scratch configuration
is named. Figures are from the schematic, except in the section on the array's layout and where a
figure says that it is from the extracted array.

## Amplifier

- The first TIA settled in the latched state at tt: outputs at 24 mV, summing nodes at 0.31 V.
  Rf and Zmix pull both inputs to 0.3 V, the NMOS pair turns off, the folded PMOS current drives
  the first-stage outputs high and the second stage holds the outputs low. The CMFB could not
  sink more than the folded current because its range ran out against the NMOS cascodes. We
  widened the cascodes and added a common-mode catch in the cmfb (MC8 to MC10), which pulls CMC
  high while the output average sits more than about 0.5 V below VCM. With the catch disabled
  the ff start-up ends latched for both ramps (start_us printed as 1000); with it every locked
  corner starts within 0.26 us (`signoff sim ... startup --corner ff`).
- First-cut DC gain was 62 dB. The lvt PMOS current sources at L = 0.5 um sat in triode. They
  moved to L = 1 um, W = 120 um, with a lower PMOS cascode bias: 82 dB at tt (loop bench).
- The CMFB margin first read 14 to 38 deg. This was a bench fault: two probe copies shared one
  VCM node behind 20 Ohm, and the injected current moved VCM. The cmfb bench now runs one copy
  with voltage and current injection in two passes: 76 deg at tt.
- The gain copy of the loop bench latched at ff because its summing nodes were swapped
  (positive DC feedback, gain -149 dB). Fixed in the bench.
- At ss the operating point failed with three circuit copies in one deck, and ngspice's fallback
  gave a false state (33 dB) through the 1 GH / 1 F probe elements. The loop bench now runs one
  probe copy twice.
- The output common mode sat 34 mV above VCM at tt, 82 mV above at ss and 82 mV below at ff,
  because the cmfb tail was biased by a resistor while the ota uses a constant-gm bias. At the
  crossing ff, 85 C, 1.62 V it fell to 0.65 V, the gain dropped to 61 dB and start-up did not
  finish; at ss, -40 C with fast passives the loop deck found a false operating point (10.6 dB)
  and cmfb_pm read -10.9 deg. A half-size constant-gm bias inside the cmfb tracked better but
  broke the ss operating point. The cmfb tails now mirror the ota's VBN (a new port on both
  leaves), and the output common mode reads -1.3, -3.7 and -3.5 mV at tt, ss and ff (loop
  bench), and -21 to -25 mV at the crossings (crossings configuration).
- The first stage compressed large charge steps (Charge linearity). Its pair is now twice as
  wide (lvt, W = 80 um) and degenerated, each side with its own 200 uA tail and 0.5 kOhm between
  the sources. In a TIA-only scratch deck with 3 ns injected steps, the 128-LSB loss against 16
  LSB fell from 0.17% to 0.026% at tt and from 0.41% to 0.069% at ss (from 1.04% to 0.15% at tt
  with 0.3 ns steps). The folded sources rose from 250 to 350 uA, and power from 3.47 to
  3.95 mW at tt (power bench).
- With twice the tail, the operating point at tt latched with the pair off: the fixed sink and
  the controlled sink of the fold could not take 350 uA. The fixed sink shrank and the
  controlled one became four times the cmfb diode.
- Mirrors of 8 um fingers against diodes of 4 um fingers ran 13 to 16% more current and put the
  output common mode 51 mV high. Every VBN mirror now has 4 um fingers.
- At ss the loop deck's operating point fell back to a transient search, which could leave the
  amplifier latched. A .nodeset of 0.9 V on both copies fixed it.
- At ss, -40 C the operating point latched again at 0.17 V, because the catch's lvt PMOS barely
  conducts there and the cmfb's range was cut by its degeneration. MC8 went to 64 um, MC10 to
  80 um and RD from 3.4 to 1.7 kOhm.
- At ff the denser pair left the tail node at 0.23 V, the tail ran 10 to 17% short and the
  output common mode sat 17 mV low (34 mV at ff, 85 C, 1.62 V). The pair went to 80 um, the
  VBN mirrors to half density and RS to 2.9 kOhm.
- Once the common mode was right, dc_gain read 60.7 dB at ff, 85 C, 1.62 V: the PMOS cascode
  sat at the edge of saturation. MB8 went to 1.5 um and M6, M7, M14 and M15 to 120 um, giving
  72.5 dB.
- The startup bench counts from the end of the supply ramp, and at the slow ramp of ss, -40 C
  with fast passives the bias settled 8 ps before it ended, so start_us read -8e-6 us there
  (crossings configuration). signoff passed it, but the figure should not go negative.
- Tried and undone: MB6 at W = 2 (the sinks fell into triode at ss), MC5 and MC6 at L = 1
  (cmfb_pm 39 deg at ss, -40 C with fast passives), the VBN mirrors at a quarter density (latch
  at the same crossing).
- Open: with the passives crossed against the process (tt with low passives, 1.62 V, 85 C:
  -36 mV; ss with low passives, 1.62 V, 85 C: -52 mV; ff with high passives, 1.98 V, -40 C:
  +25 mV), the output common mode leaves the plan's 30 mV (operating points of the TIA-only
  scratch deck). Neither locked corners nor the crossings configuration include these cases.
- The loop bench, run at those three cases with signoff's start-up file, reads -35.9, -51.8 and
  +24.8 mV. The +4.2 mV once written for the third case came from a deck run without
  `ngbehavior=hsa`, which reads +35 mV there. The cause is the folded sources M4 and M5. They
  copy the diode MB4 at about 0.75 V but have only 0.29 to 0.45 V across them, set by MB8
  against M6, so their ratio to MB1 runs from 11.9 to 13.2 against 14 over the corners, and the
  cmfb's degenerated 0.2 mS turns that into the offset.
- A mend was built and measured on the amplifier's own benches only: a reference at the sources'
  own drain voltage (MB9, one finger of M4, under MB10, one finger of M6 on vcp, fed by MB11 at
  half of MB1) drives M4 and M5, which go to 24 fingers to re-centre, with nodesets on the loop
  deck's first-stage outputs and PMOS gates. At the locked corners, the crossings' corners and
  the three crossed cases it reads -3.8 to +13.3 mV with every loop, cmfb, startup and settle
  row met (settle 43.5 ns at ss, cmfb margin 49.6 deg at ss, -40 C with fast passives) and
  3.965 mW at tt. M4 and M5 at L = 2 were tried first and read +3 to +95 mV. The mend is not in
  the macro yet, because the cancel, trim, model_match and linearity benches have not been run
  with it.

## Charge path

- With the N side built as the P cell with VREFP and VREFN swapped, each leg must pass both
  references, so a PMOS-only or NMOS-only leg is off on one side. The first cell therefore used
  transmission gates on both legs.
- That cell had 32 transistors (NAND3 interlocks for break-before-make), and the cdac 2698. The
  array bench did not finish in 25 CPU-minutes. ngspice's subcircuit and parameter expansion
  grows with the square of the number of kit MOSFETs: 10, 20, 40 and 84 cells took 3.4, 11.9,
  41 and 185 s before the first time step, with the body `.param`, the width expressions and
  the instance parameters each removed in turn making no difference (scratch decks). The cell
  was redrawn with 16 transistors: a PMOS leg to VREFP, an NMOS leg to VREFN, each driven by an
  inverter that turns it off through a strong device and on through a weak long-L one, and a
  park transmission gate of lvt devices behind a NOR. The N-side cell now takes UP and DN
  swapped instead of the references, so each single-device leg passes one reference only. Plate
  drivers that need no more than buf_1 moved from buf_2 to buf_1. The block run's expansion
  fell to 76 s.
- A tran step of 0.5 ns also capped the internal step at 0.5 ns, so even idle periods took 100
  time points. With a maximum step of 5 ns and the step set by truncation error, 12 periods
  took 62 s instead of 108 s; KLU with device bypass had taken it from 160 s to 108 s.
- XSPICE devices make ngspice cut trtol from 7 to 1. Setting it back with `xtrtol=7` took 10%
  off a macro run but moved the MSB/LSB ratio at tt from 0.03% to 0.43%, the spread between
  identical units from 0.03% to 0.11%, d by 0.14 ns and the settling time from 24 to 36 ns
  (block runs inside a CI run). The transients keep trtol at 1.
- The first block run read -1.34 pC for the first MSB unit. Its step was also the exit from
  park, where every other unit leaves VCM. The run now leaves the park on a code of its own.
- The schematic netlists of multi-port leaves came out with a 4-port header: xschem writes the
  rest of a top cell's ports on commented continuation lines, and the Makefile's restore of the
  `.subckt` line missed them. The netlist rule now sets `top_is_subckt`.
- Open: at ss the lsbrst bench's operating point fails on the fA-level bleed devices, so the
  LSBN drift and loss figures exist at tt and ff only.
- The first cell closed its legs in about 0.4 ns (10 to 90% of the plate swing, scratch deck of
  one refsw3 on its MIM units at tt). The charge then lands on the summing node faster than the
  loop can follow, and the excursion compresses large steps (see Charge linearity). Slowing the
  gate drive did not help: the weak turn-on devices at L = 4 um moved the edge from 0.39 to only
  0.68 ns and added 0.9 ns of delay, because the leg still closes abruptly once it passes its
  threshold. The legs themselves were then made resistive, about 20 kOhm at S = 1 (R_on x C
  near 1 ns), which gave plate edges of 3.2 ns rising and 2.9 ns falling at tt, 3.8 and 3.9 ns
  at ss, 2.9 and 2.5 ns at ff.
- The 3 ns edges cost settling. With the trim-mode switch in the network, a 128-LSB step at ss
  did not reach 0.1% of its ideal response inside the 50 ns window (it settled in 40.7 ns at
  tt). Scratch runs of the settle decks at ss gave: 3 ns edges without the switch 39.9 ns, 3 ns
  edges with a half-size switch 48.2 ns, 1.5 ns edges with it 45.7 ns, the first cut's fast
  legs with the full switch 44.7 ns and with the half switch 39.7 ns. The degenerated input
  pair (Amplifier) keeps the 128-LSB loss within its budget with fast edges (0.15% at tt and
  0.26% at ss in the TIA-only scratch deck with 0.3 ns steps), so the legs went back to the
  first cut's resistance, about 1.45 kOhm at S = 1, kept as fingers of one width.
- Those legs, drawn first as one finger of W = S um, spread 15% in R_on x S between S = 1 and
  S = 16 at tt and 30% at ss. The narrow devices of the small cells carry the narrow-width
  shift. The legs are now S fingers of one width each, and the spread fell to 0.001% at tt,
  1.6% at ss and 0.7% at ff (refsw3 bench). Below S = 1 the legs lengthen instead of clamping
  their width, and the trim bits stay within 11 to 18% of the unit cell.
- The 84 plate lines had no wire estimate. Each refsw3 input now carries 10 fF, so a line that
  drives a P-side and an N-side cell carries 20 fF, about 200 um of routing.

- Open: wire estimates for fbsw and lsbrst, the summing-node route (7 Ohm and 5 + 5 fF a side,
  100 um of met4) and the reference straps (1.8 Ohm and 40 fF a reference, 5 um met4) were built
  and run on their own benches, not yet in the macro. Every loop, settle, array and lsbrst row
  held at tt, ss and ff (settle 43.48 ns at ss, ratio +0.046, +0.035 and +0.194%, about 0.028% a
  fF on LSBN), and a trim at tt, seed 1, on the bench before its normal-mode pass read 0.118 LSB
  against 0.112 LSB without them. cancel, model_match and linearity were not run with them, the
  loop bench does not see the route, and the LSBN wire between lsbrst and the array has no
  estimate yet.

## LSBN reset

Everything in this section was built and merged, then taken out again at the end of the round:
with it, the linearity bench at tt read step_model 0.1005% against its 0.1% and the 128-LSB loss
0.229% (fresh clone of 59dc6c7), and with only this reset taken out 0.0453% and 0.165% (the
thermometer's new order alone taken out gave 0.0752%). The bench and the leaf are as before, and
lsbrst-ss stays in signoff/pending.

Figures in this section are from the lsbrst bench (`signoff sim signoff/hebsplit.toml lsbrst`, and
signoff/crossings.toml for the crossed corners), on the schematic with the extracted array as LSBN's
load.

- At ss, -40 C the bench's operating point failed on the fA-level bleed and LSBN nodes, and ngspice
  fell back to gmin stepping, source stepping and then a transient operating point. The bench printed
  figures anyway (LSBN 583 mV off VCM, 129 mV per 100 us) and had no row. LSBN is now settled by a
  transient from an operating point taken with the reset closed, and `optran` turns every fallback
  off, so an operating point that does not converge ends the run with an error (seen on the first cut
  of the new deck at ss).
- The reset of W = 2 lvt transmission gates was 9 kOhm at ss and took 301 ns at ss and 77 ns at tt
  to bring LSBN from a rail to within 0.7 mV (1/16 LSB on LSBN), against the shortest park of one
  period (PARK high at one rising edge). At W = 9 (NMOS) and 16 (PMOS) it is 1.35 kOhm and takes
  40.0 ns at ss. The two rows lsbn_reset_settle (50 ns) and lsbn_drift (1 mV per 100 us) hold at
  every locked corner.
- At ff the array's LSBN is about 3.85 pF, so the 40 pA leakage budget alone drifts it by 1.04 mV
  per 100 us. Gates widened to 14/14 read 1.13 mV, because they leave a 1.9 mV channel-charge step
  that the bleed pulls back inside the window. A 16:9 PMOS to NMOS ratio brings the step to 0.03 mV
  at 1.98 V, and 16 bleed devices in parallel take up the leakage with a time constant of about
  100 us: 0.664 mV at ff.
- Half-size charge dummies, shorted, made the step independent of the supply, but their gate
  capacitance on LSBN moved the MSB/LSB ratio from 0.03% to 1.34% and they leaked 11 pA at tt. They
  were removed. The wider gates and the bleed add about 8 fF to LSBN, which moves the macro's ratio
  from 0.03% to 0.23% at tt (array bench) and model_inl's DNL from 0.157 to 0.202 LSB. The dummy has
  not been resized for it.
- Open: at the crossed corners at 1.62 V, 85 C the drift reads 1.668 mV (fast passives) and
  1.201 mV (slow passives). Only the NMOS channel charge grows with VDD (about -4 mV/V on LSBN), and
  every term that does not is positive, so a gate ratio nulls the step at one supply only. Three
  attempts, the first two in a scratch deck with ideal gate ramps at ff, 85 C:
  - both gates ramped together: 1.25 / -0.10 mV at 1.62 / 1.98 V with a 0.2 ns ramp and
    0.18 / -0.78 mV with 80 ns, because the gate that opens last keeps its own charge, and which
    one that is changes with VDD;
  - the NMOS opened first and the PMOS ramped over 80 ns: 1.07 / 1.13 mV, flat in VDD but with
    1.1 mV left, which would take a ramp of several hundred ns to remove;
  - a late gate of one eighth the size, opened 70 to 80 ns after the main one through a weak
    L = 14 nfet and two inverters, took the main step back to VCM and met every lsbrst row at all
    six corners (0.756 mV at the worst), but model_dnl read 7.04 LSB at tt. The plates leave park
    on the same edge as LSB_RST, so the late gate dragged LSBN's park-exit step into the first
    unit's charge one period later, and the trim bits, measured on top of it, came out 1.06 fC off.
    It was reverted. Releasing LSB_RST two periods before the plates leave park would let such a
    gate open while every plate is still on VCM, which is a change of the logic's park exit and
    is not made.

## Charge linearity

- The review of the first cut traced most of the cancellation's gain shortfall to the TIA's
  first stage, which compresses a large charge step as its square (0.26% at 64 LSB, 1.03% at
  128 LSB against a small step at tt). The linearity bench now measures it on the whole macro:
  steps of 16, 32, 64 and 128 LSB up and down from code 512, each step's output area over its
  charge into a held node, fitted with a loss of k n^2. The model scales each step by
  (1 - k n^2) with k from the same run at the corner, and the cancel codes are chosen so that
  the delivered sum follows the tone.
- With the 3 ns plate edges alone, the 128-LSB loss fell to 0.34% at tt (linearity bench,
  first amplifier), against 0.25% budgeted. The steps do not follow a square law exactly: the
  16-LSB steps read 0.2% more gain than the 32-LSB unit steps, and 32 and 64 LSB read alike,
  so the fit leaves 0.16% against a 0.1% row. A 16-LSB step made of one MSB unit down and the
  bank up reads like the bank's own 16-LSB step, so the bank's charge ratio is not the cause.
- With the degenerated pair the picture cleared up: the 16-LSB bank steps read 0.2% more gain
  than unit steps, and the 16-LSB step of one unit down and the bank up 0.2% less, exactly as a
  bank whose charge reaches the TIA 0.2% above its held-node figure would give. The fit now has
  three terms, G (q_units + b q_bank)(1 - k n^2), and the model scales the LSB side's charges
  by b. b came out at +0.2% at tt, -1.1% at ss and -0.2% at ff. A tighter reltol moves the
  block run's LSB charges by up to 0.8% (Run time), so b takes up the block run's own error on
  the bank as well.
- Two measurement faults showed up on the way. At ss the loop's tail held 0.07% of a step
  50 ns after its edge, so each code is now held two periods. And the level read 1 ns before
  each edge carried a few uV of clock feedthrough into a 100 ns window, 0.1 to 0.4% of a small
  step's area. Each step away from 512 is now paired with its return and the half difference
  of their areas taken, which cancels the offset and the feedthrough. The fit then left 0.047%,
  0.060% and 0.045% at tt, ss and ff, and the 128-LSB loss read 0.13%, 0.13% and 0.06%
  (linearity bench, 3 ns edges).

- The test that the compression fit gives the same bank ratio with its steps in either order
  failed by 1.4e-12 against 1e-12 on a fresh machine (NumPy 2.4.6), before anything else had
  changed. The fit's compression column is about 1e4 times the others, so the solve lost digits
  with the row order. measure.compression_fit now scales each column to one before the solve,
  and the test passes at its old tolerance.
- The codes of a full-scale tone at higher tone frequencies step by up to 512 LSB, while k is
  fitted on 16 to 128 LSB. What follows was built, run on a branch and merged, then taken out
  again: in the clean-clone CI run at 0596096, which held it with the plate drivers, the long
  transients took 3100 to 3300 CPU s each and the trim seeds ran past their 75 minutes, and the
  compression run's three times as many codes fed every macro bench. It waits for CI's time. Read at 512 LSB that fit missed the step by -0.26% at tt and -2.03%
  at ss: the loss grows faster than n^2 past 128 LSB (2.1, 4.7 and 1.0% at 512 LSB at tt, ss and
  ff), and n^2 alone fitted over 16 to 512 LSB still leaves 0.33% at ss. The compression run now
  steps 16 to 256 LSB up and down from 512 and 512 LSB between 256 and 768, each paired with its
  return, and the fit is G (q_units + b q_bank)(1 - k2 n^2 - k4 n^4). The model and the cancel
  codes carry both terms. step_model over 16 to 512 LSB read 0.031, 0.012 and 0.060% at tt, ss
  and ff (linearity runs at the three corners, refitted with the final weighting on their own
  waveforms; the CI run is in the README).
- An unweighted fit left 0.085% on the 16-LSB pairs at ff, because it minimises absolute area
  and the 512-LSB steps dominate it. Each step is now weighted by the inverse of its charge.
- With the fourth-power term the code search could take a far code where the polynomial bends
  back (tests/test_bench.py with k4 = 3e-11 found no tone after eight cuts). The search now only
  considers steps within the fitted 512 LSB.
- The step's delay does not follow its size: the held-node centroids of 16 to 512 LSB spread by
  0.030, 0.046 and 0.043 ns at tt, ss and ff (linearity bench, d_spread_ns), so d stays one
  number. A 512-LSB step swings each output by +387 and -291 mV at tt (0.61 to 1.29 V), and its
  up and back areas agree within 0.006% at every corner. Whether the 4.7% loss at ss comes from
  the first stage or the output's headroom is not separated.
- The first cancel run after the change stopped with "unknown parameter k_step4": the model's
  image under build/ predated the model's change. `make build` rebuilds it.
- Open: in the clean-clone CI run at ba00669, the first linearity run at ff since the plate
  drivers and the alternating thermometer, step_model read 0.2175% at ff against 0.1% (0.026% at
  tt, 0.006% at ss). Reworked from that run's waveforms, both 16-LSB steps (the bank's bit 4 up
  from 512, and one unit against it down) read 0.217% above the fit, and the 32- to 128-LSB unit
  steps fit within 0.02%. So at ff the bank's bit 4 delivers about 0.2% more into the macro,
  against the units, than the block run's held-node charges and the fitted bank ratio allow. The
  cause is not found yet. The wider fit over 16 to 512 LSB with a fourth-power term, taken out for
  CI's time, had held ff to 0.060%, with each step weighted by its charge.

## Capacitor array layout

All figures in this section are from the extracted array (layout/cdac_array.tcl, then `signoff
extract` or `signoff run signoff/cdac_array.toml`, C only).

- The first extraction named the substrate `untied_substrate`, a node that is no port: the array
  had no substrate tap, so every plate's capacitance to the substrate met in a floating node. A
  tap strip under the left-hand dummies now ties the substrate to VSS.
- The first floor plan alternated the rows TOP_P, TOP_N, LSBN_P, LSBN_N, put the four met5 spines
  side by side, and tied the dummies at the rows' right ends to the row's own top net. It
  extracted 10.7 fF from LSBN_P to TOP_P (8% of the 2C bridge), 25 fF from LSBN_P to TOP_N across
  the sides and 40 fF between the two LSB-side nodes. Causes: MSB-side rows bordering LSB-side
  rows, and the LSBN_N spine beside the TOP_P spine over 130 um. The MSB side's rows now sit at
  the outside of each half, a row of dummies on VSS between them and the LSB side's rows; the
  LSB-side spines run next to the array over the middle rows only, with a VSS spine between
  them and the MSB-side spines. The couplings across the sides fell to 0.15 and 0.22 fF; what
  stays between LSBN and TOP of one side (5.9 fF) is the fringe of the bridge's own two units.
- The MSB units' extracted wiring to their summing node spread from 2.87 to 3.83 fF (1.4% of a
  unit). The dummies and unused slots tied to the row's top net put a plate at TOP beside the
  next unit, and every track of a row with such a slot ran under it. Every dummy is now on VSS:
  the right-hand column on a met5 VSS line, unused row ends joined to the VSS column or to the
  right-hand dummy, each with its MIM stopped below the strap that passes over it, and the
  tracks run the row's whole length. The spread fell to 2.89 to 3.19 fF (0.47%, about 0.15 LSB).
- The bridge's track ran beside the next track of its row for 30 um: 3.6 fF from LSBN_P to the
  plate of MSB_P[12] and of MSB_P[15]. The linearity bench on that array missed step_model at
  ff (0.17% against 0.1%; loss_32 0.26%), because unit 15 is in its steps. The tracks beside the
  bridge's now leave one track free; the largest such coupling is 0.53 fF, across the sides.
- The MSB/LSB ratio of the array alone (row msb_lsb_ratio of signoff/cdac_array.toml) with the schematic's dummy (21 units and
  5 C/8) was -0.09 / +0.41 / -0.53% at tt / ss / ff. The kit's MIM model widens every cap by
  sw_cap_mim_dw (0.15 um at tt, 0.245 um with cap high, 0.055 um with cap low), so a C/8 square
  moves by +22% and -19% where a unit moves by +15% and -14%; the LSB-side node holds 8.5C of
  such squares. Its wiring (about 175 fF, which does not follow the MIM) moves the ratio the
  other way, but less. The schematic without any wiring spreads 1.6% over the corners (-2.31 /
  -1.50 / -3.13%, `signoff sim signoff/cdac_array.toml array --schematic`). A model of the node's
  capacitance per corner (area, edge bias and fixed wiring, fitted to that extraction) showed
  that one large square, which follows the edge bias least, balances both: the dummy is now 11
  units, 5 C/8 and one square of SD um. SD = 17.7 gave +1.46 / +1.42 / +1.62%, 16.7 gave
  -0.25 / -0.24 / -0.14%, and 16.8 gives -0.11 / -0.10 / -0.00% (P side) and +0.05 / +0.03 /
  +0.18% (N side). The ratio deck first drove both sides in phase, which hides the coupling
  between the two LSB-side nodes that antiphase codes double; it now drives them in antiphase.
- With the array extracted, settle at ss went from 39.3 to 42.3 ns and at the crossing ff, 85 C,
  1.62 V with slow passives from 40.9 to 42.8 ns (`signoff sim` settle, tt/ss/ff and the
  crossings), both within 45 ns: each summing node carries 179 fF of extracted wiring (101 fF of
  it the fringe of its own units' plates) where the schematic estimated 64 fF.
- The block run steps four units and gave every unit their mean, which held while the units
  were alike. Drawn, their wiring differs by up to 0.7 fF of 94 fC a unit (differential), and
  the linearity bench's fit left 0.095 / 0.081 / 0.123% at tt / ss / ff against the 0.1% of
  step_model. Each unit now takes the measured mean moved by its own extracted wiring to the
  summing nodes (benches/bench.py, unit_wiring); refitting the same runs left 0.047 / 0.058 /
  0.018%.

## Logic and cosimulation

- An 85-bit d_cosim output hung ngspice inside the Icarus bridge, which passes one 32-bit word a
  port. The cosimulated shell splits the outputs into ports of 31, 31 and 23 bits.
- With the bench's supply node named `vdd`, the same name as the parameter, the logic's VDD sat
  near 0 V on the 112-node instance line and no buffer switched. The benches call the node
  `vpwr`. The same trap hid inside spice/hebsplit.spice, whose long `xlogic` and `xcdac` lines
  named the port VDD: the first power and settle runs on the whole macro showed no code step at
  all (the settle figure was only the ideal response's own decay), and the trim found words at
  0 and 63. The macro's supply port is now VPWR, and a short run showed the 128-LSB step
  (-165 mV peak) before the benches were run again.
- `<` and `>` in a `.control` block are file redirections; comparisons use `lt` and `gt`.
- The logic bench (benches/logic_tb.sv, `make logic`) checks the controller against a reference
  model of its own, 64168 checks with failures = 0, and the reset test finds no unknown output
  bit from the first edge after RST_N falls. Three behaviours are checked as built and are not
  written in the plan: codes, writes and PARK take effect from the third rising edge after
  RST_N rises (the datasheet states it), RF_OFF clears while RST_N is low but follows TRIM_MODE
  while parked, and CF_RST is a gate after the register (RF_OFF and not CLK) rather than a
  register output. The bench drives the RTL itself, so a slip in the cosimulation shell
  rtl/hebsplit_ctrl_cosim.sv would not show there.
- The cosimulated register had one delay of 350 ps, the clock-to-output of a dfrtp_1 at typical,
  with kit buffers after it as plate drivers, so the launch did not follow the corner. Every
  output now leaves its own routed clock-to-output after CLK at the run's corner:
  benches/launch_delays.py writes one d_buffer model an output from flow/launch_delays.txt into
  the run folder, less the 70 ps of the bridges, and the crossings' ff corner at 1.62 V takes the
  ff_100C_1v65 view. The bridges drive the lines directly, because the routed delays already hold
  the controller's own drivers into the refsw3 gates. A missing or unreadable table stops a run
  before ngspice starts, and tests/test_launch_delays.py checks the reader.
- Delaying the outputs inside the Icarus shell instead made the shim print "time reversal" and
  send some edges early: ngspice cut a step after Icarus had already run on to the output, which
  d_cosim cannot take back. The delays now sit in XSPICE, where an event lands exactly.
- The input bridge registers CLK at the first time point past 50%, which fell 40 ps late at tt on
  the bench's 200 ps edge. A marker source with 1 ps edges on each 50% point fixed the timing but
  made the held-node current ring, 0.2 to 0.5 uA from step to step in quiet periods against 0.01
  to 0.03 uA before. Settle at the crossing ff, 1.62 V, 85 C with slow passives then read
  47.9 ns, because its ideal response follows that current. The benches' marker now ramps over
  the second half of each clock edge, from 1 ps past its 50% point, so it adds one time point an
  edge and no short step. The plates then cross 50% 1 ps after the table's delay on every edge,
  and the ringing is under 0.01 uA (scratch decks at tt with unit 0 and LSB bits 0 and 4
  stepped, and the block run).
- With every line launching at its own time, the block run's unit spread read 0.26% at tt and
  0.47% at ss. step_charges resampled the held-node current on a uniform grid, which weighs each
  plate's short current pulse by where it falls between samples. It now integrates the
  piecewise-linear current exactly on its own time points, and the spread is back to 0.09%.
- Block run without mismatch, and settle, before and after:

  | Corner | d before | d after | d_up after | d_down after | settle before | settle after |
  |---|---|---|---|---|---|---|
  | tt | 1.35 ns | 1.65 ns | 1.59 ns | 1.71 ns | 33.6 ns | 33.4 ns |
  | ss | 2.04 ns | 3.16 ns | 3.08 ns | 3.24 ns | 42.3 ns | 43.1 ns |
  | ff | 1.13 ns | 1.16 ns | 1.13 ns | 1.19 ns | 23.4 ns | 26.5 ns |

  At ss d is over the plan's 3 ns, and it is listed. At the crossings settle read 28.7 ns at ss,
  -40 C with fast passives, 27.1 ns at ff, 85 C, 1.62 V and 43.2 ns with slow passives there
  (24.9, 27.5 and 43.2 ns before). At ff the macro's output is the same as before within 0.04%
  of the step from 16 ns on. What moved is the ideal response, which follows the held-node
  current, and that current now rings on the held run's longer steps (1.7 uA from step to step
  against 0.7 uA). The plate lines' switching current, which the kit buffers drew from VPWR, is
  no longer in the power bench, and the controller's own never was. The block run took 84 to
  100 s of CPU at the three corners against 150 to 168 s, without the 87 kit buffers.

## Logic flow

- The first routed run of flow/run.sh read -24.3 ns of setup slack at the slow corner, on CF_RST.
  CF_RST is CLK low gated by RF_OFF, so the timer launched it from the falling edge and held it to
  the output budget of the rising edge. The SDC now gives CF_RST the same budget from the falling
  edge and drops the checks between the two edges, which reach CF_RST alone because no register
  uses the falling edge.
- RF_OFF meets 1.66 pF of Rf switch gate. Held to the plates' output budget, the repair after the
  clock tree upsized its output buffer to a clkbuf_16, whose limit at the slow corner is 1.0 pF,
  and left a 2.45 ns edge against its 1.5 ns limit and -2.3 ns of slack. RF_OFF only has to settle
  before CF_RST first closes Cf's reset at the falling edge, and its output delay now says so. It
  is driven by a buf_8 with a 4.0 ns edge at the slow corner, inside that cell's limit, and the
  flow has no slew or capacitance violation (`make flow`).
- The plate lines first left the routed controller up to 0.25 ns apart at the slow corner and
  0.12 ns at the fast one (flow bench, launch_spread_ns). Three causes added up. The resizer gave
  each port the buffer it liked (clkbuf_2, clkdlybuf4s15_2, buf_2, buf_4) on loads from 29 to
  151 fF, the placer left flops and buffers far from their pins, and a lightly loaded dfrtp's Q
  falls about 90 ps after it rises at the slow corner. The clock tree added 70 ps of skew. A study
  of the Liberty views with the SDC's loads found no plain buffer per load that brings rise and
  fall within 0.11 ns at the slow corner.
- Every UP and DN port now leaves its own dfrtp_1 through a NAND2, with its other input tied high,
  and an inverter (flow/plates.tcl, run after the floorplan). The NAND's series NMOS delays the
  port's rising edge by about as much as the flop's Q falls late, and it follows the flop over
  the corners. The sizes follow the load:

  | Lines | Load | NAND, inverter |
  |---|---|---|
  | MSB units, LSB bits 0 to 2, trim bits 0 to 5 (S = 1 to 4) | 28 to 56 fF | nand2_8, inv_16 |
  | LSB bit 3 (S = 8) | 88 fF | nand2_1, inv_4 |
  | LSB bit 4 (S = 16) | 151 fF | nand2_4, inv_16 |

  The first sizes (LSB bit 2 and trim bits 4 and 5 on inv_12, LSB bit 3 on nand2_2 and inv_12)
  were balanced against Liberty alone; the two bullets after the table below tell why they
  changed.

  Each line's flop, NAND, tie cell and inverter sit side by side in one row of a band under the
  top edge, four columns of 21 rows, with the line's pin above its column. They are placed before
  global placement and marked FIRM, and the NAND, tie cell and inverter are dont_touch. The flop
  stays open to the resizer, which must buffer its reset and data nets, and came out as dfrtp_1
  on every line. The plate flops take CLK through one clkbuf_16 of their own in the middle of the
  band. The clock tree is built from CLK only (CTS_ARGS), so that buffer is one of its sinks, and
  its output net is left as placed.
- On the way there: placed by the placer alone, the chains sat up to 80 um from their pins and
  70 um from their own flops, and the spread was 0.21 ns at slow. Global connection skips
  dont_touch cells, which left the drivers' supplies open in the first runs, so they are marked
  only once the PDN is in. On the clock tree's own leaves the plate flops saw 25 to 38 ps of skew
  and the spread was 0.069 to 0.082 ns at slow; with the shared buffer the skew is 10 ps.
- As built (`make flow`): the spread is 0.067 ns at the slow corner and 0.040 ns at the fast one,
  setup slack 0.191 ns and hold slack 0.118 ns with the 5% derate, and no violation. The design
  area grew from 14409 to 16681 um2. At the Liberty views nearest the macro's corners the spread
  is 0.046 ns (tt), 0.098 ns (ss) and 0.040 ns (ff), and the plates leave 1.19 to 1.24, 2.39 to
  2.49 and 0.82 to 0.86 ns after CLK. At ss, 1.00 ns of that is the clock up to the plate flops
  and 1.02 ns their clock-to-output. The flow bench fails on a spread over 0.1 ns at either flow
  corner, and when a fresh run moves any delay of the committed flow/launch_delays.txt by more
  than 0.01 ns, so `make flow` rewrites that file. Two runs of the same tree gave the same table.

## Plate drivers

- Review finding E1: every plate line was the cosimulated register, one ideal d_buffer holding the
  whole routed clock-to-output and a bridge with no output impedance and a 100 ps ramp into the
  refsw3 gates, so d was the timer's number given to both the model and the transistors, with no
  driver current and no real edge. The routed controller's output cells are now transistors:
  spice/plate_drivers.spice holds the kit's nand2_2, nand2_4, nand2_8, inv_12 and inv_16 from
  sky130_fd_sc_hd.spice with each cell's identical parallel fingers merged into one device (m=
  and mult= the count), six MOSFETs a line. spice/logic.spice keeps in the cosimulation only the
  routed arrival at each NAND's input (the clock tree and the flop's clock-to-Q with its routed
  load), bridges into the NAND with the routed slew there as its ramp (20 to 80% over 0.6),
  then NAND2 (B on VPWR, as the tie cell holds it) and inverter on the macro's supplies, then the
  line's routed wires as lumped capacitance: 2.1 to 12.4 fF from inverter to pin, 0.3 to 2.0 fF
  from NAND to inverter (SPEF). LSB_RST, RF_OFF and CF_RST keep the old path. flow/launch.tcl
  writes the arrivals, slews and wires, and `make flow` writes them into flow/plate_drivers.txt
  beside flow/launch_delays.txt; the flow bench checks both (drift 0 on a fresh run). The sizes
  are those of the routed netlist, which tests/test_launch_delays.py reads from flow/plates.tcl:
  LSB bit 1 has nand2_8 and inv_16 there, not inv_12 as this file's table had it.
- The transients gain 504 MOSFETs (84 lines of 6), 84 one-bit bridges in place of 84 ports of one
  vector bridge, and 168 capacitors; the one-device-a-finger cells would have added 5208.
  benches/logic_drive.sp, which sized kit buffers for loads of the first refsw3 and was in no
  configuration, is gone; the drivers bench (benches/drivers.py, row plate_launch_spread) takes its place.
- The kit's transistors switch faster than its Liberty views. From the NAND's input to a line at
  the SDC's load (scratch deck of one line into a capacitor, ramps as routed), the S = 1 line
  takes 128 and 120 ps at tt (rise, fall) against Liberty's 171 and 155, 243 and 212 at ss
  against 364 and 331, 90 and 87 at ff against 116 and 102. The kit's netlist has no diffusion
  areas and no wiring, but the same cells extracted from the kit's layout by Magic are only 10 to
  40 ps slower (147 and 135 ps at tt, 275 and 240 at ss), so most of the gap lies between the
  models behind the Liberty views and the ngspice models. The drivers bench, every line stepped
  both ways into the cdac: all 84 lines cross 50% at their refsw3 inputs

  | Corner | first | last | spread | mean, rise / fall | timer's mean | MSB / LSB / trim spread |
  |---|---|---|---|---|---|---|
  | tt | 1.150 ns | 1.185 ns | 0.035 ns | 1.169 / 1.168 ns | 1.210 ns | 0.024 / 0.035 / 0.010 ns |
  | ss | 2.215 ns | 2.353 ns | 0.138 ns | 2.327 / 2.298 ns | 2.438 ns | 0.067 / 0.123 / 0.052 ns |
  | ff | 0.794 ns | 0.833 ns | 0.039 ns | 0.804 / 0.809 ns | 0.828 ns | 0.022 / 0.028 / 0.008 ns |

- At ss the lines are not equal within 0.1 ns. LSB bit 3 (nand2_2, inv_12) rises at 2.215 and
  2.219 ns (UP, DN) and falls at 2.32 ns, LSB bit 4 (nand2_4, inv_16) rises at 2.28 ns, and the
  other lines lie within 2.29 to 2.35 ns. The small NANDs load their flops lightly, so Q rises
  80 ps before it falls at ss (1.924 against 2.002 ns at LSB bit 3's NAND, 2.101 against 2.095 ns
  at a nand2_8), and in Liberty the slow nand2_2 into inv_12 nearly hides it (that line's 0.096
  ns between rise and fall already sets the timer's 0.098 ns spread at ss). On transistors the
  NAND and inverter are 145 ps faster there and LSB bit 3's rise leads by 110 ps. Scratch decks
  of that line into its SDC load give, at ss, 2.249 and 2.338 ns as built and 2.389 and 2.324
  with nand2_8 and inv_16 (the MSB line 2.343 and 2.305), so equal flop loads would close it on
  transistors. The timer would then time that line at 2.510 and 2.436 ns at the ss view against
  2.395 to 2.489 ns for the others, a spread of 0.115 ns (replace_cell on the routed database,
  its parasitics as routed). Liberty and the ngspice models disagree by more than the budget at
  ss, so sizes balanced against Liberty alone cannot hold.
- We compared 28 pairs (nand2_1 to nand2_8 with inv_4 to inv_16 and clkinv_8 and clkinv_16) for
  lines 31 to 41 in both views: on transistors in a scratch deck of the drivers bench's pieces,
  which matched the bench within 3 ps, and in the routed timer with replace_cell at the tt, ss,
  ff, 1.62 V ff, slow and fast views. The nand2_8 pairs balance the transistors but Liberty times
  their rise late (0.120 to 0.154 ns at the ss view), the nand2_2 and nand2_4 pairs leave the rise
  30 to 80 ps early on transistors, and no pair with an inverter of inv_8 or larger met every
  view (best 0.108 ns, slow). LSB bit 3 now takes nand2_1 and inv_4: the light NAND lets its
  flop's Q leave early in both views, and the small inverter into the S = 8 gate brings the line
  back among the others. LSB bit 2 and trim bits 4 and 5 moved to the default pair, whose falls
  were the timer's earliest at ss with inv_12. After `make flow` the drivers bench reads
  launch_spread_ns 0.035, 0.092 and 0.055 ns at tt, ss and ff, and the flow bench 0.082 ns at
  slow and 0.040 ns at fast. The timer's ss view, which the flow bench prints but does not gate,
  reads 0.099 ns, and a reroute can move it by tens of ps.
- LSB bit 3's edge at its refsw3 inputs is slower now, 306 ps rising and 105 ps falling (20 to
  80%) at ss against 119 and 69 ps before (an MSB line is 55 and 27 ps). Its bottom plate still
  moves ahead of an MSB unit's, and closer to it than before (50% at 2.68 and 3.45 ns against
  2.82 and 3.50 ns for MSB unit 0, scratch deck at ss). The array bench at tt moved from d =
  1.584 to 1.594 ns and its ratio from 0.026 to 0.030%.

- The array bench (block run without mismatch) before and after, both on this tree's parent and
  this tree on the same machine (`signoff sim signoff/hebsplit.toml array --corner X`):

  | Corner | d | d_up | d_down | ratio_err | block run CPU |
  |---|---|---|---|---|---|
  | tt | 1.648 -> 1.588 ns | 1.578 -> 1.520 ns | 1.718 -> 1.655 ns | 0.030 -> 0.022% | 317 -> 489 s |
  | ss | 3.182 -> 3.061 ns | 3.116 -> 2.992 ns | 3.247 -> 3.130 ns | 0.018 -> 0.018% | 303 -> 404 s |
  | ff | 1.167 -> 1.102 ns | 1.134 -> 1.019 ns | 1.200 -> 1.185 ns | 0.131 -> 0.161% | 215 -> 364 s |

  d moves by about the drivers' lead on the timer, except d_up at ff, 115 ps earlier against
  14 ps for d_down, so the two are 0.166 ns apart there against 0.065 ns before. The lines now
  reach the refsw3 gates with real edges (35 ps rising and 20 ps falling, 20 to 80%, at tt in a
  scratch deck) where they had a 100 ps ramp; why that moves only the up steps at ff is not
  traced. The model takes d from this run, so d_up and d_down stay within 0.07, 0.07 and
  0.083 ns of the d it uses. At ss d is 3.06 ns, which the model carries like any other d.

- Run time: `make trim SEED=7` took 4601 s of CPU with the drivers against 3529 s for this
  tree's parent, the two running side by side on a loaded machine (CI
  gave 1714 to 1734 s a seed without the drivers). The time points are the same (69219 accepted
  against 71776); each costs more: the device load 3319 s against 2652 s, the factor 554 s against
  378 s, expansion and parsing 99 s against 66 s. The drivers add about 30% to every transient
  that holds the logic, so CI's trim should go to about 2250 s a seed. The words moved by at most
  one code (0.125 LSB of MSB DNL against 0.122).

- Reruns with the drivers (`signoff sim signoff/hebsplit.toml BENCH --corner X`, this machine,
  CI's figures at 2fad7cf before): cancel at tt 62.48 dB (63.8; cancel_shifted 62.49), model_match
  at tt 0.086% and 0.018 deg (0.080% and 0.012 deg), power at tt 3.970 mW (3.94; the drivers'
  switching current is now in it), settle at ss 42.94 ns (43.1), linearity at tt 0.103% loss and
  0.029% step_model (0.13 and 0.059), array ratio_err 0.022, 0.018 and 0.161% at tt, ss and ff
  (0.03, 0.02 and 0.13). Every row holds. CPU on this machine: cancel 2864 s, model_match 2799 s,
  power 639 s, settle 250 s, linearity 615 s, drivers bench 205, 242 and 195 s at tt, ss and ff.
  The benches' supplies are ideal sources, so the drivers' current shows in power and not as
  bounce.

## Runs outside signoff

- `make trim` started ngspice without the start-up file that signoff gives every SKY130 run,
  so it ran without `ngbehavior=hsa`; with that setting missing, the ss loop deck settled in a
  false state at 35 dB. A stand-alone corner now writes the same start-up file into its run
  folder and points SPICE_USERINIT_DIR at it (tests/test_bench.py checks that a stand-alone run
  reads it, and that a deck elsewhere does not).

## Macro testbench

The whole macro runs in one plain deck, benches/macro.sp, and each bench writes its cells, sources
and analysis beside it. The circuit is the same as the one Python wrote before, but its elements
come in another order, and ngspice's matrix and time steps follow that order. In fresh clones
before and after the change, `make settle CORNER=ss` read 42.26 and 41.62 ns, the settle bench at
tt 33.6 and 33.79 ns, and `make model-inl` 0.245 and 0.2475 LSB of DNL (0.198 and 0.208 LSB of
INL). We take that as the numerical spread of those figures: the settling time is where a slow
tail of the error last leaves the 0.1% band, so a few uV move it by a time step or more.

- The block run's deck changed in nothing but the clock's numbers (25n for 2.5e-08), yet the array
  bench's MSB/LSB ratio at ff went from -0.13% (a run of the last stop) to +0.39% in the CI run at
  f0fcb66, and the linearity bench's loss of a 128-LSB step from 0.18 to 0.09% at tt and from 0.14
  to 0.23% at ss. Both take charges from held-node currents that measure.step_charges resamples
  onto a grid, which follows where the simulator put its time points. Every row held with margin
  (limit 1% and 0.25% at tt, 0.5% at every corner). measure.step_charges now integrates the
  current exactly over the simulator's own points (Logic flow, launch delays).
- Open: measure.step_areas (the compression run's step areas, hence k_step, bank_ratio and the
  linearity rows, and the trim bench's normal-mode cross-check) and measure.window_mean still
  resample onto a uniform grid of 4001 and 20001 points. They carry the same dependence on the
  simulator's time points, which the linearity bench showed (0.18 against 0.09% at tt). Moving
  them to the exact integral of step_charges and tone_bin moves those figures, so it waits for a
  CI run of its own.


## Pictures

- The first full `make plots` failed in its drawing step: the cancel bench wrote its tone bins with
  Python's repr of NumPy values (np.float64(...)), which benches/plots.py refused as unreadable.
  The bench now writes plain numbers, and the reader still fails on anything else.

## Production trim

- msb_dnl, attempt 1 (trim bench at tt, three mismatch seeds, inside the CI run of the first
  cut): the sampled transition steps read +40 LSB at level 1 falling in a straight line to
  -41 LSB at level 31, every word saturated at 0, and the row was missed. We first put this down
  to a 0.14 ns skew between the two legs. Short runs traced it instead to the LSB bank's floating
  top node: its step draws about 15 times a unit's charge from VREFP and VREFN, bounces them
  65 mV through their 20 Ohm and couples (2k - 31) C of plates into the top plate, and with
  1 mOhm references the ramp goes away. No fixed-time sample of the decaying output is free of
  it.
- msb_dnl, attempt 2: a trim mode. The new leaf fbsw switches Rf out at its summing-node end
  and resets Cf while CLK is low, so each step's charge is held on Cf and sampled 20 ns after
  the edge, less the level before the edge and less the mean of two null steps at code 31 (the
  reset switch's kick and the offset drift, 3.3 to 5.3 mV, alike within 0.02 mV in the trim
  pass and the recheck). The logic gets TRIM_MODE, and CF_RST = RF_OFF and not CLK, which
  cannot glitch because RF_OFF only changes while CLK is high. On three mismatch seeds at tt,
  before the amplifier and switch changes of this round, msb_dnl read 0.125, 0.156 and 0.155
  LSB with words from 28 to 34 and none saturated (`signoff sim ... trim --corner tt`). After
  trim the DNL is mostly the rounding of the words to 1/8 LSB. With the design as it stands,
  the clean-clone CI run gave 0.122, 0.133 and 0.105 LSB, words from 23 to 32, and
  `make trim SEED=7` in a fresh clone wrote trim_seed7.hex with words from 24 to 32 and read
  0.117 LSB after trim (35 CPU minutes).
- The Rf switch was to stay within 2% of Rf at ss, -40 C, where 10 um of lvt passing 0.9 V gives
  6.3 kOhm (NMOS) and 2.4 kOhm (PMOS). About 640 um of gate got there, and its 2 pF on the
  summing node slowed settle at ss to 45.25 ns. With the conduction moved to the PMOS (480 um
  PMOS, 20 um NMOS) settle read 43.6 ns at ss on the first amplifier, and R_on is 50 Ohm at
  ss, 28 Ohm at tt and 22 Ohm at ff. The loop's margin fell by 5 to 7 deg with the switch in
  the network (58.9, 63.6 and 54.6 deg at tt, ss and ff, loop bench), and with the 3 ns plate
  edges a 128-LSB step at ss did not settle to 0.1% within the period. The switch is now half
  that size (240 um PMOS, 10 um NMOS), about 100 Ohm or 3.6% of Rf at ss, in place of the plan's
  2%. R_on adds to Rf in every run and scales the tone and the replica alike, and the settle
  bench's ideal network carries it.
- Open, on the schematic before the array was drawn: without mismatch the words came out from
  29 to 32 rather than 32 +- 1, and 100 ps added to the LSB-bank drivers moved words by up to 2
  codes (scratch runs at tt on the first amplifier, stopped once the words existed, so without
  their recheck). Short decks put the
  level ramp of 0.064 LSB between transitions 1 and 31 on the reference bounce again: with 1 mOhm
  references it is -0.003 LSB. In trim mode the bounce's glitch on the summing node loses
  charge into the mixer's 5 kOhm (0.78 mV ns, which is 0.062 LSB). The mixer is there in normal
  operation too, so the words correct a real loss. The cure is outside the trim: local
  decoupling of VREFP and VREFN, or a bank whose top node does not float.
- R7 and the skew case on the extracted array (`make -j2 trim-skew`, tt without mismatch, 2879
  and 2921 CPU s): the nominal array trims to words 31 down to 23 at level 14 and back up to 32
  (DNL 0.220 LSB before trim, 0.089 after), and with 100 ps added to the LSB bank's drivers
  (tests/cases/lsb_skew.patch) the words run from 26 to 32 and move by up to 4 codes (DNL 0.129
  before, 0.135 after). Both miss (32 +- 1, and one code). The transition errors
  fall from +0.09 to -0.22 LSB over the levels (a slope of -0.009 LSB a level), and the steps on
  that line follow each unit's extracted wiring (the units with 0.45 fF less wiring read
  -0.15 LSB). The thermometer takes the units from the centre out, and the outer units carry
  less wiring, so the layout's gradient adds to the reference bounce's ramp, and the words
  accumulate both. The skew changes the ramp's slope to -0.005 LSB a level: the glitch on the
  summing node, and so the charge that the mixer's 5 kOhm takes from it, depends on how the MSB
  unit's charge and the bank's arrive together. The trim corrects both in use (msb_dnl stays
  within 0.13 LSB on the three seeds).
- The thermometer filled the MSB slots by their distance from the centre, so levels 1 to 16 took
  the inner rows, whose units carry about 170 aF more differential wiring than the outer rows'
  (6122 against 5955 aF), and the wiring alone built an INL bow of 0.317 LSB at level 15. The
  layout script now takes the units in groups of four common-centroid slots, inner column c,
  outer column 10 - c in the other half and the mirrors of both, so consecutive levels alternate
  between inner and outer rows. The bow is 0.061 LSB (array bench, wiring_inl_lsb), the nominal
  array trims to words 31 and 32 (`make trim-nominal`, 3587 CPU s under load, DNL 0.098 LSB
  before trim, 0.096 after), and the model's INL before trim over 200 draws fell from 0.461 to
  0.193 LSB (model_inl at tt, branch runs before the merge). So the slope of -0.009 LSB a level
  was mostly the thermometer's order, not the reference bounce. The measured units of the block
  run now include two outer-row units, and its unit spread reads 0.146% against 0.077%.
- The difference between row types comes from each unit's bottom-plate track height under its
  row's strap, not from the neighbouring rows: the coupling to the other side's top net is
  balanced to about 10 aF per unit. Tracks placed by column were tried in a scratch copy of the
  script and dropped, because the bow in the new order read 0.085 LSB with them.
- The normal-mode integral of each step, kept as a cross-check, read 0.1 to 0.3 LSB more DNL
  than the held samples, rising over the levels. It subtracted one sample of the output 1 ns
  before each edge from the whole period. In normal mode the 31-LSB bank step still rings at 3 to
  6 uV there, with alternating sign from step to step, and 5 uV over 50 ns is 0.03 LSB of area.
  Reworked offline on the trim run of mismatch seed 7 (before the plate drivers), an integral
  less the mean area of two null periods agrees with the trim-mode recheck of the same words
  without a trend over the levels (differences of 0.022 LSB rms, worst DNL 0.116 against 0.122
  LSB), where the old integral drifted to +0.067 LSB at levels 24 to 29 and read 0.161 LSB. So
  the two readouts differed mostly through the integral's baseline, not through the circuit.
- msb_dnl is now judged in normal mode. The trim bench runs the sequence in normal mode with every
  word at 32, then in trim mode, stops, works out both readouts' words, loads the trim-mode ones
  and runs the sequence once more in normal mode. Each normal-mode step is its output area over
  the period less the mean area of two null periods, which carry the same offset and clock
  feedthrough. The bench prints INL over the sequence before and after trim, the raw DNL of both
  readouts, the largest change between their words (readout_word_change) and between their
  transition errors with the mean taken out (readout_error_change_lsb).
- The first cut of that bench entered trim mode straight from code 992 of the normal-mode pass.
  The 961-LSB step down, taken with Rf already out, left 2 mV in the first null step, and the
  trim-mode transitions all read 0.45 LSB low (without mismatch, `make trim-nominal`). The words
  were not affected, because the rule takes out the mean error. The trim mode is now entered from
  two periods at code 31 in normal mode, as for the on-chip search.
- Which readout sets the words was decided on `make -j2 trim-skew` with that first cut, which
  loaded the normal-mode words (3662 and 3834 CPU s on a loaded machine, before LSB bit 3's
  driver change). The trim-mode readout was reworked from the same waveforms with the second null
  step only. With the mean taken out, the two readouts agree within 0.032 LSB a transition
  without mismatch (0.015 LSB rms) and within 0.035 LSB with 100 ps on the LSB bank's drivers.
  Both readouts' words are 32 +- 1 without mismatch (normal mode 31 and 32, trim mode 31 and
  32). The skew moves the trim-mode words by one code at three levels, and the normal-mode words
  by up to two codes (level 15), because the skew shifts every normal-mode area by about 0.017
  LSB and the running sum sits near a rounding step at mid-scale. The trim-mode words are now the
  ones loaded, as in production, and the row still reads the normal mode.
- With the entry from code 31 in normal mode, a run on mismatch seed 1 (`make trim SEED=1`,
  stopped once the words existed, before the trim-mode words were the ones loaded) read both
  trim-mode null steps alike (-4 mV each, the reset's kick and the offset), a mean trim-mode error
  of +0.022 LSB against +0.013 LSB in normal mode, the two readouts within 0.026 LSB a transition
  with the mean taken out, and words within one code of each other (31 to 32 from the trim mode,
  31 to 33 from the normal mode). The raw DNL read 0.113 LSB in normal mode and 0.094 LSB in trim
  mode, and the INL before trim 0.121 LSB.
- In those two runs the normal-mode DNL read 0.106 and 0.096 LSB before trim and 0.097 and 0.144
  after, and INL 0.118 and 0.093 before and 0.105 and 0.174 after. The array without mismatch is
  already inside the words' 1/8-LSB step, so a word that leaves 32 at one level adds +-0.125 LSB
  to the transitions into and out of it. Each DNL after trim follows e_k less the mean plus the
  change of word over 8 within 0.03 LSB.
- A diagnostic copy with the mixer's 5 kOhm raised to 5 MOhm was meant to show whether the charge
  lost into the mixer made the readouts differ. Without that resistor the summing node has no DC
  path in trim mode, and its trim-mode readout was off by 12 LSB, so the run shows nothing about
  the mixer. Its normal-mode readout gave words 31 to 33 and 0.079 LSB after trim.

## Model linearity

The model_inl bench runs the real-number model on all 1024 codes for 200 mismatch draws of the
array at tt. The model's parameters come from the block runs at the corner (held-node charges with
the trim bits stepped, then k_step and bank_ratio from the compression run). Every MIM of the
extracted array is drawn on its own with the kit's sigma of 0.47% um over the square root of its
area widened by 0.15 um each way, which gives 0.083% for a unit, 0.235% for a C/8 square and 0.059%
for the two-unit bridge. Each charge of the model is its block-run figure moved by its drawn
capacitance, and an LSB or trim bit also by its side's bridge divider (the bridge against
everything on LSBN, the extracted wiring included). The model runs the trim sequence, the rule of
the production trim gives the words, and a second model run gives the table with the words loaded.
DNL and INL are taken against the line through codes 0 and 1023, so INL is the running sum of DNL.
That figure reads higher than INL against a best-fit line, which is printed beside it.

| Figure | Worst of 200 draws |
|---|---|
| DNL after trim (dnl_lsb) | 0.245 LSB |
| INL after trim (inl_lsb) | 0.198 LSB |
| INL before trim (inl_raw_lsb) | 0.497 LSB |
| INL after trim, best-fit line (inl_fit_lsb) | 0.134 LSB |
| Saturated words | none, words from 28 to 32 |

These figures are from the model, with the array extracted and the other blocks as schematics
(`signoff sim signoff/hebsplit.toml model_inl --corner tt`, 8.4 CPU minutes, nearly all of it in
the block runs). `make model-inl` gives the same figures and doc/model_inl.png.

- Without any draw the model already reads 0.36 LSB of INL before trim, most of it from the
  spread of the units' extracted wiring, and 0.09 LSB with every unit at their mean (scratch runs
  of the model on the same block-run parameters).
- The rule takes the mean transition error out of the words, so that error stays at every
  transition after trim. It is +0.097 LSB at tt, from the block run's MSB/LSB ratio together with
  the LSB side's ratio into the TIA (bank_ratio).

### Review case R5

The same sweep with LSBN's total capacitance offset, and with both bridges moved by three of their
own sigmas on top of their draws (`make model-inl-offsets`, 1029 CPU s on a loaded machine, on the
block run of the plate drivers and the alternating thermometer):

| Case | DNL after trim | INL after trim | INL before trim | Saturated words | Mean transition error |
|---|---|---|---|---|---|
| As drawn | 0.141 | 0.088 | 0.188 | 0 | +0.001 |
| LSBN -1% | 0.455 | 0.369 | 0.422 | 0 | -0.320 |
| LSBN -0.5% | 0.297 | 0.222 | 0.296 | 0 | -0.160 |
| LSBN +0.5% | 0.295 | 0.228 | 0.284 | 0 | +0.161 |
| LSBN +1% | 0.447 | 0.366 | 0.391 | 0 | +0.321 |
| Bridge +3 sigma | 0.191 | 0.123 | 0.221 | 0 | -0.052 |
| Bridge -3 sigma | 0.192 | 0.134 | 0.216 | 0 | +0.053 |

Figures are in LSB, from the model, worst of 200 draws. No word saturates in any case, and the
words stay between 31 and 33. The rule leaves the mean transition error in place, so an offset of
LSBN moves the DNL after trim by about 0.3 LSB per percent either way. The array as drawn now sits
at +0.001 LSB of mean error, where the run before the plate drivers and the new thermometer order
read +0.097 LSB and LSBN +1% missed at 0.547 LSB. Every case of the sweep now meets 0.5 LSB.

## The model's TIA

The model passes the replica's charge through the TIA by solving the summing node at the tone. Per
side, i + (v_out - v_x) Yf = v_x (Ymix + s Csum) with v_out = -A v_x and A = A0 / (1 + s A0 / wu),
so v_out / i = -1 / (Yf (1 + 1/A) + (Ymix + s Csum) / A). Yf = 1/Rf + s Cf. Every quantity comes from
the loop run at the corner (benches/loop.sp, which model_match runs itself), and Zmix from the
mixer section of the macro testbench.

- Attempt 1: Rf and Cf as the current into the network's held output end with its summing-node end
  driven, and wu as the unity-gain frequency. Against the transistors' own .ac of the TIA with the
  array (bench.tone_reference, the reference model_match used before) the model read -0.008,
  -0.21 and +0.018% in gain and 0.054, 0.043 and 0.064 deg in phase at tt, ss and ff (scratch runs
  of the loop deck and the reference, no mismatch, passives at nominal). Rf||Cf alone is 0.30 deg off.
- The summing nodes sit 7 mV below VCM at ss, where the Rf switch's on-resistance moves by 0.2%
  for it. The driven nodes now sit at the closed loop's own DC. Gain at ss: -0.11%.
- The Rf switch, a few mV off zero bias, is not reciprocal. Driven at its output end with the
  current read at the held summing-node end, the network reads 2526.7 Ohm at ss, and 2523.9 Ohm
  the other way round. The first is what the summing node sees. Gain then within 0.003%.
- The unity-gain frequency (252 MHz at ss) sits 15% above the dominant pole's gain-bandwidth,
  which |A| f at 1 MHz gives (216 MHz at the tone). The loop deck prints that as
  gbw_dominant_maxload_mhz and the model takes it as wu. With it the model's TIA is within 0.0013%
  in gain and 0.0002 deg in phase of the transistors' .ac at every corner (same scratch runs).
- The node's capacitance first came from a third amplifier in the loop deck with its summing
  nodes driven and its outputs held. At ss, -40 C with fast passives the deck's operating point
  then failed (gmin and source stepping, then the transient fallback), and the crossings
  configuration stopped in CI after 151 s. The node's admittance now comes from the array and
  the feedback networks driven alone, plus the input current of the amplifier copy that already
  measures the gain into Rf, with the external load put back for that run. Its inputs then swing
  against the amplifier's gain, as they do in the closed loop. The model stays within 0.003% and
  0.0002 deg of the transistors' .ac, and the loop deck runs at all six corners.

## Cancellation

- cancel_typ and cancel, attempt 1 (cancel bench in the CI run of the first cut): 41.5 dB at
  tt, 39.0 dB at ss and 43.0 dB at ff. The replica fell 0.83% short of the tone in gain at tt,
  with -0.09 deg of phase error, and the review traced 0.72% of that to the first stage's
  compression of large steps (Charge linearity).
- cancel_typ and cancel, attempt 2, with 3 ns plate edges, the degenerated pair and the model's
  compression and LSB-side ratio: 53.8 dB at tt, 69.5 dB at ss and 53.6 dB at ff (cancel bench,
  `signoff sim ... cancel --corner tt,ss,ff`, before the trim-mode switches went in). The same
  window 2 ns later reads within 0.01 dB. model_match gave 0.23%, 0.03% and 0.21% of gain
  error and under 0.01 deg of phase error, and 0.87, 1.28 and 0.71 deg with the delay d
  forced to 0. A first run with the new edges but the first amplifier already gave 57.0 dB at
  tt (its .ac reference was rerun by hand after the TIA level changed under the run).
- The design as it stands, with the fast plate legs and the trim-mode switches, in the
  clean-clone CI run: cancel 71.1 dB at tt, 60.6 dB at ss and 56.3 dB at ff, so cancel_typ,
  cancel and the stretch row cancel_50 are met on the schematic. model_match gave 0.04%, 0.10%
  and 0.16% of gain error and 0.017, 0.015 and 0.018 deg of phase error.

## Run time

- CI took 74 minutes on 8 cores against the 30-minute aim, set by nine transients of about 40
  CPU minutes. A profile of the cancel transient (ngspice's rusage, now written into every run's
  log) gave 93 accepted time points in an idle period and about 257 in an active one, most of
  them after the breakpoints of the 200 ps bench edges, the bridges' 100 ps ramps and the plate
  switching, where ngspice restarts at a tenth of the step and first order. Loading the 1800
  BSIM4 devices is about 71% of the time, at 3.4 to 4.4 Newton iterations a point, and each
  deck spends 45 to 55 s on expansion and parsing. The maximum step never limits.
- Settings tried on the block run and a short macro run, each against the current ones: gear
  with maxord 2 (33% more steps, LSB charges +11%, MSB/LSB ratio to -5.4%), trtol 2 for the
  XSPICE devices (15% fewer steps, charges moved up to 1.7%), trtol 0.5 (time step too small).
  None passed, so trap with trtol 1, KLU and bypass stay. A tighter reltol of 2e-5 moved the
  LSB bits' block-run charges by up to 0.8%, so the block run's LSB charges are good to about
  that; the compression run's fitted LSB-side ratio absorbs it for the model.
- ngspice's account of each run (rusage, added at the end of every deck) prints lines of the
  form name = value, and the settle bench took the network's Rf and Cf as the last two such
  lines of the log. It read the account instead and failed on every corner. The bench now
  prints and reads the two values by name.
- The warm-up was 16 periods. A window slid one period at a time over 147-period runs moved
  the tone bin by -95 dB of the tone when it started 3 periods after reset and by under -110 dB
  from 4 on, at tt for the cancel codes and at tt and ss for the replica alone. The warm-up is
  now 4 periods, which took 8% off the cancel and model_match transients.
- Open: under CI's load the long transients still take 31 CPU minutes (cancel, model_match at
  tt) and 41 to 42 (trim, each seed) against 20, and the clean-clone CI run took 61 minutes on
  8 cores. The compression run added to cancel and model_match costs about 7 of those minutes.
- With the array extracted, the clean-clone CI run at a3551e8 took 4167 s (69 minutes), with
  three other jobs of up to 2 cores each on the machine. At tt the runs took 1718 s (cancel),
  1642 s (model_match) and 2268 to 2311 s (trim, each seed) of CPU. signoff starts the benches in
  the order of their rows, so model_match, queued behind array, started 13 to 39 minutes into the
  hebsplit run, and its ff run alone held the last 15 minutes. Nine long transients on 8 cores
  cannot all start at once, so the wall time stays above an hour until each of them is shorter.
- The clean-clone CI run at bb4e0f6, which adds the logic bench, the flow (366 s on 2 threads)
  and model_inl (660 CPU s), took 4666 s (78 minutes), with the two 48-minute trim runs of
  `make -j2 trim-skew` on the machine for most of it. Under that load cancel took 2075 s,
  model_match 2031 s and trim 2769 to 2837 s of CPU at tt.
- The clean-clone CI run at f0fcb66 (the model's own TIA and the macro testbench) took 4284 s
  (71 minutes), with cancel at 1733 s, model_match at 1604 s and trim at 2287 to 2363 s at tt.
- With the routed launch delays the kit's plate buffers and clock buffer left the transients,
  whose drivers the routed delays already hold. The clean-clone CI run at 2fad7cf took 2476 s
  (41 minutes): cancel 1177 s, model_match 1124 s and trim 1714 to 1734 s at tt, the array's
  block run 125 s against 327 s.
- The landed CI run after the plate drivers took 6350 s (106 minutes). In the clean-clone run at
  0596096 the cancel transient spent 254 time points a period, 190 of them in the 3 ns after the
  rising clock edge, where the 84 lines launch. Each line's bridge starts its ramp at its own
  routed arrival, a few ps from its neighbours, so we suspected the bridges' breakpoints. With
  every arrival rounded to 10 ps and every bridge slew to 20 ps (scratch copy of the cancel
  bench's block run at tt, idle machine), the run took 4018 time points against 4191 and 188 CPU s
  against 196. The steps there are 1 to 10 ps long for most of the plates' transition, which is
  the truncation error of the switching devices at reltol 1e-4 and trtol 1, not the breakpoints.
  The rounding was not kept. Subcircuit and parameter expansion takes 94 s of every macro deck
  (idle machine). A profile puts 45% of it in string compares inside ngspice, which the decks
  cannot change.
