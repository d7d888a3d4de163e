# Coeda

Coeda is an 8-bit voltage-output DAC hard macro on SKY130. It sets the transmit power ramp and the VGA gain of a duty-cycled 2.4 GHz radio, and its main figure is wake-up: from power-down, OUT holds within 0.5 LSB in under 2 us. A registered code switches a radix-16 resistor network of one res_high_po_5p73 unit (two 4-bit R-2R ladders joined by a 15-unit Rs) between VREFH (0.8 V) and VREFL (0.2 V). A two-stage Miller buffer drives OUT from 0.2 to 0.7625 V (1 LSB = 2.206 mV) into 2 pF. In test mode a sequencer steps all 256 codes on the clock and a transmission gate routes OUT to the test pin ATEST.

A 12-bit version, coeda12, follows in the same project for the radio's finer gain steps. It keeps the pins (CODE widens to 12 bits), references, output span and modes, and reuses the drawn buffer and bias. Its network has three radix-16 ladders of the same unit, joined by Rs1 = 15R and Rs2 = 240R/17 (1 LSB12 = 0.6 V / 4368 = 0.137 mV), with the most significant ladder's units as 5 x 5 arrays and its switches scaled with their bit's weight; its drivers, test mux and the sequencer at WIDTH = 12 are its own (datasheet, section 12). Its blocks are first cuts on transistors, not drawn yet.

```
  CODE[7:0] CLK RST_N PD TEST
       |     |    |    |   |
  +----v-----v----v----v---v----+ D[7:0] +-----------+ G[7:0] +-----------------------+
  | coeda_seq (routed)          |------->| coeda_drv |------->| coeda_ladder          |
  | code register and latch,    |        +-----------+        | MSB R-2R ----+-- VLAD |
  | clock gate, test counter    |                             | LSB R-2R -Rs-+        |
  +--+----------+-----------+---+                             +-----------+-----------+
     | DONE     | PDA       | TEN                                         | INP
                |    +------------+ IB  +-------------------------+       |
                +--->| coeda_bias |---->| coeda_opamp,            |<------+
                |    +------------+     | unity gain, PD parks    |---+-----------> OUT
                |                       | OUT at VREFL            |   |
                +---------------------->+-------------------------+   |
                            TEN ------->| coeda_tmux              |<--+
                                        +------------+------------+
                                                     +-----------------------> ATEST
```

## Results

