// Behavioural 16 x 16 memory for the directed BIST check, with up to two weak cells.
// A weak cell flips on a read of its weak value unless its tuning state holds the repair bits.
// FLIP_ROW, if set, names a cell that flips once in every March C- run, when the last element
// starts, whatever the tuning. WRONG_ROW, if set, names a word whose every read returns bit
// WRONG_COLUMN inverted while the cell keeps its data.
`timescale 1ps/1ps
module memory_stub #(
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
  parameter int         ACCESS_TIME = 1000
) (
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
  logic [15:0] array [16];
  logic [15:0] word;
  int          accesses = 0;

  function automatic logic [3:0] state(input int row, input int column);
    return {TUNE_GNDR[row], TUNE_GNDL[row], TUNE_VDDR[column], TUNE_VDDL[column]};
  endfunction

  initial begin
    for (int r = 0; r < 16; r++) array[r] = 16'h0000;
    DOUT = 16'h0000;
  end

  // first access of the last element, a read of word 0
  always @(posedge CLK) begin
    if (CS) begin
      if (FLIP_ROW >= 0 && accesses % 160 == 144) array[FLIP_ROW][FLIP_COLUMN] <= !array[FLIP_ROW][FLIP_COLUMN];
      accesses++;
    end
  end

  always @(posedge CLK) begin
    if (CS && WE) begin
      array[ADDR] <= DIN;
    end else if (CS) begin
      word = array[ADDR];
      if (ADDR == ZERO_ROW && !word[ZERO_COLUMN] && (state(ZERO_ROW, ZERO_COLUMN) & ZERO_REPAIR) != ZERO_REPAIR)
        word[ZERO_COLUMN] = 1'b1;
      if (ADDR == ONE_ROW && word[ONE_COLUMN] && (state(ONE_ROW, ONE_COLUMN) & ONE_REPAIR) != ONE_REPAIR)
        word[ONE_COLUMN] = 1'b0;
      array[ADDR] <= word;
      if (ADDR == WRONG_ROW) word[WRONG_COLUMN] = !word[WRONG_COLUMN];
      DOUT <= #(ACCESS_TIME) word;
    end
  end
endmodule
