// Tuning logic reset test
`timescale 1ns / 1ps

module logic_reset;

    localparam real CLOCK_PERIOD = 62.5;
    localparam real SAMPLE_STEP = 1.0;
    localparam int RESET_CYCLES = 4;
    localparam int POWER_UP_CYCLES = 3;
    localparam int LOCK_TIMEOUT = 200;
    localparam int SCALES = 4;
    localparam int MODES = 4;
    localparam int SEARCHES = SCALES * MODES;
    localparam int OUTPUT_BITS = 19;
    localparam real REFL = 0.2362;
    localparam real REFH = 0.2664;
    localparam real REFM = 0.2522;

    // No initial values, so every register, the latch, rst_n and mode start unknown
    logic clk;
    logic rst_n;
    logic [1:0] mode;
    logic dec_l, dec_h, dec_m;
    wire [4:0] code;
    wire [4:0] lcode;
    wire phr, phi, strb, rboff, lock;
    wire s1, s2, s3, low;

    tune_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .dec_l(dec_l),
        .dec_h(dec_h),
        .dec_m(dec_m),
        .mode (mode),
        .code (code),
        .phr  (phr),
        .phi  (phi),
        .strb (strb),
        .rboff(rboff),
        .lock (lock),
        .s1   (s1),
        .s2   (s2),
        .s3   (s3),
        .low  (low),
        .lcode(lcode)
    );

    // Replica RC against nominal, each run in every mode
    // The simple replica below has no mode of its own.
    real rc_scale [SCALES] = '{1.0, 1.075, 0.80, 1.30};
    real rc_now;

    logic checking;
    logic [OUTPUT_BITS-1:0] seen_unknown;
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

    // Gather the outputs in the order of the summary
    function automatic logic [OUTPUT_BITS-1:0] all_outputs();
        return {code, phr, phi, strb, rboff, lock, s1, s2, s3, low, lcode};
    endfunction

    // Sample every output bit, 0.3 ns off the grid of clock and reset edges
    initial begin
        logic [OUTPUT_BITS-1:0] outputs;
        checking = 1'b0;
        seen_unknown = '0;
        samples = 0;
        reported = 0;
        #0.3;
        forever begin
            outputs = all_outputs();
            if (checking) begin
                samples++;
                for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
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
        $display("power-up outputs before reset: %b", all_outputs());

        for (int search = 0; search < SEARCHES; search++) begin
            rc_now = rc_scale[search / MODES];

            // Set MODE a quarter period ahead of the reset, with RST_N still high after the first search
            @(negedge clk);
            mode = 2'(search % MODES);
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
                $display("search %0d: mode %0d, rc_scale %0.3f, code %0d, lock after %0d cycles, s1 s2 s3 low %b%b%b%b, lcode %0d",
                         search, mode, rc_now, code, cycles, s1, s2, s3, low, lcode);
            end else begin
                $display("search %0d: mode %0d, rc_scale %0.3f, no lock in %0d cycles", search, mode, rc_now, LOCK_TIMEOUT);
            end
            repeat (4) @(posedge clk);
        end

        $display("samples: %0d", samples);
        $display("searches: %0d, locked: %0d", SEARCHES, locked);
        $display("unknown bits: %b (code[4:0], phr, phi, strb, rboff, lock, s1, s2, s3, low, lcode[4:0])", seen_unknown);
        $finish;
    end

endmodule
