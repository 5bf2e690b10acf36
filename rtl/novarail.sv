`timescale 1ps/1fs

// Real-number behavioural model of the Novarail macro, 16 words x 16 bits, not synthesised.
// A read lasts from the wordline edge to the sense amplifier's decision. The self-timed control
// opens the wordline for a fixed width and fires SAE a fixed tap after WLEN, once the wordline
// has closed, so the split at SAE is the cell current of the access's tuning state times the
// wordline width, over the bitline capacitance, and the latch then decides in a time that falls
// with the log of that split. A split below the sense amplifier's needed split
// resolves wrongly, and cells flip or keep old data where the margin file says so.
//
// Timing file (+timing=PATH), one "<name> <value>" a line in SI units, # starts a comment:
//   clock_to_wordline_enable          CLK edge to WLEN, s
//   wordline_delay                    WLEN to the far cell's wordline at VDD/2, s
//   wordline_width                    far cell's wordline above VDD/2, s
//   wordline_enable_to_sense_enable   WLEN to SAE, the control's fixed tap, s
//   sense_enable_width                SAE high time, s
//   bitline_capacitance               BL, discharged by a read of 0, F
//   complement_bitline_capacitance    BLB, discharged by a read of 1, F
//   cell_current_zero_stateN          read current of a 0 in tuning state N (0 to 15), A
//   cell_current_one_stateN           read current of a 1 in tuning state N, A
//   sense_reference_split             split at which the sense delay is quoted, V
//   sense_delay_reference             SAE to buffered output at the reference split, s
//   sense_time_constant               fall of the sense delay for each e-fold of split, s
//   sense_needed_split                smallest split that the latch resolves while SAE is high, V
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

  localparam int STATES = 16;
  localparam int SIZE = 16;

  // timing parameters
  real clock_to_wordline_enable, wordline_delay, wordline_width, wordline_enable_to_sense_enable;
  real sense_enable_width;
  real bitline_capacitance, complement_bitline_capacitance;
  real sense_reference_split, sense_delay_reference, sense_time_constant, sense_needed_split;
  real cell_current_zero [STATES];
  real cell_current_one [STATES];

  // cell margins, volts
  bit  margins_on;
  real read_p2, write_p2;
  real hold_zero [SIZE][SIZE];
  real hold_one [SIZE][SIZE];
  real snm_zero [STATES][SIZE][SIZE];
  real snm_one [STATES][SIZE][SIZE];
  real wm_zero [STATES][SIZE][SIZE];
  real wm_one [STATES][SIZE][SIZE];

  logic [15:0] array [SIZE];

  // last read, for testbenches: times in ps, the split and sense delay of column 15
  realtime wordline_time, output_time;
  real last_access, last_split, last_sense_delay;
  int  wrong_reads;

  // timing file, kept as read
  string timing_names [$];
  real   timing_values [$];

  function automatic int timing_index(string name);
    foreach (timing_names[k]) if (timing_names[k] == name) return k;
    return -1;
  endfunction

  function automatic real parameter_value(string name);
    int k;
    k = timing_index(name);
    if (k < 0) $fatal(1, "novarail: timing file lacks parameter %s", name);
    return timing_values[k];
  endfunction

  task automatic read_timing_file(string path);
    int file, count;
    string line, name, rest;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "novarail: cannot open timing file %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2) $fatal(1, "novarail: unparsed line in timing file %s: %s", path, line);
      if (timing_index(name) >= 0) $fatal(1, "novarail: timing file gives %s twice", name);
      timing_names.push_back(name);
      timing_values.push_back(value);
    end
    $fclose(file);

    clock_to_wordline_enable = parameter_value("clock_to_wordline_enable");
    wordline_delay = parameter_value("wordline_delay");
    wordline_width = parameter_value("wordline_width");
    wordline_enable_to_sense_enable = parameter_value("wordline_enable_to_sense_enable");
    sense_enable_width = parameter_value("sense_enable_width");
    bitline_capacitance = parameter_value("bitline_capacitance");
    complement_bitline_capacitance = parameter_value("complement_bitline_capacitance");
    sense_reference_split = parameter_value("sense_reference_split");
    sense_delay_reference = parameter_value("sense_delay_reference");
    sense_time_constant = parameter_value("sense_time_constant");
    sense_needed_split = parameter_value("sense_needed_split");
    for (int state = 0; state < STATES; state++) begin
      cell_current_zero[state] = parameter_value($sformatf("cell_current_zero_state%0d", state));
      cell_current_one[state] = parameter_value($sformatf("cell_current_one_state%0d", state));
    end
  endtask

  // margin file
  task automatic read_margin_file(string path);
    int file, count, state, row, column;
    int holds, cells;
    string line, keyword, rest;
    real a, b, c, d;
    bit seen_read, seen_write;
    bit hold_seen [SIZE][SIZE];
    bit cell_seen [STATES][SIZE][SIZE];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "novarail: cannot open margin file %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      keyword = "";
      void'($sscanf(line, "%s", keyword));
      rest = "";
      if (keyword == "read_p2" || keyword == "write_p2") begin
        count = $sscanf(line, "%s %f %s", keyword, a, rest);
        if (count != 2) $fatal(1, "novarail: unparsed line in margin file %s: %s", path, line);
        if (keyword == "read_p2") begin
          if (seen_read) $fatal(1, "novarail: margin file gives read_p2 twice");
          read_p2 = a;
          seen_read = 1;
        end else begin
          if (seen_write) $fatal(1, "novarail: margin file gives write_p2 twice");
          write_p2 = a;
          seen_write = 1;
        end
      end else if (keyword == "hold") begin
        count = $sscanf(line, "%s %d %d %f %f %s", keyword, row, column, a, b, rest);
        if (count != 5 || row < 0 || row >= SIZE || column < 0 || column >= SIZE)
          $fatal(1, "novarail: unparsed line in margin file %s: %s", path, line);
        if (hold_seen[row][column]) $fatal(1, "novarail: margin file holds row %0d column %0d twice", row, column);
        hold_seen[row][column] = 1;
        hold_zero[row][column] = a;
        hold_one[row][column] = b;
        holds++;
      end else if (keyword == "cell") begin
        count = $sscanf(line, "%s %d %d %d %f %f %f %f %s", keyword, state, row, column, a, b, c, d, rest);
        if (count != 8 || state < 0 || state >= STATES || row < 0 || row >= SIZE || column < 0 || column >= SIZE)
          $fatal(1, "novarail: unparsed line in margin file %s: %s", path, line);
        if (cell_seen[state][row][column])
          $fatal(1, "novarail: margin file gives state %0d row %0d column %0d twice", state, row, column);
        cell_seen[state][row][column] = 1;
        snm_zero[state][row][column] = a;
        snm_one[state][row][column] = b;
        wm_zero[state][row][column] = c;
        wm_one[state][row][column] = d;
        cells++;
      end else begin
        $fatal(1, "novarail: unparsed line in margin file %s: %s", path, line);
      end
    end
    $fclose(file);

    if (!seen_read) $fatal(1, "novarail: margin file lacks read_p2");
    if (!seen_write) $fatal(1, "novarail: margin file lacks write_p2");
    for (row = 0; row < SIZE; row++)
      for (column = 0; column < SIZE; column++)
        if (!hold_seen[row][column]) $fatal(1, "novarail: margin file lacks hold of row %0d column %0d", row, column);
    for (state = 0; state < STATES; state++)
      for (row = 0; row < SIZE; row++)
        for (column = 0; column < SIZE; column++)
          if (!cell_seen[state][row][column])
            $fatal(1, "novarail: margin file lacks state %0d of the cell at row %0d column %0d", state, row, column);
  endtask

  // set-up and power-up state
  initial begin
    string timing_path, margin_path;
    if (!$value$plusargs("timing=%s", timing_path)) $fatal(1, "novarail: plusarg +timing=PATH is missing");
    if (!$value$plusargs("margins=%s", margin_path)) $fatal(1, "novarail: plusarg +margins=PATH is missing");
    read_timing_file(timing_path);
    margins_on = (margin_path != "none");
    if (margins_on) begin
      read_margin_file(margin_path);
      for (int row = 0; row < SIZE; row++)
        for (int column = 0; column < SIZE; column++)
          array[row][column] = hold_one[row][column] > hold_zero[row][column];
    end else begin
      $display("novarail: cell margins are off (+margins=none), every cell reads and writes exactly");
      for (int row = 0; row < SIZE; row++) array[row] = '0;
    end
    DOUT = '0;
    wrong_reads = 0;
  end

  function automatic int tuning_state(int row, int column);
    return TUNE_VDDL[column] | (TUNE_VDDR[column] << 1) | (TUNE_GNDL[row] << 2) | (TUNE_GNDR[row] << 3);
  endfunction

  // read timing of one cell, seconds
  function automatic real split_at_sense(int state, bit value);
    real current, capacitance, wordline_on;
    current = value ? cell_current_one[state] : cell_current_zero[state];
    capacitance = value ? complement_bitline_capacitance : bitline_capacitance;
    wordline_on = wordline_width;
    return current * wordline_on / capacitance;
  endfunction

  function automatic real sense_delay(real split);
    return sense_delay_reference - sense_time_constant * $ln(split / sense_reference_split);
  endfunction

  // accesses
  always @(posedge CLK) begin
    if (CS === 1'b1) begin
      if ((^{WE, ADDR}) === 1'bx)
        $fatal(1, "novarail: unknown WE or ADDR (%b %b) in an access at %0t", WE, ADDR, $realtime);
      if (WE) write_row(ADDR);
      else read_row(ADDR);
    end else if (CS !== 1'b0) begin
      $error("novarail: CS is unknown at %0t, the edge is taken as standby", $realtime);
    end
  end

  task automatic write_row(int row);
    for (int column = 0; column < SIZE; column++) begin
      int state;
      bit value;
      real margin;
      state = tuning_state(row, column);
      value = DIN[column];
      if (margins_on) begin
        margin = value ? wm_one[state][row][column] : wm_zero[state][row][column];
        if (margin < write_p2) continue;
      end
      array[row][column] = value;
    end
  endtask

  task automatic read_row(int row);
    logic [15:0] word;
    real slowest, access, split, delay;
    slowest = 0.0;
    for (int column = 0; column < SIZE; column++) begin
      int state;
      bit value;
      real margin;
      state = tuning_state(row, column);
      value = array[row][column];
      if (margins_on) begin
        margin = value ? snm_one[state][row][column] : snm_zero[state][row][column];
        if (margin < read_p2) begin
          value = !value;
          array[row][column] = value;
        end
      end
      split = split_at_sense(state, value);
      if (split < sense_needed_split) begin
        $display("novarail: wrong read of row %0d column %0d at %0t, split %g V under the needed %g V",
                 row, column, $realtime, split, sense_needed_split);
        wrong_reads++;
        word[column] = !value;
        delay = sense_enable_width;
      end else begin
        word[column] = value;
        delay = sense_delay(split);
      end
      access = wordline_enable_to_sense_enable - wordline_delay + delay;
      if (column == SIZE - 1) begin
        last_split = split;
        last_sense_delay = delay;
      end
      if (access > slowest) slowest = access;
    end
    last_access = slowest;
    wordline_time = $realtime + (clock_to_wordline_enable + wordline_delay) * 1e12;
    output_time = wordline_time + slowest * 1e12;
    DOUT <= #((clock_to_wordline_enable + wordline_delay + slowest) * 1e12) word;
  endtask

endmodule
