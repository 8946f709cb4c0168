// ARESMA real-number model

`timescale 1ns / 1fs

module sar_adc_model (
  input  real        vinp,
  input  real        vinn,
  input  real        vref,
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] dout,
  output logic       eoc
);

  localparam int BITS = 9;
  localparam int OFFSET_POINTS = 6;
  localparam int SETTLING_POINTS = 8;
  localparam real LSB = 1.8 / 1024.0;
  localparam string REQUIRED [19] = '{
    "clock_delay_ns", "aperture_ns", "held_offset_v", "held_gain", "held_square_per_v", "held_cube_per_v2",
    "held_cm_shift_v", "ktc_rms_v", "leak_rate_per_ns", "logic_delay_ns", "noise_rms_v", "decision_high_cm_v",
    "decision_low_cm_v", "decision_base_high_ns", "decision_base_low_ns", "decision_tau_high_ns",
    "decision_tau_low_ns", "reset_time_ns", "timer_delay_ns"};

  // Block parameters, in V, ns and differential LSB of 1.8 V/1024
  real clock_delay;
  real aperture;
  real held_offset, held_gain, held_square, held_cube, held_cm_shift;
  real ktc_rms;
  real leak_rate;
  real weight_p [BITS];
  real weight_n [BITS];
  real logic_delay;
  real settling_lag [SETTLING_POINTS];
  real settling_residual [SETTLING_POINTS];
  real offset_cm [OFFSET_POINTS];
  real offset_value [OFFSET_POINTS];
  real noise_rms;
  real decision_high_cm, decision_low_cm;
  real decision_base_high, decision_base_low;
  real decision_tau_high, decision_tau_low;
  real reset_time;
  real timer_delay;
  real forced_offset_shift;
  real forced_offset_cm;

  // Loop signals between the analog part and sar_logic
  logic       clks;
  logic       ready;
  logic       outp;
  logic       outn;
  logic       en;
  logic [8:0] swp;
  logic [8:0] swn;

  sar_logic logic_core (
    .clks  (clks),
    .rst_n (rst_n),
    .ready (ready),
    .outp  (outp),
    .outn  (outn),
    .en    (en),
    .swp   (swp),
    .swn   (swn),
    .dout  (dout),
    .eoc   (eoc)
  );

  // Held state of one conversion
  real held_p, held_n;
  real source_p, source_n;
  real drift_p, drift_n;
  real drift_time;
  real edge_p [BITS];
  real edge_n [BITS];
  real step_p [BITS];
  real step_n [BITS];
  real en_fall_time;
  longint unsigned noise_state;

  // Largest unsettled step and held drift met at a compare, in LSB
  real worst_settling;
  real worst_drift;

  // Read the parameter file named by +model_parameters=
  // Every parameter but the forced offset shift and its common mode must be
  // given exactly once. A forced shift needs its common mode.
  function automatic void load_parameters();
    string path;
    string name;
    real value;
    int handle;
    int count;
    int seen [string];
    string missing;
    if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "no +model_parameters= file given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "can't open %s", path);
    forced_offset_shift = 0.0;
    forced_offset_cm = 0.0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(handle)) break;
        $fatal(1, "unreadable line in %s after %0d parameters", path, seen.num());
      end
      if (seen.exists(name)) $fatal(1, "model parameter %s given twice in %s", name, path);
      if (!set_parameter(name, value)) $fatal(1, "unknown model parameter %s", name);
      seen[name] = 1;
    end
    $fclose(handle);
    foreach (REQUIRED[i]) if (!seen.exists(REQUIRED[i])) missing = {missing, " ", REQUIRED[i]};
    for (int k = 0; k < BITS; k++) begin
      if (!seen.exists($sformatf("weight_p%0d", k))) missing = {missing, $sformatf(" weight_p%0d", k)};
      if (!seen.exists($sformatf("weight_n%0d", k))) missing = {missing, $sformatf(" weight_n%0d", k)};
    end
    for (int i = 0; i < SETTLING_POINTS; i++) begin
      if (!seen.exists($sformatf("settling_lag%0d_ns", i))) missing = {missing, $sformatf(" settling_lag%0d_ns", i)};
      if (!seen.exists($sformatf("settling_residual%0d", i))) missing = {missing, $sformatf(" settling_residual%0d", i)};
    end
    for (int i = 0; i < OFFSET_POINTS; i++) begin
      if (!seen.exists($sformatf("offset_cm%0d_v", i))) missing = {missing, $sformatf(" offset_cm%0d_v", i)};
      if (!seen.exists($sformatf("offset%0d_v", i))) missing = {missing, $sformatf(" offset%0d_v", i)};
    end
    if (seen.exists("forced_offset_shift_v") != seen.exists("forced_offset_cm_v"))
      missing = {missing, " forced_offset_shift_v and forced_offset_cm_v together"};
    if (missing != "") $fatal(1, "%s lacks the model parameters%s", path, missing);
  endfunction

  function automatic bit set_parameter(string name, real value);
    int index;
    case (name)
      "clock_delay_ns":      clock_delay = value;
      "aperture_ns":         aperture = value;
      "held_offset_v":       held_offset = value;
      "held_gain":           held_gain = value;
      "held_square_per_v":   held_square = value;
      "held_cube_per_v2":    held_cube = value;
      "held_cm_shift_v":     held_cm_shift = value;
      "ktc_rms_v":           ktc_rms = value;
      "leak_rate_per_ns":    leak_rate = value;
      "logic_delay_ns":      logic_delay = value;
      "noise_rms_v":         noise_rms = value;
      "decision_high_cm_v":  decision_high_cm = value;
      "decision_low_cm_v":   decision_low_cm = value;
      "decision_base_high_ns": decision_base_high = value;
      "decision_base_low_ns":  decision_base_low = value;
      "decision_tau_high_ns":  decision_tau_high = value;
      "decision_tau_low_ns":   decision_tau_low = value;
      "reset_time_ns":       reset_time = value;
      "timer_delay_ns":      timer_delay = value;
      "forced_offset_shift_v": forced_offset_shift = value;
      "forced_offset_cm_v":  forced_offset_cm = value;
      default: begin
        if ($sscanf(name, "weight_p%d", index) == 1 && index >= 0 && index < BITS) weight_p[index] = value;
        else if ($sscanf(name, "weight_n%d", index) == 1 && index >= 0 && index < BITS) weight_n[index] = value;
        else if ($sscanf(name, "settling_lag%d_ns", index) == 1 && index >= 0 && index < SETTLING_POINTS) settling_lag[index] = value;
        else if ($sscanf(name, "settling_residual%d", index) == 1 && index >= 0 && index < SETTLING_POINTS) settling_residual[index] = value;
        else if ($sscanf(name, "offset_cm%d_v", index) == 1 && index >= 0 && index < OFFSET_POINTS) offset_cm[index] = value;
        else if ($sscanf(name, "offset%d_v", index) == 1 && index >= 0 && index < OFFSET_POINTS) offset_value[index] = value;
        else return 1'b0;
      end
    endcase
    return 1'b1;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real maximum(real first, real second);
    return first > second ? first : second;
  endfunction

  // Draw a standard normal number, xorshift and Box-Muller
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Share of a step still to settle, lag after the driver input edge
  // The table holds the measured residual of the MSB step. Before its first
  // lag the residual is taken as 1, past its last lag it decays with the
  // time constant of the last two points.
  function automatic real residual(real lag);
    real ratio;
    if (lag <= 0.0) return 1.0;
    if (lag < settling_lag[0]) return 1.0 + (settling_residual[0] - 1.0) * lag / settling_lag[0];
    for (int i = 1; i < SETTLING_POINTS; i++) begin
      if (lag < settling_lag[i])
        return settling_residual[i-1] + (settling_residual[i] - settling_residual[i-1])
               * (lag - settling_lag[i-1]) / (settling_lag[i] - settling_lag[i-1]);
    end
    ratio = magnitude(settling_residual[SETTLING_POINTS-1]) / (magnitude(settling_residual[SETTLING_POINTS-2]) + 1e-30);
    if (ratio >= 1.0) return settling_residual[SETTLING_POINTS-1];
    return settling_residual[SETTLING_POINTS-1] * $pow(ratio, (lag - settling_lag[SETTLING_POINTS-1])
           / (settling_lag[SETTLING_POINTS-1] - settling_lag[SETTLING_POINTS-2]));
  endfunction

  // Top-plate voltages at time now
  function automatic real top_p(real now);
    real level;
    level = held_p + drift_p;
    for (int k = 0; k < BITS; k++)
      if (swp[k]) level -= step_p[k] * (1.0 - residual(now - edge_p[k]));
    return level;
  endfunction

  function automatic real top_n(real now);
    real level;
    level = held_n + drift_n;
    for (int k = 0; k < BITS; k++)
      if (swn[k]) level -= step_n[k] * (1.0 - residual(now - edge_n[k]));
    return level;
  endfunction

  // Leak the held charge toward the source, up to now
  function automatic void leak(real now);
    real span;
    span = now - drift_time;
    drift_p += leak_rate * (source_p - top_p(now)) * span;
    drift_n += leak_rate * (source_n - top_n(now)) * span;
    drift_time = now;
  endfunction

  // Comparator offset at the common mode of a compare
  // The measured points are interpolated, and held below the lowest. A forced
  // shift grows linearly from the highest point and reaches its value at
  // forced_offset_cm.
  function automatic real offset(real cm);
    real value;
    if (cm >= offset_cm[0]) value = offset_value[0];
    else if (cm <= offset_cm[OFFSET_POINTS-1]) value = offset_value[OFFSET_POINTS-1];
    else begin
      value = offset_value[0];
      for (int i = 1; i < OFFSET_POINTS; i++)
        if (cm >= offset_cm[i] && cm < offset_cm[i-1])
          value = offset_value[i] + (offset_value[i-1] - offset_value[i])
                  * (cm - offset_cm[i]) / (offset_cm[i-1] - offset_cm[i]);
    end
    if (forced_offset_shift == 0.0) return value;
    return value + forced_offset_shift * (offset_cm[0] - cm) / (offset_cm[0] - forced_offset_cm);
  endfunction

  // Regeneration time of the latch for an input of overdrive volts
  // The measured time at 1 mV and the latch time constant are interpolated
  // between the two measured common modes. Inputs above 100 mV decide as
  // fast as 100 mV.
  function automatic real decision_time(real overdrive, real cm);
    real share, base, tau, size;
    share = (cm - decision_low_cm) / (decision_high_cm - decision_low_cm);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    base = decision_base_low + share * (decision_base_high - decision_base_low);
    tau  = decision_tau_low + share * (decision_tau_high - decision_tau_low);
    size = magnitude(overdrive);
    if (size > 0.1) size = 0.1;
    if (size < 1e-15) size = 1e-15;
    return base + tau * $ln(1e-3 / size);
  endfunction

  initial begin
    longint unsigned seed;
    load_parameters();
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    noise_state = 64'h9E3779B97F4A7C15 ^ (seed * 64'hBF58476D1CE4E5B9);
    if (noise_state == 0) noise_state = 1;
    ready = 1'b1;
    outp = 1'b0;
    outn = 1'b0;
    en_fall_time = -1.0;
    worst_settling = 0.0;
    worst_drift = 0.0;
  end

  final begin
    $display("settling_error_lsb = %.6f", worst_settling);
    $display("leakage_drift_lsb = %.6f", worst_drift);
  end

  // Differential step still to settle at time now
  function automatic real unsettled(real now);
    real level;
    level = 0.0;
    for (int k = 0; k < BITS; k++) begin
      if (swp[k]) level += step_p[k] * residual(now - edge_p[k]);
      if (swn[k]) level -= step_n[k] * residual(now - edge_n[k]);
    end
    return level;
  endfunction

  // Clock buffer
  // The first pass copies clk as it stands at time zero, whichever process
  // set it first.
  always begin
    clks <= #(clock_delay) clk;
    @(clk);
  end

  // Sample at the aperture delay after the falling clk
  // The held difference carries the switch's gain, distortion and offset,
  // and the kT/C noise of the array with both switches off.
  always @(negedge clk) begin
    real difference, common, held;
    #(aperture);
    difference = vinp - vinn;
    common = 0.5 * (vinp + vinn);
    held = held_offset + held_gain * difference + held_square * difference * difference
           + held_cube * difference * difference * difference + ktc_rms * gauss();
    held_p = common + held_cm_shift + 0.5 * held;
    held_n = common + held_cm_shift - 0.5 * held;
    source_p = vinp;
    source_n = vinn;
    drift_p = 0.0;
    drift_n = 0.0;
    drift_time = $realtime;
  end

  // Bottom plates, each switched bit falls by its weight of vref/512
  for (genvar k = 0; k < BITS; k++) begin : g_driver
    always @(posedge swp[k]) begin
      leak($realtime);
      edge_p[k] = $realtime + logic_delay;
      step_p[k] = weight_p[k] * vref / 512.0;
    end
    always @(posedge swn[k]) begin
      leak($realtime);
      edge_n[k] = $realtime + logic_delay;
      step_n[k] = weight_n[k] * vref / 512.0;
    end
  end

  always @(negedge en) en_fall_time = $realtime;

  // Comparator and compare timer
  // A compare starts when en is high and the timer has elapsed. The input is
  // taken at that instant, which is where the array has settled least.
  always begin
    real start, common, overdrive, wait_time;
    wait (en === 1'b1);
    start = $realtime;
    leak(start);
    common = 0.5 * (top_p(start) + top_n(start));
    worst_settling = maximum(worst_settling, magnitude(unsettled(start)) / LSB);
    worst_drift = maximum(worst_drift, magnitude(drift_p - drift_n) / LSB);
    overdrive = top_p(start) - top_n(start) - offset(common) + noise_rms * gauss();
    wait_time = decision_time(overdrive, common);
    #(wait_time);

    // A compare that en ended resets without a decision, and a new one
    // starts as soon as en is high again
    if (en_fall_time < start && en === 1'b1) begin
      outp = overdrive > 0.0;
      outn = !(overdrive > 0.0);
      #0.01 ready = 1'b0;
      #(reset_time);
      outp = 1'b0;
      outn = 1'b0;
      ready = 1'b1;
      #(timer_delay);
    end
  end

endmodule
