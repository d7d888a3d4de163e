.. ------------------------------------------------------------------
.. datasheet.rst   Coeda 8-bit voltage-output DAC macro
.. ------------------------------------------------------------------

==================================
Coeda 8-bit voltage-output DAC
==================================

1 Description
=============

Coeda is an 8-bit voltage-output DAC hard macro on SKY130 for the transmit
power ramp and VGA gain control of a duty-cycled 2.4 GHz radio. A code taken
on the rising clock edge switches the legs of a radix-16 resistor network
between VREFH and VREFL, and a unity-gain two-stage Miller buffer drives the
network voltage onto OUT. The output spans 0.2 to 0.7625 V with the
references at 0.8 V and 0.2 V, and one LSB is 0.6 V / 272 = 2.206 mV.

The network is built from a single unit resistor (res_high_po, 5.73 um wide
and 240 um long, 13.67 kohm at tt as the model bench measures it on the
extracted core in the run of section 5). Two 4-bit R-2R ladders, each
terminated in 2R, are joined by a series resistor Rs of 15 units, so the LSB
ladder is divided by 17 and full scale is 255/272 of the reference span. Each
leg has an NMOS switch to VREFL and a low-threshold PMOS switch to VREFH whose
n-well sits at VREFH. The buffer is biased by a beta-multiplier reference with
start-up. In power-down every leg and OUT are parked at VREFL and every
internal node of the buffer and bias is clamped to a rail, so the macro wakes
from the same state after a sleep of any length (section 4.4).

A 12-bit version, coeda12, is built from the same unit with three ladders
and the same buffer and bias (section 12).

2 Pins
======

The macro has one supply and two reference pins. Digital pins are 1.8 V CMOS
on VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - VREFH, VREFL
     - reference
     - 0.8 V and 0.2 V, source impedance 20 ohm or less
   * - CODE[7:0]
     - input
     - code, taken on the rising CLK edge
   * - CLK
     - input
     - clock, up to 50 MHz while awake, 1 MHz in test mode
   * - RST_N
     - input
     - asynchronous reset, active low
   * - PD
     - input
     - power-down, active high, asynchronous
   * - TEST
     - input
     - test mode, active high
   * - OUT
     - output
     - buffered output, 2 pF load
   * - ATEST
     - output
     - test pin, connected to OUT in test mode only
   * - DONE
     - output
     - test sequence finished

3 Operating conditions
======================

The figures of section 5 hold under the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Unit
   * - VDD
     - 1.62 to 1.98
     - V
   * - Temperature
     - -40 to 85
     - C
   * - VREFH, VREFL
     - 0.8, 0.2
     - V
   * - Reference source impedance
     - 20 or less
     - ohm
   * - Reference load, largest over the codes
     - 48.6 (tt), 44.0 (ss), 55.0 (ff)
     - uA
   * - OUT load
     - 2
     - pF
   * - ATEST load
     - 1 Mohm in parallel with 24 pF
     -
   * - CLK in power-down
     - 1 MHz or less, or stopped
     -
   * - Clock and code for the active current limit
     - 1 MHz clock, code held
     -

The active current limit of section 5 holds with a 1 MHz clock and the
code held. A faster clock or a changing code draws more (section 5).

The reference current flows from VREFH into VREFL and is not counted in
VDD. It is zero at code 0 and largest at code 91, where the bits alternate.
The table gives the largest from the nodal model of the network with ideal
switches and 20 ohm in each reference (``python3 -m coeda.network
--unit-ohms R``, ``reference_ua_max``), at the unit resistance that the
model bench measures at each corner (13.67, 15.09 and 12.06 kohm, the
figures in ``coeda/network.py``). The load goes as the inverse of the unit
resistance, so it is larger where res_high_po is low. Because it changes
with code, the voltage drop across the reference source impedance bends the
transfer curve, and the linearity figures are given with 20 ohm in each
reference.

4 Operation
===========

4.1 Modes
---------

The modes follow from PD and TEST, and PD takes precedence.

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 30 20

   * - PD
     - TEST
     - Code to the network
     - Analog part
     - ATEST
   * - 1
     - x
     - 0
     - off, OUT at VREFL
     - open
   * - 0
     - 0
     - registered CODE
     - on
     - open
   * - 0
     - 1
     - test counter
     - on
     - OUT

4.2 Code register and power-down
--------------------------------

CODE is taken on every rising CLK edge while PD is low. PD acts on the analog
part and forces the network code to 0 at once, without a clock. The register
clock is stopped by a clock gate whose enable passes a two-flop synchroniser on
CLK, so the register still takes CODE on the first two rising edges after PD
rises and then holds. While PD is high, eight latches follow CODE, and they
hold it when PD falls. The network takes the latched code as PD falls,
without waiting for a clock, and switches to the register half a period
after the first rising edge that the gate passes. A code written during
power-down is therefore on OUT after the wake-up time, and CODE must be
stable from PD's falling edge until that clock edge.

The PD synchroniser and the clock gate run on the free-running clock in
power-down. Their current grows with the clock rate, so CLK must be 1 MHz or
slower, or stopped, while PD is high (section 5).

RST_N clears the code register, the latches, the test counter and DONE
asynchronously, and sets the PD synchroniser to its power-down state, so a
reset held in power-down keeps the clock gate closed. Its rising edge must
meet the recovery time of the kit's flip-flops to the next rising CLK edge.

4.3 Test mode
-------------

TEST high connects OUT to ATEST through a transmission gate and presents code
0 at once. TEST passes a two-flop synchroniser, after which each rising CLK
edge adds one to the counter, so code n is presented from clock edge n + 2
after TEST rises. After code 255 the counter holds and DONE rises on the next
edge. TEST low, PD high or RST_N low clears the synchroniser, the counter and
DONE without a clock, so a test cut by power-down or restarted begins again
at code 0. DONE must be read before PD is raised.

4.4 Wake-up
-----------

In power-down the bias and buffer are off with every internal node at a
rail, the legs and OUT sit at VREFL, and no current flows from VREFH or
VREFL. When PD falls the bias restarts, and the buffer wakes in three steps:

1. Until a small mirror of the bias current has charged a 0.35 pF capacitor
   past an inverter threshold, the buffer input is held at VREFL, OUT is
   clamped to VREFL, and the gate of the output device (STAGE1) is set by a
   scaled copy of the output stage, so the loop starts at its working point.
   The input pair's tail is held at VSS for as long, so the pair carries
   nothing while the folded-cascode sinks come up.
2. The OUT clamp is then released over about 0.1 us.
3. Once the clamp is off, the input is switched from VREFL to the network,
   and OUT steps to the code as it would in normal use.

The network follows the latched code from the fall of PD, during the first
two steps. OUT therefore leaves VREFL only toward the code. At tt, ss and
ff the excursion at code 0 is under 2 LSB and the overshoot at mid-scale
under 3 LSB. The overshoot is larger at two conditions outside those
corners, ss with low resistance and capacitance at 1.62 V and -40 C (one
of the specification's crossings) and ff at 1.98 V and -40 C, where it
exceeds the 4 LSB of the wake_overshoot row and so fails it (section 8).
The wake-up time to 0.5 LSB, the settled level, the overshoot at code 128
and the excursion above VREFL at code 0 are given in section 5.

OUT after PD release at codes 128 and 0 at tt, against its settled value,
with the 0.5 LSB band (wakeup and wakezero benches of the CI run of
revision 26d9798, extracted core, bias and buffer and the drivers' and the
mux's schematics, with the routed sequencer on transistors at code 128 and
in Icarus at code 0, drawn by ``scripts/plots.py``). The drawn macro wakes
in 1.04 us at tt (section 9.6):

.. image:: plots/wakeup_tt.png
   :width: 480

5 Electrical characteristics
============================

Conditions are those of section 3, with VREFH 0.8 V and VREFL 0.2 V through
20 ohm and OUT into 2 pF, at three corners: tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high resistance and capacitance) and ff (1.98 V, 85 C, low resistance
and capacitance). The figures below come from one whole run of
``signoff run signoff/coeda.toml`` in the clean-clone ``.ci/run`` of
revision 9bc98f7 on eight cores (2026-12-26), which ended SIGNOFF PASS. They
come from transistors: every drawn block (the ladder core, the drivers, the
bias, the buffer and the test mux) as Magic extracted it from its layout,
the core's, the drivers' and the buffer's with each transistor's fingers
joined into one device (section 9). The sequencer is the routed block
(section 10), on transistors or in Icarus as the table after the results
gives. Its transistor netlist is OpenROAD's with the flow's extracted wire
capacitance rather than a layout that signoff extracts, so signoff words
the rows that simulate it on transistors as "on the schematic". The model
rows come from the Verilog-A model (section 11), the sequencer's rows from
Icarus and the flow's rows from OpenROAD. Each figure is the worst at its
corner, over the ten fixed-seed mismatch samples for the linearity rows. A
row judged at one corner only has one figure. The table was typed out from
the run's ``spec/values.csv`` by ``scripts/results_table.py``.

