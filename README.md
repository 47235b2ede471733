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
 TRIM_MODE          trim words x31   (kit buffers)   VREFP 1.25 / VCM 0.9 / VREFN 0.55
                    RF_OFF, CF_RST --> [fbsw]
 cdac_array, per side: TOP <- 31 x C (MSB) ; TOP <- 2C bridge -> LSBN
                       LSBN <- 1,2,4,8,16 C (LSB bank) + 63 x C/8 (trim) + dummy ; lsbrst to VCM
```

The blocks, one a file: xschem leaves `ota`, `cmfb`, `refsw3`, `cdac_array`, `lsbrst` and `fbsw`
(the trim mode's switches around Rf and Cf) in xschem/, hand-written SPICE above them in spice/ (`tia`, `cdac`, `logic`, `hebsplit`), the logic
in rtl/hebsplit_ctrl.sv, the real-number model in model/hebsplit_model.sv. The datasheet is
doc/datasheet.md, the review of the plan doc/design_review.rst and the design notes
doc/design-notes.md.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's combined models, reltol 1e-4, and the named run. Rows of the specification that are not met
or not built yet stand in signoff/pending, which CI prints.

| Row (bench) | Limit | tt | ss | ff | Netlist | CPU per run at tt |
|---|---|---|---|---|---|---|
| dc_gain (loop) | >= 70 dB | 82.0 | 81.2 | 78.7 | schematic | 3.5 s |
| phase_margin (loop), worse of no load and 2 pF / 20 kOhm | >= 45 deg | 65.7 | 68.1 | 62.4 | schematic | (same run) |
| cmfb_pm (cmfb) | >= 45 deg | 75.9 | 76.2 | 80.6 | schematic | 2.8 s |
| startup (startup), ramp 10 ns / 10 us | <= 10 us | 0.22 / 0.001 | 0.21 / 0.0002 | 0.26 / 0.0008 | schematic | 12 s for both |
| settle (settle), 128-LSB step | <= 45 ns | 24.3 | 31.1 | 24.4 | schematic | 238 s |
| msb_lsb_ratio (array) | <= 1 % | 0.03 | 0.41 | -0.77 | schematic | 404 s |
| d, clock to charge centroid (array) | | 1.08 ns | 1.50 ns | 0.89 ns | schematic | (same run) |
| power (power) | <= 6 mW | 3.47 | | | schematic | 564 s |
| cancel_typ, cancel (cancel) | >= 46 dB tt, >= 40 dB | 41.5 (missed) | 39.0 (missed) | 43.0 | schematic | 2433 s |
| model_gain (model_match) | <= 0.3 % | 0.87 (missed) | 1.15 (missed) | 0.73 (missed) | schematic and model | 2374 s |
| model_phase (model_match) | <= 0.2 deg | 0.10 | 0.08 | 0.10 | schematic and model | (same run) |
| msb_dnl (trim), three mismatch seeds | <= 0.5 LSB | 4.2 after trim, 0.16 before (missed, all three seeds) | | | schematic | 2247 s |
| model_dnl, model_inl, model_inl_raw (model_inl) | | not built | | | model | |
| logic_bench, logic_reset, flow rows | | not built | | | | |

The loop, cmfb and startup figures come from `signoff sim signoff/hebsplit.toml BENCH --corner C`;
the others from the CI run of `signoff run signoff/hebsplit.toml` (its spec/values.csv). The CPU
time is that of the simulator and model runs of one bench at tt, as the command benches print it
(cpu_s). Every row is on the schematic because the array is not drawn yet, so no row is signed off
as the specification states it (array extracted).

## Running it

The project needs ngspice, xschem, Icarus Verilog, Python 3 with NumPy and pytest, the SKY130
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

| Command | What it does |
|---|---|
| `make build` | netlists the xschem leaves, compiles the cosimulated logic and the model |
| `make sim CORNER=tt` | runs the whole macro on transistors with model-compensated codes and prints the tone-bin cancellation (the cancel bench) |
| `make trim SEED=7` | runs the production trim and its recheck on mismatch instance 7 in one ngspice run, writing trim_seed7.hex |
| `make settle CORNER=ss` | simulates the settling of a 128-LSB step against the ideal response |
| `make test` | the CI run: `signoff run` on every configuration in signoff/, pytest, then the pending list |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.
