// Test input: ss_hot corner of the linear stand-in
localparam real BAND0_HZ = 78.5e9;
localparam real STEP_HZ = 0.9e9;
localparam real GAIN_HZ_PER_V = 4.0e9;
