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
combined models and reltol 1e-4, in the clean-clone run of `bash .ci/run` at commit ba00669 (each
bench's log, read as it ran). The model rows come from the real-number model and the logic rows
from Icarus and the stock OpenROAD flow. Rows of the specification that are not met or not built
yet stand in signoff/pending, which CI prints.

That run failed on one row of the project's own: step_model read 0.2175% at ff against 0.1%. The
row has stood in signoff/pending since (design notes, Charge linearity), so the same run with the
row listed ends SIGNOFF OPEN. Every other row of the macro's configuration was met, and the
array's and the crossings' configurations ended SIGNOFF PASS. The run took 6720 s (112 minutes)
on 8 cores, of which the macro's rows took 6067 s and its three planted faults 622 s, with two
other ngspice runs on the machine for part of it.

| Row (bench) | Limit | tt | ss | ff | CPU per run at tt |
|---|---|---|---|---|---|
| dc_gain (loop) | >= 70 dB | 79.5 | 77.5 | 79.0 | under 5 s |
| phase_margin (loop), worse of no load and 2 pF / 20 kOhm | >= 45 deg | 61.8 | 65.9 | 57.4 | (same run) |
| cmfb_pm (cmfb) | >= 45 deg | 57.7 | 60.2 | 55.4 | under 5 s |
| startup (startup), ramp 10 ns / 10 us | <= 10 us | 0.25 / 0.0008 | 0.25 / 0.0006 | 0.25 / 0.0013 | under 15 s |
| settle (settle), 128-LSB step | <= 45 ns | 33.6 | 43.2 | 25.5 | 242 s |
| msb_lsb_ratio (array) | <= 1 % | +0.03 | +0.02 | +0.15 | 308 s |
| d, clock to charge centroid (array), through the plate drivers | | 1.59 ns | 3.05 ns | 1.12 ns | (same run) |
| plate_launch_spread (drivers), 84 lines at 50% | <= 0.1 ns | 0.035 | 0.092 | 0.055 | 160 s |
| power (power), with the plate drivers | <= 6 mW | 3.97 | | | 616 s |
| cancel_typ, cancel, cancel_50 (cancel) | >= 46 dB tt, >= 40 dB, 50 dB stretch | 61.7 | 57.4 | 62.0 | 2498 s |
| model_gain (model_match), the model's own TIA | <= 0.3 % | 0.082 | 0.117 | 0.083 | 2435 s |
| model_phase (model_match) | <= 0.2 deg | 0.015 | 0.019 | 0.014 | (same run) |
| msb_dnl (trim), three mismatch seeds at tt, normal mode after trim | <= 0.5 LSB | 0.106, 0.133, 0.089 | | | 3309 to 3343 s |
| charge_loss_typ, charge_loss (linearity), 128 against 16 LSB | <= 0.25 % tt, <= 0.5 % | 0.17 | 0.18 | 0.32 | 534 s |
| step_model (linearity), model against transistors, 16 to 128 LSB | <= 0.1 % | 0.026 | 0.006 | **0.2175** | (same run) |
| switch_match (refsw3), R_on x C spread, S = 1 to 16 | <= 10 % | 0.001 | 3.97 | 1.09 | under 5 s |
| model_dnl, model_inl, model_inl_raw (model_inl), 200 draws at tt | <= 0.5, 1, 1 LSB | 0.154, 0.098, 0.194 | | | 684 s |
| logic_bench, logic_reset (logic) | 0, 0 | 0, 0 | | | 3 s |
| flow_violations, flow_setup, flow_hold (flow), slow and fast with 5% derate | 0, >= 0, >= 0 ns | 0, 0.189, 0.122 | | | 671 s |

charge_loss_typ, charge_loss, step_model, switch_match and plate_launch_spread are rows of the
project's own (the plan's budgets), not the specification's. The trim bench reads the three seeds
in normal mode with the trim-mode words loaded: words 31 to 32, 32 to 33 and 31 to 33, the
normal-mode readout's words within one code of them, DNL before trim 0.089, 0.137 and 0.125 LSB,
INL over the sequence 0.106, 0.238 and 0.126 LSB before trim and 0.124, 0.136 and 0.228 after.
The cancel bench's tone is 3.59, 4.11 and 3.11 uA per side at tt, ss and ff (781.25 kHz, 5 cycles
in 128 periods, codes at 20 MS/s within 10 to 1013), and it also prints the depth on a window 2 ns
later (61.72, 57.44 and 62.01 dB), the other bins up to 10 MHz together (-43.6, -44.4 and
-44.1 dBc, the largest single bin -52.2, -54.1 and -53.6 dBc) and the replica's images at 20 MHz
less and plus the tone (+0.29 and -0.20 dBc at tt, within 0.5 dB of the tone at every corner).
The array bench prints the INL that the units' wiring alone gives the thermometer
(wiring_inl_lsb, 0.061, 0.053 and 0.071 LSB). The CPU time is that of the simulator and model runs
of one bench at tt under CI's load, as the command benches print it (cpu_s).

