# Hebsplit

Hebsplit is a hard macro on SKY130 that cancels transmitter leakage in a frequency-division-duplex
receiver. It pushes a 10-bit charge replica of the leakage into the virtual ground of the baseband
transimpedance amplifier (TIA), where the mixer's tone current and the replica meet as two currents
and cancel at the tone's own bin. The codes are pre-compensated by a real-number model whose
parameters come from short block runs at the die's corner, and a 6-bit trim DAC corrects each
thermometer level with a word found by the production trim.

```
 mixer          +--[fbsw]-- Rf 2.5 k (res_high_po) || Cf 1.2 p (MIM), Cf reset in [fbsw] --+
 I_tone || Zmix --> INP/INN (virtual ground)                                               v
                +--[ota: degenerated folded cascode + CS, Miller, Rz, constant-gm bias]--> OUTP/OUTN --[cmfb]
 CLK, CODE[9:0] --> [hebsplit_ctrl] --UP/DN x42--> [refsw3 x42 per side] --> bottom plates
 TRIM_MODE          trim words x31   (own drivers)   VREFP 1.25 / VCM 0.9 / VREFN 0.55
                    RF_OFF, CF_RST --> [fbsw]
 cdac_array, per side: TOP <- 31 x C (MSB) ; TOP <- 2C bridge -> LSBN
                       LSBN <- 1,2,4,8,16 C (LSB bank) + 63 x C/8 (trim) + dummy ; lsbrst to VCM
```

The blocks, one a file: xschem leaves `ota`, `cmfb`, `refsw3`, `cdac_array`, `lsbrst` and `fbsw`
(the trim mode's switches around Rf and Cf) in xschem/, hand-written SPICE above them in spice/ (`tia`, `cdac`, `logic`, `hebsplit`, and
`plate_drivers`, the routed controller's NAND and inverter of each plate line as transistors), the
capacitor array's layout script in layout/ (its picture is doc/cdac_array_layout.png, written by
layout/plot_layout.py through `make layout`), the logic
in rtl/hebsplit_ctrl.sv, the real-number model in model/hebsplit_model.sv. The whole macro runs in
one plain ngspice testbench, benches/macro.sp (supplies, references through 20 Ohm, clock, mixer,
load and the macro), beside which each command bench writes only its corner's cells, its code and
trim sources and its analysis. The model takes its charges from the block runs and its TIA from the
loop run at the same corner (A0, the dominant pole's gain-bandwidth, Rf, Cf and the summing node's
capacitance), and solves the summing node at the tone. The datasheet is
doc/datasheet.md, the review of the plan doc/design_review.rst and the design notes
doc/design-notes.md.

## Results

