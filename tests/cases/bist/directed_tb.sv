// Directed check of novarail_bist on the memory stub: six cases run side by side.
`timescale 1ps/1ps

module directed_case #(
  parameter string      NAME = "clean",
  parameter int         ZERO_ROW = -1,
  parameter int         ZERO_COLUMN = 0,
  parameter logic [3:0] ZERO_REPAIR = 4'b1000,
  parameter int         ONE_ROW = -1,
  parameter int         ONE_COLUMN = 0,
  parameter logic [3:0] ONE_REPAIR = 4'b0100,
  parameter int         FLIP_ROW = -1,
  parameter int         FLIP_COLUMN = 0,
  parameter int         WRONG_ROW = -1,
  parameter int         WRONG_COLUMN = 0,
  parameter int         ACCESS_TIME = 1000,
  parameter logic [1:0] ZERO_COLUMN_HALF = 2'b00,
  parameter logic [1:0] ZERO_ROW_HALF = 2'b10,
  parameter logic [1:0] ONE_COLUMN_HALF = 2'b00,
  parameter logic [1:0] ONE_ROW_HALF = 2'b01,
  parameter logic [16*6-1:0] EXPECT_RECORDS = '0,
  parameter logic [16*4-1:0] EXPECT_TUNE = '0,
  parameter logic [16*4-1:0] EXPECT_REPAIR = EXPECT_TUNE,
  parameter logic [16*4-1:0] EXPECT_RETEST = '0,
  parameter int         EXPECT_MIXED = 0,
  parameter logic       EXPECT_PASS = 1'b1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic request,
  output logic finished,
  output int   errors
);
  logic        busy, done, pass, mem_cs, mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din, mem_dout;
  logic [15:0] tune_vddl, tune_vddr, tune_gndl, tune_gndr;
  logic [15:0] zero_rows, zero_columns, one_rows, one_columns;
  logic [15:0] retest_zero_rows, retest_zero_columns, retest_one_rows, retest_one_columns;
  logic [4:0]  mixed_rows;

  novarail_bist #(
    .ZERO_COLUMN_HALF(ZERO_COLUMN_HALF), .ZERO_ROW_HALF(ZERO_ROW_HALF),
    .ONE_COLUMN_HALF(ONE_COLUMN_HALF), .ONE_ROW_HALF(ONE_ROW_HALF)
  ) bist (.*);

  memory_stub #(
    .ZERO_ROW(ZERO_ROW), .ZERO_COLUMN(ZERO_COLUMN), .ZERO_REPAIR(ZERO_REPAIR),
    .ONE_ROW(ONE_ROW), .ONE_COLUMN(ONE_COLUMN), .ONE_REPAIR(ONE_REPAIR),
    .FLIP_ROW(FLIP_ROW), .FLIP_COLUMN(FLIP_COLUMN),
    .WRONG_ROW(WRONG_ROW), .WRONG_COLUMN(WRONG_COLUMN), .ACCESS_TIME(ACCESS_TIME)
  ) memory (
    .CLK(clk), .CS(mem_cs), .WE(mem_we), .ADDR(mem_addr), .DIN(mem_din), .DOUT(mem_dout),
    .TUNE_VDDL(tune_vddl), .TUNE_VDDR(tune_vddr), .TUNE_GNDL(tune_gndl), .TUNE_GNDR(tune_gndr)
  );

  // operation i of one March C- pass as {write, address, data}
  function automatic logic [5:0] march_op(input int i);
    int element, offset, word, step;
    if (i < 16) return {1'b1, 4'(i), 1'b0};
    if (i >= 144) return {1'b0, 4'(i - 144), 1'b0};
    element = (i - 16) / 32 + 1;
    offset = (i - 16) % 32;
    word = offset / 2;
    step = offset % 2;
    if (element >= 3) word = 15 - word;
    return {step == 1, 4'(word), (element == 2 || element == 4) ^ (step == 1)};
  endfunction

  int          accesses = 0;
  int          standby_between = 0;
  logic        last_cs = 1'b0;
  logic [63:0] last_tune = '0;
  logic [63:0] tune;
  logic [63:0] retest_tune = '0;
  logic [5:0]  expected;

  assign tune = {tune_gndr, tune_gndl, tune_vddr, tune_vddl};

  initial errors = 0;

  // every access as the macro samples it
  always @(posedge clk) begin
    if (rst_n) begin
      if (tune !== last_tune && (last_cs || mem_cs)) begin
        $display("%s: TUNE changed around an access at access %0d", NAME, accesses);
        errors++;
      end
      if (mem_cs) begin
        if (accesses == 160) retest_tune = {tune_vddl, tune_vddr, tune_gndl, tune_gndr};
        expected = march_op(accesses % 160);
        if ({mem_we, mem_addr, mem_din[0]} !== expected || (mem_we && mem_din !== {16{mem_din[0]}})) begin
          $display("%s: access %0d is we %b addr %0d din %h, March C- has %b", NAME, accesses,
                   mem_we, mem_addr, mem_din, expected);
          errors++;
        end
        accesses++;
      end else if (accesses == 160) begin
        standby_between++;
      end
      last_cs <= mem_cs;
      last_tune <= tune;
    end
  end

  task automatic expect_bits(input string what, input logic [15:0] got, input logic [15:0] want);
    if (got !== want) begin
      $display("%s: %s is %h, expected %h", NAME, what, got, want);
      errors++;
    end
  endtask

  initial begin
    finished = 1'b0;
    wait (rst_n);
    @(posedge request);
    @(posedge done);
    #1;
    if (accesses != 320) begin
      $display("%s: %0d accesses, two March C- runs have 320", NAME, accesses);
      errors++;
    end
    if (standby_between < 1) begin
      $display("%s: no standby cycle between the runs", NAME);
      errors++;
    end
    if (busy) begin
      $display("%s: busy with done", NAME);
      errors++;
    end
    expect_bits("zero_rows", zero_rows, EXPECT_RECORDS[95:80]);
    expect_bits("zero_columns", zero_columns, EXPECT_RECORDS[79:64]);
    expect_bits("one_rows", one_rows, EXPECT_RECORDS[63:48]);
    expect_bits("one_columns", one_columns, EXPECT_RECORDS[47:32]);
    expect_bits("retest tune_vddl", retest_tune[63:48], EXPECT_REPAIR[63:48]);
    expect_bits("retest tune_vddr", retest_tune[47:32], EXPECT_REPAIR[47:32]);
    expect_bits("retest tune_gndl", retest_tune[31:16], EXPECT_REPAIR[31:16]);
    expect_bits("retest tune_gndr", retest_tune[15:0], EXPECT_REPAIR[15:0]);
    expect_bits("tune_vddl", tune_vddl, EXPECT_TUNE[63:48]);
    expect_bits("tune_vddr", tune_vddr, EXPECT_TUNE[47:32]);
    expect_bits("tune_gndl", tune_gndl, EXPECT_TUNE[31:16]);
    expect_bits("tune_gndr", tune_gndr, EXPECT_TUNE[15:0]);
    expect_bits("retest_zero_rows", retest_zero_rows, EXPECT_RETEST[63:48]);
    expect_bits("retest_zero_columns", retest_zero_columns, EXPECT_RETEST[47:32]);
    expect_bits("retest_one_rows", retest_one_rows, EXPECT_RETEST[31:16]);
    expect_bits("retest_one_columns", retest_one_columns, EXPECT_RETEST[15:0]);
    if (mixed_rows != EXPECT_MIXED) begin
      $display("%s: mixed_rows %0d, expected %0d", NAME, mixed_rows, EXPECT_MIXED);
      errors++;
    end
    if (pass !== EXPECT_PASS) begin
      $display("%s: pass %b, expected %b", NAME, pass, EXPECT_PASS);
      errors++;
    end

    // TUNE holds after done
    repeat (5) @(posedge clk);
    expect_bits("tune_gndr after done", tune_gndr, EXPECT_TUNE[15:0]);
    if (!done) begin
      $display("%s: done fell without a request", NAME);
      errors++;
    end
    finished = 1'b1;
  end
endmodule

module directed_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic request = 1'b0;
  logic [5:0] finished;
  int errors [6];

  always #2500 clk = ~clk;

  directed_case #(.NAME("clean")) clean (.clk, .rst_n, .request, .finished(finished[0]), .errors(errors[0]));

  // ZERO-weak (2, 5) and ONE-weak (9, 11), product table, each fixed by its own GND half
  directed_case #(
    .NAME("product"), .ZERO_ROW(2), .ZERO_COLUMN(5), .ONE_ROW(9), .ONE_COLUMN(11),
    .EXPECT_RECORDS({16'h0004, 16'h0020, 16'h0200, 16'h0800, 32'h0}),
    .EXPECT_TUNE({16'h0000, 16'h0000, 16'h0200, 16'h0004})
  ) product (.clk, .rst_n, .request, .finished(finished[1]), .errors(errors[1]));

  // the same cells under the reference table: (2, 11) ends in state 10 and (9, 5) in state 5
  directed_case #(
    .NAME("reference"), .ZERO_ROW(2), .ZERO_COLUMN(5), .ONE_ROW(9), .ONE_COLUMN(11),
    .ZERO_COLUMN_HALF(2'b01), .ONE_COLUMN_HALF(2'b10),
    .EXPECT_RECORDS({16'h0004, 16'h0020, 16'h0200, 16'h0800, 32'h0}),
    .EXPECT_TUNE({16'h0020, 16'h0800, 16'h0200, 16'h0004})
  ) reference (.clk, .rst_n, .request, .finished(finished[2]), .errors(errors[2]));

  // ZERO-weak (4, 1) and ONE-weak (4, 7) share row 4: only GNDR is set there, the ONE cell stays
  // weak, and row 4 fails the retest and ends untuned
  directed_case #(
    .NAME("mixed"), .ZERO_ROW(4), .ZERO_COLUMN(1), .ONE_ROW(4), .ONE_COLUMN(7),
    .EXPECT_RECORDS({16'h0010, 16'h0002, 16'h0010, 16'h0080, 32'h0}),
    .EXPECT_REPAIR({16'h0000, 16'h0000, 16'h0000, 16'h0010}),
    .EXPECT_TUNE(64'h0),
    .EXPECT_RETEST({32'h0, 16'h0010, 16'h0080}),
    .EXPECT_MIXED(1), .EXPECT_PASS(1'b0)
  ) mixed (.clk, .rst_n, .request, .finished(finished[3]), .errors(errors[3]));

  // Reference table, but the ZERO cell (3, 6) needs VDDR, which its entry does not set. Row 3
  // and column 6 fail the retest and lose their halves, row 9 and column 11 keep theirs.
  directed_case #(
    .NAME("column cleared"), .ZERO_ROW(3), .ZERO_COLUMN(6), .ZERO_REPAIR(4'b0010), .ONE_ROW(9), .ONE_COLUMN(11),
    .ZERO_COLUMN_HALF(2'b01), .ONE_COLUMN_HALF(2'b10),
    .EXPECT_RECORDS({16'h0008, 16'h0040, 16'h0200, 16'h0800, 32'h0}),
    .EXPECT_REPAIR({16'h0040, 16'h0800, 16'h0200, 16'h0008}),
    .EXPECT_TUNE({16'h0000, 16'h0800, 16'h0200, 16'h0000}),
    .EXPECT_RETEST({16'h0008, 16'h0040, 32'h0}),
    .EXPECT_PASS(1'b0)
  ) column_cleared (.clk, .rst_n, .request, .finished(finished[4]), .errors(errors[4]));

  // Cell (15, 3) flips before the last element in both runs, so only the last read of each run
  // sees it. A BIST that drains for two cycles instead of three never compares that read.
  directed_case #(
    .NAME("last read"), .FLIP_ROW(15), .FLIP_COLUMN(3),
    .EXPECT_RECORDS({16'h8000, 16'h0008, 32'h0, 32'h0}),
    .EXPECT_REPAIR({16'h0000, 16'h0000, 16'h0000, 16'h8000}),
    .EXPECT_TUNE(64'h0),
    .EXPECT_RETEST({16'h8000, 16'h0008, 32'h0}),
    .EXPECT_PASS(1'b0)
  ) last_read (.clk, .rst_n, .request, .finished(finished[5]), .errors(errors[5]));

  int total;
  int cycles;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    request = 1'b1;
    @(negedge clk);
    request = 1'b0;
    for (cycles = 0; cycles < 1000 && finished !== 6'b111111; cycles++) @(negedge clk);
    if (finished !== 6'b111111) begin
      $display("directed: the runs did not finish within 1000 cycles");
      $fatal(1);
    end
    total = 0;
    foreach (errors[i]) total += errors[i];
    $display("directed: %0d errors", total);
    $finish;
  end
endmodule
