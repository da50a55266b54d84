// Jinpeak controller reference model

`timescale 1ns / 1ps

module jp_ctrl_model (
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
    output logic       valid,
    output int         phase
);

    // Controller parameters from the README
    localparam int RESTORE_CLOCKS = 200;
    localparam int WAKE_LEAST = 210;
    localparam int WAKE_MOST = 800;
    localparam int NULL_CLOCKS = 14;
    localparam int ARM_CLOCKS = 2;
    localparam int BLANK_CLOCKS = 28;
    localparam int REFRESH_CLOCKS = 2000;
    localparam int RESET_CLOCKS = 3;
    localparam int SETTLE_CLOCKS = 80;
    localparam int VALID_CLOCKS = 3;
    localparam int HOLD_LEAST = 5;
    localparam int HOLD_MOST = 200;

    localparam int OFF = 0, WAKE = 1, RESET = 2, TRACK = 3, CLOSED = 4, HOLD = 5;

    int elapsed;
    int settled;
    bit fallen;
    bit enable_first, enable_seen;
    bit peak_first, peak_seen;

    function automatic int clamp(int value, int least, int most);
        if (value < least) return least;
        if (value > most) return most;
        return value;
    endfunction

    task automatic clear();
        pd = 1;
        {restore, gate, hold, reset, arm, valid} = '0;
        phase = OFF;
        elapsed = 0;
        settled = 1 << 20;
        fallen = 0;
    endtask

    initial clear();

    // The clock, synchronisers included, stands still in OFF while ENABLE is low
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear();
            {enable_first, enable_seen} = 2'b00;
            {peak_first, peak_seen} = 2'b11;
        end else if (enable || phase != OFF) begin
            step(enable_seen, peak_seen);
            enable_seen = enable_first;
            enable_first = enable;
            peak_seen = peak_first;
            peak_first = peak;
        end
    end

    // Advance one clock on the synchronised inputs
    // The outputs are registered, so they show the phase as it stood before this clock.
    // GATE is the exception: it falls on the clock that takes the rise of PEAK, which
    // keeps the close within three clocks of the rise at the pin.
    task automatic step(bit on, bit high);
        bit looking, closing;

        looking = phase == TRACK && elapsed >= BLANK_CLOCKS;
        closing = looking && fallen && high;

        pd = !on || phase == OFF;
        restore = on && phase == WAKE && elapsed < RESTORE_CLOCKS;
        gate = on && phase == TRACK && !closing;
        hold = on && phase == HOLD;
        reset = on && phase == RESET;
        arm = on && phase == TRACK && elapsed >= NULL_CLOCKS
            && elapsed < NULL_CLOCKS + ARM_CLOCKS;
        valid = on && phase == HOLD && elapsed >= VALID_CLOCKS;

        // ENABLE low takes every phase to OFF
        if (!on) begin
            phase = OFF;
            elapsed = 0;
            settled = 1 << 20;
            fallen = 0;
            return;
        end

        elapsed++;
        settled++;
        case (phase)
            OFF: begin
                phase = WAKE;
                elapsed = 0;
            end

            WAKE:
                if (elapsed >= clamp(wake_cycles, WAKE_LEAST, WAKE_MOST)) begin
                    phase = RESET;
                    elapsed = 0;
                    settled = 0;
                end

            // The settling count starts on the clock that leaves WAKE or TRACK, and the reset
            // ends on the clock after it reaches SETTLE_CLOCKS
            RESET:
                if (elapsed >= RESET_CLOCKS && settled > SETTLE_CLOCKS) begin
                    phase = TRACK;
                    elapsed = 0;
                    fallen = 0;
                end

            TRACK:
                if (closing) begin
                    phase = CLOSED;
                    settled = 0;
                end else if (looking && !high) begin
                    fallen = 1;
                end else if (!fallen && high && elapsed >= REFRESH_CLOCKS) begin
                    phase = RESET;
                    elapsed = 0;
                end

            CLOSED: begin
                phase = HOLD;
                elapsed = 0;
            end

            HOLD:
                if (elapsed >= clamp(hold_cycles, HOLD_LEAST, HOLD_MOST)) begin
                    phase = RESET;
                    elapsed = 0;
                end
        endcase
    endtask

endmodule
