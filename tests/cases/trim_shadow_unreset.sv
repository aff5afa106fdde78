//---------------------------------------------------------------
// trim_shadow_unreset.sv  trim register whose shadow has no reset
//---------------------------------------------------------------
// Deliberate test bug for the reset test: the shadow register is left out of rst_n, so sdo
// stays unknown after reset and the next frame end loads the unknown shadow into trim.
`timescale 1ns / 1ps

module lna122_trim #(
    parameter logic [2:0] RESET_CODE = 3'd3
) (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sen,
    input  logic       sdi,
    output logic       sdo,
    output logic [2:0] trim
);

    logic [2:0] shadow;

    // shift, MSB first
    always_ff @(posedge sclk) begin
        if (sen)
            shadow <= {shadow[1:0], sdi};
    end

    // The code register is clocked by the falling edge of sen, so a frame takes effect
    // without a further sclk edge. sclk is held low while sen falls.
    always_ff @(negedge sen or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else
            trim <= shadow;
    end

    // read back: the previous frame's code leaves first
    assign sdo = shadow[2];

endmodule
