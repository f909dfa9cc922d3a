# amebrx

amebrx is a burst-mode optical receiver lane, a hard macro for IHP SG13G2. It takes the current of a DC-coupled photodiode and gives CMOS bits at 250 Mb/s. It sleeps between bursts, and after a wake-up it is deciding bits within 1 us. One instance serves one fibre lane of a parallel optical-link chip.

A pseudo-differential shunt-feedback TIA, whose reference comes from an identical dummy cell, feeds a level shifter, a three-stage limiting amplifier whose rsil loads follow R_F, so that its stages widen with the TIA, and a continuous-time slicer. Offsets are removed twice. At wake-up a 5-bit trim DAC at both TIA summing nodes is set by a successive-approximation search with the light off. During the burst, peak detectors on the limiter outputs drive a transconductor A_f that moves the level shifter until both output peaks are equal. A series resistor R_pk sets the detector pole so that this loop never rings. The detectors are reset to the limiter outputs' own common mode plus a small margin, and A_f sinks its current at a tap near the top of the level shifter, so it stays saturated at the highest held peak. A SystemVerilog sequencer at 62.5 MHz runs the wake-up.

```
  photodiode                                                               pk_rst
  (testbench) -- pd --[ TIA   ]--tia_out--[ level   ]--ls_p--[ limiter  ]--lim_outp--+--[ slicer ]-- dout
                     | [ dummy ]--tia_ref--[ shifter ]--ls_n--[ 3 stages ]--lim_outn--+
     trim DAC -------+-- both summing nodes      ^                                   |
       ^ code[4:0]                               +--- A_f <--- peak detectors <------+
       |                                                       (R_pk, C_pk)
  [ sequencer, 62.5 MHz ] <-- dout through a two-flop synchroniser
    in: en, rst_n, trim_force, trim_in[4:0]    out: acquire, ready, trim[4:0]
    to the analog blocks: pdn and pk_rst through level shifters onto vdda, code[4:0] through kit buffers
  [ bias ] feeds every analog block and is off in power-down
```

pdn and pk_rst cross from vddd to vdda inside the macro, so the two supplies may sit anywhere in their range independently, and dout is driven from vddd. The bias core can serve several lanes: each further lane takes an `amebrx_bias_lane` on the core's mirror gates, whose outputs are switched off while that lane sleeps, so a sleeping lane draws nothing from a core that other lanes keep running.

## Views

| View | Where | Made or checked by |
|---|---|---|
| SPICE | ip/, one subcircuit a block, joined by ip/amebrx.spice | every transistor testbench at every corner |
| Layout | layout/amebrx_tia.py, the TIA pair | `make layout`, DRC, LVS and extraction in signoff/amebrx_tia.toml |
| Model | model/amebrx.sv, real-number SystemVerilog for Icarus and Verilator | the `model` testbench, against the transistors at every corner |
| Flow | flow/, the sequencer on sg13g2_stdcell through ORFS | `make flow`, the `flow` testbench |

## Pins

| Pin | Direction | Description |
|---|---|---|
| pd | analog in | Photodiode anode at the TIA summing node. Photocurrent flows into the pin. |
| dout | out | CMOS data on vddd and vssd, high for light |
| clk | in | 62.5 MHz sequencer clock |
| rst_n | in | Sequencer reset, active low, asserted at any time and released synchronously to clk |
| en | in | Wake request. Low powers down every analog block. |
| trim_force, trim_in[4:0] | in | Apply trim_in in place of the search. Hold them while en is high. |
| acquire | out | High from the release of the peak detectors. The burst's light must start between its rise and one clock period after it. |
| ready | out | High once the loop has acquired the burst and dout is valid |
| trim[4:0] | out | The code applied to the trim DAC: each trial code during the search, 0 in power-down |
| vdda, vssa | supply | Analog 1.2 V (1.08 to 1.32 V). The photodiode's cathode must be decoupled to this lane's vssa. |
| vddd, vssd | supply | Sequencer and dout, 1.2 V, same range and independent of vdda, present whenever vdda is |

