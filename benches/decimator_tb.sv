`timescale 1ns/1fs

module decimator_tb;

  localparam real TCLK_NS = 195.3125;
  localparam integer SEED = 1;
  localparam real AMPLITUDE = 0.45;
  localparam real FREQUENCY_HZ = 3.3e3;
  localparam real PI = 3.14159265358979;

  localparam integer WORD_CLOCKS = 256;
  localparam integer FIRST_WORD = 16 + 3 * WORD_CLOCKS;
  localparam integer LATENCY = 2;
  localparam integer DISCARD = 16;
  localparam integer TAPS = 3 * WORD_CLOCKS - 2;
  localparam integer MAX_CLOCKS = 8192;
  localparam integer PLANNED_WORDS = 27;
  localparam longint FULL_WORD = 64'sd1 << 24;

  localparam integer FROM_MODEL = 0;
  localparam integer FROM_UP = 1;
  localparam integer FROM_DN = 2;
  localparam integer FROM_BOTH = 3;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en;
  real u = 0.0;
  integer source = FROM_MODEL;
  string run_name = "power-up";

  logic model_up, model_dn;
  real x1, x2;
  logic up, dn;
  logic signed [25:0] data;
  logic valid;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer words_checked = 0;
  logic watching = 1'b0;
  integer clock_number = 0;
  integer samples [0:MAX_CLOCKS-1];
  longint taps [0:TAPS-1];
  logic signed [25:0] held = '0;

  waltz_model #(.SEED(SEED)) model (
    .clk(clk), .en(en), .u(u),
    .replay(1'b0), .up_in(1'b0), .dn_in(1'b0),
    .load(1'b0), .x1_load(0.0), .x2_load(0.0),
    .up(model_up), .dn(model_dn), .x1(x1), .x2(x2)
  );

  assign up = source == FROM_MODEL ? model_up : source == FROM_UP || source == FROM_BOTH;
  assign dn = source == FROM_MODEL ? model_dn : source == FROM_DN || source == FROM_BOTH;

  sinc3_decimator dut (.clk(clk), .en(en), .up(up), .dn(dn), .data(data), .valid(valid));

  // clock and sine
  always begin
    #(TCLK_NS / 2.0);
    if (clock_on)
      clk = ~clk;
  end

  always @(clk)
    u = AMPLITUDE * $sin(2.0 * PI * FREQUENCY_HZ * $realtime * 1.0e-9);

  // reference filter
  task automatic build_taps;
    longint box [0:WORD_CLOCKS-1];
    longint pair [0:2*WORD_CLOCKS-2];
    longint total;
    for (int i = 0; i < WORD_CLOCKS; i++)
      box[i] = 1;
    for (int i = 0; i < 2 * WORD_CLOCKS - 1; i++) begin
      pair[i] = 0;
      for (int j = 0; j < WORD_CLOCKS; j++)
        if (i - j >= 0 && i - j < WORD_CLOCKS)
          pair[i] += box[j] * box[i-j];
    end
    total = 0;
    for (int i = 0; i < TAPS; i++) begin
      taps[i] = 0;
      for (int j = 0; j < WORD_CLOCKS; j++)
        if (i - j >= 0 && i - j < 2 * WORD_CLOCKS - 1)
          taps[i] += box[j] * pair[i-j];
      total += taps[i];
    end
    if (total != FULL_WORD) begin
      failures++;
      $display("reference taps sum to %0d, not %0d", total, FULL_WORD);
    end
  endtask

  function automatic longint expected_word(input integer last);
    longint sum = 0;
    for (int j = 0; j < TAPS; j++)
      if (last - j > DISCARD)
        sum += taps[j] * samples[last-j];
    return sum;
  endfunction

  // samples as the decimator takes them
  always @(posedge clk)
    if (en === 1'b1) begin
      clock_number++;
      if (clock_number < MAX_CLOCKS) begin
        if ($isunknown(up) || $isunknown(dn)) begin
          failures++;
          samples[clock_number] = 0;
          $display("%s, clock %0d: unknown decision at the decimator input", run_name, clock_number);
        end else
          samples[clock_number] = int'(up && !dn) - int'(dn && !up);
      end
    end

  // unknown outputs at both clock edges
  // each signal is tested on its own, because Icarus 13 reports a concatenation as unknown once any wide
  // signal has been displayed
  always @(clk)
    if (watching && ($isunknown(data) || $isunknown(valid)))
      unknown_outputs++;

  // words, checked half a clock after each edge
  always @(negedge clk)
    if (watching) begin
      if (en !== 1'b1) begin
        if (data !== '0 || valid !== 1'b0) begin
          failures++;
          $display("%s, EN low: data %0d, valid %b, expected 0 and 0", run_name, data, valid);
        end
      end else if (clock_number >= FIRST_WORD && (clock_number - FIRST_WORD) % WORD_CLOCKS == 0)
        check_word();
      else begin
        if (valid !== 1'b0) begin
          failures++;
          $display("%s, clock %0d: valid %b between words", run_name, clock_number, valid);
        end
        if (data !== held) begin
          failures++;
          $display("%s, clock %0d: expected data held at %0d, got %0d", run_name, clock_number, held, data);
        end
      end
    end

  task automatic check_word;
    longint expected;
    expected = expected_word(clock_number - LATENCY);
    words_checked++;
    if (source == FROM_UP && expected != FULL_WORD || source == FROM_DN && expected != -FULL_WORD
        || source == FROM_BOTH && expected != 0) begin
      failures++;
      $display("%s, clock %0d: reference gives %0d for a constant input", run_name, clock_number, expected);
    end
    if (valid !== 1'b1) begin
      failures++;
      $display("%s, clock %0d: expected %0d, got no word (valid %b)", run_name, clock_number, expected, valid);
    end else if (data !== 26'(expected)) begin
      failures++;
      $display("%s, clock %0d: expected %0d, got %0d", run_name, clock_number, expected, data);
    end
    held = data;
  endtask

  // sequencing, with every EN change an eighth of a clock after a falling edge
  task automatic run_to(input integer last);
    while (clock_number < last)
      @(negedge clk);
    #(TCLK_NS / 8.0);
  endtask

  task automatic wait_clocks(input integer count);
    repeat (count)
      @(negedge clk);
    #(TCLK_NS / 8.0);
  endtask

  task automatic start(input string name);
    run_name = name;
    clock_number = 0;
    held = '0;
    en = 1'b1;
  endtask

  task automatic stop;
    en = 1'b0;
    #1;
    if (data !== '0 || valid !== 1'b0) begin
      failures++;
      $display("%s, clock %0d: EN low did not clear the outputs (data %0d, valid %b)", run_name, clock_number,
               data, valid);
    end
  endtask

  initial begin
    build_taps();

    // power-up with every register unknown
    #(TCLK_NS / 8.0);
    watching = 1'b1;
    stop();
    wait_clocks(4);

    // sine from the model
    source = FROM_MODEL;
    start("sine");
    run_to(FIRST_WORD + 15 * WORD_CLOCKS + WORD_CLOCKS / 2);

    // EN low for three clocks in mid-word
    stop();
    wait_clocks(3);
    start("sine after three clocks low");
    run_to(FIRST_WORD + WORD_CLOCKS / 2);

    // EN low for a quarter of a clock, between edges
    stop();
    #(TCLK_NS / 4.0);
    start("sine after a short low pulse");
    run_to(FIRST_WORD + WORD_CLOCKS / 2);

    // EN low with CLK stopped
    clock_on = 1'b0;
    stop();
    #(4.0 * TCLK_NS);
    start("sine after EN low with CLK stopped");
    #(TCLK_NS);
    clock_on = 1'b1;
    run_to(FIRST_WORD + WORD_CLOCKS / 2);

    // full scale
    stop();
    wait_clocks(2);
    source = FROM_UP;
    start("full-scale UP");
    run_to(FIRST_WORD + 2 * WORD_CLOCKS);
    stop();
    wait_clocks(2);
    source = FROM_DN;
    start("full-scale DN");
    run_to(FIRST_WORD + 2 * WORD_CLOCKS);
    stop();
    wait_clocks(2);

    // UP and DN both high read as zero
    source = FROM_BOTH;
    start("UP and DN both high");
    run_to(FIRST_WORD + WORD_CLOCKS);
    stop();
    wait_clocks(2);

    if (words_checked != PLANNED_WORDS) begin
      failures++;
      $display("%0d words checked, %0d planned", words_checked, PLANNED_WORDS);
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
