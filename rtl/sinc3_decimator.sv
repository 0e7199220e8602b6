module sinc3_decimator (
  input  logic clk, en, up, dn,
  output logic signed [25:0] data,
  output logic valid
);

  localparam int WIDTH = 26;
  localparam int SYNC_CLOCKS = 2;
  localparam int DISCARD = 16;

  // the phase counter starts on the clock after the synchroniser, so a tick lands on clock 16 + 256 m
  localparam logic [7:0] TICK_PHASE = DISCARD - SYNC_CLOCKS - 1;

  logic enable_meta, running;
  logic [7:0] phase;
  logic [1:0] ticks;
  logic tick, word;
  logic signed [1:0] sample;
  logic signed [WIDTH-1:0] integrator1, integrator2, integrator3, integrator3_next;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  // enable synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      enable_meta <= 1'b0;
      running <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      running <= enable_meta;
    end

  // decimation phase
  always_comb begin
    tick = running && phase == TICK_PHASE;
    word = tick && ticks == 2'd3;
  end

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      phase <= '0;
      ticks <= '0;
    end else if (running) begin
      phase <= phase + 8'd1;
      if (tick && ticks != 2'd3)
        ticks <= ticks + 2'd1;
    end

  // input sample
  // samples of clocks 1 to 16 are not gated, because the first word's window starts at clock 17 and the
  // combs cancel whatever the integrators held before the tick at clock 16
  always_comb
    if (up == dn)
      sample = 2'sd0;
    else if (up)
      sample = 2'sd1;
    else
      sample = -2'sd1;

  // integrators
  // the combs take the third integrator's sum before it is registered, so a word leaves two clocks after
  // its last sample
  always_comb
    integrator3_next = integrator3 + integrator2;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + sample;
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3_next;
    end

  // combs
  always_comb begin
    comb1 = integrator3_next - delay1;
    comb2 = comb1 - delay2;
    comb3 = comb2 - delay3;
  end

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (tick) begin
      delay1 <= integrator3_next;
      delay2 <= comb1;
      delay3 <= comb2;
    end

  // output word
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      data <= '0;
      valid <= 1'b0;
    end else begin
      valid <= word;
      if (word)
        data <= comb3;
    end

endmodule