The later clean-clone ``.ci/run`` of revision 51cba42 (2026-12-27, every
configuration SIGNOFF PASS) gives every figure of this table exactly, except
the three linearity rows. Their bench now composes the core and the buffer
(see below), so each mismatch sample draws the two apart: DNL is 0.195 LSB
and INL 0.504 LSB at worst (ff), and row dc_core reads 0.0005 LSB at worst.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14 10

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Unit
   * - DNL, largest magnitude, endpoint fit, every corner and mismatch sample (dnl)
     - 0.215
     - 0.209
     - 0.232
     - at most 0.5
     - LSB
   * - INL, largest magnitude, endpoint fit, every corner and mismatch sample (inl)
     - 0.366
     - 0.328
     - 0.553
     - at most 1
     - LSB
   * - DNL within 0.25 LSB, extracted core (dnl_fine)
     - 0.215
     - 0.209
     - 0.232
     - at most 0.25
     - LSB
   * - total unadjusted error over the function codes, typical corner (function_typ)
     - 0.297
     -
     -
     - at most 3
     - LSB
   * - total unadjusted error over the function codes, every corner (function)
     - 0.297
     - 0.194
     - 0.497
     - at most 3
     - LSB
   * - power-down release to within 0.5 LSB of the final value at code 128 (wakeup)
     - 1.04
     - 1.58
     - 0.733
     - at most 2
     - us
   * - full-scale rising step to within 0.5 LSB into 2 pF (settle_rise)
     - 0.503
     - 0.709
     - 0.355
     - at most 1
     - us
   * - full-scale falling step to within 0.5 LSB into 2 pF (settle_fall)
     - 0.551
     - 0.833
     - 0.383
     - at most 1
     - us
   * - test mode at 1 MHz, every code at ATEST against its DC value at step end (testmode)
     - 0.0547
     - 0.21
     - 0.0379
     - at most 1
     - LSB
   * - buffer phase margin into 2 pF (pm_load)
     - 97.9
     - 104
     - 89
     - at least 55
     - deg
   * - buffer phase margin into 2 pF and the tester load through the mux (pm_tester)
     - 69.1
     - 77.7
     - 60
     - at least 55
     - deg
   * - bias within 10 % of its final current after a slow VDD ramp and after PD release (bias_start)
     - 0.159
     - 0.245
     - 0.113
     - at most 1
     - us
   * - active VDD current, code 128, clock running (idd_active)
     - 98.2
     -
     -
     - at most 120
     - uA
   * - power-down VDD current with the 1 MHz clock running (idd_pd)
     -
     -
     - 0.163
     - at most 1
     - uA
   * - largest INL difference between the Verilog-A model and the transistors (model_inl)
     - 0.000908
     - 0.00136
     - 0.0615
     - at most 0.15
     - LSB
   * - model ENOB from SINAD, coherently sampled 1024-point sine (model_enob)
     - 7.95
     - 7.96
     - 7.92
     - at least 7.5
     - bits
   * - failed checks of the self-checking sequencer bench (seq_failures)
     - 0
     -
     -
     - at most 0
     - count
   * - unknown output bits after reset (seq_reset_x)
     - 0
     -
     -
     - at most 0
     - count
   * - worst setup slack over the slow and fast corners (flow_setup)
     - 1.15
     -
     -
     - at least 0
     - ns
   * - worst hold slack over the slow and fast corners (flow_hold)
     - 0.102
     -
     -
     - at least 0
     - ns
   * - violations after detailed routing (flow_violations)
     - 0
     -
     -
     - at most 0
     - count
   * - OUT settled after wake-up, against the ideal 0.482 V at code 128 (wake_level)
     - 0.0801
     - 0.0133
     - 0.247
     - at most 3
     - LSB
   * - OUT above its settled level after PD release at code 0 (wake_glitch)
     - 1.09
     - 0.79
     - 1.71
     - at most 2
     - LSB
   * - OUT above its settled level after PD release at code 128 (wake_overshoot)
     - 2.87
     - 2.94
     - 1.93
     - at most 4
     - LSB
   * - bias current after the supply ramp and after PD release, against the operating point of the bare beta-multiplier core copied into the bench, at the corner (bias_level)
     - 0.0409
     - 0.459
     - 0.169
     - at most 30
     - %
   * - OUT settled before and after the full-scale steps, against the ideal 0.2 V and 0.7625 V of codes 0 and 255 (step_level)
     - 0.297
     - 0.168
     - 0.497
     - at most 3
     - LSB
   * - ATEST in the two clock periods past the end of code 255, against its DC value (testmode_end)
     - 0.0547
     - 0.21
     - 0.0379
     - at most 1
     - LSB
   * - DONE samples low while a code is presented and high after the edge that ends code 255 (testmode_done)
     - 0
     - 0
     - 0
     - at most 0
     - count
   * - power-down current from VDD, VREFH and VREFL together, each by magnitude, 1 MHz clock running, RST_N high or low (idd_pd_total)
     -
     -
     - 0.168
     - at most 1
     - uA

The benches take the sequencer in one of two forms. On transistors it is
the routed CDL netlist with the extracted capacitance of every net. In
Icarus it is the routed gate-level netlist with the kit's cell models and a
unit delay, run inside ngspice by d_cosim, and its outputs reach the
drivers through 1 kohm with 1 ns edges, as the benches drive every digital
input. The analog part is on transistors in both. The table below gives
the form that each bench of the whole macro uses.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Bench
     - Sequencer
     - Rows
   * - function
     - transistors
     - function_typ, function
   * - wakeup
     - transistors
     - wakeup, wake_level, wake_overshoot
   * - current
     - transistors
     - idd_active, idd_pd, idd_pd_total
   * - testmode
     - Icarus through all 256 codes, and transistors in five segments
     - testmode, testmode_end, testmode_done
   * - step
     - Icarus
     - settle_rise, settle_fall, step_level
   * - wakezero
     - Icarus
     - wake_glitch

The linearity rows take OUT's DC level at each code from a .dc of the core
alone over the 256 codes, composed with a .dc of the buffer over its input
in 10 mV steps, since the buffer's input draws no DC current. At the
nominal draw a .dc of the whole analog part at eight codes must repeat the
composed levels within 0.05 LSB (row dc_core). Before revision ac8f1da the
bench swept the whole analog part, at three times the cost of a run (Coeda
design failures, section 3.26). In a scratch run at tt the composition read
0.0002 LSB from the whole part, and DNL and INL moved from 0.13968 and
0.33296 LSB to 0.13976 and 0.33322 LSB.

The testmode row compares ATEST, read 10 ns before the clock edge that ends
each code at 1 MHz, with OUT's DC value at the same corner from a .dc sweep
of the analog part alone. The long run takes all 256 codes with the
sequencer in Icarus. The five segments keep the whole macro on transistors
for reset and codes 0 to 2, for the carries into codes 64, 128 and 192
(codes 63 to 65, 127 to 129 and 191 to 193) and for codes 253 to 255. A
segment after the first starts with the counter's flip-flops preset to the
code before its first. The long run and the last segment go on for two
clock periods past code 255, where ATEST must still hold code 255
(testmode_end), and DONE must be low at every code and high in those two
periods (testmode_done). Where both forms read a code they agreed to
1e-5 LSB at every corner in the records of the CI run of revision 26d9798,
which were compared for that; those of this section's run were not. The
worst code is 255 at every corner in both runs.

The idd_active row holds code 128 with the 1 MHz clock running, and the
120 uA limit applies under that condition. The active current also grows
with the clock rate, through the register and the clock tree, and with the
rate at which the code changes, since each code bit moves its switch gates
and driver at VDD. The current bench therefore also reads it with the code
held at the 50 MHz awake clock, and with CODE counting up one code a clock
and codes 127 and 128 alternating, which changes every bit, at 1 MHz and at
50 MHz. The ramp windows move two bits a code, as a whole 256-code ramp
does, and read within 0.3 % of a whole 256-code ramp at 50 MHz, which was
run once at tt and at ff outside CI. The table gives the current bench at
tt and ff in the run of this section, and at ss in a ``signoff sim
signoff/coeda.toml current --corner ss`` of the same bench and revision.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - VDD current awake
     - tt
     - ss
     - ff
     - Unit
   * - Code 128 held, 1 MHz clock (idd_active), the static term
     - 98.2
     - 65.5
     - 142.1
     - uA
   * - Code held, 50 MHz clock
     - 118.2
     - 81.6
     - 167.5
     - uA
   * - Counting ramp at 1 MHz
     - 100.6
     - 67.4
     - 145.9
     - uA
   * - Counting ramp at 50 MHz
     - 237.3
     - 178.1
     - 313.7
     - uA
   * - Codes 127 and 128 alternating at 1 MHz
     - 107.9
     - 73.3
     - 155.6
     - uA
   * - Codes 127 and 128 alternating at 50 MHz
     - 598.7
     - 470.0
     - 752.7
     - uA
   * - Clock term, per MHz of clock (code held)
     - 0.41
     - 0.33
     - 0.52
     - uA/MHz
   * - Code term, per MHz of code rate (counting ramp, 50 MHz clock)
     - 2.38
     - 1.93
     - 2.92
     - uA/MHz

The active current is the static term, plus the clock term times the clock
rate above 1 MHz, plus the code term times the code rate. A code that
changes every bit on every edge costs 9.6 uA per MHz of code rate at tt
(alternating codes at 50 MHz against the held code), four times the
counting ramp's term.

The figures with a 50 MHz clock or a changing code, and the clock and code
terms, read low. The bench simulates the routed sequencer with the kit's
standard-cell netlists, which carry no junction areas and no wiring inside
the cells, and the routed netlist adds only the wires between the cells,
so the current that grows with the clock and the code is underestimated.
With a 50 MHz clock and the code held, the macro extracted from its layout
draws more than 120 uA at tt, so the active current limit fails at 50 MHz
(listed in ``signoff/pending`` as idd_active_50mhz). The limit is given
with a 1 MHz clock and the code held (section 3).

In power-down the VDD current rises with the clock rate through the PD
synchroniser and the clock gate. With CLK at 50 MHz the current bench reads
1.41 uA at tt and 3.10 uA at ff (``idd_pd_50mhz_ua`` in the same run, and
``signoff/pending``), a lower bound from the same cell netlists, over the
1 uA limit. CLK is therefore limited to 1 MHz or stopped in power-down.
With the 1 MHz clock the bench reads 0.163 uA at ff (idd_pd), 0.1627 uA
with RST_N held low against 0.1618 uA with RST_N high, and 0.168 uA from
VDD, VREFH and VREFL together (idd_pd_total). These figures come from the
sequencer's schematic and read lower than the macro extracted from its
layout draws. The active current limit is set at tt, and the bench reads
142.1 uA at ff.

OUT's noise is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient. The noise bench
(``make noise``, ``signoff sim signoff/coeda.toml noise --corner tt,ss`` at
revision a5c542b) first checks one res_high_po_5p73 unit of 240 um against
4kTR at the run's temperature (ratio 1.000 at tt and ss, 13.67 and
15.09 kohm), then takes OUT of the analog part at three codes, with the
extracted ladder, bias and buffer, the drivers and the mux from their
schematics, and VREFH and VREFL through 20 ohm. The table gives the density
at three frequencies and the noise integrated from 100 Hz to 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 14 16 16

   * - Corner
     - Code
     - 1 kHz (nV/rtHz)
     - 10 kHz (nV/rtHz)
     - 100 kHz (nV/rtHz)
     - 100 Hz to 1 MHz (uV rms)
     - (LSB rms)
   * - tt
     - 0
     - 65.5
     - 33.6
     - 29.5
     - 32.4
     - 0.0147
   * - tt
     - 128
     - 66.1
     - 33.9
     - 29.8
     - 32.7
     - 0.0148
   * - tt
     - 255
     - 66.6
     - 34.2
     - 30.0
     - 33.0
     - 0.0150
   * - ss
     - 0
     - 65.1
     - 34.7
     - 30.9
     - 35.3
     - 0.0160
   * - ss
     - 128
     - 65.6
     - 35.0
     - 31.2
     - 35.6
     - 0.0161
   * - ss
     - 255
     - 66.7
     - 35.9
     - 32.2
     - 36.9
     - 0.0167

At code 128 the network's own noise, read at VLAD, is 15.0 uV rms at tt and
14.0 uV rms at ss, so the buffer gives about 29 and 33 uV rms of the total.

The network reaches the buffer's input pair through a transmission gate of
nfet_01v8_lvt and pfet_01v8_lvt, which the wake-up sequence closes (section
4.4). Its largest resistance over the output range is 0.90 kohm at tt,
4.38 kohm (229 uS) at ss, 1.62 V and -40 C, at the top of the range, and
0.61 kohm at ff (``switch_kohm`` and ``switch_us`` of the stability bench in
the run of this section, on a copy of the gate's two devices biased as in
operation). The unity-gain frequency into 2 pF is 6.8, 4.0 and 8.7 MHz at
tt, ss and ff, and the open-loop gain at least 81.6 dB (``gbw_mhz`` and
``gain_db`` of the same bench).

