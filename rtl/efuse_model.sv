// ------------------------------------------------------------
// efuse_model.sv   real-number model of the read path
// ------------------------------------------------------------
// Every parameter below holds a typical value (tt, 1.2 V, 25 C) and is
// overridden at run time by a plusarg of the same name in lower case and SI
// units, for example +k_f=1.5024 +v_offset=-2.1e-4. The model bench writes
// one set a corner from its block benches. v_headroom and vdd_min come from
// no bench: they are the mirror's compliance and a supply guard.
`timescale 1ns/1ps

module efuse_model #(
    parameter real K_F          = 1.502,     // fuse mirror output over IREF
    parameter real K_R          = 1.502,     // reference mirror output over IREF
    parameter real R_SWITCH     = 110.0,     // column switch, source at VSS, ohm
    parameter real V_OVERDRIVE  = 0.665,     // column switch's R rises as 1/(V_OVERDRIVE - V_F)
    parameter real R_DISCHARGE  = 330.0,     // DIS switch, ohm
    parameter real R_DUMMY_1K   = 112.0,     // dummy switches at their taps' bias, ohm
    parameter real R_DUMMY_2K   = 115.0,
    parameter real R_DUMMY_5K   = 124.0,
    parameter real R_TAP_1K     = 1004.0,    // ladder taps, ohm
    parameter real R_TAP_2K     = 2008.0,
    parameter real R_TAP_5K     = 5020.0,
    parameter real C_BL         = 881e-15,   // BL to SUB, with the preamp's input seen at BLS
    parameter real C_REF        = 1043e-15,  // FORCE to SUB, the reference branch behind it, with the preamp's input
    parameter real GAIN         = 12.7,      // differential gain to the latch's inputs (preamp, amp2)
    parameter real TAU_PREAMP   = 6.3e-9,    // poles of preamp and amp2 as one, s
    parameter real V_OFFSET     = 0.11e-3,   // comparator offset, added to V(BL) - V(SENSE)
    parameter real V_HEADROOM   = 0.25,      // highest BL is vdd less this
    parameter real VDD_MIN      = 1.0,       // below it the decision is unknown
    parameter real STEP_NS      = 0.1        // settling time step
) (
    input  real         vdd,          // supply, V
    input  real         iref,         // current into IREF, A (10e-6 nominal, 0 = none)
    input  real         r_fuse [16],  // fuse resistances to VSS, ohm
    input  logic [15:0] s,            // column selects
    input  logic        dis,          // BL discharge
    input  logic        disr,         // reference discharge
    input  logic        ben,          // bias enable
    input  logic        ts1, ts2, ts5,// tap selects
    input  logic        lclk,         // latch clock
    output logic        q,
    output logic        qb
);

    // ------------------------------------------------------------
    // run-time parameters
    // ------------------------------------------------------------
    real k_f, k_r, r_switch, v_overdrive, r_discharge;
    real r_dummy_1k, r_dummy_2k, r_dummy_5k, r_tap_1k, r_tap_2k, r_tap_5k;
    real c_bl, c_ref, gain, tau_preamp, v_offset, v_headroom, vdd_min;
    real step_ns = STEP_NS;

    initial begin
        k_f = K_F;                  void'($value$plusargs("k_f=%f", k_f));
        k_r = K_R;                  void'($value$plusargs("k_r=%f", k_r));
        r_switch = R_SWITCH;        void'($value$plusargs("r_switch=%f", r_switch));
        v_overdrive = V_OVERDRIVE;  void'($value$plusargs("v_overdrive=%f", v_overdrive));
        r_discharge = R_DISCHARGE;  void'($value$plusargs("r_discharge=%f", r_discharge));
        r_dummy_1k = R_DUMMY_1K;    void'($value$plusargs("r_dummy_1k=%f", r_dummy_1k));
        r_dummy_2k = R_DUMMY_2K;    void'($value$plusargs("r_dummy_2k=%f", r_dummy_2k));
        r_dummy_5k = R_DUMMY_5K;    void'($value$plusargs("r_dummy_5k=%f", r_dummy_5k));
        r_tap_1k = R_TAP_1K;        void'($value$plusargs("r_tap_1k=%f", r_tap_1k));
        r_tap_2k = R_TAP_2K;        void'($value$plusargs("r_tap_2k=%f", r_tap_2k));
        r_tap_5k = R_TAP_5K;        void'($value$plusargs("r_tap_5k=%f", r_tap_5k));
        c_bl = C_BL;                void'($value$plusargs("c_bl=%f", c_bl));
        c_ref = C_REF;              void'($value$plusargs("c_ref=%f", c_ref));
        gain = GAIN;                void'($value$plusargs("gain=%f", gain));
        tau_preamp = TAU_PREAMP;    void'($value$plusargs("tau_preamp=%f", tau_preamp));
        v_offset = V_OFFSET;        void'($value$plusargs("v_offset=%f", v_offset));
        v_headroom = V_HEADROOM;    void'($value$plusargs("v_headroom=%f", v_headroom));
        vdd_min = VDD_MIN;          void'($value$plusargs("vdd_min=%f", vdd_min));
        void'($value$plusargs("step_ns=%f", step_ns));
        if (step_ns <= 0.0) $fatal(1, "efuse_model: step_ns must be positive");
    end

    // ------------------------------------------------------------
    // equations
    // ------------------------------------------------------------

    // column switch resistance with its source at v_source
    // The source rises with the fuse's voltage, so the overdrive falls. Past
    // half the overdrive the law is held, as the switch is then far from any
    // flip point.
    function automatic real switch_resistance(input real v_source);
        real v_held;
        v_held = (v_source > 0.5 * v_overdrive) ? 0.5 * v_overdrive : v_source;
        return r_switch * v_overdrive / (v_overdrive - v_held);
    endfunction

    // conductance from BL to VSS at a BL voltage v_line
    function automatic real line_conductance(input real v_line);
        real conductance, r_switch_now;
        conductance = dis ? 1.0 / r_discharge : 0.0;
        for (int column = 0; column < 16; column++) begin
            if (s[column]) begin
                r_switch_now = switch_resistance(v_line * r_fuse[column] / (r_switch + r_fuse[column]));
                conductance += 1.0 / (r_switch_now + r_fuse[column]);
            end
        end
        return conductance;
    endfunction

    // one first-order step towards target
    function automatic real settle(input real value, input real target, input real tau);
        if (tau <= 0.0) return target;
        return target + (value - target) * $exp(-step_ns * 1e-9 / tau);
    endfunction

    // ------------------------------------------------------------
    // state
    // ------------------------------------------------------------
    real i_f, i_r;          // mirror outputs, A
    real v_bl, v_sense;     // BL (at BLS) and SENSE, V
    real v_preamp;          // preamp output difference, V
    real g_bl, g_ref;       // conductances to VSS, S
    real v_top;             // mirror compliance
    real target;
    logic biased;

    initial begin
        v_bl = 0.0;
        v_sense = 0.0;
        v_preamp = 0.0;
        i_f = 0.0;
        i_r = 0.0;
        q = 1'bx;
    end

    // mirror: I_F = k_f IREF, I_R = k_r IREF while BEN is high
    assign biased = (ben === 1'b1) && (iref > 0.0) && (vdd >= vdd_min);

    always #(step_ns) begin
        i_f = biased ? k_f * iref : 0.0;
        i_r = biased ? k_r * iref : 0.0;
        v_top = (vdd > v_headroom) ? vdd - v_headroom : 0.0;

        // V(BL) = I_F (R_sw + R_fuse), tau_BL = C_BL (R_sw + R_fuse)
        // Three passes settle the switch's dependence on its own source.
        g_bl = line_conductance(v_bl);
        if (g_bl > 0.0) begin
            target = i_f / g_bl;
            for (int pass = 0; pass < 3; pass++) begin
                g_bl = line_conductance(target);
                target = i_f / g_bl;
            end
            if (target > v_top) target = v_top;
            v_bl = settle(v_bl, target, c_bl / g_bl);
        end else if (i_f > 0.0) begin
            v_bl = settle(v_bl, v_top, c_bl * v_top / i_f);
        end

        // V(SENSE) = I_R (R_dummy + R_tap), tau_REF = C_REF (R_dummy + R_tap)
        // With BEN low the ladder's own switches hold SENSE at VSS.
        g_ref = disr ? 1.0 / r_discharge : 0.0;
        if (ts1) g_ref += 1.0 / (r_dummy_1k + r_tap_1k);
        if (ts2) g_ref += 1.0 / (r_dummy_2k + r_tap_2k);
        if (ts5) g_ref += 1.0 / (r_dummy_5k + r_tap_5k);
        if (ben !== 1'b1) begin
            v_sense = settle(v_sense, 0.0, c_ref * r_discharge);
        end else if (g_ref > 0.0) begin
            target = i_r / g_ref;
            if (target > v_top) target = v_top;
            v_sense = settle(v_sense, target, c_ref / g_ref);
        end else if (i_r > 0.0) begin
            v_sense = settle(v_sense, v_top, c_ref * v_top / i_r);
        end

        // preamp and amp2: A (V_BL - V_SENSE) through one pole, no output unbiased
        v_preamp = settle(v_preamp, biased ? gain * (v_bl - v_sense) : 0.0, tau_preamp);
    end

    // ------------------------------------------------------------
    // latch
    // ------------------------------------------------------------
    // The StrongARM decides at the rising latch clock on amp2's output plus
    // its offset. While the clock is low it resets, both SR inputs fall,
    // and the NOR SR latch keeps the last decision, so q changes only here.
    // With no current both inputs sit at VSS and q follows the offset's sign.
    always @(posedge lclk) begin
        if (vdd < vdd_min) q <= 1'bx;
        else               q <= (v_preamp + gain * v_offset > 0.0);
    end

    assign qb = ~q;

endmodule
