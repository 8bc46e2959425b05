// Reset and serial load test of gruref_trim_reg in Icarus

`timescale 1ns / 1ps

module tb_trim_reg_reset;

  logic       trim_clk = 1'b0;
  logic       trim_data = 1'b0;
  logic       trim_load = 1'b0;
  logic       reset_n;
  logic [5:0] code050;
  logic [5:0] code080;
  integer     failures = 0;

  gruref_trim_reg dut (
      .trim_clk (trim_clk),
      .trim_data(trim_data),
      .trim_load(trim_load),
      .reset_n  (reset_n),
      .code050  (code050),
      .code080  (code080)
  );

  task automatic expect_codes(input logic [5:0] want080, input logic [5:0] want050,
                              input string what);
    // Icarus 13 gives $isunknown of a concatenation as 1 inside an automatic
    // task, so each output is tested on its own.
    if ($isunknown(code080) || $isunknown(code050)) begin
      $display("FAIL %s: unknown output code080=%b code050=%b", what, code080, code050);
      failures++;
    end else if (code080 !== want080 || code050 !== want050) begin
      $display("FAIL %s: code080=%0d code050=%0d, expected %0d and %0d", what, code080, code050,
               want080, want050);
      failures++;
    end else begin
      $display("ok   %s: code080=%0d code050=%0d", what, code080, code050);
    end
  endtask

  // 10 MHz clock, data and load change on the falling edge
  task automatic clock_pulse;
    #50 trim_clk = 1'b1;
    #50 trim_clk = 1'b0;
  endtask

  // shift a word in, checking that the codes hold, then load it
  task automatic load_codes(input logic [5:0] new080, input logic [5:0] new050);
    logic [11:0] word;
    logic [5:0] old080, old050;
    word = {new080, new050};
    old080 = code080;
    old050 = code050;
    for (int bit_index = 11; bit_index >= 0; bit_index--) begin
      trim_data = word[bit_index];
      clock_pulse();
      if (code080 !== old080 || code050 !== old050) begin
        $display("FAIL codes moved while shifting bit %0d", bit_index);
        failures++;
      end
    end
    trim_data = 1'b0;
    trim_load = 1'b1;
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(new080, new050, $sformatf("load %0d/%0d", new080, new050));
  endtask

  initial begin
    // reset from power-up, held as the host does until VDD is valid; reset_n
    // starts unknown, so its fall to 0 is an edge that the flip-flops see
    reset_n = 1'b0;
    #20;
    expect_codes(6'd32, 6'd32, "reset from power-up");
    clock_pulse();
    expect_codes(6'd32, 6'd32, "clock edge during reset");
    #30 reset_n = 1'b1;
    #100;
    expect_codes(6'd32, 6'd32, "after reset release");

    // load with nothing shifted gives the reset value of the shift register
    trim_load = 1'b1;
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(6'd32, 6'd32, "load straight after reset");

    load_codes(6'd0, 6'd63);
    load_codes(6'd63, 6'd0);
    load_codes(6'd45, 6'd18);
    load_codes(6'b101010, 6'b010101);
    load_codes(6'd33, 6'd31);

    // load held high for two edges keeps the same code
    trim_load = 1'b1;
    clock_pulse();
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(6'd33, 6'd31, "load held for two edges");

    // reset in use returns both registers to the middle code
    #30 reset_n = 1'b0;
    #10 expect_codes(6'd32, 6'd32, "reset after a load");
    #40 reset_n = 1'b1;
    #100;
    trim_load = 1'b1;
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(6'd32, 6'd32, "shift register reset too");

    load_codes(6'd7, 6'd56);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
