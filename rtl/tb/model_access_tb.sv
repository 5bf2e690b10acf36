`timescale 1ps/1fs

// Read access of row 15 in the model: the cycles of the transistor access bench, in the uniform
// tuning state given by +tuning=N, each read printed with its wordline and output times.
module model_access_tb;
  localparam realtime PERIOD = 5000.0;
  localparam realtime SAMPLE_LEAD = 10.0;

  logic        clk = 0;
  logic        cs = 0;
  logic        we = 0;
  logic [3:0]  addr = 0;
  logic [15:0] din = 0;
  logic [15:0] dout;
  logic [15:0] tune_vddl, tune_vddr, tune_gndl, tune_gndr;
  int tuning;
  int failures = 0;

  // read waiting for its sample
  bit          sample_pending = 0;
  logic [15:0] sample_expected;

  novarail dut (.CLK(clk), .CS(cs), .WE(we), .ADDR(addr), .DIN(din), .DOUT(dout),
                .TUNE_VDDL(tune_vddl), .TUNE_VDDR(tune_vddr), .TUNE_GNDL(tune_gndl), .TUNE_GNDR(tune_gndr));

  // The edge is half a period after the inputs change, and DOUT of a read is sampled just
  // before the next cycle's edge.
  task automatic cycle(bit select, bit write, int row, logic [15:0] data);
    cs = select;
    we = write;
    addr = row;
    din = data;
    #(PERIOD / 2 - SAMPLE_LEAD);
    if (sample_pending) sample_read();
    #(SAMPLE_LEAD) clk = 1;
    #(PERIOD / 2) clk = 0;
  endtask

  task automatic check_read(logic [15:0] expected);
    sample_expected = expected;
    sample_pending = 1;
  endtask

  task automatic sample_read();
    sample_pending = 0;
    if (dut.output_time > $realtime) begin
      $display("model output at %.3f ps, after its sample at %.3f ps", dut.output_time, $realtime);
      failures++;
    end else if (dout !== sample_expected) begin
      $display("model read %h, expected %h", dout, sample_expected);
      failures++;
    end else begin
      $display("model read %h wordline %.3f ps output %.3f ps access %.3f ps split %.6f V sense %.3f ps",
               dout, dut.wordline_time, dut.output_time, dut.output_time - dut.wordline_time,
               dut.last_split, dut.last_sense_delay * 1e12);
    end
  endtask

  initial begin
    if (!$value$plusargs("tuning=%d", tuning) || tuning < 0 || tuning > 15)
      $fatal(1, "model_access_tb: plusarg +tuning=N (0 to 15) is missing");
    tune_vddl = {16{tuning[0]}};
    tune_vddr = {16{tuning[1]}};
    tune_gndl = {16{tuning[2]}};
    tune_gndr = {16{tuning[3]}};

    cycle(0, 0, 0, 16'h0000);
    cycle(1, 1, 15, 16'h0000);
    cycle(1, 0, 15, 16'h0000);
    check_read(16'h0000);
    cycle(1, 1, 15, 16'hFFFF);
    cycle(1, 1, 14, 16'h0000);
    cycle(1, 0, 15, 16'hFFFF);
    check_read(16'hFFFF);
    cycle(0, 0, 0, 16'h0000);

    if (failures != 0 || dut.wrong_reads != 0) $fatal(1, "model_access_tb: %0d wrong reads", failures + dut.wrong_reads);
    $finish;
  end
endmodule
