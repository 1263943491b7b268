// weipa_ctrl_cosim: weipa_ctrl with one input vector and one output vector, as ngspice's d_cosim
// (Verilator, through vlnggen) needs: vlnggen reorders named ports. The d_cosim shim maps the k-th node
// of the XSPICE instance to bit (width-1-k) of a vector, so both vectors are bit-reversed here and the
// deck lists nodes in the order below (node k = bit k of n_in / n_out).
// Input nodes:  0 clk, 1 pd, 2..7 dhi[1..6], 8..13 dlo[1..6], 14..16 flash[0..2].
// Output nodes: 0..7 dout[0..7], 8 valid.
module weipa_ctrl_cosim (
    input  logic [16:0] i,
    output logic [8:0]  o
);
    logic [16:0] n_in;
    logic [8:0]  n_out;
    assign n_in = {<<{i}};
    assign o    = {<<{n_out}};
    weipa_ctrl u (.clk(n_in[0]), .pd(n_in[1]), .dhi(n_in[7:2]), .dlo(n_in[13:8]), .flash(n_in[16:14]),
                  .dout(n_out[7:0]), .valid(n_out[8]));
endmodule
