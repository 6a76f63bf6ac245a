`timescale 1ns/1ps

module logic_bench;

`include "stack_bias_params.svh"

    localparam real VDDA_V = 1.8;
    localparam real VPA_V = 3.3;
    localparam real TOLERANCE = 1.0e-6; // relative, of the expected stack current
    localparam real SETTLE_NS = 40.0 * TAU_NS; // leaves exp(-40) of a full-scale step

    real vdda, vpa, vss, iref;
    logic [5:0] code;
    logic range_select;
    wire real vg1, vg2, vg3, istack;

    stack_bias dut (
        .VDDA(vdda), .VPA(vpa), .VSS(vss), .IREF(iref),
        .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]),
        .CODE3(code[3]), .CODE4(code[4]), .CODE5(code[5]),
        .RANGE(range_select),
        .VG1(vg1), .VG2(vg2), .VG3(vg3), .ISTACK(istack)
    );

    integer failures = 0;
    integer checks = 0;
    localparam integer SHOWN = 20; // mismatches printed in full

    // REFERENCE EQUATION
    function automatic real unary_group(input integer k);
        case (k)
            0: unary_group = GROUP_U1_A;
            1: unary_group = GROUP_U2_A;
            2: unary_group = GROUP_U3_A;
            3: unary_group = GROUP_U4_A;
            4: unary_group = GROUP_U5_A;
            5: unary_group = GROUP_U6_A;
            default: unary_group = GROUP_U7_A;
        endcase
    endfunction

    function automatic real expected_current(input logic [5:0] value, input logic high, input real reference);
        real groups;
        groups = 0.0;
        for (integer k = 0; k < 7; k++)
            if (value[5:3] > k)
                groups = groups + unary_group(k);
        if (value[2]) groups = groups + GROUP_B2_A;
        if (value[1]) groups = groups + GROUP_B1_A;
        if (value[0]) groups = groups + GROUP_B0_A;
        if (high)
            expected_current = STACK_RATIO_HIGH * (RANGE_GAIN_HIGH * (reference / IREF_NOMINAL_A) * groups
                                                   + RANGE_OFFSET_HIGH_A) + STACK_OFFSET_HIGH_A;
        else
            expected_current = STACK_RATIO_LOW * (RANGE_GAIN_LOW * (reference / IREF_NOMINAL_A) * groups
                                                  + RANGE_OFFSET_LOW_A) + STACK_OFFSET_LOW_A;
    endfunction

    // ONE CHECK
    task automatic check_outputs;
        logic [6:0] therm;
        real expected;
        real error;
        therm = dut.u_decoder.therm;
        for (integer k = 0; k < 7; k++) begin
            if (therm[k] !== (code[5:3] > k)) begin
                failures++;
                if (failures <= SHOWN)
                    $display("MISMATCH code %0d range %0d: therm[%0d] = %b, expected %b",
                             code, range_select, k, therm[k], code[5:3] > k);
            end
        end
        expected = expected_current(code, range_select, iref);
        error = istack - expected;
        if (error < 0.0)
            error = -error;
        if (!(error <= TOLERANCE * expected)) begin
            failures++;
            if (failures <= SHOWN)
                $display("MISMATCH code %0d range %0d iref %g: ISTACK = %g A, expected %g A",
                         code, range_select, iref, istack, expected);
        end
        checks++;
    endtask

    task automatic apply(input logic [5:0] value, input logic high, input real reference);
        code = value;
        range_select = high;
        iref = reference;
        #(SETTLE_NS);
        check_outputs();
    endtask

    // SEQUENCE
    // The low range counts up and the high range down, so that every code is reached by a
    // rising and a falling step. The last four checks move IREF off its nominal value.
    initial begin
        vss = 0.0;
        vdda = VDDA_V;
        vpa = VPA_V;
        iref = IREF_NOMINAL_A;
        code = 6'd0;
        range_select = 1'b0;
        #(STARTUP_NS);

        for (integer value = 0; value < 64; value++)
            apply(value[5:0], 1'b0, IREF_NOMINAL_A);
        for (integer value = 63; value >= 0; value--)
            apply(value[5:0], 1'b1, IREF_NOMINAL_A);

        apply(6'd63, 1'b1, 0.8 * IREF_NOMINAL_A);
        apply(6'd21, 1'b1, 1.2 * IREF_NOMINAL_A);
        apply(6'd42, 1'b0, 0.8 * IREF_NOMINAL_A);
        apply(6'd63, 1'b0, 1.2 * IREF_NOMINAL_A);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
