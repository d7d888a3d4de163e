.. ------------------------------------------------------------------
.. design_review.rst   Review findings and where they are covered
.. ------------------------------------------------------------------

=====================
Coeda design review
=====================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again later by reading the plan against the
specification. The first landed design was then reviewed against the
specification from its netlists, benches, logic and documents, with a
clean-clone CI run and scratch bench runs (cases L1 to L9), and the built
macro once more, with one confirming stability run and a direct measurement
of the kit's resistor mismatch (cases V1 to V7). The CI and repairs
landing was reviewed from a clean-clone CI run with five faulty copies of
the bias (cases W1 to W5), and the plan of the drawn top level and the
12-bit version against the specification and the sign-off tool (cases P1
to P5). The table below
lists every fault that was shown, with the fix taken and the sign-off row or
run that covers it, named as in the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss a 1.41 um wide unit of 80 kohm gives a network time constant
       of 164 to 185 ns, and a full-scale step moves the whole Rs line,
       so the network alone needs 0.85 to 0.94 us of the 1 us step.
     - high
     - Unit is res_high_po_2p85 at L = 240 um (27.4 kohm at tt, one unit on the kit's model, later widened to res_high_po_5p73 by L6), which
       shortens the network time constant: the step bench's
       ``tau_net_ns`` is 16 ns at tt and 21 ns at ss in the sign-off run
       (schematic with estimated wire loads).
     - Rows settle_rise and settle_fall at every corner. The step bench
       prints ``tau_net_ns`` beside them.
   * - R2
     - A model of eight weights measured one bit at a time misses the
       quadratic droop of the code-dependent reference current by
       0.21 LSB of INL against the 0.15 LSB row.
     - high
     - The Verilog-A model writes out the 41 unit conductances and the
       switch branches and carries a cubic buffer curve.
     - Row model_inl at every corner (model bench). With the model's
       switch resistances set near zero the difference reached 0.05 LSB,
       and with a cubic term of 0.05 per V2 it reached 0.19 LSB, in
       scratch model sweeps at tt.
   * - R3
     - 20 ohm on each reference gives 0.16 LSB INL and 0.07 LSB DNL at
       28 kohm, more than the plan's shares.
     - medium
     - Budget carries the reference share. The sweep bench feeds both
       references through 20 ohm.
     - Rows dnl and inl, 10 mismatch samples at every corner.
   * - R4
     - With a 1 MHz clock left running in power-down, 18 reset
       flip-flops draw 0.45 to 0.73 uA at ff and 85 C, and the bench held
       CLK low.
     - medium
     - An integrated clock gate stops every register but the PD
       synchroniser while PD is high. The current bench keeps the clock
       running.
     - Row idd_pd at ff.
   * - R5
     - Against ATEST's own DC value a 60 kohm mux still passes, and a
       2 kohm mux drops 0.69 LSB into the tester's 1 Mohm.
     - medium
     - The testmode bench compares ATEST with OUT's DC value from a
       coeda_analog instance swept in the same deck. The mux is 0.55 kohm
       at its worst corner.
     - Row testmode at every corner.
   * - R6
     - At ff and OUT = 0.2 V a low-resistance mux puts the 24 pF tester
       capacitance almost directly on OUT, and the phase margin falls to
       51 degrees.
     - medium
     - The buffer is compensated for the tester load, with slew sized at
       the ss bias current. The stability bench checks both loads at
       three input levels.
     - Rows pm_load and pm_tester at every corner.
   * - R7
     - The plan's run times, multiplied out by corners, samples and
       planted faults, need 120 to 130 CPU minutes, not 60.
     - medium
     - Budget restated. The planted circuit faults aim at the stability
       bench (seconds a corner) and the logic fault at the sequencer's
       Icarus bench.
     - The CI log of each landing. The whole sign-off of revision a238c65
       took 25.5 minutes on 8 cores and 199 CPU minutes, most of it in the
       testmode and current benches, so a 2-core machine would need about
       100 minutes, over the 90 aimed at.
   * - P1
     - The macro wakes with the bias in its zero state and OUT held near
       VREFL. Timed against the run's own final value, the wake-up and
       bias start figures are near 0 us and pass.
     - high
     - The settled level is held to 3 LSB of the ideal 0.482 V, and a
       wake-up that settles anywhere else counts the whole 9.7 us window.
       The bias start time needs the final current within 30 % of its
       design value at the corner, or the run gives no figure.
     - Rows wakeup, wake_level, bias_start and bias_level at every
       corner. With the start-up injection removed in a scratch copy, the
       wakeup bench at ss gave 9.7 us and 126 LSB and the start-up bench
       gave no figure.
   * - P2
     - The pins allow CLK up to 50 MHz in power-down, and at 1.98 V each
       10 fF of toggled clock capacitance costs 0.99 uA.
     - medium
     - The datasheet limits CLK in power-down to 1 MHz or stopped. The
       current bench switches CLK to 50 MHz for its last 0.4 us in
       power-down and prints that current too.
     - Row idd_pd at ff. The 50 MHz figure ``idd_pd_50mhz_ua`` (1.35 uA
       at tt and 3.53 uA at ff in the sign-off run, schematic) is listed
       in ``signoff/pending``.
   * - P3
     - A test restarted while PD gates the clock starts with DONE set and
       code 255 held, because the synchroniser and counter never saw TEST
       low.
     - medium
     - TEST low or RST_N low clears the TEST synchroniser, the counter
       and DONE asynchronously, and the synchroniser shifts in a 1.
     - Row seq_failures: the sequencer's testbench restarts a test while
       PD gates the clock, on the RTL and the synthesised netlist.
   * - P4
     - PD is asynchronous but was the enable of the clock gate, whose
       latch can emit a runt pulse when PD falls near a rising edge and
       leave the code register partly loaded.
     - medium
     - PD passes a two-flop synchroniser on the free-running clock before
       it reaches the gate's enable. PDA and the forcing of D to 0 still
       follow PD without a clock.
     - Row seq_failures: the testbench releases PD from 4 ns before to
       4 ns after a rising edge, and after PD pulses shorter than the
       synchroniser. The wakeup bench releases PD 3 ns after a rising
       edge on transistors.
   * - B1
     - The ladder's listed ports have no supply for the gates of the two
       always-on termination switches, which must match a low leg.
     - low
     - coeda_ladder has a VDD port, which drives those two gates.
     - Rows dnl and inl.
   * - L1
     - At ff with PD high and the clock running, RST_N held low cleared the
       PD synchroniser and opened the clock gate: 1.234 uA in power-down.
     - high
     - Reset presets the PD synchroniser to its power-down state.
     - The current bench holds RST_N low for part of power-down and
       ``idd_pd`` takes the larger of the two windows. Rows idd_pd and
       idd_pd_total at ff. Row seq_failures counts gated clock edges
       with RST_N low in power-down.
   * - L2
     - A code written during power-down reached OUT only after the PD
       synchroniser opened the gate, 2.93 us after release.
     - high
     - Eight kit latches with a true reset follow CODE while PD is high and
       drive D from release until the register has loaded.
     - The wakeup bench registers code 64 before power-down, presents 128
       during it and releases PD 3 ns after a rising edge. Rows wakeup and
       wake_level at every corner; the bench prints the code on D after
       release (``wake_code_min``, ``wake_code_max``). Row seq_failures
       checks D at release for codes written in power-down.
   * - L3
     - The output NMOS, parked at Vgs = 0.2 V, drew 0.50 uA from VREFL at
       ff in power-down, 1.39 uA with VDD.
     - medium
     - STAGE1 is clamped to VSS in power-down, so XM6 is off.
     - Row idd_pd_total at ff (VDD, VREFH and VREFL by magnitude).
   * - L4
     - Six buffer nodes floated in power-down, so the wake-up depended on
       the sleep length, and PD was released 0.3 us after a clock edge.
     - medium
     - Every internal node of the buffer and bias is clamped to a rail in
       power-down.
     - The wakeup and wakezero benches release PD 3 ns after a rising
       clock edge. Rows wakeup, wake_level, wake_overshoot and
       wake_glitch at every corner.
   * - L5
     - OUT rose 155 LSB above VREFL after release at code 0, and
       overshot 28 to 51 LSB at code 128.
     - medium
     - A wake-up sequence holds the input and OUT at VREFL and presets
       STAGE1 from a replica of the output stage until a ready delay has
       run, lets go of OUT slowly, and only then switches the input to the
       code (Coeda design failures, sections 1.4 and 1.5).
     - Rows wake_glitch (wakezero bench) and wake_overshoot (wakeup
       bench) at every corner.
   * - L6
     - The unit's mismatch, 0.148 % at 2.85 x 240 um, put the 99.7th
       percentile of DNL at 0.49 LSB, and 14 % of parts over 0.25 LSB.
     - medium
     - The unit is res_high_po_5p73 at the same length, with the switches
       and drivers doubled.
     - ``make mc`` (300 samples at tt, 30 at ss and ff, recorded in the
       datasheet), and rows dnl and inl with 10 samples at every corner.
   * - L7
     - The testmode run took 13.5 minutes at tt and ff and 34 minutes at
       ss, most of CI.
     - medium
     - The bench is a command that runs the reference sweep of
       coeda_analog alone and the whole-macro transient in four segments
       of 64 codes, side by side; the later segments start with the
       counter preset to the code before their first. The same ATEST at
       every code as the single run, to 6.4e-7 LSB (Coeda design failures,
       section 3.8). Later all 256 codes run with the sequencer in Icarus,
       and five short segments keep it on transistors (Coeda design
       failures, section 3.11).
     - Row testmode at every corner; the bench's run time in each sign-off
       run's folder times; tests/test_testmode.py for the preset, the
       sampling and short records.
   * - L8
     - The step rows were judged against the run's own final level, so a
       stuck MSB passed, and coeda.lin's tests never checked gain or sign.
     - medium
     - The step bench holds both end levels to the ideal codes 0 and 255,
       and counts the whole window when a level is off.
     - Row step_level at every corner. Tests of coeda.lin with a ramp at
       twice the gain and an inverted ramp.
   * - L9
     - The sequencer carried no wire loads; PD in test mode let the
       counter step twice while D was forced to 0; the start-up latch is
       armed by coupling that a 1 ms ramp makes small; the printed network
       time constant was the 63 % crossing, not the slow mode.
     - low
     - The simulated sequencer is the routed netlist with the extracted
       capacitance of every net; PD clears the test path, so the test
       restarts at code 0; the step bench prints the network's own
       settling times ``t_net_rise_us`` and ``t_net_fall_us``.
     - Every whole-macro bench simulates the routed sequencer (``make
       seq``), on transistors or, in the step, wakezero and long test-mode
       runs, as its gate-level netlist in Icarus. Row seq_failures raises PD in the middle of a test. The
       start-up bench with a 1 ms ramp at ss and ff was run at the
       crossings (datasheet).
   * - V1
     - The start-up bench took its expected bias current from temperature
       alone, so at the passives-against-transistors crossings a healthy
       bias (4.89 uA at ss with low R and C, 4.67 uA at ff with high R and
       C) fell outside its window and the run gave no start time.
     - medium
     - The expected current is the bias's own operating point at the
       same corner, temperature, R and C. Settling is judged against the
       run's own final current and the level against that expectation.
     - Rows bias_start and bias_level at every corner. The start-up bench
       at both crossings and with a 1 ms ramp (datasheet, section 8).
   * - V2
     - The active current was judged at a static code only, while a
       counting ramp at the 50 MHz awake clock adds about 260 uA.
     - medium
     - The current bench adds windows with a counting ramp and with codes
       127 and 128 alternating, at 1 MHz and 50 MHz, and prints the
       dynamic current per MHz of code rate. The datasheet gives the
       static condition of idd_active and the code rate at which the
       active current reaches 120 uA.
     - Current bench at tt and ff (figures in the datasheet, section 5).
       Row idd_active stays the static figure at tt.
   * - V3
     - The test-mode run stopped 10 ns after the edge that ends code 255,
       so a counter that wraps or a DONE that rises early passed on
       transistors.
     - low
     - The runs that reach code 255 go on for two more clock periods and
       read ATEST and DONE there. DONE must be low at every code.
     - Rows testmode_end and testmode_done at every corner, on the
       sequencer on transistors and in Icarus. tests/test_testmode.py
       with a wrapping counter and DONE early or missing.
   * - V4
     - The buffer's input switch is an NMOS alone, 30 kohm at 0.7625 V at
       ss, 1.62 V and -40 C, a pole near 26 MHz with the pair's gate.
     - low
     - The switch is a transmission gate of nfet_01v8_lvt (2 / 0.15 um)
       and pfet_01v8_lvt (2 / 0.35 um), driven by the wake sequence's
       INSEL and INHOLD. It is 4.38 kohm (229 uS) at ss, 1.62 V and -40 C
       at the top of the range, 0.90 kohm at tt and 0.61 kohm at ff.
     - The stability bench prints ``switch_kohm`` and ``switch_us``, the
       worst over its three input levels, at every corner, on a copy of
       the switch's two devices that tests/test_input_switch.py holds to
       the cell. Rows pm_load, pm_tester, wakeup and buffer_pm.
   * - V5
     - The datasheet gave the per-device model's unit mismatch (0.100 %)
       while the runs simulate the combined model (0.056 %).
     - low
     - The datasheet gives both figures, says which one the runs use, and
       the DNL that a nodal estimate predicts under each. The widened unit
       stays.
     - ``python3 -m coeda.network --sigma`` at both figures (datasheet,
       section 7), tests/test_network.py.
   * - V6
     - The buffer's offset is 1.72 LSB at one sigma, so the total
       unadjusted error of 39 of 300 samples at tt exceeds 3 LSB.
     - medium
     - The input pair (360 / 1 um), the sinks (20 / 9 um, at a gm below
       the pair's) and the mirror (9 / 3.5 um) were sized together from
       the kit's Vt mismatch coefficients, with Cc and Rz set again for
       the phase margin. Hand figure 0.45 LSB at one sigma at tt
       (datasheet, section 7).
     - ``make mc`` with the drawn buffer at revision ce98357: offset sigma
       0.43 LSB, total unadjusted error 1.74 LSB worst and 1.45 LSB at mean
       plus three sigma over 300 samples at tt, none over 3 LSB. The
       tue_mismatch item left ``signoff/pending``.
   * - V7
     - The 12-bit version's second series resistor of 15 units gives
       14 LSB of DNL, since the first two ladders have a Thevenin
       resistance of 16R/17.
     - high
     - The 12-bit plan takes 240R/17 from 24 units (14 in series with two
       in series shunted by eight in parallel) and a unit near eight
       times the present area.
     - Not built. It is the first review of the 12-bit version.
   * - W1
     - The bias rows took the expected current from an operating point of
       the netlist under test, so with the start-up injector's gate at VDD
       (40.4 uA against 4.84 uA) or the resistor doubled (2.11 uA) both
       bias_level and bias_start passed at tt.
     - medium
     - The start-up and bias benches hold a copy of the bare
       beta-multiplier core (XMN1, XMN2A to XMN2D, XMP3, XMP4, the
       resistor) on its own supply, set conducting by a nodeset, whose
       operating point at the corner is the expectation. Both print
       ``startup_ua``, the current above that expectation after the ramp
       and after PD release (0.015 uA or less at every corner).
     - Row bias_level at every corner. Fault startup_injector_on (the
       injector's gate at VDD in the schematic and the drawn bias) fails
       it at 735, 791 and 673 % at tt, ss and ff (fault run of the CI of
       revision 9bc98f7, extracted bias). A doubled resistor read
       56 % at tt in a scratch copy. tests/test_bias_core.py holds the
       copies to the cell. The crossings ss_rc_low and ff_rc_high read
       0.0002 and 0.03 % (start-up bench, schematic).
   * - W2
     - The per-MHz figure of the active current booked the clock's own
       rise from 1 to 50 MHz as code activity.
     - low
     - The current bench adds a window with the code held at 50 MHz and
       prints a clock term per MHz of clock, a code term per MHz of code
       rate and the code rate at which a 50 MHz clock reaches 120 uA.
     - Current bench at every corner (datasheet, section 5). The
       power-down figure at 50 MHz in ``signoff/pending`` and the
       datasheet come from the same run.
   * - W3
     - The sequencer was timed at ss_100C_1v60 only, where the kit's
       ss_n40C_1v60 cells are slower.
     - medium
     - The flow repairs at both slow libraries and the fast one (three
       corners of the flow), and the flow bench times the routed block at
       ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 alone, each in its own
       OpenSTA session with the routed parasitics, and prints the worst
       setup and hold and each library's figure.
     - Rows flow_setup and flow_hold (flow bench). ss_n40C_1v60 is the
       slower slow library: 1.15 ns of setup slack against 1.53 ns at
       ss_100C_1v60, and the worst hold is 0.10 ns at ff_n40C_1v95 (CI
       of revision 9bc98f7).
   * - W4
     - The buffer's input switch was still an NMOS alone.
     - low
     - Built as V4: a transmission gate, whose conductance the stability
       bench prints.
     - As V4.
   * - W5
     - The 12-bit network from three ladders of the present unit with
       20 ohm references gives 3.6 LSB12 of DNL and 8.2 LSB12 of INL from
       the references alone.
     - high, plan
     - The 12-bit plan states a 2 ohm reference source impedance, keeps R
       for every ladder and gives the most significant ladder's units 16
       times the area, with the slower network mode in its settling
       budget.
     - signoff/coeda12.toml: rows dnl12, inl12, dnl12_mismatch and
       inl12_mismatch with 1 ohm feeds at every corner; section 12.3 of the
       datasheet gives DNL12 and INL12 from 0.5 to 20 ohm (nodal, and on
       transistors at 1 and 20 ohm at tt). The most significant ladder's
       units became 5 x 5 arrays by P5.
   * - P2
     - signoff finds subcircuits only in a cell's own files, other listed
       cells and the kit, and LVS refuses ideal elements, so a top cell
       whose schematic includes only the upper levels stops on coeda_seq,
       and the routed sequencer's netlist carries a capacitor on every
       net. The routed block also has its own metal4 and metal5 straps.
     - high
     - signoff/macro.toml gives coeda's schematic as a list of every leaf
       block's file, the two upper levels and the sequencer's netlist
       without wire capacitors, which flow/netlist.tcl writes beside the
       simulated one. layout/coeda.tcl keeps its own metal off the
       sequencer and meets its metal5 straps at their ends from the ring.
     - signoff/macro.toml: DRC (Magic and KLayout), LVS of the whole macro
       with the routed sequencer, pex, the LEF check and row
       macro_wakeup at every corner on the extraction.
   * - P1
     - At k = 5 the network's slowest mode is 176 ns at tt and 194 ns at
       ss, so after a 1 us step across a carry of H the network alone is
       still 6.7 to 11.3 LSB12 off, a full-scale step needs 1.8 us at ss,
       and the carry from 2047 to 2048 moves OUT by about 79 mV for
       about 0.7 us.
     - high
     - The test counter holds each code for two clock periods at 12 bits.
       The step row is 2.5 us and the wake-up row 3 us. The carry
       excursion is measured on transistors and given in the datasheet.
     - Rows testmode12 and testmode12_done (all 15 carries of H, codes 0
       to 2 and the end, two periods a code), settle12_rise,
       settle12_fall and wakeup12 at every corner; the step12 bench's
       carry_peak_mv and carry_back_us (datasheet, section 12.4); the
       sequencer's 12-bit bench (seq12_failures) checks that every code is
       held two periods.
   * - P3
     - A 4096-code sweep costs at least 16 times the 8-bit's, so ten
       mismatch samples at three corners would add about 93 CPU minutes
       to CI, and the plan's budget did not add up.
     - medium
     - CI's linearity rows read both sides of every transition of bit 4 or
       above and the single-bit codes (516 codes), from the network alone
       composed with the buffer over its input, checked against the whole
       core. The whole sweep runs in make corners12 and make mc12, and the
       cost of each bench was measured before it was fixed. The 8-bit's
       sweep bench takes the same composition, which cut its run from 79
       to 26 s.
     - Rows dc12_core and dc_core (composition against the whole core);
       tests/test_lin.py (the carry-code subset); the bench costs in
       the datasheet, section 12.6, and the CI times in Coeda design
       failures, section 3.26.
   * - P4
     - ATEST's own DC value as the test-mode reference cannot fail for
       1 LSB12 steps, and the 8-bit mux into the tester's 1 Mohm drops
       3.3 LSB12 at ss and the top of the range.
     - medium
     - The reference is OUT's DC value with the mux open. coeda12_tmux is
       53 ohm at ss, 1.62 V, -40 C and 0.7625 V (0.29 LSB12 of drop), and
       the buffer's phase margin into the tester load through it was
       benched first.
     - Rows testmode12, tmux12_ron and pm12_tester at every corner.
   * - P5
     - At k = 5 DNL12 at the 99.7th percentile is about 0.6 LSB12 under the
       kit's combined mismatch model but about 1.07 under the per-device
       one, the reference share is larger at ff than at tt, and switches
       compensated at tt alone leave 0.26 LSB12 at ss.
     - medium
     - The 12-bit covers the combined model that signoff simulates, and
       the datasheet gives the per-device prediction beside it. H's
       switches are scaled with their bit's weight from a tenth of the
       8-bit's resistance, and their residual is shown at every corner.
     - Row dnl12_mismatch (ten samples at tt); make mc12 (300 samples at
       tt); datasheet section 12.3 (nodal DNL12 at the 99.7th percentile
       under both models, switch share at tt, ss and ff);
       tests/test_network12.py (switch share under 0.10 LSB12 at every
       corner, and Rs2 one unit off fails).
   * - S1
     - The datasheet understated the reference load and clock-driven
       currents, quoted crossing overshoot from an earlier buffer, and gave
       CODE timing at the registers.
     - medium
     - Corrected, with failing cases in signoff/pending.
     - tests/test_network.py and datasheet sections 3 to 8.
