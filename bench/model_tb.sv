`timescale 1ns / 1ps

module model_tb;

  real vrail = 1.8;
  real amplitude = 0.05;
  real tone = 400e6;
  real vgrail = 0.0;
  real ground_amplitude = 0.0;
  real ground_tone = 200.25e6;
  real ck_frequency = 0.99975e6;
  real stop = 11.4e-6;
  real droop = 0.0;
  real droop_width = 50e-9;
  real droop_period = 10e-6;
  real droop_start = 5e-6;
  string record = "alias_model.txt";
  string ground_record = "alias_model_ground.txt";

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 0.01;
  localparam real RECORD_NS = 0.5;

  logic clk_sys = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ckin = 1'b0;
  real rail;
  real grail;
  real out;
  real outg;
  logic en_analog, ck_release, ready;
  int file;
  int ground_file;

  // run settings, in volts, hertz and seconds
  initial begin
    void'($value$plusargs("vrail=%f", vrail));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone=%f", tone));
    void'($value$plusargs("vgrail=%f", vgrail));
    void'($value$plusargs("ground_amplitude=%f", ground_amplitude));
    void'($value$plusargs("ground_tone=%f", ground_tone));
    void'($value$plusargs("ck_frequency=%f", ck_frequency));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("droop=%f", droop));
    void'($value$plusargs("droop_width=%f", droop_width));
    void'($value$plusargs("droop_period=%f", droop_period));
    void'($value$plusargs("droop_start=%f", droop_start));
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("ground_record=%s", ground_record));
  end

  watrail_model #(.STEP_NS(STEP_NS)) model (
      .CLK_SYS(clk_sys), .RST_N(rst_n), .EN(en), .SETTLE(8'd24), .CKIN(ckin), .RAIL(rail),
      .GRAIL(grail), .EN_ANALOG(en_analog), .CK_RELEASE(ck_release), .READY(ready), .OUT(out), .OUTG(outg));

  // harness timing: RST_N at 20 ns, EN at 200 ns, CKIN from 100 ns, 50 ns high
  initial begin
    #5;
    forever begin
      clk_sys = 1'b1;
      #10 clk_sys = 1'b0;
      #10;
    end
  end

  initial begin
    #20 rst_n = 1'b1;
    #180 en = 1'b1;
  end

  initial begin
    #100.05;
    forever begin
      ckin = 1'b1;
      #50.1 ckin = 1'b0;
      #(1e9 / ck_frequency - 50.1);
    end
  end

  // rail tone and droop, and the ground rail's tone, updated between the model's steps
  function automatic real droop_at(input real time_s);
    real phase;
    begin
      if (droop == 0.0 || time_s < droop_start) return 0.0;
      phase = (time_s - droop_start) - droop_period * $floor((time_s - droop_start) / droop_period);
      if (phase >= droop_width) return 0.0;
      return -droop * 0.5 * (1.0 - $cos(2.0 * PI * phase / droop_width));
    end
  endfunction

  initial begin
    #(STEP_NS / 2);
    forever begin
      rail = vrail + amplitude * $sin(2.0 * PI * tone * $realtime * 1e-9) + droop_at($realtime * 1e-9);
      grail = vgrail + ground_amplitude * $sin(2.0 * PI * ground_tone * $realtime * 1e-9);
      #(STEP_NS);
    end
  end

  initial begin
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", record);
    ground_file = $fopen(ground_record, "w");
    if (ground_file == 0) $fatal(1, "model_tb: cannot write %s", ground_record);
    forever begin
      #(RECORD_NS);
      $fdisplay(file, "%.9e %.7e %.9e %0d %.9e %0d", $realtime * 1e-9, out, $realtime * 1e-9, ckin === 1'b1,
                $realtime * 1e-9, ready === 1'b1);
      $fdisplay(ground_file, "%.9e %.7e %.9e %0d %.9e %0d", $realtime * 1e-9, outg, $realtime * 1e-9,
                ckin === 1'b1, $realtime * 1e-9, ready === 1'b1);
      if ($realtime * 1e-9 >= stop) begin
        $fclose(file);
        $fclose(ground_file);
        $finish;
      end
    end
  end

endmodule
