// Self-checking testbench of test_logic against a window-level reference model.
`timescale 1ns/1ps

module test_logic_tb;

  localparam real PERIOD = 10.0;
  localparam real DATA_DELAY = 4.0;   // converter output after the sampling edge
  localparam int  EDGES = 1 << 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  logic [3:0]  b = '0;
  logic [15:1] t = '0;
  logic        pass, miss, sout, sout_valid;

  test_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int idle_edges = 0;
  int windows = 0;

  function automatic logic [15:1] thermometer(input int code);
    return (15'h7fff >> (15 - code));
  endfunction

  // REFERENCE MODEL
  // The model sees TEST as the synchroniser does, so that s[e] = TEST at
  // edge e-1, and judges each window as one list of samples when it closes.
  int          edge_count = 0;
  logic        test_at   [EDGES];
  logic [3:0]  code_at   [EDGES];
  logic [15:1] therm_at  [EDGES];

  logic        model_armed = 1'b0;
  int          model_rise = 0;
  int          model_load = -100;
  logic [15:1] model_word = '0;
  logic        expect_pass = 1'b0, expect_miss = 1'b0;
  logic        expect_sout = 1'b0, expect_valid = 1'b0;
  logic        model_idle = 1'b0;
  int          verdicts_pass = 0, verdicts_miss = 0;
  logic [15:1] last_word;

  function automatic logic sync_at(input int e);
    return (e >= 1) ? test_at[e - 1] : 1'b0;
  endfunction

  task automatic judge_window(input int first, input int last);
    logic        failed = 1'b0;
    logic [15:0] seen = '0;
    logic [15:1] word = '0;
    for (int i = first; i <= last; i++) begin
      int step;
      seen[code_at[i]] = 1'b1;
      if (i == first) begin
        word = therm_at[i];
        continue;
      end
      step = int'(code_at[i]) - int'(code_at[i - 1]);
      if (!failed)
        word = therm_at[i];
      if (step < 0 || step > 1)
        failed = 1'b1;
    end
    expect_pass = !failed && (&seen);
    expect_miss = !expect_pass;
    model_word  = word;
    last_word   = word;
    if (expect_pass) verdicts_pass++; else verdicts_miss++;
    windows++;
  endtask

  always @(posedge clk) begin : model
    int  e;
    logic armed_before, valid_before;
    e = edge_count;
    test_at[e]  = rst_n ? test : 1'b0;
    code_at[e]  = b;
    therm_at[e] = t;

    if (!rst_n) begin
      model_armed = 1'b0;
      model_load  = -100;
      expect_pass = 1'b0;
      expect_miss = 1'b0;
      model_word  = '0;
      model_idle  = 1'b0;
    end else begin
      armed_before = model_armed;
      valid_before = (e >= model_load + 1) && (e <= model_load + 15);
      model_idle = !armed_before && !valid_before && !sync_at(e - 1) && !sync_at(e - 2);
      if (!armed_before && !valid_before && sync_at(e - 1) && !sync_at(e - 2)) begin
        model_armed = 1'b1;
        model_rise  = e - 1;
        expect_pass = 1'b0;
        expect_miss = 1'b0;
      end else if (armed_before && !sync_at(e - 2)) begin
        judge_window(model_rise + 2, e - 4);
        model_armed = 1'b0;
        model_load  = e;
      end
    end

    expect_valid = rst_n && (e >= model_load) && (e <= model_load + 14);
    expect_sout  = expect_valid ? model_word[15 - (e - model_load)] : 1'b0;
    edge_count++;
  end

  // CLOCK GATE WATCH
  int gated_edges = 0;
  always @(posedge dut.gated_clk) gated_edges++;

  function automatic logic [199:0] gated_state();
    return {dut.test_seen, dut.armed, dut.in_window, dut.code, dut.therm,
            dut.previous, dut.seen, dut.captured, dut.started, dut.failed,
            dut.pass, dut.miss, dut.shifter, dut.remaining, dut.sout_valid};
  endfunction

  // COMPARE
  logic [199:0] state_before;
  int           gated_before;

  always @(negedge clk) begin
    state_before = gated_state();
    gated_before = gated_edges;
  end

  always @(posedge clk) begin : compare
    #2;
    if ((^{pass, miss, sout, sout_valid}) === 1'bx) begin
      unknown_outputs++;
      failures++;
      $display("%t unknown output: pass=%b miss=%b sout=%b sout_valid=%b",
               $time, pass, miss, sout, sout_valid);
    end else if ({pass, miss, sout, sout_valid} !==
                 {expect_pass, expect_miss, expect_sout, expect_valid}) begin
      failures++;
      if (failures < 20)
        $display("%t edge %0d mismatch: got pass=%b miss=%b sout=%b valid=%b, expected %b %b %b %b",
                 $time, edge_count - 1, pass, miss, sout, sout_valid,
                 expect_pass, expect_miss, expect_sout, expect_valid);
    end
    if (rst_n && model_idle) begin
      idle_edges++;
      if (gated_edges != gated_before || gated_state() !== state_before) begin
        failures++;
        if (failures < 20)
          $display("%t edge %0d: gated logic moved with TEST low", $time, edge_count - 1);
      end
    end
  end

  // STIMULUS
  // One call is one clock cycle. Data follow the sampling edge by
  // DATA_DELAY, and TEST moves at the given phase (ns after the edge).
  task automatic cycle(input int code, input logic [15:1] therm,
                       input logic test_value, input real phase = 5.5);
    @(posedge clk);
    if (phase < DATA_DELAY) begin
      #(phase) test = test_value;
      #(DATA_DELAY - phase);
      b = code[3:0];
      t = therm;
    end else begin
      #(DATA_DELAY);
      b = code[3:0];
      t = therm;
      #(phase - DATA_DELAY) test = test_value;
    end
  endtask

  task automatic hold(input int code, input int cycles, input logic test_value,
                      input real phase = 5.5);
    repeat (cycles) cycle(code, thermometer(code), test_value, phase);
  endtask

  // Normal-mode traffic with TEST low: the converter keeps running.
  task automatic idle(input int cycles);
    repeat (cycles) begin
      int code;
      code = $urandom_range(15);
      cycle(code, thermometer(code), 1'b0);
    end
  endtask

  // A ramp that follows the tester rules, with one code per entry.
  task automatic ramp(input int codes [], input logic [15:1] therms [],
                      input real rise_phase = 5.5, input real fall_phase = 5.5,
                      input int park = 0, input int bottom = 0, input int top = 15);
    cycle(park, thermometer(park), 1'b1, rise_phase);
    hold(bottom, 8, 1'b1);
    foreach (codes[i]) cycle(codes[i], therms[i], 1'b1);
    hold(top, 7, 1'b1);
    cycle(top, thermometer(top), 1'b0, fall_phase);
    hold(top, 2, 1'b0);
    idle(24);
  endtask

  task automatic clean_codes(output int codes [], output logic [15:1] therms [],
                             input int first = 1, input int last = 15);
    codes  = new[(last - first + 1) * 4];
    therms = new[codes.size()];
    foreach (codes[i]) begin
      codes[i]  = first + i / 4;
      therms[i] = thermometer(codes[i]);
    end
  endtask

  task automatic expect_result(input string name, input logic want_pass,
                               input logic [15:1] want_word);
    if (expect_pass !== want_pass || last_word !== want_word) begin
      failures++;
      $display("%s: model gave pass=%b word=%b, the case wants pass=%b word=%b",
               name, expect_pass, last_word, want_pass, want_word);
    end else
      $display("%s: %s, word %b", name, want_pass ? "PASS" : "MISS", want_word);
  endtask

  int          codes [];
  logic [15:1] therms [];
  real         phases [4] = '{0.5, 3.0, 5.5, 8.0};

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    idle(10);

    // CLEAN RAMP
    clean_codes(codes, therms);
    ramp(codes, therms);
    expect_result("clean ramp", 1'b1, 15'h7fff);

    // PLANTED FALL, captured word differs from the code
    clean_codes(codes, therms);
    codes[30]  = codes[29] - 1;
    therms[30] = 15'b000_0000_0101_1111;
    ramp(codes, therms);
    expect_result("planted fall", 1'b0, 15'b000_0000_0101_1111);

    // SKIP
    clean_codes(codes, therms);
    codes[20]  = codes[19] + 2;
    therms[20] = thermometer(codes[20]);
    ramp(codes, therms);
    expect_result("skip", 1'b0, thermometer(codes[20]));

    // MISSING CODE AT EACH END
    clean_codes(codes, therms, 1, 14);
    ramp(codes, therms, 5.5, 5.5, 0, 0, 14);
    expect_result("missing code 15", 1'b0, thermometer(14));

    clean_codes(codes, therms, 2, 15);
    ramp(codes, therms, 5.5, 5.5, 0, 1, 15);
    expect_result("missing code 0", 1'b0, 15'h7fff);

    // TEST EDGES AT FOUR CLOCK PHASES
    foreach (phases[i]) begin
      clean_codes(codes, therms);
      ramp(codes, therms, phases[i], phases[3 - i]);
      expect_result($sformatf("edges at %.1f and %.1f ns", phases[i], phases[3 - i]),
                    1'b1, 15'h7fff);
    end

    // TEST RISING WHILE THE CODE IS 9
    clean_codes(codes, therms);
    hold(9, 6, 1'b0);
    ramp(codes, therms, 5.5, 5.5, 9);
    expect_result("rise at code 9", 1'b1, 15'h7fff);

    // TWO RAMPS WITHOUT RST_N
    clean_codes(codes, therms);
    ramp(codes, therms);
    ramp(codes, therms);
    expect_result("second ramp", 1'b1, 15'h7fff);

    // TEST RISE DURING SHIFT-OUT
    clean_codes(codes, therms);
    codes[10]  = 0;
    therms[10] = 15'b000_0000_0000_0011;
    cycle(0, thermometer(0), 1'b1);
    hold(0, 8, 1'b1);
    foreach (codes[i]) cycle(codes[i], therms[i], 1'b1);
    hold(15, 7, 1'b1);
    cycle(15, thermometer(15), 1'b0);
    hold(15, 6, 1'b0);
    wait (sout_valid);
    repeat (7) @(posedge clk);
    clean_codes(codes, therms);
    cycle(0, thermometer(0), 1'b1, 3.0);
    if (!sout_valid) begin
      failures++;
      $display("rise during shift-out: TEST rose outside the shift-out");
    end
    hold(0, 8, 1'b1);
    foreach (codes[i]) cycle(codes[i], therms[i], 1'b1);
    hold(15, 8, 1'b1);
    if (!miss || pass) begin
      failures++;
      $display("rise during shift-out: the verdict did not hold");
    end
    cycle(15, thermometer(15), 1'b0);
    hold(15, 2, 1'b0);
    idle(24);
    expect_result("rise during shift-out, then a clean ramp", 1'b0, 15'b000_0000_0000_0011);
    clean_codes(codes, therms);
    ramp(codes, therms);
    expect_result("ramp after the dropped rise", 1'b1, 15'h7fff);

    // RESET IN THE MIDDLE OF A WINDOW
    clean_codes(codes, therms);
    cycle(0, thermometer(0), 1'b1);
    hold(0, 8, 1'b1);
    for (int i = 0; i < 20; i++) cycle(codes[i], therms[i], 1'b1);
    #3 rst_n = 1'b0;
    hold(0, 3, 1'b0);
    #7 rst_n = 1'b1;
    idle(10);
    ramp(codes, therms);
    expect_result("ramp after reset", 1'b1, 15'h7fff);

    // RANDOM TRAFFIC
    for (int run = 0; run < 40; run++) begin
      int length;
      length = $urandom_range(5, 90);
      cycle($urandom_range(15), thermometer($urandom_range(15)), 1'b1, $urandom_range(9) + 0.5);
      for (int i = 0; i < length; i++) begin
        int code;
        code = ($urandom_range(3) == 0) ? $urandom_range(15) : i * 16 / length;
        cycle(code, 15'($urandom), 1'b1);
      end
      cycle($urandom_range(15), 15'($urandom), 1'b0, $urandom_range(9) + 0.5);
      idle($urandom_range(1, 30));
    end

    // SUMMARY
    idle(30);
    if (windows < 20 || verdicts_pass < 8 || verdicts_miss < 8 || idle_edges < 200) begin
      failures++;
      $display("coverage short: %0d windows, %0d PASS, %0d MISS, %0d idle edges",
               windows, verdicts_pass, verdicts_miss, idle_edges);
    end
    $display("windows = %0d", windows);
    $display("idle_edges = %0d", idle_edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
