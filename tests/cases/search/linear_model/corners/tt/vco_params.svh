// Test input: tt corner of the linear stand-in
localparam real BAND0_HZ = 73.0e9;
localparam real STEP_HZ = 0.8e9;
localparam real GAIN_HZ_PER_V = 4.0e9;
