// Behavioural stand-in for the novarail model in the bist bench's own tests. It follows the
// model's cell rules from a margin file and takes a fixed read time of 1 ns.
`timescale 1ns/1ps

module novarail (
  input  logic        CLK,
  input  logic        CS,
  input  logic        WE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  output logic [15:0] DOUT,
  input  logic [15:0] TUNE_VDDL,
  input  logic [15:0] TUNE_VDDR,
  input  logic [15:0] TUNE_GNDL,
  input  logic [15:0] TUNE_GNDR
);

  real snm_zero [0:4095];
  real snm_one  [0:4095];
  real wm_zero  [0:4095];
  real wm_one   [0:4095];
  bit  seen     [0:4095];
  bit  held     [0:255];
  real read_p2, write_p2;
  logic cells [0:255];

  // in ps, as the model keeps it
  realtime output_time = 0.0;

  initial begin : load
    string path, timing, line, key;
    int file, state, row, column, count, index;
    real a, b, c, d;
    bit have_read, have_write;

    if (!$value$plusargs("margins=%s", path)) $fatal(1, "no +margins");
    if (!$value$plusargs("timing=%s", timing)) $fatal(1, "no +timing");
    file = $fopen(timing, "r");
    if (file == 0) $fatal(1, "cannot open %s", timing);
    $fclose(file);

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if ($sscanf(line, "%s", key) != 1 || key[0] == "#") continue;
      if (key == "read_p2" && $sscanf(line, "%s %f", key, a) == 2) begin
        if (have_read) $fatal(1, "read_p2 twice");
        have_read = 1;
        read_p2 = a;
      end else if (key == "write_p2" && $sscanf(line, "%s %f", key, a) == 2) begin
        if (have_write) $fatal(1, "write_p2 twice");
        have_write = 1;
        write_p2 = a;
      end else if (key == "hold" && $sscanf(line, "%s %d %d %f %f", key, row, column, a, b) == 5) begin
        index = row * 16 + column;
        if (held[index]) $fatal(1, "hold %0d %0d twice", row, column);
        held[index] = 1;
        cells[index] = (b > a);
      end else if (key == "cell" && $sscanf(line, "%s %d %d %d %f %f %f %f", key, state, row, column, a, b, c, d) == 8) begin
        index = state * 256 + row * 16 + column;
        if (seen[index]) $fatal(1, "cell %0d %0d %0d twice", state, row, column);
        seen[index] = 1;
        snm_zero[index] = a;
        snm_one[index] = b;
        wm_zero[index] = c;
        wm_one[index] = d;
      end else begin
        $fatal(1, "unparsed margin line: %s", line);
      end
    end
    $fclose(file);

    if (!have_read || !have_write) $fatal(1, "read_p2 or write_p2 missing");
    for (int i = 0; i < 256; i++) if (!held[i]) $fatal(1, "hold line %0d missing", i);
    for (int i = 0; i < 4096; i++) if (!seen[i]) $fatal(1, "cell line %0d missing", i);
  end

  always @(posedge CLK) begin : access
    logic [15:0] word;
    int state, index;
    real margin;
    if (CS) begin
      for (int column = 0; column < 16; column++) begin
        state = TUNE_VDDL[column] | TUNE_VDDR[column] << 1 | TUNE_GNDL[ADDR] << 2 | TUNE_GNDR[ADDR] << 3;
        index = state * 256 + ADDR * 16 + column;
        if (WE) begin
          margin = DIN[column] ? wm_one[index] : wm_zero[index];
          if (margin >= write_p2) cells[ADDR * 16 + column] = DIN[column];
        end else begin
          margin = cells[ADDR * 16 + column] ? snm_one[index] : snm_zero[index];
          if (margin < read_p2) cells[ADDR * 16 + column] = !cells[ADDR * 16 + column];
          word[column] = cells[ADDR * 16 + column];
        end
      end
      if (!WE) begin
        output_time = ($realtime + 1) * 1000.0;
        DOUT <= #1 word;
      end
    end
  end

endmodule
