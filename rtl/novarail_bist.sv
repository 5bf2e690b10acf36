// March C- BIST with Crosshairs repair for the Novarail macro.
// A request runs March C- untuned and records ZERO and ONE read failures as row and column
// vectors, comparing each read a cycle after it registers mem_dout. In standby it then sets the
// TUNE buses from those records by the repair table (a row with both kinds takes only the ZERO
// row half) and runs March C- again under that tuning. At the end it clears the row half of
// every row and the column half of every column that failed the retest, so the TUNE buses keep
// only confirmed repairs for mission use.

`include "repair_table.svh"

module novarail_bist #(
  parameter logic [1:0] ZERO_COLUMN_HALF = `NOVARAIL_ZERO_COLUMN_HALF,
  parameter logic [1:0] ZERO_ROW_HALF    = `NOVARAIL_ZERO_ROW_HALF,
  parameter logic [1:0] ONE_COLUMN_HALF  = `NOVARAIL_ONE_COLUMN_HALF,
  parameter logic [1:0] ONE_ROW_HALF     = `NOVARAIL_ONE_ROW_HALF
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        request,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic        mem_cs,
  output logic        mem_we,
  output logic [3:0]  mem_addr,
  output logic [15:0] mem_din,
  input  logic [15:0] mem_dout,
  output logic [15:0] tune_vddl,
  output logic [15:0] tune_vddr,
  output logic [15:0] tune_gndl,
  output logic [15:0] tune_gndr,
  output logic [15:0] zero_rows,
  output logic [15:0] zero_columns,
  output logic [15:0] one_rows,
  output logic [15:0] one_columns,
  output logic [15:0] retest_zero_rows,
  output logic [15:0] retest_zero_columns,
  output logic [15:0] retest_one_rows,
  output logic [15:0] retest_one_columns,
  output logic [4:0]  mixed_rows
);

  typedef enum logic [2:0] {
    IDLE,
    MARCH,
    DRAIN,
    REPAIR,
    FINISH
  } phase_t;

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  phase_t      phase;
  logic        retest;
  logic [1:0]  drain_cycles;

  // March position: element 0 to 5, operation within the element, word
  logic [2:0]  element;
  logic        step;
  logic [3:0]  word;

  // the data bit of the access on the bus; a read expects it back
  logic        data;

  // read in flight, taken when the macro samples the access
  logic        check_valid;
  logic        check_data;
  logic [3:0]  check_row;

  // read data registered from mem_dout, with its access one stage behind
  logic [15:0] read_data;
  logic        compare_valid;
  logic        compare_data;
  logic [3:0]  compare_row;

  // March C- elements
  logic        down;
  logic        single;
  logic        op_write;
  logic        op_data;
  logic        last_step;
  logic        last_word;

  always_comb begin
    down      = (element == 3'd3) || (element == 3'd4);
    single    = (element == 3'd0) || (element == LAST_ELEMENT);
    op_write  = (element == 3'd0) || step;
    op_data   = ((element == 3'd2) || (element == 3'd4)) ^ step;
    last_step = single || step;
    last_word = down ? (word == 4'd0) : (word == 4'd15);
  end

  // compare of the registered read data
  logic [15:0] zero_bits;
  logic [15:0] one_bits;
  logic [15:0] row_select;

  always_comb begin
    zero_bits  = (compare_valid && !compare_data) ? read_data : 16'h0000;
    one_bits   = (compare_valid && compare_data) ? ~read_data : 16'h0000;
    row_select = 16'h0001 << compare_row;
  end

  // repair from the first records
  logic [15:0] mixed;
  logic [15:0] one_only;
  logic [4:0]  mixed_count;
  logic [15:0] repair_vddl;
  logic [15:0] repair_vddr;
  logic [15:0] repair_gndl;
  logic [15:0] repair_gndr;

  always_comb begin
    mixed    = zero_rows & one_rows;
    one_only = one_rows & ~zero_rows;
    mixed_count = 5'd0;
    for (int r = 0; r < 16; r++) begin
      mixed_count = mixed_count + {4'd0, mixed[r]};
    end
    repair_vddl = ({16{ZERO_COLUMN_HALF[0]}} & zero_columns) | ({16{ONE_COLUMN_HALF[0]}} & one_columns);
    repair_vddr = ({16{ZERO_COLUMN_HALF[1]}} & zero_columns) | ({16{ONE_COLUMN_HALF[1]}} & one_columns);
    repair_gndl = ({16{ZERO_ROW_HALF[0]}} & zero_rows) | ({16{ONE_ROW_HALF[0]}} & one_only);
    repair_gndr = ({16{ZERO_ROW_HALF[1]}} & zero_rows) | ({16{ONE_ROW_HALF[1]}} & one_only);
  end

  // rows and columns that failed the retest
  logic [15:0] retest_rows;
  logic [15:0] retest_columns;

  assign retest_rows    = retest_zero_rows | retest_one_rows;
  assign retest_columns = retest_zero_columns | retest_one_columns;

  assign mem_din = {16{data}};

  // sequencer and bus
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      busy         <= 1'b0;
      done         <= 1'b0;
      pass         <= 1'b0;
      retest       <= 1'b0;
      drain_cycles <= 2'd0;
      element      <= 3'd0;
      step         <= 1'b0;
      word         <= 4'd0;
      mem_cs       <= 1'b0;
      mem_we       <= 1'b0;
      mem_addr     <= 4'd0;
      data         <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (request) begin
            phase   <= MARCH;
            busy    <= 1'b1;
            done    <= 1'b0;
            pass    <= 1'b0;
            retest  <= 1'b0;
            element <= 3'd0;
            step    <= 1'b0;
            word    <= 4'd0;
          end
        end

        MARCH: begin
          mem_cs   <= 1'b1;
          mem_we   <= op_write;
          mem_addr <= word;
          data     <= op_data;
          if (!last_step) begin
            step <= 1'b1;
          end else begin
            step <= 1'b0;
            if (!last_word) begin
              word <= down ? word - 4'd1 : word + 4'd1;
            end else if (element != LAST_ELEMENT) begin
              element <= element + 3'd1;
              word    <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
            end else begin
              phase        <= DRAIN;
              drain_cycles <= 2'd0;
            end
          end
        end

        // Three cycles in standby: the macro samples the last read, its data is registered,
        // and the compare lands in the records before REPAIR or FINISH reads them.
        DRAIN: begin
          mem_cs       <= 1'b0;
          mem_we       <= 1'b0;
          mem_addr     <= 4'd0;
          data         <= 1'b0;
          drain_cycles <= drain_cycles + 2'd1;
          if (drain_cycles == 2'd2 && retest) begin
            phase <= FINISH;
          end else if (drain_cycles == 2'd2) begin
            phase <= REPAIR;
          end
        end

        // The TUNE buses change here with mem_cs low, and the macro sees one more standby
        // cycle under the new tuning before the second run starts.
        REPAIR: begin
          phase   <= MARCH;
          retest  <= 1'b1;
          element <= 3'd0;
          step    <= 1'b0;
          word    <= 4'd0;
        end

        FINISH: begin
          phase <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
          pass  <= ~|retest_rows;
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // read in flight, then its compare stage
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid   <= 1'b0;
      check_data    <= 1'b0;
      check_row     <= 4'd0;
      compare_valid <= 1'b0;
      compare_data  <= 1'b0;
      compare_row   <= 4'd0;
    end else begin
      check_valid   <= mem_cs && !mem_we;
      check_data    <= data;
      check_row     <= mem_addr;
      compare_valid <= check_valid;
      compare_data  <= check_data;
      compare_row   <= check_row;
    end
  end

  // DOUT arrives late in the cycle, so mem_dout goes straight into flops with no logic in front.
  always_ff @(posedge clk) begin
    read_data <= mem_dout;
  end

  // failure records
  logic start;
  assign start = (phase == IDLE) && request;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zero_rows           <= 16'h0000;
      zero_columns        <= 16'h0000;
      one_rows            <= 16'h0000;
      one_columns         <= 16'h0000;
      retest_zero_rows    <= 16'h0000;
      retest_zero_columns <= 16'h0000;
      retest_one_rows     <= 16'h0000;
      retest_one_columns  <= 16'h0000;
    end else if (start) begin
      zero_rows           <= 16'h0000;
      zero_columns        <= 16'h0000;
      one_rows            <= 16'h0000;
      one_columns         <= 16'h0000;
      retest_zero_rows    <= 16'h0000;
      retest_zero_columns <= 16'h0000;
      retest_one_rows     <= 16'h0000;
      retest_one_columns  <= 16'h0000;
    end else if (!retest) begin
      zero_columns <= zero_columns | zero_bits;
      one_columns  <= one_columns | one_bits;
      if (|zero_bits) zero_rows <= zero_rows | row_select;
      if (|one_bits) one_rows <= one_rows | row_select;
    end else begin
      retest_zero_columns <= retest_zero_columns | zero_bits;
      retest_one_columns  <= retest_one_columns | one_bits;
      if (|zero_bits) retest_zero_rows <= retest_zero_rows | row_select;
      if (|one_bits) retest_one_rows <= retest_one_rows | row_select;
    end
  end

  // tuning, with the repairs that failed the retest dropped at the end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tune_vddl  <= 16'h0000;
      tune_vddr  <= 16'h0000;
      tune_gndl  <= 16'h0000;
      tune_gndr  <= 16'h0000;
      mixed_rows <= 5'd0;
    end else if (start) begin
      tune_vddl  <= 16'h0000;
      tune_vddr  <= 16'h0000;
      tune_gndl  <= 16'h0000;
      tune_gndr  <= 16'h0000;
      mixed_rows <= 5'd0;
    end else if (phase == REPAIR) begin
      tune_vddl  <= repair_vddl;
      tune_vddr  <= repair_vddr;
      tune_gndl  <= repair_gndl;
      tune_gndr  <= repair_gndr;
      mixed_rows <= mixed_count;
    end else if (phase == FINISH) begin
      // The retest records are complete at this edge, and CS stays low from here on. The first
      // records have not changed since REPAIR, so we load from them again rather than from the
      // TUNE registers, which lets synthesis drop the bits that the table never sets.
      tune_vddl <= repair_vddl & ~retest_columns;
      tune_vddr <= repair_vddr & ~retest_columns;
      tune_gndl <= repair_gndl & ~retest_rows;
      tune_gndr <= repair_gndr & ~retest_rows;
    end
  end

endmodule
