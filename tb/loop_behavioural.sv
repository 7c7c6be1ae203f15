// Behavioural loop around the control logic: ring, divider, DTC, pfd, pump, filter and sampler.
`timescale 1ns / 1fs

module loop_behavioural (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic       preset_en,
    input  logic [4:0] pump_code,          // sets the pump current, 0 is off
    input  logic [4:0] ratio,
    input  logic [4:0] coarse,
    input  logic [5:0] fine,
    input  logic [5:0] trim,
    output logic       fb_clk,             // DTC output
    output logic       sign_in
);

  // RING
  // Architecture first cut: bands from 0.47 to 1.06 GHz at 0.85 V, Kvco/f of
  // 0.45 per volt on every band, so each band spans 1.37:1 over 0.5 to 1.2 V.
  real band_low_ghz  = 0.47;
  real band_high_ghz = 1.06;
  real kvco_rel      = 0.45;
  real preset_volts  = 0.85;
  real forced_ghz    = 0.0;              // above zero, the ring runs at this frequency
  real band_table_ghz[16];               // at 0.85 V, a zero entry keeps the even log spacing

  // PUMP AND FILTER
  real pump_unit     = 5.0e-6;
  real pump_mismatch = 0.01;             // up minus down, relative
  real r_filter      = 8.4e3;
  real c1            = 37.8e-12;
  real c2            = 2.5e-12;
  real preset_tau_ns = 20.0;
  real pfd_reset_ns  = 0.3;

  // DTC
  real dtc_insertion_ns = 0.25;
  real fine_step_ns     = 0.0031;
  real taps_per_step    = 33.0;          // coarse tap in fine steps
  real inl_ns           = 0.002;         // sine over the 32 taps

  // SAMPLER
  real sampler_offset_ns = 0.0;          // fb later than ref by this reads as zero error
  real sampler_delay_ns  = 0.3;
  real sampler_noise_ns  = 0.001;
  real trim_step_ns      = 0.004;
  integer sampler_seed   = 4021;

  // STATE

  real v1 = 0.0;                         // C1, behind the resistor
  real vctrl = 0.0;                      // C2
  real phase = 0.0;                      // ring cycles since time zero
  real last_time = 0.0;
  real next_edge = 10.0;                 // ring phase of the next divider edge
  integer pending_ratio = 10;
  logic up = 1'b0;
  logic down = 1'b0;
  real last_ref_ns = -100.0;
  real last_fb_ns = -100.0;
  real phase_error_ns = 0.0;             // fb minus ref at the last fb edge
  integer fb_edges = 0;
  event fb_edge_seen;

  function automatic real band_frequency(input integer code);
    if (band_table_ghz[code] > 0.0) return band_table_ghz[code];
    return band_low_ghz * $pow(band_high_ghz / band_low_ghz, code / 15.0);
  endfunction

  function automatic real ring_frequency(input real volts);
    real clamped;
    if (forced_ghz > 0.0) return forced_ghz;
    clamped = (volts < 0.3) ? 0.3 : ((volts > 1.5) ? 1.5 : volts);
    return band_frequency(band) * $exp(kvco_rel * (clamped - preset_volts));
  endfunction

  // Moves filter and ring phase on to now with the pump state held since the
  // last call. Every process calls it before it changes that state.
  task automatic advance();
    real now, step, current, tau, d, d_final, charge, f_start;
    now = $realtime;
    step = now - last_time;
    if (step <= 0.0) return;
    f_start = ring_frequency(vctrl);

    if (preset_en) begin
      v1    = preset_volts + (v1 - preset_volts) * $exp(-step / preset_tau_ns);
      vctrl = preset_volts + (vctrl - preset_volts) * $exp(-step / preset_tau_ns);
    end else begin
      current = 0.0;
      if (up)   current = current + pump_code * pump_unit * (1.0 + pump_mismatch / 2.0);
      if (down) current = current - pump_code * pump_unit * (1.0 - pump_mismatch / 2.0);
      tau     = r_filter * c1 * c2 / (c1 + c2) * 1.0e9;
      d       = vctrl - v1;
      d_final = current * tau * 1.0e-9 / c2;
      d       = d_final + (d - d_final) * $exp(-step / tau);
      charge  = c1 * v1 + c2 * vctrl + current * step * 1.0e-9;
      v1      = (charge - c2 * d) / (c1 + c2);
      vctrl   = v1 + d;
    end

    phase = phase + 0.5 * (f_start + ring_frequency(vctrl)) * step;
    last_time = now;
  endtask

  // DIVIDER AND DTC
  // As in the transistor divider, the ratio on the bus at an output edge sets
  // the period after the one that starts there.

  initial begin
    real wait_ns, delay_ns;
    integer period;
    fb_clk = 1'b0;
    forever begin
      wait_ns = (next_edge - phase) / ring_frequency(vctrl);
      if (wait_ns > 0.5) wait_ns = 0.5;
      if (wait_ns < 1.0e-6) wait_ns = 1.0e-6;
      #(wait_ns);
      advance();
      if (phase >= next_edge - 1.0e-9) begin
        period = pending_ratio;
        pending_ratio = ratio;
        next_edge = next_edge + period;
        delay_ns = dtc_insertion_ns + fine_step_ns * (coarse * taps_per_step + fine)
                   + inl_ns * $sin(2.0 * 3.14159265 * coarse / 32.0);
        fb_clk <= #(delay_ns) 1'b1;
        fb_clk <= #(delay_ns + 2.0) 1'b0;
      end
    end
  end

  // PHASE DETECTOR

  event pfd_reset;

  always @(posedge ref_clk) begin
    advance();
    up = 1'b1;
    last_ref_ns = $realtime;
    if (down) -> pfd_reset;
  end

  always @(posedge fb_clk) begin
    advance();
    down = 1'b1;
    last_fb_ns = $realtime;
    phase_error_ns = last_fb_ns - last_ref_ns;
    if (phase_error_ns > 10.0) phase_error_ns = phase_error_ns - 20.0;
    fb_edges = fb_edges + 1;
    -> fb_edge_seen;
    if (up) -> pfd_reset;
  end

  always @(pfd_reset) begin
    #(pfd_reset_ns);
    advance();
    up = 1'b0;
    down = 1'b0;
  end

  // SAMPLER
  // The trim loads the clock side, so a higher code samples later and reads
  // more fb edges as early (sign 1).

  initial sign_in = 1'b0;

  always @(posedge ref_clk) begin
    real edge_ns, instant_ns, noise_ns;
    logic early;
    edge_ns = $realtime;
    noise_ns = $dist_normal(sampler_seed, 0, 1000) / 1000.0 * sampler_noise_ns;
    instant_ns = edge_ns + sampler_offset_ns + (int'(trim) - 32) * trim_step_ns + noise_ns;
    if (instant_ns > edge_ns) #(instant_ns - edge_ns);
    early = (last_fb_ns > edge_ns - 10.0) && (last_fb_ns <= instant_ns);
    #(sampler_delay_ns) sign_in = early;
  end

endmodule
