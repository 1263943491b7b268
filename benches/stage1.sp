* stage1 bench: first-stage closed-loop gain at 20 MS/s and with a 4x longer clock
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_stage1.spice
.include setup.inc
.param vina=0.06 vinb=-0.06
vhalf half 0 {vdd/2}
* the core's on-chip reference decoupling
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20
* input: sample n (taken as phi1 of period n ends) sees vina for odd n and vinb for even n; the level
* moves 5 ns into phi2, after the sampling edge, with 1 ns edges
vid vid 0 pwl(0 {vinb} 1n {vina} {tclk} {vina} {tclk+1n} {vinb} {2*tclk} {vinb}) r=0 td={tclk/2+5n}
xbias vdd 0 ibias pd vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
xclk vdd 0 clk pd p1 p1b p2 p2b p1e p2e l1 l2 lclk weipa_clkgen
xs1 vdd 0 vinp vinn vrefp vrefn vcmi vbp1 vbn p1 p1b p1e p2 p2b l1 pd
+ s1fp s1fn s1fp s1fn s2fp s2fn s2ap s2an s2bp s2bn d1h d1l s1xp s1xn weipa_stage1
xs2 vdd 0 vrefp vrefn vcmi vbp2 vbn s2fp s2fn s2fp s2fn s2ap s2an s2bp s2bn
+ p2e p1 p1b l2 pd s3fp s3fn s3ap s3an s3bp s3bn d2h d2l s2xp s2xn s2fp s2fn weipa_stage_a
* stage 3's capacitors as stage 2's load (Cf 125 fF, Cs halves 62.5 fF a side)
xl3fp1 0 s3fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3fp2 0 s3fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3fn1 0 s3fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3fn2 0 s3fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3ap 0 s3ap sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3an 0 s3an sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3bp 0 s3bp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3bn 0 s3bn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
* estimated wire loads as in weipa_core: stage 1's branches to stage 2's plates, stage 2's summing nodes,
* digits and branches to stage 3
cwo1fp s2fp 0 6f
cwo1fn s2fn 0 6f
cwo1ap s2ap 0 6f
cwo1an s2an 0 6f
cwo1bp s2bp 0 6f
cwo1bn s2bn 0 6f
cwd1h d1h 0 10f
cwd1l d1l 0 10f
cwx2p s2xp 0 2f
cwx2n s2xn 0 2f
cwd2h d2h 0 10f
cwd2l d2l 0 10f
cwo2fp s3fp 0 6f
cwo2fn s3fn 0 6f
cwo2ap s3ap 0 6f
cwo2an s3an 0 6f
cwo2bp s3bp 0 6f
cwo2bn s3bn 0 6f
* the controller's pin load on the digits
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cl lclk 0 20f

* the kit's mismatch switch, read in .control
vmm mm 0 {MC_MM_SWITCH}

.control
set num_threads=1
* KLU: a quarter less CPU, the same residues to 0.1 uV
option klu
save s2fp s2fn s2ap s2an s2bp s2bn p2e half

* a mismatch sample runs at 20 MS/s alone, with a 0.4 ns step limit: only the nominal runs' settled gain
* has rows, and the 4x run and the finer step would more than double the CPU time of the 20-sample gain row
let mm = @vmm[dc]
set runs = ( 1 2 )
let tmax20 = 0.2n
if mm > 0.5
  set runs = ( 1 )
  let tmax20 = 0.4n
end

* 20 MS/s, then the same circuit with a 4x longer clock, whose residue has settled fully; conversions
* k0 .. k0+n-1 are read as P2E falls at the end of their phi2, once the bias has settled after the
* power-down release (the bias settles within 170 ns, conversion 5 is sampled 270 ns after it; conversions
* 8 to 11 gave the same residues to 10 uV). The residue is read 0.5 ns before P2E's crossing: read at the crossing it took the
* reset switch's kick, and the settled gain moved by 0.25 % between step limits of 0.1 and 0.4 ns (0.005 %
* read before the edge).
foreach run $runs
  if $run = 1
    let tclk = 50n
    let tmax = tmax20
    let k0 = 5
    let n = 2
  else
    alterparam tclk=200n
    reset
    setplot const
    let tclk = 200n
    let tmax = 0.4n
    let k0 = 3
    let n = 2
  end
  let tstop = (k0 + n + 0.4)*tclk
  let tstep = tmax/2
  tran $&tstep $&tstop 0 $&tmax
  let res = v(s2fp) - v(s2fn)
  let vstep = 0.12
  let sum = 0
  let k = k0
  while k < k0 + n
    let tdel = (k + 1)*tclk - tclk/5
    meas tran tx when v(p2e)=v(half) fall=1 td=$&tdel
    let tread = tx - 0.5n
    meas tran r find res at=$&tread
    let sgn = 2*(k - 2*floor(k/2)) - 1
    let sum = sum + sgn*r
    let k = k + 1
  end
  let gain_$run = 2*sum/n/vstep

  * branch agreement: stage 1's Cs_a and Cs_b branches against its Cf branch as
  * stage 2 samples them, at 20 MS/s
  if $run = 1
    let spread = 0
    let dap = v(s2ap) - v(s2fp)
    let dbp = v(s2bp) - v(s2fp)
    let dan = v(s2an) - v(s2fn)
    let dbn = v(s2bn) - v(s2fn)
    let k = k0
    while k < k0 + n
      let tdel = (k + 1)*tclk - tclk/5
      meas tran tx when v(p2e)=v(half) fall=1 td=$&tdel
      let tread = tx - 0.5n
      foreach dvec dap dbp dan dbn
        meas tran d find $dvec at=$&tread
        if abs(d) > spread
          let spread = abs(d)
        end
      end
      let k = k + 1
    end
    let branch = 1000*spread
  end
end

let gain = tran1.gain_1
let branch_mv = tran1.branch
echo "gain = $&gain"
echo "branch_mv = $&branch_mv"
if mm < 0.5
  let gain_settled = tran2.gain_2
  let settle_err = 100*abs(gain - gain_settled)/gain_settled
  echo "gain_settled = $&gain_settled"
  echo "settle_err_pct = $&settle_err"
end
.endc
.end
