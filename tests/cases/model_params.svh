// Chain model parameters for the tests, from the block runs at tt
localparam real DETECTOR_K2_MV_PER_MW = 19304.6;
localparam real DETECTOR_PSAT_MW = 0.0122026;
localparam real DETECTOR_RISE_PS = 91.7477;
localparam real DETECTOR_FALL_PS = 101.076;
localparam real DETECTOR_SLEW_MV_PS = 0.47;
localparam real STAGE1_GAIN = 3.01979;
localparam real STAGE1_LIMIT_MV = 672.625;
localparam real STAGE1_POLE_MHZ = 1133.68;
localparam real STAGE2_GAIN = 3.59574;
localparam real STAGE2_LIMIT_MV = 865.396;
localparam real STAGE2_POLE_MHZ = 2315.19;
localparam real CHAIN_OFFSET_MV = 0.584838;
localparam real DAC_STEP_MV = 4.62963;
localparam real DAC_ROUND_MV = -2.31733;
localparam real SLICER_TRIP_MV = -1.45016;
localparam real SLICER_DELAY_PS = 250;
localparam real SLICER_DOUBLE_INTEGRAL_MV_PS2 = 2.4e+06;
