// Self-checking testbench of los_filter against a reference model of the debounce rule.
`timescale 1ns/1ps

module los_filter_tb;

  parameter int ASSERT_COUNT = 64;
  parameter int DEASSERT_COUNT = 512;
  parameter int SEED = 1201;
  parameter int RANDOM_SEGMENTS = 600;

  localparam real PERIOD = 20.0;  // 50 MHz
  localparam real FIRST_EDGE = PERIOD / 2.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic los_raw = 1'b1;
  wire los;

  int seed = SEED;
  int failures = 0;
  int checks = 0;
  int model_rises = 0;
  int model_falls = 0;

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

  always #(PERIOD / 2.0) clk = ~clk;

  // REFERENCE MODEL
  // The rule as stated: los_raw passes two clocked stages, and los takes the level of that
  // synchronised sample once the sample has kept this level for the level's count of clocks.
  // The model follows the run length of the sample's own level, not a count against los.
  bit delayed [2];
  bit sample_level;
  int run_length;
  bit model_los;
  int edge_index = 0;

  function automatic void model_clear();
    delayed[0] = 1'b1;
    delayed[1] = 1'b1;
    sample_level = 1'b1;
    run_length = 0;
    model_los = 1'b1;
  endfunction

  initial model_clear();

  always @(negedge rst_n) model_clear();

  always @(posedge clk) begin
    edge_index++;
    if (rst_n !== 1'b1 || en !== 1'b1) begin
      model_clear();
    end else begin
      bit sample;
      sample = delayed[1];
      delayed[1] = delayed[0];
      delayed[0] = los_raw;

      if (sample == sample_level) begin
        run_length++;
      end else begin
        sample_level = sample;
        run_length = 1;
      end

      if (sample_level && !model_los && run_length >= ASSERT_COUNT) begin
        model_los = 1'b1;
        model_rises++;
      end else if (!sample_level && model_los && run_length >= DEASSERT_COUNT) begin
        model_los = 1'b0;
        model_falls++;
      end
    end
  end

  function automatic bit expected();
    return (rst_n !== 1'b1 || en !== 1'b1) ? 1'b1 : model_los;
  endfunction

  // COMPARISON
  // Halfway between rising edges, and on every change of los or of the model's own inputs.
  task automatic compare(input string where);
    checks++;
    if (los !== expected()) begin
      failures++;
      $display("failure at %0.3f ns (%s, clock %0d): los %b, model %b, rst_n %b, en %b",
               $realtime, where, edge_index, los, expected(), rst_n, en);
    end
  endtask

  always @(negedge clk) compare("clock");

  always @(los or rst_n or en) begin
    #0.1;
    compare("change");
  end

  // STIMULUS HELPERS
  // A change that lands within 5 ps of a rising edge is moved 20 ps later, because the
  // simulator would be free to order it before or after the edge's sampling.
  function automatic real away_from_edge();
    real phase;
    phase = $realtime - FIRST_EDGE - PERIOD * $floor(($realtime - FIRST_EDGE) / PERIOD);
    return (phase < 0.005 || phase > PERIOD - 0.005) ? 0.02 : 0.0;
  endfunction

  function automatic real uniform(real low, real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (draw % 1000000) / 1000000.0;
  endfunction

  task automatic drive(input bit level, input real duration);
    #(away_from_edge());
    los_raw = level;
    if (duration > 0.0) #(duration);
  endtask

  task automatic hold(input bit level, input int clocks);
    if (clocks > 0) drive(level, clocks * PERIOD);
  endtask

  // a random fraction of a clock, so that later edges of los_raw fall anywhere in the period
  task automatic shift_phase();
    #(uniform(0.3, PERIOD - 0.3));
  endtask

  task automatic settle_high();
    hold(1'b1, ASSERT_COUNT + 8);
  endtask

  task automatic settle_low();
    hold(1'b0, DEASSERT_COUNT + 8);
  endtask

  task automatic pulse_train(input bit level, input int clocks, input int gap, input int repeats);
    repeat (repeats) begin
      hold(level, clocks);
      hold(~level, gap);
    end
  endtask

  task automatic disable_lane(input real duration);
    #(away_from_edge());
    en = 1'b0;
    #(duration);
    #(away_from_edge());
    en = 1'b1;
  endtask

  task automatic reset_lane(input real duration);
    rst_n = 1'b0;
    #(duration);
    #(away_from_edge());
    rst_n = 1'b1;
  endtask

  // SEQUENCES
  initial begin
    int offsets [5];
    offsets = '{-2, -1, 0, 1, 2};

    // power-up in reset, dark
    #(7.31);
    reset_lane(3.0 * PERIOD + 4.77);
    #(2.0 * PERIOD + 1.9);
    en = 1'b1;

    // light and data arrive, the comparator chattering as it crosses
    hold(1'b1, 5);
    drive(1'b0, 3.1);
    drive(1'b1, 2.0 * PERIOD);
    pulse_train(1'b0, 3, 2, 4);
    settle_low();

    // light goes dark
    shift_phase();
    pulse_train(1'b1, 2, 1, 3);
    settle_high();
    shift_phase();
    settle_low();

    // data stops on steady light, slow crossing of the threshold
    for (int width = 1; width < 12; width += 2) pulse_train(1'b1, width, 12 - width, 1);
    settle_high();

    // chatter at the assert count, from signal present
    foreach (offsets[i]) begin
      settle_low();
      shift_phase();
      hold(1'b1, ASSERT_COUNT + offsets[i]);
      hold(1'b0, 1);
      hold(1'b1, ASSERT_COUNT + offsets[i]);
    end

    // chatter at the deassert count, from no signal
    foreach (offsets[i]) begin
      settle_high();
      shift_phase();
      hold(1'b0, DEASSERT_COUNT + offsets[i]);
      hold(1'b1, 1);
      hold(1'b0, DEASSERT_COUNT + offsets[i]);
    end

    // a single clock of the other level restarts either count
    settle_low();
    pulse_train(1'b1, ASSERT_COUNT - 1, 1, 4);
    settle_low();
    settle_high();
    pulse_train(1'b0, DEASSERT_COUNT - 1, 1, 3);
    settle_high();

    // glitches shorter than a clock, sampled or missed by their phase
    settle_low();
    repeat (40) begin
      hold(1'b0, 2);
      shift_phase();
      drive(1'b1, uniform(0.2, 8.0));
    end
    settle_high();
    repeat (40) begin
      hold(1'b1, 1);
      shift_phase();
      drive(1'b0, uniform(0.2, 8.0));
    end

    // en low in the middle of each count
    settle_low();
    hold(1'b1, ASSERT_COUNT / 2);
    disable_lane(3.0 * PERIOD + 2.2);
    hold(1'b1, ASSERT_COUNT - 1);
    hold(1'b1, 3);
    hold(1'b0, DEASSERT_COUNT / 2);
    disable_lane(0.5 * PERIOD);
    hold(1'b0, DEASSERT_COUNT - 1);
    hold(1'b0, 4);
    disable_lane(100.0 * PERIOD + 7.7);
    settle_low();
    shift_phase();
    disable_lane(0.3 * PERIOD);
    settle_high();

    // reset in the middle of each count
    settle_low();
    hold(1'b1, ASSERT_COUNT / 2 + 1);
    shift_phase();
    reset_lane(1.3 * PERIOD);
    hold(1'b1, ASSERT_COUNT + 3);
    hold(1'b0, DEASSERT_COUNT - 2);
    reset_lane(0.4 * PERIOD);
    settle_low();
    shift_phase();
    reset_lane(0.05 * PERIOD);
    hold(1'b0, 2 * DEASSERT_COUNT);

    // random levels around the counts, with now and then en or reset
    repeat (RANDOM_SEGMENTS) begin
      int kind;
      int count;
      int offset;
      real length;
      kind = $unsigned($random(seed)) % 8;
      offset = int'($unsigned($random(seed)) % 5) - 2;
      count = los_raw ? DEASSERT_COUNT : ASSERT_COUNT;
      case (kind)
        0, 1: length = uniform(0.2, 3.0 * PERIOD);
        2, 3: length = (count + offset) * PERIOD + uniform(-0.5, 0.5) * PERIOD;
        4: length = uniform(0.0, 2.0 * DEASSERT_COUNT * PERIOD);
        5: length = uniform(0.0, 2.0 * ASSERT_COUNT * PERIOD);
        6: length = 0.0;
        default: length = uniform(0.0, count * PERIOD);
      endcase
      if (kind == 6) begin
        if ($unsigned($random(seed)) % 2) disable_lane(uniform(0.2, 40.0 * PERIOD));
        else reset_lane(uniform(0.2, 10.0 * PERIOD));
      end else begin
        drive(~los_raw, length);
      end
    end

    settle_low();

    // the stimulus must have moved los both ways several times
    if (model_rises < 10 || model_falls < 10) begin
      failures++;
      $display("failure: the model's los rose %0d and fell %0d times, fewer than 10 each",
               model_rises, model_falls);
    end
    $display("counts %0d and %0d: %0d clocks, %0d comparisons, model los rose %0d and fell %0d times",
             ASSERT_COUNT, DEASSERT_COUNT, edge_index, checks, model_rises, model_falls);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