The array alone (signoff/cdac_array.toml: KLayout and Magic DRC, LVS against the xschem netlist,
extraction) holds one MSB unit to 32 LSBs within 0.25% at every corner: -0.11, -0.10 and -0.00%
at tt, ss and ff (P side; N side +0.05, +0.03 and +0.18%). Its layout is
doc/cdac_array_layout.png.

The crossings configuration (signoff/crossings.toml) holds the amplifier, the switches and the
settling at the corners that the specification's ranges allow beside the locked ones, at the
specification's limits and the project's own, from the same CI run:

| Row | Limit | ss, 1.62 V, -40 C, fast passives | ff, 1.62 V, 85 C, fast passives | ff, 1.62 V, 85 C, slow passives |
|---|---|---|---|---|
| cross_dc_gain | >= 70 dB | 78.2 | 72.6 | 76.3 |
| cross_phase_margin | >= 45 deg | 57.9 | 55.8 | 64.6 |
| cross_cmfb_pm | >= 45 deg | 51.6 | 56.0 | 63.3 |
| cross_startup, ramp 10 ns | <= 10 us | 0.22 | 0.26 | 0.30 |
| cross_settle | <= 45 ns | 27.3 | 26.9 | 43.2 |
| cross_out_cm | within 30 mV | -21.3 | -24.9 | -0.5 |
| cross_switch_match | <= 10 % | 3.97 | 2.06 | 2.06 |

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
| `make sim CORNER=tt` | runs the whole macro on transistors with model-compensated codes and prints the tone-bin cancellation (the cancel bench): the block run, the compression run, the replica's transient and the tone's .ac reference; 42 CPU minutes at tt with the plate drivers (2498 s in the CI run at ba00669) |
| `make trim SEED=7` | runs the production trim on mismatch instance 7 in one ngspice run: the sequence in normal mode, in trim mode, and in normal mode again with the trim-mode words loaded, writing trim_seed7.hex; 55 to 56 CPU minutes a seed (3309 to 3343 s in the CI run at ba00669) |
| `make settle CORNER=ss` | simulates the settling of a 128-LSB step on the extracted array against the ideal response; about 4 CPU minutes |
| `make -j2 trim-skew` | the trim's own checks: the array without mismatch (trim_nominal.hex, also `make trim-nominal`) and the same with 100 ps on the LSB bank's drivers, patched into a copy, then the largest change of a word; 61 and 64 CPU minutes on a loaded machine |
| `make model-inl` | the model's DNL and INL over 200 mismatch draws at tt, and doc/model_inl.png; about 10 CPU minutes before the wider compression (305 s in the CI run at 2fad7cf). `make model-inl-offsets` runs the same with LSBN's total and the bridge offset |
| `make plots` | the datasheet's curves: the loop bench at tt, ss and ff and the settle and cancel benches at tt into build/plots, then `make model-inl` and `make layout`, and benches/plots.py draws doc/loop_gain.png, doc/settle_step.png and doc/cancel_spectrum.png; about 40 CPU minutes before the plate drivers, most of them the cancel run, and `make -j2 plots` runs the cancel run beside the others |
| `make logic` | the controller's self-checking testbench and reset test in Icarus; seconds |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, slow and fast corners, and rewrites flow/launch_delays.txt and flow/plate_drivers.txt, the launch delays, driver inputs and line wires that the transients read; about 5 minutes |
| `make test` | the CI run: pytest, then `signoff run` on every configuration in signoff/ (the array's and the crossings' beside the macro's), then the pending list; 112 minutes on 8 cores at ba00669, against 41 minutes at 2fad7cf before the plate drivers on a faster machine |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.
