`timescale 1ps / 1ps

module decoder_tb;
  localparam int Period = 5000;
  localparam int Settle = 100;
  localparam int Seed = 1;
  localparam logic [7:0] MidScale = 8'd128;
  localparam real Lsb = 7.8125e-6;
  // the model's cells move 50 ps after their latch and settle with 40 ps
  localparam int Converted = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [ 7:0] code = 8'd0;
  logic [19:0] cells;
  real         ioutp, ioutn, voutp, voutn;

  int          failures = 0;
  int          unknown_outputs = 0;
  int          checks = 0;
  int          current_checks = 0;
  logic [ 7:0] registered = MidScale;
  logic [ 7:0] converting = MidScale;
  logic [ 7:0] order[256];
  bit          seen[256];

  huesteer_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .ioutp(ioutp),
      .ioutn(ioutn),
      .voutp(voutp),
      .voutn(voutn)
  );

  assign cells = dut.lines;

  // reference model
  function automatic logic [19:0] expected_lines(input logic [7:0] value);
    logic [19:0] lines;
    for (int m = 1; m <= 15; m++) lines[m-1] = (value[7:4] >= m);
    for (int i = 1; i <= 3; i++) lines[14+i] = (value[3:2] >= i);
    lines[18] = value[1];
    lines[19] = value[0];
    return lines;
  endfunction

  task automatic check_code(input logic [7:0] value);
    logic [19:0] expected;
    expected = expected_lines(value);
    checks++;
    if (cells !== expected) begin
      failures++;
      $display("mismatch: code %0d cells %b expected %b at %0t ps", value, cells, expected, $time);
    end
  endtask

  // output currents of the model for the code its latches hold; a NaN is an unknown output
  task automatic check_current(input logic [7:0] value, input string label);
    real difference, total;
    current_checks++;
    if (ioutp != ioutp || ioutn != ioutn) begin
      unknown_outputs++;
      $display("%s: output current unknown at %0t ps", label, $time);
      return;
    end
    difference = (ioutp - ioutn) / Lsb - (2.0 * value - 255.0);
    total = (ioutp + ioutn) / Lsb - 255.0;
    if (difference * difference > 1e-6 || total * total > 1e-6) begin
      failures++;
      $display("%s: code %0d gives %.4f LSB differential, %.4f LSB in all at %0t ps", label, value,
               (ioutp - ioutn) / Lsb, (ioutp + ioutn) / Lsb, $time);
    end
  endtask

  // unknown lines are counted apart from known wrong ones
  task automatic check_reset(input string label);
    logic [19:0] expected;
    int unknown;
    int wrong;
    expected = expected_lines(MidScale);
    unknown = 0;
    wrong = 0;
    for (int k = 0; k < 20; k++)
      if ($isunknown(cells[k])) unknown++;
      else if (cells[k] !== expected[k]) wrong++;
    checks++;
    unknown_outputs += unknown;
    if (wrong > 0) failures++;
    if (unknown > 0 || wrong > 0)
      $display("reset %s: cells %b expected %b at %0t ps", label, cells, expected, $time);
  endtask

  // one period from a falling edge, code launched at that edge
  task automatic cycle(input logic [7:0] value);
    code = value;
    #(Period / 2);
    check_current(converting, "converted");
    clk = 1'b1;
    registered = rst_n ? value : MidScale;
    #(Settle);
  endtask

  task automatic finish_cycle();
    #(Period / 2 - Settle) clk = 1'b0;
    converting = registered;
  endtask

  initial begin
    int j;
    int seed;
    logic [7:0] swap;

    dut.analog.ideal_parameters(Lsb);

    // fixed-seed order of all codes
    seed = Seed;
    for (int k = 0; k < 256; k++) order[k] = k[7:0];
    for (int k = 255; k > 0; k--) begin
      j = $unsigned($random(seed)) % (k + 1);
      swap = order[k];
      order[k] = order[j];
      order[j] = swap;
    end

    // reset with the clock stopped
    #(Period);
    rst_n = 1'b0;
    #(Settle) check_reset("asserted, clock stopped");
    converting = MidScale;
    #(Converted) check_current(MidScale, "reset, clock stopped");

    // reset holds against a running clock
    #(Period);
    cycle(8'd255);
    check_reset("held, clock running");
    finish_cycle();
    cycle(8'd0);
    check_reset("held, clock running");
    finish_cycle();

    // release between edges
    #(Period / 4) rst_n = 1'b1;
    #(Settle) check_reset("released, before the first edge");
    #(Period / 4);

    for (int k = 0; k < 256; k++) begin
      cycle(order[k]);
      check_code(order[k]);
      seen[order[k]] = 1'b1;

      // asynchronous reset in the high phase
      if (k == 127) begin
        #(Period / 8) rst_n = 1'b0;
        #(Settle) check_reset("asserted, clock running");
        #(Period / 2 - 2 * Settle - Period / 8) clk = 1'b0;
        converting = MidScale;
        cycle(order[k]);
        check_reset("held, clock running");
        finish_cycle();
        #(Period / 4) rst_n = 1'b1;
        #(Settle) check_reset("released, clock running");
        #(Period / 4 - Settle) clk = 1'b1;
        registered = order[k];
        #(Settle) check_code(order[k]);
      end
      finish_cycle();
    end

    // reset with the clock stopped after a full code
    cycle(8'd255);
    check_code(8'd255);
    finish_cycle();
    #(Period);
    rst_n = 1'b0;
    #(Settle) check_reset("asserted, clock stopped");
    converting = MidScale;
    #(Converted) check_current(MidScale, "reset after a full code, clock stopped");
    #(Period);
    check_reset("held, clock stopped");
    rst_n = 1'b1;
    #(Settle) check_reset("released, clock stopped");

    for (int k = 0; k < 256; k++)
      if (!seen[k]) begin
        failures++;
        $display("code %0d never applied", k);
      end

    $display("checks = %0d", checks);
    $display("current_checks = %0d", current_checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("decoder_tb done");
    $finish;
  end
endmodule
