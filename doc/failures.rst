.. ------------------------------------------------------------------
.. failures.rst   Design failures met and their fixes
.. ------------------------------------------------------------------

=======================
Coeda design failures
=======================

1 Circuits
==========

1.1 Buffer gain at the fast corner
----------------------------------

The first buffer had a plain current-mirror first stage. At ff, 85 C and an
input of 0.2 V its open-loop gain fell to about 50 dB, which leaves a static
error near 1 LSB at the bottom of the range. The first stage was changed to a
folded cascode, which keeps the gain above 83 dB at every corner in the
stability bench.

1.2 Power-down current with a fast clock
----------------------------------------

With CLK at 50 MHz in power-down, the current bench measured 1.35 uA at tt on
the schematic, over the 1 uA power-down limit. The PD synchroniser and the
clock gate's latch must see the free-running clock, so about 15 fF still
toggles. The datasheet allows CLK in power-down at 1 MHz or stopped, and the
figure stays printed by the current bench and listed in ``signoff/pending``.

1.3 Output overshoot at wake-up
-------------------------------

At PD release the output stage's current source turns on with the bias,
about 50 ns after PD falls, while the first stage still pulls STAGE1 low and
its PMOS mirror is still off. OUT then rises with the full 60 uA of the
output stage, and Cc lifts STAGE1 only as OUT rises, so OUT overshot to
about 0.77 V at tt before it settled at 0.482 V (wakeup bench, schematic,
``overshoot_lsb``, 130 LSB). The settling time still met the wake-up row.

Three fixes were tried in scratch copies, each with the wakeup bench at tt:

- A slow start of the current source's gate through 100 kohm to 800 kohm of
  res_high_po lowered the peak only to 0.67 to 0.71 V. It showed the cause:
  STAGE1 must rise about 0.45 V from ground once the first stage turns
  round, and that edge reaches OUT through Rz and Cc. Not taken.
- Compensation onto the folding node (Cc from OUT to FOLD2, no Rz) left the
  loop crossing unity more than once, with 11 degrees into the tester load
  at ff. Not taken.
- Parking STAGE1 at VREFL instead of VSS in power-down starts XM6's gate
  0.2 V nearer its working point and leaves no charge on Cc while OUT is
  parked. The peak at code 128 fell from 130 LSB to 28 LSB at tt (51 LSB at
  ss), and the wake-up time from 0.33 us to 0.25 us. With the code inputs of
  a scratch copy of the bench changed, the peak at code 0 fell from 255 LSB
  (OUT reached full scale) to 155 LSB, and at code 255 from 2.9 LSB to none.
  The price is the subthreshold current of XM6 at Vgs = 0.2 V, drawn from
  VREFL in power-down: 0.034 uA at tt and 0.50 uA at ff and 85 C (current
  bench, ``irefl_pd_ua``). This fix was taken. Adding the slow gate to it
  lowered the code-0 peak to 32 to 52 LSB but raised the code-128 peak to
  about 100 LSB, because the first stage drives STAGE1 to ground while OUT
  climbs slowly, so the slow gate was left out.

The overshoot at code 0 stays open and listed in ``signoff/pending``: a power
ramp DAC woken at its lowest code should not step its load to mid-scale for
some 100 ns. What is left to try is a wake-up sequence that holds the legs
at VREFL until the buffer has settled there, or a clamp that keeps STAGE1
near XM6's working Vgs while the first stage slews.

2 Logic
=======

2.1 Unknown outputs at time zero
--------------------------------

In the first sequencer the asynchronous clears were continuous assignments.
In simulation a clear held low from time zero could reach the flip-flops
before they waited on its edge, so the registers stayed unknown. The clears
are now formed in an ``always_comb`` block, which runs once at time zero
after the flip-flops start waiting.

3 Benches and netlists
======================

3.1 Function bench run time
---------------------------

At a 2 ns maximum step the function bench ran 5.4 minutes at tt. The step is
now 20 ns, which leaves the error figure unchanged within 0.01 LSB and runs in
about 1.1 minutes. The test-mode bench also uses the KLU solver, which is about
25 % faster on its 256 us run.

3.2 Duplicate subcircuit definitions
------------------------------------

The two upper levels first included the leaf cells, which the sign-off
configuration also supplies, so ngspice warned of a second
``coeda_drv_chain``. The upper levels now include only each other and take
the leaf cells from the configuration.

3.3 Rows met by a dead macro
----------------------------

The wake-up and bias start times were first taken against the run's own final
value. A macro whose bias never restarts after power-down leaves OUT at VREFL
and the bias current near zero, which both benches read as settled at once.
With the start-up injection removed in a scratch copy, the wake-up bench at ss
gave 0.028 us and the settled-level row caught it at 126 LSB. The wake-up time
now spans the whole window when the settled level is more than 3 LSB from the
ideal, and the start-up bench voids its run when the bias current falls
outside 70 % to 130 % of its design value.

3.4 Bias window chosen by the supply
------------------------------------

The start-up bench first chose the design value of the bias current, and so
its 70 % to 130 % window, from the supply voltage at the end of the run. At
the specification's crossings, ff with 1.62 V and ss with 1.98 V, the supply
names the other corner, and an ff run would have been judged against the ss
current. The window is now chosen by the run's temperature, which the
crossings leave at the corner's own value.
