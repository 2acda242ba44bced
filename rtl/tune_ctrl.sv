// Filter tuning search

module tune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec_l,
    input  logic       dec_h,
    input  logic       dec_m,
    input  logic [1:0] mode,
    output logic [4:0] code,
    output logic       phr,
    output logic       phi,
    output logic       strb,
    output logic       rboff,
    output logic       lock,
    output logic       s1,
    output logic       s2,
    output logic       s3,
    output logic       low,
    output logic [4:0] lcode
);

    localparam int unsigned SETTLE_CYCLES = 16;
    localparam logic [1:0] COARSE_START = 2'd1;
    localparam logic [2:0] FINE_MID = 3'b100;

    typedef enum logic [2:0] {
        SETTLE,
        RESET,
        INTEGRATE,
        HOLD,
        DONE
    } step_t;

    typedef enum logic [1:0] {
        COARSE,
        CHECK,
        FINE
    } search_t;

    typedef enum logic [1:0] {
        NONE,
        UP,
        DOWN
    } direction_t;

    step_t      step;
    search_t    search;
    direction_t direction;
    logic [3:0] settle_count;
    logic [1:0] coarse;
    logic [1:0] coarse_low;
    logic [2:0] fine;
    logic [2:0] fine_bit;

    assign code = {coarse, fine};

    // Decode MODE while RST_N is low, and hold it until the next reset
    always_latch begin
        if (!rst_n) begin
            s1  <= mode == 2'b00;
            s2  <= mode == 2'b10;
            s3  <= mode == 2'b01;
            low <= mode == 2'b10 || mode == 2'b11;
        end
    end

    // Gate the code of the low-mode sections
    assign lcode = low ? code : 5'b0;

    // Keep the bit under test while the capacitance is still too small
    logic [2:0] fine_kept;
    assign fine_kept = dec_m ? fine : fine & ~fine_bit;

    // Sequence and search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= SETTLE;
            search       <= COARSE;
            direction    <= NONE;
            settle_count <= '0;
            coarse       <= COARSE_START;
            coarse_low   <= '0;
            fine         <= FINE_MID;
            fine_bit     <= 3'b100;
            phr          <= 1'b1;
            phi          <= 1'b0;
            rboff        <= 1'b0;
            lock         <= 1'b0;
        end else begin
            case (step)
                SETTLE: begin
                    settle_count <= settle_count + 1'b1;
                    if (settle_count == 4'(SETTLE_CYCLES - 1)) step <= RESET;
                end

                RESET: begin
                    step <= INTEGRATE;
                    phr  <= 1'b0;
                    phi  <= 1'b1;
                end

                INTEGRATE: begin
                    step <= HOLD;
                    phi  <= 1'b0;
                end

                // Read the latched decisions and apply the next code
                HOLD: begin
                    step <= RESET;
                    phr  <= 1'b1;
                    case (search)
                        COARSE: begin
                            if (dec_h) begin
                                if (direction == DOWN) begin
                                    search     <= CHECK;
                                    coarse_low <= coarse;
                                    coarse     <= coarse + 1'b1;
                                    fine       <= 3'b000;
                                end else if (coarse == 2'd3) begin
                                    search <= FINE;
                                    fine   <= FINE_MID;
                                end else begin
                                    direction <= UP;
                                    coarse    <= coarse + 1'b1;
                                end
                            end else if (!dec_l) begin
                                if (direction == UP) begin
                                    search     <= CHECK;
                                    coarse_low <= coarse - 1'b1;
                                    fine       <= 3'b000;
                                end else if (coarse == 2'd0) begin
                                    search <= FINE;
                                    fine   <= FINE_MID;
                                end else begin
                                    direction <= DOWN;
                                    coarse    <= coarse - 1'b1;
                                end
                            end else begin
                                search <= FINE;
                                fine   <= FINE_MID;
                            end
                        end

                        // Settle a reversal at the lowest code of the upper value
                        CHECK: begin
                            search <= FINE;
                            fine   <= FINE_MID;
                            if (!dec_m) coarse <= coarse_low;
                        end

                        // Binary search, MSB first
                        FINE: begin
                            fine_bit <= fine_bit >> 1;
                            fine     <= fine_kept | (fine_bit >> 1);
                            if (fine_bit == 3'b001) begin
                                step  <= DONE;
                                rboff <= 1'b1;
                                lock  <= 1'b1;
                            end
                        end

                        default: search <= FINE;
                    endcase
                end

                default: step <= DONE;
            endcase
        end
    end

    // Strobe at the falling edge inside HOLD
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strb <= 1'b0;
        else strb <= (step == HOLD);
    end

endmodule
