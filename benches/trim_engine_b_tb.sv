// Self-checking testbench of trim_engine_b around a model of the chopped detector.

`timescale 1ns / 1ps

module trim_engine_b_tb;

    localparam real FRAME_NS = 2.5;
    localparam real SLOT_NS = 0.625;
    localparam real OUTPUT_DELAY_NS = 0.15;
    parameter int FRAME_LIMIT = 1800;
    localparam int MAX_SEQUENCE = 40;
    parameter int RESET_HOLD = 40;
    parameter int PD_HOLD = 40;
    parameter string LABEL = "";
    localparam real PULSE_PS = 200.0;

    logic        fck = 1'b0;
    logic        fckq = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  trim_mask = 3'b000;
    logic        p = 1'b0;
    logic [14:0] code_in = '0;
    logic        mission = 1'b0;
    logic [4:0]  c2, c3, c4;
    logic        sel2, sel3, sel4, a1, an, b1, bn, crossed, rst, stb, pd, done, out_of_range;
    logic [2:0]  frozen;

    // fck rises in slot 4 and fckq one slot later, in slot 1
    always #(FRAME_NS / 2) fck = ~fck;
    always @(fck) fckq <= #(SLOT_NS) fck;

    trim_engine_b #(.RESET_HOLD_FRAMES(RESET_HOLD), .PD_HOLD_FRAMES(PD_HOLD)) dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40) $display("FAIL case %0d at %0t: %s", cases, $time, message);
    endtask

    function automatic logic [4:0] code_of(input int channel);
        return channel == 0 ? c2 : channel == 1 ? c3 : c4;
    endfunction

    function automatic int selected(input logic [2:0] sel);
        return $countones(sel) != 1 ? -1 : sel[0] ? 0 : sel[1] ? 1 : 2;
    endfunction

    // engine levels as the detector sees them, after the d_cosim output delay
    logic a1_d = 1'b0, an_d = 1'b0, b1_d = 1'b0, bn_d = 1'b0, cross_d = 1'b0, rst_d = 1'b1;
    logic stb_d = 1'b0, pd_d = 1'b0;
    logic [2:0] sel_d = 3'b000;

    always @(a1, an, b1, bn, crossed, rst, stb, pd, sel2, sel3, sel4)
        {a1_d, an_d, b1_d, bn_d, cross_d, rst_d, stb_d, pd_d, sel_d} <=
            #(OUTPUT_DELAY_NS) {a1, an, b1, bn, crossed, rst, stb, pd, sel4, sel3, sel2};

    // detector retiming, with the clocks stopped while pd is high
    logic a1_r = 1'b0, an_r = 1'b0, b1_r = 1'b0, bn_r = 1'b0;
    logic cross_c0 = 1'b0, cross_c1 = 1'b0, cross_c2 = 1'b0;
    logic rst_s = 1'b1, rst_f = 1'b1, stb_s = 1'b0, stb_f = 1'b0;
    logic [2:0] sel_r = 3'b000;
    logic cross_r, rst_r, stb_r;

    always @(posedge fck) if (!pd_d) begin
        an_r <= an_d;
        bn_r <= bn_d;
        cross_c0 <= cross_d;
        stb_f <= stb_d;
        sel_r <= sel_d;
    end

    always @(posedge fckq) if (!pd_d) begin
        cross_c1 <= cross_c0;
        stb_s <= stb_d;
    end

    always @(negedge fck) if (!pd_d) begin
        a1_r <= a1_d;
        b1_r <= b1_d;
        cross_c2 <= cross_c1;
        rst_f <= rst_d;
    end

    always @(negedge fckq) if (!pd_d) rst_s <= rst_d;

    assign cross_r = cross_c2 | (sel_r[0] & cross_c0) | (sel_r[1] & cross_c1);
    assign rst_r = rst_s & rst_f;
    assign stb_r = stb_s & ~stb_f;

    // levels of the interface table, frame 0 (reset) to 10 (strobe), as {a1 an b1 bn cross rst stb}
    function automatic logic [6:0] expected_levels(input int frame);
        logic outer;
        if (frame < 0) return 7'b0000010;
        outer = frame == 0 || frame == 1 || frame == 7 || frame == 8;
        return {outer, frame >= 2 && frame <= 5, frame >= 3 && frame <= 6, outer,
                frame >= 2 && frame <= 5, frame == 10, frame == 10};
    endfunction

    // pulses through each gate in a frame, as {A takes Q_1, A takes Q_n, B takes Q_1, B takes Q_n}
    function automatic logic [3:0] expected_pulses(input int frame);
        logic outer;
        outer = frame == 1 || frame == 2 || frame == 8 || frame == 9;
        return {outer, frame >= 3 && frame <= 6, frame >= 4 && frame <= 7, outer};
    endfunction

    // the same pulses with the output crossed
    function automatic logic [3:0] expected_crossed(input int frame);
        return {1'b0, frame >= 3 && frame <= 6, frame >= 4 && frame <= 7, 1'b0};
    endfunction

    // detector model
    // A channel is late (p = 1) when its code lies above the crossing, the code at which its
    // skew is zero. Its pulse is then narrower than channel 1's by one ps a code. Gate A's
    // source charges the capacitor that X meets, so the held difference Cs_a - Cs_b gains
    // channel 1's pulses and loses channel n's when the window runs as the table says. pd
    // clears p, and the latch wakes with a stale value after pd falls and at every case.
    real  crossing [3];
    logic stale;
    int   position = -1;
    logic [2:0] frame_sel = 3'b000;
    logic [2:0] decision_sel;
    logic [2:0] frame_frozen = 3'b000;
    logic [3:0] pulses [11];
    logic [3:0] pulses_crossed [11];
    int   first_pulses;
    int   channel_pulses;
    real  held;
    int   window_code;
    int   frames_since_release = 0;
    int   frames_since_pd = 1000;
    bit   after_release = 0;
    bit   after_pd = 0;
    int   shortest_reset_hold = 1000;
    int   shortest_pd_hold = 1000;
    int   decisions = 0;
    int   stray_pulses = 0;
    int   sequence_length [3];
    int   sequence_code [3][MAX_SEQUENCE];

    // the reset holds both capacitors at Vcm
    always @(posedge rst_r) begin
        held = 0.0;
        first_pulses = 0;
        channel_pulses = 0;
    end

    always @(posedge pd) p <= #0.3 1'b0;
    always @(negedge pd) p <= #0.3 stale;

    task automatic check_decision;
        for (int frame = 0; frame <= 10; frame++) begin
            if (pulses[frame] !== expected_pulses(frame))
                fail($sformatf("frame %0d: pulses A1 An B1 Bn %b, expected %b", frame, pulses[frame],
                               expected_pulses(frame)));
            if (pulses_crossed[frame] !== expected_crossed(frame))
                fail($sformatf("frame %0d: crossed pulses %b, expected %b", frame, pulses_crossed[frame],
                               expected_crossed(frame)));
        end
    endtask

    // engine levels, checked in every frame
    task automatic track_frame;
        logic [6:0] levels;
        logic [2:0] previous_sel;
        levels = {a1_d, an_d, b1_d, bn_d, cross_d, rst_d, stb_d};
        previous_sel = frame_sel;
        frame_sel = sel_d;

        // A read frame that freezes the channel starts no decision, and the reset follows.
        if (position == 10) check_decision();
        if (!rst_n || pd_d) begin
            position = -1;
        end else if (position == 0 && rst_d) begin
            if (frozen === frame_frozen) fail("decision left after its reset frame with no channel frozen");
            position = -1;
        end else if (position >= 0 && position < 10) position++;
        else if (!rst_d) position = 0;
        else position = -1;

        if (levels !== expected_levels(position))
            fail($sformatf("frame %0d: a1 an b1 bn cross rst stb %b, expected %b", position, levels,
                           expected_levels(position)));
        frame_frozen = frozen;
        if (position >= 0 && selected(sel_d) < 0) fail($sformatf("decision with select %b", sel_d));
        if (position == 0) begin
            if (sel_d !== previous_sel) fail("select changed with a reset frame");
            decision_sel = sel_d;
            window_code = -1;
            for (int frame = 0; frame <= 10; frame++) begin
                pulses[frame] = '0;
                pulses_crossed[frame] = '0;
            end
            if (after_release) begin
                if (frames_since_release < shortest_reset_hold) shortest_reset_hold = frames_since_release;
                after_release = 0;
            end
            if (after_pd) begin
                if (frames_since_pd < shortest_pd_hold) shortest_pd_hold = frames_since_pd;
                after_pd = 0;
            end
        end else if (position > 0 && sel_d !== decision_sel) begin
            fail("select changed inside a decision");
        end

        // the reset hold counts frames with pd low
        if (!rst_n) begin
            frames_since_release = 0;
            after_release = 1;
        end else if (!pd_d) begin
            frames_since_release++;
        end
        if (pd_d) begin
            frames_since_pd = 0;
            after_pd = 1;
        end else begin
            frames_since_pd++;
        end
    endtask

    // Q_n of slot n at its pulse gates
    task automatic pulse(input int slot);
        int   channel;
        logic a_one, a_channel, b_one, b_channel;
        real  width;
        if (pd_d) return;
        channel = selected(sel_r);
        if (a1_r && an_r) fail("gate A takes channel 1 and channel n together");
        if (b1_r && bn_r) fail("gate B takes channel 1 and channel n together");
        if ((an_r || bn_r) && channel < 0) fail($sformatf("gate takes channel n with select %b", sel_r));
        a_one = a1_r && slot == 1;
        b_one = b1_r && slot == 1;
        a_channel = an_r && channel >= 0 && slot == channel + 2;
        b_channel = bn_r && channel >= 0 && slot == channel + 2;
        if (rst_r || !(a_one || b_one || a_channel || b_channel)) return;

        if (position >= 0) begin
            pulses[position] |= {a_one, a_channel, b_one, b_channel};
            if (cross_r) pulses_crossed[position] |= {a_one, a_channel, b_one, b_channel};
        end
        if (position < 0) stray_pulses++;
        if (a_channel || b_channel) begin
            if (position >= 0 && window_code < 0) window_code = code_of(channel);
            else if (position >= 0 && window_code != code_of(channel)) fail("code moved inside a window");
            width = PULSE_PS - (real'(code_of(channel)) - crossing[channel]);
            channel_pulses++;
        end else begin
            width = PULSE_PS;
            first_pulses++;
        end
        if ((a_one || a_channel) != cross_r) held += width;
        else                                 held -= width;
    endtask

    // A select that makes on the edge where a gate takes or leaves channel n can pass a stale
    // sense or psi. A break alone only pulls the gate's inputs low. The old select and the gate
    // enables are read before the retiming flops update.
    always @(posedge fck) begin
        logic [2:0] old_sel;
        logic       old_enables;
        old_sel = sel_r;
        old_enables = an_r || bn_r;
        #0.2;
        if (sel_r !== old_sel && sel_r !== 3'b000 && (old_enables || an_r || bn_r))
            fail("select made on an edge where a gate takes or leaves channel n");
        track_frame();
        #(SLOT_NS / 2 - 0.2);
        pulse(1);
        #(SLOT_NS);
        pulse(2);
        #(SLOT_NS);
        pulse(3);
        #(SLOT_NS);
        pulse(4);
    end

    // decision at the retimed strobe
    always @(posedge stb_r) begin
        int channel;
        channel = selected(sel_r);
        decisions++;
        if (position != 10) fail($sformatf("strobe in frame %0d", position));
        if (first_pulses != 8 || channel_pulses != 8)
            fail($sformatf("window with %0d and %0d pulses", first_pulses, channel_pulses));
        if (channel >= 0 && window_code >= 0) begin
            if (sequence_length[channel] < MAX_SEQUENCE)
                sequence_code[channel][sequence_length[channel]] = window_code;
            sequence_length[channel]++;
        end
        p <= #0.2 (held > 0.0);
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

    task automatic wait_done;
        int frames;
        frames = 0;
        do begin
            @(negedge fck);
            frames++;
        end while (!done && frames < FRAME_LIMIT);
        if (!done) fail($sformatf("no done after %0d frames", FRAME_LIMIT));
    endtask

    // one trim run, started right after reset so that the reset hold is seen
    task automatic run_case(input logic [2:0] mask, input real x2, input real x3, input real x4,
                            input logic [14:0] stored, input logic stale_value);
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
        wait_done();
        start = 1'b0;
        if (!done) return;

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

    // mission mode: codes follow code_in, start is ignored, and a trim after pd falls waits
    // for the pd hold
    task automatic mission_case(input logic [14:0] first, input logic [14:0] second);
        int final_code, count;
        bit out;
        cases++;
        rst_n = 1'b0;
        start = 1'b0;
        trim_mask = 3'b100;
        code_in = first;
        crossing[0] = 16.0;
        crossing[1] = 16.0;
        crossing[2] = 9.6;
        stale = 1'b1;
        for (int channel = 0; channel < 3; channel++) sequence_length[channel] = 0;
        repeat (3) @(negedge fck);
        rst_n = 1'b1;
        mission = 1'b1;
        repeat (5) @(negedge fck);
        if (pd !== 1'b1) fail("pd low in mission mode");
        if ({c4, c3, c2} !== first) fail("codes do not follow code_in in mission mode");

        code_in = second;
        start = 1'b1;
        repeat (50) @(negedge fck);
        if ({c4, c3, c2} !== second) fail("codes do not follow a new code_in in mission mode");
        if (rst !== 1'b1 || a1 !== 1'b0 || an !== 1'b0 || b1 !== 1'b0 || bn !== 1'b0 ||
            crossed !== 1'b0 || stb !== 1'b0)
            fail("detector driven in mission mode");
        start = 1'b0;

        mission = 1'b0;
        repeat (4) @(negedge fck);
        if (pd !== 1'b0) fail("pd high after mission mode");
        start = 1'b1;
        wait_done();
        start = 1'b0;
        reference(crossing[2], final_code, count, out);
        if (c4 !== 5'(final_code)) fail($sformatf("channel 4 ends at %0d after mission mode, model %0d", c4, final_code));
        if (sequence_length[2] != count) fail($sformatf("channel 4 took %0d decisions after mission mode, model %0d",
                                                        sequence_length[2], count));
        if (c2 !== second[4:0] || c3 !== second[9:5]) fail("untrimmed codes lost after mission mode");
    endtask

    // mission mode inside the reset hold, which must not shorten it
    task automatic early_mission_case(input int frames_before);
        int final_code, count;
        bit out;
        cases++;
        rst_n = 1'b0;
        start = 1'b0;
        trim_mask = 3'b001;
        code_in = {5'd16, 5'd16, 5'd16};
        crossing[0] = 19.8;
        crossing[1] = 16.0;
        crossing[2] = 16.0;
        stale = 1'b1;
        for (int channel = 0; channel < 3; channel++) sequence_length[channel] = 0;
        repeat (3) @(negedge fck);
        rst_n = 1'b1;
        repeat (frames_before) @(negedge fck);
        mission = 1'b1;
        repeat (20) @(negedge fck);
        mission = 1'b0;
        repeat (4) @(negedge fck);
        start = 1'b1;
        wait_done();
        start = 1'b0;
        reference(crossing[0], final_code, count, out);
        if (c2 !== 5'(final_code)) fail($sformatf("channel 2 ends at %0d after an early power-down, model %0d", c2, final_code));
    endtask

    // mission mode in the middle of a window abandons the trim, and a new one runs after the pd hold
    task automatic abandon_case(input int frames_before);
        int final_code, count;
        bit out;
        cases++;
        rst_n = 1'b0;
        start = 1'b0;
        trim_mask = 3'b010;
        code_in = {5'd16, 5'd16, 5'd16};
        crossing[0] = 16.0;
        crossing[1] = 12.3;
        crossing[2] = 16.0;
        stale = 1'b0;
        repeat (3) @(negedge fck);
        rst_n = 1'b1;
        start = 1'b1;
        repeat (frames_before) @(negedge fck);
        mission = 1'b1;
        start = 1'b0;
        repeat (20) @(negedge fck);
        mission = 1'b0;
        for (int channel = 0; channel < 3; channel++) sequence_length[channel] = 0;
        repeat (4) @(negedge fck);
        start = 1'b1;
        wait_done();
        start = 1'b0;
        reference(crossing[1], final_code, count, out);
        if (c3 !== 5'(final_code)) fail($sformatf("channel 3 ends at %0d after an abandoned trim, model %0d", c3, final_code));
        if (sequence_length[1] != count) fail($sformatf("channel 3 took %0d decisions after an abandoned trim, model %0d",
                                                        sequence_length[1], count));
    endtask

    // reset test: every output known while reset holds, with unknown inputs
    task automatic reset_test;
        logic [30:0] outputs;
        rst_n = 1'b0;
        start = 1'bx;
        trim_mask = 3'bxxx;
        p = 1'bx;
        code_in = 'x;
        mission = 1'bx;
        #3.1;
        for (int sample = 0; sample < 4; sample++) begin
            outputs = {c2, c3, c4, sel2, sel3, sel4, a1, an, b1, bn, crossed, rst, stb, pd, done,
                       frozen, out_of_range};
            for (int bit_index = 0; bit_index < 31; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown_outputs++;
            #(FRAME_NS);
        end
        if (unknown_outputs != 0) $display("FAIL reset: %0d unknown output samples", unknown_outputs);
        mission = 1'b0;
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
        // channel 4 alone, late and early
        run_case(3'b100, 16.0, 16.0, 11.4, {5'd16, 5'd16, 5'd16}, 1'b1);
        run_case(3'b100, 16.0, 16.0, 19.6, {5'd16, 5'd16, 5'd16}, 1'b0);
        // nothing to trim
        run_case(3'b000, 10.0, 10.0, 10.0, {5'd7, 5'd8, 5'd9}, 1'b0);
        // mission mode, then a trim of channel 4 after pd falls
        mission_case({5'd30, 5'd2, 5'd11}, {5'd4, 5'd25, 5'd19});
        // pd rises with gate B on channel n, and with gate A crossed
        abandon_case(90);
        abandon_case(95);
        // pd early in the reset hold
        early_mission_case(10);

        if (shortest_reset_hold < RESET_HOLD)
            fail($sformatf("first reset frame %0d frames after reset", shortest_reset_hold));
        if (shortest_pd_hold < PD_HOLD)
            fail($sformatf("first reset frame %0d frames after pd fell", shortest_pd_hold));
        if (decisions == 0) fail("no decision strobed");

        $display("%0scases = %0d", LABEL, cases);
        $display("%0sdecisions = %0d", LABEL, decisions);
        $display("%0sreset_hold_frames = %0d", LABEL, shortest_reset_hold);
        $display("%0spd_hold_frames = %0d", LABEL, shortest_pd_hold);
        $display("%0sstray_pulses = %0d", LABEL, stray_pulses);
        $display("%0sfailures = %0d", LABEL, failures);
        $display("%0sunknown_outputs = %0d", LABEL, unknown_outputs);
        $finish;
    end

endmodule
