//---------------------------------------------------------------
// lna122_trim_reset_tb.sv  reset test of the trim register
//---------------------------------------------------------------
`timescale 1ns / 1ps

module lna122_trim_reset_tb;

    localparam real HALF = 10.0;        // 50 MHz sclk

    logic       rst_n, sclk, sen, sdi;
    logic       sdo;
    logic [2:0] trim;

    lna122_trim dut (
        .rst_n (rst_n),
        .sclk  (sclk),
        .sen   (sen),
        .sdi   (sdi),
        .sdo   (sdo),
        .trim  (trim)
    );

    //-----------------------------------------------------------
    // unknown outputs
    //-----------------------------------------------------------
    // Each bit of {trim, sdo} that is ever X or Z at a check after reset counts once.
    logic [3:0] unknown = '0;
    int         reset_checks = 0;

    task automatic check(input string where);
        logic [3:0] outputs;
        outputs = {trim, sdo};
        reset_checks++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        if ($isunknown(outputs))
            $display("unknown at %0d ns, %s: trim %b, sdo %b", $time, where, trim, sdo);
    endtask

    task automatic clocks(input int cycles);
        for (int k = 0; k < cycles; k++) begin
            #(HALF) sclk = 1'b1;
            #(HALF) sclk = 1'b0;
        end
    endtask

    //-----------------------------------------------------------
    // sequence
    //-----------------------------------------------------------
    initial begin
        // power-up: every input unknown, then reset alone
        rst_n = 1'bx;
        sclk  = 1'bx;
        sen   = 1'bx;
        sdi   = 1'bx;
        #(HALF) rst_n = 1'b0;
        #(HALF) check("reset, inputs unknown");

        // inputs toggle while reset is held, data unknown
        sclk = 1'b0;
        sen  = 1'b1;
        clocks(4);
        check("reset, sclk running, sen high");
        sen = 1'b0;
        #(HALF) sen = 1'b1;
        #(HALF) sen = 1'b0;
        #(HALF) check("reset, sen toggled");
        sen = 1'bx;
        clocks(2);
        check("reset, sen unknown");

        // release with sclk and sen low, sdi still unknown
        sen = 1'b0;
        #(HALF) rst_n = 1'b1;
        #(HALF) check("released");
        clocks(4);
        check("released, sclk running, sen low");
        sen = 1'b1;
        #(HALF) sen = 1'b0;
        #(HALF) check("released, empty frame");

        // second reset, asserted while a frame shifts known data
        sdi = 1'b1;
        sen = 1'b1;
        clocks(2);
        #(HALF / 2) rst_n = 1'b0;
        sdi = 1'bx;
        #(HALF / 2) check("reset inside a frame");
        clocks(2);
        sen = 1'b0;
        #(HALF) rst_n = 1'b1;
        #(HALF) check("released after a frame");
        sen = 1'b1;
        #(HALF) sen = 1'b0;
        #(HALF) check("released, empty frame");

        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