Every figure below is from transistors, with the capacitor array extracted from its layout
(capacitance only) and the other blocks on the schematic, simulated in ngspice with the kit's
combined models and reltol 1e-4, in the clean-clone run of `bash .ci/run` at commit 0596096
(its spec/values.csv and each bench's log, read while it ran). The model rows come from the
real-number model and the logic rows from Icarus and the stock OpenROAD flow. Rows of the
specification that are not met or not built yet stand in signoff/pending, which CI prints.

That run did not pass. Its three trim seeds were stopped by signoff at the bench's 75 minutes, so
msb_dnl has no figure from it, and it held the compression over 16 to 512 LSB, which was taken out
again afterwards for CI's time, and LSBN's new reset, taken out again because it took step_model
at tt past 0.1% (0.1005% in a fresh clone of 59dc6c7): the figures below were made with both, and the committed macro fits (1 - k n^2) on 16 to 128 LSB. The linearity runs
and model_match at ff had not finished when this was written. The last green CI run is at 2fad7cf,
before the plate drivers (cancel 63.8 / 58.6 / 59.3 dB, msb_dnl 0.105, 0.130 and 0.075 LSB on the
three seeds).

| Row (bench) | Limit | tt | ss | ff | CPU per run at tt |
|---|---|---|---|---|---|
| dc_gain (loop) | >= 70 dB | 79.5 | 77.5 | 79.0 | under 5 s |
| phase_margin (loop), worse of no load and 2 pF / 20 kOhm | >= 45 deg | 61.8 | 65.9 | 57.4 | (same run) |
| cmfb_pm (cmfb) | >= 45 deg | 57.7 | 60.2 | 55.4 | under 5 s |
| startup (startup), ramp 10 ns / 10 us | <= 10 us | 0.25 / 0.0008 | 0.25 / 0.0006 | 0.25 / 0.0013 | under 15 s |
| settle (settle), 128-LSB step | <= 45 ns | 33.2 | 43.2 | 26.7 | 276 s |
| msb_lsb_ratio (array) | <= 1 % | +0.23 | +0.20 | +0.37 | 398 s |
| d, clock to charge centroid (array), through the plate drivers | | 1.59 ns | 3.06 ns | 1.10 ns | (same run) |
| plate_launch_spread (drivers), 84 lines at 50% | <= 0.1 ns | 0.035 | **0.138** | 0.039 | 191 s |
| power (power), with the plate drivers | <= 6 mW | 3.97 | | | 674 s |
| cancel_typ, cancel, cancel_50 (cancel) | >= 46 dB tt, >= 40 dB, 50 dB stretch | 62.8 | 57.2 | 58.3 | 3231 s |
| model_gain (model_match), the model's own TIA | <= 0.3 % | 0.099 | 0.127 | not finished | 3082 s |
| model_phase (model_match) | <= 0.2 deg | 0.017 | 0.020 | not finished | (same run) |
| msb_dnl (trim), three mismatch seeds at tt | <= 0.5 LSB | none: stopped at 75 minutes | | | over 4500 s |
| charge_loss_typ, charge_loss (linearity), 128 against 16 LSB | <= 0.25 % tt, <= 0.5 % | not finished | | | |
| step_model (linearity), model against transistors, 16 to 128 LSB | <= 0.1 % | not finished | | | (same run) |
| switch_match (refsw3), R_on x C spread, S = 1 to 16 | <= 10 % | 0.001 | 3.97 | 1.09 | under 5 s |
| model_dnl, model_inl, model_inl_raw (model_inl), 200 draws at tt | <= 0.5, 1, 1 LSB | 0.199, 0.140, 0.221 | | | 1049 s |
| logic_bench, logic_reset (logic) | 0, 0 | 0, 0 | | | 3 s |
| flow_violations, flow_setup, flow_hold (flow), slow and fast with 5% derate | 0, >= 0, >= 0 ns | 0, 0.191, 0.118 | | | 938 s |

charge_loss_typ, charge_loss, step_model, switch_match and plate_launch_spread are rows of the project's own (the plan's budgets), not the specification's.
The cancel bench's tone is 3.59, 4.11 and 3.11 uA per side at tt, ss and ff (781.25 kHz, 5 cycles in
128 periods, codes at 20 MS/s within 10 to 1013), and it also prints the depth on a window 2 ns
later (62.79, 57.16 and 58.36 dB), the other bins up to 10 MHz together (-44.5, -44.4 and
-44.0 dBc, the largest single bin -54.2, -54.1 and -52.5 dBc) and the replica's images at
20 MHz less and plus the tone (+0.28 and -0.18 dBc at tt, within 0.5 dB of the tone at every
corner). The array bench prints the INL that the units' wiring alone gives the thermometer
(wiring_inl_lsb, 0.061, 0.053 and 0.071 LSB). The CPU time is that of the simulator and model runs
of one bench at tt under CI's load, as the command benches print it (cpu_s).

The array alone (signoff/cdac_array.toml: KLayout and Magic DRC, LVS against the xschem netlist,
extraction) holds one MSB unit to 32 LSBs within 0.25% at every corner: -0.11, -0.10 and -0.00%
at tt, ss and ff (P side; N side +0.05, +0.03 and +0.18%). Its layout is
doc/cdac_array_layout.png. In that run the LSBN reset's wider gates and bleed, since taken out,
added about 8 fF to LSBN, and the array bench's ratio read +0.20 to +0.37%.

The crossings configuration (signoff/crossings.toml) holds the amplifier, the switches and LSBN's
reset at the corners that the specification's ranges allow beside the locked ones, at the
specification's limits and the project's own, from the same CI run:

