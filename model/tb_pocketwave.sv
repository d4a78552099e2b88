`timescale 1ps / 1fs

// Self-checking testbench of the pocketwave model; prints its figures as "name = value".
module tb_pocketwave #(
  // defaults: the model bench's block runs at tt
  parameter real GAIN_HI_DB = 12.218,
  parameter real GAIN_LO_DB = 4.522,
  parameter real POLE_BASE_GHZ = 70.91,
  parameter real POLE_COLL_GHZ = 63.41,
  parameter real LIMIT_HI_V = 0.868,
  parameter real LIMIT_LO_V = 0.774,
  parameter real TAU_DOWN_NS = 154.5,
  parameter real TAU_UP_NS = 157.7,
  parameter real ENABLE_DELAY_NS = 850.0,
  parameter real STEP_PS = 2.0,
  parameter real S21_HI_DB = 12.037,
  parameter real S21_LO_DB = 4.341
);

  localparam real PI = 3.141592653589793;
  localparam real TOLERANCE_DB = 0.05;
  localparam real SETTLE_DB = 0.1;
  localparam real HOLD_DB = 0.003;
  localparam real TAU_MAX_NS = (TAU_DOWN_NS > TAU_UP_NS) ? TAU_DOWN_NS : TAU_UP_NS;

  real rfin = 0.0, rfout, iref = 0.0, vcc = 0.0, vddl = 0.0, gnd = 0.0;
  logic en = 1'bx, range_pin = 1'bx;

  pocketwave #(
    .GAIN_HI_DB(GAIN_HI_DB), .GAIN_LO_DB(GAIN_LO_DB),
    .POLE_BASE_GHZ(POLE_BASE_GHZ), .POLE_COLL_GHZ(POLE_COLL_GHZ),
    .LIMIT_HI_V(LIMIT_HI_V), .LIMIT_LO_V(LIMIT_LO_V),
    .TAU_DOWN_NS(TAU_DOWN_NS), .TAU_UP_NS(TAU_UP_NS),
    .ENABLE_DELAY_NS(ENABLE_DELAY_NS), .STEP_PS(STEP_PS)
  ) dut (
    .RFIN(rfin), .RFOUT(rfout), .EN(en), .RANGE(range_pin),
    .IREF(iref), .VCC(vcc), .VDDL(vddl), .GND(gnd)
  );

  // stimulus: a level and two tones
  real level = 0.0;
  real amplitude_a = 0.0, amplitude_b = 0.0;
  real frequency_a = 10e9, frequency_b = 10.1e9;

  // demodulation at four frequencies: the tones and the third-order products
  real frequencies [0:3];
  real sum_cos [0:3];
  real sum_sin [0:3];
  integer samples = 0;
  logic measuring = 1'b0;

  // watch on the output
  integer unknown_samples = 0;
  real peak = 0.0;

  integer failures = 0;

  // The testbench works between the model's samples, on the falling edge of its clock.
  always @(negedge dut.tick) begin : stimulus
    real seconds;
    integer index;
    seconds = $realtime * 1e-12;

    if (rfout != rfout || rfout > 1e30 || rfout < -1e30) unknown_samples = unknown_samples + 1;
    if (rfout > peak) peak = rfout;
    if (-rfout > peak) peak = -rfout;

    if (measuring) begin
      for (index = 0; index < 4; index = index + 1) begin
        sum_cos[index] = sum_cos[index] + rfout * $cos(2.0 * PI * frequencies[index] * seconds);
        sum_sin[index] = sum_sin[index] + rfout * $sin(2.0 * PI * frequencies[index] * seconds);
      end
      samples = samples + 1;
    end

    rfin = level;
    if (amplitude_a != 0.0) rfin = rfin + amplitude_a * $sin(2.0 * PI * frequency_a * seconds);
    if (amplitude_b != 0.0) rfin = rfin + amplitude_b * $sin(2.0 * PI * frequency_b * seconds);
  end

  function automatic real db(input real ratio);
    db = 20.0 * $log10(ratio);
  endfunction

  function automatic real dbm(input real amplitude);
    dbm = 10.0 * $log10(amplitude * amplitude / 100.0 / 1e-3);
  endfunction

  function automatic real tone(input integer index);
    tone = 2.0 * $sqrt(sum_cos[index] * sum_cos[index] + sum_sin[index] * sum_sin[index]) / samples;
  endfunction

  task automatic check(input string name, input logic pass, input string detail);
    if (pass) $display("PASS %s: %s", name, detail);
    else begin
      $display("FAIL %s: %s", name, detail);
      failures = failures + 1;
    end
  endtask

  task automatic demodulate(input real duration_ns);
    integer index;
    frequencies[0] = frequency_a;
    frequencies[1] = frequency_b;
    frequencies[2] = 2.0 * frequency_a - frequency_b;
    frequencies[3] = 2.0 * frequency_b - frequency_a;
    for (index = 0; index < 4; index = index + 1) begin
      sum_cos[index] = 0.0;
      sum_sin[index] = 0.0;
    end
    samples = 0;
    measuring = 1'b1;
    #(duration_ns * 1e3);
    measuring = 1'b0;
  endtask

  // one tone at 10 GHz, read over 1 ns after 0.5 ns for the filter
  task automatic gain_at_10ghz(output real gain_db);
    level = 0.0;
    amplitude_a = 1e-3;
    amplitude_b = 0.0;
    frequency_a = 10e9;
    frequency_b = 10.1e9;
    #500;
    demodulate(1.0);
    gain_db = db(tone(0) / amplitude_a);
  endtask

  // The model answers at its next step, so the watch starts one step late.
  task automatic quiet_for(input real duration_ns, output real largest);
    #(STEP_PS);
    peak = 0.0;
    #(duration_ns * 1e3);
    largest = peak;
  endtask

  // With a steady input the output follows the gain at once, since the filter passes DC.
  // The output is read every nanosecond after a RANGE edge until it has stayed within hold_db
  // of the range's passband gain for 20 ns, or for ten time constants at most. A hold tighter than
  // SETTLE_DB lets the 10 GHz gain be read next.
  task automatic settle_after(input logic level_in, input real final_db, input real hold_db, output real settle_ns);
    real edge_ns, error_db;
    integer reading, steady;
    level = 1e-3;
    amplitude_a = 0.0;
    amplitude_b = 0.0;
    range_pin = level_in;
    edge_ns = $realtime / 1e3;
    settle_ns = -1.0;
    steady = 0;
    for (reading = 0; reading < $rtoi(10.0 * TAU_MAX_NS) && steady < 20; reading = reading + 1) begin
      #1000;
      error_db = db(rfout / level) - final_db;
      if (error_db > SETTLE_DB || error_db < -SETTLE_DB) settle_ns = $realtime / 1e3 - edge_ns;
      if (error_db > hold_db || error_db < -hold_db) steady = 0;
      else steady = steady + 1;
    end
    if (steady < 20) settle_ns = -1.0;
    level = 0.0;
  endtask

  // first-order settling to within SETTLE_DB of the final gain
  function automatic real expected_settle(input real from_db, input real to_db, input real tau_ns);
    real start_gain, end_gain, band;
    start_gain = 10.0 ** (from_db / 20.0);
    end_gain = 10.0 ** (to_db / 20.0);
    band = end_gain * ((to_db > from_db) ? 1.0 - 10.0 ** (-SETTLE_DB / 20.0) : 10.0 ** (SETTLE_DB / 20.0) - 1.0);
    expected_settle = tau_ns * $ln((start_gain > end_gain ? start_gain - end_gain : end_gain - start_gain) / band);
  endfunction

  real gain_hi_db, gain_lo_db, gain_switched_db, largest, settle_down_ns, settle_up_ns;
  real drive, fund_dbm, im3_dbm, oip3_dbm, oip3_tanh_dbm, settle_ns;
  real enable_ns;

  initial begin
    // reset: pins unknown and supplies off
    level = 10e-3;
    quiet_for(2.0, largest);
    check("reset_quiet", largest == 0.0, $sformatf("largest output %g V with EN and RANGE unknown, no supply", largest));

    // supplies present, EN low
    vcc = 3.3;
    vddl = 1.2;
    iref = 100e-6;
    range_pin = 1'b1;
    quiet_for(5.0, largest);
    check("disabled_quiet", largest == 0.0, $sformatf("largest output %g V with EN low", largest));

    // EN rises: quiet until the enable delay, then the high-range gain
    en = 1'b1;
    enable_ns = $realtime / 1e3;
    quiet_for(ENABLE_DELAY_NS - 1.0, largest);
    check("enable_delay_quiet", largest == 0.0,
          $sformatf("largest output %g V within %g ns of EN", largest, ENABLE_DELAY_NS - 1.0));
    #1000;
    level = 0.0;
    gain_at_10ghz(gain_hi_db);
    check("gain_hi", gain_hi_db > S21_HI_DB - TOLERANCE_DB && gain_hi_db < S21_HI_DB + TOLERANCE_DB,
          $sformatf("%.3f dB at 10 GHz against %.3f dB", gain_hi_db, S21_HI_DB));

    // range switch, both ways
    settle_after(1'b0, GAIN_LO_DB, HOLD_DB, settle_down_ns);
    check("settle_down", settle_down_ns > 0.9 * expected_settle(GAIN_HI_DB, GAIN_LO_DB, TAU_DOWN_NS) - 2.0
                      && settle_down_ns < 1.1 * expected_settle(GAIN_HI_DB, GAIN_LO_DB, TAU_DOWN_NS) + 2.0,
          $sformatf("%.1f ns against %.1f ns for first order", settle_down_ns,
                    expected_settle(GAIN_HI_DB, GAIN_LO_DB, TAU_DOWN_NS)));
    gain_at_10ghz(gain_lo_db);
    check("gain_lo", gain_lo_db > S21_LO_DB - TOLERANCE_DB && gain_lo_db < S21_LO_DB + TOLERANCE_DB,
          $sformatf("%.3f dB at 10 GHz against %.3f dB", gain_lo_db, S21_LO_DB));
    settle_after(1'b1, GAIN_HI_DB, SETTLE_DB, settle_up_ns);
    check("settle_up", settle_up_ns > 0.9 * expected_settle(GAIN_LO_DB, GAIN_HI_DB, TAU_UP_NS) - 2.0
                    && settle_up_ns < 1.1 * expected_settle(GAIN_LO_DB, GAIN_HI_DB, TAU_UP_NS) + 2.0,
          $sformatf("%.1f ns against %.1f ns for first order", settle_up_ns,
                    expected_settle(GAIN_LO_DB, GAIN_HI_DB, TAU_UP_NS)));
    gain_at_10ghz(gain_switched_db);
    check("gain_hi_switched", gain_switched_db > S21_HI_DB - SETTLE_DB - TOLERANCE_DB
                           && gain_switched_db < S21_HI_DB + SETTLE_DB + TOLERANCE_DB,
          $sformatf("%.3f dB at 10 GHz against %.3f dB", gain_switched_db, S21_HI_DB));

    // two tones at 9.9 and 10.1 GHz, each 20 dB below the tanh limit at the output
    drive = 0.1 * LIMIT_HI_V / 10.0 ** (S21_HI_DB / 20.0);
    amplitude_a = drive;
    amplitude_b = drive;
    frequency_a = 9.9e9;
    frequency_b = 10.1e9;
    #1000;
    demodulate(10.0);
    fund_dbm = dbm((tone(0) + tone(1)) / 2.0);
    im3_dbm = dbm((tone(2) + tone(3)) / 2.0);
    oip3_dbm = fund_dbm + (fund_dbm - im3_dbm) / 2.0;
    // tanh(u) = u - u^3/3 puts the third-order intercept at u = 2, so 2 L at the output
    oip3_tanh_dbm = dbm(2.0 * LIMIT_HI_V);
    check("oip3", oip3_dbm > oip3_tanh_dbm - 0.5 && oip3_dbm < oip3_tanh_dbm + 0.5,
          $sformatf("%.2f dBm against %.2f dBm from the tanh limit", oip3_dbm, oip3_tanh_dbm));

    // supplies and reference missing one at a time, then EN low
    level = 10e-3;
    amplitude_a = 0.0;
    amplitude_b = 0.0;
    vddl = 0.0;
    quiet_for(1.0, largest);
    check("vddl_missing", largest == 0.0, $sformatf("largest output %g V", largest));
    vddl = 1.2;
    vcc = 0.0;
    quiet_for(1.0, largest);
    check("vcc_missing", largest == 0.0, $sformatf("largest output %g V", largest));
    vcc = 3.3;
    iref = 0.0;
    quiet_for(1.0, largest);
    check("iref_missing", largest == 0.0, $sformatf("largest output %g V", largest));
    iref = 100e-6;
    en = 1'b0;
    quiet_for(1.0, largest);
    check("en_low", largest == 0.0, $sformatf("largest output %g V", largest));

    check("output_known", unknown_samples == 0, $sformatf("%0d samples NaN or infinite", unknown_samples));

    settle_ns = (settle_down_ns > settle_up_ns) ? settle_down_ns : settle_up_ns;
    $display("model_s21_hi_db = %.6f", gain_hi_db);
    $display("model_s21_lo_db = %.6f", gain_lo_db);
    $display("oip3_hi_dbm = %.4f", oip3_dbm);
    $display("oip3_tanh_hi_dbm = %.4f", oip3_tanh_dbm);
    $display("settle_ns = %.2f", settle_ns);
    $display("settle_down_ns = %.2f", settle_down_ns);
    $display("settle_up_ns = %.2f", settle_up_ns);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