The curves below are drawn by ``scripts/plots.py`` from the records of the
clean-clone CI run of revision 26d9798, before the drivers and the test mux
were drawn (extracted core, bias and buffer, the drivers' and the mux's
schematics with estimated wire loads), with the routed sequencer in the
form that each bench takes. The run of this section moves the figures that
they show by under 0.1 us and 0.3 LSB (table above). ``make plots``
makes the same records in runs of its own.

INL and DNL at tt, ss and ff, endpoint fit, without mismatch (the
transistors' sweep of the model bench at each corner):

.. image:: plots/linearity.png
   :width: 480

Full-scale steps at tt into 2 pF (step bench):

.. image:: plots/step_tt.png
   :width: 480

Buffer loop gain and phase at tt with INP at 0.48 V, into 2 pF and into
2 pF with the tester load through the mux (stability bench):

.. image:: plots/loop_gain_tt.png
   :width: 480

ATEST against OUT's DC value at every code in test mode at 1 MHz and tt,
read 10 ns before the clock edge that ends the code (testmode bench):

.. image:: plots/testmode_tt.png
   :width: 480

6 Digital timing
================

The sequencer is placed and routed by the kit's stock OpenROAD flow on
sky130_fd_sc_hd (section 10). Its constraints set the timing that the pins
need, and the flow meets them at the kit's two slow libraries (ss, 1.60 V,
100 C and -40 C) and its fast one (ff, 1.95 V, -40 C) with a 5 % derate on
every delay. At 1.60 V the cells are slower cold than hot, so the cold
library sets the setup slack. The macro ships no timing view, so the times
below count from the rising edge at the CLK pin.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 24

   * - Parameter
     - Min
     - Max
     - Unit
   * - CLK period while awake
     - 20
     -
     - ns
   * - CLK period in power-down, or stopped
     - 1000
     -
     - ns
   * - CODE valid after the previous rising CLK edge
     -
     - 10
     - ns
   * - CODE hold after the rising CLK edge
     - 0.95
     -
     - ns
   * - RST_N rising edge after a rising CLK edge (recovery and removal)
     - 0.95
     - 4.37
     - ns
   * - PD or TEST to D, PDA and TEN
     -
     - 5
     - ns

The constraints count CODE and RST_N from the clock's mean arrival at the
registers. At the pin the CODE hold and the RST_N window move by the clock
tree's insertion delay, which the table below gives at each library, while
the 10 ns CODE valid time holds at the pin as it stands. A code that
changes together with the CLK edge at the pin can be taken wrongly, so
CODE must be held past that edge. The insertion delay is the clock's
arrival at the register nearest the mean arrival, early and late with the
derate, in the flow's timing reports (``build/flow/timing_LIBRARY.rpt`` of
``make seq`` at revision cb8760b, whose slacks are those of section 10.2).
The CODE hold and the start of the RST_N window take the latest early
arrival, and the end of the RST_N window 4 ns after the earliest late
arrival.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Library
     - Early
     - Late
     - Unit
   * - ss_100C_1v60
     - 0.87
     - 0.96
     - ns
   * - ss_n40C_1v60
     - 0.95
     - 1.05
     - ns
   * - ff_n40C_1v95
     - 0.33
     - 0.37
     - ns

CODE has a setup time of 10 ns at 50 MHz. RST_N is released in the
first fifth of the period because it also releases the register that is
clocked on the falling edge (section 4.2). PD and TEST are asynchronous and
pass two-flop synchronisers to the registers, so their edges need no
relation to CLK. A code written while PD is high must stay at the pins from
the falling edge of PD through the first rising edge that the clock gate
passes, which is the third rising edge after PD falls (the fourth when PD
falls close to an edge).

7 Mismatch
==========

The kit carries two model sets for res_high_po. The combined set, which
signoff simulates and from which every simulated mismatch figure of this
datasheet comes, gives each unit a sigma of 0.0206 / sqrt(W L), 0.056 % for
the 5.73 x 240 um unit. The per-device models give a body mismatch of
0.037 / sqrt(W L), 0.100 % per unit. The table below compares the two on
the network alone by nodal analysis (``python3 -m coeda.network --sigma S
--samples 1000 --seed 1`` at revision bf5b496, with S at 0.056 and 0.1):
41 units with independent draws, VREFH and VREFL through 20 ohm and ideal
switches.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 10

   * - Figure over 1000 samples
     - 0.056 % (combined)
     - 0.100 % (per-device)
     - Unit
   * - DNL, median
     - 0.133
     - 0.154
     - LSB
   * - DNL, 99.7th percentile
     - 0.213
     - 0.310
     - LSB
   * - DNL, worst
     - 0.236
     - 0.398
     - LSB
   * - INL, 99.7th percentile
     - 0.351
     - 0.390
     - LSB
   * - Samples with DNL over 0.25 LSB
     - 0
     - 2.5
     - %

The 20 ohm reference feeds alone give DNL of 0.132 LSB and INL of 0.317 LSB
in the same estimate, so the INL is mostly the droop of the code-dependent
reference current. With the feeds at 0 ohm the 99.7th percentile of DNL is
0.161 LSB under the combined model and 0.288 LSB under the per-device one.
The unit therefore meets the 0.5 LSB DNL limit under either model, and the
stretch target of 0.25 LSB under the combined one. Every branch switch is
sized to keep its share of 2R.

The buffer's offset is shared by three device pairs: the input pair, the
folded-cascode sinks and the PMOS mirror. Each pair's share at the input is
the kit's Vt mismatch of the pair, A sqrt(2 / W L) with A of 10.89 mV um
for pfet_01v8_lvt, 5.456 mV um for nfet_01v8_lvt and 5.856 mV um for
pfet_01v8 (the combined models' matching constants), times the pair's gm
over the input pair's gm. The table is a hand calculation from that formula
with the gm of each device from an operating point of the buffer alone at
INP = 0.48 V (schematic, revision a5c542b). The first buffer had 2.81, 2.46
and 1.02 mV, 3.87 mV in all, at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Pair
     - Devices
     - Vt mismatch (mV)
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - Input pair XM1, XM2
     - pfet_01v8_lvt, 360 / 1 um
     - 0.812
     - 0.812
     - 0.812
     - 0.812
   * - Sinks XMN1, XMN2
     - nfet_01v8_lvt, 20 / 9 um
     - 0.575
     - 0.451
     - 0.581
     - 0.362
   * - Mirror XMP1, XMP2
     - pfet_01v8, 9 / 3.5 um
     - 1.476
     - 0.356
     - 0.435
     - 0.302
   * - Buffer offset, one sigma
     -
     -
     - 0.995
     - 1.089
     - 0.939
   * - The same in LSB
     -
     -
     - 0.451
     - 0.494
     - 0.425

The sinks' gm is set by their current and length, not their width, so they
are long (9 um) and carry 8.7 uA at tt, where their gm is 0.78 of the
pair's. At ss the bias current falls and the pair's gm with it, so the
sinks' share is largest there.

``make mc`` runs the sweep bench over fixed-seed mismatch samples of the
whole analog core (network, switches, drivers, bias and buffer): 300 at tt
and 30 each at ss and ff. The figures come from the ``make mc`` run at
revision ce98357 (2026-12-26), with the ladder, the bias and the buffer as
Magic extracted them from the drawn layouts and the drivers and the mux
from their schematics. The table gives the largest magnitude, the mean and
the standard deviation of each figure over the samples. DNL and INL use an
endpoint fit, offset is OUT at code 0 against 0.2 V, gain error is the
endpoint slope against the ideal, and the total unadjusted error is the
largest deviation of OUT from its ideal level over all codes.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt worst
     - tt mean
     - tt sigma
     - ss worst
     - ff worst
     - Unit
   * - DNL
     - 0.228
     - 0.155
     - 0.020
     - 0.226
     - 0.232
     - LSB
   * - INL
     - 0.376
     - 0.338
     - 0.011
     - 0.328
     - 0.561
     - LSB
   * - Offset
     - -1.42
     - -0.07
     - 0.43
     - 1.19
     - -1.41
     - LSB
   * - Gain error
     - -0.109
     - -0.094
     - 0.005
     - -0.105
     - -0.111
     - %
   * - Total unadjusted error
     - 1.74
     - 0.65
     - 0.27
     - 1.47
     - 1.58
     - LSB

Every sample meets the DNL and INL limits, and all 360 have DNL of 0.25 LSB
or less. The mean plus three sigma of DNL is 0.214 LSB at tt (0.239 LSB at
ss and 0.244 LSB at ff). The offset's sigma of 0.43 LSB at tt is the
buffer's, close to the hand figure of the table above. The total unadjusted
error at mean plus three sigma is 1.45 LSB at tt (1.51 at ss and 1.61 at
ff, over 30 samples each), and no sample exceeds 3 LSB. With the first
buffer the offset's sigma was 1.72 LSB and 39 of the 300 samples at tt
exceeded 3 LSB. A 100-sample run with the same sizes before the buffer was
drawn gave an offset sigma of 0.41 LSB and a worst total error of 1.71 LSB.

8 Crossings
===========

Each block's shortest bench was run once, outside CI, at the
specification's crossings (``signoff sim crossings/crossings.toml BENCH
--corner NAME --samples 0``, schematic, no mismatch, runs recorded with
revision 1bfdfd1 on 2026-12-25), with the locked rows and
the rows of section 5 judged there. The crossings are slow and cold at high
supply (ss_cold_high: ss, -40 C, 1.98 V, high R and C), fast and hot at low
supply (ff_hot_low: ff, 85 C, 1.62 V, low R and C), and passives against
transistors (ss_rc_low: ss, -40 C, 1.62 V, low R and C, and ff_rc_high: ff,
85 C, 1.98 V, high R and C). The ss corner itself is slow and cold at low
supply. The start-up bench also ran with a 1 ms supply ramp at ss and ff
(ss_ramp_1ms and ff_ramp_1ms). The table gives every row with a figure.
Its wake-up rows come from the buffer before it was resized and drawn, and
the wakeup bench has not run at the crossings since.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12 12 14 10

   * - Row
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - ss_ramp_1ms
     - ff_ramp_1ms
     - Limit
     - Unit
   * - total unadjusted error over the function codes, typical corner (function_typ)
     - 0.328
     - 0.349
     - 0.301
     - 0.552
     -
     -
     - at most 3
     - LSB
   * - total unadjusted error over the function codes, every corner (function)
     - 0.328
     - 0.349
     - 0.301
     - 0.552
     -
     -
     - at most 3
     - LSB
   * - power-down release to within 0.5 LSB of the final value at code 128 (wakeup), earlier buffer
     - 1.02
     - 0.508
     - 0.681
     - 0.815
     -
     -
     - at most 2
     - us
   * - buffer phase margin into 2 pF (pm_load)
     - 113
     - 103
     - 99.9
     - 112
     -
     -
     - at least 55
     - deg
   * - buffer phase margin into 2 pF and the tester load through the mux (pm_tester)
     - 72
     - 63.8
     - 61.6
     - 72.8
     -
     -
     - at least 55
     - deg
   * - bias within 10 % of its final current after a slow VDD ramp and after PD release (bias_start)
     - 0.176
     - 0.0854
     - 0.101
     - 0.139
     - 0.160
     - 0.0875
     - at most 1
     - us
   * - active VDD current, code 128, clock running (idd_active)
     - 71.9
     - 123
     - 90.8
     - 94.2
     -
     -
     - at most 120
     - uA
   * - power-down VDD current with the 1 MHz clock running (idd_pd)
     - 0.03
     - 0.0899
     - 0.0221
     - 0.161
     -
     -
     - at most 1
     - uA
   * - OUT settled after wake-up, against the ideal 0.482 V at code 128 (wake_level), earlier buffer
     - 0.148
     - 0.092
     - 0.064
     - 0.358
     -
     -
     - at most 3
     - LSB
   * - OUT above its settled level after PD release at code 0 (wake_glitch), earlier buffer
     - 0.942
     - 1.39
     - 1.14
     - 1.35
     -
     -
     - at most 2
     - LSB
   * - OUT above its settled level after PD release at code 128 (wake_overshoot), earlier buffer
     - 0.00131
     - 0
     - 0.00345
     - 0
     -
     -
     - at most 4
     - LSB
   * - bias current after the supply ramp and after PD release, against the bias's own operating point at the corner (bias_level)
     - 5.5e-5
     - 4.6e-5
     - 2.0e-5
     - 2.1e-5
     - 1.2e-4
     - 1.5e-5
     - at most 30
     - %
   * - power-down current from VDD, VREFH and VREFL together, each by magnitude, 1 MHz clock running, RST_N high or low (idd_pd_total)
     - 0.03
     - 0.095
     - 0.0221
     - 0.166
     -
     -
     - at most 1
     - uA

