// trim_engine_b in ngspice's d_cosim, with one input and one output vector

`timescale 1ns / 1ps

module trim_engine_b_cosim (
    input  logic [22:0] din,
    output logic [31:0] dout
);

    logic [4:0] c2, c3, c4;
    logic       sel2, sel3, sel4, a1, an, b1, bn, crossed, rst, stb, pd, done, out_of_range;
    logic [2:0] frozen;

    trim_engine_b engine (
        .fck(din[0]), .rst_n(din[1]), .start(din[2]), .trim_mask(din[5:3]), .p(din[6]),
        .code_in(din[21:7]), .mission(din[22]),
        .c2, .c3, .c4, .sel2, .sel3, .sel4, .a1, .an, .b1, .bn, .crossed, .rst, .stb, .pd,
        .done, .frozen, .out_of_range
    );

    // finish rises three frames after done, so the final code is seen on the edges
    logic [1:0] after_done = 2'd0;
    logic       finish = 1'b0;

    always_ff @(posedge din[0]) begin
        if (!done) begin
            after_done <= 2'd0;
            finish <= 1'b0;
        end else if (after_done != 2'd3) begin
            after_done <= after_done + 2'd1;
        end else begin
            finish <= 1'b1;
        end
    end

    assign dout = {finish, out_of_range, frozen, done, pd, stb, rst, crossed, bn, b1, an, a1,
                   sel4, sel3, sel2, c4, c3, c2};

endmodule
