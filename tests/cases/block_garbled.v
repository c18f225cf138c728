// The netlist of block_hold_buffer.v cut off inside an instance
module chain (clk,
    din,
    scan_in,
    strobe,
    dout,
    scan_out);
 input clk;
 input din;
 input scan_in;
 input strobe;
 output dout;
 output scan_out;

 wire leaf;
 wire net1;
 wire qa;
 wire soa;
 wire voted;
 wire held;
 wire q;

 sg13g2_buf_1 input1 (.A(din),
    .X(net1));
 sg13g2_buf_4 clkbuf (.A(clk),
    .X(leaf));
 BSFF_X1 \stage[0].flop_a  (.CLK(leaf),
    .D(net1),
    .SI(scan_in),
    .SCA(strobe),
    .SCB(strobe),
    .CAPTURE(strobe),
    .UPDATE(strobe),
    .Q(qa),
    .SO(soa));
 MAJ3_X1 \stage[0].voter  (.A(qa),
    .B(qa),
    .C(qa),
    .Y(voted));
 sg13g2_d