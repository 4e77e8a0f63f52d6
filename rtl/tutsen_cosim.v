// ---------------------------------------------------------------------------
// tutsen_cosim.v  controller wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
//
// d_cosim maps the first node of each node list to the most significant
// bit. Verilator reorders separate ports, so only these two vectors keep
// their order. code[2:0] is left out because the shim's bit masks are
// 32-bit ints; the benches read the code from the one-hot sel_s.
//
//   node   din bit   signal              node    dout bits   signal
//   1      9         clk_dem             1-9     29:21       sel_s[8:0]
//   2      8         clk_phase           10-17   20:13       sel_a[7:0]
//   3      7         en                  18-25   12:5        sel_b[7:0]
//   4      6         ready               26      4           rev
//   5      5         cmp                 27      3           swap
//   6      4         force               28      2           window
//   7-9    3:1       force_code[2:0]     29      1           cmp_en
//   10     0         force_swap          30      0           done
//
// Within a bus the most significant bit comes first (sel_s[8] is node 1).

module tutsen_cosim (
    input  wire [9:0]  din,
    output wire [29:0] dout
);

    controller controller (
        .clk_dem    (din[9]),
        .clk_phase  (din[8]),
        .en         (din[7]),
        .ready      (din[6]),
        .cmp        (din[5]),
        .\force     (din[4]),
        .force_code (din[3:1]),
        .force_swap (din[0]),
        .sel_s      (dout[29:21]),
        .sel_a      (dout[20:13]),
        .sel_b      (dout[12:5]),
        .rev        (dout[4]),
        .swap       (dout[3]),
        .window     (dout[2]),
        .cmp_en     (dout[1]),
        .done       (dout[0]),
        .code       ()
    );

endmodule
