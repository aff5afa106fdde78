//---------------------------------------------------------------
// trim_shadow_unreset.sv  trim register whose shadow has no reset
//---------------------------------------------------------------
// Deliberate test bug for the reset test: the shadow register is left out of rst_n, so sdo
// turns unknown at the first falling sclk edge after reset.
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
    logic [1:0] count;
    logic       valid;
    logic       frame_n;

    // shift, MSB first
    always_ff @(posedge sclk) begin
        if (sen)
            shadow <= {shadow[1:0], sdi};
    end

    // bits of the frame, saturating at 3
    // The count is cleared while sen is low. The master moves sen only after a falling edge of
    // sclk, and the SDC times the release of the clear for recovery and removal.
    assign frame_n = sen & rst_n;

    always_ff @(posedge sclk or negedge frame_n) begin
        if (!frame_n)
            count <= 2'd0;
        else if (count != 2'd3)
            count <= count + 2'd1;
    end

    // exactly three bits so far
    // valid is not cleared by sen, so it holds still while sen falls and loads trim. The count is
    // zero while sen is low, so a rising edge outside a frame clears valid.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= (count == 2'd2);
    end

    // code register, loaded when sen falls after a frame of exactly three bits
    // sclk is held low while sen falls, so shadow and valid are settled.
    always_ff @(negedge sen or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (valid)
            trim <= shadow;
    end

    // read back, changed on the falling edge so that the master has half a period of hold
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n)
            sdo <= RESET_CODE[2];
        else
            sdo <= shadow[2];
    end

endmodule
