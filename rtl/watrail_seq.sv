`timescale 1ns / 1ps

module watrail_seq #(
    parameter int MIN_SETTLE = 24,
    parameter int RELEASE_GUARD = 3
) (
    input  logic       CLK_SYS,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [7:0] SETTLE,
    input  logic       CKIN,
    output logic       EN_ANALOG,
    output logic       CK_RELEASE,
    output logic       READY
);

  // state bits are the outputs {CK_RELEASE, EN_ANALOG}, so neither can glitch
  typedef enum logic [1:0] {
    OFF      = 2'b00,
    SETTLING = 2'b01,
    RUN      = 2'b11
  } state_t;

  // EN low clears everything at once, so the macro sleeps with CLK_SYS stopped
  logic clear_n;
  assign clear_n = RST_N & EN;

  // release from clear is synchronous
  logic [1:0] wake_sync;
  always_ff @(posedge CLK_SYS or negedge clear_n) begin
    if (!clear_n) wake_sync <= 2'b00;
    else wake_sync <= {wake_sync[0], 1'b1};
  end

  logic awake;
  assign awake = wake_sync[1];

  // ckin synchroniser and fall detect
  logic [2:0] ckin_sync;
  always_ff @(posedge CLK_SYS or negedge clear_n) begin
    if (!clear_n) ckin_sync <= 3'b000;
    else ckin_sync <= {ckin_sync[1:0], CKIN};
  end

  logic ckin_fell;
  assign ckin_fell = ckin_sync[2] & ~ckin_sync[1];

  // settling count
  logic [7:0] settle_cycles;
  assign settle_cycles = (SETTLE > 8'(MIN_SETTLE)) ? SETTLE : 8'(MIN_SETTLE);

  state_t state;
  logic [7:0] count;
  logic [1:0] guard;

  // A CKIN fall that reaches the synchroniser's end within RELEASE_GUARD cycles of
  // release may have happened before PHI was released, so it is not taken as the
  // first on-grid hold.
  always_ff @(posedge CLK_SYS or negedge clear_n) begin
    if (!clear_n) begin
      state <= OFF;
      count <= 8'd0;
      guard <= 2'd0;
      READY <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          if (awake) begin
            state <= SETTLING;
            count <= settle_cycles;
          end
        end

        SETTLING: begin
          if (count <= 8'd1) begin
            state <= RUN;
            guard <= 2'(RELEASE_GUARD);
          end else begin
            count <= count - 8'd1;
          end
        end

        RUN: begin
          if (guard != 2'd0) guard <= guard - 2'd1;
          else if (ckin_fell) READY <= 1'b1;
        end

        default: state <= OFF;
      endcase
    end
  end

  assign EN_ANALOG  = state[0];
  assign CK_RELEASE = state[1];

endmodule
