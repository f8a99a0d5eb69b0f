`timescale 1ns / 1fs

// Model bench in Icarus: trim search, conversion gain, two-tone test and noise of embleed_rx
module model_tb;

  localparam real PI = 3.14159265358979;
  localparam real F_LO = 2.43e9;
  localparam real F_RF = 2.44e9;
  localparam real TONE_SPACING = 2.0e6;
  localparam int STEPS_PER_LO = 32;
  localparam real STEP_S = 1.0 / (F_LO * STEPS_PER_LO);
  localparam real SOURCE_OHM = 50.0;
  localparam real IREF_UA = 2 * 18.75 * 1.03;

  logic en = 1'b0;
  logic [4:0] code = 5'd0;
  real temp_c = 27.0;
  real iref_ua = 0.0;
  logic cmp_en = 1'b0;
  logic cmp;
  real i_lna_ua;
  real rf_source = 0.0;
  real lo = 0.0;
  real if_out, rf_pin_v, vlna_v;
  real rf_noisy = 0.0;
  real lo_noisy = 0.0;
  real if_noisy, rf_pin_noisy, vlna_noisy, i_lna_noisy;
  logic cmp_noisy;

  embleed_rx #(
`include "embleed_rx_params.svh"
  ) dut (
    .en(en), .code(code), .temp_c(temp_c), .iref_ua(iref_ua), .cmp_en(cmp_en),
    .cmp(cmp), .i_lna_ua(i_lna_ua),
    .rf_source(rf_source), .lo(lo), .if_out(if_out), .rf_pin_v(rf_pin_v), .vlna_v(vlna_v)
  );

  // the same model with its noise on, driven only in the noise case
  embleed_rx #(
