`timescale 1ns / 1ps
// Runs in a folder that holds ideal.params (noise off) and noisy.params (noise on). Verilator has no X, so
// there the bench reads the wrapper's own mark.
module weipa_model_macro_tb;
    localparam real T = 50.0;
    localparam real START = 100.0;
    localparam int  PERIODS = 175;
    localparam real VREFP_ON = 1.15;
    localparam real VREFN_ON = 0.65;
    localparam real VCM_ON = 0.90;
    localparam real IBIAS_ON = 20e-6;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real  vin = 0.0;
    real  input_cm = 0.0;
    real  vrefp = 0.0, vrefn = 0.0, vcm = 0.0, ibias = 0.0;
    real  vinp, vinn, vinp_clean, vinn_clean;

    assign vinp = input_cm + vin / 2.0;
    assign vinn = input_cm - vin / 2.0;
    assign vinp_clean = VCM_ON + vin / 2.0;
    assign vinn_clean = VCM_ON - vin / 2.0;

    wire [7:0] dout, dout_a, dout_b, dout_c;
    wire valid, valid_a, valid_b, valid_c;

    weipa_model_macro #(.PARAMS("ideal.params")) dut (
        .VINP(vinp), .VINN(vinn), .VREFP(vrefp), .VREFN(vrefn), .VCM(vcm), .IBIAS(ibias), .CLK(clk), .PD(pd),
        .DOUT(dout), .VALID(valid)
    );

    // noise on: a and c share a seed, b has its own
    weipa_model_macro #(.PARAMS("noisy.params"), .SEED(3)) noisy_a (
        .VINP(vinp_clean), .VINN(vinn_clean), .VREFP(VREFP_ON), .VREFN(VREFN_ON), .VCM(VCM_ON), .IBIAS(IBIAS_ON),
        .CLK(clk), .PD(pd), .DOUT(dout_a), .VALID(valid_a)
    );
    weipa_model_macro #(.PARAMS("noisy.params"), .SEED(4)) noisy_b (
        .VINP(vinp_clean), .VINN(vinn_clean), .VREFP(VREFP_ON), .VREFN(VREFN_ON), .VCM(VCM_ON), .IBIAS(IBIAS_ON),
        .CLK(clk), .PD(pd), .DOUT(dout_b), .VALID(valid_b)
    );
    weipa_model_macro #(.PARAMS("noisy.params"), .SEED(3)) noisy_c (
        .VINP(vinp_clean), .VINN(vinn_clean), .VREFP(VREFP_ON), .VREFN(VREFN_ON), .VCM(VCM_ON), .IBIAS(IBIAS_ON),
        .CLK(clk), .PD(pd), .DOUT(dout_c), .VALID(valid_c)
    );

    // IBIAS tied to 0 and PD low from time 0: reported at the first rising edge, and every sample marked
    wire [7:0] dout_tied;
    wire valid_tied;
    weipa_model_macro #(.PARAMS("ideal.params")) tied (
        .VINP(vinp_clean), .VINN(vinn_clean), .VREFP(VREFP_ON), .VREFN(VREFN_ON), .VCM(VCM_ON), .IBIAS(0.0),
        .CLK(clk), .PD(1'b0), .DOUT(dout_tied), .VALID(valid_tied)
    );

    function automatic real rise(input int n);
        return START + n * T;
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // input of sample n: distinct codes, and full scale exceeded in samples 20 to 23
    function automatic int code_of(input int n);
        case (n)
            20, 22: return 255;
            21, 23: return 0;
            default: return (37 * n + 11) % 256;
        endcase
    endfunction

    function automatic real input_of(input int n);
        case (n)
            20: return 0.6;
            21: return -0.6;
            22: return 0.75;
            23: return -0.75;
            default: return (code_of(n) + 0.5) / 256.0 - 0.5;
        endcase
    endfunction

    // Samples each excursion must mark: n from the start's distance to the flash's decision (edge n + 3.5)
    // and the end plus 5 ns of recovery after edge n. IBIAS out from 40 + 10 ns to 43 + 10 ns: 37 to 43.
    // VCM out from 60 - 4 ns to 60 - 3 ns, whose recovery reaches past edge 60: 57 to 60. References
    // swapped from 80 + 10 ns to 82 + 10 ns: 77 to 82. Input common mode out from 100 + 10 ns to 101 + 10 ns:
    // 97 to 101.
    function automatic bit marked(input int n);
        return (n >= 37 && n <= 43) || (n >= 57 && n <= 60) || (n >= 77 && n <= 82) || (n >= 97 && n <= 101);
    endfunction

    // PD high up to edge 10 + 1 ns and from 120 + 1 ns to 140 + 1 ns; VALID 14 edges after each release
    function automatic bit powered_down(input int m);
        return m <= 10 || (m >= 120 && m <= 140);
    endfunction

    function automatic bit valid_at(input int m);
        return (m >= 24 && m <= 119) || m >= 154;
    endfunction

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    initial begin : clock
        #(START);
        forever begin
            clk = 1'b1;
            #(T / 2.0);
            clk = 1'b0;
            #(T / 2.0);
        end
    end

    initial begin : stimulus
        for (int n = 0; n < PERIODS; n++) begin
            wait_until(rise(n) + 1.0);
            vin = input_of(n);
        end
    end

    // pins and PD, one case after another
    initial begin : cases
        $display("case tied_pin");
        wait_until(rise(0) + 1.0);
        $display("case power_up");
        wait_until(rise(5) + 3.0);
        vrefp = VREFP_ON;
        vrefn = VREFN_ON;
        vcm = VCM_ON;
        wait_until(rise(7) + 20.0);
        input_cm = VCM_ON;
        wait_until(rise(8) + 7.0);
        ibias = IBIAS_ON;
        wait_until(rise(10) + 1.0);
        pd = 1'b0;

        wait_until(rise(15));
        $display("case full_scale");

        wait_until(rise(35));
        $display("case ibias");
        wait_until(rise(40) + 10.0);
        ibias = 0.0;
        wait_until(rise(43) + 10.0);
        ibias = IBIAS_ON;

        wait_until(rise(55));
        $display("case vcm_glitch");
        wait_until(rise(60) - 4.0);
        vcm = 0.5;
        wait_until(rise(60) - 3.0);
        vcm = VCM_ON;

        wait_until(rise(75));
        $display("case swapped");
        wait_until(rise(80) + 10.0);
        vrefp = VREFN_ON;
        vrefn = VREFP_ON;
        wait_until(rise(82) + 10.0);
        vrefp = VREFP_ON;
        vrefn = VREFN_ON;

        wait_until(rise(95));
        $display("case input_cm");
        wait_until(rise(100) + 10.0);
        input_cm = VCM_ON + 0.1;
        wait_until(rise(101) + 10.0);
        input_cm = VCM_ON;

        // Everything is removed in the frame gap, and a last glitch on VREFP ends 5 ns before PD falls,
        // so a wrapper that kept the glitch would mark sample 140.
        wait_until(rise(115));
        $display("case frame_gap");
        wait_until(rise(120) + 1.0);
        pd = 1'b1;
        wait_until(rise(125) + 5.0);
        vrefp = 0.0;
        vrefn = 0.0;
        vcm = 0.0;
        ibias = 0.0;
        input_cm = 0.0;
        wait_until(rise(132) + 5.0);
        vrefp = VREFP_ON;
        vrefn = VREFN_ON;
        vcm = VCM_ON;
        ibias = IBIAS_ON;
        input_cm = VCM_ON;
        wait_until(rise(140) - 5.0);
        vrefp = 0.0;
        wait_until(rise(140) - 4.0);
        vrefp = VREFP_ON;
        wait_until(rise(140) + 1.0);
        pd = 1'b0;

        wait_until(rise(160));
        $display("case seeds");
    end

    // Codes are read 2 ns before each rising edge: the read in period m shows sample m - 5.
    int seed_reads = 0, seeds_differ = 0, noisy_off_ideal = 0;

    initial begin : monitor
        int n;
        bit mark;
        for (int m = 0; m < PERIODS - 1; m++) begin
            wait_until(rise(m + 1) - 2.0);
            n = m - 5;
            mark = valid_at(m) && marked(n);

`ifdef VERILATOR
            if (m >= 5) check(tied.unknown == 1'b1, $sformatf("period %0d: tied IBIAS not marked", m));
            check(dut.unknown == mark, $sformatf("period %0d: sample %0d marked %b, expected %b", m, n,
                                                 dut.unknown, mark));
            if (mark) check(dout == 8'd0, $sformatf("period %0d: marked sample %0d reads %0d", m, n, dout));
`else
            if (m >= 5) check(dout_tied === 8'bx, $sformatf("period %0d: tied IBIAS reads %b", m, dout_tied));
            check(valid !== 1'bx, $sformatf("period %0d: VALID is X", m));
            check(mark ? dout === 8'bx : !$isunknown(dout),
                  $sformatf("period %0d: sample %0d reads %b, expected %s", m, n, dout, mark ? "X" : "no X"));
`endif
            check(valid == valid_at(m), $sformatf("period %0d: VALID %b", m, valid));
            if (powered_down(m))
                check(dout == 8'd0, $sformatf("period %0d: DOUT %0d in power-down", m, dout));
            if (valid_at(m) && !mark)
                check(dout == 8'(code_of(n)), $sformatf("period %0d: sample %0d reads %0d, expected %0d", m, n,
                                                        dout, code_of(n)));

            check(dout_a === dout_c && valid_a === valid_c,
                  $sformatf("period %0d: seed 3 twice reads %0d and %0d", m, dout_a, dout_c));
            check(valid_a == valid_at(m) && valid_b == valid_at(m),
                  $sformatf("period %0d: noisy VALID %b %b", m, valid_a, valid_b));
            if (valid_at(m)) begin
                seed_reads++;
                if (dout_a != dout_b) seeds_differ++;
                if (dout_a != 8'(code_of(n))) noisy_off_ideal++;
            end
        end

        // seeds 3 and 4 each on about 1 LSB rms of noise
        check(seeds_differ * 3 >= seed_reads, $sformatf("seeds 3 and 4 differ in %0d of %0d codes",
                                                        seeds_differ, seed_reads));
        check(noisy_off_ideal * 3 >= seed_reads, $sformatf("seed 3 off the ideal code in %0d of %0d codes",
                                                           noisy_off_ideal, seed_reads));
        $display("seeds 3 and 4 differ in %0d of %0d codes", seeds_differ, seed_reads);
        $display("weipa_model_macro_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end
endmodule
