// Tuning logic reset test
`timescale 1ns / 1ps

module logic_reset;

    localparam real CLOCK_PERIOD = 62.5;
    localparam real SAMPLE_STEP = 1.0;
    localparam int RESET_CYCLES = 4;
    localparam int POWER_UP_CYCLES = 3;
    localparam int LOCK_TIMEOUT = 200;
    localparam int SEARCHES = 4;
    localparam real REFL = 0.2362;
    localparam real REFH = 0.2664;
    localparam real REFM = 0.2522;

    // No initial values, so every register and rst_n start unknown
    logic clk;
    logic rst_n;
    logic dec_l, dec_h, dec_m;
    wire [4:0] code;
    wire phr, phi, strb, rboff, lock;

    tune_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .dec_l(dec_l),
        .dec_h(dec_h),
        .dec_m(dec_m),
        .code (code),
        .phr  (phr),
        .phi  (phi),
        .strb (strb),
        .rboff(rboff),
        .lock (lock)
    );

    // Replica RC against nominal, one for each search
    real rc_scale [SEARCHES] = '{1.0, 1.075, 0.80, 1.30};
    real rc_now;

    logic checking;
    logic [9:0] seen_unknown;
    int samples;
    int reported;
    int locked;

    initial clk = 1'b0;
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Latch the decisions at the strobe from a simple replica
    function automatic real vcomp(input logic [4:0] at_code, input real scale);
        return 0.2533 / (scale * (0.7074 + 0.0213 * at_code));
    endfunction

    initial begin
        dec_l = 1'b0;
        dec_h = 1'b0;
        dec_m = 1'b0;
        rc_now = rc_scale[0];
    end

    always @(posedge strb) begin
        dec_l = vcomp(code, rc_now) > REFL;
        dec_h = vcomp(code, rc_now) > REFH;
        dec_m = vcomp(code, rc_now) > REFM;
    end

    // Sample every output bit, 0.3 ns off the grid of clock and reset edges
    initial begin
        logic [9:0] outputs;
        checking = 1'b0;
        seen_unknown = '0;
        samples = 0;
        reported = 0;
        #0.3;
        forever begin
            outputs = {code, phr, phi, strb, rboff, lock};
            if (checking) begin
                samples++;
                for (int bit_index = 0; bit_index < 10; bit_index++) begin
                    if ($isunknown(outputs[bit_index])) begin
                        seen_unknown[bit_index] = 1'b1;
                        if (reported < 20) begin
                            $display("unknown output bit %0d at %0.3f ns: %b", bit_index, $realtime, outputs);
                            reported++;
                        end
                    end
                end
            end
            #(SAMPLE_STEP);
        end
    end

    // Power up, reset, and run each search to lock
    initial begin
        int cycles;
        locked = 0;
        repeat (POWER_UP_CYCLES) @(posedge clk);
        $display("power-up outputs before reset: %b", {code, phr, phi, strb, rboff, lock});

        for (int search = 0; search < SEARCHES; search++) begin
            rc_now = rc_scale[search];
            @(negedge clk);
            #(CLOCK_PERIOD / 4) rst_n = 1'b0;
            if (search == 0) begin
                #(SAMPLE_STEP / 2) checking = 1'b1;
                $display("reset asserted at %0.3f ns", $realtime);
            end
            repeat (RESET_CYCLES) @(posedge clk);
            @(negedge clk);
            rst_n = 1'b1;

            // Count rising edges up to the one that sets LOCK, which must be low at the release
            cycles = 0;
            if (lock !== 1'b0) begin
                $display("search %0d: LOCK is %b at the reset release", search, lock);
                cycles = LOCK_TIMEOUT;
            end
            while (lock !== 1'b1 && cycles < LOCK_TIMEOUT) begin
                @(posedge clk);
                cycles++;
                #(SAMPLE_STEP);
            end
            if (lock === 1'b1 && cycles < LOCK_TIMEOUT) begin
                locked++;
                $display("search %0d: rc_scale %0.3f, code %0d, lock after %0d cycles", search, rc_now, code, cycles);
            end else begin
                $display("search %0d: rc_scale %0.3f, no lock in %0d cycles", search, rc_now, LOCK_TIMEOUT);
            end
            repeat (4) @(posedge clk);
        end

        $display("samples: %0d", samples);
        $display("searches: %0d, locked: %0d", SEARCHES, locked);
        $display("unknown bits: %b (code[4:0], phr, phi, strb, rboff, lock)", seen_unknown);
        $finish;
    end

endmodule
