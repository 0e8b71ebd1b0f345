// Debounce of the lane's loss-of-signal comparator into its los output.
`timescale 1ns/1ps

module los_filter #(
  parameter int ASSERT_COUNT = 64,     // clocks of los_raw high before los rises
  parameter int DEASSERT_COUNT = 512   // clocks of los_raw low before los falls
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic los_raw,
  output logic los
);

  localparam int LONGEST = (ASSERT_COUNT > DEASSERT_COUNT) ? ASSERT_COUNT : DEASSERT_COUNT;
  localparam int WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [WIDTH-1:0] ASSERT_LAST = WIDTH'(ASSERT_COUNT - 1);
  localparam logic [WIDTH-1:0] DEASSERT_LAST = WIDTH'(DEASSERT_COUNT - 1);

  logic [1:0] sync;
  logic [WIDTH-1:0] count;
  logic held;

  // SYNCHRONISER AND COUNT
  // Reset and en low load the no-signal level everywhere. Every register but the first stage
  // then reloads that same value on the first clock after release, so a release of rst_n or en
  // close to an edge can upset only the first stage, which the second one absorbs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync <= 2'b11;
      count <= '0;
      held <= 1'b1;
    end else if (!en) begin
      sync <= 2'b11;
      count <= '0;
      held <= 1'b1;
    end else begin
      sync <= {sync[0], los_raw};
      if (sync[1] == held) begin
        count <= '0;
      end else if (count == (held ? DEASSERT_LAST : ASSERT_LAST)) begin
        count <= '0;
        held <= ~held;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  // OUTPUT
  // en low raises los at once, without waiting for a clock.
  assign los = held | ~en;

endmodule
