* Case 2: low level of csw_buf_200 alone, with csw_term_200, and open-collector with csw_term_200
.include corner.inc
.include cells.sp

VCC vcc 0 {vcc_v}
VA a 0 {vcc_v}
VA_N a_n 0 {vcc_v - 0.25}

* GATE ALONE
Xpair1 a a_n x1 x1_n t1 0 pair
Itail1 t1 0 200e-6
Xload1 vcc x1 x1_n 0 load lrl=2.186e-6

* GATE WITH TERMINATOR ON ITS LINE
Xpair2 a a_n x2 x2_n t2 0 pair
Itail2 t2 0 200e-6
Xload2 vcc x2 x2_n 0 load lrl=2.186e-6
Xterm2 vcc x2 x2_n 0 load lrl=2.186e-6

* OPEN-COLLECTOR GATE WITH TERMINATOR
Xpair3 a a_n x3 x3_n t3 0 pair
Itail3 t3 0 200e-6
Xterm3 vcc x3 x3_n 0 load lrl=2.186e-6

.control
set num_threads=1
op

let alone_low_mv = 1e3 * (v(vcc) - v(x1_n))
let alone_high_mv = 1e3 * (v(vcc) - v(x1))
let terminated_low_mv = 1e3 * (v(vcc) - v(x2_n))
let terminated_high_mv = 1e3 * (v(vcc) - v(x2))
let open_collector_low_mv = 1e3 * (v(vcc) - v(x3_n))
let open_collector_high_mv = 1e3 * (v(vcc) - v(x3))
echo "alone_low_mv = $&alone_low_mv"
echo "alone_high_mv = $&alone_high_mv"
echo "terminated_low_mv = $&terminated_low_mv"
echo "terminated_high_mv = $&terminated_high_mv"
echo "open_collector_low_mv = $&open_collector_low_mv"
echo "open_collector_high_mv = $&open_collector_high_mv"
.endc
.end
