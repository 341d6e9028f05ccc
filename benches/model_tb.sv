`timescale 1ps / 1fs

// Drives the model with codes at 200 MS/s and writes one line per sample:
// code, pin currents and load voltages at the end of the period in which the
// code was converted, and the load voltages averaged over that period.
//   +parameters=FILE  the model bench's parameter file
//   +record=FILE      output
//   +sweep            every code 0 to 255 in turn
//   +samples=N +bin=K a full-scale sine of K periods in N samples
//   +codes=FILE       the codes of a file, whitespace-separated
module model_tb;
  localparam int Period = 5000;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic [7:0] code = 8'd128;
  real ioutp, ioutn, voutp, voutn;

  string parameters, record, code_path;
  int file, samples, tone, count, value;
  real area_p, area_n;
  int codes[$];

  huesteer_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .ioutp(ioutp),
      .ioutn(ioutn),
      .voutp(voutp),
      .voutn(voutn)
  );

  always #(Period / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters= missing");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "+record= missing");
    if ($test$plusargs("sweep")) begin
      for (int k = 0; k < 256; k++) codes.push_back(k);
    end else if ($value$plusargs("samples=%d", samples) && $value$plusargs("bin=%d", tone)) begin
      for (int n = 0; n < samples; n++)
        codes.push_back($rtoi($floor(127.5 + 127.5 * $sin(2.0 * 3.14159265358979323846 * tone * n / samples) + 0.5)));
    end else if ($value$plusargs("codes=%s", code_path)) begin
      file = $fopen(code_path, "r");
      if (file == 0) $fatal(1, "cannot read %s", code_path);
      while ($fscanf(file, "%d", value) == 1) begin
        if (value < 0 || value > 255) $fatal(1, "code %0d out of range in %s", value, code_path);
        codes.push_back(value);
      end
      if (!$feof(file)) $fatal(1, "%s holds more than codes", code_path);
      $fclose(file);
      if (codes.size() == 0) $fatal(1, "%s holds no code", code_path);
    end else $fatal(1, "give +sweep, +samples= and +bin=, or +codes=");

    dut.analog.load_parameters(parameters);
    if ($test$plusargs("dc")) dut.analog.set_dc(1);
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "cannot write %s", record);

    #(Period / 10) rst_n = 1'b0;

    // codes launch at falling edges, are taken at the next rising edge and
    // steer the cells at the falling edge after it
    @(negedge clk) rst_n = 1'b1;
    count = 0;
    for (int n = 0; n <= codes.size(); n++) begin
      if (n < codes.size()) code = codes[n];
      #(Period - 1);
      dut.analog.catch_up($realtime);
      if (n >= 1) begin
        $fdisplay(file, "%0d %.12e %.12e %.12e %.12e %.12e %.12e", codes[n-1], ioutp, ioutn, voutp, voutn,
                  (dut.analog.area_p - area_p) / (Period * 1e-12), (dut.analog.area_n - area_n) / (Period * 1e-12));
        count++;
      end
      area_p = dut.analog.area_p;
      area_n = dut.analog.area_n;
      @(negedge clk);
    end
    $fclose(file);
    $display("model_tb samples = %0d", count);
    $finish;
  end
endmodule
