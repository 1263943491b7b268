`timescale 1ns / 1ps
// Input sampler and stage 1's comparator input. The plates track the input through the 200 ohm source
// and the switches, a first-order lag of tau_s whose start-state error has died out long before the
// sampling instant, so the held value is the input tau_s before that instant: held = vin(t_hold - tau_s)
// after CLK falls, plus the kT/C noise of that sample. Stage 1's comparators see the pins directly and
// take the live input at their own latch instant t_latch after CLK falls. strobe rises once both are
// taken and falls with the next rising CLK edge; stage 1 decides on it. The noise is drawn at the rising
// edge (the start of tracking); the clock generator stops every clock in PD, so no noise is drawn then.
module weipa_model_sampler #(
    parameter int STREAM = 0
) (
    input  logic clk,
    input  logic pd,
    input  real  vin,
    input  real  vn_s,
    input  real  tau_s,
    input  real  t_hold,
    input  real  t_latch,
    input  int   seed,
    output real  held,
    output real  live,
    output logic strobe
);
    import weipa_model_noise::*;

    localparam real NS = 1e9;

    logic [63:0] state;
    bit seeded = 1'b0;
    real z;
    real noise = 0.0;
    real tracked = 0.0;

    initial strobe = 1'b0;

    always @(posedge clk) begin
        strobe <= 1'b0;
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

    // a zero wait is skipped: Verilator built without zero-delay scheduling stops on a #0
    task automatic wait_for(input real seconds);
        if (seconds > 0.0) #(seconds * NS);
    endtask

    // the two instants in time order, then the strobe
    always @(negedge clk) begin
        if (!pd) begin
            if (t_hold - tau_s <= t_latch) begin
                wait_for(t_hold - tau_s);
                tracked = vin;
                wait_for(t_latch - t_hold + tau_s);
                live = vin;
            end else begin
                wait_for(t_latch);
                live = vin;
                wait_for(t_hold - tau_s - t_latch);
                tracked = vin;
            end
            held = tracked + noise;

            // 1 ps later, so stage 1 reads held and live through its ports (Verilator ran a block
            // triggered in the same step before the values reached it)
            #0.001 strobe = 1'b1;
        end
    end
endmodule
