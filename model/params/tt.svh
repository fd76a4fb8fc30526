// Hand values for tt from the first block runs and the CI run of 4d5adc2; to be replaced by python3 -m mtmeas.model
localparam real DETECTOR_K2_MV_PER_MW = 18800.0;
localparam real DETECTOR_PSAT_MW = 0.0132;
localparam real DETECTOR_RISE_PS = 77.0;
localparam real DETECTOR_FALL_PS = 81.0;
localparam real STAGE1_GAIN = 2.9;
localparam real STAGE1_LIMIT_MV = 450.0;
localparam real STAGE1_POLE_MHZ = 1000.0;
localparam real STAGE2_GAIN = 3.0;
localparam real STAGE2_LIMIT_MV = 600.0;
localparam real STAGE2_POLE_MHZ = 1800.0;
localparam real CHAIN_OFFSET_MV = 0.0;
localparam real DAC_STEP_MV = 4.1;
localparam real DAC_ROUND_MV = -2.05;
localparam real SLICER_TRIP_MV = 0.0;
localparam real SLICER_DELAY_PS = 390.0;
localparam real SLICER_CHARGE_MV_PS = 2800.0;
