// Ideal parameter set of the model: the nominal capacitor ratios with no gain, settling,
// leakage, offset or noise error. Hand-written, for the logic testbench and the tests.
localparam real PERIOD = 488.28125e-9;   // clock period, s
localparam real WINDOW = 240e-9;         // integration window of p2, s

localparam real A1 = 0.25;               // Cs1/Ci1, all four units (DAC)
localparam real B1 = 0.1875;             // input units of Cs1 over Ci1
localparam real AP1 = 0.0;               // summing-node parasitic over Ci1
localparam real CI1 = 8e-12;             // Ci1, F
localparam real A2 = 0.5;                // Cs2/Ci2
localparam real B2 = 0.25;               // Cd2/Ci2
localparam real AP2 = 0.0;               // summing-node parasitic over Ci2
localparam real CI2 = 0.4e-12;           // Ci2, F

localparam int GAIN_POINTS = 2;
real GAIN1_V [0:GAIN_POINTS-1] = '{-1.0, 1.0};      // differential output, V
real GAIN1_DB [0:GAIN_POINTS-1] = '{200.0, 200.0};  // open-loop gain, dB
real GAIN2_V [0:GAIN_POINTS-1] = '{-1.0, 1.0};
real GAIN2_DB [0:GAIN_POINTS-1] = '{200.0, 200.0};
localparam real CLIP1 = 10.0;            // output limits, differential V
localparam real CLIP2 = 10.0;

localparam real TAU1 = 1e-12;            // settling time constants, s
localparam real TAU2 = 1e-12;
localparam real SLEW1 = 1e12;            // slew rates, differential V/s
localparam real SLEW2 = 1e12;

localparam real LEAK1_I0 = 0.0;          // reset-switch off current into Ci, A, and its slope, A/V
localparam real LEAK1_G = 0.0;
localparam real LEAK2_I0 = 0.0;
localparam real LEAK2_G = 0.0;

localparam real QUANT_OFFSET = 0.0;      // comparator offset and hysteresis, V
localparam real QUANT_HYSTERESIS = 0.0;
localparam real INPUT_NOISE = 0.0;       // input-referred noise per sample, V rms
localparam integer NOISE_SEED = 1;

localparam real V1_RESET = 0.0;          // integrator outputs at the release of reset, V
localparam real V2_RESET = 0.0;
