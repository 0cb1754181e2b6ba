* Case 3: two bias cells on one VBN net with 72 tails of 200 uA, reference resistors 1% apart
.include corner.inc
.include cells.sp

.param vcollector_v = {vcc_v - 3 * 0.729}

.subckt tails8 vcol vbn vee
X1 vcol vbn vee tail nx=4 lre=0.709e-6
X2 vcol vbn vee tail nx=4 lre=0.709e-6
X3 vcol vbn vee tail nx=4 lre=0.709e-6
X4 vcol vbn vee tail nx=4 lre=0.709e-6
X5 vcol vbn vee tail nx=4 lre=0.709e-6
X6 vcol vbn vee tail nx=4 lre=0.709e-6
X7 vcol vbn vee tail nx=4 lre=0.709e-6
X8 vcol vbn vee tail nx=4 lre=0.709e-6
.ends

VCC vcc 0 {vcc_v}
VCOL vcol 0 {vcollector_v}

* BIAS CELLS
Xlow vcc vbn 0 bias lref={64.71e-6 * 0.995}
Xhigh vcc vbn 0 bias lref={64.71e-6 * 1.005}
.nodeset v(vbn)=0.77

* TAILS
Vtail vcol t 0
Xtail t vbn 0 tail nx=4 lre=0.709e-6
X1 vcol vbn 0 tails8
X2 vcol vbn 0 tails8
X3 vcol vbn 0 tails8
X4 vcol vbn 0 tails8
X5 vcol vbn 0 tails8
X6 vcol vbn 0 tails8
X7 vcol vbn 0 tails8
X8 vcol vbn 0 tails8
X9a vcol vbn 0 tail nx=4 lre=0.709e-6
X9b vcol vbn 0 tail nx=4 lre=0.709e-6
X9c vcol vbn 0 tail nx=4 lre=0.709e-6
X9d vcol vbn 0 tail nx=4 lre=0.709e-6
X9e vcol vbn 0 tail nx=4 lre=0.709e-6
X9f vcol vbn 0 tail nx=4 lre=0.709e-6
X9g vcol vbn 0 tail nx=4 lre=0.709e-6

.control
set num_threads=1
op

let vbn_v = v(vbn)
let tail_ua = 1e6 * i(vtail)
let low_follower_ua = 1e6 * i(v.xlow.vfollower)
let high_follower_ua = 1e6 * i(v.xhigh.vfollower)
let low_reference_ua = 1e6 * i(v.xlow.vreference)
let high_reference_ua = 1e6 * i(v.xhigh.vreference)
let low_reference_vbc_v = v(vbn) - v(xlow.ref)
let high_reference_vbc_v = v(vbn) - v(xhigh.ref)
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "low_follower_ua = $&low_follower_ua"
echo "high_follower_ua = $&high_follower_ua"
echo "low_reference_ua = $&low_reference_ua"
echo "high_reference_ua = $&high_reference_ua"
echo "low_reference_vbc_v = $&low_reference_vbc_v"
echo "high_reference_vbc_v = $&high_reference_vbc_v"
.endc
.end
