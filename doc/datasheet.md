# Hebsplit datasheet

Hebsplit cancels transmitter leakage at the boundary between the mixer and the baseband of an FDD
receiver. A 10-bit split-capacitor array of MIM units pushes a charge replica of the leakage into
the virtual ground of the baseband TIA, so the leakage current and the replica meet as two currents
and cancel before the TIA's output. The codes come from the real-number model at the die's corner.
A 6-bit trim DAC on the LSB-side node corrects each thermometer level with a word found by the
production trim.

All figures are from transistors at the corner named, with the capacitor array extracted from its
layout (capacitance only) and the other blocks on the schematic, from the runs listed in the README.

## Results

From the clean-clone CI run at commit ba00669, on transistors with the capacitor array extracted
and the other blocks on the schematic, except the model rows (the real-number model over 200
mismatch draws at tt) and the logic rows (Icarus and the stock OpenROAD flow). The plate drivers
run on transistors. The DNL after trim is read in normal mode with the trim-mode words loaded.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Tone-bin cancellation | >= 46 dB at tt, >= 40 dB | 61.7 dB | 57.4 dB | 62.0 dB |
| Settling of a 128-LSB step to 0.1% | <= 45 ns | 33.6 ns | 43.2 ns | 25.5 ns |
| Worst MSB-transition DNL after trim, three seeds at tt | <= 0.5 LSB | 0.133 LSB | | |
| One MSB unit against 32 LSBs | <= 1% | +0.03% | +0.02% | +0.15% |
| Model against transistors, gain and phase at the tone | <= 0.3%, <= 0.2 deg | 0.08%, 0.015 deg | 0.12%, 0.019 deg | 0.08%, 0.014 deg |
| Model DNL and INL after trim, INL before trim | <= 0.5, 1, 1 LSB | 0.154, 0.098, 0.194 LSB | | |
| Amplifier DC gain and phase margin | >= 70 dB, >= 45 deg | 79.5 dB, 61.8 deg | 77.5 dB, 65.9 deg | 79.0 dB, 57.4 deg |
| Common-mode loop phase margin | >= 45 deg | 57.7 deg | 60.2 deg | 55.4 deg |
| Start-up after a 10 ns supply ramp | <= 10 us | 0.25 us | 0.25 us | 0.25 us |
| Supply power | <= 6 mW | 3.97 mW | | |
| Clock edge to charge, d | | 1.59 ns | 3.05 ns | 1.12 ns |

## Curves

The pictures are drawn by `make plots` from the benches' own run folders in build/plots and
build/model_inl: benches/plots.py draws the first three, benches/plot_model_inl.py the model's
DNL and INL, and layout/plot_layout.py the layout from its GDS. Every simulation behind them ran
at commit a315ec1 on transistors, with the capacitor array extracted from its layout (capacitance
only) and the other blocks on the schematic, except the DNL and INL, which come from the model.
Each run gave its rows of the results of that time again (cancellation 63.849 dB and settling
33.389 ns at tt). The pictures were not redrawn after the plate drivers, and the
thermometer's new order went in, so their figures are those of
a315ec1, not of the results above. The model's INL before trim, in particular, fell from the
0.461 LSB drawn to the figure in the results.

![Loop gain and phase of the TIA at tt, ss and ff](loop_gain.png)

Loop gain and phase of the TIA with 2 pF and 20 kOhm on each output, the loop bench's pass with
the external load (`signoff sim signoff/hebsplit.toml loop --corner tt`, then ss and ff). The
phase is moved by whole turns to lie within half a turn of 0 at 1 kHz, as the bench does before
it takes the phase margin. A dot marks each unity-gain crossing (68, 54 and 87 MHz at tt, ss and
ff), where the phase margin of the results is read. Without the load the margin is 6.5 to 7.7 deg
larger, so the results give the loaded pass.

![128-LSB step at tt against its ideal response](settle_step.png)

Differential output for the step from code 512 to 640 at tt, against the ideal response of Rf and
Cf to the current that the same codes push into summing nodes held at VCM (settle bench,
`signoff sim signoff/hebsplit.toml settle --corner tt`). The lower panel gives the difference as
a fraction of the ideal response's peak (265.8 mV), with the 0.1% band. The dashed line marks
the settling time of the results, from which the output stays inside the band.

