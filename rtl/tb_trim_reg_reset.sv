// Reset and serial load test of gruref_trim_reg in Icarus

`timescale 1ns / 1ps

module tb_trim_reg_reset;

  logic       trim_clk = 1'b0;
  logic       trim_data = 1'b0;
  logic       trim_load = 1'b0;
  logic       reset_n;
  logic [6:0] code050;
  logic [6:0] code080;
  integer     failures = 0;

  gruref_trim_reg dut (
      .trim_clk (trim_clk),
      .trim_data(trim_data),
      .trim_load(trim_load),
      .reset_n  (reset_n),
      .code050  (code050),
      .code080  (code080)
  );

  task automatic expect_codes(input logic [6:0] want080, input logic [6:0] want050,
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
  task automatic load_codes(input logic [6:0] new080, input logic [6:0] new050);
    logic [13:0] word;
    logic [6:0] old080, old050;
    word = {new080, new050};
    old080 = code080;
    old050 = code050;
    for (int bit_index = 13; bit_index >= 0; bit_index--) begin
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
    expect_codes(7'd64, 7'd64, "reset from power-up");
    clock_pulse();
    expect_codes(7'd64, 7'd64, "clock edge during reset");
    #30 reset_n = 1'b1;
    #100;
    expect_codes(7'd64, 7'd64, "after reset release");

    // load with nothing shifted gives the reset value of the shift register
    trim_load = 1'b1;
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(7'd64, 7'd64, "load straight after reset");

    load_codes(7'd0, 7'd127);
    load_codes(7'd127, 7'd0);
    load_codes(7'd90, 7'd37);
    load_codes(7'b1010101, 7'b0101010);
    load_codes(7'd65, 7'd63);

    // load held high for two edges keeps the same code
    trim_load = 1'b1;
    clock_pulse();
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(7'd65, 7'd63, "load held for two edges");

    // reset in use returns both registers to the middle code
    #30 reset_n = 1'b0;
    #10 expect_codes(7'd64, 7'd64, "reset after a load");
    #40 reset_n = 1'b1;
    #100;
    trim_load = 1'b1;
    clock_pulse();
    trim_load = 1'b0;
    expect_codes(7'd64, 7'd64, "shift register reset too");

    load_codes(7'd15, 7'd112);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
