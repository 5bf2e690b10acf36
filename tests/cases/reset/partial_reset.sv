// Six output bits are unknown around reset: three flops without reset (X at release), two reset
// flops that load an unreset flop (X one clock later) and one undriven bit (Z).
module partial_reset (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] data,
  output logic [3:0] known,
  output logic [2:0] stale,
  output logic [1:0] late,
  output wire        floating
);
  logic [1:0] junk;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      known <= 4'b1010;
      late  <= 2'b00;
    end else begin
      known <= {data, data};
      late  <= junk;
    end
  end

  always_ff @(posedge clk) begin
    if (rst_n) stale <= {data[0], data};
  end

  always_ff @(posedge clk) begin
    if (1'b0) junk <= data;
  end
endmodule
