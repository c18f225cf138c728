// Triple shift register voted by MAJ3_X1, with a parallel-load output register.
// din is shifted into three identical 8-stage lanes (a, b, c), and MAJ3_X1
// votes each stage across the lanes. While load is high the output register
// takes the eight voted bits; while load is low it shifts them out on dout,
// taking din at its first stage. Kit flip-flops stand in for our own until
// BSFF_X1 exists.

module chain (
    input  wire clk,
    input  wire rst_n,
    input  wire din,
    input  wire load,
    output wire dout
);

    localparam STAGES = 8;

    // bit 0 of each chain is din, bit i+1 is the output of stage i
    wire [STAGES:0] lane_a;
    wire [STAGES:0] lane_b;
    wire [STAGES:0] lane_c;
    wire [STAGES:0] shift;
    wire [STAGES-1:0] voted;
    wire [STAGES-1:0] next;

    assign lane_a[0] = din;
    assign lane_b[0] = din;
    assign lane_c[0] = din;
    assign shift[0] = din;

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage

            // lanes
            sg13g2_dfrbpq_1 flop_a (.CLK(clk), .RESET_B(rst_n), .D(lane_a[i]), .Q(lane_a[i+1]));
            sg13g2_dfrbpq_1 flop_b (.CLK(clk), .RESET_B(rst_n), .D(lane_b[i]), .Q(lane_b[i+1]));
            sg13g2_dfrbpq_1 flop_c (.CLK(clk), .RESET_B(rst_n), .D(lane_c[i]), .Q(lane_c[i+1]));

            // voter
            MAJ3_X1 voter (.A(lane_a[i+1]), .B(lane_b[i+1]), .C(lane_c[i+1]), .Y(voted[i]));

            // output register
            sg13g2_mux2_1 select (.A0(shift[i]), .A1(voted[i]), .S(load), .X(next[i]));
            sg13g2_dfrbpq_1 flop_out (.CLK(clk), .RESET_B(rst_n), .D(next[i]), .Q(shift[i+1]));
        end
    endgenerate

    assign dout = shift[STAGES];

endmodule