![Output spectrum at tt with the replica, against the tone alone](cancel_spectrum.png)

Spectrum of the differential output with the tone and the model-compensated replica at tt, over
the cancel bench's own window of 128 clock periods (6.4 us, bins of 156.25 kHz), each bin
integrated exactly as the bench integrates its tone bin (`signoff sim signoff/hebsplit.toml cancel
--corner tt`), up to 50 MHz. The tone alone is not simulated as a transient. The bench takes it
from an .ac run at 781.25 kHz of the TIA, the array with its code held and the mixer load, so it
is drawn as a single line at the tone's bin, and every bin is given against it. The replica's images at 20 and 40 MHz, plus and minus the tone, stand
within about 1 dB of the tone alone, because every code step reaches the output as a pulse within
its clock period (see the step above). The codes' rounding, made good in the next period, gives
a floor that rises with frequency.

![Model DNL and INL over 200 draws, before and after trim](model_inl.png)

DNL and INL of the real-number model at every code, the envelope over 200 mismatch draws of the
array at tt, before and after trim (`make model-inl`). The model's parameters come from its block
runs at tt, on transistors with the array extracted.

The layout of the capacitor array is pictured under Layout of the capacitor array below.

## Ports

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| CLK | in | digital, VDD | 20 MHz code clock; CODE is registered on the rising edge |
| RST_N | in | digital, VDD | asynchronous reset, active low; parks the array |
| PARK | in | digital, VDD | parks the array on the next rising edge while high |
| CODE[9:0] | in | digital, VDD | offset-binary code, 32 x level + lsb |
| TRIM_WE, TRIM_ADDR[4:0], TRIM_DATA[5:0] | in | digital, VDD | trim-word write port, one word a clock; address k holds level k (1 to 31), address 0 is ignored |
| TRIM_MODE | in | digital, VDD | trim mode, registered on the rising edge: Rf switched out, Cf reset while CLK is low |
| INP, INN | inout | analog | TIA summing nodes, the mixer's differential output current; the mixer must carry no DC current into them |
| OUTP, OUTN | out | analog | TIA outputs; current into INP lowers OUTP |
| VREFP, VCM, VREFN | in | analog | references 1.25 V, 0.9 V and 0.55 V |
| VPWR, VSS | supply | | VPWR from 1.62 to 1.98 V |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Mixer source impedance per side, to VCM | | 5 k \|\| 0.5 p | | Ohm, F |
| Load per output, to ground | | | 2 | pF |
| Load per output, to VCM | 20 | | | kOhm |
| Reference source resistance | | | 20 | Ohm |

## Normal operation

A code is registered on every rising clock edge. Level k of the five MSBs puts MSB units 0 to k-1
of the P side on VREFP and the rest on VREFN (the N side is the mirror image), and the five LSBs
do the same for the LSB bank. The trim DAC gets word[k] at level k and 32 at level 0. Every plate
launches from one register stage, and the charge reaches the summing node a delay d later.

One LSB is C/32 x 0.7 V, about 1.4 fC per side. The replica's charge follows the die's MIM
capacitance and the tone does not, so the codes must be scaled to the die's own capacitance. The
production trim doesn't set that scale, and a relative scale error e leaves about e of the tone.
The TIA's Rf x Cf is 3 ns at tt, so each code step settles well within one clock period. The first
stage compresses a large step slightly (about 0.1% at 128 LSB), and the model carries that as
(1 - k n^2) with k measured at the corner. Every plate line leaves the controller through its own
NAND and inverter, and the model takes one d for every plate. The lines cross 50% within 0.035,
0.092 and 0.055 ns of each other at tt, ss and ff (drivers bench).

## Park and reset

RST_N low or PARK high puts every plate on VCM and closes the LSBN reset switches. After RST_N
rises, the codes take effect from the third rising edge. A permanent high-resistance bleed holds
LSBN near VCM in continuous reception.

## Production trim

The trim runs on the tester with the macro in its application circuit and no mixer signal. It
uses the trim mode, in which the switch in series with Rf (at its summing-node end) is open and a
switch across Cf resets it while CLK is low. Each code step's charge is then held on Cf from the
rising edge on, and the reference bounce of the step has died out long before the sample.

