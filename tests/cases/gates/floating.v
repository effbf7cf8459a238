module floating (a, y);
 input a;
 output y;

 cell_ha half (.A(a),
    .SUM(y));
endmodule
