* Case 3: VBN droop of the planned bias cell from 1 to 64, 72 and 128 tails of 200 uA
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

Xbias vcc vbn 0 bias

* The bias loop needs gmin stepping from a zero start. A nodeset near the answer shortens it.
.nodeset v(vbn)=0.77 v(xbias.ref)=1.45 v(g64)=0 v(g72)=0 v(g128)=0

* FIRST TAIL
Vtail vcol t 0
Xtail t vbn 0 tail nx=4 lre=0.709e-6

* TAILS 2 TO 64
Rjoin64 vbn g64 1e12
X64a vcol g64 0 tails8
X64b vcol g64 0 tails8
X64c vcol g64 0 tails8
X64d vcol g64 0 tails8
X64e vcol g64 0 tails8
X64f vcol g64 0 tails8
X64g vcol g64 0 tails8
X64h1 vcol g64 0 tail nx=4 lre=0.709e-6
X64h2 vcol g64 0 tail nx=4 lre=0.709e-6
X64h3 vcol g64 0 tail nx=4 lre=0.709e-6
X64h4 vcol g64 0 tail nx=4 lre=0.709e-6
X64h5 vcol g64 0 tail nx=4 lre=0.709e-6
X64h6 vcol g64 0 tail nx=4 lre=0.709e-6
X64h7 vcol g64 0 tail nx=4 lre=0.709e-6

* TAILS 65 TO 72
Rjoin72 vbn g72 1e12
X72 vcol g72 0 tails8

* TAILS 73 TO 128
Rjoin128 vbn g128 1e12
X128a vcol g128 0 tails8
X128b vcol g128 0 tails8
X128c vcol g128 0 tails8
X128d vcol g128 0 tails8
X128e vcol g128 0 tails8
X128f vcol g128 0 tails8
X128g vcol g128 0 tails8

* Tails are added by closing the join resistors, so the netlist stays the same for every count.
.control
set num_threads=1

* Each op opens a new plot, so figures are carried between runs in variables.
op
let vbn = v(vbn)
let tail = 1e6 * i(vtail)
set vbn_1 = $&vbn
set tail_1 = $&tail

alter rjoin64 = 1e-3
op
let vbn = v(vbn)
let tail = 1e6 * i(vtail)
let follower = 1e6 * i(v.xbias.vfollower)
set vbn_64 = $&vbn
set tail_64 = $&tail
set follower_64 = $&follower

alter rjoin72 = 1e-3
op
let vbn = v(vbn)
let tail = 1e6 * i(vtail)
set vbn_72 = $&vbn
set tail_72 = $&tail

alter rjoin128 = 1e-3
op
let vbn = v(vbn)
let tail = 1e6 * i(vtail)
set vbn_128 = $&vbn
set tail_128 = $&tail

let droop_64_mv = 1e3 * ($vbn_1 - $vbn_64)
let droop_72_mv = 1e3 * ($vbn_1 - $vbn_72)
let droop_128_mv = 1e3 * ($vbn_1 - $vbn_128)
echo "vbn_v = $vbn_1"
echo "tail_1_ua = $tail_1"
echo "tail_64_ua = $tail_64"
echo "tail_72_ua = $tail_72"
echo "tail_128_ua = $tail_128"
echo "follower_64_ua = $follower_64"
echo "droop_64_mv = $&droop_64_mv"
echo "droop_72_mv = $&droop_72_mv"
echo "droop_128_mv = $&droop_128_mv"
.endc
.end
