`timescale 1ns / 1ps

module watrail_seqbench;

  localparam int MIN_SETTLE = 24;
  localparam int RELEASE_GUARD = 3;
  localparam real CLK_PERIOD = 20.0;
  localparam real CKIN_PERIOD = 1000.25;
  localparam real CKIN_HIGH = 50.0;
  localparam real RAIL_DC = 1.8;
  localparam real TONE_AMPLITUDE = 0.02;
  localparam real TONE_HZ = 10.0e6;
  localparam real RAIL_STEP = 0.1;
  localparam real TOLERANCE = 1.0e-3;
  localparam real TIME_LIMIT = 400000.0;
  localparam real PI = 3.14159265358979;

  // check kinds
  localparam int ANALOG_RISE = 0;
  localparam int RELEASE_COUNT = 1;
  localparam int READY_AFTER_RELEASE = 2;
  localparam int READY_IN_TIME = 3;
  localparam int SAMPLE_ON_GRID = 4;
  localparam int OUT_BAND = 5;
  localparam int CLEAR_AT_ONCE = 6;
  localparam int ASLEEP = 7;
  localparam int PULSE = 8;
  localparam int CONSISTENT = 9;
  localparam int FINISHED = 10;
  localparam int KINDS = 11;

  logic clk_sys = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [7:0] settle = 8'd24;
  logic ckin = 1'b0;
  real rail = RAIL_DC;
  logic en_analog, ck_release, ready;
  logic [7:0] settle_codes[4] = '{8'd0, 8'd1, 8'(MIN_SETTLE), 8'd255};
  real out;
  real outg;
  // the ground rail stays at 0 V, since every check reads OUT
  real grail = 0.0;

  watrail_model dut (
      .CLK_SYS(clk_sys), .RST_N(rst_n), .EN(en), .SETTLE(settle), .CKIN(ckin), .RAIL(rail),
      .GRAIL(grail), .EN_ANALOG(en_analog), .CK_RELEASE(ck_release), .READY(ready), .OUT(out),
      .OUTG(outg));

  string names[KINDS];
  int runs[KINDS];
  int fails[KINDS];
  int failures = 0;

  task automatic check(input int kind, input bit condition, input string what);
    runs[kind]++;
    if (!condition) begin
      fails[kind]++;
      failures++;
      $display("seqbench: FAIL at %0.3f ns, %s: %s", $realtime, names[kind], what);
    end
  endtask

  task automatic report();
    for (int kind = 0; kind < KINDS; kind++)
      $display("seqbench: %-20s %4d run, %4d failed", names[kind], runs[kind], fails[kind]);
    $display("failures = %0d", failures);
  endtask

  // the model's values, read by the model from its own params file
  real aperture_ns, settle_ns;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real rail_at(input realtime time_ns);
    return RAIL_DC + TONE_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * time_ns * 1.0e-9);
  endfunction

  // the divider's mismatch pole is left out, an error of (ratio_dc - ratio_hf) times the tone at most
  function automatic real hold_at(input realtime time_ns);
    real track;
    track = dut.ratio_dc * RAIL_DC + dut.ratio_hf * (rail_at(time_ns) - RAIL_DC);
    return track + dut.pedestal_v + dut.pedestal_slope * (track - dut.pedestal_at_v);
  endfunction

  initial begin
    names[ANALOG_RISE] = "analog_rise";
    names[RELEASE_COUNT] = "release_count";
    names[READY_AFTER_RELEASE] = "ready_after_release";
    names[READY_IN_TIME] = "ready_in_time";
    names[SAMPLE_ON_GRID] = "sample_on_grid";
    names[OUT_BAND] = "out_band";
    names[CLEAR_AT_ONCE] = "clear_at_once";
    names[ASLEEP] = "asleep";
    names[PULSE] = "pulse";
    names[CONSISTENT] = "consistent";
    names[FINISHED] = "finished";
    for (int kind = 0; kind < KINDS; kind++) begin
      runs[kind] = 0;
      fails[kind] = 0;
    end

    // the model reads its values at time 0
    #0.001;

    // OUT is judged ten buffer time constants after the hold edge, plus the time to slew
    // the pedestal and the whole tone swing at MID
    aperture_ns = dut.t_aperture_s * 1.0e9;
    settle_ns = 1.0e9 * (10.0 / (2.0 * PI * dut.f_buffer_hz)
        + (magnitude(dut.pedestal_v) + 2.0 * dut.ratio_hf * TONE_AMPLITUDE) / dut.slew_v_per_s);
    $display("seqbench: OUT within %0.1f mV of the held sample %0.1f ns after the hold edge",
             TOLERANCE * 1.0e3, settle_ns);
  end

  // clocks and rail
  always #(CLK_PERIOD / 2) if (clk_run) clk_sys = ~clk_sys;

  always begin : ckin_clock
    ckin = 1'b1;
    #(CKIN_HIGH) ckin = 1'b0;
    #(CKIN_PERIOD - CKIN_HIGH);
  end

  always #(RAIL_STEP) rail = rail_at($realtime);

  // edge times
  realtime en_at = -1.0;
  realtime analog_at = -1.0;
  realtime release_at = -1.0;
  realtime ready_at = -1.0;
  realtime fall_at = -1.0;

  always @(posedge en_analog) analog_at = $realtime;
  always @(negedge ckin) fall_at = $realtime;

  // held sample of the latest on-grid hold
  real held;
  realtime held_fall = -1.0;
  logic held_valid = 1'b0;

  always @(posedge ck_release) begin
    release_at = $realtime;
    held_valid = 1'b0;
  end

  always @(negedge ckin) begin : capture
    realtime fell;
    fell = $realtime;
    if (ck_release === 1'b1) begin
      #(aperture_ns + 0.05);
      if (ck_release === 1'b1 && ckin === 1'b0 && dut.holding === 1'b1) begin
        held = dut.hold;
        held_fall = fell;
        held_valid = 1'b1;
      end
    end
  end

  // every READY: after a fall after release, on an on-grid sample, OUT settled on it
  always @(posedge ready) begin : ready_rise
    realtime settled_at;
    ready_at = $realtime;
    check(READY_AFTER_RELEASE, ck_release === 1'b1 && fall_at > release_at,
          $sformatf("READY follows the CKIN fall at %0.2f ns, release at %0.2f ns", fall_at, release_at));
    check(SAMPLE_ON_GRID, held_valid && held_fall == fall_at && magnitude(held - hold_at(held_fall)) < TOLERANCE,
          $sformatf("held %0.4f V after the fall at %0.2f ns (valid %0d), the rail gives %0.4f V",
                    held, held_fall, held_valid, hold_at(fall_at)));
    settled_at = held_valid ? held_fall + settle_ns : $realtime;
    wait_until(settled_at);
    check(OUT_BAND, ready === 1'b1 && held_valid
          && magnitude(out - (dut.buffer_gain * held + dut.buffer_offset_v)) < TOLERANCE,
          $sformatf("OUT %0.4f V against %0.4f V from the held sample (valid %0d, READY %0d)",
                    out, dut.buffer_gain * held + dut.buffer_offset_v, held_valid, ready));
  end

  // outputs agree with EN and with each other at every change
  always @(en or en_analog or ck_release or ready) begin : consistency
    #0.001;
    check(CONSISTENT, (en === 1'b1 || {en_analog, ck_release, ready} === 3'b000)
          && (ready !== 1'b1 || ck_release === 1'b1) && (ck_release !== 1'b1 || en_analog === 1'b1),
          $sformatf("EN %b, EN_ANALOG %b, CK_RELEASE %b, READY %b", en, en_analog, ck_release, ready));
  end

  // outputs and OUT cleared
  function automatic bit cleared();
    return {en_analog, ck_release, ready} === 3'b000 && out == 0.0;
  endfunction

  task automatic wait_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // wake-up steps
  function automatic int settle_cycles(input logic [7:0] code);
    return code > MIN_SETTLE ? int'(code) : MIN_SETTLE;
  endfunction

  task automatic raise_en();
    @(posedge clk_sys);
    #1 en = 1'b1;
    en_at = $realtime;
  endtask

  // two synchroniser cycles and the one that leaves OFF
  task automatic wait_analog(output bit ok);
    realtime deadline;
    string what;
    deadline = en_at + 3 * CLK_PERIOD + 0.5;
    while (en_analog !== 1'b1 && $realtime < deadline) #0.5;
    ok = en_analog === 1'b1 && analog_at >= en_at;
    what = $sformatf("EN_ANALOG %0.2f ns after EN", analog_at - en_at);
    if (!ok) what = $sformatf("EN_ANALOG %b, no rise within 3 cycles of EN", en_analog);
    check(ANALOG_RISE, ok && analog_at - en_at >= 2 * CLK_PERIOD - 0.01 && analog_at - en_at <= 3 * CLK_PERIOD + 0.01,
          what);
  endtask

  task automatic wait_release(input int cycles, output bit ok);
    realtime deadline;
    string what;
    deadline = analog_at + (cycles + 2) * CLK_PERIOD;
    while (ck_release !== 1'b1 && $realtime < deadline) #0.5;
    ok = ck_release === 1'b1 && release_at > analog_at;
    what = $sformatf("SETTLE %0d released %0.2f cycles after EN_ANALOG, expected %0d",
                     settle, (release_at - analog_at) / CLK_PERIOD, cycles);
    if (!ok) what = $sformatf("SETTLE %0d, CK_RELEASE %b, no release within %0d cycles", settle, ck_release, cycles + 2);
    check(RELEASE_COUNT, ok && magnitude(release_at - analog_at - cycles * CLK_PERIOD) < 0.01, what);
  endtask

  // the first CKIN fall more than RELEASE_GUARD cycles after release must be taken
  task automatic wait_ready(output bit ok);
    realtime deadline;
    realtime taken;
    string what;
    deadline = release_at + RELEASE_GUARD * CLK_PERIOD + CKIN_PERIOD + 1.0;
    while (ready !== 1'b1 && !(fall_at > release_at + RELEASE_GUARD * CLK_PERIOD) && $realtime < deadline) #0.5;
    taken = fall_at;
    deadline = taken + 3 * CLK_PERIOD + 0.5;
    while (ready !== 1'b1 && $realtime < deadline) #0.5;
    ok = ready === 1'b1 && ready_at > release_at;
    what = $sformatf("READY %0.2f ns after release, the fall at %0.2f ns after release must be taken",
                     ready_at - release_at, taken - release_at);
    if (!ok) what = $sformatf("READY %b, not taken from the fall at %0.2f ns after release", ready, taken - release_at);
    check(READY_IN_TIME, ok && ready_at <= taken + 3 * CLK_PERIOD + 0.01, what);
    // leave time for the OUT check of the READY monitor
    #(settle_ns + CLK_PERIOD);
  endtask

  task automatic wake(input logic [7:0] code);
    bit ok;
    settle = code;
    raise_en();
    wait_analog(ok);
    if (ok) wait_release(settle_cycles(code), ok);
    if (ok) wait_ready(ok);
  endtask

  // drop EN and check the clear and the sleep that follows
  task automatic drop_en(input realtime asleep_for, input string where);
    realtime dropped;
    en = 1'b0;
    dropped = $realtime;
    #0.1;
    check(CLEAR_AT_ONCE, cleared(), $sformatf("%s: EN_ANALOG %b, CK_RELEASE %b, READY %b, OUT %0.4f V",
                                               where, en_analog, ck_release, ready, out));
    #(asleep_for - 0.1);
    check(ASLEEP, cleared() && analog_at < dropped,
          $sformatf("%s: EN_ANALOG %b, CK_RELEASE %b, READY %b, OUT %0.4f V after %0.0f ns, last EN_ANALOG rise %0.2f ns from the drop",
                    where, en_analog, ck_release, ready, out, asleep_for, analog_at - dropped));
  endtask

  // CKIN restarted while asleep, so that a fall lands at fall_time
  task automatic align_ckin(input realtime fall_time);
    realtime start;
    start = fall_time - CKIN_HIGH;
    while (start - CKIN_PERIOD >= $realtime) start = start - CKIN_PERIOD;
    wait_until(start);
    disable ckin_clock;
  endtask

  initial begin
    #(TIME_LIMIT);
    check(FINISHED, 1'b0, "the bench did not finish in its simulated time");
    report();
    $finish;
  end

  initial begin : flow
    bit ok;
    realtime pulse_at;
    realtime planned;
    realtime offset;
    int cycles;

    #50 rst_n = 1'b1;
    #200;

    // settling floor and range
    foreach (settle_codes[index]) begin
      drop_en(300.0, "before a wake-up");
      wake(settle_codes[index]);
    end

    // EN falls and CLK_SYS stops 1 ns later
    @(posedge clk_sys);
    #3;
    fork
      drop_en(2000.0, "CLK_SYS stopped");
      #1 clk_run = 1'b0;
    join
    clk_run = 1'b1;
    #200;
    check(ASLEEP, cleared(), "asleep after CLK_SYS restarts with EN low");
    wake(8'd24);

    // 1 ns EN pulses while asleep, between CLK_SYS edges and across one
    drop_en(300.0, "before the EN pulses");
    @(posedge clk_sys);
    #5 en = 1'b1;
    pulse_at = $realtime;
    #1 en = 1'b0;
    #(10 * CLK_PERIOD);
    check(PULSE, cleared() && analog_at < pulse_at, "EN pulse between CLK_SYS edges woke the sequencer");
    @(negedge clk_sys);
    #9.5 en = 1'b1;
    pulse_at = $realtime;
    #1 en = 1'b0;
    #(10 * CLK_PERIOD);
    check(PULSE, cleared() && analog_at < pulse_at, "EN pulse across a CLK_SYS edge woke the sequencer");
    wake(8'd24);

    // 1 ns EN low glitches while awake, between CLK_SYS edges and across one
    for (int across = 0; across < 2; across++) begin
      if (across == 0) begin
        @(posedge clk_sys);
        #5;
      end else begin
        @(negedge clk_sys);
        #9.5;
      end
      en = 1'b0;
      #0.1;
      check(CLEAR_AT_ONCE, cleared(), $sformatf("EN low glitch: EN_ANALOG %b, CK_RELEASE %b, READY %b, OUT %0.4f V",
                                                 en_analog, ck_release, ready, out));
      #0.9 en = 1'b1;
      en_at = $realtime;
      wait_analog(ok);
      if (ok) wait_release(settle_cycles(settle), ok);
      if (ok) wait_ready(ok);
      check(PULSE, ok && en_analog === 1'b1 && ck_release === 1'b1 && ready === 1'b1,
            "no clean wake-up after an EN low glitch");
    end

    // EN dropped in every state, then a normal wake-up
    cycles = settle_cycles(8'd24);
    drop_en(300.0, "before the drops");
    settle = 8'd24;
    raise_en();
    #(1.5 * CLK_PERIOD);
    drop_en(300.0, "OFF");
    check(ASLEEP, analog_at < en_at, "EN_ANALOG rose after a drop in OFF");
    wake(8'd24);

    drop_en(300.0, "before the drop at the start of SETTLING");
    raise_en();
    wait_analog(ok);
    #1;
    drop_en(300.0, "start of SETTLING");
    wake(8'd24);

    drop_en(300.0, "before the drop in the middle of SETTLING");
    raise_en();
    wait_analog(ok);
    if (ok) wait_until(analog_at + (cycles / 2) * CLK_PERIOD + 5.0);
    drop_en(300.0, "middle of SETTLING");
    wake(8'd24);

    drop_en(300.0, "before the drop at the end of SETTLING");
    raise_en();
    wait_analog(ok);
    if (ok) wait_until(analog_at + cycles * CLK_PERIOD - 1.0);
    drop_en(300.0, "end of SETTLING");
    wake(8'd24);

    drop_en(300.0, "before the drop in RUN before READY");
    raise_en();
    wait_analog(ok);
    if (ok) wait_release(cycles, ok);
    #10;
    drop_en(300.0, "RUN before READY");
    wake(8'd24);
    #200;
    drop_en(300.0, "RUN after READY");
    wake(8'd24);

    // CKIN fall swept across the release, finding R1
    for (int step = 0; step <= 24; step++) begin
      offset = -60.0 + 5.0 * step;
      drop_en(300.0, $sformatf("before the release at offset %0.0f ns", offset));
      settle = 8'd24;
      @(posedge clk_sys);
      planned = $realtime + 60 * CLK_PERIOD;
      align_ckin(planned + (3 + cycles) * CLK_PERIOD + offset);
      wait_until(planned + 1.0);
      en = 1'b1;
      en_at = $realtime;
      wait_analog(ok);
      if (ok) wait_release(cycles, ok);
      if (ok) wait_ready(ok);
    end

    drop_en(300.0, "at the end");
    check(FINISHED, 1'b1, "");
    report();
    $finish;
  end

endmodule
