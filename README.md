# amebrx

amebrx is a burst-mode optical receiver lane, a hard macro for IHP SG13G2. It takes the current of a DC-coupled photodiode and gives CMOS bits at 250 Mb/s. It sleeps between bursts, and after a wake-up it is deciding bits within 1 us. One instance serves one fibre lane of a parallel optical-link chip.

A pseudo-differential shunt-feedback TIA, whose reference comes from an identical dummy cell, feeds a level shifter, a three-stage limiting amplifier and a continuous-time slicer. Offsets are removed twice. At wake-up a 5-bit trim DAC at both TIA summing nodes is set by a successive-approximation search with the light off. During the burst, peak detectors on the limiter outputs drive a transconductor A_f that moves the level shifter until both output peaks are equal. A series resistor R_pk sets the detector pole so that this loop never rings. A SystemVerilog sequencer at 62.5 MHz runs the wake-up.

```
  photodiode                                                               pk_rst
  (testbench) -- pd --[ TIA   ]--tia_out--[ level   ]--ls_p--[ limiter  ]--lim_outp--+--[ slicer ]-- dout
                     | [ dummy ]--tia_ref--[ shifter ]--ls_n--[ 3 stages ]--lim_outn--+
     trim DAC -------+-- both summing nodes      ^                                   |
       ^ code[4:0]                               +--- A_f <--- peak detectors <------+
       |                                                       (R_pk, C_pk)
  [ sequencer, 62.5 MHz ] <-- dout through a two-flop synchroniser
    in: en, rst_n, trim_force, trim_in[4:0]    out: acquire, ready, trim[4:0]
    to the analog blocks through kit buffers: pdn, pk_rst, code[4:0]
  [ bias ] feeds every analog block and is off in power-down
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| pd | analog in | Photodiode anode at the TIA summing node. Photocurrent flows into the pin. |
| dout | out | CMOS data, high for light |
| clk | in | 62.5 MHz sequencer clock |
| rst_n | in | Asynchronous sequencer reset, active low |
| en | in | Wake request. Low powers down every analog block. |
| trim_force, trim_in[4:0] | in | Apply trim_in in place of the search. Hold them while en is high. |
| acquire | out | High from the release of the peak detectors. The burst's light must start within one clock period of its rise. |
| ready | out | High once the loop has acquired the burst and dout is valid |
| trim[4:0] | out | Trim code readback |
| vdda, vssa | supply | Analog 1.2 V (1.08 to 1.32 V) |
| vddd, vssd | supply | Sequencer 1.2 V, same range |

## Wake-up

From en, the sequencer takes two cycles to synchronise it, releases pdn, and waits 16 cycles for the bias and the chain. It then searches the trim code from the MSB, three cycles a bit, keeping a bit while the dark input still reads as light, and finally adds one to the code (stopping at 31) so that the residual lies on the dark side. It releases pk_rst and raises acquire, waits 22 cycles for the detectors to reach the burst's peaks, and raises ready. With the bench's clock this is 902 ns from en to ready. en low returns to power-down from any state.

| Parameter | Value |
|---|---|
| Power-up wait | 16 cycles from pdn release |
| Search step | 3 cycles (settle, then two synchroniser stages) |
| Latest light start | 1 cycle after acquire rises |
| Acquisition wait | 22 cycles from acquire to ready |

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit 44b264e on 2026-12-21 (`signoff run signoff/amebrx.toml`, verdict SIGNOFF OPEN). Every figure is from the schematic netlists with estimated wire loads; no block is drawn yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| TIA transimpedance (dBohm) | >= 57 | 58.8 | 58.5 | 61.3 | 58.9 | met |
| TIA bandwidth (MHz) | >= 200 | 316 | 338 | 219 | 297 | met |
| TIA phase margin, smaller loop (deg) | >= 45 | 81.2 | 78.9 | 82.4 | 83.7 | met |
| Narrowest limiter stage over TIA bandwidth | >= 1.96 | 2.59 | 2.14 | 3.54 | 3.11 | met |
| Input-referred noise, 175 MHz (nA rms) | <= 200 | 185 | 186 | 169 | 189 | met |
| PRBS7 burst bit errors after ready | 0 | 0 | 0 | 0 | 0 | met |
| Bits compared after ready | >= 127 | 131 | 131 | 131 | 131 | met |
| Wake-up, en to ready and first bit (ns) | <= 1000 | 905.8 | 906.0 | 906.3 | 905.6 | met |
| Offset loop step overshoot (%) | <= 0.5 | 0.002 | 0.001 | 0.002 | 0.0001 | met |
| DCD after trim, 4 uA p-p 1010 (%) | <= 8 | 0.10 | 0.47 | 1.22 | 0.37 | met |
| DCD after trim, ten mismatch samples at tt (%) | <= 8 | 0.09 to 13.9 | | | | missed (pending) |
| DCD before trim, ten mismatch samples at tt (%) | printed | 0.09 to 18.5 | | | | printed |
| Active power during the burst (mW) | <= 12 at tt | 8.55 | 5.77 | 5.93 | 12.4 | met at tt |
| Power-down current of the analog blocks (uA) | <= 3 at ff_hot | 0.14 | 0.11 | 0.19 | 0.92 | met |
| Bias start-up to 95% (ns) | <= 200 | 51.5 | 68.2 | 76.4 | 45.2 | met |
| Final trim code of the burst | 1 to 30 | 28 | 31 | 27 | 25 | missed at ss_cold (pending) |
| Model settling against transistors, sensitivity, sequencer bench, reset test, flow | | | | | | not built (pending) |

A burst run at ss_cold took 3 min 11 s on one thread (`signoff sim signoff/amebrx.toml burst --corner ss_cold`, machine otherwise idle), against an aim of 5 minutes. The whole CI run took 19 min 15 s on 8 cores (133 min of CPU), against an aim of 30 minutes. Every open item and its reason is in `signoff/pending`, which CI prints.

## Commands

The project needs ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog 13, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest (`requirements.txt`), and `signoff`, the sign-off tool of these machines, which runs every testbench at every corner and judges the figures against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make burst` | Builds the sequencer for co-simulation and runs the PRBS7 burst at typical (`signoff sim signoff/amebrx.toml burst --corner tt`) |
| `make test` | Runs the tests of the measurement code and the stimulus generator (`python3 -m pytest -q tests`) |
| `make signoff` | `signoff run signoff/amebrx.toml`, every testbench at every corner |
| `bash .ci/run` | Continuous integration from a clean clone |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, and ip/amebrx.spice, which joins them |
| rtl/ | The sequencer |
| benches/ | ngspice testbenches, the co-simulation wrapper, the light patterns and their generator, and the waveform measurements |
| signoff/ | The sign-off configuration, the specification's locked limits, and the pending list |
| doc/ | Design review and design notes |
| tests/ | pytest tests of the measurement code |
