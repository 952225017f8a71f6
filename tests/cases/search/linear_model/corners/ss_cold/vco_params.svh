// Test input: ss_cold corner of the linear stand-in
localparam real BAND0_HZ = 82.3e9;
localparam real STEP_HZ = 1.1e9;
localparam real GAIN_HZ_PER_V = 4.0e9;