The macro is drawn: 340.0 by 599.4 um (203,803 um2), with its GDS and LEF written by `make layout` into `build/layout/` (datasheet, section 9). The first table is the specification table of the whole sign-off run `signoff run signoff/coeda.toml` in the clean-clone `.ci/run` of revision 51cba42 on the eight cores of this machine (empty HOME, 2026-12-27, 23.7 minutes and 162.0 CPU minutes with the seven other configurations beside it; all eight ended SIGNOFF PASS; on two cores, under `taskset -c 0,1`, the same revision took 80.1 minutes and 147.1 CPU minutes with the same verdicts), copied from its `spec/table.md`. The analog figures come from transistors: every drawn block (ladder core, drivers, bias, buffer and test mux) as Magic extracted it from its layout, the core's, the drivers' and the buffer's with each transistor's fingers joined into one device. The linearity rows take OUT's DC curve from the extracted core alone composed with the extracted buffer over its input, checked against the whole analog part at eight codes (row dc_core). The sequencer is the block as routed by OpenROAD: on transistors with the extracted capacitance of every net in the function, wake-up and current benches and the five short test-mode segments, and as its gate-level netlist in Icarus, inside ngspice through d_cosim, in the step and wake-glitch benches and the test-mode run through all 256 codes (datasheet, section 5). signoff words the rows that take the sequencer on transistors "on the schematic", because its netlist is OpenROAD's rather than a layout that signoff extracts. The model rows come from the Verilog-A model with parameters from block runs on transistors at the same corner, the sequencer's rows from Icarus, and the flow's rows from OpenSTA at the kit's two slow libraries and its fast one. The linearity rows are the worst of ten fixed-seed mismatch samples at each corner. Every other row gives the same worst, least and greatest figures as the earlier clean-clone run of revision 9bc98f7, which the datasheet's section 5 quotes. Items that are still open are listed in `signoff/pending`: the power-down current with CLK at 50 MHz, the active current with a 50 MHz clock (the 120 uA limit is met with a 1 MHz clock and the code held), the overshoot at wake-up at two conditions outside tt, ss and ff, and the layout of the 12-bit version.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, largest magnitude, endpoint fit, every corner and mismatch sample | at most 0.5 | 0.19517 | LSB | ff sample 8 | 0.12035 | 0.19517 | met |
| INL, largest magnitude, endpoint fit, every corner and mismatch sample | at most 1 | 0.50396 | LSB | ff sample 2 | 0.28486 | 0.50396 | met |
| DNL within 0.25 LSB, extracted core | at most 0.25 | 0.19517 | LSB | ff sample 8 | 0.12035 | 0.19517 | met (stretch) |
| total unadjusted error over the function codes, typical corner | at most 3 | 0.29662 | LSB | tt | 0.29662 | 0.29662 | met on the schematic |
| total unadjusted error over the function codes, every corner | at most 3 | 0.4969 | LSB | ff | 0.19406 | 0.4969 | met on the schematic |
| power-down release to within 0.5 LSB of the final value at code 128 | at most 2 | 1.5826 | us | ss | 0.73284 | 1.5826 | met on the schematic |
| full-scale rising step to within 0.5 LSB into 2 pF | at most 1 | 0.70925 | us | ss | 0.35529 | 0.70925 | met |
| full-scale falling step to within 0.5 LSB into 2 pF | at most 1 | 0.83324 | us | ss | 0.38297 | 0.83324 | met |
| test mode at 1 MHz, every code at ATEST against its DC value at step end | at most 1 | 0.20958 | LSB | ss | 0.037893 | 0.20958 | met on the schematic |
| buffer phase margin into 2 pF | at least 55 | 89.04 | deg | ff | 89.04 | 104 | met |
| buffer phase margin into 2 pF and the tester load through the mux | at least 55 | 60.035 | deg | ff | 60.035 | 77.653 | met |
| bias within 10 % of its final current after a slow VDD ramp and after PD release | at most 1 | 0.24539 | us | ss | 0.11261 | 0.24539 | met |
| active VDD current, code 128, clock running | at most 120 | 98.244 | uA | tt | 98.244 | 98.244 | met on the schematic |
| power-down VDD current with the 1 MHz clock running | at most 1 | 0.16274 | uA | ff | 0.16274 | 0.16274 | met on the schematic |
| largest INL difference between the Verilog-A model and the transistors | at most 0.15 | 0.06148 | LSB | ff | 0.00090752 | 0.06148 | met |
| model ENOB from SINAD, coherently sampled 1024-point sine | at least 7.5 | 7.9199 | bits | ff | 7.9199 | 7.9558 | met (stretch) |
| failed checks of the self-checking sequencer bench | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| unknown output bits after reset | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| worst setup slack over the slow and fast corners | at least 0 | 1.1474 | ns | tt | 1.1474 | 1.1474 | met on the schematic |
| worst hold slack over the slow and fast corners | at least 0 | 0.10202 | ns | tt | 0.10202 | 0.10202 | met on the schematic |
| violations after detailed routing | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| network and buffer composed against a .dc of the whole analog core, at eight codes | at most 0.05 | 0.00047208 | LSB | ff | 0.00020996 | 0.00047208 | met |
| OUT settled after wake-up, against the ideal 0.482 V at code 128 | at most 3 | 0.24704 | LSB | ff | 0.013309 | 0.24704 | met on the schematic |
| OUT above its settled level after PD release at code 0 | at most 2 | 1.7051 | LSB | ff | 0.78975 | 1.7051 | met |
| OUT above its settled level after PD release at code 128 | at most 4 | 2.9397 | LSB | ss | 1.9275 | 2.9397 | met on the schematic |
| bias current after the supply ramp and after PD release, against the operating point of the bare beta-multiplier core copied into the bench, at the corner | at most 30 | 0.45905 | % | ss | 0.040889 | 0.45905 | met |
| OUT settled before and after the full-scale steps, against the ideal 0.2 V and 0.7625 V of codes 0 and 255 | at most 3 | 0.4969 | LSB | ff | 0.16796 | 0.4969 | met |
| ATEST in the two clock periods past the end of code 255, against its DC value | at most 1 | 0.20952 | LSB | ss | 0.037893 | 0.20952 | met on the schematic |
| DONE samples low while a code is presented and high after the edge that ends code 255 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| power-down current from VDD, VREFH and VREFL together, each by magnitude, 1 MHz clock running, RST_N high or low | at most 1 | 0.16778 | uA | ff | 0.16778 | 0.16778 | met on the schematic |