| Row | Limit | ss, 1.62 V, -40 C, fast passives | ff, 1.62 V, 85 C, fast passives | ff, 1.62 V, 85 C, slow passives |
|---|---|---|---|---|
| cross_dc_gain | >= 70 dB | 78.2 | 72.6 | 76.3 |
| cross_phase_margin | >= 45 deg | 57.9 | 55.8 | 64.6 |
| cross_cmfb_pm | >= 45 deg | 51.6 | 56.0 | 63.3 |
| cross_startup, ramp 10 ns | <= 10 us | 0.22 | 0.26 | 0.30 |
| cross_settle | <= 45 ns | 27.4 | 27.3 | 43.0 |
| cross_out_cm | within 30 mV | -21.3 | -24.9 | -0.5 |
| cross_switch_match | <= 10 % | 3.97 | 2.06 | 2.06 |

That run also held LSBN's new reset and its rows, which were taken out again afterwards (design
notes, LSBN reset): its drift read 0.005, 1.668 and 1.201 mV per 100 us there, missing at 1.62 V.

## Running it

The project needs ngspice, xschem, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in $FLOW_HOME, KLayout, Python 3 with NumPy and pytest (matplotlib and
KLayout's Python module for the pictures), the SKY130 kit under $PDK_ROOT, and `signoff`, the
project's sign-off command. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine `make sim CORNER=tt` runs the main job and `make test` the tests. Each checks
first that its tools, the kit under PDK_ROOT and (for `make test`) FLOW_HOME are there and names
what is missing, and installs the Python packages it needs (NumPy, pytest, matplotlib for the
pictures) only where they do not import. The long targets print a line as each ngspice run starts
and ends, with its CPU time, and the figures as the bench prints them. Signoff keeps a bench's
output in its log until the run ends, so `make sim` and `make settle` follow that log.

| Command | What it does |
|---|---|
| `make build` | netlists the xschem leaves, compiles the cosimulated logic and the model, draws the capacitor array and extracts it |
| `make layout` | draws the capacitor array (layout/cdac_array.tcl in Magic, with Magic's DRC), runs LVS against the xschem netlist and extraction of capacitance (`signoff extract`), and redraws doc/cdac_array_layout.png; under a minute |
| `make sim CORNER=tt` | runs the whole macro on transistors with model-compensated codes and prints the tone-bin cancellation (the cancel bench): the block run, the compression run, the replica's transient and the tone's .ac reference; 38 CPU minutes at tt at 487750c, before the plate drivers (2262 s, a loaded machine) and 54 with them and the wider compression (3231 s in the CI run above) |
| `make trim SEED=7` | runs the production trim in trim mode and its recheck on mismatch instance 7 in one ngspice run, writing trim_seed7.hex; 77 CPU minutes with the plate drivers on a loaded machine (4601 s, 59 without them), and over 75 minutes of wall time a seed with every core busy |
| `make settle CORNER=ss` | simulates the settling of a 128-LSB step on the extracted array against the ideal response; about 4 CPU minutes |
| `make -j2 trim-skew` | the trim's own checks: the array without mismatch (trim_nominal.hex, also `make trim-nominal`) and the same with 100 ps on the LSB bank's drivers, patched into a copy, then the largest change of a word; about 60 CPU minutes each on a loaded machine |
| `make model-inl` | the model's DNL and INL over 200 mismatch draws at tt, and doc/model_inl.png; about 10 CPU minutes before the wider compression (305 s in the CI run at 2fad7cf). `make model-inl-offsets` runs the same with LSBN's total and the bridge offset |
| `make plots` | the datasheet's curves: the loop bench at tt, ss and ff and the settle and cancel benches at tt into build/plots, then `make model-inl` and `make layout`, and benches/plots.py draws doc/loop_gain.png, doc/settle_step.png and doc/cancel_spectrum.png; about 40 CPU minutes before the plate drivers, most of them the cancel run, and `make -j2 plots` runs the cancel run beside the others |
| `make logic` | the controller's self-checking testbench and reset test in Icarus; seconds |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, slow and fast corners, and rewrites flow/launch_delays.txt and flow/plate_drivers.txt, the launch delays, driver inputs and line wires that the transients read; about 5 minutes |
| `make test` | the CI run: pytest, then `signoff run` on every configuration in signoff/ (the array's and the crossings' beside the macro's), then the pending list; 41 minutes on 8 cores at 2fad7cf; the run at 0596096 had not finished its hebsplit configuration after 90 minutes on this machine, and failed on the trim's time-out |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.
