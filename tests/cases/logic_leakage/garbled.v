module tiny (clk, word);
 input clk;
 output [1:0] word;

 buf_1 output0 (.A(clk),
    .X(word[0]));
 buf_1 output1 (.A(clk) .X(word[1]));
endmodule
