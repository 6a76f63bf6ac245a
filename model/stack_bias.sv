// Stand-in real-number model of the stack bias DAC, with the interface of the full model.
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

    localparam real VDDA_ON_V = 1.4;
    localparam real VPA_ON_V = 2.5;
    localparam real STEP_NS = TAU_NS / 20.0;

    logic [6:0] therm;

    thermo_decoder u_decoder (.code({CODE5, CODE4, CODE3}), .therm(therm));

    real target;
    real current;
    real nan;

    initial begin
        nan = 0.0;
        nan = nan / nan;
        current = 0.0;
    end

    // STATIC CURRENT
    always @* begin
        real unary;
        real groups;
        real gain;
        real offset;

        unary = (therm[0] ? GROUP_U1_A : 0.0) + (therm[1] ? GROUP_U2_A : 0.0)
              + (therm[2] ? GROUP_U3_A : 0.0) + (therm[3] ? GROUP_U4_A : 0.0)
              + (therm[4] ? GROUP_U5_A : 0.0) + (therm[5] ? GROUP_U6_A : 0.0)
              + (therm[6] ? GROUP_U7_A : 0.0);
        groups = unary + (CODE2 ? GROUP_B2_A : 0.0) + (CODE1 ? GROUP_B1_A : 0.0)
               + (CODE0 ? GROUP_B0_A : 0.0);
        gain = RANGE ? RANGE_GAIN_HIGH : RANGE_GAIN_LOW;
        offset = RANGE ? RANGE_OFFSET_HIGH_A : RANGE_OFFSET_LOW_A;

        // An unknown pin gives NaN, so that no caller mistakes it for a current. The test is a
        // reduction, because Icarus 13 reports known concatenations as unknown in $isunknown.
        if ((^{therm, CODE2, CODE1, CODE0, RANGE}) === 1'bx)
            target = nan;
        else if (VDDA - VSS < VDDA_ON_V || VPA - VSS < VPA_ON_V || IREF <= 0.0)
            target = 0.0;
        else
            target = STACK_RATIO * (gain * (IREF / IREF_NOMINAL_A) * groups + offset) + STACK_OFFSET_A;
    end

    // FIRST-ORDER SETTLING
    // The state leaves NaN as soon as the pins are known, so that the outputs never lag behind
    // them as unknown.
    always @(target)
        if (target != target || current != current)
            current = target;

    always #(STEP_NS)
        current = target + (current - target) * $exp(-STEP_NS / TAU_NS);

    // GATE VOLTAGES
    real gate;

    always @* begin
        if (current != current)
            gate = nan;
        else if (current <= 0.0)
            gate = VSS;
        else
            gate = VSS + VG1_THRESHOLD_V + $sqrt(current / VG1_GAIN_A_PER_V2);
    end

    assign ISTACK = current;
    assign VG1 = gate;
    assign VG2 = gate + LADDER_R2 * (VPA - gate);
    assign VG3 = gate + LADDER_R3 * (VPA - gate);

endmodule
