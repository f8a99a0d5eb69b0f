`timescale 1ns / 1fs

// Real-number model of embleed for receiver testbenches. The regulator's rail follows the
// code and temperature, the LNA current follows the rail, and cmp compares the isense copies
// (a quarter of the LNA current) with IREF. The RF path is the input divider, the LNA's gain
// with a tanh limit at lna_out, the pair's RF current switched by the LO's sign into half the
// IF load, and the IF pole, updated whenever the RF or LO input changes. Every RF parameter
// follows the rail and the temperature. Parameters come from model/fit.py (the defaults are
// the typical corner's).
module embleed_rx #(
  // rail against code and temperature
  parameter real rail_v0 = 0.746619738,
  parameter real rail_v1 = 0.00772744958,
  parameter real rail_v2 = 3.24422124e-06,
  parameter real rail_v3 = -1.55396085e-07,
  parameter real rail_t0 = 2.94657332e-05,
  parameter real rail_t1 = -7.98009399e-07,

  // ln(LNA current / 1 uA) against rail and temperature
  parameter real current_c00 = 5.02347633,
  parameter real current_c01 = 0.00877138502,
  parameter real current_c02 = -1.85370759e-05,
  parameter real current_c10 = 7.9728861,
  parameter real current_c11 = -0.0391735229,
  parameter real current_c12 = 0.000154187674,
  parameter real current_c20 = -10.3925714,
  parameter real current_c21 = 0.0911290503,
  parameter real current_c22 = -0.000495867807,
  parameter real current_c30 = 11.585745,
  parameter real current_c31 = -0.113205692,
  parameter real current_c32 = 0.000381253898,
  parameter real isense_ratio = 0.249494566,

  // RF chain: surfaces over x = rail - 0.864 V and t = temp - 27 C, each
  // c0 + c1 x + c2 x^2 + c3 x^3 + c4 x^4 + c5 t + c6 x t + c7 x^2 t + c8 t^2
  // RFIN over the source's open-circuit voltage
  parameter real input_ratio_c0 = 0.479919196,
  parameter real input_ratio_c1 = 0.427424257,
  parameter real input_ratio_c2 = 0.236245745,
  parameter real input_ratio_c3 = -3.98796704,
  parameter real input_ratio_c4 = 13.2906726,
  parameter real input_ratio_c5 = 0.000215628642,
  parameter real input_ratio_c6 = -4.34728748e-05,
  parameter real input_ratio_c7 = -0.011633235,
  parameter real input_ratio_c8 = 3.73146526e-07,
  // lna_out over RFIN, dB
  parameter real lna_gain_db_c0 = 10.5423479,
  parameter real lna_gain_db_c1 = 20.2933636,
  parameter real lna_gain_db_c2 = -53.1802529,
  parameter real lna_gain_db_c3 = 142.836858,
  parameter real lna_gain_db_c4 = -283.974638,
  parameter real lna_gain_db_c5 = 0.0191341599,
  parameter real lna_gain_db_c6 = -0.181191724,
  parameter real lna_gain_db_c7 = 0.711048315,
  parameter real lna_gain_db_c8 = -0.000111275071,
  // pair's RF current over lna_out, dB re 1 mS
  parameter real mixer_gm_db_c0 = 1.81398302,
  parameter real mixer_gm_db_c1 = 67.9144025,
  parameter real mixer_gm_db_c2 = -179.014765,
  parameter real mixer_gm_db_c3 = 527.028425,
  parameter real mixer_gm_db_c4 = -926.414314,
  parameter real mixer_gm_db_c5 = 0.0330065854,
  parameter real mixer_gm_db_c6 = -0.346957564,
  parameter real mixer_gm_db_c7 = 1.33331301,
  parameter real mixer_gm_db_c8 = -6.3251399e-05,
  // IF load, IFP to IFN, kohm
  parameter real if_kohm_c0 = 13.0902506,
  parameter real if_kohm_c1 = -19.1452967,
  parameter real if_kohm_c2 = 18.9316963,
  parameter real if_kohm_c3 = 32.7729786,
  parameter real if_kohm_c4 = -484.382423,
  parameter real if_kohm_c5 = -0.0129334908,
  parameter real if_kohm_c6 = -0.00467766643,
  parameter real if_kohm_c7 = 0.00266507721,
  parameter real if_kohm_c8 = -3.01131399e-05,
  // IF pole, MHz
  parameter real if_pole_mhz_c0 = 11.2319321,
  parameter real if_pole_mhz_c1 = 16.1435408,
  parameter real if_pole_mhz_c2 = 7.13881163,
  parameter real if_pole_mhz_c3 = -20.4741538,
  parameter real if_pole_mhz_c4 = 353.334132,
  parameter real if_pole_mhz_c5 = 0.0110118238,
  parameter real if_pole_mhz_c6 = 0.0359845332,
  parameter real if_pole_mhz_c7 = 0.065778828,
  parameter real if_pole_mhz_c8 = 3.64778211e-05,
  // LNA noise figure, dB
  parameter real nf_lna_db_c0 = 5.03606836,
  parameter real nf_lna_db_c1 = -9.50322063,
  parameter real nf_lna_db_c2 = 25.4668099,
  parameter real nf_lna_db_c3 = -43.7670524,
  parameter real nf_lna_db_c4 = -5.25493483,
  parameter real nf_lna_db_c5 = 0.000154409342,
  parameter real nf_lna_db_c6 = 0.0685363222,
  parameter real nf_lna_db_c7 = -0.253116685,
  parameter real nf_lna_db_c8 = 2.99780892e-05,
  // IF noise at 10 MHz with the LO at rest, dB re 1 nV/rtHz
  parameter real if_noise_db_c0 = 28.7743664,
  parameter real if_noise_db_c1 = 23.7348079,
  parameter real if_noise_db_c2 = -61.135024,
  parameter real if_noise_db_c3 = 60.1120189,
  parameter real if_noise_db_c4 = 294.52639,
  parameter real if_noise_db_c5 = 0.0166857222,
  parameter real if_noise_db_c6 = -0.0952674529,
  parameter real if_noise_db_c7 = 0.18110632,
  parameter real if_noise_db_c8 = -1.61809131e-05,
  // the chain's gain under the running LO over its estimate at rest, and the saturation
  // level at lna_out (V), each c0 + c1 x + c2 t
  parameter real running_factor_c0 = 1.17451,
  parameter real running_factor_c1 = -1.87749409,
  parameter real running_factor_c2 = -0.000102451899,
  parameter real lna_sat_v_c0 = 0.0926103309,
  parameter real lna_sat_v_c1 = -0.183793457,
  parameter real lna_sat_v_c2 = 0,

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
  localparam real SWITCH_GAIN = 2.0 / PI;

  function automatic real surface(input real c0, c1, c2, c3, c4, c5, c6, c7, c8, input real x, t);
    return c0 + x * (c1 + x * (c2 + x * (c3 + x * c4))) + t * (c5 + x * (c6 + x * c7) + t * c8);
  endfunction

  function automatic real from_db(input real db);
    return 10.0 ** (db / 20.0);
  endfunction

  // RF parameters at the present rail and temperature
  real input_ratio, lna_gain, mixer_gm, if_ohm, if_pole_hz, lna_sat_v, running_factor;
  real product_gain, nf_lna_db, if_noise_v, noise_factor, nf_db, noise_density;

  // The surfaces were fitted over codes 0 to 31 at 0 to 50 C, so they are held at the edge
  // of that range rather than extrapolated (with the regulator off, the rail is 0).
  localparam real FIT_RAIL_LOW_V = 0.74;
  localparam real FIT_RAIL_HIGH_V = 0.99;
  localparam real FIT_TEMP_LOW_C = 0.0;
  localparam real FIT_TEMP_HIGH_C = 50.0;

  always @(vlna_v, temp_c, en, code) begin : rf_parameters
    real x, t, cg_test;
    x = (vlna_v < FIT_RAIL_LOW_V ? FIT_RAIL_LOW_V : vlna_v > FIT_RAIL_HIGH_V ? FIT_RAIL_HIGH_V : vlna_v)
        - RAIL_CENTRE_V;
    t = (temp_c < FIT_TEMP_LOW_C ? FIT_TEMP_LOW_C : temp_c > FIT_TEMP_HIGH_C ? FIT_TEMP_HIGH_C : temp_c)
        - TEMP_REF_C;
    input_ratio = surface(input_ratio_c0, input_ratio_c1, input_ratio_c2, input_ratio_c3, input_ratio_c4,
            input_ratio_c5, input_ratio_c6, input_ratio_c7, input_ratio_c8, x, t);
    lna_gain = from_db(surface(lna_gain_db_c0, lna_gain_db_c1, lna_gain_db_c2, lna_gain_db_c3, lna_gain_db_c4,
            lna_gain_db_c5, lna_gain_db_c6, lna_gain_db_c7, lna_gain_db_c8, x, t));
    mixer_gm = 1.0e-3 * from_db(surface(mixer_gm_db_c0, mixer_gm_db_c1, mixer_gm_db_c2, mixer_gm_db_c3, mixer_gm_db_c4,
            mixer_gm_db_c5, mixer_gm_db_c6, mixer_gm_db_c7, mixer_gm_db_c8, x, t));
    if_ohm = 1.0e3 * surface(if_kohm_c0, if_kohm_c1, if_kohm_c2, if_kohm_c3, if_kohm_c4,
            if_kohm_c5, if_kohm_c6, if_kohm_c7, if_kohm_c8, x, t);
    if_pole_hz = 1.0e6 * surface(if_pole_mhz_c0, if_pole_mhz_c1, if_pole_mhz_c2, if_pole_mhz_c3, if_pole_mhz_c4,
            if_pole_mhz_c5, if_pole_mhz_c6, if_pole_mhz_c7, if_pole_mhz_c8, x, t);
    nf_lna_db = surface(nf_lna_db_c0, nf_lna_db_c1, nf_lna_db_c2, nf_lna_db_c3, nf_lna_db_c4,
            nf_lna_db_c5, nf_lna_db_c6, nf_lna_db_c7, nf_lna_db_c8, x, t);
    if_noise_v = 1.0e-9 * from_db(surface(if_noise_db_c0, if_noise_db_c1, if_noise_db_c2, if_noise_db_c3, if_noise_db_c4,
            if_noise_db_c5, if_noise_db_c6, if_noise_db_c7, if_noise_db_c8, x, t));
    running_factor = running_factor_c0 + running_factor_c1 * x + running_factor_c2 * t;
    lna_sat_v = lna_sat_v_c0 + lna_sat_v_c1 * x + lna_sat_v_c2 * t;

    // IF over lna_out is SWITCH_GAIN * product_gain, less the pole
    product_gain = running_factor * mixer_gm * if_ohm / 2.0;

    // The mixer's share is an estimate: the IF noise with the LO at rest, referred to the
    // source through the conversion gain at the test IF.
    cg_test = lna_gain * SWITCH_GAIN * product_gain / $sqrt(1.0 + (if_test_hz / if_pole_hz) ** 2);
    noise_factor = 10.0 ** (nf_lna_db / 10.0)
                 + (if_noise_v / (input_ratio * cg_test)) ** 2
                   / (4.0 * BOLTZMANN * NOISE_TEMP_K * source_ohm);
    nf_db = 10.0 * $log10(noise_factor);

    // added noise at the product, before the pole: 4kTR(F - 1) at the source, carried
    // through the chain's gain for the signal band
    noise_density = 4.0 * BOLTZMANN * NOISE_TEMP_K * source_ohm * (noise_factor - 1.0)
                  * (input_ratio * lna_gain * SWITCH_GAIN * product_gain) ** 2;

    if (!(inputs_known && en)) begin
      lna_gain = 0.0;
      product_gain = 0.0;
      noise_density = 0.0;
    end
  end

  real product;
  real last_time_s;
  real noise_v;
  real noise_time_s;
  real noise_step_s;
  integer seed;

  initial begin
    product = 0.0;
    last_time_s = 0.0;
    noise_v = 0.0;
    noise_time_s = -1.0;
    noise_step_s = 0.0;
    if_out = 0.0;
    rf_pin_v = 0.0;
    seed = noise_seed;
  end

  always @(rf_source, lo) begin : rf_chain
    real now_s, step_s, lna_out_v, switch_sign;
    now_s = $realtime * 1.0e-9;
    step_s = now_s - last_time_s;

    // IF pole, over the step just ended with the product held
    if (step_s > 0.0)
      if_out = if_out + (product - if_out) * (1.0 - $exp(-2.0 * PI * if_pole_hz * step_s));
    last_time_s = now_s;

    // One noise sample a time point, held while rf_source and lo settle within it. Its
    // variance spreads the density over the time since the last point.
    if (noise_on != 0 && now_s != noise_time_s) begin
      noise_step_s = (noise_time_s < 0.0) ? 0.0 : now_s - noise_time_s;
      noise_time_s = now_s;
      noise_v = (noise_step_s > 0.0)
              ? $sqrt(noise_density / (2.0 * noise_step_s)) * $dist_normal(seed, 0, 1000000) * 1.0e-6
              : 0.0;
    end

    rf_pin_v = input_ratio * rf_source;
    lna_out_v = lna_sat_v * $tanh(lna_gain * rf_pin_v / lna_sat_v);
    switch_sign = lo > 0.0 ? 1.0 : (lo < 0.0 ? -1.0 : 0.0);
    product = product_gain * lna_out_v * switch_sign + noise_v;
  end

endmodule
