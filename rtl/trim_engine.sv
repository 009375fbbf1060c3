// Skew trim engine of wavealign.
// trim_sequencer walks one channel's delay code at a time by C[k+1] = C[k] - 2P[k] + 1 from
// mid-code, through decisions of eleven frames (reset, nine window frames, strobe), and reads
// each decision at the end of the next decision's reset frame. A channel freezes when its code
// dithers, or with out_of_range after four saturated decisions on a rail or 32 decisions
// without a dither. In mission mode the codes follow code_in and pd powers the detector down,
// and no trim starts until a hold count after reset and after pd falls has run out.
// trim_engine is the top for the unchopped detector, which retimes every control on fck.

`timescale 1ns / 1ps

module trim_sequencer #(
    parameter int RESET_HOLD_FRAMES = 40,
    parameter int PD_HOLD_FRAMES = 40,
    parameter int SWITCH_FRAMES = 2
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
    output logic        trimming,
    output logic        settling,
    output logic        switching,
    output logic [3:0]  frame,
    output logic [1:0]  channel,
    output logic [1:0]  select_channel,
    output logic        powered_down,
    output logic        done,
    output logic [2:0]  frozen,
    output logic        out_of_range
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [4:0] TOP_CODE = 5'd31;
    localparam int LAST_FRAME = 10;
    localparam int MAX_DECISIONS = 32;
    localparam int RAIL_DECISIONS = 4;
    localparam int LONGEST_HOLD = RESET_HOLD_FRAMES > PD_HOLD_FRAMES ? RESET_HOLD_FRAMES : PD_HOLD_FRAMES;
    localparam int HOLD_WIDTH = LONGEST_HOLD > 1 ? $clog2(LONGEST_HOLD + 1) : 1;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIM} state_t;

    // reset release and start, synchronised to fck
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge fck or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge fck or negedge reset_n) begin
        if (!reset_n) start_sync <= 3'b000;
        else          start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // mission mode, a static pin
    logic [1:0] mission_sync;

    always_ff @(posedge fck or negedge reset_n) begin
        if (!reset_n) mission_sync <= 2'b00;
        else          mission_sync <= {mission_sync[0], mission};
    end

    // The detector's bias needs time to settle after reset and after power-down, so the count
    // starts at reset and a trim waits in SETTLE until it has run out. The count stands still
    // while pd is high, and pd's fall raises it to PD_HOLD_FRAMES at least. A power-down
    // early in the reset hold must not cut it short, because the decoupling that is still
    // charging keeps its shortfall through pd.
    logic                  pd_last;
    logic [HOLD_WIDTH-1:0] hold_count;

    always_ff @(posedge fck or negedge reset_n) begin
        if (!reset_n) begin
            pd_last <= 1'b0;
            hold_count <= HOLD_WIDTH'(RESET_HOLD_FRAMES);
        end else begin
            pd_last <= mission_sync[1];
            if (pd_last && !mission_sync[1] && hold_count < HOLD_WIDTH'(PD_HOLD_FRAMES))
                hold_count <= HOLD_WIDTH'(PD_HOLD_FRAMES);
            else if (!pd_last && hold_count != 0)
                hold_count <= hold_count - 1'b1;
        end
    end

    assign powered_down = pd_last;

    // sequencer state
    state_t      state;
    logic [2:0]  pending;       // channels still to trim
    logic [1:0]  switch_count;
    logic [1:0]  last_channel;
    logic        finishing;     // switch frames after the last channel froze
    logic        loaded;
    logic        strobed;       // a decision of this channel waits to be read
    logic [4:0]  code [3];
    logic [4:0]  previous_code;
    logic        have_previous;
    logic [2:0]  rail_run;
    logic [5:0]  decisions;

    // update rule
    logic [4:0]  current_code;
    logic [4:0]  next_code;
    logic        saturating;
    logic        dither;
    logic        rail_out;
    logic        count_out;
    logic [5:0]  decisions_next;
    logic [2:0]  rail_run_next;
    logic [2:0]  remaining;

    assign current_code = code[channel];
    assign saturating = p ? (current_code == 5'd0) : (current_code == TOP_CODE);
    assign next_code = saturating ? current_code
                     : p ? current_code - 5'd1 : current_code + 5'd1;
    assign rail_run_next = saturating ? rail_run + 3'd1 : 3'd0;
    assign decisions_next = decisions + 6'd1;
    assign dither = have_previous && next_code == previous_code && next_code != current_code;
    assign rail_out = rail_run_next >= 3'(RAIL_DECISIONS);
    assign count_out = decisions_next >= 6'(MAX_DECISIONS) && !dither;
    assign remaining = pending & ~(3'b001 << channel);

    // lowest channel still pending
    function automatic logic [1:0] first_channel(input logic [2:0] set);
        if (set[0])      return 2'd0;
        else if (set[1]) return 2'd1;
        else             return 2'd2;
    endfunction

    // The detector's select keeps the old channel through the first switch frame, where the
    // retimed bn still holds from the read frame, and takes the new one in the second. The
    // same frames follow the last channel, so the select drops only after bn is off.
    assign switching = SWITCH_FRAMES > 0 && switch_count != 0;
    assign select_channel = state != TRIM ? first_channel(pending)
                          : switch_count == 2'(SWITCH_FRAMES) && SWITCH_FRAMES > 1 ? last_channel
                          : channel;

    always_ff @(posedge fck or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            frame <= '0;
            channel <= '0;
            switch_count <= '0;
            last_channel <= '0;
            finishing <= 1'b0;
            pending <= '0;
            loaded <= 1'b0;
            strobed <= 1'b0;
            code[0] <= MID_CODE;
            code[1] <= MID_CODE;
            code[2] <= MID_CODE;
            previous_code <= MID_CODE;
            have_previous <= 1'b0;
            rail_run <= '0;
            decisions <= '0;
            done <= 1'b0;
            frozen <= '0;
            out_of_range <= 1'b0;
        end else begin
            // stored codes, once after reset and all through mission mode
            if (!loaded || powered_down) begin
                loaded <= 1'b1;
                code[0] <= code_in[4:0];
                code[1] <= code_in[9:5];
                code[2] <= code_in[14:10];
            end

            case (state)
                IDLE: begin
                    if (start_edge && loaded && !powered_down) begin
                        done <= 1'b0;
                        out_of_range <= 1'b0;
                        frozen <= frozen & ~trim_mask;
                        pending <= trim_mask;
                        if (trim_mask == 3'b000) done <= 1'b1;
                        else                     state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (powered_down) begin
                        state <= IDLE;
                    end else if (hold_count == 0) begin
                        state <= TRIM;
                        channel <= first_channel(pending);
                        code[first_channel(pending)] <= MID_CODE;
                        frame <= '0;
                        strobed <= 1'b0;
                        have_previous <= 1'b0;
                        rail_run <= '0;
                        decisions <= '0;
                    end
                end

                TRIM: begin
                    if (powered_down) begin
                        // mission mode abandons the trim
                        state <= IDLE;
                        frame <= '0;
                        switch_count <= '0;
                        finishing <= 1'b0;
                        pending <= '0;
                    end else if (switching) begin
                        switch_count <= switch_count - 2'd1;
                        if (switch_count == 2'd1 && finishing) begin
                            state <= IDLE;
                            done <= 1'b1;
                            finishing <= 1'b0;
                        end
                    end else if (frame == 0 && strobed) begin
                        // p holds the decision strobed one frame ago
                        strobed <= 1'b0;
                        decisions <= decisions_next;
                        rail_run <= rail_run_next;
                        previous_code <= current_code;
                        have_previous <= 1'b1;
                        code[channel] <= next_code;

                        if (rail_out || count_out || dither) begin
                            frozen[channel] <= 1'b1;
                            if (rail_out || count_out) out_of_range <= 1'b1;
                            pending[channel] <= 1'b0;
                            frame <= '0;

                            if (remaining == 3'b000 && SWITCH_FRAMES == 0) begin
                                state <= IDLE;
                                done <= 1'b1;
                            end else if (remaining == 3'b000) begin
                                switch_count <= 2'(SWITCH_FRAMES);
                                last_channel <= channel;
                                finishing <= 1'b1;
                            end else begin
                                switch_count <= 2'(SWITCH_FRAMES);
                                last_channel <= channel;
                                channel <= first_channel(remaining);
                                code[first_channel(remaining)] <= MID_CODE;
                                have_previous <= 1'b0;
                                rail_run <= '0;
                                decisions <= '0;
                            end
                        end else begin
                            frame <= 4'd1;
                        end
                    end else if (frame == 4'(LAST_FRAME)) begin
                        frame <= '0;
                        strobed <= 1'b1;
                    end else begin
                        frame <= frame + 4'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign trimming = state == TRIM;
    assign settling = state == SETTLE;
    assign c2 = code[0];
    assign c3 = code[1];
    assign c4 = code[2];

endmodule

module trim_engine (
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
    output logic        rst,
    output logic        int1,
    output logic        intn,
    output logic        stb,
    output logic        pd,
    output logic        done,
    output logic [2:0]  frozen,
    output logic        out_of_range
);

    logic       trimming;
    logic [3:0] frame;
    logic [1:0] channel;

    // no hold after reset and no switch frames, as the unchopped detector was built
    trim_sequencer #(
        .RESET_HOLD_FRAMES(0),
        .PD_HOLD_FRAMES(40),
        .SWITCH_FRAMES(0)
    ) sequencer (
        .fck, .rst_n, .start, .trim_mask, .p, .code_in, .mission,
        .c2, .c3, .c4, .trimming, .settling(), .switching(), .frame, .channel,
        .select_channel(), .powered_down(pd), .done, .frozen, .out_of_range
    );

    // detector controls
    always_comb begin
        rst = !trimming || frame == 0;
        int1 = trimming && frame >= 1 && frame <= 9 && frame != 5;
        intn = trimming && frame >= 1 && frame <= 9 && frame != 9;
        stb = trimming && frame == 4'd10;
        sel2 = trimming && channel == 2'd0;
        sel3 = trimming && channel == 2'd1;
        sel4 = trimming && channel == 2'd2;
    end

endmodule