The second table gives the rows of the drawn blocks' own configurations and of the whole drawn macro in the same CI run (`signoff/core.toml`, `opamp.toml`, `bias.toml`, `drv.toml`, `tmux.toml` and `macro.toml`, each on its block's extraction, the last on the extraction of the whole macro from its top-level layout with the routed sequencer; every one with zero DRC errors in Magic and KLayout and an LVS match). The stretch row of the core, DNL within 0.25 LSB on the core alone, is printed as missed and gates nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL of the extracted ladders, Rs and branch switches alone, endpoint fit, every corner and mismatch sample | at most 0.5 | 0.26028 | LSB | ff sample 1 | 0.11986 | 0.26028 | met |
| DNL within 0.25 LSB, extracted core | at most 0.25 | 0.26028 | LSB | ff sample 1 | 0.11986 | 0.26028 | missed (stretch) |
| INL of the extracted core, every corner and mismatch sample | at most 1 | 0.4183 | LSB | ff sample 1 | 0.29012 | 0.4183 | met |
| phase margin of the extracted buffer at unity gain into 2 pF and the tester load through the mux | at least 55 | 60.045 | deg | ff | 60.045 | 77.62 | met |
| extracted bias within 10 % of its final current after a slow VDD ramp and after PD release | at most 1 | 0.24357 | us | ss | 0.11231 | 0.24357 | met |
| slowest 10 to 90 % edge, rising or falling, at a gate line of the extracted drivers into the branch switches of one bit | at most 2 | 1.0986 | ns | ss | 0.69929 | 1.0986 | met |
| largest on-resistance of the extracted test mux with IN anywhere from 0.2 to 0.7625 V | at most 0.7 | 0.60671 | kohm | ss | 0.10861 | 0.60671 | met |
| power-down release to within 0.5 LSB of the final value at code 128, on the whole macro extracted from its top-level layout | at most 2 | 1.5304 | us | ss | 0.74361 | 1.5304 | met |

With mismatch, 300 fixed-seed samples of the sweep at tt on the drawn blocks (`make mc`, revision ce98357, before the drivers and the mux were drawn) give the buffer's offset a sigma of 0.43 LSB and a total unadjusted error of 1.74 LSB at worst and 1.45 LSB at mean plus three sigma (datasheet, section 7). OUT's noise from 100 Hz to 1 MHz is 33 uV rms at tt and 37 uV rms at ss, an estimate from .noise (`make noise`, datasheet, section 5).

