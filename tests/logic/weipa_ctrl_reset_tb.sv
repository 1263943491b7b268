// weipa_ctrl_reset_tb: reset test of WEIPA's controller (Icarus, -g2012).
// The controller starts with every register unknown (no initial values anywhere in it). Its inputs are
// driven to known levels from t = 0 and CLK runs at 20 MHz; PD rises between two clock edges, stays high
// for PD_CLOCKS periods, and falls between two edges again (asynchronous release). From the first clock
// edge that PD has been high over, through the release and RUN_CLOCKS periods after it, every clock edge
// (rising and falling) is followed 1 ns later by a look at DOUT[7:0] and VALID; each bit that is X or Z
// then adds one to the count. The test prints `x_outputs = N`, the number of unknown output bits seen
// (0 expected: PD resets every register asynchronously, and nothing after it may bring an X back).
`timescale 1ns / 1ps
module weipa_ctrl_reset_tb;
    localparam real T_NS       = 50.0;  // 20 MS/s conversion clock
    localparam int  PRE_CLOCKS = 3;     // clocks with PD low before the pulse: registers stay unknown
    localparam int  PD_CLOCKS  = 5;     // clocks with PD high
    localparam int  RUN_CLOCKS = 24;    // clocks after the release: past VALID's rise 2 + 12 edges later

    logic       clk = 1'b0;
    logic       pd  = 1'b0;
    logic [6:1] dhi = '0;
    logic [6:1] dlo = '0;
    logic [2:0] flash = '0;
    wire  [7:0] dout;
    wire        valid;

    weipa_ctrl dut (.clk, .pd, .dhi, .dlo, .flash, .dout, .valid);

    always #(T_NS / 2) clk = ~clk;

    // Known stage digits that change a quarter period after each clock edge, away from both edges:
    // each stage's (hi, lo) is a legal thermometer pair (00, 01, 11) and the flash is 000, 001, 011 or
    // 111, chosen by a 16-bit LFSR with a fixed start so every run is the same.
    logic [15:0] lfsr = 16'hace1;
    function automatic logic [1:0] thermo2(input logic [1:0] r);
        return (r == 2'd0) ? 2'b00 : (r == 2'd1) ? 2'b01 : 2'b11;
    endfunction
    always @(clk) begin
        #(T_NS / 4);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        for (int j = 1; j <= 6; j++) {dhi[j], dlo[j]} = thermo2(lfsr[2 * j - 2 +: 2]);
        case (lfsr[13:12])
            2'd0: flash = 3'b000;
            2'd1: flash = 3'b001;
            2'd2: flash = 3'b011;
            default: flash = 3'b111;
        endcase
    end

    // PD: high 13 ns after a rising edge, low 37 ns after a later one (neither on an edge)
    initial begin
        repeat (PRE_CLOCKS) @(posedge clk);
        #13 pd = 1'b1;
        repeat (PD_CLOCKS) @(posedge clk);
        #37 pd = 1'b0;
    end

    // count unknown output bits 1 ns after every clock edge, once PD has been high over an edge
    bit armed = 0;
    int unsigned x_outputs = 0;
    int unsigned looks = 0;
    always @(clk) begin
        if (pd) armed = 1;
        if (armed) begin
            #1;
            looks++;
            foreach (dout[i]) if ($isunknown(dout[i])) x_outputs++;
            if ($isunknown(valid)) x_outputs++;
        end
    end

    initial begin
        wait (pd === 1'b1);
        wait (pd === 1'b0);
        repeat (RUN_CLOCKS) @(posedge clk);
        #(T_NS / 2);
        if (looks == 0) $fatal(1, "no output was looked at");
        $display("looked at DOUT and VALID after %0d clock edges; VALID ended at %b, DOUT at %0d",
                 looks, valid, dout);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
