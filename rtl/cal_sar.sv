// Six-bit successive-approximation trim search for the TFCS current.
`timescale 1ns/1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,      // async assert, released through two flops
    input  logic       bias_ok,
    input  logic       cmp,        // 1 while I_TF is above IREF
    output logic       strobe_en,  // gates the inverted clock into the comparator
    output logic       done,
    output logic [5:0] code
);

    localparam logic [5:0] RESET_CODE = 6'b100000;

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // BIAS_OK SYNCHRONISER
    logic bias_meta, bias_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
        end
    end

    // SEARCH
    typedef enum logic [1:0] {WAIT_BIAS, SEARCH, FINISHED} state_t;

    state_t     state;
    logic       bias_seen;  // synchronised bias_ok was high on the previous edge
    logic [5:0] trial;      // one-hot, the bit under test
    logic       phase;      // 0 while the loop settles, 1 during the strobe clock

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state     <= WAIT_BIAS;
            bias_seen <= 1'b0;
            trial     <= RESET_CODE;
            phase     <= 1'b0;
            code      <= RESET_CODE;
            done      <= 1'b0;
        end else begin
            case (state)
                WAIT_BIAS: begin
                    bias_seen <= bias_sync;
                    if (bias_sync && bias_seen) begin
                        state <= SEARCH;
                        trial <= RESET_CODE;
                        code  <= RESET_CODE;
                        phase <= 1'b0;
                    end
                end

                SEARCH: begin
                    phase <= ~phase;
                    if (phase) begin
                        // Higher code means lower current, so the bit stays while I_TF is still high.
                        if (trial[0]) begin
                            code  <= cmp ? code : (code & ~trial);
                            state <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            code  <= (cmp ? code : (code & ~trial)) | (trial >> 1);
                            trial <= trial >> 1;
                        end
                    end
                end

                default: begin
                    phase <= 1'b0;
                end
            endcase
        end
    end

    // Phase is a flop and is high only in SEARCH, so the gated clock sees no glitch.
    assign strobe_en = phase;

endmodule