1. Hold every trim word at 32 (the reset value), apply code 31 and raise TRIM_MODE.
2. Keep code 31 for three periods in trim mode. The first is discarded. The second and third are
   the null steps, two rising edges at which the code does not change.
3. Apply the codes 32, 63, 64, 95, 96 and so on up to 991, 992, one a clock period, so the
   sequence 31, 32, 63, 64 ... 991, 992 makes 61 steps. Every step starts from a reset Cf.
4. Sample the differential output 20 ns after each rising edge, less the output 1 ns before that
   edge (while Cf is still in reset). Take off the mean of the two null steps, which carry the
   reset switch's charge and the offset.
5. The 30 steps 32 to 63, 64 to 95 ... 960 to 991 are the LSB bank's 31 LSB. Their mean over 31
   is the mean LSB. The 31 steps 31 to 32, 63 to 64 ... 991 to 992 are the MSB transitions.
   Divide each by the mean LSB and subtract 1 to get e_k, the error of transition k in LSB.
6. Take out the mean of the e_k, and accumulate: word[k] = 32 - round(8 x the sum over i <= k of
   (e_i - mean)), saturating at 0 and 63.
7. Write the 31 words through the trim port (TRIM_ADDR k for level k).
8. Check in normal mode (TRIM_MODE low) with the words applied: two periods at code 31, then the
   same sequence. Integrate the differential output over each period and take off the mean of
   the two null periods. Here the LSB is the mean over the whole sequence, the sum of all 61
   steps over the 961 codes from 31 to 992, so each MSB transition reads against the same LSB
   as in normal operation. The worst |DNL| of the 31 transitions is the figure held to 0.5 LSB.

Each transition is sampled once per pass, and no passes are averaged. Cf's reset leaves about
0.036 LSB rms of kT/C noise in each sample, which a tester can average away by repeating the
sequence. ngspice's devices are silent in transient, so the bench sees none of it.

The trim bench (`make trim`, and the trim bench that signoff runs) runs the sequence three times in
one ngspice run: in normal mode with every word at 32, then in trim mode as in steps 1 to 5, and,
after the words are loaded, in normal mode as in step 8. Both first passes give words by step 6,
and the trim-mode words are loaded, as in production. With their mean taken out, the two
readouts' transition errors agree within 0.035 LSB, and without mismatch both sets of words are
31 and 32. The bench prints the largest change between the two sets (readout_word_change), INL
over the sequence before and after trim and the raw DNL of both readouts. ngspice is stopped
while the words are worked out in Python, and a Verilog shell around the same controller
(benches/trim_loader.sv) reads them from a file and drives the controller's own write port with
them, one word a period. The macro's trim pins stay idle.

`make trim SEED=7` runs this procedure on mismatch instance 7 in one ngspice run and writes the
31 words to trim_seed7.hex, one hexadecimal word a line, level 1 first.

## Layout of the capacitor array

![Capacitor array layout](cdac_array_layout.png)

The array (both sides, 456 cap_mim_m3_1 cells of which 168 are dummies, 32780 um^2, signoff run
signoff/cdac_array.toml) is drawn by layout/cdac_array.tcl and pictured from its GDS by
layout/plot_layout.py (`make layout`, also run by `make plots`): met1 buses and met2
bottom-plate tracks on the left, met4 top-plate straps out to the met5 spines on the right. The
MSB side's rows sit at the top and the bottom, a row of dummies on VSS inside them, then the LSB
side's rows, and in the middle the C/8 trim squares around the dummy's two sized cells. Every dummy is on VSS, and a tap under the left
column ties the substrate to VSS. The thermometer takes the MSB units in groups of four
common-centroid slots, alternating between the inner and the outer rows from level to level, so
the rows' difference in wiring (about 170 aF a unit) stays a per-unit error: the wiring alone
gives 0.061 LSB of INL (array bench, wiring_inl_lsb), where filling from the centre out gave 0.317. One MSB unit equals 32 LSBs of the array alone within
-0.11 / -0.10 / -0.00% (P) and +0.05 / +0.03 / +0.18% (N) at tt / ss / ff.
