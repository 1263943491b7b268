`timescale 1ns / 1ps
// Seeded Gaussian numbers for the model: xorshift64* for uniform words, Box-Muller for the normal
// deviate. Plain 64-bit integer arithmetic and $ln, $sqrt, $cos only, so Verilator and Icarus give the
// same sequence for the same seed.
package weipa_model_noise;

    // splitmix64 of (seed, stream): a well-mixed, non-zero start state for each block's own stream
    function automatic logic [63:0] start_state(input int seed, input int stream);
        logic [63:0] z;
        z = {32'(seed), 32'(stream)} + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (z == 64'd0) ? 64'h2545F4914F6CDD1D : z;
    endfunction

    // xorshift64* step of the state
    function automatic logic [63:0] step(input logic [63:0] state);
        logic [63:0] x;
        x = state ^ (state >> 12);
        x = x ^ (x << 25);
        return x ^ (x >> 27);
    endfunction

    function automatic logic [63:0] scramble(input logic [63:0] state);
        return state * 64'h2545F4914F6CDD1D;
    endfunction

    // one N(0,1) draw from the next two words after state (the sine branch is not used); the caller
    // then moves its state on with advance(). Pure functions, because a task with an inout state lost
    // that state between calls from an always block in Verilator 5.046.
    function automatic real gauss(input logic [63:0] state);
        localparam real TWO_TO_MINUS_53 = 1.0 / 9007199254740992.0;
        localparam real TWO_PI = 6.283185307179586;
        logic [63:0] w1, w2;
        real u1, u2;
        w1 = scramble(step(state));
        w2 = scramble(step(step(state)));
        u1 = (real'(w1 >> 11) + 1.0) * TWO_TO_MINUS_53;   // (0, 1]: ln never sees 0
        u2 = real'(w2 >> 11) * TWO_TO_MINUS_53;
        return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
    endfunction

    function automatic logic [63:0] advance(input logic [63:0] state);
        return step(step(state));
    endfunction

endpackage
