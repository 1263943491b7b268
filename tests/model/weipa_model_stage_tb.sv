`timescale 1ns / 1ps
// Known-answer bench of one model stage (run by tests/test_model.py): every stage input comes from a
// plusarg (+x=0.1 +gain=2 ...), the stage decides at +decisions=N falling edges (default 1), and each
// decision prints `hi lo v`.
module weipa_model_stage_tb;
    logic clk = 1'b1;
    logic pd = 1'b0;
    real  x, period, vref, t_sample, gain, vos, rho, kappa, previous, ton, sr, wn, zeta, vn, os_hi, os_lo;
    wire  hi, lo;
    real  v;

    weipa_model_stage #(.DECIDE_ON_RISE(1'b0), .STREAM(1)) dut (
        .clk, .pd, .x, .period, .vref, .t_sample, .gain, .vos, .rho, .kappa, .previous, .ton, .sr, .wn, .zeta, .vn,
        .os_hi, .os_lo, .seed(7), .hi, .lo, .v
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
        pd = arg("pd") != 0.0;
        if (!$value$plusargs("decisions=%d", decisions)) decisions = 1;
        #10;
        repeat (decisions) begin
            clk = 1'b0;
            #10;
            $display("%b %b %.15e", hi, lo, v);
            clk = 1'b1;
            #10;
        end
        $finish;
    end
endmodule
