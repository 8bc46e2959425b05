// Host and trim register for the logic bench in ngspice (d_cosim)

`timescale 1ns / 1ps

module tb_trim_host (
    input  logic       vdd_on,
    input  logic       vdd_good,
    input  logic       trim_clk,
    input  logic       trim_data,
    input  logic       trim_load,
    input  logic       reset_n,
    output logic       power,
    output logic       host_reset_n,
    output logic       host_clk,
    output logic       host_data,
    output logic       host_load,
    output logic       host_range,
    output logic [6:0] code050,
    output logic [6:0] code080,
    output logic [6:0] expected050,
    output logic [6:0] expected080,
    output logic       check,
    output logic       done,
    output logic       host_pd,
    output logic       expect_down
);

  // The register sees only the analog pins, which the host drives with real edges.
  // Without supply its flip-flops lose their state and its reset input is
  // unknown, so the level on reset_n at power-up reaches them as an edge, as
  // the asynchronous reset does in silicon.
  logic powered_reset_n;
  assign powered_reset_n = vdd_on ? reset_n : 1'bx;

  gruref_trim_reg dut (
      .trim_clk (trim_clk),
      .trim_data(trim_data),
      .trim_load(trim_load),
      .reset_n  (powered_reset_n),
      .code050  (code050),
      .code080  (code080)
  );

  always @(negedge vdd_on) begin
    force dut.shift = 'x;
    force dut.hold = 'x;
    #1;
    release dut.shift;
    release dut.hold;
  end

  // host timing in ns: 10 MHz clock, VREF settling before each check
  localparam int HALF_PERIOD = 50;
  localparam int RESET_HOLD = 20_000;
  localparam int STARTUP = 150_000;
  localparam int SETTLE = 50_000;
  localparam int POWER_OFF = 100_000;
  localparam int WAKE = 150_000;

  task automatic clock_pulse;
    #HALF_PERIOD host_clk = 1'b1;
    #HALF_PERIOD host_clk = 1'b0;
  endtask

  task automatic strobe;
    check = 1'b1;
    #100 check = 1'b0;
  endtask

  // VREF in the present range, then in the other one
  task automatic check_both_ranges;
    #SETTLE strobe();
    host_range = !host_range;
    #SETTLE strobe();
  endtask

  // supply on, reset held until VDD is valid, then released
  task automatic power_up;
    power = 1'b1;
    wait (vdd_good);
    #RESET_HOLD host_reset_n = 1'b1;
    expected080 = 7'd64;
    expected050 = 7'd64;
    #STARTUP;
  endtask

  // serial word, MSB first, code080 then code050, then one edge with load high
  task automatic load_codes(input logic [6:0] new080, input logic [6:0] new050);
    logic [13:0] word;
    word = {new080, new050};
    for (int bit_index = 13; bit_index >= 0; bit_index--) begin
      host_data = word[bit_index];
      clock_pulse();
    end
    host_data = 1'b0;
    host_load = 1'b1;
    clock_pulse();
    host_load = 1'b0;
    expected080 = new080;
    expected050 = new050;
  endtask

  initial begin
    power = 1'b0;
    host_reset_n = 1'b0;
    host_clk = 1'b0;
    host_data = 1'b0;
    host_load = 1'b0;
    host_range = 1'b0;
    expected080 = 7'd64;
    expected050 = 7'd64;
    check = 1'b0;
    done = 1'b0;
    host_pd = 1'b0;
    expect_down = 1'b0;
    #1000;

    // first power-up: the middle code in both ranges
    power_up();
    #1000 strobe();
    host_range = 1'b1;
    #SETTLE strobe();

    // codes from the bottom to the top of both ranges
    load_codes(7'd0, 7'd127);
    check_both_ranges();
    load_codes(7'd127, 7'd0);
    check_both_ranges();
    load_codes(7'd42, 7'd85);
    check_both_ranges();
    load_codes(7'd90, 7'd37);
    check_both_ranges();

    // power cycle: the register comes back at the middle code and is reloaded
    host_reset_n = 1'b0;
    power = 1'b0;
    wait (!vdd_good);
    #POWER_OFF;
    power_up();
    #1000 strobe();
    host_range = !host_range;
    #SETTLE strobe();
    load_codes(7'd90, 7'd37);
    check_both_ranges();

    // power-down with the codes kept: VREF at 0 V, then the same trimmed VREF after the wake
    host_pd = 1'b1;
    expect_down = 1'b1;
    #SETTLE strobe();
    expect_down = 1'b0;
    host_pd = 1'b0;
    #WAKE strobe();
    host_range = !host_range;
    #SETTLE strobe();

    #1000 done = 1'b1;
  end

endmodule
