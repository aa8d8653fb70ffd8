/* made-up routed netlist in the form that write_verilog gives */
module ccia_ctrl (clear,
    clk,
    freeze,
    hi,
    lo,
    mid,
    range,
    rrl,
    rst_n,
    settle);
 output clear;
 input clk;
 output freeze;
 output hi;
 output lo;
 input mid;
 input range;
 input rrl;
 input rst_n;
 output settle;
 wire \count[0] ;
 wire \q$x ;
 wire Net5;
 wire net5;
 wire NET5;
 wire tie;
 // a flop with escaped names
 kit__dff_1 \count[0]$_DFF_P_  (.D(range),
    .Q(\count[0] ),
    .CLK(clk));
 kit__inv_1 _1_ (.A(\count[0] ),
    .Y(\q$x ));
 kit__inv_1 _2_ (.A(\q$x ),
    .Y(Net5));
 kit__inv_1 _3_ (.A(rst_n),
    .Y(net5));
 kit__inv_1 _5_ (.A(net5),
    .Y(NET5));
 kit__dff_1 \count[1]$_DFF_P_  (.D(NET5),
    .CLK(clk),
    .Q());
 kit__conb_1 tie_cell (.HI(tie));
 kit__inv_1 _4_ (.A(tie),
    .Y(hi));
 kit__inv_1 _6_ (.A(mid),
    .Y(lo));
 kit__inv_1 _7_ (.A(rrl),
    .Y(clear));
 kit__inv_1 _8_ (.A(\count[0] ),
    .Y(freeze));
 assign settle = Net5;
endmodule
