`timescale 1ns / 1ps
// Self-checking bench of the controller around the real-number model (Verilator). Run with
// +weipa_params=FILE of an ideal converter: every code that VALID flags must then equal the ideal
// quantiser's code of its own sample. Prints `checks = M` and `failures = N`.
module weipa_logic_tb;
    localparam real T = 50.0;
    localparam real APPLY_AFTER = 1.0;  // input and PD move 1 ns after a rising edge, as in the benches
    localparam int  LATENCY = 5;        // sample held in period k: on DOUT after rising edge k+5
    localparam int  VALID_EDGES = 2 + 12;  // two-flop synchroniser, then VALID_AFTER = 12 rising edges
    localparam int  RUN = 24;           // periods between a release and the next PD: VALID plus 10 codes
    localparam int  PD_PERIODS = 3;
    localparam int  EDGES = 4096;
    // idle input: a code centre, because 0 V lies on the edge between codes 127 and 128
    localparam real IDLE_INPUT = (100.0 + 0.5) / 256.0 - 0.5;

    typedef enum int {IDLE, RAMP, TONE, OVER, WAKE, PARTS} part_t;

    logic clk = 1'b0;
    logic pd = 1'b0;
    real  vin = IDLE_INPUT;
    wire [7:0] dout;
    wire  valid;

    weipa_model dut (.vin, .vref_in(0.5), .clk, .pd, .dout, .valid);

    // clock: rising edges at n * T from n = 1, so no edge races the start of the simulation
    initial begin
        #(T);
        forever begin
            clk = 1'b1;
            #(T / 2.0);
            clk = 1'b0;
            #(T / 2.0);
        end
    end

    int unsigned checks = 0;
    int unsigned failures = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL at %.2f ns: %s", $realtime, what);
        end
    endfunction

    function automatic int ideal_code(input real x);
        real c;
        c = $floor((x + 0.5) * 256.0);
        return (c < 0.0) ? 0 : (c > 255.0) ? 255 : int'(c);
    endfunction

    function automatic real centre(input int code);
        return (real'(code) + 0.5) / 256.0 - 0.5;
    endfunction

    // pseudo-random code centres (fixed-start LCG), so every period of the wake part has new input
    int unsigned lcg = 32'd12345;
    function automatic real random_centre();
        lcg = lcg * 32'd1103515245 + 32'd12345;
        return centre(int'((lcg >> 16) & 32'hff));
    endfunction

    // record of every falling edge after rising edge r: the input held there, and DOUT and VALID as
    // registered at rising edge r
    part_t   part = IDLE;      // the part being run, taken over with each new input
    part_t   vin_part = IDLE;
    int      rises = 0;
    real     sample [EDGES];
    realtime sample_time [EDGES];
    part_t   sample_part [EDGES];
    logic [7:0] code_at [EDGES];
    logic    valid_at [EDGES];
    int      covered [PARTS];
    realtime released = 0.0;

    initial foreach (covered[p]) covered[p] = 0;

    always @(posedge clk) begin
        rises++;
        if (rises >= EDGES) $fatal(1, "weipa_logic_tb: record full");
        if (pd) check(!valid, "VALID high at a rising edge while PD is high");
    end

    // every code that VALID flags: its sample was taken after the release, and the code is ideal
    always @(negedge clk) begin
        int k;
        sample[rises] = vin;
        sample_time[rises] = $realtime;
        sample_part[rises] = vin_part;
        code_at[rises] = dout;
        valid_at[rises] = valid;
        if (pd) check(!valid, "VALID high at a falling edge while PD is high");
        if (valid) begin
            k = rises - LATENCY;
            check(k >= 1 && sample_time[k] > released,
                  $sformatf("VALID high on code %0d, whose sample at %.2f ns precedes the release at %.2f ns",
                            dout, (k >= 0) ? sample_time[k] : -1.0, released));
            if (k >= 0) begin
                check(int'(dout) == ideal_code(sample[k]),
                      $sformatf("code %0d for %.6f V held at %.2f ns, ideal %0d", dout, sample[k],
                                sample_time[k], ideal_code(sample[k])));
                covered[sample_part[k]]++;
            end
        end
    end

    // PD: VALID falls with it, stays low while it is high, and rises VALID_EDGES rising edges after the
    // release
    int  edges_since_release = 0;
    bit  awaiting_valid = 1'b0;
    int  releases = 0;
    always @(posedge clk) edges_since_release++;
    always @(negedge pd) begin
        released = $realtime;
        edges_since_release = 0;
        awaiting_valid = 1'b1;
        releases++;
    end
    always @(posedge valid) begin
        check(!pd, "VALID rose while PD is high");
        check(awaiting_valid && edges_since_release == VALID_EDGES,
              $sformatf("VALID rose %0d rising edges after the release at %.2f ns (expected %0d)",
                        edges_since_release, released, VALID_EDGES));
        awaiting_valid = 1'b0;
    end
    always @(posedge pd) begin
        check(!awaiting_valid, $sformatf("VALID had not risen after the release at %.2f ns", released));
        awaiting_valid = 1'b0;
        #0.01;
        check(!valid, "VALID did not fall with PD");
    end

    // one period: input x from 1 ns after the rising edge; optionally PD moves to level at `at` ns
    task automatic run_period(input real x);
        @(posedge clk);
        #(APPLY_AFTER);
        vin = x;
        vin_part = part;
    endtask

    task automatic run_period_pd(input real x, input real at, input logic level);
        @(posedge clk);
        if (at < APPLY_AFTER) begin
            #(at);
            pd = level;
            #(APPLY_AFTER - at);
            vin = x;
            vin_part = part;
        end else begin
            #(APPLY_AFTER);
            vin = x;
            vin_part = part;
            if (at > APPLY_AFTER) #(at - APPLY_AFTER);
            pd = level;
        end
    endtask

    // release instants, ns after a rising edge: just after and before each edge, and between
    real release_at [16] = '{0.05, 0.5, 1.5, 7.0, 12.5, 18.0, 24.5, 24.95,
                             25.05, 25.5, 31.0, 37.5, 43.0, 47.5, 49.5, 49.95};

    real over_range [4] = '{0.55, -0.55, 0.9, -0.9};

    initial begin
        int matched, found;
        real assert_at;

        // power-up: PD rises before the first clock edge, and is released 1 ns after a rising edge as in
        // the transistor benches
        #1 pd = 1'b1;
        repeat (3) run_period(IDLE_INPUT);
        run_period_pd(IDLE_INPUT, APPLY_AFTER, 1'b0);
        while (!valid) run_period(IDLE_INPUT);

        // ramp: every code's centre, one period each
        part = RAMP;
        for (int c = 0; c < 256; c++) run_period(centre(c));

        // coherent tone near Nyquist, 127 cycles in 256 samples, just under full scale
        part = TONE;
        for (int n = 0; n < 256; n++) run_period(0.498 * $sin(6.283185307179586 * 127.0 * n / 256.0 + 0.3));

        // over-range at both ends
        part = OVER;
        foreach (over_range[i]) repeat (2) run_period(over_range[i]);

        // PD asserted mid-frame, released at every phase of the clock
        part = WAKE;
        foreach (release_at[i]) begin
            repeat (RUN) run_period(random_centre());
            assert_at = release_at[(i + 5) % 16];
            run_period_pd(random_centre(), assert_at, 1'b1);
            repeat (PD_PERIODS) run_period(random_centre());
            run_period_pd(random_centre(), release_at[i], 1'b0);
        end
        repeat (RUN) run_period(random_centre());
        part = IDLE;
        repeat (LATENCY + 2) run_period(IDLE_INPUT);

        check(!awaiting_valid, $sformatf("VALID had not risen after the release at %.2f ns", released));

        // every sample of the ramp, tone and over-range was checked
        check(covered[RAMP] == 256, $sformatf("%0d of 256 ramp codes checked", covered[RAMP]));
        check(covered[TONE] == 256, $sformatf("%0d of 256 tone codes checked", covered[TONE]));
        check(covered[OVER] == 8, $sformatf("%0d of 8 over-range codes checked", covered[OVER]));
        check(releases == 17, $sformatf("%0d releases run, 17 planned", releases));

        // latency: the ramp's codes against its samples k rising edges earlier, for k = 3..8
        found = -1;
        for (int lag = 3; lag <= 8; lag++) begin
            matched = 0;
            for (int r = lag; r < rises; r++)
                if (sample_part[r - lag] == RAMP && valid_at[r]
                    && int'(code_at[r]) == ideal_code(sample[r - lag])) matched++;
            $display("ramp codes matching the sample %0d periods earlier: %0d of 256", lag, matched);
            if (matched == 256) found = lag;
        end
        check(found == LATENCY, $sformatf("the ramp's codes follow their samples by %0d periods", found));
        $display("latency: the sample held at the falling edge of period k is on DOUT after %s k+%0d",
                 "rising edge", found);
        $display("checked: %0d ramp, %0d tone, %0d over-range and %0d wake-up codes; %0d releases",
                 covered[RAMP], covered[TONE], covered[OVER], covered[WAKE], releases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
