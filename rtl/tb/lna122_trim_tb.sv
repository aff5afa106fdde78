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
    localparam real HOLD    = 1.0;      // master's sample of sdo after its rising edge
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
    // Written from the register's description in the datasheet (section 7), not from the RTL.
    // It keeps every bit received while sen is high, the number of them in the current frame,
    // the code and the read-back pin.
    logic received[$];
    int   frame_bits;
    logic [2:0] model_trim;
    logic       model_sdo;

    function automatic logic [2:0] last_three();
        int n;
        n = received.size();
        return {received[n-3], received[n-2], received[n-1]};
    endfunction

    function automatic void model_reset();
        received.delete();
        for (int i = 2; i >= 0; i--)
            received.push_back(RESET_CODE[i]);
        frame_bits = 0;
        model_trim = RESET_CODE;
        model_sdo  = RESET_CODE[2];
    endfunction

    always @(negedge rst_n)
        model_reset();

    always @(posedge sclk)
        if (rst_n === 1'b1 && sen === 1'b1) begin
            received.push_back(sdi);
            frame_bits++;
        end

    always @(negedge sclk)
        if (rst_n === 1'b1)
            model_sdo = received[received.size()-3];

    always @(posedge sen)
        frame_bits = 0;

    always @(negedge sen)
        if (rst_n === 1'b1 && frame_bits == 3)
            model_trim = last_three();

    //-----------------------------------------------------------
    // comparison
    //-----------------------------------------------------------
    int failures = 0;
    int checks   = 0;
    int reported = 0;

    task automatic miss(input string text);
        failures++;
        if (reported++ < 20)
            $display("mismatch at %0t, %s", $realtime, text);
    endtask

    task automatic compare(input string where);
        checks += 2;
        if (trim !== model_trim)
            miss($sformatf("%s: trim %b, model %b", where, trim, model_trim));
        if (sdo !== model_sdo)
            miss($sformatf("%s: sdo %b, model %b", where, sdo, model_sdo));
    endtask

    // Directed cases also hold the outputs to the value the datasheet gives, apart from the model.
    task automatic expect_trim(input logic [2:0] code, input string where);
        checks++;
        if (trim !== code)
            miss($sformatf("%s: trim %b, expected %b", where, trim, code));
    endtask

    //-----------------------------------------------------------
    // stimulus helpers
    //-----------------------------------------------------------
    integer seed = 122;
    logic [LONGEST-1:0] heard;       // sdo as the master samples it, first bit in the MSB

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
        #(width / 2.0) compare("in reset");
        #(width / 2.0) rst_n = 1'b1;
        spent = offset + width;
    endtask

    // One frame: sen rises with the first bit on sdi, one rising sclk edge a bit (MSB first),
    // sdi changes on falling edges, and sen falls while sclk is held low. reset_at names the half
    // period that receives a reset pulse (2*i+1 while bit i has sclk high, 2*i+2 while it has
    // sclk low), or is -1. sdo is sampled HOLD after each rising edge into heard.
    task automatic frame(input logic [LONGEST-1:0] bits, input int length, input int reset_at);
        real spent;

        heard = '0;
        sen = 1'b1;
        sdi = (length > 0) ? bits[length-1] : 1'($random(seed));
        #(LEAD - EARLY) compare("before the first edge");
        #(EARLY);

        for (int i = 0; i < length; i++) begin
            sclk = 1'b1;
            #(HOLD) heard = {heard[LONGEST-2:0], sdo};
            #(SETTLE - HOLD) compare("after a rising edge");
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
        #(SETTLE) compare("after sen falls");
        sdi = 1'($random(seed));
    endtask

    // Gap between frames. sclk may run while sen is low, as on a bus shared with other
    // receivers, and the received bits must hold.
    task automatic idle(input int cycles, input logic running);
        for (int k = 0; k < cycles; k++) begin
            sdi = 1'($random(seed));
            #(HALF) sclk = running;
            #(SETTLE) compare("idle, sclk high");
            #(HALF - SETTLE) sclk = 1'b0;
        end
        #(HALF) compare("idle");
    endtask

    // A pulse on sen meant for another receiver, over a running sclk with sdi high. sen rises
    // `ahead` ns ahead of a rising edge and falls `behind` ns behind the last of `edges` rising
    // edges, so it may fall while sclk is high.
    task automatic stray(input int edges, input real ahead, input real behind);
        sdi = 1'b1;
        #(HALF - ahead) sen = 1'b1;
        #(ahead);
        for (int k = 0; k < edges; k++) begin
            sclk = 1'b1;
            #(SETTLE) compare("stray pulse, sclk high");
            if (k + 1 == edges && behind < HALF) begin
                #(behind - SETTLE) sen = 1'b0;
                #(HALF - behind) sclk = 1'b0;
            end else begin
                #(HALF - SETTLE) sclk = 1'b0;
                if (k + 1 < edges)
                    #(HALF);
            end
        end
        if (edges == 0 || behind >= HALF)
            #(behind - HALF) sen = 1'b0;
        #(SETTLE) compare("after a stray pulse");
        idle(3, 1'b1);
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
        #(3 * HALF) compare("power-on reset");
        expect_trim(RESET_CODE, "power-on reset");
        rst_n = 1'b1;
        idle(2, 1'b0);

        // stray sen pulses from reset: over one, two and no rising edges, then three
        stray(1, 6.0, 6.0);
        expect_trim(RESET_CODE, "stray pulse over one edge");
        stray(2, 4.0, 5.0);
        expect_trim(RESET_CODE, "stray pulse over two edges");
        stray(0, 4.0, 15.0);
        expect_trim(RESET_CODE, "stray pulse over no edge");
        stray(3, 6.0, 15.0);
        expect_trim(3'b111, "pulse over three edges");

        // every code, each read back by the next frame
        frame(LONGEST'(5), 3, -1);
        idle(2, 1'b0);
        for (int code = 0; code < 8; code++) begin
            frame(LONGEST'(code), 3, -1);
            expect_trim(3'(code), "frame of three bits");
            checks++;
            if (heard[2:0] !== 3'(code ? code - 1 : 5))
                miss($sformatf("read back %b after code %0d", heard[2:0], code ? code - 1 : 5));
            idle(3, 1'b1);
        end

        // frames of 1, 2 and 4 bits leave the code
        frame(LONGEST'(5), 3, -1);
        idle(2, 1'b1);
        frame(LONGEST'(0), 1, -1);
        expect_trim(3'd5, "frame of one bit");
        frame(LONGEST'(2), 2, -1);
        expect_trim(3'd5, "frame of two bits");
        frame(LONGEST'(4'b1010), 4, -1);
        expect_trim(3'd5, "frame of four bits");
        idle(2, 1'b1);

        // reset inside a frame, low from 2.5 to 6 ns after the first falling edge
        // The press is kept off the frame's own check 2 ns after the edge, to avoid a race.
        frame(LONGEST'(7), 3, -1);
        fork
            frame(LONGEST'(0), 3, -1);
            begin
                #(LEAD + HALF + 2.5) rst_n = 1'b0;
                #(3.5) rst_n = 1'b1;
            end
        join
        expect_trim(RESET_CODE, "reset inside a frame");
        idle(2, 1'b0);

        // reset released 0.5 ns before sen falls
        frame(LONGEST'(6), 3, -1);
        fork
            frame(LONGEST'(5), 3, -1);
            begin
                #(LEAD + 5 * HALF + 1.0) rst_n = 1'b0;
                #(LAG - 1.5) rst_n = 1'b1;
            end
        join
        expect_trim(RESET_CODE, "reset released before sen falls");
        idle(2, 1'b0);

        // read back 101 bit by bit
        frame(LONGEST'(5), 3, -1);
        idle(2, 1'b1);
        frame(LONGEST'(0), 3, -1);
        checks++;
        if (heard[2:0] !== 3'b101)
            miss($sformatf("read back %b after code 5", heard[2:0]));
        idle(2, 1'b0);

        // a frame with no sclk edge
        frame('0, 0, -1);
        expect_trim(3'd0, "frame with no edge");
        idle(2, 1'b0);

        // reset while idle
        begin
            real spent;
            reset_pulse(spent);
            #(HALF) compare("after an idle reset");
            expect_trim(RESET_CODE, "after an idle reset");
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
