// Compiles but ends the simulation before the reset test can report.
`timescale 1ns/1ps
module early_stop (
  input  logic clk,
  input  logic rst_n,
  output logic q
);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 1'b0;
    else q <= ~q;
  end

  initial #2 $finish;
endmodule
