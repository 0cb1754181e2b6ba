* csw_bias whose reference resistor ends on another net
.SUBCKT csw_bias VBN VCC VEE
XRSENSE VCC SX VEE rppd w=0.5u l=24.5u
XQS S G SE VEE npn13G2 Nx=1
XQR C LOC ER VEE npn13G2 Nx=1
XRER ER VEE VEE rppd w=0.5u l=3.66u
XQF FC F LOC VEE npn13G2 Nx=1
XRBAL LOC VBN VEE rppd w=4u l=0.5u
.ENDS
