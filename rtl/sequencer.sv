// Renvra stage sequencer

`timescale 1ns/1ps

module sequencer #(
    parameter int DWELL = 4,
    parameter int DISCHARGE_CYCLES = 40
) (
    input  logic       clk,
    input  logic       clk_free,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] set,
    input  logic       all_stages,
    input  logic       pump,
    output logic [4:1] clken,
    output logic [4:1] byp,
    output logic [5:0] code,
    output logic [2:0] stages,
    output logic       ready,
    output logic       gate_en
);

    localparam logic [5:0] CODE_MIN = 6'd12;
    localparam logic [5:0] CODE_MAX = 6'd50;
    localparam int DWELL_BITS = $clog2(DWELL + 1);
    localparam int TIMER_BITS = $clog2(DISCHARGE_CYCLES + 1);
    localparam logic [DWELL_BITS-1:0] DWELL_LOAD = DWELL_BITS'(DWELL);
    localparam logic [TIMER_BITS-1:0] TIMER_LOAD = TIMER_BITS'(DISCHARGE_CYCLES);

    function automatic logic [5:0] clamp_code(input logic [5:0] value);
        if (value < CODE_MIN)
            return CODE_MIN;
        if (value > CODE_MAX)
            return CODE_MAX;
        return value;
    endfunction

    function automatic logic [2:0] stage_map(input logic [5:0] value);
        if (value <= 6'd12)
            return 3'd1;
        if (value <= 6'd25)
            return 3'd2;
        if (value <= 6'd38)
            return 3'd3;
        return 3'd4;
    endfunction

    function automatic logic [2:0] count_active(input logic [4:1] bypassed);
        return 3'(!bypassed[1]) + 3'(!bypassed[2]) + 3'(!bypassed[3]) + 3'(!bypassed[4]);
    endfunction

    // Pick the lowest bypassed stage
    function automatic logic [4:1] next_to_enable(input logic [4:1] bypassed);
        return bypassed & (~bypassed + 4'd1);
    endfunction

    // Pick the highest active stage
    function automatic logic [4:1] next_to_bypass(input logic [4:1] bypassed);
        if (!bypassed[4])
            return 4'b1000;
        if (!bypassed[3])
            return 4'b0100;
        if (!bypassed[2])
            return 4'b0010;
        if (!bypassed[1])
            return 4'b0001;
        return 4'b0000;
    endfunction

    logic [1:0] reset_pipe;
    logic       rst_sync_n;

    logic       en_meta, en_sync;
    logic       all_meta, all_sync;
    logic [5:0] set_meta, set_sync, set_last;
    logic       pins_moved;
    logic       wake_meta, wake_sync;

    logic       en_on;
    logic       all_on;
    logic [5:0] set_word;

    logic [DWELL_BITS-1:0] dwell_count;
    logic [TIMER_BITS-1:0] discharge_count;

    logic [5:0] code_target;
    logic [2:0] count_target;
    logic [2:0] active;
    logic       busy;
    logic       finishing;
    logic [4:1] enable_stage;
    logic [4:1] bypass_stage;
    logic       start_enable;
    logic       start_bypass;
    logic       discharged;
    logic       inputs_moved;
    logic       pump_first;

    // Release reset on the free clock
    always_ff @(posedge clk_free or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_sync_n = reset_pipe[1];

    // Watch the pins on the free clock
    // Only this pair and the reset pipe run while GCLK is stopped. A pin that
    // differs from the accepted state raises gate_en, and the pin
    // synchronisers then run on the gated clock. The compare can glitch while
    // a pin moves, which at most wakes the gated clock for a few cycles.
    assign pins_moved = en != en_on || all_stages != all_on || set != set_word;

    always_ff @(posedge clk_free or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= pins_moved;
            wake_sync <= wake_meta;
        end
    end

    // Synchronise the pins on the gated clock
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            all_meta <= 1'b0;
            all_sync <= 1'b0;
            set_meta <= '0;
            set_sync <= '0;
            set_last <= '0;
        end else begin
            en_meta  <= en;
            en_sync  <= en_meta;
            all_meta <= all_stages;
            all_sync <= all_meta;
            set_meta <= set;
            set_sync <= set_meta;
            set_last <= set_sync;
        end
    end

    // Hold the decision of the first half
    // The comparator decides at both clock edges, and its latch holds the
    // first half's decision only until the falling edge, so the rising edge
    // alone would miss it.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            pump_first <= 1'b0;
        else
            pump_first <= pump;
    end

    // Derive targets and step conditions
    assign code_target  = en_on ? clamp_code(set_word) : CODE_MAX;
    assign count_target = !en_on ? 3'd0 : all_on ? 3'd4 : stage_map(code);
    assign active       = count_active(byp);
    assign busy         = dwell_count != '0;
    assign finishing    = dwell_count == DWELL_BITS'(1);
    assign discharged   = discharge_count == '0;

    // The next step starts on the edge that ends the last one's dwell, so
    // four stages come up in 4 x DWELL cycles. The dwell covers the level
    // shifter's switching time, while the node capacitor holds the node
    // between the stages.
    assign enable_stage = next_to_enable(byp);
    assign bypass_stage = next_to_bypass(byp);
    assign start_enable = en_on && active < count_target && (!busy || finishing);
    assign start_bypass = active > count_target && (!busy || finishing);

    // Accept pins and step the stages
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            en_on           <= 1'b0;
            all_on          <= 1'b0;
            set_word        <= '0;
            code            <= CODE_MAX;
            clken           <= '0;
            byp             <= '1;
            dwell_count     <= '0;
            discharge_count <= TIMER_LOAD;
        end else begin
            all_on <= all_sync;
            if (set_sync == set_last)
                set_word <= set_sync;

            if (en_on && !en_sync) begin
                // Stop every stage clock, then bypass from the input end
                en_on           <= 1'b0;
                code            <= CODE_MAX;
                clken           <= '0;
                dwell_count     <= '0;
                discharge_count <= TIMER_LOAD;
            end else if (!en_on && en_sync && discharged) begin
                // Load CODE with the first stage so a start-up never runs extra stages
                en_on       <= 1'b1;
                code        <= clamp_code(set_word);
                byp[1]      <= 1'b0;
                clken[1]    <= 1'b1;
                dwell_count <= DWELL_LOAD;
            end else begin
                // Move CODE deeper at once, shallower one step per pumping period
                // PUMP is sampled without a synchroniser because the latched
                // comparator output only changes a few ns after each CLK edge.
                if (en_on) begin
                    if (code_target > code)
                        code <= code_target;
                    else if (code_target < code && (pump || pump_first))
                        code <= code - 6'd1;
                end

                // Step one stage
                // BYP and CLKEN of a stage move on the same edge, because a
                // stage clocked into its own closed bypass forward-biases its
                // p-well on every transfer.
                if (start_enable) begin
                    byp         <= byp & ~enable_stage;
                    clken       <= clken | enable_stage;
                    dwell_count <= DWELL_LOAD;
                end else if (start_bypass) begin
                    byp         <= byp | bypass_stage;
                    clken       <= clken & ~bypass_stage;
                    dwell_count <= DWELL_LOAD;
                end else if (busy) begin
                    dwell_count <= dwell_count - DWELL_BITS'(1);
                end

                // Run the discharge timer once every stage is bypassed
                if (!en_on && byp == '1 && clken == '0 && !busy && !discharged)
                    discharge_count <= discharge_count - TIMER_BITS'(1);
            end
        end
    end

    // Report state and wake the clock gate
    assign stages = active;
    assign ready  = en_on && code == code_target && active == count_target && !busy;

    assign inputs_moved = en_sync != en_on || all_sync != all_on
                          || set_sync != set_word || set_last != set_word;
    assign gate_en = wake_sync || inputs_moved || code != code_target || active != count_target
                     || busy || (!en_on && !discharged);

endmodule
