module cell_inv (Y, A);
    output Y;
    input  A;
endmodule
module cell_ha (COUT, SUM, A, B);
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
endmodule
module cell_tie (HI, LO);
    output HI;
    output LO;
endmodule
module cell_tap ();
endmodule
