* Case 1: swing of one csw_buf_50 fed by the planned bias cell
.include corner.inc
.include cells.sp

VCC vcc 0 {vcc_v}
VA a 0 {vcc_v}
VA_N a_n 0 {vcc_v - 0.25}

Xbias vcc vbn 0 bias

* GATE
Xpair a a_n x xs_n s 0 pair
Vtail s t 0
Xtail t vbn 0 tail nx=1 lre=3.663e-6
XRx vcc x 0 rppd w=0.5e-6 l=9.57e-6
XRn vcc xr_n 0 rppd w=0.5e-6 l=9.57e-6
Vload xr_n xs_n 0

.control
set num_threads=1
op

let tail_ua = 1e6 * i(vtail)
let load_ohm = (v(vcc) - v(xs_n)) / i(vload)
let swing_mv = 1e3 * i(vtail) * load_ohm
let output_mv = 1e3 * (v(x) - v(xs_n))
let reference_drop_v = v(vcc) - v(xbias.ref) + v(xbias.eref)
let reference_vce_v = v(xbias.ref) - v(xbias.eref)
echo "tail_ua = $&tail_ua"
echo "load_ohm = $&load_ohm"
echo "swing_mv = $&swing_mv"
echo "output_mv = $&output_mv"
echo "reference_drop_v = $&reference_drop_v"
echo "reference_vce_v = $&reference_vce_v"
.endc
.end
