`timescale 1ns / 1ps
// The smallest bench an integrator writes around weipa_model_macro: pins applied while PD is high,
// PD released off a clock edge, codes read at the rising edge once VALID is high. Run from the top of
// the repository (the parameter file's path is relative to it).
module weipa_model_macro_example;
    logic clk = 1'b0;
    logic pd = 1'b1;
    real  vinp = 0.9;
    real  vinn = 0.9;
    wire [7:0] dout;
    wire  valid;

    weipa_model_macro #(.PARAMS("tests/cases/ideal.params"), .SEED(7)) adc (
        .VINP(vinp), .VINN(vinn), .VREFP(1.15), .VREFN(0.65), .VCM(0.9), .IBIAS(20e-6),
        .CLK(clk), .PD(pd), .DOUT(dout), .VALID(valid)
    );

    always #25 clk = ~clk;

    // +0.2 V differential: code 256 * 0.7 = 179.2, so 179
    initial begin
        #110 pd = 1'b0;
        vinp = 1.0;
        vinn = 0.8;
        wait (valid);
        repeat (4) begin
            @(posedge clk);
            #1 $display("code %0d", dout);
        end
        $finish;
    end
endmodule
