`timescale 1ns / 1ps
// The WEIPA model on a continuous sine, clocked and released as the transistor tone bench: CLK rises at
// n * 50 ns (each edge where the transistor deck's 1 ns edge crosses half VDD), PD falls 1 ns after edge 0,
// and the code read 2 ns before rising edge n + 1 is written as line "n dout valid". The sine is
// amplitude * sin(2 pi f t + phase), t the transistor deck's time.
module model_tone #(
    parameter int SEED = 1
) ();
    import weipa_model_text::*;

    localparam real PERIOD = 50.0;
    localparam real RELEASE_AFTER = 1.0;
    localparam real READ_BEFORE = 2.0;
    localparam real STEP = 0.25;         // the model tracks its input, so the sine is a fine staircase
    localparam real START = 10.0;        // PD rises with CLK low first, so every simulator sees its edge
    localparam real EDGE_MID = 0.5;      // the deck's rising edge n crosses half VDD at n * 50 ns + 0.5 ns
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic pd = 1'b0;
    real  vin = 0.0;
    wire [7:0] dout;
    wire  valid;
    real  frequency, amplitude, phase;
    bit   running = 1'b0;

    // the file from +weipa_params=FILE, so that one binary runs with noise and without: Icarus 13 can't bind
    // a string parameter to a name, only to a literal
    weipa_model #(.PARAMS(""), .SEED(SEED)) dut (.vin, .vref_in(0.5), .clk, .pd, .dout, .valid);

    function automatic real number(input string key);
        string text;
        if (!$value$plusargs({key, "=%s"}, text)) $fatal(1, "model_tone: no +%s=VALUE", key);
        if (!is_real(text)) $fatal(1, "model_tone: +%s=%s is not a number", key, text);
        return text.atoreal();
    endfunction

    initial begin : sine
        wait (running);
        forever begin
            vin = amplitude * $sin(2.0 * PI * frequency * 1e-9 * ($realtime - START + EDGE_MID) + phase);
            #(STEP);
        end
    end

    initial begin
        string codes_file, text;
        int fout, periods;

        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "model_tone: no +codes=FILE");
        if (!$value$plusargs("periods=%s", text) || !is_count(text) || text.atoi() < 1)
            $fatal(1, "model_tone: no +periods=N of at least 1");
        periods = text.atoi();
        frequency = number("frequency_hz");
        amplitude = number("amplitude_v");
        phase = number("phase_deg") * PI / 180.0;
        if (!(frequency > 0.0 && frequency < 0.5e9 / PERIOD && amplitude >= 0.0))
            $fatal(1, "model_tone: the sine needs a frequency between 0 and half the clock, and an amplitude not below 0");
        fout = $fopen(codes_file, "w");
        if (fout == 0) $fatal(1, "model_tone: cannot write %s", codes_file);
        running = 1'b1;

        #(START / 2.0);
        pd = 1'b1;
        #(START / 2.0);

        for (int n = 0; n < periods; n++) begin
            clk = 1'b1;
            if (n == 0) begin
                #(RELEASE_AFTER);
                pd = 1'b0;
                #(PERIOD / 2.0 - RELEASE_AFTER);
            end else begin
                #(PERIOD / 2.0);
            end
            clk = 1'b0;
            #(PERIOD / 2.0 - READ_BEFORE);
            $fdisplay(fout, "%0d %0d %0d", n, dout, valid);
            #(READ_BEFORE);
        end
        $fclose(fout);
        $finish;
    end
endmodule
