* stage1 bench: first-stage closed-loop gain (WEIPA specification, "Limits"; review R2)
* bias, clock generator and both samplers feed stage 1 (weipa_stage_a), loaded by stage 2 (weipa_stage_a),
* whose outputs carry a second-kind stage's capacitors. The input alternates between two levels inside one
* digit (+60 mV and -60 mV differential: both give d = 0); the residue is read on stage 2's Cf plates
* (stage 1's Cf branch) when P2E falls, the instant stage 2 samples it. gain = residue step / input step,
* averaged over four conversions after the bias has settled. benches/stage1_4x.sp runs the same circuit
* with a 4x longer clock (5 MS/s): the difference is the settling error of the 20 MS/s phase (review R2).
.param tclk=50n
.include stage1_body.inc
.control
set num_threads=1
save s2fp s2fn s2ap s2an s2bp s2bn p2e half
tran 0.1n 620n 0 0.2n
let res = v(s2fp) - v(s2fn)
let vstep = 0.12
let tclk = 50n
* sample k (odd: +60 mV, even: -60 mV) is read when P2E falls at the end of period k's phi2
let sum = 0
let k = 8
while k < 12
  let tdel = (k + 1) * tclk - tclk / 5
  meas tran r find res when v(p2e)=v(half) fall=1 td=$&tdel
  let sgn = 2 * (k - 2 * floor(k / 2)) - 1
  let sum = sum + sgn * r
  let k = k + 1
end
* sum over two pairs of conversions is 2 (r_a - r_b)
let gain = sum / 2 / vstep
print gain
* branch agreement (review case C1): stage 1's Cs_a and Cs_b branches against its Cf branch, on each side,
* at the instant stage 2 samples them (P2E falling), over the same four conversions
let spread = 0
let dap = v(s2ap) - v(s2fp)
let dbp = v(s2bp) - v(s2fp)
let dan = v(s2an) - v(s2fn)
let dbn = v(s2bn) - v(s2fn)
let k = 8
while k < 12
  let tdel = (k + 1) * tclk - tclk / 5
  foreach dvec dap dbp dan dbn
    meas tran d find $dvec when v(p2e)=v(half) fall=1 td=$&tdel
    if abs(d) > spread
      let spread = abs(d)
    end
  end
  let k = k + 1
end
let branch_mv = 1000 * spread
print branch_mv
.endc
.end
