# Coeda

Coeda is an 8-bit voltage-output DAC hard macro on SKY130. It sets the transmit power ramp and the VGA gain of a duty-cycled 2.4 GHz radio, and its main figure is wake-up: from power-down, OUT holds within 0.5 LSB in under 2 us. A registered code switches a radix-16 resistor network of one res_high_po_5p73 unit (two 4-bit R-2R ladders joined by a 15-unit Rs) between VREFH (0.8 V) and VREFL (0.2 V). A two-stage Miller buffer drives OUT from 0.2 to 0.7625 V (1 LSB = 2.206 mV) into 2 pF. In test mode a sequencer steps all 256 codes on the clock and a transmission gate routes OUT to the test pin ATEST.

```
  CODE[7:0] CLK RST_N PD TEST
       |     |    |    |   |
  +----v-----v----v----v---v----+ D[7:0] +-----------+ G[7:0] +-----------------------+
  | coeda_seq                   |------->| coeda_drv |------->| coeda_ladder (drawn)  |
  | code register and latch,    |        +-----------+        | MSB R-2R ----+-- VLAD |
  | clock gate, test counter    |                             | LSB R-2R -Rs-+        |
  +--+----------+-----------+---+                             +-----------+-----------+
     | DONE     | PDA       | TEN                                         | INP
                |    +------------+ IB  +-------------------------+       |
                +--->| coeda_bias |---->| coeda_opamp, unity gain |<------+
                |    +------------+     | PD parks OUT at VREFL   |---+-----------> OUT
                +---------------------->+-------------------------+   |
                            TEN ------->| coeda_tmux              |<--+
                                        +------------+------------+
                                                     +-----------------------> ATEST
```

## Results

The table below is the specification table of the whole sign-off run `signoff run signoff/coeda.toml` in the clean-clone `.ci/run` of revision 2b82812 on two cores of this machine (`taskset -c 0,1`, empty HOME, 2026-12-26, 37.9 minutes and 73.5 CPU minutes with `signoff/core.toml` after it; both ended SIGNOFF PASS), copied from its `spec/table.md`. The analog figures come from transistors: the ladder core as Magic extracted it from the drawn layout, with each switch's fingers joined into one device, and the drivers, bias, buffer and test mux from their schematics with estimated wire loads; signoff words this as "on the schematic" because those blocks are not drawn. The sequencer is the block as routed by OpenROAD: on transistors with the extracted capacitance of every net in the function, wake-up and current benches and the five short test-mode segments, and as its gate-level netlist in Icarus, inside ngspice through d_cosim, in the step and wake-glitch benches and the test-mode run through all 256 codes (datasheet, section 5). The model rows come from the Verilog-A model with parameters from block runs on transistors at the same corner, the sequencer's rows from Icarus, and the flow's rows from OpenROAD's slow and fast corners. The linearity rows are the worst of ten fixed-seed mismatch samples at each corner. Items that no row judges and that are still open are listed in `signoff/pending`: the power-down current with CLK at 50 MHz, the total unadjusted error under mismatch, and the layouts of the buffer and the bias with their own configurations.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, largest magnitude, endpoint fit, every corner and mismatch sample | at most 0.5 | 0.23171 | LSB | ff sample 4 | 0.13314 | 0.23171 | met on the schematic |
| INL, largest magnitude, endpoint fit, every corner and mismatch sample | at most 1 | 0.42207 | LSB | ff sample 1 | 0.28934 | 0.42207 | met on the schematic |
| DNL within 0.25 LSB, extracted core | at most 0.25 | 0.23171 | LSB | ff sample 4 | 0.13314 | 0.23171 | met on the schematic (stretch) |
| total unadjusted error over the function codes, typical corner | at most 3 | 0.34485 | LSB | tt | 0.34485 | 0.34485 | met on the schematic |
| total unadjusted error over the function codes, every corner | at most 3 | 0.60393 | LSB | ff | 0.23146 | 0.60393 | met on the schematic |
| power-down release to within 0.5 LSB of the final value at code 128 | at most 2 | 1.0793 | us | ss | 0.50389 | 1.0793 | met on the schematic |
| full-scale rising step to within 0.5 LSB into 2 pF | at most 1 | 0.46216 | us | ss | 0.25523 | 0.46216 | met on the schematic |
| full-scale falling step to within 0.5 LSB into 2 pF | at most 1 | 0.46252 | us | ss | 0.25943 | 0.46252 | met on the schematic |
| test mode at 1 MHz, every code at ATEST against its DC value at step end | at most 1 | 0.20627 | LSB | ss | 0.038063 | 0.20627 | met on the schematic |
| buffer phase margin into 2 pF | at least 55 | 104.66 | deg | ff | 104.66 | 108.08 | met on the schematic |
| buffer phase margin into 2 pF and the tester load through the mux | at least 55 | 64.178 | deg | ff | 64.178 | 70.084 | met on the schematic |
| bias within 10 % of its final current after a slow VDD ramp and after PD release | at most 1 | 0.16031 | us | ss | 0.08754 | 0.16031 | met on the schematic |
| active VDD current, code 128, clock running | at most 120 | 93.741 | uA | tt | 93.741 | 93.741 | met on the schematic |
| power-down VDD current with the 1 MHz clock running | at most 1 | 0.16563 | uA | ff | 0.16563 | 0.16563 | met on the schematic |
| largest INL difference between the Verilog-A model and the transistors | at most 0.15 | 0.0082513 | LSB | ff | 0.00044845 | 0.0082513 | met on the schematic |
| model ENOB from SINAD, coherently sampled 1024-point sine | at least 7.5 | 7.9298 | bits | ff | 7.9298 | 7.9557 | met on the schematic (stretch) |
| failed checks of the self-checking sequencer bench | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| unknown output bits after reset | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| worst setup slack over the slow and fast corners | at least 0 | 1.8866 | ns | tt | 1.8866 | 1.8866 | met on the schematic |
| worst hold slack over the slow and fast corners | at least 0 | 0.17077 | ns | tt | 0.17077 | 0.17077 | met on the schematic |
| violations after detailed routing | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| OUT settled after wake-up, against the ideal 0.482 V at code 128 | at most 3 | 0.34686 | LSB | ff | 0.053701 | 0.34686 | met on the schematic |
| OUT above its settled level after PD release at code 0 | at most 2 | 1.6966 | LSB | ff | 0.81065 | 1.6966 | met on the schematic |
| OUT above its settled level after PD release at code 128 | at most 4 | 0.003672 | LSB | tt | 0 | 0.003672 | met on the schematic |
| bias current after the supply ramp and after PD release, against the bias's own operating point at the corner | at most 30 | 0.0001199 | % | ss | 1.4698e-05 | 0.0001199 | met on the schematic |
| OUT settled before and after the full-scale steps, against the ideal 0.2 V and 0.7625 V of codes 0 and 255 | at most 3 | 0.60393 | LSB | ff | 0.12263 | 0.60393 | met on the schematic |
| ATEST in the two clock periods past the end of code 255, against its DC value | at most 1 | 0.20625 | LSB | ss | 0.038063 | 0.20625 | met on the schematic |
| DONE samples low while a code is presented and high after the edge that ends code 255 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| power-down current from VDD, VREFH and VREFL together, each by magnitude, 1 MHz clock running, RST_N high or low | at most 1 | 0.17071 | uA | ff | 0.17071 | 0.17071 | met on the schematic |

