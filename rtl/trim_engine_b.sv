// Trim engine for the chopped detector, built on trim_sequencer (rtl/trim_engine.sv).
// Each output is a level that the detector retimes on its own edge of fck or fckq, so the
// engine sets every control of the control table by the frame of the decision alone. No window
// opens for RESET_HOLD_FRAMES after reset or PD_HOLD_FRAMES after pd falls. A change of
// channel puts two reset frames between decisions, so the detector's select never makes a
// channel on the edge where a gate takes or leaves channel n.

`timescale 1ns / 1ps

module trim_engine_b #(
    parameter int RESET_HOLD_FRAMES = 40,
    parameter int PD_HOLD_FRAMES = 40
) (
    input  logic        fck,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  trim_mask,
    input  logic        p,
    input  logic [14:0] code_in,
    input  logic        mission,
    output logic [4:0]  c2,
    output logic [4:0]  c3,
    output logic [4:0]  c4,
    output logic        sel2,
    output logic        sel3,
    output logic        sel4,
    output logic        a1,
    output logic        an,
    output logic        b1,
    output logic        bn,
    output logic        crossed,
    output logic        rst,
    output logic        stb,
    output logic        pd,
    output logic        done,
    output logic [2:0]  frozen,
    output logic        out_of_range
);

    logic       trimming;
    logic       settling;
    logic       switching;
    logic [3:0] frame;
    logic [1:0] select_channel;

    trim_sequencer #(
        .RESET_HOLD_FRAMES(RESET_HOLD_FRAMES),
        .PD_HOLD_FRAMES(PD_HOLD_FRAMES),
        .SWITCH_FRAMES(2)
    ) sequencer (
        .fck, .rst_n, .start, .trim_mask, .p, .code_in, .mission,
        .c2, .c3, .c4, .trimming, .settling, .switching, .frame, .channel(), .select_channel,
        .powered_down(pd), .done, .frozen, .out_of_range
    );

    // decision frames
    logic       deciding;
    logic       outer_pairs;

    assign deciding = trimming && !switching && !pd;
    assign outer_pairs = frame <= 4'd1 || frame == 4'd7 || frame == 4'd8;

    always_comb begin
        a1 = deciding && outer_pairs;
        bn = deciding && outer_pairs;
        an = deciding && frame >= 4'd2 && frame <= 4'd5;
        b1 = deciding && frame >= 4'd3 && frame <= 4'd6;
        crossed = deciding && frame >= 4'd2 && frame <= 4'd5;
        rst = !deciding || frame == 4'd10;
        stb = deciding && frame == 4'd10;
        sel2 = (trimming || settling) && !pd && select_channel == 2'd0;
        sel3 = (trimming || settling) && !pd && select_channel == 2'd1;
        sel4 = (trimming || settling) && !pd && select_channel == 2'd2;
    end

endmodule
