`timescale 1ns / 1ps
// One 1.5-bit switched-opamp stage: two comparators decide the digit on xc at the rising edge of go (where
// compare is high; PD clears them to d = -1), then
// the opamp turns on, slews and settles towards G * (x - d * vref / 2 - vos) from the charge-shared start
// rho * target + kappa * previous (previous: the next stage's plate, which still holds that stage's last
// output), and v is its output at the instant the next stage samples it, held inside the swing that the
// opamp reaches (swing_lo to swing_hi). Times in s, voltages in V (differential).
module weipa_model_stage #(
    parameter int STREAM = 1              // noise stream of this stage
) (
    input  logic go,
    input  logic compare,                 // low: amplify on the digit the latches hold, decide nothing
    input  logic pd,
    input  real  x,
    input  real  xc,
    input  real  period,                  // clock period T, measured by the top
    input  real  vref,
    input  real  t_sample,
    input  real  gain,
    input  real  vos,
    input  real  rho,
    input  real  kappa,
    input  real  previous,
    input  real  ton,
    input  real  sr,
    input  real  wn,
    input  real  zeta,
    input  real  vn,
    input  real  os_hi,
    input  real  os_lo,
    input  real  swing_hi,
    input  real  swing_lo,
    input  real  released,                // last PD release, s
    input  real  bias_delay,
    input  real  bias_tau,
    input  int   seed,
    output logic hi,
    output logic lo,
    output real  v
);
    import weipa_model_noise::*;

    logic [63:0] state;
    bit seeded = 1'b0;

    function automatic real sign_of(input real value);
        return (value < 0.0) ? -1.0 : 1.0;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // error target - v after t seconds: slewing at sr, then the linear second-order response
    function automatic real settling_error(input real e0, input real t_read, input real sr, input real wn);
        real t, elin, ts, e, de, wd, s1, s2, a, b;
        t = t_read;
        if (t <= 0.0) return e0;

        // slewing
        elin = 2.0 * zeta * sr / wn;
        if (magnitude(e0) > elin) begin
            ts = (magnitude(e0) - elin) / sr;
            if (t <= ts) return e0 - sign_of(e0) * sr * t;
            t = t - ts;
            e = sign_of(e0) * elin;
            de = -sign_of(e0) * sr;
        end else begin
            e = e0;
            de = 0.0;
        end

        // linear settling from (e, de)
        if (magnitude(zeta - 1.0) < 1e-6)
            return $exp(-wn * t) * (e + (de + wn * e) * t);
        if (zeta < 1.0) begin
            wd = wn * $sqrt(1.0 - zeta * zeta);
            return $exp(-zeta * wn * t) * (e * $cos(wd * t) + (de + zeta * wn * e) / wd * $sin(wd * t));
        end
        s1 = -wn * (zeta - $sqrt(zeta * zeta - 1.0));
        s2 = -wn * (zeta + $sqrt(zeta * zeta - 1.0));
        a = (de - s2 * e) / (s1 - s2);
        b = e - a;
        return a * $exp(s1 * t) + b * $exp(s2 * t);
    endfunction

    function automatic real clip(input real value);
        return (value > swing_hi) ? swing_hi : (value < swing_lo) ? swing_lo : value;
    endfunction

    // While the bias settles after a release the opamp slews and settles with the current it has, taken
    // at the middle of the phase: the current rises as 1 - exp(-(age - bias_delay) / bias_tau) after the
    // release, slew rate in proportion and bandwidth as its square root (gm in strong inversion). With no
    // current yet the output stays at its start.
    function automatic real settle(input real e, input real t_read);
        real age, drive;
        age = 1e-9 * $realtime + t_read / 2.0 - released - bias_delay;
        drive = (age <= 0.0) ? 0.0 : 1.0 - $exp(-age / bias_tau);
        if (drive <= 0.0) return e;
        return settling_error(e, t_read, sr * drive, wn * $sqrt(drive));
    endfunction

    real d, target, v0, e0, t, z;

    initial {hi, lo} = 2'b00;

    // Every input is steady when go rises: x changed half a period before, and period changes only after
    // the rising edge. The next stage reads v and the controller hi and lo half a period later.
    always @(posedge go or posedge pd) begin
        if (pd) begin
            // PD clears the comparators' SR latches; no decision while it is high
            hi = 1'b0;
            lo = 1'b0;
        end else begin
            // decision
            if (compare) begin
                hi = xc > vref / 4.0 + os_hi;
                lo = xc > -vref / 4.0 + os_lo;
            end
            d = (hi ? 1.0 : 0.0) + (lo ? 1.0 : 0.0) - 1.0;

            // target and charge-shared start
            target = gain * (x - d * vref / 2.0 - vos);
            v0 = rho * target + kappa * previous;
            e0 = target - v0;

            // time from the start of slewing to the next stage's sampling instant
            t = period / 2.0 + t_sample - ton;

            // noise, drawn at every decision so the stream does not depend on the parameters
            if (!seeded) begin
                state = start_state(seed, STREAM);
                seeded = 1'b1;
            end
            z = gauss(state);
            state = advance(state);

            v = clip(target - settle(e0, t) + gain * vn * z);
        end
    end
endmodule
