// Testbench of the March C- BIST on the novarail model: one request, every cycle and the results
// logged to +log=PATH for benches/bist.py. Set OWN_TABLE to run the BIST with the table given here.
`timescale 1ns/1ps

module bist_tb #(
  parameter int         CYCLE_LIMIT      = 1000,
  parameter bit         OWN_TABLE        = 1'b0,
  parameter logic [1:0] ZERO_COLUMN_HALF = 2'b00,
  parameter logic [1:0] ZERO_ROW_HALF    = 2'b00,
  parameter logic [1:0] ONE_COLUMN_HALF  = 2'b00,
  parameter logic [1:0] ONE_ROW_HALF     = 2'b00
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        request = 1'b0;
  logic        busy, done, pass;
  logic        mem_cs, mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din, mem_dout;
  logic [15:0] tune_vddl, tune_vddr, tune_gndl, tune_gndr;
  logic [15:0] zero_rows, zero_columns, one_rows, one_columns;
  logic [15:0] retest_zero_rows, retest_zero_columns, retest_one_rows, retest_one_columns;
  logic [4:0]  mixed_rows;

  localparam realtime PERIOD = 5.0;

  always #(PERIOD / 2) clk = ~clk;

  novarail memory (
    .CLK(clk), .CS(mem_cs), .WE(mem_we), .ADDR(mem_addr), .DIN(mem_din), .DOUT(mem_dout),
    .TUNE_VDDL(tune_vddl), .TUNE_VDDR(tune_vddr), .TUNE_GNDL(tune_gndl), .TUNE_GNDR(tune_gndr)
  );

  // the product table from rtl/repair_table.svh, or the one given to this testbench
  if (OWN_TABLE) begin : own
    novarail_bist #(
      .ZERO_COLUMN_HALF(ZERO_COLUMN_HALF), .ZERO_ROW_HALF(ZERO_ROW_HALF),
      .ONE_COLUMN_HALF(ONE_COLUMN_HALF), .ONE_ROW_HALF(ONE_ROW_HALF)
    ) bist (.*);
  end else begin : product
    novarail_bist bist (.*);
  end

  // The model's DOUT must land before the edge at which the BIST registers it. Its
  // output_time is in ps, and each falling edge checks the read of the rising edge before.
  real slowest_dout = 0.0;

  always @(negedge clk) begin
    real edge_ps;
    edge_ps = ($realtime - PERIOD / 2) * 1000.0;
    if (memory.output_time > edge_ps) begin
      if (memory.output_time >= edge_ps + PERIOD * 1000.0)
        $fatal(1, "bist_tb: DOUT of the read at %.0f ps lands at %.0f ps, after the next edge",
               edge_ps, memory.output_time);
      if (memory.output_time - edge_ps > slowest_dout) slowest_dout = memory.output_time - edge_ps;
    end
  end

  string log_path;
  int    log;
  int    cycle;

  // access waiting for its read data
  bit          pending;
  int          access_cycle;
  logic        access_cs, access_we;
  logic [3:0]  access_addr;
  logic [15:0] access_din;
  logic [63:0] access_tune;

  // The TUNE buses are logged at the access edge and again at the next edge, where the macro
  // registers the read data, so that a change right after an access shows on its line.
  task automatic write_pending();
    if (pending) begin
      // a write shows no read data, and DOUT is unknown until the first read
      if (access_we === 1'b0) begin
        $fdisplay(log, "access %0d %b %b %0d %h %h %h %h %h %h %h %h %h %h", access_cycle, access_cs, access_we,
                  access_addr, access_din, mem_dout,
                  access_tune[63:48], access_tune[47:32], access_tune[31:16], access_tune[15:0],
                  tune_vddl, tune_vddr, tune_gndl, tune_gndr);
      end else begin
        $fdisplay(log, "access %0d %b %b %0d %h - %h %h %h %h %h %h %h %h", access_cycle, access_cs, access_we,
                  access_addr, access_din,
                  access_tune[63:48], access_tune[47:32], access_tune[31:16], access_tune[15:0],
                  tune_vddl, tune_vddr, tune_gndl, tune_gndr);
      end
      pending = 1'b0;
    end
  endtask

  initial begin
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "bist_tb needs +log=PATH");
    log = $fopen(log_path, "w");
    if (log == 0) $fatal(1, "bist_tb cannot write %s", log_path);
    $fdisplay(log, "# novarail bist testbench log, OWN_TABLE %0d, table %b %b %b %b", OWN_TABLE,
              ZERO_COLUMN_HALF, ZERO_ROW_HALF, ONE_COLUMN_HALF, ONE_ROW_HALF);

    // reset, then a request held until the BIST is busy
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    request = 1'b1;

    // The macro samples the BIST's registers at each rising edge, and the read data of an
    // access shows at the next one, so each access is written out one edge late.
    cycle = 0;
    pending = 1'b0;
    while (!done && cycle < CYCLE_LIMIT) begin
      @(posedge clk);
      write_pending();
      if (busy) request <= 1'b0;
      if (mem_cs !== 1'b0) begin
        access_cycle = cycle;
        access_cs = mem_cs;
        access_we = mem_we;
        access_addr = mem_addr;
        access_din = mem_din;
        access_tune = {tune_vddl, tune_vddr, tune_gndl, tune_gndr};
        pending = 1'b1;
      end else begin
        $fdisplay(log, "standby %0d %h %h %h %h", cycle, tune_vddl, tune_vddr, tune_gndl, tune_gndr);
      end
      cycle++;
    end
    write_pending();

    if (!done) begin
      $fdisplay(log, "timeout %0d", cycle);
      $fclose(log);
      $fatal(1, "bist_tb: no done within %0d cycles", CYCLE_LIMIT);
    end

    $fdisplay(log, "records %h %h %h %h", zero_rows, zero_columns, one_rows, one_columns);
    $fdisplay(log, "retest %h %h %h %h", retest_zero_rows, retest_zero_columns, retest_one_rows, retest_one_columns);
    $fdisplay(log, "tune %h %h %h %h", tune_vddl, tune_vddr, tune_gndl, tune_gndr);
    $fdisplay(log, "mixed_rows %0d", mixed_rows);
    $fdisplay(log, "pass %b", pass);
    $fdisplay(log, "cycles %0d", cycle);
    $fdisplay(log, "end");
    $fclose(log);
    $display("bist_tb: slowest clock to DOUT %.0f ps in a %.0f ps cycle", slowest_dout, PERIOD * 1000.0);
    $finish;
  end

endmodule
