`timescale 1ns / 1ps

// Real-number model of the watrail macro with the sequencer's ports. The analog values are
// read by name from PARAMS (a file of "name = value" lines written from block simulations),
// and the model stops if one is missing.
module watrail_model #(
    parameter string PARAMS = "watrail_model.params",
    parameter real STEP_NS = 0.01
) (
    input  logic       CLK_SYS,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [7:0] SETTLE,
    input  logic       CKIN,
    input  real        RAIL,
    output logic       EN_ANALOG,
    output logic       CK_RELEASE,
    output logic       READY,
    output real        OUT
);

  localparam real PI = 3.14159265358979;

  watrail_seq sequencer (
      .CLK_SYS(CLK_SYS),
      .RST_N(RST_N),
      .EN(EN),
      .SETTLE(SETTLE),
      .CKIN(CKIN),
      .EN_ANALOG(EN_ANALOG),
      .CK_RELEASE(CK_RELEASE),
      .READY(READY)
  );

  // parameters from block simulations (bench/model_params.sh)
  real ratio_dc;          // RAIL to HOLD at 1 kHz, model_ac
  real ratio_hf;          // RAIL to HOLD at 50 MHz, above the divider's corner, model_ac
  real ratio_hold;        // RAIL to MID at 200 MHz in hold, model_ac
  real tau_divider_s;     // corner of the impedance at MID, model_ac
  real f_track_hz;        // track-mode bandwidth, model_ac
  real f_well_hz;         // corner of the sampler's well filter, model_ac
  real feedthrough_mid;   // HOLD change per MID change in hold, model_ac
  real feedthrough_well;  // HOLD change per well change in hold, model_ac
  real t_aperture_s;      // PHI fall, over which the switch closes, model_hold
  real pedestal_v;        // HOLD step at the hold edge, model_hold
  real pedestal_at_v;     // HOLD where pedestal_v was measured, model_hold
  real pedestal_slope;    // change of the step per volt of HOLD, model_hold
  real droop_v_per_s;     // HOLD slope in hold with a DC rail, model_hold
  real kickback;          // HOLD move per volt of HOLD less OUT at the hold edge, holdstep
  real buffer_gain;       // OUT over HOLD at 100 kHz, model_ac
  real buffer_offset_v;   // OUT less buffer_gain HOLD in hold, model_hold
  real f_buffer_hz;       // closed-loop bandwidth from a small step, model_buffer
  real slew_v_per_s;      // slower of rise and fall, model_buffer
  real t_bias_s;          // bias start after ENA, model_buffer

  function automatic real lookup(input string name);
    int file;
    int count;
    string key;
    real value;
    begin
      file = $fopen(PARAMS, "r");
      if (file == 0) $fatal(1, "watrail_model: cannot open %s", PARAMS);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s = %f\n", key, value);
        if (count == 2 && key == name) begin
          $fclose(file);
          return value;
        end
      end
      $fclose(file);
      $fatal(1, "watrail_model: %s has no %s", PARAMS, name);
      return 0.0;
    end
  endfunction

  initial begin
    ratio_dc = lookup("ratio_dc");
    ratio_hf = lookup("ratio_hf");
    ratio_hold = lookup("ratio_hold");
    tau_divider_s = lookup("tau_divider_s");
    f_track_hz = lookup("f_track_hz");
    f_well_hz = lookup("f_well_hz");
    feedthrough_mid = lookup("feedthrough_mid");
    feedthrough_well = lookup("feedthrough_well");
    t_aperture_s = lookup("t_aperture_s");
    pedestal_v = lookup("pedestal_v");
    pedestal_at_v = lookup("pedestal_at_v");
    pedestal_slope = lookup("pedestal_slope");
    droop_v_per_s = lookup("droop_v_per_s");
    kickback = lookup("kickback");
    buffer_gain = lookup("buffer_gain");
    buffer_offset_v = lookup("buffer_offset_v");
    f_buffer_hz = lookup("f_buffer_hz");
    slew_v_per_s = lookup("slew_v_per_s");
    t_bias_s = lookup("t_bias_s");
  end

  // PHI = CKIN or not CKREL, so it is high while asleep
  logic phi;
  assign phi = CKIN | ~CK_RELEASE;

  real step_s;
  real rail_last;      // RAIL one step earlier
  real mid;            // divider output
  real mid_last;
  real well;           // sampler's PMOS well, RAIL through its filter
  real well_last;
  real hold;           // hold capacitor
  real ratio;          // C1 over the capacitance at MID
  real tau_s;          // R1 parallel R2 times the capacitance at MID
  real share;          // Chold's part of the capacitance at MID in track
  real aperture_sum;   // HOLD integrated while the switch closes
  real aperture_time;
  real gap;            // OUT less HOLD after this step
  real gap_last;
  real out_target;
  real out_value = 0.0;
  real awake_s = 0.0;
  logic switch_on = 1'b1;
  logic holding = 1'b0;

  initial step_s = STEP_NS * 1e-9;

  always #(STEP_NS) begin
    share = 1.0 - ratio_hf / ratio_hold;
    awake_s = EN_ANALOG ? awake_s + step_s : 0.0;
    mid_last = mid;
    well_last = well;

    well = well + (RAIL - well) * (1.0 - $exp(-2.0 * PI * f_well_hz * step_s));

    if (!EN_ANALOG) begin
      // asleep: footswitch open and PHI high, buffer output clamped
      mid = RAIL;
      hold = RAIL;
      switch_on = 1'b1;
      holding = 1'b0;
      aperture_time = 0.0;
      out_value = 0.0;
    end else begin
      // the switch conducts while PHI is high and over the aperture of its fall
      if (phi) aperture_time = 0.0;
      else if (switch_on && aperture_time < t_aperture_s) aperture_time = aperture_time + step_s;

      // sampler closes: MID and HOLD share their charge
      if (phi && !switch_on) mid = (1.0 - share) * mid + share * hold;

      // divider: C dMID/dt = C1 dRAIL/dt + (ratio_dc RAIL - MID) / (R1 parallel R2),
      // where C takes in Chold while the switch conducts
      ratio = switch_on ? ratio_hf : ratio_hold;
      tau_s = switch_on ? tau_divider_s : tau_divider_s * ratio_hf / ratio_hold;
      mid = mid + ratio * (RAIL - rail_last) + (ratio_dc * RAIL - mid) * (1.0 - $exp(-step_s / tau_s));

      if (phi) begin
        // track: first-order pole of Ron and Chold
        hold = hold + (mid - hold) * (1.0 - $exp(-2.0 * PI * f_track_hz * step_s));
        switch_on = 1'b1;
        holding = 1'b0;
        aperture_sum = 0.0;
      end else if (switch_on) begin
        // the switch closes over the PHI fall, so the held value is the average over it,
        // and its channel charge, which follows the gate drive, steps HOLD
        hold = hold + (mid - hold) * (1.0 - $exp(-2.0 * PI * f_track_hz * step_s));
        aperture_sum = aperture_sum + hold * step_s;
        if (aperture_time >= t_aperture_s) begin
          hold = aperture_sum / aperture_time;
          hold = hold + pedestal_v + pedestal_slope * (hold - pedestal_at_v);
          switch_on = 1'b0;
          holding = 1'b1;
        end
      end else if (holding) begin
        // hold: droop, MID and the well through their capacitance, and the buffer's kickback
        // as its input pair settles. The kickback follows OUT less HOLD from the step before,
        // so the pedestal, already measured with its own kickback, takes none again.
        hold = hold + droop_v_per_s * step_s + feedthrough_mid * (mid - mid_last)
            + feedthrough_well * (well - well_last) + kickback * (gap - gap_last);
      end

      // buffer: single pole, slew-limited, after the bias has started
      if (awake_s >= t_bias_s) begin
        out_target = out_value + (buffer_gain * hold + buffer_offset_v - out_value)
            * (1.0 - $exp(-2.0 * PI * f_buffer_hz * step_s));
        if (out_target - out_value > slew_v_per_s * step_s)
          out_value = out_value + slew_v_per_s * step_s;
        else if (out_value - out_target > slew_v_per_s * step_s)
          out_value = out_value - slew_v_per_s * step_s;
        else out_value = out_target;
      end
    end

    rail_last = RAIL;
    gap_last = gap;
    gap = out_value - hold;
  end

  initial begin
    rail_last = 0.0;
    mid = 0.0;
    mid_last = 0.0;
    well = 0.0;
    well_last = 0.0;
    hold = 0.0;
    aperture_sum = 0.0;
    aperture_time = 0.0;
    gap = 0.0;
    gap_last = 0.0;
  end

  assign OUT = out_value;

endmodule
