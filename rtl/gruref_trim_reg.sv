// Trim register of gruref: a 12-bit shift register loaded serially and a
// 12-bit holding register that drives the two 6-bit trim codes.
// The word is shifted in MSB first on rising edges of trim_clk, code080[5]
// first and code050[0] last. When trim_load is high at a rising edge of
// trim_clk, the holding register takes the shift register and the shift
// register keeps its value, so the codes change only on that edge or on reset.
// reset_n low sets both registers to code 32 in both ranges, the untrimmed state.

`timescale 1ns / 1ps

module gruref_trim_reg (
    input  logic       trim_clk,
    input  logic       trim_data,
    input  logic       trim_load,
    input  logic       reset_n,
    output logic [5:0] code050,
    output logic [5:0] code080
);

  localparam logic [11:0] MIDDLE = {6'd32, 6'd32};

  logic [11:0] shift;
  logic [11:0] hold;

  always_ff @(posedge trim_clk or negedge reset_n) begin
    if (!reset_n) begin
      shift <= MIDDLE;
      hold  <= MIDDLE;
    end else if (trim_load) begin
      hold <= shift;
    end else begin
      shift <= {shift[10:0], trim_data};
    end
  end

  assign code080 = hold[11:6];
  assign code050 = hold[5:0];

endmodule
