`timescale 1ns / 1ps
// Input sampler: the value held at each falling CLK edge is vin plus the kT/C noise of that sample.
// The noise is drawn at the rising edge before (the start of tracking), so held is steady when stage 1
// reads it at the falling edge and no two blocks act on it at the same edge. The clock generator stops
// every clock in PD, so no noise is drawn then.
module weipa_model_sampler #(
    parameter int STREAM = 0
) (
    input  logic clk,
    input  logic pd,
    input  real  vin,
    input  real  vn_s,
    input  int   seed,
    output real  held
);
    import weipa_model_noise::*;

    logic [63:0] state;
    bit seeded = 1'b0;
    real z;
    real noise = 0.0;

    always @(posedge clk) begin
        if (!pd) begin
            if (!seeded) begin
                state = start_state(seed, STREAM);
                seeded = 1'b1;
            end
            z = gauss(state);
            state = advance(state);
            noise = vn_s * z;
        end
    end

    assign held = vin + noise;
endmodule
