// Jinpeak channel controller

`timescale 1ns / 1ps

module jp_ctrl #(
    parameter int RESTORE_CYCLES = 200,
    parameter int WAKE_MIN = 210,
    parameter int WAKE_MAX = 800,
    parameter int NULL_CYCLES = 14,
    parameter int ARM_CYCLES = 2,
    parameter int BLANK_CYCLES = 28,
    parameter int REFRESH_CYCLES = 2000,
    parameter int RESET_CYCLES = 3,
    parameter int SETTLE_CYCLES = 80,
    parameter int VALID_DELAY = 3,
    parameter int HOLD_MAX = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] hold_cycles,
    input  logic [9:0] wake_cycles,
    input  logic       peak,
    output logic       pd,
    output logic       restore,
    output logic       gate,
    output logic       hold,
    output logic       reset,
    output logic       arm,
    output logic       valid
);

    localparam int HOLD_MIN = VALID_DELAY + 2;

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        WAKE   = 3'd1,
        RESET  = 3'd2,
        TRACK  = 3'd3,
        CLOSED = 3'd4,
        HOLD   = 3'd5
    } state_t;

    state_t state;
    logic [10:0] count;
    logic [6:0] since_peak;
    logic [1:0] enable_sync;
    logic [1:0] peak_sync;
    logic fallen;
    logic gclk;

    // Stop the clock in OFF; a rising ENABLE reopens it before the synchroniser sees it
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK(gclk),
        .GATE(enable | (state != OFF)),
        .CLK (clk)
    );

    // Clamp the programmed lengths
    logic [9:0] wake_length;
    logic [7:0] hold_length;

    always_comb begin
        if (wake_cycles > WAKE_MAX)
            wake_length = 10'(WAKE_MAX);
        else if (wake_cycles < WAKE_MIN)
            wake_length = 10'(WAKE_MIN);
        else
            wake_length = wake_cycles;
        if (hold_cycles > HOLD_MAX)
            hold_length = 8'(HOLD_MAX);
        else if (hold_cycles < HOLD_MIN)
            hold_length = 8'(HOLD_MIN);
        else
            hold_length = hold_cycles;
    end

    // Synchronise the asynchronous inputs
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            peak_sync <= 2'b11;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            peak_sync <= {peak_sync[0], peak};
        end
    end

    wire enabled = enable_sync[1];
    wire peak_high = peak_sync[1];

    // Sequence the channel
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            since_peak <= '1;
            fallen <= 1'b0;
        end else if (!enabled) begin
            state <= OFF;
            count <= '0;
            since_peak <= '1;
            fallen <= 1'b0;
        end else begin
            if (since_peak != '1)
                since_peak <= since_peak + 7'd1;

            case (state)
                OFF: begin
                    state <= WAKE;
                    count <= '0;
                end

                // Give the first reset the settling time of a post-peak one, because a
                // discharged CH pulls the shaper output when it is joined to it
                WAKE: begin
                    count <= count + 11'd1;
                    if (count + 11'd1 >= 11'(wake_length)) begin
                        state <= RESET;
                        count <= '0;
                        since_peak <= '0;
                    end
                end

                // End the reset only once the baseline after a peak has settled
                RESET: begin
                    count <= count + 11'd1;
                    if (count + 11'd1 >= RESET_CYCLES && since_peak >= SETTLE_CYCLES) begin
                        state <= TRACK;
                        count <= '0;
                        fallen <= 1'b0;
                    end
                end

                // Ignore PEAK while the core nulls CH, takes the arming charge off it and
                // the synchroniser flushes. PEAK senses the sink gate, so any low after
                // that is real conduction, also one that began during a reset and is
                // still running when the blanking ends.
                TRACK: begin
                    // Stop the count at its top, so a long fall never repeats ARM or the blanking
                    if (count != '1)
                        count <= count + 11'd1;
                    if (count >= BLANK_CYCLES) begin
                        if (!peak_high)
                            fallen <= 1'b1;
                        else if (fallen) begin
                            state <= CLOSED;
                            since_peak <= '0;
                        end
                    end
                    if (!fallen && peak_high && count + 11'd1 >= REFRESH_CYCLES) begin
                        state <= RESET;
                        count <= '0;
                    end
                end

                CLOSED: begin
                    state <= HOLD;
                    count <= '0;
                end

                HOLD: begin
                    count <= count + 11'd1;
                    if (count + 11'd1 >= 11'(hold_length)) begin
                        state <= RESET;
                        count <= '0;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // Drive the analog controls from the state
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b1;
            restore <= 1'b0;
            gate <= 1'b0;
            hold <= 1'b0;
            reset <= 1'b0;
            arm <= 1'b0;
            valid <= 1'b0;
        end else begin
            pd <= (state == OFF) || !enabled;
            restore <= enabled && state == WAKE && count < RESTORE_CYCLES;
            gate <= enabled && state == TRACK && !(fallen && count >= BLANK_CYCLES && peak_high);
            hold <= enabled && state == HOLD;
            reset <= enabled && state == RESET;
            arm <= enabled && state == TRACK && count >= NULL_CYCLES
                && count < NULL_CYCLES + ARM_CYCLES;
            valid <= enabled && state == HOLD && count >= VALID_DELAY;
        end
    end

endmodule
