// abbacap model parameters

// charge amplifier
parameter real CHARGE_VOLTS = 1.8,
parameter real INPUT_PF = 21.0,
parameter real FEEDBACK_FINE_PF = 3.6,
parameter real FEEDBACK_COARSE_PF = 14.4,
parameter real OTA_GAIN = 400.0,
parameter real TAU_NS = 15.0,
parameter real OUTPUT_OFFSET_V = 0.0,

// sampled noise and comparator
parameter real NOISE_V = 0.0,
parameter integer SEED = 1,
parameter real COMPARATOR_OFFSET_V = 0.0,

// DAC, one unit of each reference pair at the comparator input
parameter real STEP_FULL_V = 0.6 * 0.945 / 128.0,
parameter real STEP_HALF_V = 0.3 * 0.945 / 128.0,
parameter real STEP_QUARTER_V = 0.15 * 0.945 / 128.0
