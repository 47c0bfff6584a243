// Rodlin trim controller

`timescale 1ns / 1ps

module rodlin_ctrl #(
    // Clock cycles each SAR trial holds before its decision counts. The code
    // step bench needs 18 to 19 cycles at the three corners, and up to 24 at
    // the crossings (ss_n20C_1v65 with high resistance and capacitance), for
    // the tap to settle within 0.15 LSB after the MSB step (code 0 to 16).
    parameter int HOLD_CYCLES = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_mode,
    input  logic       trim_start,
    input  logic       cmp,
    input  logic [4:0] fuse,
    output logic [4:0] code,
    output logic       trim_done
);

  localparam int COUNT_WIDTH = $clog2(HOLD_CYCLES + 1);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    DONE
  } state_t;

  state_t                 state;
  logic [            4:0] mask;
  logic [COUNT_WIDTH-1:0] count;
  logic [            1:0] mode_sync;
  logic [            2:0] start_sync;
  logic                   cmp_sample;
  logic                   mode;
  logic                   start;

  // Synchronise tester inputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_sync  <= '0;
      start_sync <= '0;
    end else begin
      mode_sync  <= {mode_sync[0], trim_mode};
      start_sync <= {start_sync[1:0], trim_start};
    end
  end

  assign mode  = mode_sync[1];
  assign start = start_sync[1] & ~start_sync[2];

  // The comparator latch changes a few ns after the rising edge and then
  // holds, so cmp is taken at the falling edge to stay clear of that change.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sample <= 1'b0;
    else cmp_sample <= cmp;
  end

  // Search MSB first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      code      <= '0;
      mask      <= '0;
      count     <= '0;
      trim_done <= 1'b0;
    end else if (!mode) begin
      state     <= IDLE;
      code      <= fuse;
      mask      <= '0;
      count     <= '0;
      trim_done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          code <= fuse;
          if (start) begin
            state <= SEARCH;
            code  <= 5'b10000;
            mask  <= 5'b10000;
            count <= '0;
          end
        end

        // A decision at count == HOLD_CYCLES comes from the strobe HOLD_CYCLES
        // cycles after the trial code was set.
        SEARCH: begin
          if (count == COUNT_WIDTH'(HOLD_CYCLES)) begin
            code  <= (cmp_sample ? code : code & ~mask) | (mask >> 1);
            mask  <= mask >> 1;
            count <= '0;
            if (mask[0]) begin
              state     <= DONE;
              trim_done <= 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        DONE: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
