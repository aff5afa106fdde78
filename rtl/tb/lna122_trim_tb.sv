//---------------------------------------------------------------
// lna122_trim_tb.sv     self-checking testbench of the trim register
//---------------------------------------------------------------
`timescale 1ns / 1ps

module lna122_trim_tb;

    // 50 MHz sclk
    localparam real HALF    = 10.0;
    localparam real LEAD    = 10.0;     // sen high to the first rising sclk edge
    localparam real LAG     = 5.0;      // last falling sclk edge to sen low
    localparam real SETTLE  = 2.0;      // edge to output check
    localparam real EARLY   = 1.0;      // output check ahead of an edge
    localparam int  FRAMES  = 2000;
    localparam int  LONGEST = 9;
    localparam logic [2:0] RESET_CODE = 3'd3;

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
    // reference model
    //-----------------------------------------------------------
    logic [2:0] model_shadow;
    logic [2:0] model_trim;

    function automatic void model_reset();
        model_shadow = RESET_CODE;
        model_trim   = RESET_CODE;
    endfunction

    function automatic void model_shift(input logic bit_in);
        model_shadow = {model_shadow[1:0], bit_in};
    endfunction

    function automatic void model_load();
        model_trim = model_shadow;
    endfunction

    //-----------------------------------------------------------
    // comparison
    //-----------------------------------------------------------
    int failures = 0;
    int checks   = 0;
    int reported = 0;

    task automatic compare(input string where);
        checks += 2;
        if (trim !== model_trim) begin
            failures++;
            if (reported++ < 20)
                $display("mismatch at %0d ns, %s: trim %b, model %b", $time, where, trim, model_trim);
        end
        if (sdo !== model_shadow[2]) begin
            failures++;
            if (reported++ < 20)
                $display("mismatch at %0d ns, %s: sdo %b, model %b", $time, where, sdo, model_shadow[2]);
        end
    endtask

    //-----------------------------------------------------------
    // stimulus helpers
    //-----------------------------------------------------------
    integer seed = 122;

    function automatic int pick(input int low, input int high);
        int span;
        span = high - low + 1;
        pick = low + ($unsigned($random(seed)) % span);
    endfunction

    // Reset pulse inside one half period of sclk, from SETTLE after its edge. It is released
    // at least 2 ns before the next edge, to keep recovery and removal time.
    task automatic reset_pulse(output real spent);
        real offset, width;
        offset = pick(0, 1);
        width  = pick(2, int'(HALF - SETTLE) - 2 - int'(offset));
        #(offset) rst_n = 1'b0;
        model_reset();
        #(width / 2.0) compare("in reset");
        #(width / 2.0) rst_n = 1'b1;
        spent = offset + width;
    endtask

    // One frame: sen rises with the first bit on sdi, one rising sclk edge a bit (MSB first),
    // sdi changes on falling edges, and sen falls while sclk is held low. reset_at names the half
    // period that receives a reset pulse (2*i+1 while bit i has sclk high, 2*i+2 while it has
    // sclk low), or is -1.
    task automatic frame(input logic [LONGEST-1:0] bits, input int length, input int reset_at);
        real spent;

        sen = 1'b1;
        sdi = (length > 0) ? bits[length-1] : 1'($random(seed));
        #(LEAD - EARLY) compare("before the first edge");
        #(EARLY);

        for (int i = 0; i < length; i++) begin
            sclk = 1'b1;
            model_shift(bits[length-1-i]);
            #(SETTLE) compare("after a rising edge");
            spent = 0.0;
            if (reset_at == 2 * i + 1)
                reset_pulse(spent);
            #(HALF - SETTLE - EARLY - spent) compare("sclk high");
            #(EARLY);

            sclk = 1'b0;
            if (i + 1 < length)
                sdi = bits[length-2-i];
            #(SETTLE) compare("after a falling edge");
            spent = 0.0;
            if (reset_at == 2 * i + 2)
                reset_pulse(spent);
            #(HALF - SETTLE - EARLY - spent) compare("sclk low");
            #(EARLY);
        end

        #(LAG - EARLY) compare("before sen falls");
        #(EARLY) sen = 1'b0;
        model_load();
        #(SETTLE) compare("after sen falls");
        sdi = 1'($random(seed));
    endtask

    // Gap between frames. sclk may run while sen is low, as on a bus shared with other
    // receivers, and the shadow register must hold.
    task automatic idle(input int cycles, input logic running);
        for (int k = 0; k < cycles; k++) begin
            sdi = 1'($random(seed));
            #(HALF) sclk = running;
            #(SETTLE) compare("idle, sclk high");
            #(HALF - SETTLE) sclk = 1'b0;
        end
        #(HALF) compare("idle");
    endtask

    //-----------------------------------------------------------
    // sequence
    //-----------------------------------------------------------
    logic [LONGEST-1:0] bits;
    int length, reset_at;
    int other_lengths = 0;
    int frame_resets  = 0;

    initial begin
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d", seed);

        sclk  = 1'b0;
        sen   = 1'b0;
        sdi   = 1'b0;
        rst_n = 1'b0;
        model_reset();
        #(3 * HALF) compare("power-on reset");
        rst_n = 1'b1;
        idle(2, 1'b0);

        // every code, then read back
        for (int code = 0; code < 8; code++) begin
            frame(LONGEST'(code), 3, -1);
            idle(3, 1'b1);
        end
        frame(LONGEST'(5), 3, -1);
        idle(2, 1'b0);

        // a frame with no sclk edge reloads the shadow
        frame('0, 0, -1);
        idle(2, 1'b0);

        // reset while idle
        begin
            real spent;
            reset_pulse(spent);
            #(HALF) compare("after an idle reset");
        end

        // random frames of 0 to 9 bits, some with a reset inside
        for (int n = 0; n < FRAMES; n++) begin
            bits     = LONGEST'($random(seed));
            length   = (pick(0, 3) == 0) ? pick(0, LONGEST) : 3;
            reset_at = (length > 0 && pick(0, 7) == 0) ? pick(1, 2 * length) : -1;
            other_lengths += (length != 3);
            frame_resets  += (reset_at >= 0);
            frame(bits, length, reset_at);
            idle(pick(0, 3), 1'(pick(0, 1)));
        end
        $display("%0d random frames, %0d not of 3 bits, %0d with a reset inside",
                 FRAMES, other_lengths, frame_resets);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // runaway guard: the frames above take well under 2 ms
    initial begin
        #2_000_000;
        $display("lna122_trim_tb: time limit reached");
        $fatal(1);
    end

endmodule
