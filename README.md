# Coeda

Coeda is an 8-bit voltage-output DAC hard macro on SKY130. It sets the transmit power ramp and the VGA gain of a duty-cycled 2.4 GHz radio, and its main figure is wake-up: from power-down, OUT holds within 0.5 LSB in under 2 us. A registered code switches a radix-16 resistor network of one res_high_po_2p85 unit (two 4-bit R-2R ladders joined by a 15-unit Rs) between VREFH (0.8 V) and VREFL (0.2 V). A two-stage Miller buffer drives OUT from 0.2 to 0.7625 V (1 LSB = 2.206 mV) into 2 pF. In test mode a sequencer steps all 256 codes on the clock and a transmission gate routes OUT to the test pin ATEST.

```
  CODE[7:0] CLK RST_N PD TEST
       |     |    |    |   |
  +----v-----v----v----v---v----+ D[7:0] +-----------+ G[7:0] +-----------------------+
  | coeda_seq                   |------->| coeda_drv |------->| coeda_ladder          |
  | code register, clock gate,  |        +-----------+        | MSB R-2R ----+-- VLAD |
  | test counter                |                             | LSB R-2R -Rs-+        |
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

The table below is the specification table of the sign-off run `signoff run signoff/coeda.toml` made on the schematic (every block as transistors with estimated wire loads, no extracted layout), copied from its `spec/table.md`. Rows marked pending are listed with their reasons in `signoff/pending`.

RESULTS

## Commands

Two commands set up and run everything on a fresh machine:

| Command | Runs |
|---|---|
| `make typ` | the function and sweep benches at tt, writing `out/sweep_tt.csv` |
| `make check` | synthesis of the sequencer, the Python tests and `signoff run` on each configuration in `signoff/` |

Further targets are `make corners` (the sweep at tt, ss and ff), `make mc` (30 fixed-seed mismatch samples at tt, worst INL and DNL in `out/`) and `make testmode` (all 256 codes at 1 MHz, `out/testmode_tt.csv`). `make plots` redraws the datasheet's curves in `doc/plots/` from tt runs of the sweep, wakeup and step benches. `python3 -m coeda.lin out/sweep_tt.csv` prints INL, DNL, gain and offset of a sweep, and `python3 -m coeda.enob FILE.csv` prints the ENOB of a coherently sampled sine.

## Tools

The project needs ngspice, Yosys, Icarus Verilog, Python 3 with NumPy, pytest and Matplotlib, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs every bench at the corners and samples of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`. `.ci/run` checks that the tools are present, installs the Python packages and calls `make check`.

## Documents

The datasheet is `doc/datasheet.rst`. The design review table is `doc/design_review.rst`, and the design failures met so far, with cause and fix, are in `doc/failures.rst`.
