// Start-up offset calibration sequencer

`timescale 1ns / 1ps

module cal_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  output logic       trim_sign,
  output logic [4:0] trim_mag,
  output logic       round,
  output logic       cal,
  output logic       cal_int,
  output logic       done
);

  typedef enum logic [2:0] {
    START,
    SIGN_RESET,
    SIGN_INTEGRATE,
    BIT_RESET,
    BIT_INTEGRATE,
    FINISHED
  } state_t;

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  state_t     state;
  logic [4:0] trial;
  logic [4:0] kept;

  // Synchronise the reset release to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Drop the trial bit when the output crossed AGND
  always_comb begin
    if (decision == trim_sign) kept = trim_mag;
    else                       kept = trim_mag & ~trial;
  end

  // Step the search, every output straight from a flop
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= START;
      trial     <= 5'b00000;
      trim_sign <= 1'b0;
      trim_mag  <= 5'b00000;
      round     <= 1'b0;
      cal       <= 1'b1;
      cal_int   <= 1'b1;
      done      <= 1'b0;
    end else begin
      case (state)
        START: begin
          state   <= SIGN_RESET;
          cal_int <= 1'b0;
        end
        SIGN_RESET: begin
          state   <= SIGN_INTEGRATE;
          cal_int <= 1'b1;
        end
        SIGN_INTEGRATE: begin
          state     <= BIT_RESET;
          trim_sign <= decision;
          trim_mag  <= 5'b10000;
          trial     <= 5'b10000;
          cal_int   <= 1'b0;
        end
        BIT_RESET: begin
          state   <= BIT_INTEGRATE;
          cal_int <= 1'b1;
        end
        BIT_INTEGRATE: begin
          trim_mag <= kept | (trial >> 1);
          trial    <= trial >> 1;
          cal_int  <= 1'b0;
          if (trial[0]) begin
            state <= FINISHED;
            round <= 1'b1;
            cal   <= 1'b0;
            done  <= 1'b1;
          end else begin
            state <= BIT_RESET;
          end
        end
        default: begin
          state <= FINISHED;
        end
      endcase
    end
  end

endmodule
