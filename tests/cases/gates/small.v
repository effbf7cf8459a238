module small (a,
    b,
    y,
    s);
 input a;
 input [1:0] b;
 output y;
 output s;

 wire \count[0] ;
 wire one;
 wire _3_;

 cell_tie \tie$_1  (.HI(one));
 cell_inv \count[0]$_inv  (.A(a),
    .Y(\count[0] ));
 cell_ha _2_ (.A(\count[0] ),
    .B(b[1]),
    .SUM(_3_));
 cell_inv out (.A(_3_),
    .Y(y));
 cell_inv spare (.A(b[0]),
    .Y(one2));
 cell_tap TAP_1 ();
 assign s = one;
endmodule
