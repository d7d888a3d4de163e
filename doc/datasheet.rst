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

The network is built from a single unit resistor (res_high_po, 2.85 um wide
and 240 um long, about 27.5 kohm at tt). Two 4-bit R-2R ladders, each
terminated in 2R, are joined by a series resistor Rs of 15 units, so the LSB
ladder is divided by 17 and full scale is 255/272 of the reference span. Each
leg has an NMOS switch to VREFL and a low-threshold PMOS switch to VREFH whose
n-well sits at VREFH. The buffer is biased by a beta-multiplier reference with
start-up. In power-down every leg, OUT and the gate of the buffer's output
device are parked at VREFL, so the macro wakes from a known state and draws
from VREFL only the leakage of that device (section 4.4).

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
     - clock, 1 MHz in test mode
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
   * - Reference load, depending on code
     - 0 to 24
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

The reference current flows in VREFH and VREFL and is not counted in VDD.
Because it changes with code, the voltage drop across the reference source
impedance bends the transfer curve, and the linearity figures are given with
20 ohm in each reference.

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
CLK. The register therefore still takes CODE on the first two rising edges
after PD rises, then holds that code through power-down, and OUT returns to
it as soon as PD falls. After PD falls, the register takes CODE again from the
third rising CLK edge, so a code changed during power-down is seen on OUT from
that edge.

The PD synchroniser and the clock gate run on the free-running clock in
power-down. Their current grows with the clock rate, so CLK must be 1 MHz or
slower, or stopped, while PD is high (section 5).

RST_N clears the code register, the test counter and DONE asynchronously.
Its rising edge must meet the recovery time of the kit's flip-flops to the
next rising CLK edge.

4.3 Test mode
-------------

TEST high connects OUT to ATEST through a transmission gate and presents code
0 at once. TEST passes a two-flop synchroniser, after which each rising CLK
edge adds one to the counter, so code n is presented from clock edge n + 2
after TEST rises. After code 255 the counter holds and DONE rises on the next
edge. TEST low, or RST_N low, clears the synchroniser, the counter and DONE
without a clock, so a test restarted after power-down begins at code 0.

4.4 Wake-up
-----------

When PD falls the bias restarts, the legs leave VREFL for the registered
code and the buffer settles OUT within 0.5 LSB in 0.25 us at tt and
mid-scale (wakeup bench, schematic). In power-down the gate of the buffer's
output NMOS is held at VREFL rather than at ground, which starts it near its
working point. Its subthreshold current at that gate voltage flows from VREFL
in power-down: 0.034 uA at tt on the current bench, and 0.50 uA at ff and
85 C from the same bench run alone at that corner (schematic). It is not
counted in VDD.

OUT still overshoots once after PD release, because the output stage's
current source comes up before the first stage has set the output device's
gate. At tt the peak is 28 LSB above the final value at code 128 (wakeup
bench, ``overshoot_lsb``) and 155 LSB at code 0, none at code 255 (scratch
copies of the same bench with the code changed, schematic), for some
100 ns. A load that must not see this pulse should be enabled after the
wake-up time. The fix is open (section 6).

.. image:: plots/wakeup_tt.png
   :width: 480

5 Electrical characteristics
============================

RESULTS

6 Status
========

This revision is the first transistor-level circuit of every block, judged on
the schematic with estimated wire loads. The layout of the core, the
Verilog-A model, the sequencer's self-checking bench and its OpenROAD flow are
not built yet, and the rows that need them are listed as pending in the
sign-off configuration.