The sweep bench gave DNL and INL of 0.131 and 0.292 LSB at ss_cold_high,
0.161 and 0.389 LSB at ff_hot_low, 0.179 and 0.397 LSB at ss_rc_low and 0.118
and 0.292 LSB at ff_rc_high. The active current limit is set at tt, so the
123 uA at ff_hot_low is printed but not judged.

The two rows of the start-up bench come from later runs of the same command
at revision 7035eae, after the bench began to take its expected current
from the bias's own operating point at the corner. At the two
passives-against-transistors crossings the beta-multiplier current follows
its resistor, as its design equation has it (current in inverse proportion
to the square of R). It settles at 4.89 uA at ss_rc_low, against 3.34 uA at
ss, and at 4.67 uA at ff_rc_high, against 6.80 uA at ff, and starts within
0.14 us at both. The expected currents were 3.64 uA at ss_cold_high,
6.45 uA at ff_hot_low and the corner's own with the 1 ms ramps, and every
run settled at its expectation.

The buffer was resized and drawn, and the bias drawn, after those runs.
The stability, wake-glitch, step and start-up benches then ran again at the
crossings with the same command on the present schematics (revision
59545ee). The first run of the wake-glitch bench there gave 3.57 LSB at
ss_rc_low, which the clamp's slower release mended (Coeda design failures,
section 1.13). The table gives the rows of these runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12 12 14 10

   * - Row
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - ss_ramp_1ms
     - ff_ramp_1ms
     - Limit
     - Unit
   * - full-scale rising step to within 0.5 LSB into 2 pF (settle_rise)
     - 0.717
     - 0.38
     - 0.406
     - 0.661
     -
     -
     - at most 1
     - us
   * - full-scale falling step to within 0.5 LSB into 2 pF (settle_fall)
     - 0.732
     - 0.384
     - 0.442
     - 0.661
     -
     -
     - at most 1
     - us
   * - buffer phase margin into 2 pF (pm_load)
     - 108
     - 93
     - 97.2
     - 101
     -
     -
     - at least 55
     - deg
   * - buffer phase margin into 2 pF and the tester load through the mux (pm_tester)
     - 78.7
     - 64.2
     - 67.9
     - 72.3
     -
     -
     - at least 55
     - deg
   * - bias within 10 % of its final current after a slow VDD ramp and after PD release (bias_start)
     - 0.179
     - 0.0809
     - 0.101
     - 0.14
     - 0.159
     - 0.0878
     - at most 1
     - us
   * - OUT above its settled level after PD release at code 0 (wake_glitch)
     - 0.869
     - 1.38
     - 1.12
     - 1.31
     -
     -
     - at most 2
     - LSB
   * - bias current after the supply ramp and after PD release, against the bias's own operating point at the corner (bias_level)
     - 5.49e-05
     - 4.65e-05
     - 2.05e-05
     - 2.14e-05
     - 0.00012
     - 1.47e-05
     - at most 30
     - %
   * - OUT settled before and after the full-scale steps, against the ideal 0.2 V and 0.7625 V of codes 0 and 255 (step_level)
     - 0.281
     - 0.314
     - 0.221
     - 0.422
     -
     -
     - at most 3
     - LSB

The wakeup bench was not among these runs. On the present design OUT
overshoots by more than 4 LSB after PD release at code 128 at ss_rc_low,
with the whole macro extracted from its layout, and at ff, 1.98 V and
-40 C, with the analog part's blocks extracted. Both fail the 4 LSB
wake_overshoot row, which ``signoff/pending`` lists as
wake_overshoot_crossings. At tt, ss and ff the overshoot stays under 3 LSB
(section 5).

The bias_level figures of this table are against the bias's own operating
point, as the bench then took it. The start-up bench now takes its
expectation from a copy of the bare beta-multiplier core in the bench
(Coeda design failures, section 3.20), and its two
passives-against-transistors runs were repeated with it (``signoff sim
crossings/crossings.toml startup --corner ss_rc_low`` and ``ff_rc_high``
with ``--samples 0``, schematics, after revision 8325445): bias_level reads
0.0002 % at ss_rc_low and 0.030 % at ff_rc_high, against expected currents
of 4.890 and 4.672 uA, bias_start 0.101 and 0.140 us, and the start-up
branch draws 0.00001 and 0.0014 uA after start (``startup_ua``).

9 Layout
========

9.1 Core
--------

The core (coeda_ladder) is drawn by a Magic script. The 41 units lie in one
row of 45 slots with two dummies at each end. The MSB ladder takes the 13
middle slots, each 2R leg as a pair of slots at equal distance on either
side of the centre, so every leg shares the array's centroid. The LSB ladder
and Rs lie outside it. Below the array a row of ten PMOS columns (the eight
branch switches and two dummies) sits in one n-well at VREFH, with the NMOS
switches and the two always-on termination NMOS beside them. The core
measures about 107,000 um2 (``coeda_ladder.area_um2`` of the core's sign-off
run in the CI of revision 0400644), and Magic extracts 3.1 pF of wiring
capacitance (the sum of the capacitors in ``signoff extract``'s netlist,
made by ``make layout`` at revision a238c65).

The extracted core is signed off alone by ``signoff run signoff/core.toml``
(``make core``): zero DRC errors, an LVS match, and DNL of the core with its
VREFH and VREFL fed through 20 ohm, over ten mismatch samples at each corner.

The table gives the rows of that configuration in the clean-clone
``.ci/run`` of revision 26d9798 on eight cores (``signoff run
signoff/core.toml`` within ``make check``, extracted core, SIGNOFF PASS),
the same figures as in the run of revision 2b82812 before the buffer was
resized. Every row draws its ten samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 52 14 14 10 10

   * - Row
     - Worst
     - Where
     - Limit
     - Unit
   * - DNL of the extracted core, every corner (core_dnl)
     - 0.260
     - ff sample 1
     - at most 0.5
     - LSB
   * - INL of the extracted core, every corner (core_inl)
     - 0.418
     - ff sample 1
     - at most 1
     - LSB
   * - DNL within 0.25 LSB, stretch (core_dnl_fine)
     - 0.260
     - ff sample 1, 1 of 30 over
     - at most 0.25
     - LSB

