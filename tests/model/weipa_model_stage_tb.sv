`timescale 1ns / 1ps
// Known-answer bench of one model stage (run by tests/test_model.py): every stage input comes from a
// plusarg (+x=0.1 +gain=2 ...), the stage decides at +decisions=N rising edges of go (default 1), each
// 10 ns after the start and 20 ns apart, and each decision prints `hi lo v`. The comparators see xc.
module weipa_model_stage_tb;
    logic go = 1'b0;
    logic pd = 1'b0;
    real  x, xc, period, vref, t_sample, gain, vos, rho, kappa, previous, ton, sr, wn, zeta, vn, os_hi, os_lo;
    real  swing_hi, swing_lo, released, bias_delay, bias_tau;
    wire  hi, lo;
    real  v;

    weipa_model_stage #(.STREAM(1)) dut (
        .go, .compare(1'b1), .pd, .x, .xc, .period, .vref, .t_sample, .gain, .vos, .rho, .kappa, .previous, .ton, .sr, .wn, .zeta,
        .vn, .os_hi, .os_lo, .swing_hi, .swing_lo, .released, .bias_delay, .bias_tau, .seed(7), .hi, .lo, .v
    );

    function automatic real arg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "stage_tb: no +%s=", name);
        return text.atoreal();
    endfunction

    initial begin
        int decisions;
        x = arg("x");
        period = arg("period");
        vref = arg("vref");
        t_sample = arg("t_sample");
        gain = arg("gain");
        vos = arg("vos");
        rho = arg("rho");
        kappa = arg("kappa");
        previous = arg("previous");
        ton = arg("ton");
        sr = arg("sr");
        wn = arg("wn");
        zeta = arg("zeta");
        vn = arg("vn");
        os_hi = arg("os_hi");
        os_lo = arg("os_lo");
        xc = arg("xc");
        swing_hi = arg("swing_hi");
        swing_lo = arg("swing_lo");
        released = arg("released");
        bias_delay = arg("bias_delay");
        bias_tau = arg("bias_tau");
        pd = arg("pd") != 0.0;
        if (!$value$plusargs("decisions=%d", decisions)) decisions = 1;
        #10;
        repeat (decisions) begin
            go = 1'b1;
            #10;
            $display("%b %b %.15e", hi, lo, v);
            go = 1'b0;
            #10;
        end
        $finish;
    end
endmodule
