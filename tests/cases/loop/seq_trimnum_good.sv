// A cut of a sequencer's parameter list for read_trim_num: the comment's figure must not count.
//   parameter int TrimNum = 729   (an older value, in a comment)
module seq #(
    parameter int         AcqCycles    = 2048,
    parameter int         TrimNum      = 512    // 512 * 16 * Kvco0 * dV / (N0 * f_ref)
) ();
endmodule