## Wake-up

From en, the sequencer takes two cycles to synchronise it, releases pdn, and waits 16 cycles for the bias and the chain. It then searches the trim code from the MSB, three cycles a bit, keeping a bit while the dark input still reads as light, and finally adds one to the code (stopping at 31) so that the residual lies on the dark side. When code 1 reads dark it tries code 0 in one more step, and ends on 0 if that reads dark too, so a search below the range ends on 0 as one above it ends on 31. It releases pk_rst and raises acquire, waits 22 cycles for the detectors to reach the burst's peaks, and raises ready. With the bench's clock this is 902 ns from en to ready. en low returns to power-down from any state.

| Parameter | Value |
|---|---|
| Power-up wait | 16 cycles from pdn release |
| Search step | 3 cycles (settle, then two synchroniser stages) |
| Latest light start | 1 cycle after acquire rises |
| Acquisition wait | 22 cycles from acquire to ready |

## Sequencer testbenches

`benches/sequencer_tb.sv` checks the sequencer inside the real-number model `model/amebrx.sv`, and the same file runs in Icarus and in Verilator. One model instance carries the 20 mV test offset and receives a PRBS7 light of 20 to 50 uA from the rise of acquire. Nine more instances, with offsets from -45 mV to +45 mV at the limiter input, search in the dark side by side. Every expected value is computed in the testbench. The edges come from the cycle counts above, and each expected code comes from the model's dark transfer as one code past the last code that reads light (0 when no code does). Each check is printed with PASS or FAIL, followed by `failures = N`.

| Case | Passes when |
|---|---|
| Normal wake, en at 50 ns | pdn, acquire and ready rise or fall once, at their edges, ready is 902 ns after en, the code is 24, and the 32 bits after ready equal the light |
| Search at nine offsets | The code is the expected one, and with the code forced the code below it reads light and the code itself reads dark |
| trim_force at codes 0, 9, 16 and 31 | No search, the code is applied, acquire rises 16 cycles after pdn release and ready 22 cycles later |
| en low in OFF, power-up, search, acquire and ready | pdn and pk_rst are high and acquire and ready low on the third edge after en falls, and a full normal wake follows |
| rst_n in a search and in a burst | Every output is at its reset value at once, and a normal wake follows |
| Every cycle | trim equals the applied code, and with pdn high dout, acquire and ready are low and the supply current is the model's power-down current |

The offset instances take 0.5 ns steps, because the search only needs the dark DC level, and the burst instance takes 50 ps steps. A run takes about 8 s in Icarus.

`benches/sequencer_reset_tb.sv` runs amebrx_seq alone in Icarus. Every input is unknown before and during reset, and so is the clock until reset is asserted. Each of eight releases is followed by 12500 cycles of random inputs from a fixed-seed xorshift generator, with en held for about 128 cycles on average so that searched and forced wakes reach ready. Every output is checked with `$isunknown` once a cycle, while rst_n is low and after its release, and the total is printed as `unknown_outputs`.

`benches/sequencer.py` compiles and runs both testbenches in `$SIGNOFF_DIR` for the rows seq_bench and seq_reset, and `make sequencer` runs them by hand. The testbench found that a search below the range ended on code 1, inside the range that the trim rows accept, and the sequencer's bottom step above was added for it (doc/design_notes.rst, "Sequencer").

## Real-number model

`model/amebrx.sv` is one module with the macro's pins, the photocurrent `pd` in amperes and the supplies as real inputs, for chip simulation in Icarus and Verilator. It contains the sequencer RTL unchanged and steps the channel every 10 ps (`STEP_NS`), half a step off the testbench's time grid so that no step coincides with a clock edge. Each block is written as its equations, and every parameter has a typical default, taken from `model/amebrx_defaults.svh`, which `make model-defaults` writes from the `model` testbench's parameter file at tt.

