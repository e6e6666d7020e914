module seq #(
    parameter int         TrimNum      = 630,
    parameter int         TrimNum      = 729
) ();
endmodule
