// weipa_ctrl: WEIPA's digital back end (synthesisable SystemVerilog).
// Takes each stage's two latched comparator bits (thermometer: d = hi + lo - 1) and the flash's three,
// aligns them to one sample, adds them with the stages' 1-bit overlap, clamps to 0..255 and registers DOUT.
// Timing: odd stages and the flash latch on the early fall of phi1 (about
// CLK's fall) and are sampled at the next rising clock edge; even stages latch on the early fall of phi2
// (about CLK's rise) and are sampled at the next falling edge; each sample is thus taken half a period
// after its latch. A sample taken in the CLK-high half of period k is registered on DOUT at rising edge
// k+5.
// Power-down: PD resets every register asynchronously; its release passes a two-flop synchroniser, and
// VALID rises exactly VALID_AFTER rising edges after the synchronised release and falls with PD.
module weipa_ctrl #(
    parameter int VALID_AFTER = 12   // K of the architecture: VALID <= 2 + 12 = 14 edges after PD falls
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [6:1] dhi,          // stage j's upper comparator (Vin > +Vref/4)
    input  logic [6:1] dlo,          // stage j's lower comparator (Vin > -Vref/4)
    input  logic [2:0] flash,        // flash thermometer: [0] > -Vref/2, [1] > 0, [2] > +Vref/2
    output logic [7:0] dout,
    output logic       valid
);
    // --- release synchroniser: PD asserts at once, releases after two rising edges ---
    logic [1:0] sync;
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    wire run = sync[1];

    // --- capture: odd stages and flash on the rising edge, even stages on the falling edge ---
    logic [1:0] s1, s3, s5, s2n, s4n, s6n;   // {hi, lo} per stage as captured
    logic [2:0] fl;
    always_ff @(posedge clk or posedge pd)
        if (pd) {s1, s3, s5, fl} <= '0;
        else    {s1, s3, s5, fl} <= {dhi[1], dlo[1], dhi[3], dlo[3], dhi[5], dlo[5], flash};
    always_ff @(negedge clk or posedge pd)
        if (pd) {s2n, s4n, s6n} <= '0;
        else    {s2n, s4n, s6n} <= {dhi[2], dlo[2], dhi[4], dlo[4], dhi[6], dlo[6]};

    // --- alignment in the rising-edge domain: delay each stage so one sample's digits meet ---
    // Sample k: stage 1 is captured at rising edge k+1, stage 2 at falling edge k+1.5, stage 3 at k+2,
    // stage 4 at k+2.5, stage 5 at k+3, stage 6 at k+3.5 and the flash at k+4. Each is delayed to the
    // register that holds it between edges k+4 and k+5, where the sum is registered.
    logic [1:0] s1_a, s1_b, s1_c;   // stage 1: edges k+2, k+3, k+4
    logic [1:0] s2_a, s2_b, s2_c;   // stage 2: crosses at k+2, then k+3, k+4
    logic [1:0] s3_a, s3_b;         // stage 3: k+3, k+4
    logic [1:0] s4_a, s4_b;         // stage 4: crosses at k+3, then k+4
    logic [1:0] s5_a;               // stage 5: k+4
    logic [1:0] s6_a;               // stage 6: crosses at k+4
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            {s1_a, s1_b, s1_c, s2_a, s2_b, s2_c, s3_a, s3_b, s4_a, s4_b, s5_a, s6_a} <= '0;
        end else begin
            {s1_a, s1_b, s1_c} <= {s1, s1_a, s1_b};
            {s2_a, s2_b, s2_c} <= {s2n, s2_a, s2_b};
            {s3_a, s3_b}       <= {s3, s3_a};
            {s4_a, s4_b}       <= {s4n, s4_a};
            s5_a               <= s5;
            s6_a               <= s6n;
        end

    // ones of a stage's thermometer pair: 0, 1 or 2 (= d + 1)
    wire [9:0] n1 = 10'(s1_c[1]) + 10'(s1_c[0]);
    wire [9:0] n2 = 10'(s2_c[1]) + 10'(s2_c[0]);
    wire [9:0] n3 = 10'(s3_b[1]) + 10'(s3_b[0]);
    wire [9:0] n4 = 10'(s4_b[1]) + 10'(s4_b[0]);
    wire [9:0] n5 = 10'(s5_a[1]) + 10'(s5_a[0]);
    wire [9:0] n6 = 10'(s6_a[1]) + 10'(s6_a[0]);
    wire [9:0] nf = 10'(fl[2]) + 10'(fl[1]) + 10'(fl[0]);
    // code = sum_j (hi_j + lo_j) * 2^(7-j) + (flash ones); equals 126 + sum_j d_j 2^(7-j) + f.
    wire [9:0] sum = (n1 << 6) + (n2 << 5) + (n3 << 4) + (n4 << 3) + (n5 << 2) + (n6 << 1) + nf;

    logic [3:0] count;
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            dout <= '0; valid <= 1'b0; count <= '0;
        end else begin
            dout <= (sum > 10'd255) ? 8'd255 : sum[7:0];
            if (run && !valid) begin
                if (count == 4'(VALID_AFTER - 1)) valid <= 1'b1;
                count <= count + 4'd1;
            end
        end
endmodule