| Block | Equation | Parameters |
|---|---|---|
| TIA and trim DAC | tia_out - tia_ref = TIA_OFFSET_V - ZT_OHM (pd - DAC_UNIT_A (2 code - 31)), one pole | ZT_OHM, TIA_BW_HZ, TIA_OFFSET_V, DAC_UNIT_A |
| Level shifter | ls_p - ls_n = LS_GAIN (tia_out - tia_ref) + LS_OFFSET_V + A_f's shift | LS_GAIN, LS_OFFSET_V |
| Limiter stage k | y = -g x / (1 + \|g x / L\|^p)^(1/p), one pole | STAGEk_GAIN, STAGEk_LIMIT_V, STAGEk_SHAPE, STAGEk_BW_HZ, LIM_CM_V |
| Follower | i = IS q^2 into its source node, q = ln(1 + exp((v_g - (1 + body) v_s - VT) / (2 n Ut))), and the source coupled to the gate through C_off + C_span q^power | FOLLOWER_IS_A, FOLLOWER_VT_V, FOLLOWER_BODY, FOLLOWER_NUT_V, SOURCE_C_F, GATE_C_OFF_F, GATE_C_SPAN_F, GATE_C_POWER |
| Peak detectors | R_pk from the source node to C_pk, less the discharge current, both C_pk coupled through A_f, reset to RESET_V while pk_rst | PEAK_R_OHM, PEAK_C_F, PEAK_COUPLING_F, DISCHARGE_A, RESET_V |
| A_f | shift = g v / (1 + \|g v / L\|^p)^(1/p) of vpk_p - vpk_n, one pole | AF_GAIN, AF_LIMIT_V, AF_SHAPE, AF_BW_HZ |
| Slicer | dout follows lim_outp - lim_outn past SLICER_OFFSET_V plus or minus half the dead band, after a delay | SLICER_OFFSET_V, SLICER_BAND_V, SLICER_DELAY_NS |
| Power | pdn holds every state at rest, dout is low until BIAS_START_NS after pdn falls, idd is the active or power-down current | BIAS_START_NS, IDD_ACTIVE_A, IDD_DOWN_A |

`LIM_OFFSET_V` is an offset in series with the limiter's negative input, the specification's test offset in the testbenches. The testbench `model` (`benches/model.py`) takes every parameter from short block decks at the corner it runs at, through the configuration's netlists, writes them into its run folder as `amebrx_params.svh`, and then compares the release of the offset loop in the model, under Icarus and Verilator, with the same release on the transistors. Over the five corners the model's settling is 0.5 to 8.9% from the transistors', against the specification's 10% (doc/design_notes.rst, "Real-number model"). `make model-records` runs the records too long for a transistor run on the model (a PRBS15 burst, the run length and the off level) from a parameter file that the testbench wrote.

## Layout

The TIA pair is drawn by `layout/amebrx_tia.py`, a KLayout script that places the kit's PCells one at a time and draws its own wires. Each cell of the pair is two stages: a cascoded NMOS input device with a long PMOS load, and a shunt-feedback output stage. From the bottom up the block holds the capacitors (both C_F, the dummy's 3.5 pF input capacitor and both x1 capacitors), the four rsil resistors, both R_F between two dummies, and the devices. The input devices of the signal and dummy cells share one common-centroid row (D A B B A D, each device in two halves of five 12 um fingers) with their cascodes in a row A B B A above. The PMOS loads form a cross-coupled quad of 10-finger units with dummies, and the output stages of both cells sit in one row in the same orientation. The block is 174.0 um by 134.7 um. `make layout` writes `build/layout/amebrx_tia.gds`, which is not kept in the repository. The picture below is made from it by `make layout-png`.

![TIA pair](doc/amebrx_tia.png)

`signoff/amebrx_tia.toml` signs off the drawn pair on its own (DRC, LVS, capacitance extraction and `tia_ac` with the level shifter and limiter as its load). In `signoff/amebrx.toml` the TIA is simulated from that extraction in every testbench, and the other blocks from their schematics. `signoff/amebrx_cold.toml` runs `chain_ac` on the same netlists at -20 C with bcs passives, with tt, ss and ff transistors at 1.08, 1.2 and 1.32 V, where R_F is lowest and the TIA widest, and judges the specification's stage ratio there.