The 12-bit's rows come from `signoff run signoff/coeda12.toml` in the same CI run (SIGNOFF PASS, 25 of 25 rows, both planted faults caught), copied from its `spec/table.md`. Its own blocks (network, drivers, test mux) are their schematics, the buffer and the bias the drawn 8-bit blocks as extracted, and the sequencer the routed 12-bit block, on transistors in the current bench and in Icarus behind d_cosim in the step, wake-up and test-mode benches. VREFH and VREFL are fed through 1 ohm each (1 LSB12 = 0.137 mV). The linearity rows read both sides of every transition of bit 4 or above and the single-bit codes, and the two mismatch rows are the worst of ten fixed-seed samples at tt. Over all 4096 codes (`make corners12`, datasheet section 12) DNL12 is 0.239, 0.232 and 0.266 LSB12 and INL12 0.457, 0.342 and 1.79 LSB12 at tt, ss and ff, and the carry from 2047 to 2048 moves OUT by 74 mV for 1.3 us at tt before it is back within 0.5 LSB12.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL12, largest magnitude, endpoint fit, at every transition of bit 4 or above | at most 1 | 0.26631 | LSB12 | ff | 0.23243 | 0.26631 | met on the schematic |
| INL12, largest magnitude, endpoint fit, at both sides of those transitions and the single-bit codes | at most 2 | 1.7493 | LSB12 | ff | 0.29517 | 1.7493 | met on the schematic |
| DNL12 of every fixed-seed mismatch sample | at most 1 | 0.45834 | LSB12 | tt sample 6 | 0.25361 | 0.45834 | met on the schematic |
| INL12 of every fixed-seed mismatch sample | at most 2 | 0.49772 | LSB12 | tt sample 6 | 0.38344 | 0.49772 | met on the schematic |
| network and buffer composed against a .dc of the whole core, at nine codes | at most 0.05 | 0.0066653 | LSB12 | ff | 0.0002307 | 0.0066653 | met on the schematic |
| full-scale rising step to within 0.5 LSB12 into 2 pF | at most 2.5 | 1.9312 | us | ss | 1.0412 | 1.9312 | met on the schematic |
| full-scale falling step to within 0.5 LSB12 into 2 pF | at most 2.5 | 1.9212 | us | ss | 1.0512 | 1.9212 | met on the schematic |
| OUT settled before and after the steps, against the ideal 0.2 V and 0.7625 V | at most 16 | 5.6922 | LSB12 | ff | 1.0643 | 5.6922 | met on the schematic |
| PD release to within 0.5 LSB12 at code 2048, another code registered before PD and 2048 presented in sleep | at most 3 | 1.7182 | us | ss | 0.87275 | 1.7182 | met on the schematic |
| OUT above its settled level after PD release at code 2048, the 8-bit's 8.8 mV | at most 64 | 38.859 | LSB12 | ss | 0 | 38.859 | met on the schematic |
| OUT settled after wake-up, against the ideal 0.48132 V at code 2048 | at most 16 | 3.6763 | LSB12 | ff | 0.9004 | 3.6763 | met on the schematic |
| ATEST at the end of each code's two periods at 1 MHz against OUT's DC value, around H's 15 carries, the first codes and the end | at most 1 | 0.29918 | LSB12 | ss | 0.062765 | 0.29918 | met on the schematic |
| ATEST in the two clock periods past the end of code 4095, against its DC value | at most 1 | 0.29906 | LSB12 | ss | 0.062765 | 0.29906 | met on the schematic |
| DONE samples low while a code is presented and high after code 4095's two periods | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| active VDD current at a static code, 1 MHz clock running | at most 120 | 98.429 | uA | tt | 98.429 | 98.429 | met on the schematic |
| power-down current from VDD, VREFH and VREFL together, 1 MHz clock running, RST_N high or low | at most 1 | 0.32557 | uA | ff | 0.32557 | 0.32557 | met on the schematic |
| buffer phase margin into 2 pF | at least 55 | 89.04 | deg | ff | 89.04 | 104 | met on the schematic |
| buffer phase margin into 2 pF and the tester load through coeda12_tmux | at least 55 | 55.9 | deg | ff | 55.9 | 75.899 | met on the schematic |
| largest on-resistance of coeda12_tmux from 0.2 to 0.7625 V | at most 70 | 52.761 | ohm | ss | 10.154 | 52.761 | met on the schematic |
| slowest 10 to 90 % edge at a gate line into its own bit's switches | at most 2 | 1.292 | ns | ff | 1.0138 | 1.292 | met on the schematic |
| failed checks of the self-checking sequencer bench at WIDTH = 12 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| unknown output bits after reset at WIDTH = 12 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| worst setup slack of coeda12_seq over the three libraries | at least 0 | 0.95589 | ns | tt | 0.95589 | 0.95589 | met on the schematic |
| worst hold slack of coeda12_seq over the three libraries | at least 0 | 0.095699 | ns | tt | 0.095699 | 0.095699 | met on the schematic |
| violations after detailed routing of coeda12_seq | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |

## Commands

Two commands set up and run everything on a fresh machine:

| Command | Runs |
|---|---|
| `make typ` | the function and sweep benches at tt, writing `out/sweep_tt.csv` |
| `make check` | the OpenROAD flow of both sequencers and their routed SPICE netlists, the Magic layouts of the five blocks and of the top level with the macro's GDS and LEF, the Python tests and `signoff run` on each configuration in `signoff/`, the 12-bit's `signoff/coeda12.toml` among them |

