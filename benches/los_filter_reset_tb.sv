// Reset test of los_filter with unknown, floating and random inputs before and around reset.
`timescale 1ns/1ps

module los_filter_reset_tb;

  parameter int ASSERT_COUNT = 64;
  parameter int DEASSERT_COUNT = 512;
  parameter int SEED = 7723;
  parameter int ROUNDS = 12;

  localparam real PERIOD = 20.0;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic los_raw = 1'bx;
  wire los;

  int seed = SEED;
  int unknown = 0;
  int samples = 0;
  bit released = 1'b0;
  bit clock_running = 1'b0;

  los_filter #(
    .ASSERT_COUNT(ASSERT_COUNT),
    .DEASSERT_COUNT(DEASSERT_COUNT)
  ) dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .los_raw(los_raw),
    .los(los)
  );

  // CLOCK
  // Unknown until the first reset has been applied, then 50 MHz.
  initial begin
    wait (clock_running);
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // UNKNOWN COUNT
  task automatic look(input string where);
    if (!released) return;
    samples++;
    if ($isunknown(los)) begin
      unknown++;
      $display("unknown los at %0.3f ns (%s): los %b, rst_n %b, en %b, los_raw %b",
               $realtime, where, los, rst_n, en, los_raw);
    end
  endtask

  always @(posedge clk) begin
    #1;
    look("after rising edge");
  end

  always @(negedge clk) look("falling edge");

  always @(los) begin
    #0.01;
    look("los change");
  end

  // STIMULUS HELPERS
  function automatic logic any_value();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic known_value();
    return $unsigned($random(seed)) % 2;
  endfunction

  function automatic real uniform(real low, real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (draw % 1000000) / 1000000.0;
  endfunction

  // inputs other than rst_n wander through 0, 1, x and z
  task automatic scramble(input int changes);
    repeat (changes) begin
      #(uniform(0.3, 7.0));
      en = any_value();
      los_raw = any_value();
    end
  endtask

  // known los_raw at random moments, as the comparator gives it
  task automatic run_known(input int changes, input real longest);
    repeat (changes) begin
      los_raw = known_value();
      #(uniform(0.3, longest));
    end
  endtask

  // SEQUENCES
  initial begin
    // unknown, floating and random inputs with no clock and no reset
    #(5.3);
    en = 1'bz;
    los_raw = 1'bz;
    rst_n = 1'bz;
    #(4.1);
    scramble(6);
    rst_n = known_value();
    scramble(6);

    // reset applied with the clock still unknown, then the clock starts
    rst_n = 1'b0;
    scramble(4);
    clock_running = 1'b1;
    scramble(20);

    for (int round = 0; round < ROUNDS; round++) begin
      bit lane_enabled;
      lane_enabled = (round % 2 == 0);

      // release: los_raw stays unknown until after rst_n rises, but settles before the
      // first stage samples it, and en is already settled
      en = lane_enabled;
      #(uniform(0.3, 3.0 * PERIOD));
      @(posedge clk);
      #(uniform(0.05, 0.45) * PERIOD);
      rst_n = 1'b1;
      released = 1'b1;
      if (lane_enabled) begin
        #(uniform(0.05, 0.45) * PERIOD);
        los_raw = known_value();
      end else begin
        // en low: los_raw keeps wandering through x and z and los must stay known
        repeat (30) begin
          #(uniform(0.3, 2.0 * PERIOD));
          los_raw = any_value();
        end
        #(uniform(0.3, PERIOD));
        los_raw = known_value();
        #(uniform(0.05, 0.9) * PERIOD);
        en = 1'b1;
      end

      // running, with levels long enough to move los both ways
      run_known(20, 3.0 * PERIOD);
      run_known(3, 1.5 * (ASSERT_COUNT + DEASSERT_COUNT) * PERIOD);

      // en low again in the middle of a run, with the input unknown
      en = 1'b0;
      repeat (10) begin
        #(uniform(0.3, 2.0 * PERIOD));
        los_raw = any_value();
      end
      los_raw = known_value();
      #(uniform(0.3, PERIOD));
      en = 1'b1;
      run_known(10, 3.0 * PERIOD);

      // next reset, with the inputs scrambled while it is held
      #(uniform(0.3, PERIOD));
      rst_n = 1'b0;
      released = 1'b0;
      scramble(10 + round);
    end

    $display("rounds %0d, counts %0d and %0d: %0d samples of los after release",
             ROUNDS, ASSERT_COUNT, DEASSERT_COUNT, samples);
    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
