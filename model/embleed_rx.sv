`timescale 1ns / 1fs

// Real-number model of embleed for receiver testbenches. The regulator's rail follows the
// code and temperature, the LNA current follows the rail, and cmp compares the isense copies
// (a quarter of the LNA current) with IREF. The RF path is the input divider, the LNA's gain
// with a tanh limit at lna_out, a hard-switched mixer and the IF pole, updated whenever the
// RF or LO input changes. Parameters come from model/fit.py (the defaults are the typical
// corner's), and the RF ones hold at the code found at 27 C and the corner's temperature.
module embleed_rx #(
  // rail against code and temperature
  parameter real rail_v0 = 0.746656932,
  parameter real rail_v1 = 0.00772192286,
  parameter real rail_v2 = 2.83586153e-06,
  parameter real rail_v3 = -1.55323431e-07,
  parameter real rail_t0 = 2.69421536e-05,
  parameter real rail_t1 = -8.46828258e-07,

  // ln(LNA current / 1 uA) against rail and temperature
  parameter real current_c00 = 5.02348089,
  parameter real current_c01 = 0.00877127932,
  parameter real current_c02 = -1.85365786e-05,
  parameter real current_c10 = 7.97285402,
  parameter real current_c11 = -0.0391729243,
  parameter real current_c12 = 0.000154168644,
  parameter real current_c20 = -10.3921695,
  parameter real current_c21 = 0.0911417638,
  parameter real current_c22 = -0.000496304114,
  parameter real current_c30 = 11.5891615,
  parameter real current_c31 = -0.113236868,
  parameter real current_c32 = 0.000383605473,
  parameter real isense_ratio = 0.249493096,

  // RF chain
  parameter real input_ratio = 0.499924,
  parameter real lna_gain = 3.79895,
  parameter real lna_sat_v = 0.0821472792,
  parameter real mixer_gain = 4.91524405,
  parameter real if_pole_hz = 14094276.8,
  parameter real nf_db = 4.85073,

  // bench constants
  parameter real if_test_hz = 10.0e6,
  parameter real source_ohm = 50.0,
  parameter int  noise_on = 0,
  parameter int  noise_seed = 1
) (
  input  logic       en,
  input  logic [4:0] code,
  input  real        temp_c,
  input  real        iref_ua,
  input  logic       cmp_en,
  output logic       cmp,
  output real        i_lna_ua,

  input  real        rf_source,   // open-circuit voltage of the 50 ohm source on RFIN, V
  input  real        lo,          // LO waveform, only its sign is used
  output real        if_out,      // IFP - IFN, V
  output real        rf_pin_v,    // voltage on RFIN, V
  output real        vlna_v       // regulator rail, V
);

  localparam real RAIL_CENTRE_V = 0.864;
  localparam real TEMP_REF_C = 27.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real NOISE_TEMP_K = 290.0;
  localparam real PI = 3.14159265358979;

  function automatic real rail(input real code_value, input real temp);
    real t;
    t = temp - TEMP_REF_C;
    return rail_v0 + rail_v1 * code_value + rail_v2 * code_value ** 2 + rail_v3 * code_value ** 3
           + (rail_t0 + rail_t1 * code_value) * t;
  endfunction

  function automatic real lna_current(input real rail_value, input real temp);
    real x, t, ln_current;
    x = rail_value - RAIL_CENTRE_V;
    t = temp - TEMP_REF_C;
    ln_current = (current_c00 + current_c01 * t + current_c02 * t * t)
               + (current_c10 + current_c11 * t + current_c12 * t * t) * x
               + (current_c20 + current_c21 * t + current_c22 * t * t) * x * x
               + (current_c30 + current_c31 * t + current_c32 * t * t) * x * x * x;
    return $exp(ln_current);
  endfunction

  // trim side
  logic inputs_known;
  assign inputs_known = !$isunknown({en, code});
  assign vlna_v = (inputs_known && en) ? rail(code, temp_c) : 0.0;
  assign i_lna_ua = (inputs_known && en) ? lna_current(vlna_v, temp_c) : 0.0;
  assign cmp = (cmp_en === 1'b0) ? 1'b0
             : (cmp_en === 1'b1 && inputs_known) ? isense_ratio * i_lna_ua > iref_ua
             : 1'bx;

  // RF side
  // The mixer's gain is scaled by pi/2 for the hard switch's fundamental, and by the IF
  // pole's loss at the test IF, because mixer_gain was measured there.
  localparam real SWITCH_GAIN = PI / 2.0;
  real product_gain;
  real product;
  real last_time_s;
  real noise_sigma_scale;
  integer seed;

  initial begin
    product_gain = mixer_gain * SWITCH_GAIN * $sqrt(1.0 + (if_test_hz / if_pole_hz) ** 2);
    product = 0.0;
    last_time_s = 0.0;
    if_out = 0.0;
    rf_pin_v = 0.0;
    seed = noise_seed;
    // LNA noise as an open-circuit source voltage, 4kTR(F-1) per Hz
    noise_sigma_scale = $sqrt(4.0 * BOLTZMANN * NOISE_TEMP_K * source_ohm
                              * (10.0 ** (nf_db / 10.0) - 1.0));
  end

  always @(rf_source, lo) begin : rf_chain
    real now_s, step_s, source_v, lna_out_v, switch_sign;
    now_s = $realtime * 1.0e-9;
    step_s = now_s - last_time_s;

    // IF pole, over the step just ended with the product held
    if (step_s > 0.0)
      if_out = if_out + (product - if_out) * (1.0 - $exp(-2.0 * PI * if_pole_hz * step_s));
    last_time_s = now_s;

    source_v = rf_source;
    if (noise_on != 0 && step_s > 0.0)
      source_v = source_v + noise_sigma_scale / $sqrt(2.0 * step_s)
                 * $dist_normal(seed, 0, 1000000) * 1.0e-6;

    rf_pin_v = input_ratio * source_v;
    lna_out_v = lna_sat_v * $tanh(lna_gain * rf_pin_v / lna_sat_v);
    switch_sign = lo > 0.0 ? 1.0 : (lo < 0.0 ? -1.0 : 0.0);
    product = product_gain * lna_out_v * switch_sign;
  end

endmodule
