* WEIPA switch on-resistance over each switch's terminal range: weipa_mdac_a, weipa_mdac_b, weipa_sampler
* Each switch is closed as in operation and a 10 mV source across it reads its current; Ron = 10 mV / I.
*   summing-node reset (RST=VDD):  XP = VCMI + 10 mV, VCMI swept 0.30-0.50 V
*   VREFP switch (AMP=1, DLO=1):   CAP = VREFP - 10 mV, VREFP swept 1.00-1.25 V
*   VREFN switch (AMP=1, DHI=0):   CBP = VREFN + 10 mV, VREFN swept 0.55-0.80 V
*   sampler: its own boost circuit in a transient, CK high from 10 ns, VIN ramped 0.6-1.2 V over 1 us,
*            OCF/OCA = VIN - 10 mV
* Figures: the worst (largest) Ron of each switch kind over its range, in ohm; the curves go to
* ron_*.txt in the run folder for tools/plot_ron.py.
VDD vdd 0 {vdd}
VRP vrp 0 1.15
VRN vrn 0 0.65
VCM vcm 0 0.40
VCF cfb 0 0.9
* digits and phases: RST=1, AMP=1, AMPB=0, DHI=0, DLO=1
XA vdd 0 vrp vrn vcm xpa xna cfb cfb capa cana cbpa cbna vdd vdd 0 0 vdd vdd 0 weipa_mdac_a
XB vdd 0 vrp vrn vcm xpb xnb cfb cfb capb canb cbpb cbnb vdd vdd 0 0 vdd vdd 0 weipa_mdac_b
VTXA vxa_p xpa 0
VXA vxa_p vcm 0.01
VTXB vxb_p xpb 0
VXB vxb_p vcm 0.01
VTPA vrp capa 0.01
VTPB vrp capb 0.01
VTNA cbpa vrn 0.01
VTNB cbpb vrn 0.01
* the other plates, closed to their references, need no source
* sampler
VCK ck 0 PULSE(0 {vdd} 10n 1n 1n 2u 4u)
VCKB ckb 0 PULSE({vdd} 0 10n 1n 1n 2u 4u)
VIN vin 0 PWL(0 0.6 50n 0.6 1050n 1.2 1100n 1.2)
XS vdd 0 vin ck ckb ocf oca ocb weipa_sampler
VOF vin ocf 0.01
VOA vin oca 0.01
VOB vin ocb 0.01
.control
set num_threads=1
dc VCM 0.30 0.50 0.01
let ra = 0.01/abs(i(VXA))
let rb = 0.01/abs(i(VXB))
let rmax_a = vecmax(ra)
let rmax_b = vecmax(rb)
echo "ron_rst_a_ohm = $&rmax_a"
echo "ron_rst_b_ohm = $&rmax_b"
wrdata ron_rst.txt ra rb
dc VRP 1.00 1.25 0.01
let ra = 0.01/abs(i(VTPA))
let rb = 0.01/abs(i(VTPB))
let rmax_a = vecmax(ra)
let rmax_b = vecmax(rb)
echo "ron_refp_a_ohm = $&rmax_a"
echo "ron_refp_b_ohm = $&rmax_b"
wrdata ron_refp.txt ra rb
dc VRN 0.55 0.80 0.01
let ra = 0.01/abs(i(VTNA))
let rb = 0.01/abs(i(VTNB))
let rmax_a = vecmax(ra)
let rmax_b = vecmax(rb)
echo "ron_refn_a_ohm = $&rmax_a"
echo "ron_refn_b_ohm = $&rmax_b"
wrdata ron_refn.txt ra rb
tran 0.5n 1100n 0 1n
meas tran ion_cf_min max i(VOF) from=60n to=1050n
meas tran ion_cs_min max i(VOA) from=60n to=1050n
let rcf = -0.01/ion_cf_min
let rcs = -0.01/ion_cs_min
echo "ron_samp_cf_ohm = $&rcf"
echo "ron_samp_cs_ohm = $&rcs"
let rf = -0.01/i(VOF)
let ra = -0.01/i(VOA)
* curves for tools/plot_ron.py (doc/ron_ss.png)
wrdata ron_samp.txt rf ra
.endc
.end