## Commands

Two commands set up and run everything on a fresh machine:

| Command | Runs |
|---|---|
| `make typ` | the function and sweep benches at tt, writing `out/sweep_tt.csv` |
| `make check` | the OpenROAD flow of the sequencer and its routed SPICE netlist, the Magic layout of the ladder core, the Python tests and `signoff run` on each configuration in `signoff/` |

Further targets are `make corners` (the sweep at tt, ss and ff), `make mc` (300 fixed-seed mismatch samples of the sweep at tt and 30 each at ss and ff, with worst, mean and sigma of DNL, INL, offset, gain error and total unadjusted error in `out/mc_CORNER.txt`), `make testmode` (all 256 codes at 1 MHz, `out/testmode_tt.csv`; the bench runs its reference sweep, all 256 codes with the routed sequencer in Icarus behind ngspice's d_cosim, and five short segments with the routed sequencer on transistors, one after the other) and `make model` (the Verilog-A model's bench at tt: parameters from block runs on transistors, the model's INL against the transistors' and the ENOB of a 1024-point sine, written to `out/sine.csv`). `make seq` runs the OpenROAD flow of the sequencer into `build/flow` (`flow/run.sh`), writes its routed netlist with extracted wire loads to `build/seq/coeda_seq.spice`, and compiles its routed gate-level netlist for d_cosim into `build/seq/coeda_seq.vvp`; `python3 -m coeda.seq` runs the sequencer's Icarus testbench and reset test. `make layout` draws the ladder core into `build/layout/coeda_ladder.gds` and writes `build/layout/coeda_ladder_joined.spice`, signoff's extraction of it with each switch's fingers joined into one device, which every bench of `signoff/coeda.toml` simulates; `make core` signs the core off alone with `signoff/core.toml`. The benches of the specification's crossings run outside CI, on the ladder's schematic, with `signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0`. `make plots` redraws the datasheet's curves in `doc/plots/` from the sweep at three corners and tt runs of the testmode, wakeup, wakezero, step and stability benches, and the picture of the layout with KLayout's Python module. `python3 -m coeda.lin out/sweep_tt.csv` prints INL, DNL, gain and offset of a sweep, and `python3 -m coeda.enob out/sine.csv` prints the ENOB of a coherently sampled sine.

## Tools

The project needs ngspice with its XSPICE code models and the Icarus shim of d_cosim (`ivlng.so`, which the step, wake-glitch and test-mode benches load), Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog, Python 3 with NumPy, pytest and Matplotlib, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs every bench at the corners and samples of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`. `.ci/run` checks that the tools are present, installs the Python packages and calls `make check`.

## Documents

The datasheet is `doc/datasheet.rst`. The design review table is `doc/design_review.rst`, and the design failures met so far, with cause and fix, are in `doc/failures.rst`.
