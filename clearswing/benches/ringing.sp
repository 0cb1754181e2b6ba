* csw_bias ringing after a load step on VBN
.param cload=1f
xbias vbn vcc vee csw_bias
vvcc vcc 0 {vdd}
vvee vee 0 0
cvbn vbn vee {cload}

* A 2 uA step excites every mode of the bias loop. The window opens 15 ns after it, when a stable loop has settled.
istep vbn vee pulse(0 2u 5n 0.1n 0.1n 1 2)
.tran 5p 30n 0 10p
.meas tran vbn_high max v(vbn) from=20n to=30n
.meas tran vbn_low min v(vbn) from=20n to=30n
.meas tran vbn_ringing_mv param='(vbn_high - vbn_low) * 1000'
.end
