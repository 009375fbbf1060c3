// Self-checking testbench of trim_engine around a decision-level reference model.

`timescale 1ns / 1ps

module trim_engine_tb;

    localparam real FRAME_NS = 2.5;
    localparam int FRAME_LIMIT = 1500;
    localparam int MAX_SEQUENCE = 40;

    logic        fck = 1'b0;
    logic        rst_n;
    logic        start;
    logic [2:0]  trim_mask;
    logic        p;
    logic [14:0] code_in;
    logic        mission = 1'b0;
    logic [4:0]  c2, c3, c4;
    logic        sel2, sel3, sel4, rst, int1, intn, stb, pd, done, out_of_range;
    logic [2:0]  frozen;

    always #(FRAME_NS / 2) fck = ~fck;

    trim_engine dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL case %0d: %s", cases, message);
    endtask

    function automatic logic [4:0] code_of(input int channel);
        return channel == 0 ? c2 : channel == 1 ? c3 : c4;
    endfunction

    // detector model
    // The detector retimes every control on fck and decides at its retimed strobe from the
    // code that its window saw. A channel is late (p = 1) when its code lies above the
    // crossing, the code at which its skew is zero. pd clears p, and the latch wakes with
    // a stale value, after pd falls and at the start of every case.
    real  crossing [3];
    logic stale;
    logic rst_r, int1_r, intn_r, stb_r;
    logic [2:0] sel_r;
    int   window_code;
    int   window_frames;
    int   first_pulses;
    int   channel_pulses;
    int   frames_since_pd = 1000;
    int   sequence_length [3];
    int   sequence_code [3][MAX_SEQUENCE];

    function automatic int selected(input logic [2:0] sel);
        return sel[0] ? 0 : sel[1] ? 1 : sel[2] ? 2 : -1;
    endfunction

    always @(posedge pd) p <= #0.3 1'b0;
    always @(negedge pd) p <= #0.3 stale;

    always @(posedge fck) begin
        rst_r <= rst;
        int1_r <= int1;
        intn_r <= intn;
        stb_r <= stb;
        sel_r <= {sel4, sel3, sel2};
    end

    // checks on the retimed controls, one frame after the engine
    always @(posedge fck) begin
        #0.1;
        if (pd) frames_since_pd = 0;
        else    frames_since_pd++;
        if (rst_n && !pd) begin
            if (rst_r) begin
                window_code = -1;
                window_frames = 0;
                first_pulses = 0;
                channel_pulses = 0;
            end else if (int1_r || intn_r || (window_frames > 0 && !stb_r)) begin
                int channel;
                channel = selected(sel_r);
                if (channel < 0 || $countones(sel_r) != 1) fail("window without exactly one channel selected");
                else if (window_code < 0) window_code = code_of(channel);
                else if (window_code != code_of(channel)) fail("code moved inside a window");
                if (window_frames == 0 && frames_since_pd <= 40)
                    fail($sformatf("window only %0d frames after pd fell", frames_since_pd));
                window_frames++;
                first_pulses += int1_r;
                channel_pulses += intn_r;
            end else if (stb_r) begin
                int channel;
                channel = selected(sel_r);
                if (window_frames != 9) fail($sformatf("window of %0d frames", window_frames));
                if (first_pulses != 8 || channel_pulses != 8)
                    fail($sformatf("window with %0d and %0d pulses", first_pulses, channel_pulses));
                if (channel >= 0 && window_code >= 0) begin
                    if (sequence_length[channel] < MAX_SEQUENCE)
                        sequence_code[channel][sequence_length[channel]] = window_code;
                    sequence_length[channel]++;
                    p <= #0.2 (real'(window_code) > crossing[channel]);
                end
                window_frames = 0;
            end
        end
    end

    // reference model
    // The same rules as the engine, written per decision: step by C - 2P + 1 with saturation,
    // freeze on C[k+1] = C[k-1] != C[k], out_of_range after four saturated decisions on a rail
    // or 32 decisions without a dither.
    int reference_code [MAX_SEQUENCE];

    task automatic reference(input real x, output int final_code, output int count, output bit out);
        int current, previous, next, rail;
        bit p_late, has_previous, saturated;
        current = 16;
        has_previous = 0;
        rail = 0;
        count = 0;
        out = 0;
        forever begin
            if (count < MAX_SEQUENCE) reference_code[count] = current;
            p_late = real'(current) > x;
            count++;
            saturated = p_late ? current == 0 : current == 31;
            next = saturated ? current : p_late ? current - 1 : current + 1;
            rail = saturated ? rail + 1 : 0;
            if (rail >= 4) begin
                out = 1;
                final_code = next;
                return;
            end
            if (has_previous && next == previous && next != current) begin
                final_code = next;
                return;
            end
            if (count >= 32) begin
                out = 1;
                final_code = next;
                return;
            end
            previous = current;
            has_previous = 1;
            current = next;
        end
    endtask

    // one trim run
    task automatic run_case(input logic [2:0] mask, input real x2, input real x3, input real x4,
                            input logic [14:0] stored, input logic stale_value);
        int frames;
        bit expect_out;
        cases++;
        crossing[0] = x2;
        crossing[1] = x3;
        crossing[2] = x4;
        stale = stale_value;
        for (int channel = 0; channel < 3; channel++) sequence_length[channel] = 0;

        rst_n = 1'b0;
        start = 1'b0;
        trim_mask = mask;
        code_in = stored;
        p = stale_value;
        repeat (3) @(negedge fck);
        rst_n = 1'b1;
        repeat (4) @(negedge fck);
        if (c2 !== stored[4:0] || c3 !== stored[9:5] || c4 !== stored[14:10])
            fail("stored codes not loaded after reset");
        if (pd !== 1'b0) fail("detector powered down outside mission mode");

        start = 1'b1;
        frames = 0;
        do begin
            @(negedge fck);
            frames++;
        end while (!done && frames < FRAME_LIMIT);
        start = 1'b0;
        if (!done) begin
            fail($sformatf("no done after %0d frames", FRAME_LIMIT));
            return;
        end

        expect_out = 0;
        for (int channel = 0; channel < 3; channel++) begin
            logic [4:0] stored_code;
            stored_code = stored[5 * channel +: 5];
            if (mask[channel]) begin
                int final_code, count;
                bit out;
                reference(crossing[channel], final_code, count, out);
                expect_out |= out;
                if (code_of(channel) !== 5'(final_code))
                    fail($sformatf("channel %0d ends at %0d, model %0d", channel + 2, code_of(channel), final_code));
                if (sequence_length[channel] != count)
                    fail($sformatf("channel %0d took %0d decisions, model %0d", channel + 2, sequence_length[channel], count));
                for (int k = 0; k < count && k < sequence_length[channel] && k < MAX_SEQUENCE; k++)
                    if (sequence_code[channel][k] != reference_code[k])
                        fail($sformatf("channel %0d decision %0d at code %0d, model %0d",
                                       channel + 2, k, sequence_code[channel][k], reference_code[k]));
                if (frozen[channel] !== 1'b1) fail($sformatf("channel %0d not frozen", channel + 2));
            end else begin
                if (code_of(channel) !== stored_code)
                    fail($sformatf("untrimmed channel %0d moved to %0d", channel + 2, code_of(channel)));
                if (sequence_length[channel] != 0) fail($sformatf("untrimmed channel %0d was run", channel + 2));
            end
        end
        if (out_of_range !== expect_out) fail($sformatf("out_of_range %b, model %b", out_of_range, expect_out));
    endtask

    // mission mode: codes follow code_in, start is ignored, and the first window after it
    // comes 40 frames after pd falls (checked by the detector model)
    task automatic mission_case(input logic [14:0] first, input logic [14:0] second);
        cases++;
        rst_n = 1'b0;
        start = 1'b0;
        trim_mask = 3'b001;
        code_in = first;
        crossing[0] = 20.4;
        crossing[1] = 16.0;
        crossing[2] = 16.0;
        for (int channel = 0; channel < 3; channel++) sequence_length[channel] = 0;
        repeat (3) @(negedge fck);
        rst_n = 1'b1;
        mission = 1'b1;
        repeat (5) @(negedge fck);
        if (pd !== 1'b1) fail("pd low in mission mode");
        if ({c4, c3, c2} !== first) fail("codes do not follow code_in in mission mode");

        code_in = second;
        start = 1'b1;
        repeat (5) @(negedge fck);
        if ({c4, c3, c2} !== second) fail("codes do not follow a new code_in in mission mode");
        if (rst !== 1'b1 || int1 !== 1'b0 || intn !== 1'b0 || stb !== 1'b0)
            fail("detector driven in mission mode");
        start = 1'b0;

        mission = 1'b0;
        repeat (4) @(negedge fck);
        if (pd !== 1'b0) fail("pd high after mission mode");
        start = 1'b1;
        begin
            int frames;
            frames = 0;
            do begin
                @(negedge fck);
                frames++;
            end while (!done && frames < FRAME_LIMIT);
            if (!done) fail("no done after mission mode");
        end
        start = 1'b0;
        begin
            int final_code, count;
            bit out;
            reference(crossing[0], final_code, count, out);
            if (c2 !== 5'(final_code)) fail($sformatf("channel 2 ends at %0d after mission mode, model %0d", c2, final_code));
            if (c3 !== second[9:5] || c4 !== second[14:10]) fail("untrimmed codes lost after mission mode");
        end
    endtask

    // reset test: every output known while reset holds, with unknown inputs
    task automatic reset_test;
        logic [27:0] outputs;
        rst_n = 1'b0;
        start = 1'bx;
        trim_mask = 3'bxxx;
        p = 1'bx;
        code_in = 'x;
        #3.1;
        for (int sample = 0; sample < 4; sample++) begin
            outputs = {c2, c3, c4, sel2, sel3, sel4, rst, int1, intn, stb, pd, done, frozen, out_of_range};
            for (int bit_index = 0; bit_index < 28; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown_outputs++;
            #(FRAME_NS);
        end
        if (unknown_outputs != 0) $display("FAIL reset: %0d unknown output samples", unknown_outputs);
    endtask

    initial begin
        reset_test();

        // channel 2 alone, the typical -8 ps route at about 1.2 ps a code
        run_case(3'b001, 22.7, 16.0, 16.0, {5'd16, 5'd16, 5'd0}, 1'b1);
        run_case(3'b001, 22.7, 16.0, 16.0, {5'd16, 5'd16, 5'd0}, 1'b0);
        // crossings next to each rail
        run_case(3'b110, 16.0, 0.5, 30.5, {5'd3, 5'd9, 5'd27}, 1'b1);
        // beyond each rail, and a crossing on a code
        run_case(3'b111, -2.0, 33.0, 16.0, {5'd0, 5'd0, 5'd0}, 1'b0);
        run_case(3'b011, 31.0, 31.2, 7.0, {5'd12, 5'd0, 5'd0}, 1'b1);
        // half codes either side of mid-code, and a far low crossing
        run_case(3'b111, 16.5, 15.5, 1.3, {5'd1, 5'd2, 5'd4}, 1'b0);
        // channels 2 and 4 with channel 3 stored
        run_case(3'b101, 8.2, 3.0, 24.9, {5'd21, 5'd13, 5'd5}, 1'b1);
        // nothing to trim
        run_case(3'b000, 10.0, 10.0, 10.0, {5'd7, 5'd8, 5'd9}, 1'b0);
        // mission mode, then a trim after pd falls
        mission_case({5'd30, 5'd2, 5'd11}, {5'd4, 5'd25, 5'd19});

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
