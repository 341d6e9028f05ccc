`timescale 1ps / 1fs

// The DAC as the user sees it: the decoder's own RTL into the real-number core.
module huesteer_model #(
    parameter real StepPs = 10.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    output real        ioutp,
    output real        ioutn,
    output real        voutp,
    output real        voutn
);
  logic [19:0] lines;

  decoder decoder_unit (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .cells(lines)
  );

  huesteer_analog #(
      .StepPs(StepPs)
  ) analog (
      .clk  (clk),
      .lines(lines),
      .ioutp(ioutp),
      .ioutn(ioutn),
      .voutp(voutp),
      .voutn(voutn)
  );
endmodule
