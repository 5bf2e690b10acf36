// One word of the stub memory reads one bit wrong at a 5 ns clock: the records of novarail_bist
// must name that word and column, never the word read after it.
`timescale 1ps/1ps

module wrong_word_tb;
  localparam int PERIOD = 5000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic request = 1'b0;
  logic [2:0] finished;
  int errors [3];

  always #(PERIOD / 2) clk = ~clk;

  // DOUT lands 4.4 ns after the edge, the slowest clock to DOUT measured at ss and 70 C, so each
  // read's data is still changing late in the cycle that follows its access.
  directed_case #(
    .NAME("word 0"), .WRONG_ROW(0), .WRONG_COLUMN(9), .ACCESS_TIME(4400),
    .EXPECT_RECORDS({16'h0001, 16'h0200, 16'h0001, 16'h0200, 32'h0}),
    .EXPECT_REPAIR({16'h0000, 16'h0000, 16'h0000, 16'h0001}),
    .EXPECT_TUNE(64'h0),
    .EXPECT_RETEST({16'h0001, 16'h0200, 16'h0001, 16'h0200}),
    .EXPECT_MIXED(1), .EXPECT_PASS(1'b0)
  ) word_0 (.clk, .rst_n, .request, .finished(finished[0]), .errors(errors[0]));

  directed_case #(
    .NAME("word 7"), .WRONG_ROW(7), .WRONG_COLUMN(0), .ACCESS_TIME(4400),
    .EXPECT_RECORDS({16'h0080, 16'h0001, 16'h0080, 16'h0001, 32'h0}),
    .EXPECT_REPAIR({16'h0000, 16'h0000, 16'h0000, 16'h0080}),
    .EXPECT_TUNE(64'h0),
    .EXPECT_RETEST({16'h0080, 16'h0001, 16'h0080, 16'h0001}),
    .EXPECT_MIXED(1), .EXPECT_PASS(1'b0)
  ) word_7 (.clk, .rst_n, .request, .finished(finished[1]), .errors(errors[1]));

  // the word read last in each run
  directed_case #(
    .NAME("word 15"), .WRONG_ROW(15), .WRONG_COLUMN(15), .ACCESS_TIME(4400),
    .EXPECT_RECORDS({16'h8000, 16'h8000, 16'h8000, 16'h8000, 32'h0}),
    .EXPECT_REPAIR({16'h0000, 16'h0000, 16'h0000, 16'h8000}),
    .EXPECT_TUNE(64'h0),
    .EXPECT_RETEST({16'h8000, 16'h8000, 16'h8000, 16'h8000}),
    .EXPECT_MIXED(1), .EXPECT_PASS(1'b0)
  ) word_15 (.clk, .rst_n, .request, .finished(finished[2]), .errors(errors[2]));

  int total;
  int cycles;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    request = 1'b1;
    @(negedge clk);
    request = 1'b0;
    for (cycles = 0; cycles < 1000 && finished !== 3'b111; cycles++) @(negedge clk);
    if (finished !== 3'b111) begin
      $display("wrong word: the runs did not finish within 1000 cycles");
      $fatal(1);
    end
    total = 0;
    foreach (errors[i]) total += errors[i];
    $display("wrong word: %0d errors", total);
    $finish;
  end
endmodule