`include "embleed_rx_params.svh"
    , .noise_on(1), .noise_seed(7)
  ) dut_noisy (
    .en(en), .code(code), .temp_c(temp_c), .iref_ua(iref_ua), .cmp_en(cmp_en),
    .cmp(cmp_noisy), .i_lna_ua(i_lna_noisy),
    .rf_source(rf_noisy), .lo(lo_noisy), .if_out(if_noisy), .rf_pin_v(rf_pin_noisy),
    .vlna_v(vlna_noisy)
  );

  // binary search as trim_sar runs it, on the model's comparator: a trial bit stays while
  // isense is below IREF
  task search(input real temp, output int found);
    found = 0;
    temp_c = temp;
    iref_ua = IREF_UA;
    cmp_en = 1'b1;
    en = 1'b1;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code = found + (1 << bit_index);
      #1;
      if (cmp === 1'b0)
        found = found + (1 << bit_index);
      else if (cmp !== 1'b1)
        $fatal(1, "cmp is %b at code %0d", cmp, code);
    end
  endtask

  function automatic real current_at(input int code_value, input real temp);
    return dut.lna_current(dut.rail(code_value, temp), temp);
  endfunction

  function automatic real dbm(input real peak_v, input real ohm);
    return 10.0 * $log10(peak_v * peak_v / (2.0 * ohm) / 1.0e-3);
  endfunction

  function automatic real source_peak(input real available_dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (available_dbm / 10.0));
  endfunction

  // IF pole response relative to its value at the test IF
  function automatic real pole_correction(input real frequency);
    return $sqrt((1.0 + (frequency / dut.if_pole_hz) ** 2)
                 / (1.0 + (dut.if_test_hz / dut.if_pole_hz) ** 2));
  endfunction

  // Tones and LO, sampled at exact multiples of STEP_S so that the sampled LO repeats every
  // period. The LO is offset by half a step, so no sample falls on its zero crossing.
  // Amplitudes are correlations over a window that holds whole periods of every tone.
  // Every oscillator is a phasor turned once a step, because a trigonometric call per
  // oscillator and step made the run several times slower, as did automatic arrays.
  localparam int PROBES = 5;
  localparam int OSCILLATORS = PROBES + 3;
  real probe_hz [PROBES];
  real cos_sum [PROBES];
  real sin_sum [PROBES];
  real frequency [OSCILLATORS];
  real phase_cos [OSCILLATORS];
  real phase_sin [OSCILLATORS];
  real turn_cos [OSCILLATORS];
  real turn_sin [OSCILLATORS];
  real start_ns, next_cos, value;
  logic drive_noisy = 1'b0;
  real noise_sum, noise_square_sum;
  int noise_count;

  task run_tones(input real amplitude_1, input real frequency_1,
                 input real amplitude_2, input real frequency_2,
                 input int settle_steps, input int window_steps);
    frequency[0] = frequency_1;
    frequency[1] = frequency_2;
    frequency[2] = F_LO;
    for (int k = 0; k < PROBES; k++) begin
      frequency[k + 3] = probe_hz[k];
      cos_sum[k] = 0.0;
      sin_sum[k] = 0.0;
    end
    for (int k = 0; k < OSCILLATORS; k++) begin
      phase_cos[k] = (k == 2) ? $cos(PI * F_LO * STEP_S) : 1.0;
      phase_sin[k] = (k == 2) ? $sin(PI * F_LO * STEP_S) : 0.0;
      turn_cos[k] = $cos(2.0 * PI * frequency[k] * STEP_S);
      turn_sin[k] = $sin(2.0 * PI * frequency[k] * STEP_S);
    end

    start_ns = $realtime + 1.0;
    for (int n = 0; n < settle_steps + window_steps; n++) begin
      #(start_ns + n * STEP_S * 1.0e9 - $realtime);
      rf_source = amplitude_1 * phase_sin[0] + amplitude_2 * phase_sin[1];
      lo = phase_cos[2];
      if (drive_noisy) begin
        rf_noisy = rf_source;
        lo_noisy = lo;
      end
      #0;
      if (n >= settle_steps && drive_noisy) begin
        value = dut_noisy.product - dut.product;
        noise_sum += value;
        noise_square_sum += value * value;
        noise_count++;
      end
      if (n >= settle_steps) begin
        for (int k = 0; k < PROBES; k++) begin
          value = (k == 0) ? rf_pin_v : if_out;
          cos_sum[k] += value * phase_cos[k + 3];
          sin_sum[k] += value * phase_sin[k + 3];
        end
      end
      for (int k = 0; k < OSCILLATORS; k++) begin
        next_cos = phase_cos[k] * turn_cos[k] - phase_sin[k] * turn_sin[k];
        phase_sin[k] = phase_sin[k] * turn_cos[k] + phase_cos[k] * turn_sin[k];
        phase_cos[k] = next_cos;
      end
    end
  endtask

  function automatic real amplitude(input int k, input int window_steps);
    return 2.0 / window_steps * $sqrt(cos_sum[k] ** 2 + sin_sum[k] ** 2);
  endfunction

  int transistor_code, code_model, out_file, errors;
  real check_temp, cg_db, cg_40_db, iip3_dbm, iip3_tanh_dbm, cg_expected_db;
  real noise_variance, noise_density, snr_per_hz, nf_measured_db, tone;
  real input_dbm, fundamental_dbm, third_dbm;
  real fundamental, third, pin_small;

  initial begin
    errors = 0;
    if (!$value$plusargs("code=%d", transistor_code)) begin
      $display("Error: no +code=N, the code that the transistors found at 27 C");
      $fatal(1);
    end
    if (!$value$plusargs("temp=%f", check_temp)) begin
      $display("Error: no +temp=T, the temperature of the RF tests");
      $fatal(1);
    end

    // trim side
    search(27.0, code_model);
    $display("code_model = %0d", code_model);
    $display("code_model_error = %0d", code_model - transistor_code);
    $display("i_lna_27c_ua = %.4f", current_at(transistor_code, 27.0));
    $display("i_lna_0c_ua = %.4f", current_at(transistor_code, 0.0));
    $display("i_lna_50c_ua = %.4f", current_at(transistor_code, 50.0));
    $display("i_lna_mid_ua = %.4f", current_at(16, 27.0));
    $display("vlna_v = %.5f", dut.rail(transistor_code, 27.0));
    cmp_en = 1'b0;
    #1;
    if (cmp !== 1'b0) begin
      $display("Error: cmp is %b with cmp_en low", cmp);
      errors++;
    end

    // RF tests at the transistors' code and the check temperature
    code = transistor_code;
    temp_c = check_temp;
    #1;

    // conversion gain at -60 and -40 dBm, 100 ns windows after 200 ns
    probe_hz[0] = F_RF;
    probe_hz[1] = F_RF - F_LO;
    probe_hz[2] = F_RF - F_LO + TONE_SPACING;
    probe_hz[3] = F_RF - F_LO - TONE_SPACING;
    probe_hz[4] = F_RF - F_LO + 2.0 * TONE_SPACING;
    run_tones(source_peak(-60.0), F_RF, 0.0, F_RF, 2 * 7776, 7776);
    pin_small = amplitude(0, 7776);
    cg_db = 20.0 * $log10(amplitude(1, 7776) / pin_small);
    $display("cg_db = %.4f", cg_db);
    run_tones(source_peak(-40.0), F_RF, 0.0, F_RF, 2 * 7776, 7776);
    cg_40_db = 20.0 * $log10(amplitude(1, 7776) / amplitude(0, 7776));
    $display("cg_change_db = %.4f", cg_40_db - cg_db);
    cg_expected_db = 20.0 * $log10(dut.lna_gain * dut.SWITCH_GAIN * dut.product_gain
                                   / $sqrt(1.0 + (dut.if_test_hz / dut.if_pole_hz) ** 2));
    $display("cg_check_db = %.4f", cg_db - cg_expected_db);

    // Two tones 2 MHz apart, 500 ns window after 100 ns. Third-order products land at 8 and
    // 14 MHz, so each product is referred to the IF pole's response at 10 MHz.
    out_file = $fopen("twotone.txt", "w");
    $fdisplay(out_file, "# two-tone test of embleed_rx, tones at 2.440 and 2.442 GHz, LO at 2.43 GHz");
    $fdisplay(out_file, "# input: available power of each tone from 50 ohm, dBm");
    $fdisplay(out_file, "# outputs: IF tone and mean third-order product, IFP - IFN as dBm into 50 ohm, referred to the IF response at 10 MHz");
    $fdisplay(out_file, "input_dbm fundamental_dbm third_order_dbm");
    for (int level = 0; level < 6; level++) begin
      input_dbm = -50.0 + 5.0 * level;
      run_tones(source_peak(input_dbm), F_RF, source_peak(input_dbm), F_RF + TONE_SPACING,
                7776, 38880);
      fundamental = (amplitude(1, 38880) + amplitude(2, 38880) * pole_correction(probe_hz[2])) / 2.0;
      third = (amplitude(3, 38880) * pole_correction(probe_hz[3])
             + amplitude(4, 38880) * pole_correction(probe_hz[4])) / 2.0;
      fundamental_dbm = dbm(fundamental, SOURCE_OHM);
      third_dbm = dbm(third, SOURCE_OHM);
      $fdisplay(out_file, "%.2f %.4f %.4f", input_dbm, fundamental_dbm, third_dbm);
      // the intercept from the lowest level, where the third-order slope is cleanest
      if (level == 0)
        iip3_dbm = input_dbm + (fundamental_dbm - third_dbm) / 2.0;
    end
    $fclose(out_file);
    $display("iip3_dbm = %.4f", iip3_dbm);

    // The model's own arithmetic: tanh's cubic term puts the input intercept at twice the
    // saturation level, and the gain is the product of the chain's parameters.
    iip3_tanh_dbm = 10.0 * $log10((2.0 * dut.lna_sat_v / dut.lna_gain / dut.input_ratio) ** 2
                                  / (8.0 * SOURCE_OHM) / 1.0e-3);
    $display("iip3_tanh_dbm = %.4f", iip3_tanh_dbm);
    if (iip3_dbm - iip3_tanh_dbm > 0.2 || iip3_tanh_dbm - iip3_dbm > 0.2) begin
      $display("Error: two-tone IIP3 %.3f dBm against %.3f dBm from the saturation level",
               iip3_dbm, iip3_tanh_dbm);
      errors++;
    end
    if (cg_db - cg_expected_db > 0.05 || cg_expected_db - cg_db > 0.05) begin
      $display("Error: the model's gain in Icarus is off its parameters");
      errors++;
    end

    // Noise: the noisy copy against the quiet one under the same -60 dBm tone. The added
    // noise is white at the product, so its density is twice the step times its variance;
    // the IF pole then acts on signal and noise alike at 10 MHz.
    drive_noisy = 1'b1;
    noise_sum = 0.0;
    noise_square_sum = 0.0;
    noise_count = 0;
    run_tones(source_peak(-60.0), F_RF, 0.0, F_RF, 7776, 4 * 7776);
    drive_noisy = 1'b0;
    noise_variance = noise_square_sum / noise_count - (noise_sum / noise_count) ** 2;
    noise_density = 2.0 * STEP_S * noise_variance / (1.0 + (dut.if_test_hz / dut.if_pole_hz) ** 2);
    tone = amplitude(1, 4 * 7776);
    snr_per_hz = tone * tone / 2.0 / noise_density;
    nf_measured_db = 10.0 * $log10(1.0 + source_peak(-60.0) ** 2 / (8.0 * SOURCE_OHM)
                                   / (1.380649e-23 * 290.0 * snr_per_hz));
    $display("nf_db = %.4f", dut.nf_db);
    $display("nf_measured_db = %.4f", nf_measured_db);
    if (nf_measured_db - dut.nf_db > 0.5 || dut.nf_db - nf_measured_db > 0.5) begin
      $display("Error: the IF signal-to-noise ratio gives a noise figure of %.3f dB, the model's is %.3f dB",
               nf_measured_db, dut.nf_db);
      errors++;
    end

    if (errors != 0)
      $fatal(1);
    $finish;
  end

endmodule