The whole-macro benches of section 5 simulate the extracted core. Magic
extracts each finger of a branch switch as a device (448 transistors against
the schematic's 22), on which the sweep bench runs about ten times as long, so
``make layout`` has signoff extract the core and ``scripts/join_fingers.py``
join the fingers of each transistor into one device of the same total width,
with nf fingers and the junction areas summed by net. signoff/coeda.toml names
that netlist as the core's extraction, and signoff checks it against the
schematic and against Magic's capacitance. Without mismatch at tt the sweep
bench gives DNL 0.1396 LSB and INL 0.3328 LSB on the joined extraction
(``signoff sim signoff/coeda.toml sweep --corner tt --samples 0``, recorded
with revision fc9c531), and 0.140 LSB and 0.333 LSB on the unjoined one in
an earlier run of the same command.

The drawn core (``scripts/layout_png.py`` with KLayout on the GDS of
``make layout`` at revision a238c65, which gives this picture byte for byte):

.. image:: plots/coeda_ladder_layout.png
   :width: 480

9.2 Buffer
----------

The buffer (coeda_opamp) is drawn by layout/coeda_opamp.tcl in two rows of
devices from the kit's generators with one channel of metal3 tracks between
them, one track a net. The input pair lies in the PMOS row as dummy, XM1,
XM2, XM2, XM1, dummy, nine fingers of 20 um each, in one n-well at TAIL
inside its own n-tap ring. The sinks and the PMOS mirror are each drawn as
dummy, A, B, B, A, dummy under one gate bar. XRZ stands upright beside the
output stage, and Cc is two MIM plates of 29.4 by 30 um beyond it (the
generator draws no plate over 30 um). XRZ's STAGE1 end sits on the STAGE1
track, its other end climbs to metal4 and runs straight onto Cc's top
plate, and the OUT track runs into the bottom plate. The power-down, hold
and wake-up devices sit beside the nodes that they clamp.

9.3 Bias
--------

The bias (coeda_bias) is drawn by layout/coeda_bias.tcl. Its NMOS row holds
the unit XMN1 in the middle, the four XMN2 units and the two output units
about it (XMN2A, XMO1, XMN2B, XMN1, XMN2C, XMO2, XMN2D) with a dummy at
each end, inside one p-tap ring. The PMOS pair sits in one n-well with end
dummies, the resistor lies along the bottom with a dummy bar on each side,
and the start-up devices and their two capacitors sit beside the core.

9.4 Drivers
-----------

The drivers (coeda_drv) are drawn by layout/coeda_drv.tcl as eight equal
chains in one row at the switch row's column pitch of 28.5 um, in the
columns' bit order (3, 2, 6, 5, 7, 4, 0, 1 from the left). Each chain has
its NMOS below and its PMOS above in one n-well at VDD, with the VSS and VDD
rails along the bottom and top edges. D enters on metal2 at the bottom edge
under its column, and G leaves on metal3 at the top edge 1.5 um right of the
column's centre, where it climbs straight into the switch row, so the eight
gate lines of the macro have one length. The drivers' extraction is
finger-joined like the core's (96 transistors become 48).

9.5 Test mux
------------

The test mux (coeda_tmux) is drawn by layout/coeda_tmux.tcl as two columns
4.2 um wide in all, the enable inverter on the left and the pass pair on the
right, the NMOS below and the PMOS above in one n-well at VDD. IN enters on
metal3 at the left edge, OUT (ATEST) leaves on metal3 at the right edge and
TEN enters on metal2 at the bottom edge. The extracted mux is 0.607
kohm at ss and the top of the range, against 0.596 kohm on its schematic,
and 78.2 ohm at ff at the bottom of the range, where the buffer's phase
margin into the tester load is least (78.3 ohm on the schematic).

9.6 Top level
-------------

The top level (layout/coeda.tcl) places the five drawn blocks and the
sequencer's GDS as the OpenROAD flow wrote it, and joins them with straight
wires on metal2 to metal4. From the bottom edge up the macro holds the
digital pins, the routed sequencer, ten metal3 tracks for the sequencer's
outputs, the drivers, the ladder core with its switch row at the bottom,
the buffer, and the bias and the test mux above the buffer. Each block's
outline and pin shapes are read from its GDS by scripts/pins.py, so the top
level follows a block that is drawn again. The whole macro measures 340.0
by 599.4 um, 203,803 um2 (``coeda.area_um2`` of signoff/macro.toml).

Each D line rises on metal2 from the sequencer's top edge to its own metal3
track and climbs on metal4 to its driver's input. The eight gate lines run
on metal3 from the drivers' top edge to the bottom gate bar of each PMOS
switch, each 24.7 um long. The network output VLAD meets the buffer's INP
on one metal4 line, IB and PDA reach the buffer and the bias above it on
metal4, and PDA and TEN climb on metal4 in the channel right of the core.
The buffer's INN joins OUT above the buffer, OUT runs on metal4 to the top
edge with the mux beside it, and ATEST runs on metal4 from the mux to the
top edge.

VSS and VDD form two rings 4 um wide, VSS outside, with metal4 sides and
metal5 across the top and bottom, so that every signal leaves under them.
The drivers', the core's and the mux's metal1 rails are carried to the
rings' sides, the buffer's and the bias's metal3 supply tracks are strapped
on metal4 to the top of the rings, and the core's VDD, which holds only the
termination gates, takes one metal4 strap. The routed sequencer has its own
metal4 and metal5 straps, so the top level keeps its metal off the
sequencer's area and meets the metal5 straps at their ends from both sides
of the rings. VREFH and VREFL enter at the left edge on metal2 as wide as
the switch row's rails (8.4 and 4.0 um), each on its own wire. The buffer's
pull-down to VREFL takes a separate 1 um metal3 wire from the VREFL pin,
so the network's reference wire carries the network's current alone.

Magic writes the macro's GDS and LEF (``make layout``, ``lef write -hide``,
which covers every layer outside the pins with obstructions). The LEF's
pins are given below, each as the rectangle of its own net's metal at the
macro's edge, with the power rings' left sides as VDD and VSS (typed out by
``scripts/lef_pins.py build/layout/coeda.lef``). The origin is the lower
left corner of the outline.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 40

   * - Pin
     - Side
     - Layer
     - Position (um)
   * - VDD
     - ring
     - metal4
     - x 7.000 to 11.000, y 7.000 to 592.420
   * - VSS
     - ring
     - metal4
     - x 1.000 to 5.000, y 1.000 to 598.420
   * - VREFH
     - left
     - metal2
     - y 139.595 to 147.995
   * - VREFL
     - left
     - metal2
     - y 121.105 to 125.105
   * - CLK
     - bottom
     - metal2
     - x 181.830, 0.14 wide
   * - RST_N
     - bottom
     - metal2
     - x 186.890, 0.14 wide
   * - PD
     - bottom
     - metal2
     - x 191.950, 0.14 wide
   * - TEST
     - bottom
     - metal2
     - x 197.010, 0.14 wide
   * - CODE7
     - bottom
     - metal2
     - x 141.350, 0.14 wide
   * - CODE6
     - bottom
     - metal2
     - x 146.410, 0.14 wide
   * - CODE5
     - bottom
     - metal2
     - x 151.470, 0.14 wide
   * - CODE4
     - bottom
     - metal2
     - x 156.530, 0.14 wide
   * - CODE3
     - bottom
     - metal2
     - x 161.590, 0.14 wide
   * - CODE2
     - bottom
     - metal2
     - x 166.650, 0.14 wide
   * - CODE1
     - bottom
     - metal2
     - x 171.710, 0.14 wide
   * - CODE0
     - bottom
     - metal2
     - x 176.770, 0.14 wide
   * - OUT
     - top
     - metal4
     - x 269.545, 1.00 wide
   * - ATEST
     - top
     - metal4
     - x 278.245, 1.00 wide
   * - DONE
     - bottom
     - metal2
     - x 136.290, 0.14 wide

The whole macro is signed off by ``signoff run signoff/macro.toml`` (``make
macro``): zero DRC errors in Magic's full rules and in the kit's KLayout
deck, an LVS match of the whole macro, the routed sequencer included, with
the list of every leaf block's file, the two upper levels and the
sequencer's netlist without wire capacitors as its schematic, the LEF
check, and row macro_wakeup on the extraction at every corner: 1.04, 1.53 and 0.74 us at tt, ss and ff.
Magic extracts 6.53 pF of wiring capacitance in the whole macro
(``coeda.wiring_fF``). The bench simulates the extraction with each
transistor's fingers joined (2342 transistors become 1671), which takes
its run at tt from 6.6 to 4.2 minutes with a wake-up time within 0.01 us.

The whole macro (``scripts/layout_png.py coeda`` with KLayout on the GDS of
``make layout``):

.. image:: plots/coeda_layout.png
   :width: 420

9.7 Drawn blocks
----------------

Each drawn block is signed off alone by its own configuration (``make
core``, ``make opamp``, ``make bias``, ``make drv``, ``make tmux``): zero
DRC errors in Magic and KLayout, an LVS match and its own row on the
extraction. The macro's benches in signoff/coeda.toml simulate all five
extractions, the ladder's, the buffer's and the drivers' with their fingers
joined by ``scripts/join_fingers.py`` (164 transistors of the buffer become
50), and signoff/macro.toml the extraction of the whole drawn macro. The
table gives each block's size and its rows in the run named below it.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 30 10 10

   * - Block
     - Size (um)
     - Area (um2)
     - Own row (configuration)
     - Worst
     - Limit
   * - coeda_ladder
     - 294.0 by 363.6
     - 106,906
     - core_dnl, core_inl (core.toml)
     - 0.260, 0.418 LSB
     - 0.5, 1 LSB
   * - coeda_opamp
     - 229.6 by 63.2
     - 14,513
     - buffer_pm (opamp.toml)
     - 60.0 deg (ff)
     - 55 deg
   * - coeda_bias
     - 70.7 by 28.8
     - 2,036
     - bias_alone_start (bias.toml)
     - 0.244 us (ss)
     - 1 us
   * - coeda_drv
     - 228.0 by 13.6
     - 3,101
     - drv_edge (drv.toml)
     - 1.10 ns (ss)
     - 2 ns
   * - coeda_tmux
     - 4.2 by 19.5
     - 82
     - tmux_ron (tmux.toml)
     - 0.607 kohm (ss)
     - 0.7 kohm
   * - coeda_seq
     - 67.4 by 67.4
     - 4,543
     - flow_setup, flow_hold (coeda.toml)
     - 1.147, 0.102 ns
     - 0, 0 ns
   * - coeda (macro)
     - 340.0 by 599.4
     - 203,803
     - macro_wakeup (macro.toml)
     - 1.53 us (ss)
     - 2 us

The sizes are the GDS's bounding boxes (the sequencer's its die), the areas
``CELL.area_um2`` and the rows' worst figures those of the clean-clone
``.ci/run`` of revision 9bc98f7 on eight cores, where every configuration
ended SIGNOFF PASS with zero DRC errors and an LVS match. Magic extracts
3.1 pF of wiring capacitance in the core, 1.14 pF in the buffer (186 fF between VDD and VSS, 160 fF from the TAIL well to VSS and 156 fF from OUT to ZERO, about 4 % on Cc), 0.14 pF in the bias, 0.37 pF in the drivers (about 6 fF on each gate line inside the block), 22 fF in the mux and 6.5 pF in the whole macro (``CELL.wiring_fF`` of the same runs). The buffer's extraction into
2 pF and into the tester load gives a phase margin of 69.0, 77.6 and 60.0 degrees
at tt, ss and ff (buffer bench), the extracted bias starts in 0.160, 0.244 and 0.112
us after its slow supply ramp and PD release (bias bench), the extracted
drivers give a slowest gate-line edge of 0.80, 1.10 and 0.70 ns into the extracted
switch row (drv bench), and the extracted mux 0.157, 0.607 and 0.109 kohm at most over
the output span (tmux bench).

