module garbled (a, y);
 input a;
 output y;

 cell_inv first (.A(a) .Y(y));
endmodule
