// ------------------------------------------------------------------
// coeda.va   Event-free behavioural model of the analog core
// ------------------------------------------------------------------

// Continuous time only. OpenVAF compiles cross, timer, transition,
// idtmod and absdelay but simulates them wrongly, so every event of
// the circuit is written here as a smooth function or a ddt state.

`include "constants.vams"
`include "disciplines.vams"

module coeda_model(VDD, VSS, VREFH, VREFL, D7, D6, D5, D4, D3, D2, D1, D0, PDA, TEN, OUT, ATEST);

inout VDD, VSS, VREFH, VREFL, D7, D6, D5, D4, D3, D2, D1, D0, PDA, TEN, OUT, ATEST;
electrical VDD, VSS, VREFH, VREFL, D7, D6, D5, D4, D3, D2, D1, D0, PDA, TEN, OUT, ATEST;

// Switch ends of the legs
electrical B7, B6, B5, B4, B3, B2, B1, B0;

// MSB ladder
electrical VLAD, M2, M1, M0, M3H, M2H, M1H, M0H, MT, TM;

// LSB ladder
electrical L3, L2, L1, L0, L3H, L2H, L1H, L0H, LT, TL;

// Rs
electrical S1, S2, S3, S4, S5, S6, S7, S8, S9, S10, S11, S12, S13, S14;

// Buffer states
electrical EN, VB;

// ------------------------------------------------------------------
// Parameters, measured on the transistors at the corner
// ------------------------------------------------------------------

parameter real r_unit    = 13.7e3  from (0:inf);   // one res_high_po unit
parameter real ron_n     = 20      from (0:inf);   // NMOS switch to VREFL, gate at VDD
parameter real ron_p     = 20      from (0:inf);   // lvt PMOS switch to VREFH, gate at VSS
parameter real offset    = 0;                      // buffer output less input at vmid
parameter real gain      = 1       from (0:inf);   // buffer slope at vmid
parameter real cubic     = 0;                      // buffer third-order term, 1/V^2
parameter real vmid      = 0.48125;                // middle of the 0.2 to 0.7625 V span
parameter real slew_rate = 4e6     from (0:inf);   // V/s into 2 pF
parameter real tau_pole  = 30e-9   from (0:inf);   // closed-loop settling time constant
parameter real tau_wake  = 0.6e-6  from (0:inf);   // enable rise after PD release, bias-timed
parameter real r_mux     = 200     from (0:inf);   // test mux on-resistance

// ------------------------------------------------------------------
// Fixed constants
// ------------------------------------------------------------------

parameter real v_edge    = 0.03    from (0:inf);   // width of a logic input's transition
parameter real g_off     = 1e-12   from [0:inf);   // leakage of an open switch
parameter real tau_off   = 10e-9   from (0:inf);   // PD pull-down of the buffer
parameter real en_edge   = 0.02    from (0:inf);   // width of the ready threshold on the enable
parameter real r_out     = 5       from (0:inf);   // closed-loop output resistance
parameter real c_state   = 1e-12   from (0:inf);   // scale of the internal state nodes

real gu, vsupply;
real s7, s6, s5, s4, s3, s2, s1, s0, pd, ten;
real x, vstatic, ready, target;

// Logic level of an input, 0 to 1, smooth about VDD / 2
analog function real level;
    input v, vdd, width;
    real v, vdd, width;
    level = 0.5 * (1 + tanh((v - 0.5 * vdd) / width));
endfunction

