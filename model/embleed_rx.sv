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
  parameter real rail_v0 = 0.746562104,
  parameter real rail_v1 = 0.00772752562,
  parameter real rail_v2 = 3.22057727e-06,
  parameter real rail_v3 = -1.56058651e-07,
  parameter real rail_t0 = 2.89951622e-05,
  parameter real rail_t1 = -8.04043686e-07,

  // ln(LNA current / 1 uA) against rail and temperature
  parameter real current_c00 = 5.0234738,
  parameter real current_c01 = 0.00877138353,
  parameter real current_c02 = -1.85362079e-05,
  parameter real current_c10 = 7.9729301,
  parameter real current_c11 = -0.0391727309,
  parameter real current_c12 = 0.000154059312,
  parameter real current_c20 = -10.3923851,
  parameter real current_c21 = 0.0911362631,
  parameter real current_c22 = -0.000495964407,
  parameter real current_c30 = 11.5809365,
  parameter real current_c31 = -0.113325244,
  parameter real current_c32 = 0.000393567847,
  parameter real isense_ratio = 0.249494721,

  // RF chain: surfaces over x = rail - 0.864 V and t = temp - 27 C, each
  // c0 + c1 x + c2 x^2 + c3 x^3 + c4 x^4 + c5 t + c6 x t + c7 x^2 t + c8 t^2
  // RFIN over the source's open-circuit voltage
  parameter real input_ratio_c0 = 0.479832556,
  parameter real input_ratio_c1 = 0.428567919,
  parameter real input_ratio_c2 = 0.232750436,
  parameter real input_ratio_c3 = -4.01083335,
  parameter real input_ratio_c4 = 13.4505938,
  parameter real input_ratio_c5 = 0.000215814448,
  parameter real input_ratio_c6 = -3.48046545e-05,
  parameter real input_ratio_c7 = -0.011724066,
  parameter real input_ratio_c8 = 3.81970595e-07,
  // lna_out over RFIN, dB
  parameter real lna_gain_db_c0 = 10.5405824,
  parameter real lna_gain_db_c1 = 20.3613641,
  parameter real lna_gain_db_c2 = -53.7503632,
  parameter real lna_gain_db_c3 = 143.062824,
  parameter real lna_gain_db_c4 = -272.354976,
  parameter real lna_gain_db_c5 = 0.0191706813,
  parameter real lna_gain_db_c6 = -0.181082942,
  parameter real lna_gain_db_c7 = 0.70800927,
  parameter real lna_gain_db_c8 = -0.000110739481,
  // pair's RF current over lna_out, dB re 1 mS
  parameter real mixer_gm_db_c0 = 1.97261472,
  parameter real mixer_gm_db_c1 = 65.8996489,
  parameter real mixer_gm_db_c2 = -164.386377,
  parameter real mixer_gm_db_c3 = 478.392569,
  parameter real mixer_gm_db_c4 = -893.301238,
  parameter real mixer_gm_db_c5 = 0.0327169933,
  parameter real mixer_gm_db_c6 = -0.350627722,
  parameter real mixer_gm_db_c7 = 1.39361034,
  parameter real mixer_gm_db_c8 = -8.55048918e-05,
  // IF load, IFP to IFN, kohm
  parameter real if_kohm_c0 = 12.9944704,
  parameter real if_kohm_c1 = -18.4116246,
  parameter real if_kohm_c2 = 17.0246458,
  parameter real if_kohm_c3 = 16.7081064,
  parameter real if_kohm_c4 = -409.784536,
  parameter real if_kohm_c5 = -0.0132372794,
  parameter real if_kohm_c6 = 0.000420794059,
  parameter real if_kohm_c7 = -0.0465655402,
  parameter real if_kohm_c8 = -2.66699612e-05,
  // IF pole, MHz
  parameter real if_pole_mhz_c0 = 11.3128517,
  parameter real if_pole_mhz_c1 = 15.7553017,
  parameter real if_pole_mhz_c2 = 7.31051194,
  parameter real if_pole_mhz_c3 = -7.12395693,
  parameter real if_pole_mhz_c4 = 333.173699,
  parameter real if_pole_mhz_c5 = 0.0114442731,
  parameter real if_pole_mhz_c6 = 0.03346026,
  parameter real if_pole_mhz_c7 = 0.0978456232,
  parameter real if_pole_mhz_c8 = 3.6179698e-05,
  // LNA noise figure, dB
  parameter real nf_lna_db_c0 = 5.03568248,
  parameter real nf_lna_db_c1 = -9.50147381,
  parameter real nf_lna_db_c2 = 25.5018906,
  parameter real nf_lna_db_c3 = -44.2312135,
  parameter real nf_lna_db_c4 = -3.72471929,
  parameter real nf_lna_db_c5 = 0.000151972029,
  parameter real nf_lna_db_c6 = 0.0686124679,
  parameter real nf_lna_db_c7 = -0.253738282,
  parameter real nf_lna_db_c8 = 2.99713008e-05,
  // IF noise at 10 MHz with the LO at rest, dB re 1 nV/rtHz
  parameter real if_noise_db_c0 = 28.8727206,
  parameter real if_noise_db_c1 = 22.6003277,
  parameter real if_noise_db_c2 = -55.0534734,
  parameter real if_noise_db_c3 = 64.0672672,
  parameter real if_noise_db_c4 = 161.156193,
  parameter real if_noise_db_c5 = 0.0165450001,
  parameter real if_noise_db_c6 = -0.100922617,
  parameter real if_noise_db_c7 = 0.234261538,
  parameter real if_noise_db_c8 = -2.70651355e-05,
  // the chain's gain under the running LO over its estimate at rest, and the saturation
  // level at lna_out (V), each c0 + c1 x + c2 t
  parameter real running_factor_c0 = 1.16331958,
  parameter real running_factor_c1 = -1.67831992,
  parameter real running_factor_c2 = -0.00012621939,
  parameter real lna_sat_v_c0 = 0.0923232953,
  parameter real lna_sat_v_c1 = -0.168662457,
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
