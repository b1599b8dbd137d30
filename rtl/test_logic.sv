// Production test of one ramp: code order, missing codes and the captured thermometer word.
module test_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic [3:0]  b,
  input  logic [15:1] t,
  output logic        pass,
  output logic        miss,
  output logic        sout,
  output logic        sout_valid
);

  // SYNCHRONISER, UNGATED
  logic test_meta, test_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end

  // CLOCK GATE
  // The gate stays open one cycle after test_sync falls so that test_seen
  // follows it low, otherwise the next rise would go unseen.
  logic gated_clk;
  logic test_seen;        // test_sync one gated cycle later
  logic armed;            // window open or closing
  logic enable;

  assign enable = test_sync | test_seen | armed | sout_valid;

  clock_gate gate (.clk(clk), .enable(enable), .gated_clk(gated_clk));

  // WINDOW CONTROL
  logic rise, close, take;
  logic [3:1] in_window;  // sample follows the window opening, per stage

  // The check sees a sample three edges after the pins, so ending it on
  // test_seen leaves out the last two samples before test_sync fell.
  assign rise  = test_sync & ~test_seen & ~armed & ~sout_valid;
  assign close = armed & ~test_seen;
  assign take  = armed & test_seen & in_window[3];

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      test_seen <= 1'b0;
      armed     <= 1'b0;
      in_window <= '0;
    end else begin
      test_seen <= test_sync;
      if (rise)
        armed <= 1'b1;
      else if (close)
        armed <= 1'b0;
      in_window <= {in_window[2:1], armed & ~close};
    end

  // SAMPLE PIPELINE
  logic [3:1][3:0]  code;
  logic [3:1][15:1] therm;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      therm <= '0;
    end else begin
      code  <= {code[2:1], b};
      therm <= {therm[2:1], t};
    end

  // CHECK
  logic [3:0]  previous;
  logic [15:0] seen;
  logic [15:1] captured;
  logic        started, failed;
  logic        fall, skip;

  assign fall = code[3] < previous;
  assign skip = {1'b0, code[3]} > {1'b0, previous} + 5'd1;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      seen     <= '0;
      captured <= '0;
      started  <= 1'b0;
      failed   <= 1'b0;
    end else if (rise) begin
      seen     <= '0;
      captured <= '0;
      started  <= 1'b0;
      failed   <= 1'b0;
    end else if (take) begin
      previous <= code[3];
      seen     <= seen | (16'd1 << code[3]);
      started  <= 1'b1;
      if (!started || !failed)
        captured <= therm[3];
      if (started && (fall || skip))
        failed <= 1'b1;
    end

  // VERDICT
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      pass <= 1'b0;
      miss <= 1'b0;
    end else if (rise) begin
      pass <= 1'b0;
      miss <= 1'b0;
    end else if (close) begin
      pass <= ~failed & (&seen);
      miss <= failed | ~(&seen);
    end

  // SHIFT-OUT
  logic [15:1] shifter;
  logic [3:0]  remaining;

  assign sout = shifter[15];

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      shifter    <= '0;
      remaining  <= '0;
      sout_valid <= 1'b0;
    end else if (close) begin
      shifter    <= captured;
      remaining  <= 4'd15;
      sout_valid <= 1'b1;
    end else if (sout_valid) begin
      shifter    <= {shifter[14:1], 1'b0};
      remaining  <= remaining - 4'd1;
      sout_valid <= remaining != 4'd1;
    end

endmodule
