// Test input: ff_cold corner of the linear stand-in
localparam real BAND0_HZ = 86.0e9;
localparam real STEP_HZ = 1.0e9;
localparam real GAIN_HZ_PER_V = 4.0e9;
