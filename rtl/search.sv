// ----------------------------------------------------------------------------
// search.sv : successive-approximation search and fast-settle sequence
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       overload,
    output logic [4:0] code,
    output logic       fast,
    output logic       cmp_enable,
    output logic       done,
    output logic       hold
);

    typedef enum logic [1:0] {
        START,
        TRIAL,
        SETTLE,
        FINISHED
    } state_t;

    localparam int TRIAL_CYCLES  = 3;
    localparam int SETTLE_CYCLES = 64;

    state_t     state;
    logic [4:0] trial;
    logic [1:0] phase;
    logic [5:0] settle_count;
    logic [1:0] overload_sync;

    // The overload detector runs without the clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) overload_sync <= '0;
        else        overload_sync <= {overload_sync[0], overload};
    end

    // The servo runs in fast-settle mode through reset, so the gate of the
    // input device is at its operating point when the search starts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= START;
            code         <= '0;
            trial        <= '0;
            phase        <= '0;
            settle_count <= '0;
            fast         <= 1'b1;
            cmp_enable   <= 1'b0;
            done         <= 1'b0;
            hold         <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state      <= TRIAL;
                    trial      <= 5'b10000;
                    code       <= 5'b10000;
                    phase      <= '0;
                    fast       <= 1'b0;
                    cmp_enable <= 1'b1;
                end

                // The decision read here was taken on the falling edge of the
                // third cycle. A bit is kept while sense is below vtarget.
                TRIAL: begin
                    if (phase == 2'(TRIAL_CYCLES - 1)) begin
                        phase <= '0;
                        trial <= trial >> 1;
                        code  <= (decision ? code & ~trial : code) | (trial >> 1);
                        // The kick plates go to vdd here, while the
                        // follower still drives the DAC gate line.
                        if (trial[0]) begin
                            state        <= SETTLE;
                            settle_count <= '0;
                            cmp_enable   <= 1'b0;
                            fast         <= 1'b1;
                            hold         <= 1'b1;
                        end
                    end else begin
                        phase <= phase + 2'd1;
                    end
                end

                SETTLE: begin
                    if (settle_count == 6'(SETTLE_CYCLES - 1)) begin
                        state <= FINISHED;
                        fast  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        settle_count <= settle_count + 6'd1;
                    end
                end

                // An overload after calibration runs the settle count again,
                // with the bypasses left open. The detector is ignored during
                // the trials and while a count runs.
                FINISHED: begin
                    if (overload_sync[1]) begin
                        state        <= SETTLE;
                        settle_count <= '0;
                        fast         <= 1'b1;
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

endmodule
