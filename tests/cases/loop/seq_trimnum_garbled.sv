module seq #(
    parameter int         TrimNum      = 6x0
) ();
endmodule
