`timescale 1ns / 1ps
// The WEIPA model on a stimulus file of one line a clock period (input in V, PD 0 or 1), writing one
// line a period (n dout valid). Line n's input and PD apply 1 ns after rising edge n, as in the
// transistor benches, and each code is read 2 ns before the rising edge that ends its period.
module model_run;
    import weipa_model_text::*;

    localparam real APPLY_AFTER = 1.0;
    localparam real READ_BEFORE = 2.0;
    localparam real START = 10.0;        // PD rises with CLK low first, so every simulator sees its edge

    logic clk = 1'b0;
    logic pd = 1'b0;
    real  vin = 0.0;
    wire [7:0] dout;
    wire  valid;

    weipa_model dut (.vin, .vref_in(0.5), .clk, .pd, .dout, .valid);

    // one stimulus line: input and PD level; ok is 0 for a garbled line
    task automatic parse_line(input string line, output bit ok, output bit empty, output real x,
                              output logic level);
        int words;
        string first, second;
        split(line, words, first, second);
        empty = words == 0;
        ok = empty || (words == 2 && is_real(first) && (second == "0" || second == "1"));
        if (ok && !empty) begin
            x = first.atoreal();
            level = second == "1";
        end
    endtask

    initial begin
        string params, stimulus_file, codes_file, stages_file, text, line;
        real period_ns;
        int fin, fout, fstages, n, line_number;
        bit ok, empty;
        real x;
        logic level;

        period_ns = 50.0;
        if ($value$plusargs("period_ns=%s", text)) begin
            if (!is_real(text) || text.atoreal() <= 2.0 * (APPLY_AFTER + READ_BEFORE))
                $fatal(1, "model_run: +period_ns=%s is not a usable period", text);
            period_ns = text.atoreal();
        end
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "model_run: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "model_run: no +codes=FILE");
        if (!$value$plusargs("weipa_params=%s", params)) $fatal(1, "model_run: no +weipa_params=FILE");
        fin = $fopen(stimulus_file, "r");
        if (fin == 0) $fatal(1, "model_run: cannot open %s", stimulus_file);
        fout = $fopen(codes_file, "w");
        if (fout == 0) $fatal(1, "model_run: cannot write %s", codes_file);
        // stages 1 to 3 at each read: stage 1 of this period's sample, stages 2 and 3 of the sample before
        fstages = 0;
        if ($value$plusargs("stages=%s", stages_file)) begin
            fstages = $fopen(stages_file, "w");
            if (fstages == 0) $fatal(1, "model_run: cannot write %s", stages_file);
        end

        #(START / 2.0);
        pd = 1'b1;
        #(START / 2.0);

        n = 0;
        line_number = 0;
        // no `continue` here: in a loop with delays it loses this block's variables in Verilator 5.046
        while ($fgets(line, fin) > 0) begin
            line_number++;
            parse_line(line, ok, empty, x, level);
            if (!ok)
                $fatal(1, "model_run: %s line %0d: expected an input in V and a PD level 0 or 1",
                       stimulus_file, line_number);
            if (!empty) begin
                // rising edge n, then the period's input and PD
                if (n == 0) vin = x;
                clk = 1'b1;
                #(APPLY_AFTER);
                vin = x;
                pd = level;
                #(period_ns / 2.0 - APPLY_AFTER);
                clk = 1'b0;
                #(period_ns / 2.0 - READ_BEFORE);
                $fdisplay(fout, "%0d %0d %0d", n, dout, valid);
                if (fstages != 0)
                    $fdisplay(fstages, "%0d %0d %0d %.9f %0d %0d %.9f %0d %0d %.9f", n, dut.dhi[1], dut.dlo[1],
                              dut.residue[1], dut.dhi[2], dut.dlo[2], dut.residue[2], dut.dhi[3], dut.dlo[3],
                              dut.residue[3]);
                #(READ_BEFORE);
                n++;
            end
        end
        if (n == 0) $fatal(1, "model_run: %s has no period", stimulus_file);
        $fclose(fin);
        $fclose(fout);
        if (fstages != 0) $fclose(fstages);
        $finish;
    end
endmodule
