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
    input  real        GRAIL,
    output logic       EN_ANALOG,
    output logic       CK_RELEASE,
    output logic       READY,
    output real        OUT,
    output real        OUTG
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

  // the ground channel's own, from the same runs. Both samplers switch on one PHI, and both
  // buffers are one cell on one bias and load, so t_aperture_s, f_buffer_hz, slew_v_per_s and
  // t_bias_s serve both channels.
  real ground_rail_dc;           // RAIL to HOLDG at 1 kHz, model_ac
  real ground_rail_hf;           // RAIL to HOLDG at 50 MHz, model_ac
  real ground_rail_hold;         // RAIL to MIDG at 200 MHz in hold, model_ac
  real ground_grail_dc;          // GRAIL to HOLDG at 1 kHz, model_ac
  real ground_grail_hf;          // GRAIL to HOLDG at 50 MHz, model_ac
  real ground_grail_hold;        // GRAIL to MIDG at 200 MHz in hold, model_ac
  real ground_tau_divider_s;     // corner of the impedance at MIDG, model_ac
  real ground_f_track_hz;        // GRAIL to HOLDG over ground_grail_hf, model_ac
  real ground_f_well_hz;         // corner of the ground sampler's well filter, model_ac
  real ground_feedthrough_mid;   // HOLDG change per MIDG change in hold, model_ac
  real ground_feedthrough_well;  // HOLDG change per well change in hold, model_ac
  real ground_pedestal_v;        // HOLDG step at the hold edge, model_hold
  real ground_pedestal_at_v;     // HOLDG where ground_pedestal_v was measured, model_hold
  real ground_pedestal_slope;    // change of the step per volt of HOLDG, model_hold
  real ground_droop_v_per_s;     // HOLDG slope in hold with DC rails, model_hold
  real ground_kickback;          // HOLDG move per volt of HOLDG less OUTG at the hold edge, holdstep
  real ground_buffer_gain;       // OUTG over HOLDG at 100 kHz, model_ac
  real ground_buffer_offset_v;   // OUTG less ground_buffer_gain HOLDG in hold, model_hold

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
    ground_rail_dc = lookup("ground_rail_dc");
    ground_rail_hf = lookup("ground_rail_hf");
    ground_rail_hold = lookup("ground_rail_hold");
    ground_grail_dc = lookup("ground_grail_dc");
    ground_grail_hf = lookup("ground_grail_hf");
    ground_grail_hold = lookup("ground_grail_hold");
    ground_tau_divider_s = lookup("ground_tau_divider_s");
    ground_f_track_hz = lookup("ground_f_track_hz");
    ground_f_well_hz = lookup("ground_f_well_hz");
    ground_feedthrough_mid = lookup("ground_feedthrough_mid");
    ground_feedthrough_well = lookup("ground_feedthrough_well");
    ground_pedestal_v = lookup("ground_pedestal_v");
    ground_pedestal_at_v = lookup("ground_pedestal_at_v");
    ground_pedestal_slope = lookup("ground_pedestal_slope");
    ground_droop_v_per_s = lookup("ground_droop_v_per_s");
    ground_kickback = lookup("ground_kickback");
    ground_buffer_gain = lookup("ground_buffer_gain");
    ground_buffer_offset_v = lookup("ground_buffer_offset_v");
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

  // ground channel
  real grail_last;
  real midg;
  real midg_last;
  real wellg;
  real wellg_last;
  real holdg;
  real ratio_rail;     // RAIL's and GRAIL's capacitors over the capacitance at MIDG
  real ratio_grail;
  real tau_ground_s;
  real share_ground;
  real aperture_sum_ground;
  real gap_ground;
  real gap_ground_last;
  real outg_target;
  real outg_value = 0.0;
  real awake_s = 0.0;
  logic switch_on = 1'b1;
  logic holding = 1'b0;

  initial step_s = STEP_NS * 1e-9;

  always #(STEP_NS) begin
    share = 1.0 - ratio_hf / ratio_hold;
    share_ground = 1.0 - ground_grail_hf / ground_grail_hold;
    awake_s = EN_ANALOG ? awake_s + step_s : 0.0;
    mid_last = mid;
    well_last = well;
    midg_last = midg;
    wellg_last = wellg;

    well = well + (RAIL - well) * (1.0 - $exp(-2.0 * PI * f_well_hz * step_s));
    wellg = wellg + (RAIL - wellg) * (1.0 - $exp(-2.0 * PI * ground_f_well_hz * step_s));

    if (!EN_ANALOG) begin
      // asleep: footswitches open and PHI high, buffer outputs clamped
      mid = RAIL;
      hold = RAIL;
      midg = RAIL;
      holdg = RAIL;
      switch_on = 1'b1;
      holding = 1'b0;
      aperture_time = 0.0;
      out_value = 0.0;
      outg_value = 0.0;
    end else begin
      // the switch conducts while PHI is high and over the aperture of its fall
      if (phi) aperture_time = 0.0;
      else if (switch_on && aperture_time < t_aperture_s) aperture_time = aperture_time + step_s;

      // samplers close: MID and HOLD, and MIDG and HOLDG, share their charge
      if (phi && !switch_on) begin
        mid = (1.0 - share) * mid + share * hold;
        midg = (1.0 - share_ground) * midg + share_ground * holdg;
      end

      // divider: C dMID/dt = C1 dRAIL/dt + (ratio_dc RAIL - MID) / (R1 parallel R2),
      // where C takes in Chold while the switch conducts
      ratio = switch_on ? ratio_hf : ratio_hold;
      tau_s = switch_on ? tau_divider_s : tau_divider_s * ratio_hf / ratio_hold;
      mid = mid + ratio * (RAIL - rail_last) + (ratio_dc * RAIL - mid) * (1.0 - $exp(-step_s / tau_s));

      // ground divider: C dMIDG/dt = Cr dRAIL/dt + Cg dGRAIL/dt
      //   + (ground_rail_dc RAIL + ground_grail_dc GRAIL - MIDG) / (the legs' R in parallel)
      ratio_rail = switch_on ? ground_rail_hf : ground_rail_hold;
      ratio_grail = switch_on ? ground_grail_hf : ground_grail_hold;
      tau_ground_s = switch_on ? ground_tau_divider_s : ground_tau_divider_s * ground_grail_hf / ground_grail_hold;
      midg = midg + ratio_rail * (RAIL - rail_last) + ratio_grail * (GRAIL - grail_last)
          + (ground_rail_dc * RAIL + ground_grail_dc * GRAIL - midg) * (1.0 - $exp(-step_s / tau_ground_s));

      if (phi) begin
        // track: first-order pole of Ron and Chold
        hold = hold + (mid - hold) * (1.0 - $exp(-2.0 * PI * f_track_hz * step_s));
        holdg = holdg + (midg - holdg) * (1.0 - $exp(-2.0 * PI * ground_f_track_hz * step_s));
        switch_on = 1'b1;
        holding = 1'b0;
        aperture_sum = 0.0;
        aperture_sum_ground = 0.0;
      end else if (switch_on) begin
        // the switch closes over the PHI fall, so the held value is the average over it,
        // and its channel charge, which follows the gate drive, steps HOLD
        hold = hold + (mid - hold) * (1.0 - $exp(-2.0 * PI * f_track_hz * step_s));
        holdg = holdg + (midg - holdg) * (1.0 - $exp(-2.0 * PI * ground_f_track_hz * step_s));
        aperture_sum = aperture_sum + hold * step_s;
        aperture_sum_ground = aperture_sum_ground + holdg * step_s;
        if (aperture_time >= t_aperture_s) begin
          hold = aperture_sum / aperture_time;
          hold = hold + pedestal_v + pedestal_slope * (hold - pedestal_at_v);
          holdg = aperture_sum_ground / aperture_time;
          holdg = holdg + ground_pedestal_v + ground_pedestal_slope * (holdg - ground_pedestal_at_v);
          switch_on = 1'b0;
          holding = 1'b1;
        end
      end else if (holding) begin
        // hold: droop, MID and the well through their capacitance, and the buffer's kickback
        // as its input pair settles. The kickback follows OUT less HOLD from the step before,
        // so the pedestal, already measured with its own kickback, takes none again.
        hold = hold + droop_v_per_s * step_s + feedthrough_mid * (mid - mid_last)
            + feedthrough_well * (well - well_last) + kickback * (gap - gap_last);
        holdg = holdg + ground_droop_v_per_s * step_s + ground_feedthrough_mid * (midg - midg_last)
            + ground_feedthrough_well * (wellg - wellg_last) + ground_kickback * (gap_ground - gap_ground_last);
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

        outg_target = outg_value + (ground_buffer_gain * holdg + ground_buffer_offset_v - outg_value)
            * (1.0 - $exp(-2.0 * PI * f_buffer_hz * step_s));
        if (outg_target - outg_value > slew_v_per_s * step_s)
          outg_value = outg_value + slew_v_per_s * step_s;
        else if (outg_value - outg_target > slew_v_per_s * step_s)
          outg_value = outg_value - slew_v_per_s * step_s;
        else outg_value = outg_target;
      end
    end

    rail_last = RAIL;
    gap_last = gap;
    gap = out_value - hold;
    grail_last = GRAIL;
    gap_ground_last = gap_ground;
    gap_ground = outg_value - holdg;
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
    grail_last = 0.0;
    midg = 0.0;
    midg_last = 0.0;
    wellg = 0.0;
    wellg_last = 0.0;
    holdg = 0.0;
    aperture_sum_ground = 0.0;
    gap_ground = 0.0;
    gap_ground_last = 0.0;
  end

  assign OUT = out_value;
  assign OUTG = outg_value;

endmodule