analog begin

    gu      = 1 / r_unit;
    vsupply = V(VDD, VSS);

    // Inputs
    s7  = level(V(D7, VSS),  vsupply, v_edge);
    s6  = level(V(D6, VSS),  vsupply, v_edge);
    s5  = level(V(D5, VSS),  vsupply, v_edge);
    s4  = level(V(D4, VSS),  vsupply, v_edge);
    s3  = level(V(D3, VSS),  vsupply, v_edge);
    s2  = level(V(D2, VSS),  vsupply, v_edge);
    s1  = level(V(D1, VSS),  vsupply, v_edge);
    s0  = level(V(D0, VSS),  vsupply, v_edge);
    pd  = level(V(PDA, VSS), vsupply, v_edge);
    ten = level(V(TEN, VSS), vsupply, v_edge);

    // ------------------------------------------------------------------
    // Branch switches
    // ------------------------------------------------------------------

    // A high bit turns the PMOS to VREFH on (the driver inverts it onto G)
    I(B7, VREFH) <+ V(B7, VREFH) * (s7 / ron_p + g_off);
    I(B7, VREFL) <+ V(B7, VREFL) * ((1 - s7) / ron_n + g_off);
    I(B6, VREFH) <+ V(B6, VREFH) * (s6 / ron_p + g_off);
    I(B6, VREFL) <+ V(B6, VREFL) * ((1 - s6) / ron_n + g_off);
    I(B5, VREFH) <+ V(B5, VREFH) * (s5 / ron_p + g_off);
    I(B5, VREFL) <+ V(B5, VREFL) * ((1 - s5) / ron_n + g_off);
    I(B4, VREFH) <+ V(B4, VREFH) * (s4 / ron_p + g_off);
    I(B4, VREFL) <+ V(B4, VREFL) * ((1 - s4) / ron_n + g_off);
    I(B3, VREFH) <+ V(B3, VREFH) * (s3 / ron_p + g_off);
    I(B3, VREFL) <+ V(B3, VREFL) * ((1 - s3) / ron_n + g_off);
    I(B2, VREFH) <+ V(B2, VREFH) * (s2 / ron_p + g_off);
    I(B2, VREFL) <+ V(B2, VREFL) * ((1 - s2) / ron_n + g_off);
    I(B1, VREFH) <+ V(B1, VREFH) * (s1 / ron_p + g_off);
    I(B1, VREFL) <+ V(B1, VREFL) * ((1 - s1) / ron_n + g_off);
    I(B0, VREFH) <+ V(B0, VREFH) * (s0 / ron_p + g_off);
    I(B0, VREFL) <+ V(B0, VREFL) * ((1 - s0) / ron_n + g_off);

    // Terminations, always-on NMOS of branch size
    I(TM, VREFL) <+ V(TM, VREFL) / ron_n;
    I(TL, VREFL) <+ V(TL, VREFL) / ron_n;

    // ------------------------------------------------------------------
    // MSB ladder, 13 units
    // ------------------------------------------------------------------

    // Termination 2R
    I(M0, MT)    <+ gu * V(M0, MT);
    I(MT, TM)    <+ gu * V(MT, TM);

    // Legs 2R
    I(M0, M0H)   <+ gu * V(M0, M0H);
    I(M0H, B4)   <+ gu * V(M0H, B4);
    I(M1, M1H)   <+ gu * V(M1, M1H);
    I(M1H, B5)   <+ gu * V(M1H, B5);
    I(M2, M2H)   <+ gu * V(M2, M2H);
    I(M2H, B6)   <+ gu * V(M2H, B6);
    I(VLAD, M3H) <+ gu * V(VLAD, M3H);
    I(M3H, B7)   <+ gu * V(M3H, B7);

    // Series arms R
    I(M0, M1)    <+ gu * V(M0, M1);
    I(M1, M2)    <+ gu * V(M1, M2);
    I(M2, VLAD)  <+ gu * V(M2, VLAD);

    // ------------------------------------------------------------------
    // LSB ladder, 13 units
    // ------------------------------------------------------------------

    // Termination 2R
    I(L0, LT)    <+ gu * V(L0, LT);
    I(LT, TL)    <+ gu * V(LT, TL);

    // Legs 2R
    I(L0, L0H)   <+ gu * V(L0, L0H);
    I(L0H, B0)   <+ gu * V(L0H, B0);
    I(L1, L1H)   <+ gu * V(L1, L1H);
    I(L1H, B1)   <+ gu * V(L1H, B1);
    I(L2, L2H)   <+ gu * V(L2, L2H);
    I(L2H, B2)   <+ gu * V(L2H, B2);
    I(L3, L3H)   <+ gu * V(L3, L3H);
    I(L3H, B3)   <+ gu * V(L3H, B3);

    // Series arms R
    I(L0, L1)    <+ gu * V(L0, L1);
    I(L1, L2)    <+ gu * V(L1, L2);
    I(L2, L3)    <+ gu * V(L2, L3);

    // ------------------------------------------------------------------
    // Rs, 15 units from the LSB output to VLAD
    // ------------------------------------------------------------------

    I(L3, S1)    <+ gu * V(L3, S1);
    I(S1, S2)    <+ gu * V(S1, S2);
    I(S2, S3)    <+ gu * V(S2, S3);
    I(S3, S4)    <+ gu * V(S3, S4);
    I(S4, S5)    <+ gu * V(S4, S5);
    I(S5, S6)    <+ gu * V(S5, S6);
    I(S6, S7)    <+ gu * V(S6, S7);
    I(S7, S8)    <+ gu * V(S7, S8);
    I(S8, S9)    <+ gu * V(S8, S9);
    I(S9, S10)   <+ gu * V(S9, S10);
    I(S10, S11)  <+ gu * V(S10, S11);
    I(S11, S12)  <+ gu * V(S11, S12);
    I(S12, S13)  <+ gu * V(S12, S13);
    I(S13, S14)  <+ gu * V(S13, S14);
    I(S14, VLAD) <+ gu * V(S14, VLAD);

    // ------------------------------------------------------------------
    // Buffer
    // ------------------------------------------------------------------

    // Static curve about mid-span. Its input draws no current, as the
    // pair's gate does not.
    x       = V(VLAD, VSS) - vmid;
    vstatic = V(VLAD, VSS) + offset + (gain - 1) * x + cubic * x * x * x;

    // Enable, 0 to 1. After release it rises with tau_wake, and the
    // output is held at VREFL until it passes one half, as the wake-up
    // hold does until its bias-charged capacitor is ready. In power-down
    // it falls at once, so the output goes to VREFL.
    I(EN, VSS) <+ c_state * ddt(V(EN, VSS));
    I(EN, VSS) <+ -c_state * ((1 - pd) * (1 - V(EN, VSS)) / tau_wake - pd * V(EN, VSS) / tau_off);
    ready  = 0.5 * (1 + tanh((V(EN, VSS) - 0.5) / en_edge));
    target = V(VREFL, VSS) + ready * (vstatic - V(VREFL, VSS));

    // Single pole whose rate is held to the slew rate
    I(VB, VSS) <+ c_state * ddt(V(VB, VSS));
    I(VB, VSS) <+ -c_state * slew_rate * tanh((target - V(VB, VSS)) / (slew_rate * tau_pole));

    // Output and test mux
    I(OUT, VSS)   <+ V(OUT, VB) / r_out;
    I(OUT, ATEST) <+ V(OUT, ATEST) * (ten / r_mux + g_off);

end

endmodule
