// Bandgap trim register

module trim_register (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [4:0] code,
  output logic [4:0] code_n
);

  localparam logic [7:0] KEY = 8'hA5;
  localparam logic [4:0] RESET_CODE = 5'd16;

  logic armed;
  logic locked;

  // Key, then code, then lock until reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= RESET_CODE;
      armed  <= 1'b0;
      locked <= 1'b0;
    end else if (we && !locked) begin
      if (armed) begin
        code   <= wdata[4:0];
        armed  <= 1'b0;
        locked <= 1'b1;
      end else begin
        armed <= wdata == KEY;
      end
    end
  end

  assign rdata  = {locked, armed, 1'b0, code};
  assign code_n = ~code;

endmodule
