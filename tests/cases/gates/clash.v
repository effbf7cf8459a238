module clash (a, y);
 input a;
 output y;

 wire \n[1] ;
 wire n_1;

 cell_inv first (.A(a),
    .Y(\n[1] ));
 cell_inv second (.A(\n[1] ),
    .Y(n_1));
 cell_inv third (.A(n_1),
    .Y(y));
endmodule