## Results

The figures come from one run of `bash .ci/run` on a clean clone of commit ddeedcf on 2026-12-23. `signoff run signoff/amebrx.toml` and `signoff run signoff/amebrx_tia.toml` both ended SIGNOFF PASS at the specification's five corners, `signoff run signoff/amebrx_cold.toml` ended SIGNOFF PASS at its nine crossings, and all four planted faults were caught. In every transistor figure the TIA is the extracted layout and the other blocks are schematics. Mismatch is run at tt over ten fixed samples. ss_cold_bcs pairs slow transistors at 1.08 V and -20 C with best-case passives, where R_F and so the transimpedance are lowest. The datasheet, `doc/datasheet.rst`, gives the same figures as minimum, typical and maximum, with the records made outside CI.

| Row | Limit | tt | ss_cold | ss_cold_bcs | ss_hot | ff_hot | Status | Source |
|---|---|---|---|---|---|---|---|---|
| TIA transimpedance (dBohm) | >= 57 | 59.95 | 59.73 | 57.29 | 62.51 | 60.07 | met | transistors |
| TIA bandwidth (MHz) | >= 200 | 333.1 | 308.8 | 433.9 | 214.6 | 350.0 | met | transistors |
| TIA phase margin, smaller loop (deg) | >= 45 | 59.6 | 58.4 | 49.7 | 56.0 | 56.6 | met | transistors |
| Narrowest limiter stage over TIA bandwidth | >= 1.96 | 2.85 | 3.00 | 2.73 | 3.58 | 2.79 | met | transistors |
| Same, at -20 C with bcs passives, tt, ss and ff at 1.08, 1.2 and 1.32 V (`signoff/amebrx_cold.toml`) | >= 1.96 | 2.12 to 2.73 | | | | | met, lowest at ff and 1.32 V | transistors |
| Input-referred noise at code 16, 175 MHz (nA rms) | <= 200 | 148.9 | 153.4 | 184.7 | 147.7 | 148.6 | met | transistors, .noise |
| Input-referred noise at the searched code (nA rms) | <= 200 | 150.3 | 154.4 | 185.6 | 150.0 | 150.7 | met, 149.0 to 152.5 over mismatch | transistors, .noise |
| PRBS7 burst bit errors after ready | 0 | 0 | 0 | 0 | 0 | 0 | met | transistors |
| Bits compared after ready | >= 127 | 131 | 131 | 131 | 131 | 131 | met | transistors |
| Wake-up, en to ready and first bit (ns) | <= 1000 | 906.2 | 906.5 | 906.1 | 907.0 | 906.0 | met | transistors |
| Offset loop step overshoot, larger of the two steps (%) | <= 0.5 | 0.0038 | 0.00023 | 0.0044 | 0.0022 | 0.00019 | met | transistors |
| DCD after trim, 4 uA p-p 1010 (%) | <= 8 | 0.26 | 0.53 | 1.05 | 0.02 | 0.13 | met | transistors |
| DCD after trim, ten mismatch samples at tt (%) | <= 8 | 0.05 to 2.86 | | | | | met | transistors |
| DCD before trim, ten mismatch samples at tt (%) | printed | 0.06 to 10.79 | | | | | printed | transistors |
| DCD at forced code 15, one step below the eye (%) | <= 8 | 3.08 | 3.88 | 3.65 | 4.03 | 2.73 | met | transistors |
| DCD at forced code 17, one step above the eye (%) | <= 8 | 3.61 | 4.81 | 5.53 | 4.04 | 2.99 | met | transistors |
| Active power during the burst (mW) | <= 12 at tt | 10.21 | 6.96 | 9.35 | 7.09 | 14.69 | met at tt | transistors |
| Power-down current of the analog blocks, worst vddd (uA) | <= 3 at ff_hot | 0.0912 | 0.02 | 0.0196 | 0.122 | 2.02 | met | transistors |
| Other lane's bias currents when one lane sleeps, change (%) | < 1 | 0.029 | 0.035 | 0.026 | 0.041 | 0.0029 | met | transistors |
| Sleeping lane on a shared bias (uA) | <= 3 | 0.0975 | 0.0262 | 0.0262 | 0.134 | 2.35 | met | transistors |
| Bias start-up into the real blocks (ns) | <= 200 | 112.6 | 81.0 | 76.1 | 150.5 | 106.8 | met | transistors |
| Final trim code of the burst | 1 to 30 | 23 | 23 | 23 | 23 | 23 | met | transistors |
| Trim code of the search over operating points | 1 to 30 | 23 | 23 | 23 | 23 | 24 | met, 20 to 25 over mismatch | transistors |
| Spare trim range beyond the test offset (mV) | >= 10.5 | 18.7 | 16.2 | 16.0 | 18.5 | 18.3 | met | transistors |
| A_f above V_DSAT at the highest held peak (mV) | >= 50 | 285 | 436 | 438 | 247 | 122 | met | transistors |
| Reset level above the detectors' dark level (mV) | 4 to 12 | 8.6 | 6.2 | 7.5 | 7.2 | 11.6 | met | transistors |
| Reset buffer phase margin (deg) | >= 45 | 72.6 | 114.0 | 117.8 | 82.6 | 68.4 | met | transistors |
| Offset loop settling after release, light from the release, transistors (ns) |  | 126.6 | 176.0 | 117.6 | 243.2 | 110.5 |  | transistors |
| Same, model in Icarus and Verilator (ns) |  | 122.1 | 167.5 | 111.1 | 227.0 | 104.2 |  | model |
| Model settling against transistors (%) | <= 10 | 3.50 | 4.84 | 5.51 | 6.64 | 5.71 | met | model |
| Sensitivity at 1e-12, estimate (uA p-p) | <= 3, stretch | 5.35 | 6.05 | 5.74 | 6.46 | 5.27 | printed, missed | model, .noise |
| Sequencer testbench failures | 0 | 0 | | | | | met | RTL, Icarus and Verilator |
| Sequencer outputs unknown after reset | 0 | 0 | | | | | met | RTL, Icarus |
| Sequencer routing and antenna violations | 0 | 0 | | | | | met | routed gates |
| Sequencer setup and hold slack, slow and fast, 5% derate (ns) | >= 0 | 1.717 and 0.105 | | | | | met | routed gates |

