// Sequencer with a settled start

`timescale 1ns/1ps

// Bench-only wrapper for decks that start from the regulated state. At 0.1 ns
// it presets the sequencer's registers to what they hold after a long run
// with the pins as they are then, and releases them 1 ns later.
module sequencer_settled (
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

    sequencer dut (.*);

    logic [5:0] start_code;
    logic [2:0] start_count;
    logic [4:1] start_active;

    initial begin
        // Sample the pins after their bridges have delivered them
        // The first pin events reach Icarus a few ps after time zero, so a
        // preset taken at 1 ps read SET as 0 and started with one stage.
        #0.1;
        start_code  = set < 6'd12 ? 6'd12 : set > 6'd50 ? 6'd50 : set;
        start_count = all_stages ? 3'd4 : start_code <= 6'd12 ? 3'd1 : start_code <= 6'd25 ? 3'd2
                      : start_code <= 6'd38 ? 3'd3 : 3'd4;
        start_active = 4'b1111 >> (3'd4 - start_count);

        // Preset pin sampling and state
        force dut.reset_pipe      = 2'b11;
        force dut.wake_meta       = 1'b0;
        force dut.wake_sync       = 1'b0;
        force dut.en_meta         = en;
        force dut.en_sync         = en;
        force dut.all_meta        = all_stages;
        force dut.all_sync        = all_stages;
        force dut.set_meta        = set;
        force dut.set_sync        = set;
        force dut.set_last        = set;
        force dut.en_on           = en;
        force dut.all_on          = all_stages;
        force dut.set_word        = set;
        force dut.code            = start_code;
        force dut.clken           = start_active;
        force dut.byp             = ~start_active;
        force dut.dwell_count     = '0;
        force dut.discharge_count = '0;
        force dut.pump_first      = 1'b0;

        // Release into normal operation
        #1;
        release dut.reset_pipe;
        release dut.wake_meta;
        release dut.wake_sync;
        release dut.en_meta;
        release dut.en_sync;
        release dut.all_meta;
        release dut.all_sync;
        release dut.set_meta;
        release dut.set_sync;
        release dut.set_last;
        release dut.en_on;
        release dut.all_on;
        release dut.set_word;
        release dut.code;
        release dut.clken;
        release dut.byp;
        release dut.dwell_count;
        release dut.discharge_count;
        release dut.pump_first;
    end

endmodule
