module seq #(
    parameter int         AcqCycles    = 2048
) ();
endmodule
