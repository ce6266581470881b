module tiny (clk,
    pd,
    por_n,
    sa,
    word);
 input clk;
 input pd;
 input por_n;
 input [1:0] sa;
 output [1:0] word;

 wire _0_;
 wire _1_;
 wire \bits[0] ;
 wire \bits[1] ;
 wire \row.load ;
 wire low;

 // shadow flops
 dfrtp_1 \bits[0]$_DFF_  (.CLK(clk),
    .D(sa[0]),
    .RESET_B(por_n),
    .Q(\bits[0] ));
 dfrtp_1 \bits[1]$_DFF_  (.CLK(clk),
    .D(sa[1]),
    .RESET_B(por_n),
    .Q(\bits[1] ));
 dfrtp_1 spare_a (.CLK(clk),
    .D(1'b0),
    .RESET_B(por_n),
    .Q());
 dfrtp_1 spare_b (.CLK(clk),
    .D(low),
    .RESET_B(por_n),
    .Q(_1_));
 buf_1 output0 (.A(\bits[0] ),
    .X(word[0]));
 inv_1 _2_ (.A(\bits[1] ),
    .Y(_0_));
 buf_1 output1 (.A(_0_),
    .X(word[1]));
 buf_1 load_buffer (.A(pd),
    .X(\row.load ));
 inv_1 _3_ (.A(\row.load ),
    .Y());
 assign low = 1'b0;
endmodule
