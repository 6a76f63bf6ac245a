// Stand-in parameters with round plausible values, written by hand until the generator's typical-corner copy replaces them.

// DAC GROUPS AT IREF_NOMINAL_A
localparam real IREF_NOMINAL_A = 10.0e-6;
localparam real GROUP_U1_A = 2.0e-6;
localparam real GROUP_U2_A = 2.0e-6;
localparam real GROUP_U3_A = 2.0e-6;
localparam real GROUP_U4_A = 2.0e-6;
localparam real GROUP_U5_A = 2.0e-6;
localparam real GROUP_U6_A = 2.0e-6;
localparam real GROUP_U7_A = 2.0e-6;
localparam real GROUP_B2_A = 1.0e-6;
localparam real GROUP_B1_A = 0.5e-6;
localparam real GROUP_B0_A = 0.25e-6;

// RANGE MIRROR AND STACK
localparam real RANGE_GAIN_LOW = 4.0;
localparam real RANGE_GAIN_HIGH = 16.0;
localparam real RANGE_OFFSET_LOW_A = 0.3e-6;
localparam real RANGE_OFFSET_HIGH_A = 1.2e-6;
localparam real STACK_RATIO = 64.0;
localparam real STACK_OFFSET_A = 1.0e-6;

// DYNAMICS
localparam real TAU_NS = 500.0;
localparam real STARTUP_NS = 6000.0;

// GATE VOLTAGES
localparam real VG1_THRESHOLD_V = 0.45;
localparam real VG1_GAIN_A_PER_V2 = 0.064; // square law of the 64-finger input FET
localparam real LADDER_R2 = 5.0 / 12.0;
localparam real LADDER_R3 = 10.0 / 12.0;
