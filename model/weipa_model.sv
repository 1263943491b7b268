`timescale 1ns / 1ps
// WEIPA real-number model: sampler, six 1.5-bit stages, the 2-bit flash and the controller RTL
// (weipa_ctrl, unchanged) as back end. Parameters are read at time 0 from the file PARAMS, or where it is
// empty from the file named by +weipa_params=FILE; SEED, where not negative, takes the place of the
// file's seed so that each instance draws its own noise.
// PARAMS is untyped: Icarus cannot pass a string parameter down from a parent's parameter.
module weipa_model #(
    parameter        PARAMS = "",
    parameter int    SEED = -1
) (
    input  real        vin,
    input  real        vref_in,
    input  logic       clk,
    input  logic       pd,
    output logic [7:0] dout,
    output logic       valid
);
    import weipa_model_text::*;

    // parameters
    real t_sample, vn_s, os_f0, os_f1, os_f2, tau_s, t_hold, t_latch, bias_delay, bias_tau;
    int  seed;
    real gain [1:6];
    real vos [1:6];
    real rho [1:6];
    real kappa [1:6];
    real ton [1:6];
    real sr [1:6];
    real wn [1:6];
    real zeta [1:6];
    real vn [1:6];
    real os_hi [1:6];
    real os_lo [1:6];
    real swing_hi [1:6];
    real swing_lo [1:6];

    // the parameter file: one name and value a line, every name exactly once
    localparam int COMMON = 11;
    localparam int PER_STAGE = 13;
    localparam int NAMES = COMMON + 6 * PER_STAGE;
    string name [NAMES];
    real   value [NAMES];
    bit    given [NAMES];

    function automatic int index_of(input string key);
        for (int i = 0; i < NAMES; i++)
            if (name[i] == key) return i;
        return -1;
    endfunction

    function automatic real take(input string key);
        return value[index_of(key)];
    endfunction

    initial begin : read_parameters
        string stage_names [PER_STAGE];
        string file, line, key, text;
        int fd, words, k, line_number;

        name[0] = "t_sample";
        name[1] = "vn_s";
        name[2] = "os_f0";
        name[3] = "os_f1";
        name[4] = "os_f2";
        name[5] = "seed";
        name[6] = "tau_s";
        name[7] = "t_hold";
        name[8] = "t_latch";
        name[9] = "bias_delay";
        name[10] = "bias_tau";
        stage_names = '{"gain", "vos", "rho", "kappa", "ton", "sr", "wn", "zeta", "vn", "os_hi", "os_lo",
                        "swing_hi", "swing_lo"};
        for (int j = 1; j <= 6; j++)
            for (int p = 0; p < PER_STAGE; p++)
                name[COMMON + (j - 1) * PER_STAGE + p] = $sformatf("%s%0d", stage_names[p], j);
        foreach (given[i]) given[i] = 1'b0;

        file = PARAMS;
        if (file == "" && !$value$plusargs("weipa_params=%s", file))
            $fatal(1, "weipa_model: no parameter file (PARAMS or +weipa_params=FILE)");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "weipa_model: cannot open the parameter file %s", file);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            split(line, words, key, text);
            if (words != 0) begin
                if (words != 2)
                    $fatal(1, "weipa_model: %s line %0d: expected a name and one value", file, line_number);
                k = index_of(key);
                if (k < 0)
                    $fatal(1, "weipa_model: %s line %0d: unknown parameter %s", file, line_number, key);
                if (given[k])
                    $fatal(1, "weipa_model: %s line %0d: %s given twice", file, line_number, key);
                if (key == "seed" ? !is_count(text) : !is_real(text))
                    $fatal(1, "weipa_model: %s line %0d: %s has no valid value (%s)", file, line_number, key,
                           text);
                value[k] = (key == "seed") ? real'(text.atoi()) : text.atoreal();
                given[k] = 1'b1;
            end
        end
        $fclose(fd);
        for (int i = 0; i < NAMES; i++)
            if (!given[i]) $fatal(1, "weipa_model: %s has no value for %s", file, name[i]);

        t_sample = take("t_sample");
        vn_s = take("vn_s");
        os_f0 = take("os_f0");
        os_f1 = take("os_f1");
        os_f2 = take("os_f2");
        seed = (SEED >= 0) ? SEED : int'(take("seed"));
        tau_s = take("tau_s");
        t_hold = take("t_hold");
        t_latch = take("t_latch");
        bias_delay = take("bias_delay");
        bias_tau = take("bias_tau");
        for (int j = 1; j <= 6; j++) begin
            gain[j] = take($sformatf("gain%0d", j));
            vos[j] = take($sformatf("vos%0d", j));
            rho[j] = take($sformatf("rho%0d", j));
            kappa[j] = take($sformatf("kappa%0d", j));
            ton[j] = take($sformatf("ton%0d", j));
            sr[j] = take($sformatf("sr%0d", j));
            wn[j] = take($sformatf("wn%0d", j));
            zeta[j] = take($sformatf("zeta%0d", j));
            vn[j] = take($sformatf("vn%0d", j));
            os_hi[j] = take($sformatf("os_hi%0d", j));
            os_lo[j] = take($sformatf("os_lo%0d", j));
            swing_hi[j] = take($sformatf("swing_hi%0d", j));
            swing_lo[j] = take($sformatf("swing_lo%0d", j));
            if (!(gain[j] > 0.0 && sr[j] > 0.0 && wn[j] > 0.0 && zeta[j] > 0.0 && vn[j] >= 0.0))
                $fatal(1, "weipa_model: stage %0d needs gain, sr, wn and zeta above 0 and vn not below 0", j);
            if (!(swing_lo[j] < 0.0 && swing_hi[j] > 0.0))
                $fatal(1, "weipa_model: stage %0d needs swing_lo below 0 and swing_hi above 0", j);
        end
        if (!(vn_s >= 0.0 && tau_s >= 0.0 && t_latch >= 0.0 && t_hold >= tau_s && bias_delay >= 0.0
              && bias_tau > 0.0))
            $fatal(1, "weipa_model: needs vn_s, tau_s, t_latch and bias_delay not below 0, t_hold not below tau_s and bias_tau above 0");
    end

    // clock period, measured between rising edges (updated after the edge, so every stage deciding at
    // that edge sees the same value)
    localparam real SECONDS_PER_UNIT = 1e-9;
    realtime last_rise = -1.0;
    real period = 0.0;
    always @(posedge clk) begin
        if (last_rise >= 0.0) period <= SECONDS_PER_UNIT * ($realtime - last_rise);
        last_rise = $realtime;
    end

    // the last release from power-down, in s; the clock generator starts its phases at the first rising
    // edge after it, so the first sample is taken in that period, and the even stages amplify in that
    // first phase on the digits that PD cleared
    real released = 0.0;
    logic running = 1'b0;
    always @(negedge pd) released = 1e-9 * $realtime;
    always @(posedge clk or posedge pd)
        if (pd) running <= 1'b0;
        else    running <= 1'b1;

    // sampler and stages: residue[0] is the held input, residue[j] stage j's output. Stage j's output node
    // meets the next stage's plate, which holds that stage's last output (stage 6: the flash's plate, which
    // holds stage 6's own). Stage 1 decides once the sampler has taken its input and the comparators
    // theirs; even stages decide at the rising edge, odd ones at the falling.
    real residue [0:6];
    real comparator_in [1:6];
    logic strobe;
    wire [6:1] go, dhi, dlo;
    wire [2:0] flash;

    weipa_model_sampler sampler (.clk, .pd(pd || !running), .vin, .vn_s, .tau_s, .t_hold, .t_latch, .seed, .held(residue[0]),
                                 .live(comparator_in[1]), .strobe);
    assign go[1] = strobe;

    for (genvar j = 1; j <= 6; j++) begin : stage
        if (j > 1) begin : later
            assign go[j] = (j % 2 == 0) ? clk : running & ~clk;
            assign comparator_in[j] = residue[j - 1];
        end
        weipa_model_stage #(.STREAM(j)) stage (
            .go(go[j]), .compare(running), .pd, .x(residue[j - 1]), .xc(comparator_in[j]), .period, .vref(vref_in), .t_sample,
            .gain(gain[j]), .vos(vos[j]), .rho(rho[j]), .kappa(kappa[j]),
            .previous(residue[j < 6 ? j + 1 : 6]), .ton(ton[j]), .sr(sr[j]), .wn(wn[j]),
            .zeta(zeta[j]), .vn(vn[j]), .os_hi(os_hi[j]), .os_lo(os_lo[j]), .swing_hi(swing_hi[j]),
            .swing_lo(swing_lo[j]), .released, .bias_delay, .bias_tau, .seed,
            .hi(dhi[j]), .lo(dlo[j]), .v(residue[j])
        );
    end

    weipa_model_flash flash_adc (.clk, .pd(pd || !running), .x(residue[6]), .vref(vref_in), .os_f0, .os_f1, .os_f2, .flash);

    weipa_ctrl ctrl (.clk, .pd, .dhi, .dlo, .flash, .dout, .valid);
endmodule
