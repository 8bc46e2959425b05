// Trim register of gruref. A 14-bit shift register takes the serial word MSB first on rising
// edges of trim_clk, code080[6] first and code050[0] last. A rising edge with trim_load high
// copies it into the 14-bit holding register that drives the codes and does not shift, so the
// codes change only on that edge or on reset. reset_n low sets both registers to the middle code 64.

`timescale 1ns / 1ps

module gruref_trim_reg (
    input  logic       trim_clk,
    input  logic       trim_data,
    input  logic       trim_load,
    input  logic       reset_n,
    output logic [6:0] code050,
    output logic [6:0] code080
);

  localparam logic [13:0] MIDDLE = {7'd64, 7'd64};

  logic [13:0] shift;
  logic [13:0] hold;

  always_ff @(posedge trim_clk or negedge reset_n) begin
    if (!reset_n) begin
      shift <= MIDDLE;
      hold  <= MIDDLE;
    end else if (trim_load) begin
      hold <= shift;
    end else begin
      shift <= {shift[12:0], trim_data};
    end
  end

  assign code080 = hold[13:7];
  assign code050 = hold[6:0];

endmodule
