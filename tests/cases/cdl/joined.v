// the router's form of an output port on an inner net, and an escaped name
module joined (a, y);
    input a;
    output y;
    wire \middle[0] ;
    wire inner;
    INVX1 first (.A(a), .Y(\middle[0] ));
    INVX1 second (.A(\middle[0] ), .Y(inner));
    assign y = inner;
endmodule
