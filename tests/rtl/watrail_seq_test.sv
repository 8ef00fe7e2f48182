`timescale 1ns / 1ps

module watrail_seq_test;

  localparam int MIN_SETTLE = 24;
  localparam real CLK_PERIOD = 20.0;

  logic clk_sys = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [7:0] settle = 8'd30;
  logic ckin = 1'b0;
  logic en_analog, ck_release, ready;

  int passed = 0;
  int failed = 0;
  int ready_rises = 0;
  realtime release_time = 0.0;
  realtime last_fall = 0.0;
  real offset;

  watrail_seq #(.MIN_SETTLE(MIN_SETTLE)) dut (
      .CLK_SYS(clk_sys), .RST_N(rst_n), .EN(en), .SETTLE(settle), .CKIN(ckin),
      .EN_ANALOG(en_analog), .CK_RELEASE(ck_release), .READY(ready));

  always #(CLK_PERIOD / 2) if (clk_run) clk_sys = ~clk_sys;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("seq_test: FAIL at %0t: %s", $time, what);
    end
  endtask

  // every READY must follow a CKIN fall that came after release
  always @(posedge ck_release) release_time = $realtime;
  always @(negedge ckin) last_fall = $realtime;
  always @(posedge ready) begin
    ready_rises++;
    check(last_fall > release_time, $sformatf("READY at %0t follows a fall at %0t, before release at %0t",
                                               $realtime, last_fall, release_time));
  end

  task automatic sleep();
    en = 1'b0;
    ckin = 1'b1;
    #200;
  endtask

  // cycles from EN to CK_RELEASE
  task automatic settle_run(input logic [7:0] code, input int expected);
    realtime start;
    sleep();
    settle = code;
    @(negedge clk_sys);
    en = 1'b1;
    start = $realtime;
    wait (ck_release === 1'b1);
    // two synchroniser cycles and one to leave OFF, then the count
    check($realtime - start > (expected + 1) * CLK_PERIOD && $realtime - start < (expected + 4) * CLK_PERIOD,
          $sformatf("SETTLE=%0d released after %0.1f ns", code, $realtime - start));
  endtask

  // a stuck wait is a failure, bounded in simulated time
  initial begin
    #200000;
    failed++;
    $display("seq_test: FAIL, the test did not finish");
    $display("seq_test: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #50 rst_n = 1'b1;

    // settling floor and range
    settle_run(8'd0, MIN_SETTLE);
    settle_run(8'd1, MIN_SETTLE);
    settle_run(8'(MIN_SETTLE), MIN_SETTLE);
    settle_run(8'd100, 100);
    settle_run(8'd255, 255);

    // READY only after a CKIN fall
    #200;
    check(ready === 1'b0, "READY without a CKIN fall");
    ckin = 1'b0;
    #120;
    check(ready === 1'b1, "READY after a CKIN fall");

    // EN low clears at once with CLK_SYS stopped
    @(posedge clk_sys);
    #3 clk_run = 1'b0;
    #30 en = 1'b0;
    #1;
    check(en_analog === 1'b0 && ck_release === 1'b0 && ready === 1'b0, "EN low with CLK_SYS stopped");
    #500 clk_run = 1'b1;
    #100;
    check(en_analog === 1'b0, "asleep while EN is low");

    // 1 ns EN low pulse restarts cleanly
    settle = 8'd30;
    en = 1'b1;
    wait (ck_release === 1'b1);
    #40 en = 1'b0;
    #1 en = 1'b1;
    #0.1;
    check(en_analog === 1'b0 && ck_release === 1'b0 && ready === 1'b0, "1 ns EN pulse clears");
    #60;
    check(en_analog === 1'b1, "wakes again after the pulse");
    wait (ck_release === 1'b1);
    #100;
    check(ready === 1'b0, "restart releases without READY");

    // reset clears
    rst_n = 1'b0;
    #1;
    check(en_analog === 1'b0 && ck_release === 1'b0 && ready === 1'b0, "RST_N clears");
    #10 rst_n = 1'b1;

    // CKIN falls from 60 ns before to 60 ns after release, then again 300 ns later
    for (int step = 0; step <= 24; step++) begin
      offset = -60.0 + 5.0 * step;
      sleep();
      settle = 8'd30;
      @(negedge clk_sys);
      en = 1'b1;
      wait (en_analog === 1'b1);
      // from a falling edge with the count at four, release comes 70 ns later
      do @(negedge clk_sys); while (!(dut.EN_ANALOG && !dut.CK_RELEASE && dut.count == 8'd4));
      #(70.5 + offset);
      ckin = 1'b0;
      #249.5 ckin = 1'b1;
      #50 ckin = 1'b0;
      #200;
      check(ck_release === 1'b1 && ready === 1'b1, $sformatf("ready after the second fall, offset %0.0f ns", offset));
    end

    $display("seq_test: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
