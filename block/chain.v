// Triple shift register of BSFF_X1 voted by MAJ3_X1, with a parallel-load
// output register. din is shifted into three identical lanes (a, b, c) of STAGES flops
// and MAJ3_X1 votes each stage across the lanes. While load is high the output
// register takes the voted bits; while load is low it shifts them out on
// dout. Every flop is also on one scan path from scan_in to scan_out (SO to SI),
// shifted by sca and scb, with capture and update driving all flops at once.
// A SYNCGEN_X1 on clk drives synca and syncb, which stand in for the SYNCA and
// SYNCB pins of the XSEUFF2_X1 flops until those are built.

module chain (
    input  wire clk,
    input  wire din,
    input  wire load,
    input  wire sca,
    input  wire scb,
    input  wire capture,
    input  wire update,
    input  wire scan_in,
    output wire dout,
    output wire scan_out,
    output wire synca,
    output wire syncb
);

    localparam STAGES = 1;

    // bit 0 of each chain is din, bit i+1 is the output of stage i
    wire [STAGES:0] lane_a;
    wire [STAGES:0] lane_b;
    wire [STAGES:0] lane_c;
    wire [STAGES:0] shift;
    wire [STAGES-1:0] voted;
    wire [STAGES-1:0] next;

    // scan path: a, b, c and output flop of stage 0, then of stage 1, and so on
    wire [4*STAGES:0] scan;

    assign lane_a[0] = din;
    assign lane_b[0] = din;
    assign lane_c[0] = din;
    assign shift[0] = din;
    assign scan[0] = scan_in;

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage

            // lanes
            BSFF_X1 flop_a (.CLK(clk), .D(lane_a[i]), .SI(scan[4*i]), .SCA(sca), .SCB(scb),
                            .CAPTURE(capture), .UPDATE(update), .Q(lane_a[i+1]), .SO(scan[4*i+1]));
            BSFF_X1 flop_b (.CLK(clk), .D(lane_b[i]), .SI(scan[4*i+1]), .SCA(sca), .SCB(scb),
                            .CAPTURE(capture), .UPDATE(update), .Q(lane_b[i+1]), .SO(scan[4*i+2]));
            BSFF_X1 flop_c (.CLK(clk), .D(lane_c[i]), .SI(scan[4*i+2]), .SCA(sca), .SCB(scb),
                            .CAPTURE(capture), .UPDATE(update), .Q(lane_c[i+1]), .SO(scan[4*i+3]));

            // voter
            MAJ3_X1 voter (.A(lane_a[i+1]), .B(lane_b[i+1]), .C(lane_c[i+1]), .Y(voted[i]));

            // output register
            sg13g2_mux2_1 select (.A0(shift[i]), .A1(voted[i]), .S(load), .X(next[i]));
            BSFF_X1 flop_out (.CLK(clk), .D(next[i]), .SI(scan[4*i+3]), .SCA(sca), .SCB(scb),
                              .CAPTURE(capture), .UPDATE(update), .Q(shift[i+1]), .SO(scan[4*i+4]));
        end
    endgenerate

    // pulse generator
    // Its CLK is moved onto the flops' clock leaf after CTS (clock_leaf.tcl), and its
    // SYNC nets are dont_touch, so that no skew or buffer lands between it and its sinks.
    SYNCGEN_X1 syncgen (.CLK(clk), .SYNCA(synca), .SYNCB(syncb));

    assign dout = shift[STAGES];
    assign scan_out = scan[4*STAGES];

endmodule
