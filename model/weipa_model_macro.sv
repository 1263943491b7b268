`timescale 1ns / 1ps
// PARAMS is left untyped because Icarus 13 cannot pass a module's parameter on into a child's
// `parameter string` (it reports "Unable to bind variable"), and an integrator's own module may pass its
// parameter on to this one.
module weipa_model_macro #(
    parameter        PARAMS = "",
    parameter int    SEED = 1,
    parameter real   VREFP_MIN = 1.10,
    parameter real   VREFP_MAX = 1.20,
    parameter real   VREFN_MIN = 0.60,
    parameter real   VREFN_MAX = 0.70,
    parameter real   VCM_MIN = 0.85,
    parameter real   VCM_MAX = 0.95,
    parameter real   INPUT_CM_MIN = 0.85,
    parameter real   INPUT_CM_MAX = 0.95,
    parameter real   IBIAS_MIN = 18e-6,   // A
    parameter real   IBIAS_MAX = 22e-6,
    parameter real   RECOVERY = 5.0       // ns
) (
    input  real        VINP,
    input  real        VINN,
    input  real        VREFP,
    input  real        VREFN,
    input  real        VCM,
    input  real        IBIAS,
    input  logic       CLK,
    input  logic       PD,
    output logic [7:0] DOUT,
    output logic       VALID
);
    real vin, vref;
    wire [7:0] code;

    assign vin = VINP - VINN;
    assign vref = VREFP - VREFN;

    weipa_model #(.PARAMS(PARAMS), .SEED(SEED)) core (
        .vin, .vref_in(vref), .clk(CLK), .pd(PD), .dout(code), .valid(VALID)
    );

    // operating conditions, one excursion flag each; a NaN is outside every range
    localparam int REFERENCES = 0;
    localparam int COMMON_MODE = 1;
    localparam int INPUT_CM = 2;
    localparam int BIAS = 3;

    function automatic bit inside_range(input real value, input real low, input real high);
        return value >= low && value <= high;
    endfunction

    function automatic logic [3:0] outside();
        logic [3:0] failing;
        failing[REFERENCES] = !(inside_range(VREFP, VREFP_MIN, VREFP_MAX)
                                && inside_range(VREFN, VREFN_MIN, VREFN_MAX) && VREFP > VREFN);
        failing[COMMON_MODE] = !inside_range(VCM, VCM_MIN, VCM_MAX);
        failing[INPUT_CM] = !inside_range((VINP + VINN) / 2.0, INPUT_CM_MIN, INPUT_CM_MAX);
        failing[BIAS] = !inside_range(IBIAS, IBIAS_MIN, IBIAS_MAX);
        return failing;
    endfunction

    function automatic string reference_text();
        if (!(VREFP > VREFN))
            return $sformatf("VREFP at %.3f V not above VREFN at %.3f V (references swapped)", VREFP, VREFN);
        return $sformatf("VREFP at %.3f V, VREFN at %.3f V (VREFP %.3f to %.3f V, VREFN %.3f to %.3f V)",
                         VREFP, VREFN, VREFP_MIN, VREFP_MAX, VREFN_MIN, VREFN_MAX);
    endfunction

    // failing: the conditions out of range now; last_outside: the latest instant at which any was.
    // Checks start at the first rising CLK edge, so pins that a bench sets at time 0 in any order raise
    // nothing. Every clock edge checks again, which catches a pin tied outside its range.
    logic [3:0] failing = 4'b0000;
    realtime last_outside = -1.0e30;
    bit clocked = 1'b0;

    always @(VINP or VINN or VREFP or VREFN or VCM or IBIAS or PD or CLK) begin
        logic [3:0] now;
        if (CLK === 1'b1) clocked = 1'b1;
        now = (PD || !clocked) ? 4'b0000 : outside();
        if (now[REFERENCES] && !failing[REFERENCES])
            $error("weipa_model_macro: %s", reference_text());
        if (now[COMMON_MODE] && !failing[COMMON_MODE])
            $error("weipa_model_macro: VCM at %.3f V (%.3f to %.3f V)", VCM, VCM_MIN, VCM_MAX);
        if (now[INPUT_CM] && !failing[INPUT_CM])
            $error("weipa_model_macro: input common mode (VINP + VINN) / 2 at %.3f V (%.3f to %.3f V)",
                   (VINP + VINN) / 2.0, INPUT_CM_MIN, INPUT_CM_MAX);
        if (now[BIAS] && !failing[BIAS])
            $error("weipa_model_macro: IBIAS at %.2f uA (%.2f to %.2f uA)", IBIAS * 1e6, IBIAS_MIN * 1e6,
                   IBIAS_MAX * 1e6);
        if (now != 4'b0000 || failing != 4'b0000) last_outside = $realtime;
        failing = now;
    end

    // rising edges, newest first
    realtime rise [0:3];
    initial foreach (rise[i]) rise[i] = -1.0e30;
    always @(posedge CLK) begin
        for (int i = 3; i > 0; i--) rise[i] = rise[i - 1];
        rise[0] = $realtime;
    end

    // Sample n tracks from rising edge n, is held at the fall after it, and the flash decides on it at
    // the fall after rising edge n + 3, where rise[3] is edge n. An excursion that ended less than
    // RECOVERY before edge n still counts, because the references take that long to settle again.
    logic decided = 1'b0, held = 1'b0, unknown = 1'b0;
    always @(negedge CLK or posedge PD)
        if (PD) decided <= 1'b0;
        else    decided <= failing != 4'b0000 || last_outside + RECOVERY > rise[3];

    // the controller registers sample n at rising edge n + 5
    always @(posedge CLK or posedge PD)
        if (PD) {held, unknown} <= 2'b00;
        else    {held, unknown} <= {decided, held};

    assign DOUT = unknown ? 8'bx : code;
endmodule