The extracted TIA pair alone (`signoff/amebrx_tia.toml`) has zero DRC errors and an LVS match. The planted faults and what caught them: `fault_circuit` (the limiter's first tail at a tenth of its width, the noise row), `fault_circuit_model` (the detectors' discharge sink cut to half its stack, the reset margin row, which also moves the model's discharge parameter and settling), `fault_logic` (the trim code left out of the sequencer's reset, the reset test) and `fault_layout` (tia_ref's drop drawn onto tia_out, LVS). Active power at ff_hot (14.69 mW) is above 12 mW, which the specification sets at typical only, and is printed by a row of the project's own. The sensitivity estimate misses its stretch goal because the offset loop's proportional residual, counted twice, is larger than the noise term. At ss_cold the operating point of `detector_op` with the detectors released converges only through ngspice's transient fallback, which signoff notes.

The whole CI run took 21 min 36 s on 8 cores and 161.3 min of CPU (9678 s of user and system time, from /usr/bin/time around `bash .ci/run`). Of that, `signoff run signoff/amebrx.toml` took 159.9 min, `signoff/amebrx_cold.toml` 0.3 min and `signoff/amebrx_tia.toml` 0.8 min, as the CI log prints. Records outside CI are in `doc/crossings.rst` (each block's shortest testbench at six crossings of the specification's ranges, where every figure holds, and the narrowest limiter stage over the TIA bandwidth at 81 crossings of process, temperature, passives and supply, 2.12 to 3.58 against >= 1.96) and in the design notes (the longest run of equal bits, the smallest amplitude at each off level, and the same records at more points on the model). Every open item and its reason is in `signoff/pending`, which CI prints.

## Commands

The two commands are `make test`, which runs the project's own tests, and `bash .ci/run`, which builds everything from a clean clone, runs `make test` and then `signoff run` on each configuration in signoff/.

The project needs ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog 13, Verilator 5, OpenROAD, OpenSTA and Yosys with the ORFS flow under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with a Python that has its klayout module (`$PYTHON_EXE`), Python 3 with pytest and matplotlib (`requirements.txt`), and `signoff`, the sign-off tool of these machines, which runs every testbench at every corner, signs off the drawn block and judges the figures against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | Writes the TIA pair's GDS to `build/layout/amebrx_tia.gds` |
| `make layout-png` | Redraws `doc/amebrx_tia.png` from that GDS |
| `make model-defaults` | Runs the `model` testbench at tt and writes its parameters into `model/amebrx_defaults.svh`, the model's defaults |
| `make burst` | Builds the sequencer for co-simulation and the layout, and runs the PRBS7 burst at typical (`signoff sim signoff/amebrx.toml burst --corner tt`) |
| `make test` | Runs the tests of the measurement code, the model testbench's fits, the stimulus generator, the model records, the grid generator and the plot script (`python3 -m pytest -q tests`) |
| `make sequencer` | Runs the sequencer's testbench in Icarus and Verilator and its reset test in Icarus, in `build/sequencer` and `build/sequencer_reset` |
| `make signoff` | `signoff run signoff/amebrx.toml`, every testbench at every corner |
| `make flow` | Runs the sequencer through the ORFS flow on sg13g2_stdcell into `build/flow`, and prints its DRC and antenna violations and its setup and hold slack at the slow and fast corners (`flow/run.sh`, the `flow` bench) |
| `make run-length` | Steps the run length of equal bits in a burst at tt, outside CI (`RUN_BITS=8,16,...`) |
| `make off-level` | Runs the PRBS7 burst at tt over off levels and amplitudes, outside CI (`OFF_UA=0,20,... AMP_UA=4,8,...`) |
| `make plots RUN=build/signoff/amebrx COMMIT=...` | Draws the datasheet plots into doc/ from the output folder of a signoff run (`doc/plots.py`) |
| `make model-records PARAMS=...` | Runs the PRBS15 burst, the run length and the off level on the model, outside CI, from the parameter file that the `model` testbench wrote into PARAMS |
| `make crossings` | Runs each block's shortest testbench at the crossings in `crossings/amebrx_crossings.toml`, outside CI |
| `make stage-ratio-grid` | Runs `chain_ac` at the 27 crossings of tt, ss and ff, -20, 27 and 85 C and typ, bcs and wcs passives, at 1.08, 1.2 and 1.32 V, outside CI (`crossings/grid.py` writes its configuration into build/) |
| `bash .ci/run` | Continuous integration from a clean clone |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and ip/amebrx.spice, which joins them |
| rtl/ | The sequencer |
| model/ | The real-number model of the macro |
| flow/ | The sequencer's ORFS configuration, constraints and flow script |
| layout/ | The TIA pair's layout script |
| benches/ | ngspice testbenches, the co-simulation wrapper, the light patterns and their generator, the waveform measurements, and the sequencer's SystemVerilog testbenches |
| signoff/ | The sign-off configurations, the specification's locked limits, and the pending list |
| crossings/ | The configuration of the crossings run outside CI, and the generator of the stage-ratio grid's |
| doc/ | The datasheet, design review, design notes, crossings, the layout picture with its script, the datasheet plots and their script |
| tests/ | pytest tests of the measurement code and the plot script, their own inputs (tests/cases), and the planted faults (tests/faults) |
