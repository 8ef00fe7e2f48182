`timescale 1ns / 1ps

module watrail_seq_reset;

  localparam int MIN_SETTLE = 24;
  localparam real CLK_PERIOD = 20.0;

  localparam int CLOCKS = 4;
  localparam int LEVELS = 4;
  localparam int SETTLES = 5;
  localparam int STARTS = 2;
  localparam int CASES = CLOCKS * LEVELS * LEVELS * SETTLES * STARTS;

  // reset timeline in ns
  localparam real RST_KNOWN = 30.0;
  localparam real CHECK_FROM = 40.0;
  localparam real INPUTS_KNOWN = 185.0;
  localparam real RELEASE = 205.0;
  localparam real CKIN_FREE = 1000.0;
  localparam real CHECK_TO = 7000.0;

  logic clk_run = 1'b0;
  logic ckin_run = 1'b0;
  logic check_tick = 1'b0;
  bit checking = 1'b0;

  always #(CLK_PERIOD / 2) clk_run = ~clk_run;
  always #115 ckin_run = ~ckin_run;
  always #2.5 check_tick = ~check_tick;

  function automatic logic level(input int code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic [7:0] settle_code(input int code);
    case (code)
      0: return 8'd0;
      1: return 8'(MIN_SETTLE);
      2: return 8'd255;
      3: return 8'bx;
      default: return 8'bz;
    endcase
  endfunction

  function automatic string clock_name(input int code);
    case (code)
      0: return "running";
      1: return "stopped low";
      2: return "stopped high";
      default: return "floating";
    endcase
  endfunction

  logic [2:0] unknown [CASES];
  int unknown_outputs = 0;
  int failed_cases = 0;

  initial foreach (unknown[index]) unknown[index] = 3'b000;

  // the case index runs clock fastest, then EN, CKIN, SETTLE and the RST_N start
  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam int CLOCK = index % CLOCKS;
    localparam int EN_CODE = (index / CLOCKS) % LEVELS;
    localparam int CKIN_CODE = (index / (CLOCKS * LEVELS)) % LEVELS;
    localparam int SETTLE_CODE = (index / (CLOCKS * LEVELS * LEVELS)) % SETTLES;
    localparam int START = index / (CLOCKS * LEVELS * LEVELS * SETTLES);

    // a declared start value raises no edge, unlike a drive at time 0
    logic clk_sys = CLOCK == 1 ? 1'b0 : CLOCK == 2 ? 1'b1 : CLOCK == 3 ? 1'bz : 1'b0;
    logic clk_free = CLOCK == 0;
    logic ckin_free = 1'b0;
    logic rst_n, en, ckin;
    logic [7:0] settle;
    logic en_analog, ck_release, ready;

    always @(clk_run) if (clk_free) clk_sys = clk_run;

    watrail_seq #(.MIN_SETTLE(MIN_SETTLE)) dut (
        .CLK_SYS(clk_sys), .RST_N(rst_n), .EN(en), .SETTLE(settle),
        .CKIN(ckin_free ? ckin_run : ckin),
        .EN_ANALOG(en_analog), .CK_RELEASE(ck_release), .READY(ready));

    initial begin
      rst_n = START == 0 ? 1'b0 : 1'bx;
      en = level(EN_CODE);
      ckin = level(CKIN_CODE);
      settle = settle_code(SETTLE_CODE);

      #(RST_KNOWN) rst_n = 1'b0;

      // unknown inputs take a level the sequencer can run from, then the clock starts
      #(INPUTS_KNOWN - RST_KNOWN);
      if (EN_CODE > 1) en = 1'b1;
      if (CKIN_CODE > 1) ckin = 1'b0;
      if (SETTLE_CODE > 2) settle = 8'(MIN_SETTLE);
      clk_free = 1'b1;

      #(RELEASE - INPUTS_KNOWN) rst_n = 1'b1;
      #(CKIN_FREE - RELEASE) ckin_free = 1'b1;
    end

    always @(posedge check_tick) if (checking) begin
      if (en_analog !== 1'b0 && en_analog !== 1'b1) unknown[index][0] = 1'b1;
      if (ck_release !== 1'b0 && ck_release !== 1'b1) unknown[index][1] = 1'b1;
      if (ready !== 1'b0 && ready !== 1'b1) unknown[index][2] = 1'b1;
    end
  end

  initial begin
    #(CHECK_FROM) checking = 1'b1;
    #(CHECK_TO - CHECK_FROM) checking = 1'b0;
    $finish;
  end

  // one line for each case with an unknown output
  final begin
    string start;
    for (int index = 0; index < CASES; index++) begin
      start = index / (CLOCKS * LEVELS * LEVELS * SETTLES) == 0 ? "low" : "unknown";
      if (unknown[index] != 3'b000) begin
        failed_cases++;
        unknown_outputs += unknown[index][0] + unknown[index][1] + unknown[index][2];
        $display("seq_reset: FAIL case %0d, CLK_SYS %s, EN %b, CKIN %b, SETTLE %b, RST_N %s at start: unknown%s%s%s",
                 index, clock_name(index % CLOCKS), level((index / CLOCKS) % LEVELS),
                 level((index / (CLOCKS * LEVELS)) % LEVELS),
                 settle_code((index / (CLOCKS * LEVELS * LEVELS)) % SETTLES),
                 start,
                 unknown[index][0] ? " EN_ANALOG" : "", unknown[index][1] ? " CK_RELEASE" : "",
                 unknown[index][2] ? " READY" : "");
      end
    end
    $display("seq_reset: %0d cases, %0d with unknown outputs", CASES, failed_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
  end

endmodule
