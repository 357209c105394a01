// Trim register reset from unknown inputs

`timescale 1ns / 1ps

module trim_register_reset;

  localparam int EDGES = 4;

  logic       clk;
  logic       rst_n;
  logic       we;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire  [4:0] code;
  wire  [4:0] code_n;

  trim_register dut (
    .clk(clk), .rst_n(rst_n), .we(we), .wdata(wdata),
    .rdata(rdata), .code(code), .code_n(code_n)
  );

  int unknowns = 0;

  // Count output bits that are X or Z
  task automatic count(string where);
    logic [17:0] outputs;
    outputs = {rdata, code, code_n};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknowns++;
        $display("unknown output bit %0d (%s): rdata %b code %b code_n %b",
                 bit_index, where, rdata, code, code_n);
      end
  endtask

  initial begin
    // Start with every input unknown
    clk = 1'bx;
    rst_n = 1'bx;
    we = 1'bx;
    wdata = 8'bx;
    #10;

    // Assert reset with the clock still unknown
    rst_n = 1'b0;
    #5 count("after reset");

    // Clock a few edges in reset with unknown data
    repeat (EDGES) begin
      #5 clk = 1'b0;
      #5 clk = 1'b1;
    end
    #5 count("after clock edges in reset");

    // Let the clock go unknown again in reset
    clk = 1'bx;
    #5 count("after an unknown clock in reset");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
