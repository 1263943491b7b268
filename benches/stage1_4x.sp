* stage1_4x bench: the stage1 bench's circuit with a 4x longer clock (5 MS/s, phases ~100 ns), so the
* residue read at the early edge has settled fully; against stage1.sp's gain this gives the settling
* error of the 20 MS/s phase (WEIPA design review, R2). Run by 'make stage1-4x'; prints gain_4x.

.param tclk=200n
.include stage1_body.inc
.control
set num_threads=1
save s2fp s2fn p2e half
tran 0.2n 2480n 0 0.4n
let res = v(s2fp) - v(s2fn)
let vstep = 0.12
let tclk = 200n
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
let gain_4x = sum / 2 / vstep
print gain_4x
.endc
.end
