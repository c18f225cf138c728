module chain (clk,
    synca,
    syncb);
 input clk;
 output synca;
 output syncb;

 wire leaf;
 wire \lane[0].q ;
 wire \lane[1].q ;

 sg13g2_buf_4 clkbuf (.X(leaf),
    .A(clk));
 BSFF_X1 \lane[0].flop  (.CLK(leaf),
    .D(\lane[1].q ),
    .Q(\lane[0].q ));
 BSFF_X1 \lane[1].flop  (.CLK(leaf),
    .D(\lane[0].q ),
    .Q(\lane[1].q ));
 SYNCGEN_X1 syncgen (.CLK(clk),
    .SYNCA(synca),
    .SYNCB(syncb));
endmodule
