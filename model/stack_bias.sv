// Real-number model of the stack bias DAC, a drop-in for its transistor-level subcircuit.
`timescale 1ns/1ps

module stack_bias (
    input  real  VDDA,
    input  real  VPA,
    input  real  VSS,
    input  real  IREF,
    input  logic CODE0,
    input  logic CODE1,
    input  logic CODE2,
    input  logic CODE3,
    input  logic CODE4,
    input  logic CODE5,
    input  logic RANGE,
    output real  VG1,
    output real  VG2,
    output real  VG3,
    output real  ISTACK
);

`include "stack_bias_params.svh"

    localparam real STEP_NS = 10.0;
    localparam real VDDA_MIN_V = 1.62;  // lowest specified supplies
    localparam real VPA_MIN_V = 3.0;

    logic [6:0] therm;

    thermo_decoder u_decoder (.code({CODE5, CODE4, CODE3}), .therm(therm));

    // STATIC CURRENT
    real array_a;
    real gain;
    real offset_a;
    real ratio;
    real stack_offset_a;
    real target_a;
    real target_v;

    function automatic real on(input logic bit_in);
        return (bit_in === 1'b1) ? 1.0 : 0.0;
    endfunction

    function automatic real array_current(input logic [6:0] unary, input logic [2:0] binary);
        return on(unary[0]) * GROUP_U1_A + on(unary[1]) * GROUP_U2_A + on(unary[2]) * GROUP_U3_A
             + on(unary[3]) * GROUP_U4_A + on(unary[4]) * GROUP_U5_A + on(unary[5]) * GROUP_U6_A
             + on(unary[6]) * GROUP_U7_A
             + on(binary[2]) * GROUP_B2_A + on(binary[1]) * GROUP_B1_A + on(binary[0]) * GROUP_B0_A;
    endfunction

    // ln(exp(x) - 1) without overflow at large x
    function automatic real log_expm1(input real x);
        return x + $ln(1.0 - $exp(-x));
    endfunction

    always @* begin
        array_a = array_current(therm, {CODE2, CODE1, CODE0});
        gain = (RANGE === 1'b1) ? RANGE_GAIN_HIGH : RANGE_GAIN_LOW;
        offset_a = (RANGE === 1'b1) ? RANGE_OFFSET_HIGH_A : RANGE_OFFSET_LOW_A;
        ratio = (RANGE === 1'b1) ? STACK_RATIO_HIGH : STACK_RATIO_LOW;
        stack_offset_a = (RANGE === 1'b1) ? STACK_OFFSET_HIGH_A : STACK_OFFSET_LOW_A;
        target_a = ratio * (gain * (IREF / IREF_NOMINAL_A) * array_a + offset_a) + stack_offset_a;

        // VG1 = VT + S ln(exp(sqrt(I / IS)) - 1), the inverse of the EKV interpolation
        if (target_a > 0.0)
            target_v = VG1_THRESHOLD_V + VG1_SLOPE_V * log_expm1($sqrt(target_a / VG1_SPECIFIC_A));
        else begin
            target_a = 0.0;
            target_v = 0.0;
        end
    end

    // SUPPLIES AND REFERENCE ALIVE
    logic alive;

    // IREF counts as flowing from half its nominal value.
    assign alive = (VDDA - VSS >= VDDA_MIN_V) && (VPA - VSS >= VPA_MIN_V) && (IREF >= 0.5 * IREF_NOMINAL_A);

    // START-UP DELAY AND FIRST-ORDER SETTLING
    real alive_ns = 0.0;
    real vg1_rel = 0.0;
    real step_share;

    initial begin
        step_share = 1.0 - $exp(-STEP_NS / TAU_NS);
        ISTACK = 0.0;
    end

    always #(STEP_NS) begin
        if (!alive) begin
            alive_ns = 0.0;
            ISTACK = 0.0;
            vg1_rel = 0.0;
        end else if (alive_ns < STARTUP_NS) begin
            alive_ns = alive_ns + STEP_NS;
        end else begin
            ISTACK = ISTACK + (target_a - ISTACK) * step_share;
            vg1_rel = vg1_rel + (target_v - vg1_rel) * step_share;
        end
    end

    // GATES
    // The guard holds the ladder foot at VSS, so the upper gates sit on the bare taps.
    always @* begin
        VG1 = VSS + vg1_rel;
        VG2 = VSS + vg1_rel + LADDER_R2 * (VPA - VSS - vg1_rel);
        VG3 = VSS + vg1_rel + LADDER_R3 * (VPA - VSS - vg1_rel);
    end

endmodule