Further targets are `make corners` (the sweep at tt, ss and ff), `make mc` (300 fixed-seed mismatch samples of the sweep at tt and 30 each at ss and ff, with worst, mean and sigma of DNL, INL, offset, gain error and total unadjusted error, the total error at mean plus three sigma and the count of samples over 3 LSB in `out/mc_CORNER.txt`), `make testmode` (all 256 codes at 1 MHz, `out/testmode_tt.csv`; the bench runs its reference sweep, all 256 codes with the routed sequencer in Icarus behind ngspice's d_cosim, and five short segments with the routed sequencer on transistors, one after the other) and `make model` (the Verilog-A model's bench at tt: parameters from block runs on transistors, the model's INL against the transistors' and the ENOB of a 1024-point sine, written to `out/sine.csv`). `make seq` runs the OpenROAD flow of the sequencer into `build/flow` (`flow/run.sh`), writes its routed netlist with extracted wire loads to `build/seq/coeda_seq.spice`, and compiles its routed gate-level netlist for d_cosim into `build/seq/coeda_seq.vvp`; `python3 -m coeda.seq` runs the sequencer's Icarus testbench and reset test. `make layout` draws the ladder core, the drivers, the buffer, the bias and the test mux into `build/layout/` (from the Magic scripts in `layout/`), places them with the routed sequencer's GDS in the top level (`layout/coeda.tcl`, with the blocks' outlines and pins read by `scripts/pins.py`), writes the macro's `coeda.gds` and `coeda.lef`, and writes `coeda_ladder_joined.spice`, `coeda_drv_joined.spice`, `coeda_opamp_joined.spice` and `coeda_joined.spice` there, signoff's extractions of the core, the drivers, the buffer and the whole macro with each transistor's fingers joined into one device. Every bench of `signoff/coeda.toml` simulates the five extracted blocks. `make core`, `make opamp`, `make bias`, `make drv` and `make tmux` sign each drawn block off alone with its configuration in `signoff/`, and `make macro` signs off the whole drawn macro with `signoff/macro.toml` (DRC, LVS with the routed sequencer, LEF and the wake-up row on the extraction). `make noise` runs the output-noise bench at tt and ss (`out/noise.log`), an estimate from .noise. The benches of the specification's crossings run outside CI, on the ladder's schematic, with `signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0`. `make plots` redraws the datasheet's curves in `doc/plots/` from the sweep at three corners and tt runs of the testmode, wakeup, wakezero, step and stability benches, and the pictures of the macro and the blocks' layouts with KLayout's Python module. `python3 -m coeda.lin out/sweep_tt.csv` prints INL, DNL, gain and offset of a sweep (`--bits 12` for a 4096-code one), and `python3 -m coeda.enob out/sine.csv` prints the ENOB of a coherently sampled sine.

The 12-bit has its own targets. `make seq12` routes the 12-bit sequencer into `build/flow12` and writes its netlists and d_cosim build into `build/seq12`. `make typ12` runs the sweep12 bench at tt and prints DNL12 and INL12 (`out/sweep12_tt.log`), `make refs12` the same with 20 ohm references, `make corners12` the sweep over all 4096 codes at tt, ss and ff (`out/sweep12_CORNER.csv`; CI reads both sides of every transition of bit 4 or above and the single-bit codes), `make mc12` 300 fixed-seed mismatch samples of the whole sweep at tt (`out/mc12_tt.txt`), `make testmode12` all 4096 codes of the test mode at tt in eight stretches of 512 (`out/testmode12_chunkK.csv`; CI runs the codes around each of the 15 carries of the most significant ladder, the first codes and the end) and `make noise12` the output-noise bench at tt and ss. `python3 -m coeda.network cells/coeda12_ladder.spice --sweep` prints the nodal model's DNL12 and INL12 against the reference source from 0.5 to 20 ohm (with `--sigma 0.056` their 99.7th percentiles over mismatch samples), and `make check` runs `signoff/coeda12.toml` beside the 8-bit's configurations.

## Tools

The project needs ngspice with its XSPICE code models and the Icarus shim of d_cosim (`ivlng.so`, which the step, wake-glitch and test-mode benches load), Magic, netgen, KLayout with its Python module, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog, Python 3 with NumPy, pytest and Matplotlib, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs every bench at the corners and samples of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`. `.ci/run` checks that the tools are present, installs the Python packages and calls `make check`.

## Documents

The datasheet is `doc/datasheet.rst`. The design review table is `doc/design_review.rst`, and the design failures met so far, with cause and fix, are in `doc/failures.rst`.
