// Trim register protocol testbench

`timescale 1ns / 1ps

module trim_register_tb;

  localparam int CYCLES = 20000;
  localparam int SEED = 20251;
  localparam real HALF_PERIOD = 10.0;
  localparam int MAX_REPORTED = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       we = 1'b0;
  logic [7:0] wdata = 8'h00;
  wire  [7:0] rdata;
  wire  [4:0] code;
  wire  [4:0] code_n;

  trim_register dut (
    .clk(clk), .rst_n(rst_n), .we(we), .wdata(wdata),
    .rdata(rdata), .code(code), .code_n(code_n)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Reference model, kept as a three-state machine
  typedef enum {OPEN, KEYED, SEALED} stage_t;
  stage_t     stage;
  logic [4:0] model_code;

  function automatic void model_reset();
    stage = OPEN;
    model_code = 5'b10000;
  endfunction

  function automatic void model_write(logic [7:0] data);
    case (stage)
      OPEN:   if (data == 8'b1010_0101) stage = KEYED;
      KEYED:  begin
                model_code = data[4:0];
                stage = SEALED;
              end
      SEALED: ;
    endcase
  endfunction

  // Compare every output with the model
  int checks = 0;
  int failures = 0;

  task automatic compare(string where);
    logic [7:0] expected;
    expected = {stage == SEALED, stage == KEYED, 1'b0, model_code};
    checks++;
    if (rdata !== expected || code !== model_code || code_n !== ~model_code) begin
      failures++;
      if (failures <= MAX_REPORTED)
        $display("mismatch at %0t ns (%s): rdata %b code %b code_n %b, expected rdata %b code %b code_n %b",
                 $time, where, rdata, code, code_n, expected, model_code, ~model_code);
    end
  endtask

  // Count the cases that the random run must reach
  int locks = 0;
  int double_keys = 0;
  int keys_then_idle = 0;
  int writes_while_locked = 0;
  int keys_while_locked = 0;
  int wrong_keys = 0;
  int resets_while_armed = 0;
  int resets_while_locked = 0;

  int seed = SEED;
  int idle_while_armed = 0;

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // Pick a byte that is often the key
  function automatic logic [7:0] pick_data();
    int choice = draw(10);
    if (choice < 4) return 8'hA5;
    if (choice < 5) return 8'hA5 ^ (8'h01 << draw(8));
    return draw(256);
  endfunction

  task automatic pulse_reset();
    if (stage == KEYED) resets_while_armed++;
    if (stage == SEALED) resets_while_locked++;
    #(1 + draw(8));
    rst_n = 1'b0;
    model_reset();
    idle_while_armed = 0;
    #1 compare("reset asserted");
  endtask

  int reset_cycles = 0;

  initial begin
    model_reset();

    // Release the first reset between clock edges
    repeat (2) @(negedge clk);
    compare("first reset");
    #3 rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);

      // Drive the next write, or none
      we = draw(10) < 6;
      wdata = pick_data();

      // Assert or release reset away from the clock edge
      if (rst_n && draw(40) == 0) begin
        pulse_reset();
        reset_cycles = 1 + draw(3);
      end else if (!rst_n && --reset_cycles <= 0) begin
        #(1 + draw(8)) rst_n = 1'b1;
      end

      @(posedge clk);
      if (rst_n) begin
        if (we) begin
          if (stage == KEYED && wdata == 8'hA5) double_keys++;
          if (stage == KEYED && idle_while_armed > 0) keys_then_idle++;
          if (stage == KEYED) locks++;
          if (stage == SEALED) writes_while_locked++;
          if (stage == SEALED && wdata == 8'hA5) keys_while_locked++;
          if (stage == OPEN && wdata != 8'hA5) wrong_keys++;
          idle_while_armed = 0;
          model_write(wdata);
        end else if (stage == KEYED) begin
          idle_while_armed++;
        end
      end
      #2 compare("after clock edge");
    end

    $display("locks = %0d", locks);
    $display("double_keys = %0d", double_keys);
    $display("keys_then_idle = %0d", keys_then_idle);
    $display("writes_while_locked = %0d", writes_while_locked);
    $display("keys_while_locked = %0d", keys_while_locked);
    $display("wrong_keys = %0d", wrong_keys);
    $display("resets_while_armed = %0d", resets_while_armed);
    $display("resets_while_locked = %0d", resets_while_locked);

    // Count an unreached case as a failure, because the run then proves nothing about it
    if (locks == 0 || double_keys == 0 || keys_then_idle == 0 || writes_while_locked == 0 ||
        keys_while_locked == 0 || wrong_keys == 0 || resets_while_armed == 0 ||
        resets_while_locked == 0) begin
      $display("coverage: a protocol case was never reached");
      failures++;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