The table below sets the worst figure of each row of the whole macro, over
every corner and sample, from the CI run above (every drawn block
extracted) beside the same benches with every block from its schematic
(``signoff sim signoff/coeda.toml BENCH --schematic`` for every bench but
the sequencer's and the flow's, at revision 9bc98f7 with the CI's build).
It was typed out by ``scripts/results_table.py --against``. No schematic
carries estimated wire loads any more, so the schematic side has no wiring
at all in the analog blocks.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 8

   * - Row
     - Extracted
     - Schematic
     - Limit
     - Unit
   * - DNL, largest magnitude, endpoint fit, every corner and mismatch sample (dnl)
     - 0.232 (ff)
     - 0.206 (ff)
     - at most 0.5
     - LSB
   * - INL, largest magnitude, endpoint fit, every corner and mismatch sample (inl)
     - 0.553 (ff)
     - 0.508 (ff)
     - at most 1
     - LSB
   * - DNL within 0.25 LSB, extracted core (dnl_fine)
     - 0.232 (ff)
     - 0.206 (ff)
     - at most 0.25
     - LSB
   * - total unadjusted error over the function codes, typical corner (function_typ)
     - 0.297 (tt)
     - 0.297 (tt)
     - at most 3
     - LSB
   * - total unadjusted error over the function codes, every corner (function)
     - 0.497 (ff)
     - 0.497 (ff)
     - at most 3
     - LSB
   * - power-down release to within 0.5 LSB of the final value at code 128 (wakeup)
     - 1.58 (ss)
     - 1.43 (ss)
     - at most 2
     - us
   * - full-scale rising step to within 0.5 LSB into 2 pF (settle_rise)
     - 0.709 (ss)
     - 0.792 (ss)
     - at most 1
     - us
   * - full-scale falling step to within 0.5 LSB into 2 pF (settle_fall)
     - 0.833 (ss)
     - 0.826 (ss)
     - at most 1
     - us
   * - test mode at 1 MHz, every code at ATEST against its DC value at step end (testmode)
     - 0.21 (ss)
     - 0.206 (ss)
     - at most 1
     - LSB
   * - buffer phase margin into 2 pF (pm_load)
     - 89 (ff)
     - 90.6 (ff)
     - at least 55
     - deg
   * - buffer phase margin into 2 pF and the tester load through the mux (pm_tester)
     - 60 (ff)
     - 61.5 (ff)
     - at least 55
     - deg
   * - bias within 10 % of its final current after a slow VDD ramp and after PD release (bias_start)
     - 0.245 (ss)
     - 0.159 (ss)
     - at most 1
     - us
   * - active VDD current, code 128, clock running (idd_active)
     - 98.2 (tt)
     - 98.3 (tt)
     - at most 120
     - uA
   * - power-down VDD current with the 1 MHz clock running (idd_pd)
     - 0.163 (ff)
     - 0.161 (ff)
     - at most 1
     - uA
   * - largest INL difference between the Verilog-A model and the transistors (model_inl)
     - 0.0615 (ff)
     - 0.0615 (ff)
     - at most 0.15
     - LSB
   * - model ENOB from SINAD, coherently sampled 1024-point sine (model_enob)
     - 7.92 (ff)
     - 7.92 (ff)
     - at least 7.5
     - bits
   * - OUT settled after wake-up, against the ideal 0.482 V at code 128 (wake_level)
     - 0.247 (ff)
     - 0.247 (ff)
     - at most 3
     - LSB
   * - OUT above its settled level after PD release at code 0 (wake_glitch)
     - 1.71 (ff)
     - 1.66 (ff)
     - at most 2
     - LSB
   * - OUT above its settled level after PD release at code 128 (wake_overshoot)
     - 2.94 (ss)
     - 0 (tt)
     - at most 4
     - LSB
   * - bias current after the supply ramp and after PD release, against the operating point of the bare beta-multiplier core copied into the bench, at the corner (bias_level)
     - 0.459 (ss)
     - 0.0156 (ff)
     - at most 30
     - %
   * - OUT settled before and after the full-scale steps, against the ideal 0.2 V and 0.7625 V of codes 0 and 255 (step_level)
     - 0.497 (ff)
     - 0.497 (ff)
     - at most 3
     - LSB
   * - ATEST in the two clock periods past the end of code 255, against its DC value (testmode_end)
     - 0.21 (ss)
     - 0.206 (ss)
     - at most 1
     - LSB
   * - DONE samples low while a code is presented and high after the edge that ends code 255 (testmode_done)
     - 0 (tt)
     - 0 (tt)
     - at most 0
     - count
   * - power-down current from VDD, VREFH and VREFL together, each by magnitude, 1 MHz clock running, RST_N high or low (idd_pd_total)
     - 0.168 (ff)
     - 0.166 (ff)
     - at most 1
     - uA

The blocks' own rows and the whole macro's row are set beside their
schematics in the same way (``signoff sim signoff/NAME.toml BENCH
--schematic`` for core, opamp, bias, drv, tmux and macro at the same
revision; the macro's schematic is the list of section 9.6, with the
routed sequencer's netlist and its wire capacitance):

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 8

   * - Row (configuration)
     - Extracted
     - Schematic
     - Limit
     - Unit
   * - DNL of the core alone (core_dnl, core.toml)
     - 0.260 (ff)
     - 0.211 (ss)
     - at most 0.5
     - LSB
   * - INL of the core alone (core_inl, core.toml)
     - 0.418 (ff)
     - 0.411 (ff)
     - at most 1
     - LSB
   * - Buffer phase margin into the tester load (buffer_pm, opamp.toml)
     - 60.0 (ff)
     - 61.5 (ff)
     - at least 55
     - deg
   * - Bias start alone (bias_alone_start, bias.toml)
     - 0.244 (ss)
     - 0.159 (ss)
     - at most 1
     - us
   * - Slowest gate-line edge (drv_edge, drv.toml)
     - 1.099 (ss)
     - 1.088 (ss)
     - at most 2
     - ns
   * - Largest mux on-resistance (tmux_ron, tmux.toml)
     - 0.607 (ss)
     - 0.596 (ss)
     - at most 0.7
     - kohm
   * - Wake-up of the whole macro (macro_wakeup, macro.toml)
     - 1.53 (ss)
     - 1.44 (ss)
     - at most 2
     - us

The extracted buffer adds up to 2.9 LSB of overshoot after PD release at
code 128 (none on the schematic) and 0.1 to 0.15 us to the wake-up time at
ss, and the extracted bias starts 0.085 us later at ss. INL at ff is
0.55 LSB extracted and 0.51 LSB on the schematics. The drivers' own wiring
slows the gate-line edge by 0.01 ns.

The drawn buffer and bias (``scripts/layout_png.py`` with KLayout on the
GDS of ``make layout`` at revision a5c542b):

.. image:: plots/coeda_opamp_layout.png
   :width: 560

.. image:: plots/coeda_bias_layout.png
   :width: 400

10 Sequencer
============

10.1 Verification
-----------------

The sequencer (rtl/coeda_seq.sv) is checked in Icarus by a self-checking
testbench, tb/coeda_seq_tb.sv, around the RTL and a SystemVerilog model of
the analog part that turns D, PDA and TEN into OUT and ATEST levels. The same
testbench runs again on the netlist that Yosys synthesises from the RTL,
with the kit's cell models and a unit delay. It runs the sequences below on
a 50 MHz clock and counts every check that fails.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Sequence
     - Checked
   * - Codes on the rising edge
     - D and OUT take each of 50 codes (48 drawn with a fixed seed, 255 and
       0) from the rising edge
   * - PD raised
     - D is 0 and OUT at VREFL at once, and the register holds through
       later edges
   * - Code written in power-down
     - the code at the pins when PD falls is on D at once, and the register
       takes over without a step
   * - RST_N low in power-down
     - no gated clock edge while the reset is held, with CLK running
   * - PD released near a rising edge
     - PD falls from 4 ns before to 4 ns after the edge in 0.5 ns steps, with
       CODE changing 2 ns before or after, and D shows the written code, then
       the next one, never a mix of their bits
   * - Test sequence
     - code 0 from TEST, then one code per edge from 0 to 255, then 255 held
       and DONE set until TEST falls
   * - Test restarted in power-down
     - TEST lowered and raised while PD gates the clock, after which the test
       starts at code 0 with DONE clear
   * - PD raised in the middle of a test
     - D forced to 0 and TEN low at once, and the test starting again at code
       0 after release, also after a PD pulse shorter than the synchroniser
   * - RST_N during a test
     - counter, DONE and register cleared, and the test starting again at
       code 0

A second Icarus test, tb/coeda_seq_reset_tb.sv, applies RST_N with every
other input in each of its states (PD, TEST, and CLK running or stopped) on
the RTL and on the synthesised netlist, where every flip-flop starts
unknown, and counts the output bits that are unknown after the reset. Both
run as the seq bench of the sign-off configuration (``python3 -m coeda.seq``),
which also checks that the sequencer's SPICE netlist holds the same
flip-flops, latches and clock gate as the synthesised one. In the run of
section 5 the testbench made 17,421 checks on the RTL and as many on the
netlist with no failure, and no output bit was unknown after reset in 32
samples on each.

10.2 Implementation
-------------------

``flow/run.sh`` runs the stock OpenROAD flow on the kit's sky130hd platform
(configuration in flow/) from the RTL to a routed layout, with the
constraints of section 6. The flow repairs against three corners, the
kit's ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 libraries, and the flow
bench then times the routed block with its extracted parasitics at each
library alone, in its own OpenSTA session (``flow/timing.tcl``), and gives
the worst of the three. The clock tree is built on the gated clock alone,
so that no buffer on CLK switches in power-down. The clkdlybuf4s15 cells
are not used, because Magic's full rules find licon.8a in them as they are
read into the macro (input and hold buffers are clkdlybuf4s25_1 instead).
``flow/pins.tcl`` fixes the pins on metal2 for the top level: D3, D2, D6,
D5, D7, D4, D0, D1, PDA and TEN on the top edge in the order of the
drivers' columns, and DONE, CODE7 to CODE0, CLK, RST_N, PD and TEST on the
bottom edge. The table gives the flow's figures from the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20 10

   * - Figure
     - Value
     - Limit
     - Unit
   * - Worst setup slack, three libraries
     - 1.147
     - at least 0
     - ns
   * - Setup slack at ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95
     - 1.525, 1.147, 3.741
     -
     - ns
   * - Worst hold slack, three libraries
     - 0.102
     - at least 0
     - ns
   * - Hold slack at ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95
     - 0.385, 0.359, 0.102
     -
     - ns
   * - Violations after detailed routing
     - 0
     - at most 0
     - count
   * - Cells without taps
     - 111
     -
     -
   * - Die area
     - 4543
     -
     - um2

The worst setup path at both slow libraries runs from TEST to D3, which
the constraints hold to 5 ns. With all three libraries loaded in one
session OpenROAD's own end-of-flow report gives 1.071 ns of setup
slack, because it then takes the mean clock arrival over the corners together,
so the bench's figures come from one library a session, as signoff times
a block.

The sequencer that the whole-macro benches simulate on transistors is
OpenROAD's CDL netlist of the routed design (write_cdl with the kit's cell
netlists), with a capacitor on every net that carries the wire capacitance
of the flow's own extraction (``flow/netlist.tcl``, made by ``make seq``).
The kit's cell netlists carry no junction areas and no wiring inside the
cells, so the current that the sequencer draws as it switches reads low in
the current bench (section 5).
The same run writes the netlist without the capacitors, which the macro's
LVS takes as the sequencer's schematic. The benches that take the sequencer
in Icarus run the flow's routed gate-level netlist, compiled by ``make
seq`` with the kit's cell models and a unit delay, and the testmode bench
first checks that it holds the same cells as the CDL netlist.

11 Behavioural model
====================

model/coeda.va is an event-free Verilog-A model of the analog part
(coeda_analog: network, switches, buffer, power-down and test mux), compiled
by OpenVAF. Each bit is a smooth function of its input voltage that sets the
conductances of its two switch branches. The network is written out as its
41 unit conductances, so the model draws the code-dependent reference
current through VREFH and VREFL and reproduces the droop across their source
impedance. The buffer is a static curve (offset, gain and a cubic term about
mid-span) followed by a slew-limited single pole. PD moves OUT to VREFL, and
after release the output is held at VREFL until an enable node, rising with
the wake-up time constant, passes one half.

The model bench (``python3 -m coeda.model``, ``make model`` at tt) measures
the parameters on transistors at each corner: the unit resistance and both
switch resistances on the network, the buffer's static curve and the mux
resistance from a DC sweep, and the slew rate, pole and wake-up time
constant from transients of the bias and buffer. It then runs the model's
256-code sweep beside the transistors' sweep bench at the same corner, and
a coherently sampled sine of 31 cycles in 1024 points at 1 us a sample. The
table gives the parameters and the figures of the run of section 5. The
parameters come from every drawn block as extracted, the mux's resistance
from its extraction (598 ohm at ss on its schematic). The sweep, INL and ENOB figures marked model
come from the model.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Parameter or figure
     - tt
     - ss
     - ff
     - Unit
   * - Unit resistance
     - 13667
     - 15088
     - 12062
     - ohm
   * - NMOS switch resistance
     - 21.6
     - 23.1
     - 22.7
     - ohm
   * - PMOS switch resistance
     - 18.6
     - 31.4
     - 15.3
     - ohm
   * - Buffer offset at mid-span
     - -0.126
     - 0.138
     - -0.538
     - mV
   * - Buffer gain
     - 1.00000
     - 0.99997
     - 0.99997
     -
   * - Buffer cubic term
     - 5.39e-05
     - -2.63e-06
     - 5.83e-03
     - 1/V2
   * - Slew rate
     - 1.81
     - 1.10
     - 2.93
     - V/us
   * - Pole time constant
     - 46.4
     - 67.4
     - 32.6
     - ns
   * - Wake-up time constant
     - 1040
     - 1634
     - 727
     - ns
   * - Test mux resistance at 0.7625 V
     - 158
     - 609
     - 109
     - ohm
   * - INL, transistors
     - 0.3330
     - 0.2981
     - 0.4565
     - LSB
   * - INL, model
     - 0.3330
     - 0.2981
     - 0.3988
     - LSB
   * - DNL, model
     - 0.1401
     - 0.1342
     - 0.1572
     - LSB
   * - Largest INL difference (model_inl)
     - 0.0009
     - 0.0014
     - 0.0615
     - LSB
   * - SINAD, model
     - 49.60
     - 49.65
     - 49.44
     - dB
   * - ENOB, model (model_enob)
     - 7.946
     - 7.956
     - 7.920
     - bits

The model's INL follows the transistors' to within 0.002 LSB at tt and ss
and 0.061 LSB at ff, against the 0.15 LSB limit. At ff the buffer's input
pair is close to the edge of saturation at the bottom of the range, and its
transfer curve bends there more than a cubic term follows (the fit leaves
122 uV, against 1.2 uV at tt). The ENOB of about 7.9 bits is that of the
8-bit quantisation with the model's INL.

The wake-up time constant is taken from the transistors' wake-up and not
from the bias current, which settles in about 15 ns. OUT is held at VREFL
for about half a microsecond after release while the wake-up sequence
(section 4.4) runs, and the model holds it for the same time. A compensation
capacitor sized for the 2 pF load alone, the planted op-amp fault of the
sign-off configuration, fails the phase margin into the tester load and
moves the model's slew rate at tt from 1.8 to 4.0 V/us and its pole from 46
to 9.5 ns (model bench on the faulty copy with the buffer redrawn and
extracted, ``signoff sim`` at tt).

12 The 12-bit version, coeda12
===============================

12.1 Design
-----------

coeda12 is a second macro in this project, for the finer gain steps of the
same radio. It keeps the 8-bit macro's pins (CODE widens to CODE[11:0]),
references, output span, loads, supplies and modes, and reuses coeda_opamp
and coeda_bias unchanged, as drawn. The network, the drivers, the test mux
and the sequencer's width are its own. Its rows are the project's own, in
``signoff/coeda12.toml`` with ``signoff/coeda12.limits.toml``, and its
blocks are first cuts on transistors that are not drawn yet.

The network has three radix-16 R-2R ladders of the 8-bit's unit
(res_high_po_5p73, L = 240 um): L for bits 3 to 0, M for bits 7 to 4 and H
for bits 11 to 8, each 2R-terminated through an always-on NMOS. Rs1, 15
units, joins L's output to M's, as in the 8-bit. Rs2 joins M's output to
VLAD, H's output. The first two ladders have a Thevenin resistance of
16R/17 at M's output, so radix 16 at VLAD needs R / (16R/17 + Rs2) = 17/256,
which makes Rs2 = 240R/17. It is built exactly from 14 units in series with
two units in series shunted by eight in parallel. The weights are 2048 to
256 LSB12 for H, 128 to 16 for M and 8 to 1 for L, 1 LSB12 is
0.6 V / 4368 = 0.1374 mV, full scale is 15/16 of the span (OUT from 0.2 to
0.7625 V), and the output resistance is 256R/273. Each of H's 13 units is an
array of five strings of five units, the same R at a fifth of the unit's
mismatch, so the network holds 390 unit resistors. The netlist,
``cells/coeda12_ladder.spice``, is typed out by
``scripts/ladder_netlist.py --bits 12``, and ``python3 -m coeda.network``
solves it from the same file.

The branch switches are scaled with their bit's weight in H, from a tenth of
the 8-bit's resistance at bit 11, so that their share of DNL12 stays under
0.10 LSB12 at every corner. In the nodal model, with each switch at its own
resistance from the width and the switch resistances that the model bench
measured on the extracted 8-bit core in the CI run of revision d8f6fd2, that
share is 0.059, 0.069 and 0.065 LSB12 at tt, ss and ff. The table below
lists the switches. A PMOS wider than 1000 um is typed out as parallel
devices of 1000 um. The drivers,
``cells/coeda12_drv.spice`` (typed out by ``scripts/drv12_netlist.py`` from
the same switch table), scale each chain's last stage with its bit's gate
area, so every gate line has an edge of 1.3 ns or less.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Bits
     - NMOS to VREFL (nfet_01v8, L 0.15 um)
     - PMOS to VREFH (pfet_01v8_lvt, L 0.35 um)
     - Driver chain
   * - 11
     - 400 um
     - 8000 um
     - 10 times the 8-bit's, five stages
   * - 10
     - 200 um
     - 4000 um
     - 5 times, five stages
   * - 9
     - 100 um
     - 2000 um
     - 2.5 times, three stages
   * - 8
     - 50 um
     - 1000 um
     - 1.25 times, three stages
   * - 7 to 0
     - 40 um
     - 800 um
     - the 8-bit's size, three stages

The test mux, ``cells/coeda12_tmux.spice``, is a transmission gate of
53 ohm at ss, 1.62 V, -40 C and 0.7625 V (NMOS nfet_01v8_lvt 120 um, PMOS
pfet_01v8_lvt 40 um), so the tester's 1 Mohm drops 0.29 LSB12 across it.
Its enable passes two inverters, so TEN sees about 2 fF. The sequencer is
``rtl/coeda_seq.sv`` with WIDTH = 12 (``rtl/coeda12_seq.sv``), routed
a second time by the same flow into ``build/flow12`` (163 cells on a die of
80.1 by 80.1 um). In test mode it holds each code for two clock periods, so
that the slower network settles at 1 MHz, counts 0 to 4095 and sets DONE
after code 4095's two periods. Its clock tree reaches the registers 0.36
to 1.18 ns after the CLK pin (early at ff_n40C_1v95 to late at
ss_n40C_1v60, ``build/flow12/timing_LIBRARY.rpt`` of ``make seq12`` at
revision cb8760b), so at the pin CODE must be held 1.07 ns past the rising
CLK edge and RST_N must rise 1.07 to 4.40 ns after it. The other times of
section 6 apply as they stand.

The 12-bit benches feed VREFH and VREFL through 1 ohm each, since the
code-dependent reference current (up to 73 uA at tt) through the 8-bit's
20 ohm would cost 3.7 LSB12 of DNL (section 12.3). Until the 12-bit is drawn, the
only wiring estimated is 100 fF on VLAD and on OUT in
``cells/coeda12_analog.spice``. The gate lines and the network's own wires
carry no estimate yet.

12.2 Results
------------

The table below gives every row of ``signoff/coeda12.toml`` from its run in
the clean-clone ``.ci/run`` of revision 51cba42 on eight cores (2026-12-27),
which ended SIGNOFF PASS (25 of 25 rows, both planted faults caught). It was
typed out from the run's ``spec/values.csv`` by ``scripts/results_table.py
--configs``. The
buffer and the bias are their drawn, extracted netlists, the 12-bit's own
blocks their schematics, and the sequencer the routed block: on transistors
in the current bench and in Icarus behind d_cosim in the step, wake-up and
test-mode benches. Each figure is the worst at its corner, over ten
fixed-seed mismatch samples at tt for the two mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14 10

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Unit
   * - DNL12, largest magnitude, endpoint fit, at every transition of bit 4 or above (dnl12)
     - 0.239
     - 0.232
     - 0.266
     - at most 1
     - LSB12
   * - INL12, largest magnitude, endpoint fit, at both sides of those transitions and the single-bit codes (inl12)
     - 0.404
     - 0.295
     - 1.75
     - at most 2
     - LSB12
   * - DNL12 of every fixed-seed mismatch sample (dnl12_mismatch)
     - 0.458
     -
     -
     - at most 1
     - LSB12
   * - INL12 of every fixed-seed mismatch sample (inl12_mismatch)
     - 0.498
     -
     -
     - at most 2
     - LSB12
   * - network and buffer composed against a .dc of the whole core, at nine codes (dc12_core)
     - 0.000267
     - 0.000231
     - 0.00667
     - at most 0.05
     - LSB12
   * - full-scale rising step to within 0.5 LSB12 into 2 pF (settle12_rise)
     - 1.46
     - 1.93
     - 1.04
     - at most 2.5
     - us
   * - full-scale falling step to within 0.5 LSB12 into 2 pF (settle12_fall)
     - 1.46
     - 1.92
     - 1.05
     - at most 2.5
     - us
   * - OUT settled before and after the steps, against the ideal 0.2 V and 0.7625 V (step12_level)
     - 1.19
     - 1.06
     - 5.69
     - at most 16
     - LSB12
   * - PD release to within 0.5 LSB12 at code 2048, another code registered before PD and 2048 presented in sleep (wakeup12)
     - 1.19
     - 1.72
     - 0.873
     - at most 3
     - us
   * - OUT above its settled level after PD release at code 2048, the 8-bit's 8.8 mV (wake12_overshoot)
     - 27.8
     - 38.9
     - 0
     - at most 64
     - LSB12
   * - OUT settled after wake-up, against the ideal 0.48132 V at code 2048 (wake12_level)
     - 0.9
     - 0.966
     - 3.68
     - at most 16
     - LSB12
   * - ATEST at the end of each code's two periods at 1 MHz against OUT's DC value, around H's 15 carries, the first codes and the end (testmode12)
     - 0.0846
     - 0.299
     - 0.0628
     - at most 1
     - LSB12
   * - ATEST in the two clock periods past the end of code 4095, against its DC value (testmode12_end)
     - 0.0847
     - 0.299
     - 0.0628
     - at most 1
     - LSB12
   * - DONE samples low while a code is presented and high after code 4095's two periods (testmode12_done)
     - 0
     - 0
     - 0
     - at most 0
     - count
   * - active VDD current at a static code, 1 MHz clock running (idd12_active)
     - 98.4
     -
     -
     - at most 120
     - uA
   * - power-down current from VDD, VREFH and VREFL together, 1 MHz clock running, RST_N high or low (idd12_pd)
     -
     -
     - 0.326
     - at most 1
     - uA
   * - buffer phase margin into 2 pF (pm12_load)
     - 97.9
     - 104
     - 89
     - at least 55
     - deg
   * - buffer phase margin into 2 pF and the tester load through coeda12_tmux (pm12_tester)
     - 66.5
     - 75.9
     - 55.9
     - at least 55
     - deg
   * - largest on-resistance of coeda12_tmux from 0.2 to 0.7625 V (tmux12_ron)
     - 14.6
     - 52.8
     - 10.2
     - at most 70
     - ohm
   * - slowest 10 to 90 % edge at a gate line into its own bit's switches (drv12_edge)
     - 1.13
     - 1.01
     - 1.29
     - at most 2
     - ns
   * - failed checks of the self-checking sequencer bench at WIDTH = 12 (seq12_failures)
     - 0
     -
     -
     - at most 0
     - count
   * - unknown output bits after reset at WIDTH = 12 (seq12_reset_x)
     - 0
     -
     -
     - at most 0
     - count
   * - worst setup slack of coeda12_seq over the three libraries (flow12_setup)
     - 0.956
     -
     -
     - at least 0
     - ns
   * - worst hold slack of coeda12_seq over the three libraries (flow12_hold)
     - 0.0957
     -
     -
     - at least 0
     - ns
   * - violations after detailed routing of coeda12_seq (flow12_violations)
     - 0
     -
     -
     - at most 0
     - count

Every row is met at every corner. The linearity rows read OUT's DC level at
both sides of every transition of bit 4 or above and at the single-bit
codes (516 codes). It is taken from a .dc of the network alone composed with
a .dc of the buffer over its input, since the buffer's input draws no DC
current, and a .dc of the whole analog part at nine codes must repeat it
within 0.05 LSB12 (dc12_core, 0.0002 LSB12 at tt and ss and 0.007 at ff).
The sweep over all 4096 codes (the commands of ``make corners12`` at
revision f80547b) gives DNL12 of 0.239, 0.232 and 0.266 LSB12 and INL12 of
0.457, 0.342 and 1.79 LSB12 at tt, ss and ff. INL12 at ff comes from the buffer. The network's own level at
VLAD has an INL12 of 0.48 LSB12 there, and the buffer's transfer curve at
ff and 85 C bends OUT by about 0.24 mV from the line through its ends.

The step bench registers code 0, 4095, 0, 2047 and 2048 at 5 us intervals.
The network's slowest mode, read as the time to 63 % of the step at VLAD,
is 194 ns at tt, and a full-scale step settles to 0.5 LSB12 in 1.46 us at
tt and 1.93 us at ss. The active current at a static code is 98.4 uA at tt.
Changing every bit on one clock edge costs more than in the 8-bit, because
H's switches and their drivers are up to ten times the 8-bit's. Codes 2047
and 2048 alternating at 1 MHz draw 127 uA at tt (``idd_toggle_1mhz_ua`` of
the current12 bench), so a code rate that moves the upper bits every
microsecond exceeds 120 uA.

In test mode all 4096 codes at tt (the commands of ``make testmode12`` at
revision f80547b, eight stretches of 512 codes) read within 0.085 LSB12 of
OUT's DC value, the worst at code 4095, where the mux's drop into the
tester's 1 Mohm is largest, and DONE was right at every sample. CI's
segments read 51 of these codes and give the same worst figure at tt.

INL12 and DNL12 over all 4096 codes at tt, ss and ff, endpoint fit,
without mismatch (the commands of ``make corners12`` at revision f80547b):

.. image:: plots/coeda12_linearity.png
   :width: 480

OUT at the carry from 2047 to 2048 at tt (the step12 bench's record in the
CI run of revision 51cba42, sequencer in Icarus):

.. image:: plots/coeda12_carry_tt.png
   :width: 480

12.3 Linearity against the reference source
-------------------------------------------

The nodal model, ``python3 -m coeda.network cells/coeda12_ladder.spice
--sweep --corner CORNER``, gives DNL12 and INL12 of the ideal network with
its switches at the corner's resistance, against the source resistance of
each reference. With ``--sigma`` it gives the 99.7th percentile over
fixed-seed mismatch samples at tt, here 300 samples under the kit's combined
model that signoff simulates (0.056 % a unit) and under the per-device
model (0.100 % a unit).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Feed (ohm)
     - DNL12 tt
     - INL12 tt
     - DNL12 ff
     - INL12 ff
     - DNL12 p99.7, combined
     - DNL12 p99.7, per-device
   * - 0.5
     - 0.149
     - 0.246
     - 0.166
     - 0.310
     - 0.514
     - 0.908
   * - 1
     - 0.239
     - 0.449
     - 0.269
     - 0.541
     - 0.523
     - 0.908
   * - 2
     - 0.420
     - 0.861
     - 0.474
     - 1.007
     - 0.588
     - 0.927
   * - 5
     - 0.962
     - 2.10
     - 1.09
     - 2.41
     - 1.11
     - 1.26
   * - 10
     - 1.87
     - 4.15
     - 2.11
     - 4.74
     - 2.02
     - 2.14
   * - 20
     - 3.67
     - 8.26
     - 4.15
     - 9.38
     - 3.82
     - 3.94

On transistors at tt, the sweep12 bench gives DNL12 of 0.239 LSB12 and
INL12 of 0.457 LSB12 over all 4096 codes with 1 ohm feeds (the commands of
``make corners12``), and 3.67 and 8.27 LSB12 with 20 ohm feeds (the command
of ``make refs12`` with COEDA12_CODES=all), both at revision f80547b and
within 0.01 LSB12 of the nodal figures.
Under the kit's combined model the 12-bit's DNL12 holds at the 99.7th
percentile with 1 ohm feeds. Under the per-device model it comes to
0.91 LSB12, inside the 1 LSB12 row with little margin. A side of 6 in H's
arrays gives 0.76 LSB12 under the per-device model and 0.44 under the
combined one (300 nodal samples at tt each), at 533 units and a 44 % larger
capacitance in H.

12.4 Carry excursion
--------------------

At the carry from 2047 to 2048 the H leg of bit 11 reaches VLAD at once,
while M's side follows only through Rs2, so OUT moves by far more than one
LSB12 before it settles. The step bench measures the largest distance of OUT
from its settled level after the edge and the time OUT takes to come back
within 0.5 LSB12 of it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Largest excursion at OUT (mV)
     - 74.4
     - 73.1
     - 74.8
   * - Back within 0.5 LSB12 (us)
     - 1.33
     - 1.76
     - 0.95

The plan's nodal estimate was about 79 mV for about 0.7 us. A radio that
ramps its power through mid-scale sees this excursion at each carry of
bit 11. The carries into the other multiples of 256 were not measured for
their excursion, and the test-mode bench reads each of them settled at the
end of its two periods. Unary H bits are the next design step if the
excursion matters.

12.5 Mismatch and noise
-----------------------

300 fixed-seed mismatch samples of the whole 4096-code sweep at tt on
transistors (the commands of ``make mc12`` at revision f80547b, with the
sweep12 bench's 1 ohm feeds, the 12-bit's own blocks on their schematics
and the buffer and bias extracted) give the figures below. The kit's combined model draws the
resistors' mismatch (0.056 % a unit). No sample reaches 1 LSB12 of DNL12 or
2 LSB12 of INL12. The offset follows the buffer's input offset, as in the
8-bit (section 7). Its sigma of 7.2 LSB12 is 0.99 mV, and it sets the total
unadjusted error, which the 12-bit has no row for.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Worst
     - Mean
     - Sigma
     - 99.7th percentile
   * - DNL12 (LSB12)
     - 0.579
     - 0.288
     - 0.065
     - 0.574
   * - INL12 (LSB12)
     - 0.641
     - 0.485
     - 0.044
     - 0.632
   * - Offset (LSB12)
     - 21.8
     - -0.85
     - 7.21
     -
   * - Gain error (%)
     - -0.020
     - -0.006
     - 0.004
     -

The nodal model of the network alone predicts a DNL12 of 0.52 LSB12 at the
99.7th percentile under the combined model and 0.91 LSB12 under the
per-device one (section 12.3), so the transistors add little to the
network's share, and the per-device model would leave about a tenth of an
LSB12 of margin to the 1 LSB12 row.

OUT's noise from 100 Hz to 1 MHz is 32.1 uV rms (0.23 LSB12) at code 2048
at tt and 34.9 uV rms at ss (the command of ``make noise12`` at revision
f80547b, an estimate from .noise with 1 ohm feeds). The network gives 13.9 uV rms of it at tt and 12.5 uV rms at
ss, taken at VLAD, and the buffer the rest.

12.6 Bench cost
---------------

Each bench's cost was measured with ``/usr/bin/time`` around ``signoff sim
signoff/coeda12.toml BENCH --corner CORNER`` on this machine with little
else running. The table below gives the CPU seconds of one run, and the
runs that ``signoff run`` makes of it.

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 28

   * - Bench
     - Circuit
     - CPU s a run
     - Runs in CI
   * - sweep12
     - network and buffer .dc, whole core at nine codes
     - 15 to 18
     - tt, ss, ff and ten samples at tt
   * - step12
     - macro, sequencer in Icarus, 30 us
     - 13 to 14
     - tt, ss, ff
   * - wakeup12
     - macro, sequencer in Icarus, 32 us
     - 12 to 15
     - tt, ss, ff
   * - testmode12
     - reference .dc and 17 segments, sequencer in Icarus
     - 135 to 145
     - tt, ss, ff
   * - current12
     - macro with the routed sequencer on transistors, 16 us
     - 194 to 209
     - tt, ff
   * - stability12, tmux12, drv12
     - buffer and mux, mux, drivers into their switches
     - 5, 2 and 15 to 20
     - tt, ss, ff
   * - seq12
     - Icarus, RTL and Yosys netlist
     - 7
     - once
   * - flow12
     - OpenROAD flow of coeda12_seq
     - about 150
     - once, and once more in ``make seq12``

A whole ``signoff run signoff/coeda12.toml`` took 4.6 minutes and
22.2 CPU minutes on eight cores with little else running (in the working
tree, with 24 of its 25 rows, before the end-hold row testmode12_end was
added), and ``make seq12`` adds about 2.5 CPU minutes. In the CI run of
revision 51cba42 it ran beside the other seven configurations at a lower
priority, and its rows took 18.9 minutes there.
Under ``taskset -c 0,1`` in the CI run of the same revision its rows took
13.1 minutes, and its runs 24.5 minutes of single-thread time (current12
8.7, testmode12 8.2, sweep12 2.6, flow12 2.3 and drv12 1.1 minutes, the
rest under a minute each).

13 Status
=========

Every block is designed on transistors and meets its rows at tt, ss and ff.
The core (network and branch switches), the drivers, the buffer, the bias
and the test mux are drawn, simulated in every whole-macro bench as
extracted, and signed off alone as extracted. The sequencer is verified in
Icarus, placed and routed, timed at three libraries and simulated from its
routed netlist. The top level is drawn, with its GDS and LEF, and the whole
macro is signed off extracted (DRC, LVS with the routed sequencer, LEF and
the wake-up row). The model meets its agreement row at every corner. Three
items are open and listed in ``signoff/pending``:

- The power-down current with CLK at 50 MHz is over 1 uA (section 5), so
  CLK is limited to 1 MHz or stopped in power-down.
- The active current with a 50 MHz clock is over 120 uA at tt on the
  extracted macro (section 5), so the limit is given with a 1 MHz clock.
- The overshoot at wake-up exceeds 4 LSB at ss with low resistance and
  capacitance and at ff with 1.98 V and -40 C (section 8).

The 12-bit version is built as a whole macro on transistors with its own
logic and meets every row of its own configuration at tt, ss and ff
(section 12). Its network, drivers and test mux are first cuts on their
schematics and are not drawn yet, and its top level is not drawn, which
``signoff/pending`` lists as open (coeda12_layout).
