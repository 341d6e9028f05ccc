`timescale 1ps / 1ps

// Every line leaves its register through exactly two decoder_stage instances, and
// the stage keeps its hierarchy, so the binary and ISB lines wired as identities
// (x & x | x & x) cannot be folded into wires and settle with the matrix lines.
(* keep_hierarchy *)
module decoder_stage (
    input  logic a,
    input  logic b,
    input  logic c,
    input  logic d,
    output logic y
);
  assign y = (a & b) | (c & d);
endmodule

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [ 7:0] code,
    output logic [19:0] cells
);
  logic [7:0] sampled;
  logic [3:1] row;
  logic [3:1] column;
  logic [3:1] isb;
  logic [1:0] binary;

  // input registers, reset to mid-scale
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sampled <= 8'd128;
    else sampled <= code;

  // first stage thermometers
  decoder_stage row_1 (.a(sampled[7]), .b(sampled[7]), .c(sampled[6]), .d(sampled[6]), .y(row[1]));
  decoder_stage row_2 (.a(sampled[7]), .b(sampled[7]), .c(sampled[7]), .d(sampled[7]), .y(row[2]));
  decoder_stage row_3 (.a(sampled[7]), .b(sampled[6]), .c(sampled[7]), .d(sampled[6]), .y(row[3]));

  decoder_stage column_1 (.a(sampled[5]), .b(sampled[5]), .c(sampled[4]), .d(sampled[4]), .y(column[1]));
  decoder_stage column_2 (.a(sampled[5]), .b(sampled[5]), .c(sampled[5]), .d(sampled[5]), .y(column[2]));
  decoder_stage column_3 (.a(sampled[5]), .b(sampled[4]), .c(sampled[5]), .d(sampled[4]), .y(column[3]));

  decoder_stage isb_1 (.a(sampled[3]), .b(sampled[3]), .c(sampled[2]), .d(sampled[2]), .y(isb[1]));
  decoder_stage isb_2 (.a(sampled[3]), .b(sampled[3]), .c(sampled[3]), .d(sampled[3]), .y(isb[2]));
  decoder_stage isb_3 (.a(sampled[3]), .b(sampled[2]), .c(sampled[3]), .d(sampled[2]), .y(isb[3]));

  decoder_stage binary_1 (.a(sampled[1]), .b(sampled[1]), .c(sampled[1]), .d(sampled[1]), .y(binary[1]));
  decoder_stage binary_0 (.a(sampled[0]), .b(sampled[0]), .c(sampled[0]), .d(sampled[0]), .y(binary[0]));

  // msb matrix, cell m is on when row is above it or active with its column set
  for (genvar m = 1; m <= 15; m++) begin : msb
    localparam int r = (m - 1) / 4;
    localparam int c = (m - 1) % 4;

    if (c == 3) begin : last_column
      decoder_stage line (.a(row[r+1]), .b(row[r+1]), .c(row[r+1]), .d(row[r+1]), .y(cells[m-1]));
    end else if (r == 0) begin : first_row
      decoder_stage line (.a(row[1]), .b(row[1]), .c(column[c+1]), .d(column[c+1]), .y(cells[m-1]));
    end else if (r == 3) begin : last_row
      decoder_stage line (.a(row[3]), .b(column[c+1]), .c(row[3]), .d(column[c+1]), .y(cells[m-1]));
    end else begin : middle_row
      decoder_stage line (.a(row[r+1]), .b(row[r+1]), .c(row[r]), .d(column[c+1]), .y(cells[m-1]));
    end
  end

  // isb lines
  for (genvar i = 1; i <= 3; i++) begin : isb_line
    decoder_stage line (.a(isb[i]), .b(isb[i]), .c(isb[i]), .d(isb[i]), .y(cells[14+i]));
  end

  // binary lines
  decoder_stage binary_2lsb (.a(binary[1]), .b(binary[1]), .c(binary[1]), .d(binary[1]), .y(cells[18]));
  decoder_stage binary_1lsb (.a(binary[0]), .b(binary[0]), .c(binary[0]), .d(binary[0]), .y(cells[19]));
endmodule
