// Band-select FSM that Verilator must reject

module band_select (
    input clk,
    output reg [3:0] band
);
    always @(posedge clk)
        band <= band +
endmodule
